import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zipfa import block, liberty

CASES = Path("tests/cases")
FAULTS = Path("tests/faults")
MODEL = "verilog/zipfa_fa_cmos_1.v"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")



def summary(adders=2, vectors=260, checked=520, errors=0):
    return f"zipfa_gatesim adders={adders} vectors={vectors} checked={checked} errors={errors}\n"


ERROR = "zipfa_gatesim error cmos a=ff b=01 ci=1 got 001 expected 101\n"


def test_clean_output_passes():
    assert block.judge_gatesim("VCD info\n" + summary()) == 520


def test_one_wrong_sum_fails():
    with pytest.raises(block.BlockError, match="1 wrong sums"):
        block.judge_gatesim(ERROR + summary(errors=1))


def test_error_count_without_its_line_fails():
    with pytest.raises(block.BlockError, match="1 errors counted, 0 printed"):
        block.judge_gatesim(summary(errors=1))


@pytest.mark.parametrize("output", [
    "",
    "zipfa_gatesim adders=2 vectors=260\n",
    ERROR,
    "zipfa_gatesim error cmos a=ff b=01\n" + summary(),
    summary() + summary(),
])
def test_garbled_or_cut_output_fails(output):
    with pytest.raises(block.BlockError):
        block.judge_gatesim(output)


@pytest.mark.parametrize("counts", [
    {"checked": 519},
    {"vectors": 259, "checked": 518},
    {"adders": 1, "checked": 260},
])
def test_short_run_fails(counts):
    with pytest.raises(block.BlockError):
        block.judge_gatesim(summary(**counts))


def patched_rtl(tmp_path, patch=None):
    shutil.copy("block/adders.v", tmp_path / "adders.v")
    if patch:
        subprocess.run(["patch", "-s", "-p2", "-d", str(tmp_path), "-i", str(Path(patch).resolve())],
                       check=True)
    return tmp_path / "adders.v"


def test_rtl_passes(tmp_path):
    assert block.gatesim(patched_rtl(tmp_path), [MODEL], tmp_path / "run") == 520


@pytest.mark.parametrize("patch, wrong", [("block_carry_cut.patch", None), ("block_one_sum.patch", 1)])
def test_planted_adder_faults_fail(tmp_path, patch, wrong):
    rtl = patched_rtl(tmp_path, FAULTS / patch)
    with pytest.raises(block.BlockError, match="wrong sums") as failure:
        block.gatesim(rtl, [MODEL], tmp_path / "run")
    if wrong is not None:
        assert str(failure.value).startswith(f"gate-level simulation: {wrong} wrong sums")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no file"):
        block.gatesim(tmp_path / "6_final.v", [MODEL], tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module zipfa_adders (clk;\nendmodule\n")
    with pytest.raises(block.BlockError, match="iverilog failed"):
        block.gatesim(netlist, [MODEL], tmp_path / "run")


def write_reports(folder, slacks):
    folder.mkdir(exist_ok=True)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = slacks.get((check, corner), [1e-9])
            text = json.dumps({"checks": [{"slack": value} for value in values]})
            (folder / f"{check}_{corner}.json").write_text(text)
    return folder


def test_met_timing_passes(tmp_path):
    rows = block.judge_timing(write_reports(tmp_path / "t", {("hold", CORNERS[2]): [0.0]}), CORNERS)
    assert rows[2] == (CORNERS[2], 1.0, 0.0)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_slack_just_below_zero_fails(tmp_path, check):
    folder = write_reports(tmp_path / "t", {(check, CORNERS[1]): [-1e-13]})
    with pytest.raises(block.BlockError, match=f"{check} at {CORNERS[1]}"):
        block.judge_timing(folder, CORNERS)


@pytest.mark.parametrize("values", [[2e-10, 5e-10], [5e-10, 2e-10]])
def test_worst_path_is_the_least_slack(tmp_path, values):
    folder = write_reports(tmp_path / "t", {("setup", CORNERS[0]): values})
    assert block.judge_timing(folder, CORNERS)[0][1] == pytest.approx(0.2)


@pytest.mark.parametrize("text", ["", "{\"checks\": [", "{\"checks\": []}", "{\"checks\": [{\"slew\": 1}]}", "[]"])
def test_garbled_timing_report_fails(tmp_path, text):
    folder = write_reports(tmp_path / "t", {})
    (folder / f"hold_{CORNERS[2]}.json").write_text(text)
    with pytest.raises(block.BlockError):
        block.judge_timing(folder, CORNERS)


def test_missing_corner_report_fails(tmp_path):
    folder = write_reports(tmp_path / "t", {})
    (folder / f"setup_{CORNERS[1]}.json").unlink()
    with pytest.raises(block.BlockError, match="cannot read"):
        block.judge_timing(folder, CORNERS)


_STEP = re.compile(r"^\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+) ([v^]) adder_cmos\.slice\[(\d)\]\.fa/(\w+) ")
_INPUT = re.compile(r"^\s+([\d.]+)\s+([\d.]+)\s+([\d.]+) ([v^]) adder_cmos\.slice\[(\d)\]\.fa/(\w+) ")


def reported_arc(report, bit, related, pin):
    """Input slew, load and delay of one cell arc in an OpenSTA path report."""
    lines = Path(report).read_text().splitlines()
    for number, line in enumerate(lines):
        step = _STEP.match(line)
        if step and int(step[6]) == bit and step[7] == pin:
            source = _INPUT.match(lines[number - 1])
            assert source and int(source[5]) == bit and source[6] == related
            edge = "cell_rise" if step[5] == "^" else "cell_fall"
            return float(source[1]), float(step[1]), float(step[3]), edge
    raise AssertionError(f"no {related} to {pin} of bit {bit} in {report}")


def bilinear(group, slew, load):
    slews = np.ravel(group.get_array("index_1")).astype(float)
    loads = np.ravel(group.get_array("index_2")).astype(float)
    values = group.get_array("values").astype(float)
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i, j] + x * (1 - y) * values[i + 1, j]
            + (1 - x) * y * values[i, j + 1] + x * y * values[i + 1, j + 1])


def table_delays(corner, related, pin, edge, slew, load):
    cell = liberty.read(f"lib/zipfa_{corner}.lib").get_groups("cell", "zipfa_fa_cmos_1")[0]
    timings = cell.get_groups("pin", pin)[0].get_groups("timing")
    return [bilinear(timing.get_group(edge), slew, load)
            for timing in timings if liberty.plain(timing["related_pin"]) == related]


# hand calculation of two arcs of the routed block's reports, from the committed Liberty tables
def test_setup_path_takes_the_slowest_state():
    report = CASES / "block_paths_typ_1p20V_25C.rpt"
    slew, load, delay, edge = reported_arc(report, 1, "CI", "CO")
    assert edge == "cell_fall"
    assert delay == pytest.approx(max(table_delays("typ_1p20V_25C", "CI", "CO", edge, slew, load)), rel=0.01)
    other = "cell_rise" if edge == "cell_fall" else "cell_fall"
    assert delay != pytest.approx(max(table_delays("typ_1p20V_25C", "CI", "CO", other, slew, load)), rel=0.05)


def test_hold_path_takes_the_fastest_state():
    report = CASES / "block_paths_fast_1p32V_m40C.rpt"
    slew, load, delay, edge = reported_arc(report, 5, "B", "S")
    delays = table_delays("fast_1p32V_m40C", "B", "S", edge, slew, load)
    assert delay == pytest.approx(min(delays), rel=0.01)
    assert max(delays) > 1.5 * delay
