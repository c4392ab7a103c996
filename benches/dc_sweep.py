"""32 DC inputs across full scale on the whole converter at typical, in eight runs of four."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np

import conversion
import harness
import stage

# 32 inputs, evenly spread and offset by a third of a step so none sits on a threshold
INPUTS = [round(-0.39 + (k + 1 / 3) * 0.78 / 32, 5) for k in range(32)]


def main():
    env = harness.environment()
    curves, decided, currents = conversion.measure(env, INPUTS, runs=8)
    error = conversion.errors(INPUTS, decided, curves)
    for x, e in zip(INPUTS, error):
        print(f"input {x:+.5f} V: error {e:+d} LSB")
    harness.report("max_error_lsb", max(abs(e) for e in error))
    harness.report("rms_error_lsb", float(np.sqrt(np.mean(np.square(error)))))
    # decode steps that left a curve's searched span (stage.Curve.inverse), a count only
    harness.report("extrapolated_decodes", stage.extrapolated(curves))


if __name__ == "__main__":
    harness.entry(main, "dc_sweep")
