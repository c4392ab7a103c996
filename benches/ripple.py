"""Mid-scale code shift under 100 mV square supply ripple at the conversion rate.

Each ripple setting is its own transient on the same mismatch seed, with the supply fed
through 1 nH and 1 ohm, from the whole converter's settled state (after its wake-up
conversion). The shift is the decoded code under ripple minus the code without. By default the
square wave is aligned to the conversion (edges at the start of track and 500 ns later) in
both polarities, and each transient converts +0.15 V and then mid-scale, so the mid-scale
conversion of the row follows a whole conversion under ripple. The stage curves are those that
mid-scale and +0.15 V decode with (forced.RIPPLE). With --phases the rising or falling edge is
placed 5 ns before the input sampling instant and before the ends of amplify phases 1 and 2,
where the common-mode loop has least time to recover (the design review, R2-2), with the same
two conversions.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
import stage
import whole
from harness import edge

AMPLITUDE = 0.05                 # half of 100 mV peak to peak
MID_SCALE = stage.LSB / 2        # centre of code 512
PLUS = (round(0.15 / stage.LSB) + 0.5) * stage.LSB
EARLY = 5e-9                     # edge ahead of a sensitive instant
CURVE_RUNS = 2


def square(edge_time, polarity):
    """Supply ripple source: a 1 MHz square wave whose rising (+1) or falling (-1) edge is at edge_time."""
    if polarity == 0:
        return "dc 0"
    period = harness.CYCLES * harness.PERIOD
    delay = edge_time % period
    low, high = -AMPLITUDE * polarity, AMPLITUDE * polarity
    return f"pulse({low} {high} {delay:.4e} 1n 1n {period / 2 - 1e-9:.4e} {period:.4e})"


def settings(phases):
    """(label, edge time, polarity, inputs) of every transient, each converted after the settled
    state. The square wave repeats every conversion, so an edge placed against the first
    conversion stands at the same instant of every later one."""
    first = whole.track_cycle(0, state=True)
    if not phases:
        aligned = edge(first)
        return [("none", 0, 0, [PLUS, MID_SCALE]),
                ("aligned_rising", aligned, 1, [PLUS, MID_SCALE]),
                ("aligned_falling", aligned, -1, [PLUS, MID_SCALE])]
    instants = {"sampling": edge(first + 1), "phase1_end": edge(first + 3), "phase2_end": edge(first + 4)}
    runs = [("none", 0, 0, [PLUS, MID_SCALE])]
    for name, instant in instants.items():
        runs.append((f"{name}_rising", instant - EARLY, 1, [PLUS, MID_SCALE]))
        runs.append((f"{name}_falling", instant - EARLY, -1, [PLUS, MID_SCALE]))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--phases", action="store_true", help="sweep the edge to the sensitive instants")
    args = parser.parse_args()

    env = harness.environment()
    vvp = whole.sequencer(env)
    spec = forced.RIPPLE
    points = forced.plan(spec)
    runs = settings(args.phases)
    state = {}

    def convert_jobs():
        state["ic"] = whole.settled_state(env, vvp, follows=whole.duration(max(len(r[3]) for r in runs)))
        return [whole.deck(env, inputs, label, vvp, ripple=square(t, p), state=state["ic"])
                for label, t, p, inputs in runs]

    curve_folders, convert_folders = harness.run_beside(
        env, convert_jobs, lambda: forced.jobs(env, points, CURVE_RUNS))
    folders = curve_folders + convert_folders

    rows = forced.read(folders[:CURVE_RUNS], points, CURVE_RUNS, spec.fits)
    stage.write_sweep(env["dir"] / "sweep.csv", rows)
    curves = stage.fit_curves(stage.read_sweep(env["dir"] / "sweep.csv", list(spec.fits), spec.degrees),
                              list(spec.fits), spec.degrees)

    codes = {}
    for folder, (label, _, _, inputs) in zip(folders[CURVE_RUNS:], runs):
        decided, _, _ = whole.decisions(folder, len(inputs), env["vdd"], state["ic"])
        for n, (x, d) in enumerate(zip(inputs, decided)):
            codes[(label, x)] = stage.code(stage.decode(d, curves))
            print(f"{label}: conversion {n + 1}, input {x:+.5f} V, code {codes[(label, x)]}")

    # the no-ripple conversions against their ideal codes, on this seed
    error = {x: codes[("none", x)] - stage.code(x) for label, _, _, inputs in runs if label == "none"
             for x in inputs}
    for x, e in error.items():
        print(f"no ripple: input {x:+.5f} V decoded {e:+d} LSB from its ideal code")
    harness.report("no_ripple_error_lsb", max(abs(e) for e in error.values()))

    shift = max(abs(codes[(label, MID_SCALE)] - codes[("none", MID_SCALE)]) for label, *_ in runs)
    harness.report("code_shift_lsb", shift)
    harness.report("code_shift_plus_lsb", max(abs(codes[(label, PLUS)] - codes[("none", PLUS)]) for label, *_ in runs))
    # decode steps that left a curve's searched span (stage.Curve.inverse), a count only
    harness.report("extrapolated_decodes", stage.extrapolated(curves))


if __name__ == "__main__":
    harness.entry(main, "ripple")
