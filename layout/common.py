import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

# LAYERS
ACTIV, GATPOLY, CONT, PSD, THICKOX = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)
NWELL, NBURIED = (31, 0), (32, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METALS = [None, METAL1, METAL2, METAL3, METAL4]
CUTS = [None, VIA1, VIA2, VIA3]

TRACK_PITCH = 0.8
SPINE_PITCH = 1.2
COVERS = {"nmosHV": [THICKOX], "pmosHV": [THICKOX, PSD]}


# SCHEMATIC
# Sizes, nets and counts come from the block's subcircuit in ip/.

def read(name):
    with open(os.path.join(ROOT, "ip", name + ".sp")) as handle:
        return handle.read()


def ports(netlist, name):
    return re.search(r"^\.subckt\s+%s\s+(.*)$" % name, netlist, re.M).group(1).split()


def count(netlist, pattern):
    return len(re.findall(pattern, netlist, re.M))


def parts(netlist):
    """Each instance by its name without the X: its nets, model and parameters, in netlist order."""
    found = {}
    line = r"^X(\w+)\s+(.*?)\s+(\w+)((?:\s+\w+=\S+)*)\s*(?:;.*)?$"
    for name, nets, model, values in re.findall(line, netlist, re.M):
        found[name] = dict(re.findall(r"(\w+)=(\S+)", values), nets=nets.split(), model=model)
    return found


def transistor(part):
    """An sg13_hv MOS of the schematic as a device of a row."""
    drain, gate, source = part["nets"][:3]
    return mos(part["model"][8:] + "HV", part["w"], part["l"], int(part.get("ng", 1)), gate, source, drain)


class Block:

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.pcells = {}
        self.taps = {}            # net -> [(x, y)] where a track meets its spine
        self.x_left = -3.0        # spines lie left of this

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, pcell, params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        return self.pcells[key]

    def place(self, pcell, params, x, y):
        cell = self.pcell(pcell, params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return cell

    def shapes(self, cell, layer, x=0.0, y=0.0):
        """Boxes of a layer in a placed PCell, text left out."""
        found = cell.begin_shapes_rec(self.layout.layer(*layer)).each()
        return [s.shape().dbbox().transformed(s.dtrans()).moved(x, y)
                for s in found if not s.shape().is_text()]

    def via(self, x, y, lower, upper, pad=0.4):
        for level in range(lower, upper + 1):
            self.box(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for level in range(lower, upper):
            self.box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, net, x, y, level=3):
        number = METALS[level][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
        self.box((number, 2), x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.layout.write(os.path.join(OUT, self.name + ".gds"))


# DEVICE ROWS
# A row is a list of devices side by side. Every terminal drops on Metal1 to
# its net's Metal2 track below the row (drains, sources, bottom resistor ends)
# or rises to a track above it (gates, top resistor ends). Tracks end on the
# spines, vertical Metal3 lines at the left edge of the block.

def mos(kind, w, l, ng, gate, source, drain):
    return {"pcell": kind, "params": {"w": w, "l": l, "ng": ng},
            "gate": gate, "source": source, "drain": drain}


def dummy(kind, w, l, net):
    return mos(kind, w, l, 1, net, net, net) | {"dummy": True}


def resistor(params, bottom, top):
    return {"pcell": "rppd", "params": params, "bottom": bottom, "top": top}


def draw_mos(block, device, x, y):
    """A MOS at (x, y) with its gate strip and its thick-oxide and implant covers."""
    cell = block.place(device["pcell"], device["params"], x, y)
    frame = cell.dbbox().moved(x, y)
    for layer in COVERS[device["pcell"]]:
        block.box(layer, frame.left - 0.5, frame.bottom - 0.1, frame.right + 0.5, frame.top + 0.6)
    active = max(block.shapes(cell, ACTIV, x, y), key=lambda b: b.area())
    finger = active.height()
    bars = sorted((b for b in block.shapes(cell, METAL1, x, y) if b.height() >= finger - 0.01),
                  key=lambda b: b.left)
    gates = block.shapes(cell, GATPOLY, x, y)
    left = min(g.left for g in gates)
    right = max(g.right for g in gates)
    top = active.top

    # gate contact strip above the channel
    block.box(GATPOLY, left, top + 0.18, right, top + 0.7)
    n = max(1, int((right - left - 0.3) / 0.36) + 1)
    start = (left + right) / 2 - (n - 1) * 0.18
    for gate in gates:
        for i in range(n):
            cx = start + i * 0.36
            if gate.left + 0.15 <= cx <= gate.right - 0.15:
                block.box(CONT, cx - 0.08, top + 0.36, cx + 0.08, top + 0.52)
    block.box(METAL1, left, top + 0.31, right, top + 0.57)

    terminals = []
    for k, bar in enumerate(bars):
        net = device["source"] if k % 2 == 0 else device["drain"]
        terminals.append((bar.center().x, active.bottom, "down", net))
    if device.get("dummy"):
        block.box(METAL1, bars[0].left, top - 0.3, bars[-1].right, top + 0.57)
    else:
        terminals.append(((left + right) / 2, top + 0.57, "up", device["gate"]))
    return cell, terminals


def draw_resistor(block, device, x, y):
    cell = block.place("rppd", device["params"], x, y)
    heads = sorted(block.shapes(cell, METAL1, x, y), key=lambda b: b.bottom)
    return cell, [(heads[0].center().x, heads[0].bottom, "down", device["bottom"]),
                  (heads[-1].center().x, heads[-1].top, "up", device["top"])]


def line_up(block, devices, x, y):
    """Draw devices left to right from x, 1 um apart and 3 um where the kind changes; return their frames."""
    frames = []
    for device in devices:
        if frames and devices[len(frames) - 1]["pcell"] != device["pcell"]:
            x += 2.0
        frame = block.pcell(device["pcell"], device["params"]).dbbox()
        origin = x - frame.left
        draw = draw_resistor if device["pcell"] == "rppd" else draw_mos
        device["terminals"] = draw(block, device, origin, y)[1]
        frames.append(frame.moved(origin, y))
        x = origin + frame.right + 1.0
    return frames


def track_nets(devices, keys, straps):
    """Nets of a row's tracks, in the order of the terminals that reach them."""
    nets = [d[k] for d in devices for k in keys if k in d and not (k == "gate" and d.get("dummy"))]
    return [net for net in dict.fromkeys(nets) if net not in straps]


def stack(block, rows_below, devices, tap=None, spines=(), straps=()):
    """Draw a row from x = 0 above the previous one, with room for its lower tracks; return its extent."""
    nets = []    # room for the lower tracks; a net first met on a dummy counts twice and leaves a spare track
    for device in devices:
        ends = [device["bottom"]] if device["pcell"] == "rppd" else [device["source"], device["drain"]]
        nets += [n for n in ends if n not in nets and n not in straps]
    resistors = any(device["pcell"] == "rppd" for device in devices)
    y = rows_below[-1]["high"] + 1.2 + 0.6 + TRACK_PITCH * (len(nets) - 1) + (0.43 if resistors else 0)
    below = track_nets(devices, ("source", "drain", "bottom"), straps)
    above = track_nets(devices, ("gate", "top"), straps)
    placed = line_up(block, devices, 0.0, y)
    terminals = [t for d in devices for t in d["terminals"]]
    height = max(frame.top for frame in placed) - y
    bottom = min(t[1] for t in terminals if t[2] == "down")
    ceiling = max((t[1] for t in terminals if t[2] == "up"), default=y)
    x_end = placed[-1].right

    tracks = {("down", net): bottom - 0.6 - i * TRACK_PITCH for i, net in enumerate(below)}
    tracks.update({("up", net): ceiling + 0.6 + i * TRACK_PITCH for i, net in enumerate(above)})

    for net in straps:
        ends = [t for t in terminals if t[3] == net]
        edge = ends[0][1] + (0.3 if ends[0][2] == "down" else -0.3)
        block.box(METAL1, min(t[0] for t in ends) - 0.4, ends[0][1], max(t[0] for t in ends) + 0.4, edge)
    terminals = [t for t in terminals if t[3] not in straps]

    for tx, ty, side, net in terminals:
        track = tracks[(side, net)]
        block.box(METAL1, tx - 0.1, ty, tx + 0.1, track)
        block.via(tx, track, 1, 2)

    for (side, net), track in tracks.items():
        xs = [t[0] for t in terminals if t[2] == side and t[3] == net]
        if net in spines:
            to_spine(block, spines, net, max(xs) + 0.3, track)
        else:
            block.box(METAL2, min(xs) - 0.3, track - 0.2, max(xs) + 0.3, track + 0.2)

    low = min(tracks.values()) - 0.4
    high = max(max(tracks.values()) + 0.4, y + height + 0.3)
    if tap:
        high = tap_strip(block, tap[0], tap[1], placed[0].left - 0.5, high + 0.7, x_end + 0.5, spines)
    rows_below.append({"x_end": x_end, "low": low, "high": high})
    return rows_below[-1]


def tap_strip(block, kind, net, x1, y, x2, spines):
    length = round(x2 - x1, 2)
    block.place(kind, {"w": "%gu" % length, "l": "1u"}, x1, y)
    for i in range(int((length - 1.0) / 2.0) + 1):
        block.box(VIA1, x1 + 0.5 + 2.0 * i, y + 0.405, x1 + 0.69 + 2.0 * i, y + 0.595)
    to_spine(block, spines, net, x2, y + 0.5)
    return y + 1.5


def spine_x(block, spines, net):
    return block.x_left - 0.2 - SPINE_PITCH * spines.index(net)


def to_spine(block, spines, net, x, y, width=0.4):
    """Metal2 from the net's spine to x at height y."""
    left = spine_x(block, spines, net) - 0.4
    block.box(METAL2, left, y - width / 2, x, y + width / 2)
    block.taps.setdefault(net, []).append((left + 0.4, y))


def draw_spines(block, spines, pins):
    for net in (n for n in spines if n in block.taps):
        points = block.taps[net]
        x = spine_x(block, spines, net)
        ys = [p[1] for p in points]
        block.box(METAL3, x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        for _, py in points:
            block.box(VIA2, x - 0.095, py - 0.095, x + 0.095, py + 0.095)
        if net in pins:
            block.label(net, x, max(ys))


def pmos_well(block, pmos, spines):
    """Close the PMOS rows in one well inside an ntap1 ring."""
    x1 = -2.5
    y1 = pmos[1]["low"] - 2.5
    x2 = max(r["x_end"] for r in pmos[1:]) + 2.5
    y2 = pmos[-1]["high"] + 2.0
    ring(block, x1, y1, x2, y2, spines, "ntap1", "VDD")
    block.box(NWELL, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)


def ring(block, x1, y1, x2, y2, spines, kind="ptap1", net="VSS"):
    """Tap ring; its lower side carries the block's bus of that net."""
    width = "%gu" % round(x2 - x1, 2)
    height = "%gu" % round(y2 - y1 - 2.6, 2)
    block.place(kind, {"w": width, "l": "1u"}, x1, y1)
    block.place(kind, {"w": width, "l": "1u"}, x1, y2 - 1.0)
    block.place(kind, {"w": "1u", "l": height}, x1, y1 + 1.3)
    block.place(kind, {"w": "1u", "l": height}, x2 - 1.0, y1 + 1.3)

    # close the corners without contacts, which would sit too close there
    fill = ((ACTIV, 0.0), (METAL1, -0.08))
    fill += ((PSD, 0.03),) if kind == "ptap1" else ((NWELL, 0.24), (NBURIED, 0.24))
    for layer, grow in fill:
        block.box(layer, x1 - grow, y1 - grow, x1 + 1.0 + grow, y2 + grow)
        block.box(layer, x2 - 1.0 - grow, y1 - grow, x2 + grow, y2 + grow)

    bus = y1 + 0.5
    to_spine(block, spines, net, x2, bus, 0.6)
    for i in range(int((x2 - x1 - 1.0) / 2.0) + 1):
        block.box(VIA1, x1 + 0.4 + 2.0 * i, bus - 0.095, x1 + 0.59 + 2.0 * i, bus + 0.095)


# BLOCKS

def folded(netlist, name):
    """rppd parameters of a long resistor, which the schematic gives in its folded form."""
    part = parts(netlist)[name]
    if int(part.get("b", 0)) == 0:
        raise ValueError("%s is straight in the schematic; give it as legs l and bends b" % name)
    return {"w": part["w"], "l": part["l"], "b": int(part["b"])}


def interleave(counts):
    """Spread each net's units evenly along one sequence."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for i in range(total):
        net = max(counts, key=lambda n: counts[n] * (i + 1) / total - placed[n])
        placed[net] += 1
        sequence.append(net)
    return sequence


def mirror_rows(counts, gates, supply="VDD"):
    """Two rows of 4/8 PMOS units, the second reversed, so both sides share one centroid."""
    sequence = interleave(counts)
    half = (len(sequence) + 1) // 2
    rows = []
    for part in (sequence[:half], sequence[half:][::-1]):
        devices = [mos("pmosHV", "4u", "8u", 1, gates[drain], supply, drain) for drain in part]
        rows.append([dummy("pmosHV", "4u", "8u", supply)] + devices + [dummy("pmosHV", "4u", "8u", supply)])
    return rows


def nmos_rows(block, rows, row_list, spines, ring_bottom):
    for devices in row_list:
        stack(block, rows, devices, tap=("ptap1", "VSS"), spines=spines)
    right = max(r["x_end"] for r in rows if "x_end" in r) + 2.5
    ring(block, -2.5, ring_bottom, right, rows[-1]["high"] + 1.5, spines)


def pmos_rows(block, rows, row_list, spines):
    pmos = [{"high": rows[-1]["high"] + 6.0}]
    for devices in row_list:
        stack(block, pmos, devices, tap=("ntap1", "VDD"), spines=spines)
    pmos_well(block, pmos, spines)
