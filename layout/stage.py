#!/usr/bin/env python3
# Power stage layout

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

# GDS layers of the kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# Row of units, small ones mirrored about the sense column. 29 big units cannot mirror, so the
# right side has one big unit less and the big centroid sits 0.69 pitch left of the small one.
SMALL_OFFSETS = (3, 7, 11, 15, 19)
UNITS_LEFT = 20
UNITS_RIGHT = 19

# Unit pitch and the sense column's extra width
PITCH = 3.2
SENSE_EXTRA = 2.4

# Strap widths: 41 mA average over 6.8 mA/um for met3 at 90 C needs 6.0 um
STRAP = 8.0
OUTER_STRAP = 3.0

# Contacted source or drain width, and the finger count of each switch unit
SD = 0.29
SWITCH_FINGERS = {"p": 4, "n": 2}
SENSE_WIDTH = 1.0
LOGIC_FINGER = 3.0
TRACK_PITCH = 0.5

# Local rules used by the drawing
LICON_SIZE = 0.17
LICON_PITCH = 0.34
MCON_SIZE = 0.17
MCON_PITCH = 0.36
VIA_SIZE = 0.15
VIA_PITCH = 0.32
VIA2_SIZE = 0.2
VIA2_PITCH = 0.4
VIA3_SIZE = 0.2
VIA3_PITCH = 0.4


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            return
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # cut arrays centred in a box, one cut if the box holds only one
    def cuts(self, layer, size, pitch, x0, y0, x1, y1, margin_x, margin_y):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * margin_x - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin_y - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.rect(layer, x, y, x + size, y + size)

    # vertical source or drain strip: licons, li, mcons and met1
    def sd_strip(self, xc, y0, y1, met1_to=None):
        y0, y1 = sorted((y0, y1))
        half = LICON_SIZE / 2
        self.cuts(LICON, LICON_SIZE, LICON_PITCH, xc - half, y0, xc + half, y1, 0, 0.06)
        count = max(1, int((y1 - y0 - 0.12 - LICON_SIZE) / LICON_PITCH + 1e-6) + 1)
        span = (count - 1) * LICON_PITCH + LICON_SIZE
        low = (y0 + y1) / 2 - span / 2
        self.cuts(MCON, MCON_SIZE, MCON_PITCH, xc - half, y0, xc + half, y1, 0, 0.09)
        mcount = max(1, int((y1 - y0 - 0.18 - MCON_SIZE) / MCON_PITCH + 1e-6) + 1)
        mspan = (mcount - 1) * MCON_PITCH + MCON_SIZE
        mlow = (y0 + y1) / 2 - mspan / 2
        self.rect(LI, xc - half, min(low - 0.08, mlow), xc + half, max(low + span + 0.08, mlow + mspan))
        top, bottom = mlow + mspan + 0.06, mlow - 0.06
        if met1_to is not None:
            top, bottom = max(top, met1_to), min(bottom, met1_to)
        self.rect(MET1, xc - 0.115, bottom, xc + 0.115, top)
        return low - 0.08, low + span + 0.08

    # poly contact with its li pad and npc, li pad returned
    def poly_contact(self, xc, yc, li_wide=False):
        half = LICON_SIZE / 2
        self.rect(LICON, xc - half, yc - half, xc + half, yc + half)
        self.rect(POLY, xc - half - 0.05, yc - half - 0.08, xc + half + 0.05, yc + half + 0.08)
        self.rect(NPC, xc - half - 0.1, yc - half - 0.1, xc + half + 0.1, yc + half + 0.1)
        if li_wide:
            self.rect(LI, xc - half - 0.08, yc - half, xc + half + 0.08, yc + half)
        else:
            self.rect(LI, xc - half, yc - half - 0.08, xc + half, yc + half + 0.08)

    # li to met1 to met2 at one point
    def mcon_via(self, xc, yc, to_met2=True):
        half = MCON_SIZE / 2
        self.rect(MCON, xc - half, yc - half, xc + half, yc + half)
        self.rect(MET1, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
        if to_met2:
            self.via1(xc, yc)

    def via1(self, xc, yc):
        half = VIA_SIZE / 2
        self.rect(VIA1, xc - half, yc - half, xc + half, yc + half)
        self.rect(MET1, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
        self.rect(MET2, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)

    # met1 rail with met2 copy and met3 strap tied by via arrays
    def rail_stack(self, x0, x1, y0, y1, strap=None):
        self.rect(MET1, x0, y0, x1, y1)
        self.rect(MET2, x0, y0, x1, y1)
        self.cuts(VIA1, VIA_SIZE, VIA_PITCH, x0, y0, x1, y1, 0.1, 0.1)
        if strap is not None:
            self.cuts(VIA2, VIA2_SIZE, VIA2_PITCH, x0, y0, x1, y1, 0.1, 0.1)
            self.rect(MET3, x0, strap[0], x1, strap[1])


# Schematic devices
class Device:
    def __init__(self, name, drain, gate, source, body, model, width, length, fingers):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.body = body
        self.model = model
        self.width = width
        self.length = length
        self.fingers = fingers

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"


def read_schematic(path):
    devices = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x") or line.startswith("*"):
            continue
        fields = line.split()
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        if "sky130_fd_pr" not in fields[5]:
            continue
        devices[fields[0]] = Device(fields[0], *fields[1:6], float(params["w"]), float(params["l"]), int(params.get("nf", 1)))
    return devices


# Transistor with vertical fingers between the regions of nets
# The diffusion grows from y0 in the given direction. reach gives the y to which a net's met1 strips run.
def draw_mos(draw, left, y0, finger_width, length, nets, direction, reach):
    y1 = y0 + direction * finger_width
    regions = []
    x = left
    for index, net in enumerate(nets):
        regions.append(x + SD / 2)
        x += SD
        if index < len(nets) - 1:
            x += length
    right = x
    draw.rect(DIFF, left, y0, right, y1)
    bottom, top = sorted((y0, y1))
    for centre, net in zip(regions, nets):
        draw.sd_strip(centre, bottom, top, reach.get(net))
    gates = [regions[i] + SD / 2 + length / 2 for i in range(len(nets) - 1)]
    far = y1 + direction * 0.13
    near = y0 - direction * 0.13
    for gate in gates:
        draw.rect(POLY, gate - length / 2, near, gate + length / 2, far)
    return regions, gates, right


# Row layout of the units
def unit_order():
    left = ["small" if UNITS_LEFT - index in SMALL_OFFSETS else "big" for index in range(UNITS_LEFT)]
    right = ["small" if index + 1 in SMALL_OFFSETS else "big" for index in range(UNITS_RIGHT)]
    return left + ["sense"] + right


def build(schematic):
    devices = read_schematic(schematic)
    draw = Drawing("stage")

    # per-unit slices of the last inverters
    count = {"small": 11, "big": 29}
    inverter = {
        ("p", "small"): ("xps_out_p", "xps_out_n"),
        ("p", "big"): ("xpb_out_p", "xpb_out_n"),
        ("n", "small"): ("xns_out_p", "xns_out_n"),
        ("n", "big"): ("xnb_out_p", "xnb_out_n"),
    }

    def slice_fingers(name, size):
        total = devices[name].width / count[size]
        fingers = 2 if total / 2 >= 0.42 else 1
        return fingers, snap(total / fingers)

    # switch lengths and widths from the schematic
    switch = {
        "p": devices["xhigh_small"],
        "n": devices["xlow_small"],
    }
    switch_width = {kind: switch[kind].width / switch[kind].fingers for kind in "pn"}
    sense = devices["xsense"]

    order = unit_order()
    columns = []
    x = 0.0
    for size in order:
        width = PITCH + (SENSE_EXTRA if size == "sense" else 0)
        columns.append((size, x))
        x += width
    array_left, array_right = -0.6, x + 0.6

    # logic devices, split into fingers of at most 3 um, N row then P row
    unit_devices = {name for pair in inverter.values() for name in pair}
    unit_devices |= {"xhigh_small", "xhigh_big", "xlow_small", "xlow_big", "xsense"}
    logic = [device for name, device in devices.items() if name not in unit_devices]
    logic.sort(key=lambda device: device.kind == "p")
    placed = []
    cursor = 0.0
    for device in logic:
        fingers = max(device.fingers, math.ceil(device.width / LOGIC_FINGER - 1e-9))
        finger_width = snap(device.width / fingers)
        gate_x = cursor + 0.3
        diff_left = gate_x + 0.33
        diff_right = diff_left + (fingers + 1) * SD + fingers * device.length
        placed.append((device, fingers, finger_width, gate_x, diff_left))
        cursor = diff_right + 0.5
    zone_nets = [f"{side}_{size}_{what}" if what == "mid" else f"gate_{side}_{size}"
                 for side in "pn" for size in ("small", "big") for what in ("gate", "mid")]
    zone_width = 0.8 + 0.7 * len(zone_nets)
    logic_left = array_left - 1.0 - zone_width - cursor
    full_left = logic_left - 0.6

    # half geometry: u is the distance from the SW rail centre, sign +1 for the high side
    halves = {}
    for sign, kind, other in ((1, "p", "n"), (-1, "n", "p")):
        near_heights = [slice_fingers(inverter[(kind, s)][0 if kind == "p" else 1], s)[1] for s in ("small", "big")]
        far_heights = [slice_fingers(inverter[(kind, s)][1 if kind == "p" else 0], s)[1] for s in ("small", "big")]
        a0 = 1.5
        a1 = a0 + switch_width[kind]
        g0 = a1 + 1.0
        r0 = g0 + 1.3 + 0.4
        b0 = r0 + 1.6 + 0.35
        c0 = b0 + max(near_heights) + 1.0
        m0 = c0 + max(far_heights) + 0.4
        o0 = m0 + 1.3 + 0.4
        halves[sign] = dict(kind=kind, other=other, a0=a0, a1=a1, g0=g0, r0=r0, b0=b0, c0=c0, m0=m0, o0=o0,
                            near_max=max(near_heights), far_max=max(far_heights))
    supply = {"p": "PVDD", "n": "PVSS"}

    # gate and mid bus places
    def bus_u(half, size, which):
        base = half["g0"] if which == "gate" else half["m0"]
        return base + (0.25 if size == "small" else 1.05)

    # SW rail and strap
    draw.rail_stack(array_left, array_right, -1.0, 1.0, strap=(-STRAP / 2, STRAP / 2))

    for sign in (1, -1):
        half = halves[sign]
        kind, other = half["kind"], half["other"]
        a0, a1, g0, r0, b0, c0, m0, o0 = (half[key] for key in ("a0", "a1", "g0", "r0", "b0", "c0", "m0", "o0"))

        def y(u):
            return sign * u

        switch_length = switch[kind].length
        near_length = devices[inverter[(kind, "small")][0 if kind == "p" else 1]].length
        far_length = devices[inverter[(kind, "small")][1 if kind == "p" else 0]].length
        pitch_sw = SD + switch_length

        # inner rail on its tap, and its strap
        centre = r0 + 0.8
        draw.rail_stack(array_left, array_right, y(r0), y(r0 + 1.6),
                        strap=(y(centre - STRAP / 2), y(centre + STRAP / 2)))
        # outer rail on its tap, and its strap
        draw.rail_stack(full_left, array_right, y(o0), y(o0 + 1.6),
                        strap=(y(o0 - 0.7), y(o0 - 0.7 + OUTER_STRAP)))

        # taps under the rails; contacts leave room for the li lines that pass under the inner rail
        passes = []
        for size, left in columns:
            passes.append(left + 1.2)
        for u0, tap_kind, skip, start in ((r0, kind, passes, array_left), (o0, other, [], full_left)):
            draw.rect(TAP, start + 0.3, y(u0 + 0.4), array_right - 0.3, y(u0 + 1.2))
            implant = NSDM if tap_kind == "p" else PSDM
            draw.rect(implant, start + 0.175, y(u0 + 0.275), array_right - 0.175, y(u0 + 1.325))
            xc = start + 0.6
            while xc < array_right - 0.6:
                if all(abs(xc - s) > 0.6 for s in skip):
                    draw.rect(LICON, xc - 0.085, y(u0 + 0.715), xc + 0.085, y(u0 + 0.885))
                    draw.rect(LI, xc - 0.085, y(u0 + 0.635), xc + 0.085, y(u0 + 0.965))
                    draw.rect(MCON, xc - 0.085, y(u0 + 0.715), xc + 0.085, y(u0 + 0.885))
                xc += 0.5

        # implants and wells along the row
        switch_implant = PSDM if kind == "p" else NSDM
        near_implant = switch_implant
        far_implant = NSDM if kind == "p" else PSDM
        draw.rect(switch_implant, array_left, y(a0 - 0.125), array_right, y(a1 + 0.125))
        draw.rect(near_implant, array_left, y(b0 - 0.125), array_right, y(b0 + half["near_max"] + 0.125))
        draw.rect(far_implant, array_left, y(c0 - 0.125), array_right, y(c0 + half["far_max"] + 0.125))
        if kind == "p":
            draw.rect(NWELL, array_left - 0.2, y(a0 - 0.4), array_right + 0.2, y(b0 + half["near_max"] + 0.3))
        else:
            draw.rect(NWELL, full_left - 0.2, y(c0 - 0.3), array_right + 0.2, y(o0 + 1.6 + 0.4))

        # gate and mid buses along the row
        for which in ("gate", "mid"):
            for size in ("small", "big"):
                u = bus_u(half, size, which)
                draw.rect(MET2, array_left - 1.0, y(u - 0.25), array_right, y(u + 0.25))

        for size, left in columns:
            unit_size = "small" if size == "sense" else size
            drain_x = left + 1.2

            # switch unit: fingers alternate source and drain, first drain at drain_x
            fingers = SWITCH_FINGERS[kind]
            nets = [supply[kind] if i % 2 == 0 else "SW" for i in range(fingers + 1)]
            sw_left = drain_x - pitch_sw - SD / 2
            reach = {supply[kind]: y(r0 + 0.2), "SW": y(0.5)}
            regions, gates, right = draw_mos(draw, sw_left, y(a0), switch_width[kind], switch_length, nets, sign, reach)
            # gate bar and its contact at the first drain
            for gate in gates:
                draw.rect(POLY, gate - switch_length / 2, y(a1), gate + switch_length / 2, y(a1 + 0.2))
            draw.rect(POLY, gates[0] - switch_length / 2, y(a1 + 0.2), gates[-1] + switch_length / 2, y(a1 + 0.6))
            draw.poly_contact(drain_x, y(a1 + 0.4))

            # last inverter: near device shares the switch's type, output at drain_x
            near_name, far_name = inverter[(kind, unit_size)] if kind == "p" else inverter[(kind, unit_size)][::-1]
            near_fingers, near_height = slice_fingers(near_name, unit_size)
            far_fingers, far_height = slice_fingers(far_name, unit_size)
            near_pitch = SD + near_length
            far_pitch = SD + far_length
            near_nets = [supply[kind], "out", supply[kind]][: near_fingers + 1]
            far_nets = [supply[other], "out", supply[other]][: far_fingers + 1]
            n_regions, n_gates, _ = draw_mos(draw, drain_x - near_pitch - SD / 2, y(b0), near_height, near_length,
                                             near_nets, sign, {supply[kind]: y(r0 + 1.4)})
            f_regions, f_gates, _ = draw_mos(draw, drain_x - far_pitch - SD / 2, y(c0), far_height, far_length,
                                             far_nets, sign, {supply[other]: y(o0 + 0.2)})

            # inverter gate: bar in the gap, contact to the left, met1 up to its mid bus
            bar_u = b0 + half["near_max"] + 0.3
            draw.rect(POLY, drain_x - 0.95, y(bar_u), max(n_gates[-1] + near_length / 2, f_gates[-1] + far_length / 2),
                      y(bar_u + 0.4))
            for gate in n_gates:
                draw.rect(POLY, gate - near_length / 2, y(b0 + near_height), gate + near_length / 2, y(bar_u + 0.2))
            for gate in f_gates:
                draw.rect(POLY, gate - far_length / 2, y(bar_u + 0.2), gate + far_length / 2, y(c0))
            draw.poly_contact(drain_x - 0.95, y(bar_u + 0.2), li_wide=True)
            mid_u = bus_u(half, unit_size, "mid")
            draw.mcon_via(drain_x - 0.95, y(bar_u + 0.2), to_met2=False)
            draw.rect(MET1, drain_x - 1.08, y(bar_u + 0.2), drain_x - 0.82, y(mid_u))
            draw.via1(drain_x - 0.95, y(mid_u))

            # output in li and met1 from the far drain to the switch gate contact
            draw.rect(LI, drain_x - 0.085, y(a1 + 0.4), drain_x + 0.085, y(c0 + far_height))
            draw.rect(MET1, drain_x - 0.115, y(b0 + 0.1), drain_x + 0.115, y(c0 + far_height - 0.1))
            gate_u = bus_u(half, unit_size, "gate")
            draw.mcon_via(drain_x, y(gate_u))

            # sense finger with a dummy on each side, right of the middle small unit
            if size == "sense" and kind == "p":
                s_left = right + 0.8
                s_bottom = a1 - SENSE_WIDTH
                s_nets = ["PVDD", "PVDD", "SNS", "SNS"]
                s_regions, s_gates, s_right = draw_mos(draw, s_left, y(s_bottom), SENSE_WIDTH, sense.length,
                                                      s_nets, sign, {"PVDD": None, "SNS": None})
                # first source up to the rail
                draw.rect(MET1, s_regions[0] - 0.115, y(a1 - 0.5), s_regions[0] + 0.115, y(r0 + 0.2))
                # dummy gates tied to their own diffusion below the strip
                for gate, pair in ((s_gates[0], (0, 1)), (s_gates[2], (2, 3))):
                    draw.rect(POLY, gate - sense.length / 2, y(s_bottom - 0.55), gate + sense.length / 2, y(s_bottom))
                    draw.poly_contact(gate, y(s_bottom - 0.4))
                    draw.rect(LI, s_regions[pair[0]] - 0.085, y(s_bottom - 0.57), s_regions[pair[1]] + 0.085,
                              y(s_bottom - 0.23))
                    draw.rect(LI, s_regions[pair[0]] - 0.085, y(s_bottom - 0.57), s_regions[pair[0]] + 0.085, y(s_bottom))
                    draw.rect(LI, s_regions[pair[1]] - 0.085, y(s_bottom - 0.57), s_regions[pair[1]] + 0.085, y(s_bottom))
                # sense gate up to the small gate bus
                sense_gate = s_gates[1]
                draw.rect(POLY, sense_gate - sense.length / 2, y(a1), sense_gate + sense.length / 2, y(a1 + 0.3))
                draw.poly_contact(sense_gate, y(a1 + 0.365))
                draw.rect(LI, sense_gate - 0.085, y(a1 + 0.365), sense_gate + 0.085, y(bus_u(half, "small", "gate") + 0.1))
                draw.mcon_via(sense_gate, y(bus_u(half, "small", "gate")))
                # drain to the SNS line over the switch band
                sns_u = a1 - 0.5
                for index in (2, 3):
                    draw.via1(s_regions[index], y(sns_u))
                draw.rect(MET2, array_left - 1.0, y(sns_u - 0.2), s_regions[3] + 0.16, y(sns_u + 0.2))
                draw.rect(NWELL, s_left - 0.5, y(a0 - 0.4), s_right + 0.5, y(b0 + half["near_max"] + 0.3))
                halves[sign]["sns_u"] = sns_u

    # logic rows: N devices under the top rail, P devices over the bottom rail
    top_rail = halves[1]["o0"]
    bottom_rail = -halves[-1]["o0"]
    n_edge = top_rail - 0.4
    p_edge = bottom_rail + 0.4
    n_bar = n_edge - LOGIC_FINGER - 0.4
    p_bar = p_edge + LOGIC_FINGER + 0.4
    channel_top = n_bar - 0.6
    channel_bottom = p_bar + 0.6

    # one met2 track a net, clear of the array's buses that reach the zone
    busy = [sign * bus_u(halves[sign], size, which) for sign in (1, -1) for which in ("gate", "mid")
            for size in ("small", "big")] + [halves[1]["sns_u"]]
    nets = []
    for device, *_ in placed:
        for net in (device.drain, device.gate, device.source):
            if net not in ("PVDD", "PVSS") and net not in nets:
                nets.append(net)
    slots = []
    track = channel_top - 0.3
    while track > channel_bottom + 0.3:
        if all(abs(track - b) > 0.6 for b in busy):
            slots.append(track)
        track -= TRACK_PITCH
    if len(slots) < len(nets):
        sys.exit(f"channel holds {len(slots)} tracks for {len(nets)} nets")
    track_y = dict(zip(nets, slots))
    track_x = {net: [] for net in nets}

    for device, fingers, finger_width, gate_x, diff_left in placed:
        gate_x += logic_left
        diff_left += logic_left
        if device.kind == "n":
            edge, direction, bar, rail = n_edge, -1, n_bar, top_rail + 0.2
        else:
            edge, direction, bar, rail = p_edge, 1, p_bar, bottom_rail - 0.2
        region_nets = [device.source if i % 2 == 0 else device.drain for i in range(fingers + 1)]
        reach = {}
        for net in region_nets:
            reach[net] = rail if net in ("PVDD", "PVSS") else track_y[net]
        regions, gates, right = draw_mos(draw, diff_left, edge, finger_width, device.length, region_nets,
                                         direction, reach)
        for centre, net in zip(regions, region_nets):
            if net not in ("PVDD", "PVSS"):
                draw.via1(centre, track_y[net])
                track_x[net].append(centre)
        # fingers down to the bar, bar back to the gate contact
        for gate in gates:
            draw.rect(POLY, gate - device.length / 2, edge + direction * finger_width, gate + device.length / 2, bar)
        draw.rect(POLY, gate_x, bar - 0.2, gates[-1] + device.length / 2, bar + 0.2)
        draw.poly_contact(gate_x, bar)
        draw.mcon_via(gate_x, bar, to_met2=False)
        draw.rect(MET1, gate_x - 0.13, bar, gate_x + 0.13, track_y[device.gate])
        draw.via1(gate_x, track_y[device.gate])
        track_x[device.gate].append(gate_x)

    # implants and well of the logic rows
    logic_right = array_left - 1.0 - zone_width
    draw.rect(NSDM, logic_left, n_edge + 0.125, logic_right, n_edge - LOGIC_FINGER - 0.125)
    draw.rect(PSDM, logic_left, p_edge - 0.125, logic_right, p_edge + LOGIC_FINGER + 0.125)
    draw.rect(NWELL, full_left - 0.2, bottom_rail - 2.0, logic_right + 0.2, p_bar + 0.6)

    # zone: met1 jogs from the logic tracks to the array's buses
    zone_left = logic_right + 0.8
    for index, net in enumerate(zone_nets):
        x = zone_left + 0.7 * index
        sign = 1 if net.startswith("gate_p") or net.startswith("p_") else -1
        size = "small" if "small" in net else "big"
        which = "gate" if net.startswith("gate") else "mid"
        bus = sign * bus_u(halves[sign], size, which)
        draw.rect(MET2, x - 0.25, bus - 0.25, array_left - 1.0, bus + 0.25)
        draw.via1(x, bus)
        draw.via1(x, track_y[net])
        draw.rect(MET1, x - 0.13, min(bus, track_y[net]), x + 0.13, max(bus, track_y[net]))
        track_x[net].append(x)

    # ports reach the left edge
    for net in ("PWM", "SEG", "EN"):
        track_x[net].append(logic_left - 0.3)
    for net, xs in track_x.items():
        draw.rect(MET2, min(xs) - 0.16, track_y[net] - 0.15, max(xs) + 0.16, track_y[net] + 0.15)

    # met4 ties between the inner and outer straps of each supply
    def strap_span(sign, which):
        half = halves[sign]
        if which == "inner":
            centre = half["r0"] + 0.8
            return sorted((sign * (centre - STRAP / 2), sign * (centre + STRAP / 2)))
        return sorted((sign * (half["o0"] - 0.7), sign * (half["o0"] - 0.7 + OUTER_STRAP)))

    ties = [("PVSS", strap_span(1, "outer"), strap_span(-1, "inner")),
            ("PVDD", strap_span(1, "inner"), strap_span(-1, "outer"))]
    for index, (size, left) in enumerate(columns):
        if index % 5 != 2:
            continue
        net, first, second = ties[(index // 5) % 2]
        x0, x1 = left + 2.2, left + 3.1
        draw.rect(MET4, x0, min(first[0], second[0]), x1, max(first[1], second[1]))
        for span in (first, second):
            draw.cuts(VIA3, VIA3_SIZE, VIA3_PITCH, x0, span[0], x1, span[1], 0.15, 0.15)

    # port labels
    draw.label(MET3, "PVDD", array_left + 1.0, strap_span(1, "inner")[0] + 1.0)
    draw.label(MET3, "PVSS", array_left + 1.0, strap_span(-1, "inner")[1] - 1.0)
    draw.label(MET3, "SW", array_left + 1.0, 0.0)
    for net in ("PWM", "SEG", "EN"):
        draw.label(MET2, net, logic_left - 0.2, track_y[net])
    draw.label(MET2, "SNS", array_left - 0.8, halves[1]["sns_u"])

    return draw


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="spice/stage.sp")
    parser.add_argument("--out", default="build/layout/stage.gds")
    args = parser.parse_args()

    print(f"drawing the stage from {args.schematic}")
    draw = build(args.schematic)
    library = gdstk.Library("divrise", unit=1e-6, precision=5e-9)
    library.add(draw.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
