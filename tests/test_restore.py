import math

import numpy as np
import pytest

from zipfa import restore

TYPICAL = restore.Point("tt", 25.0, 1.2)
VDD = 1.2
STEP_NS = 0.001


# raw files written here, in ngspice's ascii form

def raw_text(names, columns):
    points = len(columns[0])
    lines = ["Title: * zipfa test case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def sweep_columns():
    # a coarse sweep: out_sn passes 0.6 V between 1.1 V at 0.5 V and 0.3 V at 0.6 V
    swept = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
    out_sn = [1.2, 1.2, 1.2, 1.2, 1.19, 1.1, 0.3, 0.05, 0.01, 0.0, 0.0, 0.0, 0.0]
    out_x = [1.2, 1.2, 1.2, 1.2, 1.19, 1.15, 0.5, 0.05, 0.01, 0.0, 0.0, 0.0, 0.0]
    out_c = [1.2, 1.2, 1.2, 1.2, 1.0, 0.7, 0.2, 0.05, 0.01, 0.0, 0.0, 0.0, 0.0]
    return [swept, out_sn, out_x, out_c]


def write_sweep(path, text=None):
    names = ["v(v-sweep)", "v(out_sn)", "v(out_x)", "v(out_c)"]
    path.write_text(text if text is not None else raw_text(names, sweep_columns()))
    return path


def test_switching_points_by_hand(tmp_path):
    waves = restore.read(write_sweep(tmp_path / "sweep.raw"))
    assert restore.switching_point(waves, "v(out_sn)", VDD, "case") == pytest.approx(0.5 + 0.1 * 0.5 / 0.8)
    assert restore.switching_point(waves, "v(out_x)", VDD, "case") == pytest.approx(0.5 + 0.1 * 0.55 / 0.65)
    assert restore.switching_point(waves, "v(out_c)", VDD, "case") == pytest.approx(0.5 + 0.1 * 0.1 / 0.5)


def test_gate_that_never_switches_fails(tmp_path):
    waves = restore.read(write_sweep(tmp_path / "sweep.raw"))
    with pytest.raises(restore.RestoreError, match="does not fall through"):
        restore.switching_point(waves, "v(out_sn)", 2.6, "case")


def test_cut_raw_file_fails(tmp_path):
    text = raw_text(["v(v-sweep)", "v(out_sn)", "v(out_x)", "v(out_c)"], sweep_columns())
    path = write_sweep(tmp_path / "cut.raw", text[:len(text) // 2])
    with pytest.raises(restore.RestoreError, match="cut short or garbled"):
        restore.read(path)


def test_garbled_raw_file_fails(tmp_path):
    text = raw_text(["v(v-sweep)", "v(out_sn)", "v(out_x)", "v(out_c)"], sweep_columns())
    path = write_sweep(tmp_path / "garbled.raw", text.replace("1.100000000000000e+00", "1.1O0000000000000e+00", 1))
    with pytest.raises(restore.RestoreError, match="not a number"):
        restore.read(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(restore.RestoreError, match="cannot read raw file"):
        restore.read(tmp_path / "none.raw")


def test_missing_vector_fails(tmp_path):
    waves = restore.read(write_sweep(tmp_path / "sweep.raw"))
    del waves["v(out_c)"]
    with pytest.raises(restore.RestoreError, match=r"no vector v\(out_c\)"):
        restore.switching_point(waves, "v(out_c)", VDD, "case")


# a sequence run made of ramps with known crossings

SEQUENCE = [0b000, 0b001, 0b000, 0b011]


def ramp(time, start, stop, begin, end):
    """A level that moves linearly from begin to end between two times."""
    return np.where(time <= start, begin, np.where(time >= stop, end,
                                                   begin + (end - begin) * (time - start) / (stop - start)))


def sequence_waves(eval_ns=0.8, fall_ns=0.2, droop_mv=40.0, hold_low=1.0, stop=None, vdd=VDD):
    """S_N falls in 001 and CO in 000 and 001, each from eval_ns after the CLK rise over fall_ns; the
    held S_N of 000 after 001 dips by droop_mv; c dips to hold_low volts in 011."""
    stop = restore.stop_ns(SEQUENCE) if stop is None else stop
    time = np.arange(0.0, stop + STEP_NS / 2, STEP_NS)
    clock = np.zeros_like(time)
    for index in range(len(SEQUENCE)):
        rise, fall = restore.cycle_window(index)
        clock = np.maximum(clock, ramp(time, rise - 0.01, rise + 0.01, 0.0, vdd) * (time < fall - 0.01)
                           + ramp(time, fall - 0.01, fall + 0.01, vdd, 0.0) * (time >= fall - 0.01))
    waves = {"time": time * 1e-9, "v(clk)": clock}
    for output in restore.OUTPUTS:
        level = np.full_like(time, vdd)
        for index in range(1, len(SEQUENCE)):
            rise, fall = restore.cycle_window(index)
            if not restore.expected(output, SEQUENCE[index]):
                start = rise + eval_ns - 0.9 * fall_ns
                down = ramp(time, start, start + fall_ns, vdd, 0.0)
                up = ramp(time, fall + 0.3, fall + 0.5, 0.0, vdd)
                level = np.where((time > rise) & (time < fall + 0.5), np.maximum(down, up * (time >= fall)), level)
        waves[f"v({output.lower()})"] = level
    dip = droop_mv / 1000
    rise, fall = restore.cycle_window(2)
    waves["v(s_n)"] = waves["v(s_n)"] - dip * ramp(time, rise + 0.2, rise + 0.3, 0.0, 1.0) * (time < fall)
    for node in restore.NODES:
        waves[f"v(xdut.{node})"] = np.full_like(time, vdd)
    rise, fall = restore.cycle_window(3)
    waves["v(xdut.c)"] = np.where((time > rise + 0.5) & (time < rise + 0.6), hold_low, vdd)
    waves["i(vvdd)"] = np.zeros_like(time)
    return waves


def test_evaluation_time_and_droop_by_hand():
    # S_N crosses 10% of VDD eval_ns after the nominal edge; the clock's 50% point is the edge itself
    run = restore.measure(sequence_waves(eval_ns=0.8), TYPICAL, "case", SEQUENCE)
    assert run.evaluate["S_N"].value == pytest.approx(0.8, abs=2e-3)
    assert run.evaluate["S_N"].label == "001 after 000"
    assert run.delay["S_N"].value == pytest.approx(0.8 - 0.4 * 0.2, abs=2e-3)
    assert run.droop["S_N"].value == pytest.approx(40.0, abs=0.5)
    assert run.droop["S_N"].label == "000 after 001"
    assert run.hold["c"].value == pytest.approx(1.0)
    assert run.wrong == []


@pytest.mark.parametrize("eval_ns, passes", [(1.249, True), (1.251, False)])
def test_evaluation_just_past_its_limit(eval_ns, passes):
    run = restore.measure(sequence_waves(eval_ns=eval_ns, vdd=1.08), restore.SLOW, "23.4f", SEQUENCE)
    result = restore.Result(restore.SLOW, {"23.4f": run, "study": run}, {node: 0.5 for node in restore.NODES})
    found = [text for text in result.failures() if "later than 1.25 ns" in text]
    assert (found == []) == passes


@pytest.mark.parametrize("droop_mv, passes", [(107.0, True), (109.0, False)])
def test_droop_just_past_its_limit(droop_mv, passes):
    run = restore.measure(sequence_waves(droop_mv=droop_mv), TYPICAL, "study", SEQUENCE)
    result = restore.Result(TYPICAL, {"study": run}, {node: 0.5 for node in restore.NODES})
    found = [text for text in result.failures() if "droops" in text]
    assert (found == []) == passes


@pytest.mark.parametrize("switching, passes", [(0.899, True), (0.901, False)])
def test_margin_just_past_its_limit(switching, passes):
    run = restore.measure(sequence_waves(hold_low=1.0), TYPICAL, "study", SEQUENCE)
    result = restore.Result(TYPICAL, {"study": run}, {"sn": 0.5, "x": 0.5, "c": switching})
    found = [text for text in result.failures() if "switching point" in text]
    assert (found == []) == passes


def test_output_that_stays_high_is_wrong():
    waves = sequence_waves()
    waves["v(s_n)"] = np.full_like(waves["v(s_n)"], VDD)
    run = restore.measure(waves, TYPICAL, "case", SEQUENCE)
    assert run.wrong == ["S_N 001 after 000"]
    assert run.evaluate["S_N"].value == math.inf


@pytest.mark.parametrize("end_mv, passes", [(119.0, True), (121.0, False)])
def test_end_level_just_past_its_band(end_mv, passes):
    waves = sequence_waves()
    time = waves["time"] * 1e9
    rise, fall = restore.cycle_window(1)
    low = (time > rise + 1.0) & (time < fall + 0.3)
    waves["v(s_n)"] = np.where(low, end_mv / 1000, waves["v(s_n)"])
    run = restore.measure(waves, TYPICAL, "study", SEQUENCE)
    result = restore.Result(TYPICAL, {"study": run}, {node: 0.5 for node in restore.NODES})
    found = [text for text in result.failures() if "from its rail" in text]
    assert (found == []) == passes


def test_run_cut_before_the_last_precharge_fails():
    waves = sequence_waves(stop=restore.stop_ns(SEQUENCE) - 1.0)
    with pytest.raises(restore.RestoreError, match="before the last precharge"):
        restore.measure(waves, TYPICAL, "case", SEQUENCE)


def test_missing_clock_edge_fails():
    waves = sequence_waves()
    time = waves["time"] * 1e9
    rise, fall = restore.cycle_window(2)
    waves["v(clk)"] = np.where((time > rise - 0.1) & (time < fall + 0.1), 0.0, waves["v(clk)"])
    with pytest.raises(restore.RestoreError, match="CLK edges"):
        restore.measure(waves, TYPICAL, "case", SEQUENCE)


# worst values and spreads

@pytest.mark.parametrize("values", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_takes_the_greatest_in_either_order(values):
    worst = restore.Worst()
    for number, value in enumerate(values):
        worst.offer(value, f"cycle {number}")
    assert worst.value == 0.7
    assert worst.label == f"cycle {values.index(0.7)}"


@pytest.mark.parametrize("values", [(0.3, 0.7), (0.7, 0.3)])
def test_least_takes_the_least_in_either_order(values):
    worst = restore.Worst(least=True)
    for number, value in enumerate(values):
        worst.offer(value, f"cycle {number}")
    assert worst.value == 0.3


def spread_runs(light, heavy):
    first, second = restore.Run(restore.SLOW, "1f"), restore.Run(restore.SLOW, "300f")
    for index, (one, two) in enumerate(zip(light, heavy)):
        first.delays[("S_N", index)] = one
        second.delays[("S_N", index)] = two
    return first, second


@pytest.mark.parametrize("light, heavy", [((0.5, 0.5), (0.51, 0.54)), ((0.5, 0.5), (0.54, 0.51))])
def test_spread_takes_the_worst_cycle_in_either_order(light, heavy):
    change, where = restore.spread(*spread_runs(light, heavy), "S_N")
    assert change == pytest.approx(0.08)
    assert where == f"cycle {heavy.index(0.54)}"


@pytest.mark.parametrize("heavy, passes", [(0.5249, True), (0.5251, False)])
def test_spread_just_past_its_limit(heavy, passes):
    change = restore.spread(*spread_runs((0.5,), (heavy,)), "S_N")
    study = restore.measure(sequence_waves(vdd=1.08), restore.SLOW, "study", SEQUENCE)
    result = restore.Result(restore.SLOW, {"study": study}, {node: 0.5 for node in restore.NODES}, {"S_N": change})
    assert (result.failures() == []) == passes


def test_spread_with_a_missing_delay_fails():
    with pytest.raises(restore.RestoreError, match="does not fall"):
        restore.spread(*spread_runs((0.5,), (None,)), "S_N")


# ngspice output and its second measurements

def printed(lines):
    return "\n".join([*lines, "zipfa_done"]) + "\n"


def test_meas_that_agrees_passes():
    run = restore.Run(TYPICAL, "case", measured={"eval_s_n_1": 0.8, "low_co_1": 1150.0},
                      windows={"eval_s_n_1": 4.5})
    output = printed(["eval_s_n_1          =  8.005000e-10 targ=  1.0e-08 trig= 9.2e-09", "low_co_1 = 1.1504e+00"])
    restore.compare(run, restore.printed_measures(output, "case"), "case")


@pytest.mark.parametrize("line, message", [
    ("eval_s_n_1 = 8.02e-10", "ps by meas"),
    ("low_co_1 = 1.152", "mV by meas"),
])
def test_meas_that_disagrees_fails(line, message):
    run = restore.Run(TYPICAL, "case", measured={"eval_s_n_1": 0.8, "low_co_1": 1150.0},
                      windows={"eval_s_n_1": 4.5})
    other = "low_co_1 = 1.15" if line.startswith("eval") else "eval_s_n_1 = 8.0e-10"
    with pytest.raises(restore.RestoreError, match=message):
        restore.compare(run, restore.printed_measures(printed([line, other]), "case"), "case")


def test_crossing_that_only_meas_finds_fails():
    run = restore.Run(TYPICAL, "case", measured={"eval_s_n_1": None}, windows={"eval_s_n_1": 4.5})
    with pytest.raises(restore.RestoreError, match="meas finds eval_s_n_1"):
        restore.compare(run, restore.printed_measures(printed(["eval_s_n_1 = 3.0e-9"]), "case"), "case")


def test_crossing_that_neither_finds_passes():
    run = restore.Run(TYPICAL, "case", measured={"eval_co_1": None}, windows={"eval_co_1": 4.5})
    output = printed(["Error: measure  eval_co_1  trig(TARG) : out of interval"])
    restore.compare(run, restore.printed_measures(output, "case"), "case")


@pytest.mark.parametrize("output, message", [
    ("eval_s_n_1 = 8.0e-10\n", "cut short"),
    (printed(["Error: unknown model sg13_lv_nmos"]), "unknown model"),
    (printed(["Error: measure  low_co_1  : out of interval"]), "low_co_1"),
    (printed(["eval_s_n_1 = 8.0e-1O"]), "not a number"),
])
def test_bad_ngspice_output_fails(output, message):
    with pytest.raises(restore.RestoreError, match=message):
        restore.printed_measures(output, "case")


def test_point_without_a_study_run_fails():
    run = restore.measure(sequence_waves(), TYPICAL, "1f", SEQUENCE)
    result = restore.Result(TYPICAL, {"1f": run}, {node: 0.5 for node in restore.NODES})
    assert "no run with the study's load, so no margin is checked" in result.failures()


def test_missing_meas_fails():
    run = restore.Run(TYPICAL, "case", measured={"low_co_1": 1150.0})
    with pytest.raises(restore.RestoreError, match="printed no low_co_1"):
        restore.compare(run, restore.printed_measures(printed([]), "case"), "case")


# stimulus and decks

def test_points_cover_every_corner_and_both_supplies():
    names = [point.name for point in restore.points()]
    assert names == ["tt_1p00V_25C", "tt_1p20V_25C", "ss_1p00V_125C", "ss_1p08V_125C", "ss_1p20V_125C",
                     "ff_1p00V_m40C", "ff_1p20V_m40C", "ff_1p32V_m40C"]
    every = {(point.process, point.temp, point.vdd) for point in restore.points() + restore.margin_points()}
    for process in restore.MARGIN_PROCESSES:
        for temp in restore.MARGIN_TEMPS:
            assert {(process, temp, 1.0), (process, temp, 1.2)} <= every
    assert len(restore.margin_points()) == 24


def test_margin_sequence_holds_every_state_after_000_and_000_after_every_state():
    sequence = restore.margin_sequence()
    pairs = set(zip(sequence, sequence[1:]))
    assert {(0, state) for state in range(1, 8)} <= pairs
    assert {(state, 0) for state in range(1, 8)} <= pairs


def test_inputs_change_a_quarter_of_the_precharge_after_the_clock_falls():
    line = restore.input_source("A", [0b000, 0b100, 0b000], VDD)
    corners = [float(word[:-1]) for word in line.split("(")[1].rstrip(")").split()[0::2]]
    assert corners[1:] == pytest.approx([5.615, 5.635, 10.615, 10.635])


def test_study_load_is_an_inverter_and_the_carry_input_of_a_copy():
    lines = restore.load_lines("CO", "study")
    assert lines[0].split()[-1] == "sg13g2_inv_1"
    copy = lines[1].split()
    assert copy[1:4] == ["VSS", "VSS", "CO"] and copy[-1] == restore.CELL


def test_unknown_load_fails():
    with pytest.raises(restore.RestoreError, match="unknown load"):
        restore.load_lines("CO", "heavy")


def test_gates_are_moved_onto_the_swept_nodes():
    lines = restore.stage_lines(restore.SCHEMATIC.read_text())
    nets = [line.split()[1:4] for line in lines]
    assert ["out_x", "in", "mid_x"] in nets
    assert ["mid_sn", "in", "VSS"] in nets
    assert ["out_c", "in", "VSS"] in nets


def test_missing_gate_device_fails():
    text = "\n".join(line for line in restore.SCHEMATIC.read_text().splitlines() if not line.startswith("XN19 "))
    with pytest.raises(restore.RestoreError, match="no device XN19"):
        restore.stage_lines(text)


def test_gate_on_other_nodes_fails():
    text = restore.SCHEMATIC.read_text().replace("XN16 cb c VSS", "XN16 an A VSS")
    with pytest.raises(restore.RestoreError, match="not on the gate of c"):
        restore.stage_lines(text)


def test_energy_per_cycle_by_hand():
    # 10 uA from a 1.2 V supply for a 5 ns cycle is 60 fJ
    waves = sequence_waves()
    waves["i(vvdd)"] = np.full_like(waves["time"], -10e-6)
    run = restore.measure(waves, TYPICAL, "case", SEQUENCE)
    assert run.energy_fj == pytest.approx(60.0, rel=1e-6)


@pytest.mark.parametrize("back_ns, passes", [(2.45, True), (2.55, False)])
def test_precharge_past_the_phase_fails(back_ns, passes):
    # S_N returns through 90% of VDD back_ns after the CLK fall of cycle 1
    waves = sequence_waves()
    time = waves["time"] * 1e9
    rise, fall = restore.cycle_window(1)
    late = (time > fall) & (time < fall + back_ns + 0.1)
    waves["v(s_n)"] = np.where(late, ramp(time, fall, fall + back_ns / 0.9, 0.0, VDD), waves["v(s_n)"])
    run = restore.measure(waves, TYPICAL, "study", SEQUENCE)
    result = restore.Result(TYPICAL, {"study": run}, {node: 0.5 for node in restore.NODES})
    found = [text for text in result.failures() if "back within" in text]
    assert (found == []) == passes


@pytest.mark.parametrize("level, passes", [(1.081, True), (1.079, False)])
def test_node_recovery_just_past_its_limit(level, passes):
    # c, which falls in state 001, stands at a level at the next CLK rise
    waves = sequence_waves()
    time = waves["time"] * 1e9
    rise, _ = restore.cycle_window(2)
    waves["v(xdut.c)"] = np.where(np.abs(time - rise) < 0.02, level, waves["v(xdut.c)"])
    run = restore.measure(waves, TYPICAL, "study", SEQUENCE)
    result = restore.Result(TYPICAL, {"study": run}, {node: 0.5 for node in restore.NODES})
    found = [text for text in result.failures() if "at the next CLK rise" in text]
    assert (found == []) == passes
