import math

import klayout.db as db

from zipfa import tech, template, units
from zipfa.pcells import draw
from zipfa.pcells.draw import CONT, ENDCAP, GATE, SPACE, Column

ENCLOSURE = tech.RULES["Cnt.c"]
TO_POLY = tech.RULES["Cnt.f"]
TO_ACTIV = tech.RULES["Cnt.e"]
PAD = tech.RULES["Cnt.d"]
POLY_TO_ACTIV = tech.RULES["Gat.d"]
CAP = tech.RULES["Gat.c"]
CONTACT_PAD = CONT + 2 * ENCLOSURE
HALF_PAD = CONT / 2 + PAD
PMOS_TOP = draw.PMOS_TOP
ROW = template.ROW_HEIGHT

DEFAULT = {
    "wn": "0.9u", "wn_inv": "0.3u", "wp_inv": "0.5u", "wp_pre": "0.5u", "wm6": "2u", "wp_sense": "2u",
    "wn_sense": "0.15u", "keeper_w": "0.15u", "keeper_l": "4u", "restore_w": "0.15u", "restore_l": "0.5u",
    "carry_keeper_w": "0.3u", "carry_keeper_l": "2u",
}
WIDTHS = ("wn", "wn_inv", "wp_inv", "wp_pre", "wm6", "wp_sense", "wn_sense", "keeper_w", "restore_w",
          "carry_keeper_w")
# M6 and the sense pmos are drawn as two fingers of half their width
SPLIT = ("wm6", "wp_sense")

# bottom channel levels
LEVELS = (1.52, 1.86, 2.2, 2.54)
# top channel levels
TOP_SN, TOP_STUB = 1.54, 1.88
# input link levels
LINKS = {"A": 2.4, "B": 2.74, "CI": TOP_STUB}
# low poly wire for f
LOW_CONTACT = 0.4
LOW_PAD = (LOW_CONTACT - PAD, LOW_CONTACT + CONT + PAD)
LOW_WIRE = (template.TAP_ACTIV_HALF + POLY_TO_ACTIV, template.TAP_ACTIV_HALF + POLY_TO_ACTIV + GATE)
# pin spans
PIN_LOW, PIN_TOP = 2.375, 3.085
PIN_PICKUP = 2.87
OUTPUT_PIN_TOP = 2.245
CLOCK_PIN = (1.535, 2.245)
CLOCK_LINK = 2.3

# top row and clock gaps
TOP_GAPS = {"sna": 0.41, "sb": 0.95, "snb": 0.44, "x1": 1.45, "x2": 0.65}
CLOCK_GAP = 0.55
# the keeper's gate stops a neck and a contact pad short of sn_k, whose contact sits beside the pad
KEEPER_END = POLY_TO_ACTIV + CONTACT_PAD + 0.155
# M6's S_N contact offset
M6_MIDDLE = 0.245
LINK_SPAN = TO_POLY + CONT + ENCLOSURE + POLY_TO_ACTIV

# the widest top pmos keeps its contacts' end caps one space from the top channel stubs
TOP_PMOS_MAX = round(PMOS_TOP - (TOP_STUB + CONT + SPACE + ENDCAP - ENCLOSURE), 4)


def fit_limits():
    """Width ranges that the plan holds; each holds whatever the other widths are within theirs."""
    pad = round(CONTACT_PAD, 4)
    limits = {
        # clear of the bottom channel
        "wn": (0.69, LEVELS[0] - TO_ACTIV - draw.Strips(0.1, 0.5, bridges=0).nmos[0]),
        # above the low wire
        "wn_inv": (pad, 0.44),
        # clear of the bn track
        "wp_inv": (pad, 0.78),
        "wp_pre": (pad, PMOS_TOP - (CLOCK_LINK + GATE + POLY_TO_ACTIV)),
        "wm6": (2 * pad, 2 * TOP_PMOS_MAX),
        "wp_sense": (2 * pad, 2 * TOP_PMOS_MAX),
        "wn_sense": (tech.MIN_WIDTH, pad),
        "restore_w": (tech.MIN_WIDTH, pad),
        # clear of the channel pickups
        "keeper_w": (tech.MIN_WIDTH, PMOS_TOP - CAP - tech.RULES["Gat.b"] - (LEVELS[3] + CONT + PAD)),
        "carry_keeper_w": (pad, TOP_PMOS_MAX),
    }
    return {name: (round(low, 4), round(high, 4)) for name, (low, high) in limits.items()}


def restore_pad_gap(v):
    """Gate to S_N pad of the restoring nmos: a short gate brings its sb pickup near the pad's contact."""
    return round(max(POLY_TO_ACTIV, CONT / 2 + ENDCAP + SPACE - ENCLOSURE - v["restore_l"] / 2), 4)


def top_gaps(v):
    gaps = dict(TOP_GAPS)
    # sb pickup clear of snb
    gaps["snb"] = round(max(gaps["snb"], HALF_PAD + POLY_TO_ACTIV + CONT + ENCLOSURE + TO_POLY - v["restore_l"] / 2,
                            restore_pad_gap(v) + CONTACT_PAD + POLY_TO_ACTIV), 4)
    return gaps


def sense_end(v):
    """Offset of sn_k from co: past M6 in the top row and past the keeper's S_N pad in the bottom row."""
    top = GATE + sum(top_gaps(v).values()) + 4 * GATE + v["restore_l"] + LINK_SPAN
    return round(max(top, keeper_start() + v["keeper_l"] + KEEPER_END), 4)


def keeper_start():
    """Offset of the keeper's gate from co: co's poly, a neck and the keeper's VDD pad between."""
    return GATE + 2 * POLY_TO_ACTIV + CONTACT_PAD


def right_columns(v):
    """Offsets from ci of the carry keeper and of co2, which also clears the precharge pmos."""
    # clear of the CI link
    keeper = GATE + HALF_PAD - GATE / 2 + ENDCAP + SPACE + CONT + TO_POLY
    clock_end = GATE + CLOCK_GAP + GATE + TO_POLY + CONT + TO_POLY + GATE
    co2 = max(keeper + v["carry_keeper_l"] + TO_POLY + CONT + TO_POLY,
              clock_end + TO_POLY + CONT + ENCLOSURE + TO_ACTIV + CONT / 2 - GATE / 2)
    return round(keeper, 4), round(co2, 4)


def columns(v):
    """Left to right; bottom-only, top-only and crossing columns share one list."""
    wp_bottom = max(v["wp_inv"], v["wp_pre"])
    wp_top = top_pmos(v)
    narrow_n = ("bn", round(v["wn"] - v["wn_inv"], 4))
    keeper = ("bp", round(wp_bottom - v["keeper_w"], 4))
    carry_keeper = ("tp", round(wp_top - v["carry_keeper_w"], 4))
    gaps = top_gaps(v)
    keeper_column, co2 = right_columns(v)
    return [
        # carry up from the bridge
        Column("co", [("CO", "bp", "tp")]),
        # sense inverter, restoring nmos, M6
        Column("sna", [("S_N", "tp", "tn")], gap=gaps["sna"]),
        Column("sb", [("sb", keeper, "tn")], gap=gaps["sb"], length=v["restore_l"]),
        Column("snb", [("S_N", "tp", "tn")], gap=gaps["snb"]),
        Column("x1", [("x", "tp", "tn")], gap=gaps["x1"]),
        Column("x2", [("x", "tp", "tn")], gap=gaps["x2"]),
        # keeper and bridge network
        Column("sn_k", [("S_N", "bp", "tp")], gap=("at", "co", sense_end(v))),
        Column("keep", [("sb", keeper, "bp")], gap=("at", "sn_k", -(v["keeper_l"] + KEEPER_END)),
               length=v["keeper_l"]),
        Column("an1", [("an", "bn", "bn")], gap=("at", "sn_k", -3.15)),
        Column("bn1", [("bn", "bn", "bn")]),
        Column("cn", [("cn", "bn", "bn")]),
        Column("bn2", [("bn", "bn", "bn")]),
        Column("an2", [("an", "bn", "bn")]),
        # input inverters
        Column("ci_inv", [("CI", narrow_n, "tp")], gap=("at", "sn_k", GATE + 0.7)),
        Column("b_inv", [("B", narrow_n, "tp")], gap="break"),
        Column("a_inv", [("A", narrow_n, "tp")]),
        Column("sn", [("S_N", "bp", "tp")], gap=0.52),
        # series and parallel devices
        Column("a", [("A", "bn", "tn")], gap=0.52),
        Column("b", [("B", "bn", "tn")]),
        Column("ci", [("CI", "bn", "tn")]),
        # foot, precharge and carry keeper
        Column("clk", [("CLK", "bn", "bp")], gap=CLOCK_GAP),
        Column("clk2", [("CLK", "bp", "bp")]),
        Column("cbk", [("cb", carry_keeper, "tp")], gap=("at", "ci", keeper_column), length=v["carry_keeper_l"]),
        Column("co2", [("CO", "bp", "tn")], gap=("at", "ci", co2)),
    ]


def top_pmos(v):
    return max(v["wm6"] / 2, v["wp_sense"] / 2, v["wp_inv"], v["carry_keeper_w"])


def plan(v):
    bottom = draw.Strips(v["wn"], max(v["wp_inv"], v["wp_pre"]), bridges=0)
    top = draw.Strips(v["wn"], top_pmos(v), bridges=0)
    start = draw.EDGE_X + CONT + TO_POLY
    cells = columns(v)
    probe = draw.Plan(cells, start, bottom, top, 1)
    right = probe.x(("gap", "co2", CONT + SPACE + CONT)) + 0.2
    sites = math.ceil(round(right / template.SITE_WIDTH, 6))
    return draw.Plan(cells, start, bottom, top, sites)


def bottom_straps(p, v):
    s = p.rows["bottom"]
    n_top = s.nmos[1]
    lane0, lane1 = s.lane("n", 0), s.lane("n", 1)
    co, an, bn, cn = LEVELS
    narrow_low = round(n_top - v["wn_inv"], 4)
    rail_contact = round(PMOS_TOP - ENCLOSURE - CONT, 4)
    inverter_p = round(PMOS_TOP - v["wp_inv"], 4)
    precharge_p = round(PMOS_TOP - v["wp_pre"], 4)
    keep_pad = round(PMOS_TOP - CONTACT_PAD, 4)
    keep_low = round(PMOS_TOP - v["keeper_w"], 4)
    straps = []

    def pickup(column, level, low=n_top):
        straps.append(("bottom", "extend", column, low, round(level + CONT + PAD, 4)))
        straps.append(("bottom", "pickup", column, level))

    # bridge network
    straps += [
        ("bottom", "activ", ("before", "an1", -ENCLOSURE), ("gap", "an2", CONT + ENCLOSURE), ("n",)),
        ("bottom", "lane", "n", 1, [("before", "an1"), ("gap", "cn")]),
        ("bottom", "riser", "n", 0, ("gap", "an1"), co),
        ("bottom", "riser", "n", 0, ("gap", "bn1"), co),
        ("bottom", "riser", "n", 0, ("gap", "an2"), co),
        ("bottom", "track", co, ("gap", "bn1", -ENDCAP), ("gap", "an2", CONT + ENDCAP)),
        ("bottom", "track", co, ("pickup", "co", -ENDCAP), ("gap", "an1", CONT + ENDCAP)),
        ("bottom", "extend", "co", co - PAD, s.pmos[0]),
        ("bottom", "pickup", "co", co),
    ]
    pickup("an1", an)
    pickup("an2", an)
    pickup("bn1", bn)
    pickup("bn2", bn)
    pickup("cn", cn)

    # f under the inverters
    f_left = ("gap", "an2", 0.44)
    f_right = ("gap", "a_inv", 0.39)
    straps += [
        ("bottom", "lane", "n", 1, [("gap", "bn2")]),
        ("bottom", "track", lane1, ("gap", "bn2", -ENDCAP), (f_left[0], f_left[1], f_left[2] + CONT + ENDCAP)),
        ("bottom", "metal", (f_left[0], f_left[1], f_left[2] - ENDCAP), (f_left[0], f_left[1], f_left[2] + CONT + ENDCAP),
         LOW_CONTACT, lane1 + CONT),
        ("bottom", "poly_pad", f_left, LOW_CONTACT),
        ("bottom", "poly", (f_left[0], f_left[1], f_left[2] - PAD), (f_right[0], f_right[1], f_right[2] + CONT + PAD),
         LOW_WIRE[0], LOW_WIRE[1]),
        ("bottom", "poly", (f_left[0], f_left[1], f_left[2] - PAD), (f_left[0], f_left[1], f_left[2] + CONT + PAD),
         LOW_WIRE[0], LOW_PAD[1]),
        ("bottom", "poly", (f_right[0], f_right[1], f_right[2] - PAD), (f_right[0], f_right[1], f_right[2] + CONT + PAD),
         LOW_WIRE[0], LOW_PAD[1]),
        ("bottom", "poly_pad", f_right, LOW_CONTACT),
        ("bottom", "metal", (f_right[0], f_right[1], f_right[2] - ENDCAP),
         (f_right[0], f_right[1], f_right[2] + CONT + ENDCAP), LOW_CONTACT, lane1 + CONT),
        ("bottom", "lane", "n", 1, [("gap", "ci")]),
        ("bottom", "track", lane1, (f_right[0], f_right[1], f_right[2] - ENDCAP), ("gap", "ci", CONT + ENDCAP)),
    ]

    # S_N keeper
    k_left = ("left", "keep", -(POLY_TO_ACTIV + ENCLOSURE + CONT))
    k_right = ("right", "keep", POLY_TO_ACTIV + ENCLOSURE)
    straps += [
        ("bottom", "diffusion", ("left", "keep", -POLY_TO_ACTIV), ("right", "keep", POLY_TO_ACTIV), keep_low, PMOS_TOP),
        ("bottom", "diffusion", ("left", "keep", -(POLY_TO_ACTIV + CONTACT_PAD)), ("left", "keep", -POLY_TO_ACTIV),
         keep_pad, PMOS_TOP),
        ("bottom", "diffusion", ("right", "keep", POLY_TO_ACTIV), ("right", "keep", POLY_TO_ACTIV + CONTACT_PAD),
         keep_pad, PMOS_TOP),
        ("bottom", "spot", k_left, rail_contact),
        ("bottom", "wire", k_left, rail_contact - ENDCAP, ROW),
        ("bottom", "spot", k_right, rail_contact),
        ("bottom", "pickup", "sn_k", rail_contact),
        ("bottom", "track", rail_contact, (k_right[0], k_right[1], k_right[2] - ENDCAP), ("pickup", "sn_k", CONT + ENDCAP)),
    ]

    # input inverters
    def inverter(column, level, jumper, out_side="before"):
        out = (out_side, column)
        rail = ("gap" if out_side == "before" else "before", column)
        p_out = round(inverter_p + ENCLOSURE, 4)
        straps.extend([
            ("bottom", "diffusion", ("before", column, -ENCLOSURE), ("gap", column, CONT + ENCLOSURE),
             narrow_low, n_top),
            ("bottom", "diffusion", ("before", column, -ENCLOSURE), ("gap", column, CONT + ENCLOSURE),
             inverter_p, PMOS_TOP),
            ("bottom", "spot", out, lane0),
            ("bottom", "spot", rail, lane0),
            ("bottom", "wire", rail, 0, lane0 + CONT + ENDCAP),
            ("bottom", "spot", rail, rail_contact),
            ("bottom", "wire", rail, rail_contact - ENDCAP, ROW),
            ("bottom", "spot", out, p_out),
        ])
        if jumper is None:
            straps.append(("bottom", "wire", out, lane0 - ENDCAP, p_out + CONT + ENDCAP))
            return
        straps.extend([
            ("bottom", "jumper", jumper, co, level),
            ("bottom", "wire", out, lane0 - ENDCAP, co + CONT),
            ("bottom", "track", co, (jumper[0], jumper[1], jumper[2] - ENDCAP), (out[0], out[1], CONT)),
            ("bottom", "wire", out, level, p_out + CONT + ENDCAP),
            ("bottom", "track", level, (jumper[0], jumper[1], jumper[2] - ENDCAP), (out[0], out[1], CONT)),
        ])

    b_jumper = ("gap", "ci_inv", (draw.GAPS["break"] - CONT) / 2)
    inverter("ci_inv", cn, f_left)
    inverter("b_inv", bn, b_jumper)
    inverter("a_inv", an, None, "gap")
    straps += [
        ("bottom", "track", an, ("pickup", "an1", -ENDCAP), ("gap", "a_inv", CONT)),
        ("bottom", "track", bn, ("pickup", "bn1", -ENDCAP), b_jumper),
        ("bottom", "track", cn, ("pickup", "cn", -ENDCAP), f_left),
    ]

    # series stack and foot
    straps += [
        ("bottom", "activ", ("before", "a", -ENCLOSURE), ("gap", "clk", CONT + ENCLOSURE), ("n",)),
        ("bottom", "riser", "n", 0, ("before", "a"), co),
        ("bottom", "extend", "sn", co - PAD, s.pmos[0]),
        ("bottom", "pickup", "sn", co),
        ("bottom", "track", co, ("pickup", "sn", -ENDCAP), ("before", "a", CONT + ENDCAP)),
        ("bottom", "rails", ("gap", "clk"), "full", None),
    ]

    # pins
    straps += [
        ("bottom", "pin", "CO", ("pickup", "co"), co, OUTPUT_PIN_TOP),
        ("bottom", "pin", "S_N", ("pickup", "sn"), co, OUTPUT_PIN_TOP),
    ]
    for name, column in (("A", "a"), ("B", "b"), ("CI", "ci")):
        straps += [
            ("bottom", "pickup", column, PIN_PICKUP),
            ("bottom", "pin", name, ("pickup", column), PIN_LOW, PIN_TOP),
        ]

    # precharge pmos
    p_out = round(precharge_p + ENCLOSURE, 4)
    straps += [
        ("bottom", "diffusion", ("before", "clk", -ENCLOSURE), ("gap", "clk2", CONT + ENCLOSURE), precharge_p, PMOS_TOP),
        ("bottom", "spot", ("before", "clk"), p_out),
        ("bottom", "wire", ("before", "clk"), an, p_out + CONT + ENDCAP),
        ("bottom", "track", an, ("pickup", "sn"), ("before", "clk", CONT)),
        ("bottom", "spot", ("gap", "clk"), rail_contact),
        ("bottom", "wire", ("gap", "clk"), rail_contact - ENDCAP, ROW),
        ("bottom", "spot", ("gap", "clk2"), p_out),
        ("bottom", "pickup", "co2", p_out),
        ("bottom", "track", p_out, ("gap", "clk2", -ENDCAP), ("pickup", "co2", CONT + ENDCAP)),
        ("bottom", "poly", ("right", "clk"), ("left", "clk2"), CLOCK_LINK, CLOCK_LINK + GATE),
        ("bottom", "extend", "clk2", an - PAD, s.pmos[0]),
        ("bottom", "pickup", "clk2", an),
        ("bottom", "pin", "CLK", ("pickup", "clk2"), CLOCK_PIN[0], CLOCK_PIN[1]),
        ("bottom", "rail_label", "VSS", 0),
        ("bottom", "rail_label", "VDD", ROW),
    ]
    return straps


def top_straps(p, v):
    t = p.rows["top"]
    n_low = t.nmos[0]
    lane0, lane1 = t.lane("n", 0), t.lane("n", 1)
    p_low = t.pmos[0]
    rail_contact = round(n_low + ENCLOSURE, 4)
    pad_top = round(n_low + CONTACT_PAD, 4)
    p_lane = round(p_low + ENCLOSURE, 4)
    straps = []

    def pickup(column, level):
        straps.append(("top", "extend", column, round(level - PAD, 4), p_low))
        straps.append(("top", "pickup", column, level))

    def rail_device(column, width, right_gap=POLY_TO_ACTIV):
        """Narrow nmos on the rail side of its strip with a contact pad at each end: VSS on the
        left, and the right end rises to the carry's level."""
        left_at = ("left", column, -(POLY_TO_ACTIV + ENCLOSURE + CONT))
        right_at = ("right", column, right_gap + ENCLOSURE)
        straps.extend([
            ("top", "diffusion", ("left", column, -POLY_TO_ACTIV), ("right", column, right_gap), n_low,
             round(n_low + width, 4)),
            ("top", "diffusion", ("left", column, -(POLY_TO_ACTIV + CONTACT_PAD)), ("left", column, -POLY_TO_ACTIV),
             n_low, pad_top),
            ("top", "diffusion", ("right", column, right_gap), ("right", column, right_gap + CONTACT_PAD),
             n_low, pad_top),
            ("top", "spot", left_at, rail_contact),
            ("top", "spot", right_at, rail_contact),
            ("top", "wire", left_at, 0, rail_contact + CONT + ENDCAP),
            ("top", "wire", right_at, rail_contact - ENDCAP, lane0 + CONT),
        ])

    def finger(column, width):
        """A pmos finger on the rail side of its strip; returns its contact span."""
        low = round(PMOS_TOP - width, 4)
        straps.append(("top", "diffusion", ("before", column, -ENCLOSURE), ("gap", column, CONT + ENCLOSURE),
                       low, PMOS_TOP))
        return round(low + ENCLOSURE, 4), round(PMOS_TOP - ENCLOSURE, 4)

    # carry up on co
    pickup("co", TOP_SN)

    # sense inverter and restoring nmos
    sense = v["wp_sense"] / 2
    span = finger("sna", sense)
    # sb joins the two sense fingers at their lowest contact, which every stack has
    sb_level = draw.stack(span[0], span[1])[0]
    finger("snb", sense)
    pad_gap = restore_pad_gap(v)
    rail_device("sna", v["wn_sense"])
    rail_device("sb", v["restore_w"], pad_gap)
    straps += [
        ("top", "pickup", "sb", lane0),
        ("top", "pickup", "snb", lane0),
        ("top", "track", lane0, ("right", "sna", POLY_TO_ACTIV + ENCLOSURE - ENDCAP), ("pickup", "sb", CONT + ENDCAP)),
        ("top", "track", lane0, ("right", "sb", pad_gap + ENCLOSURE), ("pickup", "snb", CONT + ENDCAP)),
        ("top", "stack", ("before", "sna"), span[0], span[1]),
        ("top", "wire", ("before", "sna"), span[0], ROW),
        ("top", "stack", ("gap", "snb"), span[0], span[1]),
        ("top", "wire", ("gap", "snb"), span[0], ROW),
        ("top", "stack", ("gap", "sna"), span[0], span[1]),
        ("top", "stack", ("before", "snb"), span[0], span[1]),
        ("top", "pickup", "sb", sb_level),
        ("top", "track", sb_level, ("gap", "sna", -ENDCAP), ("before", "snb", CONT + ENDCAP)),
        ("top", "pickup", "sna", TOP_STUB),
        ("top", "pickup", "snb", TOP_STUB),
    ]
    # carry and S_N jogs
    jog_sn = ("before", "x1", -(ENDCAP + SPACE + CONT + ENDCAP))
    jog_co = ("before", "x1", -(ENDCAP + SPACE + CONT + ENDCAP + CONT + SPACE + ENDCAP))
    straps += [
        ("top", "track", TOP_STUB, ("pickup", "sna", -ENDCAP), (jog_sn[0], jog_sn[1], jog_sn[2] + CONT)),
        ("top", "wire", jog_sn, TOP_SN, TOP_STUB + CONT),
        ("top", "track", TOP_SN, ("pickup", "co", -ENDCAP), (jog_co[0], jog_co[1], jog_co[2] + CONT)),
        ("top", "wire", jog_co, lane0, TOP_SN + CONT),
    ]

    # diode-connected M6
    middle = ("right", "x1", M6_MIDDLE)
    m6 = v["wm6"] / 2
    low = round(PMOS_TOP - m6, 4)
    m6_span = (round(low + ENCLOSURE, 4), round(PMOS_TOP - ENCLOSURE, 4))
    straps += [
        ("top", "diffusion", ("before", "x1", -ENCLOSURE), ("gap", "x2", CONT + ENCLOSURE), low, PMOS_TOP),
        ("top", "stack", ("before", "x1"), m6_span[0], m6_span[1]),
        ("top", "stack", ("gap", "x2"), m6_span[0], m6_span[1]),
        ("top", "stack", middle, m6_span[0], m6_span[1]),
        ("top", "wire", ("before", "x1"), TOP_STUB, m6_span[0] + CONT),
        ("top", "wire", ("gap", "x2"), TOP_STUB, m6_span[0] + CONT),
        ("top", "wire", middle, TOP_SN, m6_span[0] + CONT),
        ("top", "track", TOP_STUB, ("before", "x1", -ENDCAP), ("pickup", "x1", CONT + ENDCAP)),
        ("top", "track", TOP_STUB, ("pickup", "x2", -ENDCAP), ("gap", "x2", CONT + ENDCAP)),
        ("top", "pickup", "x1", TOP_STUB),
        ("top", "pickup", "x2", TOP_STUB),
        ("top", "pickup", "x1", lane1),
        ("top", "pickup", "x2", lane1),
    ]
    pickup("sn_k", TOP_SN)
    pickup("sn", TOP_SN)
    straps += [
        ("top", "track", TOP_SN, (jog_sn[0], jog_sn[1], jog_sn[2] - ENDCAP), ("pickup", "sn", CONT + ENDCAP)),
        ("top", "track", lane0, (jog_co[0], jog_co[1], jog_co[2] - ENDCAP), ("gap", "ci", CONT + ENDCAP)),
        ("top", "track", lane1, ("pickup", "x1", -ENDCAP), ("gap", "b", CONT + ENDCAP)),
    ]

    # input links
    for inverter, column, name in (("a_inv", "a", "A"), ("b_inv", "b", "B"), ("ci_inv", "ci", "CI")):
        straps += [
            ("top", "extend", inverter, round(LINKS[name] - PAD, 4), p_low),
            ("top", "pickup", inverter, LINKS[name]),
            ("top", "pickup", column, LINKS[name]),
            ("top", "track", LINKS[name], ("pickup", inverter, -ENDCAP), ("pickup", column, CONT + ENDCAP)),
        ]

    # parallel devices
    straps += [
        ("top", "activ", ("before", "a", -ENCLOSURE), ("gap", "ci", CONT + ENCLOSURE), ("n",)),
        ("top", "contact", "n", 1, ("before", "a")),
        ("top", "contact", "n", 1, ("gap", "b")),
        ("top", "contact", "n", 0, ("gap", "a")),
        ("top", "contact", "n", 0, ("gap", "ci")),
        ("top", "wire", ("gap", "ci"), lane0, TOP_SN + CONT),
    ]

    # carry keeper and its inverter
    cb_out = ("gap", "co2", CONT + SPACE)
    # a short keeper takes its gate contact right of centre, one space from the carry's contact
    cb_gate = round(max(v["carry_keeper_l"] / 2 - CONT / 2, SPACE + ENDCAP - TO_POLY), 4)
    straps += [
        ("top", "diffusion", ("before", "cbk", -ENCLOSURE), ("gap", "cbk", CONT), p_low,
         round(p_low + v["carry_keeper_w"], 4)),
        ("top", "diffusion", ("gap", "cbk"), ("gap", "co2", CONT + ENCLOSURE), p_low, round(p_low + v["wp_inv"], 4)),
        ("top", "spot", ("before", "cbk"), p_lane),
        ("top", "wire", ("before", "cbk"), TOP_SN, p_lane + CONT + ENDCAP),
        ("top", "spot", ("gap", "cbk"), p_lane),
        ("top", "wire", ("gap", "cbk"), p_lane - ENDCAP, ROW),
        ("top", "spot", ("gap", "co2"), p_lane),
        ("top", "track", TOP_SN, ("gap", "ci"), ("pickup", "co2", CONT + ENDCAP)),
        ("top", "diffusion", ("before", "co2", -ENCLOSURE), ("gap", "co2", CONT + ENCLOSURE), n_low,
         round(n_low + v["wn_inv"], 4)),
        ("top", "spot", ("before", "co2"), rail_contact),
        ("top", "wire", ("before", "co2"), 0, rail_contact + CONT + ENDCAP),
        ("top", "spot", ("gap", "co2"), rail_contact),
        ("top", "track", rail_contact, ("gap", "co2", -ENDCAP), (cb_out[0], cb_out[1], cb_out[2] + CONT)),
        ("top", "wire", cb_out, rail_contact, p_lane + CONT),
        ("top", "track", p_lane, ("gap", "co2", -ENDCAP), (cb_out[0], cb_out[1], cb_out[2] + CONT)),
        ("top", "extend", "cbk", round(TOP_STUB - PAD, 4), p_low),
        ("top", "poly", ("left", "cbk", cb_gate - PAD), ("left", "cbk", cb_gate + CONT + PAD), TOP_STUB - PAD,
         TOP_STUB + CONT + PAD),
        ("top", "spot", ("left", "cbk", cb_gate), TOP_STUB),
        ("top", "track", TOP_STUB, ("left", "cbk", cb_gate - ENDCAP), (cb_out[0], cb_out[1], cb_out[2] + CONT)),
        ("top", "pickup", "co2", TOP_SN),
        ("top", "rail_label", "VSS", 0),
    ]
    return straps


def straps(p, v):
    return bottom_straps(p, v) + top_straps(p, v)


def length(params, name, least):
    value = units.length_um(params[name], name)
    if value < tech.MIN_LENGTH - 1e-9:
        raise ValueError(f"{name} = {params[name]!r} is below the kit's minimum gate length "
                         f"of {tech.MIN_LENGTH} um (rule Gat.a)")
    if abs(draw.snap(value + 1e-9) - value) > 1e-9:
        raise ValueError(f"{name} = {params[name]!r} is off the {tech.GRID} um grid")
    if value < least - 1e-9:
        raise ValueError(f"{name} = {params[name]!r} does not fit the fa_multi layout, which needs "
                         f"at least {least:.2f} um")
    return value


def parse(params):
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"fa_multi has no parameters {unknown}")
    limits = fit_limits()
    values = {name: draw.fitted_width(params, name, limits, "fa_multi") for name in WIDTHS}
    for name in SPLIT:
        if abs(draw.snap(values[name] / 2 + 1e-9) - values[name] / 2) > 1e-9:
            raise ValueError(f"{name} = {params[name]!r} is drawn as two fingers, and half of it is off "
                             f"the {tech.GRID} um grid")
    values["restore_l"] = length(params, "restore_l", tech.MIN_LENGTH)
    values["carry_keeper_l"] = length(params, "carry_keeper_l", tech.MIN_LENGTH)
    values["keeper_l"] = length(params, "keeper_l", keeper_least(values))
    return values


def keeper_least(v):
    """The keeper's gate must reach under the sb column, which carries sb down to it."""
    sb_left = GATE + top_gaps(v)["sna"] + GATE + top_gaps(v)["sb"]
    top = GATE + sum(top_gaps(v).values()) + 4 * GATE + v["restore_l"] + LINK_SPAN
    return round(max(tech.MIN_LENGTH, top - KEEPER_END - sb_left), 4)


def draw_cell(layout, cell, params):
    v = parse(params)
    cell_plan = plan(v)
    draw.draw_plan(cell_plan, layout, cell, straps(cell_plan, v))
    return cell_plan.width


class FullAdderMulti(db.PCellDeclarationHelper):
    """Multi-output dynamic full adder with keepers and a restoring nmos on the double-height template."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, "network NMOS width", default=DEFAULT["wn"])
        self.param("wn_inv", self.TypeString, "inverter NMOS width", default=DEFAULT["wn_inv"])
        self.param("wp_inv", self.TypeString, "inverter PMOS width", default=DEFAULT["wp_inv"])
        self.param("wp_pre", self.TypeString, "precharge PMOS width", default=DEFAULT["wp_pre"])
        self.param("wm6", self.TypeString, "M6 width", default=DEFAULT["wm6"])
        self.param("wp_sense", self.TypeString, "S_N sense inverter PMOS width", default=DEFAULT["wp_sense"])
        self.param("wn_sense", self.TypeString, "S_N sense inverter NMOS width", default=DEFAULT["wn_sense"])
        self.param("keeper_w", self.TypeString, "S_N keeper width", default=DEFAULT["keeper_w"])
        self.param("keeper_l", self.TypeString, "S_N keeper gate length", default=DEFAULT["keeper_l"])
        self.param("restore_w", self.TypeString, "restoring NMOS width", default=DEFAULT["restore_w"])
        self.param("restore_l", self.TypeString, "restoring NMOS gate length", default=DEFAULT["restore_l"])
        self.param("carry_keeper_w", self.TypeString, "CO keeper width", default=DEFAULT["carry_keeper_w"])
        self.param("carry_keeper_l", self.TypeString, "CO keeper gate length", default=DEFAULT["carry_keeper_l"])

    @staticmethod
    def validate(params):
        plan(parse(params))

    def display_text_impl(self):
        return f"fa_multi(wn={self.wn}, wm6={self.wm6}, keeper_l={self.keeper_l})"

    def produce_impl(self):
        draw_cell(self.layout, self.cell, {name: getattr(self, name) for name in DEFAULT})
