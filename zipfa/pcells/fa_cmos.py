import klayout.db as db

from zipfa import tech, template, units
from zipfa.pcells import draw
from zipfa.pcells.draw import CONT, ENDCAP

GATE = tech.RULES["Gat.a"]
CONTACTED_GAP = 2 * tech.RULES["Cnt.f"] + CONT
PLAIN_GAP = tech.RULES["Gat.b"]
SPACE = tech.RULES["M1.b"]
POLY_PAD = CONT + 2 * tech.RULES["Cnt.d"]

# gate columns, left to right: signal, row (carry, sum or both)
COLUMNS = [
    ("sn", "sum"), ("A", "sum"), ("B", "sum"), ("CI", "sum"), ("con", "both"),
    ("A", "both"), ("B", "both"), ("CI", "both"), ("A", "carry"), ("B", "carry"),
]
GAPS = [CONTACTED_GAP, PLAIN_GAP, PLAIN_GAP] + [CONTACTED_GAP] * 6

# fixed heights in the bottom row, um
TAP = template.TAP_ACTIV_HALF
BRIDGE_LOW = TAP + tech.RULES["Gat.d"]
BRIDGE_HIGH = BRIDGE_LOW + GATE
NMOS_BOTTOM = BRIDGE_HIGH + tech.RULES["Gat.b"] + tech.RULES["Gat.c"]
NMOS_TOP_MAX = template.NWELL_Y[0] - tech.RULES["NW.d"]
PMOS_BOTTOM_MIN = template.NWELL_Y[0] + tech.RULES["NW.c"]
PMOS_TOP = template.PSD_PMOS_Y[0][1] - tech.RULES["pSD.i"]

EDGE = 0.20
WIDTH_SITES = 12


def fit_limits():
    """Widths that the column plan holds: a track and a rail contact share each diffusion."""
    shared = 2 * tech.RULES["Cnt.c"] + 2 * CONT + ENDCAP + SPACE
    return {
        "wn": (shared, NMOS_TOP_MAX - NMOS_BOTTOM),
        "wp": (shared, PMOS_TOP - PMOS_BOTTOM_MIN),
    }


def parse(params):
    widths = {}
    limits = fit_limits()
    for name in ("wn", "wp"):
        value = units.device_width_um(params[name], name)
        low, high = limits[name]
        if value < low - 1e-9 or value > high + 1e-9:
            raise ValueError(
                f"{name} = {params[name]!r} does not fit the fa_cmos layout, "
                f"which holds {low:.2f} to {high:.2f} um")
        if abs(draw.snap(value + 1e-9) - value) > 1e-9:
            raise ValueError(f"{name} = {params[name]!r} is off the {tech.GRID} um grid")
        widths[name] = value
    return widths


class Rows:
    """Heights of the bottom row; the top row is its mirror image."""

    def __init__(self, wn, wp):
        enclosure = tech.RULES["Cnt.c"]
        self.nmos = (NMOS_BOTTOM, round(NMOS_BOTTOM + wn, 4))
        self.pmos = (round(PMOS_TOP - wp, 4), PMOS_TOP)
        nb, nt = self.nmos
        pb, pt = self.pmos
        self.n_full = (nb + enclosure, nt - enclosure)
        self.p_full = (pb + enclosure, pt - enclosure)
        self.n_track = round(nt - enclosure - CONT, 4)
        self.p_track = round(pb + enclosure, 4)
        self.n_low = (nb + enclosure, self.n_track - SPACE - ENDCAP)
        self.p_high = (self.p_track + CONT + SPACE + ENDCAP, pt - enclosure)
        self.channel = draw.snap((nt + pb) / 2 - CONT / 2)


def columns():
    # the inverter column carries a metal1 strap, one space from the sum contacts
    lefts = [EDGE + tech.RULES["Cnt.c"] + CONT + SPACE + CONT / 2 - GATE / 2]
    for gap in GAPS:
        lefts.append(round(lefts[-1] + GATE + gap, 4))
    return [round(x, 4) for x in lefts]


def draw_cell(layout, cell, params):
    widths = parse(params)
    rows = Rows(widths["wn"], widths["wp"])
    width = WIDTH_SITES * template.SITE_WIDTH
    left = columns()
    right = [x + GATE for x in left]
    centre = [x + GATE / 2 for x in left]
    bottom = draw.Canvas(layout, cell)
    top = bottom.flipped()
    height = template.HEIGHT

    # poly columns, A bridged at the bottom and B at the top
    nb = rows.nmos[0]
    pt = rows.pmos[1]
    cap = tech.RULES["Gat.c"]
    low = {"carry": nb - cap, "sum": height - (pt + cap)}
    high = {"carry": pt + cap, "sum": height - (nb - cap)}
    spans = []
    for index, (signal, row) in enumerate(COLUMNS):
        y1 = low["sum"] if row == "sum" else low["carry"]
        y2 = high["carry"] if row == "carry" else high["sum"]
        if signal == "A":
            y1 = BRIDGE_LOW
        if signal == "B":
            y2 = height - BRIDGE_LOW
        bottom.box("GatPoly", left[index], y1, right[index], y2)
        spans.append((y1, y2))
    a = [index for index, (signal, _) in enumerate(COLUMNS) if signal == "A"]
    b = [index for index, (signal, _) in enumerate(COLUMNS) if signal == "B"]
    bottom.box("GatPoly", left[a[0]], BRIDGE_LOW, right[a[-1]], BRIDGE_HIGH)
    bottom.box("GatPoly", left[b[0]], height - BRIDGE_HIGH, right[b[-1]], height - BRIDGE_LOW)

    row = template.ROW_HEIGHT
    crossings = [(left[i], right[i]) for i, (y1, y2) in enumerate(spans)
                 if y1 < row - TAP and y2 > row + TAP]
    draw.template_layers(bottom, width, crossings)

    gap_x = [right[i] + tech.RULES["Cnt.f"] for i in range(len(left))]
    pads = {}
    for index in (0, 1, 4, 7, 9):
        pads[index] = (centre[index] - POLY_PAD / 2, centre[index] + POLY_PAD / 2)
    # the first CI column has a plain gap on its left, so its pad grows to the right
    pads[3] = (left[3], left[3] + POLY_PAD)

    carry_row(bottom, rows, left, centre, gap_x, pads)
    sum_row(top, rows, left, centre, gap_x, pads)
    bottom.box("prBoundary", 0, 0, width, height)
    return width


def full_strap(canvas, rows, x):
    n = draw.contacts(canvas, x, *rows.n_full)
    p = draw.contacts(canvas, x, *rows.p_full)
    canvas.box("Metal1", x, n[0], x + CONT, p[1])
    return (n[0], p[1])


def to_rails(canvas, rows, x, n_span, p_span):
    n = draw.contacts(canvas, x, *n_span)
    canvas.box("Metal1", x, 0, x + CONT, n[1])
    p = draw.contacts(canvas, x, *p_span)
    canvas.box("Metal1", x, p[0], x + CONT, template.ROW_HEIGHT)


def track(canvas, x1, x2, y):
    canvas.box("Metal1", x1, y, x2, y + CONT)


def link(canvas, rows, left, right):
    """Two contacts of one inner node, joined over the diffusion in each strip.

    The rail contact between them is drawn short to leave room for the track.
    """
    for x in (left, right):
        draw.track_contact(canvas, x, rows.n_track)
        draw.track_contact(canvas, x, rows.p_track)
    track(canvas, left - ENDCAP, right + CONT + ENDCAP, rows.n_track)
    track(canvas, left - ENDCAP, right + CONT + ENDCAP, rows.p_track)


def activ(canvas, rows, x1, x2):
    canvas.box("Activ", x1, rows.nmos[0], x2, rows.nmos[1])
    canvas.box("Activ", x1, rows.pmos[0], x2, rows.pmos[1])


def pickup(canvas, rows, x, pad):
    draw.poly_contact(canvas, x, rows.channel, pad)


def carry_row(canvas, rows, left, centre, gap_x, pads):
    enclosure = tech.RULES["Cnt.c"]

    # output inverter and carry out, one space from the con pickup
    co = round(centre[4] - CONT / 2 - ENDCAP - SPACE - CONT, 4)
    co_span = full_strap(canvas, rows, co)
    to_rails(canvas, rows, gap_x[4], rows.n_full, rows.p_full)

    # con node and its track to the inverter gate
    con = gap_x[6]
    full_strap(canvas, rows, con)
    pickup(canvas, rows, centre[4] - CONT / 2, pads[4])
    track(canvas, centre[4] - CONT / 2 - ENDCAP, con + CONT, rows.channel)

    # x2 nodes around a ground contact
    link(canvas, rows, gap_x[7], gap_x[9])
    to_rails(canvas, rows, gap_x[8], rows.n_low, rows.p_high)

    activ(canvas, rows, co - enclosure, gap_x[9] + CONT + enclosure)

    # input A on the free column left of the diffusion
    a = centre[1] - CONT / 2
    pickup(canvas, rows, a, pads[1])
    pin_strip(canvas, "A", a, (rows.channel - 0.62, rows.channel + 0.86))
    canvas.label("CO", co, co_span[0], co + CONT, co_span[1])
    rail_label(canvas, "VSS", 0)
    rail_label(canvas, "VDD", template.ROW_HEIGHT)


def sum_row(canvas, rows, left, centre, gap_x, pads):
    enclosure = tech.RULES["Cnt.c"]

    # sum output
    s = EDGE + enclosure
    s_span = full_strap(canvas, rows, s)
    to_rails(canvas, rows, gap_x[0], rows.n_low, rows.p_high)

    # sn node, its two tracks and the inverter gate between them
    sn = gap_x[3]
    draw.track_contact(canvas, sn, rows.n_track)
    draw.track_contact(canvas, sn, rows.p_track)
    inverter = centre[0] - CONT / 2
    track(canvas, inverter, sn + CONT + ENDCAP, rows.n_track)
    track(canvas, inverter, sn + CONT + ENDCAP, rows.p_track)
    canvas.box("Metal1", inverter, rows.n_track, inverter + CONT, rows.p_track + CONT)
    pickup(canvas, rows, inverter, pads[0])

    # y3 nodes around a ground contact
    link(canvas, rows, gap_x[4], gap_x[6])
    to_rails(canvas, rows, gap_x[5], rows.n_low, rows.p_high)
    ground = gap_x[7]
    to_rails(canvas, rows, ground, rows.n_full, rows.p_full)

    activ(canvas, rows, EDGE, ground + CONT + enclosure)

    # input CI: both columns on one channel track, out to a pin right of the diffusion
    ci_pin = round(ground + CONT + SPACE, 4)
    first = left[3] + tech.RULES["Cnt.d"]
    pickup(canvas, rows, first, pads[3])
    pickup(canvas, rows, centre[7] - CONT / 2, pads[7])
    track(canvas, first - ENDCAP, ci_pin + CONT, rows.channel)
    pin_strip(canvas, "CI", ci_pin, (rows.channel - 0.66, rows.channel + 0.72))

    # input B on the free column right of the diffusion
    b = centre[9] - CONT / 2
    pickup(canvas, rows, b, pads[9])
    pin_strip(canvas, "B", b, (rows.channel - 1.12, rows.channel + 1.28))
    canvas.label("S", s, s_span[0], s + CONT, s_span[1])
    rail_label(canvas, "VSS", 0)


def pin_strip(canvas, name, x, span):
    """Vertical metal1 pin; its span crosses at least two metal2 track lines."""
    canvas.box("Metal1", x, span[0], x + CONT, span[1])
    canvas.label(name, x, span[0], x + CONT, span[1])


def rail_label(canvas, name, centre):
    width = WIDTH_SITES * template.SITE_WIDTH
    half = template.RAIL_WIDTH / 2
    canvas.label(name, 0, centre - half, width, centre + half)


class FullAdderCmos(db.PCellDeclarationHelper):
    """Conventional 28-transistor CMOS full adder on the double-height template."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, "NMOS width", default="0.72u")
        self.param("wp", self.TypeString, "PMOS width", default="1.12u")

    @staticmethod
    def validate(params):
        parse(params)

    def display_text_impl(self):
        return f"fa_cmos(wn={self.wn}, wp={self.wp})"

    def produce_impl(self):
        draw_cell(self.layout, self.cell, {"wn": self.wn, "wp": self.wp})
