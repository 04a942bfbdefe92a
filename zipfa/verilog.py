import argparse
import sys
from pathlib import Path

from zipfa import table

LIBRARY = table.LIBRARY


class VerilogError(Exception):
    pass


def read_cell(library, name):
    try:
        return table.entry(name, library)
    except table.TableError as error:
        raise VerilogError(str(error)) from error


def model(name, library=LIBRARY):
    """Functional model of one cell from the cell table."""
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

    # the kit's models carry a timescale, and verilator rejects a mix
    lines = [f"// written by zipfa.verilog from {library}", "`timescale 1ns/10ps", "`celldefine"]
    lines.append(f"module {name} ({', '.join(inputs + outputs)});")
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines.append("")
    lines += [f"  assign {port} = {functions[port]};" for port in outputs]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_model(name, out, library=LIBRARY):
    Path(out).write_text(model(name, library))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m zipfa.verilog",
        description="Write the functional Verilog model of one cell from the cell table.",
    )
    parser.add_argument("--library", default=str(LIBRARY), help="cell table (default %(default)s)")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("out", metavar="OUT")
    args = parser.parse_args(argv)

    try:
        write_model(args.cell, args.out, args.library)
    except VerilogError as error:
        print(f"zipfa.verilog: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
