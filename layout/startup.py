import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    METAL5, TOPMETAL1, Block, draw_spines, mos, nmos_rows, pmos_rows, read, to_spine)


def device(netlist, name):
    line = re.search(r"^%s\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_([np])mos\s+w=(\S+)\s+l=(\S+)" % name,
                     netlist, re.M)
    drain, gate, source, kind, width, length = line.groups()
    return mos(kind + "mosHV", width, length, 1, gate, source, drain)


def mim(block, netlist, name, spines, y):
    """A cap_cmim plate above the rows, top plate and bottom plate each on a track below it."""
    top, bottom, width, length = re.search(
        r"^%s\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)" % name, netlist, re.M).groups()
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
    block = Block("startup")
    ports = re.search(r"^\.subckt\s+startup\s+(.*)$", netlist, re.M).group(1).split()

    # enable buffer, pull-downs, sense pair, kick devices and bypass gate in one row
    nmos = [device(netlist, name) for name in
            ("XMI1N", "XMI2N", "XMDNG", "XMDNGA", "XMDNS", "XMDS", "XMSN2", "XMSN1", "XMK1", "XMK2",
             "XMFN1", "XMFN2")]

    # The weak pull-up is a series stack of long segments. One segment sits
    # beside the inverters and pull-ups, the rest go two to a row above.
    stack = [device(netlist, name) for name in re.findall(r"^(XMSP_\d+)\s", netlist, re.M)]
    pmos = [[device(netlist, name) for name in ("XMI1P", "XMI2P", "XMUPG", "XMUPGA", "XMUPGO", "XMFP")]
            + stack[:1]]
    pmos += [stack[i:i + 2] for i in range(1, len(stack), 2)]

    # every net that leaves its row runs on a spine
    spines = list(ports)
    rows_of = {}
    for index, devices in enumerate([nmos] + pmos):
        for item in devices:
            for net in (item["gate"], item["source"], item["drain"]):
                rows_of.setdefault(net, set()).add(index)
    spines += [net for net, found in rows_of.items() if len(found) > 1 and net not in spines]

    rows = [{"high": 3.0}]    # room for the ring below the row
    nmos_rows(block, rows, [nmos], spines, rows[0]["high"] - 1.0)
    pmos_rows(block, rows, pmos, spines)
    mim(block, netlist, "XCFB", spines, block.cell.dbbox().top + 1.5)

    draw_spines(block, spines, ports)
    block.write()


if __name__ == "__main__":
    startup()
