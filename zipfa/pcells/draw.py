import math

import klayout.db as db

from zipfa import tech, template

CONT = tech.RULES["Cnt.a"]
CONT_PITCH = tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"]
ENDCAP = tech.RULES["M1.c1"]


def dbu(value):
    return int(round(value / tech.DBU))


def snap(value):
    """Down to the 5 nm manufacturing grid."""
    return math.floor(round(value / tech.GRID, 6)) * tech.GRID


class Canvas:
    """Draws boxes in um; a mirrored canvas draws the top row of a double-height cell."""

    def __init__(self, layout, cell, mirror=False):
        self.layout = layout
        self.cell = cell
        self.mirror = mirror
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = tech.LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def y(self, value):
        return template.HEIGHT - value if self.mirror else value

    def box(self, name, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        box = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, text, x1, y1, x2, y2):
        self.box("Metal1.pin", x1, y1, x2, y2)
        x = dbu((x1 + x2) / 2)
        y = dbu(self.y((y1 + y2) / 2))
        self.cell.shapes(self.layer("Metal1.text")).insert(db.Text(text, db.Trans(x, y)))

    def flipped(self):
        return Canvas(self.layout, self.cell, not self.mirror)


def stack(low, high):
    """Bottoms of the contacts that fit between low and high, centred."""
    count = int(math.floor((high - low - CONT) / CONT_PITCH + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no contact fits between {low:.3f} and {high:.3f} um")
    used = CONT + (count - 1) * CONT_PITCH
    start = snap(low + (high - low - used) / 2)
    return [round(start + index * CONT_PITCH, 4) for index in range(count)]


def contacts(canvas, x, low, high):
    """A column of contacts at x with its metal1 strap; returns the strap's y span."""
    bottoms = stack(low, high)
    for bottom in bottoms:
        canvas.box("Cont", x, bottom, x + CONT, bottom + CONT)
    strap = (bottoms[0] - ENDCAP, bottoms[-1] + CONT + ENDCAP)
    canvas.box("Metal1", x, strap[0], x + CONT, strap[1])
    return strap


def track_contact(canvas, x, y):
    """One contact under a horizontal metal1 track at height y."""
    canvas.box("Cont", x, y, x + CONT, y + CONT)


def poly_contact(canvas, x, y, pad):
    """Contact on poly at (x, y) with its poly pad; pad is (x1, x2) of the pad."""
    enclosure = tech.RULES["Cnt.d"]
    canvas.box("GatPoly", pad[0], y - enclosure, pad[1], y + CONT + enclosure)
    canvas.box("Cont", x, y, x + CONT, y + CONT)


def template_layers(canvas, width, crossings):
    """Rails, wells, implants and taps of the double-height row template.

    crossings are the x spans of poly that crosses the vdd rail, which the
    nwell tap activ must keep clear of.
    """
    half = template.RAIL_WIDTH / 2
    height = template.HEIGHT
    row = template.ROW_HEIGHT

    for centre in (0.0, row, height):
        canvas.box("Metal1", 0, centre - half, width, centre + half)

    overhang = template.NWELL_OVERHANG
    canvas.box("NWell", -overhang, template.NWELL_Y[0], width + overhang, template.NWELL_Y[1])

    edge = template.PSD_OVERHANG
    for low, high in template.PSD_PMOS_Y:
        canvas.box("pSD", -edge, low, width + edge, high)
    for centre in (0.0, height):
        canvas.box("pSD", -edge, centre - template.PSD_TAP_HALF, width + edge, centre + template.PSD_TAP_HALF)

    tap = template.TAP_ACTIV_HALF
    for centre in (0.0, height):
        canvas.box("Activ", 0, centre - tap, width, centre + tap)
        tap_contacts(canvas, 0, width, centre)

    clear = tech.RULES["Gat.d"]
    segments = [[0.0, width]]
    for x1, x2 in sorted(crossings):
        last = segments[-1]
        segments[-1] = [last[0], x1 - clear]
        segments.append([x2 + clear, last[1]])
    for x1, x2 in segments:
        if (x2 - x1) * 2 * tap + 1e-9 < tech.RULES["Act.d"]:
            continue
        canvas.box("Activ", x1, row - tap, x2, row + tap)
        tap_contacts(canvas, x1, x2, row)


def tap_contacts(canvas, x1, x2, centre):
    enclosure = tech.RULES["Cnt.c"]
    x = template.TAP_CONT_X0
    while x + CONT <= x2 - enclosure + 1e-9:
        if x >= x1 + enclosure - 1e-9:
            canvas.box("Cont", x, centre - CONT / 2, x + CONT, centre + CONT / 2)
        x = round(x + template.TAP_CONT_PITCH, 4)
