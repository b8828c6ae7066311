"""Draw giabo_bank and giabo_core with klayout.db over the device cells of layout/devices.tcl."""

import argparse
import os
import re
import sys

import klayout.db as db

DEVICES = os.path.join("build", "layout", "devices")
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "diff": (65, 20),
    "rpm": (86, 20),
    "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut, metal below, metal above, pad below, pad above
VIAS = {
    "via1": (0.15, "met1", "met2", 0.32, 0.32),
    "via2": (0.20, "met2", "met3", 0.40, 0.50),
    "via3": (0.20, "met3", "met4", 0.40, 0.50),
}
METALS = ["met1", "met2", "met3", "met4"]


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.devices = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(LAYERS[name])).insert(shape)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, name, x1, x2, y, width):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, low, high):
        for kind in ("via1", "via2", "via3")[METALS.index(low):METALS.index(high)]:
            cut, below, above, pad_below, pad_above = VIAS[kind]
            self.square(kind, x, y, cut)
            self.square(below, x, y, pad_below)
            self.square(above, x, y, pad_above)

    def label(self, metal, x, y, text, size=0.3):
        self.cell.shapes(self.layer(TEXT[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        shape = db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
        self.cell.shapes(self.layer(PIN[metal])).insert(shape)

    def device(self, name):
        if name not in self.devices:
            self.devices[name] = Device(self, name)
        return self.devices[name]

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


class Device:
    """A generator cell, copied in, with its metal features found by shape."""

    def __init__(self, sheet, name):
        source = db.Layout()
        source.read(os.path.join(DEVICES, name + ".gds"))
        self.sheet = sheet
        self.cell = sheet.layout.create_cell(name)
        self.cell.copy_tree(source.cell(name))
        self.metal1 = self.shapes(source, name, "met1")
        self.metal4 = self.shapes(source, name, "met4")
        self.psdm = self.shapes(source, name, "psdm")
        diff = self.shapes(source, name, "diff")
        if diff:
            left = min(b.left for b in diff)
            right = max(b.right for b in diff)
        else:
            left = right = 0
        tall = [b for b in self.metal1 if b.height() > b.width()]
        self.columns = sorted((b for b in tall if left <= b.center().x <= right), key=lambda b: b.center().x)
        self.ring = [b for b in tall if not left <= b.center().x <= right]
        self.pads = sorted((b for b in self.metal1 if b.width() >= b.height()), key=lambda b: (b.center().y, b.center().x))

    @staticmethod
    def shapes(source, name, layer):
        index = source.find_layer(*LAYERS[layer])
        if index is None:
            return []
        region = db.Region(source.cell(name).begin_shapes_rec(index)).merged()
        return [box.to_dtype(source.dbu) for box in (polygon.bbox() for polygon in region.each())]

    def place(self, x, y, rotation=0):
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.sheet.cell.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        return Placed(self, trans)


class Placed:
    def __init__(self, device, trans):
        self.device = device
        self.trans = trans
        self.columns = [trans * b for b in device.columns]
        self.ring = [trans * b for b in device.ring]
        self.pads = [trans * b for b in device.pads]
        self.metal1 = [trans * b for b in device.metal1]
        self.metal4 = [trans * b for b in device.metal4]
        self.psdm = [trans * b for b in device.psdm]


# giabo_bank

BANK_ORDER = "ABCDRPRDCBA"
BANK_UNITS = {
    # mirror drain, mirror gate, cascode gate, cascode drain
    "A": ("c1", "vpf", "VCP", "IP1"),
    "B": ("c2", "vpf", "VCP", "IP2"),
    "C": ("c3", "vpf", "VCP", "IP3"),
    "D": ("c4", "vpf", "VCP", "IP4"),
    "R": ("crp", "vpf", "vcpr", "RP"),
    "P": ("prc", "VPR", "VCP", "VPR"),
}
# Bus lines under the cascodes, top to bottom. Every output runs between VSS shields:
# a VDD neighbour would inject supply ripple straight into the pin, and a signal
# neighbour couples one output's steps into another. vpf runs between VDD lines,
# because its MIM returns to VDD and a parasitic to any other net sets the
# filtered gate's supply rejection. vcpr follows RP through the replica cascode's
# gate-drain charge, so it runs between the two rails and never beside VCP.
BANK_BUSES = ["VDD", "vcpr", "VSS", "VCP", "VSS", "IP1", "VSS", "IP2", "VSS", "IP3", "VSS", "IP4",
              "VSS", "VPR", "VDD", "vpf", "VDD", "VSS"]
BANK_PINS = ["VDD", "VSS", "VCP", "VPR", "IP1", "IP2", "IP3", "IP4"]


def well_tap(sheet, left, right, y):
    sheet.box("tap", left, y - 0.265, right, y + 0.265)
    sheet.box("nsdm", left - 0.125, y - 0.39, right + 0.125, y + 0.39)
    sheet.box("li", left + 0.04, y - 0.165, right - 0.04, y + 0.165)
    count = int((right - left - 0.3) / 0.34)
    start = (left + right) / 2 - (count - 1) * 0.34 / 2
    for k in range(count):
        sheet.square("licon", start + k * 0.34, y, 0.17)


def draw_bank(sheet):
    pair = sheet.device("bank_mirror_pair")
    end = sheet.device("bank_mirror_end")
    cascode = sheet.device("bank_cascode_pair")

    left_edge, right_edge = 0.0, 288.0
    x0 = 30.0
    pitch = pair.columns[2].center().x - pair.columns[0].center().x
    half = pitch / 2
    end_offset = half + end.columns[1].center().x

    # mirror row
    units = [pair.place(x0 + k * pitch, 0) for k in range(len(BANK_ORDER))]
    ends = [end.place(x0 - end_offset, 0), end.place(x0 + (len(BANK_ORDER) - 1) * pitch + end_offset, 0)]
    row_bottom = units[0].columns[0].bottom
    pad_top = units[0].pads[0].top
    sources = [units[0].columns[0]] + [u.columns[2] for u in units]
    sources += [ends[0].columns[0], ends[1].columns[1]]

    # mirror gates
    y_vpf = pad_top + 1.2
    y_gate_shield = y_vpf + 1.4
    y_vpr = y_vpf + 2.8
    for unit, key in zip(units, BANK_ORDER):
        gate = BANK_UNITS[key][1]
        y_bus = y_vpr if gate == "VPR" else y_vpf
        for pad in unit.pads:
            x = pad.center().x
            sheet.box("met1", x - 0.3, pad.bottom, x + 0.3, y_bus + 0.16)
            sheet.via(x, y_bus, "met1", "met2")
    first_gate = units[0].pads[0].center().x
    p_gates = [p.center().x for u, k in zip(units, BANK_ORDER) if k == "P" for p in u.pads]
    sheet.hwire("met2", first_gate - 0.4, right_edge - 1.3, y_vpf, 0.8)
    sheet.hwire("met2", left_edge + 1.3, max(p_gates) + 0.4, y_vpr, 0.8)

    # VDD between the two gate lines, since vpf may see only VDD
    sheet.hwire("met2", left_edge + 2.8, right_edge - 1.3, y_gate_shield, 0.8)

    # dummy gates tied to their outer diffusion
    for dummy, outer in ((ends[0], ends[0].columns[0]), (ends[1], ends[1].columns[1])):
        pad = dummy.pads[0]
        if outer.center().x < pad.center().x:
            sheet.box("met1", outer.left, outer.top - 0.2, pad.left + 0.5, pad.top)
        else:
            sheet.box("met1", pad.right - 0.5, outer.top - 0.2, outer.right, pad.top)

    # n-well tap between the rows, reached by the source columns
    y_tap = row_bottom - 1.45
    tap_left = min(s.left for s in sources) - 0.6
    tap_right = max(s.right for s in sources) + 0.6
    well_tap(sheet, tap_left, tap_right, y_tap)

    # sources to the tap and to VDD
    y_vdd = y_tap - 1.3
    for source in sources:
        x = source.center().x
        sheet.box("met1", source.left, y_vdd - 0.2, source.right, source.bottom)
        sheet.square("mcon", x, y_tap, 0.17)
        sheet.via(x, y_vdd, "met1", "met3")
    sheet.hwire("met3", left_edge + 2.5, tap_right, y_vdd, 0.8)

    # Both halves of a device join on met2 tracks between the rows, so that
    # each mirror drain is one net as in the schematic.
    # The replica's drain follows the RP steps, and an output drain passes any charge
    # straight to its pin. The replica track therefore runs last, next to its own
    # cascodes, with a VDD track between it and the output drains.
    replica_drain = BANK_UNITS["R"][0]
    joined = []
    for key in BANK_ORDER:
        net = BANK_UNITS[key][0]
        if net not in joined and net != replica_drain and BANK_ORDER.count(key) > 1:
            joined.append(net)
    slots = joined + ["VDD", replica_drain]
    tracks = {net: y_vdd - 1.0 - 0.6 * k for k, net in enumerate(slots) if net != "VDD"}
    for net, y in tracks.items():
        drains = [u.columns[1].center().x for u, k in zip(units, BANK_ORDER) if BANK_UNITS[k][0] == net]
        sheet.hwire("met2", min(drains) - 0.16, max(drains) + 0.16, y, 0.3)
        for x in drains:
            sheet.via(x, y, "met1", "met2")

    # replica shield, tied on met3 to the VDD line at the sources beside the replica
    replica_units = [u for u, k in zip(units, BANK_ORDER) if k == "R"]
    shield_ends = [replica_units[0].columns[0].center().x, replica_units[-1].columns[2].center().x]
    y_shield = y_vdd - 1.0 - 0.6 * slots.index("VDD")
    sheet.hwire("met2", shield_ends[0] - 0.15, shield_ends[1] + 0.15, y_shield, 0.3)
    for x in shield_ends:
        sheet.vwire("met3", x, y_shield, y_vdd, 0.3)
        sheet.via(x, y_shield, "met2", "met3")

    # cascode row, each pair under its mirror pair
    cascode_top = y_vdd - 1.6 - 0.6 * len(slots)
    yc = cascode_top - cascode.columns[0].top
    stacks = [cascode.place(u.columns[1].center().x, yc) for u in units]
    dummies = [cascode.place(x0 - pitch, yc), cascode.place(x0 + len(BANK_ORDER) * pitch, yc)]
    # The mirror drain feeds the cascode's outer strips, and the cascode drains on its shared
    # middle strip. The output then has half the junction and no strip at the well's edge.
    for unit, stack in zip(units, stacks):
        drain = unit.columns[1]
        outer = (stack.columns[0], stack.columns[2])
        y_bar = outer[0].top + 0.45
        sheet.box("met1", outer[0].left, y_bar - 0.15, outer[1].right, y_bar + 0.15)
        for column in outer:
            sheet.box("met1", column.left, column.top - 0.1, column.right, y_bar)
        sheet.box("met1", drain.left, y_bar, drain.right, drain.bottom)
    for dummy, mirror in zip(dummies, (ends[0].columns[0], ends[1].columns[1])):
        sheet.box("met1", mirror.left, dummy.columns[1].top, mirror.right, mirror.bottom)
        bottom = min(p.bottom for p in dummy.pads)
        sheet.box("met1", dummy.columns[0].left, bottom, dummy.columns[2].right, dummy.columns[0].bottom)

    # buses under the cascodes
    # A rail's entry in bus is its lowest line, which the lower devices reach.
    gate_bottom = min(p.bottom for p in stacks[0].pads)
    lines = [(name, gate_bottom - 1.2 - 1.6 * k) for k, name in enumerate(BANK_BUSES, start=1)]
    bus = {"RP": gate_bottom - 1.2}
    for name, y in lines:
        bus[name] = y
        start = left_edge + 6.5 if name == "vpf" else left_edge + 0.5
        sheet.hwire("met3", start, right_edge - 0.5, y, 0.8)

    # RP steps by a few hundred mV in nanoseconds when the test pin takes it. It is
    # drawn as a short line above the VDD bus, spanning only its own two cascodes,
    # so that it runs beside no output or gate bus and no output drain crosses it.
    replica = [stack for stack, key in zip(stacks, BANK_ORDER) if key == "R"]
    rp_left = replica[0].columns[0].left - 0.4
    sheet.hwire("met3", rp_left, replica[-1].columns[2].right + 0.4, bus["RP"], 0.8)

    # cascode gates and drains
    for stack, key in zip(stacks, BANK_ORDER):
        gate, drain = BANK_UNITS[key][2:]
        pads = stack.pads
        x = stack.columns[1].center().x
        sheet.box("met1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)

        # gate down under the left pad, drain down beside it, so that the two never run together
        x_gate = pads[0].center().x
        sheet.box("met1", x_gate - 0.2, bus[gate], x_gate + 0.2, pads[0].bottom)
        sheet.via(x_gate, bus[gate], "met1", "met3")
        x_drain = pads[-1].center().x
        y_jog = pads[0].bottom - 0.6
        sheet.via(x, yc, "met1", "met2")
        sheet.vwire("met2", x, y_jog, yc, 0.3)
        sheet.hwire("met2", x - 0.15, x_drain + 0.15, y_jog, 0.3)
        sheet.vwire("met2", x_drain, bus[drain], y_jog, 0.3)
        sheet.via(x_drain, bus[drain], "met2", "met3")

    # The cascodes are too tall for the tap above them alone (LU.3), so a second tap runs below their gates.
    y_low_tap = gate_bottom - 0.9
    well_tap(sheet, dummies[0].columns[0].left, dummies[1].columns[2].right, y_low_tap)

    # n-well over both rows
    well_left = dummies[0].trans.disp.x - 2.0
    well_bottom = y_low_tap - 0.7
    sheet.box("nwell", well_left, well_bottom, right_edge - 0.5, y_gate_shield + 1.0)

    # The same well runs down the right edge and under the vpf lines, so that the
    # filtered gate's wiring sees VDD below it as well as beside it.
    sheet.box("nwell", right_edge - 2.5, bus["vpf"], right_edge - 0.5, well_bottom)
    sheet.box("nwell", left_edge + 6.0, bus["vpf"] - 2.4, right_edge - 0.5, bus["vpf"] + 2.4)

    # row ends: VPR, the rails and vpf down to the buses
    sheet.vwire("met2", left_edge + 1.5, bus["VPR"], y_vpr + 0.4, 0.4)
    sheet.via(left_edge + 1.5, bus["VPR"], "met2", "met3")
    sheet.vwire("met2", left_edge + 3.0, bus["VDD"], y_gate_shield, 0.4)
    sheet.via(left_edge + 3.0, y_vdd, "met2", "met3")
    for rail, x in (("VDD", left_edge + 3.0), ("VSS", left_edge + 4.5)):
        ys = [y for name, y in lines if name == rail]
        sheet.vwire("met2", x, min(ys), max(ys), 0.4)
        for y in ys:
            sheet.via(x, y, "met2", "met3")
    sheet.vwire("met2", right_edge - 1.5, bus["vpf"], y_vpf + 0.4, 0.4)
    sheet.via(right_edge - 1.5, bus["vpf"], "met2", "met3")

    for name in BANK_PINS:
        sheet.label("met3", left_edge + 1.0, bus[name], name)
    sheet.label("met3", rp_left + 1.0, bus["RP"], "RP")

    # inner net that the benches read, labelled so that any extraction keeps its name
    sheet.label("met3", left_edge + 7.0, bus["vpf"], "vpf")

    draw_bank_lower(sheet, bus, x0, pitch, min(bus.values()) - 4.5)


def route(sheet, column, y_via, x_lane, y_target):
    """Column up on met1, over on met2 to its lane, then up or down to a met3 line."""
    x = column.center().x
    if y_via > column.top:
        sheet.box("met1", column.left, column.top - 0.1, column.right, y_via)
    sheet.via(x, y_via, "met1", "met2")
    if abs(x_lane - x) > 1e-6:
        sheet.hwire("met2", min(x, x_lane) - 0.15, max(x, x_lane) + 0.15, y_via, 0.3)
    sheet.vwire("met2", x_lane, min(y_via, y_target), max(y_via, y_target), 0.3)
    sheet.via(x_lane, y_target, "met2", "met3")


def gate_pin(sheet, placed, y_pin):
    """Join the gate pads at the bottom and run a met2 stub down to the pin row."""
    pads = [p for p in placed.pads if p.center().y < placed.trans.disp.y]
    left = min(p.left for p in pads)
    right = max(p.right for p in pads)
    sheet.box("met1", left, pads[0].bottom, right, pads[0].top)
    x = (left + right) / 2
    y_via = pads[0].bottom - 0.9
    sheet.box("met1", x - 0.16, y_via - 0.16, x + 0.16, pads[0].bottom)
    sheet.via(x, y_via, "met1", "met2")
    sheet.vwire("met2", x, y_pin, y_via, 0.3)
    return x


def ring_tie(sheet, placed, x_lane, y_target):
    ring = placed.ring[0]
    x = ring.center().x
    y = ring.center().y - 1.0 if ring.height() > 3 else ring.center().y
    sheet.via(x, y, "met1", "met2")
    sheet.hwire("met2", min(x, x_lane) - 0.15, max(x, x_lane) + 0.15, y, 0.3)
    sheet.vwire("met2", x_lane, y, y_target, 0.3)
    sheet.via(x_lane, y_target, "met2", "met3")


def strip_pads(placed):
    """Both end pads of a vertical resistor strip, the upper one first."""
    upper, lower = sorted(placed.metal1, key=lambda b: -b.center().y)
    return upper, lower


def draw_bank_lower(sheet, bus, x0, pitch, top):
    feed = sheet.device("bank_feed")
    feed_cascode = sheet.device("bank_feed_cascode")
    bypass_n = sheet.device("bank_bypass_n")
    bypass_p = sheet.device("bank_bypass_p")
    pullup = sheet.device("bank_pullup")
    filter_strip = sheet.device("bank_filter_strip")
    replica_strip = sheet.device("bank_replica_strip")
    feed_strip = sheet.device("bank_feed_strip")
    filter_cap = sheet.device("bank_filter_cap")
    replica_cap = sheet.device("bank_replica_cap")

    y_pin = top - 84.0
    bottom = min(bus.values())
    local = {"nf": bottom - 1.4, "nfs": bottom - 2.4}
    pins = {}

    # Lower devices sit in the gaps between cascode pairs, so that their
    # met2 risers miss the cascode drain risers above.
    gap = [x0 + k * pitch for k in range(12)]

    # feed, first gap
    xnf = feed.place(gap[0] + 7.0, top - 2.9)
    xnfc = feed_cascode.place(gap[0] + 15.0, top - 2.9)
    c = xnf.columns
    route(sheet, c[0], c[0].top + 0.5, c[0].center().x, local["nfs"])
    route(sheet, c[1], c[1].top + 1.2, c[1].center().x, local["nf"])
    route(sheet, c[2], c[2].top + 0.5, c[2].center().x, local["nfs"])
    c = xnfc.columns
    route(sheet, c[0], c[0].top + 0.5, c[0].center().x, local["nf"])
    route(sheet, c[1], c[1].top + 1.2, c[1].center().x, bus["VPR"])
    route(sheet, c[2], c[2].top + 0.5, c[2].center().x, local["nf"])
    sheet.hwire("met3", xnf.columns[1].center().x - 0.3, xnfc.columns[2].center().x + 0.3, local["nf"], 0.5)
    ring_tie(sheet, xnf, xnf.ring[0].center().x - 1.2, bus["VSS"])
    ring_tie(sheet, xnfc, xnfc.ring[0].center().x - 1.2, bus["VSS"])
    pins["VGN"] = gate_pin(sheet, xnf, y_pin)
    pins["VCN"] = gate_pin(sheet, xnfc, y_pin)

    # bypass switch, second gap
    xbp = [bypass_p.place(gap[1] + 6.0 + 4.0 * k, top - 3.0) for k in range(2)]
    xbn = bypass_n.place(gap[1] + 15.0, top - 2.9)
    for device in xbp + [xbn]:
        c = device.columns
        route(sheet, c[0], c[0].top + 0.5, c[0].center().x - 0.9, bus["VPR"])
        route(sheet, c[1], c[1].top + 1.2, c[1].center().x, bus["vpf"])
    ring_tie(sheet, xbp[0], xbp[0].ring[0].center().x - 1.0, bus["VDD"])
    ring_tie(sheet, xbp[1], xbp[1].ring[0].center().x - 1.0, bus["VDD"])
    ring_tie(sheet, xbn, xbn.ring[0].center().x - 1.0, bus["VSS"])
    lanes = [gate_pin(sheet, d, y_pin + 1.0) for d in xbp]
    sheet.hwire("met2", lanes[0] - 0.15, lanes[1] + 0.15, y_pin + 1.0, 0.3)
    sheet.vwire("met2", lanes[0], y_pin, y_pin + 1.0, 0.3)
    pins["FAST_B"] = lanes[0]
    pins["FAST"] = gate_pin(sheet, xbn, y_pin)

    # pull-ups and the feed resistor, third gap
    pulls = [pullup.place(gap[2] + 5.0 + 5.0 * k, top - 1.5) for k in range(2)]
    for device, pin in zip(pulls, ("OFF_B", "KICK_B")):
        source, drain = device.columns
        ring = device.ring[0]
        sheet.box("met1", ring.left, source.bottom, source.right, source.top)
        route(sheet, drain, drain.top + 0.8, drain.center().x, bus["VPR"])
        ring_tie(sheet, device, ring.center().x - 1.0, bus["VDD"])
        pins[pin] = gate_pin(sheet, device, y_pin)
    strips = []
    for k in range(3):
        strips.append(feed_strip.place(gap[2] + 16.0 + 1.27 * k, top - 0.5 - 17.28))
    ends = [strip_pads(s) for s in strips]
    for upper, lower in (ends[0], ends[2]):
        sheet.box("met1", upper.left, lower.bottom, upper.right, upper.top)

    # The wide strips leave too narrow a gap in their implant, so one implant covers the group.
    first, last = strips[0].psdm[0], strips[-1].psdm[0]
    sheet.box("psdm", first.left, first.bottom, last.right, last.top)
    sheet.box("met1", ends[0][1].left, ends[0][1].bottom, ends[2][1].right, ends[0][1].bottom + 0.6)
    route(sheet, ends[1][0], ends[1][0].top - 0.3, ends[1][0].center().x, local["nfs"])
    route(sheet, ends[0][0], ends[0][0].top - 0.3, ends[0][0].center().x, bus["VSS"])
    sheet.hwire("met3", xnf.columns[0].center().x - 0.3, ends[1][0].center().x + 0.3, local["nfs"], 0.5)

    # filter strips, fourth gap: VPR, eight in series, vpf, a dummy at each end
    strips = [filter_strip.place(gap[3] + 3.5 + 1.27 * k, top - 16.18) for k in range(10)]
    ends = [strip_pads(s) for s in strips]
    for k in (0, 9):
        upper, lower = ends[k]
        sheet.box("met1", upper.left, lower.bottom, upper.right, upper.top)
        route(sheet, upper, upper.top - 0.3, upper.center().x, bus["VSS"])
    for k in range(1, 8):
        side = 1 if k % 2 else 0
        a, b = ends[k][side], ends[k + 1][side]
        sheet.box("met1", a.left, a.bottom, b.right, a.top)
    route(sheet, ends[1][0], ends[1][0].top - 0.3, ends[1][0].center().x, bus["VPR"])
    route(sheet, ends[8][0], ends[8][0].top - 0.3, ends[8][0].center().x, bus["vpf"])

    # replica cascode line strips, lying under the filter MIM: VCP, four in series, vcpr
    base = y_pin + 8.0
    strips = [replica_strip.place(gap[4] + 4.0 + 52.05, base + 1.27 * k, 90) for k in range(6)]
    ends = []
    for s in strips:
        pads = sorted(s.metal1, key=lambda b: b.center().x)
        ends.append((pads[0], pads[1]))
    for k in (0, 5):
        left, right = ends[k]
        sheet.box("met1", left.left, left.bottom, right.right, left.top)
    for k, side in ((1, 1), (2, 0), (3, 1)):
        a, b = ends[k][side], ends[k + 1][side]
        sheet.box("met1", a.left, a.bottom, a.right, b.top)
    risers = {5: ("VSS", 1.0), 4: ("vcpr", 2.5), 1: ("VCP", 4.0), 0: ("VSS", 5.5)}
    for k, (net, offset) in risers.items():
        pad = ends[k][0]
        x, y = pad.center().x, pad.center().y
        sheet.via(x, y, "met1", "met2")
        sheet.hwire("met2", x - 0.15, x + offset + 0.15, y, 0.3)
        sheet.vwire("met2", x + offset, y, bus[net], 0.3)
        sheet.via(x + offset, bus[net], "met2", "met3")

    # MIM: the replica line's two units, then the filter's 4 by 3
    # The bottom plates of a column are joined on met3, since separate plates need 1.2 um apart.
    x_cap = gap[6] - 8.0
    units = [replica_cap.place(x_cap, top - 11.2 - 23.0 * k) for k in range(2)]
    x_cap = gap[7] - 2.0
    columns = [[filter_cap.place(x_cap + 28.56 * i, top - 13.55 - 27.6 * j) for j in range(3)] for i in range(4)]
    # The vpf well reaches down under the upper two rows, so that the plates' edges see VDD
    # there too. The bottom row stays over the substrate, above the replica line's strips.
    lowest = columns[0][1].trans * columns[0][1].device.cell.dbbox()
    first = columns[0][0].trans * columns[0][0].device.cell.dbbox()
    last = columns[-1][0].trans * columns[-1][0].device.cell.dbbox()
    sheet.box("nwell", first.left - 0.5, lowest.bottom - 0.5, last.right + 0.5, bus["vpf"] - 2.0)

    for stack, net in ((units, "vcpr"), *((col, "vpf") for col in columns)):
        plates = [max(u.metal4, key=lambda b: b.area()) for u in stack]
        strips = [min(u.metal4, key=lambda b: b.area()) for u in stack]
        x = plates[0].center().x
        outline = [u.trans * u.device.cell.dbbox() for u in stack]
        for upper, lower in zip(outline, outline[1:]):
            sheet.box("met3", upper.left, lower.top - 0.1, upper.right, upper.bottom + 0.1)
        for upper, lower in zip(plates, plates[1:]):
            sheet.box("met4", x - 3.0, lower.top - 0.1, x + 3.0, upper.bottom + 0.1)
        for upper, lower in zip(strips, strips[1:]):
            sheet.box("met4", upper.left, lower.top - 0.1, upper.right, upper.bottom + 0.1)
        sheet.box("met4", x - 1.0, plates[0].top - 0.1, x + 1.0, bus[net] + 0.4)
        for dx in (-0.6, 0.0, 0.6):
            sheet.via(x + dx, bus[net], "met3", "met4")
        strip = strips[0]
        sheet.box("met4", strip.left, strip.top - 0.1, strip.right, bus["VDD"] + 0.25)
        sheet.via(strip.center().x, bus["VDD"], "met3", "met4")

    # labels staggered so that neighbours stay readable in the picture
    for k, (name, x) in enumerate(sorted(pins.items(), key=lambda item: item[1])):
        sheet.label("met2", x, y_pin + 0.2 + 4.0 * (k % 2), name)


# giabo_core

COLUMN_WIDTH = 0.29
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
SPINE_WIDTH = 0.6
SPINE_PITCH = 1.4
DEVICE_GAP = 1.6

# inner nets that the benches read, labelled so that any extraction keeps their names
CORE_READ = ["ns", "sd"]

CORE_PORTS = ["VDD", "VDDS", "VSS", "VGN", "VGNI", "VGP", "VCN", "VCQ",
              "OFF", "OFF_B", "KICK", "KICK_B", "FAST", "FAST_B"]
CORE_PORTS += [f"TR_B{row}" for row in range(10)] + [f"TC_B{column}" for column in range(8)]

# start-up devices, one placement row between dashes: name, device cell, drain, gate, source, body
CORE_STARTUP = """
xw1 core_n0p5l20 sense VDDS w1 VSS
xw2 core_n0p5l20 w1 VDDS w2 VSS
xw3 core_n0p5l20 w2 VDDS w3 VSS
xw4 core_n0p5l20 w3 VDDS w4 VSS
xw5 core_n0p5l20 w4 VDDS w5 VSS
xw6 core_n0p5l20 w5 VDDS w6 VSS
xw7 core_n0p5l20 w6 VDDS w7 VSS
xw8 core_n0p5l20 w7 VDDS w8 VSS
---
xw9 core_n0p5l20 w8 VDDS w9 VSS
xw10 core_n0p5l20 w9 VDDS w10 VSS
xw11 core_n0p5l20 w10 VDDS w11 VSS
xw12 core_n0p5l20 w11 VDDS w12 VSS
xw13 core_n0p5l20 w12 VDDS w13 VSS
xw14 core_n0p5l20 w13 VDDS w14 VSS
xw15 core_n0p5l20 w14 VDDS w15 VSS
xw16 core_n0p5l20 w15 VDDS w16 VSS
---
xw17 core_n0p5l20 w16 VDDS w17 VSS
xw18 core_n0p5l20 w17 VDDS w18 VSS
xw19 core_n0p5l20 w18 VDDS w19 VSS
xw20 core_n0p5l20 w19 VDDS w20 VSS
xw21 core_n0p5l20 w20 VDDS w21 VSS
xw22 core_n0p5l20 w21 VDDS w22 VSS
xw23 core_n0p5l20 w22 VDDS w23 VSS
xw24 core_n0p5l20 w23 VDDS VSS VSS
---
xi1 core_n0p5l2 VGP sense_b i1 VSS
xi2 core_n0p5l0p5 i1 FAST i2 VSS
xi3 core_n0p5l0p5 i2 OFF_B i3 VSS
xi4 core_n0p5l0p5 i3 KICK_B VSS VSS
xi5 core_n0p5l2 VCQ sense_b i5 VSS
xi6 core_n0p5l0p5 i5 FAST i6 VSS
xi7 core_n0p5l0p5 i6 OFF_B i7 VSS
xi8 core_n0p5l0p5 i7 KICK_B VSS VSS
xln core_n0p42l1 ln ln VSS VSS
xlm1 core_n0p42l1 sense ln VSS VSS
xlm2 core_n0p42l1 sense ln VSS VSS
xlm3 core_n0p42l1 sense ln VSS VSS
xlm4 core_n0p42l1 sense ln VSS VSS
xcv1n core_n0p42l1 sense_b sense VSS VSS
xcv2n core_n0p42l1 cond sense_b VSS VSS
xd1 core_n0p42l5 da da db VSS
xd2 core_n0p42l5 db db VSS VSS
xd3 core_n0p42l5 dc db VSS VSS
xdo core_n0p42l1 dc OFF VSS VSS
xsdn core_n0p42l1 sd dc VSS VSS
xtb1 core_n0p84l1 tr OFF_B ta VSS
xtb2 core_n0p84l1 ta KICK_B tb VSS
xtb3 core_n0p84l1 tb cond tc VSS
xtb4 core_n0p84l1 tc sd VSS VSS
xgb1 core_n0p84l1 go_b sd ga VSS
xgb2 core_n0p84l1 ga cond VSS VSS
xtrs core_n1l0p5 vt tr VSS VSS
xfv1n core_n0p42l1 vtb vt VSS VSS
xfv2n core_n0p42l1 FAST_B vtb VSS VSS
xfv3n core_n0p84l1 FAST FAST_B VSS VSS
---
xss core_pl2l2 sense VGP VDDS VDDS
xlr core_pl16l2 ln VDDS VDDS VDDS
xcv1p core_p0p42l1 sense_b sense VDDS VDDS
xcv2p core_p0p84l1 cond sense_b VDDS VDDS
xdr1 core_pl0p42l8 da VGP VDDS VDDS
xdr2 core_pl0p42l8 da VGP VDDS VDDS
xdh core_pl0p42l8 dc VGP VDDS VDDS
xdl1 core_pl0p42l8 dc VDDS VDDS VDDS
xdl2 core_pl0p42l8 dc VDDS VDDS VDDS
xdl3 core_pl0p42l8 dc VDDS VDDS VDDS
xdl4 core_pl0p42l8 dc VDDS VDDS VDDS
xsdp core_p0p42l1 sd dc VDDS VDDS
xta1 core_p0p42l1 tr OFF_B VDDS VDDS
xta2 core_p0p42l1 tr KICK_B VDDS VDDS
xta3 core_p0p42l1 tr cond VDDS VDDS
xta4 core_p0p42l1 tr sd VDDS VDDS
xga1 core_p0p42l1 go_b sd VDDS VDDS
xga2 core_p0p42l1 go_b cond VDDS VDDS
xtg core_p0p84l1 tg go_b VDDS VDDS
xtc core_pl1p5l2 vt VGP tg VDDS
xtk core_p0p42l2 vt vtb VDDS VDDS
xfv1p core_p1p26l1 vtb vt VDDS VDDS
xfv2p core_p0p84l1 FAST_B vtb VDDS VDDS
xfv3p core_p1p68l1 FAST FAST_B VDDS VDDS
"""


def on_grid(value):
    """Via centres on 10 nm, so that cuts of odd half-width stay on the 5 nm grid."""
    return round(value * 100) / 100


def centred(sheet, name, x, y, width, height):
    sheet.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# via stacks, pads sized for the enclosure rules

def via_m1m2(sheet, x, y):
    centred(sheet, "met1", x, y, 0.29, 0.35)
    centred(sheet, "via1", x, y, 0.15, 0.15)
    centred(sheet, "met2", x, y, 0.29, 0.35)


def via_m2m3(sheet, x, y):
    centred(sheet, "met2", x, y, COLUMN_WIDTH, 0.4)
    centred(sheet, "via2", x, y, 0.2, 0.2)
    centred(sheet, "met3", x, y, 0.4, 0.4)


def via_m3m4(sheet, x, y):
    centred(sheet, "met3", x, y, 0.4, 0.4)
    centred(sheet, "via3", x, y, 0.2, 0.2)
    centred(sheet, "met4", x, y, 0.4, 0.4)


def split_metal(device):
    """Guard-ring top metal, and the rest of the first metal, of a device cell."""
    top = max(box.top for box in device.metal1)
    guard = [box for box in device.metal1 if box.top == top and box.width() > box.height()]
    return guard[0], [box for box in device.metal1 if box not in guard]


class Row:
    """Devices left to right, each pin brought up on its own met2 or met4 column."""

    def __init__(self, sheet, y):
        self.sheet = sheet
        self.y = y
        self.x = 0.0
        self.height = 0.0
        self.columns = []

    def place(self, device):
        bbox = device.cell.dbbox()
        dx = on_grid(self.x - bbox.left)
        dy = on_grid(self.y - bbox.bottom)
        device.place(dx, dy)
        self.x += bbox.width() + DEVICE_GAP
        self.height = max(self.height, bbox.height())
        return dx, dy

    def pin(self, net, x, y, column_x=None):
        x, y = on_grid(x), on_grid(y)
        column_x = x if column_x is None else on_grid(column_x)
        via_m1m2(self.sheet, x, y)
        if column_x != x:
            self.sheet.box("met2", x, y - 0.175, column_x, y + 0.175)
        self.columns.append((net, column_x, y, "met2"))

    def guard(self, net, guard, dx, dy, right):
        # The ring is reached just beyond the device, so its column never crowds the pins.
        x = right + 0.4
        self.sheet.box("met1", guard.right + dx - 0.1, guard.bottom + dy, x + 0.16, guard.top + dy)
        self.pin(net, x, guard.center().y + dy)

    def mos(self, device, nets):
        """nets = (drain, gate, source, body); the strips alternate source and drain."""
        drain, gate, source, body = nets
        dx, dy = self.place(device)
        guard, metal = split_metal(device)
        strips = sorted((box for box in metal if box.height() > box.width()), key=lambda b: b.left)
        pads = sorted((box for box in metal if box.width() >= box.height() and box.bottom > 0),
                      key=lambda b: b.left)
        # Below 1 um of strip pitch the gate column leaves no room, so both strips step outward.
        step = 0.4 if strips[1].center().x - strips[0].center().x < 1.0 else 0.0
        if step and len(strips) != 2:
            raise ValueError(device.cell.name + ": short gates are drawn as single fingers only")

        # gate pads joined above the strips
        self.sheet.box("met1", pads[0].left + dx, pads[0].bottom + dy, pads[-1].right + dx, pads[0].top + dy)
        self.pin(gate, pads[0].center().x + dx, pads[0].bottom + dy + 0.145)

        for index, strip in enumerate(strips):
            x = strip.center().x + dx
            column = x + (step if index else -step)
            self.pin(drain if index % 2 else source, x, strip.top + dy - 0.2, column_x=column)
        self.guard(body, guard, dx, dy, device.cell.dbbox().right + dx)
        return dx, dy

    def resistor(self, device, strips, body):
        """strips = [(top net, bottom net)] left to right; a bottom column runs up the gap."""
        dx, dy = self.place(device)
        guard, metal = split_metal(device)
        tops = sorted((box for box in metal if box.bottom > 0), key=lambda b: b.left)
        bottoms = sorted((box for box in metal if box.top < 0), key=lambda b: b.left)
        pitch = tops[1].center().x - tops[0].center().x
        for (top_net, bottom_net), top, bottom in zip(strips, tops, bottoms):
            self.pin(top_net, top.center().x + dx, top.center().y + dy)
            x = bottom.center().x + dx
            self.pin(bottom_net, x, bottom.center().y + dy, column_x=x - pitch / 2)
        self.guard(body, guard, dx, dy, device.cell.dbbox().right + dx)
        return dx, dy

    def capacitor(self, device, top_net, bottom_net):
        """The top plate and the bottom plate's strap both rise on met4."""
        dx, dy = self.place(device)
        plates = sorted(device.metal4, key=lambda b: b.width())
        for net, plate in ((top_net, plates[-1]), (bottom_net, plates[0])):
            self.columns.append((net, on_grid(plate.center().x + dx), plate.top + dy, "met4"))
        return dx, dy


class Channel:
    """One met3 track a net above its row."""

    def __init__(self, row):
        self.row = row
        nets = sorted({net for net, _, _, _ in row.columns})
        self.base = row.y + row.height + 2.0
        self.tracks = {net: self.base + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.top = self.base + len(nets) * TRACK_PITCH + 2.0

    def draw(self, spines, reach):
        sheet = self.row.sheet
        extent = {}
        for net, x, y, metal in self.row.columns:
            track = self.tracks[net]
            if metal == "met2":
                sheet.box("met2", x - COLUMN_WIDTH / 2, y, x + COLUMN_WIDTH / 2, track + 0.2)
                via_m2m3(sheet, x, track)
            else:
                sheet.box("met4", x - 0.2, y - 0.3, x + 0.2, track + 0.2)
                via_m3m4(sheet, x, track)
            low, high = extent.get(net, (x, x))
            extent[net] = (min(low, x), max(high, x))

        for net, (low, high) in extent.items():
            if net in spines:
                high = max(high, spines[net])
                via_m3m4(sheet, spines[net], self.tracks[net])
            if net in reach:
                low = min(low, reach[net])
                via_m3m4(sheet, reach[net], self.tracks[net])
            high = max(high, low + 1.0)
            y = self.tracks[net]
            sheet.box("met3", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
            if net in CORE_PORTS or net in CORE_READ:
                sheet.label("met3", (low + high) / 2, y, net)


def route_rows(sheet, rows, reach):
    """Channels for every row; nets found in more than one join on met4 spines at the right.
    A net in reach also runs out of its lowest channel to a met4 line at that x, on the left."""
    channels = [Channel(row) for row in rows]
    count = {}
    for channel in channels:
        for net in channel.tracks:
            count[net] = count.get(net, 0) + 1
    right = max(row.x for row in rows) + 2.0
    shared = sorted(net for net in count if count[net] > 1)
    spines = {net: right + index * SPINE_PITCH for index, net in enumerate(shared)}
    ends = {}
    for channel in channels:
        out = {net: x for net, x in reach.items() if net in channel.tracks and net not in ends}
        ends.update((net, channel.tracks[net]) for net in out)
        channel.draw(spines, out)
    for net, x in spines.items():
        ys = [channel.tracks[net] for channel in channels if net in channel.tracks]
        sheet.box("met4", x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
    return ends


# Rs and its tap switches

STRIP_PITCH = 6.21
SLOTS = range(-1, 17)
TAP_ROWS = 10
TAP_COLUMNS = 8
PAIR_OFFSET = 2.4
SWITCH_ROW = 4
PORT_PITCH = 1.2
UPPER, LOWER = 0, 1
TRIM_ORIGIN = (-109.3, 0.0)


def rs_strips():
    """Strip cells of Rs by the netlist's lengths: the fixed part's, and each segment's."""
    fixed, segments = None, {}
    with open(os.path.join("cells", "giabo_core.spice")) as netlist:
        for line in netlist:
            match = re.match(r"xr(f|t)(\d+)a? .* l=(\S+)\s*$", line)
            if match:
                name = "core_rs" + match.group(3).replace(".", "p")
                if match.group(1) == "f":
                    fixed = name
                else:
                    segments[int(match.group(2))] = name
    return fixed, segments


class StripRow:
    """Strips in the slots -1 to 16 at one pitch, centred on y, under one implant."""

    def __init__(self, sheet, cells, x0, y):
        self.sheet = sheet
        self.heads = {}
        outlines = []
        for slot, name in zip(SLOTS, cells):
            placed = sheet.device(name).place(x0 + slot * STRIP_PITCH, y)
            self.heads[slot] = strip_pads(placed)
            outlines.append(placed.trans * placed.device.cell.dbbox())
        left = min(b.left for b in outlines)
        right = max(b.right for b in outlines)
        self.bottom = min(b.bottom for b in outlines)
        self.top = max(b.top for b in outlines)

        # Strips at this pitch leave gaps in their implants that break the spacing rules.
        for layer, inset in (("rpm", 0.0), ("psdm", 0.09), ("npc", 0.105)):
            sheet.box(layer, left + inset, self.bottom + inset, right - inset, self.top - inset)

    def bar(self, slots, side):
        """Join the UPPER or LOWER heads of slots; return the bar's via height."""
        heads = [self.heads[slot][side] for slot in slots]
        bottom = max(h.bottom for h in heads)
        top = min(h.top for h in heads)
        self.sheet.box("met1", min(h.left for h in heads), bottom, max(h.right for h in heads), top)
        return on_grid((bottom + top) / 2)

    def short(self, slots):
        """Dummies, tied end to end over their bodies."""
        upper = [self.heads[slot][0] for slot in slots]
        lower = [self.heads[slot][1] for slot in slots]
        self.sheet.box("met1", min(h.left for h in upper), max(h.bottom for h in lower),
                       max(h.right for h in upper), min(h.top for h in upper))


def switch_pair(sheet, x, y):
    """A tap's column device (left) and row device (right) on one diffusion, sharing a strip.

    Strips from the left: m t m t m VDD m VDD m. The m strips join on met2 below the middle,
    t and VDD above it. Returns the strips and both gate points.
    """
    cell = sheet.device("core_switch")
    finger = cell.columns[1].center().x - cell.columns[0].center().x
    column = cell.place(x, y)
    row = cell.place(x + 4 * finger, y)
    strips = [box.center().x for box in column.columns + row.columns[1:]]

    # gates: pads joined above and below, and round the outer strip
    gates = []
    for device, side in ((column, -1), (row, 1)):
        x_gate = (strips[0] if side < 0 else strips[-1]) + 0.5 * side
        lower = [p for p in device.pads if p.center().y < y]
        upper = [p for p in device.pads if p.center().y > y]
        for pads in (lower, upper):
            sheet.box("met1", min(min(p.left for p in pads), x_gate - 0.14), pads[0].bottom,
                      max(max(p.right for p in pads), x_gate + 0.14), pads[0].top)
        sheet.box("met1", x_gate - 0.14, lower[0].bottom, x_gate + 0.14, upper[0].top)
        gates.append((on_grid(x_gate), y if side < 0 else y - 1.6))
    for x_gate, y_gate in gates:
        via_m1m2(sheet, x_gate, y_gate)
        via_m2m3(sheet, x_gate, y_gate)

    # m, then t and VDD
    for index in (0, 2, 4, 6, 8):
        via_m1m2(sheet, strips[index], y - 1.0)
    sheet.hwire("met2", strips[0] - 0.145, strips[8] + 0.145, y - 1.0, 0.32)
    for index in (1, 3, 5, 7):
        via_m1m2(sheet, strips[index], y + 1.0)
    sheet.hwire("met2", strips[1] - 0.145, strips[3] + 0.145, y + 1.0, 0.32)
    sheet.hwire("met2", strips[5] - 0.145, strips[7] + 0.145, y + 1.0, 0.32)
    for index in (5, 7):
        via_m2m3(sheet, strips[index], y + 1.0)
    return strips, gates


def draw_trim(sheet, x0, y0):
    """The Rs array, strip 0 of each row at x0 and its bottom at y0. Returns the x of each
    port line on the right and the heights that it must reach inside."""
    fixed, segments = rs_strips()
    pitch = STRIP_PITCH

    def gap(position):
        return x0 + (2 * position - 0.5) * pitch

    # The chain runs left to right in even rows and back in odd ones, a segment's two strips
    # side by side. A tap is the bar between two segments, so position j of a row is the gap
    # between slots 2j - 1 and 2j, and the end positions 0 and 8 are shared with the next row.
    def segment(row, slot):
        pair = slot // 2
        index = 8 * row + (pair if row % 2 == 0 else 7 - pair)
        return index if index in segments else None

    def tap(row, position):
        return 8 * row + (position if row % 2 == 0 else 8 - position)

    # port lines beyond the last pair's gate, VDD innermost
    right = gap(8) + PAIR_OFFSET + 3.52
    ports = {net: on_grid(right + 1.2 + PORT_PITCH * k) for k, net in enumerate(("VDD", "ns", "su", "VSS"))}
    reach = {net: [] for net in ports}
    x_vdd = x0 - pitch

    # fixed part: t0 on the upper head of slot 0, ns on that of slot 11, dummies round them
    cells = [fixed] * len(SLOTS)
    height = sheet.device(fixed).cell.dbbox().height()
    fixed_row = StripRow(sheet, cells, x0, y0 + height / 2)
    fixed_row.short([-1])
    fixed_row.short(range(12, 17))
    for slot in range(0, 12, 2):
        fixed_row.bar([slot, slot + 1], LOWER)
    for slot in range(1, 11, 2):
        fixed_row.bar([slot, slot + 1], UPPER)
    y = on_grid(fixed_row.heads[11][UPPER].center().y)
    via_m1m2(sheet, x0 + 11 * pitch, y)
    sheet.hwire("met2", x0 + 11 * pitch, ports["ns"], y, 0.32)
    sheet.via(ports["ns"], y, "met2", "met3")
    via_m3m4(sheet, ports["ns"], y)
    reach["ns"].append(y)
    dummies = [(fixed_row, -1), (fixed_row, 16)]
    top = fixed_row.top + 1.0

    # tap rows, each with its switches in the band above
    rows, bands, vias = [], [], {}
    for row in range(TAP_ROWS):
        # a dummy takes the length of the nearest segment
        active = [slot for slot in range(16) if segment(row, slot) is not None]
        cells = [segments[segment(row, min(active, key=lambda near: abs(near - slot)))] for slot in SLOTS]
        height = max(sheet.device(name).cell.dbbox().height() for name in cells)
        strips = StripRow(sheet, cells, x0, top + height / 2)
        idle = [slot for slot in range(16) if slot not in active]
        strips.short([-1] + [slot for slot in idle if slot < 8])
        strips.short([slot for slot in idle if slot >= 8] + [16])
        dummies += [(strips, -1), (strips, 16)]

        for position in range(9):
            slots = [slot for slot in range(2 * position - 2, 2 * position + 2) if slot in active]
            if not slots:
                continue
            y = strips.bar(slots, LOWER if position % 2 == 0 else UPPER)
            x = gap(position)
            if not {2 * position - 1, 2 * position} <= set(slots):
                x_via = x + (0.8 if min(slots) >= 2 * position else -0.8)
                sheet.hwire("met2", x, x_via, y, 0.32)
                x = x_via
            via_m1m2(sheet, on_grid(x), y)
            vias.setdefault(tap(row, position), []).append(y)
        rows.append(strips)
        bands.append(on_grid(strips.top + 4.6))
        top = strips.top + 7.8

    # t0 down to the fixed part
    upper, lower = fixed_row.heads[0][UPPER], rows[0].heads[0][LOWER]
    sheet.box("met1", upper.left, upper.bottom, upper.right, lower.top)

    # bands: well tap, VDD and row lines on met3, switches
    columns = {}
    for row, y in enumerate(bands):
        well_tap(sheet, on_grid(x0 - pitch - 2.5), on_grid(right), y - 3.3)
        for position in range(8):
            x = on_grid(gap(position) + 7.2)
            sheet.square("mcon", x, y - 3.3, 0.17)
            sheet.via(x, y - 3.3, "met1", "met2")
            sheet.vwire("met2", x, y - 3.3, y + 1.0, 0.3)
            via_m2m3(sheet, x, y + 1.0)
        sheet.hwire("met3", x_vdd - 0.2, ports["VDD"] + 0.2, y + 1.0, 0.5)
        via_m3m4(sheet, x_vdd, y + 1.0)
        via_m3m4(sheet, ports["VDD"], y + 1.0)
        reach["VDD"].append(y + 1.0)

        positions = range(8) if row % 2 == 0 else range(1, 9)
        gates = []
        for position in positions:
            k = tap(row, position)
            x = gap(position)
            strips, (column_gate, row_gate) = switch_pair(sheet, x + PAIR_OFFSET, y)
            gates.append(row_gate)

            # tap riser from its bar, or from the row below where the rows meet
            low = min(vias[k])
            sheet.vwire("met2", x, low - 0.16, y + 1.16, 0.3)
            sheet.hwire("met2", x - 0.15, strips[1], y + 1.0, 0.32)

            # column gate to its line: even rows on the right line of a position, odd on the left
            x_line = on_grid(x - (1.5 if row % 2 == 0 else 2.7))
            sheet.hwire("met3", x_line - 0.2, column_gate[0] + 0.2, y, 0.4)
            via_m3m4(sheet, x_line, y)
            columns.setdefault(k % TAP_COLUMNS, set()).add(x_line)

        xs = [x for x, _ in gates]
        sheet.hwire("met3", min(xs) - 0.2, max(xs) + 0.2, gates[0][1], 0.4)
        sheet.label("met3", (min(xs) + max(xs)) / 2, gates[0][1], f"TR_B{row}")

    # xcs1 and xcs2, a pair at the free end of a tap row's band, both gates at VSS
    # Its drain su leaves on met3 above the pair, since the next row's first tap rises at its left.
    y = bands[SWITCH_ROW]
    strips, gates = switch_pair(sheet, gap(8) + PAIR_OFFSET, y)
    sheet.vwire("met2", strips[3], y + 1.0, y + 2.8, 0.3)
    via_m2m3(sheet, strips[3], y + 2.8)
    sheet.hwire("met3", strips[3] - 0.2, ports["su"] + 0.2, y + 2.8, 0.4)
    via_m3m4(sheet, ports["su"], y + 2.8)
    reach["su"].append(y + 2.8)
    for x, y_gate in gates:
        sheet.hwire("met3", x - 0.2, ports["VSS"] + 0.2, y_gate, 0.4)
        via_m3m4(sheet, ports["VSS"], y_gate)
        reach["VSS"].append(y_gate)

    # dummies to VDD, on the left through a met4 line of their own
    lefts = []
    for strips, slot in dummies:
        upper, lower = strips.heads[slot]
        x, y = upper.center().x, on_grid((lower.top + upper.bottom) / 2)
        if slot < 0:
            sheet.via(x, y, "met1", "met4")
            lefts.append(y)
        else:
            sheet.via(x, y, "met1", "met3")
            sheet.hwire("met3", x, ports["VDD"] + 0.2, y, 0.5)
            via_m3m4(sheet, ports["VDD"], y)
            reach["VDD"].append(y)
    sheet.vwire("met4", x_vdd, min(lefts) - 0.4, max(bands) + 1.4, 0.8)

    # column lines, joined in pairs over the top
    y_track = bands[-1] + 3.6
    for column in range(TAP_COLUMNS):
        xs = sorted(columns[column])
        y = y_track + 0.8 * column
        for x in xs:
            sheet.vwire("met4", x, bands[0] - 0.3, y + 0.3, 0.4)
            via_m3m4(sheet, x, y)
        sheet.hwire("met3", xs[0] - 0.2, xs[-1] + 0.2, y, 0.4)
        sheet.label("met3", (xs[0] + xs[-1]) / 2, y, f"TC_B{column}")

    # one n-well under strips and switches
    sheet.box("nwell", x0 - pitch - 4.0, y0 - 1.0, right + 0.6, max(bands) + 3.2)
    return ports, reach


def draw_core(sheet):
    startup = [[line.split()[1:] for line in block.strip().splitlines()]
               for block in CORE_STARTUP.split("---")]
    names = {"core_n4l2", "core_n4l1", "core_n1l0p5", "core_p1l0p5", "core_pu", "core_pw",
             "core_pwc", "core_rd", "core_mim"}
    names.update(line[0] for block in startup for line in block)
    dev = {name: sheet.device(name) for name in sorted(names)}
    rows = []

    def next_row():
        row = Row(sheet, Channel(rows[-1]).top if rows else 0.0)
        rows.append(row)
        return row

    # NMOS pair ABBA with end dummies, its degeneration, cascode and kill devices
    nmos = next_row()
    nmos.resistor(dev["core_rd"], [("VSS", "VSS"), ("s1", "VSS"), ("s2", "VSS"), ("VSS", "VSS")], "VSS")
    dummy = ("VSS", "VSS", "VSS", "VSS")
    unit_a = ("VGN", "VGN", "s1", "VSS")
    unit_b = ("d2", "VGNI", "s2", "VSS")
    for nets in (dummy, unit_a, unit_b, unit_b, unit_a, dummy):
        nmos.mos(dev["core_n4l2"], nets)
    nmos.mos(dev["core_n4l1"], ("VGP", "VCN", "d2", "VSS"))
    nmos.mos(dev["core_n1l0p5"], ("VGN", "OFF", "VSS", "VSS"))
    nmos.mos(dev["core_n1l0p5"], ("VGN", "KICK", "VSS", "VSS"))

    # the wide PMOS between the two halves of the unit
    pmos = next_row()
    pmos.mos(dev["core_pu"], ("VGP", "VGP", "su", "VDD"))
    pmos.mos(dev["core_pw"], ("dw", "VGP", "ns", "ns"))
    pmos.mos(dev["core_pu"], ("VGP", "VGP", "su", "VDD"))
    pmos.mos(dev["core_pwc"], ("VGN", "VCQ", "dw", "ns"))
    pmos.mos(dev["core_p1l0p5"], ("VGP", "OFF_B", "VDD", "VDD"))
    pmos.mos(dev["core_p1l0p5"], ("VGP", "KICK_B", "VDD", "VDD"))

    # weak chain, then the rest of the start-up, supply detect and timer logic
    for block in startup:
        row = next_row()
        for name, *nets in block:
            row.mos(dev[name], nets)

    # timer capacitor array
    row = next_row()
    for _ in range(4):
        row.capacitor(dev["core_mim"], "vt", "VSS")

    # Rs and its switches on the left, joined through the lowest channels
    ports, reach = draw_trim(sheet, TRIM_ORIGIN[0], TRIM_ORIGIN[1])
    ends = route_rows(sheet, rows, ports)
    for net, x in ports.items():
        ys = reach[net] + [ends[net]]
        sheet.vwire("met4", x, min(ys) - 0.3, max(ys) + 0.3, 0.6)


DRAW = {"giabo_bank": draw_bank, "giabo_core": draw_core}


def picture(layout, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = 1200
    view.save_image(png, width, max(400, min(1200, round(width * box.height() / box.width()))))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", choices=sorted(DRAW))
    parser.add_argument("--out", help="GDS to write (default build/layout/CELL.gds, unless only --png is given)")
    parser.add_argument("--png", help="picture of the cell to write")
    args = parser.parse_args()

    sheet = Sheet(args.cell)
    DRAW[args.cell](sheet)
    out = args.out or (None if args.png else os.path.join("build", "layout", args.cell + ".gds"))
    if out:
        sheet.write(out)
        print(f"{out}: {sheet.cell.dbbox()}")
    if args.png:
        picture(sheet.layout, args.png)


if __name__ == "__main__":
    sys.exit(main())
