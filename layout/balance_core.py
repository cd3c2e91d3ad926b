"""Balance core layout for SG13G2: kit resistors and MIMs, own transistors, rings and wiring."""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

PORTS = ["CFP", "CFN", "VIN", "VT13", "VC", "VTH1", "VTH2", "CMO", "CMI", "IBIAS", "VCTL", "AGND"]

# kit device variants: name -> (PCell, parameters)
VARIANTS = {
    "rppd_divider": ("rppd", {"w": "2.83u", "l": "436u", "b": "0"}),
    "rppd_source": ("rppd", {"w": "2u", "l": "184u", "b": "0"}),
    "rppd_load": ("rppd", {"w": "4u", "l": "269u", "b": "0"}),
    "rppd_second": ("rppd", {"w": "0.5u", "l": "820u", "b": "0"}),
    "rppd_clamp": ("rppd", {"w": "1u", "l": "77u", "b": "0"}),
    "rppd_cmfb": ("rppd", {"w": "0.5u", "l": "116u", "b": "0"}),
    "cmim_tap": ("cmim", {"w": "57.7u", "l": "57.7u"}),
}
RESISTOR_SIZE = {
    "rppd_divider": (2.83, 436.0),
    "rppd_source": (2.0, 184.0),
    "rppd_load": (4.0, 269.0),
    "rppd_second": (0.5, 820.0),
    "rppd_clamp": (1.0, 77.0),
    "rppd_cmfb": (0.5, 116.0),
}
CAP_SIZE = 57.7

# divider units in slot order 01..39: (name, first node, second node)
DIVIDER = [
    ("u01a", "CFP", "a1"), ("u02b", "CFN", "b1"), ("u03g", "VIN", "g1"),
    ("u04g", "g1", "g2"), ("u05b", "b1", "b2"), ("u06a", "a1", "a2"),
    ("u07a", "a2", "a3"), ("u08b", "b2", "b3"), ("u09g", "g2", "g3"),
    ("u10g", "g3", "g4"), ("u11b", "b3", "b4"), ("u12a", "a3", "a4"),
    ("u13a", "a4", "a5"), ("u14b", "b4", "b5"), ("u15g", "g4", "g5"),
    ("u16g", "g5", "g6"), ("u17b", "b5", "b6"), ("u18a", "a5", "a6"),
    ("u19a", "va13", "AGND"), ("u20b", "vb13", "AGND"), ("u21g", "vg13", "AGND"),
    ("u22a", "a6", "a7"), ("u23b", "b6", "b7"), ("u24g", "g6", "g7"),
    ("u25g", "g7", "g8"), ("u26b", "b7", "b8"), ("u27a", "a7", "a8"),
    ("u28a", "a8", "a9"), ("u29b", "b8", "b9"), ("u30g", "g8", "g9"),
    ("u31g", "g9", "g10"), ("u32b", "b9", "b10"), ("u33a", "a9", "a10"),
    ("u34a", "a10", "a11"), ("u35b", "b10", "b11"), ("u36g", "g10", "g11"),
    ("u37g", "g11", "vg13"), ("u38b", "b11", "vb13"), ("u39a", "a11", "va13"),
]
DIVIDER_PITCH = 3.83

# tap capacitors left to right, so that each tap's four share one centroid
CAP_ORDER = ["va13", "vb13", "vg13", "vg13", "vb13", "va13",
             "va13", "vb13", "vg13", "vg13", "vb13", "va13"]
CAP_PITCH = 62.0

# MOS drawing
SD = 0.38          # source/drain strip, contact plus 0.11 to the gate on each side
DEVICE_GAP = 1.0
RING_GAP = 0.8
RING_WIDTH = 0.4

# routing
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.4

# vertical plan
ROW_A = 0.0                # Activ and resistor bodies of the upper row start here
CHANNEL_C_TOP = -3.5       # first track below row A
CHANNEL_C_TRACKS = 60
ROW_B = -66.0              # Activ bottom of the NMOS row
CHANNEL_D_TOP = -69.8
CHANNEL_D_TRACKS = 28
ROW_E = -94.0              # second-stage loads, drawn horizontally
CHANNEL_T_BASE = 441.0
CHANNEL_T_TRACKS = 30
CAP_ROW = 478.0


def snap(value):
    return round(value / GRID) * GRID


def kit_devices(work):
    """Generate the kit PCells in KLayout and return them as gdstk cells by variant name."""
    work.mkdir(parents=True, exist_ok=True)
    spec = work / "variants.json"
    out = work / "kit_devices.gds"
    spec.write_text(json.dumps(VARIANTS, indent=1))
    env = dict(os.environ)
    if "KLAYOUT_PATH" not in env:
        env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    script = Path(__file__).with_name("kit_pcells.py")
    subprocess.run(["klayout", "-zz", "-t", "-r", str(script), "-rd", f"spec={spec}", "-rd", f"out={out}"],
                   check=True, env=env)
    library = gdstk.read_gds(str(out))
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name in VARIANTS if name not in cells]
    if missing:
        raise SystemExit(f"KLayout did not write {missing}")
    # the PCells' own names and context cell stay out of the result
    kept = {}
    for name in VARIANTS:
        flat = cells[name].copy(name).flatten()
        flat.remove(*flat.labels)
        kept[name] = flat
    return kept


class Core:
    def __init__(self, devices):
        self.devices = devices
        self.cell = gdstk.Cell("balance_core")
        self.pins = []        # (channel, net, x, y, kind) kind "m2" stub or "m4" drop

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, variant, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(self.devices[variant], (snap(x), snap(y)), rotation=rotation))

    # devices

    def mos(self, kind, w, l, ng, x, y, drain, gate, source, channel, face=-1):
        """Multi-finger MOS with its gate strap and pins on the side that faces the channel.

        face -1 puts the strap and pins below the Activ, +1 above it. Returns the x extent.
        """
        finger = w / ng
        pitch = l + SD
        right = ng * l + (ng + 1) * SD

        def ys(low, high):
            if face < 0:
                return y + low, y + high
            return y + finger - high, y + finger - low

        def box(layer, x0, low, x1, high):
            y0, y1 = ys(low, high)
            self.rect(layer, x + x0, y0, x + x1, y1)

        box(ACTIV, 0, 0, right, finger)
        if kind == "p":
            box(PSD, -0.18, -0.78, right + 0.18, finger + 0.30)

        # source and drain strips
        for index in range(ng + 1):
            centre = SD / 2 + index * pitch
            net = source if index % 2 == 0 else drain
            low = 0.07
            while low + 0.16 <= finger - 0.07 + 1e-9:
                box(CONT, centre - 0.08, low, centre + 0.08, low + 0.16)
                low += 0.34
            box(METAL1, centre - 0.13, 0, centre + 0.13, finger)
            self.pin(channel, net, x + centre, ys(0.2, 0.2)[0])

        # gates and strap
        for index in range(ng):
            left = SD + index * pitch
            box(GATPOLY, left, -0.30, left + l, finger + 0.18)
            box(CONT, left + l / 2 - 0.08, -0.53, left + l / 2 + 0.08, -0.37)
        box(GATPOLY, SD, -0.60, right - SD, -0.30)
        box(METAL1, SD + l / 2 - 0.13, -0.60, right + 0.60, -0.30)
        self.pin(channel, gate, x + right + 0.35, ys(-0.45, -0.45)[0])
        return x - 0.2, x + right + 0.65

    def mos_row(self, kind, members, x, y, channel, face=-1):
        """Place MOS devices left to right; members are (w, l, ng, drain, gate, source)."""
        extents = []
        for w, l, ng, drain, gate, source in members:
            left, right = self.mos(kind, w, l, ng, x, y, drain, gate, source, channel, face)
            extents.append((left, right))
            x = right + DEVICE_GAP
        return extents[0][0], extents[-1][1], max(w / ng for w, _, ng, *_ in members)

    def ring(self, kind, x0, y0, x1, y1, net, channel, face, tie=True):
        """Tap ring with its outer Activ edge on the given box; one body pin on the channel side."""
        width = RING_WIDTH
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
        for side in sides:
            self.rect(ACTIV, *side)
            self.rect(METAL1, *side)
        for yc in (y0 + width / 2, y1 - width / 2):
            xc = x0 + 0.2
            while xc + 0.2 <= x1:
                self.square(CONT, xc, yc, 0.16)
                xc += 0.5
        for xc in (x0 + width / 2, x1 - width / 2):
            yc = y0 + width + 0.3
            while yc + 0.3 <= y1 - width:
                self.square(CONT, xc, yc, 0.16)
                yc += 0.5
        if kind == "n":
            self.rect(NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
        else:
            grown = [(a - 0.18, b - 0.18, c + 0.18, d + 0.18) for a, b, c, d in sides]
            for side in grown:
                self.rect(PSD, *side)
        if tie:
            side_y = y0 + width / 2 if face < 0 else y1 - width / 2
            self.pin(channel, net, x0 + 0.6, side_y)

    def well(self, members, x, y, net, channel="C", face=-1):
        """PMOS devices in one NWell with an n-tap ring tied to the body net; returns the right edge."""
        margin = RING_GAP + RING_WIDTH
        left, right, finger = self.mos_row("p", members, x + margin + 0.3, y, channel, face)
        low, high = (-0.78, finger + 0.30) if face < 0 else (-0.30, finger + 0.78)
        self.ring("n", x + 0.3, y + low - margin, right + margin, y + high + margin, net, channel, face)
        return right + margin + 0.3

    def resistor(self, variant, x, y, bottom, top, low_channel="C", high_channel="T"):
        """Vertical kit resistor with its body from y; returns the right edge of its body."""
        w, l = RESISTOR_SIZE[variant]
        self.place(variant, x, y)
        self.pin(low_channel, bottom, x + w / 2, y - 0.28)
        self.pin(high_channel, top, x + w / 2, y + l + 0.28)
        return x + w

    def lying_resistor(self, variant, x, y, left, right, channel):
        """Horizontal kit resistor, body from x to x + l and from y - w to y."""
        w, l = RESISTOR_SIZE[variant]
        self.place(variant, x, y, rotation=-math.pi / 2)
        self.pin(channel, left, x - 0.28, y - w / 2)
        self.pin(channel, right, x + l + 0.28, y - w / 2)

    def capacitor(self, x, y, net):
        """Kit MIM with its top plate on net and bottom plate on AGND, both dropped to channel T."""
        self.place("cmim_tap", x, y)
        # bottom plate tab
        self.rect(METAL5, x + 8.0, y - 4.0, x + 11.0, y - 0.6)
        self.rect(METAL4, x + 8.0, y - 4.0, x + 11.0, y - 2.6)
        for xv in (8.6, 9.5, 10.4):
            self.square(VIA4, x + xv, y - 3.3, 0.19)
        self.pin("T", "AGND", x + 9.5, y - 3.3, kind="m4")
        # top plate tab to a Metal5 landing outside the bottom plate
        self.rect(TOPMETAL1, x + 30.0, y - 9.0, x + 33.0, y + 2.0)
        self.square(TOPVIA1, x + 31.5, y - 7.5, 0.42)
        self.rect(METAL5, x + 30.5, y - 10.5, x + 32.5, y - 6.5)
        self.rect(METAL4, x + 30.5, y - 10.5, x + 32.5, y - 9.0)
        for xv in (30.9, 31.5, 32.1):
            self.square(VIA4, x + xv, y - 9.75, 0.19)
        self.pin("T", net, x + 31.5, y - 9.75, kind="m4")

    def pin(self, channel, net, x, y, kind="m2"):
        self.pins.append((channel, net, snap(x), snap(y), kind))

    # routing

    def route(self):
        # Every pin reaches a Metal3 track of its channel through a vertical Metal2 stub,
        # so stubs of different nets must never share an x. Nets found in more than one
        # channel get a Metal4 spine near the middle of their pins, clear of other Metal4.
        channels = {"T": (CHANNEL_T_BASE, 1, CHANNEL_T_TRACKS),
                    "C": (CHANNEL_C_TOP, -1, CHANNEL_C_TRACKS),
                    "D": (CHANNEL_D_TOP, -1, CHANNEL_D_TRACKS)}
        where = {}
        for channel, net, *_ in self.pins:
            where.setdefault(net, set()).add(channel)
        spined = sorted(net for net, found in where.items() if len(found) > 1)
        taken = [x for _, _, x, _, kind in self.pins if kind == "m4"]
        spine_of = {}
        for net in spined:
            places = sorted(x for _, name, x, _, _ in self.pins if name == net)
            middle = places[len(places) // 2]
            for step in range(2000):
                x = snap(middle + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1) + SPINE_PITCH / 2)
                if all(abs(x - other) >= SPINE_PITCH for other in taken):
                    break
            taken.append(x)
            spine_of[net] = x

        tracks = {}
        for channel, (start, direction, capacity) in channels.items():
            spans = {}
            for pin_channel, net, x, _, _ in self.pins:
                if pin_channel == channel:
                    low, high = spans.get(net, (x, x))
                    spans[net] = (min(low, x), max(high, x))
            for net in spans:
                if net in spine_of:
                    low, high = spans[net]
                    spans[net] = (min(low, spine_of[net]), max(high, spine_of[net]))
            order = sorted(spans, key=lambda net: (spans[net][0], net))
            ends = []
            for net in order:
                low, high = spans[net]
                for index, end in enumerate(ends):
                    if end + 1.0 < low:
                        ends[index] = high
                        break
                else:
                    index = len(ends)
                    ends.append(high)
                if index >= capacity:
                    raise SystemExit(f"channel {channel} needs more than {capacity} tracks")
                y = snap(start + direction * (0.5 + index * TRACK_PITCH))
                tracks[(channel, net)] = y
                self.rect(METAL3, low - 0.25, y - TRACK_WIDTH / 2, high + 0.25, y + TRACK_WIDTH / 2)

        for channel, net, x, y, kind in self.pins:
            track = tracks[(channel, net)]
            if kind == "m2":
                self.square(VIA1, x, y, 0.19)
                low, high = sorted((y, track))
                high = max(high, low + 0.6)
                self.rect(METAL2, x - STUB_WIDTH / 2, low - 0.15, x + STUB_WIDTH / 2, high + 0.15)
                self.square(VIA2, x, track, 0.19)
            else:
                low, high = sorted((y, track))
                self.rect(METAL4, x - 0.4, low - 0.2, x + 0.4, high + 0.2)
                self.square(VIA3, x, track, 0.19)

        for net, x in spine_of.items():
            ys = [tracks[(channel, net)] for channel in where[net]]
            self.rect(METAL4, x - SPINE_WIDTH / 2, min(ys) - 0.2, x + SPINE_WIDTH / 2, max(ys) + 0.2)
            for y in ys:
                self.square(VIA3, x, y, 0.19)
        self.tracks = tracks
        self.spine_of = spine_of
        self.check_stubs(tracks)

    def check_stubs(self, tracks):
        """Refuse Metal2 stubs of different nets that would touch or come too close."""
        stubs = []
        for channel, net, x, y, kind in self.pins:
            if kind == "m2":
                low, high = sorted((y, tracks[(channel, net)]))
                stubs.append((x, low - 0.15, max(high, low + 0.6) + 0.15, net))
        stubs.sort()
        for index, (x, low, high, net) in enumerate(stubs):
            for other_x, other_low, other_high, other_net in stubs[index + 1:]:
                if other_x - x >= STUB_WIDTH + 0.21:
                    break
                if other_net != net and other_low < high + 0.21 and low < other_high + 0.21:
                    raise SystemExit(f"Metal2 stubs of {net} and {other_net} clash at x {x} and {other_x}")

    def labels(self):
        for net in PORTS:
            found = [(channel, y) for (channel, name), y in self.tracks.items() if name == net]
            if not found:
                raise SystemExit(f"port {net} has no track")
            channel, y = sorted(found)[0]
            x = min(px for pin_channel, name, px, _, _ in self.pins if name == net and pin_channel == channel)
            if net in self.spine_of:
                x = min(x, self.spine_of[net])
            self.rect(METAL3_PIN, x - 0.25, y - TRACK_WIDTH / 2, x + 0.25, y + TRACK_WIDTH / 2)
            self.cell.add(gdstk.Label(net, (snap(x), y), layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))


def draw(devices):
    core = Core(devices)
    x = 3.0

    # second stage, body tail3
    x = core.well([
        (40.0, 1.0, 4, "y1", "x1", "tail3"),
        (40.0, 1.0, 4, "y2", "x2", "tail3"),
    ], x, ROW_A, "tail3") + 4.0

    # output stage, body tail4, and its clamp resistors
    x = core.well([
        (16.0, 0.5, 2, "VTH1", "y1", "tail4"),
        (16.0, 0.5, 2, "VTH2", "y2", "tail4"),
    ], x, ROW_A, "tail4") + 4.0
    for bottom, top in (("VTH1", "vmid"), ("VTH2", "vmid")):
        x = core.resistor("rppd_clamp", x, ROW_A, bottom, top) + 1.5
    x += 2.5

    # common-mode feedback pair, body tailc, and its source resistors
    x = core.well([
        (8.0, 1.0, 1, "cmd", "vmid", "sc1"),
        (8.0, 1.0, 1, "CMO", "VC", "sc2"),
    ], x, ROW_A, "tailc") + 4.0
    for bottom in ("sc1", "sc2"):
        x = core.resistor("rppd_cmfb", x, ROW_A, bottom, "tailc") + 1.5
    x += 2.5

    # input pair 1, common centroid A B B A with dummies, body tail1
    pair_half = 80.0, 2.0, 8
    dummy_pair = (20.0, 2.0, 2)
    x = core.well([
        (*dummy_pair, "tail1", "tail1", "tail1"),
        (*pair_half, "x1", "va13", "s1a"),
        (*pair_half, "x2", "vb13", "s1b"),
        (*pair_half, "x2", "vb13", "s1b"),
        (*pair_half, "x1", "va13", "s1a"),
        (*dummy_pair, "tail1", "tail1", "tail1"),
    ], x, ROW_A, "tail1") + 4.0

    # source resistors of both pairs
    for bottom, top in (("s1a", "tail1"), ("s2g", "tail2"), ("s2t", "tail2"), ("s1b", "tail1")):
        x = core.resistor("rppd_source", x, ROW_A, bottom, top) + 1.5
    x += 2.5

    # input pair 2, G T T G, body tail2
    x = core.well([
        (*dummy_pair, "tail2", "tail2", "tail2"),
        (*pair_half, "x2", "vg13", "s2g"),
        (*pair_half, "x1", "VT13", "s2t"),
        (*pair_half, "x1", "VT13", "s2t"),
        (*pair_half, "x2", "vg13", "s2g"),
        (*dummy_pair, "tail2", "tail2", "tail2"),
    ], x, ROW_A, "tail2") + 4.0

    # first-stage loads
    for bottom in ("x1", "x2"):
        x = core.resistor("rppd_load", x, ROW_A, bottom, "AGND") + 1.5
    x += 2.5

    # tail array 1 2 2 1 3 3 4 4 c, cascodes 1 2 2 1 and the bias devices, body VCTL
    tail = 12.0, 2.0, 2
    cascode = 12.0, 0.5, 2
    x = core.well([
        (*tail, "VCTL", "VCTL", "VCTL"),
        (*tail, "tail1m", "ptail", "VCTL"),
        (*tail, "tail2m", "ptail", "VCTL"),
        (*tail, "tail2m", "ptail", "VCTL"),
        (*tail, "tail1m", "ptail", "VCTL"),
        (*tail, "tail3", "ptail", "VCTL"),
        (*tail, "tail3", "ptail", "VCTL"),
        (*tail, "tail4", "ptail", "VCTL"),
        (*tail, "tail4", "ptail", "VCTL"),
        (*tail, "tailc", "ptail", "VCTL"),
        (*tail, "VCTL", "VCTL", "VCTL"),
        (*cascode, "VCTL", "VCTL", "VCTL"),
        (*cascode, "tail1", "pcasc", "tail1m"),
        (*cascode, "tail2", "pcasc", "tail2m"),
        (*cascode, "tail2", "pcasc", "tail2m"),
        (*cascode, "tail1", "pcasc", "tail1m"),
        (*cascode, "VCTL", "VCTL", "VCTL"),
        (1.0, 1.0, 1, "nbias", "IBIAS", "VCTL"),
        (12.0, 2.0, 2, "ptail", "ptail", "VCTL"),
        (2.5, 2.0, 1, "pcasc", "pcasc", "VCTL"),
    ], x, ROW_A, "VCTL") + 5.0

    # divider row, dummy units at both ends
    units = [("dummy", "AGND", "AGND")] + DIVIDER + [("dummy", "AGND", "AGND")]
    # alternate the nodes of each string between the top and bottom ends
    top_nets, bottom_nets = set(), set()
    chains = {}
    for name, first, second in DIVIDER:
        chains.setdefault(name[-1], []).append((first, second))
    for chain in chains.values():
        order = [chain[0][0]]
        remaining = list(chain)
        while remaining:
            for link in remaining:
                if link[0] == order[-1]:
                    order.append(link[1])
                    remaining.remove(link)
                    break
                if link[1] == order[-1]:
                    order.append(link[0])
                    remaining.remove(link)
                    break
            else:
                raise SystemExit("divider string is not a chain")
        for index, net in enumerate(order):
            if net != "AGND":
                (top_nets if index % 2 == 0 else bottom_nets).add(net)
    for index, (name, first, second) in enumerate(units):
        if first in top_nets or second in bottom_nets:
            top, bottom = first, second
        else:
            top, bottom = second, first
        core.resistor("rppd_divider", x + index * DIVIDER_PITCH, ROW_A, bottom, top)
    right_edge = x + len(units) * DIVIDER_PITCH

    # NMOS row facing channel D, with dummies and a p-tap ring
    nmos_dummy = (4.0, 2.0, 1, "AGND", "AGND", "AGND")
    members = [
        nmos_dummy,
        (10.0, 10.0, 1, "y1", "ym", "AGND"),
        (10.0, 10.0, 1, "y2", "ym", "AGND"),
        (2.1, 2.0, 1, "VTH1", "CMI", "AGND"),
        (2.1, 2.0, 1, "VTH2", "CMI", "AGND"),
        (2.1, 2.0, 1, "VTH2", "CMI", "AGND"),
        (2.1, 2.0, 1, "VTH1", "CMI", "AGND"),
        (2.0, 2.0, 1, "cmd", "cmd", "AGND"),
        (2.0, 2.0, 1, "CMO", "CMO", "AGND"),
        (4.0, 2.0, 1, "nbias", "nbias", "AGND"),
        (4.0, 2.0, 1, "ptail", "nbias", "AGND"),
        (4.0, 2.0, 1, "pcasc", "nbias", "AGND"),
        nmos_dummy,
    ]
    margin = RING_GAP + RING_WIDTH
    nx = 14.0
    left, right, finger = core.mos_row("n", members, nx + margin, ROW_B, "D")
    core.ring("p", nx, ROW_B - 0.60 - margin, right + margin, ROW_B + finger + 0.18 + margin, "AGND", "D", -1)

    # second-stage loads lying below channel D, their y1 and y2 ends next to the second stage
    core.lying_resistor("rppd_second", 5.0, ROW_E, "y1", "ym", "D")
    core.lying_resistor("rppd_second", 8.0, ROW_E - 3.0, "y2", "ym", "D")
    right_edge = max(right_edge, 8.0 + 820.0 + 1.0)

    # tap capacitors above channel T
    for index, net in enumerate(CAP_ORDER):
        core.capacitor(3.0 + index * CAP_PITCH, CAP_ROW, net)

    # outer p-tap ring around rows A to E, tied to AGND in channel C
    ring_left = -3.0
    ring_top = CHANNEL_T_BASE + CHANNEL_T_TRACKS * TRACK_PITCH + 1.5
    ring_bottom = ROW_E - 3.0 - 0.5 - 3.0
    ring_right = right_edge + 3.0
    core.ring("p", ring_left, ring_bottom, ring_right, ring_top, "AGND", "C", -1, tie=False)
    core.pin("C", "AGND", ring_left + RING_WIDTH / 2, CHANNEL_C_TOP - 0.5 - CHANNEL_C_TRACKS * TRACK_PITCH)

    core.route()
    core.labels()
    return core


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/balance_core.gds")
    parser.add_argument("--work", default="build/layout")
    args = parser.parse_args()

    devices = kit_devices(Path(args.work))
    core = draw(devices)
    library = gdstk.Library("balance_core", unit=1e-6, precision=1e-9)
    library.add(core.cell, *core.cell.dependencies(True))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}: {len(core.pins)} pins, {len(core.spine_of)} spines")


if __name__ == "__main__":
    sys.exit(main())
