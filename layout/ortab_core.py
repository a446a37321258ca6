#!/usr/bin/env python3
"""ORTAB core layout"""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

PAD = 0.4          # metal landing pad around a 0.19 um via, 0.105 um enclosure
CUT = 0.19
TRACK = 0.3        # width of a routed vertical on Metal3
PITCH = 0.8        # least centre distance of two verticals
BUS = 0.4          # width of a channel bus on Metal4
BUS_PITCH = 1.0

PORTS = ["vdd", "vss", "vg", "s2in", "inp", "na", "nb", "ld1", "ld2", "vbn"]


def snap(value):
    return round(value * 200) / 200


def read_devices(path):
    """Devices of the core's netlist: name -> (model, nets, parameters in um)."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=")
                scale = 1.0
                if value.endswith("u"):
                    value = value[:-1]
                elif value.endswith("f"):
                    value, scale = value[:-1], 1e-3
                params[key] = float(value) * scale
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0].lower()] = (nets[-1], nets[:-1], params)
    return found


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ortab_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pin_index = {name: self.layout.layer(*spec) for name, spec in PIN.items()}
        self.terminals = []      # (net, channel, x1, x2, y): an M2 landing where a vertical may start
        self.obstacles = []      # (x1, y1, x2, y2, net) on Metal3
        self.buses = {}          # (channel, net) -> y
        self.landings = {}       # (channel, net) -> [x, ...]
        self.cells = {}
        self.groups = {}         # matched group -> outline, for the layout plot

    # Drawing primitives

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        dbox = pya.Box(int(round(snap(x1) * 1000)), int(round(snap(y1) * 1000)),
                       int(round(snap(x2) * 1000)), int(round(snap(y2) * 1000)))
        self.cell.shapes(self.index[layer]).insert(dbox)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        """Stacked vias from metal index lower to upper (1 = Metal1), with pads on each metal."""
        for level in range(lower, upper):
            self.square(CUTS[level - 1], x, y, CUT)
        for level in range(lower, upper + 1):
            self.square(METALS[level - 1], x, y, PAD)

    def contact(self, x, y):
        self.square("Cont", x, y, 0.16)
        self.square("Metal1", x, y, PAD)

    def pin(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        dbox = pya.Box(int(round(snap(x1) * 1000)), int(round(snap(y1) * 1000)),
                       int(round(snap(x2) * 1000)), int(round(snap(y2) * 1000)))
        self.cell.shapes(self.pin_index[layer]).insert(dbox)
        centre = dbox.center()
        self.cell.shapes(self.pin_index[layer]).insert(pya.Text(net, pya.Trans(centre)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.cells[key]
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(int(round(x * 1000)), int(round(y * 1000)))))
        return cell

    def shapes_of(self, cell, layer):
        """Unique boxes of a PCell on one layer, in um, sorted by x."""
        boxes = set()
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            found = iterator.shape().bbox().transformed(iterator.trans())
            boxes.add((found.left / 1000, found.bottom / 1000, found.right / 1000, found.top / 1000))
            iterator.next()
        return sorted(boxes)

    def terminal(self, net, channel, x1, x2, y, lower=2):
        self.terminals.append((net, channel, x1, x2, y, lower))

    def obstacle(self, x1, y1, x2, y2, net):
        self.obstacles.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def plate_tab(self, channel):
        """The compensation capacitor's Metal5 plate up to the vss bus."""
        xm, ym, width, height = self.mim
        tab = (xm + width / 2 - 3, xm + width / 2 + 3)
        bus = self.buses[("top", "vss")]
        self.box("Metal5", tab[0], ym + height, tab[1], bus + 0.4)
        for k in range(5):
            self.via(tab[0] + 0.6 + k * 1.2, bus, 4, 5)
            self.landings.setdefault(("top", "vss"), []).append(tab[0] + 0.6 + k * 1.2)

    # Transistor rows

    def mos_row(self, units, x0, y0, gap, channel):
        """A row of transistors, activ bottoms at y0.

        Each unit is a dict with kind, w (per finger), l, ng and nets s, d, g. Neighbours with the
        same gate net share one poly bar; with the same source or drain net, one strap.
        """
        placed = []
        x = x0
        for unit in units:
            cell = self.pcell(unit["kind"], {"w": f"{unit['w'] * unit['ng']:g}u", "l": f"{unit['l']:g}u",
                                             "ng": unit["ng"]}, x, y0)
            centres = sorted({round((box[0] + box[2]) / 2, 3) for box in self.shapes_of(cell, "Metal1")})
            poly = self.shapes_of(cell, "GatPoly")
            activ = self.shapes_of(cell, "Activ")
            right = max(box[2] for box in activ)
            placed.append(dict(unit, x=x, centres=[x + c for c in centres],
                               poly=(x + min(b[0] for b in poly), x + max(b[2] for b in poly)),
                               poly_bottom=y0 + min(b[1] for b in poly),
                               right=x + right, h=max(box[3] for box in activ)))
            x = x + right + gap
        top = y0 + max(unit["h"] for unit in placed)

        # Gate bars: one poly comb and one contact pad for each run of equal gate nets
        for run in self.runs(placed, "g"):
            left = run[0]["x"] - 1.1
            right = run[-1]["poly"][1]
            bar = min(unit["poly_bottom"] for unit in run)
            self.box("GatPoly", left, bar - 0.42, right, bar)
            cx, cy = left + 0.33, bar - 0.21
            self.contact(cx, cy)
            self.via(cx, cy, 1, 2)
            self.box("Metal2", cx - 2.5, cy - 0.2, cx, cy + 0.2)
            self.terminal(run[0]["g"], channel, cx - 2.5, cx, cy)

        # Source straps above the row, on Metal1 and Metal2
        strap = (max(top + 0.6, y0 + 1.3), max(top + 1.0, y0 + 1.7))
        for run in self.runs(placed, "s"):
            columns = [c for unit in run for c in unit["centres"][0::2]]
            for unit in run:
                for c in unit["centres"][0::2]:
                    self.box("Metal1", c - 0.08, y0 + unit["h"] - 0.1, c + 0.08, strap[1])
            self.box("Metal1", columns[0] - 0.2, strap[0], columns[-1] + 0.2, strap[1])
            left, right = run[0]["x"] - gap / 2 + 0.4, run[-1]["right"] + gap / 2 - 0.4
            self.box("Metal2", left - 0.2, strap[0], right + 0.2, strap[1])
            for c in columns:
                self.square("Via1", c, (strap[0] + strap[1]) / 2, CUT)
            self.terminal(run[0]["s"], channel, left, right, (strap[0] + strap[1]) / 2)

        # Drain straps across the middle of the fingers, on Metal2
        for run in self.runs(placed, "d"):
            # Narrow fingers get their drain via above the diffusion, on a Metal1 extension
            lowest = min(unit["h"] for unit in run)
            middle = y0 + max(lowest / 2, 0.55)
            columns = [c for unit in run for c in unit["centres"][1::2]]
            for c in columns:
                if middle + 0.2 > y0 + lowest:
                    self.box("Metal1", c - 0.08, y0 + lowest - 0.1, c + 0.08, middle + 0.2)
                self.via(c, middle, 1, 2)
            left, right = run[0]["x"] + 0.2, run[-1]["right"] + gap / 2 - 0.3
            self.box("Metal2", left - 0.2, middle - 0.2, right + 0.2, middle + 0.2)
            self.terminal(run[0]["d"], channel, left, right, middle)
        return placed, x - gap

    @staticmethod
    def runs(placed, key):
        groups = []
        for unit in placed:
            if groups and groups[-1][-1][key] == unit[key] and not unit.get("alone_" + key):
                groups[-1].append(unit)
            else:
                groups.append([unit])
        return groups

    # Taps and wells

    def ptap_strip(self, x1, y, x2, channel=None):
        """Substrate tie along x at height y (0.6 um of activ), tied to vss."""
        self.pcell("ptap1", {"w": f"{snap(x2 - x1):g}u", "l": "0.6u"}, x1, y)
        self.box("Metal1", x1 + 0.16, y + 0.1, x2 - 0.16, y + 0.5)
        return (x1, y + 0.3, x2)

    def ptap_column(self, x, y1, y2):
        self.pcell("ptap1", {"w": "0.6u", "l": f"{snap(y2 - y1):g}u"}, x, y1)
        self.box("Metal1", x + 0.1, y1 + 0.16, x + 0.5, y2 - 0.16)

    def ntap_strip(self, x1, y, x2):
        self.pcell("ntap1", {"w": f"{snap(x2 - x1):g}u", "l": "1u"}, x1, y)
        self.box("Metal1", x1 + 0.08, y + 0.1, x2 - 0.08, y + 0.9)

    def ntap_column(self, x, y1, y2):
        self.pcell("ntap1", {"w": "1u", "l": f"{snap(y2 - y1):g}u"}, x, y1)
        self.box("Metal1", x + 0.08, y1 + 0.11, x + 0.92, y2 - 0.11)

    def tie_ring(self, x1, y1, x2, y2, net, channel, kind="p"):
        """Ring of substrate (p) or well (n) ties, its Metal1 closed at the corners."""
        if kind == "p":
            self.ptap_strip(x1, y1, x2)
            self.ptap_strip(x1, y2 - 0.6, x2)
            self.ptap_column(x1, y1 + 1.2, y2 - 1.2)
            self.ptap_column(x2 - 0.6, y1 + 1.2, y2 - 1.2)
            self.box("Metal1", x1 + 0.1, y1 + 0.1, x1 + 0.5, y2 - 0.1)
            self.box("Metal1", x2 - 0.5, y1 + 0.1, x2 - 0.1, y2 - 0.1)
            width = 0.6
        else:
            self.ntap_strip(x1, y1, x2)
            self.ntap_strip(x1, y2 - 1.0, x2)
            # Columns stop short of the strips: their buried layers keep NBL.b apart
            self.ntap_column(x1, y1 + 3.0, y2 - 3.0)
            self.ntap_column(x2 - 1.0, y1 + 3.0, y2 - 3.0)
            self.box("Metal1", x1 + 0.1, y1 + 0.1, x1 + 0.9, y2 - 0.1)
            self.box("Metal1", x2 - 0.9, y1 + 0.1, x2 - 0.1, y2 - 0.1)
            width = 1.0
        # Tie the ring to its net at the middle of the top side
        cx, cy = (x1 + x2) / 2, y2 - width / 2
        for offset in (-3, 0, 3):
            self.via(cx + offset, cy, 1, 2)
        self.box("Metal2", cx - 3.2, cy - 0.2, cx + 3.2, cy + 0.2)
        self.terminal(net, channel, cx - 3, cx + 3, cy)

    # Routing

    def free(self, x, y1, y2, net):
        """True when a vertical at x from y1 to y2 keeps its distance from Metal3 of other nets."""
        lo, hi = min(y1, y2) - PAD / 2, max(y1, y2) + PAD / 2
        for ox1, oy1, ox2, oy2, onet in self.obstacles:
            if onet == net and abs((ox1 + ox2) / 2 - x) < 0.01:
                continue
            if oy1 - 0.45 < hi and lo < oy2 + 0.45 and ox1 - 0.45 < x + PAD / 2 and x - PAD / 2 < ox2 + 0.45:
                return False
        return True

    def route(self, order):
        """Each terminal reaches its net's bus on Metal4 through one vertical on Metal3."""
        for net, channel, x1, x2, y, lower in self.terminals:
            if (channel, net) not in self.buses:
                raise SystemExit(f"no bus for {net} in the {channel} channel")
        for net, channel, x1, x2, y, lower in sorted(self.terminals, key=lambda t: (order.index(t[1]), t[3] - t[2], t[2])):
            bus = self.buses[(channel, net)]
            candidates = []
            steps = max(1, int((x2 - x1) / 0.1))
            for k in range(steps + 1):
                candidates.append(x1 + (x2 - x1) * k / steps)
            middle = (x1 + x2) / 2
            candidates.sort(key=lambda c: abs(c - middle))
            chosen = next((c for c in candidates if self.free(c, y, bus, net)), None)
            if chosen is None:
                blocking = [o for o in self.obstacles if o[4] != net and o[0] - 1 < x2 and x1 < o[2] + 1
                            and o[1] - 1 < max(y, bus) and min(y, bus) < o[3] + 1]
                raise SystemExit(f"no free track for {net} at y {y:.2f} between x {x1:.2f} and {x2:.2f}"
                                 f" to {bus:.2f}: {blocking[:6]}")
            chosen = snap(chosen)
            # Reuse the exact x of a vertical of the same net that the free test let through, so
            # that their vias do not merge into one oversized cut
            chosen = next((snap((o[0] + o[2]) / 2) for o in self.obstacles
                           if o[4] == net and abs((o[0] + o[2]) / 2 - chosen) < 0.011), chosen)
            self.vertical(chosen, y, bus, net, lower)
            self.landings.setdefault((channel, net), []).append(chosen)

    def vertical(self, x, y1, y2, net, lower=2):
        """Metal3 from a landing on metal `lower` at y1 to the bus on Metal4 at y2."""
        self.via(x, y1, lower, 3)
        self.via(x, y2, 3, 4)
        self.box("Metal3", x - TRACK / 2, min(y1, y2), x + TRACK / 2, max(y1, y2))
        self.obstacle(x - PAD / 2, y1, x + PAD / 2, y2, net)

    def draw_buses(self, left_edge):
        for (channel, net), y in self.buses.items():
            xs = self.landings.get((channel, net), [])
            if not xs:
                continue
            x1 = min(xs) - PAD / 2
            x2 = max(xs) + PAD / 2
            if channel == "top" and net in PORTS:
                x1 = left_edge
                self.pin("Metal4", net, left_edge, y - BUS / 2, left_edge + 1.0, y + BUS / 2)
            self.box("Metal4", x1, y - BUS / 2, x2, y + BUS / 2)


def centroid_sequence(counts):
    """A row in which every device's units share one centroid: pairs from the ends inwards in
    turn, the odd units in the middle."""
    pairs = {name: count // 2 for name, count in counts.items()}
    singles = [name for name, count in counts.items() if count % 2]
    size = sum(counts.values())
    row = [None] * size
    left, right = 0, size - 1
    while any(pairs.values()):
        for name in counts:
            if pairs[name]:
                row[left], row[right] = name, name
                pairs[name] -= 1
                left, right = left + 1, right - 1
    for name in singles:
        row[left] = name
        left += 1
    return row


def unit(kind, w, l, s, d, g, ng=1, **extra):
    return dict(kind=kind, w=w, l=l, ng=ng, s=s, d=d, g=g, **extra)


def split(devices, name, count):
    """Width per finger and check of a device drawn as `count` single-finger units."""
    model, nets, params = devices[name]
    return params["w"] / count, params["l"]


def build(netlist):
    devices = read_devices(netlist)
    core = Core()
    margin = 16.0            # the left margin carries the verticals between the two channels

    # Substrate tie under the bottom channel, which holds up to 12 buses
    core.ptap_strip(1.0, 0.5, 280)
    core.terminal("vss", "bottom", 100, 110, 0.8, lower=1)
    nmos_y = 17.0
    nmos_right = nmos_array(core, devices, margin + 4, nmos_y)
    core.ptap_strip(margin, nmos_y + 5.5, nmos_right + 2)
    core.terminal("vss", "bottom", margin + 1, margin + 6, nmos_y + 5.8, lower=1)

    # Blocks above the NMOS array
    base = nmos_y + 10.0
    pair_top = input_pair(core, devices, margin + 4, base)
    dtmost_top = dtmost_array(core, devices, margin + 4, pair_top + 2.0)
    pmos_right = pmos_block(core, devices, max(112.0, margin + 100.0), base)
    mim_top = compensation(core, devices, pmos_right + 4.0, base + 2.0, dtmost_top)

    # Channels: buses on Metal4, one a net; vg and its bias nets kept apart from the first
    # stage's nodes by vss
    preferred = ["vg", "vcp", "rcp", "vdd", "sa", "sb", "t31", "tail", "nd2", "vbn", "dm6", "vss",
                 "na", "inp", "nb", "ld1", "ld2", "s2in"]
    used = {"top": set(PORTS) | {"na", "nb", "nd2", "t31", "vss"}, "bottom": set()}
    for net, channel, *_ in core.terminals:
        used[channel].add(net)
    for channel in used:
        extra = sorted(used[channel] - set(preferred))
        order = [net for net in preferred if net in used[channel]]
        order = order[:order.index("vss")] + extra + order[order.index("vss"):] if "vss" in order else order + extra
        used[channel] = order
    assert len(used["bottom"]) <= 12, used["bottom"]
    for k, net in enumerate(used["bottom"]):
        core.buses[("bottom", net)] = 3.0 + k * BUS_PITCH
    top_channel = max(dtmost_top, mim_top) + 2.5
    for k, net in enumerate(used["top"]):
        core.buses[("top", net)] = top_channel + k * BUS_PITCH
    core.plate_tab(top_channel)

    # Link the channels along the left margin
    for k, net in enumerate(n for n in used["bottom"] if n in used["top"]):
        x = 2.0 + k * 1.0
        y1, y2 = core.buses[("bottom", net)], core.buses[("top", net)]
        core.via(x, y1, 3, 4)
        core.via(x, y2, 3, 4)
        core.vertical(x, y2, y1, net, lower=3)
        core.landings.setdefault(("bottom", net), []).append(x)
        core.landings.setdefault(("top", net), []).append(x)

    resistor_array(core, devices, margin + 4, top_channel + len(used["top"]) * BUS_PITCH + 4.0)
    return core


def nmos_array(core, devices, x0, y0):
    """xm3, xm4 and xm6 as units of one length, xm3/xm4 in common centroid, xm6 beside them,
    dummies at both ends; then xm6's cascode and the bias sinks."""
    w3, l3 = split(devices, "xm3", 2)
    w4, l4 = split(devices, "xm4", 2)
    w6, l6 = split(devices, "xm6", 6)
    assert abs(w3 - w4) < 1e-6 and l3 == l4 == l6
    widths = {"xm3": w3, "xm4": w4, "xm6": w6, "dummy": w6}
    nets = {"xm3": ("ld1", "ld1"), "xm4": ("ld2", "ld1"), "xm6": ("dm6", "s2in"), "dummy": ("vss", "vss")}
    order = ["dummy", "xm6", "xm3", "xm6", "xm4", "xm6", "xm6", "xm4", "xm6", "xm3", "xm6", "dummy"]
    units = [unit("nmos", widths[name], l6, "vss", nets[name][0], nets[name][1], alone_g=True, alone_d=True)
             for name in order]
    model, (drain, gate, source, body), params = devices["xm6c"]
    units.append(unit("nmos", params["w"] / params["ng"], params["l"], source, drain, gate, ng=int(params["ng"]),
                      alone_g=True, alone_d=True))
    for name, drain in (("xmncp", "vcp"), ("xmnb", "vbn")):
        w, l = split(devices, name, 1)
        units.append(unit("nmos", w, l, "vss", drain, "vbn", alone_d=True))
    placed, right = core.mos_row(units, x0, y0, 2.0, "bottom")
    top = max(unit["w"] for unit in placed)
    core.groups["NMOS loads, second stage and bias"] = (x0 - 1.2, y0 - 0.7, right, y0 + top + 1.1)
    return right


def input_pair(core, devices, x0, y0):
    """xm1/xm2 as a cross-quad of half devices in their own n-well, tied to the tail."""
    model, nets, params = devices["xm1"]
    half = params["ng"] / 2
    assert half == int(half)
    finger = params["w"] / params["ng"]
    length = params["l"]
    a = dict(d="ld1", g="na")
    b = dict(d="ld2", g="inp")
    channel = {"ld1": "bottom", "ld2": "bottom"}
    ring = 2.0
    well = 1.6
    x = x0 + ring + well
    rows = []
    # Room under the first row for the well's lower tie strip
    y = y0 + ring + well + 2.0
    top = y
    for first, second in ((a, b), (b, a)):
        units = [unit("pmos", finger, length, "tail", first["d"], first["g"], ng=int(half), alone_g=True),
                 unit("pmos", finger, length, "tail", second["d"], second["g"], ng=int(half), alone_g=True)]
        placed, right = core.mos_row(units, x, y, 3.0, "top")
        rows.append((y, right))
        top = y + finger + 1.0
        y = y + finger + 3.4
    for index in range(len(core.terminals)):
        net, chan, x1, x2, yy, lower = core.terminals[index]
        if net in channel and x1 >= x - 3 and yy > y0:
            core.terminals[index] = (net, channel[net], x1, x2, yy, lower)

    # Well around the pair, tied to the tail along its top and bottom
    # Two 10 um rows put the lower row's middle past LU.a's 20 um from a top strip alone, so a
    # second strip runs under it, joined to the top one by Metal1 on the right
    right = max(r for _, r in rows)
    wx1, wy1, wx2, wy2 = x - 1.4, y0 + ring + 0.4, right + 1.4, top + 2.6
    core.box("NWell", wx1, wy1, wx2, wy2)
    core.ntap_strip(wx1 + 0.4, wy2 - 1.4, wx2 - 0.4)
    core.ntap_strip(wx1 + 0.4, wy1 + 0.4, wx2 - 0.4)
    core.box("Metal1", wx2 - 1.0, wy1 + 0.5, wx2 - 0.48, wy2 - 0.5)
    cx, cy = (wx1 + wx2) / 2, wy2 - 0.9
    for offset in (-4, 0, 4):
        core.via(cx + offset, cy, 1, 2)
    core.box("Metal2", cx - 4.2, cy - 0.2, cx + 4.2, cy + 0.2)
    core.terminal("tail", "top", cx - 4, cx + 4, cy)

    # Substrate tie ring round the well
    core.tie_ring(wx1 - ring, y0, wx2 + ring, wy2 + ring, "vss", "top")
    core.groups["input pair, cross-quad"] = (wx1 - ring, y0, wx2 + ring, wy2 + ring)
    return wy2 + ring


def dtmost_array(core, devices, x0, y0):
    """D1 in the centre of a 3 x 3 array of D2, one n-well at vss, tied all round."""
    model, nets, params = devices["xd1"]
    finger = params["w"] / params["ng"]
    length = params["l"]
    ng = int(params["ng"])
    for name in ("xd2a", "xd2b", "xd2c", "xd2d", "xd2e", "xd2f", "xd2g", "xd2h"):
        assert devices[name][2] == params
    ring = 2.0
    well = 3.0
    x = x0 + ring + well
    # Rows packed tight: with 10 um fingers the middle of D1 must stay within LU.a's 20 um of
    # the well ties above and below the array
    y = y0 + ring + well + 0.4
    right = x
    top = y
    for anodes in (("nd2", "nd2", "nd2"), ("nd2", "na", "nd2"), ("nd2", "nd2", "nd2")):
        dummy = unit("pmos", finger, length, "vss", "vss", "vss", alone_s=True)
        units = [dummy] + [unit("pmos", finger, length, anode, "vss", "vss", ng=ng, alone_s=True) for anode in anodes]
        units.append(dict(dummy))
        placed, right = core.mos_row(units, x, y, 2.0, "top")
        top = y + finger + 0.6
        y = y + finger + 2.8
    # One n-well at vss round the array, tied all round, and a substrate ring outside
    wx1, wy1, wx2, wy2 = x - well, y0 + ring + 0.6, right + well, top + well - 0.6
    core.box("NWell", wx1, wy1, wx2, wy2)
    core.tie_ring(wx1 + 0.3, wy1 + 0.3, wx2 - 0.3, wy2 - 0.3, "vss", "top", kind="n")
    core.tie_ring(wx1 - ring, y0, wx2 + ring, wy2 + ring, "vss", "top")
    core.groups["DTMOST 3 x 3, D1 in the centre"] = (wx1 - ring, y0, wx2 + ring, wy2 + ring)
    return wy2 + ring


def pmos_block(core, devices, x0, y0):
    """Sources, tail and vbn copy interdigitated on vg; cascodes in common centroid; the vg diode
    xm7 beside the vcp diode and its resistor."""
    def per_finger(name):
        model, nets, params = devices[name]
        return params["w"] / params["ng"], params["l"], int(params["ng"])

    well = 1.5
    x = x0 + well + 1.5
    y = y0 + well + 2.5
    rights = []

    # Bias row: vcp diode and the vg diode xm7
    wcp, lcp, _ = per_finger("xmcp")
    w7, l7, n7 = per_finger("xm7")
    vcp_source = devices["xmcp"][1][2]
    row = [unit("pmos", wcp, lcp, vcp_source, "vcp", "vcp")]
    row += [unit("pmos", w7, l7, "vdd", "vg", "vg") for _ in range(n7)]
    placed, right = core.mos_row(row, x, y, 2.0, "top")
    rights.append(right)
    y += max(u["h"] for u in placed) + 3.4

    # Source row on vg, in common centroid
    kinds = {"A": ("xma", "sa"), "B": ("xmb", "sb"), "T": ("xmt", "tail"), "P": ("xmpn", "vbn")}
    lengths = {per_finger(name)[1] for name, _ in kinds.values()}
    assert len(lengths) == 1
    counts = {key: per_finger(name)[2] for key, (name, _) in kinds.items()}
    row = [unit("pmos", per_finger(kinds[key][0])[0], per_finger(kinds[key][0])[1], "vdd", kinds[key][1], "vg")
           for key in centroid_sequence(counts)]
    placed, right = core.mos_row(row, x, y, 2.0, "top")
    rights.append(right)
    y += max(u["h"] for u in placed) + 3.4

    # Cascodes as two-finger units in common centroid on vcp
    wac, lac, nac = per_finger("xmac")
    wbc, lbc, nbc = per_finger("xmbc")
    assert nac % 2 == 0 and nbc % 2 == 0
    cascode = {"A": unit("pmos", wac, lac, "sa", "t31", "vcp", ng=2), "B": unit("pmos", wbc, lbc, "sb", "nb", "vcp", ng=2)}
    row = [dict(cascode[key], alone_s=True, alone_d=True) for key in centroid_sequence({"A": nac // 2, "B": nbc // 2})]
    placed, right = core.mos_row(row, x, y, 3.0, "top")
    rights.append(right)
    top = y + max(u["h"] for u in placed) + 1.0

    # One n-well at vdd with ties below and above
    wx1, wy1 = x0, y0
    wx2, wy2 = max(rights) + well + 1.5, top + 3.0
    core.box("NWell", wx1, wy1, wx2, wy2)
    for ty in (wy1 + 0.5, wy2 - 1.5):
        core.ntap_strip(wx1 + 0.5, ty, wx2 - 0.5)
        cx, cy = (wx1 + wx2) / 2, ty + 0.5
        for offset in (-4, 0, 4):
            core.via(cx + offset, cy, 1, 2)
        core.box("Metal2", cx - 4.2, cy - 0.2, cx + 4.2, cy + 0.2)
        core.terminal("vdd", "top", cx - 4, cx + 4, cy)
    core.groups["sources, tail, cascodes, bias"] = (wx1, wy1, wx2, wy2)

    # vcp resistor beside the well, as series segments of one length
    if "xrcp" in devices:
        model, nets, params = devices["xrcp"]
        segments = max(1, int(params["l"] // 30 + (params["l"] % 30 > 0)))
        length = params["l"] / segments
        rx = wx2 + 3.0
        ends = []
        for k in range(segments):
            cx = rx + k * 2.0 + 0.25
            core.pcell(model, {"w": f"{params['w']:g}u", "l": f"{length:g}u", "b": 0}, cx - params["w"] / 2, y0 + 2.0)
            ends.append((cx, y0 + 2.0 - 0.28, y0 + 2.0 + length + 0.28))
        for k in range(segments - 1):
            at = 2 if k % 2 == 0 else 1
            core.box("Metal1", ends[k][0] - 0.2, ends[k][at] - 0.15, ends[k + 1][0] + 0.2, ends[k][at] + 0.15)
        first, last = nets[0], nets[1]
        core.terminal(first, "top", ends[0][0], ends[0][0], ends[0][1], lower=1)
        core.terminal(last, "top", ends[-1][0], ends[-1][0], ends[-1][1 if segments % 2 == 0 else 2], lower=1)
        core.groups["vcp resistor"] = (rx - 0.5, y0 + 1.2, rx + (segments - 1) * 2.0 + 1.0, y0 + 2.8 + length)
        wx2 = rx + segments * 2.0
    return wx2


def compensation(core, devices, x0, y0, ceiling):
    """Compensation capacitor with its zero resistor; the Metal5 plates are vss."""
    gap = 2.0
    plates = [devices[name][2] for name in sorted(devices) if name.startswith("xcc")]
    width = max(params["w"] for params in plates)
    height = sum(params["l"] for params in plates) + gap * (len(plates) - 1)

    # Lower the stack into the free corner over the bottom tie, so that its top stays under the
    # DTMOST array's and the top channel does not move up
    xm, ym = x0 + 8.0, max(3.0, min(y0, ceiling - height - 0.6))

    # One MIM for each xcc instance, stacked, their plates joined across the gaps
    y = ym
    for params in plates:
        core.pcell("cmim", {"w": f"{params['w']:g}u", "l": f"{params['l']:g}u"}, xm, y)
        if y > ym:
            core.box("Metal5", xm - 0.6, y - gap, xm + params["w"] + 0.6, y)
            core.box("TopMetal1", xm + 0.21, y - gap - 1.0, xm + 10.0, y + 1.0)
        y += params["l"] + gap
    core.groups["compensation capacitor"] = (xm - 0.6, ym - 0.6, xm + width + 0.6, ym + height + 0.6)

    core.mim = (xm, ym, width, height)

    # Zero resistor beside the plates; its top reaches the top plate through a TopMetal1 strip
    model, nets, params = devices["xrz"]
    length = params["l"]
    island = (xm - 4.0, ym + height - 12.0)
    core.pcell("rppd", {"w": f"{params['w']:g}u", "l": f"{length:g}u", "b": 0}, island[0] - params["w"] / 2,
               island[1] - length - 0.28)
    core.groups["zero resistor"] = (island[0] - 0.45, island[1] - length - 0.9, island[0] + 0.45, island[1] + 0.3)
    core.via(island[0], island[1], 1, 5)
    core.square("Metal5", island[0], island[1], 2.0)
    core.square("TopVia1", island[0], island[1], 0.42)
    core.box("TopMetal1", island[0] - 1.0, island[1] - 1.0, xm + 2.0, island[1] + 1.0)
    core.obstacle(island[0] - 0.2, island[1] - 0.2, island[0] + 0.2, island[1] + 0.2, "cz")
    bottom = (island[0], island[1] - length - 0.56)
    core.via(bottom[0], bottom[1], 1, 2)
    core.box("Metal2", bottom[0] - 4.0, bottom[1] - 0.2, bottom[0] + 0.2, bottom[1] + 0.2)
    core.terminal("s2in", "top", bottom[0] - 4.0, bottom[0] - 1.0, bottom[1])
    return ym + height + 0.6


def resistor_array(core, devices, x0, y0):
    """R1 and R2 as one row of unit rppd, R1 interleaved through R2, dummies at both ends."""
    r2_units = 85
    r1_units = 25
    total = r1_units + r2_units
    pitch = 2.0
    dummies = 2
    r1_at = sorted({round((k + 0.5) * total / r1_units - 0.5) for k in range(r1_units)})
    assert len(r1_at) == r1_units
    r2_at = [p for p in range(total) if p not in r1_at]
    centre = lambda p: x0 + (p + dummies) * pitch + 0.5
    body = y0
    top_pad, bottom_pad = body + 1.88, body - 0.28
    r2_track = {"top": body + 2.8, "bottom": body - 1.1}
    r1_track = {"top": body + 3.8, "bottom": body - 2.1}

    for p in range(-dummies, total + dummies):
        core.pcell("rppd", {"w": "1u", "l": "1.6u", "b": 0}, centre(p) - 0.5, body)
        if p < 0 or p >= total:
            core.box("Metal1", centre(p) - 0.2, bottom_pad, centre(p) + 0.2, top_pad)

    # Dummies shorted and tied to vss, so that no net floats at DC
    for first in (-dummies, total):
        core.box("Metal1", centre(first), bottom_pad - 0.2, centre(first + dummies - 1), bottom_pad + 0.2)
        outer = first if first < 0 else first + dummies - 1
        core.terminal("vss", "top", centre(outer), centre(outer), bottom_pad, lower=1)

    def pad(p, side):
        return top_pad if side == "top" else bottom_pad

    def chain(positions, track, upper, lower_layer):
        """Serpentine through positions left to right: unit k ends on top when k is even."""
        joints = []
        for k in range(len(positions) - 1):
            side = "top" if k % 2 == 0 else "bottom"
            a, b = centre(positions[k]), centre(positions[k + 1])
            y = track[side]
            for x in (a, b):
                core.via(x, pad(None, side), 1, upper)
                core.box(METALS[upper - 1], x - 0.2, min(y, pad(None, side)), x + 0.2, max(y, pad(None, side)))
            core.box(METALS[upper - 1], a - 0.2, y - 0.2, b + 0.2, y + 0.2)
            if upper == 3:
                core.obstacle(a - 0.2, min(y, pad(None, side)) - 0.2, b + 0.2, max(y, pad(None, side)) + 0.2, "r1")
            joints.append((side, positions[k + 1], y))
        return joints

    core.groups["R1/R2, R1 interleaved"] = (centre(-dummies) - 0.7, r1_track["bottom"] - 0.3,
                                            centre(total + dummies - 1) + 0.7, r1_track["top"] + 0.3)
    joints = chain(r2_at, r2_track, 2, None)
    chain(r1_at, r1_track, 3, None)

    # Ends of the chains to the top channel
    core.terminal("na", "top", centre(r2_at[0]), centre(r2_at[0]), bottom_pad, lower=1)
    core.terminal("nb", "top", centre(r1_at[0]), centre(r1_at[0]), bottom_pad, lower=1)
    end = centre(total + dummies) + 1.5
    last = centre(r2_at[-1])
    core.via(last, top_pad, 1, 2)
    core.box("Metal2", last - 0.2, top_pad - 0.2, end + 0.2, top_pad + 0.2)
    core.terminal("t31", "top", end, end, top_pad)
    last1 = centre(r1_at[-1])
    core.via(last1, top_pad, 1, 5)
    core.box("Metal5", last1 - 0.2, top_pad - 0.2, end + 2.2, top_pad + 0.2)
    core.via(end + 2.0, top_pad, 3, 5)
    core.obstacle(last1 - 0.2, top_pad - 0.2, last1 + 0.2, top_pad + 0.2, "nd2")
    core.terminal("nd2", "top", end + 2.0, end + 2.0, top_pad, lower=3)

    # Taps t0..t31 on Metal4 to the top edge, in order
    pin_y = body + 6.0
    for k in range(32):
        if k < 31:
            side, position, y = joints[53 + k]
            x = centre(position)
            core.via(x, y, 2, 4)
        else:
            x, y = end, top_pad
            core.via(x, y, 2, 4)
        core.box("Metal4", x - 0.2, y, x + 0.2, pin_y)
        core.pin("Metal4", f"t{k}", x - 0.2, pin_y - 1.0, x + 0.2, pin_y)


def main():
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells/ortab_core.spice"
    out = ROOT / "build/layout/ortab_core.gds"
    core = build(netlist)
    order = ["bottom", "top"]
    core.route(order)
    core.draw_buses(0.5)
    out.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(out))
    out.with_suffix(".groups.json").write_text(json.dumps(core.groups, indent=1))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
