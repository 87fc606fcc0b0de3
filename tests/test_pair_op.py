# Input pair operating point tests

import re

import pytest

from embsizer import design, pair_op, spice

DESIGN = "design/integrator.toml"
SIZING = "design/integrator.sizing.toml"
GOOD = {"id": 35e-6, "gm": 0.886e-3, "gm_difference": 0.886e-3, "gm_table": 0.886e-3, "gds": 12.3e-6,
        "gds_table": 12.3e-6, "r_switch": 2000.0, "gm_r_min": 1.5, "vgs": 0.676, "vth": 0.694}


def test_pair_operating_point(tmp_path):
    print("inpair op: ngspice .op of M1 at tt against the tables")
    values = pair_op.operating_point(DESIGN, SIZING, tmp_path / "op")
    print(f"inpair op: gm = {values['gm'] * 1e3:.4f} mS (tables {values['gm_table'] * 1e3:.4f} mS), "
          f"gm/ID = {values['gm_id']:.2f}, gm1 R = {values['gm'] * values['r_switch']:.2f}")
    assert pair_op.check(values) == []
    assert values["id"] == pytest.approx(35e-6, rel=1e-3)


def test_weak_inversion_bound(tmp_path):
    # Compare gm/ID with 1/(n UT), n between 1.2 and 1.6 at 27 C
    values = pair_op.operating_point(DESIGN, SIZING, tmp_path / "op")
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    slope = 1 / (values["gm_id"] * thermal)
    print(f"inpair op: gm/ID = {values['gm_id']:.2f}, implied n = {slope:.2f}")
    assert 1.2 <= slope <= 1.6


@pytest.mark.parametrize("change, word", [
    ({"vgs": 0.6941}, "not below vth"),
    ({"vgs": 0.694}, "not below vth"),
    ({"gm": 0.7495e-3, "gm_difference": 0.7495e-3, "gm_table": 0.7495e-3, "id": 30e-6}, "gm1 R"),  # 1.499
    ({"gm_difference": 0.886e-3 * 1.021}, "finite difference"),
    ({"gm_difference": 0.886e-3 * 0.979}, "finite difference"),
    ({"gm_table": 0.886e-3 * 1.021}, "gm from the tables"),
    ({"gds_table": 12.3e-6 * 0.979}, "gds from the tables"),
])
def test_check_just_past_each_limit(change, word):
    failures = pair_op.check(dict(GOOD, **change))
    print(f"inpair op: {change} -> {failures}")
    assert any(word in failure for failure in failures)


def test_check_just_inside_limits():
    assert pair_op.check(dict(GOOD, gm_difference=0.886e-3 * 1.019, gm_table=0.886e-3 * 0.981)) == []
    assert pair_op.check(dict(GOOD, vgs=0.6939)) == []
    assert pair_op.check(dict(GOOD, gm=0.7701e-3, gm_difference=0.7701e-3, gm_table=0.7701e-3)) == []


@pytest.mark.parametrize("field", ["first_stage.tail_low", "conditions.vcmi", "first_stage.pair_units"])
def test_design_file_missing_field(tmp_path, field):
    section, name = field.split(".")
    lines = [line for line in open(DESIGN).read().splitlines() if not line.startswith(f"{name} ")]
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines))
    with pytest.raises(design.DesignError, match=field.replace(".", r"\.")):
        design.load(path)


def test_design_file_non_numeric(tmp_path):
    text = re.sub(r"^r_switch = .*$", 'r_switch = "two k"', open(DESIGN).read(), flags=re.MULTILINE)
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=r"first_stage\.r_switch must be a number"):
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
