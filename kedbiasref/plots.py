import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kedbiasref.measure import MeasureError, read_table  # noqa: E402

DRIFT = "kedbiasref.sim.drift/spec/drift/typ_vdd_3.3/drift_{}.dat"
NOISE = "kedbiasref.sim.noise/spec/noise/typ/noise.dat"
NOTE = "core extracted, typical corner, from `make` (signoff sim)"


def drift_plot(build, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for state, label in (("low", "10 uA"), ("high", "40 uA")):
        table = read_table(build / DRIFT.format(state), [None, "iout"])
        temperature, current = table[None], table["iout"]
        reference = current[abs(temperature - 27).argmin()]
        axes.plot(temperature, (current / reference - 1) * 100, label=label)
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("change from 27 C (%)")
    axes.set_title(f"Output drift at 3.3 V ({NOTE})", fontsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "drift_typ.png")
    plt.close(figure)


def noise_plot(build, out):
    table = read_table(build / NOISE, [None, "inoise"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(table[None], table["inoise"] * 1e12)
    axes.axvspan(100, 1e6, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (pA/rtHz)")
    axes.set_title(f"Output current noise, 10 uA ({NOTE})", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "noise_typ.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedbiasref.plots")
    parser.add_argument("build", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        drift_plot(args.build, args.out)
        noise_plot(args.build, args.out)
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
