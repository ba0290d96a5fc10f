import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    METAL5, TOPMETAL1, Block, draw_spines, nmos_rows, parts, pmos_rows, ports, read, to_spine,
    transistor)


def mim(block, cap, spines, y):
    """A cap_cmim plate above the rows, top plate and bottom plate each on a track below it."""
    (top, bottom), width, length = cap["nets"], cap["w"], cap["l"]
    plate = block.pcell("cmim", {"w": width, "l": length})
    side = plate.dbbox().width()
    x = 2.0
    plate_y = y + 4.5
    block.place("cmim", {"w": width, "l": length}, x, plate_y)

    # bottom plate, Metal5 down to its via stack
    bottom_x = x + side / 4
    block.box(METAL5, bottom_x - 0.5, y - 0.5, bottom_x + 0.5, plate_y)
    block.place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}, bottom_x, y)
    to_spine(block, spines, bottom, bottom_x, y)

    # top plate, TopMetal1 down past the bottom plate to its own stack
    top_x = x + 3 * side / 4
    top_y = y + 1.6
    block.box(TOPMETAL1, top_x - 0.82, top_y, top_x + 0.82, plate_y + 2.0)
    block.place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"}, top_x, top_y)
    to_spine(block, spines, top, top_x, top_y)


def startup():
    netlist = read("startup")
    devices = parts(netlist)
    block = Block("startup")
    pins = ports(netlist, "startup")

    # enable buffer, pull-downs, sense stack, kick devices and bypass gate in one row
    nmos = [transistor(devices[name]) for name in
            ("MI1N", "MI2N", "MDNG", "MDNGA", "MDNS", "MDS", "MSN2", "MSN1", "MK1", "MK2", "MK3", "MFN1",
             "MFN2")]

    # The weak pull-up is a series stack of long segments. One segment sits
    # beside the inverters and pull-ups, the rest go two to a row above.
    stack = [transistor(part) for name, part in devices.items() if re.match(r"^MSP_\d+$", name)]
    pmos = [[transistor(devices[name]) for name in ("MI1P", "MI2P", "MUPG", "MUPGA", "MUPGO", "MFP")]
            + stack[:1]]
    pmos += [stack[i:i + 2] for i in range(1, len(stack), 2)]

    # every net that leaves its row runs on a spine
    spines = list(pins)
    rows_of = {}
    for index, row_devices in enumerate([nmos] + pmos):
        for item in row_devices:
            for net in (item["gate"], item["source"], item["drain"]):
                rows_of.setdefault(net, set()).add(index)
    spines += [net for net, found in rows_of.items() if len(found) > 1 and net not in spines]

    rows = [{"high": 3.0}]    # room for the ring below the row
    nmos_rows(block, rows, [nmos], spines, rows[0]["high"] - 1.0)
    pmos_rows(block, rows, pmos, spines)
    mim(block, devices["CFB"], spines, block.cell.dbbox().top + 1.5)

    draw_spines(block, spines, pins)
    block.write()


if __name__ == "__main__":
    startup()
