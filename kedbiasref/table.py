import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path



# Locked rows whose words leave out a condition that their bench sets
CONDITIONS = {
    "supply_ripple": "Output change per volt of 100 kHz supply ripple, low range, stretch goal",
}


class TableError(ValueError):
    """Raised when a run's values cannot be read."""


def load(configuration):
    """Rows and extracted cells of a configuration and its includes."""
    rows, extracted = {}, []
    path = Path(configuration)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read: {error}") from None
    include = data.get("include")
    for included in [include] if isinstance(include, str) else include or []:
        more_rows, more_cells = load(Path(included))
        rows |= more_rows
        extracted += more_cells
    for row in data.get("spec", []):
        rows[row["name"]] = row
    extracted += [cell["name"] for cell in data.get("cell", []) if "extracted" in cell]
    if "extracted" in data.get("library", {}):
        extracted += data["library"].get("cells", [])
    return rows, extracted


def run_label(netlist, extracted):
    """signoff marks a run "schematic" when any of its cells has no layout,
    so a run of a configuration with extracted cells and a "schematic" mark
    has those cells extracted and the others from their schematics."""
    if not extracted:
        return "schematic"
    if netlist == "schematic":
        return "core extracted"
    return "extracted"


def read_values(path):
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error}") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path}: not a values table of signoff")
    grouped = {}
    for record in records:
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}: {record['row']} at {record['where']} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {record['row']} at {record['where']} is not finite")
        grouped.setdefault(record["row"], []).append((record["where"], value, record))
    return grouped


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def number(value):
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.4g}" if abs(value) < 100 else f"{value:.0f}"


def table(values_path, configuration):
    rows, extracted = load(configuration)
    lines = ["| Figure | Conditions | Min | Typ | Max | Limit | Unit | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for name, points in read_values(values_path).items():
        row = rows.get(name)
        if row is None:
            raise TableError(f"{values_path}: no row {name} in {configuration}")
        numbers = [value for _, value, _ in points]
        typical = [value for where, value, _ in points if re.split(r"[ ,]", where)[0] == "typ"]
        typ = number(typical[0]) if len(typical) == 1 else \
            f"{number(min(typical))} to {number(max(typical))}" if typical else ""
        runs = {run_label(record["netlist"], extracted) for _, _, record in points}
        run = ", ".join(sorted(runs))
        if name.startswith("model"):
            run = f"model against the transistors ({run})"
        lines.append("| " + " | ".join([
            name, CONDITIONS.get(name, row.get("about", name)), number(min(numbers)), typ, number(max(numbers)),
            limit_text(row) + (" (stretch)" if row.get("stretch") else ""), row.get("unit", ""), run]) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedbiasref.table")
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole signoff run")
    parser.add_argument("configuration", type=Path)
    args = parser.parse_args(argv)
    try:
        print(table(args.values, args.configuration), end="")
    except TableError as error:
        print(f"table: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
