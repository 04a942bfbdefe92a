import itertools
from dataclasses import dataclass

import numpy as np
import sympy
from liberty.types import Attribute, Group

from zipfa import liberty, spice
from zipfa.arcs import (CAPACITANCE_SLEW_NS, OTHER_LOAD_PF, Arc, CharacteriseError, arc_groups, evaluate,
                       functions, input_pin, internal_energy, leakage_groups, output_pin, settled, slew_measure,
                       states, supply_power, switching, timing_group, worst_edge)

# clock of the data arcs and probes: a kit-like sharp edge
CLOCK_RAMP_NS = 0.05
START_NS = 0.1
# evaluation before a data edge, for the inner nodes to settle
SETTLE_NS = 1.5
# a held evaluation, for floating inner nodes to reach their leakage level
LEAKAGE_HOLD_NS = 2000.0

CLOCK_MEASURES = ("de", "dp", "se", "sp", "ee", "ep", "qcr", "qcf", "qnr", "qnf", "leak", "ve", "vp")
DATA_MEASURES = ("d", "s", "e", "q", "leak", "v")


@dataclass(frozen=True)
class Probe:
    """An input toggled while the cell precharges, for its capacitance."""

    cell: str
    pin: str
    state: tuple

    @property
    def name(self):
        return f"{self.pin}_capacitance"


def clocks(entry, name):
    """The clock of a dynamic cell and the complement that switches with it, if any."""
    clock = entry.get("clock")
    if clock is None or clock not in entry.get("inputs", []):
        raise CharacteriseError(f"{name}: a dynamic cell needs a clock among its inputs")
    complement = entry.get("clock_n")
    if complement is not None and complement not in entry["inputs"]:
        raise CharacteriseError(f"{name}: clock_n {complement} is not an input")
    if complement == clock:
        raise CharacteriseError(f"{name}: clock_n is the clock itself")
    return clock, complement


def data_pins(entry, name):
    clock, complement = clocks(entry, name)
    return [pin for pin in entry["inputs"] if pin not in (clock, complement)]


def precharged(entry, name):
    """Level of each output while the clock is low."""
    clock, _ = clocks(entry, name)
    data = data_pins(entry, name)
    result = {}
    for output, function in functions(entry, name).items():
        levels = {evaluate(function, {**dict(zip(data, levels)), clock: 0})
                  for levels in itertools.product((0, 1), repeat=len(data))}
        if len(levels) != 1:
            raise CharacteriseError(f"{name}: {output} depends on the data while {clock} is low")
        result[output] = levels.pop()
    return result


def clock_arcs(name, entry):
    """Evaluation on the clock's rise and precharge on its fall, for every data state in which the
    output evaluates."""
    clock, complement = clocks(entry, name)
    data = data_pins(entry, name)
    outputs = functions(entry, name)
    for output, function in outputs.items():
        if complement and sympy.Symbol(complement) in function.free_symbols:
            raise CharacteriseError(f"{name}: the function of {output} names {complement}; write it in {clock}")
    arcs = []
    for output, function in outputs.items():
        for levels in itertools.product((0, 1), repeat=len(data)):
            state = tuple(zip(data, levels))
            low = evaluate(function, {**dict(state), clock: 0})
            high = evaluate(function, {**dict(state), clock: 1})
            if low == high:
                continue
            changed = switching(outputs, {**dict(state), clock: 0}, {**dict(state), clock: 1})
            sense = "positive_unate" if high > low else "negative_unate"
            arcs.append(Arc(name, clock, output, state, sense, changed, complement))
    return arcs


def evaluation_arcs(name, entry):
    """Data arcs while the cell evaluates: one input edge, for every state of the other inputs in
    which the output leaves its precharged level."""
    clock, complement = clocks(entry, name)
    data = data_pins(entry, name)
    outputs = functions(entry, name)
    rest = precharged(entry, name)
    arcs = []
    for related in data:
        others = [pin for pin in data if pin != related]
        for output, function in outputs.items():
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, levels))
                for edge, before, after in (("rise", 0, 1), ("fall", 1, 0)):
                    first = evaluate(function, {**dict(state), related: before, clock: 1})
                    second = evaluate(function, {**dict(state), related: after, clock: 1})
                    # an evaluated output cannot return to its precharged level
                    if first != rest[output] or second == rest[output]:
                        continue
                    sense = "positive_unate" if (second > first) == (after > before) else "negative_unate"
                    changed = switching(outputs, {**dict(state), related: before, clock: 1},
                                        {**dict(state), related: after, clock: 1})
                    full = state + ((clock, 1),) + (((complement, 0),) if complement else ())
                    arcs.append(Arc(name, related, output, full, sense, changed, None, edge))
    return arcs


def probes(name, entry):
    """A capacitance probe for each data input, with the clock held in precharge."""
    clock, complement = clocks(entry, name)
    held = ((clock, 0),) + (((complement, 1),) if complement else ())
    data = data_pins(entry, name)
    return [Probe(name, pin, held + tuple((other, 0) for other in data if other != pin)) for pin in data]


def leakage_states(entry, name):
    """Input states of the leakage tables; the complement clock is the clock's complement."""
    inputs = entry["inputs"]
    clock, complement = clocks(entry, name)
    result = []
    for levels in states(inputs):
        level = dict(zip(inputs, levels))
        if complement is None or level[complement] != level[clock]:
            result.append(levels)
    return result


def window_ns(slew_ns, load_pf):
    """Time for one edge and the settling of a dynamic output, which drives its load through a
    stack of series devices."""
    return 1.5 * slew_ns / 0.6 + 1.0 + 120.0 * load_pf


def step_ps(total_ns, load_pf=None):
    """Largest time step of a run: a four-hundredth of it, from 2 to 50 ps, and with a load no more
    than a tenth of the output slew that the load allows, as for static cells. An output stage that
    drives 1 fF switches in about 25 ps, which a 20 ps step measures 3 ps off."""
    step = max(2.0, min(50.0, total_ns * 1000.0 / 400.0))
    if load_pf is not None:
        step = min(step, max(1.0, (20.0 + 4000.0 * load_pf) / 10.0))
    return step


def source(pin, rest, active, start, ramp, end=None):
    """A PWL source that leaves its resting level at start and returns at end."""
    points = f"0 {rest} {start} {rest} '{start}+{ramp}' {active}"
    if end is not None:
        points += f" '{end}' {active} '{end}+{ramp}' {rest}"
    return f"V{pin} {pin} 0 PWL({points})"


def deck_head(job, comment):
    lines = [f"* {job.cell} {comment} {job.corner.name}", *spice.header(job.corner)]
    lines += [f".param ramp=1n win=1n load={OTHER_LOAD_PF}p", f".include {job.netlist.resolve()}"]
    lines += ["Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    return lines


def loads_lines(job, ports, outputs, loaded):
    lines = [f"Xdut {' '.join(ports)} {job.cell}"]
    for output in outputs:
        value = "{load}" if output == loaded else f"{OTHER_LOAD_PF}p"
        lines.append(f"Cload_{output} {output} 0 {value}")
    return lines


def edges_of(arc):
    """Output edges of a clock arc: on evaluation and on precharge."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def clock_deck(job, ports, slews, loads, outputs):
    """The clock's rise and fall at each grid point, with the data held."""
    arc = job.arc
    vdd = job.corner.vdd
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    clock, complement = arc.related, arc.complement
    lines = deck_head(job, arc.name)
    lines.append(source(clock, "0", "{vdd}", f"{START_NS}n", "ramp", f"{START_NS}n+win"))
    if complement:
        lines.append(source(complement, "{vdd}", "0", f"{START_NS}n", "ramp", f"{START_NS}n+win"))
    lines += [f"V{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in arc.state]
    lines += loads_lines(job, ports, outputs, arc.output)
    evaluation, recharge = edges_of(arc)
    out, related = arc.output.lower(), clock.lower()
    lines.append(".control")
    for point, (slew, load) in enumerate(itertools.product(slews, loads)):
        win = window_ns(slew, load)
        t0, t1 = START_NS, START_NS + win
        t2 = t1 + win
        lines += [
            f"alterparam ramp={slew / 0.6:.6g}n", f"alterparam win={win:.6g}n", f"alterparam load={load:.6g}p",
            "reset", f"tran {step_ps(t2, load):.3g}p {t2:.6g}n", f"echo zipfa_point {point}",
            f"meas tran de trig v({related}) val={half:g} rise=1 targ v({out}) val={half:g} {evaluation}=1",
            f"meas tran dp trig v({related}) val={half:g} fall=1 targ v({out}) val={half:g} {recharge}=1",
            slew_measure("se", out, evaluation, low, high),
            slew_measure("sp", out, recharge, low, high),
            f"meas tran ee integ i(vvdd) from={t0:.6g}n to={t1:.6g}n",
            f"meas tran ep integ i(vvdd) from={t1:.6g}n to={t2:.6g}n",
            f"meas tran qcr integ i(v{related}) from={t0:.6g}n to={t1:.6g}n",
            f"meas tran qcf integ i(v{related}) from={t1:.6g}n to={t2:.6g}n",
        ]
        if complement:
            lines += [f"meas tran qnr integ i(v{complement.lower()}) from={t1:.6g}n to={t2:.6g}n",
                      f"meas tran qnf integ i(v{complement.lower()}) from={t0:.6g}n to={t1:.6g}n"]
        else:
            lines += ["let qnr = 0", "let qnf = 0", "print qnr qnf"]
        lines += [
            f"meas tran leak find i(vvdd) at={t0 / 2:.6g}n",
            f"meas tran ve find v({out}) at={t1 - 0.001:.6g}n",
            f"meas tran vp find v({out}) at={t2 - 0.001:.6g}n",
            "destroy all",
        ]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_point(arc, corner, values, slew, load, where):
    """Figures of one grid point of a clock arc, by output edge, with the clock pins' capacitance."""
    vdd = corner.vdd
    seconds = window_ns(slew, load) * 1e-9
    evaluation, recharge = edges_of(arc)
    settled(values["ve"], 1 if evaluation == "rise" else 0, vdd, f"{where}, evaluation")
    settled(values["vp"], 1 if recharge == "rise" else 0, vdd, f"{where}, precharge")
    figures = {}
    for edge, delay, slew_name, charge, reverse in ((evaluation, "de", "se", "ee", False),
                                                     (recharge, "dp", "sp", "ep", True)):
        if values[slew_name] <= 0:
            raise CharacteriseError(f"{where}: output slew {values[slew_name]} is not positive")
        figures[edge] = {"delay": values[delay] * 1e9, "slew": values[slew_name] * 1e9,
                         "energy": internal_energy(arc, values[charge], values["leak"], seconds, vdd, load,
                                                   reverse)}
    # a source's current is negative while it charges the pin
    figures["capacitance_rise"] = -values["qcr"] / vdd * 1e12
    figures["capacitance_fall"] = values["qcf"] / vdd * 1e12
    if figures["capacitance_rise"] <= 0 or figures["capacitance_fall"] <= 0:
        raise CharacteriseError(f"{where}: clock charge has the wrong sign")
    if arc.complement:
        figures["complement_rise"] = -values["qnr"] / vdd * 1e12
        figures["complement_fall"] = values["qnf"] / vdd * 1e12
        if figures["complement_rise"] <= 0 or figures["complement_fall"] <= 0:
            raise CharacteriseError(f"{where}: {arc.complement} charge has the wrong sign")
    return figures


def grid_tables(point_figures, slews, loads):
    """Stack per-point figures into grids, keyed as the figures are."""
    first = point_figures[0]
    result = {}
    for key, value in first.items():
        if isinstance(value, dict):
            result[key] = {kind: np.zeros((len(slews), len(loads))) for kind in value}
        else:
            result[key] = np.zeros((len(slews), len(loads)))
    for number, (i, j) in enumerate(itertools.product(range(len(slews)), range(len(loads)))):
        for key, value in point_figures[number].items():
            if isinstance(value, dict):
                for kind, figure in value.items():
                    result[key][kind][i, j] = figure
            else:
                result[key][i, j] = value
    return result


def clock_tables(arc, corner, points, slews, loads, where):
    figures = [clock_point(arc, corner, points[number], slew, load, f"{where}, point {number}")
               for number, (slew, load) in enumerate(itertools.product(slews, loads))]
    return grid_tables(figures, slews, loads)


def data_deck(job, ports, slews, loads, outputs, clock, complement):
    """One input edge at each grid point, in evaluation after a precharge."""
    arc = job.arc
    vdd = job.corner.vdd
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    first, last = ("0", "{vdd}") if arc.edge == "rise" else ("{vdd}", "0")
    edge_at = START_NS + CLOCK_RAMP_NS + SETTLE_NS
    lines = deck_head(job, arc.name)
    lines.append(source(arc.related, first, last, f"{edge_at}n", "ramp"))
    for pin, level in arc.state:
        if pin in (clock, complement):
            rest, active = ("0", "{vdd}") if level else ("{vdd}", "0")
            lines.append(source(pin, rest, active, f"{START_NS}n", f"{CLOCK_RAMP_NS}n"))
        else:
            lines.append(f"V{pin} {pin} 0 {'{vdd}' if level else 0}")
    lines += loads_lines(job, ports, outputs, arc.output)
    out, related = arc.output.lower(), arc.related.lower()
    lines.append(".control")
    for point, (slew, load) in enumerate(itertools.product(slews, loads)):
        win = window_ns(slew, load)
        t1 = edge_at + win
        lines += [
            f"alterparam ramp={slew / 0.6:.6g}n", f"alterparam load={load:.6g}p",
            "reset", f"tran {step_ps(t1, load):.3g}p {t1:.6g}n", f"echo zipfa_point {point}",
            f"meas tran d trig v({related}) val={half:g} {arc.edge}=1 targ v({out}) val={half:g} "
            f"{arc.output_edge}=1",
            slew_measure("s", out, arc.output_edge, low, high),
            f"meas tran e integ i(vvdd) from={edge_at:.6g}n to={t1:.6g}n",
            f"meas tran q integ i(v{related}) from={edge_at:.6g}n to={t1:.6g}n",
            f"meas tran leak find i(vvdd) at={edge_at - 0.01:.6g}n",
            f"meas tran v find v({out}) at={t1 - 0.001:.6g}n",
            "destroy all",
        ]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_point(arc, corner, values, slew, load, where):
    """Figures of one grid point of a one-edge arc: its output edge, and the input's capacitance."""
    vdd = corner.vdd
    seconds = window_ns(slew, load) * 1e-9
    settled(values["v"], 1 if arc.output_edge == "rise" else 0, vdd, where)
    if values["s"] <= 0:
        raise CharacteriseError(f"{where}: output slew {values['s']} is not positive")
    sign = 1 if arc.edge == "rise" else -1
    capacitance = -sign * values["q"] / vdd * 1e12
    if capacitance <= 0:
        raise CharacteriseError(f"{where}: input charge {values['q']} has the wrong sign")
    # switching holds each output's own edge, so only the outputs that rise are charged
    energy = internal_energy(arc, values["e"], values["leak"], seconds, vdd, load)
    return {arc.output_edge: {"delay": values["d"] * 1e9, "slew": values["s"] * 1e9, "energy": energy},
            "capacitance": capacitance}


def data_tables(arc, corner, points, slews, loads, where):
    figures = [data_point(arc, corner, points[number], slew, load, f"{where}, point {number}")
               for number, (slew, load) in enumerate(itertools.product(slews, loads))]
    return grid_tables(figures, slews, loads)


def probe_deck(job, ports, outputs):
    """One input ramped up and down at the capacitance slew, the clock held in precharge."""
    probe = job.arc
    ramp = CAPACITANCE_SLEW_NS / 0.6
    win = 1.0
    t0, t1 = START_NS, START_NS + win
    lines = deck_head(job, probe.name)
    lines.append(source(probe.pin, "0", "{vdd}", f"{t0}n", f"{ramp:.6g}n", f"{t1}n"))
    lines += [f"V{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in probe.state]
    lines += loads_lines(job, ports, outputs, None)
    lines += [".control", f"tran {step_ps(t1 + win):.3g}p {t1 + win:.6g}n", "echo zipfa_point 0",
              f"meas tran qr integ i(v{probe.pin.lower()}) from={t0:.6g}n to={t1:.6g}n",
              f"meas tran qf integ i(v{probe.pin.lower()}) from={t1:.6g}n to={t1 + win:.6g}n",
              f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_capacitance(points, vdd, where):
    """Rise and fall charge over the swing, in pF."""
    rise = -points[0]["qr"] / vdd * 1e12
    fall = points[0]["qf"] / vdd * 1e12
    if rise <= 0 or fall <= 0:
        raise CharacteriseError(f"{where}: input charge {points[0]['qr']:.4g} / {points[0]['qf']:.4g} "
                                f"has the wrong sign")
    return {"rise": rise, "fall": fall}


def leakage_deck(job, ports, inputs, outputs, levels_list, clock, complement):
    """Leakage of each state after a precharge, so that a dynamic node holds the level it has in use."""
    corner = job.corner
    lines = [f"* {job.cell} leakage {corner.name}", *spice.header(corner)]
    # the trapezoidal rule rings in the supply current after the clock edge
    lines.append(".option method=gear")
    lines.append(".param " + " ".join(f"level_{pin.lower()}=0" for pin in inputs))
    lines += [f".include {job.netlist.resolve()}", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    for pin in inputs:
        level = f"{{level_{pin.lower()}}}"
        if pin == clock:
            lines.append(source(pin, "0", level, f"{START_NS}n", f"{CLOCK_RAMP_NS}n"))
        elif pin == complement:
            lines.append(source(pin, "{vdd}", level, f"{START_NS}n", f"{CLOCK_RAMP_NS}n"))
        else:
            lines.append(f"V{pin} {pin} 0 {level}")
    lines += loads_lines(job, ports, outputs, None)
    lines.append(".control")
    end = LEAKAGE_HOLD_NS
    for point, levels in enumerate(levels_list):
        lines += [f"alterparam level_{pin.lower()}={corner.vdd * level:g}" for pin, level in zip(inputs, levels)]
        lines += ["reset", f"tran 1n {end:g}n", f"echo zipfa_point {point}",
                  f"let pleak = {supply_power(corner.vdd, inputs, levels)}",
                  f"meas tran pleak find pleak at={end - 1:g}n",
                  "destroy all"]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_group(name, entry, area, arcs, results, probed, leaks, slews, loads, constraints=None):
    """A dynamic cell: clock arcs and evaluation arcs to each output, input capacitance from the
    probes and the clock runs."""
    clock, complement = clocks(entry, name)
    inputs, outputs = entry["inputs"], entry["outputs"]
    if CAPACITANCE_SLEW_NS not in slews:
        raise CharacteriseError(f"{name}: the grid has no slew of {CAPACITANCE_SLEW_NS} ns for the pin capacitance")
    column = slews.index(CAPACITANCE_SLEW_NS), 0
    constraints = constraints or {}

    attributes = [Attribute("area", liberty.number(area)),
                  Attribute("cell_leakage_power", liberty.number(float(np.mean(leaks))))]
    groups = leakage_groups(inputs, leakage_states(entry, name), leaks)

    own = [results[arc] for arc in arcs if arc.related == clock]
    if not own:
        raise CharacteriseError(f"{name}: no clock arc")
    for pin in inputs:
        if pin == clock:
            rise = float(np.mean([figures["capacitance_rise"][column] for figures in own]))
            fall = float(np.mean([figures["capacitance_fall"][column] for figures in own]))
            groups.append(input_pin(pin, rise, fall, slews, clock=True))
        elif pin == complement:
            rise = float(np.mean([figures["complement_rise"][column] for figures in own]))
            fall = float(np.mean([figures["complement_fall"][column] for figures in own]))
            groups.append(input_pin(pin, rise, fall, slews, clock=True))
        else:
            groups.append(input_pin(pin, probed[pin]["rise"], probed[pin]["fall"], slews,
                                    constraints=constraints.get(pin, ())))

    for output in outputs:
        timing, power = [], []
        for pin in inputs:
            mine = [arc for arc in arcs if arc.output == output and arc.related == pin]
            for sense in ("positive_unate", "negative_unate"):
                group = [arc for arc in mine if arc.sense == sense]
                if group:
                    pin_timing, pin_power = arc_groups(pin, sense, group, results, slews, loads)
                    timing += pin_timing
                    power += pin_power
        timing += complement_groups(output, arcs, results, complement, slews, loads)
        groups.append(output_pin(output, entry["functions"][output], loads, timing + power))
    return Group("cell", args=[name], attributes=attributes, groups=groups)


def complement_groups(output, arcs, results, complement, slews, loads):
    """Precharge arcs from the rise of the complement clock to an output that it predischarges.

    The clock runs measure them, as both clocks switch together there; their energy stays with the
    clock's arcs."""
    own = [arc for arc in arcs if arc.output == output and arc.complement and arc.edge is None
           and edges_of(arc)[1] == "fall"]
    if not complement or not own:
        return []
    edge = {arc: {"fall": results[arc]["fall"]} for arc in own}
    timing = [timing_group(complement, "negative_unate", arc.when(), arc.sdf_cond(), edge[arc], slews, loads)
              for arc in own]
    worst = {"fall": worst_edge([results[arc]["fall"] for arc in own])}
    timing.append(timing_group(complement, "negative_unate", None, None, worst, slews, loads))
    return timing

