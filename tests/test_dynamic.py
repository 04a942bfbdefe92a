from pathlib import Path

import numpy as np
import pytest

from zipfa import characterise, dynamic, spice, table

CASES = Path(__file__).parent / "cases"
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
ZIPPER = table.entry("zipfa_fa_zipper_1")
MULTI = table.entry("zipfa_fa_multi_1")
# an n-stage OR with no complement clock: three clock arcs to one output
OR_GATE = {
    "clocking": "dynamic",
    "clock": "CLK",
    "inputs": ["A", "B", "CLK"],
    "outputs": ["Y_N"],
    "functions": {"Y_N": "!(CLK & (A | B))"},
}


def by_name(arcs):
    return {arc.name: arc for arc in arcs}


# arcs

def test_zipper_clock_arcs():
    arcs = by_name(dynamic.clock_arcs("zipfa_test", ZIPPER))
    assert len(arcs) == 8
    # S_N evaluates high where the sum is 0, CO_N low where the carry is 1
    assert arcs["CLK_S_N_A0_B0_CI0"].sense == "positive_unate"
    assert arcs["CLK_CO_N_A1_B1_CI1"].sense == "negative_unate"
    assert "CLK_S_N_A1_B1_CI1" not in arcs
    assert all(arc.complement == "CLK_N" for arc in arcs.values())


def test_zipper_evaluation_arcs():
    arcs = dynamic.evaluation_arcs("zipfa_test", ZIPPER)
    assert len(arcs) == 18
    named = by_name(arcs)
    # a falling input may still evaluate S_N; nothing returns an output to its precharged level
    assert named["A_fall_S_N_B0_CI0_CLK1_CLK_N0"].output_edge == "rise"
    assert named["A_rise_CO_N_B0_CI1_CLK1_CLK_N0"].output_edge == "fall"
    assert {arc.output_edge for arc in arcs if arc.output == "S_N"} == {"rise"}
    assert {arc.output_edge for arc in arcs if arc.output == "CO_N"} == {"fall"}
    assert not [arc for arc in arcs if arc.output == "CO_N" and arc.edge == "fall"]


def test_multi_clock_arcs():
    arcs = by_name(dynamic.clock_arcs("zipfa_test", MULTI))
    assert len(arcs) == 8
    # both outputs are high in precharge and fall where the sum is 1 or the carry 0
    assert {arc.sense for arc in arcs.values()} == {"negative_unate"}
    assert {name for name in arcs if name.startswith("CLK_S_N")} == {
        "CLK_S_N_A0_B0_CI1", "CLK_S_N_A0_B1_CI0", "CLK_S_N_A1_B0_CI0", "CLK_S_N_A1_B1_CI1"}
    assert "CLK_CO_A1_B1_CI0" not in arcs
    assert all(arc.complement is None for arc in arcs.values())


def test_multi_evaluation_arcs():
    arcs = dynamic.evaluation_arcs("zipfa_test", MULTI)
    assert len(arcs) == 18
    # a falling input may still evaluate S_N; CO falls only when an input falls
    assert {arc.output_edge for arc in arcs} == {"fall"}
    assert {arc.edge for arc in arcs if arc.output == "CO"} == {"fall"}
    assert {arc.edge for arc in arcs if arc.output == "S_N"} == {"rise", "fall"}


def test_clock_must_be_an_input():
    with pytest.raises(characterise.CharacteriseError, match="needs a clock"):
        dynamic.clock_arcs("zipfa_test", {**ZIPPER, "clock": "PHI"})
    with pytest.raises(characterise.CharacteriseError, match="clock_n PHI_N is not an input"):
        dynamic.clock_arcs("zipfa_test", {**ZIPPER, "clock_n": "PHI_N"})


def test_output_must_not_follow_data_in_precharge():
    entry = {**OR_GATE, "functions": {"Y_N": "!(A | B)"}}
    with pytest.raises(characterise.CharacteriseError, match="depends on the data while CLK is low"):
        dynamic.evaluation_arcs("zipfa_test", entry)


def test_leakage_states_keep_the_clocks_apart():
    states = dynamic.leakage_states(ZIPPER, "zipfa_test")
    assert len(states) == 16
    assert all(levels[3] != levels[4] for levels in states)


# figures of a point

def clock_values(**changes):
    values = {"de": 300e-12, "dp": 100e-12, "se": 200e-12, "sp": 80e-12, "ee": -30e-15, "ep": -5e-15,
              "qcr": -4e-15, "qcf": 4e-15, "qnr": -2e-15, "qnf": 2e-15, "leak": 0.0, "ve": 1.2, "vp": 0.0}
    values.update(changes)
    return values


def s_n_arc():
    return by_name(dynamic.clock_arcs("zipfa_test", ZIPPER))["CLK_S_N_A0_B0_CI0"]


def test_clock_point_by_hand():
    # 30 fC from 1.2 V is 36 fJ, less 10 fF charged to 1.2 V (14.4 fJ) on evaluation
    figures = dynamic.clock_point(s_n_arc(), TYPICAL, clock_values(), 0.0186, 0.01, "case")
    assert figures["rise"]["delay"] == pytest.approx(0.3)
    assert figures["fall"]["delay"] == pytest.approx(0.1)
    assert figures["rise"]["energy"] == pytest.approx(0.036 - 0.0144)
    assert figures["fall"]["energy"] == pytest.approx(0.006)
    assert figures["capacitance_rise"] == pytest.approx(4e-3 / 1.2)
    assert figures["complement_rise"] == pytest.approx(2e-3 / 1.2)


@pytest.mark.parametrize("name, level, fails", [
    ("ve", 1.2 - 0.121, True), ("ve", 1.2 - 0.119, False),
    ("vp", 0.121, True), ("vp", 0.119, False),
])
def test_clock_point_must_settle(name, level, fails):
    values = clock_values(**{name: level})
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="end of its window"):
            dynamic.clock_point(s_n_arc(), TYPICAL, values, 0.0186, 0.01, "case")
    else:
        dynamic.clock_point(s_n_arc(), TYPICAL, values, 0.0186, 0.01, "case")


@pytest.mark.parametrize("name", ["qcr", "qnf"])
def test_clock_charge_of_wrong_sign(name):
    values = clock_values(**{name: -clock_values()[name]})
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        dynamic.clock_point(s_n_arc(), TYPICAL, values, 0.0186, 0.01, "case")


def test_data_point():
    arc = by_name(dynamic.evaluation_arcs("zipfa_test", ZIPPER))["A_rise_CO_N_B0_CI1_CLK1_CLK_N0"]
    values = {"d": 150e-12, "s": 90e-12, "e": -20e-15, "q": -6e-15, "leak": 0.0, "v": 0.0}
    figures = dynamic.data_point(arc, TYPICAL, values, 0.0186, 0.01, "case")
    assert set(figures) == {"fall", "capacitance"}
    assert figures["fall"]["delay"] == pytest.approx(0.15)
    assert figures["capacitance"] == pytest.approx(5e-3)
    with pytest.raises(characterise.CharacteriseError, match="end of its window"):
        dynamic.data_point(arc, TYPICAL, {**values, "v": 0.121}, 0.0186, 0.01, "case")
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        dynamic.data_point(arc, TYPICAL, {**values, "q": 6e-15}, 0.0186, 0.01, "case")


def data_energy_fj(cell, name):
    arc = by_name(dynamic.evaluation_arcs("zipfa_test", cell))[name]
    values = {"d": 150e-12, "s": 90e-12, "e": -30e-15, "q": -6e-15, "leak": 0.0,
              "v": 1.2 if arc.output_edge == "rise" else 0.0}
    return dynamic.data_point(arc, TYPICAL, values, 0.0186, 0.01, "case")[arc.output_edge]["energy"] * 1000


# 30 fC from 1.2 V is 36 fJ; S_N rises and CO_N falls, shared between the two outputs
@pytest.mark.parametrize("name, energy_fj", [
    ("A_rise_S_N_B0_CI1_CLK1_CLK_N0", (36.0 - 10 * 1.44) / 2),
    ("A_rise_CO_N_B0_CI1_CLK1_CLK_N0", (36.0 - 1 * 1.44) / 2),
])
def test_data_energy_charges_only_the_rising_output(name, energy_fj):
    assert data_energy_fj(ZIPPER, name) == pytest.approx(energy_fj)


def test_data_energy_of_a_falling_output_alone():
    assert data_energy_fj(MULTI, "A_rise_S_N_B0_CI0_CLK1") == pytest.approx(36.0)


def test_probe_of_wrong_sign():
    assert dynamic.probe_capacitance([{"qr": -6e-15, "qf": 6e-15}], 1.2, "case")["rise"] == pytest.approx(5e-3)
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        dynamic.probe_capacitance([{"qr": 6e-15, "qf": 6e-15}], 1.2, "case")


# ngspice output of a clock deck

@pytest.mark.parametrize("name, message", [
    ("ngspice_clock_missing.txt", "no measurement vp"),
    ("ngspice_clock_garbled.txt", "is not a number"),
    ("ngspice_clock_cut.txt", "cut short"),
])
def test_clock_output_refused(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse((CASES / name).read_text(), dynamic.CLOCK_MEASURES, 1)


def test_clock_output_read():
    points = spice.parse((CASES / "ngspice_clock_point.txt").read_text(), dynamic.CLOCK_MEASURES, 1)
    figures = dynamic.clock_point(s_n_arc(), TYPICAL, points[0], 0.0186, 0.001, "case")
    assert figures["rise"]["delay"] == pytest.approx(0.2517, abs=1e-4)


# the cell's Liberty

def or_gate_results(order):
    arcs = dynamic.clock_arcs("zipfa_test", OR_GATE)
    slews, loads = [0.0186, 0.0966], [0.001, 0.0234]
    results = {}
    for arc, scale in zip(arcs, order):
        delay = np.array([[1.0, 2.0], [3.0, 4.0]]) * scale
        results[arc] = {
            "fall": {"delay": delay, "slew": delay / 2, "energy": np.full((2, 2), 0.01)},
            "rise": {"delay": delay / 10, "slew": delay / 20, "energy": np.full((2, 2), 0.01)},
            "capacitance_rise": np.full((2, 2), 0.002), "capacitance_fall": np.full((2, 2), 0.002),
        }
    return arcs, results, slews, loads


@pytest.mark.parametrize("order", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0), (1.0, 3.0, 2.0)])
def test_unconditioned_clock_arc_is_the_slowest(order):
    arcs, results, slews, loads = or_gate_results(order)
    probed = {pin: {"rise": 0.001, "fall": 0.001} for pin in ("A", "B")}
    group = dynamic.cell_group("zipfa_test", OR_GATE, 1.0, arcs, results, probed, [1.0] * 4, slews, loads)
    timings = group.get_groups("pin", "Y_N")[0].get_groups("timing")
    plain = [timing for timing in timings if "when" not in timing]
    assert len(plain) == 1
    values = plain[0].get_group("cell_fall").get_array("values")
    assert np.allclose(values, np.array([[1.0, 2.0], [3.0, 4.0]]) * 3.0)


@pytest.mark.parametrize("scales", [(1.0, 2.0, 3.0, 4.0), (4.0, 3.0, 2.0, 1.0)])
def test_precharge_arc_from_the_complement(scales):
    arcs = dynamic.clock_arcs("zipfa_test", ZIPPER)
    slews, loads = [0.0186, 0.0966], [0.001, 0.0234]
    results = {}
    s_n = [arc for arc in arcs if arc.output == "S_N"]
    for arc in arcs:
        scale = scales[s_n.index(arc)] if arc in s_n else 1.0
        delay = np.array([[1.0, 2.0], [3.0, 4.0]]) * scale
        results[arc] = {
            "rise": {"delay": delay, "slew": delay / 2, "energy": np.full((2, 2), 0.01)},
            "fall": {"delay": delay / 10, "slew": delay / 20, "energy": np.full((2, 2), 0.01)},
            "capacitance_rise": np.full((2, 2), 0.002), "capacitance_fall": np.full((2, 2), 0.002),
            "complement_rise": np.full((2, 2), 0.001), "complement_fall": np.full((2, 2), 0.001),
        }
    probed = {pin: {"rise": 0.001, "fall": 0.001} for pin in ("A", "B", "CI")}
    group = dynamic.cell_group("zipfa_test", ZIPPER, 1.0, arcs, results, probed, [1.0] * 16, slews, loads)

    def from_complement(output):
        return [timing for timing in group.get_groups("pin", output)[0].get_groups("timing")
                if timing["related_pin"].value == "CLK_N"]

    # S_N is predischarged by CLK_N, CO_N is precharged by CLK
    assert from_complement("CO_N") == []
    timings = from_complement("S_N")
    assert len(timings) == 5
    assert {str(timing["timing_sense"]) for timing in timings} == {"negative_unate"}
    assert all(not timing.get_groups("cell_rise") for timing in timings)
    plain = [timing for timing in timings if "when" not in timing][0]
    assert np.allclose(plain.get_group("cell_fall").get_array("values"), np.array([[0.4, 0.8], [1.2, 1.6]]))


@pytest.mark.parametrize("total_ns, load_pf, step", [
    (8.0, None, 20.0),
    (8.0, 0.001, 2.4),
    (2.0, 0.0234, 5.0),
    (8.0, 0.0234, 11.36),
    (40.0, 0.3, 50.0),
])
def test_time_step_follows_the_output_slew(total_ns, load_pf, step):
    assert dynamic.step_ps(total_ns, load_pf) == pytest.approx(step)
