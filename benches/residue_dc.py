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
    rows = forced.measure(env, forced.plan(forced.CURVE_POINTS))
    stage.write_sweep(env["dir"] / "sweep.csv", rows)
    curves = stage.fit_curves(stage.read_sweep(env["dir"] / "sweep.csv"))

    gains = {bank: stage.small_signal_gain(curves[(bank, 0)]) for bank in ("A", "B")}
    for bank in ("A", "B"):
        harness.report("gain", gains[bank])
        harness.report(f"gain_bank_{bank.lower()}", gains[bank])
    harness.report("gain_input_stage", stage.small_signal_gain(curves[("input", 0)]))
    harness.report("gain_difference", gains["A"] - gains["B"])
    harness.report("fit_rms_mv", 1e3 * max(c.rms_error for c in curves.values()))


if __name__ == "__main__":
    try:
        main()
    except (harness.BenchError, stage.SweepError) as error:
        print(f"residue_dc: {error}", file=sys.stderr)
        sys.exit(1)
