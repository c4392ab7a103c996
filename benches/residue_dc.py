"""Residue gain of the core: the d = 0 stage curves of both banks and the input near zero."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
import stage

RUNS = 2


def main():
    env = harness.environment()
    spec = forced.GAIN
    points = forced.plan(spec)
    folders = harness.run(env, forced.jobs(env, points, RUNS, probes=True))
    rows = forced.read(folders, points, RUNS, spec.fits)
    stage.write_sweep(env["dir"] / "sweep.csv", rows)
    curves = stage.fit_curves(stage.read_sweep(env["dir"] / "sweep.csv", list(spec.fits)), list(spec.fits))

    gains = {bank: stage.small_signal_gain(curves[(bank, 0)]) for bank in ("A", "B")}
    for bank in ("A", "B"):
        harness.report("gain", gains[bank])
        harness.report(f"gain_bank_{bank.lower()}", gains[bank])
    harness.report("gain_input_stage", stage.small_signal_gain(curves[("input", 0)]))
    harness.report("gain_difference", gains["A"] - gains["B"])
    harness.report("fit_rms_mv", 1e3 * max(c.rms_error for c in curves.values()))
    tail, sink = forced.operating_point(folders, points, RUNS)
    harness.report("tail_vds_v", tail)
    harness.report("sink_ua", 1e6 * sink)


if __name__ == "__main__":
    harness.entry(main, "residue_dc")
