import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    METAL1, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA3, VIA4, Block, draw_spines,
    dummy, folded, interleave, nmos_rows, parts, pmos_rows, read, resistor, spine_x, stack,
    transistor)

ROWS = 5                   # unit rows of the output mirror, point-symmetric about the middle one
PLATE_GAP = 1.0            # Metal5 gap between MIM plates, filled since the bottom plates share VDD
HALO = 9.0                 # VDD well beyond PGF's wiring and plates, past the extractor's fringe halo


def natural(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def finger(part):
    """One finger of a MOS of the schematic."""
    ng = int(part.get("ng", 1))
    return transistor(dict(part, w="%gu" % round(float(part["w"].rstrip("u")) / ng, 4), ng=1))


def units(devices):
    """Fingers of MPO1, MPO2 and each trim unit, a stack in its series order."""
    groups = {}
    for name in sorted(devices, key=natural):
        match = re.match(r"^(MPO[12]|MT\d+)(?:_(\d+))?$", name)
        if match:
            part = devices[name]
            groups.setdefault(match.group(1), []).extend([finger(part)] * int(part.get("ng", 1)))
    stacks = {unit for unit in groups if any(re.match(r"^%s_\d+$" % unit, name) for name in devices)}
    return groups, stacks


# UNIT ARRAY
# Every finger of a unit has its mirror image through the centre cell, so each
# unit shares one centroid. Stacks take whole pairs in the middle row first,
# where their series nodes stay in one row, and then the middle of the rows
# next to it. Their node across the middle row runs on a spine.

def unit_array(groups, stacks):
    fingers = sum(len(f) for f in groups.values())
    columns = -(-fingers // ROWS)
    columns += 1 - columns % 2
    centre = (ROWS // 2, columns // 2)
    grid = {}

    def mirror(cell):
        return (ROWS - 1 - cell[0], columns - 1 - cell[1])

    odd = [unit for unit, f in groups.items() if len(f) % 2]
    assert len(odd) <= 1, "only one unit can take the centre cell"
    for unit in odd:
        grid[centre] = groups[unit][len(groups[unit]) // 2]

    # stacks, largest first
    middle = [(centre[0], c) for c in range(columns // 2)]
    pairs = []
    for unit in sorted(stacks, key=lambda u: -len(groups[u])):
        pairs += [(unit, k) for k in range(len(groups[unit]) // 2)]
    inner = pairs[len(middle):]
    start = (columns - len(inner)) // 2
    slots = middle + [(centre[0] - 1, start + i) for i in range(len(inner))]
    for (unit, k), cell in zip(pairs, slots):
        count = len(groups[unit])
        grid[cell] = groups[unit][k]
        grid[mirror(cell)] = groups[unit][count - 1 - k]

    # the rest spread evenly over the free half
    free = [(r, c) for r in range(centre[0]) for c in range(columns) if (r, c) not in grid]
    counts = {unit: len(f) // 2 for unit, f in groups.items() if unit not in stacks and len(f) > 1}
    taken = dict.fromkeys(counts, 0)
    for cell, unit in zip(free, interleave(counts)):
        grid[cell] = groups[unit][taken[unit]]
        grid[mirror(cell)] = groups[unit][len(groups[unit]) - 1 - taken[unit]]
        taken[unit] += 1

    unit = groups["MPO1"][0]["params"]
    rows = []
    for r in range(ROWS):
        devices = [dict(grid[(r, c)]) if (r, c) in grid else dummy("pmosHV", unit["w"], unit["l"], "VDD")
                   for c in range(columns)]
        rows.append([dummy("pmosHV", unit["w"], unit["l"], "VDD")] + devices
                    + [dummy("pmosHV", unit["w"], unit["l"], "VDD")])
    return rows


# MIM PLATES
# Top plates leave on TopMetal1 through a TopVia1 onto a Metal5 island, bottom
# plates on a Metal5 tab. Both drop to a Metal4 strap that runs to the net's
# spine.

def strap(block, spines, net, x, y):
    """Metal4 from (x, y) to the net's spine, with the spine run up or down to meet it."""
    spine = spine_x(block, spines, net)
    block.box(METAL4, spine - 0.3, y - 0.3, x, y + 0.3)
    block.box(VIA3, spine - 0.095, y - 0.095, spine + 0.095, y + 0.095)
    ys = [p[1] for p in block.taps[net]]
    block.box(METAL3, spine - 0.3, min(ys + [y]) - 0.3, spine + 0.3, max(ys + [y]) + 0.3)


def via4_pair(block, x, y):
    for dx in (-0.25, 0.25):
        block.box(VIA4, x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)


def plates(block, spines, netlist, names, x, y, columns=2, shield=0.0):
    """cap_cmim plates in a grid from (x, y), top plates joined on TopMetal1 and bottom plates on Metal5.

    A shield widens the bottom plates' Metal5 on every open side, so the top
    plates' fringe field ends on the bottom net and not on the substrate.
    """
    found = parts(netlist)
    caps = [found[name] for name in names]
    top, bottom = caps[0]["nets"]
    width = max(float(cap["w"].rstrip("u")) for cap in caps)
    length = max(float(cap["l"].rstrip("u")) for cap in caps)
    pitch_x = width + 1.2 + PLATE_GAP
    pitch_y = length + 1.2 + PLATE_GAP
    for i, cap in enumerate(caps):
        px = x + (i % columns) * pitch_x
        py = y + (i // columns) * pitch_y
        block.place("cmim", {"w": cap["w"], "l": cap["l"]}, px, py)
        if i % columns:
            block.box(METAL5, px - 0.6 - PLATE_GAP, py - 0.6, px - 0.6, py + length + 0.6)
            block.box(TOPMETAL1, px - pitch_x + width - 1.0, py + 1.0, px + 1.0, py + 3.0)
        elif i:
            block.box(METAL5, px - 0.6, py - 0.6 - PLATE_GAP, px + width + 0.6, py - 0.6)
            block.box(TOPMETAL1, px + 1.0, py - pitch_y + length - 1.0, px + 3.0, py + 1.0)
        if shield:
            column, line = i % columns, i // columns
            x1, y1, x2, y2 = px - 0.6, py - 0.6, px + width + 0.6, py + length + 0.6
            if column == 0:
                block.box(METAL5, x1 - 1.0, y1, x1, y2)    # clear of the top plate's Metal5 island
            if column == columns - 1 or i + 1 == len(caps):
                block.box(METAL5, x2, y1 - shield, x2 + shield, y2 + shield)
            if line == 0:
                block.box(METAL5, x1 - 1.0, y1 - shield, x2, y1)
            if i + columns >= len(caps):
                block.box(METAL5, x1 - 1.0, y2, x2, y2 + shield)

    # top plate out to the left
    ty = y + length - 2.0
    block.box(TOPMETAL1, x - 4.4, ty - 0.9, x + 1.0, ty + 0.9)
    block.box(TOPVIA1, x - 3.71, ty - 0.21, x - 3.29, ty + 0.21)
    block.box(METAL5, x - 4.1, ty - 0.6, x - 2.2, ty + 0.6)
    via4_pair(block, x - 3.0, ty)
    block.box(METAL4, x - 3.6, ty - 0.3, x - 2.2, ty + 0.3)
    strap(block, spines, top, x - 2.2, ty)

    # bottom plate tab
    by = y + 2.0
    block.box(METAL5, x - 3.2, by - 0.6, x, by + 0.6)
    via4_pair(block, x - 2.4, by)
    block.box(METAL4, x - 3.0, by - 0.3, x - 1.8, by + 0.3)
    strap(block, spines, bottom, x - 1.8, by)
    return {"x_end": x + (min(len(caps), columns) - 1) * pitch_x + width + 0.6 + shield,
            "high": y + ((len(caps) - 1) // columns) * pitch_y + length + 0.6 + shield}


def output_stage():
    netlist = read("output_stage")
    devices = {name: part for name, part in parts(netlist).items() if part["model"] == "sg13_hv_pmos"}
    groups, stacks = units(devices)
    block = Block("output_stage")
    array = unit_array(groups, stacks)

    # cascodes, steering pairs and the cascode bias diode in one row
    names = ["MPO1C", "MPO2C"] + sorted((n for n in devices if re.match(r"^MS\d+[OS]$", n)),
                                        key=lambda n: (-int(n[2:-1]), n[-1])) + ["MB1"]
    cascodes = [transistor(devices[n]) for n in names]
    filter_resistor = resistor(folded(netlist, "RF"), "PGO", "PGF")
    row_list = array + [cascodes + [filter_resistor]]

    # nets in more than one row run on spines, and so do the ports
    ports = ["VDD", "VSS", "PGO", "FB", "ICB", "IOUT"]
    gate_ports = sorted({d["gate"] for d in cascodes if re.match(r"^G[OS]\d+$", d["gate"])})
    seen = {}
    for index, row_devices in enumerate(row_list + [[resistor({}, "VDD", "BM")]]):
        for device in row_devices:
            for key in ("gate", "source", "drain", "bottom", "top"):
                if key in device:
                    seen.setdefault(device[key], set()).add(index)
    shared = sorted((net for net, where in seen.items() if len(where) > 1 and net not in ports), key=natural)
    spines = ["PGF"] + ports + [n for n in shared if n != "PGF"]

    # cascode bias resistor over the substrate, the rest in one n-well
    rows = [{"high": 3.0}]
    nmos_rows(block, rows, [[resistor(folded(netlist, "RCB"), "VDD", "BM")]],
              spines, rows[0]["high"] - 1.0)
    well_bottom = rows[-1]["high"] + 6.0
    pmos_rows(block, rows, row_list, spines)
    well_top = block.cell.dbbox().top

    # PGF's spine is the innermost and lies over the VDD well, since every fF
    # from PGF to the substrate lets supply ripple through the filter. The well
    # reaches past the extractor's 8 um fringe halo, so the spine's fringe
    # field also ends on VDD.
    spine = spine_x(block, spines, "PGF")
    block.box(NWELL, spine - HALO, well_bottom, block.x_left, well_top)

    # bypass in its own well on PGO, above the VDD well
    switch = transistor(devices["MBY"])
    top = [{"high": well_top + 3.0}]
    extent = stack(block, top, [switch], tap=("ntap1", switch["source"]), spines=spines)
    block.box(NWELL, -1.5, top[0]["high"] + 1.0, extent["x_end"] + 1.5, extent["high"] - 0.3)

    # steering gates are labelled at their cascode's gate
    for device in cascodes:
        if device["gate"] in gate_ports:
            x, y = [(t[0], t[1]) for t in device["terminals"] if t[2] == "up"][0]
            block.box(METAL1, x - 0.3, y, x + 0.3, y + 0.6)    # pad for the pin box
            block.label(device["gate"], x, y + 0.3, level=1)

    draw_spines(block, spines, ports)

    # C_F and XCB over the rows
    filter_plates = sorted((n for n in parts(netlist) if re.match(r"^CF_\d+$", n)), key=natural)
    extent = plates(block, spines, netlist, filter_plates, 1.0, well_bottom + HALO, shield=3.0)
    block.box(NWELL, 0.0, well_bottom, extent["x_end"] + HALO, extent["high"] + HALO)
    plates(block, spines, netlist, ["CB"], 1.0, extent["high"] + 4.0)
    block.write()


if __name__ == "__main__":
    output_stage()
