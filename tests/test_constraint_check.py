from pathlib import Path

import numpy as np
import pytest

from zipfa import liberty, spice

# a second simulation of three Zipper constraints of the committed typical Liberty, from decks written
# here: the cell works at each value and is disturbed 30% short of it
CELL = "zipfa_fa_zipper_1"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
TYPICAL_LIB = Path("lib/zipfa_typ_1p20V_25C.lib")
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD = 1.2
RAMP = 0.0186 / 0.6
RISE = 1.0
FALL = 4.0


def table_value(related, timing_type, edge):
    """The constraint of pin A at the smallest data and clock slews."""
    cell = liberty.read(TYPICAL_LIB).get_groups("cell", CELL)[0]
    for timing in cell.get_groups("pin", "A")[0].get_groups("timing"):
        if liberty.plain(timing["related_pin"]) == related and timing["timing_type"] == timing_type:
            return float(np.asarray(timing.get_group(f"{edge}_constraint").get_array("values"))[0, 0])
    raise AssertionError(f"no {timing_type} to {related}")


def run(tmp_path, name, data_mid, levels, edge):
    """S_N over one evaluation with A switching at data_mid, in ns."""
    before, after = (0, VDD) if edge == "rise" else (VDD, 0)
    start = data_mid - RAMP / 2
    lines = [f"* {name}", *spice.header(CORNER), f".include {NETLIST.resolve()}", f".include {spice.kit() / STDCELL}",
             "Vvdd VDD 0 1.2", "Vvss VSS 0 0",
             f"Vclk CLK 0 PWL(0 0 {RISE}n 0 {RISE + RAMP}n 1.2 {FALL}n 1.2 {FALL + RAMP}n 0)",
             "Xinv CLK_N CLK VDD VSS sg13g2_inv_1",
             f"Va A 0 PWL(0 {before} {start}n {before} {start + RAMP}n {after})",
             f"Vb B 0 {levels[0] * VDD}", f"Vci CI 0 {levels[1] * VDD}",
             f"Xdut A B CI CLK CLK_N S_N CO_N VDD VSS {CELL}",
             "Cs S_N 0 23.4f", "Cc CO_N 0 23.4f",
             ".control", "tran 10p 7n", "echo zipfa_point 0",
             f"meas tran high max v(s_n) from={RISE}n to={FALL}n",
             f"meas tran late max v(s_n) from={RISE}n to=7n",
             f"meas tran end find v(s_n) at={FALL - 0.001}n",
             "meas tran clkn when v(clk_n)=0.6 rise=1", f"echo {spice.DONE}", ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", tmp_path / name)
    return spice.parse(output, ["high", "late", "end", "clkn"], 1, where=name)[0]


def test_netlist_and_liberty_exist():
    assert NETLIST.is_file(), f"{NETLIST} is built by make extract"
    assert TYPICAL_LIB.is_file()


def test_setup_to_the_rise_of_clk(tmp_path):
    # A rises: the new data keeps S_N low when it comes a setup before the clock's mid point
    setup = table_value("CLK", "setup_rising", "rise")
    clock_mid = RISE + RAMP / 2
    short = setup - 0.3 * abs(setup)
    works = [run(tmp_path, f"works{i}", clock_mid - setup - 0.002, levels, "rise") for i, levels in
             enumerate([(0, 0), (1, 1)])]
    disturbed = [run(tmp_path, f"short{i}", clock_mid - short, levels, "rise") for i, levels in
                 enumerate([(0, 0), (1, 1)])]
    assert all(point["high"] <= 0.12 for point in works)
    assert any(point["high"] > 0.12 for point in disturbed)


def test_hold_to_the_rise_of_clk(tmp_path):
    # the old data (A low) evaluates S_N high when A stays a hold past the clock's mid point
    hold = table_value("CLK", "hold_rising", "rise")
    clock_mid = RISE + RAMP / 2
    works = [run(tmp_path, f"works{i}", clock_mid + hold + 0.002, levels, "rise") for i, levels in
             enumerate([(0, 0), (1, 1)])]
    disturbed = [run(tmp_path, f"short{i}", clock_mid + 0.7 * hold, levels, "rise") for i, levels in
                 enumerate([(0, 0), (1, 1)])]
    assert all(point["end"] >= VDD - 0.12 for point in works)
    assert any(point["end"] < VDD - 0.12 for point in disturbed)


def test_hold_to_the_rise_of_clk_n(tmp_path):
    # A rises as evaluation ends; S_N stays low when A comes a hold past CLK_N's mid point
    hold = table_value("CLK_N", "hold_rising", "rise")
    first = run(tmp_path, "shift", FALL + 2.0, (0, 1), "rise")
    clock_n_mid = first["clkn"] * 1e9
    short = hold - 0.3 * abs(hold)
    works = [run(tmp_path, f"works{i}", clock_n_mid + hold + 0.002, levels, "rise") for i, levels in
             enumerate([(0, 1), (1, 0)])]
    disturbed = [run(tmp_path, f"short{i}", clock_n_mid + short, levels, "rise") for i, levels in
                 enumerate([(0, 1), (1, 0)])]
    assert all(point["late"] <= 0.12 for point in works)
    assert any(point["late"] > 0.12 for point in disturbed)


@pytest.mark.parametrize("related, timing_type", [("CLK", "setup_rising"), ("CLK", "hold_rising"),
                                                    ("CLK", "hold_falling"), ("CLK_N", "hold_rising")])
def test_every_input_has_its_constraints(related, timing_type):
    assert np.isfinite(table_value(related, timing_type, "rise"))
