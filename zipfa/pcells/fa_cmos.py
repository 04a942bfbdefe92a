import klayout.db as db

from zipfa import tech, template
from zipfa.pcells import draw
from zipfa.pcells.draw import CONT, ENDCAP, GATE, SPACE, Column

# fixed heights in the bottom row, um
TAP = template.TAP_ACTIV_HALF
NMOS_BOTTOM = TAP + tech.RULES["Gat.d"] + draw.BRIDGE_PITCH + tech.RULES["Gat.c"]

WIDTH_SITES = 12
ENCLOSURE = tech.RULES["Cnt.c"]

# carry rows are bn to bp, sum rows tp to tn; A runs down to the low bridge and B up to the high one
CARRY, SUM, BOTH = ("bn", "bp"), ("tp", "tn"), ("bn", "tn")
COLUMNS = [
    Column("inv_s", [("sn", *SUM)]),
    Column("a_sum", [("A", *SUM, ("low", 0))]),
    Column("b_sum", [("B", *SUM, ("high", 0))], gap="plain"),
    Column("ci_sum", [("CI", *SUM)], gap="plain"),
    Column("con", [("con", *BOTH)]),
    Column("a_mid", [("A", *BOTH, ("low", 0))]),
    Column("b_mid", [("B", *BOTH, ("high", 0))]),
    Column("ci_mid", [("CI", *BOTH)]),
    Column("a_carry", [("A", *CARRY, ("low", 0))]),
    Column("b_carry", [("B", *CARRY, ("high", 0))]),
]

# the inverter column carries a metal1 strap, one space from the sum contacts
START = draw.EDGE_X + CONT + SPACE + CONT / 2 - GATE / 2

# the carry out strap stands one space left of the con pickup's track
CO = ("pickup", "con", -(ENDCAP + SPACE + CONT))
CI_PIN = ("gap", "ci_mid", CONT + SPACE)

STRAPS = [
    # carry row
    ("bottom", "full", CO, "CO"),
    ("bottom", "rails", ("gap", "con")),
    ("bottom", "full", ("gap", "b_mid")),
    ("bottom", "pickup", "con"),
    ("bottom", "track", "channel", ("pickup", "con", -ENDCAP), ("gap", "b_mid", CONT)),
    ("bottom", "lane", "n", 0, [("gap", "ci_mid"), ("gap", "b_carry")]),
    ("bottom", "lane", "p", 0, [("gap", "ci_mid"), ("gap", "b_carry")]),
    ("bottom", "rails", ("gap", "a_carry"), ("below", 0), ("below", 0)),
    ("bottom", "activ", ("pickup", "con", -(ENDCAP + SPACE + CONT + ENCLOSURE)),
     ("gap", "b_carry", CONT + ENCLOSURE)),
    ("bottom", "pickup", "a_sum"),
    ("bottom", "pin", "A", ("pickup", "a_sum"), ("channel", -0.62), ("channel", 0.86)),
    ("bottom", "rail_label", "VSS", 0),
    ("bottom", "rail_label", "VDD", template.ROW_HEIGHT),
    # sum row
    ("top", "full", ("edge",), "S"),
    ("top", "rails", ("gap", "inv_s"), ("below", 0), ("below", 0)),
    ("top", "contact", "n", 0, ("gap", "ci_sum")),
    ("top", "contact", "p", 0, ("gap", "ci_sum")),
    ("top", "track", ("lane", "n", 0), ("pickup", "inv_s"), ("gap", "ci_sum", CONT + ENDCAP)),
    ("top", "track", ("lane", "p", 0), ("pickup", "inv_s"), ("gap", "ci_sum", CONT + ENDCAP)),
    ("top", "wire", ("pickup", "inv_s"), ("lane", "n", 0), ("lane", "p", 0, CONT)),
    ("top", "pickup", "inv_s"),
    ("top", "lane", "n", 0, [("gap", "con"), ("gap", "b_mid")]),
    ("top", "lane", "p", 0, [("gap", "con"), ("gap", "b_mid")]),
    ("top", "rails", ("gap", "a_mid"), ("below", 0), ("below", 0)),
    ("top", "rails", ("gap", "ci_mid")),
    ("top", "activ", ("edge", -ENCLOSURE), ("gap", "ci_mid", CONT + ENCLOSURE)),
    ("top", "pickup", "ci_sum", "channel", "right"),
    ("top", "pickup", "ci_mid"),
    ("top", "track", "channel", ("left", "ci_sum", tech.RULES["Cnt.d"] - ENDCAP), ("gap", "ci_mid", 2 * CONT + SPACE)),
    ("top", "pin", "CI", CI_PIN, ("channel", -0.66), ("channel", 0.72)),
    ("top", "pickup", "b_carry"),
    ("top", "pin", "B", ("pickup", "b_carry"), ("channel", -1.12), ("channel", 1.28)),
    ("top", "rail_label", "VSS", 0),
]


def fit_limits():
    """Widths that the column plan holds: a track and a rail contact share each diffusion."""
    shared = 2 * tech.RULES["Cnt.c"] + 2 * CONT + ENDCAP + SPACE
    return {
        "wn": (shared, draw.NMOS_TOP_MAX - NMOS_BOTTOM),
        "wp": (shared, draw.PMOS_TOP - draw.PMOS_BOTTOM_MIN),
    }


def parse(params):
    limits = fit_limits()
    return {name: draw.fitted_width(params, name, limits, "fa_cmos") for name in ("wn", "wp")}


def plan(widths):
    # both rows mirror each other, with one bridge on each nmos side
    strips = draw.Strips(widths["wn"], widths["wp"], bridges=1)
    return draw.Plan(COLUMNS, START, strips, strips, WIDTH_SITES)


def draw_cell(layout, cell, params):
    layout_plan = plan(parse(params))
    draw.draw_plan(layout_plan, layout, cell, STRAPS)
    return layout_plan.width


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
