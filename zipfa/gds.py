import argparse
import pathlib
import sys

import klayout.db as db

from zipfa import pcells, table, tech

_library = None


def library():
    global _library
    if _library is None:
        _library = pcells.ZipfaLibrary()
    return _library


def build(name, entry):
    """Flat layout of one cell, drawn by its PCell with its parameter set."""
    if entry["pcell"] not in pcells.PCELLS:
        raise ValueError(f"{name}: no PCell named {entry['pcell']!r}")
    declaration = pcells.PCELLS[entry["pcell"]]()
    params = {p.name: p.default for p in declaration.get_parameters()}
    unknown = sorted(set(entry.get("params", {})) - set(params))
    if unknown:
        raise ValueError(f"{name}: unknown parameters {unknown}")
    params.update(entry.get("params", {}))

    # klayout turns an error inside produce_impl into an empty cell, so check first
    declaration.validate(params)

    library()
    layout = db.Layout()
    layout.dbu = tech.DBU
    variant = layout.create_cell(entry["pcell"], pcells.LIBRARY, params)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(-1, True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zipfa.gds")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell of the table)")
    parser.add_argument("--table", default=str(table.LIBRARY))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    cells = table.load(args.table)
    names = args.cells or sorted(cells)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in cells:
            sys.exit(f"{name}: not in {args.table}")
        layout = build(name, cells[name])
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(out / f"{name}.gds"), options)
        print(f"{out / name}.gds")


if __name__ == "__main__":
    main()
