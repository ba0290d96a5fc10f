import dataclasses
import math

import numpy as np
from scipy import constants, stats

from kedbiasref.measure import integrated_noise

T0_C = 27.0
T0_K = T0_C + constants.zero_Celsius
LN8 = math.log(8.0)

W_PTAT = 4.0 / 9.0    # summing copy over core mirror, PTAT side
W_CTAT = 10.5 / 8.0   # summing copy over core mirror, CTAT side
W_CURV = 2.0          # summing copy over the curvature loop's unit
WEIGHTS = (W_PTAT, W_CTAT, W_CURV)
R1_SEGMENTS = 2
R1A_SEGMENTS = 25
R_C_SEGMENTS = 10
CURV_SHARE_PTAT = 6.0 / 9.0   # I_P' / I_P, the copy that feeds QD
CURV_SHARE_CTAT = 6.0 / 8.0   # I_N' / I_N, the copy that feeds QR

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
    "curv_gain": "1 + a_C, the curvature term's scale on VT ln(A_eff I_P / I_N)",
    "curv_area": "A_eff, the diode ratio on I_P / I_N, copies included",
    "curv_offset_v": "flat offset added to the curvature term's voltage",
    "weight_ptat_error_cold_pct": "PTAT summing weight error at -40 C",
    "weight_ptat_error_pct": "PTAT summing weight error at 27 C",
    "weight_ptat_error_hot_pct": "PTAT summing weight error at 125 C",
    "weight_ctat_error_cold_pct": "CTAT summing weight error at -40 C",
    "weight_ctat_error_pct": "CTAT summing weight error at 27 C",
    "weight_ctat_error_hot_pct": "CTAT summing weight error at 125 C",
    "weight_curv_error_cold_pct": "curvature summing weight error at -40 C",
    "weight_curv_error_pct": "curvature summing weight error at 27 C",
    "weight_curv_error_hot_pct": "curvature summing weight error at 125 C",
    "stage_gain": "I_OUT(0) over the current sunk from PGO, at 27 C",
    "trim_step_cold_pct": "trim step Delta at -40 C, % of I_OUT(0)",
    "trim_step_pct": "trim step Delta at 27 C, % of I_OUT(0)",
    "trim_step_hot_pct": "trim step Delta at 125 C, % of I_OUT(0)",
}
TRIM_UNITS = range(7)   # unit k carries 2^k steps
PARAMETERS |= {
    f"trim_unit{unit}_error{suffix}_pct": f"trim unit {unit} error at {where}, % of 2^{unit} Delta"
    for unit in reversed(TRIM_UNITS)
    for suffix, where in (("_cold", "-40 C"), ("", "27 C"), ("_hot", "125 C"))}

PTAT_KEYS = ("ptat_gain", "ptat_offset_v", "ptat_curvature")
CTAT_KEYS = ("ctat_vg0_v", "ctat_vbe0_v", "ctat_eta")
CURV_KEYS = ("curv_gain", "curv_area", "curv_offset_v")
WEIGHT_KEYS = tuple(key for key in PARAMETERS if key.startswith("weight_"))
STAGE_KEYS = ("stage_gain",) + tuple(key for key in PARAMETERS if key.startswith("trim_"))

TRIM_CODES = np.arange(-64, 64)
TRIM_OFFSET = 64          # the units are offset binary, u = c + 64
TRIM_TARGET = 10e-6
TRIM_LIMIT_PCT = 0.3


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
    for name in ("r_segment_ohm", "curv_area", "stage_gain", "trim_step_cold_pct", "trim_step_pct",
                 "trim_step_hot_pct"):
        if values[name] <= 0.0:
            raise ModelError(f"{source}: {name} must be positive")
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


def curvature_current(values, temperature_c):
    """I_C = [(1 + a_C) VT ln(A_eff (I_P + I_C / s_P) / (I_N + I_C / s_N)) + V_OS] / R_C.

    I_C also runs through both diode groups, on top of the copies s_P I_P
    and s_N I_N, so the equation is solved by fixed-point iteration. The
    loop gain of I_C on itself is under 0.1, so 20 steps are far below
    the fit's own error.
    """
    ptat = ptat_current(values, temperature_c)
    ctat = ctat_current(values, temperature_c)
    voltage = thermal_voltage(temperature_c)
    resistor = resistance(values, temperature_c, R_C_SEGMENTS)
    current = np.zeros(np.broadcast(ptat, ctat, values["curv_area"]).shape)
    for _ in range(20):
        ratio = (ptat + current / CURV_SHARE_PTAT) / (ctat + current / CURV_SHARE_CTAT)
        current = (values["curv_gain"] * voltage * np.log(values["curv_area"] * ratio)
                   + values["curv_offset_v"]) / resistor
    return current


def curvature_sensitivity(values, temperature_c=T0_C):
    """dI_C / dI_P and dI_C / dI_N, from the implicit equation of curvature_current."""
    ptat = ptat_current(values, temperature_c)
    ctat = ctat_current(values, temperature_c)
    current = curvature_current(values, temperature_c)
    voltage = values["curv_gain"] * thermal_voltage(temperature_c)
    through_ptat = ptat + current / CURV_SHARE_PTAT
    through_ctat = ctat + current / CURV_SHARE_CTAT
    loop = (resistance(values, temperature_c, R_C_SEGMENTS)
            - voltage * (1.0 / (CURV_SHARE_PTAT * through_ptat)
                         - 1.0 / (CURV_SHARE_CTAT * through_ctat)))
    return voltage / through_ptat / loop, -voltage / through_ctat / loop


def parabola(values, name, temperature_c):
    """A parameter over temperature, through name_cold_pct, name_pct and name_hot_pct."""
    points = [values[f"{name}{suffix}_pct"] for suffix in ("_cold", "", "_hot")]
    coefficients = np.polyfit([-40.0, T0_C, 125.0], points, 2)
    return np.polyval(coefficients, np.asarray(temperature_c, dtype=float))


def weight_error(values, term, temperature_c):
    """Weight error of one term, a parabola through -40, 27 and 125 C."""
    return parabola(values, f"weight_{term}_error", temperature_c) / 100.0


def output_current(values, temperature_c, weights=WEIGHTS):
    """w_P (1 + a) I_P + w_N (1 + b) I_N + w_C (1 + c) I_C, at unit bank gain."""
    w_ptat, w_ctat, w_curv = weights
    current = (w_ptat * (1.0 + weight_error(values, "ptat", temperature_c))
               * ptat_current(values, temperature_c)
               + w_ctat * (1.0 + weight_error(values, "ctat", temperature_c))
               * ctat_current(values, temperature_c))
    if w_curv:
        current = current + (w_curv * (1.0 + weight_error(values, "curv", temperature_c))
                             * curvature_current(values, temperature_c))
    return current


# TRIM
def trim_step(values, temperature_c):
    """Delta(T), the step of the trim as a share of I_OUT(0)."""
    return parabola(values, "trim_step", temperature_c) / 100.0


def trim_unit_error(values, unit, temperature_c):
    """e_k(T), the error of unit k against 2^k Delta."""
    return parabola(values, f"trim_unit{unit}_error", temperature_c) / 100.0


def trim_bits(code):
    """Bits b_k of u = c + 64, one array a unit, for codes -64 to +63."""
    code = np.asarray(code)
    if not (np.all(code == np.round(code)) and np.all((code >= -64) & (code <= 63))):
        raise ModelError("trim: a code is not an integer from -64 to +63")
    offset = code.astype(int) + TRIM_OFFSET
    return [(offset >> unit) & 1 for unit in TRIM_UNITS]


def trim_factor(values, code, temperature_c=T0_C):
    """k(c) = I_OUT(c) / I_OUT(0) from the unit weights.

    k(c) = 1 + Delta [sum_k b_k(u) 2^k (1 + e_k) - 64 (1 + e_6)], u = c + 64.
    The last term takes away the 64 unit that c = 0 holds, so that k(0) = 1
    exactly; with no unit errors k(c) = 1 + c Delta.
    """
    weight = sum(bit * 2**unit * (1.0 + trim_unit_error(values, unit, temperature_c))
                 for unit, bit in zip(TRIM_UNITS, trim_bits(code)))
    at_zero = 2**6 * (1.0 + trim_unit_error(values, 6, temperature_c))
    return 1.0 + trim_step(values, temperature_c) * (weight - at_zero)


def untrimmed_current(values):
    """I_OUT(0) at 27 C, absolute: G I_REF.

    output_current is the current that the summing mirror's bank sinks from
    PGO in low range: the core currents are fitted as simulated, and the
    weight errors hold the bank's unit-to-diode ratio. G, the output stage's
    gain at c = 0, is read at 27 C from the output stage's own deck, whose
    sink stand-in brings PGO near the same current.
    """
    return values["stage_gain"] * output_current(values, T0_C)


def trimmed_current(values, code, temperature_c=T0_C):
    """I_OUT(c, T) = G I_REF(T) k(c, T), low range.

    G is held at its 27 C value over temperature, as the drift at c = 0
    takes the output stage at unit gain.
    """
    return (values["stage_gain"] * output_current(values, temperature_c)
            * trim_factor(values, code, temperature_c))


def drift_pct(values, temperature_c=TEMPERATURES, weights=WEIGHTS, code=0):
    """I(T) k(c, T) against its 27 C value, in %; k(0, T) = 1."""
    current = (output_current(values, temperature_c, weights)
               * trim_factor(values, code, temperature_c))
    reference = output_current(values, T0_C, weights) * trim_factor(values, code, T0_C)
    return (current / reference - 1.0) * 100.0


def box_drift_pct(values, temperature_c=TEMPERATURES, weights=WEIGHTS, code=0):
    return float(np.max(np.abs(drift_pct(values, temperature_c, weights, code))))


def trim_search(values, target=TRIM_TARGET):
    """The code whose 27 C current is nearest the target, and its error in %.

    values may hold arrays of drawn parts; code and error are then arrays.
    """
    codes = TRIM_CODES.reshape((-1,) + (1,) * np.ndim(untrimmed_current(values)))
    current = trimmed_current(values, codes)
    best = np.argmin(np.abs(current - target), axis=0)
    nearest = np.take_along_axis(current, np.expand_dims(best, 0), axis=0)[0]
    return TRIM_CODES[best], (nearest / target - 1.0) * 100.0


def trim_reach(values, target=TRIM_TARGET):
    """The untrimmed currents that c = +63 and c = -64 bring to the target."""
    return target / trim_factor(values, 63), target / trim_factor(values, -64)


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


def fit_curvature(temperature_c, copy_current, ptat_current, ctat_current, resistor):
    """1 + a_C, A_eff and V_OS from the curvature bench's copy of w_C units and core currents.

    With I_C and the core currents measured in the same run, the equation
    of curvature_current is linear in 1 + a_C, (1 + a_C) ln A_eff and V_OS.
    Without the scale term the fit misses the simulated copy by about 0.5 %
    at 125 C, and with it by under 0.05 %.
    """
    temperature_c, copy_current = _checked(temperature_c, copy_current, "curvature core", 3)
    for what, current in (("PTAT current", ptat_current), ("CTAT current", ctat_current)):
        _checked(temperature_c, current, f"curvature core, {what}", 3)
    current = copy_current / W_CURV
    ratio = ((np.asarray(ptat_current) + current / CURV_SHARE_PTAT)
             / (np.asarray(ctat_current) + current / CURV_SHARE_CTAT))
    thermal = thermal_voltage(temperature_c)
    voltage = current * resistance(resistor, temperature_c, R_C_SEGMENTS)
    design = np.column_stack([thermal * np.log(ratio), thermal, np.ones_like(temperature_c)])
    (gain, log_area, offset), *_ = np.linalg.lstsq(design, voltage, rcond=None)
    if gain <= 0.0:
        raise ModelError("curvature core: the copy current does not follow ln(I_P / I_N)")
    return {"curv_gain": float(gain), "curv_area": float(np.exp(log_area / gain)),
            "curv_offset_v": float(offset)}


def fit_error_pct(model_current, simulated_current):
    """Largest gap of a fitted curve from its simulation, % of the largest simulated value."""
    simulated_current = np.asarray(simulated_current, dtype=float)
    return float(np.max(np.abs(np.asarray(model_current) - simulated_current))
                 / np.abs(simulated_current).max() * 100.0)


def agreement_pct(values, temperature_c, simulated_current, code=0):
    """Largest gap between the model's drift and the transistors', % of the 27 C value."""
    temperature_c, simulated_current = _checked(temperature_c, simulated_current, "drift", 2)
    if not temperature_c.min() <= T0_C <= temperature_c.max():
        raise ModelError("drift: the sweep does not hold 27 C")
    order = np.argsort(temperature_c, kind="stable")
    temperature_c, simulated_current = temperature_c[order], simulated_current[order]
    reference = np.interp(T0_C, temperature_c, simulated_current)
    simulated = (simulated_current / reference - 1.0) * 100.0
    return float(np.max(np.abs(drift_pct(values, temperature_c, code=code) - simulated)))


TRIM_FIT_CODES = (-64, -63, -62, -60, -56, -48, -32, 0)   # c = -64, then u = 2^k


def _trim_currents(code, current):
    """I_OUT by code; the codes must hold each of TRIM_FIT_CODES once."""
    code = np.asarray(code, dtype=float)
    current = np.asarray(current, dtype=float)
    if code.ndim != 1 or code.shape != current.shape:
        raise ModelError("trim: codes and currents differ in shape")
    if len(set(code.tolist())) != code.size or not set(TRIM_FIT_CODES) <= set(code.tolist()):
        raise ModelError("trim: the codes must hold "
                         f"{', '.join(map(str, TRIM_FIT_CODES))}, once each")
    if not np.all(np.isfinite(current)) or np.any(current <= 0.0):
        raise ModelError("trim: a current is not positive and finite")
    return dict(zip(code.astype(int).tolist(), current))


def fit_trim_units(code, current):
    """Delta and the unit errors in % at one temperature, from I_OUT at TRIM_FIT_CODES.

    Unit k alone carries I_k = I(2^k - 64) - I(-64); u = 64 is c = 0. Delta is
    the mean step over the whole range, sum I_k / (127 I(0)), and
    e_k = I_k / (2^k Delta I(0)) - 1, so that sum 2^k e_k = 0.
    """
    at = _trim_currents(code, current)
    unit_current = np.array([at[2**unit - TRIM_OFFSET] - at[-64] for unit in TRIM_UNITS])
    if np.any(unit_current <= 0.0):
        raise ModelError("trim: a unit adds no current")
    step = unit_current.sum() / (127.0 * at[0])
    errors = unit_current / (2.0**np.arange(7) * step * at[0]) - 1.0
    return float(step * 100.0), (errors * 100.0).tolist()


def fit_trim(code, cold, typical, hot):
    """The trim's parameters from I_OUT at TRIM_FIT_CODES at -40, 27 and 125 C."""
    values = {}
    for suffix, current in (("_cold", cold), ("", typical), ("_hot", hot)):
        step, errors = fit_trim_units(code, current)
        values[f"trim_step{suffix}_pct"] = step
        for unit in TRIM_UNITS:
            values[f"trim_unit{unit}_error{suffix}_pct"] = errors[unit]
    return values


def trim_fit_error_pct(values, code, cold, typical, hot, check=63):
    """Largest gap of k(check) from the simulated I(check) / I(0), in % of I_OUT(0).

    Taken at -40, 27 and 125 C. The fit holds the codes of TRIM_FIT_CODES
    exactly; at c = +63 every unit is on, so the gap shows how far the units
    fail to add.
    """
    gaps = []
    for temperature, current in ((-40.0, cold), (T0_C, typical), (125.0, hot)):
        at = _trim_currents(code, current)
        if check not in at:
            raise ModelError(f"trim: no current at code {check}")
        gaps.append(trim_factor(values, check, temperature) - at[check] / at[0])
    return float(np.max(np.abs(gaps)) * 100.0)


# SHARES OF THE BOW
BOW_TEMPERATURES = (-40.0, 42.5, 125.0)


def bow_pct(values, weights=WEIGHTS):
    """Drift at 42.5 C less the mean of the drift at -40 and 125 C, in %.

    Positive when the curve sags at the ends. A straight tilt reads zero,
    so the shares of the bow can be read apart from the weights' balance.
    """
    cold, middle, hot = drift_pct(values, BOW_TEMPERATURES, weights)
    return float(middle - (cold + hot) / 2.0)


def bow_parts(values):
    """The bow and the shares of rppd's tc2, of VBE curvature and of the curvature term.

    Each share is the bow less the bow with that cause taken out: tc2 set
    to zero, the VBE curvature exponent set to one, or w_C set to zero. The
    shares interact a little, so rest is what the three leave over. The box
    drift of each case would mostly show the tilt that the change also
    brings (w_C = 0 alone tilts the output by several %), so it is not used.
    """
    bow = bow_pct(values)
    parts = {
        "bow_pct": bow,
        "bow_tc2_pct": bow - bow_pct(dict(values, r_tc2=0.0)),
        "bow_vbe_pct": bow - bow_pct(dict(values, ctat_eta=1.0)),
        "bow_correction_pct": bow - bow_pct(values, (W_PTAT, W_CTAT, 0.0)),
    }
    parts["bow_rest_pct"] = bow - parts["bow_tc2_pct"] - parts["bow_vbe_pct"] - parts["bow_correction_pct"]
    return parts


# MISMATCH YIELD
def draw_parts(nominal, samples, draws=1000, seed=1):
    """Parameters of drawn parts, one array of draws a parameter.

    Each block's parameters are drawn from a normal distribution around the
    nominal set, with the covariance of that block's mismatch samples. The
    blocks hold separate devices, so their draws are independent. The output
    stage and its trim units are drawn last, so that the cores and the
    summing mirror draw the same parts with or without them.
    """
    if len(samples) < 3:
        raise ModelError(f"yield: {len(samples)} mismatch samples, at least 3 are needed")
    generator = np.random.default_rng(seed)
    drawn = {name: np.full(draws, value) for name, value in nominal.items()}
    for keys in (PTAT_KEYS, CTAT_KEYS, CURV_KEYS, WEIGHT_KEYS, STAGE_KEYS):
        matrix = np.array([[sample[key] for key in keys] for sample in samples])
        covariance = np.atleast_2d(np.cov(matrix, rowvar=False))
        offsets = generator.multivariate_normal(np.zeros(len(keys)), covariance, size=draws,
                                                method="eigh")
        for column, key in enumerate(keys):
            drawn[key] = nominal[key] + offsets[:, column]
    return drawn


def drift_yield(nominal, samples, draws=1000, seed=1, limit_pct=DRIFT_LIMIT_PCT):
    """Share of drawn parts within the drift limit, at c = 0.

    Returns (yield, drift of each draw in %).
    """
    drawn = draw_parts(nominal, samples, draws, seed)
    temperature = TEMPERATURES[:, None]
    drift = drift_pct(drawn, temperature)
    box = np.max(np.abs(drift), axis=0)
    return float(np.mean(box <= limit_pct)), box


def trimmed_yield(nominal, samples, draws=1000, seed=1, target=TRIM_TARGET,
                  limit_pct=TRIM_LIMIT_PCT):
    """Share of drawn parts that the code nearest the target brings within the limit.

    Each part's untrimmed current is G I_REF at 27 C (untrimmed_current), and
    its code is searched on its own unit weights. Returns (yield, error of
    each draw in %).
    """
    drawn = draw_parts(nominal, samples, draws, seed)
    _, error = trim_search(drawn, target)
    return float(np.mean(np.abs(error) <= limit_pct)), error


def yield_lower_bound(fraction, draws, confidence=0.95):
    """One-sided Clopper-Pearson lower bound of a yield from draws."""
    passed = round(fraction * draws)
    if passed == 0:
        return 0.0
    return float(stats.beta.ppf(1.0 - confidence, passed, draws - passed + 1))


# NOISE
def noise_gains(values):
    """Gains of the PTAT and CTAT core currents to the output at 27 C.

    The curvature core copies both core currents, so a core's noise also
    moves I_C: w_P + w_C dI_C/dI_P and w_N + w_C dI_C/dI_N.
    """
    ptat, ctat = curvature_sensitivity(values)
    return float(W_PTAT + W_CURV * ptat), float(W_CTAT + W_CURV * ctat)


def output_noise_density(frequency, ptat_density, ctat_density, mirror_density, stage_density,
                         gains=(W_PTAT, W_CTAT)):
    """Output density in A/rtHz from the block densities.

    The core densities are the currents of the PTAT and CTAT cores and reach
    the output through their gains (noise_gains). The summing mirror's and
    the output stage's own densities are already at the output, through
    mirrors of unit gain in low range. The four are uncorrelated. The
    curvature core's own devices are left out, since its bench runs no
    noise analysis.
    """
    arrays = [np.asarray(array, dtype=float)
              for array in (frequency, ptat_density, ctat_density, mirror_density, stage_density)]
    if len({array.shape for array in arrays}) != 1:
        raise ModelError("noise: the block densities are on different frequencies")
    frequency, ptat_density, ctat_density, mirror_density, stage_density = arrays
    ptat_gain, ctat_gain = gains
    return np.sqrt((ptat_gain * ptat_density)**2 + (ctat_gain * ctat_density)**2
                   + mirror_density**2 + stage_density**2)


def low_frequency_noise_na(frequency, density, low=0.1, high=10.0):
    return integrated_noise(frequency, density, low=low, high=high) * 1e9
