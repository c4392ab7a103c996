"""Small-signal residue gain of the drawn core with its switch cells, controls from the bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harness
from harness import PERIOD, edge

SETTLE_CYCLES = 13     # as the stage-curve benches: the bias and loops settle before the first point
DELTA = 0.01           # the stage curve's cubic term moves a 10 mV slope by under 0.1 %
CONTROL_OHM = 100
BANK_CONTROLS = ["top", "reset", "sample", "fixed", "raise2", "lower2", "raise3", "lower3"]
PATTERN_ZERO = ["fixed", "raise2", "lower3"]   # d = 0: the low comparator high, the high one low
# schematic cells beside the core; only the core is listed with the bench, so that its row is
# judged on the extraction while these stay schematic, as in the converter
BESIDE = ["apura_bank", "apura_bootdrive", "apura_bootdrive_quad", "apura_bootswitch", "apura_bootswitch_quad",
          "apura_sample", "apura_bias", "apura_ladder", "apura_comparator"]


def bank_ports(bank):
    return (f"{bank}_topp {bank}_topm " + " ".join(f"{bank}_bot{s}{k}" for s in "pm" for k in range(1, 5))
            + f" {bank}_top_boost_p {bank}_top_boost_m {bank}_top_b {bank}_reset_boost {bank}_reset_boost"
            + f" {bank}_reset_b {bank}_sample_boost_p {bank}_sample_boost_m {bank}_sample_b")


def bank_instance(bank):
    bottoms = " ".join(f"{bank}_bot{s}{k}" for s in "pm" for k in range(1, 5))
    controls = " ".join(f"{bank}_{c} {bank}_{c}_b" for c in BANK_CONTROLS)
    return (f"xbank_{bank} vdd 0 outp outm vrefp vrefm vcmi {bank}_topp {bank}_topm {bottoms}\n"
            f"+ {bank}_top_boost_p {bank}_top_boost_m {bank}_reset_boost"
            f" {bank}_sample_boost_p {bank}_sample_boost_m\n+ {controls} apura_bank")


def schedule(points):
    """Switch events (time, control, on) for the settling cycles and one A then B amplify per point.

    Bank A tracks each input through the sampler and amplifies it with d = 0 while bank B samples
    the output; bank B then amplifies that residue with d = 0. Each edge follows the converter's
    timing table: opening at 0 and 1 ns, gate reset from 1.5 to 3 ns, closing at 4 ns."""
    events = [(0.0, c, True) for c in ("trk", "a_reset", "rst", "b_reset", "b_sample")]
    events += [(0.0, f"{b}_{c}", False) for b in "ab" for c in BANK_CONTROLS if (b, c) not in
               (("a", "reset"), ("b", "reset"), ("b", "sample"))]
    samples = []
    for p in range(len(points)):
        a = edge(SETTLE_CYCLES + 2 * p)
        b = a + PERIOD
        # bank A amplifies the tracked input
        events += [(a, "a_reset", False), (a + 1e-9, "trk", False), (a + 1e-9, "b_top", False)]
        events += [(a + 1e-9, f"b_{c}", False) for c in PATTERN_ZERO]
        events += [(a + 1.5e-9, "rst", True), (a + 3e-9, "rst", False), (a + 4e-9, "a_top", True),
                   (a + 4e-9, "b_reset", True), (a + 4e-9, "b_sample", True)]
        events += [(a + 4e-9, f"a_{c}", True) for c in PATTERN_ZERO]
        # bank B amplifies what it sampled; bank A tracks the next input
        events += [(b, "b_reset", False), (b + 1e-9, "b_sample", False), (b + 1e-9, "a_top", False)]
        events += [(b + 1e-9, f"a_{c}", False) for c in PATTERN_ZERO]
        events += [(b + 1.5e-9, "rst", True), (b + 3e-9, "rst", False), (b + 4e-9, "b_top", True),
                   (b + 4e-9, "a_reset", True), (b + 4e-9, "trk", True)]
        events += [(b + 4e-9, f"b_{c}", True) for c in PATTERN_ZERO]
        samples.append((b - 0.5e-9, b + PERIOD - 0.5e-9))
    return events, samples


def controls(events, vdd):
    """Each control and its complement from the bench through CONTROL_OHM, with 0.5 ns edges."""
    names = sorted({name for _, name, _ in events})
    lines = []
    for name in names:
        steps = []
        for time, _, on in sorted(e for e in events if e[1] == name):
            level = 1.0 if on else 0.0
            if not steps:
                steps.append((0.0, level))
            elif level != steps[-1][1]:
                steps.append((time, level))
        complement = [(t, 1.0 - v) for t, v in steps]
        lines.append(harness.pwl(steps, f"v{name}", f"{name}_source", vdd))
        lines.append(f"r{name} {name}_source {name} {CONTROL_OHM}")
        lines.append(harness.pwl(complement, f"v{name}_b", f"{name}_b_source", vdd))
        lines.append(f"r{name}_b {name}_b_source {name}_b {CONTROL_OHM}")
    return "\n".join(lines)


def deck(env, points):
    events, samples = schedule(points)
    inputs = [(0.0, points[0])] + [(edge(SETTLE_CYCLES + 2 * p) + 10e-9, points[p + 1])
                                   for p in range(len(points) - 1)]
    stop = samples[-1][1] + 1e-9
    vdd = env["vdd"]
    beside = "\n".join(f".include {harness.ROOT / 'cells' / name}.spice" for name in BESIDE)
    text = f"""APURA core gain, core with its switch cells
.include {env['header']}
.include {env['netlist']}
{beside}
{harness.SOLVER_OPTIONS}
{harness.INTEGRATION}

* supply ramped from zero, references through 50 ohm
vsupply vdd 0 pwl(0 0 {harness.RAMP:.3e} {vdd})
vrefp_source vrefp_in 0 0.9
vrefm_source vrefm_in 0 0.5
rrefp vrefp_in vrefp 50
rrefm vrefm_in vrefm 50
{harness.input_source(env, inputs)}
xbias vdd 0 vbn vbp vcmi apura_bias
xladder vrefp vrefm t65 t70 t75 0 apura_ladder
xsample vdd 0 inp inm {" ".join(f"a_bot{s}{k}" for s in "pm" for k in range(1, 5))} trk trk_b apura_sample

xcore vdd 0 gp gm outp outm vcmi t70 vbn rst rst_b
+ {bank_ports("a")}
+ {bank_ports("b")} apura_core
{bank_instance("a")}
{bank_instance("b")}

* the comparators load the outputs; their strobe stays low
xcomp_hi vdd 0 outp outm t75 t65 strobe hi hi_b vbn apura_comparator
xcomp_lo vdd 0 outp outm t65 t75 strobe lo lo_b vbn apura_comparator
vstrobe strobe_source 0 0
rstrobe strobe_source strobe {CONTROL_OHM}

{controls(events, vdd)}

.control
set num_threads=1
save v(outp) v(outm)
tran 0.1n {stop:.4e} 0 0.5n uic
wrdata outputs.txt v(outp) v(outm)
.endc
.end
"""
    return text, samples


def gains(folder, points, samples):
    """Input stage (bank A holding the tracked input): output over the input; bank B holding a
    sampled pair output: its output over the input stage's. The two are unlike stages, since the
    input reaches bank A through the sampler and bank B's residue through the output switches."""
    time, v = harness.read_table(folder / "outputs.txt", None)
    out = v["outp"] - v["outm"]
    first = harness.at(time, out, [s[0] for s in samples])
    second = harness.at(time, out, [s[1] for s in samples])
    if abs(points[0] - points[1]) < 1e-6 or abs(first[0] - first[1]) < 1e-6:
        raise harness.BenchError("the two points give no input difference")
    gain_input = (first[0] - first[1]) / (points[0] - points[1])
    gain_b = (second[0] - second[1]) / (first[0] - first[1])
    return gain_input, gain_b, first, second


def main():
    env = harness.environment()
    points = [DELTA, -DELTA]
    text, samples = deck(env, points)
    folder, = harness.run(env, [("core_gain", text)])
    gain_input, gain_b, first, second = gains(folder, points, samples)
    for value in (gain_input, gain_b):
        harness.report("gain", value)
    harness.report("gain_input_stage", gain_input)
    harness.report("gain_bank_b", gain_b)
    harness.report("offset_mv", 1e3 * (second[0] + second[1]) / 2)


if __name__ == "__main__":
    harness.entry(main, "core_gain")
