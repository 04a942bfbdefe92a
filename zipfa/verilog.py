import argparse
import sys
from pathlib import Path

import numpy as np

from zipfa import liberty, table

LIBRARY = table.LIBRARY
TYPICAL = Path("lib/zipfa_typ_1p20V_25C.lib")

# specify delays are the typical tables at this input slew and load
SPECIFY_SLEW_NS = 0.0966
SPECIFY_LOAD_PF = 0.0234


class VerilogError(Exception):
    pass


def read_cell(library, name):
    try:
        return table.entry(name, library)
    except table.TableError as error:
        raise VerilogError(str(error)) from error


def table_value(group, where):
    try:
        slews = [float(value) for value in np.ravel(group.get_array("index_1"))]
        loads = [float(value) for value in np.ravel(group.get_array("index_2"))]
        values = group.get_array("values")
    except Exception as error:
        raise VerilogError(f"{where}: cannot read the table: {error}") from None
    if SPECIFY_SLEW_NS not in slews or SPECIFY_LOAD_PF not in loads:
        raise VerilogError(f"{where}: the table has no point at {SPECIFY_SLEW_NS} ns and {SPECIFY_LOAD_PF} pF")
    if values.shape != (len(slews), len(loads)):
        raise VerilogError(f"{where}: the table does not fit its indices")
    return float(values[slews.index(SPECIFY_SLEW_NS), loads.index(SPECIFY_LOAD_PF)])


def specify(name, outputs, path):
    """Path delays of one cell from a Liberty file, conditioned as its when tables are."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from error
    cells = library.get_groups("cell", name)
    if len(cells) != 1:
        raise VerilogError(f"{path} has no cell {name}")
    lines = ["", "  specify"]
    for output in outputs:
        pins = cells[0].get_groups("pin", output)
        if len(pins) != 1:
            raise VerilogError(f"{path}: {name} has no pin {output}")
        timings = pins[0].get_groups("timing")
        if not timings:
            raise VerilogError(f"{path}: {name} has no timing to {output}")
        paths = {}
        for timing in timings:
            related = liberty.plain(timing["related_pin"])
            where = f"{path}: {name} {related} to {output}"
            edges = {}
            for edge in ("rise", "fall"):
                groups = timing.get_groups(f"cell_{edge}")
                if groups:
                    edges[edge] = table_value(groups[0], where)
            if not edges:
                raise VerilogError(f"{where}: no cell_rise or cell_fall")
            condition = liberty.plain(timing["sdf_cond"]) if "sdf_cond" in timing else None
            # a dynamic cell's data arcs have one output edge and may come in two senses
            merged = paths.setdefault((condition, related), {})
            for edge, value in edges.items():
                merged[edge] = max(value, merged.get(edge, value))
        # each related pin's conditioned paths, then its ifnone path
        related_order = list(dict.fromkeys(related for _, related in paths))
        order = sorted(paths, key=lambda key: (related_order.index(key[1]), key[0] is None))
        for condition, related in order:
            edges = paths[(condition, related)]
            prefix = f"if ({condition}) " if condition else "ifnone "
            if len(edges) == 2:
                delays = f"({edges['rise']:.3f}, {edges['fall']:.3f})"
            else:
                delays = f"{next(iter(edges.values())):.3f}"
            lines.append(f"    {prefix}({related} => {output}) = {delays};")
    lines.append("  endspecify")
    return lines


def model(name, library=LIBRARY, timing=None):
    """Model of one cell from the cell table, with path delays from a Liberty file if one is given."""
    entry = read_cell(library, name)
    inputs = entry.get("inputs", [])
    outputs = entry.get("outputs", [])
    functions = entry.get("functions", {})

    missing = [output for output in outputs if output not in functions]
    if missing:
        raise VerilogError(f"{name} has outputs with no function in {library}: {', '.join(missing)}")
    stray = sorted(set(functions) - set(outputs))
    if stray:
        raise VerilogError(f"{name} has functions for names that are not outputs in {library}: {', '.join(stray)}")

    # a cell left out of characterisation has no delays yet
    if not entry.get("characterise", True):
        timing = None

    # the kit's models carry a timescale, and verilator rejects a mix
    source = f"{library} and {timing}" if timing else f"{library}"
    lines = [f"// written by zipfa.verilog from {source}", "`timescale 1ns/10ps", "`celldefine"]
    lines.append(f"module {name} ({', '.join(inputs + outputs)});")
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines.append("")
    lines += [f"  assign {port} = {functions[port]};" for port in outputs]
    if timing:
        lines += specify(name, outputs, timing)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_model(name, out, library=LIBRARY, timing=None):
    Path(out).write_text(model(name, library, timing))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m zipfa.verilog",
        description="Write the functional Verilog model of one cell from the cell table.",
    )
    parser.add_argument("--library", default=str(LIBRARY), help="cell table (default %(default)s)")
    parser.add_argument("--liberty", default=str(TYPICAL),
                        help="Liberty of the specify delays (default %(default)s); 'none' leaves them out")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("out", metavar="OUT")
    args = parser.parse_args(argv)

    try:
        timing = None if args.liberty == "none" else args.liberty
        write_model(args.cell, args.out, args.library, timing)
    except VerilogError as error:
        print(f"zipfa.verilog: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
