"""Behavioural model of one conversion: pre-decision, fourteen amplify phases, fifteen decisions.

A stage function r_out = f(r_in, d) gives the next residue from the held residue r_in and
the decision d in {-1, 0, +1}; there is one for each bank ("input", "A", "B"). With the
input x held on bank A:

    pre-decision    p = f_input(x, 0)                    d1 = decide(p)
    amplify k       r_k = f_(bank k)(r_(k-1), d_k)       d_(k+1) = decide(r_k)
                    r_0 = x, k = 1 to 14, bank k as in stage.bank_of_phase

    decide(r) = hi + lo - 1,  hi = (r > +0.1 V),  lo = (r > -0.1 V)

Phase 14 ends with d15. The decoder in stage.py works these equations backwards.
No noise, offsets or mismatch yet.
"""

import numpy as np

import stage

THRESHOLD = 0.1            # comparator thresholds +-0.1 V on the residue

# residue ranges in which each decision may occur, with room for comparator offsets
SWEEP_RANGES = {
    "input": {0: (-0.12, 0.12), 1: (0.0, 0.42), -1: (-0.42, 0.0)},
    "A": {0: (-0.16, 0.16), 1: (0.04, 0.44), -1: (-0.44, -0.04)},
    "B": {0: (-0.16, 0.16), 1: (0.04, 0.44), -1: (-0.44, -0.04)},
}


def decide(r, thresholds=(-THRESHOLD, THRESHOLD)):
    """1.5-bit decision of the two comparators on the residue r."""
    low, high = thresholds
    return stage.decision(r > high, r > low)


def convert(x, stages, thresholds=(-THRESHOLD, THRESHOLD), residues=False):
    """Decisions d1..d15 of input x; with residues, also r_0 = x to r_14."""
    decisions = [decide(stages["input"](x, 0), thresholds)]
    held = [x]
    for k in range(1, stage.PHASES + 1):
        r = stages[stage.bank_of_phase(k)](held[-1], decisions[-1])
        held.append(r)
        decisions.append(decide(r, thresholds))
    if residues:
        return decisions, held
    return decisions


# synthetic stages

def compressed_stage(gain, compression=0.3, knee=0.45):
    """Stage of gain g with mild cubic compression: g*u*(1 - c*(u/knee)^2), u = r_in - 0.2 V*d."""
    def function(r_in, d):
        u = r_in - stage.STEP * d
        return gain * u * (1 - compression * (u / knee) ** 2)
    return function


def stages_of_gain(gain, **shape):
    """The same compressed stage on every bank."""
    return {bank: compressed_stage(gain, **shape) for bank in stage.BANKS}


def sweep_rows(stages, points=24):
    """Sweep rows (bank, d, r_in, r_out) of each bank and decision over its residue range."""
    rows = []
    for bank in stage.BANKS:
        for d in stage.DECISIONS:
            low, high = SWEEP_RANGES[bank][d]
            for r_in in np.linspace(low, high, points):
                rows.append((bank, d, float(r_in), float(stages[bank](r_in, d))))
    return rows


# code errors of the conversion benches

def code_error(x, decoded):
    """Code of the decoded voltage less the ideal code of the input, in LSB."""
    return stage.code(decoded) - stage.code(x)


def max_error_lsb(inputs, outputs):
    """Largest |code error| over a set of inputs and their decoded voltages."""
    return max(abs(code_error(x, y)) for x, y in zip(inputs, outputs, strict=True))
