"""Decoder tests of the specification: a synthetic residue curve whose inverse is known, a gain
swapped between 1.85 and 2.0, and damaged sweep files. Conversions are made by the behavioural
model through known stage functions; the decoder gets curves fitted from a sweep file of them.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

import converter
import stage

CASES = Path(__file__).resolve().parent / "cases"
LSB = stage.LSB
FULL = stage.FULL_SCALE / 2


def fitted_curves(stages, folder):
    """Curves fitted from a sweep file of the stage functions, as the benches make them."""
    path = Path(folder) / "sweep.csv"
    stage.write_sweep(path, converter.sweep_rows(stages))
    return stage.fit_curves(stage.read_sweep(path))


def solve(function, target, low, high):
    """x in [low, high] with function(x) = target, function rising, by bisection."""
    for _ in range(80):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def inputs_across_full_scale(stages):
    """Inputs across full scale: a grid, random points, both sides of every threshold met in
    phase 1 and the pre-decision, and full scale."""
    inputs = list(np.linspace(-FULL, FULL, 129))
    inputs += list(np.random.default_rng(1).uniform(-FULL, FULL, 64))
    first = stages["input"]
    edges = []
    for threshold in (-converter.THRESHOLD, converter.THRESHOLD):
        edges.append(solve(lambda x: first(x, 0), threshold, -0.2, 0.2))
        for d in stage.DECISIONS:
            low, high = converter.SWEEP_RANGES["input"][d]
            x = solve(lambda x: first(x, d), threshold, low, high)
            if converter.convert(x, stages)[0] == d:
                edges.append(x)
    for edge in edges:
        inputs += [edge + step for step in (-LSB, -1e-6, 1e-6, LSB)]
    inputs += [-FULL, -FULL + LSB / 4, -FULL + LSB, FULL - LSB, FULL - LSB / 4, FULL, 0.0]
    return [float(x) for x in inputs]


def decode_errors(inputs, stages, curves):
    """Decoded voltages and their errors in LSB."""
    decoded = [stage.decode(converter.convert(x, stages), curves) for x in inputs]
    return decoded, (np.array(decoded) - np.array(inputs)) / LSB


def worst(inputs, errors):
    i = int(np.argmax(np.abs(errors)))
    return f"{abs(errors[i]):.3f} LSB at x = {inputs[i]:+.6f} V"


# a. synthetic residue curve whose inverse is known

def test_synthetic_curve_inverts(tmp_path):
    """A known r_out inverts to the known r_in on every bank and decision, and the fitted
    gain is the synthetic one, positive (DR-1)."""
    stages = converter.stages_of_gain(1.85)
    curves = fitted_curves(stages, tmp_path)
    for (bank, d), curve in curves.items():
        low, high = converter.SWEEP_RANGES[bank][d]
        for r_in in np.linspace(low, high, 17):
            r_out = stages[bank](r_in, d)
            back = d * stage.STEP - curve.inverse(r_out)
            assert abs(back - r_in) < 1e-6, f"{bank} d={d}: r_out {r_out:.6f} gives {back:.9f}, not {r_in:.9f}"
        assert stage.small_signal_gain(curve) == pytest.approx(1.85, abs=1e-4)


def test_synthetic_conversion_within_half_lsb(tmp_path):
    stages = converter.stages_of_gain(1.85)
    curves = fitted_curves(stages, tmp_path)
    inputs = inputs_across_full_scale(stages)
    decoded, errors = decode_errors(inputs, stages, curves)
    assert np.max(np.abs(errors)) < 0.5, worst(inputs, errors)
    assert converter.max_error_lsb(inputs, decoded) <= 1


def test_synthetic_banks_kept_apart(tmp_path):
    """Each bank has its own gain (DR-2); the decoder must take the curve of the phase's bank."""
    stages = {"input": converter.compressed_stage(1.80), "A": converter.compressed_stage(1.85),
              "B": converter.compressed_stage(1.90)}
    curves = fitted_curves(stages, tmp_path)
    inputs = inputs_across_full_scale(stages)
    decoded, errors = decode_errors(inputs, stages, curves)
    assert np.max(np.abs(errors)) < 0.5, worst(inputs, errors)
    swapped = {("A" if b == "B" else "B" if b == "A" else b, d): c for (b, d), c in curves.items()}
    _, errors = decode_errors(inputs[::8], stages, swapped)
    assert np.max(np.abs(errors)) > 3


def test_synthetic_residues_inside_sweep_ranges():
    """Every residue meets its next stage inside the range that the sweep fits."""
    for gain in (1.85, 2.0):
        stages = converter.stages_of_gain(gain)
        for x in np.linspace(-FULL, FULL, 401):
            decisions, residues = converter.convert(x, stages, residues=True)
            assert len(decisions) == stage.PHASES + 1 and len(residues) == stage.PHASES + 1
            for k in range(1, stage.PHASES + 1):
                low, high = converter.SWEEP_RANGES[stage.bank_of_phase(k)][decisions[k - 1]]
                assert low <= residues[k - 1] <= high, f"gain {gain}, x = {x:+.4f} V, phase {k}"


# b. gain swapped between 1.85 and 2.0, and the sign of DR-1

@pytest.mark.parametrize("made, decoded_with", [(1.85, 1.85), (2.0, 2.0), (1.85, 2.0), (2.0, 1.85)])
def test_swapped_gain_caught(tmp_path, made, decoded_with):
    """Matched curves decode within half an LSB; swapped ones decode tens of codes off."""
    stages = converter.stages_of_gain(made)
    curves = fitted_curves(converter.stages_of_gain(decoded_with), tmp_path)
    inputs = [float(x) for x in np.linspace(-FULL, FULL, 49)]
    decoded, errors = decode_errors(inputs, stages, curves)
    if made == decoded_with:
        assert np.max(np.abs(errors)) < 0.5, worst(inputs, errors)
        assert converter.max_error_lsb(inputs, decoded) <= 1
    else:
        assert np.max(np.abs(errors)) > 10, worst(inputs, errors)
        assert converter.max_error_lsb(inputs, decoded) > 10


def test_swapped_gain_sign_convention(tmp_path):
    """DR-1 failing case: +0.30 V gives d1 = +1 and decodes near +0.30 V, not -0.30 V."""
    stages = converter.stages_of_gain(1.85)
    curves = fitted_curves(stages, tmp_path)
    for x in (0.3, -0.3, 0.1, -0.1):
        decisions = converter.convert(x, stages)
        assert decisions[0] == np.sign(x)
        decoded = stage.decode(decisions, curves)
        assert abs(decoded - x) < 0.5 * LSB, f"x = {x:+.2f} V decodes to {decoded:+.6f} V"
    assert all(stage.small_signal_gain(c) > 0 for c in curves.values())


def test_decoder_wants_fifteen_decisions(tmp_path):
    curves = fitted_curves(converter.stages_of_gain(1.85), tmp_path)
    with pytest.raises(ValueError, match="15 decisions"):
        stage.decode([0] * 14, curves)


def test_code_error_counts_codes():
    """Code errors compare codes: one LSB off is a code error of 1, full scale clips, and the
    largest error is found in either order."""
    assert converter.code_error(0.0, LSB) == 1
    assert converter.code_error(0.1, 0.1 - 3.5 * LSB) in (-3, -4)
    assert converter.code_error(FULL, FULL + 0.01) == 0
    assert converter.max_error_lsb([0.0, 0.1], [0.0, 0.1 + 4 * LSB]) == 4
    assert converter.max_error_lsb([0.1, 0.0], [0.1 + 4 * LSB, 0.0]) == 4
    assert converter.max_error_lsb([0.0, 0.1], [0.0 - 2 * LSB, 0.1 + LSB]) == 2


# c. damaged sweep files

DAMAGED = {
    # file: (line named in the error, words of the error)
    "empty.csv": (1, "empty"),
    "wrong_header.csv": (1, "header"),
    "truncated.csv": (31, "incomplete"),
    "merged_lines.csv": (40, "expected 4 fields"),
    "missing_curves.csv": (37, "curve B d=-1"),
    "non_numeric.csv": (12, "unreadable number"),
    "unknown_bank.csv": (20, "unknown bank"),
    "decision_out_of_set.csv": (8, "decision 2"),
    "not_finite.csv": (45, "out of range"),
    "garbled.csv": (25, "not text"),
}


def test_damaged_sweep_good_file_reads():
    rows = stage.read_sweep(CASES / "good.csv")
    assert len(rows) == 9 * stage.MIN_POINTS
    curves = stage.fit_curves(rows)
    assert stage.small_signal_gain(curves[("A", 0)]) == pytest.approx(1.85, abs=1e-3)


@pytest.mark.parametrize("name", sorted(DAMAGED))
def test_damaged_sweep_rejected(name):
    line, words = DAMAGED[name]
    path = CASES / name
    with pytest.raises(stage.SweepError) as caught:
        stage.fit_curves(stage.read_sweep(path))
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert words in message, message


def test_damaged_sweep_cases_match_their_script(tmp_path):
    sys.path.insert(0, str(CASES))
    try:
        import make_cases
    finally:
        sys.path.remove(str(CASES))
    make_cases.make(tmp_path)
    names = sorted(p.name for p in CASES.glob("*.csv"))
    assert names == sorted(p.name for p in tmp_path.glob("*.csv"))
    assert sorted([*DAMAGED, "good.csv"]) == names
    for name in names:
        assert (CASES / name).read_bytes() == (tmp_path / name).read_bytes(), f"{name} differs from make_cases.py"


def test_partial_sweep_fits_needed_curves(tmp_path):
    """A bench that decodes only some curves fits those alone, and a conversion that needs
    another curve fails instead of decoding."""
    stages = converter.stages_of_gain(1.85)
    path = tmp_path / "sweep.csv"
    stage.write_sweep(path, [row for row in converter.sweep_rows(stages) if row[1] == 0])
    needed = [(bank, 0) for bank in stage.BANKS]
    with pytest.raises(stage.SweepError, match="curve input d=-1"):
        stage.read_sweep(path)
    curves = stage.fit_curves(stage.read_sweep(path, needed), needed)
    assert set(curves) == set(needed)
    assert stage.small_signal_gain(curves[("A", 0)]) == pytest.approx(1.85, abs=1e-4)
    with pytest.raises(stage.SweepError, match="no measured curve for .*input d=1"):
        stage.decode(converter.convert(0.3, stages), curves)
