# First-cut input pair tests

import math
import re

import pytest

from embsizer import design, firstcut, spice

DESIGN = "design/integrator.toml"
GOOD = {"id": 25e-6, "gm": 0.614e-3, "gm_difference": 0.614e-3}


def test_first_cut_operating_point(tmp_path):
    print("first cut: ngspice .op of the input device at tt")
    values = firstcut.operating_point(DESIGN, tmp_path / "op")
    print(f"first cut: gm = {values['gm'] * 1e3:.4f} mS, gm/ID = {values['gm_id']:.2f}")
    assert firstcut.check(values) == []
    assert values["id"] == pytest.approx(25e-6, rel=1e-3)


def test_weak_inversion_bound(tmp_path):
    # Check gm/ID against 1/(n UT) with n between 1.2 and 1.6 at 27 C
    values = firstcut.operating_point(DESIGN, tmp_path / "op")
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    print(f"first cut: gm/ID = {values['gm_id']:.2f}, 1/UT = {1 / thermal:.2f}")
    slope = 1 / (values["gm_id"] * thermal)
    assert 1.2 <= slope <= 1.6, f"implied slope factor {slope:.2f}"


@pytest.mark.parametrize("change, word", [
    ({"gm": 0.549e-3, "gm_difference": 0.549e-3}, "gm/ID"),   # gm/ID 21.96, just under 22
    ({"gm": 0.651e-3, "gm_difference": 0.651e-3, "id": 25e-6}, "gm/ID"),  # 26.04
    ({"gm": 0.7160e-3, "gm_difference": 0.7160e-3, "id": 28e-6}, "mS is more than"),  # 10.2 % high
    ({"gm": 0.5840e-3, "gm_difference": 0.5840e-3, "id": 25e-6}, "mS is more than"),  # 10.2 % low
    ({"gm_difference": 0.614e-3 * 1.021}, "finite difference"),
    ({"gm_difference": 0.614e-3 * 0.979}, "finite difference"),
])
def test_check_just_past_each_limit(change, word):
    values = dict(GOOD, **change)
    failures = firstcut.check(values)
    print(f"first cut: {change} -> {failures}")
    assert any(word in failure for failure in failures)


def test_check_just_inside_limits():
    assert firstcut.check(dict(GOOD, gm_difference=0.614e-3 * 1.019)) == []
    assert firstcut.check(dict(GOOD, gm=0.586e-3, gm_difference=0.586e-3)) == []


@pytest.mark.parametrize("field", ["inpair.width", "conditions.vcmi", "inpair.units"])
def test_design_file_missing_field(tmp_path, field):
    section, name = field.split(".")
    lines = [line for line in open(DESIGN).read().splitlines()
             if not line.startswith(f"{name} ")]
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines))
    with pytest.raises(design.DesignError, match=field.replace(".", r"\.")):
        design.load(path)


def test_design_file_non_numeric(tmp_path):
    text = re.sub(r"^width = .*$", 'width = "wide"', open(DESIGN).read(), flags=re.MULTILINE)
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=r"inpair\.width must be a number"):
        design.load(path)


def test_design_file_missing(tmp_path):
    with pytest.raises(design.DesignError, match="does not exist"):
        design.load(tmp_path / "none.toml")


def test_failed_ngspice_run_names_its_log(tmp_path):
    deck = "* broken\n.lib cornerMOShv.lib mos_nokit\n.end\n"
    with pytest.raises(spice.SpiceError, match=r"\.log"):
        spice.run(deck, tmp_path / "broken", "broken")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="ihp-sg13g2"):
        spice.run("* none\n.end\n", tmp_path / "run")
