import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    Block, METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3, count, draw_spines, dummy,
    folded, mirror_rows, mos, nmos_rows, pmos_rows, read, resistor, to_spine)

# CORE PARTS
# The CTAT core repeats the PTAT core's diodes, R1 segment, pair and mirror,
# and its script takes them from here.

NPN_PITCH_X = 6.7
NPN_PITCH_Y = 7.11
SEGMENT = {"w": "1u", "l": "20u", "b": 0}    # unit segment of R1


def diode(block, cx, cy):
    """npn13G2 centred on (cx, cy) with collector and base joined up to the Metal2 row."""
    block.place("npn13G2", {"Nx": 1}, cx, cy)
    block.box(METAL1, cx + 0.6, cy - 1.26, cx + 0.9, cy + 1.95)
    block.box(VIA1, cx + 0.655, cy + 1.705, cx + 0.845, cy + 1.895)
    block.box(VIA2, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def pair_row(gate, first, second):
    """MN3 and MN4 each as two halves in ABBA order between dummies."""
    devices = [dummy("nmosHV", "10u", "4u", "VSS")]
    for source, drain in (first, second, second, first):
        devices.append(mos("nmosHV", "20u", "4u", 2, gate, source, drain))
    return devices + [dummy("nmosHV", "10u", "4u", "VSS")]


def core_mirror(block, rows, units, gate, cascode, spines):
    """A core's PMOS mirror rows, with its two cascodes at the end of the first row."""
    mirror = mirror_rows({"A1": units, "A2": units}, {"A1": gate, "A2": gate})
    mirror[0] += [
        mos("pmosHV", "20u", "1u", 2, cascode, "A1", gate),
        mos("pmosHV", "20u", "1u", 2, cascode, "A2", "NC"),
    ]
    pmos_rows(block, rows, mirror, spines)


# HBT ARRAY
# Positions of per_position npn13G2 each, cols x rows devices a position, 3 x 3
# positions with the unit in the centre. Collector and base join on Metal1 and
# run on Metal2 along each device row. Emitters drop on Metal3 to the VSS bus
# below, outer positions reach the array net on Metal3, and the centre position
# leaves on Metal4 over the top positions.


def hbt_array(block, x, y, cols, rows, unit, array, spines):
    for row_index in range(3 * rows):
        for col_index in range(3 * cols):
            cx = x + 3.35 + col_index * NPN_PITCH_X
            cy = y + 3.33 + row_index * NPN_PITCH_Y
            diode(block, cx, cy)

    top = y + 3 * rows * NPN_PITCH_Y
    right = x + 3 * cols * NPN_PITCH_X
    bus_array_top = top + 1.0
    bus_unit = top + 2.0
    bus_array_bottom = y - 1.0
    bus_vss = y - 2.0

    # collector rows, one piece per position
    for row_index in range(3 * rows):
        cy = y + 3.33 + row_index * NPN_PITCH_Y
        for position in range(3):
            x1 = x + 3.35 + position * cols * NPN_PITCH_X
            x2 = x1 + (cols - 1) * NPN_PITCH_X
            block.box(METAL2, x1 + 0.4, cy + 1.6, x2 + 2.0, cy + 2.0)

    for col_index in range(3 * cols):
        cx = x + 3.35 + col_index * NPN_PITCH_X
        line = cx + 1.7
        first = y + 3.33 + 1.8
        last = first + (3 * rows - 1) * NPN_PITCH_Y
        for row_index in range(3 * rows):
            block.box(VIA2, line - 0.095, first + row_index * NPN_PITCH_Y - 0.095,
                      line + 0.095, first + row_index * NPN_PITCH_Y + 0.095)

        # emitters
        block.box(METAL3, cx - 0.3, bus_vss - 0.3, cx + 0.3, last - 1.8 + 0.5)
        block.box(VIA2, cx - 0.095, bus_vss - 0.095, cx + 0.095, bus_vss + 0.095)

        # collectors
        if col_index // cols == 1:
            lower_end = first + (rows - 1) * NPN_PITCH_Y
            upper_start = first + 2 * rows * NPN_PITCH_Y
            unit_first = first + rows * NPN_PITCH_Y
            unit_last = unit_first + (rows - 1) * NPN_PITCH_Y
            block.box(METAL3, line - 0.2, bus_array_bottom - 0.2, line + 0.2, lower_end + 0.2)
            block.box(METAL3, line - 0.2, upper_start - 0.2, line + 0.2, bus_array_top + 0.2)
            block.box(METAL3, line - 0.2, unit_first - 0.2, line + 0.2, unit_last + 0.2)
            block.box(VIA3, line - 0.095, unit_last - 0.095, line + 0.095, unit_last + 0.095)
            block.box(METAL4, line - 0.2, unit_last - 0.2, line + 0.2, bus_unit + 0.2)
            block.via(line, bus_unit, 2, 4)
        else:
            block.box(METAL3, line - 0.2, bus_array_bottom - 0.2, line + 0.2, bus_array_top + 0.2)
        block.box(VIA2, line - 0.095, bus_array_bottom - 0.095, line + 0.095, bus_array_bottom + 0.095)
        block.box(VIA2, line - 0.095, bus_array_top - 0.095, line + 0.095, bus_array_top + 0.095)

    for net, track, width in ((array, bus_array_top, 0.4), (unit, bus_unit, 0.4),
                              (array, bus_array_bottom, 0.4), ("VSS", bus_vss, 0.6)):
        to_spine(block, spines, net, right + 1.0, track, width)

    return {"x_end": right, "low": bus_vss - 0.5, "high": bus_unit + 0.4}


def ptat_core():
    netlist = read("ptat_core")
    per_position = count(netlist, r"^Xq\d+\s")
    units = count(netlist, r"^XMP1_\d+\s")
    block = Block("ptat_core")
    spines = ["VDD", "VSS", "PG", "PC", "NG", "NC", "A1", "A2", "B3", "B4", "S3", "E1", "E2"]
    cols = 8 if per_position % 8 == 0 else 4
    rows = [hbt_array(block, 0.0, 0.0, cols, per_position // cols, "E2", "E1", spines)]

    # resistors, pair and cascodes in one row
    resistors = [
        resistor(folded(netlist, "RB"), "PG", "PC"),
        resistor(folded(netlist, "RBN"), "NC", "NG"),
        resistor(SEGMENT, "VSS", "VSS"),
        resistor(SEGMENT, "S3", "R1M"),
        resistor(SEGMENT, "E1", "R1M"),
        resistor(SEGMENT, "VSS", "VSS"),
    ]
    cascodes = [
        mos("nmosHV", "20u", "1u", 2, "NC", "B3", "PC"),
        mos("nmosHV", "20u", "1u", 2, "NC", "B4", "NG"),
    ]
    nmos_rows(block, rows, [resistors + pair_row("NG", ("S3", "B3"), ("E2", "B4")) + cascodes],
              spines, rows[0]["low"])

    core_mirror(block, rows, units, "PG", "PC", spines)
    draw_spines(block, spines, ["VDD", "VSS", "PG", "PC", "NG"])
    block.write()


if __name__ == "__main__":
    ptat_core()
