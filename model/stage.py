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
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEP = 0.2                 # subtraction level per decision, volts
FULL_SCALE = 0.8           # differential, volts
BITS = 10
LSB = FULL_SCALE / 2**BITS
PHASES = 14
BANKS = ("input", "A", "B")
DECISIONS = (-1, 0, 1)
DEGREE = 3
MIN_POINTS = DEGREE + 3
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


def read_sweep(path, needed=None):
    """Read a sweep file and check every line; a damaged file raises SweepError.

    needed lists the (bank, decision) curves that must have their points, by default all."""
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
        if count < MIN_POINTS:
            raise SweepError(f"{path}:{len(lines)}: file ends with {count} points of curve "
                             f"{bank} d={d}, need {MIN_POINTS}")
    return rows


# curves

@dataclass
class Curve:
    """r_out = polynomial(u), u = d*STEP - r_in, fitted over [u_low, u_high]."""
    bank: str
    decision: int
    coefficients: np.ndarray
    u_low: float
    u_high: float
    rms_error: float

    def __call__(self, u):
        return np.polyval(self.coefficients, u)

    def slope(self, u):
        return np.polyval(np.polyder(self.coefficients), u)

    def inverse(self, r_out):
        """u with F(u) = r_out, by bisection on the fitted, falling curve (extended 50 %)."""
        span = self.u_high - self.u_low
        low, high = self.u_low - 0.5 * span, self.u_high + 0.5 * span
        f_low, f_high = self(low) - r_out, self(high) - r_out
        if f_low < 0 or f_high > 0:
            # outside the extended range: clamp, the redundancy of later stages absorbs it
            return low if f_low < 0 else high
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self(middle) - r_out > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def fit_curves(rows, needed=None):
    """One falling cubic for each needed bank and decision (by default all); every one must be
    present and monotonic."""
    curves = {}
    for bank, d in ALL_CURVES if needed is None else needed:
        points = [(d * STEP - r_in, r_out) for b, dd, r_in, r_out in rows if b == bank and dd == d]
        if len(points) < MIN_POINTS:
            raise SweepError(f"curve {bank} d={d}: {len(points)} points, need {MIN_POINTS}")
        u, r_out = np.array(points).T
        coefficients = np.polyfit(u, r_out, DEGREE)
        curve = Curve(bank, d, coefficients, u.min(), u.max(),
                      float(np.sqrt(np.mean((np.polyval(coefficients, u) - r_out) ** 2))))
        grid = np.linspace(curve.u_low, curve.u_high, 101)
        if not np.all(curve.slope(grid) < 0):          # also refuses a fit that is not finite
            raise SweepError(f"curve {bank} d={d} is not falling over its range")
        curves[(bank, d)] = curve
    return curves


def small_signal_gain(curve):
    """Stage gain dr_out/dr_in at u = 0, positive for a correct stage."""
    return -float(curve.slope(0.0))


# decoder

def last_residue(d_last):
    """Middle of the residue range that the last decision points at."""
    return 0.26 * d_last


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
