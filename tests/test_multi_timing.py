from pathlib import Path

import numpy as np
import pytest

from zipfa import constraints, liberty, spice, table

# second simulations of the multi-output cell's committed Liberty, from decks written here: a clock
# arc with CO at its max_capacitance, and one hold of each kind at the fast corner
CELL = "zipfa_fa_multi_1"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
LIBS = {"slow": Path("lib/zipfa_slow_1p08V_125C.lib"), "fast": Path("lib/zipfa_fast_1p32V_m40C.lib")}
SLOW = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125)
FAST = spice.Corner("fast_1p32V_m40C", "ff", 1.32, -40)
ENTRY = table.entry(CELL)
SLEW = 0.0966
LOAD = 0.0234
# the table's passing end is found to 1 ps, so 3 ps past it must pass and 10 ps short of it fail
PAST_PS = 3.0
SHORT_PS = 10.0
AGREE = 0.02


def cell_group(corner):
    return liberty.read(LIBS[corner]).get_groups("cell", CELL)[0]


def timing_group(corner, pin, related, timing_type, when=None):
    for timing in cell_group(corner).get_groups("pin", pin)[0].get_groups("timing"):
        if (liberty.plain(timing["related_pin"]) == related and timing.get("timing_type") is not None
                and liberty.plain(timing["timing_type"]) == timing_type
                and (timing.get("when") is None) == (when is None)):
            return timing
    raise AssertionError(f"no {timing_type} from {related} to {pin} in {LIBS[corner]}")


def grid_value(timing, group, first, second):
    found = timing.get_group(group)
    rows = list(np.ravel(found.get_array("index_1")).astype(float))
    columns = list(np.ravel(found.get_array("index_2")).astype(float))
    values = np.asarray(found.get_array("values"))
    return float(values[rows.index(first), columns.index(second)])


def run(tmp_path, name, corner, lines, measures):
    deck = [f"* {CELL} {name}", *spice.header(corner), f".include {NETLIST.resolve()}", f"Vvdd VDD 0 {corner.vdd:g}",
            "Vvss VSS 0 0", f"Xdut A B CI CLK S_N CO VDD VSS {CELL}", *lines[0], ".control", *lines[1],
            "echo zipfa_point 0", *measures, f"echo {spice.DONE}", ".endc", ".end"]
    output = spice.run("\n".join(deck) + "\n", tmp_path / name)
    names = [line.split()[2] for line in measures]
    return spice.parse(output, names, 1, where=name)[0]


def test_netlist_and_liberty_exist():
    assert NETLIST.is_file(), f"{NETLIST} is built by make extract"
    assert all(path.is_file() for path in LIBS.values())


# clock arc with CO at its max_capacitance

def clock_delay(tmp_path, state, co_load_pf):
    vdd = SLOW.vdd
    ramp = SLEW / 0.6
    sources = [f"Vclk CLK 0 PWL(0 0 1n 0 {1 + ramp:.6g}n {vdd:g})",
               *(f"V{pin} {pin} 0 {vdd * level:g}" for pin, level in zip(("A", "B", "CI"), state)),
               f"Cs S_N 0 {LOAD}p", f"Cc CO 0 {co_load_pf}p"]
    name = "clock_" + "".join(map(str, state)) + f"_{co_load_pf}"
    values = run(tmp_path, name, SLOW, (sources, ["tran 2p 8n"]),
                 [f"meas tran delay trig v(clk) val={vdd / 2:g} rise=1 targ v(s_n) val={vdd / 2:g} fall=1"])
    return values["delay"] * 1e9


def test_sum_delay_with_the_carry_at_its_max_capacitance(tmp_path):
    timing = timing_group("slow", "S_N", "CLK", "combinational")
    table_ns = grid_value(timing, "cell_fall", SLEW, LOAD)
    pin = cell_group("slow").get_groups("pin", "CO")[0]
    heaviest = float(pin["max_capacitance"])
    states = [(0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 1, 1)]
    simulated = max(clock_delay(tmp_path, state, heaviest) for state in states)
    # the table is taken with CO at 1 fF and must hold with CO at its heaviest load
    assert table_ns >= simulated * (1 - AGREE), (table_ns, simulated)
    assert table_ns <= simulated * (1 + AGREE), (table_ns, simulated)


# holds at the fast corner, every side state of one experiment

def experiment(name):
    found = {item.name: item for item in constraints.experiments(CELL, ENTRY)}
    return found[name]


def hold_runs(tmp_path, label, chosen, offset_ns):
    """Each side state with A's edge offset_ns past the mid point of its clock edge, at the smallest
    slews, and the judged outputs' levels."""
    vdd = FAST.vdd
    timing = constraints.Timing(chosen.at, constraints.SLEWS[0] / 0.6, constraints.SLEWS[0] / 0.6)
    start = timing.reference() + offset_ns - timing.data_ramp / 2
    before, after = (0.0, vdd) if chosen.edge == "rise" else (vdd, 0.0)
    window = (0.0, timing.fall) if chosen.at == "start" else (timing.rise, timing.end)
    results = []
    for number, case in enumerate(chosen.cases):
        sources = [f"Vclk CLK 0 PWL(0 0 {timing.rise:.6g}n 0 {timing.rise + timing.clock_ramp:.6g}n {vdd:g} "
                   f"{timing.fall:.6g}n {vdd:g} {timing.fall + timing.clock_ramp:.6g}n 0)",
                   f"Va A 0 PWL(0 {before:g} {start:.6g}n {before:g} {start + timing.data_ramp:.6g}n {after:g})",
                   *(f"V{pin.lower()} {pin} 0 {vdd * level:g}" for pin, level in case.state),
                   f"Cs S_N 0 {constraints.LOAD_PF}p", f"Cc CO 0 {constraints.LOAD_PF}p"]
        measures = []
        for output in ("S_N", "CO"):
            node = output.lower()
            measures += [f"meas tran low_{node} min v({node}) from={window[0]:.6g}n to={window[1]:.6g}n",
                         f"meas tran end_{node} find v({node}) at={timing.fall - 0.001:.6g}n"]
        values = run(tmp_path, f"{label}_{number}", FAST, (sources, [f"tran 5p {timing.end:.6g}n"]), measures)
        results.append((case, values))
    return results


def evaluated(results, vdd):
    """Every judged output ends evaluation within 10% of VSS."""
    return all(values[f"end_{out.lower()}"] <= 0.1 * vdd for case, values in results for out, _ in case.judged)


def stayed(results, vdd):
    """Every judged output stays within 10% of VDD."""
    return all(values[f"low_{out.lower()}"] >= 0.9 * vdd for case, values in results for out, _ in case.judged)


def test_hold_to_the_rise_of_clk(tmp_path):
    # A rises from 0: the old data evaluates S_N and CO low when A stays a hold past the clock's edge
    chosen = experiment("A_rise_start_CLK")
    hold = grid_value(timing_group("fast", "A", "CLK", "hold_rising"), "rise_constraint",
                      constraints.SLEWS[0], constraints.SLEWS[0])
    assert evaluated(hold_runs(tmp_path, "works", chosen, hold + PAST_PS / 1000), FAST.vdd)
    assert not evaluated(hold_runs(tmp_path, "short", chosen, hold - SHORT_PS / 1000), FAST.vdd)


def test_hold_to_the_fall_of_clk(tmp_path):
    # A falls as evaluation ends: the held outputs stay high when A falls a hold past the clock's fall
    chosen = experiment("A_fall_end_CLK")
    hold = grid_value(timing_group("fast", "A", "CLK", "hold_falling"), "fall_constraint",
                      constraints.SLEWS[0], constraints.SLEWS[0])
    assert stayed(hold_runs(tmp_path, "works", chosen, hold + PAST_PS / 1000), FAST.vdd)
    assert not stayed(hold_runs(tmp_path, "short", chosen, hold - SHORT_PS / 1000), FAST.vdd)


@pytest.mark.parametrize("levels, judged", [((0.0, 1.32), True), ((1.2, 1.32), False)])
def test_evaluated_needs_every_judged_output(levels, judged):
    case = constraints.Case((("B", 1), ("CI", 0)), (("S_N", 1), ("CO", 1)))
    values = {"end_s_n": levels[0], "end_co": 0.0, "low_s_n": levels[1], "low_co": 1.32}
    assert evaluated([(case, values)], FAST.vdd) == judged
