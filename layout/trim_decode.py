import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (  # noqa: E402  the shared module beside this script
    METAL1, METAL2, METAL3, SPINE_PITCH, TRACK_PITCH, Block, draw_spines, line_up, parts,
    pmos_well, ports, read, ring, tap_strip, to_spine, transistor)

LONG = 20.0               # longer devices go to the pull-down array
GAP = 1.0
PULL_DOWN_PITCH = 3.9


def slices(netlist):
    """Each bit's devices in netlist order, keyed by the bit in their names."""
    bits = {}
    for name, part in parts(netlist).items():
        bit = int(re.search(r"\d+", name).group())
        bits.setdefault(bit, []).append(transistor(part))
    return bits


def role(net, bit):
    return re.sub(r"%d$" % bit, "", net)


def tracks(row, y):
    """Track heights by role, shared by every slice of the row: below it for sources and drains, above it for gates."""
    roles = {"down": [], "up": []}
    ceiling = y + max(float(d["params"]["w"].rstrip("u")) for devices in row.values() for d in devices) + 0.57
    for bit, devices in row.items():
        for device in devices:
            for side, net in (("down", device["source"]), ("down", device["drain"]), ("up", device["gate"])):
                if role(net, bit) not in roles[side]:
                    roles[side].append(role(net, bit))
    heights = {("down", r): y - 0.6 - i * TRACK_PITCH for i, r in enumerate(roles["down"])}
    heights.update({("up", r): ceiling + 0.6 + i * TRACK_PITCH for i, r in enumerate(roles["up"])})
    return heights


def downs(row):
    return sum(1 for side, _ in tracks(row, 0.0) if side == "down")


def span(block, devices):
    widths = [block.pcell(d["pcell"], d["params"]).dbbox().width() for d in devices]
    return sum(widths) + GAP * (len(widths) - 1)


def length(device):
    return float(device["params"]["l"].rstrip("u"))


def drop(block, devices, heights, bit, wires):
    """Each terminal of the placed devices to its role's track."""
    for tx, ty, side, net in (t for d in devices for t in d["terminals"]):
        track = heights[(side, role(net, bit))]
        block.box(METAL1, tx - 0.1, ty, tx + 0.1, track)
        block.via(tx, track, 1, 2)
        wires.setdefault((net, track), []).append(tx)


def trim_decode():
    netlist = read("trim_decode")
    bits = slices(netlist)
    order = sorted(bits, reverse=True)
    pins = ports(netlist, "trim_decode")
    block = Block("trim_decode")
    wires = {}

    # Nets without a bit number run the width of the block to a spine, and
    # each slice joins its own nets on Metal3 columns.
    shared = {net for b in order for d in bits[b] for net in (d["gate"], d["source"], d["drain"])
              if role(net, b) == net}
    spines = sorted(shared, key=lambda net: (pins.index(net) if net in pins else len(pins), net))
    local = []
    for d in bits[order[0]]:
        for net in (d["gate"], d["source"], d["drain"]):
            if net not in shared and role(net, order[0]) not in local:
                local.append(role(net, order[0]))

    pull_down = {b: [d for d in bits[b] if length(d) >= LONG] for b in order}
    nmos = {b: [d for d in bits[b] if d["pcell"] == "nmosHV" and length(d) < LONG] for b in order}
    pmos = {b: [d for d in bits[b] if d["pcell"] == "pmosHV" and length(d) < LONG] for b in order}

    # SLICE PITCH
    # Set by the widest row of a slice, so that the slices' covers merge and
    # every slice has the same tracks.
    pitch = max(span(block, group[order[0]]) for group in (nmos, pmos)) + GAP
    starts = {b: i * pitch for i, b in enumerate(order)}
    x_end = max(len(order) * pitch - GAP, max(span(block, pull_down[b]) for b in order))
    columns = {(b, r): starts[b] + 0.4 + i * SPINE_PITCH for b in order for i, r in enumerate(local)}

    # PULL-DOWN ARRAY
    # One long device a row, drain at the right end. Its pin track runs back
    # to the slice, so the rows stack at the pitch of their three tracks.
    for i, b in enumerate(order):
        y = i * PULL_DOWN_PITCH
        line_up(block, pull_down[b], 0.0, y)
        drop(block, pull_down[b], tracks({b: pull_down[b]}, y), b, wires)
    top = max(track for _, track in wires) + 1.1
    tap_top = tap_strip(block, "ptap1", "VSS", -0.5, top, x_end + 0.5, spines)

    # NMOS ROW
    y = tap_top + 1.2 + 0.6 + TRACK_PITCH * (downs(nmos) - 1)
    heights = tracks(nmos, y)
    for b in order:
        line_up(block, nmos[b], starts[b], y)
        drop(block, nmos[b], heights, b, wires)
    nmos_high = max(heights.values()) + 0.4
    ring(block, -2.5, -3.0, x_end + 2.5, nmos_high + 1.5, spines)

    # PMOS ROW
    y = nmos_high + 6.0 + 1.2 + 0.6 + TRACK_PITCH * (downs(pmos) - 1)
    heights = tracks(pmos, y)
    for b in order:
        line_up(block, pmos[b], starts[b], y)
        drop(block, pmos[b], heights, b, wires)
    low = min(heights.values()) - 0.4
    high = max(heights.values()) + 0.4
    pmos_well(block, [{}, {"low": low, "high": high, "x_end": x_end}], spines)

    # COLUMNS
    for b in order:
        for r in local:
            net = r + str(b)
            x = columns[(b, r)]
            levels = [track for (name, track) in wires if name == net]
            for track in levels:
                wires[(net, track)].append(x)
                block.via(x, track, 2, 3)
            block.box(METAL3, x - 0.3, min(levels) - 0.3, x + 0.3, max(levels) + 0.3)
            if net in pins:
                block.label(net, x, max(levels))

    # TRACKS
    for (net, track), xs in wires.items():
        if net in spines:
            to_spine(block, spines, net, max(xs) + 0.3, track)
        else:
            block.box(METAL2, min(xs) - 0.3, track - 0.2, max(xs) + 0.3, track + 0.2)

    draw_spines(block, spines, pins)
    block.write()


if __name__ == "__main__":
    trim_decode()
