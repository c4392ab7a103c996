"""Solver tolerances against a reltol 1e-5 run: sampled residues of phases 1 to 3 of one test point.

The candidate is a deck exactly as the benches run it: the forced-decision transient of the
stage curves, or with --whole one conversion on the whole converter with its sequencer. The
reference is the same deck at reltol 1e-5 with a 0.5 ns maximum step, and for the whole converter
at ngspice's own trtol of 1. A change of tolerance or time step is kept only if no residue of the
first three phases moves by more than 40 uV. Beside them the candidate runs once more with the
10 Gohm node shunts that the benches carried before, whose leak the reference shared and the rule
could not see, and the bench prints what they moved.

Recorded at tt (make tolerance unless marked), residues of phases 1 to 3:

| deck | settings | moved by | core |
|---|---|---|---|
| stage curves | gear, reltol 1e-4, trtol 7, 0.5 ns | -44, -65, -115 uV | schematic |
| stage curves | gear, 2 ns maximum step, run by hand | -51, -79, -141 uV | schematic |
| stage curves | gear, reltol 1e-5 with trtol 70, run by hand | -61, -96, -174 uV | schematic |
| whole converter | gear, trtol 1 (ngspice's own with d_cosim) | 0.0, -3.1, -7.1 uV | extracted, 329 MOSFETs |
| whole converter | gear, xtrtol 7 | -1.0, -18.1, -39.6 uV | extracted, 329 MOSFETs |
| stage curves | gear, reltol 1e-4, trtol 7, 0.5 ns, probe run | +0.7, -7.3, -16.4 uV | extracted, 245 MOSFETs |
| stage curves | trap and KLU, reltol 1e-4, trtol 7, 0.5 ns | +0.4, -2.2, -3.6 uV | extracted, 245 MOSFETs |
| whole converter | trap and KLU, xtrtol 7 | -0.2, -8.3, -18.2 uV | extracted, 245 MOSFETs |
| stage curves | trap with xmu 0.4 and KLU, reltol 1e-4, trtol 7, 0.5 ns (the benches' own) | +0.1, -1.9, +0.1 uV | extracted, 245 MOSFETs |
| whole converter | trap with xmu 0.4 and KLU, xtrtol 7 (the benches' own) | -5.0, -6.2, -7.9 uV | extracted, 245 MOSFETs |
| whole converter | trap and KLU, xtrtol 7, 2 ns maximum step, probe run | +3.9, +19.4, +30.6 uV | extracted, 245 MOSFETs |
| whole converter | gear and KLU, xtrtol 7, 2 ns maximum step, probe run | +11.9, +113.4, +193.3 uV | extracted, 245 MOSFETs |
| stage curves | trap with xmu 0.4 and KLU, reltol 1e-4, trtol 7, 0.5 ns, rshunt 1e13 (the benches' own) | -2.3, -3.7, -4.5 uV | extracted and merged, 86 MOSFETs (266 fingers) |
| stage curves | the same with rshunt 1e10, against the benches' own | -72.5, -133.7, -249.2 uV | extracted and merged, 86 MOSFETs |
| whole converter | trap with xmu 0.4 and KLU, xtrtol 7, rshunt 1e13 (the benches' own) | -4.5, +24.2, +46.0 uV | extracted and merged, 86 MOSFETs |
| whole converter | the same with rshunt 1e10, against the benches' own | -72.9, -125.9, -232.8 uV | extracted and merged, 86 MOSFETs |
| whole converter | the benches' own with xtrtol 4, probe run against the same reference | -3.3, +19.2, +35.2 uV | extracted and merged, 86 MOSFETs |
| whole converter | trap with xmu 0.4 and KLU, xtrtol 4, rshunt 1e13 (the benches' own, after the wake-up conversion was added to the settling run) | -3.3, +15.7, +30.7 uV | extracted and merged, 86 MOSFETs |
| whole converter | the same with rshunt 1e10, against the benches' own | -72.4, -124.9, -230.6 uV | extracted and merged, 86 MOSFETs |

The make tolerance references run with the deck's own integration method, the probe runs' with
gear; against that gear reference, trap alone moved the residues by +0.7, -1.3, -1.3 uV (stage
curves) and -0.9, -19.7, -35.5 uV (whole converter), and trap with xmu 0.4 the whole converter's
by -26.1, -15.5, -25.0 uV. The maximum step stays at 0.5 ns, since at 2 ns the result depended on
the method.

The rows above the merged core's ran with 10 Gohm node shunts in the reference and the candidate
alike. With the shunts at 10 Tohm the stage-curve deck holds the 40 uV rule at its own settings,
and the whole converter missed it in phase 3 by 6 uV at xtrtol 7, so its decks now run at
xtrtol 4, which holds it (30.7 uV) for about 8 % more CPU. The old shunts' leak moved the residues of
both decks by 70 to 250 uV."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
import whole
from harness import edge

# the first point of every stage-curve plan: full scale, every decision +1
POINT = (0.41, 1, 1, 1)
REFERENCE = ".option reltol=1e-5"
REFERENCE_STEP = "0.5n"
# the solver options with the 10 Gohm node shunts that the benches carried before (the design
# review, DR-20), run beside the candidate
OLD_SOLVER_OPTIONS = ".option gmin=1e-10 rshunt=1e10"


def with_max_step(text, step):
    changed, count = re.subn(r"^(tran \S+ \S+ 0) \S+", rf"\1 {step}", text, flags=re.M)
    if count != 1:
        raise harness.BenchError("no single tran line with a maximum step in the deck")
    return changed


def with_options(text, options):
    if text.count(harness.SOLVER_OPTIONS) != 1:
        raise harness.BenchError("solver options not found once in the deck")
    return text.replace(harness.SOLVER_OPTIONS, harness.SOLVER_OPTIONS + "\n" + options)


def with_old_shunts(text):
    if text.count(harness.SOLVER_OPTIONS) != 1:
        raise harness.BenchError("solver options not found once in the deck")
    return text.replace(harness.SOLVER_OPTIONS, OLD_SOLVER_OPTIONS)


def residues(folder, first):
    """Differential pair output just before the sampling instants of amplify phases 1 to 3."""
    time, v = harness.read_table(folder / "outputs.txt", None)
    return harness.at(time, v["outp"] - v["outm"], [edge(first + k) - 0.5e-9 for k in (3, 4, 5)])


def whole_deck(env):
    """One conversion of the test point's input on the whole converter, stopped after phase 4."""
    name, text = whole.deck(env, [POINT[0]], "candidate", whole.sequencer(env),
                            extra_save="v(xconverter.outp) v(xconverter.outm)")
    stop = edge(whole.track_cycle(0) + 7)
    text, count = re.subn(r"^(tran \S+) \S+", rf"\1 {stop:.4e}", text, flags=re.M)
    if count != 1:
        raise harness.BenchError("no single tran line in the whole-converter deck")
    text = text.replace("wrdata decisions.txt", "wrdata outputs.txt v(xconverter.outp) v(xconverter.outm)\n"
                        "wrdata decisions.txt")
    return name, text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--options", default="", help="extra .option line for a trial beside the candidate")
    parser.add_argument("--max-step", default="", help="maximum step of the trial")
    parser.add_argument("--whole", action="store_true",
                        help="the whole converter with its sequencer instead of the stage-curve deck")
    args = parser.parse_args()
    env = harness.environment()

    if args.whole:
        name, text = whole_deck(env)
        first = whole.track_cycle(0)
    else:
        name, text = forced.deck(env, [POINT], "candidate")
        first = forced.SETTLE_CYCLES
    # the reference runs at ngspice's own trtol for the deck
    if args.whole:
        if text.count(whole.TRUNCATION) != 1:
            raise harness.BenchError("truncation option not found once in the whole-converter deck")
        reference_text = text.replace(whole.TRUNCATION, "")
    else:
        reference_text = text
    reference = with_max_step(with_options(reference_text, REFERENCE), REFERENCE_STEP)
    jobs = [("reference", reference), ("candidate", text), ("old_shunt", with_old_shunts(text))]
    if args.options or args.max_step:
        trial = with_options(text, args.options) if args.options else text
        jobs.append(("trial", with_max_step(trial, args.max_step) if args.max_step else trial))
    folders = dict(zip([name for name, _ in jobs], harness.run(env, jobs)))

    settled = residues(folders["reference"], first)
    candidate = residues(folders["candidate"], first)
    for label in ("candidate", "trial"):
        if label not in folders:
            continue
        shift = residues(folders[label], first) - settled
        for k, (value, moved) in enumerate(zip(settled, shift), start=1):
            print(f"{label} phase {k}: reference {1e3 * value:+.4f} mV, moved {1e6 * moved:+.1f} uV")
            harness.report(f"{label}_shift_phase{k}_uv", 1e6 * moved)
        harness.report(f"{label}_max_shift_uv", 1e6 * max(abs(shift)))
    # the same deck with the old shunts: what their leak moved
    shunted = residues(folders["old_shunt"], first)
    for k, (new, old) in enumerate(zip(candidate, shunted), start=1):
        print(f"phase {k}: {1e3 * new:+.4f} mV at the benches' settings, {1e3 * old:+.4f} mV with rshunt 1e10, "
              f"moved {1e6 * (old - new):+.1f} uV by the old shunts")
        harness.report(f"candidate_phase{k}_mv", 1e3 * new)
        harness.report(f"old_shunt_phase{k}_mv", 1e3 * old)
        harness.report(f"old_shunt_shift_phase{k}_uv", 1e6 * (old - new))


if __name__ == "__main__":
    harness.entry(main, "tolerance")
