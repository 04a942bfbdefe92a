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
POLY_SPACE = tech.RULES["Gat.b"]
ACTIV_SPACE = tech.RULES["Act.b"]
CONTACT_PAD = CONT + 2 * ENCLOSURE
POLY_PAD = CONT + 2 * PAD
PMOS_TOP = draw.PMOS_TOP
ROW = template.ROW_HEIGHT

DEFAULT = {
    "wn": "0.7u", "wn_inv": "0.3u", "wp_inv": "0.3u", "wp_pre": "0.3u", "wm6": "0.3u", "wn_sense": "0.3u",
    "wp_sense": "0.3u", "wn_out": "0.7u", "wp_out": "0.7u", "keeper_w": "0.15u", "keeper_l": "0.5u",
    "carry_keeper_w": "0.3u", "carry_keeper_l": "1u",
}
WIDTHS = ("wn", "wn_inv", "wp_inv", "wp_pre", "wm6", "wn_sense", "wp_sense", "wn_out", "wp_out", "keeper_w",
          "carry_keeper_w")
LENGTHS = ("keeper_l", "carry_keeper_l")

# bottom channel levels: carry and q, an, bn, cn
LEVELS = (1.52, 1.86, 2.2, 2.54)
# low poly wire for f
LOW_CONTACT = 0.4
LOW_PAD = (LOW_CONTACT - PAD, LOW_CONTACT + CONT + PAD)
LOW_WIRE = (template.TAP_ACTIV_HALF + POLY_TO_ACTIV, template.TAP_ACTIV_HALF + POLY_TO_ACTIV + GATE)
# input pins, and the clock pin above the foot
PIN_LOW, PIN_TOP = 2.375, 3.085
PIN_PICKUP = 2.87
CLOCK_PICKUP = 2.48
CLOCK_LINK = 2.1
# top channel levels: c and sb, x, sn, and the top of the sb jumper
TOP_LOW, TOP_X, TOP_SN, TOP_JUMP = 1.32, 1.66, 2.0, 2.34
# input link levels
LINKS = {"A": 2.4, "B": 2.74, "CI": 1.88}

# a contact moved clear of the metal of a pin or pickup beside it
CLEAR = 0.085
OUTPUT_CLEAR = 0.14
# a poly jumper between two gate columns, right of a pickup pad on the first
PAD_OVERHANG = round((POLY_PAD - GATE) / 2, 4)
JUMPER_GAP = round(2 * POLY_SPACE + POLY_PAD + PAD_OVERHANG + 0.04, 4)
# the contact beside a gate narrower than its contact pad keeps the pad clear of the poly
NARROW_SHIFT = round(2 * POLY_TO_ACTIV - TO_POLY, 4)
NARROW_GAP = round(TO_POLY + CONT + 2 * POLY_TO_ACTIV, 4)
# a column that passes a strip beside another column's diffusion, its contact and the activ rules
PASS_GAP = round(TO_POLY + CONT + ENCLOSURE + POLY_TO_ACTIV, 4)


def fit_limits():
    """Width ranges that the plan holds; each holds whatever the other widths are within theirs."""
    pad = round(CONTACT_PAD, 4)
    limits = {
        # two lanes of contacts, and in the top row clear of the lowest channel level
        "wn": (0.69, TOP_LOW - TO_ACTIV - draw.Strips(0.1, 0.5, bridges=0).nmos[0]),
        # above the low wire
        "wn_inv": (pad, 0.44),
        # below the clock link and the channel levels
        "wp_inv": (pad, PMOS_TOP - (LEVELS[3] + CONT + PAD + POLY_TO_ACTIV)),
        "wp_pre": (pad, PMOS_TOP - (CLOCK_PICKUP + CONT + TO_ACTIV)),
        # top row devices narrower than their strip sit on the rail side, clear of the top channel levels
        "wm6": (pad, PMOS_TOP - (TOP_JUMP + CONT + PAD + POLY_TO_ACTIV)),
        "wn_sense": (pad, TOP_LOW - TO_ACTIV - draw.Strips(0.1, 0.5, bridges=0).nmos[0]),
        "wp_sense": (pad, PMOS_TOP - (TOP_JUMP + CONT + PAD + POLY_TO_ACTIV)),
        "wn_out": (pad, TOP_LOW - TO_ACTIV - draw.Strips(0.1, 0.5, bridges=0).nmos[0]),
        # clear of the sn level beside the sum inverter
        "wp_out": (pad, PMOS_TOP - (TOP_SN + CONT + SPACE + ENDCAP - ENCLOSURE)),
        "keeper_w": (tech.MIN_WIDTH, pad),
        "carry_keeper_w": (tech.MIN_WIDTH, pad),
    }
    return {name: (round(low, 4), round(high, 4)) for name, (low, high) in limits.items()}


def bottom_strips(v):
    return draw.Strips(v["wn"], max(v["wp_inv"], v["wp_pre"]), bridges=0)


def top_strips(v):
    return draw.Strips(max(v["wn"], v["wn_out"], v["wn_sense"]),
                       max(v["wp_out"], v["wp_sense"], v["wm6"], v["wp_pre"], v["carry_keeper_w"]), bridges=0)


def columns(v):
    """Left to right; bottom-only, top-only and crossing columns share one list."""
    narrow_n = ("bn", round(v["wn"] - v["wn_inv"], 4))
    # the gap from a column to a long keeper, or from a keeper to a column that passes its row
    return [
        # carry output stage, top row
        Column("coi", [("cb", "tp", "tn")]),
        Column("cbi", [("c", "tp", "tn")], gap=round(TO_POLY + 2 * CONT + 4 * ENCLOSURE + ACTIV_SPACE + CLEAR + ENDCAP + TO_POLY, 4)),
        Column("ck", [("cb", "tp", "tp")], gap=NARROW_GAP, length=v["carry_keeper_l"]),
        # carry up from the bridge, and the bridge network
        Column("co", [("c", "bp", "tp")], gap=round(PASS_GAP + NARROW_SHIFT, 4)),
        Column("an1", [("an", "bn", "bn")], gap=("at", "co", 0.6)),
        Column("bn1", [("bn", "bn", "bn")]),
        Column("cn", [("cn", "bn", "bn")]),
        Column("bn2", [("bn", "bn", "bn")]),
        Column("an2", [("an", "bn", "bn")]),
        # input inverters
        Column("ci_inv", [("CI", narrow_n, "tp")], gap=("at", "an2", 1.94)),
        Column("b_inv", [("B", narrow_n, "tp")], gap="break"),
        Column("a_inv", [("A", narrow_n, "tp")]),
        # series and parallel devices
        Column("a", [("A", "bn", "tn")], gap=1.17),
        Column("b", [("B", "bn", "tn")]),
        Column("ci", [("CI", "bn", "tn")]),
        # carry down to the precharge, foot and precharge
        Column("cj", [("c", "bp", "tp")], gap=0.35),
        Column("clk", [("CLK", "bn", "bp")], gap=0.71),
        Column("clk2", [("CLK", "bp", "tp")], gap=round(2 * TO_POLY + CONT + CLEAR, 4)),
        # sum output stage, top row
        Column("kx", [("sb", "tp", "tp")], gap=NARROW_GAP, length=v["keeper_l"]),
        Column("m6", [("x", "tp", "tp")], gap=NARROW_GAP),
        Column("ksn", [("sb", "tp", "tp")], gap=NARROW_GAP, length=v["keeper_l"]),
        Column("nx", [("x", "tp", "tn")], gap=NARROW_GAP),
        Column("nsn", [("sn", "bp", "tn")], gap=JUMPER_GAP),
        Column("sbo", [("sb", "tp", "tn")], gap=NARROW_GAP),
    ]


def plan(v):
    bottom, top = bottom_strips(v), top_strips(v)
    # the CO contact stands clear of the first column's pickup
    start = draw.EDGE_X + CONT + TO_POLY + OUTPUT_CLEAR
    cells = columns(v)
    probe = draw.Plan(cells, start, bottom, top, 1)
    right = probe.x(("gap", "sbo", OUTPUT_CLEAR + CONT)) + ENCLOSURE + 0.2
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
    p_out = round(precharge_p + ENCLOSURE, 4)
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

    # input inverters
    def inverter(column, level, jumper, out_side="before"):
        out = (out_side, column)
        rail = ("gap" if out_side == "before" else "before", column)
        p_contact = round(inverter_p + ENCLOSURE, 4)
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
            ("bottom", "spot", out, p_contact),
        ])
        if jumper is None:
            straps.append(("bottom", "wire", out, lane0 - ENDCAP, p_contact + CONT + ENDCAP))
            return
        straps.extend([
            ("bottom", "jumper", jumper, co, level),
            ("bottom", "wire", out, lane0 - ENDCAP, co + CONT),
            ("bottom", "track", co, (jumper[0], jumper[1], jumper[2] - ENDCAP), (out[0], out[1], CONT)),
            ("bottom", "wire", out, level, p_contact + CONT + ENDCAP),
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

    # series stack and foot; sn runs at the an level to the jumper nsn
    straps += [
        ("bottom", "activ", ("before", "a", -ENCLOSURE), ("gap", "clk", CONT + ENCLOSURE), ("n",)),
        ("bottom", "riser", "n", 0, ("before", "a"), an),
        ("bottom", "track", an, ("before", "a", -ENDCAP), ("pickup", "nsn", CONT + ENDCAP)),
        ("bottom", "rails", ("gap", "clk"), "full", None),
        ("bottom", "extend", "nsn", an - PAD, s.pmos[0]),
        ("bottom", "pickup", "nsn", an),
    ]
    for name, column in (("A", "a"), ("B", "b"), ("CI", "ci")):
        straps += [
            ("bottom", "pickup", column, PIN_PICKUP),
            ("bottom", "pin", name, ("pickup", column), PIN_LOW, PIN_TOP),
        ]

    # precharge of c and sn; the contacts beside the clock keep clear of its pin
    c_contact = ("before", "clk", -(CLEAR + ENDCAP))
    vdd_contact = ("gap", "clk", CLEAR)
    straps += [
        ("bottom", "diffusion", (c_contact[0], c_contact[1], c_contact[2] - ENCLOSURE),
         ("gap", "clk2", CONT + ENCLOSURE), precharge_p, PMOS_TOP),
        ("bottom", "spot", c_contact, p_out),
        ("bottom", "pickup", "cj", p_out),
        ("bottom", "track", p_out, ("pickup", "cj", -ENDCAP), (c_contact[0], c_contact[1], c_contact[2] + CONT + ENDCAP)),
        ("bottom", "spot", vdd_contact, rail_contact),
        ("bottom", "wire", vdd_contact, rail_contact - ENDCAP, ROW),
        ("bottom", "spot", ("gap", "clk2"), p_out),
        ("bottom", "wire", ("gap", "clk2"), an, p_out + CONT + ENDCAP),
        ("bottom", "poly", ("right", "clk"), ("left", "clk2"), CLOCK_LINK, CLOCK_LINK + GATE),
        ("bottom", "extend", "clk2", CLOCK_LINK, s.pmos[0]),
        ("bottom", "extend", "clk", CLOCK_LINK, CLOCK_PICKUP + CONT + PAD),
        ("bottom", "pickup", "clk", CLOCK_PICKUP),
        ("bottom", "pin", "CLK", ("pickup", "clk"), PIN_LOW, PIN_TOP),
        ("bottom", "rail_label", "VSS", 0),
        ("bottom", "rail_label", "VDD", ROW),
    ]
    return straps


def top_straps(p, v):
    t = p.rows["top"]
    n_low = t.nmos[0]
    p_low = t.pmos[0]
    lane0, lane1 = t.lane("n", 0), t.lane("n", 1)
    n_contact = round(n_low + ENCLOSURE, 4)
    p_contact = round(PMOS_TOP - ENCLOSURE - CONT, 4)
    pad_low = round(PMOS_TOP - CONTACT_PAD, 4)
    straps = []

    def pickup(column, level):
        """Poly from a column that ends at the pmos strip down to a level in the channel, and a
        contact there."""
        straps.append(("top", "extend", column, round(level - PAD, 4), p_low))
        straps.append(("top", "pickup", column, level))

    def output(out, rail, name):
        """An output inverter at its own widths on the rail side of both strips, its output joined
        across the channel as the pin."""
        n_span = (n_low, round(n_low + v["wn_out"], 4))
        p_span = (round(PMOS_TOP - v["wp_out"], 4), PMOS_TOP)
        first, last = sorted((out, rail), key=p.x)
        start = (*first[:2], first[2] - ENCLOSURE)
        end = (*last[:2], last[2] + CONT + ENCLOSURE)
        straps.extend([
            ("top", "diffusion", start, end, *n_span),
            ("top", "diffusion", start, end, *p_span),
            ("top", "stack", out, n_span[0] + ENCLOSURE, n_span[1] - ENCLOSURE),
            ("top", "stack", out, p_span[0] + ENCLOSURE, p_span[1] - ENCLOSURE),
            ("top", "pin", name, out, n_span[0] + ENCLOSURE, p_span[1] - ENCLOSURE),
            ("top", "stack", rail, n_span[0] + ENCLOSURE, n_span[1] - ENCLOSURE),
            ("top", "wire", rail, 0, n_span[1] - ENCLOSURE),
            ("top", "stack", rail, p_span[0] + ENCLOSURE, p_span[1] - ENCLOSURE),
            ("top", "wire", rail, p_span[0] + ENCLOSURE, ROW),
        ])

    def narrow_p(left, right, width):
        """PMOS diffusion on the rail side of the strip between two positions."""
        straps.append(("top", "diffusion", left, right, round(PMOS_TOP - width, 4), PMOS_TOP))

    def narrow_n(left, right, width):
        straps.append(("top", "diffusion", left, right, n_low, round(n_low + width, 4)))

    def vdd(at):
        straps.extend([("top", "spot", at, p_contact), ("top", "wire", at, p_contact - ENDCAP, ROW)])

    def vss(at):
        straps.extend([("top", "spot", at, n_contact), ("top", "wire", at, 0, n_contact + CONT + ENDCAP)])

    def keeper(column, width):
        """A gate narrower than its pads: contact pads at both ends, the gate on the rail side."""
        straps.extend([
            ("top", "diffusion", ("left", column, -POLY_TO_ACTIV), ("right", column, POLY_TO_ACTIV),
             round(PMOS_TOP - width, 4), PMOS_TOP),
            ("top", "diffusion", ("before", column, -(NARROW_SHIFT + ENCLOSURE)), ("left", column, -POLY_TO_ACTIV),
             pad_low, PMOS_TOP),
            ("top", "diffusion", ("right", column, POLY_TO_ACTIV), ("gap", column, NARROW_SHIFT + CONT + ENCLOSURE),
             pad_low, PMOS_TOP),
        ])

    # carry output stage: CO and cb inverters, and the keeper of c
    cb_contact = ("before", "cbi", -(CLEAR + ENDCAP))
    output(("before", "coi", -OUTPUT_CLEAR), ("gap", "coi", 0.0), "CO")
    narrow_n((cb_contact[0], cb_contact[1], cb_contact[2] - ENCLOSURE), ("gap", "cbi", CONT + ENCLOSURE), v["wn_sense"])
    narrow_p((cb_contact[0], cb_contact[1], cb_contact[2] - ENCLOSURE), ("gap", "cbi", CONT + ENCLOSURE), v["wp_sense"])
    keeper("ck", v["carry_keeper_w"])
    straps += [
        ("top", "spot", cb_contact, n_contact),
        ("top", "spot", cb_contact, p_contact),
        ("top", "wire", cb_contact, n_contact - ENDCAP, p_contact + CONT + ENDCAP),
    ]
    vss(("gap", "cbi"))
    vdd(("gap", "cbi"))
    straps += [
        ("top", "spot", ("gap", "ck", NARROW_SHIFT), p_contact),
        ("top", "wire", ("gap", "ck", NARROW_SHIFT), TOP_LOW, p_contact + CONT + ENDCAP),
        ("top", "pickup", "cbi", TOP_LOW),
        ("top", "pickup", "coi", TOP_X),
    ]
    pickup("ck", TOP_X)
    pickup("co", TOP_LOW)
    straps += [
        ("top", "track", TOP_LOW, ("pickup", "cbi", -ENDCAP), ("pickup", "co", CONT + ENDCAP)),
        ("top", "track", TOP_X, ("pickup", "coi", -ENDCAP), ("pickup", "ck", CONT + ENDCAP)),
    ]

    # carry across to the parallel group, which has x at its ends and c inside
    jog = ("before", "a", -(ENDCAP + SPACE + CONT + ENDCAP))
    straps += [
        ("top", "track", TOP_LOW, ("pickup", "co"), (jog[0], jog[1], jog[2] + CONT)),
        ("top", "wire", jog, lane0, TOP_LOW + CONT),
        ("top", "activ", ("before", "a", -ENCLOSURE), ("gap", "ci", CONT + ENCLOSURE), ("n",)),
        ("top", "contact", "n", 1, ("before", "a")),
        ("top", "contact", "n", 0, ("gap", "a")),
        ("top", "contact", "n", 1, ("gap", "b")),
        ("top", "contact", "n", 0, ("gap", "ci")),
        ("top", "track", lane0, (jog[0], jog[1], jog[2] - ENDCAP), ("gap", "ci", CONT + ENDCAP)),
        ("top", "wire", ("gap", "ci"), lane0, TOP_LOW + CONT),
        ("top", "track", TOP_LOW, ("gap", "ci"), ("pickup", "cj", CONT + ENDCAP)),
    ]
    pickup("cj", TOP_LOW)

    # input links
    for inverter, column, name in (("a_inv", "a", "A"), ("b_inv", "b", "B"), ("ci_inv", "ci", "CI")):
        straps += [
            ("top", "extend", inverter, round(LINKS[name] - PAD, 4), p_low),
            ("top", "pickup", inverter, LINKS[name]),
            ("top", "pickup", column, LINKS[name]),
            ("top", "track", LINKS[name], ("pickup", inverter, -ENDCAP), ("pickup", column, CONT + ENDCAP)),
        ]

    # x from the parallel group up to its precharge, M6 and the NAND
    x_in = ("before", "clk2")
    straps += [
        ("top", "track", lane1, ("before", "a", -ENDCAP), (x_in[0], x_in[1], CONT + ENDCAP)),
        ("top", "spot", x_in, p_contact),
        ("top", "wire", x_in, lane1, p_contact + CONT + ENDCAP),
    ]
    narrow_p((x_in[0], x_in[1], -ENCLOSURE), ("left", "kx", -POLY_TO_ACTIV), v["wp_pre"])
    vdd(("gap", "clk2"))
    keeper("kx", v["keeper_w"])
    narrow_p(("right", "kx", POLY_TO_ACTIV), ("left", "ksn", -POLY_TO_ACTIV), v["wm6"])
    keeper("ksn", v["keeper_w"])
    narrow_p(("right", "ksn", POLY_TO_ACTIV), ("before", "sbo", -ENCLOSURE), v["wp_sense"])
    x_kx = ("gap", "kx", NARROW_SHIFT)
    straps += [
        ("top", "spot", x_kx, p_contact),
        ("top", "wire", x_kx, TOP_X, p_contact + CONT + ENDCAP),
        ("top", "spot", ("gap", "m6"), p_contact),
        ("top", "wire", ("gap", "m6"), TOP_SN, p_contact + CONT + ENDCAP),
        ("top", "track", TOP_X, (x_in[0], x_in[1], -ENDCAP), ("pickup", "nx", CONT + ENDCAP)),
    ]
    vdd(("gap", "ksn", NARROW_SHIFT))
    pickup("m6", TOP_X)
    straps.append(("top", "pickup", "nx", TOP_X))

    # NAND of sn and x into sb, whose tp contact drops to the sb level on a poly jumper
    jump = ("gap", "nx", POLY_SPACE - TO_POLY + PAD + PAD_OVERHANG)
    straps += [
        ("top", "spot", jump, p_contact),
        ("top", "wire", jump, TOP_JUMP, p_contact + CONT + ENDCAP),
        ("top", "jumper", jump, TOP_LOW, TOP_JUMP),
    ]
    narrow_n(("before", "nx", -ENCLOSURE), ("gap", "nsn", CONT + ENCLOSURE), v["wn_sense"])
    straps += [
        ("top", "spot", ("before", "nx"), n_contact),
        ("top", "wire", ("before", "nx"), n_contact - ENDCAP, TOP_LOW + CONT),
    ]

    straps.append(("top", "pickup", "nsn", TOP_SN, "right"))
    straps += [("top", "track", TOP_SN, ("gap", "m6", -ENDCAP), ("left", "nsn", PAD + CONT + ENDCAP))]

    # keepers of x and sn and the output inverter, on sb
    pickup("kx", TOP_LOW)
    pickup("ksn", TOP_LOW)
    straps += [
        ("top", "pickup", "sbo", TOP_LOW),
        ("top", "track", TOP_LOW, ("pickup", "kx", -ENDCAP), ("pickup", "sbo", CONT + ENDCAP)),
    ]
    output(("gap", "sbo", OUTPUT_CLEAR), ("gap", "nsn", NARROW_SHIFT), "S_N")
    straps.append(("top", "rail_label", "VSS", 0))
    return straps


def straps(p, v):
    return bottom_straps(p, v) + top_straps(p, v)


def length(params, name):
    value = units.length_um(params[name], name)
    if value < tech.MIN_LENGTH - 1e-9:
        raise ValueError(f"{name} = {params[name]!r} is below the kit's minimum gate length "
                         f"of {tech.MIN_LENGTH} um (rule Gat.a)")
    if abs(draw.snap(value + 1e-9) - value) > 1e-9:
        raise ValueError(f"{name} = {params[name]!r} is off the {tech.GRID} um grid")
    return value


def parse(params):
    unknown = sorted(set(params) - set(DEFAULT))
    if unknown:
        raise ValueError(f"fa_multi has no parameters {unknown}")
    limits = fit_limits()
    values = {name: draw.fitted_width(params, name, limits, "fa_multi") for name in WIDTHS}
    for name in LENGTHS:
        values[name] = length(params, name)
    return values


def draw_cell(layout, cell, params):
    v = parse(params)
    cell_plan = plan(v)
    draw.draw_plan(cell_plan, layout, cell, straps(cell_plan, v))
    return cell_plan.width


class FullAdderMulti(db.PCellDeclarationHelper):
    """Multi-output dynamic full adder with keepers and static output stages on the double-height template."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, "network NMOS width", default=DEFAULT["wn"])
        self.param("wn_inv", self.TypeString, "input inverter NMOS width", default=DEFAULT["wn_inv"])
        self.param("wp_inv", self.TypeString, "input inverter PMOS width", default=DEFAULT["wp_inv"])
        self.param("wp_pre", self.TypeString, "precharge PMOS width", default=DEFAULT["wp_pre"])
        self.param("wm6", self.TypeString, "M6 width", default=DEFAULT["wm6"])
        self.param("wn_sense", self.TypeString, "NAND and cb inverter NMOS width", default=DEFAULT["wn_sense"])
        self.param("wp_sense", self.TypeString, "NAND and cb inverter PMOS width", default=DEFAULT["wp_sense"])
        self.param("wn_out", self.TypeString, "output inverter NMOS width", default=DEFAULT["wn_out"])
        self.param("wp_out", self.TypeString, "output inverter PMOS width", default=DEFAULT["wp_out"])
        self.param("keeper_w", self.TypeString, "sn and x keeper width", default=DEFAULT["keeper_w"])
        self.param("keeper_l", self.TypeString, "sn and x keeper gate length", default=DEFAULT["keeper_l"])
        self.param("carry_keeper_w", self.TypeString, "c keeper width", default=DEFAULT["carry_keeper_w"])
        self.param("carry_keeper_l", self.TypeString, "c keeper gate length", default=DEFAULT["carry_keeper_l"])

    @staticmethod
    def validate(params):
        plan(parse(params))

    def display_text_impl(self):
        return f"fa_multi(wn={self.wn}, wm6={self.wm6}, keeper_l={self.keeper_l})"

    def produce_impl(self):
        draw_cell(self.layout, self.cell, {name: getattr(self, name) for name in DEFAULT})
