from pathlib import Path

import numpy as np
import pytest

from zipfa import characterise, constraints, spice, table

TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
ZIPPER = table.entry("zipfa_fa_zipper_1")
MULTI = table.entry("zipfa_fa_multi_1")
BENCH = constraints.Bench("zipfa_test", TYPICAL, Path("none.spice"), (), ("S_N", "CO_N"), ("A", "B", "CI"),
                          "CLK", "CLK_N")


def experiments():
    return {experiment.name: experiment for experiment in constraints.experiments("zipfa_test", ZIPPER)}


# what is searched

def test_zipper_experiments():
    found = experiments()
    assert len(found) == 15
    start = found["A_fall_start_CLK"]
    assert start.kinds == ("setup", "hold")
    # A falls with B != CI: both outputs lose the evaluation that A = 1 gave them
    assert [case.judged for case in start.cases] == [(("S_N", 0), ("CO_N", 1))] * 2
    assert found["A_rise_end_CLK"].cases[0].judged == (("CO_N", 1),)
    assert found["A_rise_end_CLK_N"].cases[0].judged == (("S_N", 0),)
    assert "A_fall_end_CLK" not in found


def test_multi_experiments():
    found = {experiment.name: experiment for experiment in constraints.experiments("zipfa_test", MULTI)}
    assert len(found) == 12
    assert not [name for name in found if name.endswith("_N")]
    # A falls with B == CI: S_N loses the evaluation that A = 1 gave it, and CO is held either way
    assert [case.judged for case in found["A_fall_start_CLK"].cases] == [(("S_N", 1),)] * 2
    # after evaluation a falling A may still discharge S_N or CO, and both are held to the fall of CLK
    assert {case.judged for case in found["A_fall_end_CLK"].cases} == {(("S_N", 1),), (("CO", 1),)}


def test_precharged_low_output_needs_a_complement():
    entry = {**ZIPPER, "inputs": ["A", "B", "CI", "CLK"]}
    entry.pop("clock_n")
    with pytest.raises(characterise.CharacteriseError, match="S_N is precharged low and needs clock_n"):
        constraints.experiments("zipfa_test", entry)


# bisection

def run_search(width_ps, boundary_ns=0.1):
    search = constraints.Search(boundary_ns - width_ps / 1000.0, boundary_ns)
    while not search.done():
        middle = search.middle()
        search.record(middle, middle >= boundary_ns)
    return search


def test_bisection_within_its_steps():
    search = run_search(256.0)
    assert search.taken == 8
    assert 0.1 <= search.result() <= 0.101


def test_bisection_just_past_its_steps_fails():
    with pytest.raises(characterise.CharacteriseError, match="used its 8 steps and is still 1"):
        run_search(257.0)


def test_bisection_result_before_the_resolution_fails():
    search = constraints.Search(0.0, 0.256)
    search.record(0.128, True)
    with pytest.raises(characterise.CharacteriseError, match="above its 1 ps resolution"):
        search.result()


def test_bracket_finds_the_change():
    offsets = [0.0, 1.0, 2.0, 3.0]
    assert constraints.bracket(offsets, [False, False, True, True], True) == (1.0, 2.0)
    assert constraints.bracket(offsets, [True, True, False, False], False) == (2.0, 1.0)


@pytest.mark.parametrize("passed, message", [
    ([True, True, True, True], "passes at every offset"),
    ([False, False, False, False], "fails at every offset"),
    ([False, True, False, True], "changes 3 times"),
    ([True, True, False, False], "against the sense"),
])
def test_bracket_refuses(passed, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        constraints.bracket([0.0, 1.0, 2.0, 3.0], passed, True)


def test_fine_offsets_split_a_coarse_bracket():
    assert constraints.fine_offsets(0.0, 1.024) == pytest.approx([0.256, 0.512, 0.768])
    assert constraints.fine_offsets(1.024, 0.0) == pytest.approx([0.768, 0.512, 0.256])


def test_coarse_offsets_reach_past_both_ramps():
    offsets = constraints.coarse_offsets("start", 0.0186, 0.0186)
    assert offsets[0] < -0.256 and offsets[-1] >= constraints.EVALUATION_NS
    offsets = constraints.coarse_offsets("end", 0.0186, 0.0186)
    assert offsets[0] < -constraints.EVALUATION_NS and offsets[-1] >= 0.256
    assert np.allclose(np.diff(offsets), 1.024)


# verdicts at the band's edge

@pytest.mark.parametrize("low, stays", [(1.2 - 0.119, True), (1.2 - 0.121, False)])
def test_precharged_high_output_must_stay_in_its_band(low, stays):
    experiment = experiments()["A_rise_end_CLK"]
    values = {"low_co_n": low, "high_co_n": 1.2, "end_co_n": 1.2}
    assert constraints.verdicts(experiment, experiment.cases[0], values, 1.2) == {"hold": stays}


@pytest.mark.parametrize("end, reached", [(1.2 - 0.119, True), (1.2 - 0.121, False)])
def test_old_data_wins_when_the_output_ends_in_the_other_band(end, reached):
    experiment = experiments()["A_rise_start_CLK"]
    values = {"low_s_n": 0.0, "high_s_n": 1.2, "end_s_n": end}
    assert constraints.verdicts(experiment, experiment.cases[0], values, 1.2) == {"setup": False, "hold": reached}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_state_is_the_largest(order):
    first = np.array([[0.1, -0.2], [0.3, 0.0]])
    second = np.array([[0.2, -0.3], [0.1, 0.05]])
    tables = [first, second]
    worst = constraints.table([tables[index] for index in order], "hold")
    assert np.allclose(worst, [[0.2, -0.2], [0.3, 0.05]])


def test_worst_of_nothing_fails():
    with pytest.raises(characterise.CharacteriseError, match="no side state"):
        constraints.table([], "setup")


# a whole search on a model of the cell

def model(setup_ns, hold_ns, shift_ns=0.0):
    """A cell that the new data wins when it comes setup_ns before the clock, and the old when it
    leaves hold_ns after; at the end the complement rises shift_ns after the clock falls."""

    def simulate(runs, folder):
        values = []
        for case, data_slew, clock_slew, offset in runs:
            s_n_stays = offset <= -setup_ns
            s_n_ends_high = offset >= hold_ns
            value = {"low_s_n": 0.0, "high_s_n": 0.0 if s_n_stays else 1.2, "end_s_n": 1.2 if s_n_ends_high else 0.6,
                     "low_co_n": 1.2, "high_co_n": 1.2, "end_co_n": 1.2}
            timing = constraints.Timing("end", data_slew / 0.6, clock_slew / 0.6)
            value["shift"] = (timing.reference() + shift_ns) * 1e-9
            values.append(value)
        return values

    return simulate


def test_search_on_a_model(tmp_path):
    experiment = experiments()["A_rise_start_CLK"]
    tables = constraints.measure(BENCH, experiment, tmp_path, model(0.1234, 0.4321))
    # the passing end of each bracket, within the resolution
    assert np.all(tables["setup"] >= 0.1234) and np.all(tables["setup"] <= 0.1244 + 1e-9)
    assert np.all(tables["hold"] >= 0.4321) and np.all(tables["hold"] <= 0.4331 + 1e-9)


def test_hold_to_the_complement_counts_from_its_rise(tmp_path):
    experiment = experiments()["A_rise_end_CLK_N"]

    def simulate(runs, folder):
        values = []
        for case, data_slew, clock_slew, offset in runs:
            timing = constraints.Timing("end", data_slew / 0.6, clock_slew / 0.6)
            stays = offset >= 0.05
            values.append({"low_s_n": 0.0, "high_s_n": 0.0 if stays else 1.2, "end_s_n": 0.0,
                           "low_co_n": 1.2, "high_co_n": 1.2, "end_co_n": 1.2,
                           "shift": (timing.reference() + 0.02) * 1e-9})
        return values

    tables = constraints.measure(BENCH, experiment, tmp_path, simulate)
    assert np.all(tables["hold"] >= 0.03 - 1e-9) and np.all(tables["hold"] <= 0.031 + 1e-9)


@pytest.mark.parametrize("text, message", [
    ("zipfa_point 0\nlow_co_n = 1.2x\nzipfa_done\n", "is not a number"),
    ("zipfa_point 0\nlow_co_n = 1.2\nzipfa_done\n", "no measurement"),
    ("zipfa_point 0\nlow_co_n = 1.2\n", "cut short"),
])
def test_bad_output_fails_the_search(tmp_path, text, message):
    experiment = experiments()["A_rise_end_CLK"]

    def simulate(runs, folder):
        return spice.parse(text, constraints.measures(BENCH, experiment), len(runs), where=str(folder))

    with pytest.raises(spice.SpiceError, match=message):
        constraints.measure(BENCH, experiment, tmp_path, simulate)
