"""Eight DC inputs across full scale on the whole converter, decoded with this corner's curves."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import forced
import harness
import stage
import whole

CURVE_RUNS = 2
# across full scale, off the decision thresholds and off code centres
INPUTS = [-0.3871, -0.2763, -0.1652, -0.0541, 0.0468, 0.1579, 0.2686, 0.3794]


def measure(env, inputs, runs):
    """Stage curves and conversions of each input, all transients run side by side."""
    vvp = whole.sequencer(env)
    points = forced.plan(forced.CURVE_POINTS)
    curve_jobs = forced.jobs(env, points, CURVE_RUNS)
    groups = [inputs[i::runs] for i in range(runs)]
    convert_jobs = [whole.deck(env, g, f"convert{i}", vvp) for i, g in enumerate(groups)]
    folders = harness.run(env, curve_jobs + convert_jobs)

    rows = forced.read(folders[:CURVE_RUNS], points, CURVE_RUNS)
    stage.write_sweep(env["dir"] / "sweep.csv", rows)
    curves = stage.fit_curves(stage.read_sweep(env["dir"] / "sweep.csv"))

    decided, currents = {}, []
    for folder, group in zip(folders[CURVE_RUNS:], groups):
        results, time, isupply = whole.decisions(folder, len(group), env["vdd"])
        decided.update(zip(group, results))
        if len(group) > 2:
            currents.append(whole.supply_current(time, isupply, 1, len(group)))
    return curves, [decided[x] for x in inputs], currents


def errors(inputs, decided, curves):
    """Code error in LSB of each input, decoded with the fitted curves."""
    return [stage.code(stage.decode(d, curves)) - stage.code(x) for x, d in zip(inputs, decided)]


def main():
    env = harness.environment()
    curves, decided, currents = measure(env, INPUTS, runs=2)
    error = errors(INPUTS, decided, curves)
    for x, d, e in zip(INPUTS, decided, error):
        print(f"input {x:+.4f} V: decisions {' '.join(f'{v:+d}' for v in d)}, "
              f"code {stage.code(stage.decode(d, curves))}, ideal {stage.code(x)}, error {e:+d} LSB")
    harness.report("max_error_lsb", max(abs(e) for e in error))
    if not currents:
        raise harness.BenchError("no run long enough to average the supply current")
    harness.report("idd_ma", max(currents))


if __name__ == "__main__":
    harness.entry(main, "conversion")
