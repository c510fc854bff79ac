#!/usr/bin/env python3
"""Draws the gamut-rail power stage (cell power_stage) from netlist/power_stage.spice with gdstk."""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "power_stage.spice"
OUTPUT = ROOT / "build" / "gds" / "power_stage.gds"
TOP = "power_stage"
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# devices, from the kit's rules (Magic tech file and KLayout deck)
SD_OUTER = 0.31          # end source/drain: 0.06 diff margin, licon, 0.08 to the gate
SD_INNER = 0.33          # shared source/drain between two gates
TAP_WIDTH = 0.17
TAP_GAP = 0.34           # diffusion to its tap
FINGER_MAX = 3.0
GROUP_GAP = 2.0          # tap to tap between wells; n-well spacing 1.27 plus enclosures

# routing
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.2
GATE_LINE = 0.3

# capacitors
CAP_GAP = 1.0            # capm to capm inside one array (rule 0.84)
# Metal3 reaches 1.5 um beyond capm, past the 1.34 um of Magic's capm.11 check (rule 0.14). With 0.2 um,
# Magic 8.3.629 crashed inside that check in about one DRC run in four; with 1.5 um it ran clean 40 times.
PLATE_MARGIN = 1.5
VIA3_PITCH = 3.0
CAPM_VIA_MARGIN = 0.3    # capm beyond via3 (rule 0.14)
SPINE_HALF = 6.5         # capm edge to the stage's vertical axis
ARRAY_HALF_GAP = 2.0     # capm edge to the horizontal axis; bottom plates of two nets need 1.34 to capm
TRACK_CLEAR = 2.0        # capm edge to the lowest track


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def centred(count, pitch, size, low, high):
    """Positions of count squares of size at pitch, centred between low and high."""
    span = (count - 1) * pitch + size
    start = snap(low + (high - low - span) / 2)
    return [start + k * pitch for k in range(count)]


def fit(length, size, pitch, margin):
    return max(1, int(math.floor((length - 2 * margin - size) / pitch + 1e-9)) + 1)


# netlist

def read_netlist(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
            subcircuits[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["instances"].append({"name": words[0], "model": nodes[-1], "nets": nodes[:-1], "params": params})
    return subcircuits


def flatten_mims(subcircuits, name, nets):
    """MIM units of one instance of subcircuit name, as (top, bottom, w, l, row path)."""
    body = subcircuits[name]
    local = dict(zip(body["ports"], nets))
    units = []
    for instance in body["instances"]:
        mapped = [local.get(net, net) for net in instance["nets"]]
        if instance["model"] == MIM:
            units.append((mapped[0], mapped[1], float(instance["params"]["w"]), float(instance["params"]["l"]), ()))
        elif instance["model"] in subcircuits:
            for unit in flatten_mims(subcircuits, instance["model"], mapped):
                units.append(unit[:4] + ((instance["name"],) + unit[4],))
    return units


class Stage:
    """Switches and capacitors of the stage as the netlist gives them."""

    def __init__(self, path):
        subcircuits = read_netlist(path)
        if TOP not in subcircuits:
            sys.exit(f"{path}: no subcircuit {TOP}")
        body = subcircuits[TOP]
        self.ports = body["ports"]
        self.switches = {}
        self.capacitors = {}
        for instance in body["instances"]:
            if instance["model"] in (NMOS, PMOS):
                match = re.fullmatch(r"x([np])_([a-z0-9]+)_(\d)", instance["name"].lower())
                if not match:
                    sys.exit(f"{path}: switch name {instance['name']} is not x<n|p>_<switch>_<index>")
                polarity, switch, index = match.group(1), match.group(2), int(match.group(3))
                drain, gate, source, bulk = instance["nets"]
                expected = NMOS if polarity == "n" else PMOS
                if instance["model"] != expected:
                    sys.exit(f"{path}: {instance['name']} is {instance['model']}, expected {expected}")
                self.switches.setdefault((switch, polarity), {})[index] = {
                    "name": instance["name"], "model": instance["model"], "drain": drain, "gate": gate,
                    "source": source, "bulk": bulk, "w": float(instance["params"]["w"]),
                    "l": float(instance["params"]["l"])}
            elif instance["model"] in subcircuits:
                match = re.fullmatch(r"xcap(\d)", instance["name"].lower())
                if not match:
                    sys.exit(f"{path}: capacitor name {instance['name']} is not xcap<index>")
                self.capacitors[int(match.group(1))] = flatten_mims(subcircuits, instance["model"], instance["nets"])
        self.check()

    def check(self):
        if sorted(self.capacitors) != [0, 1, 2, 3]:
            sys.exit("the stage needs four flying capacitors xcap0 to xcap3")
        for key, devices in self.switches.items():
            if sorted(devices) != [0, 1, 2, 3]:
                sys.exit(f"switch {key} is not drawn for every capacitor")
            if key[1] == "n" and any(d["bulk"] != "vss" for d in devices.values()):
                sys.exit(f"switch {key}: every NMOS bulk must be vss, the only substrate tap")
            sizes = {(d["w"], d["l"]) for d in devices.values()}
            if len(sizes) != 1:
                sys.exit(f"switch {key} has unequal sizes {sizes}; the quadrants are drawn alike")
        shapes = {tuple(sorted((u[2], u[3]) for u in units)) for units in self.capacitors.values()}
        if len(shapes) != 1:
            sys.exit("the four flying capacitors differ")
        for index, units in self.capacitors.items():
            if {(u[0], u[1]) for u in units} != {(f"t{index}", f"b{index}")}:
                sys.exit(f"capacitor {index} is not between t{index} (top) and b{index} (bottom)")

    def mim_array(self):
        """Rows and columns of one flying capacitor, and its unit w and l."""
        units = self.capacitors[0]
        rows = {}
        for unit in units:
            rows.setdefault(unit[4], []).append(unit)
        columns = {len(row) for row in rows.values()}
        if len(columns) != 1:
            sys.exit("the MIM rows of a flying capacitor are not of equal length")
        widths = {(u[2], u[3]) for u in units}
        if len(widths) != 1:
            sys.exit("the MIM units of a flying capacitor are not of one size")
        width, length = widths.pop()
        return len(rows), columns.pop(), width, length


# devices

def finger_split(width):
    """Fingers and finger width on the grid, no wider than FINGER_MAX."""
    first = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    for fingers in range(first, first + 6):
        finger = width / fingers
        if abs(finger / GRID - round(finger / GRID)) < 1e-6:
            return fingers, snap(finger)
    return first, snap(width / first)


class Mosfet:
    """One transistor with its fingers in a row; diffusion bottom at y = 0, left edge at x = 0."""

    def __init__(self, device, role_nets):
        self.device = device
        self.nmos = device["model"] == NMOS
        self.fingers, self.finger = finger_split(device["w"])
        self.l = device["l"]
        self.gates = [snap(SD_OUTER + k * (self.l + SD_INNER)) for k in range(self.fingers)]
        last = self.gates[-1] + self.l
        self.length = snap(last + SD_OUTER)
        self.columns = []
        for k in range(self.fingers + 1):
            if k == 0:
                x = 0.06 + 0.085
            elif k == self.fingers:
                x = last + 0.08 + 0.085
            else:
                x = self.gates[k - 1] + self.l + SD_INNER / 2
            self.columns.append((snap(x), role_nets[0] if k % 2 == 0 else role_nets[1]))

    def draw(self, cell, x0, y0):
        w, l = self.finger, self.l
        implant = "nsdm" if self.nmos else "psdm"
        box(cell, "diff", x0, y0, x0 + self.length, y0 + w)
        box(cell, implant, x0 - 0.125, y0 - 0.125, x0 + self.length + 0.125, y0 + w + 0.125)
        if self.nmos:
            box(cell, "lvtn", x0 + self.gates[0] - 0.18, y0 - 0.18, x0 + self.gates[-1] + l + 0.18, y0 + w + 0.18)

        # source and drain columns
        rows = fit(w, 0.17, 0.34, 0.065)
        licons = centred(rows, 0.34, 0.17, 0, w)
        li_low, li_high = licons[0] - 0.085, licons[-1] + 0.17 + 0.085
        mcons = contact_column(li_low, li_high, w)
        for x, _ in self.columns:
            for y in licons:
                box(cell, "licon", x0 + x - 0.085, y0 + y, x0 + x + 0.085, y0 + y + 0.17)
            box(cell, "li", x0 + x - 0.085, y0 + li_low, x0 + x + 0.085, y0 + li_high)
            for y in mcons:
                box(cell, "mcon", x0 + x - 0.085, y0 + y, x0 + x + 0.085, y0 + y + 0.17)

        # gates and their contact bar above the diffusion
        # poly contacts sit 0.19 from n diffusion and 0.235 from p diffusion
        centres = [g + l / 2 for g in self.gates]
        contact = y0 + w + (0.19 if self.nmos else 0.235)
        for g in self.gates:
            box(cell, "poly", x0 + g, y0 - 0.13, x0 + g + l, contact + 0.25)
        box(cell, "poly", x0 + centres[0] - 0.165, contact - 0.08, x0 + centres[-1] + 0.165, contact + 0.25)
        for c in centres:
            box(cell, "licon", x0 + c - 0.085, contact, x0 + c + 0.085, contact + 0.17)
            box(cell, "mcon", x0 + c - 0.085, contact, x0 + c + 0.085, contact + 0.17)
        box(cell, "npc", x0 + centres[0] - 0.185, contact - 0.1, x0 + centres[-1] + 0.185, contact + 0.27)
        box(cell, "li", x0 + centres[0] - 0.165, contact, x0 + centres[-1] + 0.165, contact + 0.17)
        box(cell, "met1", x0 + centres[0] - 0.145, contact - 0.03, x0 + centres[-1] + 0.145, contact + 0.2)
        self.gate_x = snap(x0 + (centres[0] + centres[-1]) / 2)
        self.gate_y = snap(contact - 0.03)
        self.top = snap(contact + 0.27)


def contact_column(li_low, li_high, top):
    """Mcon rows on a local-interconnect strip, kept 0.06 inside the metal1 column that ends at top."""
    low, high = max(li_low, 0.06), min(li_high, top - 0.06)
    return centred(fit(high - low, 0.17, 0.36, 0.0), 0.36, 0.17, low, high)


def draw_tap(cell, x0, y0, height, nwell):
    """Vertical substrate or well tap, 0.17 wide, from y0 up; returns its column centre."""
    box(cell, "tap", x0, y0, x0 + TAP_WIDTH, y0 + height)
    box(cell, "nsdm" if nwell else "psdm", x0 - 0.125, y0 - 0.125, x0 + TAP_WIDTH + 0.125, y0 + height + 0.125)
    licons = centred(fit(height, 0.17, 0.34, 0.12), 0.34, 0.17, 0, height)
    li_low, li_high = licons[0] - 0.085, licons[-1] + 0.17 + 0.085
    mcons = contact_column(li_low, li_high, height)
    for y in licons:
        box(cell, "licon", x0, y0 + y, x0 + TAP_WIDTH, y0 + y + 0.17)
    box(cell, "li", x0, y0 + li_low, x0 + TAP_WIDTH, y0 + li_high)
    for y in mcons:
        box(cell, "mcon", x0, y0 + y, x0 + TAP_WIDTH, y0 + y + 0.17)
    return snap(x0 + TAP_WIDTH / 2)


def drop(cell, x, y_top, y_track):
    """Metal1 column from a device down to a metal2 track, with its via."""
    box(cell, "met1", x - 0.115, y_track - 0.16, x + 0.115, y_top)
    box(cell, "met1", x - 0.13, y_track - 0.16, x + 0.13, y_track + 0.16)
    box(cell, "via1", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)


def via1(cell, x, y):
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2_row(cell, x0, x1, y):
    """Via2 squares along a metal2 track between x0 and x1."""
    for x in centred(fit(x1 - x0, 0.2, 0.4, 0.1), 0.4, 0.2, x0, x1):
        box(cell, "via2", x, y - 0.1, x + 0.2, y + 0.1)


def via3_row(cell, x0, x1, y):
    for x in centred(fit(x1 - x0, 0.2, 0.4, 0.1), 0.4, 0.2, x0, x1):
        box(cell, "via3", x, y - 0.1, x + 0.2, y + 0.1)


# one quadrant: a flying capacitor and its switch row, drawn for capacitor 0 at the top left

class Quadrant:
    ORDER = [("n", ["bgnd", "bin", "tin", "tout2", "tout1", "ser"]), ("vin", ["bin"]),
             ("vdd", ["tin", "tout2", "tout1", "ser"])]
    SHARED = ["vout2", "vout1", "vin", "vss", "vdd"]

    def __init__(self, stage):
        self.stage = stage
        self.cell = gdstk.Cell("power_stage_quadrant")
        self.pins = []          # (capacitor 0's device or plate net, layer, box)
        rows, columns, width, length = stage.mim_array()
        self.rows, self.columns, self.unit_w, self.unit_l = rows, columns, width, length
        self.draw_array()
        self.draw_tracks()
        self.draw_row()
        self.draw_plates()

    # capacitor array

    def draw_unit(self, x0, y0):
        w, l = self.unit_w, self.unit_l
        box(self.cell, "capm", x0, y0, x0 + w, y0 + l)
        nx = fit(w, 0.2, VIA3_PITCH, CAPM_VIA_MARGIN)
        ny = fit(l, 0.2, VIA3_PITCH, CAPM_VIA_MARGIN)
        for x in centred(nx, VIA3_PITCH, 0.2, 0, w):
            for y in centred(ny, VIA3_PITCH, 0.2, 0, l):
                box(self.cell, "via3", x0 + x, y0 + y, x0 + x + 0.2, y0 + y + 0.2)

    def draw_array(self):
        # The bottom plate b_i (metal3, c1) faces the substrate. Either plate would cost the same there, because
        # t_i and b_i move together while the capacitor's voltage hardly changes within a phase.
        # Units are drawn flat in the quadrant because Magic forms the MIM from metal3 and capm of one cell.
        pitch_x, pitch_y = self.unit_w + CAP_GAP, self.unit_l + CAP_GAP
        self.array_w = snap(self.columns * pitch_x - CAP_GAP)
        self.array_h = snap(self.rows * pitch_y - CAP_GAP)
        self.array_right = -SPINE_HALF
        self.array_left = snap(-SPINE_HALF - self.array_w)
        self.array_bottom = ARRAY_HALF_GAP
        self.array_top = snap(ARRAY_HALF_GAP + self.array_h)
        for column in range(self.columns):
            for row in range(self.rows):
                self.draw_unit(snap(self.array_left + column * pitch_x), snap(self.array_bottom + row * pitch_y))
        box(self.cell, "met3", self.array_left - PLATE_MARGIN, self.array_bottom - PLATE_MARGIN,
            self.array_right + PLATE_MARGIN, self.array_top + PLATE_MARGIN)
        box(self.cell, "met4", self.array_left, self.array_bottom, self.array_right, self.array_top)

    # tracks between the array and the switch row, lowest first

    def draw_tracks(self):
        names = ["b_own", "t_own", "shield_low", "cross_b", "cross_a", "shield_high"] + self.SHARED
        base = self.array_top + TRACK_CLEAR
        self.track_y = {name: snap(base + k * TRACK_PITCH) for k, name in enumerate(names)}
        self.row_y = snap(self.track_y["vdd"] + TRACK_WIDTH / 2 + 1.3)

    def track_for(self, net):
        if net in self.SHARED:
            return net
        return {"t0": "t_own", "b0": "b_own", "t2": "cross"}[net]

    # switch row

    def draw_row(self):
        stage = self.stage
        groups = []
        for kind, switches in self.ORDER:
            members = []
            for switch in switches:
                polarity = "n" if kind == "n" else "p"
                device = stage.switches.get((switch, polarity), {}).get(0)
                if device is None:
                    continue
                if polarity == "p" and device["bulk"] != kind:
                    continue
                members.append(Mosfet(device, (device["drain"], device["source"])))
            if members:
                groups.append((kind, members))
        drawn = sum(len(members) for _, members in groups)
        if drawn != sum(1 for key in stage.switches):
            sys.exit("a switch of capacitor 0 has a bulk net that no well of the row carries")

        height = max(m.finger for _, members in groups for m in members)
        self.drops = []        # (x, y top, track)
        self.cross_columns = []
        self.gates = []
        x = -SPINE_HALF - 2.0
        for kind, members in groups:
            nwell = kind != "n"
            tap_net = {"n": "vss", "vin": "vin", "vdd": "vdd"}[kind]
            pieces = []
            for mosfet in members:
                pieces.append(("tap", None))
                pieces.append(("mos", mosfet))
            pieces.append(("tap", None))
            # the row grows leftwards from the spine; place from the right
            right = x
            placed = []
            for kind_piece, mosfet in reversed(pieces):
                if kind_piece == "tap":
                    left = snap(right - TAP_WIDTH)
                    placed.append(("tap", left, None))
                    right = snap(left - TAP_GAP)
                else:
                    left = snap(right - mosfet.length)
                    placed.append(("mos", left, mosfet))
                    right = snap(left - TAP_GAP)
            group_left = placed[-1][1]
            group_right = x
            for kind_piece, left, mosfet in placed:
                if kind_piece == "tap":
                    column = draw_tap(self.cell, left, self.row_y, height, nwell)
                    self.drops.append((column, self.row_y + height, tap_net))
                else:
                    mosfet.draw(self.cell, left, self.row_y)
                    for cx, net in mosfet.columns:
                        self.drops.append((left + cx, self.row_y + mosfet.finger, self.track_for(net)))
                    self.gates.append((mosfet, mosfet.gate_x, mosfet.gate_y))
            if nwell:
                box(self.cell, "nwell", group_left - 0.18, self.row_y - 0.18, group_right + 0.18,
                    self.row_y + height + 0.18)
            x = snap(group_left - GROUP_GAP)
        self.row_left = snap(x + GROUP_GAP)

        # source, drain and tap columns down to their tracks
        for cx, top, track in self.drops:
            if track == "cross":
                # level chosen per quadrant at the top level; run the column over both
                box(self.cell, "met1", cx - 0.115, self.track_y["cross_b"] - 0.16, cx + 0.115, top)
                self.cross_columns.append(cx)
            else:
                drop(self.cell, cx, top, self.track_y[track])

        # gate lines up to the stage edge
        self.edge_y = snap(self.row_y + height + 0.5 + 1.5)
        for mosfet, gx, gy in self.gates:
            box(self.cell, "met1", gx - GATE_LINE / 2, gy, gx + GATE_LINE / 2, self.edge_y)
            box_pin = (gx - GATE_LINE / 2, self.edge_y - 0.5, gx + GATE_LINE / 2, self.edge_y)
            self.pins.append((mosfet.device, "met1", box_pin))

    # plate connections and tracks

    def draw_plates(self):
        y = self.track_y
        half = TRACK_WIDTH / 2
        # bottom plate: a metal3 tongue up to its track, just outside the switch row
        b_right = snap(self.row_left - 3.0)
        b_left = snap(b_right - 3.0)
        box(self.cell, "met3", b_left, self.array_top, b_right, y["b_own"] + half)
        via2_row(self.cell, b_left + 0.1, b_right - 0.1, y["b_own"])

        # top plate: a metal4 tongue and a metal3 island over its track
        t_right = snap(b_left - 2.0)
        t_left = snap(t_right - 3.0)
        box(self.cell, "met4", t_left, self.array_top, t_right, y["t_own"] + half)
        box(self.cell, "met3", t_left, y["t_own"] - 0.4, t_right, y["t_own"] + 0.4)
        middle = snap((t_left + t_right) / 2)
        via2_row(self.cell, t_left + 0.1, middle - 0.2, y["t_own"])
        via3_row(self.cell, middle + 0.2, t_right - 0.1, y["t_own"])

        # jumper from the own top plate to the cross levels, for the partner's series switch
        self.jumper_x = snap(self.row_left - 1.0)
        via1(self.cell, self.jumper_x, y["t_own"])
        box(self.cell, "met1", self.jumper_x - 0.115, y["t_own"], self.jumper_x + 0.115, y["cross_a"] + 0.16)

        # track extents
        columns = {}
        for cx, _, track in self.drops:
            columns.setdefault(track, []).append(cx)
        own_b = columns.get("b_own", []) + [b_left, b_right]
        own_t = columns.get("t_own", []) + [t_left, t_right, self.jumper_x]
        box(self.cell, "met2", min(own_b) - 0.3, y["b_own"] - half, max(own_b) + 0.3, y["b_own"] + half)
        box(self.cell, "met2", min(own_t) - 0.3, y["t_own"] - half, max(own_t) + 0.3, y["t_own"] + half)
        for net in self.SHARED:
            left = min(columns.get(net, [self.row_left])) - 0.3
            box(self.cell, "met2", left, y[net] - half, 0, y[net] + half)
        self.pins.append(("t0", "met2", (min(own_t) - 0.3, y["t_own"] - half, min(own_t) + 0.7, y["t_own"] + half)))
        self.pins.append(("b0", "met2", (min(own_b) - 0.3, y["b_own"] - half, min(own_b) + 0.7, y["b_own"] + half)))


# the stage

SPINE = [("vss", 0.0, 0.5), ("vdd", 1.0, 0.9), ("vin", 2.0, 0.5), ("vout1", 3.0, 0.5), ("vout2", 4.0, 0.5)]
STRAP_EDGE = 8.0         # supply straps stay clear of the first tap at 8.5 um

# Quadrants by capacitor: capacitor 0 top left, its series partner 2 top right, 3 below 0 and 1 below 2, so
# each series link (b_i to t_(i+2)) stays within one half and the two halves are mirror images.
PLACES = {0: (False, False), 2: (True, False), 3: (False, True), 1: (True, True)}


def transform(point, mirror_x, mirror_y):
    x, y = point
    return (-x if mirror_x else x, -y if mirror_y else y)


def place(quadrant, mirror_x, mirror_y):
    if mirror_x and mirror_y:
        return gdstk.Reference(quadrant, (0, 0), rotation=math.pi)
    if mirror_x:
        return gdstk.Reference(quadrant, (0, 0), rotation=math.pi, x_reflection=True)
    if mirror_y:
        return gdstk.Reference(quadrant, (0, 0), x_reflection=True)
    return gdstk.Reference(quadrant, (0, 0))


def rename(net, index):
    """Plate net of capacitor 0's quadrant as seen in capacitor index's quadrant."""
    return f"{net[0]}{index}" if net in ("t0", "b0") else net


def label(cell, net, layer, rect, mirror_x, mirror_y):
    (x0, y0), (x1, y1) = transform(rect[:2], mirror_x, mirror_y), transform(rect[2:], mirror_x, mirror_y)
    box_layer = PIN[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=box_layer[0], datatype=box_layer[1]))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=box_layer[0],
                         texttype=box_layer[1]))


def build(stage):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    quadrant = Quadrant(stage)
    top = gdstk.Cell(TOP)
    y = quadrant.track_y
    half = TRACK_WIDTH / 2

    for index, (mirror_x, mirror_y) in PLACES.items():
        top.add(place(quadrant.cell, mirror_x, mirror_y))

        # Series links: on each half the left quadrant's series switch lands on level A and its top plate
        # leaves on level B, and the right quadrant the other way round, so the two links never cross.
        left = not mirror_x
        own_level, series_level = ("cross_b", "cross_a") if left else ("cross_a", "cross_b")
        sign_y = -1 if mirror_y else 1
        sign_x = -1 if mirror_x else 1
        via1(top, sign_x * quadrant.jumper_x, sign_y * y[own_level])
        for cx in quadrant.cross_columns:
            via1(top, sign_x * cx, sign_y * y[series_level])

        for device_or_net, layer, rect in quadrant.pins:
            if isinstance(device_or_net, dict):
                switch = re.fullmatch(r"x([np])_([a-z0-9]+)_0", device_or_net["name"].lower())
                net = stage.switches[(switch.group(2), switch.group(1))][index]["gate"]
            else:
                net = rename(device_or_net, index)
            label(top, net, layer, rect, mirror_x, mirror_y)

    # Cross tracks: in each half, the partner's top plate runs from its jumper to the series switch columns.
    # A vss track on either side gives both levels the same neighbours, so all four top plates load alike.
    a_span = [-quadrant.jumper_x] + [cx for cx in quadrant.cross_columns]
    b_span = [quadrant.jumper_x] + [-cx for cx in quadrant.cross_columns]
    shield = (min(a_span + b_span) - 0.3, max(a_span + b_span) + 0.3)
    for sign_y in (1, -1):
        for level, span in (("cross_a", a_span), ("cross_b", b_span)):
            box(top, "met2", min(span) - 0.3, sign_y * y[level] - half, max(span) + 0.3, sign_y * y[level] + half)
        for level in ("shield_low", "shield_high"):
            box(top, "met2", shield[0], sign_y * y[level] - half, shield[1], sign_y * y[level] + half)
            box(top, "via2", -0.1, sign_y * y[level] - 0.1, 0.1, sign_y * y[level] + 0.1)

    # spine: shared nets from the upper tracks to the lower ones, in mirrored pairs
    for net, offset, width in SPINE:
        for sign_x in ((1,) if offset == 0 else (1, -1)):
            x = sign_x * offset
            box(top, "met3", x - width / 2, -y[net] - half, x + width / 2, y[net] + half)
            if net != "vdd":    # the vdd straps hold its via rows
                for sign_y in (1, -1):
                    box(top, "via2", x - 0.1, sign_y * y[net] - 0.1, x + 0.1, sign_y * y[net] + 0.1)
        if net not in ("vdd", "vss"):
            label(top, net, "met3", (offset - width / 2, y[net] - half, offset + width / 2, y[net] + half),
                  False, False)

    # Supply straps at both ends of the spine. The extraction holds no wire resistance, so a quadrant fed through
    # the length of the spine (about 9 Ohm on vdd and 3 Ohm on vss) would pass every check unnoticed.
    edge = {net: offset + width / 2 for net, offset, width in SPINE}
    vss_inner = edge["vdd"] + 0.4    # metal3 wider than 3 um needs 0.4 um (m3.3cd)
    low, high = y["vss"] - half, quadrant.edge_y
    for mirror_y in (False, True):
        sign_y = -1 if mirror_y else 1

        # vdd on metal3, over its track and joining both vdd lines
        box(top, "met3", -edge["vdd"], sign_y * (y["vdd"] - half), edge["vdd"], sign_y * high)
        via2_row(top, -edge["vdd"] + 0.1, edge["vdd"] - 0.1, sign_y * y["vdd"])
        label(top, "vdd", "met3", (-edge["vdd"], y["vdd"] + half, edge["vdd"], high), False, mirror_y)

        # vss on metal3 over its track either side, and metal4 above
        for mirror_x in (False, True):
            sign_x = -1 if mirror_x else 1
            left, right = sorted((sign_x * vss_inner, sign_x * STRAP_EDGE))
            for layer in ("met3", "met4"):
                box(top, layer, left, sign_y * low, right, sign_y * high)
            via2_row(top, left + 0.1, right - 0.1, sign_y * y["vss"])
            for y_via in centred(fit(high - y["vdd"] - half, 0.2, 0.4, 0.2), 0.4, 0.2, y["vdd"] + half, high):
                via3_row(top, left + 0.1, right - 0.1, sign_y * (y_via + 0.1))
            label(top, "vss", "met4", (vss_inner, y["vdd"] + half, STRAP_EDGE, high), mirror_x, mirror_y)

    # Metal4 over the spine joins the vss straps, and stops at the vin lines. Taken out to the vout2 lines, it
    # added 1.7 fF to each top plate.
    box(top, "met4", -edge["vin"], -(y["vss"] + half), edge["vin"], y["vss"] + half)
    for y_via in centred(fit(2 * quadrant.array_top, 0.2, 0.4, 0.1), 0.4, 0.2, -quadrant.array_top,
                         quadrant.array_top):
        box(top, "via3", -0.1, y_via, 0.1, y_via + 0.2)

    labelled = {text.text for text in top.labels}
    if labelled != set(stage.ports):
        sys.exit(f"ports and labels differ: {sorted(labelled ^ set(stage.ports))}")
    library.add(top, *top.dependencies(True))
    return library, quadrant


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()
    stage = Stage(args.netlist)
    library, quadrant = build(stage)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {4 * quadrant.rows * quadrant.columns} MIM units")


if __name__ == "__main__":
    main()
