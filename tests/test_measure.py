import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kedbiasref.measure import (
    MeasureError,
    box_drift_pct,
    integrated_noise,
    line_regulation_pct,
    read_table,
    trim_search,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def resistor_current(temperature):
    """Current of the drift.cir resistor: 1 V across 100k, tc1 and tc2."""
    delta = temperature - 27.0
    return 1.0 / (100e3 * (1.0 + 1e-3 * delta + 2e-6 * delta * delta))


# drift

def test_drift_cold_end_worse():
    assert box_drift_pct([-40.0, 27.0, 125.0], [10.5, 10.0, 9.8]) \
        == pytest.approx(5.0, rel=1e-12)


def test_drift_hot_end_worse():
    assert box_drift_pct([-40.0, 27.0, 125.0], [9.9, 10.0, 10.7]) \
        == pytest.approx(7.0, rel=1e-12)


def test_drift_descending_sweep():
    assert box_drift_pct([125.0, 27.0, -40.0], [10.7, 10.0, 9.9]) \
        == pytest.approx(7.0, rel=1e-12)
    assert box_drift_pct([125.0, 27.0, -40.0], [9.8, 10.0, 10.5]) \
        == pytest.approx(5.0, rel=1e-12)


def test_drift_parabola_with_interpolated_reference():
    temperature = np.arange(-40.0, 126.0, 5.0)
    a = 1e-4
    current = 10e-6 * (1.0 + a * (temperature - 27.0) ** 2)
    # 27 C lies between 25 C (offset 2) and 30 C (offset 3): the linear
    # interpolation of the squared offset there is 4 + (9 - 4) * 2 / 5 = 6.
    expected = ((1.0 + a * 98.0 ** 2) / (1.0 + a * 6.0) - 1.0) * 100.0
    assert box_drift_pct(temperature, current) \
        == pytest.approx(expected, rel=1e-12)
    assert box_drift_pct(temperature[::-1], current[::-1]) \
        == pytest.approx(expected, rel=1e-12)


def test_drift_negative_current_gives_positive_figure():
    assert box_drift_pct([-40.0, 27.0, 125.0], [-10.5, -10.0, -9.8]) \
        == pytest.approx(5.0, rel=1e-12)


def test_drift_reference_outside_sweep_fails():
    with pytest.raises(MeasureError):
        box_drift_pct([-40.0, 0.0, 25.0], [10.1, 10.0, 9.9])
    with pytest.raises(MeasureError):
        box_drift_pct([-40.0, 27.0, 125.0], [10.1, 10.0, 9.9],
                      reference=150.0)


def test_drift_repeated_temperature_fails():
    with pytest.raises(MeasureError):
        box_drift_pct([-40.0, 27.0, 125.0, -40.0, 27.0, 125.0],
                      [10.1, 10.0, 9.9, 10.2, 10.0, 9.8])


# line

def test_line_known_span():
    assert line_regulation_pct([3.0, 3.3, 3.6], [9.9, 10.0, 10.3]) \
        == pytest.approx(4.0, rel=1e-12)


def test_line_both_orders():
    assert line_regulation_pct([3.0, 3.3, 3.6], [10.3, 10.0, 9.9]) \
        == pytest.approx(4.0, rel=1e-12)
    assert line_regulation_pct([3.6, 3.3, 3.0], [9.9, 10.0, 10.3]) \
        == pytest.approx(4.0, rel=1e-12)


def test_line_span_not_symmetric_about_reference():
    # I(3.3) = 10 + (3.3 - 3.1) / (3.6 - 3.1) * (11 - 10) = 10.4
    assert line_regulation_pct([2.7, 3.1, 3.6], [9.0, 10.0, 11.0]) \
        == pytest.approx(2.0 / 10.4 * 100.0, rel=1e-12)
    # the largest current is inside the sweep; I(3.3) = 11 - 0.4 = 10.6
    assert line_regulation_pct([2.7, 3.1, 3.6], [9.0, 11.0, 10.0]) \
        == pytest.approx(2.0 / 10.6 * 100.0, rel=1e-12)


def test_line_negative_current_gives_positive_figure():
    assert line_regulation_pct([3.0, 3.3, 3.6], [-9.9, -10.0, -10.3]) \
        == pytest.approx(4.0, rel=1e-12)


def test_line_reference_outside_sweep_fails():
    with pytest.raises(MeasureError):
        line_regulation_pct([2.7, 3.0, 3.2], [9.0, 9.5, 10.0])
    with pytest.raises(MeasureError):
        line_regulation_pct([2.7, 3.3, 3.6], [9.0, 9.5, 10.0],
                            reference=1.8)


# noise

def grid(points_per_decade=10):
    # deliberately not aligned with the 100 Hz and 1 MHz band edges
    return np.logspace(1.05, 7.05, 6 * points_per_decade + 1)


def test_noise_white():
    frequency = grid()
    density = np.full_like(frequency, 1e-12)
    assert integrated_noise(frequency, density) \
        == pytest.approx(1e-12 * math.sqrt(1e6 - 100.0), rel=1e-3)


def test_noise_flicker():
    frequency = grid()
    k = 1e-20
    density = np.sqrt(k / frequency)
    assert integrated_noise(frequency, density) \
        == pytest.approx(math.sqrt(k * math.log(1e6 / 100.0)), rel=5e-3)


def test_noise_band_edges_clip_exactly():
    frequency = grid(points_per_decade=3)
    density = np.full_like(frequency, 1e-12)
    assert integrated_noise(frequency, density, low=1e3, high=1e4) \
        == pytest.approx(1e-12 * math.sqrt(9e3), rel=1e-9)
    k = 1e-20
    assert integrated_noise(frequency, np.sqrt(k / frequency),
                            low=1e3, high=1e5) \
        == pytest.approx(math.sqrt(k * math.log(100.0)), rel=1e-9)


def test_noise_density_doubled_gives_twice_the_rms():
    frequency = grid()
    density = 1e-12 * (1.0 + np.sqrt(1e4 / frequency))
    once = integrated_noise(frequency, density)
    assert integrated_noise(frequency, 2.0 * density) \
        == pytest.approx(2.0 * once, rel=1e-12)


def test_noise_descending_frequency():
    frequency = grid()
    density = np.sqrt(1e-20 / frequency)
    assert integrated_noise(frequency[::-1], density[::-1]) \
        == pytest.approx(integrated_noise(frequency, density), rel=1e-12)


def test_noise_zero_density_segment():
    frequency = np.array([10.0, 1e3, 1e7])
    density = np.array([0.0, 0.0, 1e-12])
    # zero up to 1 kHz, then linear from 0 at 1 kHz to 1e-12 at 10 MHz
    slope = 1e-12 / (1e7 - 1e3)
    expected = math.sqrt(slope ** 2 * (1e6 - 1e3) ** 3 / 3.0)
    assert integrated_noise(frequency, density) \
        == pytest.approx(expected, rel=1e-9)


def test_noise_band_not_covered_fails():
    frequency = np.logspace(2.5, 7.0, 20)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, np.full_like(frequency, 1e-12))
    frequency = np.logspace(1.0, 5.5, 20)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, np.full_like(frequency, 1e-12))


# trim

CODES = np.arange(-64, 64)


def linear_trim(untrimmed=9e-6, step=0.0025):
    return untrimmed * (1.0 + CODES * step)


def test_trim_linear_known_answers():
    figures = trim_search(CODES, linear_trim())
    # (10 / 9 - 1) / 0.25 % = 44.4, so c = 44 gives 9 * 1.11 = 9.99 uA
    assert figures["trim_code"] == 44
    assert figures["trim_error_pct"] == pytest.approx(-0.1, rel=1e-9)
    # the step is 0.25 % of I(0), so largest a share of I(-64) = 0.84 I(0)
    assert figures["trim_step_max_pct"] == pytest.approx(0.25 / 0.84, rel=1e-9)
    assert figures["trim_step_min_pct"] == pytest.approx(0.25 / 1.155, rel=1e-9)
    assert figures["trim_reach_low_ua"] == pytest.approx(10.0 / 1.1575, rel=1e-9)
    assert figures["trim_reach_high_ua"] == pytest.approx(10.0 / 0.84, rel=1e-9)


def test_trim_any_order():
    order = np.random.default_rng(3).permutation(CODES.size)
    assert trim_search(CODES[order], linear_trim()[order]) \
        == trim_search(CODES, linear_trim())


@pytest.mark.parametrize("big, small", [(-40, 30), (30, -40)])
def test_trim_largest_and_smallest_step_either_end(big, small):
    current = linear_trim()
    current[CODES > big] += 0.5 * 0.0025 * 9e-6
    current[CODES > small] -= 0.8 * 0.0025 * 9e-6
    steps = np.diff(current) / current[:-1] * 100.0
    figures = trim_search(CODES, current)
    assert figures["trim_step_max_pct"] == pytest.approx(steps[big + 64], rel=1e-9)
    assert figures["trim_step_min_pct"] == pytest.approx(steps[small + 64], rel=1e-9)
    # both stand out of the linear sweep's own extremes
    assert steps[big + 64] > 0.25 / 0.84 and steps[small + 64] < 0.25 / 1.155


def test_trim_non_monotonic_step_is_negative():
    current = linear_trim()
    current[CODES >= 0] -= 2 * 0.0025 * 9e-6
    assert trim_search(CODES, current)["trim_step_min_pct"] < 0.0


@pytest.mark.parametrize("offset, code", [(0.3, 44), (0.7, 45)])
def test_trim_nearest_of_unequal_neighbours(offset, code):
    # 10 uA lies 30 % or 70 % of a step above c = 44
    untrimmed = 10e-6 / (1.0 + (44 + offset) * 0.0025)
    figures = trim_search(CODES, linear_trim(untrimmed))
    assert figures["trim_code"] == code
    expected = ((1.0 + code * 0.0025) / (1.0 + (44 + offset) * 0.0025) - 1.0) * 100.0
    assert figures["trim_error_pct"] == pytest.approx(expected, rel=1e-9)
    assert (figures["trim_error_pct"] < 0) == (code == 44)


@pytest.mark.parametrize("codes", [CODES[1:], CODES * 2, np.append(CODES[:-1], 62)])
def test_trim_codes_not_every_one_fails(codes):
    with pytest.raises(MeasureError):
        trim_search(codes, np.full(codes.size, 10e-6))


def test_trim_non_positive_current_fails():
    current = linear_trim()
    current[5] = 0.0
    with pytest.raises(MeasureError):
        trim_search(CODES, current)


# read_table

def test_read_table_ngspice_noise_file():
    table = read_table(CASES / "noise.dat",
                       [None, "inoise", "inoise_spectrum"])
    assert table[None].shape == (9,)
    assert table[None][0] == 100.0
    assert table[None][-1] == 1e6
    assert np.all(table["inoise"] == 4.07137153e-12)
    assert np.array_equal(table["inoise"], table["inoise_spectrum"])


def test_read_table_ngspice_dc_file():
    table = read_table(CASES / "drift.dat", [None, "temp-sweep", "iout"])
    assert np.array_equal(table[None], table["temp-sweep"])
    assert table[None][0] == -40.0
    assert table["iout"][0] == 1.06159592e-05
    assert table["iout"] == pytest.approx(resistor_current(table[None]),
                                          rel=1e-7)


@pytest.mark.parametrize("name", [
    "does-not-exist.dat", "empty.dat", "garbled.dat", "nan.dat",
    "ragged.dat", "onerow.dat", "noheader.dat",
])
def test_read_table_bad_file_fails(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, [None, "iout"])


def test_read_table_missing_column_fails():
    with pytest.raises(MeasureError, match="inoise"):
        read_table(CASES / "line.dat", [None, "inoise"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# command line

def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "kedbiasref.measure", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, check=False)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    match = re.fullmatch(rf"{name} = (\S+)\n", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


def test_cli_drift():
    # 27 C is not on the 15 C grid: I(27) is interpolated from 20 and 35 C
    i20 = resistor_current(20.0)
    reference = i20 + (resistor_current(35.0) - i20) * 7.0 / 15.0
    expected = abs(resistor_current(125.0) / reference - 1.0) * 100.0
    assert figure(run("drift", CASES / "drift.dat"), "drift_pct") \
        == pytest.approx(expected, rel=1e-5)


def test_cli_line():
    assert figure(run("line", CASES / "line.dat"), "line_pct") \
        == pytest.approx(0.9 / 3.3 * 100.0, rel=1e-6)
    assert figure(run("line", CASES / "line.dat", "--reference", "3.0"),
                  "line_pct") == pytest.approx(0.9 / 3.0 * 100.0, rel=1e-6)


def test_cli_noise():
    density = math.sqrt(4.0 * BOLTZMANN * KELVIN_27C / 1e3)
    assert figure(run("noise", CASES / "noise.dat"), "inoise_na") \
        == pytest.approx(density * math.sqrt(1e6 - 100.0) * 1e9, rel=1e-5)
    assert figure(run("noise", CASES / "noise.dat",
                      "--low", "1e3", "--high", "1e5"), "inoise_na") \
        == pytest.approx(density * math.sqrt(1e5 - 1e3) * 1e9, rel=1e-5)


@pytest.mark.parametrize("args", [
    ("line", CASES / "garbled.dat"),
    ("noise", CASES / "line.dat"),
    ("drift", CASES / "drift.dat", "--reference", "150"),
    ("noise", CASES / "noise.dat", "--low", "10"),
    ("gain", CASES / "line.dat"),
    ("line",),
])
def test_cli_error_prints_no_figure(args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_cli_name():
    assert figure(run("drift", CASES / "drift.dat", "--name", "drift_high_pct"),
                  "drift_high_pct") \
        == figure(run("drift", CASES / "drift.dat"), "drift_pct")


def write_trim_table(path, current):
    lines = [" code            iout"]
    lines += [f" {code:.8e}  {value:.10e}" for code, value in zip(CODES, current)]
    path.write_text("\n".join(lines) + "\n")


def test_cli_trim(tmp_path):
    write_trim_table(tmp_path / "trim.dat", linear_trim())
    result = run("trim", tmp_path / "trim.dat")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["trim_code"]) == 44
    assert float(printed["trim_error_pct"]) == pytest.approx(-0.1, rel=1e-6)
    assert float(printed["trim_reach_high_ua"]) == pytest.approx(10.0 / 0.84, rel=1e-6)
    result = run("trim", tmp_path / "trim.dat", "--target", "9e-6")
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["trim_code"]) == 0
    assert float(printed["trim_reach_low_ua"]) == pytest.approx(9.0 / 1.1575, rel=1e-6)


def test_cli_trim_short_sweep_fails(tmp_path):
    write_trim_table(tmp_path / "trim.dat", linear_trim())
    text = (tmp_path / "trim.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(text[:-1]) + "\n")
    result = run("trim", tmp_path / "short.dat")
    assert result.returncode != 0
    assert result.stdout == ""
