import itertools
from dataclasses import dataclass

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from zipfa import dynamic, liberty, spice
from zipfa.arcs import CharacteriseError, evaluate, functions

# the kit's constraint index, at its ends and its second point
SLEWS = (0.0186, 0.51636, 2.5074)
TEMPLATE = "CONSTRAINT_3x3"
STEPS = 8
RESOLUTION_PS = 1.0
# a coarse sweep and a fine one at a quarter of its spacing bracket each boundary for the bisection
FINE_PS = RESOLUTION_PS * 2 ** STEPS
COARSE_PS = 4 * FINE_PS
MAX_STEP_PS = 50.0
# outputs carry the load of the specify point while constraints are taken
LOAD_PF = 0.0234
PRECHARGE_NS = 0.3
EVALUATION_NS = 4.0
TAIL_NS = 1.0
BAND = 0.1
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CLOCK_INVERTER = "sg13g2_inv_1"


@dataclass(frozen=True)
class Experiment:
    """One data edge near one clock edge, over the side states in which it matters.

    At the start of evaluation the judged outputs are those that the old data evaluates and the new
    data keeps precharged: setup (the new data wins) and hold (the old data wins) bound the edge. At
    the end of evaluation the judged outputs are those that the new data would evaluate: the hold
    keeps them from moving while the cell precharges."""

    cell: str
    pin: str
    edge: str
    at: str
    related: str
    cases: tuple

    @property
    def name(self):
        return f"{self.pin}_{self.edge}_{self.at}_{self.related}"

    @property
    def kinds(self):
        return ("setup", "hold") if self.at == "start" else ("hold",)


@dataclass(frozen=True)
class Case:
    """A side state and the outputs judged in it, with their precharged levels."""

    state: tuple
    judged: tuple


def experiments(name, entry):
    """Every data pin's edges at the start of evaluation and at its end; an output precharged high
    ends with the fall of the clock, one precharged low with the rise of its complement."""
    clock, complement = dynamic.clocks(entry, name)
    data = dynamic.data_pins(entry, name)
    outputs = functions(entry, name)
    rest = dynamic.precharged(entry, name)
    result = []
    for pin in data:
        others = [other for other in data if other != pin]
        for edge, before, after in (("rise", 0, 1), ("fall", 1, 0)):
            start, ends = [], {}
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, levels))
                old = {out: evaluate(f, {**dict(state), pin: before, clock: 1}) for out, f in outputs.items()}
                new = {out: evaluate(f, {**dict(state), pin: after, clock: 1}) for out, f in outputs.items()}
                lost = tuple((out, rest[out]) for out in outputs if old[out] != rest[out] and new[out] == rest[out])
                if lost:
                    start.append(Case(state, lost))
                for out in outputs:
                    if old[out] == rest[out] and new[out] != rest[out]:
                        related = clock if rest[out] == 1 else complement
                        if related is None:
                            raise CharacteriseError(f"{name}: {out} is precharged low and needs clock_n")
                        ends.setdefault(related, []).append(Case(state, ((out, rest[out]),)))
            if start:
                result.append(Experiment(name, pin, edge, "start", clock, tuple(start)))
            for related, cases in ends.items():
                result.append(Experiment(name, pin, edge, "end", related, tuple(cases)))
    return result


class Search:
    """A bisection between a failing and a passing offset, in ns."""

    def __init__(self, failing, passing, steps=STEPS, resolution_ps=RESOLUTION_PS):
        self.failing = float(failing)
        self.passing = float(passing)
        self.steps = steps
        self.resolution = resolution_ps / 1000.0
        self.taken = 0

    def width(self):
        return abs(self.passing - self.failing)

    def done(self):
        return self.width() <= self.resolution * (1 + 1e-9)

    def middle(self):
        if self.taken >= self.steps:
            raise CharacteriseError(f"bisection used its {self.steps} steps and is still "
                                    f"{self.width() * 1000:.3g} ps wide")
        return (self.failing + self.passing) / 2

    def record(self, offset, passed):
        self.taken += 1
        if passed:
            self.passing = offset
        else:
            self.failing = offset

    def result(self):
        """The passing end, once the bracket is within the resolution."""
        if not self.done():
            raise CharacteriseError(f"bisection ended after {self.taken} steps, {self.width() * 1000:.3g} ps "
                                    f"wide, above its {self.resolution * 1000:g} ps resolution")
        return self.passing


def bracket(offsets, passed, passes_late):
    """The neighbouring coarse offsets between which the verdict changes once."""
    if len(offsets) != len(passed) or len(offsets) < 2:
        raise CharacteriseError("coarse sweep has too few offsets")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise CharacteriseError("coarse offsets do not rise")
    changes = [index for index in range(len(passed) - 1) if passed[index] != passed[index + 1]]
    if not changes:
        verdict = "passes" if passed[0] else "fails"
        raise CharacteriseError(f"the cell {verdict} at every offset from {offsets[0]:.3f} to {offsets[-1]:.3f} ns")
    if len(changes) > 1:
        raise CharacteriseError(f"the verdict changes {len(changes)} times between {offsets[0]:.3f} and "
                                f"{offsets[-1]:.3f} ns")
    index = changes[0]
    if passed[index + 1] != passes_late:
        side = "after" if passes_late else "before"
        raise CharacteriseError(f"the cell fails {side} {offsets[index]:.3f} ns, against the sense of the constraint")
    low, high = offsets[index], offsets[index + 1]
    return (low, high) if passes_late else (high, low)


def coarse_offsets(at, data_slew, clock_slew):
    """Offsets of the data edge's mid point from the clock's, in ns, over the reach of both ramps and
    of the evaluation: after the clock's rise at the start, before its fall at the end."""
    reach = (data_slew + clock_slew) / 0.6 / 2
    spacing = COARSE_PS / 1000.0
    low, high = (-reach - FINE_PS / 1000.0, reach + EVALUATION_NS) if at == "start" else \
        (-reach - EVALUATION_NS, reach + FINE_PS / 1000.0)
    count = int(np.ceil((high - low) / spacing)) + 1
    return [low + index * spacing for index in range(count)]


def fine_offsets(failing, passing):
    """The points that split a coarse bracket into brackets of the fine spacing."""
    parts = int(round(abs(passing - failing) / (FINE_PS / 1000.0)))
    if parts < 1:
        raise CharacteriseError(f"bracket {failing:.4f} to {passing:.4f} ns is below the fine spacing")
    return [failing + (passing - failing) * index / parts for index in range(1, parts)]


@dataclass
class Timing:
    """Times of one run, in ns: the clock rises at rise and falls at fall."""

    at: str
    data_ramp: float
    clock_ramp: float

    @property
    def reach(self):
        return (self.data_ramp + self.clock_ramp) / 2

    @property
    def rise(self):
        return PRECHARGE_NS + self.data_ramp + FINE_PS / 1000.0

    @property
    def fall(self):
        return self.rise + self.clock_ramp + EVALUATION_NS

    @property
    def end(self):
        if self.at == "start":
            return self.fall + 0.01
        return self.reference() + self.reach + FINE_PS / 1000.0 + self.data_ramp / 2 + TAIL_NS

    def reference(self):
        """Mid point of the clock edge that the offset counts from; the complement's is measured."""
        return (self.rise if self.at == "start" else self.fall) + self.clock_ramp / 2


@dataclass(frozen=True)
class Bench:
    """What a constraint run needs of the cell and the corner."""

    cell: str
    corner: spice.Corner
    netlist: object
    ports: tuple
    outputs: tuple
    data: tuple
    clock: str
    complement: str | None


def deck(bench, experiment, runs):
    """One transient per run: (case, data slew, clock slew, offset of the data edge in ns).

    Sources are altered between runs, so the models are read once."""
    vdd = bench.corner.vdd
    pin = experiment.pin.lower()
    clock = bench.clock.lower()
    lines = [f"* {bench.cell} {experiment.name} {bench.corner.name}", *spice.header(bench.corner),
             f".include {bench.netlist.resolve()}", f".include {spice.kit() / STDCELL}",
             "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"V{bench.clock} {bench.clock} 0 PWL(0 0 1n 0)"]
    if bench.complement:
        lines.append(f"Xclock {bench.complement} {bench.clock} VDD VSS {CLOCK_INVERTER}")
    for data in bench.data:
        lines.append(f"V{data} {data} 0 PWL(0 0 1n 0)" if data == experiment.pin else f"V{data} {data} 0 0")
    lines.append(f"Xdut {' '.join(bench.ports)} {bench.cell}")
    lines += [f"Cload_{output} {output} 0 {LOAD_PF}p" for output in bench.outputs]
    lines.append(".control")
    before, after = (0.0, vdd) if experiment.edge == "rise" else (vdd, 0.0)
    for number, (case, data_slew, clock_slew, offset) in enumerate(runs):
        timing = Timing(experiment.at, data_slew / 0.6, clock_slew / 0.6)
        start = timing.reference() + offset - timing.data_ramp / 2
        lines += [f"alter v{other.lower()} dc = {vdd * level:g}" for other, level in case.state]
        lines += [f"alter @v{clock}[pwl] = [ 0 0 {timing.rise:.6g}n 0 {timing.rise + timing.clock_ramp:.6g}n {vdd:g} "
                  f"{timing.fall:.6g}n {vdd:g} {timing.fall + timing.clock_ramp:.6g}n 0 ]",
                  f"alter @v{pin}[pwl] = [ 0 {before:g} {start:.6g}n {before:g} {start + timing.data_ramp:.6g}n "
                  f"{after:g} ]",
                  f"tran {MAX_STEP_PS:g}p {timing.end:.6g}n", f"echo zipfa_point {number}"]
        window = (0.0, timing.fall) if experiment.at == "start" else (timing.rise, timing.end)
        for output in bench.outputs:
            node = output.lower()
            lines += [f"meas tran low_{node} min v({node}) from={window[0]:.6g}n to={window[1]:.6g}n",
                      f"meas tran high_{node} max v({node}) from={window[0]:.6g}n to={window[1]:.6g}n",
                      f"meas tran end_{node} find v({node}) at={timing.fall - 0.001:.6g}n"]
        if experiment.related == bench.complement:
            lines.append(f"meas tran shift when v({bench.complement.lower()})={vdd / 2:g} rise=1 "
                         f"from={timing.fall:.6g}n")
        lines.append("destroy all")
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(bench, experiment):
    result = [f"{kind}_{output.lower()}" for output in bench.outputs for kind in ("low", "high", "end")]
    return result + (["shift"] if experiment.related == bench.complement else [])


def verdicts(experiment, case, values, vdd):
    """Whether the new data won (setup) and whether the old data won (hold) at one offset.

    At the start the new data wins when every judged output stays within the band of its precharged
    level through evaluation, and the old data wins when each ends evaluation within the band of the
    other rail. At the end the cell holds when every judged output stays precharged."""
    band = BAND * vdd
    stayed = all(values[f"low_{out.lower()}"] >= vdd - band if level else values[f"high_{out.lower()}"] <= band
                 for out, level in case.judged)
    reached = all(abs(values[f"end_{out.lower()}"] - (0 if level else vdd)) <= band for out, level in case.judged)
    if experiment.at == "start":
        return {"setup": stayed, "hold": reached}
    return {"hold": stayed}


def grid():
    return list(itertools.product(SLEWS, SLEWS))


def measure(bench, experiment, folder, simulate=None):
    """Setup and hold tables of one experiment, worst over its side states, in ns."""
    simulate = simulate or (lambda runs, where: spice.parse(spice.run(deck(bench, experiment, runs), where),
                                                             measures(bench, experiment), len(runs), where=str(where)))
    vdd = bench.corner.vdd
    coarse = [(case, data_slew, clock_slew, offset) for case in experiment.cases
              for data_slew, clock_slew in grid() for offset in coarse_offsets(experiment.at, data_slew, clock_slew)]
    values = simulate(coarse, folder / "coarse")
    verdict = {run: verdicts(experiment, run[0], value, vdd) for run, value in zip(coarse, values)}
    brackets = {}
    for case in experiment.cases:
        for data_slew, clock_slew in grid():
            offsets = coarse_offsets(experiment.at, data_slew, clock_slew)
            for kind in experiment.kinds:
                where = f"{folder}: {experiment.name} {kind} at slews {data_slew:g} and {clock_slew:g} ns"
                passed = [verdict[(case, data_slew, clock_slew, offset)][kind] for offset in offsets]
                try:
                    brackets[(case, data_slew, clock_slew, kind)] = bracket(offsets, passed, kind == "hold")
                except CharacteriseError as error:
                    raise CharacteriseError(f"{where}: {error}") from None
    fine = [(key, offset) for key, (failing, passing) in brackets.items() for offset in fine_offsets(failing, passing)]
    values = simulate([(key[0], key[1], key[2], offset) for key, offset in fine], folder / "fine")
    found = {key: [] for key in brackets}
    for (key, offset), value in zip(fine, values):
        found[key].append((offset, verdicts(experiment, key[0], value, vdd)[key[3]]))
    searches = {}
    for key, (failing, passing) in brackets.items():
        offsets = sorted([failing, passing] + [offset for offset, _ in found[key]])
        passed = [dict(found[key]).get(offset, offset == passing) for offset in offsets]
        try:
            searches[key] = Search(*bracket(offsets, passed, key[3] == "hold"))
        except CharacteriseError as error:
            raise CharacteriseError(f"{folder}: {experiment.name} {key[3]} in the fine sweep: {error}") from None
    shifts = {}
    for step in range(STEPS + 1):
        open_ = [key for key, search in searches.items() if not search.done()]
        if not open_:
            break
        runs = [(case, data_slew, clock_slew, searches[(case, data_slew, clock_slew, kind)].middle())
                for case, data_slew, clock_slew, kind in open_]
        values = simulate(runs, folder / f"step{step + 1}")
        for key, run, value in zip(open_, runs, values):
            case, data_slew, clock_slew, kind = key
            passed = verdicts(experiment, case, value, vdd)[kind]
            searches[key].record(run[3], passed)
            if "shift" in value:
                # delay of the complement's rise after the clock's fall
                shifts[clock_slew] = value["shift"] * 1e9 - Timing("end", data_slew / 0.6, clock_slew / 0.6).reference()
    tables = {}
    for kind in experiment.kinds:
        per_case = []
        for case in experiment.cases:
            grid_values = np.zeros((len(SLEWS), len(SLEWS)))
            for (i, data_slew), (j, clock_slew) in itertools.product(enumerate(SLEWS), enumerate(SLEWS)):
                where = f"{folder}: {experiment.name} {kind} at slews {data_slew:g} and {clock_slew:g} ns"
                try:
                    offset = searches[(case, data_slew, clock_slew, kind)].result()
                except CharacteriseError as error:
                    raise CharacteriseError(f"{where}: {error}") from None
                if experiment.related == bench.complement:
                    # the offset counts from the clock's fall; the hold counts from the complement's rise
                    if clock_slew not in shifts:
                        raise CharacteriseError(f"{where}: no crossing of {bench.complement} was measured")
                    offset -= shifts[clock_slew]
                grid_values[i, j] = -offset if kind == "setup" else offset
            per_case.append(grid_values)
        tables[kind] = table(per_case, kind)
    return tables


def table(values, kind):
    """Worst case over side states at each grid point: the largest setup or hold."""
    if not values:
        raise CharacteriseError(f"no side state to take the {kind} from")
    stacked = np.asarray(values, dtype=float)
    return stacked.max(axis=0)


CLOCK_EDGES = {"start": "rise", "end": "fall"}


def pin_groups(data, complement, results):
    """Constraint groups of each data pin from its experiments' tables, keyed by pin."""
    groups = {}
    for pin in data:
        collected = {}
        for experiment, tables in results.items():
            if experiment.pin != pin:
                continue
            # the complement rises as the evaluation ends
            edge = "rise" if experiment.related == complement else CLOCK_EDGES[experiment.at]
            for kind, values in tables.items():
                collected.setdefault((experiment.related, edge, kind), {})[experiment.edge] = values
        groups[pin] = [group(related, edge, kind, collected[(related, edge, kind)])
                       for related, edge, kind in sorted(collected, key=lambda key: (key[2] != "setup", key))]
    return groups


def group(related, clock_edge, kind, tables):
    """A setup or hold group with a table for each data edge it has."""
    timing_type = f"{kind}_{'rising' if clock_edge == 'rise' else 'falling'}"
    groups = [Group(f"{edge}_constraint", args=[TEMPLATE], attributes=[
        Attribute("index_1", [liberty.row(SLEWS)]),
        Attribute("index_2", [liberty.row(SLEWS)]),
        Attribute("values", [liberty.row(line) for line in tables[edge]]),
    ]) for edge in ("rise", "fall") if edge in tables]
    return Group("timing", attributes=[Attribute("related_pin", EscapedString(related)),
                                       Attribute("timing_type", timing_type)], groups=groups)


def template():
    return Group("lu_table_template", args=[TEMPLATE], attributes=[
        Attribute("variable_1", "constrained_pin_transition"),
        Attribute("variable_2", "related_pin_transition"),
        Attribute("index_1", [liberty.row(SLEWS)]),
        Attribute("index_2", [liberty.row(SLEWS)]),
    ])
