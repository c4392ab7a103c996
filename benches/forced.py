"""Stage curves on transistors: the converter with its comparators cut from the drivers.

Each test point holds a DC input on bank A, runs track and pre-decision, and then three
amplify phases (A, B, A) with decisions forced by the bench. The pair output just before
each sampling instant gives one (r_in, r_out) sample of the input curve, of bank B and
of bank A. The clock generator, drivers, sampler, banks and pair are the converter's own.
"""

import re
from pathlib import Path

import numpy as np

import harness
from harness import PERIOD, edge

ROOT = harness.ROOT
SETTLE_CYCLES = 13     # 0.8 us: the bias and loops settle to 0.1 mV at the pair output
POINT_CYCLES = 5
# Residues at which each decision occurs in a conversion, with room for comparator offsets.
# Every curve is fitted over its own range only.
RANGE = {0: (-0.17, 0.17), 1: (0.03, 0.46), -1: (-0.46, -0.03)}
INPUT_RANGE = {0: (-0.10, 0.10), 1: (0.0, 0.42), -1: (-0.42, 0.0)}
MARGIN = 0.03
BINS = 6
CURVE_POINTS = 22


def stage(r, d):
    """Nominal stage for planning: gain 1.85 with the compression seen at tt, flat past its peak."""
    v = np.clip(r - 0.2 * d, -0.365, 0.365)
    return 1.85 * v - 4.6 * v**3


def inside(value, d, ranges, margin=0.0):
    low, high = ranges[d]
    return low - margin <= value <= high + margin


def bin_of(value, d, ranges):
    low, high = ranges[d]
    return min(BINS - 1, int((value - low) / (high - low) * BINS))


def plan(count):
    """Test points (x, d1, d2, d3) that cover every curve's range, picked greedily.

    A decision may be forced outside its own range to push the next residue to the end of
    the next curve's range; such samples are left out of the fits."""
    candidates = []
    for x in np.round(np.linspace(-0.42, 0.42, 169), 5):
        for d1 in (-1, 0, 1):
            r1 = stage(x, d1)
            for d2 in (-1, 0, 1):
                r2 = stage(r1, d2)
                for d3 in (-1, 0, 1):
                    samples = [("input", d1, x, INPUT_RANGE), ("B", d2, r1, RANGE), ("A", d3, r2, RANGE)]
                    bins = {(bank, d, bin_of(r, d, ranges)) for bank, d, r, ranges in samples
                            if inside(r, d, ranges)}
                    if bins:
                        candidates.append(((round(float(x), 5), d1, d2, d3), bins))
    covered, points, counts = set(), [], {}
    # the ends of the ranges first: full scale on the input stage, the d = 0 limits of both
    # banks, and the largest residues that bank A and bank B hold with d = +1 or -1
    ends = [(0.41, 1, 1, 1), (0.09, 0, 0, 1), (0.05, 0, 0, 0), (0.22, 0, 0, 1), (0.29, 0, 1, 1)]
    ends += [(-x, -d1, -d2, -d3) for x, d1, d2, d3 in ends]
    for point in ends:
        match = [c for c in candidates if c[0] == point]
        if len(match) != 1:
            raise harness.BenchError(f"end point {point} is not a candidate")
        candidates.remove(match[0])
        points.append(point)
        covered |= match[0][1]
        for bank, d, _ in match[0][1]:
            counts[(bank, d)] = counts.get((bank, d), 0) + 1

    def score(candidate):
        point, bins = candidate
        short = sum(1 for bank, d, _ in bins if counts.get((bank, d), 0) < 6)
        return (len(bins - covered) + short, -abs(point[0]))

    while len(points) < count:
        best = max(candidates, key=score)
        if not best[1] - covered and score(best)[0] == 0:
            covered = set()          # everything seen once: start a second pass
            continue
        points.append(best[0])
        covered |= best[1]
        for bank, d, _ in best[1]:
            counts[(bank, d)] = counts.get((bank, d), 0) + 1
        candidates.remove(best)
    return points


def assembly():
    """apura_adc with the comparator outputs cut from the drivers (bench ports force_hi, force_lo)."""
    text = (ROOT / "cells/apura_adc.spice").read_text()
    body = re.search(r"^\.subckt apura_adc (.*?)^\.ends", text, re.S | re.M).group(1)
    body = body.replace("cmp_strobe hi hi_b vbn", "cmp_strobe compare_hi hi_b vbn")
    body = body.replace("cmp_strobe lo lo_b vbn", "cmp_strobe compare_lo lo_b vbn")
    if body.count("compare_hi") != 1 or body.count("compare_lo") != 1:
        raise harness.BenchError("comparator instances of apura_adc not found")
    first, rest = body.split("\n", 1)
    return f".subckt apura_forced {first.strip()}\n{rest}.ends apura_forced\n"


def enables(roles, vdd):
    """PWL sources for the four phase enables; roles[g] is the role of cycle g.

    Enables change on the falling edge before the cycle they name, as the sequencer's do."""
    lines = []
    for name in ("smp", "pre", "ampa", "ampb"):
        steps = [(0.0, 1.0 if roles[0] == name else 0.0)]
        for g in range(1, len(roles)):
            level = 1.0 if roles[g] == name else 0.0
            if level != steps[-1][1]:
                steps.append((edge(g) - PERIOD / 2, level))
        lines.append(harness.pwl(steps, f"v{name}", f"{name}_src", vdd))
        lines.append(f"r{name} {name}_src {name}_en 100")
    return "\n".join(lines)


def decisions_source(forced, vdd):
    """hi and lo as a comparator would give them, 0.6 ns after the edge that starts the phase."""
    hi, lo = [(0.0, 0.0)], [(0.0, 1.0)]
    for g, d in forced:
        hi.append((edge(g) + 0.6e-9, 1.0 if d == 1 else 0.0))
        lo.append((edge(g) + 0.6e-9, 1.0 if d >= 0 else 0.0))
    return "\n".join([harness.pwl(hi, "vhi", "hi_src", vdd), "rhi hi_src force_hi 100",
                      harness.pwl(lo, "vlo", "lo_src", vdd), "rlo lo_src force_lo 100"])


def deck(env, points, name, extra_save=""):
    """One transient of SETTLE_CYCLES idle conversion cycles and then the test points."""
    vdd = env["vdd"]
    roles = ["smp", "pre"] + ["ampa" if c % 2 == 0 else "ampb" for c in range(SETTLE_CYCLES - 2)]
    forced, inputs = [], [(0.0, 0.0)]
    for p, (x, d1, d2, d3) in enumerate(points):
        g0 = SETTLE_CYCLES + p * POINT_CYCLES
        roles += ["smp", "pre", "ampa", "ampb", "ampa"]
        forced += [(g0 + 2, d1), (g0 + 3, d2), (g0 + 4, d3)]
        inputs.append((edge(g0), x))
    stop = edge(len(roles) + 1)
    body = harness.supply_and_references(env) + harness.input_source(env, inputs) + f"""
{assembly()}
xconverter vdd 0 inp inm vrefp vrefm clk smp_en pre_en ampa_en ampb_en force_hi force_lo apura_forced
{enables(roles + ["smp"], vdd)}
{decisions_source(forced, vdd)}
* logic load of the forced decision inputs
cforce_hi force_hi 0 5f
cforce_lo force_lo 0 5f
"""
    control = f"""save v(xconverter.outp) v(xconverter.outm) {extra_save}
tran 0.1n {stop:.4e} 0 0.5n uic
wrdata {"controls" if extra_save else "outputs"}.txt v(xconverter.outp) v(xconverter.outm) {extra_save}
"""
    return name, harness.deck(env, f"APURA stage curves, {name}", body, control)


def pair_probes(env):
    """Operating point of the pair: tail drains (sources of the pair) and cascoded sink currents.

    The schematic core holds the pair as xpair. An extracted core is one flat subcircuit whose
    nets read xpair_sp and whose devices are renumbered, so there the sink devices are found by
    their nets and their currents added."""
    text = Path(env["netlist"]).read_text()
    core = re.search(r"^\.subckt apura_core\b.*?^\.ends", text, re.S | re.M | re.I)
    if not core or re.search(r"\sapura_respair\s*$", core.group(0), re.M | re.I):
        return [("tail_p", "v(xconverter.xcore.xpair.sp)"), ("tail_m", "v(xconverter.xcore.xpair.sm)"),
                ("sink_p", "@n.xconverter.xcore.xpair.xmcp.nsg13_lv_nmos[ids]"),
                ("sink_m", "@n.xconverter.xcore.xpair.xmcm.nsg13_lv_nmos[ids]")]
    found = [("tail_p", "v(xconverter.xcore.xpair_sp)"), ("tail_m", "v(xconverter.xcore.xpair_sm)")]
    lines = [line.lower().split() for line in core.group(0).splitlines()]
    for role, output, source in (("sink_p", "outp", "xpair_kp"), ("sink_m", "outm", "xpair_km")):
        devices = [words[0] for words in lines if len(words) > 5 and words[5] == "sg13_lv_nmos"
                   and words[2] == "xpair_vcasc" and {words[1], words[3]} == {output, source}]
        if not devices:
            raise harness.BenchError(f"no sink device on {output} in the extracted core")
        found += [(role, f"@n.xconverter.xcore.{device}.nsg13_lv_nmos[ids]") for device in devices]
    return found


def jobs(env, points, runs, probes=False):
    """Decks for the test points, dealt out over `runs` transients."""
    found = pair_probes(env) if probes else []
    extra = " ".join(vector for _, vector in found)
    decks = [deck(env, points[i::runs], f"curves{i}", extra_save=extra) for i in range(runs)]
    if not found:
        return decks
    roles = "* probe columns: " + " ".join(role for role, _ in found)
    return [(name, text.replace("\n", f"\n{roles}\n", 1)) for name, text in decks]


def operating_point(folders, points, runs):
    """Least tail Vds and least sink current over the sampling instants of the test points."""
    tail, sink = [], []
    for folder, group in zip(folders, [points[i::runs] for i in range(runs)]):
        roles = re.search(r"^\* probe columns: (.*)$", (folder / "run.sp").read_text(), re.M)
        if not roles:
            raise harness.BenchError(f"{folder / 'run.sp'} names no probe columns")
        roles = roles.group(1).split()
        columns = [f"probe{k}" for k in range(len(roles))]
        time, v = harness.read_table(folder / "controls.txt", ["outp", "outm"] + columns)
        instants = [edge(SETTLE_CYCLES + p * POINT_CYCLES + k) - 0.5e-9
                    for p in range(len(group)) for k in (3, 4, 5)]
        values = {}
        for role, column in zip(roles, columns):
            values[role] = values.get(role, 0) + (abs(v[column]) if role.startswith("sink") else v[column])
        tail += [min(harness.at(time, values[n], instants)) for n in ("tail_p", "tail_m")]
        sink += [min(harness.at(time, values[n], instants)) for n in ("sink_p", "sink_m")]
    return min(tail), min(sink)


def read(folders, points, runs):
    """Sweep rows from the finished transients of jobs()."""
    rows = []
    for folder, group in zip(folders, [points[i::runs] for i in range(runs)]):
        table = folder / "outputs.txt"
        if not table.exists():
            table = folder / "controls.txt"
        time, v = harness.read_table(table, None)
        out = v["outp"] - v["outm"]
        for p, (x, d1, d2, d3) in enumerate(group):
            g0 = SETTLE_CYCLES + p * POINT_CYCLES
            r1, r2, r3 = harness.at(time, out, [edge(g0 + k) - 0.5e-9 for k in (3, 4, 5)])
            samples = [("input", d1, x, r1, INPUT_RANGE), ("B", d2, r1, r2, RANGE), ("A", d3, r2, r3, RANGE)]
            rows += [(bank, d, r_in, r_out) for bank, d, r_in, r_out, ranges in samples
                     if inside(r_in, d, ranges, MARGIN)]
    return rows


def measure(env, points, runs=2):
    """Run the test points in `runs` parallel transients and return sweep rows."""
    return read(harness.run(env, jobs(env, points, runs)), points, runs)
