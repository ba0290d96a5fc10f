import math
from pathlib import Path

import numpy as np
import pytest

from kedbiasref import model
from kedbiasref.model_bench import BenchError, block_noise, expand, mismatch_header

CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN_27C = 300.15
VT_27C = BOLTZMANN_OVER_Q * KELVIN_27C
R_SEGMENT = 10e3


def balanced():
    """A PTAT and a CTAT term with no curvature, no resistor coefficient and slopes that cancel.

    I_P = ln(8) VT / (2 R) rises by I_P0 / T0 a kelvin. The CTAT term must
    fall by as much after its weight: w_C (VG0 - VBE0) / (T0 25 R) =
    w_P I_P0 / T0.
    """
    ptat_at_27 = math.log(8.0) * VT_27C / (2 * R_SEGMENT)
    vbe0 = 0.65
    vg0 = vbe0 + model.W_PTAT * ptat_at_27 * 25 * R_SEGMENT / model.W_CTAT
    values = dict.fromkeys(model.PARAMETERS, 0.0)
    values |= {"r_segment_ohm": R_SEGMENT, "ptat_gain": 1.0, "ctat_vg0_v": vg0,
               "ctat_vbe0_v": vbe0, "ctat_eta": 1.0}
    return values, ptat_at_27


# EQUATIONS

def test_balanced_terms_give_no_drift():
    values, _ = balanced()
    assert model.box_drift_pct(values) < 1e-12


def test_resistor_coefficient_drift_by_hand():
    """With the terms balanced, I(T) = I0 / (1 + tc1 dT), worst at 125 C (dT = 98 K)."""
    values, _ = balanced()
    values["r_tc1"] = 100e-6
    assert model.box_drift_pct(values) == pytest.approx((1 - 1 / 1.0098) * 100, rel=1e-9)
    values["r_tc1"] = 200e-6
    assert model.box_drift_pct(values) == pytest.approx((1 - 1 / 1.0196) * 100, rel=1e-9)


def test_resistor_coefficient_negative_worst_cold():
    """tc1 = -100 ppm/K: 1 / (1 + 0.0067) at -40 C against 1 / (1 - 0.0098) at 125 C."""
    values, _ = balanced()
    values["r_tc1"] = -100e-6
    assert model.box_drift_pct(values) == pytest.approx((1 / 0.9902 - 1) * 100, rel=1e-9)


def test_swapped_weights_drift_by_hand():
    """Swapped, the output's slope is I_P0 / T0 (w_C^2 - w_P^2) / w_C."""
    values, ptat_at_27 = balanced()
    ctat_at_27 = values["ctat_vbe0_v"] / (25 * R_SEGMENT)
    w_ptat, w_ctat = model.W_PTAT, model.W_CTAT
    slope = ptat_at_27 / KELVIN_27C * (w_ctat**2 - w_ptat**2) / w_ctat
    at_27 = w_ctat * ptat_at_27 + w_ptat * ctat_at_27
    drift = model.drift_pct(values, [-40.0, 125.0], weights=(w_ctat, w_ptat))
    assert drift[0] == pytest.approx(-67 * slope / at_27 * 100, rel=1e-9)
    assert drift[1] == pytest.approx(98 * slope / at_27 * 100, rel=1e-9)
    assert drift[1] > 0


def test_weight_error_tilts_by_hand():
    """1 % more PTAT weight adds 0.01 w_P I_P0 (T / T0 - 1) to a flat output."""
    values, ptat_at_27 = balanced()
    for key in ("weight_ptat_error_cold_pct", "weight_ptat_error_pct", "weight_ptat_error_hot_pct"):
        values[key] = 1.0
    ctat_at_27 = values["ctat_vbe0_v"] / (25 * R_SEGMENT)
    at_27 = 1.01 * model.W_PTAT * ptat_at_27 + model.W_CTAT * ctat_at_27
    expected = 0.01 * model.W_PTAT * ptat_at_27 * (98 / KELVIN_27C) / at_27 * 100
    assert model.drift_pct(values, [125.0])[0] == pytest.approx(expected, rel=1e-9)


def test_vbe_is_vbe0_at_27c_and_vg0_at_zero_kelvin():
    values, _ = balanced()
    values["ctat_eta"] = 4.0
    assert model.vbe(values, 27.0) == pytest.approx(values["ctat_vbe0_v"], abs=1e-15)
    assert model.vbe(values, -273.15 + 1e-9) == pytest.approx(values["ctat_vg0_v"], abs=1e-6)


# FITS

def test_fit_resistor_recovers_coefficients():
    temperature = np.arange(-40.0, 126.0, 5.0)
    delta = temperature - 27.0
    fit = model.fit_resistor(temperature, 5e3 * (1 + 150e-6 * delta + 4e-7 * delta**2))
    assert fit["r_segment_ohm"] == pytest.approx(5e3, rel=1e-12)
    assert fit["r_tc1"] == pytest.approx(150e-6, rel=1e-9)
    assert fit["r_tc2"] == pytest.approx(4e-7, rel=1e-9)


def test_fit_ptat_and_ctat_recover_their_terms():
    temperature = np.arange(-40.0, 126.0, 5.0)
    truth, _ = balanced()
    truth |= {"r_tc1": 150e-6, "r_tc2": 4e-7, "ptat_gain": 1.08, "ptat_offset_v": -3e-3,
              "ptat_curvature": 0.26, "ctat_eta": 3.5}
    resistor = {key: truth[key] for key in ("r_segment_ohm", "r_tc1", "r_tc2")}
    ptat = model.fit_ptat(temperature, model.ptat_current(truth, temperature), resistor)
    ctat = model.fit_ctat(temperature, model.ctat_current(truth, temperature), resistor)
    for key, value in (ptat | ctat).items():
        assert value == pytest.approx(truth[key], rel=1e-9, abs=1e-12)


def test_agreement_is_worst_gap_in_either_order():
    values, _ = balanced()
    temperature = np.array([-40.0, 27.0, 125.0])
    assert model.agreement_pct(values, temperature, [1.002, 1.0, 0.999]) == pytest.approx(0.2, rel=1e-9)
    assert model.agreement_pct(values, temperature, [0.999, 1.0, 1.002]) == pytest.approx(0.2, rel=1e-9)


def test_agreement_needs_27c_inside():
    values, _ = balanced()
    with pytest.raises(model.ModelError, match="27 C"):
        model.agreement_pct(values, [40.0, 125.0], [1.0, 1.0])


def test_fit_error_factor_of_two():
    assert model.fit_error_pct([2.0, 2.0], [1.0, 1.0]) == pytest.approx(100.0)


# YIELD

def test_yield_without_spread_follows_nominal():
    values, _ = balanced()
    samples = [values] * 5
    assert model.drift_yield(values, samples)[0] == 1.0
    values["r_tc1"] = 200e-6
    assert model.drift_yield(values, [values] * 5)[0] == 0.0


def test_yield_of_a_known_spread():
    """A PTAT gain spread tilts the output. Half the draws then lie past the
    gain at which the box drift reaches 1.5 %, on either side."""
    values, _ = balanced()
    generator = np.random.default_rng(7)
    samples = []
    for gain in 1.0 + generator.normal(0.0, 0.05, 200):
        sample = dict(values)
        sample["ptat_gain"] = gain
        samples.append(sample)
    share, box = model.drift_yield(values, samples, draws=4000, seed=3)
    # The box drift is 1.5 % at a gain step of about 3.8 % up or 3.7 % down
    # (found by bisection below), so the yield is P(|N(0, sigma)| < 3.75 %).
    edges = []
    for sign in (1, -1):
        low, high = 0.0, 0.2
        for _ in range(60):
            middle = (low + high) / 2
            probe = dict(values, ptat_gain=1.0 + sign * middle)
            low, high = (middle, high) if model.box_drift_pct(probe) < 1.5 else (low, middle)
        edges.append(low)
    sigma = np.std([sample["ptat_gain"] for sample in samples], ddof=1)
    from scipy.stats import norm
    expected = norm.cdf(edges[0] / sigma) - norm.cdf(-edges[1] / sigma)
    assert share == pytest.approx(expected, abs=0.03)
    assert box.shape == (4000,)


def test_yield_needs_samples():
    values, _ = balanced()
    with pytest.raises(model.ModelError, match="mismatch samples"):
        model.drift_yield(values, [values])


def test_yield_lower_bound_all_pass():
    assert model.yield_lower_bound(1.0, 1000) == pytest.approx(0.05 ** (1 / 1000), rel=1e-9)


# NOISE

def test_output_density_weights_each_core():
    frequency = np.array([0.1, 1.0, 10.0])
    density = model.output_noise_density(frequency, [9.0] * 3, [8.0] * 3, [0.0] * 3, [0.0] * 3)
    assert density == pytest.approx([math.hypot(7.0, 9.0)] * 3, rel=1e-12)
    density = model.output_noise_density(frequency, [0.0] * 3, [0.0] * 3, [3.0] * 3, [4.0] * 3)
    assert density == pytest.approx([5.0] * 3, rel=1e-12)


def test_output_density_on_other_frequencies_fails():
    with pytest.raises(model.ModelError, match="different frequencies"):
        model.output_noise_density([1.0, 10.0], [1.0] * 2, [1.0] * 2, [1.0] * 2, [1.0] * 3)


def test_low_frequency_noise_of_flicker():
    """S = K / f integrates to K ln(100) from 0.1 to 10 Hz."""
    frequency = np.logspace(-1, 1, 21)
    density = np.sqrt(1e-20 / frequency)
    expected = math.sqrt(1e-20 * math.log(100.0)) * 1e9
    assert model.low_frequency_noise_na(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_block_noise_keeps_the_instance():
    frequency, density = block_noise(CASES / "model_noise_ascii_raw.txt")
    assert frequency == pytest.approx([1.0, 10.0])
    assert density == pytest.approx([5.0, 0.5], rel=1e-12)


def test_block_noise_that_does_not_add_up_fails():
    with pytest.raises(BenchError, match="add up"):
        block_noise(CASES / "model_noise_short_ascii_raw.txt")


# PARAMETER TABLE

def test_table_round_trip():
    values, _ = balanced()
    assert model.parse_table(model.format_table(values)) == values


def test_missing_table_fails():
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_table(CASES / "no_such_table.txt")


def test_table_missing_a_parameter_fails():
    with pytest.raises(model.ModelError, match="missing ctat_eta"):
        model.read_table(CASES / "model_missing.txt")


def test_garbled_table_fails():
    with pytest.raises(model.ModelError, match="line 5: ptat_offset_v is not a number"):
        model.read_table(CASES / "model_garbled.txt")


def test_unknown_parameter_fails():
    with pytest.raises(model.ModelError, match="unknown parameter"):
        model.parse_table("r_segment_ohn = 5e3\n")


def test_repeated_parameter_fails():
    values, _ = balanced()
    with pytest.raises(model.ModelError, match="given twice"):
        model.parse_table(model.format_table(values) + "ptat_gain = 1\n")


# BENCH TEXT

def test_mismatch_header_swaps_five_sections_and_the_seed():
    header = (CASES / "model_header.spice").read_text()
    text = mismatch_header(header, 7)
    assert text.count("_mismatch") == 5
    assert "dio_tt_mismatch" not in text
    assert ".option seed=7 reltol=1e-4" in text


def test_mismatch_header_without_sections_fails():
    with pytest.raises(BenchError, match="0 of the five"):
        mismatch_header(".option seed=1\n", 2)


def test_expand_leaves_out_supplied_blocks(tmp_path):
    (tmp_path / "block.sp").write_text(".subckt block a b\nR1 a b 1k\n.ends block\n")
    (tmp_path / "top.sp").write_text(".include block.sp\n.subckt top a\nXb a 0 block\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title\n.include top.sp\nXt n top\n")
    lines = expand(tmp_path / "deck.sp", {"block"})
    assert ".subckt top a" in lines
    assert not any("subckt block" in line for line in lines)
    assert len(expand(tmp_path / "deck.sp", set())) == 8
