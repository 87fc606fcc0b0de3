# First stage tests

import pytest

from embsizer import design, first_stage, lookup

DESIGN = "design/integrator.toml"
STAGE = {"gm_r_min": 1.5, "summing_node_limit": 0.25e-12, "summing_node_wiring": 30e-15}


def pair_row(**change):
    row = {"point": "tt_27", "end": "low", "device": "M1", "gm_r": 1.5, "vgs": 0.68, "vth": 0.70, "cgg": 0.2e-12,
           "cgd": 0.0}
    return dict(row, **change)


def load_row(**change):
    return dict({"point": "tt_27", "end": "high", "device": "M3", "ic": 5.0, "region": "moderate"}, **change)


def test_rows_just_past_each_limit():
    print("size: each limit of the check, just inside and just past")
    assert first_stage.check([pair_row(), load_row()], STAGE) == []
    assert "gm1 R" in first_stage.check([pair_row(gm_r=1.4999), load_row()], STAGE)[0]
    assert "not in subthreshold" in first_stage.check([pair_row(vgs=0.7001), load_row()], STAGE)[0]
    assert "not in subthreshold" in first_stage.check([pair_row(vgs=0.70), load_row()], STAGE)[0]
    assert first_stage.check([pair_row(vgs=0.6999), load_row()], STAGE) == []
    strong = load_row(ic=10.001, region=first_stage.region(10.001))
    weak = load_row(ic=0.0999, region=first_stage.region(0.0999))
    assert "strong inversion" in first_stage.check([pair_row(), strong], STAGE)[0]
    assert "weak inversion" in first_stage.check([pair_row(), weak], STAGE)[0]
    assert first_stage.check([pair_row(), load_row(ic=10.0, region=first_stage.region(10.0))], STAGE) == []
    assert first_stage.check([pair_row(), load_row(ic=0.1, region=first_stage.region(0.1))], STAGE) == []
    assert first_stage.check([pair_row(cgg=0.22e-12), load_row()], STAGE) == []
    assert "over 0.25 pF" in first_stage.check([pair_row(cgg=0.221e-12), load_row()], STAGE)[0]


def test_limits_hold_at_both_bias_ends():
    print("size: the load's region and the summing node at the high bias")
    failures = first_stage.check([pair_row(end="high", cgg=0.221e-12),
                                  load_row(end="high", ic=10.001, region="strong")], STAGE)
    assert len(failures) == 2
    assert "M1 at tt_27, high bias" in failures[0] and "M3 at tt_27, high bias" in failures[1]
    low = load_row(end="low", ic=0.0999, region="weak")
    assert "M3 at tt_27, low bias" in first_stage.check([pair_row(), low], STAGE)[0]


def test_unusable_figures_fail():
    print("size: a figure that is not a number fails its check")
    nan = float("nan")
    assert "gm1 R" in first_stage.check([pair_row(gm_r=nan), load_row()], STAGE)[0]
    assert "subthreshold" in first_stage.check([pair_row(vth=nan), load_row()], STAGE)[0]
    assert "wiring" in first_stage.check([pair_row(cgg=nan), load_row()], STAGE)[0]
    assert first_stage.region(nan) == "undefined"
    assert "undefined" in first_stage.check([pair_row(), load_row(ic=nan, region=first_stage.region(nan))], STAGE)[0]


def test_widest_in_both_orders():
    assert first_stage.widest([("ss_85", 268.0), ("tt_27", 150.0)]) == ("ss_85", 268.0)
    assert first_stage.widest([("tt_27", 150.0), ("ss_85", 268.0)]) == ("ss_85", 268.0)
    with pytest.raises(first_stage.SizingError):
        first_stage.widest([])


def test_worst_summing_node_in_both_orders():
    high, low = pair_row(end="high", cgg=0.23e-12), pair_row(cgg=0.21e-12)
    print("size: the greatest cgg wins in either order")
    assert first_stage.worst_summing_node([high, low, load_row()]) is high
    assert first_stage.worst_summing_node([low, load_row(), high]) is high
    with pytest.raises(first_stage.SizingError, match="no M1 row"):
        first_stage.worst_summing_node([load_row()])
    with pytest.raises(first_stage.SizingError, match="not a number"):
        first_stage.worst_summing_node([low, pair_row(cgg=float("nan"))])


def test_region_bounds_and_inversion_by_hand():
    # IC = (1 - g)/g^2: g = 0.5 gives 2
    assert first_stage.inversion(12.5, 25.0) == pytest.approx(2.0)
    assert first_stage.region(0.0999) == "weak" and first_stage.region(0.1001) == "moderate"
    assert first_stage.region(9.999) == "moderate" and first_stage.region(10.001) == "strong"


@pytest.mark.parametrize("coefficient", [0.05, 0.1, 1.0, 9.0, 10.0, 40.0])
def test_gm_id_at_inverts_inversion(coefficient):
    gm_id = first_stage.gm_id_at(coefficient, 30.0)
    print(f"size: IC {coefficient} is gm/ID {gm_id:.3f} of a 30 S/A limit")
    assert first_stage.inversion(gm_id, 30.0) == pytest.approx(coefficient, rel=1e-9)


def test_load_width_gives_its_coefficient():
    stage = design.load(DESIGN)["first_stage"]
    table = lookup.find("ff_m40", first_stage.PMOS)
    width = first_stage.load_width(table, stage, 70e-6, 9.0)
    bias = first_stage.load_bias(table, stage, 70e-6, width)
    limit = table.gm_id_range(stage["load_length"] * 1e6, bias["vds"], 0.0)[1]
    print(f"size: M3 of {width:.2f} um at ff_m40 has IC {first_stage.inversion(bias['gm_id'], limit):.4f}")
    assert first_stage.inversion(bias["gm_id"], limit) == pytest.approx(9.0, rel=1e-3)


def test_load_drain_level_is_a_parameter():
    stage = design.load(DESIGN)["first_stage"]
    table = lookup.find("tt_27", first_stage.PMOS)
    own = first_stage.load_bias(table, stage, 35e-6, 53.0)
    given = first_stage.load_bias(table, stage, 35e-6, 53.0, vsd=own["vgs"])
    lower = first_stage.load_bias(table, stage, 35e-6, 53.0, vsd=0.5)
    print(f"size: M3 VSG {own['vgs']:.4f} V at its own drain level, {lower['vgs']:.4f} V with VSD = 0.5 V")
    assert given["vds"] == pytest.approx(own["vgs"]) and given["vgs"] == pytest.approx(own["vgs"], abs=1e-6)
    assert lower["vds"] == pytest.approx(0.5) and lower["vgs"] != pytest.approx(own["vgs"], abs=1e-4)
    at_level = first_stage.load_width(table, stage, 35e-6, 3.0, vsd=0.5)
    bias = first_stage.load_bias(table, stage, 35e-6, at_level, vsd=0.5)
    limit = table.gm_id_range(stage["load_length"] * 1e6, 0.5, 0.0)[1]
    assert first_stage.inversion(bias["gm_id"], limit) == pytest.approx(3.0, rel=1e-3)


def test_round_width():
    assert first_stage.round_width(159.5, 16) == pytest.approx(159.52)
    with pytest.raises(first_stage.SizingError, match="0.3 um"):
        first_stage.round_width(0.29 * 16, 16)
