"""Code-density linearity: known answers and damaged inputs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import linearity
import stage


def ideal_codes(samples=1024 * 32):
    return np.array([stage.code(x) for x in linearity.ramp(samples)])


def test_ideal_quantiser_has_no_dnl():
    dnl, inl = linearity.dnl_inl(ideal_codes())
    assert np.max(abs(dnl)) < 0.05
    assert np.max(abs(inl)) < 0.05
    assert linearity.missing_codes(ideal_codes()) == 0


def test_a_wide_code_and_its_narrow_neighbour():
    codes = ideal_codes()
    # code 600 takes half of code 601's samples
    moved = np.flatnonzero(codes == 601)
    codes[moved[: len(moved) // 2]] = 600
    dnl, inl = linearity.dnl_inl(codes)
    assert dnl[599] == pytest.approx(0.5, abs=0.05)     # inner index of code 600
    assert dnl[600] == pytest.approx(-0.5, abs=0.05)
    assert inl[599] == pytest.approx(0.5, abs=0.06)     # the step shows in INL, with its sign
    assert inl[600] == pytest.approx(0.0, abs=0.06)


def test_a_missing_code_is_counted():
    codes = ideal_codes()
    codes[codes == 300] = 301
    assert linearity.missing_codes(codes) == 1
    dnl, _ = linearity.dnl_inl(codes)
    assert dnl[299] == pytest.approx(-1.0)


@pytest.mark.parametrize("codes", [[], [0.5, 1.0], [1, 2, 1024], [-1, 3], [np.nan, 1], [[1, 2], [3, 4]]])
def test_damaged_codes_fail(codes):
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(codes)


def test_too_few_samples_or_a_short_ramp_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(ideal_codes(1024 * 4))
    codes = ideal_codes()
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(codes[codes < 1000])
