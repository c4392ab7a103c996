"""Spectrum measurement tests: records whose SNDR, SFDR and THD are known from their makeup."""

import math

import numpy as np
import pytest

import spectrum
import stage

SAMPLES = spectrum.SAMPLES
FREQUENCY, CYCLES = spectrum.coherent_frequency()
PEAK = 0.4 * 10 ** (-1 / 20)            # -1 dBFS of 0.8 V peak-to-peak


def tone(cycles=CYCLES, amplitude=PEAK, phase=0.0):
    n = np.arange(SAMPLES)
    return amplitude * np.sin(2 * np.pi * cycles * n / SAMPLES + phase)


def quantised(volts):
    return [stage.code(x) for x in volts]


# input

def test_coherent_frequency_is_an_odd_prime_near_the_request():
    assert CYCLES == 367 and spectrum.is_prime(CYCLES)
    assert FREQUENCY == pytest.approx(367 / 4096 * 1e6, rel=1e-12)
    assert 5 * CYCLES < SAMPLES / 2
    assert spectrum.coherent_frequency(near=250e3) == (1021 / 4096 * 1e6, 1021)
    assert spectrum.coherent_frequency(samples=1024, sample_rate=2e6, near=100e3)[1] == 53
    with pytest.raises(spectrum.SpectrumError, match="not inside the band"):
        spectrum.coherent_frequency(near=600e3)


def test_sine_input_has_its_amplitude():
    """0 dBFS is a 0.4 V peak, -1 dBFS is 0.891 of it, and the phase shifts the first sample."""
    full = spectrum.sine_input(0, cycles=CYCLES)
    assert len(full) == SAMPLES
    assert np.max(full) == pytest.approx(0.4, rel=1e-5)
    assert np.min(full) == pytest.approx(-0.4, rel=1e-5)
    assert np.sqrt(np.mean(spectrum.sine_input() ** 2)) == pytest.approx(PEAK / np.sqrt(2), rel=1e-9)
    assert spectrum.sine_input(-6, phase=np.pi / 2)[0] == pytest.approx(0.4 * 10 ** (-6 / 20), rel=1e-12)
    assert spectrum.sine_input(-1, phase=-np.pi / 2)[0] == pytest.approx(-PEAK, rel=1e-12)


# known answers

def test_ideal_quantiser_of_a_minus_1_dbfs_sine():
    """A 10-bit quantiser's noise is LSB^2/12 against a full-scale sine's (FS/2)^2/2, which gives
    6.02*10 + 1.76 = 61.97 dB, so 60.97 dB at -1 dBFS. It reads the same in codes and in volts."""
    codes = quantised(spectrum.sine_input(-1, cycles=CYCLES))
    result = spectrum.measure(codes, CYCLES)
    theory = 10 * np.log10(1.5 * 2**20) - 1
    assert theory == pytest.approx(60.97, abs=0.005)
    assert result.sndr_db == pytest.approx(theory, abs=0.1)
    assert result.enob == pytest.approx((theory - 1.76) / 6.02, abs=0.02)
    assert result.signal_dbfs == pytest.approx(-1, abs=0.01)
    assert result.signal_bin == CYCLES

    volts = (np.array(codes) - 511.5) * stage.LSB
    in_volts = spectrum.measure(volts, CYCLES, full_scale=0.8)
    assert in_volts.sndr_db == pytest.approx(result.sndr_db, abs=1e-9)
    assert in_volts.signal_dbfs == pytest.approx(result.signal_dbfs, abs=1e-9)


def test_tone_in_gaussian_noise_gives_the_formula():
    """SNR = 10 log10((A^2/2) / sigma^2) = 48.03 dB for the -1 dBFS peak and 1 mV rms; 4096
    samples estimate sigma^2 within about 2 %, or 0.1 dB."""
    sigma = 1e-3
    noise = np.random.default_rng(7).normal(0, sigma, SAMPLES)
    result = spectrum.measure(tone() + noise, CYCLES, full_scale=0.8)
    expected = 10 * np.log10(PEAK**2 / 2 / sigma**2)
    assert expected == pytest.approx(48.03, abs=0.01)
    assert result.sndr_db == pytest.approx(expected, abs=0.25)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02, abs=1e-12)


def test_doubled_noise_costs_6_dB():
    noise = np.random.default_rng(11).normal(0, 1e-3, SAMPLES)
    once = spectrum.measure(tone() + noise, CYCLES, full_scale=0.8)
    twice = spectrum.measure(tone() + 2 * noise, CYCLES, full_scale=0.8)
    assert once.sndr_db - twice.sndr_db == pytest.approx(20 * np.log10(2), abs=0.01)
    assert once.enob - twice.enob == pytest.approx(1.0, abs=0.002)


def test_second_harmonic_sets_sfdr_and_thd():
    """A second harmonic at -70 dBc is the only spur: SFDR 70 dB, THD -70 dBc, SNDR 70 dB."""
    record = tone() + tone(2 * CYCLES, PEAK * 10 ** (-70 / 20), phase=0.4)
    result = spectrum.measure(record, CYCLES, full_scale=0.8)
    assert result.spur_bin == 2 * CYCLES
    assert result.sfdr_db == pytest.approx(70, abs=0.01)
    assert result.thd_db == pytest.approx(-70, abs=0.01)
    assert result.sndr_db == pytest.approx(70, abs=0.01)


@pytest.mark.parametrize("second, third", [(-70, -80), (-80, -70)])
def test_sfdr_takes_the_larger_harmonic(second, third):
    record = (tone() + tone(2 * CYCLES, PEAK * 10 ** (second / 20))
              + tone(3 * CYCLES, PEAK * 10 ** (third / 20), phase=1.0))
    result = spectrum.measure(record, CYCLES, full_scale=0.8)
    assert result.spur_bin == (2 if second > third else 3) * CYCLES
    assert result.sfdr_db == pytest.approx(70, abs=0.01)
    assert result.thd_db == pytest.approx(10 * np.log10(1e-7 + 1e-8), abs=0.01)


def test_sfdr_takes_a_spur_that_is_not_a_harmonic():
    """A -65 dBc tone at bin 1000 sets SFDR but stays out of THD."""
    record = tone() + tone(2 * CYCLES, PEAK * 10 ** (-70 / 20)) + tone(1000, PEAK * 10 ** (-65 / 20))
    result = spectrum.measure(record, CYCLES, full_scale=0.8)
    assert result.spur_bin == 1000
    assert result.sfdr_db == pytest.approx(65, abs=0.01)
    assert result.thd_db == pytest.approx(-70, abs=0.01)


def test_thd_stops_at_the_fifth_harmonic():
    """Fifth and sixth harmonics at -70 dBc each: THD counts the fifth alone, SFDR sees both."""
    record = (tone() + tone(5 * CYCLES, PEAK * 10 ** (-70 / 20))
              + tone(6 * CYCLES, PEAK * 10 ** (-70 / 20), phase=2.0))
    result = spectrum.measure(record, CYCLES, full_scale=0.8)
    assert result.thd_db == pytest.approx(-70, abs=0.01)
    assert result.sfdr_db == pytest.approx(70, abs=0.01)
    assert result.sndr_db == pytest.approx(70 - 10 * np.log10(2), abs=0.01)


def test_folded_third_harmonic_counts_in_thd():
    """At 1021 cycles the third harmonic (3063) folds to bin 4096 - 3063 = 1033."""
    cycles = 1021
    record = tone(cycles) + tone(3 * cycles, PEAK * 10 ** (-60 / 20))
    result = spectrum.measure(record, cycles, full_scale=0.8)
    assert result.spur_bin == 1033
    assert result.thd_db == pytest.approx(-60, abs=0.01)
    assert result.sfdr_db == pytest.approx(60, abs=0.01)


def test_pure_tone_has_no_spur_to_speak_of():
    result = spectrum.measure(tone(), CYCLES, full_scale=0.8)
    assert result.sndr_db > 200 and result.sfdr_db > 200 and result.thd_db < -200
    assert math.isfinite(result.enob)


# damaged records and arguments

GOOD = quantised(spectrum.sine_input(-1, cycles=CYCLES))


def with_value(index, value):
    record = list(GOOD)
    record[index] = value
    return record


DAMAGED = {
    "missing": (None, CYCLES, "not numeric"),
    "empty": ([], CYCLES, "expected 4096 samples"),
    "truncated by one": (GOOD[:-1], CYCLES, "expected 4096 samples"),
    "half a record": (GOOD[:2048], CYCLES, "expected 4096 samples"),
    "two records side by side": (np.array([GOOD, GOOD]), CYCLES, "expected 4096 samples"),
    "text": ([str(c) for c in GOOD], CYCLES, "not numeric"),
    "a hole": (with_value(100, None), CYCLES, "not numeric"),
    "a word": (with_value(100, "x"), CYCLES, "not numeric"),
    "not a number": (with_value(4000, math.nan), CYCLES, "1 values not finite, first at sample 4000"),
    "infinite": (with_value(5, math.inf), CYCLES, "not finite"),
    "constant": ([512] * SAMPLES, CYCLES, "constant"),
    "wrong bin": (GOOD, 373, "largest bin is 367, not the signal bin 373"),
    "even cycles": (GOOD, 366, "not coprime"),
    "no cycles": (GOOD, 0, "not coprime"),
    "cycles at Nyquist": (GOOD, SAMPLES // 2 + 1, "not coprime"),
}


@pytest.mark.parametrize("name", sorted(DAMAGED))
def test_damaged_record_rejected(name):
    record, cycles, words = DAMAGED[name]
    with pytest.raises(spectrum.SpectrumError, match=words):
        spectrum.measure(record, cycles)


def test_spur_above_the_signal_rejected():
    """A spur larger than the tone means the tone is not where the caller says."""
    record = tone() + tone(1001, 1.5 * PEAK)
    with pytest.raises(spectrum.SpectrumError, match="largest bin is 1001"):
        spectrum.measure(record, CYCLES, full_scale=0.8)


def test_length_not_a_power_of_two_rejected():
    n = np.arange(4000)
    record = np.sin(2 * np.pi * 367 * n / 4000)
    with pytest.raises(spectrum.SpectrumError, match="not a power of two"):
        spectrum.measure(record, 367, samples=4000)
    assert issubclass(spectrum.SpectrumError, ValueError)
