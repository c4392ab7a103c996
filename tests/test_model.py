"""Conversion model: bank and pair equations, noise figures and the parsing of its runs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import converter
import harness
import model_runs
import stage

CASES = ROOT / "tests" / "cases"
UNIT = 250e-15


def linear_pair(gain=2.05):
    vg = np.linspace(-0.45, 0.45, 901)
    return converter.Pair(vg, -gain * vg)


def equal_bank(att=0.9):
    return converter.Bank.from_attenuation(np.full((2, 4), UNIT), att)


@pytest.mark.parametrize("d", [-1, 0, 1])
@pytest.mark.parametrize("sampled", [-0.3, -0.05, 0.0, 0.12, 0.35])
def test_equal_bank_gives_att_times_subtraction(d, sampled):
    bank = equal_bank(0.9)
    assert bank.gate(sampled, d) == pytest.approx(0.9 * (d * stage.STEP - sampled), abs=1e-12)
    assert bank.attenuation() == pytest.approx(0.9)


def test_larger_unit_three_moves_the_plus_level_only():
    units = np.full((2, 4), UNIT)
    units[0, 2] *= 1.01                     # side p, unit 3 (high comparator)
    bank = converter.Bank(units, np.zeros(2))
    # d = +1: unit 3 of side p at vrefp, 0.2 V above the 0.70 V common mode it sampled
    side_p = (units[0] * (converter.pattern(1)[0] - 0.70)).sum() / units[0].sum()
    assert bank.gate(0.0, 1) == pytest.approx(side_p + 0.1, abs=1e-12)
    assert bank.gate(0.0, 1) > 0.2
    assert bank.gate(0.0, 0) != 0.0         # unit 3 sits at vrefm for d = 0


def test_pattern_is_hi_plus_lo_minus_one():
    for d in (-1, 0, 1):
        levels = converter.pattern(d)
        assert (levels[0].mean() - levels[1].mean()) == pytest.approx(0.2 * d)


def test_pair_interpolates_and_rejects_bad_sweeps():
    pair = linear_pair(2.0)
    assert pair(0.1) == pytest.approx(-0.2)
    assert pair.slope(0.0) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        pair(0.5)
    vg = np.linspace(-0.45, 0.45, 901)
    with pytest.raises(ValueError):
        converter.Pair(vg, 2.0 * vg)        # rising: the pair inverts
    out = -2.0 * vg
    out[400] = np.nan
    with pytest.raises(ValueError):
        converter.Pair(vg, out)
    with pytest.raises(ValueError):
        converter.Pair(vg[:50], -vg[:50])


def test_noise_free_model_decodes_its_own_curves():
    banks = {b: equal_bank(0.9) for b in stage.BANKS}
    model = converter.Converter(linear_pair(2.05), banks)
    assert model.small_signal_gain("B") == pytest.approx(0.9 * 2.05, rel=1e-6)
    curves = converter.fitted_curves(model)
    for x in np.linspace(-0.39, 0.39, 17):
        assert abs(converter.decoded_error_lsb(x, model.convert(float(x)), curves)) < 0.05


def test_ktc_of_one_picofarad():
    bank = converter.Bank.from_attenuation(np.full((2, 4), UNIT), 0.9)
    noise = converter.Noise.of({"A": bank, "B": bank}, amplifier=0.0, kelvin=300.0)
    assert noise.sampling["A"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12), rel=1e-9)
    assert noise.sampling["A"] == pytest.approx(91.0e-6, rel=0.01)
    # the input's kT/C, then each residue's sources over the gain before it
    sources = converter.Noise({"A": 1e-4, "B": 1e-4}, 2e-4, 0.0)
    later = (1e-4 ** 2 + 2e-4 ** 2) * sum(1.85 ** (-2 * k) for k in range(1, 15))
    assert sources.input_referred(1.85, 2.0) == pytest.approx(math.sqrt(1e-8 + later), rel=1e-9)
    doubled = converter.Noise({"A": 2e-4, "B": 2e-4}, 4e-4, 0.0)
    assert doubled.input_referred(1.85, 2.0) == pytest.approx(2 * sources.input_referred(1.85, 2.0), rel=1e-9)


def test_noise_moves_codes_and_repeats_with_its_seed():
    banks = {b: equal_bank(0.9) for b in stage.BANKS}
    noise = converter.Noise({"A": 2e-3, "B": 2e-3}, 2e-3, 0.0)
    first = converter.Converter(linear_pair(2.05), banks, noise=noise, seed=3)
    second = converter.Converter(linear_pair(2.05), banks, noise=noise, seed=3)
    inputs = np.linspace(-0.3, 0.3, 40)
    a = [first.convert(float(x)) for x in inputs]
    assert a == [second.convert(float(x)) for x in inputs]
    quiet = converter.Converter(linear_pair(2.05), banks)
    assert a != [quiet.convert(float(x)) for x in inputs]


def test_noise_totals_keeps_sources_that_add_up():
    total, sources = model_runs.noise_totals(CASES / "noise_totals.txt")
    assert total == pytest.approx(5e-4)
    assert set(sources) == {"n.xcore.x60.nr1_body thermal noise", "n.xcore.x60.nr1_end 1 resistance thermal noise",
                            "n.xcore.x3.nsg13_lv_nmos_flicker", "n.xcore.x3.nsg13_lv_nmos_idid"}
    assert sources["n.xcore.x60.nr1_body thermal noise"] == pytest.approx(3e-4)


@pytest.mark.parametrize("name", ["noise_totals_unbalanced.txt", "empty.csv", "no_such_file.txt"])
def test_noise_totals_fails_on_bad_files(name):
    with pytest.raises(harness.BenchError):
        model_runs.noise_totals(CASES / name)


HEADER = """* ss
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -40
"""


def test_mismatch_header_switches_five_sections(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    env = {"header": str(tmp_path / "header.spice"), "dir": tmp_path}
    text = model_runs.mismatch_header(env, seed=7).read_text()
    assert text.count("_mismatch") == 5
    assert "dio_ss\n" in text and "seed=7" in text
    assert model_runs.temperature(env) == pytest.approx(233.15)


def test_mismatch_header_fails_without_its_sections(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace(".lib /kit/cornerCAP.lib cap_wcs\n", ""))
    env = {"header": str(tmp_path / "header.spice"), "dir": tmp_path}
    with pytest.raises(harness.BenchError):
        model_runs.mismatch_header(env)
    (tmp_path / "header.spice").write_text(HEADER.replace("seed=1 ", ""))
    with pytest.raises(harness.BenchError):
        model_runs.mismatch_header(env)
