"""Tests of the latch-up and wide-line spacing check"""

import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "rule_check.py")

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


class Sketch:
    """A tiny layout in um, with one contacted substrate tie far away so every layer is there."""

    def __init__(self, tie=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("TOP")
        self.box("Metal1", -500, -500, -499, -499)
        if tie:
            self.tie(-1000, -1000)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x, y, contact=True):
        self.box("Activ", x, y, x + 1, y + 1)
        self.box("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        if contact:
            self.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def n_plus(self, x0, y0, x1, y1):
        self.box("Activ", x0, y0, x1, y1)

    def write(self, folder, name="case.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True)


def figure(output, name):
    values = [int(line.split("=")[1]) for line in output.splitlines() if line.startswith(name + " = ")]
    assert len(values) == 1, output
    return values[0]


def counts(folder, sketch):
    result = run(sketch.write(folder))
    assert result.returncode == 0, result.stderr
    return figure(result.stdout, "lu_b_violations"), figure(result.stdout, "wide_space_violations")


# Latch-up reach

@pytest.mark.parametrize("gap, expected", [(18.9, 0), (19.1, 1)])
def test_n_plus_beside_a_tie(tmp_path, gap, expected):
    print(f"N+ square whose far edge lies {gap + 1} um from a tie")
    sketch = Sketch(tie=False)
    sketch.tie(0, 0)
    sketch.n_plus(1 + gap, 0, 2 + gap, 1)
    assert counts(tmp_path, sketch) == (expected, 0)


@pytest.mark.parametrize("corner, expected", [(14.0, 0), (14.3, 1)])
def test_n_plus_diagonal_to_a_tie(tmp_path, corner, expected):
    print(f"N+ corner {corner} um along both axes from a tie corner, {corner * 2 ** 0.5:.2f} um away")
    sketch = Sketch(tie=False)
    sketch.tie(-1, -1)
    sketch.n_plus(corner - 1, corner - 1, corner, corner)
    assert counts(tmp_path, sketch) == (expected, 0)


def test_long_n_plus_partly_in_reach(tmp_path):
    print("N+ bar from 5 to 25 um beside a tie: its far end is out of reach")
    sketch = Sketch(tie=False)
    sketch.tie(0, 0)
    sketch.n_plus(6, 0, 26, 0.5)
    assert counts(tmp_path, sketch) == (1, 0)


def test_two_areas_out_of_reach(tmp_path):
    print("two N+ squares out of reach on either side of a tie")
    sketch = Sketch(tie=False)
    sketch.tie(0, 0)
    sketch.n_plus(30, 0, 31, 1)
    sketch.n_plus(-31, 0, -30, 1)
    assert counts(tmp_path, sketch) == (2, 0)


def test_n_plus_inside_a_well_is_exempt(tmp_path):
    print("N+ well tie 50 um from a substrate tie, inside its well")
    sketch = Sketch(tie=False)
    sketch.tie(0, 0)
    sketch.box("NWell", 49, -1, 52, 2)
    sketch.n_plus(50, 0, 51, 1)
    assert counts(tmp_path, sketch) == (0, 0)


def test_uncontacted_p_plus_is_no_tie(tmp_path):
    print("P+ square with no contact next to N+, and the only contacted tie far away")
    sketch = Sketch(tie=False)
    sketch.tie(0, 0, contact=False)
    sketch.tie(-100, 0)
    sketch.n_plus(2, 0, 3, 1)
    assert counts(tmp_path, sketch) == (1, 0)


# Wide-line spacing

def pair(sketch, layer, width, length, gap, other=0.2):
    """A line of the width given and a narrow neighbour beside it over its whole length."""
    sketch.box(layer, 0, 0, width, length)
    sketch.box(layer, width + gap, 0, width + gap + other, length)


@pytest.mark.parametrize("layer, width, gap, expected", [
    ("Metal1", 0.31, 0.21, 1), ("Metal1", 0.31, 0.23, 0), ("Metal1", 0.30, 0.19, 0),
    ("Metal2", 0.40, 0.23, 1), ("Metal2", 0.40, 0.25, 0), ("Metal2", 0.39, 0.22, 0),
    ("Metal3", 0.40, 0.23, 1), ("Metal4", 0.40, 0.23, 1), ("Metal5", 0.40, 0.23, 1),
    ("Metal5", 0.40, 0.25, 0),
])
def test_wide_regime(tmp_path, layer, width, gap, expected):
    print(f"{layer} line {width} um wide, 2 um long, neighbour at {gap} um")
    sketch = Sketch()
    pair(sketch, layer, width, 2.0, gap)
    assert counts(tmp_path, sketch) == (0, expected)


@pytest.mark.parametrize("length, expected", [(0.9, 0), (1.2, 1)])
def test_wide_regime_run(tmp_path, length, expected):
    print(f"Metal2 line 0.5 um wide beside a neighbour at 0.22 um over {length} um")
    sketch = Sketch()
    pair(sketch, "Metal2", 0.5, length, 0.22)
    assert counts(tmp_path, sketch) == (0, expected)


@pytest.mark.parametrize("layer, gap, expected", [
    ("Metal1", 0.55, 1), ("Metal1", 0.65, 0), ("Metal3", 0.55, 1), ("Metal3", 0.65, 0),
])
def test_very_wide_regime(tmp_path, layer, gap, expected):
    print(f"{layer} plate 11 um wide, 12 um long, neighbour at {gap} um")
    sketch = Sketch()
    pair(sketch, layer, 11.0, 12.0, gap)
    assert counts(tmp_path, sketch) == (0, expected)


def test_very_wide_regime_run(tmp_path):
    print("Metal4 plate 11 um wide beside a neighbour at 0.5 um over 9 um only")
    sketch = Sketch()
    sketch.box("Metal4", 0, 0, 11, 20)
    sketch.box("Metal4", 11.5, 0, 11.7, 9)
    assert counts(tmp_path, sketch) == (0, 0)


@pytest.mark.parametrize("width, length, gap, expected", [
    (6.0, 60.0, 4.9, 1), (6.0, 60.0, 5.1, 0), (5.0, 60.0, 4.0, 0), (6.0, 49.0, 4.0, 0),
])
def test_top_metal_regime(tmp_path, width, length, gap, expected):
    print(f"TopMetal2 line {width} um wide, {length} um long, neighbour 3 um wide at {gap} um")
    sketch = Sketch()
    pair(sketch, "TopMetal2", width, length, gap, other=3.0)
    assert counts(tmp_path, sketch) == (0, expected)


def test_violations_on_two_layers_add(tmp_path):
    print("one wide-line violation on Metal1 and one on Metal4")
    sketch = Sketch()
    pair(sketch, "Metal1", 0.5, 2.0, 0.2)
    pair(sketch, "Metal4", 0.5, 2.0, 0.22)
    assert counts(tmp_path, sketch) == (0, 2)


def test_notch_of_one_wide_shape(tmp_path):
    print("Metal2 U whose wide arm faces its narrow arm 0.22 um away")
    sketch = Sketch()
    sketch.box("Metal2", 0, 0, 1.2, 0.5)
    sketch.box("Metal2", 0, 0, 0.5, 3)
    sketch.box("Metal2", 0.72, 0, 0.92, 3)
    assert counts(tmp_path, sketch) == (0, 1)


def test_clean_wide_line_alone(tmp_path):
    print("a single wide Metal3 line with nothing beside it")
    sketch = Sketch()
    sketch.box("Metal3", 0, 0, 2, 20)
    assert counts(tmp_path, sketch) == (0, 0)


# Inputs that must fail

def test_missing_file(tmp_path):
    print("a layout file that does not exist")
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_garbled_file(tmp_path):
    print("a layout file of random bytes")
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_truncated_file(tmp_path):
    print("a GDS file cut off halfway")
    sketch = Sketch()
    pair(sketch, "Metal2", 0.5, 2.0, 0.22)
    path = sketch.write(tmp_path)
    data = open(path, "rb").read()
    with open(path, "wb") as handle:
        handle.write(data[: len(data) // 2])
    result = run(path)
    assert result.returncode != 0
    assert "wide_space_violations" not in result.stdout


def test_missing_layer(tmp_path):
    print("a layout with no contacts, which the tie rule needs")
    sketch = Sketch(tie=False)
    sketch.n_plus(0, 0, 1, 1)
    sketch.box("pSD", 5, 5, 6, 6)
    result = run(sketch.write(tmp_path))
    assert result.returncode != 0
    assert "Cont" in result.stderr


def test_required_layer_named_on_the_command_line(tmp_path):
    print("a layout with no Metal5 when Metal5 is required")
    sketch = Sketch()
    result = run(sketch.write(tmp_path), "--require", "Activ,pSD,Cont,Metal1,Metal5")
    assert result.returncode != 0
    assert "Metal5" in result.stderr


def test_unknown_cell(tmp_path):
    print("a cell name that the layout does not hold")
    sketch = Sketch()
    result = run(sketch.write(tmp_path), "--cell", "absent")
    assert result.returncode != 0


def test_netlist_of_the_same_cell(tmp_path):
    print("a netlist that defines the checked cell, and one that does not")
    sketch = Sketch()
    path = sketch.write(tmp_path)
    good = tmp_path / "good.spice"
    good.write_text("* extracted\n.subckt TOP A B\n.ends TOP\n")
    other = tmp_path / "other.spice"
    other.write_text("* extracted\n.subckt TOPLESS A B\n.ends TOPLESS\n")
    assert run(path, "--netlist", str(good)).returncode == 0
    result = run(path, "--netlist", str(other))
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout
    assert run(path, "--netlist", str(tmp_path / "absent.spice")).returncode != 0
