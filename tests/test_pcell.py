import re
from pathlib import Path

import klayout.db as db
import pytest

from zipfa import gds, tech, template, units
from zipfa.pcells import draw, fa_cmos, fa_multi, fa_zipper

DEFAULT = {"wn": "0.72u", "wp": "1.12u"}


def entry(**params):
    return {"pcell": "fa_cmos", "params": {**DEFAULT, **params}}


def test_lengths():
    assert units.length_um("0.74u") == 0.74
    assert units.length_um("740n") == 0.74
    assert units.length_um(".5u") == 0.5


@pytest.mark.parametrize("text", ["0.7x", "0.7", "u", "0.7uu", "", "-0.7u"])
def test_garbled_length_fails(text):
    with pytest.raises(ValueError, match="is not a length"):
        units.length_um(text)


def test_width_just_below_kit_minimum_fails():
    assert units.device_width_um("0.15u") == 0.15
    with pytest.raises(ValueError, match="below the kit's minimum device width of 0.15 um"):
        units.device_width_um("0.149u")


def test_pcell_refuses_width_below_kit_minimum():
    with pytest.raises(ValueError, match="minimum device width"):
        gds.build("zipfa_fa_cmos_1", entry(wn="0.14u"))


def test_pcell_refuses_garbled_width():
    with pytest.raises(ValueError, match="not a length"):
        gds.build("zipfa_fa_cmos_1", entry(wp="0.7x"))


@pytest.mark.parametrize("name,low,high", [("wn", 0.69, 0.73), ("wp", 0.69, 1.24)])
def test_pcell_width_limits(name, low, high):
    assert fa_cmos.fit_limits()[name] == pytest.approx((low, high))
    for value in (low, high):
        fa_cmos.parse({**DEFAULT, name: f"{value}u"})
    for value in (low - 0.005, high + 0.005):
        with pytest.raises(ValueError, match="does not fit"):
            gds.build("zipfa_fa_cmos_1", entry(**{name: f"{value:.3f}u"}))


def test_pcell_refuses_unknown_parameter():
    with pytest.raises(ValueError, match="unknown parameters"):
        gds.build("zipfa_fa_cmos_1", {"pcell": "fa_cmos", "params": {"wm": "0.7u"}})


def test_cell_size_and_labels():
    layout = gds.build("zipfa_fa_cmos_1", entry())
    top = layout.top_cell()
    assert top.name == "zipfa_fa_cmos_1"
    boundary = top.bbox_per_layer(layout.layer(189, 4))
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.height() * layout.dbu == pytest.approx(template.HEIGHT)
    assert template.width_sites(boundary.width() * layout.dbu) == 12

    labels = sorted(shape.text.string for shape in top.shapes(layout.layer(8, 25)).each())
    assert labels == ["A", "B", "CI", "CO", "S", "VDD", "VSS", "VSS"]


def test_gate_count():
    layout = gds.build("zipfa_fa_cmos_1", entry())
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    gates = (poly & activ).merged()
    assert gates.count() == 28


def test_track_crossings():
    assert template.track_crossings(0.42 - 0.145, 0.84 + 0.145) == 2
    assert template.track_crossings(0.42 - 0.14, 0.84 + 0.145) == 1
    assert template.track_crossings(0.42 - 0.145, 0.84 + 0.14) == 1
    assert template.track_crossings(1.0, 0.5) == 0


def test_every_signal_pin_crosses_two_tracks():
    layout = gds.build("zipfa_fa_cmos_1", entry())
    top = layout.top_cell()
    pins = {}
    for shape in top.shapes(layout.layer(8, 2)).each():
        pins[shape.bbox()] = shape.bbox()
    labels = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(8, 25)).each()}
    for name in ("A", "B", "CI", "S", "CO"):
        box = next(b for b in pins if b.contains(db.Point(labels[name].x, labels[name].y)))
        assert template.track_crossings(box.bottom * layout.dbu, box.top * layout.dbu) >= 2, name


ZIPPER = {"wn": "0.9u", "wp": "0.98u", "wp_pre": "0.5u", "wn_pre": "0.3u", "keeper_l": "2u"}


def zipper(**params):
    return {"pcell": "fa_zipper", "params": {**ZIPPER, **params}}


def test_zipper_refuses_width_below_kit_minimum():
    with pytest.raises(ValueError, match="wn_pre = '0.149u' is below the kit's minimum device width"):
        gds.build("zipfa_fa_zipper_1", zipper(wn_pre="0.149u"))


@pytest.mark.parametrize("text", ["0.5x", "0.5", "long"])
def test_zipper_refuses_garbled_keeper_length(text):
    with pytest.raises(ValueError, match=f"keeper_l = '{text}' is not a length"):
        gds.build("zipfa_fa_zipper_1", zipper(keeper_l=text))


def test_zipper_keeper_length_limit():
    fa_zipper.parse({**ZIPPER, "keeper_l": "0.13u"})
    with pytest.raises(ValueError, match="below the kit's minimum gate length"):
        fa_zipper.parse({**ZIPPER, "keeper_l": "0.125u"})


def test_zipper_refuses_unknown_parameter():
    with pytest.raises(ValueError, match="unknown parameters"):
        gds.build("zipfa_fa_zipper_1", zipper(wk="0.5u"))
    with pytest.raises(ValueError, match=r"fa_zipper has no parameters \['wk'\]"):
        fa_zipper.parse({**ZIPPER, "wk": "0.5u"})


@pytest.mark.parametrize("name", ["wn", "wp", "wp_pre", "wn_pre"])
def test_zipper_width_limits(name):
    limits = fa_zipper.fit_limits()
    least = {**ZIPPER, **{other: f"{limits[other][0]:.3f}u" for other in limits}}
    low, high = limits[name]
    for value in (low, high):
        fa_zipper.parse({**least, name: f"{value:.3f}u"})
    for value in (low - 0.005, high + 0.005):
        with pytest.raises(ValueError, match="does not fit"):
            fa_zipper.parse({**least, name: f"{value:.3f}u"})


def test_zipper_widths_that_fit_apart_but_not_together():
    high = fa_zipper.fit_limits()["wp_pre"][1]
    with pytest.raises(ValueError, match="leave less than 1.25 um for the n-stage tracks"):
        fa_zipper.parse({**ZIPPER, "wp_pre": f"{high:.3f}u"})


def test_zipper_size_labels_and_gates():
    layout = gds.build("zipfa_fa_zipper_1", zipper())
    top = layout.top_cell()
    boundary = top.bbox_per_layer(layout.layer(189, 4))
    assert boundary.height() * layout.dbu == pytest.approx(template.HEIGHT)
    assert template.width_sites(boundary.width() * layout.dbu) == 19
    labels = sorted(shape.text.string for shape in top.shapes(layout.layer(8, 25)).each())
    assert labels == ["A", "B", "CI", "CLK", "CLK_N", "CO_N", "S_N", "VDD", "VSS", "VSS"]
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    assert (poly & activ).merged().count() == 22


def test_zipper_pins_cross_two_tracks():
    layout = gds.build("zipfa_fa_zipper_1", zipper())
    top = layout.top_cell()
    pins = [shape.bbox() for shape in top.shapes(layout.layer(8, 2)).each()]
    labels = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(8, 25)).each()}
    for name in ("A", "B", "CI", "CLK", "CLK_N", "S_N", "CO_N"):
        box = next(b for b in pins if b.contains(db.Point(labels[name].x, labels[name].y)))
        assert template.track_crossings(box.bottom * layout.dbu, box.top * layout.dbu) >= 2, name


def plan_of(columns):
    strips = draw.Strips(0.72, 1.12)
    return draw.Plan(columns, 0.6, strips, strips, 12)


def test_plan_refuses_columns_closer_than_gate_spacing():
    plan_of([draw.Column("a", [("A", "bn", "bp")]), draw.Column("b", [("B", "bn", "bp")], gap=0.18)])
    with pytest.raises(draw.PlanError, match="closer than rule Gat.b"):
        plan_of([draw.Column("a", [("A", "bn", "bp")]), draw.Column("b", [("B", "bn", "bp")], gap=0.175)])


def test_plan_refuses_unknown_row():
    with pytest.raises(draw.PlanError, match="unknown row 'bx'"):
        draw.Column("a", [("A", "bn", "bx")])


def test_plan_refuses_unknown_column_name():
    with pytest.raises(draw.PlanError, match="no column named 'z'"):
        plan_of([draw.Column("a", [("A", "bn", "bp")])]).x(("gap", "z"))


def test_pcells_position_no_shape_by_column_number():
    for path in Path("zipfa/pcells").glob("fa_*.py"):
        text = path.read_text()
        assert not re.search(r"\b(left|right|centre|gap_x|pads|columns)\[\w+\]", text), path


MULTI = {
    "wn": "0.7u", "wn_inv": "0.3u", "wp_inv": "0.3u", "wp_pre": "0.3u", "wm6": "0.3u", "wn_sense": "0.3u",
    "wp_sense": "0.3u", "wn_out": "0.7u", "wp_out": "0.7u", "keeper_w": "0.15u", "keeper_l": "0.5u",
    "carry_keeper_w": "0.3u", "carry_keeper_l": "1u",
}


def multi(**params):
    return {"pcell": "fa_multi", "params": {**MULTI, **params}}


def test_multi_defaults_are_the_library_set():
    assert fa_multi.DEFAULT == MULTI


def test_multi_refuses_unknown_parameter():
    with pytest.raises(ValueError, match="unknown parameters"):
        gds.build("zipfa_fa_multi_1", multi(wk="0.5u"))
    with pytest.raises(ValueError, match=r"fa_multi has no parameters \['wk'\]"):
        fa_multi.parse({**MULTI, "wk": "0.5u"})


@pytest.mark.parametrize("name", ["wm6", "keeper_l", "carry_keeper_l"])
@pytest.mark.parametrize("text", ["0.5x", "0.5", "long"])
def test_multi_refuses_garbled_value(name, text):
    with pytest.raises(ValueError, match=f"{name} = '{text}' is not a length"):
        gds.build("zipfa_fa_multi_1", multi(**{name: text}))


def test_multi_refuses_values_below_kit_minimum():
    with pytest.raises(ValueError, match="keeper_w = '0.149u' is below the kit's minimum device width"):
        gds.build("zipfa_fa_multi_1", multi(keeper_w="0.149u"))
    with pytest.raises(ValueError, match="keeper_l = '0.125u' is below the kit's minimum gate length"):
        gds.build("zipfa_fa_multi_1", multi(keeper_l="0.125u"))


def test_multi_refuses_values_off_the_grid():
    with pytest.raises(ValueError, match="carry_keeper_l = '1.002u' is off the 0.005 um grid"):
        fa_multi.parse({**MULTI, "carry_keeper_l": "1.002u"})
    with pytest.raises(ValueError, match="wm6 = '0.302u' is off the 0.005 um grid"):
        fa_multi.parse({**MULTI, "wm6": "0.302u"})


@pytest.mark.parametrize("name", sorted(fa_multi.fit_limits()))
def test_multi_width_limits(name):
    limits = fa_multi.fit_limits()
    least = {**MULTI, **{other: f"{limits[other][0]:.3f}u" for other in limits}}
    low, high = limits[name]
    for value in (low, high):
        fa_multi.parse({**least, name: f"{value:.3f}u"})
    for value in (low - 0.005, high + 0.005):
        refusal = "below the kit's minimum" if value < tech.MIN_WIDTH else "does not fit"
        with pytest.raises(ValueError, match=refusal):
            fa_multi.parse({**least, name: f"{value:.3f}u"})


def test_multi_size_labels_and_gates():
    layout = gds.build("zipfa_fa_multi_1", multi())
    top = layout.top_cell()
    boundary = top.bbox_per_layer(layout.layer(189, 4))
    assert boundary.height() * layout.dbu == pytest.approx(template.HEIGHT)
    assert template.width_sites(boundary.width() * layout.dbu) == 41
    labels = sorted(shape.text.string for shape in top.shapes(layout.layer(8, 25)).each())
    assert labels == ["A", "B", "CI", "CLK", "CO", "S_N", "VDD", "VSS", "VSS"]
    assert top.bbox_per_layer(layout.layer(10, 0)).empty()

    # one gate for each of the 35 devices
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    assert (poly & activ).merged().count() == 35


def test_multi_pins_cross_two_tracks():
    layout = gds.build("zipfa_fa_multi_1", multi())
    top = layout.top_cell()
    pins = [shape.bbox() for shape in top.shapes(layout.layer(8, 2)).each()]
    labels = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(8, 25)).each()}
    for name in ("A", "B", "CI", "CLK", "S_N", "CO"):
        box = next(b for b in pins if b.contains(db.Point(labels[name].x, labels[name].y)))
        assert template.track_crossings(box.bottom * layout.dbu, box.top * layout.dbu) >= 2, name
