import math

import klayout.db as db

from zipfa import tech, template, units

CONT = tech.RULES["Cnt.a"]
CONT_PITCH = tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"]
ENDCAP = tech.RULES["M1.c1"]


def fitted_width(params, name, limits, pcell):
    """Device width of a string parameter, refused off the grid or outside the layout's range."""
    value = units.device_width_um(params[name], name)
    low, high = limits[name]
    if value < low - 1e-9 or value > high + 1e-9:
        raise ValueError(f"{name} = {params[name]!r} does not fit the {pcell} layout, "
                         f"which holds {low:.2f} to {high:.2f} um")
    if abs(snap(value + 1e-9) - value) > 1e-9:
        raise ValueError(f"{name} = {params[name]!r} is off the {tech.GRID} um grid")
    return value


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


GATE = tech.RULES["Gat.a"]
SPACE = tech.RULES["M1.b"]
POLY_PAD = CONT + 2 * tech.RULES["Cnt.d"]
LANE_PITCH = CONT + SPACE
GAPS = {
    "contacted": 2 * tech.RULES["Cnt.f"] + CONT,
    "plain": tech.RULES["Gat.b"],
    "break": 2 * (tech.RULES["Cnt.f"] + CONT + tech.RULES["Cnt.c"]) + tech.RULES["Act.b"],
}
STRIPS = ("bn", "bp", "tp", "tn")

# strip limits in a row's own coordinates, set by the template's nwell and psd
NMOS_TOP_MAX = template.NWELL_Y[0] - tech.RULES["NW.d"]
PMOS_BOTTOM_MIN = template.NWELL_Y[0] + tech.RULES["NW.c"]
PMOS_TOP = template.PSD_PMOS_Y[0][1] - tech.RULES["pSD.i"]
BRIDGE_PITCH = GATE + tech.RULES["Gat.b"]


class PlanError(ValueError):
    pass


class Strips:
    """Heights of one row's nmos and pmos strips, in the row's own coordinates.

    bridges is the number of poly bridges between the strip and the tap on the
    nmos side, each one gate wide.
    """

    def __init__(self, wn, wp, bridges=1):
        enclosure = tech.RULES["Cnt.c"]
        bottom = (template.TAP_ACTIV_HALF + tech.RULES["Gat.d"] + bridges * BRIDGE_PITCH
                  + tech.RULES["Gat.c"])
        # an nmos gate keeps its distance from the tap's psd
        bottom = max(bottom, template.PSD_TAP_HALF + tech.RULES["pSD.j"])
        top_max, pmos_top, pmos_min = NMOS_TOP_MAX, PMOS_TOP, PMOS_BOTTOM_MIN
        self.nmos = (round(bottom, 4), round(bottom + wn, 4))
        self.pmos = (round(pmos_top - wp, 4), pmos_top)
        if self.nmos[1] > top_max + 1e-9:
            raise PlanError(f"an nmos strip of {wn:.3f} um ends at {self.nmos[1]:.3f} um, past {top_max:.3f} um")
        if self.pmos[0] < pmos_min - 1e-9:
            raise PlanError(f"a pmos strip of {wp:.3f} um starts at {self.pmos[0]:.3f} um, below {pmos_min:.3f} um")
        nb, nt = self.nmos
        pb, pt = self.pmos
        self.full = {"n": (nb + enclosure, nt - enclosure), "p": (pb + enclosure, pt - enclosure)}
        self.channel = snap((nt + pb) / 2 - CONT / 2)

    def lane(self, strip, index):
        """Bottom of a contact in lane index, counted from the channel side."""
        enclosure = tech.RULES["Cnt.c"]
        if strip == "n":
            y = self.nmos[1] - enclosure - CONT - index * LANE_PITCH
            if y < self.nmos[0] + enclosure - 1e-9:
                raise PlanError(f"lane {index} does not fit the nmos strip")
        else:
            y = self.pmos[0] + enclosure + index * LANE_PITCH
            if y + CONT > self.pmos[1] - enclosure + 1e-9:
                raise PlanError(f"lane {index} does not fit the pmos strip")
        return round(y, 4)

    def below(self, strip, index):
        """Contact span on the rail side of lane index, one space from its track."""
        enclosure = tech.RULES["Cnt.c"]
        if strip == "n":
            return (self.nmos[0] + enclosure, self.lane("n", index) - SPACE - ENDCAP)
        return (self.lane("p", index) + CONT + SPACE + ENDCAP, self.pmos[1] - enclosure)


def strip_of(end):
    return end[0] if isinstance(end, tuple) else end


def inset_of(end):
    return end[1] if isinstance(end, tuple) else 0.0


class Column:
    """One gate column: its poly pieces, the space to the column on its left and its gate length.

    The space is "contacted", "plain", "break" or a number of um. A gap ("at",
    column, offset) places the column at an offset from another column's left
    edge instead, so that it can share x with columns in other strips.

    A piece is (signal, lowest strip, highest strip) with the strips of STRIPS,
    and optionally a bridge ("low" or "high", level) that the piece runs on to.
    Either strip may be given as (strip, inset) to end the piece that much inside
    its usual end cap, for a device narrower than its strip.
    """

    def __init__(self, name, pieces, gap="contacted", length=GATE):
        if isinstance(gap, str) and gap not in GAPS:
            raise PlanError(f"column {name}: unknown gap {gap!r}")
        if isinstance(gap, tuple) and (len(gap) != 3 or gap[0] != "at"):
            raise PlanError(f"column {name}: a placed gap is (\"at\", column, offset), not {gap!r}")
        self.name = name
        self.pieces = []
        for piece in pieces:
            signal, low, high, *bridge = piece
            for strip in (low, high):
                if strip_of(strip) not in STRIPS:
                    raise PlanError(f"column {name}: unknown row {strip!r}")
            if STRIPS.index(strip_of(low)) > STRIPS.index(strip_of(high)):
                raise PlanError(f"column {name}: row {low} lies above {high}")
            self.pieces.append((signal, low, high, tuple(bridge[0]) if bridge else None))
        self.gap = gap
        self.length = length


class Plan:
    """Positions of a double-height cell, all computed from its column list."""

    def __init__(self, columns, start, bottom, top, width_sites):
        self.columns = {}
        self.order = []
        self.left_x = {}
        x = start
        for index, column in enumerate(columns):
            if column.name in self.columns:
                raise PlanError(f"two columns are named {column.name}")
            if isinstance(column.gap, tuple):
                _, anchor, offset = column.gap
                if anchor not in self.left_x:
                    raise PlanError(f"column {column.name} is placed at {anchor!r}, which is not left of it in the list")
                x = round(self.left_x[anchor] + offset, 4)
            elif index:
                previous = columns[index - 1]
                space = GAPS[column.gap] if isinstance(column.gap, str) else float(column.gap)
                if space < tech.RULES["Gat.b"] - 1e-9:
                    raise PlanError(f"columns {previous.name} and {column.name} are {space:.3f} um apart, "
                                    f"closer than rule Gat.b ({tech.RULES['Gat.b']} um)")
                x = round(self.left_x[previous.name] + previous.length + space, 4)
            self.columns[column.name] = column
            self.order.append(column.name)
            self.left_x[column.name] = round(x, 4)
        self.rows = {"bottom": bottom, "top": top}
        self.width = width_sites * template.SITE_WIDTH
        for column in columns:
            if isinstance(column.gap, tuple):
                self._check_placed(column.name)

    def piece_spans(self, name):
        """y spans of a column's pieces, end caps and bridges included."""
        cap = tech.RULES["Gat.c"]
        spans = []
        for signal, low, high, bridge in self.columns[name].pieces:
            y1 = self.strip_span(strip_of(low))[0] - cap + inset_of(low)
            y2 = self.strip_span(strip_of(high))[1] + cap - inset_of(high)
            if bridge:
                edge = self.bridge_y(*bridge)
                y1, y2 = (edge[0], y2) if bridge[0] == "low" else (y1, edge[1])
            spans.append((signal, round(y1, 4), round(y2, 4)))
        return spans

    def _check_placed(self, name):
        """A placed column keeps rule Gat.b from the poly of every other column that carries
        another signal."""
        space = tech.RULES["Gat.b"]
        x1 = self.left_x[name]
        x2 = x1 + self.columns[name].length
        for other in self.order:
            if other == name:
                continue
            o1 = self.left_x[other]
            o2 = o1 + self.columns[other].length
            if o1 >= x2 + space - 1e-9 or x1 >= o2 + space - 1e-9:
                continue
            for signal, y1, y2 in self.piece_spans(name):
                for other_signal, z1, z2 in self.piece_spans(other):
                    if signal == other_signal:
                        continue
                    if z1 < y2 + space - 1e-9 and y1 < z2 + space - 1e-9:
                        raise PlanError(f"columns {name} and {other} are closer than rule Gat.b "
                                        f"({space} um) where their poly overlaps in y")

    def column(self, name):
        if name not in self.columns:
            raise PlanError(f"no column named {name!r}")
        return self.columns[name]

    def x(self, ref):
        """x of a reference: (kind, column, offset) or (kind, offset) for the cell edge."""
        kind, *rest = ref
        offset = rest[-1] if rest and isinstance(rest[-1], (int, float)) else 0.0
        if kind == "edge":
            return round(EDGE_X + offset, 4)
        if kind == "abs":
            return round(offset, 4)
        name = rest[0]
        column = self.column(name)
        left = self.left_x[name]
        centre = left + column.length / 2
        base = {
            "left": left,
            "right": left + column.length,
            "centre": centre,
            "pickup": centre - CONT / 2,
            "gap": left + column.length + tech.RULES["Cnt.f"],
            "before": left - tech.RULES["Cnt.f"] - CONT,
        }
        if kind not in base:
            raise PlanError(f"unknown position {kind!r}")
        return round(base[kind] + offset, 4)

    def strip_span(self, strip):
        """Absolute y span of a strip."""
        height = template.HEIGHT
        bottom, top = self.rows["bottom"], self.rows["top"]
        spans = {
            "bn": bottom.nmos,
            "bp": bottom.pmos,
            "tp": (height - top.pmos[1], height - top.pmos[0]),
            "tn": (height - top.nmos[1], height - top.nmos[0]),
        }
        return spans[strip]

    def bridge_y(self, side, level):
        low = template.TAP_ACTIV_HALF + tech.RULES["Gat.d"] + level * BRIDGE_PITCH
        if side == "low":
            return (round(low, 4), round(low + GATE, 4))
        return (round(template.HEIGHT - low - GATE, 4), round(template.HEIGHT - low, 4))

    def poly(self, canvas):
        """Draws every piece and bridge; returns the x spans of poly over the vdd rail."""
        cap = tech.RULES["Gat.c"]
        crossings = []
        bridges = {}
        for name in self.order:
            column = self.columns[name]
            x1 = self.left_x[name]
            x2 = x1 + column.length
            for signal, low, high, bridge in column.pieces:
                y1 = self.strip_span(strip_of(low))[0] - cap + inset_of(low)
                y2 = self.strip_span(strip_of(high))[1] + cap - inset_of(high)
                if bridge:
                    side, level = bridge
                    edge = self.bridge_y(side, level)
                    if side == "low":
                        y1 = edge[0]
                    else:
                        y2 = edge[1]
                    bridges.setdefault((signal, side, level), []).append((x1, x2))
                canvas.box("GatPoly", x1, round(y1, 4), x2, round(y2, 4))
                tap = template.TAP_ACTIV_HALF
                if y1 < template.ROW_HEIGHT - tap and y2 > template.ROW_HEIGHT + tap:
                    crossings.append((x1, x2))
        for (signal, side, level), spans in bridges.items():
            y1, y2 = self.bridge_y(side, level)
            canvas.box("GatPoly", min(s[0] for s in spans), y1, max(s[1] for s in spans), y2)
        return crossings


EDGE_X = 0.20 + tech.RULES["Cnt.c"]


class Row:
    """Strap drawing on one row of a plan."""

    def __init__(self, plan, canvas, strips):
        self.plan = plan
        self.canvas = canvas
        self.strips = strips

    def y(self, spec):
        """y of a spec: "channel", ("lane", strip, index) or a number, each with an optional offset."""
        if isinstance(spec, (int, float)):
            return float(spec)
        if spec == "channel":
            return self.strips.channel
        kind, *rest = spec
        if kind == "channel":
            return round(self.strips.channel + rest[0], 4)
        if kind in ("nmos", "pmos"):
            low, high = getattr(self.strips, kind)
            side, offset = rest
            return round((low if side == "low" else high) + offset, 4)
        if kind == "lane":
            strip, index, *offset = rest
            return round(self.strips.lane(strip, index) + (offset[0] if offset else 0.0), 4)
        raise PlanError(f"unknown height {spec!r}")

    def span(self, strip, kind):
        if kind == "full":
            return self.strips.full[strip]
        if isinstance(kind, tuple) and kind[0] == "below":
            return self.strips.below(strip, kind[1])
        raise PlanError(f"unknown contact span {kind!r}")

    def full(self, at, label=None):
        x = self.plan.x(at)
        n = contacts(self.canvas, x, *self.strips.full["n"])
        p = contacts(self.canvas, x, *self.strips.full["p"])
        self.canvas.box("Metal1", x, n[0], x + CONT, p[1])
        if label:
            self.canvas.label(label, x, n[0], x + CONT, p[1])

    def rails(self, at, n="full", p="full"):
        x = self.plan.x(at)
        if n:
            strap = contacts(self.canvas, x, *self.span("n", n))
            self.canvas.box("Metal1", x, 0, x + CONT, strap[1])
        if p:
            strap = contacts(self.canvas, x, *self.span("p", p))
            self.canvas.box("Metal1", x, strap[0], x + CONT, template.ROW_HEIGHT)

    def lane(self, strip, index, ats):
        """Single contacts of one node at lane index, joined by a track over the strip."""
        xs = sorted(self.plan.x(at) for at in ats)
        y = self.strips.lane(strip, index)
        for x in xs:
            track_contact(self.canvas, x, y)
        if len(xs) > 1:
            self.canvas.box("Metal1", xs[0] - ENDCAP, y, xs[-1] + CONT + ENDCAP, y + CONT)

    def contact(self, strip, index, at):
        track_contact(self.canvas, self.plan.x(at), self.strips.lane(strip, index))

    def riser(self, strip, index, at, y):
        """Contact at lane index with a wire from it to height y, toward the channel."""
        x = self.plan.x(at)
        low = self.strips.lane(strip, index)
        track_contact(self.canvas, x, low)
        self.canvas.box("Metal1", x - ENDCAP, low, x + CONT + ENDCAP, low + CONT)
        top = self.y(y)
        self.canvas.box("Metal1", x, min(low, top), x + CONT, max(low + CONT, top + CONT))

    def strap(self, strip, at, y):
        """Contacts over the full strip at x, with a wire from them to height y."""
        x = self.plan.x(at)
        span = contacts(self.canvas, x, *self.strips.full[strip])
        top = self.y(y)
        self.canvas.box("Metal1", x, min(span[0], top), x + CONT, max(span[1], top + CONT))

    def extend(self, column, y1, y2):
        """Poly over a column's width between two heights, to reach a pickup or a wire."""
        self.canvas.box("GatPoly", self.plan.x(("left", column)), self.y(y1),
                        self.plan.x(("right", column)), self.y(y2))

    def poly_wire(self, x1, x2, y):
        """Horizontal poly one gate wide with its bottom at height y."""
        y = self.y(y)
        self.canvas.box("GatPoly", self.plan.x(x1), y, self.plan.x(x2), y + GATE)

    def poly_pad(self, at, y):
        """Poly contact at x and height y, with metal1 end caps to the sides."""
        x = self.plan.x(at)
        y = self.y(y)
        enclosure = tech.RULES["Cnt.d"]
        self.canvas.box("GatPoly", x - enclosure, y - enclosure, x + CONT + enclosure, y + CONT + enclosure)
        self.canvas.box("Cont", x, y, x + CONT, y + CONT)
        self.canvas.box("Metal1", x - ENDCAP, y, x + CONT + ENDCAP, y + CONT)

    def track(self, y, x1, x2):
        y = self.y(y)
        self.canvas.box("Metal1", self.plan.x(x1), y, self.plan.x(x2), y + CONT)

    def wire(self, at, y1, y2):
        x = self.plan.x(at)
        self.canvas.box("Metal1", x, self.y(y1), x + CONT, self.y(y2))

    def pickup(self, column, y="channel", pad="centre"):
        """Poly contact on a column; pad "right" starts the pad at the column's left edge."""
        if pad == "centre":
            centre = self.plan.x(("centre", column))
            x = round(centre - CONT / 2, 4)
            extent = (centre - POLY_PAD / 2, centre + POLY_PAD / 2)
        elif pad == "right":
            left = self.plan.x(("left", column))
            x = round(left + tech.RULES["Cnt.d"], 4)
            extent = (left, left + POLY_PAD)
        else:
            raise PlanError(f"unknown pad {pad!r}")
        poly_contact(self.canvas, x, self.y(y), extent)
        return x

    def tap(self, column, y="channel", pad="centre"):
        """Pickup with metal1 end caps above and below, for a wire that leaves to one side."""
        x = self.pickup(column, y, pad)
        y = self.y(y)
        self.canvas.box("Metal1", x, y - ENDCAP, x + CONT, y + CONT + ENDCAP)

    def activ(self, x1, x2, strips=("n", "p")):
        for strip in strips:
            low, high = self.strips.nmos if strip == "n" else self.strips.pmos
            self.canvas.box("Activ", self.plan.x(x1), low, self.plan.x(x2), high)

    def diffusion(self, x1, x2, y1, y2):
        """Activ between two positions and two heights, for a device narrower than its strip
        or the contact pad of one."""
        self.canvas.box("Activ", self.plan.x(x1), self.y(y1), self.plan.x(x2), self.y(y2))

    def spot(self, at, y):
        """One contact with its bottom at height y."""
        track_contact(self.canvas, self.plan.x(at), self.y(y))

    def stack(self, at, y1, y2):
        """Contacts between two heights at one x, with their metal1 strap, for a device narrower
        than its strip."""
        low, high = sorted((self.y(y1), self.y(y2)))
        contacts(self.canvas, self.plan.x(at), low, high)

    def metal(self, x1, x2, y1, y2):
        self.canvas.box("Metal1", self.plan.x(x1), self.y(y1), self.plan.x(x2), self.y(y2))

    def poly(self, x1, x2, y1, y2):
        self.canvas.box("GatPoly", self.plan.x(x1), self.y(y1), self.plan.x(x2), self.y(y2))

    def jumper(self, at, y1, y2):
        """A poly contact at each of two heights, joined by poly one pad wide: a vertical
        connection under metal1 tracks."""
        x = self.plan.x(at)
        low, high = sorted((self.y(y1), self.y(y2)))
        enclosure = tech.RULES["Cnt.d"]
        self.canvas.box("GatPoly", x - enclosure, low - enclosure, x + CONT + enclosure, high + CONT + enclosure)
        for y in (low, high):
            self.canvas.box("Cont", x, y, x + CONT, y + CONT)
            self.canvas.box("Metal1", x - ENDCAP, y, x + CONT + ENDCAP, y + CONT)

    def pin(self, name, at, y1, y2):
        """Vertical metal1 pin; its span should cross two metal2 track lines."""
        x = self.plan.x(at)
        y1, y2 = self.y(y1), self.y(y2)
        self.canvas.box("Metal1", x, y1, x + CONT, y2)
        self.canvas.label(name, x, y1, x + CONT, y2)

    def rail_label(self, name, centre):
        half = template.RAIL_WIDTH / 2
        self.canvas.label(name, 0, centre - half, self.plan.width, centre + half)


def draw_plan(plan, layout, cell, straps):
    """Draws the template, the poly of the plan and every strap of straps.

    straps is a list of (row, method, args...) with row "bottom" or "top".
    """
    bottom = Canvas(layout, cell)
    top = bottom.flipped()
    crossings = plan.poly(bottom)
    template_layers(bottom, plan.width, crossings)
    rows = {"bottom": Row(plan, bottom, plan.rows["bottom"]), "top": Row(plan, top, plan.rows["top"])}
    for row, method, *args in straps:
        if row not in rows:
            raise PlanError(f"unknown row {row!r}")
        if not hasattr(Row, method) or method.startswith("_"):
            raise PlanError(f"unknown strap {method!r}")
        getattr(rows[row], method)(*args)
    bottom.box("prBoundary", 0, 0, plan.width, template.HEIGHT)
