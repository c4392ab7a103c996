"""Residue gain of the core: stage curves of both banks with every forced decision."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
import stage

def main():
    env = harness.environment()
    points = forced.plan(forced.CURVE_POINTS)
    folders = harness.run(env, forced.jobs(env, points, 2, probes=True))
    rows = forced.read(folders, points, 2)
    stage.write_sweep(env["dir"] / "sweep.csv", rows)
    curves = stage.fit_curves(stage.read_sweep(env["dir"] / "sweep.csv"))

    gains = {bank: stage.small_signal_gain(curves[(bank, 0)]) for bank in ("A", "B")}
    for bank in ("A", "B"):
        harness.report("gain", gains[bank])
        harness.report(f"gain_bank_{bank.lower()}", gains[bank])
    harness.report("gain_input_stage", stage.small_signal_gain(curves[("input", 0)]))
    harness.report("gain_difference", gains["A"] - gains["B"])
    harness.report("fit_rms_mv", 1e3 * max(c.rms_error for c in curves.values()))
    tail, sink = forced.operating_point(folders, points, 2)
    harness.report("tail_vds_v", tail)
    harness.report("sink_ua", 1e6 * sink)


if __name__ == "__main__":
    harness.entry(main, "residue_dc")
