# Sizing search tests

from pathlib import Path

import pytest

from embsizer import search

ROOT = Path(__file__).resolve().parent.parent
MET = {("settle", "settle_ns"): 70.0, ("settle", "hold_mv"): 0.5, ("settle", "supply_ua"): 220.0,
       ("openloop", "gain_db"): 60.0, ("loop", "pm_amplify_deg"): 70.0, ("loop", "pm_sample_deg"): 70.0,
       ("noise", "noise_uvrms"): 70.0}


def evaluation(supply=220.0, **changes):
    figures = dict(MET)
    for name, value in changes.items():
        bench_name, figure = name.split("__")
        figures[(bench_name, figure)] = value
    return search.Evaluation(figures, supply)


def trial(number, supply=220.0, state="complete", **changes):
    return search.Trial(number, {}, state, evaluation(supply, **changes) if state == "complete" else None)


# Stand-in for the benches: supply falls with the tail and the output stage, settling rises as they fall
def stand_in(values, number):
    if values["trim_fingers"] == 5:
        raise search.TrialFailure("the stand-in's run fails")
    result = search.Evaluation(dict(MET), 150.0 + 2.0 * values["close_delay"] + 5.0 * values["output_fingers"])
    result.figures[("settle", "settle_ns")] = 100.0 - values["close_delay"] - 2.0 * values["output_fingers"]
    result.figures[("settle", "hold_mv")] = values["open_lead"] / 25.0
    return result


def test_same_seed_gives_the_same_choice():
    print("search: two stand-in searches of 10 trials from seed 7")
    first = search.search(stand_in, search.VARIABLES, 10, 7, baseline=search.BASELINE)
    second = search.search(stand_in, search.VARIABLES, 10, 7, baseline=search.BASELINE)
    assert [item.values for item in first] == [item.values for item in second]
    chosen, _ = search.choose(first)
    again, _ = search.choose(second)
    assert chosen is not None and chosen.values == again.values
    assert first[0].values == {variable.name: search.BASELINE[variable.name] for variable in search.VARIABLES}


def test_failed_run_is_a_failed_trial():
    print("search: a stand-in whose run fails for one trim size, which would otherwise be the cheapest")
    failing = dict(search.BASELINE, trim_fingers=5)

    def cheap_but_failing(values, number):
        if values["trim_fingers"] == 5:
            raise search.TrialFailure("no figures")
        return evaluation(300.0)

    trials = search.search(cheap_but_failing, search.VARIABLES, 3, 1, baseline=failing)
    assert trials[0].state == "failed" and trials[0].evaluation is None and "no figures" in trials[0].reason
    chosen, _ = search.choose(trials)
    assert chosen is not None and chosen.number != 0


def test_only_failed_trials_choose_nothing():
    chosen, reason = search.choose([trial(0, state="failed"), trial(1, state="failed")])
    assert chosen is None and "no trial" in reason


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_supply_of_feasible_trials(order):
    trials = [trial(0, 210.0), trial(1, 205.0)]
    chosen, _ = search.choose([trials[index] for index in order])
    assert chosen.number == 1


def test_feasible_trial_beats_cheaper_infeasible_one():
    chosen, reason = search.choose([trial(0, 180.0, settle__hold_mv=1.01), trial(1, 230.0)])
    assert chosen.number == 1 and "feasible" in reason


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_shortfall_without_a_feasible_trial(order):
    trials = [trial(0, 200.0, settle__hold_mv=9.0), trial(1, 240.0, settle__hold_mv=3.0)]
    chosen, reason = search.choose([trials[index] for index in order])
    assert chosen.number == 1 and "least short" in reason


def test_trial_past_a_row_is_never_chosen():
    print("search: the only trial with a small hold settles in 80.01 ns, past the settling row")
    trials = [trial(0, 200.0, settle__hold_mv=0.5, settle__settle_ns=80.01), trial(1, 240.0, settle__hold_mv=9.0)]
    chosen, _ = search.choose(trials)
    assert chosen.number == 1


@pytest.mark.parametrize("name, inside, outside", [
    ("settle__settle_ns", 72.0, 72.01), ("settle__hold_mv", 1.0, 1.001), ("settle__supply_ua", 250.0, 250.01),
    ("openloop__gain_db", 50.0, 49.99), ("loop__pm_amplify_deg", 55.0, 54.99), ("loop__pm_sample_deg", 55.0, 54.99),
    ("noise__noise_uvrms", 80.0, 80.01)])
def test_each_target_just_past(name, inside, outside):
    key = name.replace("__", ".")
    assert search.violations(evaluation(**{name: inside}))[key] == 0
    assert search.violations(evaluation(**{name: outside}))[key] > 0


def test_skipped_benches_count_as_missed():
    result = evaluation()
    result.skipped = search.LATER
    assert search.violations(result)["noise.noise_uvrms"] == 1.0
    assert not search.meets_rows(result)


@pytest.mark.parametrize("values, sense, expected", [([3.0, 5.0], "max", 5.0), ([5.0, 3.0], "max", 5.0),
                                                     ([3.0, 5.0], "min", 3.0), ([5.0, 3.0], "min", 3.0)])
def test_worst_over_runs(values, sense, expected):
    outcomes = [search.Outcome("loop", "tt", {"pm_amplify_deg": [values[0]]}),
                search.Outcome("loop", "ss_hot", {"pm_amplify_deg": [values[1]]})]
    assert search.worst(outcomes, "loop", "pm_amplify_deg", sense) == expected


def test_run_without_its_figure_fails():
    outcomes = [search.Outcome("noise", "tt", {"noise_uvrms": [70.0]}), search.Outcome("noise", "ss_hot", {})]
    with pytest.raises(search.TrialFailure, match="ss_hot printed no noise_uvrms"):
        search.worst(outcomes, "noise", "noise_uvrms", "max")


def test_failed_run_fails_the_trial():
    outcomes = [search.Outcome("settle", "tt", {}, "ngspice failed")]
    with pytest.raises(search.TrialFailure, match="settle at tt: ngspice failed"):
        search.measure(outcomes, search.Evaluation(), ("settle",))


def test_printed_figures_keep_every_value():
    text = "settle: outp settles\nsettle_ns = 65.1\nsettle_ns = 66.2\nhold_mv = 1e-3\nsettle_ns = garbled\n"
    assert search.read_printed(text) == {"settle_ns": [65.1, 66.2], "hold_mv": [0.001]}


# Trial 23 of the committed search, as doc/search.md gives it
CHOSEN = {"output_fingers": 3, "pull_down_finger": 1.35, "trim_fingers": 6, "refresh_cap": 100, "refresh_switch": 0.8,
          "oc_switch": 0.6, "replica_trim": 0.935, "series_resistance": 1.0, "close_delay": 28, "open_lead": 17}


def test_chosen_trial_rewrites_the_design_unchanged():
    print("search: the hand design's and then the chosen trial's variables written into a copy of the design file")
    path = ROOT / "design/integrator.toml"
    text = path.read_text()
    values = {name: value for name, value in search.BASELINE.items() if name != "static_units"}
    baseline = search.set_entries(text, search.design_values(values))
    assert "M5 = [20, 0.45, 4]" in baseline and "close_delay = 20e-9" in baseline
    assert "M10 = [5.44, 0.45, 4]" in baseline and "series_resistance = 1.5e3" in baseline
    assert search.set_entries(baseline, search.design_values(CHOSEN)) == text
    deck = (ROOT / search.SETTLE_DECK).read_text()
    assert search.set_deck(deck, search.deck_values(CHOSEN)) == deck


def test_missing_entry_fails():
    with pytest.raises(search.SearchError, match="0 lines of amplifier.refresh_cap"):
        search.set_entries("[amplifier]\ncc = 1e-12\n", {("amplifier", "refresh_cap"): 1e-13})


def test_repeated_entry_fails():
    with pytest.raises(search.SearchError, match="2 lines of amplifier.cc"):
        search.set_entries("[amplifier]\ncc = 1e-12\ncc = 2e-12\n", {("amplifier", "cc"): 1e-13})


def test_entry_in_another_section_is_not_taken():
    with pytest.raises(search.SearchError, match="0 lines of first_stage.tail_high"):
        search.set_entries("[bias]\ntail_high = 1\n", {("first_stage", "tail_high"): 2e-4})


def test_twin_holds_the_tail():
    print("search: the twin's settle runs hold phics open and have no phics edges to search")
    names = {variable.name for variable in search.TWIN_VARIABLES}
    assert "close_delay" not in names and "open_lead" not in names and "static_units" in names
    assert search.deck_values({"static_units": 20}) == {"static_tail": 1}
    twin = search.design_values({name: value for name, value in search.BASELINE.items() if name in names})
    assert ("varsource", "close_delay") not in twin
    assert twin[("varsource", "static_units")] == 30 and twin[("first_stage", "tail_high")] == pytest.approx(140e-6)


def test_deck_without_the_phics_line_fails():
    with pytest.raises(search.SearchError, match="open_lead"):
        search.set_deck("* deck\n.param close_delay=20n\n", {"close_delay": 1e-8, "open_lead": 1e-8})


def test_twin_is_not_bound_by_the_supply_row():
    print("search: a twin trial at 290 uA meets its targets, and the same figures miss the integrator's")
    twin = evaluation(290.0, settle__supply_ua=290.0)
    twin.targets = search.TWIN_TARGETS
    assert not any(search.violations(twin).values()) and search.meets_rows(twin)
    assert search.violations(evaluation(290.0, settle__supply_ua=290.0))["settle.supply_ua"] > 0


@pytest.mark.xfail(strict=True, reason="REAL MISS: the amplifier's evaluation stops on a table lookup of the NMOS "
                                       "follower MF at ss_m40 for a static twin of 18 M13 units (listed in "
                                       "signoff/pending as embsizer:lookup:follower_region)")
def test_twin_of_eighteen_units_sizes(tmp_path):
    print("search: sizing the static twin of trial 6 of the twin search, which failed in the search")
    from embsizer import sizing
    code = sizing.main(["--design", str(ROOT / "tests/cases/search/twin_static_18.toml"),
                        "--output", str(tmp_path / "sizing.toml"), "--report", str(tmp_path / "report.txt")])
    assert code == 0
