"""The whole converter with its sequencer in d_cosim, converting a list of DC inputs."""

import subprocess

import numpy as np

import forced
import harness
from harness import PERIOD, CYCLES, edge

ROOT = harness.ROOT
# Cycles held in reset (in track) after the supply ramp, as forced.SETTLE_CYCLES, in a run that
# starts from zero.
RESET_CYCLES = 13
# Cycles in reset of a run that starts from the settled state (settled_state). At ff, -0.3871 V
# converted twice from that state gave phase-1 to phase-3 residues 0.09, 0.26 and 0.49 mV apart,
# where after 15 cycles of reset they were 6.6, 9.2 and 16.4 mV apart (probe runs of this deck).
STATE_RESET_CYCLES = 2
# With d_cosim in the deck ngspice runs the whole transient at trtol 1 unless xtrtol says
# otherwise. At 7, with the node shunts at 10 Tohm, phase 3 moved 46.0 uV against reltol 1e-5, over
# the 40 uV rule (make tolerance, tt, merged core); at 4 it moved 35.2 uV in a probe run, for about
# 8 % more CPU. make tolerance records it.
TRUNCATION = ".option xtrtol=4"
# nets outside the converter whose state a run takes over
STATE_NETS = ["vdd", "vrefp", "vrefm", "inp", "inm", "clk", "rst_n", "smp_en", "pre_en", "ampa_en",
              "ampb_en", "hi", "lo"]
_settled = {}


def sequencer(env):
    """Compile the sequencer for d_cosim into the run folder (never a stale copy)."""
    target = env["dir"] / "apura_seq.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl/apura_seq.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise harness.BenchError("iverilog failed on rtl/apura_seq.sv: " + result.stderr.strip())
    return target


def reset_cycles(state):
    return STATE_RESET_CYCLES if state else RESET_CYCLES


def track_cycle(n, state=None):
    """Cycle index of the track cycle of conversion n."""
    return reset_cycles(state) + n * CYCLES


def circuit(env, inputs, vvp, ripple="", state=None, rearm=False):
    """Deck body and stop time: the converter and its sequencer, reset, then one conversion per input.

    With rearm the reset is asserted again as the last conversion ends, where the sequencer's
    counter has just wrapped to track, so the run ends in the state that a run starts from."""
    vdd = env["vdd"]
    steps = [(0.0, inputs[0])]
    for n, x in enumerate(inputs[1:], start=1):
        steps.append((edge(track_cycle(n, state) - 1) + PERIOD / 2, x))
    stop = edge(track_cycle(len(inputs), state) + 1) + 2e-9
    release = edge(reset_cycles(state)) + 10e-9
    reset = f"0 0 {release:.4e} 0 {release + 1e-9:.4e} {vdd}"
    if rearm:
        again = edge(track_cycle(len(inputs), state) - 1) + PERIOD / 2 + 2e-9
        reset += f" {again:.4e} {vdd} {again + 1e-9:.4e} 0"
    body = harness.supply_and_references(env, ripple, ramp=not state) + harness.input_source(env, steps) + f"""
{TRUNCATION}
* reset released just after the rising edge that starts the first track cycle
vreset rst_src 0 pwl({reset})
rreset rst_src rst_n 100

xconverter vdd 0 inp inm vrefp vrefm clk smp_en pre_en ampa_en ampb_en hi lo apura_adc

* sequencer: logic in Icarus, bridged at vdd/2 with 0.2 ns edges
aclock_in [clk rst_n hi lo] [d_clk d_rst_n d_hi d_lo] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
asequencer [d_clk d_rst_n d_hi d_lo] [d_smp d_pre d_ampa d_ampb d_out1 d_out0 d_frame] apura_seq
.model apura_seq d_cosim simulation="ivlng" sim_args=["{vvp}"]
alogic_out [d_smp d_pre d_ampa d_ampb d_out1 d_out0 d_frame] [smp_drv pre_drv ampa_drv ampb_drv dout1 dout0 frame] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
* sequencer output stage
rsmp smp_drv smp_en 200
rpre pre_drv pre_en 200
rampa ampa_drv ampa_en 200
rampb ampb_drv ampb_en 200
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cframe frame 0 5f
"""
    if state:
        body += "\n* state at the end of the settling run\n" + state
    return body, stop


def duration(count, state=True):
    """Simulated time of a run that converts count inputs."""
    return edge(track_cycle(count, state) + 1) + 2e-9


def deck(env, inputs, name, vvp, ripple="", extra_save="", state=None):
    """Convert each input once after the reset cycles; one conversion per input.

    With state (from settled_state) the run starts where the settling run ended, without uic,
    as forced.deck does, and holds reset for STATE_RESET_CYCLES only."""
    body, stop = circuit(env, inputs, vvp, ripple, state)
    control = f"""save v(dout1) v(dout0) v(frame) i(vsupply) i(vrefp_source) i(vrefm_source) v(inp) v(inm) {extra_save}
tran 0.1n {stop:.4e} 0 0.5n{"" if state else " uic"}
wrdata decisions.txt v(dout1) v(dout0) v(frame) i(vsupply) i(vrefp_source) i(vrefm_source)
"""
    return name, harness.deck(env, f"APURA whole converter, {name}", body, control)


def decisions(folder, count, vdd, state=None):
    """The 15 decisions of each of `count` conversions, read from dout and frame, and the currents
    of the supply and both reference sources (into each source's positive pin)."""
    time, v = harness.read_table(folder / "decisions.txt", ["dout1", "dout0", "frame", "vdd", "vrefp", "vrefm"])
    results = []
    for n in range(count):
        # the sequencer updates dout on the falling edge; read it 10 ns later
        start = track_cycle(n, state) + 2
        instants = [edge(start + k) + PERIOD / 2 + 10e-9 for k in range(15)]
        hi = harness.at(time, v["dout1"], instants) > vdd / 2
        lo = harness.at(time, v["dout0"], instants) > vdd / 2
        frame = harness.at(time, v["frame"], instants) > vdd / 2
        if not frame[0] or frame[1:].any():
            raise harness.BenchError(f"{folder}: frame marker not where conversion {n} starts")
        results.append([int(h) + int(l) - 1 for h, l in zip(hi, lo)])
    return results, time, {name: v[name] for name in ("vdd", "vrefp", "vrefm")}


def supply_current(time, current, first, last, state=None):
    """Average current in mA that a source delivers over conversions first..last-1."""
    t0, t1 = edge(track_cycle(first, state)), edge(track_cycle(last, state))
    window = (time >= t0) & (time <= t1)
    if window.sum() < 10:
        raise harness.BenchError("too few points to average the supply current")
    return -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3


def settled_state(env, vvp, follows=0.0):
    """.ic lines for every node of the converter after RESET_CYCLES in reset from a supply ramp and
    one wake-up conversion of mid-scale, with the reset asserted again as it ends.

    The first conversion after a long reset is not a settled one: the fast common-mode loop's
    coupling (0.6 pF and about 0.8 Mohm) holds the output common mode of the reset pattern, and
    at ff, 125 C its phase-1 residue came out 6.6 mV off the next conversions' (probe run).

    The settling run's end falls at the same point of the clock as the start of a run, so a run
    that takes over every node there carries on where it stopped. Made once per bench and corner;
    follows is the simulated time of the longest run that starts from it."""
    if env["dir"] not in _settled:
        body, _ = circuit(env, [0.0], vvp, rearm=True)
        _settled[env["dir"]] = forced.settling_run(env, "settle_whole", "APURA whole converter, settling run", body,
                                                   (RESET_CYCLES + CYCLES) * PERIOD, STATE_NETS, skip=(),
                                                   follows=follows)
    return _settled[env["dir"]]
