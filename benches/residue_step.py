"""Settling of the residue output to 0.05 % of 0.8 V, against the value it finally settles to.

Each amplify phase is measured in a cycle of its own that is stretched until the output moves
less than 0.04 mV in its last 100 ns; every cycle before it runs at the normal period, so phase 1
follows a real track and pre-decision cycle. One transient per input holds three test points,
the first stretching phase 1, the second phase 2 and the third phase 3. The settling time runs
from the closing of the new configuration (the fixed reference switches of the driving bank) to the last
instant at which the output is outside the band around the settled value.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np

import forced
import harness

# The 10 Gohm node shunts that the benches carried before and their gmin of 1e-10 bled the held
# gates by about 0.25 mV per us differentially, so at ss a stretched cycle still moved 0.065 mV per
# 100 ns and never counted as settled. This bench runs with no shunt and gmin at 1e-12; it starts
# under uic, so it has no .ic operating point that KLU would need a shunt for.
harness.SOLVER_OPTIONS = ".option gmin=1e-12"

PERIOD = harness.PERIOD
TOLERANCE = 0.0005 * 0.8
QUIET = 0.04e-3            # settled: moves less than this in the last 100 ns of the cycle
QUIET_WINDOW = 100e-9
# 250 ns left 0.15 mV of movement in the last 100 ns at ss, so the search starts at 500 ns
STRETCHES = [500e-9, 1000e-9]
SETTLE_CYCLES = forced.SETTLE_CYCLES
# full-scale inputs with the decisions the comparators make on them
POINTS = [(0.39, 1, 1, 1), (-0.39, -1, -1, -1)]
ROLES = ["smp", "pre", "ampa", "ampb", "ampa"]
CONTROL = {"ampa": "a_fixed", "ampb": "b_fixed"}


def schedule(stretch):
    """Roles and rising-edge times: idle cycles, then one test point per measured phase."""
    roles = ["smp", "pre"] + ["ampa" if c % 2 == 0 else "ampb" for c in range(SETTLE_CYCLES - 2)]
    lengths = [PERIOD] * len(roles)
    measured = []
    for phase in (1, 2, 3):
        cycles = ROLES[:2 + phase]
        roles += cycles
        lengths += [PERIOD] * (len(cycles) - 1) + [stretch]
        measured.append(len(roles) - 1)
    roles.append("smp")
    lengths.append(PERIOD)
    edges = harness.EDGE0 + np.concatenate([[0.0], np.cumsum(lengths)])
    return roles, edges, measured


def clock(edges, vdd):
    """Clock with 1 ns edges, high for half a normal period after every rising edge."""
    points = ["0 0"]
    for t in edges:
        points += [f"{t - 0.5e-9:.6e} 0", f"{t + 0.5e-9:.6e} {vdd}",
                   f"{t + PERIOD / 2 - 0.5e-9:.6e} {vdd}", f"{t + PERIOD / 2 + 0.5e-9:.6e} 0"]
    return "vclock clk_in 0 pwl(" + " ".join(points) + ")"


def deck(env, point, stretch, name):
    vdd = env["vdd"]
    roles, edges, measured = schedule(stretch)
    x, d1, d2, d3 = point
    enables = []
    for role in ("smp", "pre", "ampa", "ampb"):
        levels = [(0.0, 1.0 if roles[0] == role else 0.0)]
        for g in range(1, len(roles)):
            level = 1.0 if roles[g] == role else 0.0
            if level != levels[-1][1]:
                # the sequencer's enables change on the falling edge before the cycle
                levels.append((edges[g - 1] + PERIOD / 2, level))
        enables += [harness.pwl(levels, f"v{role}", f"{role}_src", vdd), f"r{role} {role}_src {role}_en 100"]
    hi, lo = [(0.0, 0.0)], [(0.0, 1.0)]
    inputs = [(0.0, 0.0)]
    for end in measured:
        start = max(g for g in range(end + 1) if roles[g] == "smp")
        inputs.append((edges[start], x))
        for g, d in zip(range(start + 2, end + 1), (d1, d2, d3)):
            hi.append((edges[g] + 0.6e-9, 1.0 if d == 1 else 0.0))
            lo.append((edges[g] + 0.6e-9, 1.0 if d >= 0 else 0.0))
    supply = harness.supply_and_references(env)
    supply, count = re.subn(r"^vclock .*$", clock(edges, vdd), supply, flags=re.M)
    if count != 1:
        raise harness.BenchError("clock source of the harness not found")
    body = supply + harness.input_source(env, inputs) + f"""
{forced.assembly()}
xconverter vdd 0 inp inm vrefp vrefm clk smp_en pre_en ampa_en ampb_en force_hi force_lo apura_forced
{chr(10).join(enables)}
{harness.pwl(hi, "vhi", "hi_src", vdd)}
rhi hi_src force_hi 100
{harness.pwl(lo, "vlo", "lo_src", vdd)}
rlo lo_src force_lo 100
cforce_hi force_hi 0 5f
cforce_lo force_lo 0 5f
"""
    control = f"""save v(xconverter.outp) v(xconverter.outm) v(xconverter.a_fixed) v(xconverter.b_fixed)
tran 0.1n {edges[-1] + 2e-9:.4e} 0 0.5n uic
wrdata controls.txt v(xconverter.outp) v(xconverter.outm) v(xconverter.a_fixed) v(xconverter.b_fixed)
"""
    return (name, harness.deck(env, f"APURA residue settling, {name}", body, control)), roles, edges, measured


def settling(time, out, close, end):
    """Settled value, its movement over the last QUIET_WINDOW, and the settling time from `close`."""
    final = harness.at(time, out, [end])[0]
    tail = (time >= end - QUIET_WINDOW) & (time <= end)
    moved = np.ptp(out[tail]) if tail.sum() > 2 else np.inf
    window = (time > close) & (time <= end)
    outside = np.abs(out[window] - final) > TOLERANCE
    if not outside.any():
        raise harness.BenchError("output never left the tolerance band: no step seen")
    return final, moved, time[window][np.nonzero(outside)[0][-1]] - close


def measure(env, stretch):
    built = [deck(env, point, stretch, f"step{i}") for i, point in enumerate(POINTS)]
    folders = harness.run(env, [job for job, *_ in built])
    results = []
    for folder, point, (_, roles, edges, measured) in zip(folders, POINTS, built):
        time, v = harness.read_table(folder / "controls.txt", ["outp", "outm", "a_fixed", "b_fixed"])
        out = v["outp"] - v["outm"]
        for phase, g in zip((1, 2, 3), measured):
            control = v[CONTROL[roles[g]]]
            start, end = edges[g], edges[g + 1] - 0.5e-9
            rising = np.nonzero((control[:-1] < env["vdd"] / 2) & (control[1:] >= env["vdd"] / 2)
                                & (time[1:] > start) & (time[1:] < start + 20e-9))[0]
            if len(rising) != 1:
                raise harness.BenchError(f"{folder}: closing of phase {phase} not found")
            close = time[rising[0] + 1]
            final, moved, settle = settling(time, out, close, end)
            normal = harness.at(time, out, [start + PERIOD - 0.5e-9])[0]
            results.append((point[0], phase, close - start, final, moved, settle, normal - final))
    return results


def main():
    env = harness.environment()
    for stretch in STRETCHES:
        results = measure(env, stretch)
        if max(r[4] for r in results) < QUIET:
            break
        print(f"stretch {1e9 * stretch:.0f} ns: output still moving "
              f"{1e3 * max(r[4] for r in results):.3f} mV in its last 100 ns")
    else:
        raise harness.BenchError("output never settled within the longest stretch")

    for x, phase, close, final, moved, settle, offset in results:
        print(f"input {x:+.2f} V, phase {phase}: settled residue {final:+.5f} V "
              f"(moved {1e3 * moved:.4f} mV in the last 100 ns), closing {1e9 * close:.2f} ns after the edge, "
              f"settled in {1e9 * settle:.2f} ns; at the normal sampling instant {1e3 * offset:+.3f} mV off")
    harness.report("stretch_ns", 1e9 * stretch)
    harness.report("settle_ns", 1e9 * max(r[5] for r in results))
    harness.report("sampling_error_mv", 1e3 * max(abs(r[6]) for r in results))


if __name__ == "__main__":
    harness.entry(main, "residue_step")
