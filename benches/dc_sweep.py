"""32 DC inputs across full scale on the whole converter at typical, in eight runs of four, and
the same inputs on the conversion model made from this bench's own short runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import conversion
import converter
import forced
import harness
import model_spectrum
import stage

# 32 inputs, evenly spread and offset by a third of a step so none sits on a threshold
INPUTS = [round(-0.39 + (k + 1 / 3) * 0.78 / 32, 5) for k in range(32)]


def main():
    env = harness.environment()
    # the model's runs are short and go beside the transistor conversions
    with ThreadPoolExecutor(max_workers=1) as pool:
        made = pool.submit(model_spectrum.build, env, False, False)
        curves, decided, currents = conversion.measure(env, INPUTS, runs=8)
        model, facts = made.result()
    error = conversion.errors(INPUTS, decided, curves)
    for x, e in zip(INPUTS, error):
        print(f"input {x:+.5f} V: error {e:+d} LSB")
    harness.report("max_error_lsb", max(abs(e) for e in error))
    harness.report("rms_error_lsb", float(np.sqrt(np.mean(np.square(error)))))
    # decode steps that left a curve's searched span (stage.Curve.inverse), a count only
    harness.report("extrapolated_decodes", stage.extrapolated(curves))

    # INL as the decoded voltage's error, not rounded to codes, on transistors and on the model
    model_curves = converter.fitted_curves(model, degrees=forced.CONVERSION.degrees)
    transistor = [converter.decoded_error_lsb(x, d, curves) for x, d in zip(INPUTS, decided)]
    modelled = [converter.decoded_error_lsb(x, model.convert(x), model_curves) for x in INPUTS]
    for x, t, m in zip(INPUTS, transistor, modelled):
        print(f"inl input {x:+.5f} V: transistor {t:+.3f} LSB, model {m:+.3f} LSB")
    for name in ("pair_slope", "gain_input", "gain_bank"):
        harness.report(f"model_{name}", facts[name])
    harness.report("model_error_lsb", max(abs(t - m) for t, m in zip(transistor, modelled)))


if __name__ == "__main__":
    harness.entry(main, "dc_sweep")
