import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zipfa import keeper, spice

CELL = "zipfa_fa_multi_1"
NETLIST = Path("cells/zipfa_fa_multi_1.spice")
PORTS = ("A", "B", "CI", "CLK", "S_N", "CO", "VDD", "VSS")
# the S_N keeper, the restoring nmos and the inverter that drives both
KEEPER = "XP9"
RESTORE = "XN18"
INVERTER = ("XP8", "XN17")
# the states whose S_N discharge passes M6: one input high
M6_STATES = ((1, 0, 0), (0, 1, 0), (0, 0, 1))
# process, temperature and corner supply; each also runs at 1.0 V and 1.2 V
PROCESSES = (("tt", 25.0, 1.2), ("ss", 125.0, 1.08), ("ff", -40.0, 1.32))
EXTRA_SUPPLIES = (1.0, 1.2)
MARGIN_MV = 50.0
PHASE_NS = 2.5
EDGE_NS = 0.02
STEP_PS = 5
BAND = 0.1


class RestoreError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p").replace("-", "m")


@dataclass
class Result:
    point: Point
    stall: float
    switching: float
    restored: float
    precharged: float

    @property
    def margin_mv(self):
        return (self.switching - self.stall) * 1000

    def failures(self):
        vdd = self.point.vdd
        found = []
        if self.margin_mv < MARGIN_MV:
            found.append(f"switching point {self.switching:.3f} V is {self.margin_mv:.1f} mV above the stall "
                         f"level {self.stall:.3f} V, less than {MARGIN_MV:g} mV")
        if self.restored > BAND * vdd:
            found.append(f"S_N ends evaluation at {self.restored:.3f} V, above {BAND * vdd:.3f} V")
        if self.precharged < (1 - BAND) * vdd:
            found.append(f"S_N ends precharge at {self.precharged:.3f} V, below {(1 - BAND) * vdd:.3f} V")
        return found


def points():
    result = []
    for process, temp, vdd in PROCESSES:
        for supply in sorted({vdd, *EXTRA_SUPPLIES}):
            result.append(Point(process, temp, supply))
    return result


def devices(text):
    """Device lines of the subcircuit by name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5:
            found[words[0].upper()] = line
    return found


def stall_netlist(text):
    """The cell with its keeper held on and its restoring nmos left out, so S_N stops where M6 meets
    the keeper."""
    lines = devices(text)
    for name in (KEEPER, RESTORE):
        if name not in lines:
            raise RestoreError(f"{NETLIST}: no device {name}")
    keeper_words = lines[KEEPER].split()
    if keeper_words[1] != "S_N":
        raise RestoreError(f"{KEEPER} does not drive S_N: {lines[KEEPER].strip()}")
    keeper_words[2] = "VSS"
    text = text.replace(lines[KEEPER], " ".join(keeper_words))
    return text.replace(lines[RESTORE] + "\n", "")


def inverter_lines(text):
    """The S_N inverter's two devices, moved onto the nodes in and out of the sweep."""
    lines = devices(text)
    result = []
    for name in INVERTER:
        if name not in lines:
            raise RestoreError(f"{NETLIST}: no device {name}")
        words = lines[name].split()
        if words[1:3] != ["sb", "S_N"]:
            raise RestoreError(f"{name} is not on the S_N inverter: {lines[name].strip()}")
        result.append(" ".join([f"{words[0]}_sweep", "out", "in"] + words[3:]))
    return result


def header(point):
    return [f".lib {spice.kit() / spice.MODELS} mos_{point.process}", f".temp {point.temp:g}",
            f".param vdd={point.vdd:g}"]


def stall_deck(point, netlist, state):
    """One evaluation with the keeper on and no restoring device; S_N at its end is the stall level."""
    vdd = point.vdd
    end = 2 * PHASE_NS
    lines = [f"* {CELL} stall {point.name}", *header(point), f".include {netlist.resolve()}",
             "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"Vclk CLK 0 PWL(0 0 {PHASE_NS}n 0 {PHASE_NS + EDGE_NS}n {vdd:g})"]
    lines += [f"V{pin} {pin} 0 {vdd * level:g}" for pin, level in zip(("A", "B", "CI"), state)]
    lines += [f"Xdut {' '.join(PORTS)} {CELL}", ".control", "set filetype=ascii",
              f"tran {STEP_PS}p {end:g}n", "write stall.raw v(s_n) v(co)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(point, inverter):
    """DC sweep of the S_N inverter alone."""
    lines = [f"* {CELL} switching point {point.name}", *header(point), "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             "Vin in 0 0", *inverter, ".control", "set filetype=ascii",
             f"dc vin 0 {point.vdd:g} 0.001", "write sweep.raw v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_deck(point, netlist, state):
    """The whole cell: one evaluation and the precharge after it."""
    vdd = point.vdd
    rise, fall = PHASE_NS, 2 * PHASE_NS
    lines = [f"* {CELL} restore {point.name}", *header(point), f".include {netlist.resolve()}",
             "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"Vclk CLK 0 PWL(0 0 {rise}n 0 {rise + EDGE_NS}n {vdd:g} {fall}n {vdd:g} {fall + EDGE_NS}n 0)"]
    lines += [f"V{pin} {pin} 0 {vdd * level:g}" for pin, level in zip(("A", "B", "CI"), state)]
    lines += [f"Xdut {' '.join(PORTS)} {CELL}", ".control", "set filetype=ascii",
              f"tran {STEP_PS}p {3 * PHASE_NS:g}n", "write cycle.raw v(s_n) v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(path):
    try:
        return keeper.read_raw(path)
    except keeper.KeeperError as error:
        raise RestoreError(str(error)) from None


def last(waves, name, path):
    try:
        return float(keeper.vector(waves, name, path)[-1])
    except keeper.KeeperError as error:
        raise RestoreError(str(error)) from None


def switching_point(waves, vdd, path):
    """Input at which the inverter's output falls through half the supply."""
    if len(waves) < 2:
        raise RestoreError(f"{path}: no swept input and inverter output")
    swept = next(iter(waves.values()))
    try:
        out = keeper.vector(waves, "v(out)", path)
    except keeper.KeeperError as error:
        raise RestoreError(str(error)) from None
    if out[0] < vdd / 2 or out[-1] > vdd / 2:
        raise RestoreError(f"{path}: the inverter's output does not fall through {vdd / 2:.3f} V")
    index = int(np.argmax(out < vdd / 2))
    x0, x1, y0, y1 = swept[index - 1], swept[index], out[index - 1], out[index]
    return float(x0 + (vdd / 2 - y0) * (x1 - x0) / (y1 - y0))


def sample(waves, name, moment_ns, path):
    try:
        time = keeper.vector(waves, "time", path) * 1e9
        values = keeper.vector(waves, name, path)
    except keeper.KeeperError as error:
        raise RestoreError(str(error)) from None
    if time[-1] < moment_ns - 1e-6:
        raise RestoreError(f"{path}: the run ends at {time[-1]:.3f} ns, before {moment_ns:g} ns")
    return float(np.interp(moment_ns, time, values))


def run_point(point, netlist, out):
    text = Path(netlist).read_text()
    folder = Path(out) / point.name
    stall_file = folder / "stall.spice"
    folder.mkdir(parents=True, exist_ok=True)
    stall_file.write_text(stall_netlist(text))
    stalls, restored, precharged = [], [], []
    for state in M6_STATES:
        where = folder / ("stall_" + "".join(map(str, state)))
        try:
            spice.run(stall_deck(point, stall_file, state), where)
        except spice.SpiceError as error:
            raise RestoreError(str(error)) from None
        stalls.append(last(read(where / "stall.raw"), "v(s_n)", where / "stall.raw"))
        where = folder / ("cycle_" + "".join(map(str, state)))
        try:
            spice.run(cycle_deck(point, Path(netlist), state), where)
        except spice.SpiceError as error:
            raise RestoreError(str(error)) from None
        waves = read(where / "cycle.raw")
        restored.append(sample(waves, "v(s_n)", 2 * PHASE_NS - 0.01, where / "cycle.raw"))
        precharged.append(sample(waves, "v(s_n)", 3 * PHASE_NS - 0.01, where / "cycle.raw"))
    where = folder / "sweep"
    try:
        spice.run(sweep_deck(point, inverter_lines(text)), where)
    except spice.SpiceError as error:
        raise RestoreError(str(error)) from None
    switching = switching_point(read(where / "sweep.raw"), point.vdd, where / "sweep.raw")
    return Result(point, max(stalls), switching, max(restored), min(precharged))


def bench(out, netlist=NETLIST, workers=4):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: run_point(point, netlist, out), points()))


def table(results):
    lines = ["point                 stall V  switch V  margin mV  restored V  precharged V"]
    for result in results:
        lines.append(f"{result.point.name:<21} {result.stall:7.3f}  {result.switching:8.3f}  "
                     f"{result.margin_mv:9.1f}  {result.restored:10.3f}  {result.precharged:12.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zipfa.restore",
                                     description="Stall level of S_N against the switching point of its "
                                                 "restoring inverter, from the schematic.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default="build/restore")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        results = bench(Path(args.out), Path(args.netlist), args.jobs)
    except (RestoreError, spice.SpiceError, OSError) as error:
        print(f"zipfa.restore: {error}", file=sys.stderr)
        sys.exit(1)
    print(table(results))
    failed = [(result.point.name, text) for result in results for text in result.failures()]
    for name, text in failed:
        print(f"zipfa.restore: {name}: {text}", file=sys.stderr)
    worst = min(results, key=lambda result: result.margin_mv)
    print(f"zipfa.restore: least margin {worst.margin_mv:.1f} mV at {worst.point.name}, "
          f"limit {MARGIN_MV:g} mV")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
