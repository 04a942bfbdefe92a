import klayout.db as db
import pytest

from zipfa import lef, tech

CELL = "zipfa_test"
TABLE = f"""
[{CELL}]
inputs = ["A"]
outputs = ["S"]
functions = {{ S = "A" }}
"""

RAILS = {"VSS": [(0, -0.22, 1.44, 0.22), (0, 7.34, 1.44, 7.78)], "VDD": [(0, 3.56, 1.44, 4.0)]}
SIGNALS = {"A": (0.2, 1.0, 0.5, 2.0), "S": (0.9, 1.0, 1.2, 2.0)}
INNER = (0.2, 5.0, 1.2, 5.3)


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(TABLE)
    return path


def draw(path, width=1.44, extra_pins=()):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(CELL)

    def shapes(name):
        return cell.shapes(layout.layer(*tech.LAYERS[name]))

    shapes("prBoundary").insert(db.DBox(0, 0, width, 7.56))
    pins = [(name, box) for name, boxes in RAILS.items() for box in boxes] + list(SIGNALS.items())
    for name, box in pins:
        shape = db.DBox(*box)
        shapes("Metal1").insert(shape)
        shapes("Metal1.pin").insert(shape)
        shapes("Metal1.text").insert(db.DText(name, shape.center().x, shape.center().y))
    shapes("Metal1").insert(db.DBox(*INNER))
    shapes("Metal2").insert(db.DBox(*INNER))
    for box in extra_pins:
        shapes("Metal1.pin").insert(db.DBox(*box))

    layout.write(str(path))
    return path


def parse(text):
    """Rects of each pin and of OBS, as (layer, rect)."""
    pins, obstructions = {}, []
    owner = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = pins.setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            owner = obstructions
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            owner.append((layer, tuple(float(word) for word in words[1:5])))
    return pins, obstructions


def test_missing_layout(tmp_path, library):
    with pytest.raises(lef.LefError, match="no layout file"):
        lef.macro(tmp_path / "missing.gds", CELL, library)


def test_command_line_reports_error(tmp_path, library, capsys):
    with pytest.raises(SystemExit) as failure:
        lef.main([str(tmp_path / "missing.gds"), CELL, str(tmp_path / "out.lef"), "--library", str(library)])
    assert failure.value.code != 0
    assert "no layout file" in capsys.readouterr().err


def test_unlabelled_pin(tmp_path, library):
    layout = draw(tmp_path / "cell.gds", extra_pins=[INNER])
    with pytest.raises(lef.LefError, match="unlabelled pin"):
        lef.macro(layout, CELL, library)


def test_pins_on_their_own_metal(tmp_path, library):
    layout = draw(tmp_path / "cell.gds")
    pins, obstructions = parse(lef.macro(layout, CELL, library))

    assert sorted(pins) == ["A", "S", "VDD", "VSS"]
    for name, box in SIGNALS.items():
        assert pins[name] == [("Metal1", box)]
    for name, boxes in RAILS.items():
        assert sorted(rect for _, rect in pins[name]) == sorted(boxes)
    assert sorted(obstructions) == [("Metal1", INNER), ("Metal2", INNER)]


def test_width_not_whole_sites(tmp_path, library):
    layout = draw(tmp_path / "cell.gds", width=1.5)
    with pytest.raises(lef.LefError, match="whole number"):
        lef.macro(layout, CELL, library)


def test_rebuild_is_byte_equal(tmp_path, library):
    layout = draw(tmp_path / "cell.gds")
    lef.write_macro(layout, CELL, tmp_path / "first.lef", library)
    lef.write_macro(layout, CELL, tmp_path / "second.lef", library)
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


def test_site():
    assert "  SIZE 0.48 BY 7.56 ;\n" in lef.site()
