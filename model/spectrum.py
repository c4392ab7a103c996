"""Dynamic figures of a coherent sine record: SNDR, SFDR, THD and ENOB from one plain FFT.

The input has an integer, odd prime number of cycles in a record whose length is a power of
two, so all of the tone's power falls in one bin and no window is needed. The power of bin k of
the one-sided spectrum is P[k] = |X[k]|^2, doubled for 0 < k < N/2 to count its mirror:

    SNDR = P[signal] / sum of P[k] over 0 < k <= N/2, k != signal
    SFDR = P[signal] / max of P[k] over the same bins
    THD  = sum of P[h * signal folded into 0..N/2] for h = 2..5, over P[signal]
    ENOB = (SNDR - 1.76 dB) / 6.02 dB
"""

import math
from dataclasses import dataclass

import numpy as np

SAMPLES = 4096
SAMPLE_RATE = 1e6
FULL_SCALE = 0.8           # differential peak-to-peak, volts
HARMONICS = range(2, 6)


class SpectrumError(ValueError):
    pass


@dataclass
class Spectrum:
    signal_bin: int
    signal_dbfs: float     # tone amplitude over half the full scale
    sndr_db: float
    sfdr_db: float
    spur_bin: int          # largest bin other than the signal and DC
    thd_db: float          # negative, in dBc
    enob: float


def is_prime(n):
    return n >= 2 and all(n % p for p in range(2, math.isqrt(n) + 1))


def coherent_frequency(samples=SAMPLES, sample_rate=SAMPLE_RATE, near=None):
    """Frequency and cycle count of a coherent input: the odd prime cycle count nearest to
    near * samples / sample_rate, the lower one on a tie.

    A prime count shares no factor with the record length, so every sample falls on its own phase
    of the sine and the quantisation error spreads over the band instead of piling into
    harmonics. By default the tone sits near 0.09 of the sample rate, where harmonics 2 to 5 stay
    below Nyquist without folding."""
    if near is None:
        near = 0.09 * sample_rate
    target = near * samples / sample_rate
    if not 3 <= target < samples / 2:
        raise SpectrumError(f"{near} Hz is not inside the band of {samples} samples at {sample_rate} Hz")
    candidates = [n for n in range(3, samples // 2) if n % 2 and is_prime(n)]
    cycles = min(candidates, key=lambda n: (abs(n - target), n))
    return cycles * sample_rate / samples, cycles


def sine_input(amplitude_dbfs=-1.0, full_scale=FULL_SCALE, samples=SAMPLES, cycles=None, phase=0.0):
    """Differential input samples x[n] = A sin(2 pi cycles n / samples + phase), with the peak
    A = full_scale / 2 at 0 dBFS."""
    if cycles is None:
        cycles = coherent_frequency(samples)[1]
    amplitude = full_scale / 2 * 10 ** (amplitude_dbfs / 20)
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)


def checked_record(record, samples):
    """The record as floats, or SpectrumError for a record that the FFT cannot measure."""
    if samples < 8 or samples & (samples - 1):
        raise SpectrumError(f"record length {samples} is not a power of two of at least 8")
    values = np.asarray(record) if record is not None else np.empty(0, dtype=object)
    if values.dtype.kind not in "iuf":
        raise SpectrumError(f"record is not numeric (dtype {values.dtype})")
    if values.ndim != 1 or len(values) != samples:
        raise SpectrumError(f"record has shape {values.shape}, expected {samples} samples")
    values = values.astype(float)
    bad = np.flatnonzero(~np.isfinite(values))
    if len(bad):
        raise SpectrumError(f"record has {len(bad)} values not finite, first at sample {bad[0]}")
    if np.all(values == values[0]):
        raise SpectrumError("record is constant")
    return values


def decibels(numerator, denominator):
    """10 log10 of a power ratio, infinite for a zero denominator."""
    return float(10 * np.log10(numerator / denominator)) if denominator > 0 else math.inf


def folded_bin(k, samples):
    """Bin of the first Nyquist band in which frequency bin k appears."""
    k %= samples
    return samples - k if k > samples // 2 else k


def power_dbfs(record, samples=SAMPLES, full_scale=2**10):
    """One-sided power of each bin 0 to samples/2 in dB against a full-scale sine, for plots."""
    values = checked_record(record, samples)
    amplitude = np.abs(np.fft.rfft(values)) * 2 / samples
    amplitude[0] /= 2
    return 20 * np.log10(np.maximum(amplitude, 1e-30) / (full_scale / 2))


def measure(record, cycles, samples=SAMPLES, full_scale=2**10):
    """Spectrum figures of a coherent record of codes (full_scale 1024) or volts (full_scale
    0.8); cycles is the tone's cycle count in the record, which is its bin."""
    values = checked_record(record, samples)
    if not 0 < cycles < samples // 2 or math.gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles is not coprime with {samples} samples inside the band")

    # one-sided power
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:-1] *= 2
    power[0] = 0.0

    largest = int(np.argmax(power))
    if largest != cycles:
        raise SpectrumError(f"largest bin is {largest}, not the signal bin {cycles}")
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    spur = int(np.argmax(others))
    harmonics = sorted({folded_bin(h * cycles, samples) for h in HARMONICS})

    amplitude = np.sqrt(2 * signal) / samples
    sndr = decibels(signal, others.sum())
    return Spectrum(
        signal_bin=cycles,
        signal_dbfs=float(20 * np.log10(amplitude / (full_scale / 2))),
        sndr_db=sndr,
        sfdr_db=decibels(signal, others[spur]),
        spur_bin=spur,
        thd_db=-decibels(signal, power[harmonics].sum()),
        enob=(sndr - 1.76) / 6.02,
    )
