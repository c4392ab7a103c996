"""Wrote plots/, a signoff build folder in small for the datasheet's plot tests.

Its residue_dc sweeps hold cubic stages of known gain, its dc_sweep log INL lines of a known
shape, and its model_spectrum files a tone at -1 dBFS with one harmonic on a flat floor. The
tests regenerate the folder in a temporary place and compare it with this one.

    python3 tests/cases/make_plot_cases.py [folder]
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))
sys.path.insert(0, str(HERE.parent.parent / "benches"))

import dc_sweep
import stage

GAINS = {"tt": 1.85, "ss": 1.88, "ss_hot": 1.86, "ff": 1.79}
COMPRESSION = 1.5           # r_out = -(gain u - COMPRESSION u^3)
SIGNAL_BIN = 367
HARMONIC_BIN = 3 * SIGNAL_BIN
FIGURES = {"signal_dbfs": -1.0, "sndr_db": 57.1, "sfdr_db": 74.0, "enob": 9.19}


def transistor_inl(x):
    return 0.3 * np.sin(np.pi * x / 0.4)


def model_inl(x):
    return 0.1 * x / 0.4


def power(bin_):
    if bin_ == SIGNAL_BIN:
        return FIGURES["signal_dbfs"]
    if bin_ == HARMONIC_BIN:
        return FIGURES["signal_dbfs"] - FIGURES["sfdr_db"]
    return -100.0 + 2.0 * np.sin(bin_)


def write(folder):
    spec = Path(folder) / "spec"
    for corner, gain in GAINS.items():
        rows = []
        for bank in ("input", "A", "B"):
            for u in np.linspace(-0.1, 0.1, 7):
                rows.append((bank, 0, -u, -(gain * u - COMPRESSION * u**3)))
        (spec / "residue_dc" / corner).mkdir(parents=True, exist_ok=True)
        stage.write_sweep(spec / "residue_dc" / corner / "sweep.csv", rows)

    lines = []
    for x in dc_sweep.INPUTS:
        lines.append(f"input {x:+.5f} V: error +0 LSB")
    for x in dc_sweep.INPUTS:
        lines.append(f"inl input {x:+.5f} V: transistor {transistor_inl(x):+.3f} LSB, model {model_inl(x):+.3f} LSB")
    lines += ["max_error_lsb = 0", "rms_error_lsb = 0"]
    (spec / "dc_sweep" / "tt").mkdir(parents=True, exist_ok=True)
    (spec / "dc_sweep" / "tt" / "command.log").write_text("\n".join(lines) + "\n")

    folder = spec / "model_spectrum" / "ss"
    folder.mkdir(parents=True, exist_ok=True)
    rows = ["bin,power_dbfs"] + [f"{k},{power(k):.2f}" for k in range(1, 2048)]
    (folder / "spectrum.csv").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text("".join(f"{name} = {value:g}\n" for name, value in FIGURES.items()))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else HERE / "plots")
