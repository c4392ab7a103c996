"""Stage curves on transistors: the converter with its comparators cut from the drivers.

Each test point holds a DC input on bank A, runs track and pre-decision, and then amplify
phases on banks A, B, A, B, ... with decisions forced by the bench. The pair output just
before each sampling instant gives one (r_in, r_out) sample: of the input curve in phase 1,
then of bank B and bank A in turn. The clock generator, drivers, sampler, banks and pair are
the converter's own.
"""

import functools
import itertools
import re
from pathlib import Path

import numpy as np

import harness
import stage
from harness import PERIOD, edge

ROOT = harness.ROOT
# Idle cycles after a supply ramp from zero: 0.8 us, in which the bias and loops settle. A bench
# runs them once (settled_state) and starts each of its transients from their end.
SETTLE_CYCLES = 13
MARGIN = 0.03

# Residues at which each decision occurs in a conversion, with room for comparator offsets.
# Every curve is fitted over its own range only. Bank B holds the residue of phase 1, up to
# about 0.35 V at full scale; bank A holds those of phases 2, 4, ..., up to about 0.28 V.
RANGE = {"A": {0: (-0.17, 0.17), 1: (0.03, 0.32), -1: (-0.32, -0.03)},
         "B": {0: (-0.17, 0.17), 1: (0.03, 0.46), -1: (-0.46, -0.03)}}
INPUT_RANGE = {0: (-0.10, 0.10), 1: (0.0, 0.43), -1: (-0.43, 0.0)}
FULL = {(bank, d): (INPUT_RANGE if bank == "input" else RANGE[bank])[d]
        for bank in ("input", "A", "B") for d in (-1, 0, 1)}
# test inputs of every plan, 5 mV apart
INPUTS = np.round(np.linspace(-0.43, 0.43, 173), 5)


class Plan:
    """What a bench decodes: the curves it fits, over which ranges, how densely and with which degree.

    targets maps (bank, d) to (low, high, bins, samples per bin); fits maps (bank, d) to the
    range whose samples enter the fit; degrees maps the curves fitted with other than
    stage.DEGREE to theirs. Input-stage targets in dense_ends get bins that narrow towards
    the ends of their range. With corner_ends every corner stage must reach the first and last
    bin of each target. starts are decision prefixes (x, d1, ...) placed first. spare adds samples
    to every fit's count on the corner stages, for a mismatched stage whose residues leave the
    modelled ones along a chain of forced phases."""

    def __init__(self, phases, targets, fits, starts=(), degrees=None, dense_ends=(), corner_ends=True, spare=0):
        self.phases = phases
        self.targets = targets
        self.fits = fits
        self.starts = list(starts)
        self.degrees = dict(degrees or {})
        self.dense_ends = set(dense_ends)
        self.corner_ends = corner_ends
        self.spare = spare


# Every curve over its whole range, for benches that decode inputs across full scale. The d = +1
# and -1 curves of the input stage and of bank B (which holds phase 1's full-scale residues) span
# up to 0.43 V and are quintics: on a tanh-shaped stage at the ss slope ratio, sampled by this plan,
# cubics throughout decoded full scale within 1.9 LSB, a quintic input stage within 1.2 LSB, and
# these four quintics within 0.26 LSB (model, on the stage of the decoder tests).
QUINTICS = {(bank, d): 5 for bank in ("input", "B") for d in (-1, 1)}
CONVERSION = Plan(
    phases=3,
    targets={key: (low, high, 8 if key in QUINTICS else 6, 1) for key, (low, high) in FULL.items()},
    fits=FULL,
    degrees=QUINTICS,
    # full scale and 30 mV past it, at the ends of the input stage's quintics
    dense_ends=[("input", -1), ("input", 1)],
    starts=[(0.43, 1), (-0.43, -1)])

# d = 0 near zero on both banks and the input for the gain; the full-scale points first, since
# they set the least tail Vds and sink current of the operating point
GAIN_RANGE = {("input", 0): (-0.10, 0.10), ("A", 0): (-0.12, 0.12), ("B", 0): (-0.12, 0.12)}
GAIN = Plan(
    phases=7,
    targets={("input", 0): (-0.10, 0.10, 6, 1), ("A", 0): (-0.12, 0.12, 6, 2), ("B", 0): (-0.12, 0.12, 6, 2)},
    fits=GAIN_RANGE,
    starts=[(0.41, 1, 1, 1), (-0.41, -1, -1, -1)],
    # the gain is the slope at zero: every corner needs the samples, not the ends of the ranges
    corner_ends=False)

# Mid-scale and +0.15 V: the d = 0 curves over their ranges, the others coarsely. The shift is
# a difference of two codes decoded with the same curves, so small curve errors cancel in it.
RIPPLE = Plan(
    phases=5,
    targets={**{(bank, 0): (*FULL[(bank, 0)], 6, 1) for bank in ("input", "A", "B")},
             **{(bank, d): (*FULL[(bank, d)], 3, 2) for bank in ("A", "B") for d in (-1, 1)},
             ("input", 1): (0.05, 0.30, 6, 1)},
    fits={key: value for key, value in FULL.items() if key != ("input", -1)},
    # seed 2 at tt left bank A's d = -1 curve with 5 of its 6 samples without these
    spare=2)

def nominal_stage(r, d):
    """Nominal stage for planning: gain 1.85 with the compression seen at tt, flat past its peak."""
    v = np.clip(r - 0.2 * d, -0.365, 0.365)
    return 1.85 * v - 4.6 * v**3


# Corners for planning: stage gain and slope ratio of the pair at 0.13 V pair input, from ff to ss.
CORNERS = [(1.79, 0.74), (1.79, 0.90), (1.88, 0.74), (1.88, 0.90)]
ATTENUATION = 0.9          # of the bank in front of the pair


def corner_stage(gain, ratio):
    """Stage of a tanh-shaped pair behind the bank: gain at zero, and `ratio` of that slope at 0.13 V
    on the pair's input, that is at u = 0.13 V / ATTENUATION."""
    scale = 0.13 / np.arccosh(1 / np.sqrt(ratio))
    def function(r, d):
        return gain * scale / ATTENUATION * np.tanh(ATTENUATION * (r - 0.2 * d) / scale)
    return function


def bank_of_phase(k):
    return "input" if k == 1 else ("A" if k % 2 else "B")


def edges(low, high, count, dense_ends=False):
    """Bin edges of a target: equal bins, or with dense_ends bins that narrow towards the ends
    (Chebyshev spacing), where a polynomial is least held. Only the input stage's samples sit at
    exact inputs, so only its bins can be narrow; a bank's residues move with the corner."""
    share = np.arange(count + 1) / count
    if dense_ends:
        share = (1 - np.cos(np.pi * share)) / 2
    return low + (high - low) * share


def plan(spec):
    """Test points (x, d1, ..., dM) that give every target bin its samples, picked greedily.

    The nominal stage must fill every bin. Each corner stage must give every fitted curve the
    samples its fit needs inside its range, and with spec.corner_ends a sample in the first and
    last bin of each target, so the plan holds from ff to ss. A decision may be forced outside
    its own range to push the next residue to the end of the next curve's range; such samples
    are left out of the fits."""
    return list(planned(spec))


# The greedy pick is tried with the corners' needs weighted as the nominal bins and at a tenth;
# the cheaper plan is kept (each weight wins on some plans).
CORNER_WEIGHTS = (1.0, 0.1)


@functools.cache
def planned(spec):
    """The plan of spec, made once per process."""
    phases = spec.phases
    decisions = np.array(list(itertools.product((-1, 0, 1), repeat=phases)))
    x = np.repeat(INPUTS, len(decisions))
    d = np.tile(decisions, (len(INPUTS), 1))
    residues = [held(nominal_stage, x, d)] + [held(corner_stage(*corner), x, d) for corner in CORNERS]
    tries = [greedy(spec, x, d, layers(spec, x, d, residues), weight) for weight in CORNER_WEIGHTS]
    return tuple(min(tries, key=cycles))


def layers(spec, x, d, residues):
    """Needs in layers, the nominal stage's first: each layer gives every sample one bin number
    (-1 where it meets no need) and every bin the samples it needs. A sample counts in every layer."""
    result = [bin_layer(spec, x, d, residues[0], every_bin=True)]
    for corner in residues[1:]:
        if spec.corner_ends:
            result.append(bin_layer(spec, x, d, corner, every_bin=False))
        result.append(count_layer(spec, d, corner))
    return result


def greedy(spec, x, d, layers, weight):
    """Points picked one by one for their new samples per cycle, the corner layers' samples
    counted with weight, then pruned.

    A point may stop after any phase, and keeps the phases up to its best ratio."""
    asked = [need.copy() for _, need in layers]
    scale = [1.0] + [weight] * (len(layers) - 1)
    free = np.ones(len(x), bool)
    points, rows = [], []
    cost = 3 + np.arange(spec.phases)

    def take(i, length):
        points.append((float(x[i]), *(int(v) for v in d[i, :length])))
        rows.append(i)
        free[i] = False
        for bins, need in layers:
            for b in bins[i, :length]:
                if b >= 0:
                    need[b] = max(0, need[b] - 1)
        # a later point that starts alike repeats these samples and gains nothing by them
        repeat = np.cumprod(d[:, :length] == d[i, :length], axis=1).astype(bool)
        repeat &= ((x == x[i]) & free)[:, None]
        for bins, _ in layers:
            bins[:, :length][repeat] = -1

    def best_lengths():
        gained = sum(s * np.cumsum(need[bins] > 0, axis=1) for s, (bins, need) in zip(scale, layers))
        ratio = gained / cost
        length = np.argmax(ratio, axis=1)
        return np.where(free, ratio[np.arange(len(x)), length], -1.0), length + 1

    for start in spec.starts:
        match = free & np.isclose(x, start[0])
        for k, value in enumerate(start[1:]):
            match &= d[:, k] == value
        if not match.any():
            raise harness.BenchError(f"start {start} is not a candidate")
        ratio, length = best_lengths()
        i = int(np.argmax(np.where(match, ratio, -2.0)))
        take(i, max(len(start) - 1, int(length[i])))
    while any(need[:-1].any() for _, need in layers):
        ratio, length = best_lengths()
        best = int(np.argmax(ratio))
        if ratio[best] <= 0:
            raise harness.BenchError("plan cannot reach every target bin")
        take(best, int(length[best]))
    return pruned(points, rows, len(spec.starts), [bins for bins, _ in layers], asked)


def pruned(points, rows, fixed, layers, asked):
    """The greedy pick leaves points that later ones made redundant: drop or shorten each point
    after the first `fixed`, longest first, while every bin of every layer keeps what it asked.
    rows are the points' candidate numbers in the layers' bin arrays."""
    lengths = [len(p) - 1 for p in points]
    totals = [np.zeros(len(need), int) for need in asked]
    for i, length in zip(rows, lengths):
        for bins, total in zip(layers, totals):
            np.add.at(total, bins[i, :length], 1)

    def spare(i, length, shorter):
        """True if phases shorter+1 .. length of candidate i can go."""
        for bins, total, need in zip(layers, totals, asked):
            counts = np.zeros(len(need), int)
            np.add.at(counts, bins[i, shorter:length], 1)
            if np.any((total - counts)[:-1] < need[:-1]):
                return False
        return True

    for j in sorted(range(fixed, len(points)), key=lambda j: -lengths[j]):
        i = rows[j]
        for shorter in range(lengths[j]):
            if spare(i, lengths[j], shorter):
                for bins, total in zip(layers, totals):
                    np.subtract.at(total, bins[i, shorter:lengths[j]], 1)
                lengths[j] = shorter
                break
    return [p[:1 + length] for p, length in zip(points, lengths) if length]


def held(function, x, d):
    """Residue held at the start of each phase of every candidate, through a stage function."""
    residues = np.empty(d.shape)
    r = x.copy()
    for k in range(d.shape[1]):
        residues[:, k] = r
        r = function(r, d[:, k])
    return residues


def bin_layer(spec, x, d, residues, every_bin):
    """Bin of each sample in the targets, and the samples each bin needs: all bins, or only
    the first and last of each target (one sample each)."""
    bins = np.full(d.shape, -1, dtype=np.int32)
    need = []
    for (bank, decision), (low, high, count, per_bin) in spec.targets.items():
        limits = edges(low, high, count, (bank, decision) in spec.dense_ends)
        for k in range(d.shape[1]):
            if bank_of_phase(k + 1) != bank:
                continue
            r = residues[:, k]
            inside = (d[:, k] == decision) & (r >= low) & (r <= high)
            index = np.clip(np.searchsorted(limits, r, side="right") - 1, 0, count - 1)
            if not every_bin:
                inside &= (index == 0) | (index == count - 1)
                index = np.where(index == 0, 0, 1)
            bins[:, k] = np.where(inside, len(need) + index, bins[:, k])
        need += [per_bin] * count if every_bin else [1, 1]
    return bins, np.array(need + [0])          # the last entry stands for "no need"


def count_layer(spec, d, residues):
    """Curve of each sample inside a fitted range, and the samples each fit needs."""
    bins = np.full(d.shape, -1, dtype=np.int32)
    need = []
    for (bank, decision), (low, high) in spec.fits.items():
        for k in range(d.shape[1]):
            if bank_of_phase(k + 1) == bank:
                r = residues[:, k]
                inside = (d[:, k] == decision) & (r >= low) & (r <= high)
                bins[:, k] = np.where(inside, len(need), bins[:, k])
        need.append(stage.min_points((bank, decision), spec.degrees) + spec.spare)
    return bins, np.array(need + [0])


def cycles(points):
    """Clock cycles of a list of test points: track, pre-decision and one per amplify phase."""
    return sum(1 + len(p) for p in points)


def assembly(text=None):
    """apura_adc with the comparators cut from the drivers.

    The drivers' decision inputs become the bench ports force_hi and force_lo in place of the
    held decisions hi and lo, which stay inside on their wire estimate; the comparators keep
    their own outputs and loads. text is the netlist of apura_adc (by default the cell's)."""
    if text is None:
        text = (ROOT / "cells/apura_adc.spice").read_text()
    found = re.search(r"^\.subckt apura_adc (.*?)^\.ends", text, re.S | re.M)
    if not found:
        raise harness.BenchError("apura_adc not found")
    first, rest = found.group(1).split("\n", 1)
    ports = first.split()
    if ports[-2:] != ["hi", "lo"]:
        raise harness.BenchError("apura_adc does not end its ports with hi lo")
    cut, count = re.subn(r"(greset) compare_hi compare_lo(\s)", r"\1 force_hi force_lo\2", rest)
    if count != 1 or len(re.findall(r"\scompare_hi\s", cut)) != 1 or len(re.findall(r"\scompare_lo\s", cut)) != 1:
        raise harness.BenchError("decision inputs of the drivers in apura_adc not found")
    ports = " ".join(ports[:-2] + ["force_hi", "force_lo"])
    return f".subckt apura_forced {ports}\n{cut}.ends apura_forced\n"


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


def deck(env, points, name, extra_save="", state=None):
    """One transient of the test points.

    With state (from settled_state) it starts where the settling run ended; without, it starts
    from a supply ramp and SETTLE_CYCLES idle cycles.

    A run with state has no uic: ngspice holds every node at its .ic value for the operating
    point and lets go at the start. The device models' internal nodes (gate and source
    resistance) cannot be named in .ic, and with uic they started at zero, so their charge came
    out of the floating plates and bias nodes and left the first test point 0.7 to 1.6 mV off."""
    body, stop = circuit(env, points, state)
    control = f"""save v(xconverter.outp) v(xconverter.outm) {extra_save}
tran 0.1n {stop:.4e} 0 0.5n{"" if state else " uic"}
wrdata {"controls" if extra_save else "outputs"}.txt v(xconverter.outp) v(xconverter.outm) {extra_save}
"""
    return name, harness.deck(env, f"APURA stage curves, {name}", body, control)


def first_cycle(state):
    return 0 if state else SETTLE_CYCLES


def circuit(env, points, state):
    """Deck body and stop time: idle cycles unless there is a state, then the test points."""
    vdd = env["vdd"]
    g0 = first_cycle(state)
    roles = (["smp", "pre"] + ["ampa" if c % 2 == 0 else "ampb" for c in range(g0)])[:g0]
    forced, inputs = [], [(0.0, 0.0)]
    for x, *chain in points:
        roles += ["smp", "pre"] + ["ampa" if k % 2 == 0 else "ampb" for k in range(len(chain))]
        forced += [(g0 + 2 + k, dk) for k, dk in enumerate(chain)]
        inputs.append((edge(g0), x))
        g0 += 2 + len(chain)
    stop = edge(len(roles) + 1)
    body = harness.supply_and_references(env, ramp=not state) + harness.input_source(env, inputs) + f"""
{assembly()}
xconverter vdd 0 inp inm vrefp vrefm clk smp_en pre_en ampa_en ampb_en force_hi force_lo apura_forced
{enables(roles + ["smp"], vdd)}
{decisions_source(forced, vdd)}
* logic load of the forced decision inputs
cforce_hi force_hi 0 5f
cforce_lo force_lo 0 5f
"""
    if state:
        body += "\n* state at the end of the settling run\n" + state
    return body, stop


# bench nets whose state a run takes over; every node inside the converter is taken too
STATE_NETS = ["vdd", "vrefp", "vrefm", "inp", "inm"]
# nets of the forced assembly that the whole converter names otherwise (there the held decisions
# are the converter's ports)
FORCED_ONLY = ["xconverter.hi", "xconverter.lo"]


def settled_state(env, follows=0.0):
    """.ic lines for every node of the converter at the end of one settling run.

    The run ramps the supply from zero and idles SETTLE_CYCLES cycles with d = 0 and no input,
    as every transient used to do on its own. Its end, SETTLE_CYCLES periods after the start,
    falls at the same point of the clock and the enables as the start of a run (the clock
    low, the enables just switched to track), so a run that takes over every node voltage
    there carries on where the settling run stopped. Made once per bench and corner; follows is
    the simulated time of the longest run that starts from it."""
    if env["dir"] not in _settled:
        body, _ = circuit(env, [], None)
        _settled[env["dir"]] = settling_run(env, "settle", "APURA settling run", body, SETTLE_CYCLES * PERIOD,
                                            follows=follows)
    return _settled[env["dir"]]


def settling_run(env, name, title, body, stop, nets=STATE_NETS, skip=FORCED_ONLY, follows=0.0):
    """Run body from a supply ramp to stop and return .ic lines for its last instant."""
    control = f"""tran 0.1n {stop:.6e} {stop - 1e-9:.6e} 0.5n uic
set wr_vecnames
set wr_singlescale
wrdata state.txt all
"""
    folder = env["dir"] / name
    (folder / "state.txt").unlink(missing_ok=True)
    harness.run(env, [(name, harness.deck(env, title, body, control))], follows=follows)
    return read_state(folder / "state.txt", stop, nets, skip)


def read_state(path, stop, nets=STATE_NETS, skip=FORCED_ONLY):
    """.ic lines from the last line of the settling run's wrdata file, which must be at stop.

    Every node inside the converter is taken, and the bench nets in nets, but for the names in skip."""
    if not path.exists():
        raise harness.BenchError(f"{path} missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise harness.BenchError(f"{path}: no data")
    names, values = lines[0].split(), lines[-1].split()
    if len(names) != len(values):
        raise harness.BenchError(f"{path}: {len(names)} names but {len(values)} values")
    if abs(float(values[0]) - stop) > 1e-12:
        raise harness.BenchError(f"{path}: last line at {values[0]} s, not at {stop:.6e} s")
    state = {}
    for name, value in zip(names, values):
        if "#" in name or name in skip:
            continue
        if name.startswith("xconverter.") or name in nets:
            state[name] = float(value)
    if "xconverter.vcmi" not in state or "vdd" not in state:
        raise harness.BenchError(f"{path}: converter nodes missing")
    return "".join(f".ic v({name})={value:.9g}\n" for name, value in state.items())


_settled = {}


def instants(points, state=True):
    """Sampling instants of every amplify phase of each test point, as (point, phase, time)."""
    result, g0 = [], first_cycle(state)
    for p, (x, *chain) in enumerate(points):
        result += [(p, k, edge(g0 + 2 + k) - 0.5e-9) for k in range(1, len(chain) + 1)]
        g0 += 2 + len(chain)
    return result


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
    """Decks for the test points, dealt out over `runs` transients of about equal length."""
    found = pair_probes(env) if probes else []
    extra = " ".join(vector for _, vector in found)
    shares = groups(points, runs)
    state = settled_state(env, follows=max(cycles(group) for group in shares) * PERIOD)
    print(f"stage-curve plan: {len(points)} test points, {cycles(points)} cycles in {runs} transients", flush=True)
    decks = [deck(env, group, f"curves{i}", extra_save=extra, state=state)
             for i, group in enumerate(shares)]
    if not found:
        return decks
    roles = "* probe columns: " + " ".join(role for role, _ in found)
    return [(name, text.replace("\n", f"\n{roles}\n", 1)) for name, text in decks]


def groups(points, runs):
    """Test points dealt out over `runs` transients, longest first, to balance their cycles."""
    order = sorted(range(len(points)), key=lambda i: -len(points[i]))
    shares, lengths = [[] for _ in range(runs)], [0] * runs
    for i in order:
        j = lengths.index(min(lengths))
        shares[j].append(i)
        lengths[j] += len(points[i]) + 1
    return [[points[i] for i in sorted(share)] for share in shares]


def operating_point(folders, points, runs):
    """Least tail Vds and least sink current over the sampling instants of the test points."""
    tail, sink = [], []
    for folder, group in zip(folders, groups(points, runs)):
        roles = re.search(r"^\* probe columns: (.*)$", (folder / "run.sp").read_text(), re.M)
        if not roles:
            raise harness.BenchError(f"{folder / 'run.sp'} names no probe columns")
        roles = roles.group(1).split()
        columns = [f"probe{k}" for k in range(len(roles))]
        time, v = harness.read_table(folder / "controls.txt", ["outp", "outm"] + columns)
        when = [t for _, _, t in instants(group)]
        values = {}
        for role, column in zip(roles, columns):
            values[role] = values.get(role, 0) + (abs(v[column]) if role.startswith("sink") else v[column])
        tail += [min(harness.at(time, values[n], when)) for n in ("tail_p", "tail_m")]
        sink += [min(harness.at(time, values[n], when)) for n in ("sink_p", "sink_m")]
    return min(tail), min(sink)


def read(folders, points, runs, fits=None):
    """Sweep rows from the finished transients of jobs(), inside each fitted curve's range."""
    rows = []
    for folder, group in zip(folders, groups(points, runs)):
        table = folder / "outputs.txt"
        if not table.exists():
            table = folder / "controls.txt"
        time, v = harness.read_table(table, None)
        out = v["outp"] - v["outm"]
        sampled = harness.at(time, out, [t for _, _, t in instants(group)])
        residues = [[] for _ in group]
        for (p, _, _), r in zip(instants(group), sampled):
            residues[p].append(r)
        rows += samples(group, residues, fits)
    return rows


def samples(points, residues, fits=None):
    """Sweep rows of test points whose amplify phases gave residues[p] = [r_1, r_2, ...]:
    every phase whose held residue lies inside its curve's fitted range, widened by MARGIN."""
    fits = FULL if fits is None else fits
    rows = []
    for (x, *chain), outputs in zip(points, residues, strict=True):
        if len(outputs) != len(chain):
            raise harness.BenchError(f"test point {x:+.3f} V has {len(chain)} phases "
                                     f"but {len(outputs)} residues")
        for k, d in enumerate(chain, start=1):
            bank = bank_of_phase(k)
            r_in = x if k == 1 else outputs[k - 2]
            if (bank, d) not in fits:
                continue
            low, high = fits[(bank, d)]
            if low - MARGIN <= r_in <= high + MARGIN:
                rows.append((bank, d, r_in, outputs[k - 1]))
    return rows


def measure(env, spec, runs=2):
    """Run the test points of a plan in `runs` parallel transients and return sweep rows."""
    points = plan(spec)
    return read(harness.run(env, jobs(env, points, runs)), points, runs, spec.fits)
