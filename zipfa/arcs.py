import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.types import Attribute, EscapedString, Group

from zipfa import liberty, spice

OTHER_LOAD_PF = 0.001
CAPACITANCE_SLEW_NS = 0.0966


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """One input toggling with the other inputs held, seen at one output."""

    cell: str
    related: str
    output: str
    state: tuple
    sense: str
    switching: tuple
    complement: str | None = None
    edge: str | None = None

    @property
    def name(self):
        held = "_".join(f"{pin}{level}" for pin, level in self.state)
        related = f"{self.related}_{self.edge}" if self.edge else self.related
        return f"{related}_{self.output}_{held}" if held else f"{related}_{self.output}"

    @property
    def output_edge(self):
        """The one output edge of an arc that has one input edge."""
        if self.edge is None:
            return None
        rises = (self.edge == "rise") == (self.sense == "positive_unate")
        return "rise" if rises else "fall"

    def when(self):
        return condition_text(*zip(*self.state)) if self.state else ""

    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.state)


@dataclass(frozen=True)
class Job:
    cell: str
    corner: spice.Corner
    arc: Arc | None
    netlist: Path
    folder: Path
    points: int


def functions(entry, name):
    result = {}
    for output in entry.get("outputs", []):
        text = entry.get("functions", {}).get(output)
        if text is None:
            raise CharacteriseError(f"{name}: output {output} has no function")
        try:
            result[output] = parse_boolean_function(text)
        except Exception as error:
            raise CharacteriseError(f"{name}: cannot read the function of {output}: {text!r}") from error
        stray = {str(symbol) for symbol in result[output].free_symbols} - set(entry.get("inputs", []))
        if stray:
            raise CharacteriseError(f"{name}: the function of {output} names {', '.join(sorted(stray))}, which are not inputs")
    return result


def evaluate(function, levels):
    value = function.subs({sympy.Symbol(pin): bool(level) for pin, level in levels.items()})
    if value not in (sympy.true, sympy.false):
        raise CharacteriseError(f"function {function} is not decided by {levels}")
    return int(bool(value))


def switching(outputs, before, after):
    """Outputs that change between two sets of input levels, with the sign of each change."""
    result = []
    for output, function in outputs.items():
        first, second = evaluate(function, before), evaluate(function, after)
        if first != second:
            result.append((output, second - first))
    return tuple(result)


def internal_energy(arc, values_charge, leak, seconds, vdd, load, reverse=False):
    """Energy of one edge in pJ, from the supply, less leakage and the CV2 of loads it charges,
    shared among the outputs that switch. The edge is the one that arc.switching records, or its
    reverse (the input's fall of a static arc, the precharge of a clock arc)."""
    loads = {output: OTHER_LOAD_PF for output, _ in arc.switching}
    loads[arc.output] = load
    energy = -values_charge * vdd + leak * vdd * seconds
    rising = -1 if reverse else 1
    charged = sum(loads[output] * 1e-12 for output, sign in arc.switching if sign == rising)
    return (energy - charged * vdd * vdd) / len(arc.switching) * 1e12


def slew_measure(name, node, edge, low, high):
    if edge == "rise":
        return f"meas tran {name} trig v({node}) val={low:g} rise=1 targ v({node}) val={high:g} rise=1"
    return f"meas tran {name} trig v({node}) val={high:g} fall=1 targ v({node}) val={low:g} fall=1"


def supply_power(vdd, inputs, levels):
    """ngspice expression of the power drawn from VDD and from every input held high."""
    # an input held high feeds gate current into the cell, so every source counts
    sources = [f"{vdd:g}*i(vvdd)"] + [f"{vdd:g}*i(v{pin.lower()})" for pin, level in zip(inputs, levels) if level]
    return f"-({' + '.join(sources)})"


def states(inputs):
    return list(itertools.product((0, 1), repeat=len(inputs)))


def settled(value, level, vdd, where):
    if abs(value - level * vdd) > 0.1 * vdd:
        raise CharacteriseError(f"{where}: output at {value:.3f} V at the end of its window, "
                                f"expected {level * vdd:g} V")


def slowest(delays, point):
    """Index of the table with the largest value at a grid point; the first one on a tie."""
    if not delays:
        raise CharacteriseError("no table to pick the slowest side state from")
    values = [float(np.asarray(delay)[point]) for delay in delays]
    return max(range(len(values)), key=lambda index: (values[index], -index))


def worst_edge(edges):
    """Delay and slew of the slowest side state at every grid point."""
    delay = np.zeros_like(edges[0]["delay"])
    slew = np.zeros_like(edges[0]["slew"])
    for point in np.ndindex(delay.shape):
        pick = edges[slowest([edge["delay"] for edge in edges], point)]
        delay[point] = pick["delay"][point]
        slew[point] = pick["slew"][point]
    return {"delay": delay, "slew": slew}


def condition_text(inputs, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))


def timing_group(arc_related, sense, when, sdf_cond, figures, slews, loads):
    attributes = [Attribute("related_pin", EscapedString(arc_related))]
    if sdf_cond:
        attributes.append(Attribute("sdf_cond", EscapedString(sdf_cond)))
    attributes += [Attribute("timing_sense", sense), Attribute("timing_type", "combinational")]
    if when:
        attributes.append(Attribute("when", EscapedString(when)))
    template = liberty.DELAY_TEMPLATE
    groups = []
    # an arc of a dynamic cell may have one output edge
    for edge in ("rise", "fall"):
        if edge in figures:
            groups += [liberty.table(f"cell_{edge}", template, slews, loads, figures[edge]["delay"]),
                       liberty.table(f"{edge}_transition", template, slews, loads, figures[edge]["slew"])]
    return Group("timing", attributes=attributes, groups=groups)


def power_group(related, when, rise, fall, slews, loads):
    attributes = [Attribute("related_pin", EscapedString(related))]
    if when:
        attributes.append(Attribute("when", EscapedString(when)))
    template = liberty.POWER_TEMPLATE
    groups = [liberty.table(f"{edge}_power", template, slews, loads, values)
              for edge, values in (("rise", rise), ("fall", fall)) if values is not None]
    return Group("internal_power", attributes=attributes, groups=groups)


def arc_groups(pin, sense, arcs, results, slews, loads):
    """Timing and power groups of one pin to one output: one per side state with its when, and an
    unconditioned group with the slowest state's delay and the mean energy, for each output edge
    that the arcs have."""
    timing, power = [], []
    for arc in arcs:
        figures = results[arc]
        timing.append(timing_group(pin, arc.sense, arc.when(), arc.sdf_cond(), figures, slews, loads))
        power.append(power_group(pin, arc.when(), *[figures[edge]["energy"] if edge in figures else None
                                                    for edge in ("rise", "fall")], slews, loads))
    edges = [edge for edge in ("rise", "fall") if edge in results[arcs[0]]]
    worst = {edge: worst_edge([results[arc][edge] for arc in arcs]) for edge in edges}
    timing.append(timing_group(pin, sense, None, None, worst, slews, loads))
    power.append(power_group(pin, None, *[np.mean([results[arc][edge]["energy"] for arc in arcs], axis=0)
                                          if edge in edges else None for edge in ("rise", "fall")], slews, loads))
    return timing, power


def input_pin(pin, rise, fall, slews, clock=False, constraints=()):
    attributes = [Attribute("direction", "input")]
    if clock:
        attributes.append(Attribute("clock", "true"))
    attributes += [
        Attribute("capacitance", liberty.number((rise + fall) / 2)),
        Attribute("rise_capacitance", liberty.number(rise)),
        Attribute("fall_capacitance", liberty.number(fall)),
        Attribute("max_transition", liberty.number(max(slews))),
    ]
    return Group("pin", args=[pin], attributes=attributes, groups=list(constraints))


def output_pin(output, function, loads, groups):
    return Group("pin", args=[output], attributes=[
        Attribute("direction", "output"),
        Attribute("function", EscapedString(function)),
        Attribute("max_capacitance", liberty.number(max(loads))),
    ], groups=groups)


def leakage_groups(inputs, states, leaks):
    return [Group("leakage_power", attributes=[
        Attribute("value", liberty.number(leak)),
        Attribute("when", EscapedString(condition_text(inputs, levels))),
    ]) for levels, leak in zip(states, leaks)]
