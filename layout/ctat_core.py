import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    Block, METAL3, VIA2, count, draw_spines, folded, mos, nmos_rows, read, resistor, stack, to_spine)
from ptat_core import (  # noqa: E402  the parts the two cores share
    NPN_PITCH_X, NPN_PITCH_Y, SEGMENT, core_mirror, diode, pair_row)


def hbt_row(block, x, y, n, node, spines):
    """n diode-connected npn13G2 side by side, emitters to a VSS bus below."""
    bus_vss = y - 1.0
    cy = y + 3.33
    for i in range(n):
        cx = x + 3.35 + i * NPN_PITCH_X
        diode(block, cx, cy)
        block.box(METAL3, cx - 0.3, bus_vss - 0.3, cx + 0.3, cy + 0.5)
        block.box(VIA2, cx - 0.095, bus_vss - 0.095, cx + 0.095, bus_vss + 0.095)
    right = x + n * NPN_PITCH_X
    for net, track, width in ((node, cy + 1.8, 0.4), ("VSS", bus_vss, 0.6)):
        to_spine(block, spines, net, right + 1.0, track, width)
    return {"x_end": right, "low": bus_vss - 0.5, "high": y + NPN_PITCH_Y + 0.5}


def ctat_core():
    netlist = read("ctat_core")
    units = count(netlist, r"^XMP1_\d+\s")
    segments = count(netlist, r"^XR1A_\d+\s")
    diodes = count(netlist, r"^XQ2A_\d+\s")
    block = Block("ctat_core")
    spines = ["VDD", "VSS", "PGA", "PCA", "NGA", "NC", "A1", "A2", "B3", "B4", "S3", "E2"]
    rows = [hbt_row(block, 0.0, 0.0, diodes, "E2", spines)]

    # R1a as one serpentine of unit segments
    chain = ["S3"] + ["R1A_%d" % i for i in range(1, segments)] + ["VSS"]
    resistors = [
        resistor(folded(netlist, "RB"), "PGA", "PCA"),
        resistor(folded(netlist, "RBN"), "NC", "NGA"),
        resistor(SEGMENT, "VSS", "VSS"),
    ]
    for i in range(segments):
        lower, upper = (chain[i], chain[i + 1]) if i % 2 == 0 else (chain[i + 1], chain[i])
        resistors.append(resistor(SEGMENT, lower, upper))
    resistors.append(resistor(SEGMENT, "VSS", "VSS"))
    stack(block, rows, resistors, spines=spines, straps=chain[1:-1])

    cascodes = [
        mos("nmosHV", "20u", "1u", 2, "NC", "B3", "PCA"),
        mos("nmosHV", "20u", "1u", 2, "NC", "B4", "NGA"),
    ]
    nmos_rows(block, rows, [pair_row("NGA", ("S3", "B3"), ("E2", "B4")) + cascodes], spines, rows[0]["low"])

    core_mirror(block, rows, units, "PGA", "PCA", spines)
    draw_spines(block, spines, ["VDD", "VSS", "PGA", "PCA", "NGA"])
    block.write()


if __name__ == "__main__":
    ctat_core()
