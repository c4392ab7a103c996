"""DC inputs across full scale on the whole converter, decoded with this corner's curves."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
import stage
import whole

CURVE_RUNS = 2
# ten inputs in five runs of two: each run is short, so a stall costs little, and its second
# conversion gives the supply current
CONVERT_RUNS = 5
# the short run in eight transients, one core each
FEW_CURVE_RUNS = 5
# across full scale, off the decision thresholds and off code centres
INPUTS = [-0.3871, -0.2763, -0.1652, -0.0541, 0.0468, 0.1579, 0.2686, 0.3794]
# centres of the first and last codes, within 1 LSB of both ends of full scale
ENDS = [-0.4 + stage.LSB / 2, 0.4 - stage.LSB / 2]
# a short run of a few inputs (make example, crossed corners)
FEW = [-0.2763, 0.0468, 0.3794]


def measure(env, inputs, runs, curve_runs=CURVE_RUNS):
    """Stage curves and conversions of each input, all transients run side by side."""
    vvp = whole.sequencer(env)
    points = forced.plan(forced.CONVERSION)
    groups = [inputs[i::runs] for i in range(runs)]
    state = {}

    def convert_jobs():
        # the conversions start from the whole converter's own settling run
        state["ic"] = whole.settled_state(env, vvp, follows=whole.duration(max(len(g) for g in groups)))
        return [whole.deck(env, g, f"convert{i}", vvp, state=state["ic"]) for i, g in enumerate(groups)]

    curve_folders, convert_folders = harness.run_beside(
        env, convert_jobs, lambda: forced.jobs(env, points, curve_runs))
    folders = curve_folders + convert_folders

    spec = forced.CONVERSION
    rows = forced.read(folders[:curve_runs], points, curve_runs, spec.fits)
    stage.write_sweep(env["dir"] / "sweep.csv", rows)
    rows = stage.read_sweep(env["dir"] / "sweep.csv", degrees=spec.degrees)
    curves = stage.fit_curves(rows, degrees=spec.degrees)

    decided, currents = {}, []
    for folder, group in zip(folders[curve_runs:], groups):
        results, time, sources = whole.decisions(folder, len(group), env["vdd"], state["ic"])
        decided.update(zip(group, results))
        if len(group) >= 2:
            currents.append({name: whole.supply_current(time, current, 1, len(group), state["ic"])
                             for name, current in sources.items()})
    return curves, [decided[x] for x in inputs], currents


def errors(inputs, decided, curves):
    """Code error in LSB of each input, decoded once with the fitted curves."""
    return [stage.code(stage.decode(d, curves)) - stage.code(x) for x, d in zip(inputs, decided)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--few", action="store_true", help="convert three inputs, one run each, and no supply current")
    args = parser.parse_args()

    env = harness.environment()
    if args.few:
        inputs = FEW
        curves, decided, currents = measure(env, inputs, runs=len(FEW), curve_runs=FEW_CURVE_RUNS)
    else:
        inputs = INPUTS + ENDS
        curves, decided, currents = measure(env, inputs, runs=CONVERT_RUNS)
    error = errors(inputs, decided, curves)
    for x, d, e in zip(inputs, decided, error):
        print(f"input {x:+.5f} V: decisions {' '.join(f'{v:+d}' for v in d)}, "
              f"code {stage.code(x) + e}, ideal {stage.code(x)}, error {e:+d} LSB")
    harness.report("max_error_lsb", max(abs(e) for e in error))
    # decode steps that left a curve's searched span (stage.Curve.inverse), a count only
    harness.report("extrapolated_decodes", stage.extrapolated(curves))
    if args.few:
        return
    if not currents:
        raise harness.BenchError("no run long enough to average the supply current")
    # the run with the most current; the references' currents are those of the same run
    worst = max(currents, key=lambda c: c["vdd"])
    harness.report("idd_ma", worst["vdd"])
    harness.report("iref_p_ua", 1e3 * worst["vrefp"])
    harness.report("iref_m_ua", 1e3 * worst["vrefm"])


if __name__ == "__main__":
    harness.entry(main, "conversion")
