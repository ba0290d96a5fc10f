import argparse
import itertools
import sys
from pathlib import Path

BLOCKS = ["ptat_core", "ctat_core", "curvature_core", "sum_mirror", "startup", "output_stage", "trim_decode"]
MOS_SKEWS = ["tt", "ss", "ff", "sf", "fs"]
PASSIVE_SKEWS = ["typ", "wcs", "bcs"]


# CORNERS
def corner(name, process, vdd, temp, passives):
    return {"name": name, "process": process, "vdd": vdd, "temp": temp,
            "res": passives[0], "cap": passives[1], "hbt": passives[2]}


def crossing_corners():
    """Slow and cold is the locked corner "slow", so it is not written again."""
    corners = [corner("fast_hot_3v0", "ff", 3.0, 125, ["bcs"] * 3)]
    for process, passives in (("ss", "bcs"), ("ff", "wcs")):
        for end, temp in (("cold", -40), ("hot", 125)):
            corners.append(corner(f"{process}_{passives}_{end}", process,
                                  3.0, temp, [passives] * 3))
    return corners


def skew_corners():
    return [corner(f"{mos}_r{res}_c{cap}_h{hbt}", mos, 3.3, 27,
                   [res, cap, hbt])
            for mos, res, cap, hbt in itertools.product(
                MOS_SKEWS, PASSIVE_SKEWS, PASSIVE_SKEWS, PASSIVE_SKEWS)]


def corner_names(kind):
    if kind == "crossings":
        return ["slow"] + [entry["name"] for entry in crossing_corners()]
    return [entry["name"] for entry in skew_corners()]


# CONFIGURATIONS
def write_configs(kind, folder):
    """One configuration a base, which includes the base and adds the corners."""
    if kind == "crossings":
        bases, corners = ["kedbiasref"] + BLOCKS, crossing_corners()
    else:
        bases, corners = ["kedbiasref"], skew_corners()
    folder.mkdir(parents=True, exist_ok=True)
    for base in bases:
        lines = [f'include = "signoff/{base}.toml"', ""]
        for entry in corners:
            lines.append("[[corner]]")
            for key, value in entry.items():
                lines.append(f"{key} = {value!r}".replace("'", '"'))
            lines.append("")
        (folder / f"{base}_{kind}.toml").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedbiasref.corners")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("configs", "names"):
        sub = commands.add_parser(command)
        sub.add_argument("kind", choices=["crossings", "skews"])
        if command == "configs":
            sub.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    if args.command == "configs":
        write_configs(args.kind, args.folder)
    else:
        print(",".join(corner_names(args.kind)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
