import argparse
import sys
from pathlib import Path

import klayout.db as db

from zipfa import table, tech, template

LIBRARY = table.LIBRARY
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
OBSTRUCTION_LAYERS = ("Metal1", "Via1", "Metal2")
PREAMBLE = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


class LefError(Exception):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def site():
    """Site LEF of the double-height row."""
    name = template.SITE_NAME
    lines = ["# written by zipfa.lef from zipfa.template", *PREAMBLE, ""]
    lines += [
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {number(template.SITE_WIDTH)} BY {number(template.HEIGHT)} ;",
        f"END {name}",
    ]
    lines += ["", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def read_cell(path, name):
    if not Path(path).is_file():
        raise LefError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path} has no cell {name}")
    return layout, cell


def read_ports(library, name):
    try:
        entry = table.entry(name, library)
    except table.TableError as error:
        raise LefError(str(error)) from error
    return entry.get("inputs", []), entry.get("outputs", [])


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell):
    index = layout.find_layer(*tech.LAYERS["Metal1.text"])
    if index is None:
        return []
    return [(text.string, db.Point(text.x, text.y)) for text in db.Texts(cell.begin_shapes_rec(index)).each()]


def where(layout, point):
    return f"({number(point.x * layout.dbu)}, {number(point.y * layout.dbu)})"


def cell_box(layout, cell):
    boundary = region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LefError(f"{cell.name} has no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary of {cell.name} starts at {where(layout, box.p1)}, not at (0, 0)")
    height = box.height() * layout.dbu
    if abs(height - template.HEIGHT) > layout.dbu / 2:
        raise LefError(f"prBoundary of {cell.name} is {number(height)} um high, not {number(template.HEIGHT)} um")
    try:
        template.width_sites(box.width() * layout.dbu)
    except ValueError as error:
        raise LefError(f"prBoundary of {cell.name}: {error}") from error
    return box


def find_pins(layout, cell):
    """Labelled metal1 shapes by pin name, and the unlabelled rest."""
    shapes = list(region(layout, cell, "Metal1").merged().each())
    texts = labels(layout, cell)

    # merged shapes never touch, so a label lies on one shape at most
    owners = {}
    for name, point in texts:
        index = next((index for index, shape in enumerate(shapes) if shape.inside(point)), None)
        if index is None:
            raise LefError(f"label {name} at {where(layout, point)} is not on Metal1")
        if owners.setdefault(index, name) != name:
            raise LefError(f"labels {owners[index]} and {name} lie on one Metal1 shape at {where(layout, point)}")

    for shape in region(layout, cell, "Metal1.pin").each():
        if not any(shape.inside(point) for _, point in texts):
            centre = where(layout, shape.bbox().center())
            raise LefError(f"unlabelled pin: Metal1.pin shape at {centre} carries no label")

    pins = {}
    for index, name in owners.items():
        pins.setdefault(name, []).append(shapes[index])
    rest = [shape for index, shape in enumerate(shapes) if index not in owners]
    return pins, rest


def rects(layout, polygons, layer):
    boxes = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{layer} shape at {where(layout, piece.bbox().center())} is not rectilinear")
            boxes.append(piece.bbox())
    corners = sorted((box.left, box.bottom, box.right, box.top) for box in boxes)
    return [f"RECT {' '.join(number(value * layout.dbu) for value in corner)} ;" for corner in corners]


def pin_lines(name, direction, use, ports):
    lines = [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    if use != "SIGNAL":
        lines.append("    SHAPE ABUTMENT ;")
    for port in ports:
        lines += ["    PORT", "      LAYER Metal1 ;", *(f"        {rect}" for rect in port), "    END"]
    lines.append(f"  END {name}")
    return lines


def macro(path, name, library=LIBRARY):
    """Macro LEF of one cell from its layout."""
    layout, cell = read_cell(path, name)
    inputs, outputs = read_ports(library, name)
    box = cell_box(layout, cell)
    pins, rest = find_pins(layout, cell)

    # every label a port, every port labelled
    expected = {**{pin: ("INPUT", "SIGNAL") for pin in inputs}, **{pin: ("OUTPUT", "SIGNAL") for pin in outputs}}
    expected.update({pin: ("INOUT", use) for pin, use in SUPPLIES.items()})
    unknown = sorted(set(pins) - set(expected))
    if unknown:
        raise LefError(f"{name} has labels that are not ports in {library}: {', '.join(unknown)}")
    missing = sorted(set(expected) - set(pins))
    if missing:
        raise LefError(f"{name} has ports with no label in the layout: {', '.join(missing)}")

    lines = [f"# written by zipfa.lef from the layout of {name}", *PREAMBLE, ""]
    lines += [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(box.width() * layout.dbu)} BY {number(box.height() * layout.dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    # pins in the schematic's port order
    for pin in expected:
        shapes = sorted(pins[pin], key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
        ports = [rects(layout, [shape], "Metal1") for shape in shapes]
        lines += pin_lines(pin, *expected[pin], ports)

    obstructions = {"Metal1": rest}
    for layer in OBSTRUCTION_LAYERS[1:]:
        obstructions[layer] = list(region(layout, cell, layer).merged().each())
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer in OBSTRUCTION_LAYERS:
            if obstructions[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {rect}" for rect in rects(layout, obstructions[layer], layer)]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_site(out):
    Path(out).write_text(site())


def write_macro(path, name, out, library=LIBRARY):
    Path(out).write_text(macro(path, name, library))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m zipfa.lef",
        description="Write the LEF of the zipfa site, or of one cell from its layout.",
    )
    parser.add_argument("--site", metavar="OUT", help="write the site LEF to OUT")
    parser.add_argument("--library", default=str(LIBRARY), help="cell table (default %(default)s)")
    parser.add_argument("layout", nargs="?", metavar="GDS")
    parser.add_argument("cell", nargs="?", metavar="CELL")
    parser.add_argument("out", nargs="?", metavar="OUT")
    args = parser.parse_args(argv)

    given = [args.layout, args.cell, args.out]
    if args.site and any(given) or not args.site and not all(given):
        parser.error("give either --site OUT or GDS CELL OUT")

    try:
        if args.site:
            write_site(args.site)
        else:
            write_macro(args.layout, args.cell, args.out, args.library)
    except LefError as error:
        print(f"zipfa.lef: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
