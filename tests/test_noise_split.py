# First-stage noise split tests

import pytest

from embsizer import first_stage, noise_split, sizing, varsource

DESIGN = "design/integrator.toml"
SIZING = "design/integrator.sizing.toml"


def test_split_matches_equation_two(tmp_path):
    print("noise split: first stage at tt, .noise against equation (2)")
    values = noise_split.simulate(DESIGN, SIZING, tmp_path / "run")
    result = noise_split.split(values)
    print(f"noise split: .noise {result['measured']:.3f}, equation (2) {result['predicted']:.3f}")
    assert noise_split.check(result) == []

    # Hold gm3/gm1 of the run to the sizing report's figure at tt
    rows = first_stage.first_stage_report(sizing.load_sizing(SIZING), varsource.load_design(DESIGN), ["tt_27"],
                                          "build/lut")
    expected = next(row["gm_ratio"] for row in rows if row["device"] == "M3" and row["end"] == "low")
    print(f"noise split: gm3/gm1 {result['gm_ratio']:.3f} in the run, {expected:.3f} in the sizing report")
    assert result["gm_ratio"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("predicted, passes", [(1.25, True), (1.2501, False), (0.75, True), (0.7499, False)])
def test_check_just_past_the_limit(predicted, passes):
    # Hold the prediction on both sides of the 25 % band around a measured 1.0
    failures = noise_split.check({"measured": 1.0, "predicted": predicted})
    print(f"noise split: predicted {predicted} -> {failures}")
    assert (failures == []) is passes


def test_check_both_orders():
    # Exchange measured and predicted, which the relative error must not treat alike
    assert noise_split.check({"measured": 1.0, "predicted": 1.3}) != []
    assert noise_split.check({"measured": 1.3, "predicted": 1.0}) == []


@pytest.mark.parametrize("values", [{"measured": 0.0, "predicted": 1.0}, {"measured": 1.0, "predicted": float("nan")}])
def test_unusable_figures_fail(values):
    assert noise_split.check(values) != []


def test_missing_noise_lines_fail(tmp_path, monkeypatch):
    # Drop the per-device print, so the run lacks its noise lines
    text = noise_split.DECK.read_text()
    broken = tmp_path / "deck.spice.j2"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("print")))
    monkeypatch.setattr(noise_split, "DECK", broken)
    with pytest.raises(noise_split.SplitError, match="printed no onoise_n"):
        noise_split.simulate(DESIGN, SIZING, tmp_path / "run")
