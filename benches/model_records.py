"""Records too long for CI, on the conversion model of this corner: the code-density INL and DNL
of a 65,536-sample ramp, and a 65,536-point spectrum at -1 dBFS."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np

import converter
import forced
import harness
import linearity
import model_spectrum
import spectrum
import stage

SAMPLES = 65536


def codes_of(model, curves, inputs):
    return np.array([stage.code(stage.decode(model.convert(float(x)), curves)) for x in inputs])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["linearity", "spectrum"])
    args = parser.parse_args()
    env = harness.environment()
    model, facts = model_spectrum.build(env, mismatch=True, noise=True)
    harness.report("input_noise_uv", facts["input_noise_uv"])
    curves = converter.fitted_curves(model, degrees=forced.CONVERSION.degrees)
    if args.record == "linearity":
        codes = codes_of(model, curves, linearity.ramp(SAMPLES))
        np.savetxt(env["dir"] / "ramp_codes.txt", codes, fmt="%d")
        dnl, inl = linearity.dnl_inl(codes)
        harness.report("dnl_max_lsb", float(np.max(abs(dnl))))
        harness.report("inl_max_lsb", float(np.max(abs(inl))))
        harness.report("missing_codes", linearity.missing_codes(codes))
    else:
        frequency, cycles = spectrum.coherent_frequency(samples=SAMPLES)
        inputs = spectrum.sine_input(model_spectrum.AMPLITUDE_DBFS, samples=SAMPLES, cycles=cycles)
        result = spectrum.measure(codes_of(model, curves, inputs), cycles, samples=SAMPLES)
        harness.report("input_frequency_khz", frequency / 1e3)
        harness.report("sndr_db", result.sndr_db)
        harness.report("sfdr_db", result.sfdr_db)
        harness.report("thd_db", result.thd_db)
        harness.report("enob", result.enob)
    harness.report("extrapolated_decodes", stage.extrapolated(curves))


if __name__ == "__main__":
    harness.entry(main, "model_records")
