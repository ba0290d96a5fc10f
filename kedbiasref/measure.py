import argparse
import math
import sys

import numpy as np


class MeasureError(ValueError):
    """Raised when a table or a sweep cannot give a figure."""


def read_table(path, names):
    """Read columns from a table written by ngspice wrdata.

    The table must have been written with wr_vecnames and wr_singlescale:
    the first line holds the vector names, the first column is the sweep
    scale and every data row has one field per name.  names lists the
    columns wanted; None selects the first column.  Returns a dict from
    each requested name to a float array.
    """
    if names is None or isinstance(names, str):
        names = [names]
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read: {err}") from None
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header_number, header = lines[0]
    if all(_is_number(field) for field in header):
        raise MeasureError(
            f"{path}: line {header_number} holds no vector names"
            " (write the table with wr_vecnames set)")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number}: {len(fields)} fields against"
                f" {len(header)} names in the header")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(
                f"{path}: line {number} holds a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(
                f"{path}: line {number} holds a NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(
            f"{path}: {len(rows)} data rows, at least 2 are needed")
    data = np.array(rows)
    result = {}
    for name in names:
        if name is None:
            result[name] = data[:, 0].copy()
            continue
        count = header.count(name)
        if count == 0:
            raise MeasureError(
                f"{path}: no column named {name!r}"
                f" (columns: {' '.join(header)})")
        if count > 1:
            raise MeasureError(
                f"{path}: column name {name!r} appears {count} times"
                " (a complex vector is written as two columns)")
        result[name] = data[:, header.index(name)].copy()
    return result


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _sweep(scale, values, what):
    """Return scale and values as float arrays sorted by the scale."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or values.shape != scale.shape:
        raise MeasureError(f"{what}: the sweep and the values differ in shape")
    if scale.size < 2:
        raise MeasureError(f"{what}: at least 2 sweep points are needed")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: NaN or infinite value in the sweep")
    order = np.argsort(scale, kind="stable")
    scale = scale[order]
    values = values[order]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(
            f"{what}: a sweep value repeats (a nested sweep is not accepted)")
    return scale, values


def _at_reference(scale, values, reference, what):
    if not scale[0] <= reference <= scale[-1]:
        raise MeasureError(
            f"{what}: reference {reference:g} lies outside the sweep"
            f" {scale[0]:g} to {scale[-1]:g}")
    value = float(np.interp(reference, scale, values))
    if value == 0.0:
        raise MeasureError(f"{what}: the current at the reference is zero")
    return value


def box_drift_pct(temperature, current, reference=27.0):
    """Largest |I(T)/I(reference) - 1| over the sweep, in percent.

    I(reference) is interpolated linearly; the reference must lie inside
    the temperature sweep, which may run in either direction.
    """
    temperature, current = _sweep(temperature, current, "drift")
    at_reference = _at_reference(temperature, current, reference, "drift")
    return float(np.max(np.abs(current / at_reference - 1.0)) * 100.0)


def line_regulation_pct(supply, current, reference=3.3):
    """(max(I) - min(I)) / |I(reference)| over the sweep, in percent.

    I(reference) is interpolated linearly; the reference must lie inside
    the supply sweep, which may run in either direction.
    """
    supply, current = _sweep(supply, current, "line")
    at_reference = _at_reference(supply, current, reference, "line")
    return float((np.max(current) - np.min(current))
                 / abs(at_reference) * 100.0)


def integrated_noise(frequency, density, low=100.0, high=1e6):
    """Rms value of a noise density integrated from low to high.

    density (A/sqrt(Hz)) follows a power law between neighbouring points,
    so white and 1/f spectra integrate exactly; a segment with a zero end
    is taken as linear instead.  The band is clipped exactly at low and
    high and must lie inside the data.  Returns A rms.
    """
    frequency, density = _sweep(frequency, density, "noise")
    if not 0.0 < low < high:
        raise MeasureError(
            f"noise: the band {low:g} to {high:g} Hz is not a positive"
            " increasing range")
    if frequency[0] <= 0.0:
        raise MeasureError("noise: frequencies must be positive")
    if np.any(density < 0.0):
        raise MeasureError("noise: negative noise density")
    if not frequency[0] <= low or not high <= frequency[-1]:
        raise MeasureError(
            f"noise: the data ({frequency[0]:g} to {frequency[-1]:g} Hz)"
            f" do not cover the band {low:g} to {high:g} Hz")
    power = 0.0
    for f1, f2, d1, d2 in zip(frequency[:-1], frequency[1:],
                              density[:-1], density[1:]):
        fa = max(f1, low)
        fb = min(f2, high)
        if fa >= fb:
            continue
        if d1 > 0.0 and d2 > 0.0:
            power += _power_law_power(f1, f2, d1, d2, fa, fb)
        else:
            power += _linear_power(f1, f2, d1, d2, fa, fb)
    return math.sqrt(power)


def _power_law_power(f1, f2, d1, d2, fa, fb):
    """Integral of d(f)**2 from fa to fb, d(f) = d1 * (f / f1)**slope."""
    slope = math.log(d2 / d1) / math.log(f2 / f1)
    exponent = 2.0 * slope + 1.0
    log_a = math.log(fa / f1)
    span = math.log(fb / fa)
    if abs(exponent * span) < 1e-12:
        factor = span
    else:
        factor = math.expm1(exponent * span) / exponent
    return d1 * d1 * f1 * math.exp(exponent * log_a) * factor


def _linear_power(f1, f2, d1, d2, fa, fb):
    """Integral of d(f)**2 from fa to fb, d(f) linear between the points."""
    da = d1 + (d2 - d1) * (fa - f1) / (f2 - f1)
    db = d1 + (d2 - d1) * (fb - f1) / (f2 - f1)
    return (fb - fa) * (da * da + da * db + db * db) / 3.0


TRIM_CODES = np.arange(-64, 64)


def trim_search(code, current, target=10e-6):
    """Figures of a sweep of every trim code.

    code must hold each two's-complement code from -64 to +63 once, in any
    order. Steps are between adjacent codes, in percent of the lower code's
    current. The reach is the untrimmed current that the end codes bring to
    the target: target I(0)/I(+63) and target I(0)/I(-64).
    """
    code, current = _sweep(code, current, "trim")
    if not np.array_equal(code, TRIM_CODES):
        raise MeasureError("trim: the sweep must hold every code from -64 to +63 once")
    if np.any(current <= 0.0):
        raise MeasureError("trim: a current is not positive")
    if target <= 0.0:
        raise MeasureError("trim: the target must be positive")
    best = int(np.argmin(np.abs(current - target)))
    steps = np.diff(current) / current[:-1] * 100.0
    untrimmed = current[code == 0][0]
    return {
        "trim_code": float(code[best]),
        "trim_error_pct": float((current[best] / target - 1.0) * 100.0),
        "trim_step_max_pct": float(np.max(steps)),
        "trim_step_min_pct": float(np.min(steps)),
        "trim_reach_low_ua": float(target * untrimmed / current[-1] * 1e6),
        "trim_reach_high_ua": float(target * untrimmed / current[0] * 1e6),
    }


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def _parser():
    parser = _Parser(
        prog="python3 -m kedbiasref.measure",
        description="Print one figure from an ngspice wrdata table.")
    kinds = parser.add_subparsers(dest="kind", required=True,
                                  metavar="KIND")
    drift = kinds.add_parser("drift", help="temperature drift of iout, %%")
    drift.add_argument("file")
    drift.add_argument("--reference", type=float, default=27.0,
                       help="reference temperature (default 27)")
    drift.add_argument("--name", default="drift_pct",
                       help="name of the printed figure")
    line = kinds.add_parser("line", help="line regulation of iout, %%")
    line.add_argument("file")
    line.add_argument("--reference", type=float, default=3.3,
                      help="reference supply (default 3.3)")
    line.add_argument("--name", default="line_pct",
                      help="name of the printed figure")
    noise = kinds.add_parser("noise", help="integrated inoise, nA rms")
    noise.add_argument("file")
    noise.add_argument("--low", type=float, default=100.0,
                       help="lower band edge in Hz (default 100)")
    noise.add_argument("--high", type=float, default=1e6,
                       help="upper band edge in Hz (default 1e6)")
    noise.add_argument("--name", default="inoise_na",
                       help="name of the printed figure")
    trim = kinds.add_parser("trim", help="figures of a trim code sweep")
    trim.add_argument("file")
    trim.add_argument("--target", type=float, default=10e-6,
                      help="target current in A (default 10e-6)")
    return parser


def _figures(args):
    if args.kind == "noise":
        table = read_table(args.file, [None, "inoise"])
        rms = integrated_noise(table[None], table["inoise"],
                               low=args.low, high=args.high)
        return {args.name: rms * 1e9}
    table = read_table(args.file, [None, "iout"])
    if args.kind == "trim":
        return trim_search(table[None], table["iout"], target=args.target)
    if args.kind == "drift":
        return {args.name: box_drift_pct(table[None], table["iout"],
                                         reference=args.reference)}
    return {args.name: line_regulation_pct(table[None], table["iout"],
                                           reference=args.reference)}


def main(argv=None):
    try:
        figures = _figures(_parser().parse_args(argv))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, ArithmeticError) as err:
        print(f"measure: error: {err}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
