# First-stage sizing tests

import math
import re

import pytest

from embsizer import design, lookup, sizing, tables

DESIGN = "design/integrator.toml"
STAGE = {"gm_r_min": 1.5, "summing_node_limit": 0.25e-12, "summing_node_wiring": 30e-15}

# Real misses of the sized first stage, kept as strict expected failures
SUMMING_NODE = pytest.mark.xfail(strict=True, reason="REAL MISS: at the least width that gm1 R allows, M1's whole "
                                 "cgg, cgd included, leaves under 30 fF for wiring at the high bias at ss_m40, ff_m40 "
                                 "and fs_27; Cs = cgg - cgd plus wiring meets 0.25 pF")
NOISE_FACTOR = pytest.mark.xfail(strict=True, reason="REAL MISS: the load's region rule puts gm3/gm1 near 0.45, "
                                 "so gamma_amp at tt is just over 1.0")


@pytest.fixture(scope="module")
def sized():
    print("size: first stage from the design file and the tables")
    return sizing.size(DESIGN)


def pair_row(**change):
    row = {"point": "tt_27", "end": "low", "device": "M1", "gm_r": 1.5, "vgs": 0.68, "vth": 0.70, "cgg": 0.2e-12,
           "cgd": 0.0}
    return dict(row, **change)


def load_row(**change):
    return dict({"point": "tt_27", "end": "high", "device": "M3", "ic": 5.0, "region": "moderate"}, **change)


def without(field):
    """Return the design file's text without one field."""
    return "\n".join(line for line in open(DESIGN).read().splitlines() if not line.startswith(f"{field} "))


def replaced(field, value):
    """Return the design file's text with one field's value replaced."""
    return re.sub(rf"^{field} = .*$", f"{field} = {value}", open(DESIGN).read(), flags=re.MULTILINE)


def test_both_bias_ends_at_every_table_point(sized):
    result, rows = sized
    seen = {(row["point"], row["end"], row["device"]) for row in rows}
    print(f"size: {len(rows)} report rows")
    assert seen == {(point, end, device) for point in tables.POINTS for end in ("high", "low") for device in ("M1", "M3")}
    for row in rows:
        assert row["gm_id"] > 0 and row["gm_gds"] > 0 and row["ft"] > 0 and row["region"] in ("weak", "moderate", "strong")
        assert row["vth"] > 0 and row["cgg"] > 0


def test_placement_meets_the_design(sized):
    result, rows = sized
    stage = design.load(DESIGN)["first_stage"]
    failures = [failure for failure in sizing.check(rows, stage) if "of wiring" not in failure]
    nominal = [row for row in rows if row["point"] == "tt_27" and row["end"] == "low"]
    print("size: " + "; ".join(f"{row['device']} gm/ID {row['gm_id']:.2f} IC {row['ic']:.2f} {row['region']}"
                               for row in nominal))
    assert failures == []
    assert result["inpair"]["length"] == pytest.approx(0.45)
    load = next(row for row in nominal if row["device"] == "M3")
    assert 0.4 <= load["gm_ratio"] <= 0.5


def test_pair_in_subthreshold_at_every_point(sized):
    result, rows = sized
    pair = [row for row in rows if row["device"] == "M1" and row["end"] == "low"]
    closest = max(pair, key=lambda row: row["vgs"] - row["vth"])
    print(f"size: M1 VGS - vth at the end of the phase is {1e3 * (closest['vgs'] - closest['vth']):+.1f} mV "
          f"at worst ({closest['point']})")
    assert all(row["vgs"] < row["vth"] for row in pair)


def test_load_moderate_at_both_ends(sized):
    result, rows = sized
    load = [row for row in rows if row["device"] == "M3"]
    least, greatest = min(row["ic"] for row in load), max(row["ic"] for row in load)
    print(f"size: M3 IC from {least:.2f} to {greatest:.2f} over both bias ends")
    assert all(row["region"] == "moderate" for row in load)
    assert greatest == pytest.approx(design.load(DESIGN)["first_stage"]["load_ic_max"], rel=0.01)


@SUMMING_NODE
def test_summing_node_within_limit(sized):
    result, rows = sized
    stage = design.load(DESIGN)["first_stage"]
    over = [row for row in rows if row["device"] == "M1"
            and not row["cgg"] + stage["summing_node_wiring"] <= stage["summing_node_limit"] * (1 + 1e-9)]
    for row in over:
        print(f"size: M1 at {row['point']}, {row['end']} bias: cgg plus wiring "
              f"{(row['cgg'] + stage['summing_node_wiring']) * 1e12:.4f} pF")
    assert over == []


def test_summing_node_cs_within_limit(sized):
    result, rows = sized
    stage = design.load(DESIGN)["first_stage"]
    failures = [failure for failure in sizing.check(rows, stage) if "of wiring" in failure]
    for failure in failures:
        print(f"size: {failure}")
    assert failures == []


@NOISE_FACTOR
def test_noise_factor_at_tt(sized):
    result, rows = sized
    pair = next(row for row in rows if row["point"] == "tt_27" and row["end"] == "low" and row["device"] == "M1")
    print(f"size: gamma_amp at tt {pair['gamma_amp']:.3f}")
    assert 0.8 <= pair["gamma_amp"] <= 1.0


def test_gm_r_holds_at_every_point(sized):
    result, rows = sized
    worst = min(row["gm_r"] for row in rows if row["device"] == "M1" and row["end"] == "low")
    print(f"size: least gm1 R at the end of the phase {worst:.4f}")
    assert worst >= 1.5 * (1 - 1e-6)


def test_rows_just_past_each_limit():
    print("size: each limit of the check, just inside and just past")
    assert sizing.check([pair_row(), load_row()], STAGE) == []
    assert "gm1 R" in sizing.check([pair_row(gm_r=1.4999), load_row()], STAGE)[0]
    assert "not in subthreshold" in sizing.check([pair_row(vgs=0.7001), load_row()], STAGE)[0]
    assert "not in subthreshold" in sizing.check([pair_row(vgs=0.70), load_row()], STAGE)[0]
    assert sizing.check([pair_row(vgs=0.6999), load_row()], STAGE) == []
    assert "strong inversion" in sizing.check([pair_row(), load_row(ic=10.001, region=sizing.region(10.001))], STAGE)[0]
    assert "weak inversion" in sizing.check([pair_row(), load_row(ic=0.0999, region=sizing.region(0.0999))], STAGE)[0]
    assert sizing.check([pair_row(), load_row(ic=10.0, region=sizing.region(10.0))], STAGE) == []
    assert sizing.check([pair_row(), load_row(ic=0.1, region=sizing.region(0.1))], STAGE) == []
    assert sizing.check([pair_row(cgg=0.22e-12), load_row()], STAGE) == []
    assert "over 0.25 pF" in sizing.check([pair_row(cgg=0.221e-12), load_row()], STAGE)[0]


def test_limits_hold_at_both_bias_ends():
    print("size: the load's region and the summing node at the high bias")
    failures = sizing.check([pair_row(end="high", cgg=0.221e-12), load_row(end="high", ic=10.001, region="strong")],
                            STAGE)
    assert len(failures) == 2
    assert "M1 at tt_27, high bias" in failures[0] and "M3 at tt_27, high bias" in failures[1]
    low = load_row(end="low", ic=0.0999, region="weak")
    assert "M3 at tt_27, low bias" in sizing.check([pair_row(), low], STAGE)[0]


def test_unusable_figures_fail():
    print("size: a figure that is not a number fails its check")
    nan = float("nan")
    assert "gm1 R" in sizing.check([pair_row(gm_r=nan), load_row()], STAGE)[0]
    assert "subthreshold" in sizing.check([pair_row(vth=nan), load_row()], STAGE)[0]
    assert "wiring" in sizing.check([pair_row(cgg=nan), load_row()], STAGE)[0]
    assert sizing.region(nan) == "undefined"
    assert "undefined" in sizing.check([pair_row(), load_row(ic=nan, region=sizing.region(nan))], STAGE)[0]


def test_widest_in_both_orders():
    assert sizing.widest([("ss_85", 268.0), ("tt_27", 150.0)]) == ("ss_85", 268.0)
    assert sizing.widest([("tt_27", 150.0), ("ss_85", 268.0)]) == ("ss_85", 268.0)
    with pytest.raises(sizing.SizingError):
        sizing.widest([])


def test_worst_summing_node_in_both_orders():
    high, low = pair_row(end="high", cgg=0.23e-12), pair_row(cgg=0.21e-12)
    print("size: the greatest cgg wins in either order")
    assert sizing.worst_summing_node([high, low, load_row()]) is high
    assert sizing.worst_summing_node([low, load_row(), high]) is high
    with pytest.raises(sizing.SizingError, match="no M1 row"):
        sizing.worst_summing_node([load_row()])
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.worst_summing_node([low, pair_row(cgg=float("nan"))])


def test_region_bounds_and_inversion_by_hand():
    # IC = (1 - g)/g^2: g = 0.5 gives 2
    assert sizing.inversion(12.5, 25.0) == pytest.approx(2.0)
    assert sizing.region(0.0999) == "weak" and sizing.region(0.1001) == "moderate"
    assert sizing.region(9.999) == "moderate" and sizing.region(10.001) == "strong"


@pytest.mark.parametrize("coefficient", [0.05, 0.1, 1.0, 9.0, 10.0, 40.0])
def test_gm_id_at_inverts_inversion(coefficient):
    gm_id = sizing.gm_id_at(coefficient, 30.0)
    print(f"size: IC {coefficient} is gm/ID {gm_id:.3f} of a 30 S/A limit")
    assert sizing.inversion(gm_id, 30.0) == pytest.approx(coefficient, rel=1e-9)


def test_load_width_gives_its_coefficient():
    stage = design.load(DESIGN)["first_stage"]
    table = lookup.find("ff_m40", sizing.PMOS)
    width = sizing.load_width(table, stage, 70e-6, 9.0)
    bias = sizing.load_bias(table, stage, 70e-6, width)
    limit = table.gm_id_range(stage["load_length"] * 1e6, bias["vds"], 0.0)[1]
    print(f"size: M3 of {width:.2f} um at ff_m40 has IC {sizing.inversion(bias['gm_id'], limit):.4f}")
    assert sizing.inversion(bias["gm_id"], limit) == pytest.approx(9.0, rel=1e-3)


def test_load_drain_level_is_a_parameter():
    stage = design.load(DESIGN)["first_stage"]
    table = lookup.find("tt_27", sizing.PMOS)
    own = sizing.load_bias(table, stage, 35e-6, 53.0)
    given = sizing.load_bias(table, stage, 35e-6, 53.0, vsd=own["vgs"])
    lower = sizing.load_bias(table, stage, 35e-6, 53.0, vsd=0.5)
    print(f"size: M3 VSG {own['vgs']:.4f} V at its own drain level, {lower['vgs']:.4f} V with VSD = 0.5 V")
    assert given["vds"] == pytest.approx(own["vgs"]) and given["vgs"] == pytest.approx(own["vgs"], abs=1e-6)
    assert lower["vds"] == pytest.approx(0.5) and lower["vgs"] != pytest.approx(own["vgs"], abs=1e-4)
    at_level = sizing.load_width(table, stage, 35e-6, 3.0, vsd=0.5)
    bias = sizing.load_bias(table, stage, 35e-6, at_level, vsd=0.5)
    limit = table.gm_id_range(stage["load_length"] * 1e6, 0.5, 0.0)[1]
    assert sizing.inversion(bias["gm_id"], limit) == pytest.approx(3.0, rel=1e-3)


def test_cost_table_grows_deeper(sized):
    result, rows = sized
    loaded = design.load(DESIGN)
    point, pair = sizing.pair_costs(result, loaded, "build/lut")
    load_point, load = sizing.load_costs(result, loaded, "build/lut")
    print(f"size: deeper M1 at {point}: " + ", ".join(f"{row['width']:.0f} um" for row in pair))
    assert point == result["sized_at"] and load_point == result["load_sized_at"]
    assert pair[0]["width"] == result["inpair"]["width"]
    for step, row in zip((0.05, 0.1), pair[1:]):
        assert row["margin"] == pytest.approx(pair[0]["margin"] - step, abs=1e-4)
    assert all(later["width"] > earlier["width"] and later["cgg"] > earlier["cgg"] and later["gm_r"] > earlier["gm_r"]
               for earlier, later in zip(pair, pair[1:]))
    assert [round(row["ic"], 2) for row in load[:2]] == [1.0, 3.0]
    assert load[0]["width"] > load[1]["width"] > load[2]["width"]


def test_round_width():
    assert sizing.round_width(159.5, 16) == pytest.approx(159.52)
    with pytest.raises(sizing.SizingError, match="0.3 um"):
        sizing.round_width(0.29 * 16, 16)


def run_size(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    output, report = tmp_path / "sizing.toml", tmp_path / "report.txt"
    code = sizing.main(["--design", str(path), "--output", str(output), "--report", str(report)])
    return code, output, report


def test_bad_design_file_writes_nothing(tmp_path):
    code, output, report = run_size(tmp_path, replaced("gm_r_min", '"high"'))
    print(f"size: bad design file gave exit code {code}")
    assert code == 1 and not output.exists() and not report.exists()


@pytest.mark.parametrize("field", ["load_ic_max", "summing_node_limit", "summing_node_wiring", "pair_length"])
def test_missing_design_field_writes_nothing(tmp_path, capsys, field):
    code, output, report = run_size(tmp_path, without(field))
    message = capsys.readouterr().err
    print(f"size: without {field}: exit code {code}, {message.strip()}")
    assert code == 1 and not output.exists() and not report.exists()
    assert f"first_stage.{field} is missing" in message


@pytest.mark.parametrize("field, value, word", [
    ("load_ic_max", '"nine"', "must be a number"),
    ("load_ic_max", "nan", "must be a number"),
    ("summing_node_limit", "0", "must be positive"),
    ("summing_node_wiring", "-30e-15", "must be positive"),
    ("summing_node_wiring", "inf", "must be a number"),
])
def test_garbled_design_field_writes_nothing(tmp_path, capsys, field, value, word):
    code, output, report = run_size(tmp_path, replaced(field, value))
    message = capsys.readouterr().err
    print(f"size: {field} = {value}: exit code {code}, {message.strip()}")
    assert code == 1 and not output.exists() and not report.exists()
    assert f"first_stage.{field} {word}" in message


def test_wiring_may_be_zero(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(replaced("summing_node_wiring", "0"))
    assert design.load(path)["first_stage"]["summing_node_wiring"] == 0


def test_unreachable_load_coefficient_fails(tmp_path, capsys):
    code, output, report = run_size(tmp_path, replaced("load_ic_max", "1e5"))
    message = capsys.readouterr().err
    print(f"size: load_ic_max = 1e5: exit code {code}, {message.strip()}")
    assert code == 1 and not output.exists() and "M3 at an inversion coefficient" in message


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
    assert math.isclose(data["inpair"]["length"], 0.45)
