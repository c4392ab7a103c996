"""Stage curves of the residue stage and the decoder that inverts them.

A stage takes the held residue r and a decision d in {-1, 0, +1}. The bank applies
vg = att*(d*0.2 V - r) to the pair, and the pair inverts once more, so the next residue
is r' = F(u) with u = d*0.2 V - r and F falling (about -1.85 u). Each bank and decision
has its own measured curve. Decoding runs backwards from the last decision:
r_(k-1) = d_k*0.2 V - F_(bank k, d_k)^-1(r_k).

Banks: "input" is bank A holding the sampled input in amplify phase 1, "A" and "B"
are the banks holding a sampled pair output (A in phases 3, 5, ..., 13, B in 2, ..., 14).
"""

import csv
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

STEP = 0.2                 # subtraction level per decision, volts
FULL_SCALE = 0.8           # differential, volts
BITS = 10
LSB = FULL_SCALE / 2**BITS
PHASES = 14
BANKS = ("input", "A", "B")
DECISIONS = (-1, 0, 1)
DEGREE = 3                 # of a curve unless its plan names another
MIN_POINTS = DEGREE + 3
# The inverse searches a curve's fitted range widened by this much on each side, where the fit is
# checked to fall; beyond it the inverse follows the end slope.
SEARCH = 0.010
SWEEP_HEADER = ["bank", "decision", "r_in", "r_out"]


class SweepError(ValueError):
    pass


def bank_of_phase(k):
    """Bank that holds the residue in amplify phase k (1 to 14)."""
    if k == 1:
        return "input"
    return "A" if k % 2 else "B"


def decision(hi, lo):
    """1.5-bit decision from the two comparators: d = hi + lo - 1."""
    return int(hi) + int(lo) - 1


# sweep files

def write_sweep(path, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(SWEEP_HEADER)
        for bank, d, r_in, r_out in rows:
            w.writerow([bank, int(d), f"{r_in:.9f}", f"{r_out:.9f}"])


ALL_CURVES = [(bank, d) for bank in BANKS for d in DECISIONS]


def min_points(key, degrees=None):
    """Fewest samples that a curve of this (bank, decision) may be fitted from."""
    return (degrees or {}).get(key, DEGREE) + 3


def read_sweep(path, needed=None, degrees=None):
    """Read a sweep file and check every line; a damaged file raises SweepError.

    needed lists the (bank, decision) curves that must have their points, by default all;
    degrees maps the curves fitted with other than DEGREE to theirs."""
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path}: sweep file missing")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        number = data.count(b"\n", 0, error.start) + 1
        raise SweepError(f"{path}:{number}: not text (undecodable byte)") from None
    if not text:
        raise SweepError(f"{path}:1: file is empty")
    lines = text.splitlines()
    if not text.endswith("\n"):
        raise SweepError(f"{path}:{len(lines)}: last line incomplete (file truncated?)")
    if lines[0].split(",") != SWEEP_HEADER:
        raise SweepError(f"{path}:1: header must be {','.join(SWEEP_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 4:
            raise SweepError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
        bank, d, r_in, r_out = fields
        if bank not in BANKS:
            raise SweepError(f"{path}:{number}: unknown bank {bank!r}")
        try:
            d = int(d)
            r_in = float(r_in)
            r_out = float(r_out)
        except ValueError:
            raise SweepError(f"{path}:{number}: unreadable number in {line!r}") from None
        if d not in DECISIONS:
            raise SweepError(f"{path}:{number}: decision {d} not in -1, 0, 1")
        if not (np.isfinite(r_in) and np.isfinite(r_out)) or abs(r_in) > 1 or abs(r_out) > 1:
            raise SweepError(f"{path}:{number}: residue out of range in {line!r}")
        rows.append((bank, d, r_in, r_out))
    for bank, d in ALL_CURVES if needed is None else needed:
        count = sum(1 for b, dd, _, _ in rows if b == bank and dd == d)
        if count < min_points((bank, d), degrees):
            raise SweepError(f"{path}:{len(lines)}: file ends with {count} points of curve "
                             f"{bank} d={d}, need {min_points((bank, d), degrees)}")
    return rows


# curves

@dataclass
class Curve:
    """r_out = polynomial(u), u = d*STEP - r_in, fitted over [u_low, u_high].

    extrapolated counts the inversions that fell outside the searched span."""
    bank: str
    decision: int
    coefficients: np.ndarray
    u_low: float
    u_high: float
    rms_error: float
    extrapolated: int = field(default=0, compare=False)

    def __call__(self, u):
        return np.polyval(self.coefficients, u)

    def slope(self, u):
        return np.polyval(np.polyder(self.coefficients), u)

    def span(self):
        """Range of u that the inverse searches: the fitted range and SEARCH on each side."""
        return self.u_low - SEARCH, self.u_high + SEARCH

    def inverse(self, r_out):
        """u with F(u) = r_out: bisection over the span, where F falls; beyond it, a straight
        line along the end slope. A fitted polynomial can turn over past its samples, so it is
        never searched there."""
        low, high = self.span()
        f_low, f_high = self(low), self(high)
        if r_out > f_low or r_out < f_high:
            self.extrapolated += 1
            end, f_end = (low, f_low) if r_out > f_low else (high, f_high)
            return end + (r_out - f_end) / self.slope(end)
        coefficients = [float(c) for c in self.coefficients]
        for _ in range(60):
            middle = 0.5 * (low + high)
            value = 0.0
            for c in coefficients:              # Horner on floats, 40 times faster than np.polyval here
                value = value * middle + c
            if value - r_out > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def falling(curve):
    """True if the curve falls over every part of its span (also False for a fit that is not finite)."""
    low, high = curve.span()
    if not np.all(curve.slope(np.linspace(low, high, 101)) < 0):
        return False
    # a turn between the grid points is a real root of the slope inside the span
    roots = np.roots(np.polyder(curve.coefficients))
    turns = roots[(abs(roots.imag) < 1e-9) & (roots.real >= low) & (roots.real <= high)]
    return len(turns) == 0


def fit_curves(rows, needed=None, degrees=None):
    """One falling polynomial for each needed bank and decision (by default all), of degree
    DEGREE or as degrees gives it; every one must be present and fall over the span that its
    inverse searches."""
    curves = {}
    for bank, d in ALL_CURVES if needed is None else needed:
        degree = (degrees or {}).get((bank, d), DEGREE)
        points = [(d * STEP - r_in, r_out) for b, dd, r_in, r_out in rows if b == bank and dd == d]
        if len(points) < min_points((bank, d), degrees):
            raise SweepError(f"curve {bank} d={d}: {len(points)} points, need {min_points((bank, d), degrees)}")
        u, r_out = np.array(points).T
        coefficients = np.polyfit(u, r_out, degree)
        curve = Curve(bank, d, coefficients, u.min(), u.max(),
                      float(np.sqrt(np.mean((np.polyval(coefficients, u) - r_out) ** 2))))
        if not falling(curve):
            raise SweepError(f"curve {bank} d={d} is not falling over its searched span")
        curves[(bank, d)] = curve
    return curves


def extrapolated(curves):
    """Inversions of all curves that fell outside their searched span."""
    return sum(curve.extrapolated for curve in curves.values())


def small_signal_gain(curve):
    """Stage gain dr_out/dr_in at u = 0, positive for a correct stage."""
    return -float(curve.slope(0.0))


# decoder

def last_residue(d_last):
    """Middle of the residue range that the last decision points at: phase 14 amplifies a
    residue within about +-0.1 V, so d = +1 follows 0.1 V to about 0.19 V (and -1 the mirror)."""
    return 0.14 * d_last


def decode(decisions, curves):
    """Input voltage from the 15 decisions d1..d15 of one conversion."""
    if len(decisions) != PHASES + 1:
        raise ValueError(f"need {PHASES + 1} decisions, got {len(decisions)}")
    missing = {(bank_of_phase(k), decisions[k - 1]) for k in range(1, PHASES + 1)} - set(curves)
    if missing:
        raise SweepError("no measured curve for " + ", ".join(f"{b} d={d}" for b, d in sorted(missing)))
    r = last_residue(decisions[-1])
    for k in range(PHASES, 0, -1):
        d = decisions[k - 1]
        r = d * STEP - curves[(bank_of_phase(k), d)].inverse(r)
    return r


def code(x):
    """Output code of an input voltage: 0 to 1023, mid-scale 512 at 0 V."""
    return int(np.clip(np.floor(x / LSB) + 2**(BITS - 1), 0, 2**BITS - 1))
