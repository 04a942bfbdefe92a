import itertools
from pathlib import Path

import pytest

from zipfa import spice

# the schematic of zipfa_fa_multi_1 in every input state, clean and with M6 replaced by a short
CELL = "zipfa_fa_multi_1"
SCHEMATIC = Path("cells/zipfa_fa_multi_1.spice")
PATCH = Path(__file__).parent / "faults" / "multi_m6_removed.patch"
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
PORTS = "A B CI CLK S_N CO VDD VSS"
STATES = list(itertools.product((0, 1), repeat=3))


def evaluate(netlist, folder):
    """S_N and CO at the end of one evaluation after a precharge, in each input state."""
    vdd = TYPICAL.vdd
    lines = [f"* {CELL} states", *spice.header(TYPICAL), f".include {Path(netlist).resolve()}",
             "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Vclk CLK 0 PWL(0 0 1n 0 1.02n {vdd:g})",
             "VA A 0 0", "VB B 0 0", "VCI CI 0 0", f"Xdut {PORTS} {CELL}", ".control"]
    for number, state in enumerate(STATES):
        lines += [f"alter v{pin} dc = {vdd * level:g}" for pin, level in zip(("a", "b", "ci"), state)]
        lines += ["tran 5p 3.5n", f"echo zipfa_point {number}", "meas tran s_n find v(s_n) at=3.49n",
                  "meas tran co find v(co) at=3.49n", "destroy all"]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", folder)
    return spice.parse(output, ["s_n", "co"], len(STATES), where=str(folder))


def wrong_carries(points):
    vdd = TYPICAL.vdd
    wrong = []
    for state, point in zip(STATES, points):
        carry = int(sum(state) >= 2)
        if abs(point["co"] - carry * vdd) > 0.1 * vdd:
            wrong.append(state)
    return wrong


def test_clean_schematic_adds(tmp_path):
    points = evaluate(SCHEMATIC, tmp_path / "clean")
    assert wrong_carries(points) == []
    for state, point in zip(STATES, points):
        total = sum(state) % 2
        assert abs(point["s_n"] - (1 - total) * TYPICAL.vdd) <= 0.1 * TYPICAL.vdd, state


def test_m6_short_breaks_the_carry_at_all_ones_only(tmp_path, patched_multi):
    copy = patched_multi(PATCH)
    devices = [line for line in (copy / SCHEMATIC).read_text().splitlines() if line.startswith("X")]
    assert not [line for line in devices if " x " in f"{line} "]
    points = evaluate(copy / SCHEMATIC, tmp_path / "patched")
    assert wrong_carries(points) == [(1, 1, 1)]


@pytest.mark.parametrize("state, carry", [((1, 1, 1), 1), ((0, 0, 0), 0)])
def test_wrong_carry_is_found(state, carry):
    points = [{"co": (int(sum(s) >= 2)) * TYPICAL.vdd, "s_n": 0.0} for s in STATES]
    points[STATES.index(state)]["co"] = (1 - carry) * TYPICAL.vdd
    assert wrong_carries(points) == [state]
