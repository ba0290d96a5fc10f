import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    METAL2, METAL3, VIA2, Block, count, draw_spines, dummy, mirror_rows, parts, pmos_rows, ports,
    read, resistor, ring, stack, to_spine, transistor)
from ptat_core import NPN_PITCH_X, NPN_PITCH_Y, SEGMENT, diode, pair_row  # noqa: E402  the cores' parts
from startup import mim  # noqa: E402  a MIM plate with its two tracks

# Metal3 collector line of each net, right of the device centre
COLLECTOR_LINE = {"ED": 1.7, "ER": 2.5}
COLUMNS = 16    # four rows of 16 span the device rows above


def centroid_pattern(diodes, references, columns):
    """Diodes on every fourth diagonal of the array, so both groups share its centre."""
    rows = (diodes + references) // columns
    step = (diodes + references) // diodes
    pattern = [["ED" if (row + col) % step == 1 else "ER" for col in range(columns)] for row in range(rows)]
    symmetric = all(pattern[row][col] == pattern[rows - 1 - row][columns - 1 - col]
                    for row in range(rows) for col in range(columns))
    if rows * columns != diodes + references or sum(r.count("ED") for r in pattern) != diodes or not symmetric:
        raise ValueError("%d diodes and %d references make no common-centroid array %d wide"
                         % (diodes, references, columns))
    return pattern


def hbt_grid(block, pattern, spines):
    """Diode-connected npn13G2 on their nets, ED bus below the array and ER bus above it."""
    rows, columns = len(pattern), len(pattern[0])
    top = rows * NPN_PITCH_Y
    right = columns * NPN_PITCH_X
    bus = {"ED": -1.0, "ER": top + 1.0}
    bus_vss = -2.0

    # devices, each with its own collector stub
    for row, nets in enumerate(pattern):
        for col, net in enumerate(nets):
            cx = 3.35 + col * NPN_PITCH_X
            cy = 3.33 + row * NPN_PITCH_Y
            diode(block, cx, cy)
            line = cx + COLLECTOR_LINE[net]
            block.box(METAL2, cx + 0.4, cy + 1.6, line + 0.3, cy + 2.0)
            block.box(VIA2, line - 0.095, cy + 1.705, line + 0.095, cy + 1.895)

    # emitters down to VSS, collectors along the column to their bus
    for col in range(columns):
        cx = 3.35 + col * NPN_PITCH_X
        block.box(METAL3, cx - 0.3, bus_vss - 0.3, cx + 0.3, 3.33 + (rows - 1) * NPN_PITCH_Y + 0.5)
        block.box(VIA2, cx - 0.095, bus_vss - 0.095, cx + 0.095, bus_vss + 0.095)
        for net, offset in COLLECTOR_LINE.items():
            line = cx + offset
            ys = [3.33 + 1.8 + row * NPN_PITCH_Y for row in range(rows) if pattern[row][col] == net]
            ys.append(bus[net])
            block.box(METAL3, line - 0.2, min(ys) - 0.2, line + 0.2, max(ys) + 0.2)
            block.box(VIA2, line - 0.095, bus[net] - 0.095, line + 0.095, bus[net] + 0.095)

    for net, track, width in (("ER", bus["ER"], 0.4), ("ED", bus["ED"], 0.4), ("VSS", bus_vss, 0.6)):
        to_spine(block, spines, net, right + 1.0, track, width)
    return {"x_end": right, "low": bus_vss - 0.5, "high": bus["ER"] + 0.4}


def curvature_core():
    netlist = read("curvature_core")
    devices = parts(netlist)
    block = Block("curvature_core")
    pins = ports(netlist, "curvature_core")
    spines = pins + ["ED", "ER", "S3", "B3", "AP", "AN", "A1", "A2"]

    # QD spread evenly among QR about one centre, so a gradient of Is shifts both VBE alike and leaves ln(A)
    pattern = centroid_pattern(count(netlist, r"^XQD_\d+\s"), count(netlist, r"^XQR_\d+\s"), COLUMNS)
    rows = [hbt_grid(block, pattern, spines)]

    # R_C as one serpentine of the unit segment, so its sheet and tc1 follow R1 and R1a
    segments = count(netlist, r"^XRC_\d+\s")
    chain = ["S3"] + ["RC_%d" % i for i in range(1, segments)] + ["ER"]
    resistors = [resistor(SEGMENT, "VSS", "VSS")]
    for i in range(segments):
        lower, upper = (chain[i], chain[i + 1]) if i % 2 == 0 else (chain[i + 1], chain[i])
        resistors.append(resistor(SEGMENT, lower, upper))
    resistors.append(resistor(SEGMENT, "VSS", "VSS"))

    # MN3 and MN4 as the cores' ABBA pair row, so a gradient adds no offset to the VBE difference
    pair = pair_row(devices["MN3"]["nets"][1], ("S3", "B3"), ("ED", "NGC"))
    cascodes = [transistor(devices["MN3C"])]
    stack(block, rows, resistors + pair + cascodes, tap=("ptap1", "VSS"), spines=spines, straps=chain[1:-1])
    ring(block, -2.5, rows[0]["low"], max(r["x_end"] for r in rows) + 2.5, rows[-1]["high"] + 1.5, spines)

    # copy units interleaved over two rows, so I_P' and I_N' share one centroid and A stays 3
    copies = {"AP": count(netlist, r"^XMCP_\d+\s"), "AN": count(netlist, r"^XMCN_\d+\s")}
    mirror = mirror_rows(copies, {"AP": devices["MCP_0"]["nets"][1], "AN": devices["MCN_0"]["nets"][1]})
    mirror[0] += [transistor(devices["MCPC"]), transistor(devices["MCNC"])]

    # MP1 and MP2 side by side between dummies, so a gradient does not skew the loop's 1:1 ratio
    unit = devices["MP1"]
    output = [dummy("pmosHV", unit["w"], unit["l"], "VDD"), transistor(unit), transistor(devices["MP2"]),
              dummy("pmosHV", unit["w"], unit["l"], "VDD"),
              transistor(devices["MP1C"]), transistor(devices["MP2C"]), transistor(devices["MT"])]
    pmos_rows(block, rows, mirror + [output], spines)
    mim(block, devices["CPGC"], spines, block.cell.dbbox().top + 1.5)

    draw_spines(block, spines, pins)
    block.write()


if __name__ == "__main__":
    curvature_core()
