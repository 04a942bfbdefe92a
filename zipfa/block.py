import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from zipfa import spice

TESTBENCH = Path("block/tb_adders.v")
TOP = "tb_adders"
KIT_VERILOG = ("libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")

# the testbench's sequence and the adders it compares
PAIRS = 256
RIPPLES = 4
ADDERS = ("kit", "cmos")

# vvp stops at the testbench's $finish, a fixed count of clock edges
EDGES = PAIRS + RIPPLES + 2

_ERROR = re.compile(r"^zipfa_gatesim error (\S+) a=([0-9a-fx]{2}) b=([0-9a-fx]{2}) ci=([01x]) "
                    r"got ([0-9a-fxz]{3}) expected ([0-9a-f]{3})$")
_SUMMARY = re.compile(r"^zipfa_gatesim adders=(\d+) vectors=(\d+) checked=(\d+) errors=(\d+)$")


class BlockError(Exception):
    pass


def kit_verilog():
    root = spice.kit()
    paths = [root / name for name in KIT_VERILOG]
    for path in paths:
        if not path.is_file():
            raise BlockError(f"no kit Verilog at {path}")
    return paths


def gatesim_sources(netlist, models):
    sources = [TESTBENCH, Path(netlist), *map(Path, models), *kit_verilog()]
    for path in sources:
        if not path.is_file():
            raise BlockError(f"no file {path}")
    return sources


def judge_gatesim(output, adders=ADDERS):
    """Errors and counts from the testbench's output; anything short of a clean, full run fails."""
    errors = []
    summary = None
    for line in output.splitlines():
        if not line.startswith("zipfa_gatesim"):
            continue
        if _ERROR.match(line):
            errors.append(line)
        elif (match := _SUMMARY.match(line)) and summary is None:
            summary = tuple(int(value) for value in match.groups())
        else:
            raise BlockError(f"gate-level simulation: unparsed line {line!r}")
    if summary is None:
        raise BlockError("gate-level simulation: no summary line, so the run did not finish")
    count, vectors, checked, reported = summary
    if count != len(adders):
        raise BlockError(f"gate-level simulation: {count} adders compared, the block has {len(adders)}")
    if vectors != PAIRS + RIPPLES:
        raise BlockError(f"gate-level simulation: {vectors} vectors, {PAIRS + RIPPLES} expected")
    if checked != count * vectors:
        raise BlockError(f"gate-level simulation: {checked} results checked, {count * vectors} expected")
    if reported != len(errors):
        raise BlockError(f"gate-level simulation: {reported} errors counted, {len(errors)} printed")
    if errors:
        raise BlockError(f"gate-level simulation: {len(errors)} wrong sums\n" + "\n".join(errors))
    return checked


def gatesim(netlist, models, folder, adders=ADDERS):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BlockError(f"{tool} is not on the PATH")
    sources = gatesim_sources(netlist, models)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    binary = folder / "sim.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2005", "-gspecify", "-s", TOP, "-o", str(binary), *map(str, sources)],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not binary.is_file():
        raise BlockError(f"iverilog failed (exit {compile_run.returncode}), see {folder / 'iverilog.log'}")
    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BlockError(f"vvp failed (exit {sim.returncode}), see {folder / 'vvp.log'}")
    return judge_gatesim(sim.stdout, adders)


def slack_ns(path):
    """Slack of the worst path in an OpenSTA JSON report."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"{path} is not JSON: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not checks:
        raise BlockError(f"{path} holds no timed path")
    try:
        return min(float(check["slack"]) for check in checks) * 1e9
    except (KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path}: a path has no slack: {error}") from None


def judge_timing(folder, corners):
    """Worst setup and hold slack at every corner; a negative slack or a missing report fails."""
    folder = Path(folder)
    rows = []
    failures = []
    for corner in corners:
        setup = slack_ns(folder / f"setup_{corner}.json")
        hold = slack_ns(folder / f"hold_{corner}.json")
        rows.append((corner, setup, hold))
        for check, slack in (("setup", setup), ("hold", hold)):
            if slack < 0:
                failures.append(f"{check} at {corner}: slack {slack:.4f} ns")
    if failures:
        raise BlockError("routed block timing: " + "; ".join(failures))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zipfa.block")
    commands = parser.add_subparsers(dest="command", required=True)
    sim = commands.add_parser("gatesim", help="gate-level simulation of a block netlist")
    sim.add_argument("netlist")
    sim.add_argument("models", nargs="+")
    sim.add_argument("--out", default="build/block/gatesim")
    timing = commands.add_parser("timing", help="judge the timing reports of the routed block")
    timing.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.command == "gatesim":
            checked = gatesim(args.netlist, args.models, args.out)
            print(f"gatesim: {checked} results right ({len(ADDERS)} adders, {PAIRS} pairs and {RIPPLES} ripples)")
        else:
            names = [corner.name for corner in spice.corners()]
            for corner, setup, hold in judge_timing(args.folder, names):
                print(f"timing: {corner} setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    except (BlockError, spice.SpiceError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
