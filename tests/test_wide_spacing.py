"""The wide-metal spacing check (layout/wide_spacing.drc) on small drawn cases."""

import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "wide_spacing.drc"
RULES = [f"M{n}.{r}" for n in range(1, 6) for r in "ef"]
METAL = {"M1": 8, "M5": 67}


def run(tmp_path, rectangles):
    """Counts per rule for rectangles (metal, x0, y0, x1, y1), and the check's exit code."""
    library = gdstk.Library()
    cell = library.new_cell("case")
    for metal, *box in rectangles:
        cell.add(gdstk.rectangle(tuple(box[:2]), tuple(box[2:]), layer=METAL[metal]))
    gds = tmp_path / "case.gds"
    library.write_gds(gds)
    result = subprocess.run(["klayout", "-b", "-r", str(CHECK), "-rd", f"gds={gds}",
                             "-rd", f"report={tmp_path / 'case.lyrdb'}"],
                            capture_output=True, text=True, timeout=120)
    counts = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(M\d\.[ef]): (\d+)$", result.stdout, re.M)}
    assert sorted(counts) == sorted(RULES), result.stdout + result.stderr
    return counts, result.returncode


def found(counts):
    return {rule: count for rule, count in counts.items() if count}


@pytest.mark.parametrize("gap, expected", [(0.21, {"M5.e": 1, "M5.f": 1}), (0.3, {"M5.f": 1})])
def test_two_wide_plates_too_close(tmp_path, gap, expected):
    # 14.1 um plates side by side
    counts, code = run(tmp_path, [("M5", 0, 0, 14.1, 14.1), ("M5", 0, 14.1 + gap, 14.1, 28.2 + gap)])
    assert found(counts) == expected and code != 0


def test_two_wide_plates_apart(tmp_path):
    counts, code = run(tmp_path, [("M5", 0, 0, 14.1, 14.1), ("M5", 0, 14.7, 14.1, 28.8)])
    assert found(counts) == {} and code == 0


def test_notch_in_one_plate(tmp_path):
    # two 15 um arms of one polygon, 0.3 um apart over 15 um
    counts, _ = run(tmp_path, [("M5", 0, 0, 30.3, 5), ("M5", 0, 0, 15, 20), ("M5", 15.3, 0, 30.3, 20)])
    assert found(counts) == {"M5.f": 1}


@pytest.mark.parametrize("gap, expected", [(0.21, {"M5.e": 1}), (0.25, {})])
def test_island_beside_plate(tmp_path, gap, expected):
    # a 0.62 um island over 1.21 um beside a wide plate
    counts, _ = run(tmp_path, [("M5", 0, 0, 14.1, 14.1), ("M5", 14.1 + gap, 2, 14.72 + gap, 3.21)])
    assert found(counts) == expected


def test_short_run_beside_plate(tmp_path):
    # 0.21 um beside a wide plate over 0.9 um: Mn.b alone applies
    counts, _ = run(tmp_path, [("M5", 0, 0, 14.1, 14.1), ("M5", 14.31, 2, 14.93, 2.9)])
    assert found(counts) == {}


def test_narrow_lines(tmp_path):
    # 0.38 um lines 0.21 um apart over 5 um: neither is wide
    counts, _ = run(tmp_path, [("M5", 0, 0, 0.38, 5), ("M5", 0.59, 0, 0.97, 5)])
    assert found(counts) == {}


def test_metal1_limits(tmp_path):
    # Metal1 is wide above 0.3 um and keeps 0.22 um
    counts, _ = run(tmp_path, [("M1", 0, 0, 0.35, 2), ("M1", 0.55, 0, 0.9, 2)])
    assert found(counts) == {"M1.e": 1}
