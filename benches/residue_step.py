"""Settling of the residue output: time from the closing of the new configuration to 0.05 % of 0.8 V.

Every cycle is stretched to four periods. The reference value is the output at the normal sampling
instant, one period after the edge; the stretched rest of the cycle shows how far the output moves
after it (a slow droop of the held gate charge, not settling), which is printed as drift_mv.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np

import forced
import harness
import stage

STRETCH = 4
NORMAL_PERIOD = 62.5e-9
TOLERANCE = 0.0005 * 0.8
# Full-scale inputs with the decisions the comparators would make: phases 2 and 3 step the output
# from the gate reset to a residue near the end of its range, of either sign.
POINTS = [(0.39, 1, 1, 1), (-0.39, -1, -1, -1)]


def settling(time, out, close, sample):
    """Last instant after `close` at which the output is outside TOLERANCE of its value at `sample`."""
    final = harness.at(time, out, [sample])[0]
    window = (time > close) & (time < sample)
    outside = np.abs(out[window] - final) > TOLERANCE
    if not outside.any():
        raise harness.BenchError("output never left the tolerance band: no step seen")
    return time[window][np.nonzero(outside)[0][-1]] - close, final


def main():
    env = harness.environment()
    harness.PERIOD = forced.PERIOD = STRETCH * 62.5e-9
    forced.SETTLE_CYCLES = 3
    jobs = [forced.deck(env, [p], f"step{i}", extra_save="v(xconverter.a_top) v(xconverter.b_top)")
            for i, p in enumerate(POINTS)]
    folders = harness.run(env, jobs)

    worst, drift = 0.0, 0.0
    for folder, point in zip(folders, POINTS):
        time, v = harness.read_table(folder / "controls.txt", ["outp", "outm", "a_top", "b_top"])
        out = v["outp"] - v["outm"]
        g0 = forced.SETTLE_CYCLES
        for phase, control in ((2, "b_top"), (3, "a_top")):
            start, end = harness.edge(g0 + phase + 1), harness.edge(g0 + phase + 2) - 0.5e-9
            rising = np.nonzero((v[control][:-1] < env["vdd"] / 2) & (v[control][1:] >= env["vdd"] / 2)
                                & (time[1:] > start) & (time[1:] < end))[0]
            if len(rising) != 1:
                raise harness.BenchError(f"{folder}: closing of phase {phase} not found")
            close = time[rising[0] + 1]
            sample = start + NORMAL_PERIOD
            settle, final = settling(time, out, close, sample)
            moved = harness.at(time, out, [end])[0] - final
            print(f"input {point[0]:+.2f} V, phase {phase}: residue {final:+.4f} V, "
                  f"closing {1e9 * (close - start):.2f} ns after the edge, settled in {1e9 * settle:.2f} ns, "
                  f"then {1e3 * moved:+.3f} mV by the end of the stretched cycle")
            worst = max(worst, settle)
            drift = max(drift, abs(moved))
    harness.report("settle_ns", 1e9 * worst)
    harness.report("drift_mv", 1e3 * drift)


if __name__ == "__main__":
    harness.entry(main, "residue_step")
