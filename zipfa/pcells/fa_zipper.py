import math

import klayout.db as db

from zipfa import tech, template, units
from zipfa.pcells import draw
from zipfa.pcells.draw import CONT, ENDCAP, LANE_PITCH, SPACE, Column

ENCLOSURE = tech.RULES["Cnt.c"]
TO_ACTIV = tech.RULES["Cnt.e"]
PAD = tech.RULES["Cnt.d"]
EDGE_MARGIN = 0.20

# three lanes of contacts in each wide strip
THREE_LANES = 2 * ENCLOSURE + 3 * CONT + 2 * SPACE
TWO_LANES = 2 * ENCLOSURE + 2 * CONT + SPACE
ONE_LANE = 2 * ENCLOSURE + CONT

# tracks between the strips: three in the n-stage row, two in the p-stage row, each ending
# one contact rule from the far strip
LOW_TRACK = TO_ACTIV + 0.03
PINS_TRACK = TO_ACTIV + 0.09
BOTTOM_BAND = round(LOW_TRACK + 2 * (LANE_PITCH + ENDCAP) + CONT + TO_ACTIV, 4)
TOP_BAND = round(PINS_TRACK + LANE_PITCH + ENDCAP + CONT + TO_ACTIV, 4)

DEFAULT = {"wn": "0.9u", "wp": "0.98u", "wp_pre": "0.5u", "wn_pre": "0.3u", "keeper_l": "2u"}


def columns(keeper_l):
    """Left to right; the bottom row is the n-stage, the top row the p-stage."""
    return [
        Column("inv", [("CO_N", "bn", "bp"), ("S_N", "tp", "tn")]),
        Column("keep", [("cb", "bp", "bp"), ("sb", "tn", "tn")], length=keeper_l),
        Column("clk", [("CLK", "bp", "bp"), ("CLK_N", "tp", "tn")]),
        # the wide gap leaves room for the CLK_N pin
        Column("a_par", [("A", "bn", "tp", ("high", 0))], gap="break"),
        Column("b_par", [("B", "bn", "tp", ("high", 1))]),
        Column("ci_par", [("CI", "bn", "tp")]),
        Column("b_ser", [("B", "bn", "tp", ("high", 1))]),
        Column("a_ser", [("A", "bn", "tp", ("high", 0))]),
        # the foot stands on its own diffusion, under the last series pmos
        Column("foot", [("CLK", "bn", "bn"), ("CI", "tp", "tp")], gap="break"),
        Column("con", [("CO_N", "bp", "tp")]),
    ]


def fit_limits():
    """Width ranges of the plan, each with the other widths at their least."""
    nmos_top_max, pmos_top, pmos_min = draw.NMOS_TOP_MAX, draw.PMOS_TOP, draw.PMOS_BOTTOM_MIN
    bottom_nmos = draw.Strips(TWO_LANES, ONE_LANE, bridges=0).nmos[0]
    top_nmos = draw.Strips(ONE_LANE, THREE_LANES, bridges=2).nmos[0]
    return {
        "wn": (TWO_LANES, nmos_top_max - bottom_nmos),
        "wp_pre": (ONE_LANE, pmos_top - (bottom_nmos + TWO_LANES + BOTTOM_BAND)),
        "wn_pre": (ONE_LANE, ONE_LANE + 0.04),
        "wp": (THREE_LANES, min(pmos_top - pmos_min, pmos_top - (top_nmos + ONE_LANE + TOP_BAND))),
    }


def check_fit(values):
    """The tracks between the strips of each row must fit with the widths taken together."""
    bottom = draw.Strips(values["wn"], values["wp_pre"], bridges=0)
    top = draw.Strips(values["wn_pre"], values["wp"], bridges=2)
    if bottom.pmos[0] - bottom.nmos[1] < BOTTOM_BAND - 1e-9:
        raise ValueError(f"wn = {values['wn']:.3f} um and wp_pre = {values['wp_pre']:.3f} um leave "
                         f"less than {BOTTOM_BAND:.2f} um for the n-stage tracks")
    if top.pmos[0] - top.nmos[1] < TOP_BAND - 1e-9:
        raise ValueError(f"wp = {values['wp']:.3f} um and wn_pre = {values['wn_pre']:.3f} um leave "
                         f"less than {TOP_BAND:.2f} um for the p-stage tracks")


def parse(params):
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"fa_zipper has no parameters {unknown}")
    limits = fit_limits()
    values = {name: draw.fitted_width(params, name, limits, "fa_zipper")
              for name in ("wn", "wp", "wp_pre", "wn_pre")}
    keeper = units.length_um(params["keeper_l"], "keeper_l")
    if keeper < tech.MIN_LENGTH - 1e-9:
        raise ValueError(f"keeper_l = {params['keeper_l']!r} is below the kit's minimum gate length "
                         f"of {tech.MIN_LENGTH} um (rule Gat.a)")
    if abs(draw.snap(keeper + 1e-9) - keeper) > 1e-9:
        raise ValueError(f"keeper_l = {params['keeper_l']!r} is off the {tech.GRID} um grid")
    values["keeper_l"] = keeper
    check_fit(values)
    return values


def plan(values):
    bottom = draw.Strips(values["wn"], values["wp_pre"], bridges=0)
    top = draw.Strips(values["wn_pre"], values["wp"], bridges=2)
    start = draw.EDGE_X + CONT + tech.RULES["Cnt.f"]
    cells = columns(values["keeper_l"])
    probe = draw.Plan(cells, start, bottom, top, 1)
    right = probe.x(("gap", "con", CONT + SPACE + CONT))
    sites = math.ceil(round((right + EDGE_MARGIN) / template.SITE_WIDTH, 6))
    return draw.Plan(cells, start, bottom, top, sites)


def heights(cell_plan):
    """Track heights in each row's own coordinates."""
    bottom = cell_plan.rows["bottom"]
    top = cell_plan.rows["top"]
    low = round(bottom.nmos[1] + LOW_TRACK, 4)
    upper = round(top.nmos[1] + PINS_TRACK, 4)
    return {
        "q": low, "cb": low, "co": round(low + LANE_PITCH + ENDCAP, 4),
        "clk": round(low + 2 * (LANE_PITCH + ENDCAP), 4),
        "pins": upper, "sn": round(upper + LANE_PITCH + ENDCAP, 4),
        "sb": round(template.RAIL_WIDTH / 2 + SPACE, 4),
        "sb_wire": round(template.RAIL_WIDTH / 2 + SPACE - PAD, 4),
        "pin_edge": round(template.RAIL_WIDTH / 2 + SPACE, 4),
        "vdd_edge": round(template.ROW_HEIGHT - template.RAIL_WIDTH / 2 - SPACE, 4),
    }


def straps(cell_plan):
    y = heights(cell_plan)
    top_rows = cell_plan.rows["top"]
    pad_low = round(y["cb"] - PAD, 4)
    bottom_pmos_edge = round(cell_plan.rows["bottom"].pmos[0] - tech.RULES["Gat.c"], 4)
    bottom_nmos_edge = round(cell_plan.rows["bottom"].nmos[1] + tech.RULES["Gat.c"], 4)
    tn_edge = round(top_rows.nmos[0] - tech.RULES["Gat.c"], 4)
    tp_edge = round(top_rows.pmos[0] - tech.RULES["Gat.c"], 4)
    clk_pin = ("gap", "clk", CONT + SPACE)
    sn_pin = ("gap", "con", CONT + SPACE)
    n_end = ("gap", "clk", CONT + ENCLOSURE)
    return [
        # n-stage: inverter, precharge and keeper of CO_N
        ("bottom", "full", ("before", "inv")),
        ("bottom", "rails", ("gap", "inv")),
        ("bottom", "strap", "p", ("gap", "keep"), y["co"]),
        ("bottom", "rails", ("gap", "clk"), None, "full"),
        ("bottom", "activ", ("before", "inv", -ENCLOSURE), ("gap", "inv", CONT + ENCLOSURE), ("n",)),
        ("bottom", "activ", ("before", "inv", -ENCLOSURE), ("gap", "clk", CONT + ENCLOSURE), ("p",)),
        # bridge network: p and the foot node f share the far lane, q rises to its track
        ("bottom", "lane", "n", 1, [("before", "a_par"), ("gap", "ci_par")]),
        ("bottom", "lane", "n", 1, [("gap", "b_ser"), ("before", "foot")]),
        ("bottom", "riser", "n", 0, ("gap", "a_par"), y["co"]),
        ("bottom", "riser", "n", 0, ("gap", "b_par"), y["q"]),
        ("bottom", "riser", "n", 0, ("gap", "a_ser"), y["q"]),
        ("bottom", "track", y["q"], ("gap", "b_par"), ("gap", "a_ser", CONT)),
        ("bottom", "activ", ("before", "a_par", -ENCLOSURE), ("gap", "a_ser", CONT + ENCLOSURE), ("n",)),
        ("bottom", "rails", ("gap", "foot"), "full", None),
        ("bottom", "activ", ("before", "foot", -ENCLOSURE), ("gap", "foot", CONT + ENCLOSURE), ("n",)),
        # keeper gate, CO_N and the clock
        ("bottom", "extend", "keep", pad_low, bottom_pmos_edge),
        ("bottom", "pickup", "keep", y["cb"]),
        ("bottom", "track", y["cb"], ("before", "inv"), ("pickup", "keep", CONT + ENDCAP)),
        ("bottom", "tap", "inv", y["co"], "right"),
        ("bottom", "extend", "con", round(y["co"] - PAD, 4), bottom_pmos_edge),
        ("bottom", "pickup", "con", y["co"]),
        ("bottom", "track", y["co"], ("left", "inv", PAD), ("pickup", "con", CONT + ENDCAP)),
        ("bottom", "extend", "clk", round(y["clk"] - PAD, 4), bottom_pmos_edge),
        ("bottom", "tap", "clk", y["clk"], "right"),
        ("bottom", "extend", "foot", bottom_nmos_edge, round(y["clk"] + CONT + PAD, 4)),
        ("bottom", "pickup", "foot", y["clk"]),
        ("bottom", "track", y["clk"], ("left", "clk", PAD), ("pickup", "foot", CONT + ENDCAP)),
        ("bottom", "pin", "CLK", ("gap", "a_par"), y["clk"], y["vdd_edge"]),
        ("bottom", "pin", "CO_N", ("pickup", "con"), y["co"], y["vdd_edge"]),
        ("bottom", "rail_label", "VSS", 0),
        ("bottom", "rail_label", "VDD", template.ROW_HEIGHT),
        # p-stage: inverter, predischarge and keeper of S_N
        ("top", "full", ("before", "inv")),
        ("top", "wire", ("before", "inv"), y["sb"], ("nmos", "low", ENCLOSURE)),
        ("top", "poly_pad", ("before", "inv"), y["sb"]),
        ("top", "poly_wire", ("before", "inv", -PAD), ("right", "keep"), y["sb_wire"]),
        ("top", "extend", "keep", y["sb_wire"], tn_edge),
        ("top", "rails", ("gap", "inv")),
        ("top", "strap", "n", ("gap", "keep"), y["sn"]),
        ("top", "rails", ("gap", "clk"), "full", None),
        ("top", "activ", ("before", "inv", -ENCLOSURE), n_end, ("n",)),
        # p network, h on the middle lane and m on the far one
        ("top", "lane", "p", 1, [("gap", "clk"), ("gap", "b_par")]),
        ("top", "lane", "p", 2, [("gap", "a_par"), ("gap", "ci_par"), ("gap", "con")]),
        ("top", "riser", "p", 0, ("gap", "foot"), y["sn"]),
        ("top", "activ", ("before", "inv", -ENCLOSURE), ("gap", "con", CONT + ENCLOSURE), ("p",)),
        # S_N, the clock and the inputs
        ("top", "tap", "inv", y["sn"], "right"),
        ("top", "track", y["sn"], ("left", "inv", PAD), (sn_pin[0], sn_pin[1], sn_pin[2] + CONT)),
        ("top", "pin", "S_N", sn_pin, y["pin_edge"], y["sn"] + CONT),
        ("top", "tap", "clk", y["pins"], "right"),
        ("top", "track", y["pins"], ("left", "clk", PAD), (clk_pin[0], clk_pin[1], clk_pin[2] + CONT)),
        ("top", "pin", "CLK_N", clk_pin, y["pin_edge"], y["pins"] + CONT),
        ("top", "tap", "a_par", y["pins"]),
        ("top", "pin", "A", ("pickup", "a_par"), y["pin_edge"], y["pins"] + CONT),
        ("top", "tap", "b_par", y["pins"]),
        ("top", "pin", "B", ("pickup", "b_par"), y["pin_edge"], y["pins"] + CONT),
        ("top", "extend", "ci_par", round(y["pins"] - PAD, 4), tp_edge),
        ("top", "tap", "ci_par", y["pins"]),
        ("top", "extend", "foot", round(y["pins"] - PAD, 4), tp_edge),
        ("top", "tap", "foot", y["pins"]),
        ("top", "track", y["pins"], ("pickup", "ci_par"), ("pickup", "foot", CONT)),
        ("top", "pin", "CI", ("pickup", "ci_par"), y["pin_edge"], y["pins"] + CONT),
        ("top", "rail_label", "VSS", 0),
    ]


def draw_cell(layout, cell, params):
    cell_plan = plan(parse(params))
    draw.draw_plan(cell_plan, layout, cell, straps(cell_plan))
    return cell_plan.width


class FullAdderZipper(db.PCellDeclarationHelper):
    """Zipper NP-CMOS full adder with keepers on the double-height template."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, "n-stage NMOS width", default=DEFAULT["wn"])
        self.param("wp", self.TypeString, "p-stage PMOS width", default=DEFAULT["wp"])
        self.param("wp_pre", self.TypeString, "precharge row PMOS width", default=DEFAULT["wp_pre"])
        self.param("wn_pre", self.TypeString, "predischarge row NMOS width", default=DEFAULT["wn_pre"])
        self.param("keeper_l", self.TypeString, "keeper gate length", default=DEFAULT["keeper_l"])

    @staticmethod
    def validate(params):
        parse(params)

    def display_text_impl(self):
        return f"fa_zipper(wn={self.wn}, wp={self.wp}, keeper_l={self.keeper_l})"

    def produce_impl(self):
        draw_cell(self.layout, self.cell, {name: getattr(self, name) for name in DEFAULT})
