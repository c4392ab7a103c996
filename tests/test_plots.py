"""Datasheet plots: known figures from the cases in tests/cases/plots, and damaged inputs that must fail."""

import filecmp
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(CASES))

import make_plot_cases
import plots
import stage

NAMES = ("stage_curves", "dc_sweep_inl", "model_spectrum")
RESIDUE = Path("spec/residue_dc")
INL_LOG = Path("spec/dc_sweep/tt/command.log")
SPECTRUM = Path("spec/model_spectrum/ss/spectrum.csv")
SPECTRUM_LOG = Path("spec/model_spectrum/ss/command.log")


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "plots", folder)
    return folder


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_cases_are_what_the_generator_writes(tmp_path):
    make_plot_cases.write(tmp_path)
    made = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*") if p.is_file())
    kept = sorted(p.relative_to(CASES / "plots") for p in (CASES / "plots").rglob("*") if p.is_file())
    assert made == kept
    assert all(filecmp.cmp(tmp_path / p, CASES / "plots" / p, shallow=False) for p in made)


# known figures

def test_stage_curves_carry_each_corners_gain(runs):
    data = plots.read_stage_curves(runs)
    assert set(data) == {"tt", "ss", "ss_hot", "ff"}
    for corner, gain in make_plot_cases.GAINS.items():
        samples, curves = data[corner]
        for key in (("input", 0), ("A", 0), ("B", 0)):
            assert stage.small_signal_gain(curves[key]) == pytest.approx(gain, abs=1e-6)
            # u = d*0.2 V - r_in, and the stage falls
            u, r_out = samples[key].T
            assert u.min() == pytest.approx(-0.1) and u.max() == pytest.approx(0.1)
            assert r_out[np.argmax(u)] < 0


def test_inl_reads_every_input_of_the_sweep(runs):
    points = plots.read_inl(runs)
    assert points.shape == (32, 3)
    x, transistor, model = points.T
    assert np.all(np.diff(x) > 0)
    assert x[0] == pytest.approx(-0.38188)
    assert transistor == pytest.approx(make_plot_cases.transistor_inl(x), abs=6e-4)
    assert model == pytest.approx(make_plot_cases.model_inl(x), abs=6e-4)
    # the signs of the case: transistors low at -0.2 V, the model high at +0.37 V
    assert transistor[np.argmin(abs(x + 0.2))] < -0.29 and model[-1] > 0.09


def test_spectrum_reads_its_bins_and_figures(runs):
    power, figures = plots.read_spectrum(runs)
    assert len(power) == 2047
    assert power[make_plot_cases.SIGNAL_BIN - 1] == -1.0
    assert int(np.argmax(power)) + 1 == make_plot_cases.SIGNAL_BIN
    assert figures == {"sndr_db": 57.1, "sfdr_db": 74.0, "enob": 9.19}


# the script

def test_plots_are_written_small(runs, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--runs", str(runs), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in out.iterdir()) == sorted(f"{name}.png" for name in NAMES)
    for name in NAMES:
        path = out / f"{name}.png"
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 80_000


def test_only_makes_one_plot_from_its_own_inputs(runs, tmp_path):
    shutil.rmtree(runs / "spec" / "dc_sweep")
    shutil.rmtree(runs / "spec" / "model_spectrum")
    plots.main(["--runs", str(runs), "--out", str(tmp_path), "--only", "stage_curves"])
    assert [p.name for p in tmp_path.glob("*.png")] == ["stage_curves.png"]


def test_missing_file_fails_on_the_command_line(runs, tmp_path):
    (runs / INL_LOG).unlink()
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--runs", str(runs), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert str(runs / INL_LOG) in result.stderr and "missing" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def replace_in(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def cut_lines(path, keep):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(keep(lines)))


DAMAGE = {
    "sweep missing": (RESIDUE / "ss/sweep.csv", lambda p: p.unlink(), "missing"),
    "sweep truncated": (RESIDUE / "ff/sweep.csv", lambda p: p.write_text(p.read_text()[:200]), "truncated"),
    "sweep short of points": (RESIDUE / "tt/sweep.csv", lambda p: cut_lines(p, lambda ls: ls[:-2]), "need 6"),
    "sweep not numeric": (RESIDUE / "ss_hot/sweep.csv", lambda p: replace_in(p, "input,0,0.1", "input,0,x.1"),
                          "unreadable number"),
    "inl log missing": (INL_LOG, lambda p: p.unlink(), "missing"),
    "inl line garbled": (INL_LOG, lambda p: replace_in(p, "LSB, model", "LSB model"), "garbled INL line"),
    "inl value garbled": (INL_LOG, lambda p: replace_in(p, "transistor -", "transistor nan-"), "garbled INL line"),
    "inl input lost": (INL_LOG, lambda p: cut_lines(p, lambda ls: [l for l in ls if "+0.00812 V: transistor" not in l]),
                       "31 inputs"),
    "inl input doubled": (INL_LOG, lambda p: cut_lines(p, lambda ls: ls + [ls[40]]), "33 inputs"),
    "spectrum missing": (SPECTRUM, lambda p: p.unlink(), "missing"),
    "spectrum cut mid-line": (SPECTRUM, lambda p: p.write_text(p.read_text()[:-4]), "incomplete"),
    "spectrum short of bins": (SPECTRUM, lambda p: cut_lines(p, lambda ls: ls[:-1]), "2046 rows"),
    "spectrum wrong header": (SPECTRUM, lambda p: replace_in(p, "power_dbfs", "power"), "header"),
    "spectrum bin out of order": (SPECTRUM, lambda p: replace_in(p, "\n5,", "\n6,"), "expected bin 5"),
    "spectrum power not finite": (SPECTRUM, lambda p: cut_lines(p, lambda ls: ls[:7] + ["7,inf\n"] + ls[8:]),
                                  "power is inf"),
    "spectrum log missing": (SPECTRUM_LOG, lambda p: p.unlink(), "missing"),
    "spectrum log without enob": (SPECTRUM_LOG, lambda p: cut_lines(p, lambda ls: [l for l in ls if "enob" not in l]),
                                  "no line for enob"),
    "spectrum log with sndr twice": (SPECTRUM_LOG, lambda p: cut_lines(p, lambda ls: ls + ["sndr_db = 50\n"]),
                                     "printed twice"),
    "spectrum log not numeric": (SPECTRUM_LOG, lambda p: replace_in(p, "sfdr_db = 74", "sfdr_db = 7x4"),
                                 "unreadable sfdr_db"),
    "spectrum log not finite": (SPECTRUM_LOG, lambda p: replace_in(p, "sndr_db = 57.1", "sndr_db = nan"),
                                "sndr_db is nan"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_input_fails_naming_its_file(runs, tmp_path, damage):
    relative, spoil, message = DAMAGE[damage]
    spoil(runs / relative)
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(plots.PlotError, match=re.escape(str(runs / relative)) + ".*" + re.escape(message)):
        plots.main(["--runs", str(runs), "--out", str(out)])
    assert not list(out.iterdir())
