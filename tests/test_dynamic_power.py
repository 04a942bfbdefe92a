from pathlib import Path

import numpy as np
import pytest

from zipfa import liberty, spice, table

# second simulation of the dynamic cells' data-arc internal power, from decks written here: one data
# edge in evaluation with 23.4 fF on every output, the supply energy over the edge's window less
# leakage and less the CV2 of the outputs that rise, against the sum of the switched outputs' groups
LIBRARY = Path("lib/zipfa_typ_1p20V_25C.lib")
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLEW = 0.0966
LOAD = 0.0234
CLOCK_AT_NS = 1.0
EDGE_AT_NS = 3.0
WINDOW_NS = 5.0
AGREE = 0.35
NEAR_ZERO_FJ = 1.0

# cell, input and edge, the other data inputs, when, and the outputs with their edges
CASES = [
    ("zipfa_fa_multi_1", "A", "rise", {"B": 0, "CI": 0}, "!B&!CI&CLK", {"S_N": "fall"}),
    ("zipfa_fa_multi_1", "CI", "rise", {"A": 1, "B": 1}, "A&B&CLK", {"S_N": "fall"}),
    ("zipfa_fa_multi_1", "A", "fall", {"B": 0, "CI": 1}, "!B&CI&CLK", {"S_N": "fall", "CO": "fall"}),
    ("zipfa_fa_zipper_1", "A", "rise", {"B": 0, "CI": 1}, "!B&CI&CLK&!CLK_N", {"S_N": "rise", "CO_N": "fall"}),
]


def agrees(table_fj, simulated_fj):
    return abs(table_fj - simulated_fj) <= max(AGREE * abs(simulated_fj), NEAR_ZERO_FJ)


def table_energy(cell, pin, when, outputs):
    """Sum over the switched outputs of the edge's power table at the bench's slew and load, in fJ."""
    group = liberty.read(LIBRARY).get_groups("cell", cell)[0]
    total = 0.0
    for output, edge in outputs.items():
        found = [power for power in group.get_groups("pin", output)[0].get_groups("internal_power")
                 if liberty.plain(power["related_pin"]) == pin and power.get("when") is not None
                 and liberty.plain(power["when"]) == when]
        assert len(found) == 1, f"{cell}: {len(found)} internal_power groups from {pin} to {output} when {when}"
        table = found[0].get_group(f"{edge}_power")
        rows = list(np.ravel(table.get_array("index_1")).astype(float))
        columns = list(np.ravel(table.get_array("index_2")).astype(float))
        total += float(np.asarray(table.get_array("values"))[rows.index(SLEW), columns.index(LOAD)]) * 1000
    return total


def deck(cell, pin, edge, levels, outputs):
    vdd = TYPICAL.vdd
    ramp = SLEW / 0.6
    clock_ramp = 0.05
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    end = EDGE_AT_NS + WINDOW_NS
    lines = [f"* {cell} {pin} {edge} internal power", *spice.header(TYPICAL),
             f".include {(Path('build/extracted') / f'{cell}.spice').resolve()}",
             f"Vvdd VDD 0 {vdd:g}", "Vvss VSS 0 0",
             f"Vclk CLK 0 PWL(0 0 {CLOCK_AT_NS}n 0 {CLOCK_AT_NS + clock_ramp:g}n {vdd:g})",
             f"V{pin.lower()} {pin} 0 PWL(0 {before:g} {EDGE_AT_NS}n {before:g} {EDGE_AT_NS + ramp:.6g}n {after:g})",
             *(f"V{other.lower()} {other} 0 {vdd * level:g}" for other, level in levels.items())]
    inputs, loaded = table.entry(cell)["inputs"], table.entry(cell)["outputs"]
    if "CLK_N" in inputs:
        lines.append(f"Vclk_n CLK_N 0 PWL(0 {vdd:g} {CLOCK_AT_NS}n {vdd:g} {CLOCK_AT_NS + clock_ramp:g}n 0)")
    lines.append(f"Xdut {' '.join(inputs + loaded)} VDD VSS {cell}")
    lines += [f"Cload_{output.lower()} {output} 0 {LOAD}p" for output in loaded]
    lines += [".control", f"tran 1p {end:g}n", "echo zipfa_point 0",
              f"meas tran e integ i(vvdd) from={EDGE_AT_NS}n to={end:g}n",
              f"meas tran leak find i(vvdd) at={EDGE_AT_NS - 0.01:g}n"]
    lines += [f"meas tran v_{output.lower()} find v({output.lower()}) at={end - 0.001:g}n" for output in outputs]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["e", "leak", *(f"v_{output.lower()}" for output in outputs)]


def simulated_energy(tmp_path, cell, pin, edge, levels, outputs):
    text, names = deck(cell, pin, edge, levels, outputs)
    name = f"{cell}_{pin}_{edge}"
    values = spice.parse(spice.run(text, tmp_path / name), names, 1, where=name)[0]
    vdd = TYPICAL.vdd
    for output, output_edge in outputs.items():
        level = values[f"v_{output.lower()}"]
        assert abs(level - (vdd if output_edge == "rise" else 0.0)) < 0.1 * vdd, (output, level)
    # a source's current is negative while it delivers charge
    supplied = (-values["e"] + values["leak"] * WINDOW_NS * 1e-9) * vdd
    charged = sum(LOAD * 1e-12 * vdd * vdd for output_edge in outputs.values() if output_edge == "rise")
    return (supplied - charged) * 1e15


def test_library_exists():
    assert LIBRARY.is_file()


@pytest.mark.parametrize("cell, pin, edge, levels, when, outputs", CASES,
                         ids=[f"{case[0]}_{case[1]}_{case[2]}_{case[4]}" for case in CASES])
def test_data_arc_internal_power(tmp_path, cell, pin, edge, levels, when, outputs):
    table_fj = table_energy(cell, pin, when, outputs)
    simulated_fj = simulated_energy(tmp_path, cell, pin, edge, levels, outputs)
    assert agrees(table_fj, simulated_fj), (table_fj, simulated_fj)


@pytest.mark.parametrize("table_fj, simulated_fj, agreed", [
    (13.1, 20.0, True), (12.9, 20.0, False), (26.9, 20.0, True), (27.1, 20.0, False),
    (0.9, 0.0, True), (1.1, 0.0, False), (-0.9, 0.0, True), (-1.1, 0.0, False),
    (-17.9, 15.2, False),
])
def test_agreement_limits(table_fj, simulated_fj, agreed):
    assert agrees(table_fj, simulated_fj) == agreed


def test_missing_group_fails():
    with pytest.raises(AssertionError, match="0 internal_power groups"):
        table_energy("zipfa_fa_multi_1", "A", "!B&!CI&!CLK", {"S_N": "fall"})
