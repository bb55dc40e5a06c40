import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"


def load(name):
    spec = importlib.util.spec_from_file_location(name, LAYOUT / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


latchup = load("check_latchup")
spacing = load("check_wide_spacing")
LAYERS = load("kit_layers").drawing_layers()


def write(path, shapes):
    """A one-cell layout from (layer name, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, *box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def run(module, path, capsys):
    code = module.main([path])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return code, figures


# LU.b

def test_latchup_tie_near(tmp_path, capsys):
    path = write(tmp_path / "near.gds", [("Activ", 0, 0, 2, 1)] + tie(12, 0))
    assert run(latchup, path, capsys) == (0, {"lu_b_violations": "0"})


@pytest.mark.parametrize("tie_x", [25, -25])
def test_latchup_tie_far(tmp_path, capsys, tie_x):
    path = write(tmp_path / "far.gds", [("Activ", 0, 0, 2, 1)] + tie(tie_x, 0))
    assert run(latchup, path, capsys) == (1, {"lu_b_violations": "1"})


def test_latchup_long_strip_far_end(tmp_path, capsys):
    # the strip touches the tie's reach at one end only
    path = write(tmp_path / "strip.gds", [("Activ", 0, 0, 40, 1)] + tie(-3, 0))
    assert run(latchup, path, capsys) == (1, {"lu_b_violations": "1"})


def test_latchup_tie_without_contact(tmp_path, capsys):
    shapes = [("Activ", 0, 0, 2, 1), ("Activ", 5, 0, 6, 1), ("pSD", 4.8, -0.2, 6.2, 1.2)]
    assert run(latchup, write(tmp_path / "open.gds", shapes), capsys)[0] == 1


def test_latchup_ignores_nwell(tmp_path, capsys):
    shapes = [("Activ", 0, 0, 2, 1), ("NWell", -1, -1, 3, 2)]
    assert run(latchup, write(tmp_path / "well.gds", shapes), capsys) == (0, {"lu_b_violations": "0"})


# space beside a wide line

def pair(layer, width, length, gap, neighbour_width=0.2, wide_first=True):
    wide = (layer, 0, 0, width, length)
    other = (layer, width + gap, 0, width + gap + neighbour_width, length)
    if not wide_first:
        wide = (layer, neighbour_width + gap, 0, neighbour_width + gap + width, length)
        other = (layer, 0, 0, neighbour_width, length)
    return [wide, other]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("layer,width,length,gap,bad", [
    ("Metal1", 0.35, 2, 0.2, True),
    ("Metal1", 0.35, 2, 0.23, False),
    ("Metal1", 0.3, 2, 0.2, False),
    ("Metal2", 0.5, 2, 0.23, True),
    ("Metal2", 0.5, 2, 0.25, False),
    ("Metal2", 0.5, 0.9, 0.23, False),
    ("Metal4", 0.39, 2, 0.23, False),
    ("Metal5", 0.4, 2, 0.23, True),
    ("Metal3", 12, 12, 0.5, True),
    ("Metal3", 12, 12, 0.61, False),
    ("Metal3", 12, 9, 0.5, False),
    ("TopMetal2", 6, 60, 4.9, True),
    ("TopMetal2", 6, 60, 5.1, False),
    ("TopMetal2", 6, 40, 4.9, False),
])
def test_wide_spacing(tmp_path, capsys, layer, width, length, gap, bad, wide_first):
    neighbour = 2 if layer == "TopMetal2" else 0.2
    path = write(tmp_path / "lines.gds", pair(layer, width, length, gap, neighbour, wide_first))
    code, figures = run(spacing, path, capsys)
    assert code == (1 if bad else 0)
    assert (int(figures["wide_spacing_violations"]) > 0) == bad


# inputs that can't be checked

@pytest.mark.parametrize("module", [latchup, spacing])
def test_missing_layout(tmp_path, module):
    assert module.main([str(tmp_path / "none.gds")]) == 2


@pytest.mark.parametrize("module", [latchup, spacing])
def test_garbled_layout(tmp_path, module):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage, not a stream file")
    assert module.main([str(path)]) == 2
