"""Transistor runs that give the conversion model its parameters at one corner.

Four short runs: the pair's DC transfer curve and its output noise (core alone, switch gates
held at their static levels), the stage gain of both banks (core_gain's transient, from which
the banks' attenuation follows), the unit capacitors, and the two comparators' thresholds. With
mismatch, the decks load the kit's mismatch sections at a fixed seed, so each is one draw.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np

import converter
import core_gain
import harness

BOLTZMANN = 1.380649e-23
SWEEP = 0.45                 # pair gate sweep, volts differential each way
SWEEP_STEP = 0.001
# noise band: the stage is sampled every 62.5 ns, so what lies under 100 kHz moves every
# residue of a conversion alike; above 100 GHz the pair has nothing left
NOISE_BAND = (1e5, 1e11)
COMMON_MODE_TOLERANCE = 0.05    # of the output common mode from vcmo (t70), which the replica loop holds
UNIT = {"w": "12.9u", "l": "12.9u"}      # cap_cmim of the drawn core
MISMATCH_SEED = 1
# the kit's sections whose mismatch twins the mismatch header loads
MISMATCH_SECTIONS = ("mos", "res", "cap", "hbt")


def mismatch_header(env, seed=MISMATCH_SEED):
    """The corner's header with the kit's mismatch sections and a fixed seed, written beside the runs."""
    text = Path(env["header"]).read_text()
    pattern = re.compile(r"^(\.lib\s+\S+\s+)((?:" + "|".join(MISMATCH_SECTIONS) + r")_[a-z]+)\s*$", re.M)
    text, count = pattern.subn(lambda m: m.group(1) + m.group(2) + "_mismatch", text)
    if count != len(MISMATCH_SECTIONS) + 1:      # mos lv and hv, res, cap, hbt
        raise harness.BenchError(f"{env['header']}: expected five kit sections to switch to mismatch, found {count}")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds != 1:
        raise harness.BenchError(f"{env['header']}: no seed option to fix")
    path = env["dir"] / f"header_mismatch_{seed}.spice"
    path.write_text(text)
    return path


def header(env, mismatch):
    return mismatch_header(env) if mismatch else env["header"]


def temperature(env):
    """Corner temperature in kelvin, from the header's .temp line."""
    found = re.search(r"^\.temp\s+(\S+)", Path(env["header"]).read_text(), re.M)
    if not found:
        raise harness.BenchError(f"{env['header']}: no .temp line")
    return float(found.group(1)) + 273.15


# pair: DC transfer curve and output noise

def held(name, level):
    return f"v{name} {name} 0 {level}"


def pair_deck(env, mismatch):
    """The core with bank B sampling the outputs and its top plates on vcmi, both held on by
    their switch gates at a bootstrapped level (vdd above what they pass); the pair gates are
    set from the bench around vcmi. Every other switch is held open."""
    vdd = env["vdd"]
    boost = vdd + 0.75
    on = {"b_sample_boost_p": boost, "b_sample_boost_m": boost, "b_reset_boost_p": boost,
          "b_reset_boost_m": boost, "b_sample_b": 0, "b_reset_b": 0}
    controls = []
    for bank in "ab":
        for switch in ("top", "reset", "sample"):
            for side in ("p", "m"):
                name = f"{bank}_{switch}_boost_{side}"
                controls.append(held(name, on.get(name, 0)))
            controls.append(held(f"{bank}_{switch}_b", on.get(f"{bank}_{switch}_b", vdd)))
    ports = " ".join(core_gain.bank_ports(b) for b in "ab")
    ports = ports.replace("_reset_boost a_reset_boost", "_reset_boost_p a_reset_boost_m")
    ports = ports.replace("b_reset_boost b_reset_boost", "b_reset_boost_p b_reset_boost_m")
    return f"""APURA model: pair DC curve and output noise
.include {header(env, mismatch)}
.include {env['netlist']}
{harness.SOLVER_OPTIONS}

vsupply vdd 0 {vdd}
vrefp_source vrefp_in 0 0.9
vrefm_source vrefm_in 0 0.5
rrefp vrefp_in vrefp 50
rrefm vrefm_in vrefm 50
xbias vdd 0 vbn vbp vcmi apura_bias
xladder vrefp vrefm t65 t70 t75 0 apura_ladder

* pair gates around vcmi, differential vd
vd vd 0 dc 0 ac 1
egp gp vcmi vd 0 0.5
egm gm vcmi vd 0 -0.5
vrst rst 0 0
vrst_b rst_b 0 {vdd}
{chr(10).join(controls)}

xcore vdd 0 gp gm outp outm vcmi t70 vbn rst rst_b
+ {ports} apura_core

* comparators load the outputs, strobe low
xcomp_hi vdd 0 outp outm t75 t65 0 hi hi_b vbn apura_comparator
xcomp_lo vdd 0 outp outm t65 t75 0 lo lo_b vbn apura_comparator

.control
set num_threads=1
* each half from zero, where the operating point converges (from -0.45 V it did not at tt)
dc vd 0 {SWEEP} {SWEEP_STEP}
wrdata pair_dc_rising.txt v(outp)-v(outm) v(outp)+v(outm) v(t70)
dc vd 0 {-SWEEP} {-SWEEP_STEP}
wrdata pair_dc_falling.txt v(outp)-v(outm) v(outp)+v(outm) v(t70)
op
noise v(outp,outm) vd dec 20 {NOISE_BAND[0]:.0e} {NOISE_BAND[1]:.0e} 1
* the integrated noise is the current plot after noise; its number depends on the analyses before
print all > noise_totals.txt
.endc
.end
"""


def pair(env, mismatch=False):
    """Pair curve (gate voltage to output voltage, both differential), the integrated output
    noise in volts rms, and the rms part of it that the rsil resistors' thermal noise makes."""
    # the operating point of the core at tt needed ngspice's pseudo-transient fallback in both
    # halves of the sweep (gmin and source stepping failed); the output common mode is checked
    folder, = run_static(env, "model_pair", pair_deck(env, mismatch), transient_op=True)
    halves = []
    for name in ("pair_dc_falling.txt", "pair_dc_rising.txt"):
        if not (folder / name).exists():
            raise harness.BenchError(f"{folder}/{name} missing")
        data = np.loadtxt(folder / name)
        if data.ndim != 2 or data.shape[0] < SWEEP / SWEEP_STEP:
            raise harness.BenchError(f"{folder}/{name}: DC sweep incomplete")
        halves.append(data)
    data = np.concatenate([halves[0][::-1], halves[1][1:]])
    zero = np.argmin(abs(data[:, 0]))
    common, target = data[zero, 3] / 2, data[zero, 5]
    if abs(common - target) > COMMON_MODE_TOLERANCE:
        raise harness.BenchError(f"{folder}: output common mode {common:.3f} V at zero input, not near "
                                 f"the ladder's {target:.3f} V: not the converter's operating point")
    total, parts = noise_totals(folder / "noise_totals.txt")
    resistors = math.sqrt(sum(v * v for name, v in parts.items() if "body thermal noise" in name))
    return data[:, 0], data[:, 1], total, resistors


def noise_totals(path):
    """onoise_total and each noise source's integrated output noise from ngspice's noise2 plot.

    ngspice lists each device's total and then its sources under the same name with a suffix;
    only the sources are kept, and their powers must add up to the total."""
    if not Path(path).exists():
        raise harness.BenchError(f"{path} missing")
    values = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"onoise_total(?:_(\S.*?))? = (\S+)$", line.strip())
        if found:
            values[found.group(1) or ""] = float(found.group(2))
    total = values.pop("", None)
    if total is None or not values:
        raise harness.BenchError(f"{path}: no onoise_total or no sources")
    names = sorted(values)
    sources = {n: values[n] for i, n in enumerate(names)
               if not (i + 1 < len(names) and names[i + 1].startswith(n + "_"))}
    power = sum(v * v for v in sources.values())
    if not (math.isfinite(total) and total > 0 and abs(power - total ** 2) < 0.01 * total ** 2):
        raise harness.BenchError(f"{path}: sources add to {math.sqrt(power):.4g} V against a total of {total:.4g} V")
    return total, sources


# unit capacitors

def capacitor_deck(env, mismatch):
    """The 16 units of both banks as the core draws them, each on its own ammeter, at 1 MHz."""
    lines = []
    for k in range(16):
        lines.append(f"vmeter{k} drive c{k} 0")
        lines.append(f"xunit{k} c{k} 0 cap_cmim w={UNIT['w']} l={UNIT['l']}")
    prints = " ".join(f"imag(i(vmeter{k}))" for k in range(16))
    return f"""APURA model: unit capacitors
.include {header(env, mismatch)}
vdrive drive 0 dc 0 ac 1
{chr(10).join(lines)}
.control
set num_threads=1
ac lin 1 1meg 1meg
wrdata capacitors.txt {prints}
.endc
.end
"""


def capacitors(env, mismatch=False):
    """Units of bank A (sides p, m) and bank B in farads, from the current each draws at 1 MHz."""
    folder, = run_static(env, "model_capacitors", capacitor_deck(env, mismatch))
    data = np.atleast_2d(np.loadtxt(folder / "capacitors.txt"))
    if data.shape != (1, 32):
        raise harness.BenchError(f"{folder}/capacitors.txt: expected 16 currents, got {data.shape}")
    # wrdata writes frequency and value for each vector; the ammeter current flows into the unit
    values = np.abs(data[0, 1::2]) / (2 * math.pi * 1e6)
    if not np.all((values > 50e-15) & (values < 1e-12)):
        raise harness.BenchError(f"{folder}: a unit capacitor outside 50 fF to 1 pF: {values}")
    units = values.reshape(2, 2, 4)
    return {"A": units[0], "B": units[1]}


# comparator thresholds

def comparator_deck(env, mismatch):
    deck = (harness.ROOT / "benches" / "comparator_offset.sp").read_text()
    title, body = deck.split("\n", 1)
    # harness.run reads the stop time as a plain number
    body, count = re.subn(r"^(tran\s+\S+\s+)([0-9.]+)u\b", r"\1\2e-6", body, flags=re.M)
    if count != 1:
        raise harness.BenchError("benches/comparator_offset.sp: no transient in microseconds found")
    return f"""APURA model: comparator thresholds
.include {header(env, mismatch)}
.include {env['netlist']}
{body}"""


def comparator_thresholds(env, mismatch=False):
    """Low and high threshold on the pair output, volts, from the comparator bench's slow ramps."""
    folder, = harness.run(env, [("model_comparators", comparator_deck(env, mismatch))])
    log = (folder / "run.log").read_text()
    errors = {}
    for name in ("error_high_mv", "error_low_mv"):
        found = re.findall(rf"^{name} = (\S+)", log, re.M)
        if len(found) != 1:
            raise harness.BenchError(f"{folder}/run.log: {name} printed {len(found)} times")
        errors[name] = 1e-3 * float(found[0])
    return (-converter.THRESHOLD + errors["error_low_mv"], converter.THRESHOLD + errors["error_high_mv"])


# stage gain of both banks

def stage_gains(env, mismatch=False):
    """Small-signal gain of the input stage and of bank B holding a pair output (core_gain)."""
    run_env = dict(env, header=str(header(env, mismatch)))
    points = [core_gain.DELTA, -core_gain.DELTA]
    text, samples = core_gain.deck(run_env, points)
    folder, = harness.run(env, [("model_gain", text)])
    gain_input, gain_b, _, _ = core_gain.gains(folder, points, samples)
    return gain_input, gain_b


def run_static(env, name, text, transient_op=False):
    return harness.run(env, [(name, text)], static=True, transient_op=transient_op)
