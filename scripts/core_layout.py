#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import gdstk

# SIZES, named as in ip/*.spice (w and l in um, w is the total over nf fingers)
SIZES = {
    # sc_nfet_in
    "in.XD": dict(w=8, l=0.35, nf=2),
    "in.XS": dict(w=5, l=1, nf=1),
    # sc_nfet_tail
    "tail.XD": dict(w=40, l=1, nf=4),
    "tail.XS": dict(w=32, l=2, nf=4),
    # a quarter of a tail unit: the half-step park's sink
    "park.XD": dict(w=10, l=1, nf=1),
    "park.XS": dict(w=8, l=2, nf=1),
    # opamp
    "xinn": 4,                               # units a side
    "xtail": 4,
    "xsink": 14,
    "xload": dict(w=20, l=4, nf=4),          # xload1, xload2
    "xdrive": dict(w=40, l=2.5, nf=8),
    "xhold": dict(w=1, l=0.15),
    "xcc": dict(w=49, l=49),
    "xrz": dict(w=0.35, l=6.5),
    "xccn": dict(w=3.2, l=0.15),
    "xccp": dict(w=0.42, l=0.35),
    "xccdum": dict(w=1.6, l=0.15),
    # trimref
    "xrtop": dict(w=0.35, l=20.5),
    "xrbot": dict(w=0.35, l=521),
    "xrepa": 2,                              # units a side
    "xreptail": 2,
    "xmirror": dict(w=16, l=4, nf=2),        # xmb, xma
    "xdiode": dict(w=1, l=20, m=158),        # units of the DAC's kind
    # trimdac
    "xsrc": dict(w=1, l=20),                 # each unit two in series; bit k is 2^k units, fixed and half one each
    "xon": [dict(w=0.5, l=0.35)] * 4 + [dict(w=1, l=0.35)] * 2 + [dict(w=2, l=0.35)],
    "xhalfon": dict(w=0.5, l=0.35),          # xhalfon, xhalfoff
    "xpark": dict(w=1, l=4),
    "xcas": [dict(w=0.42, l=0.7, nf=1), dict(w=0.42, l=0.5, nf=1), dict(w=0.5, l=0.5, nf=1), dict(w=1, l=0.5, nf=1),
             dict(w=2, l=0.5, nf=2), dict(w=4, l=0.5, nf=4), dict(w=8, l=0.5, nf=8)],
    "xcasfix": dict(w=0.42, l=0.7),          # xcasfix, xcashalf
    "xbias": dict(w=0.42, l=1),
    "xsinkd": dict(w=8, l=1, nf=2),
    "xsinks": dict(w=6.4, l=2, nf=2),
    "xinvn": dict(w=0.42, l=0.15),
    "xinvp": dict(w=0.84, l=0.15),
}
BITS = len(SIZES["xon"])
DAC_PAIRS_PER_ROW = 6                        # array width in two-unit cells, the end dummies counted as one each
RESISTOR_SEGMENT = 25.0                      # longest poly.res segment

PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias", "vref", "dec", "decb"] + [f"code{k}" for k in range(BITS)]

# LAYERS
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nwell": (64, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES USED BY CONSTRUCTION
GRID = 0.005
CONTACT = 0.17                               # licon and mcon
CONTACT_GATE = 0.055                         # licon.11
DIFF_END = 0.06                              # diffusion past the outer licon
ENDCAP = 0.13                                # poly.8
BAR_GAP = 0.3                                # gate bar above the diffusion
BAR = 0.33                                   # licon with 0.08 of poly each side
TAP_GAP = 0.4
TAP = 0.41
IMPLANT = 0.125                              # nsd.5a, psd.5a
LVT = 0.18                                   # lvtn.4b
WELL = 0.2
STUB = 0.26                                  # met1 that takes a via1
TRACK = 0.26
TRACK_PITCH = 0.42
DAC_TRACK_PITCH = 1.2
VIA_END = 0.16                               # via1 half width and its 0.085 end enclosure
DEVICE_GAP = 1.0
SPINE_PITCH = 0.6
CLOSE = ["d1", "d2", "out", "xamp.tail", "inn", "inp", "xamp.cz", "xamp.cs", "xamp.nsink", "ibias"]  # spines nearest the rows


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, datatype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


class Sketch(Drawing):
    """Takes the geometry and keeps none, for sizing a row before it is drawn."""

    def __init__(self):
        pass

    def box(self, *args):
        pass

    def label(self, *args):
        pass


class Pin:
    def __init__(self, x, net, side, y):
        self.x, self.net, self.side, self.y = snap(x), net, side, y


# DEVICES
class Mos:
    """One diffusion with gates between contact columns; columns[i] is the net of column i."""

    def __init__(self, kind, w, l, columns, gate):
        self.kind, self.w, self.l, self.columns, self.gate = kind, snap(w), l, columns, gate
        self.centres = [DIFF_END + CONTACT / 2]
        for _ in columns[1:]:
            self.centres.append(snap(self.centres[-1] + CONTACT + 2 * CONTACT_GATE + l))
        self.width = snap(self.centres[-1] + CONTACT / 2 + DIFF_END)
        self.height = self.w + BAR_GAP + BAR

    def draw(self, out, x, y):
        pins = []
        w, l = self.w, self.l
        out.box("diff", x, y, x + self.width, y + w)
        out.box("psdm" if self.kind.startswith("p") else "nsdm",
                x - IMPLANT, y - IMPLANT, x + self.width + IMPLANT, y + w + IMPLANT)
        if self.kind.endswith("lvt"):
            out.box("lvtn", x - LVT, y - LVT - ENDCAP, x + self.width + LVT, y + w + LVT + ENDCAP)

        # gates, and a bar for each run of fingers on one gate net
        bar = y + w + BAR_GAP
        lefts = [x + c + CONTACT / 2 + CONTACT_GATE for c in self.centres[:-1]]
        for left in lefts:
            out.box("poly", left, y - ENDCAP, left + l, bar)
        gates = self.gate if isinstance(self.gate, list) else [self.gate] * len(lefts)
        runs = []
        for left, net in zip(lefts, gates):
            if runs and runs[-1][2] == net:
                runs[-1][1] = left + l
            else:
                runs.append([left, left + l, net])
        for first, last, net in runs:
            middle = snap((first + last) / 2)
            out.box("poly", min(first, middle - 0.135), bar, max(last, middle + 0.135), bar + BAR)
            out.square("licon", middle, bar + BAR / 2, CONTACT)
            # DRC passes without npc, but Magic then extracts the poly contact as open
            out.box("npc", middle - 0.185, bar - 0.02, middle + 0.185, bar + BAR + 0.02)
            out.box("li", middle - 0.085, bar - 0.01, middle + 0.085, bar + BAR + 0.01)
            out.square("mcon", middle, bar + BAR / 2, CONTACT)
            pins.append(Pin(middle, net, "up", bar + BAR / 2 - 0.145))

        # contact columns
        count = max(1, int((w - 2 * DIFF_END - CONTACT) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + CONTACT
        bottom = snap(y + (w - span) / 2)
        cuts = max(1, int((span - CONTACT) / 0.36 + 1e-6) + 1)
        cut_bottom = snap(bottom + (span - ((cuts - 1) * 0.36 + CONTACT)) / 2)
        for centre, net in zip(self.centres, self.columns):
            if net is None:
                continue
            cx = x + centre
            for i in range(count):
                out.box("licon", cx - 0.085, bottom + i * 0.34, cx + 0.085, bottom + i * 0.34 + CONTACT)
            out.box("li", cx - 0.085, bottom - 0.08, cx + 0.085, bottom + span + 0.08)
            for i in range(cuts):
                out.box("mcon", cx - 0.085, cut_bottom + i * 0.36, cx + 0.085, cut_bottom + i * 0.36 + CONTACT)
            pins.append(Pin(cx, net, "down", cut_bottom + (cuts - 1) * 0.36 + CONTACT + 0.06))
        return pins


class Resistor:
    """res_high_po of w = 0.35 as straight segments joined head to head by li."""

    PITCH = 1.0
    HEAD = 2.08                              # licon of 2.0 and 0.08 of poly past it
    LIFT = 0.7                               # poly.9 and rpm.6 from the row's tap

    def __init__(self, length, first, last, segment=RESISTOR_SEGMENT):
        count = math.ceil(length / segment - 1e-9)
        piece = snap(length / count)
        self.lengths = [piece] * (count - 1) + [snap(length - piece * (count - 1))]
        self.first, self.last = first, last
        self.width = snap(1.7 + (count - 1) * self.PITCH)
        self.height = self.LIFT + max(self.lengths) + 2 * self.HEAD

    def draw(self, out, x, y):
        pins = []
        y = y + self.LIFT
        count = len(self.lengths)
        top = y + max(self.lengths) + 2 * self.HEAD
        centres = [x + 0.85 + i * self.PITCH for i in range(count)]
        for i, (cx, length) in enumerate(zip(centres, self.lengths)):
            body = y + self.HEAD
            upper = body + length
            out.box("poly", cx - 0.175, y, cx + 0.175, upper + self.HEAD)
            # poly.res runs up to each head's licon; Magic extracts its length as l
            out.box("polyres", cx - 0.175, body, cx + 0.175, upper)
            for head in (y + 0.08, upper):
                out.box("licon", cx - 0.095, head, cx + 0.095, head + 2.0)
                out.box("li", cx - 0.175, head - 0.08, cx + 0.175, head + 2.08)
            if i + 1 < count:
                if i % 2:
                    out.box("li", cx - 0.175, y, centres[i + 1] + 0.175, y + 2.16)
                else:
                    other = body + self.lengths[i + 1]
                    out.box("li", cx - 0.175, min(upper, other) - 0.08, centres[i + 1] + 0.175,
                            max(upper, other) + 2.08)
            if i == 0:
                pins.append(self._terminal(out, cx, y, self.first, "down"))
            if i == count - 1:
                if count % 2:
                    pins.append(self._terminal(out, cx, upper, self.last, "up"))
                else:
                    pins.append(self._terminal(out, cx, y, self.last, "down"))
        rim = 0.46 if count == 1 else 0.2
        for layer in ("rpm", "psdm", "npc"):
            out.box(layer, centres[0] - 0.175 - rim, y - 0.2, centres[-1] + 0.175 + rim, top + 0.2)
        return pins

    def _terminal(self, out, cx, head, net, side):
        for i in range(3):
            out.square("mcon", cx, head + 0.4 + i * 0.65, CONTACT)
        out.box("met1", cx - 0.13, head + 0.25, cx + 0.13, head + 1.9)
        return Pin(cx, net, side, head + 1.9 if side == "down" else head + 0.25)


class Tie:
    """A met1 drop from the row's tap strip to its channel."""

    def __init__(self, net):
        self.net, self.width, self.height = net, 0.6, 0

    def draw(self, out, x, y):
        return [Pin(x + 0.3, self.net, "down", y - TAP_GAP - TAP / 2 + 0.145)]


# UNITS
def self_cascode(block, d, g, s, name):
    """The source device (nfet_01v8) then the drain device (lvt); a dummy has no name and every net on s."""
    drain, source = SIZES[block + ".XD"], SIZES[block + ".XS"]
    m = name + ".m" if name else s
    return [Mos("nfet", source["w"] / source["nf"], source["l"], fingers(s, m, source["nf"]), g),
            Mos("nfet_lvt", drain["w"] / drain["nf"], drain["l"], fingers(m, d, drain["nf"]), g)]


def fingers(outer, inner, count):
    return [outer if i % 2 == 0 else inner for i in range(count + 1)]


def common_centroid(a, b, count):
    order = []
    for i in range(count):
        order += [a, b] if i % 2 == 0 else [b, a]
    return order


def interdigitated(a, b, count):
    """Drain columns of two devices of count fingers each around shared vdd columns, in ABBA pairs."""
    if count == 1:
        return [a, "vdd", b]
    assert count % 2 == 0, "interdigitation takes one finger or an even count"
    columns = ["vdd"]
    for drain in common_centroid(a, b, count // 2):
        columns += [drain, "vdd"]
    return columns


def dummy(kind, w, l):
    supply = "vss" if kind.startswith("n") else "vdd"
    return Mos(kind, w, l, [supply, supply], supply)


# ROWS
def input_row():
    units = []
    for i, side in enumerate(common_centroid("n", "p", SIZES["xinn"])):
        index = i // 2
        if side == "n":
            units.append(self_cascode("in", "d1", "inn", "xamp.tail", f"xamp.xinn{index}"))
        else:
            units.append(self_cascode("in", "d2", "inp", "xamp.tail", f"xamp.xinp{index}"))
    for i, side in enumerate(common_centroid("a", "b", SIZES["xrepa"])):
        index = i // 2
        if side == "a":
            units.append(self_cascode("in", "vbp", "vref", "xref.rtail", f"xref.xrepa{index}"))
        else:
            units.append(self_cascode("in", "xref.rb", "xref.slice", "xref.rtail", f"xref.xrepb{index}"))
    edge = self_cascode("in", "vss", "vss", "vss", None)
    return [edge[1]] + [device for unit in units for device in unit] + [edge[0]]


def tail_row():
    tails = [("xamp.tail", f"xamp.xtail{i}") for i in range(SIZES["xtail"])]
    replicas = [("xref.rtail", f"xref.xreptail{i}") for i in range(SIZES["xreptail"])]
    order = (tails[:len(tails) // 2] + replicas[:len(replicas) // 2] + [("ibias", "xamp.xbias")]
             + replicas[len(replicas) // 2:] + tails[len(tails) // 2:])
    devices = self_cascode("tail", "vss", "vss", "vss", None)[1:]
    for drain, name in order:
        devices += self_cascode("tail", drain, "ibias", "vss", name)
    devices += self_cascode("park", "xdac.park", "ibias", "vss", "xdac.xparksink")
    return devices + self_cascode("tail", "vss", "vss", "vss", None)[:1]


def sink_row():
    devices = self_cascode("tail", "vss", "vss", "vss", None)[1:]
    for i in range(SIZES["xsink"]):
        devices += self_cascode("tail", "out", "xamp.nsink", "vss", f"xamp.xsink{i}")
    return devices + self_cascode("tail", "vss", "vss", "vss", None)[:1]


def switch_row():
    inv = SIZES["xinvn"]
    devices = [Mos("nfet", inv["w"], inv["l"], ["vss", f"xdac.codeb{k}"], f"code{k}") for k in range(BITS)]
    devices.append(Mos("nfet", inv["w"], inv["l"], ["vss", "xdac.decb"], "dec"))
    sink, source = SIZES["xsinkd"], SIZES["xsinks"]
    devices.append(Mos("nfet_lvt", sink["w"] / sink["nf"], sink["l"], fingers("xdac.vcas", "xdac.sinkm", sink["nf"]), "ibias"))
    devices.append(Mos("nfet", source["w"] / source["nf"], source["l"], fingers("vss", "xdac.sinkm", source["nf"]), "ibias"))
    ccn, ccdum, hold = SIZES["xccn"], SIZES["xccdum"], SIZES["xhold"]
    devices.append(Mos("nfet_lvt", ccn["w"], ccn["l"], ["xamp.cs", "d2"], "decb"))
    devices.append(Mos("nfet_lvt", ccdum["w"], ccdum["l"], ["d2", "d2"], "dec"))
    devices.append(Mos("nfet_lvt", hold["w"], hold["l"], ["xamp.nsink", "ibias"], "decb"))
    return devices


def resistor_row():
    # no supply column here, so the ties hold the tap strip at vss
    return [Tie("vss"),
            Resistor(SIZES["xrz"]["l"], "xamp.cs", "xamp.cz"),
            Resistor(SIZES["xrtop"]["l"], "xref.slice", "vref"),
            Resistor(SIZES["xrbot"]["l"], "xref.slice", "vss"),
            Tie("vss")]


def load_row():
    load, drive, mirror = SIZES["xload"], SIZES["xdrive"], SIZES["xmirror"]
    finger = load["w"] / load["nf"]
    devices = [dummy("pfet_lvt", finger, load["l"]),
               Mos("pfet_lvt", finger, load["l"], interdigitated("d1", "d2", load["nf"]), "d1"),
               dummy("pfet_lvt", finger, load["l"])]
    finger = drive["w"] / drive["nf"]
    devices += [dummy("pfet_lvt", finger, drive["l"]),
                Mos("pfet_lvt", finger, drive["l"], fingers("vdd", "out", drive["nf"]), "d2"),
                dummy("pfet_lvt", finger, drive["l"])]
    finger = mirror["w"] / mirror["nf"]
    devices += [dummy("pfet_lvt", finger, mirror["l"]),
                Mos("pfet_lvt", finger, mirror["l"], interdigitated("xref.rb", "vbp", mirror["nf"]), "xref.rb"),
                dummy("pfet_lvt", finger, mirror["l"])]
    park = SIZES["xpark"]
    devices.append(Mos("pfet_lvt", park["w"], park["l"], ["vdd", "xdac.park"], "xdac.park"))
    ccp = SIZES["xccp"]
    devices.append(Mos("pfet_lvt", ccp["w"], ccp["l"], ["xamp.cs", "d2"], "dec"))
    return devices


def steering_row():
    devices = []
    for k, (size, cascode) in enumerate(zip(SIZES["xon"], SIZES["xcas"])):
        finger = cascode["w"] / cascode["nf"]
        devices.append(Mos("pfet_lvt", finger, cascode["l"], fingers(f"xdac.s{k}", f"xdac.t{k}", cascode["nf"]), "xdac.vcas"))
        devices.append(Mos("pfet_lvt", size["w"], size["l"], ["d1", f"xdac.t{k}"], f"xdac.codeb{k}"))
        devices.append(Mos("pfet_lvt", size["w"], size["l"], [f"xdac.t{k}", "d2"], f"code{k}"))
    single, half = SIZES["xcasfix"], SIZES["xhalfon"]
    devices.append(Mos("pfet_lvt", single["w"], single["l"], ["xdac.sfix", "d2"], "xdac.vcas"))
    devices.append(Mos("pfet_lvt", single["w"], single["l"], ["xdac.shalf", "xdac.thalf"], "xdac.vcas"))
    devices.append(Mos("pfet_lvt", half["w"], half["l"], ["d2", "xdac.thalf"], "xdac.decb"))
    devices.append(Mos("pfet_lvt", half["w"], half["l"], ["xdac.thalf", "xdac.park"], "dec"))
    bias = SIZES["xbias"]
    devices.append(Mos("pfet_lvt", bias["w"], bias["l"], ["vdd", "xdac.vcas"], "xdac.vcas"))
    inv = SIZES["xinvp"]
    devices += [Mos("pfet", inv["w"], inv["l"], ["vdd", f"xdac.codeb{k}"], f"code{k}") for k in range(BITS)]
    devices.append(Mos("pfet", inv["w"], inv["l"], ["vdd", "xdac.decb"], "dec"))
    return devices


def stack(columns, gates):
    """Units of two series devices; a None column is the bare diffusion between them."""
    unit = SIZES["xsrc"]
    return Mos("pfet_lvt", unit["w"], unit["l"], columns, gates)


def dac_rows():
    """Unit sources and the reference diode in one array of two-unit cells, dummies at the edges.

    Slots are taken in point-symmetric pairs, rows nearest the centre first, and the nets are
    filled in one after another, so that each bit's centroid is the array's and its units share
    as few rows as they can. Short bit nets keep the wiring capacitance off d1 and d2.
    """
    unit, diode = SIZES["xsrc"], SIZES["xdiode"]
    assert unit == {k: diode[k] for k in unit}, "the diode must be the DAC's unit"
    order = ["xdac.s0", "xdac.sfix", "xdac.shalf", None] + [f"xdac.s{k}" for k in range(1, BITS)] + ["vbp"]
    counts = {f"xdac.s{k}": 2 ** k for k in range(1, BITS)}
    counts["vbp"] = diode["m"]
    pairs = DAC_PAIRS_PER_ROW
    slots_per_row = 2 * (pairs - 2)
    total = 4 + sum(counts.values())
    active = math.ceil(total / slots_per_row)
    active += active % 2
    rows = active + 2
    centre = (rows - 1) / 2
    slots = [(row, column) for row in range(1, rows - 1) for column in range(slots_per_row)]
    slots.sort(key=lambda s: (abs(s[0] - centre), s[0] > centre, abs(s[1] - (slots_per_row - 1) / 2), s[1]))
    symmetric, seen = [], set()
    for slot in slots:
        if slot in seen:
            continue
        mirror = (rows - 1 - slot[0], slots_per_row - 1 - slot[1])
        seen.update((slot, mirror))
        symmetric.append((slot, mirror))
    drains, queue = {}, iter(symmetric)
    for first, second in zip(order[:4:2], order[1:4:2]):
        a, b = next(queue)
        drains[a], drains[b] = first, second
    for net in order[4:]:
        for _ in range(counts[net] // 2):
            a, b = next(queue)
            drains[a] = drains[b] = net
    layout_rows = []
    for row in range(rows):
        # dummies and spare halves take a contact in the middle, so netgen sees them shorted
        edge = ["vdd", "vdd", "vdd"]
        devices = [stack(edge, "vdd")]
        for cell in range(pairs - 2):
            left, right = drains.get((row, 2 * cell)), drains.get((row, 2 * cell + 1))
            if row in (0, rows - 1):
                devices.append(stack(edge + ["vdd", "vdd"], "vdd"))
            else:
                # A spare unit's gate goes to vdd. With its gate on vbp netgen keeps it as an extra device.
                gates = ["vbp" if left else "vdd"] * 2 + ["vbp" if right else "vdd"] * 2
                columns = [left or "vdd", None if left else "vdd", "vdd", None if right else "vdd", right or "vdd"]
                devices.append(stack(columns, gates))
        devices.append(stack(edge, "vdd"))
        layout_rows.append(("p", devices))
    return layout_rows


# PLACEMENT AND WIRING
class Row:
    def __init__(self, kind, devices, pitch=TRACK_PITCH):
        self.kind, self.devices, self.pitch = kind, devices, pitch
        self.supply = "vss" if kind == "n" else "vdd"
        self.xs, x = [], 0.0
        for device in devices:
            self.xs.append(snap(x))
            x += device.width + DEVICE_GAP
        self.width = snap(x - DEVICE_GAP)
        self.pins = [pin for device, px in zip(devices, self.xs) for pin in device.draw(Sketch(), px, 0.0)]
        self.height = max(device.height for device in devices)

    def nets(self, side):
        return {pin.net for pin in self.pins if pin.side == side}


def switching(net):
    """Nets that swing rail to rail in calibration: the code and phase lines and the half step's drain."""
    return (net in ("dec", "decb", "xdac.decb", "xdac.thalf") or net.startswith("code")
            or net.startswith("xdac.codeb"))


def assign_tracks(pins, spines, supply):
    """Tracks of one channel, index 0 nearest the row.

    Where a channel holds both quiet and switching nets, the quiet ones take the tracks nearest the row,
    then the supplies, then the switching nets, so that a supply track lies between the two groups over
    the quiet nets' whole span. A channel with no supply of its own gets the row's supply as a shield.
    A dec track beside d2 put 7.3 fF on d2 and the DAC's decb beside vcas 13 fF on vcas, and the
    charge that dec brought in the decide phase moved the calibrated code by a step.
    """
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net in spans:
        if net in spines:
            spans[net] = (min(spans[net][0], spines[net]), spans[net][1])
    groups = [[n for n in spans if n not in ("vdd", "vss") and not switching(n)],
              [n for n in spans if n in ("vdd", "vss")],
              [n for n in spans if switching(n)]]
    if not (groups[0] and groups[2]):
        groups = [list(spans)]
    else:
        if not groups[1]:
            groups[1] = [supply]
            spans[supply] = (spines[supply], spines[supply])
        low = min(spans[n][0] for n in groups[0])
        high = max(spans[n][1] for n in groups[0])
        for net in groups[1]:
            spans[net] = (min(spans[net][0], low), max(spans[net][1], high))
    tracks, first = {}, 0
    for group in groups:
        ends = []
        for net in sorted(group, key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            for index, end in enumerate(ends):
                if low - VIA_END - 0.3 > end:
                    ends[index] = high + VIA_END
                    break
            else:
                index = len(ends)
                ends.append(high + VIA_END)
            tracks[net] = (first + index, low - VIA_END, high + VIA_END)
        first += len(ends)
    return tracks, first


def channel_height(count, pitch=TRACK_PITCH):
    return 0.0 if count == 0 else count * pitch + 0.4


def draw_core(out):
    # The DAC's bit nets swing d1 and d2, so their tracks are spread out to cut their coupling.
    rows = [Row(kind, devices, DAC_TRACK_PITCH) for kind, devices in dac_rows()]
    rows += [Row("p", steering_row()), Row("p", load_row()),
             Row("n", input_row()), Row("n", tail_row()), Row("n", sink_row()),
             Row("n", switch_row()), Row("n", resistor_row())]
    mim_nets = ["xamp.cz", "out"]

    # spines: nets that leave their channel
    channels = {}
    for index, row in enumerate(rows):
        for side in ("down", "up"):
            for net in row.nets(side):
                channels.setdefault(net, set()).add((index, side))
    spine_nets = sorted(net for net in channels if len(channels[net]) > 1 or net in PORTS or net in mim_nets)
    # the quiet spines first, then the supplies, then the switching ones, as in the channels
    spine_nets.sort(key=lambda n: (n not in CLOSE, CLOSE.index(n) if n in CLOSE else 0,
                                   2 if switching(n) else 1 if n in ("vdd", "vss") else 0, n))
    spines = {net: snap(-3.0 - i * SPINE_PITCH) for i, net in enumerate(spine_nets)}
    spine_spans = {}

    def reach(net, y):
        low, high = spine_spans.get(net, (y, y))
        spine_spans[net] = (min(low, y), max(high, y))

    # rows from the bottom up, each over its source/drain channel and under its gate channel
    y = 0.0
    bands = []
    nwell = None
    for row in reversed(rows):
        down_tracks, down_count = assign_tracks([pin for pin in row.pins if pin.side == "down"], spines, row.supply)
        up_tracks, up_count = assign_tracks([pin for pin in row.pins if pin.side == "up"], spines, row.supply)
        channel_top = y + channel_height(down_count, row.pitch)
        base = snap(channel_top + 0.45 + TAP + TAP_GAP)
        up_bottom = snap(base + row.height + 0.5)

        def level(pin_side, index):
            if pin_side == "down":
                return channel_top - 0.2 - row.pitch / 2 - index * row.pitch
            return up_bottom + 0.2 + row.pitch / 2 + index * row.pitch

        pins = []
        for device, px in zip(row.devices, row.xs):
            pins += device.draw(out, px, base)

        # tap strip
        # Its li runs the whole row and takes an mcon wherever a supply column's met1 crosses it.
        tap_low, tap_high = base - TAP_GAP - TAP, base - TAP_GAP
        middle = (tap_low + tap_high) / 2
        out.box("tap", -0.1, tap_low, row.width + 0.1, tap_high)
        out.box("nsdm" if row.kind == "p" else "psdm",
                -0.1 - IMPLANT, tap_low - IMPLANT, row.width + 0.1 + IMPLANT, tap_high + IMPLANT)
        out.box("li", -0.1, middle - 0.085, row.width + 0.1, middle + 0.085)
        for i in range(int(row.width / 0.51)):
            out.square("licon", 0.165 + i * 0.51, middle, CONTACT)
        for pin in pins:
            if pin.side == "down" and pin.net == row.supply:
                out.square("mcon", pin.x, middle, CONTACT)
        if row.kind == "p":
            diffusion = max(device.w for device in row.devices if isinstance(device, Mos))
            region = (-0.1 - WELL, tap_low - WELL, row.width + 0.1 + WELL, base + diffusion + WELL)
            nwell = region if nwell is None else (min(nwell[0], region[0]), min(nwell[1], region[1]),
                                                  max(nwell[2], region[2]), max(nwell[3], region[3]))

        # stubs and tracks
        for pin in pins:
            tracks = down_tracks if pin.side == "down" else up_tracks
            ty = level(pin.side, tracks[pin.net][0])
            end = ty - VIA_END if pin.side == "down" else ty + VIA_END
            out.box("met1", pin.x - STUB / 2, end, pin.x + STUB / 2, pin.y)
            out.square("via", pin.x, ty, 0.15)
        for pin_side, tracks in (("down", down_tracks), ("up", up_tracks)):
            for net, (index, low, high) in tracks.items():
                ty = level(pin_side, index)
                out.box("met2", low, ty - TRACK / 2, high, ty + TRACK / 2)
                if net in spines:
                    out.square("via", spines[net], ty, 0.15)
                    reach(net, ty)
        bands.append(base)
        y = up_bottom + channel_height(up_count, row.pitch)

    if nwell:
        out.box("nwell", *nwell)

    # compensation capacitor left of the spines
    # Its met2 wires run in the resistor row's band, where no channel lies.
    mim_right = snap(spines[spine_nets[-1]] - 4.0)
    wires = {"out": snap(bands[0] + 2.0), "xamp.cz": snap(bands[0] + 5.0)}
    ends = draw_mim(out, mim_right, wires)
    for net, wy in wires.items():
        out.box("met2", ends[net], wy - 0.15, spines[net] + VIA_END, wy + 0.15)
        out.square("via", spines[net], wy, 0.15)
        reach(net, wy)

    # spines and port labels
    for net, x in spines.items():
        low, high = spine_spans[net]
        out.box("met1", x - STUB / 2, low - VIA_END, x + STUB / 2, high + VIA_END)
        if net in PORTS:
            out.label("met1", net, x, high)


def draw_mim(out, x, wires):
    """cap_mim_m3_1 ending at x: met3 bottom plate on OUT, capm top plate on CZ through via3 and met4."""
    size = SIZES["xcc"]
    right = x - 2.0
    bottom = wires["out"] - 1.0
    left, top = right - size["w"], bottom + size["l"]
    out.box("capm", left, bottom, right, top)
    out.box("met3", left - 0.14, bottom - 0.14, x, top + 0.14)
    for i in range(int((size["w"] - 1.0) / 2.0) + 1):
        for j in range(int((size["l"] - 1.0) / 2.0) + 1):
            out.square("via3", left + 0.5 + i * 2.0, bottom + 0.5 + j * 2.0, 0.2)

    # bottom plate down to met2
    out.square("via2", x - 0.5, wires["out"], 0.2)

    # top plate over to an island right of the plate
    wy = wires["xamp.cz"]
    island = x + 2.1
    out.box("met4", left, bottom, island + 0.5, top)
    out.box("met3", island - 0.5, wy - 0.5, island + 0.5, wy + 0.5)
    out.square("via3", island, wy, 0.2)
    out.square("via2", island, wy, 0.2)
    return {"out": x - 1.0, "xamp.cz": island - 0.3}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args()
    out = Drawing("core")
    draw_core(out)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(out.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
