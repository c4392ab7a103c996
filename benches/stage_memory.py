"""Stage memory: how far a residue moves when only the previous decision changes.

The bank that samples in phase k drove the pair in phase k-1 with the pattern of d(k-1), so
anything that phase leaves behind shows up as a residue that depends on d(k-1). Three cases,
each its own transient of forced-decision test points (x, d1, d2, d3):

    phase 1   bank A holds the input; bank B last drove in phase 2 of the test point before,
              with d2 = +1 or -1. The same (x, d1) is compared directly.
    phase 2   bank B holds r1 with d2 = 0; bank A drove phase 1 with d1 = 0, +1 or -1.
    phase 3   bank A holds r2 with d3 = 0; bank B drove phase 2 with d2 = 0, +1 or -1.

In phases 2 and 3 the held residue cannot be made equal exactly, so each d = +1 or -1 case
runs three times around the reference residue and its output is read off the parabola through
the three at the reference input. A straight line through two points read the curvature of the
stage as memory: -0.12 mV in phase 2 and -0.41 mV in phase 3 with every decision at 0.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np

import forced
import harness

BRACKET = 0.01


def bracket(centre, *chain):
    return [(round(centre + k * BRACKET, 4), *chain) for k in (-1, 0, 1)]


# phase 3 centres from the held residues at tt: x = 0.30 and -0.32 held r2 at about -64 and
# -2 mV against +33 mV for the reference
CASES = {
    "phase1": [(0.05, 0, 1, 0), (0.06, 0, 0, 0), (-0.05, 0, -1, 0), (0.06, 0, 0, 0)],
    "phase2": [(0.02, 0, 0, 0)] + bracket(0.22, 1, 0, 0) + bracket(-0.18, -1, 0, 0),
    "phase3": [(0.01, 0, 0, 0)] + bracket(0.328, 1, 1, 0) + bracket(-0.31, -1, -1, 0),
}


def residues(folder, points, state):
    """Pair output before the sampling instants of phases 1, 2 and 3 of each test point."""
    time, v = harness.read_table(folder / "outputs.txt", None)
    out = v["outp"] - v["outm"]
    rows = np.zeros((len(points), 3))
    for p, k, instant in forced.instants(points, state=bool(state)):
        rows[p, k - 1] = harness.at(time, out, [instant])[0]
    return rows


def interpolated(reference_in, bracket_in, bracket_out):
    """Output of the bracketing points at the reference input, on the parabola through them."""
    x, y = np.asarray(bracket_in, float), np.asarray(bracket_out, float)
    if len(x) != 3 or len(y) != 3:
        raise harness.BenchError("a bracket needs three points")
    if min(abs(x[i] - x[j]) for i in range(3) for j in range(i + 1, 3)) < 1e-6:
        raise harness.BenchError("bracketing points gave the same held residue")
    total = 0.0
    for i in range(3):
        others = [j for j in range(3) if j != i]
        weight = np.prod([(reference_in - x[j]) / (x[i] - x[j]) for j in others])
        total += weight * y[i]
    return float(total)


def memory(case, r):
    """Residue differences in volts, one per previous decision that differs from the reference."""
    if case == "phase1":
        return [r[1, 0] - r[3, 0]]
    held, out = (0, 1) if case == "phase2" else (1, 2)
    reference_in, reference_out = r[0, held], r[0, out]
    shifts = []
    for first in (1, 4):
        rows = slice(first, first + 3)
        bracket_in = r[rows, held]
        low, high = min(bracket_in), max(bracket_in)
        span = high - low
        if not low - span / 2 <= reference_in <= high + span / 2:
            raise harness.BenchError(f"{case}: held residue {reference_in:+.4f} V far outside "
                                     f"the bracket {low:+.4f} to {high:+.4f} V")
        shifts.append(interpolated(reference_in, bracket_in, r[rows, out]) - reference_out)
    return shifts


def main():
    env = harness.environment()
    state = forced.settled_state(env)
    jobs = [forced.deck(env, points, case, state=state) for case, points in CASES.items()]
    folders = harness.run(env, jobs)

    worst = 0.0
    for folder, (case, points) in zip(folders, CASES.items()):
        r = residues(folder, points, state)
        for (x, d1, d2, d3), (r1, r2, r3) in zip(points, r):
            print(f"{case}: x {x:+.3f} V, d {d1:+d} {d2:+d} {d3:+d}: "
                  f"r1 {1e3 * r1:+8.3f}  r2 {1e3 * r2:+8.3f}  r3 {1e3 * r3:+8.3f} mV")
        shifts = memory(case, r)
        print(f"{case}: residue shift " + ", ".join(f"{1e3 * s:+.3f}" for s in shifts) + " mV")
        harness.report(f"{case}_mv", 1e3 * max(abs(s) for s in shifts))
        worst = max(worst, *(abs(s) for s in shifts))
    harness.report("memory_mv", 1e3 * worst)


if __name__ == "__main__":
    harness.entry(main, "stage_memory")
