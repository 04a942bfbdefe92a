import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zipfa import characterise, keeper, spice, table

EXTRACTED = Path("build/extracted")
RETENTION_OUT = Path("build/retention")
ESTIMATE_OUT = Path("build/retention/estimate")
HOLD_NS = 1000.0
MAX_STEP_NS = 0.5
END_PS = 1.0
SLOPE_NS = 1.0
AC_HZ = 1e6
RAW = "retention.raw"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumakgt])?[a-z]*$", re.I)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Hold:
    figure: str
    output: str
    state: int
    high: bool

    @property
    def folder(self):
        return self.figure.removesuffix("_mv")


@dataclass(frozen=True)
class Estimate:
    figure: str
    node: str
    nets: tuple
    keeper_gates: tuple
    keeper_nets: tuple
    level: float


# the leakiest state of each held level, worked out from the networks in doc/cells.rst
HOLDS = {
    "zipfa_fa_zipper_1": (
        Hold("co_n_high_mv", "CO_N", 0b010, True),
        Hold("s_n_low_mv", "S_N", 0b111, False),
        Hold("co_n_low_mv", "CO_N", 0b101, False),
        Hold("s_n_high_mv", "S_N", 0b000, True),
    ),
    "zipfa_fa_multi_1": (
        Hold("s_n_high_mv", "S_N", 0b000, True),
        Hold("co_high_mv", "CO", 0b011, True),
        Hold("s_n_low_mv", "S_N", 0b010, False),
        Hold("co_low_mv", "CO", 0b010, False),
    ),
}

# dynamic nets behind a static output, written beside it
NODES = {
    "zipfa_fa_multi_1": {"S_N": ("sn", "x"), "CO": ("c",)},
}

# m joins S_N through XP11 in state 111; 0.4 V is where S_N stands after sharing charge with m.
# x of the multi-output cell passes 1.2 V some 70 ns into the hold, once the kick of the clock edge
# has leaked away, and sn is then about 60 mV above it, so M6 is off and x stands alone.
ESTIMATES = {
    "zipfa_fa_zipper_1": Estimate("s_n_low_mv", "S_N", ("S_N", "m"), ("sb", "cb"), ("S_N", "CO_N"), 0.4),
    "zipfa_fa_multi_1": Estimate("s_n_high_mv", "x", ("x",), ("sb", "cb"), ("c", "sn", "x"), 1.2),
}


def clocks(entry):
    """Clock and inverted clock of a dynamic cell, by their keys or else by the names CLK and CLK_N."""
    inputs = entry.get("inputs", [])
    clock = entry.get("clock") or ("CLK" if "CLK" in inputs else None)
    clock_n = entry.get("clock_n") or ("CLK_N" if "CLK_N" in inputs else None)
    return clock, clock_n


def data_inputs(entry):
    return [pin for pin in entry.get("inputs", []) if pin not in clocks(entry)]


def bit(state, pin, inputs):
    return (state >> (len(inputs) - 1 - inputs.index(pin))) & 1


def cell_logic(cell, library=table.LIBRARY):
    """The cell's table entry, data inputs and evaluation level of an output in a state."""
    try:
        entry = table.entry(cell, library)
        functions = characterise.functions(entry, cell)
    except (table.TableError, characterise.CharacteriseError) as error:
        raise StudyError(str(error)) from error
    clock, clock_n = clocks(entry)
    if not clock:
        raise StudyError(f"{cell} has no clock in {library}")
    inputs = data_inputs(entry)

    def evaluation(output, state):
        levels = {pin: bit(state, pin, inputs) for pin in inputs}
        levels[clock] = 1
        if clock_n:
            levels[clock_n] = 0
        return bool(characterise.evaluate(functions[output], levels))

    return entry, inputs, evaluation


def holds(cell, library=table.LIBRARY):
    """The cell's held levels, each checked against its Liberty function in evaluation."""
    if cell not in HOLDS:
        raise StudyError(f"no retention states for {cell}")
    entry, inputs, evaluation = cell_logic(cell, library)
    for hold in HOLDS[cell]:
        if evaluation(hold.output, hold.state) != hold.high:
            raise StudyError(f"{cell}: {hold.output} is not {'high' if hold.high else 'low'} in evaluation "
                             f"in state {hold.state:03b}")
    return entry, inputs, HOLDS[cell]


def every_hold(cell, library=table.LIBRARY):
    """One hold for every output in every input state."""
    entry, inputs, evaluation = cell_logic(cell, library)
    result = []
    for output in entry.get("outputs", []):
        for state in range(2 ** len(inputs)):
            result.append(Hold(f"{output.lower()}_{state:0{len(inputs)}b}_mv", output, state,
                               evaluation(output, state)))
    return entry, inputs, result


# decks

def sources(entry, inputs, state, vdd):
    """Supplies, the clocks held in evaluation after a precharge phase, and the inputs of a state."""
    start = keeper.PHASE_NS
    rise = start + keeper.EDGE_NS
    clock, clock_n = clocks(entry)
    lines = ["Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Vclk {clock} 0 PWL(0 0 {start:g}n 0 {rise:g}n {vdd:g})"]
    if clock_n:
        lines.append(f"Vclk_n {clock_n} 0 PWL(0 {vdd:g} {start:g}n {vdd:g} {rise:g}n 0)")
    lines += [f"V{pin} {pin} 0 {vdd * bit(state, pin, inputs):g}" for pin in inputs]
    return lines


def probe(net, hold):
    return f"v({net.lower()})" if net == hold.output else f"v(xdut.{net.lower()})"


def inner_nets(cell, hold):
    return NODES.get(cell, {}).get(hold.output, ())


def retention_deck(cell, entry, inputs, hold, header, netlist, ports, vdd, nets=()):
    """Precharge, then evaluation held for HOLD_NS with the inputs of one state."""
    stop = keeper.PHASE_NS + HOLD_NS
    lines = [f"* {cell} retention {hold.figure} in state {hold.state:03b}", *header,
             f".include {Path(netlist).resolve()}", *sources(entry, inputs, hold.state, vdd),
             f"Xdut {' '.join(ports)} {cell}"]
    vectors = " ".join(probe(net, hold) for net in (hold.output, *nets))
    lines += [".control", "set filetype=ascii", f"tran 1p {stop:g}n 0 {MAX_STEP_NS:g}n",
              f"write {RAW} {vectors}", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def estimate_deck(cell, entry, inputs, hold, header, netlist, ports, vdd, level, node=None):
    """Operating point and admittance of the held node, forced to a level with the clocks in evaluation."""
    node = node or hold.output
    lines = [f"* {cell} retention estimate of {node} at {level:g} V", *header,
             f".include {Path(netlist).resolve()}"]
    clock, clock_n = clocks(entry)
    lines += [line for line in sources(entry, inputs, hold.state, vdd) if not line.startswith("Vclk")]
    lines.append(f"Vclk {clock} 0 {vdd:g}")
    if clock_n:
        lines.append(f"Vclk_n {clock_n} 0 0")
    lines += [f"Vnode {node} 0 {level:g} ac 1", f"Xdut {' '.join(ports)} {cell}"]
    lines += [".control", "op", "let leak = i(vnode)", "echo zipfa_point 0", "print leak",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let node = -imag(i(vnode)) / (2 * pi * {AC_HZ:g})",
              "print node", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# levels

def checked(output, where):
    """An ngspice error or a cut run fails, as spice.parse judges it."""
    try:
        spice.parse(output, [], 0, where=where)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from error


def end_level_mv(waves, name, stop_ns, where):
    """Level of a vector at the end of the hold, in mV."""
    time = keeper.vector(waves, "time", where) * 1e9
    values = keeper.vector(waves, name, where)
    if time[-1] < stop_ns - END_PS / 1000:
        raise StudyError(f"{where}: the run ends at {time[-1]:.4f} ns, before the end of the hold at {stop_ns:g} ns")
    return float(values[-1]) * 1000


def end_levels(path, names, stop_ns=keeper.PHASE_NS + HOLD_NS):
    try:
        waves = keeper.read_raw(path)
        return [end_level_mv(waves, name, stop_ns, str(path)) for name in names]
    except keeper.KeeperError as error:
        raise StudyError(str(error)) from error


def held_level(path, hold, stop_ns=keeper.PHASE_NS + HOLD_NS):
    return end_levels(path, [probe(hold.output, hold)], stop_ns)[0]


def functional(levels, chosen, vdd):
    """1 when every held level is on its own side of half the supply."""
    half = vdd * 500
    for hold in chosen:
        if hold.figure not in levels:
            raise StudyError(f"no level {hold.figure}")
        if (levels[hold.figure] > half) != hold.high:
            return 0
    return 1


def figure_lines(levels, chosen, vdd):
    lines = [f"{hold.figure} = {levels[hold.figure]:.6g}" for hold in chosen]
    lines.append(f"functional = {functional(levels, chosen, vdd)}")
    return lines


def slope_at(path, name, level_mv, direction=1, start_ns=keeper.PHASE_NS):
    """Slope in mV/ns of a vector where it first crosses a level after start, rising (1) or falling (-1)."""
    try:
        waves = keeper.read_raw(path)
        time = keeper.vector(waves, "time", str(path)) * 1e9
        values = keeper.vector(waves, name, str(path)) * 1000
    except keeper.KeeperError as error:
        raise StudyError(str(error)) from error
    moment = keeper.crossing(time, values, level_mv, direction, start_ns, time[-1])
    if moment is None or moment - SLOPE_NS < start_ns or moment + SLOPE_NS > time[-1]:
        way = "rise" if direction > 0 else "fall"
        raise StudyError(f"{path}: {name} does not {way} through {level_mv:g} mV inside the hold")
    before = keeper.value_at(time, values, moment - SLOPE_NS)
    after = keeper.value_at(time, values, moment + SLOPE_NS)
    return (after - before) / (2 * SLOPE_NS)


# estimate

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise StudyError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * (1e6 if suffix == "meg" else SCALE.get(suffix, 1.0))


def opens(line, cell):
    return line.lower().split()[:2] == [".subckt", cell.lower()]


def subckt_lines(text, cell):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if opens(line, cell)]
    if not starts:
        raise StudyError(f"no subcircuit {cell}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise StudyError(f"subcircuit {cell} has no .ends")


def wire_capacitance(text, cell, nets):
    """Sum of the capacitors between the node's nets and every other net, in F."""
    inside = set(nets)
    total = 0.0
    for line in subckt_lines(text, cell):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        ends = set(words[1:3])
        if len(ends & inside) == 1:
            total += spice_number(words[3])
    return total


def without_keeper(text, cell, gates, nets):
    """The netlist without the keepers: devices gated by a keeper inverter's output that drive a held net."""
    subckt_lines(text, cell)
    kept = []
    removed = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if opens(line, cell):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif (inside and len(words) >= 5 and words[0].upper().startswith("X") and words[2] in gates
              and {words[1], words[3]} & set(nets)):
            removed.append(words[0])
            continue
        kept.append(line)
    if not removed:
        raise StudyError(f"{cell} has no device gated by {', '.join(gates)} on {', '.join(nets)}")
    return "\n".join(kept) + "\n", removed


def exposed(text, cell, net):
    """The netlist with an inner net added to the subcircuit's ports, so that a source can force it."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if opens(line, cell)]
    if not starts:
        raise StudyError(f"no subcircuit {cell}")
    start = starts[0]
    if start + 1 < len(lines) and lines[start + 1].lstrip().startswith("+"):
        raise StudyError(f"the ports of {cell} go on over more than one line")
    if net in lines[start].split()[2:]:
        return text
    if not any(net in line.split() for line in subckt_lines(text, cell) if not line.startswith("*")):
        raise StudyError(f"{cell} has no net {net}")
    lines[start] = f"{lines[start]} {net}"
    return "\n".join(lines) + "\n"


def drift_mv(current, capacitance, seconds):
    """Drift of a node charged by a constant current, without any limit at the rails."""
    if capacitance <= 0:
        raise StudyError(f"capacitance {capacitance!r} F is not positive")
    return current * seconds / capacitance * 1000


def rate_mv_per_ns(current, capacitance):
    return drift_mv(current, capacitance, 1e-9)


def estimate(cell, header, netlist, vdd, out, level=None, raw=None):
    if cell not in ESTIMATES:
        raise StudyError(f"no retention estimate for {cell}")
    plan = ESTIMATES[cell]
    level = plan.level if level is None else level
    entry, inputs, chosen = holds(cell)
    hold = next(hold for hold in chosen if hold.figure == plan.figure)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise StudyError(f"cannot read netlist {netlist}: {error}") from error
    stripped, removed = without_keeper(text, cell, plan.keeper_gates, plan.keeper_nets)
    stripped = exposed(stripped, cell, plan.node)
    wire = wire_capacitance(stripped, cell, plan.nets)

    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cell}_without_keeper.spice"
    copy.write_text(stripped)
    ports = spice.subckt_ports(copy, cell)
    output = spice.run(estimate_deck(cell, entry, inputs, hold, header, copy, ports, vdd, level, plan.node),
                       folder / "deck")
    values = spice.parse(output, ["leak", "node"], 1, where=str(folder / "deck"))[0]
    leak, node = values["leak"], values["node"]
    rate = rate_mv_per_ns(leak, node)

    lines = [f"{plan.node} in state {hold.state:03b} at {level * 1000:g} mV, {', '.join(removed)} left out",
             f"leak_na = {leak * 1e9:.4g}", f"wire_ff = {wire * 1e15:.4g}",
             f"device_ff = {(node - wire) * 1e15:.4g}", f"node_ff = {node * 1e15:.4g}",
             f"rate_mv_per_ns = {rate:.4g}", f"drift_1us_mv = {drift_mv(leak, node, HOLD_NS * 1e-9):.4g}"]
    if raw:
        bench = slope_at(raw, probe(plan.node, hold), level * 1000, -1 if hold.high else 1)
        lines += [f"bench_rate_mv_per_ns = {bench:.4g}", f"estimate_over_bench = {rate / bench:.4g}"]
    return lines


# runs

def run_hold(cell, entry, inputs, hold, header, netlist, vdd, out, inner=False):
    """End levels of the held output and, with inner, of the dynamic nets behind it."""
    ports = spice.subckt_ports(netlist, cell)
    missing = [pin for pin in (*entry.get("inputs", []), hold.output, "VDD", "VSS") if pin not in ports]
    if missing:
        raise StudyError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    folder = Path(out) / hold.folder
    nets = inner_nets(cell, hold) if inner else ()
    output = spice.run(retention_deck(cell, entry, inputs, hold, header, netlist, ports, vdd, nets), folder)
    checked(output, str(folder))
    names = (hold.output, *nets)
    return dict(zip(names, end_levels(folder / RAW, [probe(net, hold) for net in names])))


def retention(cell, header, netlist, vdd, out, inner=False):
    entry, inputs, chosen = holds(cell)
    levels = {hold.figure: run_hold(cell, entry, inputs, hold, header, netlist, vdd, out, inner)[hold.output]
              for hold in chosen}
    return figure_lines(levels, chosen, vdd)


def every_state(cell, header, netlist, vdd, out, inner=False):
    """Every held level in every state, with the bench's own states marked."""
    _, _, chosen = holds(cell)
    entry, inputs, everything = every_hold(cell)
    lines = []
    for hold in everything:
        levels = run_hold(cell, entry, inputs, hold, header, netlist, vdd, out, inner)
        inside = "".join(f"  {net} {level:9.4f}" for net, level in levels.items() if net != hold.output)
        mark = any(hold.output == own.output and hold.state == own.state for own in chosen)
        lines.append(f"{hold.output:<5} {hold.state:03b} {'high' if hold.high else 'low':<4} "
                     f"{levels[hold.output]:10.4f} mV{inside}{'  bench' if mark else ''}")
    return lines


def signoff_setting():
    """Header, netlist, supply and folder of a signoff run, or None outside signoff."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    present = [name for name in names if os.environ.get(name)]
    if not present:
        return None
    if len(present) < len(names):
        missing = sorted(set(names) - set(present))
        raise StudyError(f"signoff set {', '.join(present)} but not {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise StudyError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise StudyError(f"SIGNOFF_VDD = {vdd} is not a supply")
    header = [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}"]
    return header, Path(os.environ["SIGNOFF_NETLIST"]), vdd, Path(os.environ["SIGNOFF_DIR"])


def own_setting(cell, process, vdd, temp, netlist, out):
    if process not in spice.PROCESSES:
        raise StudyError(f"unknown process {process!r}")
    netlist = Path(netlist) if netlist else EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise StudyError(f"no netlist {netlist}; make it with 'signoff extract signoff/zipfa.toml {cell}'")
    corner = spice.Corner(f"{process}_{vdd:g}V_{temp:g}C", process, vdd, temp)
    return spice.header(corner), netlist, vdd, Path(out)


def corner_options(parser, out):
    parser.add_argument("cell")
    parser.add_argument("--corner", default="ff", help="process, outside signoff")
    parser.add_argument("--vdd", type=float, default=1.32)
    parser.add_argument("--temp", type=float, default=125.0)
    parser.add_argument("--netlist", help=f"default {EXTRACTED}/CELL.spice")
    parser.add_argument("--out", default=str(out))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zipfa.study",
                                     description="The project's own benches, run by signoff or alone.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="study bench of one cell").add_argument("cell")
    held = commands.add_parser("retention", help="output levels after 1 us held in evaluation")
    corner_options(held, RETENTION_OUT)
    held.add_argument("--every-state", action="store_true", help="every output in every state, as a table")
    held.add_argument("--nodes", action="store_true",
                      help="write the dynamic nets behind each output to the raw files as well")
    drift = commands.add_parser("estimate", help="drift of a held node without its keepers, "
                                                 "from the leak and the node capacitance")
    corner_options(drift, ESTIMATE_OUT)
    drift.add_argument("--level", type=float, help="node level in V")
    drift.add_argument("--raw", help="raw file of a retention run without keepers, for its slope "
                                     "(with --nodes where the node is inside the cell)")
    args = parser.parse_args(argv)

    if args.command == "bench":
        print("zipfa.study: the study bench is not written yet", file=sys.stderr)
        sys.exit(1)
    try:
        if args.command == "estimate":
            setting = own_setting(args.cell, args.corner, args.vdd, args.temp, args.netlist, args.out)
            lines = estimate(args.cell, *setting, level=args.level, raw=args.raw)
        else:
            setting = signoff_setting() or own_setting(args.cell, args.corner, args.vdd, args.temp,
                                                       args.netlist, args.out)
            lines = (every_state if args.every_state else retention)(args.cell, *setting, inner=args.nodes)
    except (StudyError, spice.SpiceError) as error:
        print(f"zipfa.study: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
