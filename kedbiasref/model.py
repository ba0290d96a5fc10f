import dataclasses
import math

import numpy as np
from scipy import constants, stats

from kedbiasref.measure import integrated_noise

T0_C = 27.0
T0_K = T0_C + constants.zero_Celsius
LN8 = math.log(8.0)

W_PTAT = 7.0 / 9.0   # summing copy over core mirror, PTAT side
W_CTAT = 9.0 / 8.0   # summing copy over core mirror, CTAT side
R1_SEGMENTS = 2
R1A_SEGMENTS = 25

DRIFT_LIMIT_PCT = 1.5
TEMPERATURES = np.arange(-40.0, 125.0 + 1e-9, 5.0)


class ModelError(ValueError):
    """Raised when the model's parameters are missing, garbled or unusable."""


def thermal_voltage(temperature_c):
    kelvin = np.asarray(temperature_c, dtype=float) + constants.zero_Celsius
    return constants.k * kelvin / constants.e


# PARAMETER TABLE
# One parameter a line, "name = value", as ngspice prints its figures.
# A comment takes a whole line, so that a stray "#" in a value fails.
PARAMETERS = {
    "r_segment_ohm": "unit rppd segment at 27 C",
    "r_tc1": "rppd first-order coefficient, 1/K",
    "r_tc2": "rppd second-order coefficient, 1/K^2",
    "ptat_gain": "1 + a_P, the PTAT term's scale on ln(8) VT",
    "ptat_offset_v": "flat offset added to ln(8) VT",
    "ptat_curvature": "difference of the two sides' VBE curvature exponents",
    "ctat_vg0_v": "extrapolated band gap of the VBE fit",
    "ctat_vbe0_v": "VBE at 27 C",
    "ctat_eta": "curvature exponent of the VBE fit",
    "weight_ptat_error_cold_pct": "PTAT summing weight error at -40 C",
    "weight_ptat_error_pct": "PTAT summing weight error at 27 C",
    "weight_ptat_error_hot_pct": "PTAT summing weight error at 125 C",
    "weight_ctat_error_cold_pct": "CTAT summing weight error at -40 C",
    "weight_ctat_error_pct": "CTAT summing weight error at 27 C",
    "weight_ctat_error_hot_pct": "CTAT summing weight error at 125 C",
}

PTAT_KEYS = ("ptat_gain", "ptat_offset_v", "ptat_curvature")
CTAT_KEYS = ("ctat_vg0_v", "ctat_vbe0_v", "ctat_eta")
WEIGHT_KEYS = tuple(key for key in PARAMETERS if key.startswith("weight_"))


def parse_table(text, source="table"):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value:
            raise ModelError(f"{source}: line {number} is not 'name = value'")
        if name not in PARAMETERS:
            raise ModelError(f"{source}: line {number}: unknown parameter {name!r}")
        if name in values:
            raise ModelError(f"{source}: line {number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{source}: line {number}: {name} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{source}: line {number}: {name} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    if values["r_segment_ohm"] <= 0.0:
        raise ModelError(f"{source}: r_segment_ohm must be positive")
    return values


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read: {error}") from None
    return parse_table(text, str(path))


def format_table(values):
    return "".join(f"{name} = {values[name]!r}\n" for name in PARAMETERS)


# EQUATIONS
def resistance(values, temperature_c, segments=1):
    """R(T) = n R0 (1 + tc1 dT + tc2 dT^2), dT from 27 C."""
    delta = np.asarray(temperature_c, dtype=float) - T0_C
    return segments * values["r_segment_ohm"] * (
        1.0 + values["r_tc1"] * delta + values["r_tc2"] * delta**2)


def ptat_voltage(values, temperature_c):
    """(1 + a_P) ln(8) VT + V_OS + d_eta VT ln(T/T0) across R1."""
    kelvin = np.asarray(temperature_c, dtype=float) + constants.zero_Celsius
    voltage = thermal_voltage(temperature_c)
    return (values["ptat_gain"] * LN8 * voltage + values["ptat_offset_v"]
            + values["ptat_curvature"] * voltage * np.log(kelvin / T0_K))


def vbe(values, temperature_c):
    """VBE(T) = VG0 - (VG0 - VBE0) T/T0 - (eta - 1) VT ln(T/T0)."""
    kelvin = np.asarray(temperature_c, dtype=float) + constants.zero_Celsius
    ratio = kelvin / T0_K
    return (values["ctat_vg0_v"]
            - (values["ctat_vg0_v"] - values["ctat_vbe0_v"]) * ratio
            - (values["ctat_eta"] - 1.0) * thermal_voltage(temperature_c) * np.log(ratio))


def ptat_current(values, temperature_c):
    return ptat_voltage(values, temperature_c) / resistance(values, temperature_c, R1_SEGMENTS)


def ctat_current(values, temperature_c):
    return vbe(values, temperature_c) / resistance(values, temperature_c, R1A_SEGMENTS)


def weight_error(values, term, temperature_c):
    """Weight error of one term, a parabola through -40, 27 and 125 C."""
    points = [values[f"weight_{term}_error_cold_pct"],
              values[f"weight_{term}_error_pct"],
              values[f"weight_{term}_error_hot_pct"]]
    coefficients = np.polyfit([-40.0, T0_C, 125.0], points, 2)
    return np.polyval(coefficients, np.asarray(temperature_c, dtype=float)) / 100.0


def output_current(values, temperature_c, weights=(W_PTAT, W_CTAT)):
    """w_P (1 + a) I_P + w_C (1 + b) I_C, at unit bank gain."""
    w_ptat, w_ctat = weights
    return (w_ptat * (1.0 + weight_error(values, "ptat", temperature_c))
            * ptat_current(values, temperature_c)
            + w_ctat * (1.0 + weight_error(values, "ctat", temperature_c))
            * ctat_current(values, temperature_c))


def drift_pct(values, temperature_c=TEMPERATURES, weights=(W_PTAT, W_CTAT)):
    current = output_current(values, temperature_c, weights)
    reference = output_current(values, T0_C, weights)
    return (current / reference - 1.0) * 100.0


def box_drift_pct(values, temperature_c=TEMPERATURES, weights=(W_PTAT, W_CTAT)):
    return float(np.max(np.abs(drift_pct(values, temperature_c, weights))))


# FITS TO BLOCK SIMULATIONS
def _checked(temperature_c, values, what, count):
    temperature_c = np.asarray(temperature_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperature_c.shape != values.shape or temperature_c.ndim != 1:
        raise ModelError(f"{what}: temperatures and values differ in shape")
    if temperature_c.size < count:
        raise ModelError(f"{what}: {temperature_c.size} points, at least {count} are needed")
    if not (np.all(np.isfinite(temperature_c)) and np.all(np.isfinite(values))):
        raise ModelError(f"{what}: NaN or infinite value")
    if np.any(values <= 0.0):
        raise ModelError(f"{what}: a value is not positive")
    return temperature_c, values


def fit_resistor(temperature_c, resistance_ohm):
    """R0, tc1 and tc2 from R(T) of one segment."""
    temperature_c, resistance_ohm = _checked(temperature_c, resistance_ohm, "rppd segment", 3)
    tc2, tc1, r0 = np.polyfit(temperature_c - T0_C, resistance_ohm, 2)
    return {"r_segment_ohm": float(r0), "r_tc1": float(tc1 / r0), "r_tc2": float(tc2 / r0)}


def fit_ptat(temperature_c, current, resistor):
    """Least squares of I_P R1(T) on ln(8) VT, a constant and VT ln(T/T0)."""
    temperature_c, current = _checked(temperature_c, current, "PTAT core", 3)
    voltage = current * resistance(resistor, temperature_c, R1_SEGMENTS)
    thermal = thermal_voltage(temperature_c)
    ratio = (temperature_c + constants.zero_Celsius) / T0_K
    design = np.column_stack([LN8 * thermal, np.ones_like(temperature_c), thermal * np.log(ratio)])
    (gain, offset, curvature), *_ = np.linalg.lstsq(design, voltage, rcond=None)
    return {"ptat_gain": float(gain), "ptat_offset_v": float(offset), "ptat_curvature": float(curvature)}


def fit_ctat(temperature_c, current, resistor):
    """Least squares of I_C R1a(T) on the three terms of VBE(T)."""
    temperature_c, current = _checked(temperature_c, current, "CTAT core", 3)
    voltage = current * resistance(resistor, temperature_c, R1A_SEGMENTS)
    ratio = (temperature_c + constants.zero_Celsius) / T0_K
    design = np.column_stack([1.0 - ratio, ratio, -thermal_voltage(temperature_c) * np.log(ratio)])
    (vg0, vbe0, eta_less_one), *_ = np.linalg.lstsq(design, voltage, rcond=None)
    return {"ctat_vg0_v": float(vg0), "ctat_vbe0_v": float(vbe0), "ctat_eta": float(eta_less_one + 1.0)}


def fit_error_pct(model_current, simulated_current):
    """Largest gap of a fitted curve from its simulation, % of the largest simulated value."""
    simulated_current = np.asarray(simulated_current, dtype=float)
    return float(np.max(np.abs(np.asarray(model_current) - simulated_current))
                 / np.abs(simulated_current).max() * 100.0)


def agreement_pct(values, temperature_c, simulated_current):
    """Largest gap between the model's drift and the transistors', % of the 27 C value."""
    temperature_c, simulated_current = _checked(temperature_c, simulated_current, "drift", 2)
    if not temperature_c.min() <= T0_C <= temperature_c.max():
        raise ModelError("drift: the sweep does not hold 27 C")
    reference = np.interp(T0_C, temperature_c, simulated_current)
    simulated = (simulated_current / reference - 1.0) * 100.0
    return float(np.max(np.abs(drift_pct(values, temperature_c) - simulated)))


# MISMATCH YIELD
def drift_yield(nominal, samples, draws=1000, seed=1, limit_pct=DRIFT_LIMIT_PCT):
    """Share of drawn parts within the drift limit.

    Each block's parameters are drawn from a normal distribution around the
    nominal set, with the covariance of that block's mismatch samples. The
    blocks hold separate devices, so their draws are independent.
    Returns (yield, drift of each draw in %).
    """
    if len(samples) < 3:
        raise ModelError(f"yield: {len(samples)} mismatch samples, at least 3 are needed")
    generator = np.random.default_rng(seed)
    drawn = {name: np.full(draws, value) for name, value in nominal.items()}
    for keys in (PTAT_KEYS, CTAT_KEYS, WEIGHT_KEYS):
        matrix = np.array([[sample[key] for key in keys] for sample in samples])
        covariance = np.atleast_2d(np.cov(matrix, rowvar=False))
        offsets = generator.multivariate_normal(np.zeros(len(keys)), covariance, size=draws,
                                                method="eigh")
        for column, key in enumerate(keys):
            drawn[key] = nominal[key] + offsets[:, column]
    temperature = TEMPERATURES[:, None]
    drift = drift_pct(drawn, temperature)
    box = np.max(np.abs(drift), axis=0)
    return float(np.mean(box <= limit_pct)), box


def yield_lower_bound(fraction, draws, confidence=0.95):
    """One-sided Clopper-Pearson lower bound of a yield from draws."""
    passed = round(fraction * draws)
    if passed == 0:
        return 0.0
    return float(stats.beta.ppf(1.0 - confidence, passed, draws - passed + 1))


# NOISE
def output_noise_density(frequency, ptat_density, ctat_density, mirror_density, stage_density):
    """Output density in A/rtHz from the block densities.

    The core densities are the currents of the PTAT and CTAT cores and reach
    the output through their weights. The summing mirror's and the output
    stage's own densities are already at the output, through mirrors of
    unit gain in low range. The four are uncorrelated.
    """
    arrays = [np.asarray(array, dtype=float)
              for array in (frequency, ptat_density, ctat_density, mirror_density, stage_density)]
    if len({array.shape for array in arrays}) != 1:
        raise ModelError("noise: the block densities are on different frequencies")
    frequency, ptat_density, ctat_density, mirror_density, stage_density = arrays
    return np.sqrt((W_PTAT * ptat_density)**2 + (W_CTAT * ctat_density)**2
                   + mirror_density**2 + stage_density**2)


def low_frequency_noise_na(frequency, density, low=0.1, high=10.0):
    return integrated_noise(frequency, density, low=low, high=high) * 1e9
