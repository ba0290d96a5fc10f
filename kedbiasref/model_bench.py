import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kedbiasref import model
from kedbiasref.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent

BLOCK_DECKS = {
    "ptat_core": ROOT / "benches/ptat_core.sp",
    "ctat_core": ROOT / "benches/ctat_core.sp",
    "sum_mirror": ROOT / "benches/sum_mirror.sp",
    "curvature_core": ROOT / "benches/curvature_core.sp",
}
NOISE_BLOCKS = ("ptat_core", "ctat_core", "sum_mirror")   # the curvature bench runs no .noise
SEGMENT_DECK = ROOT / "benches/model/rppd_segment.sp"
TRIM_DECK = ROOT / "benches/model/output_trim.sp"
DRIFT_DECK = ROOT / "benches/drift.sp"
TRIM_ENDS = {"trim_low": -64, "trim_high": 63}

ERRORS = re.compile(
    r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
    r"unknown (model|subckt)|could not find")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MISMATCH_SECTIONS = re.compile(
    r"(?im)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$")


class BenchError(RuntimeError):
    """Raised when a simulation of the model bench fails."""


# DECKS
def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def expand(path, supplied, seen=()):
    """A deck's lines with its includes read in.

    A file that defines only subcircuits that the netlist supplies is left
    out, so that the blocks are the ones signoff gives (extracted where
    drawn), as in signoff's own runs of the decks.
    """
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    defined = subcircuits(text)
    if seen and defined and defined <= supplied:
        return []
    lines = []
    for line in text.splitlines():
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match:
            lines += expand(path.parent / match[1], supplied, (*seen, path))
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist):
    netlist_text = Path(netlist).read_text()
    lines = expand(deck, subcircuits(netlist_text))
    title, body = lines[0], lines[1:]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


NOISE_SECTION = re.compile(r"(?ms)^noise v\(sense\) .*?^setplot const\n")


def without_noise(text, name):
    """A deck's text without its .noise run, for mismatch samples, whose noise is not read."""
    text, count = NOISE_SECTION.subn("", text)
    if count != 1:
        raise BenchError(f"{name}: {count} noise sections, not one")
    return text


def drift_at_code(header, netlist, code):
    """The whole IP's drift deck with its pins driven to one code."""
    text, count = re.subn(r"(?im)^\.param\s+trim\s*=\s*0\s*$", f".param trim={code}",
                          compose(DRIFT_DECK, header, netlist))
    if count != 1:
        raise BenchError(f"{DRIFT_DECK} sets the code in {count} lines, not one")
    return text


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and one seed."""
    text, count = MISMATCH_SECTIONS.subn(lambda match: f"{match[1]}{match[2]}_mismatch", header_text)
    if count != 5:
        raise BenchError(f"the header names {count} of the five model sections with mismatch")
    text, count = re.subn(r"(?im)^(\.option\s+seed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise BenchError("the header sets no seed")
    return text


# RUNS
def simulate(name, deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    error = ERRORS.search(text)
    if done.returncode != 0 or error:
        cause = error[0].strip() if error else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}: {cause}; see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures


def table(path, column):
    try:
        data = read_table(path, [None, column])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return data[None], data[column]


def read_columns(path, columns):
    """The sweep and the named columns of a wrdata table, in that order."""
    try:
        data = read_table(path, [None, *columns])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return (data[None], *(data[column] for column in columns))


def figure(figures, name, deck):
    if name not in figures:
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


def read_raw(path):
    """Names and values of an ngspice ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + count]]
        values_at = lines.index("Values:") + 1
        numbers = [float(line.split("\t")[-1]) for line in lines[values_at:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file that can be read") from None
    if len(numbers) != count * points:
        raise BenchError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    return names, np.array(numbers).reshape(points, count).T


def block_noise(path, block="xdut"):
    """Frequency and the density at the output from the devices inside one instance.

    ngspice lists each device's total and then its generators, whose names
    extend the total's with an underscore.
    """
    names, values = read_raw(path)
    vectors = dict(zip(names, values))
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in vectors:
            raise BenchError(f"{path}: no {needed}")
    devices = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in devices
              if not any(name.startswith(other + "_") for other in devices if other != name)]
    power = sum(vectors[name]**2 for name in totals)
    total = vectors["onoise_spectrum"]**2
    if not np.allclose(power, total, rtol=0.01):
        raise BenchError(f"{path}: the devices' noise does not add up to the total")
    inside = [name for name in totals if re.match(rf"onoise_\w\.{block}\.", name)]
    if not inside:
        raise BenchError(f"{path}: no device inside {block}")
    return vectors["frequency"], np.sqrt(sum(vectors[name]**2 for name in inside))


def trim_parameters(folder, header, netlist, noise=True):
    """The output stage's gain and the trim's parameters from one run of its deck.

    Returns the parameters and the fit's gap at c = +63, which is not fitted.
    """
    text = compose(TRIM_DECK, header, netlist)
    if not noise:
        text = without_noise(text, "output_trim")
    run = simulate("output_trim", text, folder / "output_trim")
    try:
        data = read_table(folder / "output_trim/output_trim.dat",
                          [None, "iout_cold", "iout", "iout_hot"])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    currents = (data[None], data["iout_cold"], data["iout"], data["iout_hot"])
    values = {"stage_gain": figure(run, "stage_gain", "output_trim")} | model.fit_trim(*currents)
    return values, model.trim_fit_error_pct(values, *currents)


def block_parameters(folder, header, netlist, resistor, noise=True):
    """Fit the model's block parameters from one run of each block bench.

    The output stage's noise comes from its trim deck at c = 0, where the
    64 unit runs to IOUT with the fixed part, as in the untrimmed IP.
    """
    runs = {}
    for name, deck in BLOCK_DECKS.items():
        text = compose(deck, header, netlist)
        if not noise and name in NOISE_BLOCKS:
            text = without_noise(text, name)
        runs[name] = simulate(name, text, folder / name)
    values = dict(resistor)
    ptat_t, ptat_i = table(folder / "ptat_core/ptat_core.dat", "iptat")
    ctat_t, ctat_i = table(folder / "ctat_core/ctat_core.dat", "ictat")
    values |= model.fit_ptat(ptat_t, ptat_i, resistor)
    values |= model.fit_ctat(ctat_t, ctat_i, resistor)
    curv = read_columns(folder / "curvature_core/curvature_core.dat", ["icurv", "iptat", "ictat"])
    values |= model.fit_curvature(*curv, resistor)
    for key in model.WEIGHT_KEYS:
        values[key] = figure(runs["sum_mirror"], key, "sum_mirror")
    trim, trim_fit_error = trim_parameters(folder, header, netlist, noise)
    values |= trim
    fits = {
        "ptat_fit_error_pct": model.fit_error_pct(model.ptat_current(values, ptat_t), ptat_i),
        "ctat_fit_error_pct": model.fit_error_pct(model.ctat_current(values, ctat_t), ctat_i),
        "curv_fit_error_pct": model.fit_error_pct(
            model.W_CURV * model.curvature_current(values, curv[0]), curv[1]),
        "trim_fit_error_pct": trim_fit_error,
    }
    densities = None
    if noise:
        densities = [block_noise(folder / f"{name}/{name}_noise.raw")
                     for name in (*NOISE_BLOCKS, "output_trim")]
    return values, fits, densities


# MAIN
def run(corner, typical, seeds, draws):
    """The model's figures at one corner.

    The absolute output current, which the trim is judged on, is the
    model's I_REF at 27 C (the current that the summing mirror's bank sinks
    from PGO, from the block fits) times the output stage's gain at c = 0
    from the output stage's trim deck. The model otherwise holds ratios.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    printed = {}

    # RESISTOR
    simulate("rppd_segment", compose(SEGMENT_DECK, header, netlist), folder / "rppd_segment")
    resistor = model.fit_resistor(*table(folder / "rppd_segment/rppd_segment.dat", "rseg"))

    # BLOCKS
    values, fits, densities = block_parameters(folder, header, netlist, resistor)
    (folder / "model_parameters.txt").write_text(model.format_table(values))
    values = model.read_table(folder / "model_parameters.txt")
    printed |= fits

    # WHOLE IP
    simulate("drift", compose(DRIFT_DECK, header, netlist), folder / "drift")
    errors = {}
    for state in ("low", "high"):
        temperature, current = table(folder / f"drift/drift_{state}.dat", "iout")
        errors[state] = model.agreement_pct(values, temperature, current)
    printed["drift_error_low_pct"] = errors["low"]
    printed["drift_error_high_pct"] = errors["high"]
    printed["drift_error_pct"] = max(errors.values())
    printed["model_drift_pct"] = model.box_drift_pct(values)

    # WHOLE IP AT THE END CODES
    # Both ranges, as at c = 0; the unit weights are fitted in low range.
    for name, code in TRIM_ENDS.items():
        simulate(f"drift_{name}", drift_at_code(header, netlist, code), folder / f"drift_{name}")
        errors = [model.agreement_pct(values, *table(folder / f"drift_{name}/drift_{state}.dat",
                                                     "iout"), code=code)
                  for state in ("low", "high")]
        printed[f"drift_error_{name}_pct"] = max(errors)
        printed[f"model_drift_{name}_pct"] = model.box_drift_pct(values, code=code)

    # TRIM
    reach_low, reach_high = model.trim_reach(values)
    printed["model_iout_ua"] = model.untrimmed_current(values) * 1e6
    printed["trim_step_pct"] = values["trim_step_pct"]
    printed["trim_reach_low_ua"] = reach_low * 1e6
    printed["trim_reach_high_ua"] = reach_high * 1e6

    # NOISE
    frequency = densities[0][0]
    for other, _ in densities[1:]:
        if not np.allclose(other, frequency):
            raise BenchError("the block noise runs used different frequencies")
    density = model.output_noise_density(frequency, *(density for _, density in densities),
                                         gains=model.noise_gains(values))
    printed["noise_lf_na"] = model.low_frequency_noise_na(frequency, density)
    np.savetxt(folder / "model_noise.dat", np.column_stack([frequency, density]),
               header="frequency inoise", comments="")

    # MISMATCH YIELD AND SHARES OF THE BOW
    if corner == typical:
        printed |= model.bow_parts(values)
        header_text = header.read_text()
        samples = []
        for seed in range(1, seeds + 1):
            sampled = folder / f"seed_{seed}"
            sampled.mkdir(parents=True, exist_ok=True)
            (sampled / "header.spice").write_text(mismatch_header(header_text, seed))
            sample, _, _ = block_parameters(sampled, sampled / "header.spice", netlist, resistor,
                                            noise=False)
            samples.append(sample)
        for state, stream in (("low", 1), ("high", 2)):
            share, box = model.drift_yield(values, samples, draws=draws, seed=stream)
            printed[f"yield_{state}_pct"] = share * 100.0
            printed[f"yield_{state}_lower_pct"] = model.yield_lower_bound(share, draws) * 100.0
            printed[f"drift_3sigma_{state}_pct"] = float(np.mean(box) + 3.0 * np.std(box))
        # The same parts as the low-range drift yield (stream 1), each
        # trimmed to the code nearest 10.00 uA on its own unit weights.
        share, error = model.trimmed_yield(values, samples, draws=draws, seed=1)
        printed["trim_yield_pct"] = share * 100.0
        printed["trim_yield_lower_pct"] = model.yield_lower_bound(share, draws) * 100.0
        printed["trim_error_max_pct"] = float(np.max(np.abs(error)))
        untrimmed = model.untrimmed_current(model.draw_parts(values, samples, draws, seed=1))
        printed["model_iout_sigma_pct"] = float(np.std(untrimmed) / np.mean(untrimmed) * 100.0)
    for name, value in printed.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedbiasref.model_bench")
    parser.add_argument("--typical", default="typ",
                        help="corner at which the mismatch yield is drawn (default typ)")
    parser.add_argument("--seeds", type=int, default=20,
                        help="mismatch samples of each block bench (default 20)")
    parser.add_argument("--draws", type=int, default=1000,
                        help="model draws of the yield (default 1000)")
    args = parser.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        printed = run(corner, args.typical, args.seeds, args.draws)
    except KeyError as error:
        print(f"model: error: {error.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    except (BenchError, model.ModelError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
