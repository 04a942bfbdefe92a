import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zipfa import characterise, spice, table

CELL = "zipfa_fa_zipper_1"
NETLIST = Path("cells/zipfa_fa_zipper_1.spice")
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOAD_CELL = "sg13g2_inv_1"
INPUTS = ("A", "B", "CI")
OUTPUTS = ("CO_N", "S_N")
KEEPERS = ("XP3", "XN10")

PERIOD_NS = 5.0
PHASE_NS = 2.5
EDGE_NS = 0.02
INPUT_NS = 1.25
STEP_PS = 5
SAMPLE_NS = 0.05
AGREE_PS = 1.0
RAW = "keeper.raw"
VECTORS = ("v(clk)", "v(co_n)", "v(s_n)")
FAILED = re.compile(r"^\s*error:\s+measure\s+(\S+)", re.I)

ROWS = (("evaluate", "slow_1p08V_125C"), ("evaluate", "fast_1p32V_m40C"),
        ("precharge", "fast_1p32V_m40C"), ("precharge", "slow_1p08V_125C"))


class KeeperError(Exception):
    pass


@dataclass(frozen=True)
class Cycle:
    index: int
    state: int
    previous: int | None

    @property
    def label(self):
        now = format(self.state, "03b")
        return f"{now} first" if self.previous is None else f"{now} after {self.previous:03b}"


@dataclass(frozen=True)
class Figure:
    cycle: Cycle
    ns: float | None
    window: float = PERIOD_NS


@dataclass(frozen=True)
class Row:
    corner: str
    output: str
    phase: str
    figure: Figure
    check_ns: float | None = None

    @property
    def margin_ns(self):
        return None if self.figure.ns is None else PHASE_NS - self.figure.ns

    @property
    def passed(self):
        return self.margin_ns is not None and self.margin_ns >= 0


# stimulus

def de_bruijn(symbols, order):
    """Cyclic sequence holding every word of the given length once."""
    sequence = []
    word = [0] * (symbols * order)

    def visit(position, period):
        if position > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        visit(position + 1, period)
        for symbol in range(word[position - period] + 1, symbols):
            word[position] = symbol
            visit(position + 1, position)

    visit(1, 1)
    return sequence


def states():
    """Input states, one per cycle, so that every state follows every state once."""
    sequence = de_bruijn(2 ** len(INPUTS), 2)
    return sequence + sequence[:1]


def cycles(sequence):
    return [Cycle(index, state, sequence[index - 1] if index else None) for index, state in enumerate(sequence)]


def measured(sequence):
    """Every cycle but the first, which starts from the operating point rather than from a cycle."""
    return [cycle for cycle in cycles(sequence) if cycle.previous is not None]


def bit(state, pin):
    return (state >> (len(INPUTS) - 1 - INPUTS.index(pin))) & 1


def logic(library=table.LIBRARY):
    """Level of an output for an input state and a clock level, from the cell's Liberty functions."""
    try:
        functions = characterise.functions(table.entry(CELL, library), CELL)
    except table.TableError as error:
        raise KeeperError(str(error)) from error

    def level(output, state, clock):
        levels = {pin: bit(state, pin) for pin in INPUTS}
        return characterise.evaluate(functions[output], {**levels, "CLK": clock, "CLK_N": 1 - clock})

    return level


def evaluates(level, output, state):
    return level(output, state, 1) != level(output, state, 0)


def input_source(pin, sequence, vdd):
    points = [(0.0, bit(sequence[0], pin))]
    for index in range(1, len(sequence)):
        old, new = bit(sequence[index - 1], pin), bit(sequence[index], pin)
        if old != new:
            middle = index * PERIOD_NS + INPUT_NS
            points += [(middle - EDGE_NS / 2, old), (middle + EDGE_NS / 2, new)]
    words = " ".join(f"{time:.4f}n {vdd * level:g}" for time, level in points)
    return f"V{pin} {pin} 0 PWL({words})"


def deck(corner, netlist, sequence, ports, measures):
    vdd = corner.vdd
    stop = len(sequence) * PERIOD_NS + PHASE_NS
    delay = PHASE_NS - EDGE_NS / 2
    width = PHASE_NS - EDGE_NS
    lines = [f"* {CELL} keeper {corner.name}", *spice.header(corner),
             f".include {Path(netlist).resolve()}", f".include {spice.kit() / STDCELL}",
             "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]

    # clk_n is the ideal complement of clk, with the same edges
    pulse = f"{delay:g}n {EDGE_NS * 1000:g}p {EDGE_NS * 1000:g}p {width:g}n {PERIOD_NS:g}n"
    lines += [f"Vclk CLK 0 PULSE(0 {vdd:g} {pulse})", f"Vclk_n CLK_N 0 PULSE({vdd:g} 0 {pulse})"]
    lines += [input_source(pin, sequence, vdd) for pin in INPUTS]

    lines.append(f"Xdut {' '.join(ports)} {CELL}")
    lines += [f"Xload_{output.lower()} load_{output.lower()} {output} VDD VSS {LOAD_CELL}" for output in OUTPUTS]

    lines += [".control", "set filetype=ascii", f"tran 1p {stop:g}n 0 {STEP_PS}p",
              f"write {RAW} {' '.join(VECTORS)}", "echo zipfa_point 0"]
    lines += [meas for _, meas in measures]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the same crossings found by ngspice, as the second method

def second_measures(level, sequence, vdd):
    result = []
    half = vdd / 2
    for cycle in measured(sequence):
        rise = cycle.index * PERIOD_NS + PHASE_NS
        fall = rise + PHASE_NS
        for output, phase, edge, (value, direction) in targets(level, cycle.state):
            start = rise if edge == "rise" else fall
            name = f"{output.lower()}_{phase}_{cycle.index}"
            result.append((name, f"meas tran {name} trig v(clk) val={half:g} {edge}=1 td={start - INPUT_NS:g}n "
                                 f"targ v({output.lower()}) val={value * vdd:g} {direction}=1 td={start:g}n"))
    return result


def targets(level, state):
    """Output, phase, clock edge and target crossing of every figure that a state makes."""
    result = []
    for output in OUTPUTS:
        if not evaluates(level, output, state):
            continue
        if level(output, state, 0):
            result += [(output, "evaluate", "rise", (0.1, "fall")), (output, "precharge", "fall", (0.9, "rise"))]
        else:
            result += [(output, "evaluate", "rise", (0.9, "rise")), (output, "precharge", "fall", (0.1, "fall"))]
    return result


# raw file

def read_raw(path):
    """Vectors of an ascii raw file that ngspice wrote, by name."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KeeperError(f"cannot read raw file {path}: {error}") from error
    lines = text.splitlines()
    fields = {}
    position = 0
    while position < len(lines) and lines[position].strip() not in ("Variables:", "Values:", "Binary:"):
        key, _, value = lines[position].partition(":")
        fields[key.strip()] = value.strip()
        position += 1
    if position == len(lines):
        raise KeeperError(f"{path}: no Variables section; not an ngspice raw file")
    if lines[position].strip() != "Variables:":
        raise KeeperError(f"{path}: {lines[position].strip()} before Variables; not an ascii raw file")
    if fields.get("Flags", "real").split()[0] != "real":
        raise KeeperError(f"{path}: flags {fields['Flags']!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise KeeperError(f"{path}: no readable variable and point counts") from None

    names = []
    for line in lines[position + 1:position + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise KeeperError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(words[1].lower())
    position += 1 + count
    if position >= len(lines) or lines[position].strip() != "Values:":
        raise KeeperError(f"{path}: no Values section after {count} variables")

    words = " ".join(lines[position + 1:]).split()
    if len(words) != points * (count + 1):
        raise KeeperError(f"{path}: {len(words)} words of values, expected {points * (count + 1)} "
                          f"for {points} points of {count} variables; the file is cut short or garbled")
    grid = np.array(words, dtype=object).reshape(points, count + 1)
    if any(word != str(number) for number, word in enumerate(grid[:, 0])):
        raise KeeperError(f"{path}: point numbers out of order; the file is garbled")
    try:
        values = grid[:, 1:].astype(float)
    except ValueError as error:
        raise KeeperError(f"{path}: a value is not a number: {error}") from None
    if not np.all(np.isfinite(values)):
        raise KeeperError(f"{path}: a value is not finite")
    if points < 2 or np.any(np.diff(values[:, 0]) < 0):
        raise KeeperError(f"{path}: time does not increase")
    return {name: values[:, column] for column, name in enumerate(names)}


def vector(waves, name, path):
    if name not in waves:
        raise KeeperError(f"{path}: no vector {name}")
    return waves[name]


# crossings

def crossing(time, values, level, direction, start, stop):
    """First time in (start, stop] at which the values pass the level upwards (+1) or downwards (-1)."""
    side = direction * (values - level) >= 0
    first = int(np.searchsorted(time, start, side="right"))
    last = int(np.searchsorted(time, stop, side="right"))
    for index in range(max(first, 1), last):
        if side[index] and not side[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return max(start, t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return None


def clock_edges(time, clock, vdd):
    """Times of every 50% crossing of the clock, rising and falling."""
    half = vdd / 2
    above = clock >= half
    rises, falls = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        t0, t1 = time[index - 1], time[index]
        v0, v1 = clock[index - 1], clock[index]
        moment = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
        (rises if above[index] else falls).append(moment)
    return rises, falls


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def measure(waves, vdd, sequence, level, where="raw"):
    """Crossing times of every cycle in ns, keyed by output and phase."""
    time = vector(waves, "time", where) * 1e9
    clock = vector(waves, "v(clk)", where)
    outputs = {output: vector(waves, f"v({output.lower()})", where) for output in OUTPUTS}
    rises, falls = clock_edges(time, clock, vdd)
    if len(rises) != len(sequence) or len(falls) != len(sequence) or any(
            fall <= rise for rise, fall in zip(rises, falls)):
        raise KeeperError(f"{where}: the clock rises {len(rises)} and falls {len(falls)} times, "
                          f"expected {len(sequence)} cycles")

    result = {}
    for cycle in cycles(sequence):
        rise, fall = rises[cycle.index], falls[cycle.index]
        following = rises[cycle.index + 1] if cycle.index + 1 < len(rises) else time[-1]

        # an output that holds must stay on its side of half the supply; the rows time the others
        for output, values in outputs.items():
            if evaluates(level, output, cycle.state):
                continue
            for clock_level, moment in ((1, fall - SAMPLE_NS), (0, following - SAMPLE_NS)):
                expected = level(output, cycle.state, clock_level)
                seen = value_at(time, values, moment)
                if (seen > vdd / 2) != bool(expected):
                    phase = "evaluation" if clock_level else "precharge"
                    raise KeeperError(f"{where}: cycle {cycle.index} ({cycle.label}): {output} is {seen:.3f} V "
                                      f"at the end of {phase}, expected {'high' if expected else 'low'}")
        if cycle.previous is None:
            continue

        for output, phase, edge, (fraction, direction) in targets(level, cycle.state):
            start = rise if edge == "rise" else fall
            sign = 1 if direction == "rise" else -1
            moment = crossing(time, outputs[output], fraction * vdd, sign, start, following)
            result.setdefault((output, phase), []).append(
                Figure(cycle, None if moment is None else moment - start, following - start))
    return result


def latest(figures):
    """The latest figure, one that never crosses first; the first one on a tie."""
    if not figures:
        raise KeeperError("no figure to pick the latest from")
    return max(figures, key=lambda figure: math.inf if figure.ns is None else figure.ns)


def second_values(output, names, where):
    """ngspice's own crossings in ns by name, None where its meas found none."""
    failed = set()
    kept = []
    for line in output.splitlines():
        match = FAILED.match(line)
        if match and match.group(1) in names:
            failed.add(match.group(1))
        else:
            kept.append(line)
    present = [name for name in names if name not in failed]
    values = spice.parse("\n".join(kept), present, 1, where=where)[0]
    return {name: values[name] * 1e9 if name in values else None for name in names}


def within(value, window):
    """A meas crossing, or None past the cycle; meas has no end to its window and runs on into later cycles."""
    return None if value is None or value > window else value


def compare(figures, second, where):
    """Each crossing against ngspice's own measurement of it; the largest difference in ps."""
    worst = 0.0
    for (output, phase), own in figures.items():
        for figure in own:
            name = f"{output.lower()}_{phase}_{figure.cycle.index}"
            other = within(second[name], figure.window)
            if (figure.ns is None) != (other is None):
                raise KeeperError(f"{where}: {name} is {figure.ns} ns here and {other} ns by ngspice meas")
            if figure.ns is None:
                continue
            difference = abs(other - figure.ns) * 1000
            if difference > AGREE_PS:
                raise KeeperError(f"{where}: {name} is {figure.ns:.4f} ns here and {other:.4f} ns by ngspice meas")
            worst = max(worst, difference)
    return worst


# runs

def keeper_lengths(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise KeeperError(f"cannot read netlist {netlist}: {error}") from error
    lengths = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in KEEPERS:
            match = re.search(r"\bl=(\S+)", line)
            if match:
                lengths[words[0]] = match.group(1)
    missing = [name for name in KEEPERS if name not in lengths]
    if missing:
        raise KeeperError(f"{netlist} has no keeper {', '.join(missing)} with a length")
    return lengths


def run_corner(corner, netlist, out):
    level = logic()
    sequence = states()
    ports = spice.subckt_ports(netlist, CELL)
    measures = second_measures(level, sequence, corner.vdd)
    folder = Path(out) / corner.name
    output = spice.run(deck(corner, netlist, sequence, ports, measures), folder)
    where = str(folder / RAW)
    figures = measure(read_raw(folder / RAW), corner.vdd, sequence, level, where)

    second = second_values(output, [name for name, _ in measures], str(folder))
    return figures, second, compare(figures, second, where)


def rows(results):
    """Latest figure of each row, in the order of the report."""
    result = []
    for phase, corner in ROWS:
        figures, second, _ = results[corner]
        for output in OUTPUTS:
            figure = latest(figures[(output, phase)])
            check = within(second[f"{output.lower()}_{phase}_{figure.cycle.index}"], figure.window)
            result.append(Row(corner, output, phase, figure, check))
    return result


def row_text(row):
    def ps(value):
        return "not reached" if value is None else f"{value * 1000:.1f} ps"

    return (f"{row.corner:<17} {row.output:<5} {row.phase:<10} {row.figure.cycle.label:<14} "
            f"{ps(row.figure.ns):>12} {ps(row.margin_ns):>12} {ps(row.check_ns):>12}  "
            f"{'pass' if row.passed else 'FAIL'}")


def bench(out, netlist=NETLIST, limits=spice.LIMITS):
    wanted = {corner for _, corner in ROWS}
    chosen = [corner for corner in spice.corners(limits) if corner.name in wanted]
    missing = wanted - {corner.name for corner in chosen}
    if missing:
        raise KeeperError(f"{limits} has no corner {', '.join(sorted(missing))}")
    lengths = keeper_lengths(netlist)

    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        results = dict(zip((corner.name for corner in chosen),
                           pool.map(lambda corner: run_corner(corner, netlist, out), chosen)))

    found = rows(results)
    lines = [f"{CELL} keeper bench, keeper_l {' '.join(f'{name}={value}' for name, value in lengths.items())}, "
             f"{1000 / PERIOD_NS:g} MHz, {LOAD_CELL} load on each output",
             f"{'corner':<17} {'out':<5} {'phase':<10} {'worst state':<14} {'time':>12} {'margin':>12} "
             f"{'ngspice meas':>12}  result"]
    lines += [row_text(row) for row in found]
    agreement = max(worst for _, _, worst in results.values())
    lines.append(f"ngspice meas agrees with the raw-file crossings within {agreement:.3f} ps in every cycle")
    return lines, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zipfa.keeper",
                                     description="Keeper bench of the Zipper adder: evaluation against "
                                                 "the keepers and precharge after them.")
    parser.add_argument("--out", default="build/keeper")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--limits", default=str(spice.LIMITS))
    args = parser.parse_args(argv)

    try:
        lines, found = bench(args.out, args.netlist, args.limits)
    except (KeeperError, spice.SpiceError, characterise.CharacteriseError) as error:
        print(f"zipfa.keeper: {error}", file=sys.stderr)
        sys.exit(1)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    failed = [row for row in found if not row.passed]
    if failed:
        names = ", ".join(f"{row.corner} {row.output} {row.phase}" for row in failed)
        print(f"zipfa.keeper: {len(failed)} rows miss the {PHASE_NS:g} ns phase: {names}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
