import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    Block, count, draw_spines, dummy, folded, mirror_rows, mos, nmos_rows, parts,
    pmos_rows, read, resistor, transistor)


def sum_mirror():
    netlist = read("sum_mirror")
    counts = {"A20": count(netlist, r"^XM20_\d+\s"), "A22": count(netlist, r"^XM22_\d+\s")}
    parts_of = parts(netlist)
    block = Block("sum_mirror")
    ports = ["VDD", "VSS", "PG", "PC", "PGA", "PCA", "PGC", "RANGE", "ISINK", "ICB", "NS"]
    spines = ports + ["NSC", "NCS", "A20", "A22", "A24", "BS", "U0", "U1", "U2", "U3", "UQ", "RB", "RBB"]

    # bank in common centroid around the sum diode
    order = ["U2", "U0", "BS", "U1", "U3", "UQ"]
    unit = "nmosHV", "5u", "20u"
    bank = [dummy(*unit, "VSS")]
    for drain in order:
        bank.append(mos("nmosHV", "1.25u" if drain == "UQ" else "5u", "20u", 1, "NS", "VSS", drain))
    bank.append(dummy(*unit, "VSS"))

    # cascodes in the same order, then the range decode and cascode gate switch
    outputs = {"U2": "ISINK", "U0": "ISINK", "BS": "NS", "U1": "ISINK", "U3": "ISINK", "UQ": "ICB"}
    gates = {"U0": "NSC", "BS": "NSC", "UQ": "NSC"}
    cascodes = [mos("nmosHV", "5u" if source == "UQ" else "20u", "2u", 1 if source == "UQ" else 2,
                    gates.get(source, "NCS"), source, outputs[source]) for source in order]
    decode = [
        mos("nmosHV", "1u", "0.5u", 1, "RANGE", "VSS", "RB"),
        mos("nmosHV", "1u", "0.5u", 1, "RB", "VSS", "RBB"),
        mos("nmosHV", "1u", "0.5u", 1, "RBB", "NCS", "NSC"),
        mos("nmosHV", "1u", "0.5u", 1, "RB", "VSS", "NCS"),
    ]
    rows = [{"high": 3.0}]    # room for the ring below the bank
    nmos_rows(block, rows, [bank, cascodes + decode + [resistor(folded(netlist, "RBS"), "NSC", "NS")]],
              spines, rows[0]["high"] - 1.0)

    # copies, then cascodes and the range inverters
    mirror = mirror_rows(counts, {"A20": "PG", "A22": "PGA"})

    # The curvature units go one to the middle of each row, so their centroid
    # is the array's and a gradient moves the three weights alike. The CTAT
    # half unit sits beside the second one; at 5 % of its copy its offset
    # from the centroid costs nothing measurable.
    curvature = [transistor(part) for name, part in parts_of.items() if re.match(r"^M24_\d+$", name)]
    middle = len(mirror[0]) // 2
    for row, unit in zip(mirror, curvature):
        row.insert(middle, unit)
    mirror[-1].insert(middle + 1, transistor(parts_of["M22_H"]))
    mirror[0] += [
        mos("pmosHV", "20u", "1u", 2, "PC", "A20", "NSC"),
        mos("pmosHV", "20u", "1u", 2, "PCA", "A22", "NSC"),
        mos("pmosHV", "20u", "1u", 2, "PC", "A24", "NSC"),
        mos("pmosHV", "2u", "0.5u", 1, "RANGE", "VDD", "RB"),
        mos("pmosHV", "2u", "0.5u", 1, "RB", "VDD", "RBB"),
        mos("pmosHV", "1u", "0.5u", 1, "RB", "NCS", "NSC"),
    ]
    pmos_rows(block, rows, mirror, spines)

    draw_spines(block, spines, ports)
    block.write()


if __name__ == "__main__":
    sum_mirror()
