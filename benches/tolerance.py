"""Solver tolerances against a reltol 1e-5 run: sampled residues of one stage-curve test point.

The candidate is the forced-decision transient exactly as the benches run it (harness options,
tran line of benches/forced.py); the reference is the same deck at reltol 1e-5 with a 0.5 ns
maximum step. A change of tolerance or time step is kept only if no residue of the first three
phases moves by more than 40 uV.

Recorded at tt on the schematic. make tolerance with the rebuilt clock generator and drivers,
before the top-plate switch change: the benches' own settings (reltol 1e-4, 0.5 ns) moved phases
1 to 3 by -44, -65 and -115 uV. The same deck run by
hand with the previous clock generator and drivers moved them by -20, -34 and -67 uV, so neither
meets 40 uV at this point, where the phase 1 error is carried on with the stage gain. Also run by
hand on the new cells: a 2 ns maximum step moved them by -51, -79 and -141 uV, and reltol 1e-5 with
trtol 70 by -61, -96 and -174 uV. Neither is used."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
from harness import edge

# the first point of every stage-curve plan: full scale, every decision +1
POINT = (0.41, 1, 1, 1)
REFERENCE = ".option reltol=1e-5"
REFERENCE_STEP = "0.5n"


def with_max_step(text, step):
    changed, count = re.subn(r"^(tran \S+ \S+ 0) \S+", rf"\1 {step}", text, flags=re.M)
    if count != 1:
        raise harness.BenchError("no single tran line with a maximum step in the deck")
    return changed


def with_options(text, options):
    if text.count(harness.SOLVER_OPTIONS) != 1:
        raise harness.BenchError("solver options not found once in the deck")
    return text.replace(harness.SOLVER_OPTIONS, harness.SOLVER_OPTIONS + "\n" + options)


def residues(folder):
    """Differential pair output just before the sampling instants of amplify phases 1 to 3."""
    time, v = harness.read_table(folder / "outputs.txt", None)
    g0 = forced.SETTLE_CYCLES
    return harness.at(time, v["outp"] - v["outm"], [edge(g0 + k) - 0.5e-9 for k in (3, 4, 5)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--options", default="", help="extra .option line for the candidate (trials)")
    parser.add_argument("--max-step", default="", help="maximum step of the candidate (trials)")
    args = parser.parse_args()
    env = harness.environment()

    name, text = forced.deck(env, [POINT], "candidate")
    candidate = text
    if args.options:
        candidate = with_options(candidate, args.options)
    if args.max_step:
        candidate = with_max_step(candidate, args.max_step)
    reference = with_max_step(with_options(text, REFERENCE), REFERENCE_STEP)
    folders = harness.run(env, [("candidate", candidate), ("reference", reference)])

    shift = residues(folders[0]) - residues(folders[1])
    for k, (value, moved) in enumerate(zip(residues(folders[1]), shift), start=1):
        print(f"phase {k}: reference {1e3 * value:+.4f} mV, candidate moved {1e6 * moved:+.1f} uV")
        harness.report(f"shift_phase{k}_uv", 1e6 * moved)
    harness.report("max_shift_uv", 1e6 * max(abs(shift)))


if __name__ == "__main__":
    harness.entry(main, "tolerance")
