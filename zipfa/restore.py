import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zipfa import keeper, spice

CELL = "zipfa_fa_multi_1"
SCHEMATIC = Path("cells/zipfa_fa_multi_1.spice")
EXTRACTED = Path("build/extracted/zipfa_fa_multi_1.spice")
PORTS = ("A", "B", "CI", "CLK", "S_N", "CO", "VDD", "VSS")
DATA = ("A", "B", "CI")
OUTPUTS = ("S_N", "CO")
# dynamic nodes, precharged high like the outputs
NODES = ("sn", "x", "c")
# the gates that read them, as the schematic names their devices
NAND = ("XN18", "XN19", "XP10", "XP11")
CARRY_INVERTER = ("XN16", "XP7")

# process, temperature and corner supply; each also runs at 1.0 V and 1.2 V
PROCESSES = (("tt", 25.0, 1.2), ("ss", 125.0, 1.08), ("ff", -40.0, 1.32))
EXTRA_SUPPLIES = (1.0, 1.2)
# the margin sweep adds every process at every temperature
MARGIN_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MARGIN_TEMPS = (-40.0, 25.0, 125.0)

PERIOD_NS = 5.0
PHASE_NS = 2.5
EDGE_NS = 0.02
INPUT_NS = 0.625
STEP_PS = 10

BAND = 0.1
EVALUATE_NS = 1.25
DROOP_MV = 108.0
MARGIN_MV = 100.0
SPREAD = 0.05
AGREE_PS = 1.0
AGREE_MV = 1.0

LOADS = ("1f", "inv", "23.4f", "study")
SPREAD_LOADS = ("1f", "300f")
LOAD_CELL = "sg13g2_inv_1"
DATA_DRIVER = "sg13g2_buf_1"
CLOCK_DRIVER = "sg13g2_buf_4"
RAW = "restore.raw"
SWEEP_RAW = "sweep.raw"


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


SLOW = Point("ss", 125.0, 1.08)


def points():
    result = []
    for process, temp, vdd in PROCESSES:
        for supply in sorted({vdd, *EXTRA_SUPPLIES}):
            result.append(Point(process, temp, supply))
    return result


def margin_points():
    """Processes and temperatures at 1.0 V and 1.2 V that the main points leave out."""
    main = set(points())
    return [Point(process, temp, vdd) for process in MARGIN_PROCESSES for temp in MARGIN_TEMPS
            for vdd in EXTRA_SUPPLIES if Point(process, temp, vdd) not in main]


# logic

def bit(state, pin):
    return (state >> (len(DATA) - 1 - DATA.index(pin))) & 1


def total(state):
    return sum(bit(state, pin) for pin in DATA)


def expected(output, state):
    """Output level at the end of evaluation; both outputs are high while CLK is low."""
    if output == "S_N":
        return 1 - total(state) % 2
    return int(total(state) >= 2)


def holds(node, state):
    """Whether a dynamic node must stay high through the evaluation of a state."""
    if node == "sn":
        return total(state) % 2 == 0
    if node == "x":
        return total(state) != 1
    return total(state) >= 2


def full_sequence():
    """65 states, so that every state follows every state once."""
    return keeper.states()


def margin_sequence():
    """Every state after 000 and 000 after every state. c falls in 000 while sn and x hold, and 000
    leaves the bridge's inner nodes discharged for the held c that follows."""
    result = [0]
    for state in range(1, 2 ** len(DATA)):
        result += [state, 0]
    return result


# decks

def cycle_window(index):
    """Nominal CLK rise and fall of a cycle, in ns."""
    rise = index * PERIOD_NS + PHASE_NS
    return rise, rise + PHASE_NS


def stop_ns(sequence):
    """The end of the last precharge, just before the next CLK rise."""
    return len(sequence) * PERIOD_NS + PHASE_NS - 0.1


def input_source(pin, sequence, vdd):
    """An ideal source that changes a quarter of the precharge phase after each CLK fall."""
    corners = [(0.0, bit(sequence[0], pin))]
    for index in range(1, len(sequence)):
        old, new = bit(sequence[index - 1], pin), bit(sequence[index], pin)
        if old != new:
            middle = cycle_window(index - 1)[1] + INPUT_NS
            corners += [(middle - EDGE_NS / 2, old), (middle + EDGE_NS / 2, new)]
    words = " ".join(f"{time:.4f}n {vdd * level:g}" for time, level in corners)
    return f"V{pin.lower()}_ideal {pin.lower()}_ideal 0 PWL({words})"


def load_lines(output, load):
    name = output.lower()
    if load in ("inv", "study"):
        lines = [f"Xload_{name} load_{name} {output} VDRV VSS {LOAD_CELL}"]
        if load == "study":
            ports = {"A": "VSS", "B": "VSS", "CI": output, "CLK": "CLK", "S_N": f"copy_{name}_s_n",
                     "CO": f"copy_{name}_co", "VDD": "VDRV", "VSS": "VSS"}
            lines.append(f"Xcopy_{name} {' '.join(ports[port] for port in PORTS)} {CELL}")
        return lines
    if not re.fullmatch(r"\d+(\.\d+)?f", load):
        raise RestoreError(f"unknown load {load!r}")
    return [f"Cload_{name} {output} 0 {load}"]


def second_measures(sequence, vdd):
    """The evaluation times and held lows of every cycle again, by ngspice's meas between the same
    CLK crossings."""
    lines = []
    for index in range(1, len(sequence)):
        state = sequence[index]
        rise, _ = cycle_window(index)
        lines += [f"meas tran rise_{index} when v(clk)={vdd / 2:g} rise={index + 1}",
                  f"meas tran fall_{index} when v(clk)={vdd / 2:g} fall={index + 1}"]
        for output in OUTPUTS:
            name = f"{output.lower()}_{index}"
            if expected(output, state):
                lines.append(f"meas tran low_{name} min v({output.lower()}) from=$&rise_{index} to=$&fall_{index}")
            else:
                lines.append(f"meas tran eval_{name} trig v(clk) val={vdd / 2:g} rise={index + 1} "
                             f"targ v({output.lower()}) val={BAND * vdd:g} fall=1 td={rise - 0.5:g}n")
    return lines


def deck(point, netlist, sequence, loads):
    vdd = point.vdd
    delay = PHASE_NS - EDGE_NS / 2
    pulse = f"{delay:g}n {EDGE_NS * 1000:g}p {EDGE_NS * 1000:g}p {PHASE_NS - EDGE_NS:g}n {PERIOD_NS:g}n"
    lines = [f"* {CELL} restore {point.name}", f".lib {spice.kit() / spice.MODELS} mos_{point.process}",
             f".temp {point.temp:g}", f".include {Path(netlist).resolve()}",
             f".include {spice.kit() / keeper.STDCELL}", f"Vvdd VDD 0 {vdd:g}", f"Vdrv VDRV 0 {vdd:g}",
             "Vvss VSS 0 0", f"Vclk_ideal clk_ideal 0 PULSE(0 {vdd:g} {pulse})",
             f"Xclk CLK clk_ideal VDRV VSS {CLOCK_DRIVER}"]
    for pin in DATA:
        lines += [input_source(pin, sequence, vdd),
                  f"Xdrive_{pin.lower()} {pin} {pin.lower()}_ideal VDRV VSS {DATA_DRIVER}"]
    lines.append(f"Xdut {' '.join(PORTS)} {CELL}")
    for output in OUTPUTS:
        lines += load_lines(output, loads[output])
    vectors = ["v(clk)", *(f"v({output.lower()})" for output in OUTPUTS), *(f"v(xdut.{node})" for node in NODES),
               "i(vvdd)"]
    lines += [".control", "set filetype=ascii", f"tran 1p {stop_ns(sequence):g}n 0 {STEP_PS}p",
              f"write {RAW} {' '.join(vectors)}", "echo zipfa_point 0", *second_measures(sequence, vdd),
              f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_lines(text):
    """The gates that read sn, x and c, from the schematic, each copy moved onto a swept input."""
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5:
            devices[words[0].upper()] = words
    lines = []
    for copy, (names, nets) in {
        "x": (NAND, {"x": "in", "sn": "VDD", "sb": "out_x", "sm": "mid_x"}),
        "sn": (NAND, {"x": "VDD", "sn": "in", "sb": "out_sn", "sm": "mid_sn"}),
        "c": (CARRY_INVERTER, {"c": "in", "cb": "out_c"}),
    }.items():
        for name in names:
            if name not in devices:
                raise RestoreError(f"{SCHEMATIC}: no device {name}")
            words = list(devices[name])
            terminals = words[1:4]
            if not set(terminals) & set(nets):
                raise RestoreError(f"{name} is not on the gate of {copy}: {' '.join(words)}")
            words[1:4] = [nets.get(net, net) for net in terminals]
            lines.append(" ".join([f"{words[0]}_{copy}", *words[1:]]))
    return lines


def sweep_deck(point, stages):
    lines = [f"* {CELL} switching points {point.name}", f".lib {spice.kit() / spice.MODELS} mos_{point.process}",
             f".temp {point.temp:g}", f"Vvdd VDD 0 {point.vdd:g}", "Vvss VSS 0 0", "Vin in 0 0", *stages,
             ".control", "set filetype=ascii", f"dc vin 0 {point.vdd:g} 0.001",
             f"write {SWEEP_RAW} {' '.join(f'v(out_{node})' for node in NODES)}", f"echo {spice.DONE}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# raw files and ngspice output

def read(path):
    try:
        return keeper.read_raw(path)
    except keeper.KeeperError as error:
        raise RestoreError(str(error)) from None


def vector(waves, name, where):
    try:
        return keeper.vector(waves, name, where)
    except keeper.KeeperError as error:
        raise RestoreError(str(error)) from None


def switching_point(waves, name, vdd, where):
    """Input at which a gate's output falls through half the supply."""
    if len(waves) < 2:
        raise RestoreError(f"{where}: no swept input and gate output")
    swept = next(iter(waves.values()))
    out = vector(waves, name, where)
    if out[0] < vdd / 2 or out[-1] > vdd / 2:
        raise RestoreError(f"{where}: {name} does not fall through {vdd / 2:.3f} V")
    index = int(np.argmax(out < vdd / 2))
    x0, x1, y0, y1 = swept[index - 1], swept[index], out[index - 1], out[index]
    return float(x0 + (vdd / 2 - y0) * (x1 - x0) / (y1 - y0))


def printed_measures(output, where):
    """Every meas value that ngspice printed, by name, and the evaluation times that it could not
    find. Any other error, or output cut before the done mark, fails."""
    lines = output.splitlines()
    failed = set()
    for line in lines:
        if not re.match(r"^\s*error", line, re.I):
            continue
        match = re.match(r"^\s*error:\s+measure\s+(eval_[a-z_]+_\d+)\s", line, re.I)
        if not match:
            raise RestoreError(f"{where}: {line.strip()}")
        failed.add(match.group(1).lower())
    if spice.DONE not in [line.strip() for line in lines]:
        raise RestoreError(f"{where}: output ends before {spice.DONE}; ngspice was cut short")
    values = {}
    for line in lines:
        match = re.match(r"^\s*((?:eval|low)_[a-z_]+_\d+)\s+=\s+(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RestoreError(f"{where}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    return values, failed


# figures of one run

@dataclass
class Worst:
    """The greatest (or least) value offered and the cycle that gave it."""
    least: bool = False
    value: float | None = None
    label: str = ""

    def offer(self, value, label):
        if value is None:
            return
        if self.value is None or (value < self.value if self.least else value > self.value):
            self.value, self.label = value, label


def worst_per_output(least=False):
    return field(default_factory=lambda: {output: Worst(least) for output in OUTPUTS})


@dataclass
class Run:
    point: Point
    load: str
    evaluate: dict = worst_per_output()
    delay: dict = worst_per_output()
    precharge: dict = worst_per_output()
    droop: dict = worst_per_output()
    end: dict = worst_per_output()
    hold: dict = field(default_factory=lambda: {node: Worst(least=True) for node in NODES})
    recovered: dict = field(default_factory=lambda: {node: Worst(least=True) for node in NODES})
    m6_low: Worst = field(default_factory=Worst)
    wrong: list = field(default_factory=list)
    delays: dict = field(default_factory=dict)
    energy_fj: float | None = None
    measured: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)


def label(sequence, index):
    return f"{sequence[index]:03b} after {sequence[index - 1]:03b}"


def measure(waves, point, load, sequence, where="raw"):
    """Every figure of one sequence run. Times are in ns from the CLK crossing at the cell's pin,
    output levels in mV and node levels in V."""
    vdd = point.vdd
    time = vector(waves, "time", where) * 1e9
    clock = vector(waves, "v(clk)", where)
    outputs = {output: vector(waves, f"v({output.lower()})", where) for output in OUTPUTS}
    nodes = {node: vector(waves, f"v(xdut.{node})", where) for node in NODES}
    rises, falls = keeper.clock_edges(time, clock, vdd)
    if len(rises) != len(sequence) or len(falls) != len(sequence) or any(
            fall <= rise for rise, fall in zip(rises, falls)):
        raise RestoreError(f"{where}: {len(rises)} rising and {len(falls)} falling CLK edges, "
                           f"expected {len(sequence)} cycles")
    if time[-1] < stop_ns(sequence) - 0.001:
        raise RestoreError(f"{where}: the run ends at {time[-1]:.3f} ns, before the last precharge")
    run = Run(point, load)
    for index in range(1, len(sequence)):
        state = sequence[index]
        rise, fall = rises[index], falls[index]
        after = rises[index + 1] if index + 1 < len(rises) else time[-1]
        name = label(sequence, index)
        inside = (time >= rise) & (time <= fall)
        for output, values in outputs.items():
            level = expected(output, state)
            end = keeper.value_at(time, values, fall)
            run.end[output].offer(abs(end - level * vdd) * 1000, name)
            if (end > vdd / 2) != bool(level):
                run.wrong.append(f"{output} {name}")
            if level:
                low = float(values[inside].min()) * 1000
                run.droop[output].offer(vdd * 1000 - low, name)
                run.measured[f"low_{output.lower()}_{index}"] = low
                continue
            moment = keeper.crossing(time, values, BAND * vdd, -1, rise, after)
            half = keeper.crossing(time, values, vdd / 2, -1, rise, after)
            back = keeper.crossing(time, values, (1 - BAND) * vdd, 1, fall, after)
            run.evaluate[output].offer(float("inf") if moment is None else moment - rise, name)
            run.delay[output].offer(float("inf") if half is None else half - rise, name)
            run.precharge[output].offer(float("inf") if back is None else back - fall, name)
            run.delays[(output, index)] = None if half is None else half - rise
            run.measured[f"eval_{output.lower()}_{index}"] = None if moment is None else moment - rise
            run.windows[f"eval_{output.lower()}_{index}"] = after - rise
        for node, values in nodes.items():
            if holds(node, state):
                run.hold[node].offer(float(values[inside].min()), name)
            else:
                run.recovered[node].offer(keeper.value_at(time, values, after), name)
        if total(state) == 1:
            run.m6_low.offer(keeper.value_at(time, nodes["sn"], fall), name)
    current = vector(waves, "i(vvdd)", where)
    span = (time >= PERIOD_NS) & (time <= len(sequence) * PERIOD_NS)
    charge = -np.trapezoid(current[span], time[span] * 1e-9)
    run.energy_fj = charge * vdd / (len(sequence) - 1) * 1e15
    return run


def compare(run, printed, where):
    """The bench's evaluation times and held lows against ngspice's meas of the same run. A crossing
    that the bench does not find before the next CLK rise must be one that meas does not find there
    either; meas searches on into later cycles."""
    values, failed = printed
    for name, value in run.measured.items():
        if value is None:
            if name not in failed and values.get(name, 0.0) * 1e9 < run.windows[name]:
                raise RestoreError(f"{where}: meas finds {name} but the bench does not")
            continue
        if name not in values:
            raise RestoreError(f"{where}: ngspice printed no {name}")
        other = values[name]
        if name.startswith("eval"):
            if abs(other * 1e9 - value) * 1000 > AGREE_PS:
                raise RestoreError(f"{where}: {name} is {value * 1000:.2f} ps here and {other * 1e12:.2f} ps by meas")
        elif abs(other * 1000 - value) > AGREE_MV:
            raise RestoreError(f"{where}: {name} is {value:.2f} mV here and {other * 1000:.2f} mV by meas")


def spread(light, heavy, output):
    """Largest relative change of an output's delay in any cycle between two loads on the other
    output, and the cycle."""
    worst, where = 0.0, ""
    keys = sorted(key for key in set(light.delays) | set(heavy.delays) if key[0] == output)
    if not keys:
        raise RestoreError(f"{output} evaluates in no cycle")
    for key in keys:
        first, second = light.delays.get(key), heavy.delays.get(key)
        if first is None or second is None:
            raise RestoreError(f"{output} does not fall through half the supply in cycle {key[1]} with one of the loads")
        change = abs(second - first) / first
        if change > worst:
            worst, where = change, f"cycle {key[1]}"
    return worst, where


# a whole point

@dataclass
class Result:
    point: Point
    runs: dict
    switching: dict
    spreads: dict = field(default_factory=dict)

    def margin_mv(self, node):
        return (self.runs["study"].hold[node].value - self.switching[node]) * 1000

    def failures(self):
        vdd = self.point.vdd
        found = []
        for load, run in self.runs.items():
            where = f"{load} load"
            for item in run.wrong:
                found.append(f"{where}: {item} has the wrong level at the end of evaluation")
            for output in OUTPUTS:
                end, droop, back = run.end[output], run.droop[output], run.precharge[output]
                if end.value is not None and end.value > BAND * vdd * 1000:
                    found.append(f"{where}: {output} ends evaluation {end.value:.1f} mV from its rail "
                                 f"({end.label}), more than {BAND * vdd * 1000:.0f} mV")
                if droop.value is not None and droop.value > DROOP_MV:
                    found.append(f"{where}: {output} held high droops by {droop.value:.1f} mV ({droop.label}), "
                                 f"more than {DROOP_MV:g} mV")
                if back.value is not None and back.value > PHASE_NS:
                    found.append(f"{where}: {output} is back within {BAND:.0%} of VDD {back.value:.3f} ns after "
                                 f"the CLK fall ({back.label}), later than {PHASE_NS:g} ns")
            evaluate = run.evaluate["S_N"]
            if self.point == SLOW and load == "23.4f" and evaluate.value is not None and evaluate.value > EVALUATE_NS:
                found.append(f"{where}: S_N reaches {BAND:.0%} of VDD {evaluate.value:.4f} ns after the CLK rise "
                             f"({evaluate.label}), later than {EVALUATE_NS:g} ns")
            for node in NODES:
                recovered = run.recovered[node]
                if recovered.value is not None and recovered.value < (1 - BAND) * vdd:
                    found.append(f"{where}: {node} is at {recovered.value:.3f} V at the next CLK rise "
                                 f"({recovered.label}), below {(1 - BAND) * vdd:.3f} V")
        if "study" not in self.runs:
            found.append("no run with the study's load, so no margin is checked")
            return found
        for node in NODES:
            if self.margin_mv(node) < MARGIN_MV:
                hold = self.runs["study"].hold[node]
                found.append(f"{node} falls to {hold.value:.3f} V ({hold.label}), {self.margin_mv(node):.1f} mV "
                             f"above the switching point {self.switching[node]:.3f} V, less than {MARGIN_MV:g} mV")
        for output, (change, where) in self.spreads.items():
            if change > SPREAD:
                other = next(name for name in OUTPUTS if name != output)
                found.append(f"{output} delay moves by {change:.1%} between {other} at {SPREAD_LOADS[0]}F and "
                             f"{SPREAD_LOADS[1]}F ({where}), more than {SPREAD:.0%}")
        return found


def run_sequence(point, netlist, loads, sequence, folder):
    try:
        output = spice.run(deck(point, netlist, sequence, loads), folder)
    except spice.SpiceError as error:
        raise RestoreError(str(error)) from None
    printed = printed_measures(output, str(folder))
    run = measure(read(folder / RAW), point, "/".join(sorted(set(loads.values()))), sequence, str(folder / RAW))
    compare(run, printed, str(folder))
    return run


def sweep(point, folder):
    try:
        stages = stage_lines(SCHEMATIC.read_text())
        spice.run(sweep_deck(point, stages), folder)
    except (spice.SpiceError, OSError) as error:
        raise RestoreError(str(error)) from None
    waves = read(folder / SWEEP_RAW)
    where = str(folder / SWEEP_RAW)
    return {node: switching_point(waves, f"v(out_{node})", point.vdd, where) for node in NODES}


def jobs(netlist, out):
    """Every run of the bench, as (point, key, run)."""
    result = []

    def sequence_job(point, key, loads, sequence):
        folder = Path(out) / point.name / key
        return point, key, lambda: run_sequence(point, netlist, loads, sequence, folder)

    for point in [*points(), *margin_points()]:
        folder = Path(out) / point.name / "sweep"
        result.append((point, "sweep", lambda point=point, folder=folder: sweep(point, folder)))
    for point in points():
        for load in LOADS:
            result.append(sequence_job(point, load, {output: load for output in OUTPUTS}, full_sequence()))
    for output in OUTPUTS:
        other = next(name for name in OUTPUTS if name != output)
        for load in SPREAD_LOADS:
            result.append(sequence_job(SLOW, f"{other.lower()}_{load}", {output: "23.4f", other: load},
                                       full_sequence()))
    for point in margin_points():
        result.append(sequence_job(point, "study", {output: "study" for output in OUTPUTS}, margin_sequence()))
    return result


def bench(netlist, out, workers=4, only=()):
    planned = [job for job in jobs(netlist, out) if not only or job[0].name in only]
    if not planned:
        raise RestoreError(f"no point named {', '.join(only)}")
    # longest runs first
    planned.sort(key=lambda job: job[1] == "sweep")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: job[2](), planned))
    found = {}
    for (point, key, _), value in zip(planned, done):
        found.setdefault(point, {})[key] = value
    results = []
    for point in [*points(), *margin_points()]:
        if point not in found:
            continue
        values = found[point]
        switching = values.pop("sweep")
        spreads = {}
        for output in OUTPUTS:
            other = next(name for name in OUTPUTS if name != output).lower()
            light, heavy = (values.pop(f"{other}_{load}", None) for load in SPREAD_LOADS)
            if light and heavy:
                spreads[output] = spread(light, heavy, output)
        results.append(Result(point, values, switching, spreads))
    return results


# report

def ns(value):
    return "-" if value is None else ("never" if value == float("inf") else f"{value:.3f}")


def mv(value):
    return "-" if value is None else f"{value:.1f}"


def table(results):
    lines = ["point            load   S_N eval ns  S_N prech ns  CO eval ns  CO prech ns  S_N droop mV  "
             "CO droop mV  sn low V  x low V  c low V  energy fJ"]
    for result in results:
        for load, run in result.runs.items():
            lines.append(
                f"{result.point.name:<16} {load:<6} {ns(run.evaluate['S_N'].value):>11}  "
                f"{ns(run.precharge['S_N'].value):>12}  {ns(run.evaluate['CO'].value):>10}  "
                f"{ns(run.precharge['CO'].value):>11}  {mv(run.droop['S_N'].value):>12}  "
                f"{mv(run.droop['CO'].value):>11}  {run.hold['sn'].value:8.3f}  {run.hold['x'].value:7.3f}  "
                f"{run.hold['c'].value:7.3f}  {run.energy_fj:9.2f}")
    lines += ["", "point            sn switch V  margin mV  x switch V  margin mV  c switch V  margin mV  M6 low V"]
    for result in results:
        low = result.runs["study"].m6_low.value
        lines.append(
            f"{result.point.name:<16} {result.switching['sn']:11.3f}  {result.margin_mv('sn'):9.1f}  "
            f"{result.switching['x']:10.3f}  {result.margin_mv('x'):9.1f}  {result.switching['c']:10.3f}  "
            f"{result.margin_mv('c'):9.1f}  {'-' if low is None else f'{low:8.3f}'}")
    for result in results:
        for output, (change, where) in result.spreads.items():
            other = next(name for name in OUTPUTS if name != output)
            lines.append(f"{result.point.name}: {output} delay at 23.4 fF moves by {change:.2%} between {other} at "
                         f"{SPREAD_LOADS[0]}F and {SPREAD_LOADS[1]}F ({where}), limit {SPREAD:.0%}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zipfa.restore",
                                     description="Output stages, held levels and margins of zipfa_fa_multi_1.")
    parser.add_argument("--netlist", default=str(EXTRACTED), help=f"default {EXTRACTED}; {SCHEMATIC} while sizing")
    parser.add_argument("--out", default="build/restore")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--point", action="append", default=[], help="run only this point, such as ss_1p08V_125C")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"zipfa.restore: no netlist {netlist}; make it with 'signoff extract signoff/zipfa.toml {CELL}'",
              file=sys.stderr)
        sys.exit(1)
    try:
        results = bench(netlist, Path(args.out), args.jobs, args.point)
    except (RestoreError, spice.SpiceError, OSError) as error:
        print(f"zipfa.restore: {error}", file=sys.stderr)
        sys.exit(1)
    print(table(results))
    failed = [(result.point.name, text) for result in results for text in result.failures()]
    for name, text in failed:
        print(f"zipfa.restore: {name}: {text}", file=sys.stderr)
    print(f"zipfa.restore: {len(results)} points on {netlist}, {len(failed)} failures")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
