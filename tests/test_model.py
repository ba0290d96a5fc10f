import math
from pathlib import Path

import numpy as np
import pytest

from kedbiasref import model
from kedbiasref.model_bench import (BenchError, block_noise, drift_at_code, expand, figure,
                                    mismatch_header)

CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN_27C = 300.15
VT_27C = BOLTZMANN_OVER_Q * KELVIN_27C
R_SEGMENT = 10e3
CURV_WEIGHT_KEYS = ("weight_curv_error_cold_pct", "weight_curv_error_pct", "weight_curv_error_hot_pct")


def balanced():
    """A PTAT and a CTAT term with no curvature, no resistor coefficient and slopes that cancel.

    I_P = ln(8) VT / (2 R) rises by I_P0 / T0 a kelvin. The CTAT term must
    fall by as much after its weight: w_N (VG0 - VBE0) / (T0 25 R) =
    w_P I_P0 / T0. The curvature copy is switched off by a weight error of
    -100 %; its core is the design's, A_eff = 3 (6/9) / (6/8).
    """
    ptat_at_27 = math.log(8.0) * VT_27C / (2 * R_SEGMENT)
    vbe0 = 0.65
    vg0 = vbe0 + model.W_PTAT * ptat_at_27 * 25 * R_SEGMENT / model.W_CTAT
    values = dict.fromkeys(model.PARAMETERS, 0.0)
    values |= {"r_segment_ohm": R_SEGMENT, "ptat_gain": 1.0, "ctat_vg0_v": vg0,
               "ctat_vbe0_v": vbe0, "ctat_eta": 1.0, "stage_gain": 1.0,
               "curv_gain": 1.0, "curv_area": 8.0 / 3.0}
    values |= dict.fromkeys(CURV_WEIGHT_KEYS, -100.0)
    values |= ideal_trim(0.236)
    return values, ptat_at_27


def ideal_trim(step_pct):
    """A trim step flat over temperature and no unit errors."""
    values = {key: 0.0 for key in model.PARAMETERS if key.startswith("trim_unit")}
    return values | {"trim_step_cold_pct": step_pct, "trim_step_pct": step_pct,
                     "trim_step_hot_pct": step_pct}


def at_target(values, code_position, target=10e-6):
    """values with the stage gain set so that k = 1 + code_position Delta meets the target."""
    reference = model.output_current(values, 27.0)
    step = values["trim_step_pct"] / 100
    return dict(values, stage_gain=target / (reference * (1 + code_position * step)))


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
    drift = model.drift_pct(values, [-40.0, 125.0], weights=(w_ctat, w_ptat, 0.0))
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


def test_agreement_reads_a_sweep_run_from_hot_to_cold():
    values, _ = balanced()
    temperature = np.array([125.0, 35.0, 20.0, -40.0])
    current = np.array([1.003, 1.0, 1.0, 0.998])
    assert model.agreement_pct(values, temperature, current) == pytest.approx(0.3, rel=1e-9)
    assert model.agreement_pct(values, temperature[::-1], current[::-1]) == pytest.approx(0.3, rel=1e-9)


def test_agreement_needs_27c_inside():
    values, _ = balanced()
    with pytest.raises(model.ModelError, match="27 C"):
        model.agreement_pct(values, [40.0, 125.0], [1.0, 1.0])


def test_fit_error_factor_of_two():
    assert model.fit_error_pct([2.0, 2.0], [1.0, 1.0]) == pytest.approx(100.0)


# CURVATURE TERM

def with_curvature():
    """The balanced terms with the curvature copy on and a core near the schematic's."""
    values, _ = balanced()
    values |= dict.fromkeys(CURV_WEIGHT_KEYS, 0.0)
    return values | {"curv_gain": 1.2, "curv_area": 2.0, "curv_offset_v": 4.8e-3}


def test_curvature_current_solves_its_equation():
    values = with_curvature()
    temperature = np.array([-40.0, 27.0, 125.0])
    current = model.curvature_current(values, temperature)
    ptat = model.ptat_current(values, temperature)
    ctat = model.ctat_current(values, temperature)
    ratio = (ptat + current / (6 / 9)) / (ctat + current / (6 / 8))
    voltage = 1.2 * BOLTZMANN_OVER_Q * (temperature + 273.15) * np.log(2.0 * ratio) + 4.8e-3
    assert current * model.R_C_SEGMENTS * R_SEGMENT == pytest.approx(voltage, rel=1e-12)
    assert np.all(np.diff(current) > 0)


def test_fit_curvature_recovers_its_terms():
    temperature = np.arange(-40.0, 126.0, 5.0)
    truth = with_curvature() | {"r_tc1": 150e-6, "r_tc2": 4e-7}
    resistor = {key: truth[key] for key in ("r_segment_ohm", "r_tc1", "r_tc2")}
    copy = model.W_CURV * model.curvature_current(truth, temperature)
    fit = model.fit_curvature(temperature, copy, model.ptat_current(truth, temperature),
                              model.ctat_current(truth, temperature), resistor)
    for key, value in fit.items():
        assert value == pytest.approx(truth[key], rel=1e-9), key


def test_fit_curvature_of_a_falling_copy_fails():
    temperature = np.arange(-40.0, 126.0, 5.0)
    truth = with_curvature() | {"curv_gain": -0.5, "curv_offset_v": 0.05}
    resistor = {key: truth[key] for key in ("r_segment_ohm", "r_tc1", "r_tc2")}
    copy = model.W_CURV * model.curvature_current(truth, temperature)
    with pytest.raises(model.ModelError, match="does not follow"):
        model.fit_curvature(temperature, copy, model.ptat_current(truth, temperature),
                            model.ctat_current(truth, temperature), resistor)


def test_curvature_weight_error_adds_its_share():
    """1 % more curvature weight adds 0.01 w_C I_C(T) to the output."""
    values = with_curvature()
    raised = values | dict.fromkeys(CURV_WEIGHT_KEYS, 1.0)
    temperature = np.array([-40.0, 27.0, 125.0])
    added = model.output_current(raised, temperature) - model.output_current(values, temperature)
    expected = 0.01 * model.W_CURV * model.curvature_current(values, temperature)
    assert added == pytest.approx(expected, rel=1e-9)


def test_curvature_sensitivity_against_a_step():
    """A step of 1e-6 in ptat_gain scales I_P by as much; the same step in
    both VBE terms scales I_N, since eta = 1."""
    values = with_curvature()
    step = 1e-6
    ptat, ctat = model.curvature_sensitivity(values)
    base = model.curvature_current(values, 27.0)
    moved = model.curvature_current(values | {"ptat_gain": 1.0 + step}, 27.0)
    assert (moved - base) / (step * model.ptat_current(values, 27.0)) == pytest.approx(ptat, rel=1e-4)
    scaled = values | {"ctat_vg0_v": values["ctat_vg0_v"] * (1 + step),
                       "ctat_vbe0_v": values["ctat_vbe0_v"] * (1 + step)}
    moved = model.curvature_current(scaled, 27.0)
    assert (moved - base) / (step * model.ctat_current(values, 27.0)) == pytest.approx(ctat, rel=1e-4)
    assert ptat > 0 > ctat
    gains = model.noise_gains(values)
    assert gains == pytest.approx((model.W_PTAT + 2 * ptat, model.W_CTAT + 2 * ctat), rel=1e-12)


def test_bow_of_tc2_alone_by_hand():
    """With the terms balanced, I(T) = I0 / (1 + tc2 dT^2) and the whole bow is tc2's."""
    values, _ = balanced()
    values["r_tc2"] = 4e-7
    drift = {temperature: (1 / (1 + 4e-7 * (temperature - 27) ** 2) - 1) * 100
             for temperature in (-40.0, 42.5, 125.0)}
    expected = drift[42.5] - (drift[-40.0] + drift[125.0]) / 2
    parts = model.bow_parts(values)
    assert parts["bow_pct"] == pytest.approx(expected, rel=1e-9)
    assert parts["bow_tc2_pct"] == pytest.approx(expected, rel=1e-9)
    for key in ("bow_vbe_pct", "bow_correction_pct", "bow_rest_pct"):
        assert parts[key] == pytest.approx(0.0, abs=1e-12), key


def test_bow_ignores_a_tilt():
    values, _ = balanced()
    values |= {"weight_ptat_error_cold_pct": 1.0, "weight_ptat_error_pct": 1.0,
               "weight_ptat_error_hot_pct": 1.0}
    assert model.box_drift_pct(values) > 0.01
    assert model.bow_pct(values) == pytest.approx(0.0, abs=1e-12)


def test_fitted_table_shares_of_the_bow():
    """The table that the model bench fitted at typical from the extracted
    blocks: the curvature term takes out the bow that tc2 and VBE curvature
    put in."""
    values = model.read_table(CASES / "model_parameters.txt")
    parts = model.bow_parts(values)
    assert parts["bow_tc2_pct"] > 0.1
    assert parts["bow_vbe_pct"] > 0.1
    assert parts["bow_correction_pct"] < -0.5
    assert abs(parts["bow_pct"]) < 0.05
    assert model.box_drift_pct(values) < 0.3
    ptat_gain, ctat_gain = model.noise_gains(values)
    assert ptat_gain > model.W_PTAT and ctat_gain < model.W_CTAT


def test_sum_mirror_without_the_curvature_weight_fails():
    with pytest.raises(BenchError, match="sum_mirror printed no weight_curv_error_pct"):
        figure({"weight_ptat_error_pct": 0.0}, "weight_curv_error_pct", "sum_mirror")


# TRIM

def test_ideal_units_give_the_line():
    values, _ = balanced()
    codes = np.arange(-64, 64)
    for temperature in (-40.0, 27.0, 125.0):
        assert model.trim_factor(values, codes, temperature) == pytest.approx(
            1 + codes * 0.00236, rel=1e-12)


def test_unit_6_error_moves_the_carry_step():
    """c = -1 holds units 0 to 5 (63 steps), c = 0 the 64 unit alone:
    k(0) - k(-1) = Delta (64 (1 + e_6) - 63) = Delta (1 + 64 e_6)."""
    values, _ = balanced()
    for error_pct, steps in ((1.0, 1.64), (-1.0, 0.36)):
        values["trim_unit6_error_pct"] = error_pct
        values["trim_unit6_error_cold_pct"] = error_pct
        values["trim_unit6_error_hot_pct"] = error_pct
        assert model.trim_factor(values, 0) == 1.0
        step = model.trim_factor(values, 0) - model.trim_factor(values, -1)
        assert step == pytest.approx(steps * 0.00236, rel=1e-9)
        # the codes on one side of the carry keep their ideal steps
        step = model.trim_factor(values, -1) - model.trim_factor(values, -2)
        assert step == pytest.approx(0.00236, rel=1e-9)
        assert model.trim_factor(values, 63) == pytest.approx(1 + 63 * 0.00236, rel=1e-12)


def test_unit_0_error_moves_odd_codes_only():
    values, _ = balanced()
    values["trim_unit0_error_pct"] = 10.0
    assert model.trim_factor(values, -63) == pytest.approx(1 - 64 * 0.00236 + 1.1 * 0.00236)
    assert model.trim_factor(values, -62) == pytest.approx(1 - 62 * 0.00236, rel=1e-12)


def test_code_outside_the_range_fails():
    values, _ = balanced()
    for code in (64, -65, 1.5):
        with pytest.raises(model.ModelError, match="-64 to \\+63"):
            model.trim_factor(values, code)


def test_trim_search_picks_the_nearer_neighbour():
    values, _ = balanced()
    step = 0.00236
    for position, code in ((2.6, 3), (2.4, 2), (-5.3, -5), (-5.7, -6)):
        found, error = model.trim_search(at_target(values, position))
        assert found == code
        assert error == pytest.approx(((1 + code * step) / (1 + position * step) - 1) * 100,
                                      rel=1e-9)


def test_trim_search_follows_the_unit_weights():
    """With e_6 = +5 %, k(-1) = 1 - 4.2 Delta and k(-2) = 1 - 5.2 Delta.
    A target at 1 - 2.2 Delta lies 2.0 Delta above k(-1) and 2.2 Delta below
    k(0); the ideal line would put it nearer -2 than 0 as well, but its
    nearest is -1 on the unit weights."""
    values, _ = balanced()
    values |= {"trim_unit6_error_cold_pct": 5.0, "trim_unit6_error_pct": 5.0,
               "trim_unit6_error_hot_pct": 5.0}
    found, error = model.trim_search(at_target(values, -2.2))
    assert found == -1
    assert error == pytest.approx(((1 - 4.2 * 0.00236) / (1 - 2.2 * 0.00236) - 1) * 100,
                                  rel=1e-9)


def test_trim_search_of_drawn_parts():
    values, _ = balanced()
    gains = [at_target(values, position)["stage_gain"] for position in (2.6, -5.7, 0.0)]
    codes, errors = model.trim_search(dict(values, stage_gain=np.array(gains)))
    assert codes.tolist() == [3, -6, 0]
    assert errors[2] == pytest.approx(0.0, abs=1e-12)


def test_trim_reach_of_ideal_units():
    values, _ = balanced()
    low, high = model.trim_reach(values)
    assert low == pytest.approx(10e-6 / (1 + 63 * 0.00236), rel=1e-12)
    assert high == pytest.approx(10e-6 / (1 - 64 * 0.00236), rel=1e-12)


def test_trimmed_current_is_gain_times_reference_times_k():
    values, _ = balanced()
    values["stage_gain"] = 0.98
    expected = 0.98 * model.output_current(values, 27.0) * (1 + 10 * 0.00236)
    assert model.trimmed_current(values, 10) == pytest.approx(expected, rel=1e-12)
    assert model.untrimmed_current(values) == pytest.approx(expected / (1 + 10 * 0.00236))


def test_drift_at_a_code_by_hand():
    """Flat I_REF, Delta 0.2 % at 27 C and 0.22 % at -40 and 125 C: at c = +63
    the drift is (1 + 63 x 0.0022) / (1 + 63 x 0.002) - 1; at c = -64 it
    falls, by (1 - 64 x 0.0022) / (1 - 64 x 0.002) - 1; c = 0 stays flat."""
    values, _ = balanced()
    values |= {"trim_step_cold_pct": 0.22, "trim_step_pct": 0.2, "trim_step_hot_pct": 0.22}
    high = ((1 + 63 * 0.0022) / (1 + 63 * 0.002) - 1) * 100
    low = ((1 - 64 * 0.0022) / (1 - 64 * 0.002) - 1) * 100
    assert model.box_drift_pct(values, code=63) == pytest.approx(high, rel=1e-9)
    assert model.box_drift_pct(values, code=-64) == pytest.approx(-low, rel=1e-9)
    assert model.drift_pct(values, [125.0], code=-64)[0] < 0
    assert model.box_drift_pct(values, code=0) < 1e-12


def trim_currents(values, temperature, reference=10e-6):
    return [reference * model.trim_factor(values, code, temperature)
            for code in model.TRIM_FIT_CODES]


def test_fit_trim_recovers_the_units():
    truth, _ = balanced()
    truth |= {"trim_step_cold_pct": 0.25, "trim_step_pct": 0.236, "trim_step_hot_pct": 0.22}
    # Delta is the mean step, so the errors must hold sum 2^k e_k = 0: e_6 takes up the rest.
    errors = [0.8, -1.2, 0.5, 2.0, -0.7, 1.1]
    errors.append(-sum(2**unit * error for unit, error in enumerate(errors)) / 64)
    for unit, error in zip(model.TRIM_UNITS, errors):
        truth[f"trim_unit{unit}_error_pct"] = error
        truth[f"trim_unit{unit}_error_cold_pct"] = 2 * error
        truth[f"trim_unit{unit}_error_hot_pct"] = -error
    currents = [trim_currents(truth, temperature) for temperature in (-40.0, 27.0, 125.0)]
    fit = model.fit_trim(model.TRIM_FIT_CODES, *currents)
    assert len(fit) == 24
    for key, value in fit.items():
        assert value == pytest.approx(truth[key], abs=1e-9), key


def test_fit_trim_by_hand():
    """Units of 1, 2, ..., 64 nA on 900 nA at c = -64, with unit 6 at 66 nA:
    I(0) = 966 nA, Delta = 129 / (127 x 966), e_6 = 66 / (64 Delta 966) - 1."""
    units = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 66.0]
    current = [900.0] + [900.0 + unit for unit in units]
    step, errors = model.fit_trim_units(model.TRIM_FIT_CODES, current)
    assert step == pytest.approx(129 / (127 * 966) * 100, rel=1e-12)
    assert errors[6] == pytest.approx((66 / (64 * 129 / 127) - 1) * 100, rel=1e-12)
    assert errors[0] == pytest.approx((127 / 129 - 1) * 100, rel=1e-12)


def test_fit_trim_needs_its_codes():
    current = [900.0, 901, 902, 904, 908, 916, 932, 964]
    with pytest.raises(model.ModelError, match="codes must hold"):
        model.fit_trim_units([-64, -63, -62, -60, -56, -48, -32, 1], current)
    with pytest.raises(model.ModelError, match="adds no current"):
        model.fit_trim_units(model.TRIM_FIT_CODES, [900.0] * 8)
    with pytest.raises(model.ModelError, match="positive and finite"):
        model.fit_trim_units(model.TRIM_FIT_CODES, current[:-1] + [float("nan")])


def test_trim_fit_error_at_63():
    """An I(+63) 0.1 % of I(0) above the sum of the units reads 0.1 %."""
    values, _ = balanced()
    codes = list(model.TRIM_FIT_CODES) + [63]
    currents = []
    for temperature in (-40.0, 27.0, 125.0):
        currents.append(trim_currents(values, temperature) + [10e-6 * (1 + 63 * 0.00236)])
    assert model.trim_fit_error_pct(values, codes, *currents) == pytest.approx(0.0, abs=1e-9)
    currents[2][-1] += 10e-6 * 0.001
    assert model.trim_fit_error_pct(values, codes, *currents) == pytest.approx(0.1, rel=1e-6)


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


def test_trimmed_yield_without_spread_follows_nominal():
    """The nominal part sits 0.4 steps from code 3: an error near 0.094 %."""
    values, _ = balanced()
    values = at_target(values, 2.6)
    assert model.trimmed_yield(values, [values] * 5)[0] == 1.0
    assert model.trimmed_yield(values, [values] * 5, limit_pct=0.09)[0] == 0.0


def test_trimmed_yield_of_a_known_share():
    """A 2 % spread of the stage gain spans some 13 steps of 0.15 %, well
    inside the reach of 64 steps, so the trimmed error is near uniform
    within half a step: 0.03 % of limit passes 0.03 / 0.075 = 40 % of the
    parts."""
    values, _ = balanced()
    values |= ideal_trim(0.15)
    values = at_target(values, 0.0)
    generator = np.random.default_rng(5)
    samples = [dict(values, stage_gain=gain)
               for gain in values["stage_gain"] * (1 + generator.normal(0.0, 0.02, 200))]
    share, error = model.trimmed_yield(values, samples, draws=4000, seed=3, limit_pct=0.03)
    assert share == pytest.approx(0.4, abs=0.03)
    assert np.max(np.abs(error)) == pytest.approx(0.075, abs=0.005)
    assert error.shape == (4000,)


def test_drift_yield_draws_do_not_move_with_the_trim():
    """The stage and trim parameters are drawn last, so a trim spread leaves
    the drift draws as they were."""
    values, _ = balanced()
    generator = np.random.default_rng(7)
    samples = [dict(values, ptat_gain=gain) for gain in 1.0 + generator.normal(0.0, 0.05, 20)]
    _, before = model.drift_yield(values, samples, draws=200, seed=3)
    samples = [dict(sample, stage_gain=1 + 0.01 * index, trim_step_pct=0.236 + 0.001 * index)
               for index, sample in enumerate(samples)]
    _, after = model.drift_yield(values, samples, draws=200, seed=3)
    assert after == pytest.approx(before, rel=1e-12)


def test_yield_lower_bound_all_pass():
    assert model.yield_lower_bound(1.0, 1000) == pytest.approx(0.05 ** (1 / 1000), rel=1e-9)


# NOISE

def test_output_density_weights_each_core():
    frequency = np.array([0.1, 1.0, 10.0])
    density = model.output_noise_density(frequency, [9.0] * 3, [8.0] * 3, [0.0] * 3, [0.0] * 3)
    assert density == pytest.approx([math.hypot(4.0, 10.5)] * 3, rel=1e-12)
    density = model.output_noise_density(frequency, [1.0] * 3, [1.0] * 3, [0.0] * 3, [0.0] * 3,
                                         gains=(0.6, 0.8))
    assert density == pytest.approx([1.0] * 3, rel=1e-12)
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


def test_table_missing_a_trim_parameter_fails():
    with pytest.raises(model.ModelError, match="missing trim_unit3_error_hot_pct$"):
        model.read_table(CASES / "model_trim_missing.txt")


def test_garbled_trim_parameter_fails():
    with pytest.raises(model.ModelError, match="line 18: trim_step_pct is not a number"):
        model.read_table(CASES / "model_trim_garbled.txt")


def test_table_of_the_trim_round_trip():
    values, _ = balanced()
    values |= {"trim_unit2_error_cold_pct": -1.25, "stage_gain": 0.9987}
    assert model.parse_table(model.format_table(values)) == values


def test_trim_step_not_positive_fails():
    values, _ = balanced()
    values["trim_step_hot_pct"] = -0.236
    with pytest.raises(model.ModelError, match="trim_step_hot_pct must be positive"):
        model.parse_table(model.format_table(values))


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


def test_drift_deck_at_a_code(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    text = drift_at_code(tmp_path / "header.spice", tmp_path / "netlist.spice", -64)
    assert text.count(".param trim=-64\n") == 1
    assert ".param trim=0" not in text
    assert "code={trim}" in text


def test_expand_leaves_out_supplied_blocks(tmp_path):
    (tmp_path / "block.sp").write_text(".subckt block a b\nR1 a b 1k\n.ends block\n")
    (tmp_path / "top.sp").write_text(".include block.sp\n.subckt top a\nXb a 0 block\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title\n.include top.sp\nXt n top\n")
    lines = expand(tmp_path / "deck.sp", {"block"})
    assert ".subckt top a" in lines
    assert not any("subckt block" in line for line in lines)
    assert len(expand(tmp_path / "deck.sp", set())) == 8
