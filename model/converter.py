"""Behavioural model of one conversion: pre-decision, fourteen amplify phases, fifteen decisions.

A stage function r_out = f(r_in, d) gives the next residue from the held residue r_in and
the decision d in {-1, 0, +1}; there is one for each bank ("input", "A", "B"). With the
input x held on bank A:

    pre-decision    p = f_input(x, 0)                    d1 = decide(p)
    amplify k       r_k = f_(bank k)(r_(k-1), d_k)       d_(k+1) = decide(r_k)
                    r_0 = x, k = 1 to 14, bank k as in stage.bank_of_phase

    decide(r) = hi + lo - 1,  hi = (r > +0.1 V),  lo = (r > -0.1 V)

Phase 14 ends with d15. The decoder in stage.py works these equations backwards.

Model of the converter (class Converter), from transistor runs at one corner:

    bank      vg = sum_i C_pi (V_pi - s_p) / (C_p + Cx_p) - sum_i C_mi (V_mi - s_m) / (C_m + Cx_m)
              s_p,m = 0.70 V +- s/2 sampled on the bottom plates, V the reference pattern of d,
              C the four units of a side, Cx the top plate's parasitic from the measured attenuation
    pair      r = F(vg + n_gate), F fitted to the pair's DC sweep (falling)
    sampling  s' = r + n_amplifier + n_kTC, each a Gaussian draw per sampling event
    decision  d = hi + lo - 1 on r, against thresholds with the comparators' measured offsets
"""

from dataclasses import dataclass

import numpy as np

import stage

BOLTZMANN = 1.380649e-23
COMMON_MODE = 0.70         # sampled and reference common mode, volts
REFERENCES = (0.9, 0.5)    # vrefp, vrefm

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


def sweep_rows(stages, points=24, ranges=None):
    """Sweep rows (bank, d, r_in, r_out) of each bank and decision over its residue range."""
    rows = []
    for bank in stage.BANKS:
        for d in stage.DECISIONS:
            low, high = (ranges or SWEEP_RANGES)[bank][d]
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


# model of the converter from transistor runs

class Pair:
    """Differential pair output against differential gate voltage, interpolated along the DC
    sweep (1 mV steps: the curvature leaves under 2 uV between points)."""

    def __init__(self, vg, out):
        vg, out = np.asarray(vg, float), np.asarray(out, float)
        if vg.size < 100 or not np.all(np.diff(vg) > 0) or not np.all(np.isfinite(out)):
            raise ValueError("pair sweep: too few points, not rising in vg, or not finite")
        if not np.all(np.diff(out) < 0):
            raise ValueError("pair sweep: the output does not fall everywhere")
        self.vg, self.out = vg, out
        self.range = (vg[0], vg[-1])

    def __call__(self, vg):
        if not self.range[0] <= vg <= self.range[1]:
            raise ValueError(f"pair gate voltage {vg:.4f} V outside the sweep")
        return float(np.interp(vg, self.vg, self.out))

    def slope(self, vg=0.0):
        k = int(np.clip(np.searchsorted(self.vg, vg), 1, self.vg.size - 1))
        return float((self.out[k] - self.out[k - 1]) / (self.vg[k] - self.vg[k - 1]))


def pattern(d):
    """Bottom-plate levels of units 1 to 4 on sides p and m for decision d: units 1 and 4 on the
    references, unit 2 after the low comparator, unit 3 after the high one."""
    vrefp, vrefm = REFERENCES
    hi, lo = d == 1, d >= 0
    side_p = [vrefp, vrefp if lo else vrefm, vrefp if hi else vrefm, vrefm]
    side_m = [vrefm, vrefm if lo else vrefp, vrefm if hi else vrefp, vrefp]
    return np.array([side_p, side_m])


@dataclass
class Bank:
    """Four units per side (farads, rows p and m) and the parasitic on each side's top plate."""
    units: np.ndarray
    parasitic: np.ndarray

    @classmethod
    def from_attenuation(cls, units, attenuation):
        """The parasitic that gives the nominal charge-sharing factor att = C / (C + Cx)."""
        units = np.asarray(units, float)
        total = units.sum(axis=1)
        return cls(units, total * (1 / attenuation - 1))

    def gate(self, sampled, d):
        """Differential gate voltage when the bottom plates go from the sampled s to pattern d."""
        levels = pattern(d)
        held = np.array([COMMON_MODE + sampled / 2, COMMON_MODE - sampled / 2])
        side = [(self.units[j] * (levels[j] - held[j])).sum() / (self.units[j].sum() + self.parasitic[j])
                for j in (0, 1)]
        return side[0] - side[1]

    def attenuation(self):
        return float(np.mean(self.units.sum(axis=1) / (self.units.sum(axis=1) + self.parasitic)))


@dataclass
class Noise:
    """Standard deviations, volts differential: kT/C of each sampling event on each bank, the
    amplifier's output noise per sampled residue (an estimate from .noise) and the gate reset's
    kT/C at the gates."""
    sampling: dict
    amplifier: float
    gate_reset: float

    @classmethod
    def of(cls, banks, amplifier, kelvin):
        """kT/C of the top-plate switch on each side: 2kT/C differential for a bank's side C; the
        gate reset leaves its kT/Cx on each gate, shared with the top plates."""
        sampling = {name: float(np.sqrt(2 * BOLTZMANN * kelvin / bank.units.sum(axis=1).mean()))
                    for name, bank in banks.items()}
        b = banks["A"]
        share = b.parasitic.mean() / (b.units.sum(axis=1).mean() + b.parasitic.mean())
        gate = float(np.sqrt(2 * BOLTZMANN * kelvin / b.parasitic.mean()) * share)
        return cls(sampling, amplifier, gate)

    def input_referred(self, gain, pair_gain):
        """Input-referred rms of all sources, an estimate: the input's kT/C, then what each
        residue r_k takes on (amplifier, the next bank's kT/C, the gate reset through the pair)
        divided by the stage gain k times."""
        sampled = np.mean([self.sampling["A"], self.sampling["B"]])
        per_residue = self.amplifier ** 2 + sampled ** 2 + (self.gate_reset * pair_gain) ** 2
        total = self.sampling["A"] ** 2
        total += sum(per_residue / gain ** (2 * k) for k in range(1, stage.PHASES + 1))
        return float(np.sqrt(total))


class Converter:
    """The conversion of one instance: banks A and B, the pair, the comparators' thresholds and,
    if given, the noise with its own seeded generator."""

    def __init__(self, pair, banks, thresholds=(-THRESHOLD, THRESHOLD), noise=None, seed=1):
        self.pair = pair
        self.banks = banks                  # "input", "A", "B": A's units in the first two
        self.thresholds = thresholds
        self.noise = noise
        self.random = np.random.default_rng(seed)

    def draw(self, sigma):
        return float(self.random.normal(0.0, sigma)) if self.noise else 0.0

    def stage(self, bank, sampled, d, noisy=False):
        vg = self.banks[bank].gate(sampled, d)
        if noisy and self.noise:
            vg += self.draw(self.noise.gate_reset)
        return float(self.pair(vg))

    def stages(self):
        """Noise-free stage functions of each bank, as the decoder's curves are measured."""
        return {bank: (lambda r, d, bank=bank: self.stage(bank, r, d)) for bank in stage.BANKS}

    def convert(self, x):
        """Decisions d1..d15 of input x, with noise if the converter has it."""
        noisy = self.noise is not None
        held = x + (self.draw(self.noise.sampling["A"]) if noisy else 0.0)
        decisions = [decide(self.stage("input", held, 0, noisy), self.thresholds)]
        for k in range(1, stage.PHASES + 1):
            bank = stage.bank_of_phase(k)
            r = self.stage(bank, held, decisions[-1], noisy)
            if noisy:
                r += self.draw(self.noise.amplifier)
            decisions.append(decide(r, self.thresholds))
            following = "A" if bank == "B" else "B"
            held = r + (self.draw(self.noise.sampling[following]) if noisy else 0.0)
        return decisions

    def small_signal_gain(self, bank):
        delta = 1e-3
        return (self.stage(bank, delta, 0) - self.stage(bank, -delta, 0)) / (2 * delta)


def model_banks(units, attenuation_input, attenuation_bank):
    """Banks of the model: bank A holding the input (its own attenuation, through the sampler),
    banks A and B holding a pair output."""
    return {"input": Bank.from_attenuation(units["A"], attenuation_input),
            "A": Bank.from_attenuation(units["A"], attenuation_bank),
            "B": Bank.from_attenuation(units["B"], attenuation_bank)}


# The model's curves span what its residues reach. Bank B holds the first residue, up to about
# 0.39 V after a d1 of +-1; bank A holds the later ones, within about +-0.2 V, and a cubic over
# bank A's full SWEEP_RANGES misfit it by 0.4 mV rms at ss, which took the model's quiet INL from
# 0.62 to 0.85 LSB (design notes).
MODEL_RANGES = dict(SWEEP_RANGES, A={0: (-0.16, 0.16), 1: (0.04, 0.26), -1: (-0.26, -0.04)})


def fitted_curves(model, degrees=None, points=24):
    """The decoder's curves of a model, from its noise-free stages over each curve's range."""
    rows = sweep_rows(model.stages(), points, MODEL_RANGES)
    return stage.fit_curves(rows, degrees=degrees)


def decoded_error_lsb(x, decisions, curves):
    """Decoded voltage less the input, in LSB (not rounded to codes)."""
    return (stage.decode(decisions, curves) - x) / stage.LSB
