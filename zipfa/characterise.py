import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from liberty.types import Attribute, Group

from zipfa import constraints, dynamic, liberty, spice, table
from zipfa.arcs import (CAPACITANCE_SLEW_NS, OTHER_LOAD_PF, Arc, CharacteriseError, Job, arc_groups, evaluate,
                        functions, input_pin, internal_energy, leakage_groups, output_pin, settled, slew_measure,
                        states, supply_power, switching)

GENERATOR = "zipfa.characterise"
START_NS = 0.2

MEASURES = ("dr", "df", "sr", "sf", "er", "ef", "qr", "qf", "leak", "vr", "vf")


def static_arcs(name, entry):
    """Every input and side state in which an output follows the input."""
    inputs = entry.get("inputs", [])
    outputs = functions(entry, name)
    arcs = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        for output, function in outputs.items():
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, levels))
                low = evaluate(function, {**dict(state), related: 0})
                high = evaluate(function, {**dict(state), related: 1})
                if low == high:
                    continue
                changed = switching(outputs, {**dict(state), related: 0}, {**dict(state), related: 1})
                sense = "positive_unate" if high > low else "negative_unate"
                arcs.append(Arc(name, related, output, state, sense, changed))
    return arcs


def grid(kit_points, extra=(), name="grid"):
    """Kit index points with the cell's added points, all within the kit's range."""
    low, high = min(kit_points), max(kit_points)
    for value in extra:
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise CharacteriseError(f"{name}: added point {value!r} is not a number")
        if value < low or value > high:
            raise CharacteriseError(f"{name}: added point {value} lies outside the kit's index range {low} to {high}")
    return sorted(set(float(value) for value in kit_points) | set(float(value) for value in extra))


def window_ns(slew_ns, load_pf):
    """Time for one edge and the settling of its output."""
    return 1.5 * slew_ns / 0.6 + 0.5 + 15.0 * load_pf


def step_ps(load_pf):
    """Time step of a point: a tenth of the expected output slew, from 1 to 10 ps.

    With 10 ps throughout, a 20 ps output edge is measured 2 ps off."""
    return max(1.0, min(10.0, (20.0 + 4000.0 * load_pf) / 10.0))


def static_deck(job, ports, slews, loads, outputs):
    arc = job.arc
    corner = job.corner
    vdd = corner.vdd
    held = dict(arc.state)
    edge_out = {"positive_unate": ("rise", "fall"), "negative_unate": ("fall", "rise")}[arc.sense]
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd

    lines = [f"* {job.cell} {arc.name} {corner.name}", *spice.header(corner)]
    lines += [f".param ramp=1n win=1n load={OTHER_LOAD_PF}p", f".include {job.netlist.resolve()}"]
    lines += ["Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    start = f"{START_NS}n"
    lines.append(f"Vin {arc.related} 0 PWL(0 0 {start} 0 '{start}+ramp' {{vdd}} '{start}+win' {{vdd}} "
                 f"'{start}+win+ramp' 0)")
    for pin, level in sorted(held.items()):
        lines.append(f"V{pin} {pin} 0 {'{vdd}' if level else 0}")
    lines.append(f"Xdut {' '.join(ports)} {job.cell}")
    for output in outputs:
        value = "{load}" if output == arc.output else f"{OTHER_LOAD_PF}p"
        lines.append(f"Cload_{output} {output} 0 {value}")

    out = arc.output.lower()
    related = arc.related.lower()
    lines.append(".control")
    point = 0
    for slew in slews:
        for load in loads:
            ramp = slew / 0.6
            win = window_ns(slew, load)
            t0, t1 = START_NS, START_NS + win
            t2 = t1 + win
            lines += [
                f"alterparam ramp={ramp:.6g}n", f"alterparam win={win:.6g}n", f"alterparam load={load:.6g}p",
                "reset", f"tran {step_ps(load):.3g}p {t2:.6g}n", f"echo zipfa_point {point}",
                f"meas tran dr trig v({related}) val={half:g} rise=1 targ v({out}) val={half:g} {edge_out[0]}=1",
                f"meas tran df trig v({related}) val={half:g} fall=1 targ v({out}) val={half:g} {edge_out[1]}=1",
                slew_measure("sr", out, edge_out[0], low, high),
                slew_measure("sf", out, edge_out[1], low, high),
                f"meas tran er integ i(vvdd) from={t0:.6g}n to={t1:.6g}n",
                f"meas tran ef integ i(vvdd) from={t1:.6g}n to={t2:.6g}n",
                f"meas tran qr integ i(vin) from={t0:.6g}n to={t1:.6g}n",
                f"meas tran qf integ i(vin) from={t1:.6g}n to={t2:.6g}n",
                f"meas tran leak find i(vvdd) at={t0 / 2:.6g}n",
                f"meas tran vr find v({out}) at={t1 - 0.001:.6g}n",
                f"meas tran vf find v({out}) at={t2 - 0.001:.6g}n",
                "destroy all",
            ]
            point += 1
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(job, ports, inputs, outputs):
    corner = job.corner
    lines = [f"* {job.cell} leakage {corner.name}", *spice.header(corner)]
    lines.append(".param " + " ".join(f"level_{pin.lower()}=0" for pin in inputs))
    lines += [f".include {job.netlist.resolve()}", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    lines += [f"V{pin} {pin} 0 {{level_{pin.lower()}}}" for pin in inputs]
    lines.append(f"Xdut {' '.join(ports)} {job.cell}")
    lines += [f"Cload_{output} {output} 0 {OTHER_LOAD_PF}p" for output in outputs]
    lines.append(".control")
    for point, levels in enumerate(states(inputs)):
        lines += [f"alterparam level_{pin.lower()}={corner.vdd * level:g}" for pin, level in zip(inputs, levels)]
        lines += ["reset", "op", f"echo zipfa_point {point}", f"let pleak = {supply_power(corner.vdd, inputs, levels)}",
                  "print pleak"]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_pw(points, where):
    leaks = [point["pleak"] * 1e12 for point in points]
    for number, leak in enumerate(leaks):
        if leak <= 0:
            raise CharacteriseError(f"{where}: the leakage of state {number} is {leak:.4g} pW, not positive")
    return leaks


def static_point(arc, corner, values, slew, load, where):
    """Figures of one grid point, by output edge: delay and slew in ns, energy in pJ, charge as capacitance in pF."""
    vdd = corner.vdd
    win = window_ns(slew, load) * 1e-9
    rises_on_input_rise = arc.sense == "positive_unate"
    settled(values["vr"], 1 if rises_on_input_rise else 0, vdd, f"{where}, input rise")
    settled(values["vf"], 0 if rises_on_input_rise else 1, vdd, f"{where}, input fall")

    # leakage is that of the state before the first edge; a few pA against fJ edges
    edges = {"input_rise": {}, "input_fall": {}}
    for edge, delay, slew_name, charge, in_charge, direction in (
        ("input_rise", "dr", "sr", "er", "qr", 1),
        ("input_fall", "df", "sf", "ef", "qf", -1),
    ):
        if values[slew_name] <= 0:
            raise CharacteriseError(f"{where}: output slew {values[slew_name]} is not positive")
        capacitance = -direction * values[in_charge] / vdd * 1e12
        if capacitance <= 0:
            raise CharacteriseError(f"{where}: input charge {values[in_charge]} has the wrong sign")
        edges[edge] = {
            "delay": values[delay] * 1e9,
            "slew": values[slew_name] * 1e9,
            "energy": internal_energy(arc, values[charge], values["leak"], win, vdd, load, reverse=direction < 0),
            "capacitance": capacitance,
        }
    rise, fall = ("input_rise", "input_fall") if rises_on_input_rise else ("input_fall", "input_rise")
    return {"rise": edges[rise], "fall": edges[fall],
            "capacitance_rise": edges["input_rise"]["capacitance"],
            "capacitance_fall": edges["input_fall"]["capacitance"]}


def tables(arc, corner, points, slews, loads, where):
    """Grids of one arc: delay, slew and energy for each output edge, input capacitance by input edge."""
    result = {edge: {kind: np.zeros((len(slews), len(loads))) for kind in ("delay", "slew", "energy")}
              for edge in ("rise", "fall")}
    result["capacitance_rise"] = np.zeros((len(slews), len(loads)))
    result["capacitance_fall"] = np.zeros((len(slews), len(loads)))
    for number, (i, j) in enumerate(itertools.product(range(len(slews)), range(len(loads)))):
        figures = static_point(arc, corner, points[number], slews[i], loads[j], f"{where}, point {number}")
        for edge in ("rise", "fall"):
            for kind in ("delay", "slew", "energy"):
                result[edge][kind][i, j] = figures[edge][kind]
        result["capacitance_rise"][i, j] = figures["capacitance_rise"]
        result["capacitance_fall"][i, j] = figures["capacitance_fall"]
    return result


def run_jobs(jobs, runner, workers):
    """Run every job in a pool; one that fails fails the stage, after the others have ended."""
    results = {}
    failures = []

    def one(job):
        started = time.monotonic()
        try:
            return job, runner(job), time.monotonic() - started, None
        except (CharacteriseError, spice.SpiceError, liberty.LibertyError, OSError) as error:
            return job, None, time.monotonic() - started, error

    seconds = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for job, result, spent, error in pool.map(one, jobs):
            seconds[job] = spent
            if error is not None:
                failures.append(f"{job.folder}: {error}")
            else:
                results[job] = result
    if failures:
        raise CharacteriseError(f"{len(failures)} of {len(jobs)} ngspice runs failed; first: {failures[0]}")
    return results, seconds


class Characteriser:
    def __init__(self, names, library=table.LIBRARY, limits=spice.LIMITS, work=Path("build/characterise"),
                 extracted=Path("build/extracted"), lef=Path("build/lef")):
        self.entries = {}
        for name in names:
            try:
                self.entries[name] = table.entry(name, library)
            except table.TableError as error:
                raise CharacteriseError(str(error)) from error
            if self.entries[name].get("clocking", "static") not in ("static", "dynamic"):
                raise CharacteriseError(f"{name}: unknown clocking {self.entries[name]['clocking']!r}")
        self.corners = spice.corners(limits)
        self.work = Path(work)
        self.extracted = Path(extracted)
        self.lef = Path(lef)
        self.headers = {corner.name: liberty.kit_header(corner.name) for corner in self.corners}

    def grids(self, name, corner):
        header = self.headers[corner.name]
        extra = self.entries[name].get("grid", {})
        unknown = sorted(set(extra) - {"slews", "loads"})
        if unknown:
            raise CharacteriseError(f"{name}: unknown grid keys {unknown}")
        slews = grid(header.slews, extra.get("slews", []), f"{name} slews")
        loads = grid(header.loads, extra.get("loads", []), f"{name} loads")
        return slews, loads

    def jobs(self):
        result = []
        for name in sorted(self.entries):
            netlist = self.extracted / f"{name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"{name}: no extracted netlist {netlist}")
            for corner in self.corners:
                slews, loads = self.grids(name, corner)
                folder = self.work / corner.name / name
                entry = self.entries[name]
                if dynamic_cell(entry):
                    result.append(Job(name, corner, None, netlist, folder / "leakage",
                                      len(dynamic.leakage_states(entry, name))))
                    arcs = dynamic.clock_arcs(name, entry) + dynamic.evaluation_arcs(name, entry)
                    result += [Job(name, corner, probe, netlist, folder / probe.name, 1)
                               for probe in dynamic.probes(name, entry)]
                    result += [Job(name, corner, experiment, netlist, folder / experiment.name,
                                   len(experiment.cases) * len(experiment.kinds) * len(constraints.grid()))
                               for experiment in constraints.experiments(name, entry)]
                else:
                    result.append(Job(name, corner, None, netlist, folder / "leakage", len(states(entry["inputs"]))))
                    arcs = static_arcs(name, entry)
                for arc in arcs:
                    result.append(Job(name, corner, arc, netlist, folder / arc.name, len(slews) * len(loads)))
        return result

    def run_one(self, job):
        entry = self.entries[job.cell]
        ports = spice.subckt_ports(job.netlist, job.cell)
        if dynamic_cell(entry):
            return self.run_dynamic(job, entry, ports)
        if job.arc is None:
            deck = leakage_deck(job, ports, entry["inputs"], entry["outputs"])
            output = spice.run(deck, job.folder)
            points = spice.parse(output, ["pleak"], job.points, where=str(job.folder))
            return leakage_pw(points, str(job.folder))
        slews, loads = self.grids(job.cell, job.corner)
        deck = static_deck(job, ports, slews, loads, entry["outputs"])
        output = spice.run(deck, job.folder)
        points = spice.parse(output, MEASURES, job.points, where=str(job.folder))
        return tables(job.arc, job.corner, points, slews, loads, str(job.folder))

    def run_dynamic(self, job, entry, ports):
        where = str(job.folder)
        clock, complement = dynamic.clocks(entry, job.cell)
        if job.arc is None:
            levels = dynamic.leakage_states(entry, job.cell)
            deck = dynamic.leakage_deck(job, ports, entry["inputs"], entry["outputs"], levels, clock, complement)
            points = spice.parse(spice.run(deck, job.folder), ["pleak"], job.points, where=where)
            return leakage_pw(points, where)
        if isinstance(job.arc, constraints.Experiment):
            return constraints.measure(self.bench(job, entry, ports), job.arc, job.folder)
        if isinstance(job.arc, dynamic.Probe):
            deck = dynamic.probe_deck(job, ports, entry["outputs"])
            points = spice.parse(spice.run(deck, job.folder), ("qr", "qf"), 1, where=where)
            return dynamic.probe_capacitance(points, job.corner.vdd, where)
        slews, loads = self.grids(job.cell, job.corner)
        if job.arc.edge:
            deck = dynamic.data_deck(job, ports, slews, loads, entry["outputs"], clock, complement)
            points = spice.parse(spice.run(deck, job.folder), dynamic.DATA_MEASURES, job.points, where=where)
            return dynamic.data_tables(job.arc, job.corner, points, slews, loads, where)
        deck = dynamic.clock_deck(job, ports, slews, loads, entry["outputs"])
        points = spice.parse(spice.run(deck, job.folder), dynamic.CLOCK_MEASURES, job.points, where=where)
        return dynamic.clock_tables(job.arc, job.corner, points, slews, loads, where)

    def bench(self, job, entry, ports):
        clock, complement = dynamic.clocks(entry, job.cell)
        return constraints.Bench(job.cell, job.corner, job.netlist, tuple(ports), tuple(entry["outputs"]),
                                 tuple(dynamic.data_pins(entry, job.cell)), clock, complement)

    def area(self, name):
        path = self.lef / f"{name}.lef"
        try:
            text = path.read_text()
        except OSError as error:
            raise CharacteriseError(f"{name}: cannot read {path}: {error}") from error
        match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
        if not match:
            raise CharacteriseError(f"{path} has no SIZE")
        return float(match.group(1)) * float(match.group(2))


def cell_group(name, entry, corner, area, arcs, results, leaks, slews, loads):
    inputs, outputs = entry["inputs"], entry["outputs"]
    if CAPACITANCE_SLEW_NS not in slews:
        raise CharacteriseError(f"{name}: the grid has no slew of {CAPACITANCE_SLEW_NS} ns for the pin capacitance")
    capacitance_column = slews.index(CAPACITANCE_SLEW_NS), 0

    attributes = [Attribute("area", liberty.number(area)),
                  Attribute("cell_leakage_power", liberty.number(float(np.mean(leaks))))]
    groups = leakage_groups(inputs, states(inputs), leaks)

    for pin in inputs:
        own = [results[arc] for arc in arcs if arc.related == pin]
        rise = float(np.mean([figures["capacitance_rise"][capacitance_column] for figures in own]))
        fall = float(np.mean([figures["capacitance_fall"][capacitance_column] for figures in own]))
        groups.append(input_pin(pin, rise, fall, slews))

    for output in outputs:
        timing, power = [], []
        for pin in inputs:
            own = [arc for arc in arcs if arc.output == output and arc.related == pin]
            if not own:
                continue
            senses = {arc.sense for arc in own}
            pin_timing, pin_power = arc_groups(pin, senses.pop() if len(senses) == 1 else "non_unate", own,
                                               results, slews, loads)
            timing += pin_timing
            power += pin_power
        groups.append(output_pin(output, entry["functions"][output], loads, timing + power))
    return Group("cell", args=[name], attributes=attributes, groups=groups)


def characterise(characteriser, workers):
    # the constraint searches are the longest runs, so they start first
    jobs = sorted(characteriser.jobs(), key=lambda job: not isinstance(job.arc, constraints.Experiment))
    started = time.monotonic()
    results, seconds = run_jobs(jobs, characteriser.run_one, workers)
    wall = time.monotonic() - started

    libraries = {}
    for corner in characteriser.corners:
        cells = []
        for name in sorted(characteriser.entries):
            entry = characteriser.entries[name]
            slews, loads = characteriser.grids(name, corner)
            own = [job for job in jobs if job.cell == name and job.corner == corner]
            arcs = [job.arc for job in own if isinstance(job.arc, Arc)]
            figures = {job.arc: results[job] for job in own if isinstance(job.arc, Arc)}
            leaks = next(results[job] for job in own if job.arc is None)
            if dynamic_cell(entry):
                probed = {job.arc.pin: results[job] for job in own if isinstance(job.arc, dynamic.Probe)}
                measured = {job.arc: results[job] for job in own if isinstance(job.arc, constraints.Experiment)}
                held = constraints.pin_groups(dynamic.data_pins(entry, name), dynamic.clocks(entry, name)[1],
                                              measured)
                cells.append(dynamic.cell_group(name, entry, characteriser.area(name), arcs, figures, probed,
                                                leaks, slews, loads, held))
            else:
                cells.append(cell_group(name, entry, corner, characteriser.area(name), arcs, figures,
                                        leaks, slews, loads))
        libraries[corner.name] = liberty.library(f"zipfa_{corner.name}", corner, characteriser.headers[corner.name],
                                                 cells, [constraints.template()])
    searched = [job for job in jobs if isinstance(job.arc, constraints.Experiment)]
    swept = [job for job in jobs if job not in searched]
    budget = {"runs": len(swept), "points": sum(job.points for job in swept),
              "seconds": sum(seconds[job] for job in swept),
              "experiments": len(searched), "searches": sum(job.points for job in searched),
              "search_seconds": sum(seconds[job] for job in searched), "wall": wall, "workers": workers}
    return libraries, budget


def default_cells(cells):
    """Cells of the table to characterise, and those that it leaves out."""
    left_out = []
    for name, entry in cells.items():
        flag = entry.get("characterise", True)
        if not isinstance(flag, bool):
            raise CharacteriseError(f"{name}: characterise = {flag!r} is not true or false")
        if not flag:
            left_out.append(name)
    return sorted(set(cells) - set(left_out)), sorted(left_out)


def dynamic_cell(entry):
    return entry.get("clocking", "static") == "dynamic"


def workers_available():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zipfa.characterise",
                                     description="Write the Liberty of every corner from the extracted netlists.")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the table)")
    parser.add_argument("--table", default=str(table.LIBRARY))
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--jobs", type=int, default=workers_available())
    args = parser.parse_args(argv)

    try:
        names, left_out = default_cells(table.load(args.table))
        names = args.cells or names
        for name in left_out if not args.cells else []:
            print(f"zipfa.characterise: {name} is left out (characterise = false in {args.table}); its Liberty "
                  f"stands in signoff/pending")
        characteriser = Characteriser(names, args.table, args.limits, args.work)
        libraries, budget = characterise(characteriser, args.jobs)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner, group in libraries.items():
            path = out / f"zipfa_{corner}.lib"
            path.write_text(liberty.text(group, GENERATOR))
            print(path)
    except (CharacteriseError, spice.SpiceError, liberty.LibertyError, table.TableError) as error:
        print(f"zipfa.characterise: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"zipfa.characterise: {budget['runs']} ngspice runs, {budget['points']} points, "
          f"{budget['seconds']:.0f} s of run time, {budget['seconds'] / budget['points']:.3f} s a point")
    if budget["experiments"]:
        print(f"zipfa.characterise: {budget['experiments']} constraint experiments, {budget['searches']} searches, "
              f"{budget['search_seconds']:.0f} s of run time, {budget['search_seconds'] / budget['searches']:.2f} s "
              f"a search")
    print(f"zipfa.characterise: {budget['wall']:.0f} s on {budget['workers']} workers")


if __name__ == "__main__":
    main()

