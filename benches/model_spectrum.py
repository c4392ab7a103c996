"""Conversion model at this corner from short transistor runs, and its spectrum at -1 dBFS.

The model's pair curve, banks, comparator thresholds and noise come from the runs of
model_runs.py on one mismatch draw of the kit (fixed seed); its curves for the decoder are fitted
to its own noise-free stages, as the transistor benches fit theirs, and the record is decoded by
the same decoder. Amplifier noise is an estimate from .noise (ngspice has no periodic noise)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np

import converter
import forced
import harness
import model_runs
import spectrum
import stage

NOISE_SEED = 1
AMPLITUDE_DBFS = -1.0


def build(env, mismatch, noise):
    """The model of this corner, and what it was made from, for the report."""
    vg, out, amplifier, resistors = model_runs.pair(env, mismatch)
    pair = converter.Pair(vg, out)
    units = model_runs.capacitors(env, mismatch)
    gain_input, gain_bank = model_runs.stage_gains(env, mismatch)
    slope = -pair.slope(0.0)
    banks = converter.model_banks(units, gain_input / slope, gain_bank / slope)
    thresholds = model_runs.comparator_thresholds(env, mismatch) if mismatch else (-converter.THRESHOLD,
                                                                                    converter.THRESHOLD)
    kelvin = model_runs.temperature(env)
    sources = converter.Noise.of(banks, amplifier, kelvin) if noise else None
    model = converter.Converter(pair, banks, thresholds, sources, seed=NOISE_SEED)
    facts = {"pair_slope": slope, "gain_input": gain_input,
             "gain_bank": gain_bank, "attenuation_input": banks["input"].attenuation(),
             "attenuation_bank": banks["B"].attenuation(), "unit_ff": 1e15 * np.mean([units["A"], units["B"]]),
             "unit_spread_pct": 100 * np.std(np.concatenate([units["A"].ravel(), units["B"].ravel()]))
             / np.mean([units["A"], units["B"]]),
             "threshold_low_mv": 1e3 * thresholds[0], "threshold_high_mv": 1e3 * thresholds[1],
             "amplifier_noise_uv": 1e6 * amplifier, "rsil_noise_uv": 1e6 * resistors}
    if noise:
        facts["ktc_noise_uv"] = 1e6 * sources.sampling["A"]
        facts["gate_reset_noise_uv"] = 1e6 * sources.gate_reset
        facts["input_noise_uv"] = 1e6 * sources.input_referred(np.mean([gain_input, gain_bank]), slope)
    return model, facts


def main():
    env = harness.environment()
    model, facts = build(env, mismatch=True, noise=True)
    for name, value in facts.items():
        harness.report(name, value)
    if facts["rsil_noise_uv"] <= 0:
        raise harness.BenchError("the rsil resistors make no thermal noise in .noise")

    curves = converter.fitted_curves(model, degrees=forced.CONVERSION.degrees)
    frequency, cycles = spectrum.coherent_frequency()
    inputs = spectrum.sine_input(AMPLITUDE_DBFS, cycles=cycles)
    quiet = converter.Converter(model.pair, model.banks, model.thresholds)
    codes = np.array([stage.code(stage.decode(quiet.convert(float(x)), curves)) for x in inputs])
    harness.report("sndr_noise_free_db", spectrum.measure(codes, cycles).sndr_db)
    codes = np.array([stage.code(stage.decode(model.convert(float(x)), curves)) for x in inputs])
    np.savetxt(env["dir"] / "codes.txt", codes, fmt="%d")
    result = spectrum.measure(codes, cycles)
    power = spectrum.power_dbfs(codes)
    with open(env["dir"] / "spectrum.csv", "w") as f:
        f.write("bin,power_dbfs\n")
        for k in range(1, len(power) - 1):          # DC and Nyquist left out
            f.write(f"{k},{power[k]:.3f}\n")
    harness.report("input_frequency_khz", frequency / 1e3)
    harness.report("signal_dbfs", result.signal_dbfs)
    harness.report("sndr_db", result.sndr_db)
    harness.report("sfdr_db", result.sfdr_db)
    harness.report("thd_db", result.thd_db)
    harness.report("enob", result.enob)
    harness.report("extrapolated_decodes", stage.extrapolated(curves))


if __name__ == "__main__":
    harness.entry(main, "model_spectrum")
