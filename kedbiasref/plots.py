import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402
import numpy as np  # noqa: E402

from kedbiasref import model  # noqa: E402
from kedbiasref.measure import MeasureError, read_table  # noqa: E402

CORNERS = ("typ", "slow", "fast", "res_slow_hbt_fast", "res_fast_hbt_slow")
RANGES = (("low", "10 uA"), ("high", "40 uA"))
DRIFT_POINT = re.compile(r"(?P<corner>\w+?)_vdd_3\.3")
DRIFT_LIMIT = 1.5  # %
TRIM_TARGET = 10e-6  # A
TRIM_STEP_LIMIT = 0.3  # %
TRIM_CHANGES = ((10, "-1 to 0"), (35, "0 to -1"), (60, "-1 to -64"),
                (85, "-64 to +63"))  # us
RIPPLE_GOAL = 1.0  # %/V, stretch
SIZE = (5, 3.2)
DPI = 100


def source(corners="typ corner"):
    return f"every block extracted, {corners}, signoff run"


def point_folder(run, bench, point):
    folder = run / "spec" / bench / point
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def drift_points(run):
    """Each corner's drift run folder at c = 0, mismatch samples left out."""
    bench = run / "spec" / "drift"
    if not bench.is_dir():
        raise MeasureError(f"{bench}: no such bench folder")
    found = {}
    for folder in sorted(bench.iterdir()):
        match = DRIFT_POINT.fullmatch(folder.name)
        skipped = "sample" in folder.name or "trim" in folder.name
        if folder.is_dir() and match and not skipped:
            found[match["corner"]] = folder
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasureError(
            f"{bench}: no drift run at {', '.join(missing)}"
            f" (found: {', '.join(found) or 'none'})")
    extra = sorted(set(found) - set(CORNERS))
    return {corner: found[corner] for corner in (*CORNERS, *extra)}


def finish(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)


# DRIFT
def drift_plot(run, out):
    points = drift_points(run)
    figure, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for axes, (state, label) in zip(panels, RANGES):
        for corner, folder in points.items():
            table = read_table(folder / f"drift_{state}.dat", [None, "iout"])
            temperature, current = table[None], table["iout"]
            order = np.argsort(temperature)
            reference = np.interp(27.0, temperature[order], current[order])
            axes.plot(temperature, (current / reference - 1) * 100,
                      linewidth=1, label=corner)
        for limit in (-DRIFT_LIMIT, DRIFT_LIMIT):
            axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axes.set_title(label, fontsize=8)
        axes.set_xlabel("temperature (C)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("change from 27 C (%)", fontsize=8)
    panels[0].legend(fontsize=6, loc="lower center")
    corners = f"{len(points)} corners"
    figure.suptitle(f"Output drift at 3.3 V\n{source(corners)}", fontsize=7)
    finish(figure, out, "drift_corners.png")


# NOISE
def noise_plot(run, out):
    folder = point_folder(run, "noise", "typ")
    table = read_table(folder / "noise.dat", [None, "inoise"])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.loglog(table[None], table["inoise"] * 1e12)
    axes.axvspan(100, 1e6, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (pA/rtHz)")
    axes.set_title(f"Output current noise, 10 uA\n{source()}", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(figure, out, "noise_typ.png")


# SUPPLY RIPPLE
def ripple_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        folder = point_folder(run, "psrr", corner)
        table = read_table(folder / "ripple.dat", [None, "ripple"])
        frequency, ripple = table[None], table["ripple"]
        axes.loglog(frequency, ripple, linewidth=1, label=corner)
        if corner == "typ":
            at_100k = np.interp(np.log10(1e5), np.log10(frequency), ripple)
            axes.plot(1e5, at_100k, "o", markersize=4, color="C0")
            axes.annotate(f"{at_100k:.2f} %/V at 100 kHz, typ", (1e5, at_100k),
                          xytext=(-6, 3), textcoords="offset points",
                          ha="right", fontsize=7)
    axes.axhline(RIPPLE_GOAL, color="grey", linestyle="--", linewidth=0.8,
                 label="stretch goal at 100 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output ripple (% of DC per V)")
    axes.set_title("Supply ripple at the output, 10 uA\n"
                   f"{source('every corner')}", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="upper left")
    finish(figure, out, "ripple.png")


# START-UP
def startup_plot(run, out, bench, column, label, title):
    folder = point_folder(run, bench, "typ")
    table = read_table(folder / f"{bench}.dat", [None, "iout", column])
    time = table[None] * 1e6
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(time, table["iout"] * 1e6, color="C0")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)", color="C0")
    axes.grid(alpha=0.3)
    drive = axes.twinx()
    drive.plot(time, table[column], color="C1", linewidth=0.8)
    drive.set_ylabel(label, color="C1")
    axes.set_title(f"{title}, 10 uA\n{source()}", fontsize=7)
    finish(figure, out, f"{bench}.png")


# TRIM
def trim_code_plot(run, out):
    figure, (level, step) = plt.subplots(
        2, 1, figsize=SIZE, dpi=DPI, sharex=True,
        gridspec_kw={"height_ratios": (2, 1)})
    for corner in CORNERS:
        path = point_folder(run, "trim_search", f"{corner}_temp_27_vdd_3.3")
        table = read_table(path / "trim_search.dat", ["code", "iout"])
        order = np.argsort(table["code"])
        code, current = table["code"][order], table["iout"][order]
        if not np.array_equal(code, np.arange(-64, 64)):
            raise MeasureError(
                f"{path}: the codes are not -64 to +63, each once")
        level.plot(code, current * 1e6, linewidth=1, label=corner)
        step.plot(code[:-1], np.diff(current) / current[:-1] * 100,
                  linewidth=0.8)
    level.axhline(TRIM_TARGET * 1e6, color="grey", linestyle="--",
                  linewidth=0.8)
    level.annotate(f"{TRIM_TARGET * 1e6:.2f} uA", (63, TRIM_TARGET * 1e6),
                   xytext=(-2, -2), textcoords="offset points", ha="right",
                   va="top", fontsize=6)
    level.set_ylabel("output (uA)", fontsize=8)
    level.legend(fontsize=6, loc="upper left")
    step.axhline(TRIM_STEP_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    step.set_ylim(0, TRIM_STEP_LIMIT * 1.25)
    step.set_yticks(np.arange(0, TRIM_STEP_LIMIT + 0.05, 0.1))
    step.set_xlabel("trim code c", fontsize=8)
    step.set_ylabel("step to c + 1 (%)", fontsize=8)
    for axes in (level, step):
        axes.set_xlim(-64, 63)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle("Output against trim code, 10 uA, 27 C, 3.3 V\n"
                    f"{source(f'{len(CORNERS)} corners')}", fontsize=7)
    finish(figure, out, "trim_code.png")


def trim_change_plot(run, out):
    folder = point_folder(run, "trim_change", "typ")
    table = read_table(folder / "trim_change.dat", [None, "iout"])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(table[None] * 1e6, table["iout"] * 1e6, linewidth=0.8)
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.12 * (top - bottom))
    axes.yaxis.set_major_locator(MultipleLocator(2))
    for time, label in TRIM_CHANGES:
        axes.axvline(time, color="grey", linestyle=":", linewidth=0.8)
        axes.annotate(label, (time, 1), xycoords=("data", "axes fraction"),
                      xytext=(2, -2), textcoords="offset points", va="top",
                      fontsize=6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)")
    axes.set_title(f"Trim code changed while running, 10 uA\n{source()}",
                   fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, out, "trim_change.png")


# ERROR MODEL
def model_plot(run, out):
    folder = point_folder(run, "model", "typ_vdd_3.3")
    try:
        values = model.read_table(folder / "model_parameters.txt")
    except model.ModelError as error:
        raise MeasureError(str(error)) from None
    figure, (drift, noise) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for (state, label), color in zip(RANGES, ("C0", "C1")):
        table = read_table(folder / "drift" / f"drift_{state}.dat", [None, "iout"])
        temperature, current = table[None], table["iout"]
        order = np.argsort(temperature)
        reference = np.interp(27.0, temperature[order], current[order])
        drift.plot(temperature, (current / reference - 1) * 100, color=color,
                   linewidth=1, label=f"transistors, {label}")
    drift.plot(model.TEMPERATURES, model.drift_pct(values), "k--", linewidth=1,
               label="model")
    drift.set_xlabel("temperature (C)", fontsize=8)
    drift.set_ylabel("change from 27 C (%)", fontsize=8)
    drift.legend(fontsize=6, loc="lower center")

    table = read_table(folder / "model_noise.dat", [None, "inoise"])
    noise.loglog(table[None], table["inoise"] * 1e12, "k--", linewidth=1,
                 label="model, blocks")
    whole = read_table(point_folder(run, "noise", "typ") / "noise.dat", [None, "inoise"])
    keep = whole[None] <= table[None].max()
    noise.loglog(whole[None][keep], whole["inoise"][keep] * 1e12, color="C0",
                 linewidth=1, label="transistors, whole IP")
    noise.axvspan(0.1, 10, color="grey", alpha=0.1)
    noise.set_xlabel("frequency (Hz)", fontsize=8)
    noise.set_ylabel("noise, 10 uA (pA/rtHz)", fontsize=8)
    noise.legend(fontsize=6)
    for axes in (drift, noise):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3, which="both")
    figure.suptitle(f"Error model against the transistors\n{source()}", fontsize=7)
    finish(figure, out, "model_typ.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedbiasref.plots")
    parser.add_argument("run", type=Path,
                        help="folder of a whole signoff run")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        drift_plot(args.run, args.out)
        noise_plot(args.run, args.out)
        ripple_plot(args.run, args.out)
        startup_plot(args.run, args.out, "startup_supply", "supply",
                     "supply (V)", "Start-up from a 10 us supply ramp")
        startup_plot(args.run, args.out, "startup_enable", "enable",
                     "EN pin (V)", "Start-up from enable")
        trim_code_plot(args.run, args.out)
        trim_change_plot(args.run, args.out)
        startup_plot(args.run, args.out, "trim_undriven", "supply",
                     "supply (V)",
                     "Start-up from a 10 us supply ramp, trim pins open")
        model_plot(args.run, args.out)
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
