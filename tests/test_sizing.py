# First-stage sizing tests

import re

import pytest

from embsizer import design, sizing, tables

DESIGN = "design/integrator.toml"


@pytest.fixture(scope="module")
def sized():
    print("size: first stage from the design file and the tables")
    return sizing.size(DESIGN)


def test_both_bias_ends_at_every_table_point(sized):
    result, rows = sized
    seen = {(row["point"], row["end"], row["device"]) for row in rows}
    print(f"size: {len(rows)} report rows")
    assert seen == {(point, end, device) for point in tables.POINTS for end in ("high", "low") for device in ("M1", "M3")}
    for row in rows:
        assert row["gm_id"] > 0 and row["gm_gds"] > 0 and row["ft"] > 0 and row["region"] in ("weak", "moderate", "strong")


def test_placement_meets_the_design(sized):
    result, rows = sized
    failures = sizing.check(rows, design.load(DESIGN)["first_stage"])
    nominal = [row for row in rows if row["point"] == "tt_27" and row["end"] == "low"]
    print("size: " + "; ".join(f"{row['device']} gm/ID {row['gm_id']:.2f} {row['region']}" for row in nominal))
    assert failures == []
    pair = next(row for row in nominal if row["device"] == "M1")
    load = next(row for row in nominal if row["device"] == "M3")
    assert pair["gm_id"] >= 22
    assert load["gm_ratio"] == pytest.approx(0.3, rel=0.03)
    assert 0.8 <= pair["gamma_amp"] <= 1.0


def test_gm_r_holds_at_every_point(sized):
    result, rows = sized
    worst = min(row["gm_r"] for row in rows if row["device"] == "M1" and row["end"] == "low")
    print(f"size: least gm1 R at the end of the phase {worst:.3f}")
    assert worst >= 1.5 * (1 - 1e-6)


def test_rows_just_past_each_limit():
    stage = {"gm_r_min": 1.5}
    pair = {"point": "tt_27", "end": "low", "device": "M1", "gm_r": 1.5, "gm_id": 22.0}
    load = {"point": "tt_27", "end": "low", "device": "M3", "region": "moderate"}
    assert sizing.check([pair, load], stage) == []
    assert "gm1 R" in sizing.check([dict(pair, gm_r=1.4999), load], stage)[0]
    assert "not subthreshold" in sizing.check([dict(pair, gm_id=21.99), load], stage)[0]
    assert "strong inversion" in sizing.check([pair, dict(load, region="strong")], stage)[0]
    assert "weak inversion" in sizing.check([pair, dict(load, region="weak")], stage)[0]


def test_widest_in_both_orders():
    assert sizing.widest([("ss_85", 268.0), ("tt_27", 150.0)]) == ("ss_85", 268.0)
    assert sizing.widest([("tt_27", 150.0), ("ss_85", 268.0)]) == ("ss_85", 268.0)
    with pytest.raises(sizing.SizingError):
        sizing.widest([])


def test_region_bounds_and_inversion_by_hand():
    # IC = (1 - g)/g^2: g = 0.5 gives 2
    assert sizing.inversion(12.5, 25.0) == pytest.approx(2.0)
    assert sizing.region(0.0999) == "weak" and sizing.region(0.1001) == "moderate"
    assert sizing.region(9.999) == "moderate" and sizing.region(10.001) == "strong"


def test_round_width():
    assert sizing.round_width(159.5, 16) == pytest.approx(159.52)
    with pytest.raises(sizing.SizingError, match="0.3 um"):
        sizing.round_width(0.29 * 16, 16)


def test_bad_design_file_writes_nothing(tmp_path):
    text = re.sub(r"^gm_r_min = .*$", 'gm_r_min = "high"', open(DESIGN).read(), flags=re.MULTILINE)
    path = tmp_path / "design.toml"
    path.write_text(text)
    output, report = tmp_path / "sizing.toml", tmp_path / "report.txt"
    code = sizing.main(["--design", str(path), "--output", str(output), "--report", str(report)])
    print(f"size: bad design file gave exit code {code}")
    assert code == 1 and not output.exists() and not report.exists()


def test_missing_design_field_writes_nothing(tmp_path):
    lines = [line for line in open(DESIGN).read().splitlines() if not line.startswith("load_gm_ratio ")]
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines))
    output = tmp_path / "sizing.toml"
    assert sizing.main(["--design", str(path), "--output", str(output), "--report", str(tmp_path / "r.txt")]) == 1
    assert not output.exists()


@pytest.mark.parametrize("text, word", [
    ("", "inpair.length"),
    ("[inpair]\nlength = 0.6\nwidth = \"wide\"\n", "inpair.width"),
    ("[inpair\n", "not valid TOML"),
])
def test_bad_sizing_file_fails(tmp_path, text, word):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=re.escape(word)):
        sizing.load_sizing(path)


def test_committed_sizing_reads():
    data = sizing.load_sizing("design/integrator.sizing.toml")
    assert data["inpair"]["width"] > 0 and data["load"]["width"] > 0
