"""Our own LU.b and wide-metal spacing measurement on small drawn layouts with known answers."""

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import kit_rules  # noqa: E402

# GDS layer and datatype from the SG13G2 layer table
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, top="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        scale = lambda value: int(round(value / self.layout.dbu))
        (cell or self.top).shapes(index).insert(
            db.Box(scale(left), scale(bottom), scale(right), scale(top)))

    def nplus(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)

    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, cell)
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        self.box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08, cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(capsys, files, top="block"):
    code = kit_rules.main(["--top", top] + [str(file) for file in files])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output.out, re.M)}
    return code, figures, output.out + output.err


def clean_drawing():
    drawing = Drawing()
    drawing.nplus(0, 0, 2, 2)
    drawing.tie(10, 0, 11, 2)
    drawing.box(METAL1, 0, 5, 0.5, 10)
    drawing.box(METAL1, 0.75, 6, 0.95, 9)
    return drawing


# Layer table
def test_layers_come_from_the_kit_table():
    layers = kit_rules.kit_layers()
    assert layers["Activ.drawing"] == ACTIV
    assert layers["pSD.drawing"] == PSD
    assert layers["NWell.drawing"] == NWELL
    assert layers["Metal1.drawing"] == METAL1
    assert layers["Metal3.drawing"] == METAL3
    assert layers["TopMetal2.drawing"] == TOPMETAL2


def test_unreadable_layer_table_fails(tmp_path, capsys):
    table = tmp_path / "broken.lyp"
    table.write_text("<layer-properties><properties>")
    layout = clean_drawing().write(tmp_path / "clean.gds")
    assert kit_rules.main(["--top", "block", "--layers", str(table), str(layout)]) == 2


# Clean layout
def test_clean_layout_passes_with_its_figures(tmp_path, capsys):
    code, figures, text = run(capsys, [clean_drawing().write(tmp_path / "clean.gds")])
    assert code == 0, text
    assert figures["lu_b_distance_um"] == pytest.approx(10.0, abs=0.002)
    assert figures["m1_e_space_um"] == pytest.approx(0.25, abs=0.0005)
    assert "M1.f: no Metal1 line wider than 10 um, nothing to judge" in text
    assert "TM2.bR: no TopMetal2, nothing to judge" in text
    assert "m1_f_space_um" not in figures


# LU.b
def test_lu_b_broken_by_a_known_distance(tmp_path, capsys):
    drawing = Drawing()
    drawing.nplus(0, 0, 2, 2)
    drawing.tie(25, 0, 26, 2)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "far.gds")])
    assert code == 1
    assert figures["lu_b_distance_um"] == pytest.approx(25.0, abs=0.002)
    assert "LU.b broken" in text
    assert re.search(r"LU\.b at N\+ beyond 20 um, \(0\.000, 0\.000\) to \(2\.000, 2\.000\)", text)


def test_lu_b_diagonal_distance(tmp_path, capsys):
    drawing = Drawing()
    drawing.nplus(0, 0, 0.2, 0.2)
    drawing.tie(15, 15, 16, 16)
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "diagonal.gds")])
    assert code == 1
    assert figures["lu_b_distance_um"] == pytest.approx(15 * math.sqrt(2), abs=0.005)


def test_lu_b_counts_every_part_of_a_long_area(tmp_path, capsys):
    # The area touches the 20 um reach of its tie, but its far end does not.
    drawing = Drawing()
    drawing.nplus(0, 0, 30, 1)
    drawing.tie(-2, 0, -1, 1)
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "long.gds")])
    assert code == 1
    assert figures["lu_b_distance_um"] == pytest.approx(31.0, abs=0.002)


@pytest.mark.parametrize("order", [(12, 18), (18, 12)])
def test_lu_b_takes_the_worst_area_in_either_order(tmp_path, capsys, order):
    drawing = Drawing()
    for row, distance in enumerate(order):
        y = 100 * row
        drawing.nplus(0, y, 1, y + 1)
        drawing.tie(1 + distance, y, 2 + distance, y + 1)
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "two.gds")])
    assert code == 0
    assert figures["lu_b_distance_um"] == pytest.approx(19.0, abs=0.002)


def test_nwell_area_is_not_judged(tmp_path, capsys):
    drawing = clean_drawing()
    drawing.nplus(100, 0, 102, 2)
    drawing.box(NWELL, 99, -1, 103, 3)
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "well.gds")])
    assert code == 0
    assert figures["lu_b_distance_um"] == pytest.approx(10.0, abs=0.002)


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.nplus(0, 0, 2, 2)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "untied.gds")])
    assert code == 1
    assert "no substrate tie (no p+ tap)" in text
    assert "lu_b_distance_um" not in figures


def test_tap_without_contact_is_no_tie(tmp_path, capsys):
    drawing = Drawing()
    drawing.nplus(0, 0, 2, 2)
    drawing.box(ACTIV, 5, 0, 6, 2)
    drawing.box(PSD, 4.9, -0.1, 6.1, 2.1)
    code, _, text = run(capsys, [drawing.write(tmp_path / "open_tap.gds")])
    assert code == 1
    assert "p+ taps without a contact" in text


def test_no_nplus_says_so(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "metal.gds")])
    assert code == 0
    assert "LU.b: no N+ active outside an NWell, nothing to judge" in text
    assert "lu_b_distance_um" not in figures


# Wide-metal spacing
def test_m1_e_broken_by_a_known_space(tmp_path, capsys):
    drawing = clean_drawing()
    drawing.box(METAL1, 10, 5, 10.5, 10)
    drawing.box(METAL1, 10.7, 6, 10.9, 9)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "m1.gds")])
    assert code == 1
    assert figures["m1_e_space_um"] == pytest.approx(0.20, abs=0.0005)
    assert "M1.e broken: 1 space under 0.22 um" in text
    assert "M1.e at 0.200 um" in text


def test_m1_e_needs_a_run_over_one_micron(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    drawing.box(METAL1, 0.7, 1, 0.9, 2)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "run.gds")])
    assert code == 0
    assert "m1_e_space_um" not in figures
    drawing.box(METAL1, 0.7, 2, 0.9, 2.01)
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "run_longer.gds")])
    assert code == 1
    assert figures["m1_e_space_um"] == pytest.approx(0.20, abs=0.0005)


def test_m1_e_needs_a_line_wider_than_the_rule(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.3, 5)
    drawing.box(METAL1, 0.5, 0, 0.7, 5)
    code, _, text = run(capsys, [drawing.write(tmp_path / "narrow.gds")])
    assert code == 0
    assert "M1.e: no Metal1 line wider than 0.3 um, nothing to judge" in text


@pytest.mark.parametrize("order", [(0.25, 0.30), (0.30, 0.25)])
def test_m1_e_takes_the_smallest_space_in_either_order(tmp_path, capsys, order):
    drawing = Drawing()
    for row, space in enumerate(order):
        x = 20 * row
        drawing.box(METAL1, x, 0, x + 0.5, 5)
        drawing.box(METAL1, x + 0.5 + space, 0, x + 0.7 + space, 5)
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "pairs.gds")])
    assert code == 0
    assert figures["m1_e_space_um"] == pytest.approx(0.25, abs=0.0005)


def test_metal3_wide_space_is_0_24(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(METAL3, 0, 0, 0.4, 5)
    drawing.box(METAL3, 0.63, 0, 0.83, 5)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "m3.gds")])
    assert code == 1
    assert figures["m3_e_space_um"] == pytest.approx(0.23, abs=0.0005)
    assert "M3.e broken" in text


def test_metal2_very_wide_line_needs_0_6(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(METAL2, 0, 0, 11, 12)
    drawing.box(METAL2, 11.45, 0, 11.65, 12)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "m2.gds")])
    assert code == 1
    assert figures["m2_f_space_um"] == pytest.approx(0.45, abs=0.0005)
    assert figures["m2_e_space_um"] == pytest.approx(0.45, abs=0.0005)
    assert "M2.f broken" in text
    assert "M2.e met" in text


def test_topmetal2_wide_line_needs_5_um(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 10, 0, 13, 60)
    code, figures, text = run(capsys, [drawing.write(tmp_path / "tm2.gds")])
    assert code == 1
    assert figures["tm2_br_space_um"] == pytest.approx(4.0, abs=0.0005)
    assert "TM2.bR broken" in text


def test_topmetal2_run_of_50_um_is_not_judged(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 10, 0, 13, 50)
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "tm2_short.gds")])
    assert code == 0
    assert "tm2_br_space_um" not in figures


# Hierarchy and several files
def test_shapes_below_the_top_cell_count(tmp_path, capsys):
    drawing = Drawing()
    child = drawing.layout.create_cell("tap")
    drawing.nplus(0, 0, 2, 2)
    drawing.tie(0, 0, 1, 2, cell=child)
    drawing.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(10000, 0))))
    code, figures, _ = run(capsys, [drawing.write(tmp_path / "hierarchy.gds")])
    assert code == 0
    assert figures["lu_b_distance_um"] == pytest.approx(10.0, abs=0.002)


def test_top_cell_may_take_a_cell_from_another_file(tmp_path, capsys):
    block = Drawing()
    child = block.layout.create_cell("tap")
    block.nplus(0, 0, 2, 2)
    block.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(10000, 0))))
    block_file = block.write(tmp_path / "block.gds")
    library = Drawing(top="tap")
    library.tie(0, 0, 1, 2)
    library_file = library.write(tmp_path / "tap.gds")

    code, figures, _ = run(capsys, [block_file, library_file])
    assert code == 0
    assert figures["lu_b_distance_um"] == pytest.approx(10.0, abs=0.002)
    code, _, text = run(capsys, [block_file])
    assert code == 1
    assert "no substrate tie" in text


# Inputs that can't be judged
def test_missing_file_fails(tmp_path, capsys):
    code, _, text = run(capsys, [tmp_path / "absent.gds"])
    assert code == 2
    assert "no such file" in text


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "not_a_layout.gds"
    garbled.write_text("HEADER 600\nBGNLIB this is text, not a GDS stream\n")
    code, _, text = run(capsys, [garbled])
    assert code == 2
    assert "not a readable layout" in text


def test_truncated_file_fails(tmp_path, capsys):
    whole = clean_drawing().write(tmp_path / "whole.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    code, _, _ = run(capsys, [cut])
    assert code == 2


def test_absent_top_cell_fails(tmp_path, capsys):
    code, _, text = run(capsys, [clean_drawing().write(tmp_path / "clean.gds")], top="other")
    assert code == 2
    assert "no cell other" in text


def test_empty_top_cell_fails(tmp_path, capsys):
    code, _, text = run(capsys, [Drawing().write(tmp_path / "empty.gds")])
    assert code == 2
    assert "holds no shapes" in text


def test_command_line_exit_codes(tmp_path):
    clean = clean_drawing().write(tmp_path / "clean.gds")
    script = ROOT / "analysis" / "kit_rules.py"
    passed = subprocess.run([sys.executable, str(script), "--top", "block", str(clean)],
                            capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert "lu_b_distance_um = 10.0000" in passed.stdout
    missing = subprocess.run([sys.executable, str(script), "--top", "block", str(tmp_path / "x.gds")],
                             capture_output=True, text=True)
    assert missing.returncode == 2
