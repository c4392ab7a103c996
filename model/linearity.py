"""Static linearity from a code histogram of a linear ramp (code density).

A ramp that runs evenly over more than full scale puts the same number of samples into every
code of an ideal converter. DNL of a code is its count over the mean count of the inner codes,
less one; INL is the running sum of DNL, with a straight line through its ends taken out.
The two end codes collect the overrange and are left out.
"""

import numpy as np

BITS = 10


class LinearityError(ValueError):
    pass


def ramp(samples, full_scale=0.8, overrange=0.01):
    """Evenly spaced inputs from below -full_scale/2 to above +full_scale/2."""
    half = full_scale / 2 * (1 + overrange)
    return np.linspace(-half, half, samples)


def histogram(codes, bits=BITS):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise LinearityError("codes must be a non-empty list")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or not np.all(codes == np.round(codes)):
            raise LinearityError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise LinearityError(f"a code outside 0 to {2**bits - 1}")
    return np.bincount(codes, minlength=2**bits)


def dnl_inl(codes, bits=BITS, least_per_code=16):
    """DNL and INL in LSB of the inner codes 1 to 2^bits - 2 from a ramp's codes."""
    counts = histogram(codes, bits)[1:-1].astype(float)
    mean = counts.mean()
    if mean < least_per_code:
        raise LinearityError(f"{mean:.1f} samples per code, need at least {least_per_code}")
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the ramp does not reach both ends of the code range")
    dnl = counts / mean - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def missing_codes(codes, bits=BITS):
    return int(np.sum(histogram(codes, bits)[1:-1] == 0))
