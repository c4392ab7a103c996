"""Decoder tests of the specification: a synthetic residue curve whose inverse is known, a gain
swapped between 1.85 and 2.0, damaged sweep files, and a compressive pair sampled as the
conversion bench samples it. Conversions are made by the behavioural model through known stage
functions; the decoder gets curves fitted from samples of them.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

import converter
import stage

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import forced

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


# d. a compressive pair, sampled as the conversion bench samples it (DR-18)

ATTENUATION = 0.9           # of the bank in front of the pair
GAIN = 1.88                 # stage gain at ss


def pair_stage(gain, ratio):
    """Stage of a tanh-shaped pair behind the bank, with stage gain `gain` at zero. The pair's
    slope at 0.13 V on its own input, that is at u = 0.13 V / 0.9 of the stage, is `ratio` of
    its slope at zero."""
    scale = 0.13 / np.arccosh(1 / np.sqrt(ratio))

    def function(r_in, d):
        return gain * scale / ATTENUATION * np.tanh(ATTENUATION * (r_in - stage.STEP * d) / scale)
    return function


def plan_residues(points, function):
    """Residues r_1, r_2, ... of each test point of a plan, through the stage function."""
    residues = []
    for x, *chain in points:
        r, outputs = x, []
        for d in chain:
            r = function(r, d)
            outputs.append(float(r))
        residues.append(outputs)
    return residues


@pytest.mark.parametrize("ratio", [0.74, 0.90])
def test_pair_stage_has_its_slope_ratio(ratio):
    function = pair_stage(GAIN, ratio)
    h = 1e-6
    slope = lambda u: (function(u + h, 0) - function(u - h, 0)) / (2 * h)
    assert slope(0.0) == pytest.approx(GAIN, rel=1e-6)
    assert slope(0.13 / ATTENUATION) / slope(0.0) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.74, 0.90])
def test_compressive_stage_decodes_within_half_lsb(ratio):
    """The conversion plan's test points through a tanh-shaped stage at the ss slope ratio (0.74)
    and a milder one (0.90), fitted as the bench fits them, decode a dense grid across full
    scale, both ends included, within 0.5 LSB and with no inversion outside a fitted range."""
    function = pair_stage(GAIN, ratio)
    stages = {bank: function for bank in stage.BANKS}
    spec = forced.CONVERSION
    points = forced.plan(spec)
    rows = forced.samples(points, plan_residues(points, function), spec.fits)
    curves = stage.fit_curves(rows, degrees=spec.degrees)
    inputs = [float(x) for x in np.linspace(-FULL, FULL, 2049)]
    decoded, errors = decode_errors(inputs, stages, curves)
    print(f"slope ratio {ratio}: largest error {worst(inputs, errors)}, "
          f"{stage.extrapolated(curves)} inversions extrapolated")
    assert np.max(np.abs(errors)) < 0.5, worst(inputs, errors)
    assert stage.extrapolated(curves) == 0
    assert converter.max_error_lsb(inputs, decoded) <= 1


def test_turning_cubic_does_not_clamp():
    """The failing case of DR-18: the same samples of the ss stage fitted with cubics alone. The
    input stage's d = +1 cubic turns over within half its fitted span past its end; the inverse
    must not search there, so inputs near the top of full scale decode within a few LSB (a
    cubic's error at ss, which the quintics remove) instead of clamping at code 1023."""
    function = pair_stage(GAIN, 0.74)
    stages = {bank: function for bank in stage.BANKS}
    points = forced.plan(forced.CONVERSION)
    rows = forced.samples(points, plan_residues(points, function), forced.CONVERSION.fits)
    curves = stage.fit_curves(rows)
    top = curves[("input", 1)]
    grid = np.linspace(top.u_low - 0.5 * (top.u_high - top.u_low), top.u_low, 400)
    assert np.any(top.slope(grid) > 0), "the cubic does not turn over: the case is lost"
    inputs = [float(x) for x in np.linspace(0.30, FULL, 257)]
    decoded, errors = decode_errors(inputs, stages, curves)
    print(f"cubics at slope ratio 0.74: largest error {worst(inputs, errors)}")
    assert np.max(np.abs(errors)) < 3, worst(inputs, errors)
    assert all(stage.code(y) < 1023 for x, y in zip(inputs, decoded) if x < FULL - 2 * LSB)


def test_inverse_stays_inside_the_fitted_range():
    """A cubic fitted over u = -0.21 to +0.20 V that turns over at u = -0.30 V (the ss case of
    DR-18): residues inside the fitted values invert exactly; beyond the searched span the
    inverse follows the end slope and counts the event."""
    coefficients = np.array([7.0, 0.0, -1.88, 0.0])           # F(u) = 7 u^3 - 1.88 u
    curve = stage.Curve("input", 1, coefficients, -0.21, 0.20, 0.0)
    for u in np.linspace(-0.21, 0.20, 9):
        assert curve.inverse(curve(u)) == pytest.approx(u, abs=1e-9)
    assert curve.extrapolated == 0
    low = -0.21 - stage.SEARCH
    beyond = curve(low) + 0.01
    assert curve.inverse(beyond) == pytest.approx(low + 0.01 / curve.slope(low), abs=1e-12)
    high = 0.20 + stage.SEARCH
    assert curve.inverse(curve(high) - 0.02) == pytest.approx(high - 0.02 / curve.slope(high), abs=1e-12)
    assert curve.extrapolated == 2
    assert stage.extrapolated({("input", 1): curve}) == 2


def test_fit_refused_where_it_turns_inside_the_searched_span():
    """Samples of a cubic that turns over 5 mV past the last sample: the fit is falling over
    the samples but not over the span that the inverse searches."""
    turn = 0.205
    a = 1.88 / (3 * turn**2)
    rows = [("A", 0, -u, a * u**3 - 1.88 * u) for u in np.linspace(-0.15, 0.20, 8)]
    with pytest.raises(stage.SweepError, match="not falling"):
        stage.fit_curves(rows, needed=[("A", 0)])
    rows = [("A", 0, -u, a * u**3 - 1.88 * u) for u in np.linspace(-0.15, 0.18, 8)]
    assert stage.fit_curves(rows, needed=[("A", 0)])[("A", 0)].u_high == pytest.approx(0.18)
