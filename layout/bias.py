# Bias block layout: kit PCells in rows, wired on a Metal2-Metal4 grid under a VSS plane and a VCC plane

import argparse
import heapq
import math
import os
import re
import sys
import tempfile
from array import array

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

CELL = "bias"
SCHEMATIC = "circuits/bias.spice"
GDS = "build/gds/bias.gds"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "EmWind": (33, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim",
          "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CUT = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
GRID = 0.005

# router grid: wires and via pads are 0.38 um on a 0.6 um pitch, so that
# neighbours of two nets keep 0.22 um and a lone pad meets the minimum area
PITCH = 0.6
WIRE = 0.38
FAT_EDGE = 0.15
CLEAR = 0.45
ROUTED = ("Metal2", "Metal3", "Metal4")
VIAS = ("Via2", "Via3")
STEP_COST = ((4, 4), (1, 3), (3, 1))
VIA_COST = 2
SEARCH_LIMIT = 600000

# supply planes
VSS_PLANE = "Metal5"
VCC_PLANE = "TopMetal1"
PLANE_EDGE = 0.6
TM1_SPACE = 1.7
TM1_WIDTH = 1.64

# Metal over 30 um wide needs slits, so both planes get 2 um holes on a
# 24 um grid (the MIM areas are exempt)
HOLE = 2.0
HOLE_PITCH = 24.0

# Terminals that carry more than about 0.3 mA get 1.5 um wires and via
# arrays (radius 1 on the grid), and those of vbb and its sinks, which carry
# 1.9 mA, 2.7 um (radius 2). An npn's terminal is named by its side (c, b, e),
# any other by its net. The rest of a fat net joins it on thin wires.
FAT = {("xq6", "e"): 1, ("port", "vtail"): 1, ("xrpd", "vtail"): 1,
       ("xrc6", "c6"): 1, ("xq6", "c"): 1,
       ("xmpc", "vsw"): 1, ("xrb", "vsw"): 1, ("xmps", "m"): 1, ("xmpc", "m"): 1,
       ("xrb", "nb"): 1, ("xq3c", "c"): 1, ("xq3", "c"): 1, ("xq3c", "e"): 1,
       ("xqbb1", "e"): 2, ("xqbb2", "e"): 2, ("xrbbs", "vbb"): 2,
       ("xrbbs", "bbsink"): 2, ("xqbbs1", "c"): 2, ("xqbbs2", "c"): 2,
       ("xqamp", "e"): 1, ("xramps", "vamp"): 1, ("xramps", "amps"): 1, ("xqamps", "c"): 1,
       ("xre4", "pe"): 1, ("xre5", "pe"): 1, ("xrtail", "pe"): 1,
       ("xqbb1", "c"): 1, ("xqbb2", "c"): 1, ("xqamp", "c"): 1, ("xrc6", "vcc"): 1,
       ("xmps", "vcc"): 1, ("port", "vcc"): 2,
       ("xrbbe1", "vss"): 1, ("xrbbe2", "vss"): 1, ("xrampe", "vss"): 1, ("xr3", "vss"): 1,
       ("xrpd", "vss"): 1, ("xrtail", "vss"): 1}

# Weak nodes (Q_off's base, held only by a 40 um long PMOS, the pre-bias and
# gate-chain taps, the EN input behind 850 kohm) keep one free track from
# every other net, which limits the coupling from vsw, no and nz.
HALO = {"dis": 1, "g3": 1, "bbk": 1, "ampk": 1, "g1": 1, "enin": 1, "sc2": 1, "ec": 1, "cc": 1}

def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class LayoutError(Exception):
    pass


def microns(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pnum]?)", text)
    if not match:
        raise LayoutError(f"can't read the size {text!r}")
    scale = {"p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def read_devices(path, subckt):
    lines, inside = {}, False
    last = None
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and last:
                lines[last] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            last = words[0]
            lines[last] = line
    devices = {}
    for name, line in lines.items():
        words = line.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[name] = (plain[-1], params, plain[:-1])
    return devices


class Terminal:
    def __init__(self, net, layer, boxes, radius, label):
        self.net = net
        self.layer = layer
        self.boxes = boxes
        self.radius = radius
        self.label = label


class Block:
    def __init__(self, devices):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.devices = devices
        self.placed = {}
        self.pcells = {}
        self.metal = []
        self.terminals = []
        self.labels = []
        self.keepout = []
        self.tm1_keepout = []
        self.vss_plates = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise LayoutError(f"PCell {name} {params} came out empty")
            self.pcells[key] = cell
        return self.pcells[key]

    def model(self, name):
        if name not in self.devices:
            raise LayoutError(f"{name} is not in {SCHEMATIC}")
        return self.devices[name][0]

    def nodes(self, name):
        return self.devices[name][2]

    def size(self, name, key="w"):
        return microns(self.devices[name][1][key])

    def cell_of(self, name):
        model, values, _ = self.devices[name]
        if model not in PCELLS:
            raise LayoutError(f"{name}: no PCell for {model}")
        if model == "npn13G2":
            if int(values.get("Nx", 1)) != 1:
                raise LayoutError(f"{name}: only Nx=1 cells are drawn")
            params = {"Nx": 1}
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = {"w": values["w"], "l": values["l"], "ng": int(values["ng"])}
        elif model == "rppd":
            if int(values.get("b", 0)):
                raise LayoutError(f"{name}: bent resistors are not drawn")
            params = {"w": values["w"], "l": values["l"], "b": 0}
        else:
            params = {"w": values["w"], "l": values["l"]}
        cell = self.pcell(PCELLS[model], params)
        self.check(name, model, params, cell)
        return cell

    def check(self, name, model, params, cell):
        # Some bad sizes give a wrong device without any message, so each
        # PCell is measured against its schematic line.
        def extent(layer):
            return pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()

        def near(a, b):
            return abs(a - b) < 0.002

        if model == "npn13G2":
            good = not extent("EmWind").is_empty()
        elif model in ("rppd", "cap_cmim"):
            body = extent("PolyRes" if model == "rppd" else "MIM").bbox().to_dtype(self.layout.dbu)
            good = near(body.width(), microns(params["w"])) and near(body.height(), microns(params["l"]))
            if model == "cap_cmim":
                good = good and not extent("TopMetal1").is_empty()
        else:
            fingers = extent("GatPoly").count()
            finger = extent("Activ").bbox().to_dtype(self.layout.dbu).height()
            good = fingers == int(params["ng"]) and (near(finger * fingers, self.size(name))
                                                      or self.size(name) < 0.3)
        if not good:
            raise LayoutError(f"{name}: the PCell does not carry {' '.join(f'{k}={v}' for k, v in params.items())}")

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda item: (item.left, item.bottom))

    def place(self, name, trans):
        if name in self.placed:
            raise LayoutError(f"{name} is placed twice")
        cell = self.cell_of(name)
        trans = pya.DTrans(trans.rot, trans.is_mirror(), snap(trans.disp.x), snap(trans.disp.y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.placed[name] = trans
        return cell

    def insert(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))

    def rect(self, layer, shape, net=None):
        shape = box(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))
        self.top.shapes(self.layer(layer)).insert(shape)
        if layer in ROUTED:
            self.metal.append((layer, shape, net))
        return shape

    def cut(self, layer, x, y):
        x, y = snap(x), snap(y)
        half = CUT[layer] / 2
        self.rect(layer, box(x - half, y - half, x + half, y + half))

    def terminal(self, net, layer, boxes, label, radius=0):
        self.terminals.append(Terminal(net, layer, boxes, radius, label))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))
        self.labels.append((text, x, y))

    def missing(self):
        return sorted(set(self.devices) - set(self.placed))


# Items are drawn with their footprint's lower left corner at (x, y). A
# frame maps an item's own coordinates onto the block.

class Frame:
    def __init__(self, block, trans):
        self.block = block
        self.trans = trans

    def box(self, shape):
        return self.trans * shape

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)

    def rect(self, layer, shape, net=None):
        return self.block.rect(layer, self.box(shape), net)

    def cut(self, layer, x, y):
        point = self.point(x, y)
        self.block.cut(layer, point.x, point.y)

    def terminal(self, net, layer, shapes, label, radius=0):
        self.block.terminal(net, layer, [self.box(shape) for shape in shapes], label, radius)


def via_row(frame, layer, xs, y, net=None):
    for x in xs:
        frame.cut(layer, x, y)


def spread(low, high, pitch=0.42, size=0.19):
    """Centres of as many cuts as fit between low and high."""
    count = max(1, int((high - low - size) / pitch) + 1)
    span = (count - 1) * pitch
    start = (low + high) / 2 - span / 2
    return [start + index * pitch for index in range(count)]


def lift(frame, net, shape, label, radius):
    """Via2 array over a Metal2 terminal and a Metal3 pad, for a fat net."""
    inner = box(shape.left + 0.1, shape.bottom + 0.1, shape.right - 0.1, shape.top - 0.1)
    for x in spread(inner.left, inner.right, 0.48):
        for y in spread(inner.bottom, inner.top, 0.48):
            frame.cut("Via2", x, y)
    frame.rect("Metal3", shape, net)
    frame.terminal(net, "Metal3", [shape], label, radius)


class Item:
    width = 0.0
    height = 0.0

    def draw(self, block, x, y):
        raise NotImplementedError


class Npn(Item):
    """An npn13G2 cell, collector up, its emitter resistor hung under it on a Metal2 strap if given."""
    LEFT, BOTTOM, RIGHT, TOP = -3.35, -3.33, 3.35, 3.78
    GAP = 0.9

    def __init__(self, block, name, resistor=None):
        self.name = name
        self.resistor = resistor
        self.width = self.RIGHT - self.LEFT
        self.height = self.TOP - self.BOTTOM
        if resistor:
            if block.model(resistor) != "rppd" or block.nodes(resistor)[0] != block.nodes(name)[2]:
                raise LayoutError(f"{resistor} does not hang from {name}'s emitter")
            self.rlength = block.size(resistor, "l")
            self.rwidth = block.size(resistor)
            self.height += self.GAP + self.rlength + 0.61 + 0.43 + 1.15

    def draw(self, block, x, y, base=None):
        origin_y = y + self.height - self.TOP
        frame = Frame(block, (base or pya.DTrans()) * pya.DTrans(snap(x - self.LEFT), snap(origin_y)))
        block.place(self.name, frame.trans)
        collector, base, emitter, _ = block.nodes(self.name)

        # collector up and base down on Metal2
        via_row(frame, "Via1", (-0.615, -0.205, 0.205, 0.615), 1.13)
        pad = frame.rect("Metal2", box(-0.8, 1.03, 0.8, 2.6), collector)
        self.pin(block, frame, collector, pad, "c")
        if self.resistor:
            via_row(frame, "Via1", (0.62,), -1.14)
            pad = frame.rect("Metal2", box(0.35, -2.6, 1.4, -1.04), base)
        else:
            via_row(frame, "Via1", (-0.615, -0.205, 0.205, 0.615), -1.14)
            pad = frame.rect("Metal2", box(-0.8, -2.6, 0.8, -1.04), base)
        self.pin(block, frame, base, pad, "b")

        emitter_pad = box(-0.925, -0.785, 0.925, 0.77)
        block.metal.append(("Metal2", frame.box(emitter_pad), emitter))
        if not self.resistor:
            self.pin(block, frame, emitter, frame.box(emitter_pad), "e", drawn=True)
            return

        # emitter resistor on a strap under the base pad's left side
        width, length = self.rwidth, self.rlength
        centre = min(-0.41, 0.1 - width / 2)
        top = self.BOTTOM - self.GAP
        resistor_y = top - 0.61 - length
        block.place(self.resistor, frame.trans * pya.DTrans(pya.DVector(centre - width / 2, resistor_y)))
        terminal_y = resistor_y + length + 0.28
        via_row(frame, "Via1", spread(centre - width / 2 + 0.07, centre + width / 2 - 0.07), terminal_y)
        frame.rect("Metal2", box(min(-0.925, centre - width / 2 + 0.02), terminal_y - 0.2, 0.1, -0.785), emitter)
        low_net = block.nodes(self.resistor)[1]
        low_y = resistor_y - 0.28
        via_row(frame, "Via1", spread(centre - width / 2 + 0.07, centre + width / 2 - 0.07), low_y)
        half = max(0.5, width / 2 - 0.02)
        pad = frame.rect("Metal2", box(centre - half, resistor_y - 1.15, centre + half, resistor_y - 0.13), low_net)
        radius = FAT.get((self.resistor, low_net), 0)
        self.pin(block, frame, low_net, pad, self.resistor + ".b", radius=radius)

    def pin(self, block, frame, net, shape, side, drawn=True, radius=None):
        label = f"{self.name}.{side}"
        if radius is None:
            radius = FAT.get((self.name, side), 0)
        if radius:
            lift(Frame(block, pya.DTrans()), net, shape, label, radius)
        else:
            block.terminal(net, "Metal2", [shape], label)


class Mos(Item):
    """A MOS with its sources on a Metal2 bar below, drains on a bar above and the gate on a pad at the right."""
    PAD = 1.0
    RISE = 1.05

    def __init__(self, block, name):
        self.name = name
        self.cell = block.cell_of(name)
        self.active = block.shapes_of(self.cell, "Activ")[0]
        self.strips = sorted(block.shapes_of(self.cell, "Metal1"), key=lambda item: item.center().x)
        self.fingers = block.shapes_of(self.cell, "GatPoly")
        self.finger = self.active.height()
        self.left = -0.45
        self.right = self.active.right + 1.4
        self.bottom = -0.75 - self.PAD - 0.05
        self.top = self.finger + self.RISE + self.PAD + 0.05
        self.width = self.right - self.left
        self.height = self.top - self.bottom

    def draw(self, block, x, y, base=None):
        frame = Frame(block, (base or pya.DTrans()) * pya.DTrans(snap(x - self.left), snap(y - self.bottom)))
        self.origin_x = x - self.left
        block.place(self.name, frame.trans)
        drain, gate, source, _ = block.nodes(self.name)
        top = self.finger

        # strips onto Metal2 fingers
        for index, strip in enumerate(self.strips):
            centre = strip.center().x
            if top > 0.4:
                ys = spread(strip.bottom + 0.035, strip.top - 0.035)
                patch = (ys[0] - 0.145, ys[-1] + 0.145)
            else:
                ys = [strip.center().y]
                patch = (ys[0] - 0.16, ys[0] + 0.16)
            low, high = ys[0] - 0.095, ys[-1] + 0.095
            frame.rect("Metal1", box(centre - 0.145, patch[0], centre + 0.145, patch[1]))
            for y_cut in ys:
                frame.cut("Via1", centre, y_cut)
            if index % 2 == 0:
                frame.rect("Metal2", box(centre - 0.13, -0.75, centre + 0.13, high + 0.05), source)
            else:
                frame.rect("Metal2", box(centre - 0.13, low - 0.05, centre + 0.13, top + self.RISE), drain)
        sources = [strip.center().x for strip in self.strips[0::2]]
        drains = [strip.center().x for strip in self.strips[1::2]]
        bar = frame.rect("Metal2", box(min(sources[0] - 0.3, sources[-1] - 0.5), -0.75 - self.PAD,
                                       max(sources[-1] + 0.3, sources[0] + 0.5), -0.75), source)
        self.pin(block, source, bar, "s")
        bar = frame.rect("Metal2", box(min(drains[0] - 0.3, drains[-1] - 0.5), top + self.RISE,
                                       max(drains[-1] + 0.3, drains[0] + 0.5), top + self.RISE + self.PAD), drain)
        self.pin(block, drain, bar, "d")

        # gate: poly bar over the finger ends, contacts, a Metal1 line to the pad
        finger_top = max(finger.top for finger in self.fingers)
        low = max(top + 0.07, finger_top - 0.1)
        left = min(min(finger.left for finger in self.fingers), self.fingers[0].center().x - 0.15)
        right = max(max(finger.right for finger in self.fingers), self.fingers[-1].center().x + 0.15)
        frame.rect("GatPoly", box(left, low, right, top + 0.46))
        contact_y = top + 0.28
        contacts = []
        for finger in self.fingers:
            if finger.width() < 1.0:
                contacts.append(finger.center().x)
            else:
                contacts += spread(finger.left + 0.07, finger.right - 0.07, max(0.4, finger.width() / 20), 0.16)
        for x_cut in contacts:
            frame.cut("Cont", x_cut, contact_y)
        pad_x = self.active.right + 0.85
        frame.rect("Metal1", box(contacts[0] - 0.13, contact_y - 0.08, pad_x, contact_y + 0.08))
        frame.rect("Metal1", box(pad_x - 0.155, contact_y - 0.155, pad_x + 0.155, contact_y + 0.155))
        frame.cut("Via1", pad_x, contact_y)
        half = self.PAD / 2
        pad = frame.rect("Metal2", box(pad_x - half, contact_y - half, pad_x + half, contact_y + half), gate)
        self.pin(block, gate, pad, "g")

    def pin(self, block, net, shape, side):
        label = f"{self.name}.{side}"
        radius = FAT.get((self.name, net), 0)
        if radius:
            lift(Frame(block, pya.DTrans()), net, shape, label, radius)
        else:
            block.terminal(net, "Metal2", [shape], label)


class Res(Item):
    """A straight rppd standing up, its terminals on Metal2 pads above and below."""

    def __init__(self, block, name, flip=False):
        self.name = name
        self.flip = flip
        self.w = block.size(name)
        self.l = block.size(name, "l")
        self.half = max(0.5, self.w / 2 - 0.02)
        self.left = min(-0.22, self.w / 2 - self.half)
        self.width = max(self.w + 0.44, 2 * self.half)
        self.bottom = -1.15
        self.height = self.l + 2.3

    def draw(self, block, x, y, base=None):
        frame = Frame(block, (base or pya.DTrans()) * pya.DTrans(snap(x - self.left), snap(y - self.bottom)))
        block.place(self.name, frame.trans)
        ends = block.nodes(self.name)[:2]
        if self.flip:
            ends = ends[::-1]
        centre = self.w / 2
        xs = spread(0.09, self.w - 0.09)
        for net, y_cut, pad in ((ends[0], -0.28, box(centre - self.half, -1.15, centre + self.half, -0.13)),
                                (ends[1], self.l + 0.28, box(centre - self.half, self.l + 0.13, centre + self.half, self.l + 1.15))):
            via_row(frame, "Via1", xs, y_cut)
            shape = frame.rect("Metal2", pad, net)
            label = f"{self.name}.{net}"
            radius = FAT.get((self.name, net), 0)
            if radius:
                lift(Frame(block, pya.DTrans()), net, shape, label, radius)
            else:
                block.terminal(net, "Metal2", [shape], label)


class Cap(Item):
    """A cap_cmim with its top plate out on a TopMetal1 tab above and its bottom plate, unless on VSS, on a Metal5 tab below."""

    def __init__(self, block, name):
        self.name = name
        self.w = block.size(name)
        self.l = block.size(name, "l")
        self.width = self.w + 1.2
        self.bottom = -1.8
        self.height = self.l + 2.1 + 1.8

    def draw(self, block, x, y, base=None):
        frame = Frame(block, (base or pya.DTrans()) * pya.DTrans(snap(x + 0.6), snap(y - self.bottom)))
        block.place(self.name, frame.trans)
        top_net, bottom_net = block.nodes(self.name)
        middle, length = self.w / 2, self.l
        plate_top = max(shape.top for shape in block.shapes_of(block.cell_of(self.name), "TopMetal1"))
        frame.rect("TopMetal1", box(middle - 0.85, plate_top - 1.0, middle + 0.85, length + 2.1))
        frame.rect("Metal5", box(middle - 0.31, length + 1.1, middle + 0.31, length + 1.72))
        frame.cut("TopVia1", middle, length + 1.41)
        frame.cut("Via4", middle, length + 1.41)
        pad = frame.rect("Metal4", box(middle - 0.5, length + 0.91, middle + 0.5, length + 1.91), top_net)
        block.terminal(top_net, "Metal4", [pad], f"{self.name}.top")
        block.keepout.append(frame.box(box(middle - 0.31, length + 1.1, middle + 0.31, length + 1.72)))
        block.tm1_keepout.append(frame.box(box(-0.04, -0.04, self.w + 0.04, length + 2.1)))
        plate = frame.box(box(-0.6, -0.6, self.w + 0.6, length + 0.6))
        if bottom_net != "vss":
            frame.rect("Metal5", box(middle - 0.5, -1.7, middle + 0.5, -0.6))
            frame.cut("Via4", middle, -1.2)
            pad = frame.rect("Metal4", box(middle - 0.5, -1.7, middle + 0.5, -0.7), bottom_net)
            block.terminal(bottom_net, "Metal4", [pad], f"{self.name}.bottom")
            block.keepout.append(plate)
            block.keepout.append(frame.box(box(middle - 0.5, -1.7, middle + 0.5, -0.6)))
        else:
            block.vss_plates.append(plate)


class Tap(Item):
    """A ptap1 onto VSS, or an N+ tie in a well onto its bulk net."""

    def __init__(self, block, net="vss", well=False):
        self.net = net
        self.well = well
        self.size = 1.0
        self.width = self.size
        self.height = self.size

    def draw(self, block, x, y, base=None):
        frame = Frame(block, (base or pya.DTrans()) * pya.DTrans(snap(x), snap(y)))
        if self.well:
            # drawn here, not with ntap1, whose nBuLay square would leave a
            # notch against the buried layer generated under a wide well
            frame.rect("Activ", box(0, 0, 1.0, 1.0))
            for cx in (0.16, 0.5, 0.84):
                for cy in (0.16, 0.5, 0.84):
                    frame.cut("Cont", cx, cy)
            frame.rect("Metal1", box(0.08, 0.03, 0.92, 0.97))
            frame.rect("NWell", box(-0.24, -0.24, 1.24, 1.24))
        else:
            block.top.insert(pya.DCellInstArray(block.pcell("ptap1", {"w": "1u", "l": "1u"}).cell_index(), frame.trans))
        frame.cut("Via1", 0.5, 0.5)
        pad = frame.rect("Metal2", box(0, 0, 1.0, 1.0), self.net)
        block.terminal(self.net, "Metal2", [pad], f"tap.{self.net}")


class Row(Item):
    """Items side by side, bottoms aligned, with a gap between them."""

    def __init__(self, items, gap=1.0, align="bottom"):
        self.items = items
        self.gap = gap
        self.align = align
        self.width = sum(item.width for item in items) + gap * (len(items) - 1)
        self.height = max(item.height for item in items)

    def draw(self, block, x, y, base=None):
        for item in self.items:
            offset = {"bottom": 0.0, "top": self.height - item.height,
                      "middle": (self.height - item.height) / 2}[self.align]
            item.draw(block, x, y + offset, base)
            x += item.width + self.gap


class Column(Item):
    """Items stacked from the top down."""

    def __init__(self, items, gap=1.0, align="middle"):
        self.items = items
        self.gap = gap
        self.align = align
        self.width = max(item.width for item in items)
        self.height = sum(item.height for item in items) + gap * (len(items) - 1)

    def draw(self, block, x, y, base=None):
        top = y + self.height
        for item in self.items:
            top -= item.height
            offset = {"left": 0.0, "middle": (self.width - item.width) / 2, "right": self.width - item.width}[self.align]
            item.draw(block, x + offset, top, base)
            top -= self.gap


class Rotated(Item):
    """An item turned a quarter turn anticlockwise."""

    def __init__(self, item):
        self.item = item
        self.width = item.height
        self.height = item.width

    def draw(self, block, x, y, base=None):
        turn = pya.DTrans(pya.DTrans.R90.rot, False, snap(x + self.item.height), snap(y))
        self.item.draw(block, 0.0, 0.0, (base or pya.DTrans()) * turn)


class Space(Item):
    def __init__(self, width, height=0.0):
        self.width = width
        self.height = height

    def draw(self, block, x, y, base=None):
        pass


class Well(Item):
    """PMOS side by side in one NWell with a tie at each end."""

    def __init__(self, block, names, net, gap=0.8):
        self.net = net
        self.gap = gap
        self.ties = [Tap(block, net, well=True), Tap(block, net, well=True)]
        self.devices = [Mos(block, name) for name in names]
        for device in self.devices:
            if block.model(device.name) != "sg13_lv_pmos" or block.nodes(device.name)[3] != net:
                raise LayoutError(f"{device.name} does not belong in the {net} well")
        self.row = Row(self.devices, gap)
        self.long = any(device.active.width() > 30.0 for device in self.devices)
        self.width = 0.3 + 2 * (1.0 + gap) + self.row.width + 0.3
        self.height = self.row.height

    def draw(self, block, x, y, base=None):
        frame = Frame(block, base or pya.DTrans())
        left = x + 0.3
        self.row.draw(block, left + 1.0 + self.gap, y, base)
        foot = y - self.devices[0].bottom
        right = left + 1.0 + self.gap + self.row.width + self.gap
        self.ties[0].draw(block, left, foot, base)
        self.ties[1].draw(block, right, foot, base)
        top = max([foot + device.finger + 0.31 for device in self.devices] + [foot + 1.24])
        bottom = foot - 0.31

        # a tie under the middle of a long channel, which would lie over 20 um from both ends
        for device in self.devices:
            if device.active.width() > 30.0:
                Tap(block, self.net, well=True).draw(block, device.origin_x + device.active.center().x - 0.5,
                                                     foot - 1.55, base)
                bottom = foot - 1.79
        frame.rect("NWell", box(left - 0.24, bottom, right + 1.24, top))


class Router:
    """Maze router on a square grid of Metal2 (0), Metal3 (1) and Metal4 (2).

    A node belongs to the net whose metal lies within CLEAR of it, or to no
    net where two nets meet. A fat net of radius r takes the (2r+1)^2 nodes
    around each node of its path.
    """

    def __init__(self, block, area):
        self.block = block
        self.area = area
        self.x0 = snap(PITCH * round(area.left / PITCH))
        self.y0 = snap(PITCH * round(area.bottom / PITCH))
        self.nx = int((area.right - self.x0) / PITCH) + 1
        self.ny = int((area.top - self.y0) / PITCH) + 1
        self.plane_size = self.nx * self.ny
        self.owner = [array("i", bytes(4 * self.plane_size)) for _ in ROUTED]
        self.ids = {}
        self.names = [None]
        self.paths = []
        self.stacks = []
        self.vcc_ok = bytearray(b"\x01") * self.plane_size
        self.vss_ok = bytearray(b"\x01") * self.plane_size
        self.vcc_islands = []
        self.holes = []
        covered = block.vss_plates + block.keepout
        y = area.bottom + HOLE_PITCH / 2
        while y < area.top - HOLE:
            x = area.left + HOLE_PITCH / 2
            while x < area.right - HOLE:
                hole = box(x - HOLE / 2, y - HOLE / 2, x + HOLE / 2, y + HOLE / 2)
                if not any(hole.overlaps(plate.enlarged(pya.DVector(1.0, 1.0))) for plate in covered):
                    self.holes.append(hole)
                    self.forbid(self.vss_ok, hole, 0.7)
                    self.forbid(self.vcc_ok, hole, 1.2)
                x += HOLE_PITCH
            y += HOLE_PITCH
        for shape in block.tm1_keepout:
            self.forbid(self.vcc_ok, shape, TM1_SPACE + 0.63 + 1.0)
        for shape in block.keepout + block.vss_plates:
            self.forbid(self.vcc_ok, shape, PLANE_EDGE + 1.0)
        for shape in block.keepout:
            self.forbid(self.vss_ok, shape, PLANE_EDGE + 0.45)
        edge = area.enlarged(pya.DVector(-1.2, -1.2))
        for j in range(self.ny):
            for i in range(self.nx):
                x, y = self.xy(i, j)
                if not edge.contains(pya.DPoint(x, y)):
                    self.vcc_ok[j * self.nx + i] = 0
                    self.vss_ok[j * self.nx + i] = 0
        for layer, shape, net in block.metal:
            self.claim(ROUTED.index(layer), shape, self.net_id(net) if net else -1, CLEAR)

    def net_id(self, net):
        if net not in self.ids:
            self.ids[net] = len(self.names)
            self.names.append(net)
        return self.ids[net]

    def span(self, low, high, origin, count):
        first = max(0, math.ceil((low - origin) / PITCH - 1e-6))
        last = min(count - 1, math.floor((high - origin) / PITCH + 1e-6))
        return range(first, last + 1)

    def nodes_near(self, shape, bloat):
        for j in self.span(shape.bottom - bloat, shape.top + bloat, self.y0, self.ny):
            for i in self.span(shape.left - bloat, shape.right + bloat, self.x0, self.nx):
                yield i, j

    def claim(self, layer, shape, owner, bloat):
        grid = self.owner[layer]
        for i, j in self.nodes_near(shape, bloat):
            index = j * self.nx + i
            current = grid[index]
            if current == 0:
                grid[index] = owner
            elif current != owner:
                grid[index] = -1

    def forbid(self, plane, shape, bloat):
        for i, j in self.nodes_near(shape, bloat):
            plane[j * self.nx + i] = 0

    def xy(self, i, j):
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def key(self, layer, i, j):
        return layer * self.plane_size + j * self.nx + i

    def split(self, key):
        layer, rest = divmod(key, self.plane_size)
        j, i = divmod(rest, self.nx)
        return layer, i, j

    def free(self, key, net, radius):
        layer, i, j = self.split(key)
        if radius == 0:
            owner = self.owner[layer][j * self.nx + i]
            return owner == 0 or owner == net
        if i < radius or j < radius or i + radius >= self.nx or j + radius >= self.ny:
            return False
        grid = self.owner[layer]
        for dj in range(-radius, radius + 1):
            row = (j + dj) * self.nx
            for di in range(-radius, radius + 1):
                owner = grid[row + i + di]
                if owner != 0 and owner != net:
                    return False
        return True

    def plane_free(self, plane, i, j, radius):
        if i < radius or j < radius or i + radius >= self.nx or j + radius >= self.ny:
            return False
        return all(plane[(j + dj) * self.nx + i + di]
                   for dj in range(-radius, radius + 1) for di in range(-radius, radius + 1))

    def access(self, terminal, net):
        layer = ROUTED.index(terminal.layer)
        found = []
        for shape in terminal.boxes:
            for i, j in self.nodes_near(shape, -WIRE / 2 + 1e-6):
                key = self.key(layer, i, j)
                if self.free(key, net, 0):
                    found.append(key)
        return found

    def taper(self, terminals, radius):
        """Grid points near the net's own pins, where a fat path may narrow to one node."""
        points = set()
        for terminal in terminals:
            for shape in terminal.boxes:
                points.update(self.nodes_near(shape, (radius + 1) * PITCH))
        return points

    def search(self, net, radius, sources, is_target, goal=None, taper=frozenset()):
        best = {}
        parent = {}
        heap = []
        width = {}

        def estimate(key):
            if goal is None:
                return 0
            _, i, j = self.split(key)
            i1, j1, i2, j2 = goal
            return max(0, i1 - i, i - i2) + max(0, j1 - j, j - j2)

        def fit(key):
            if key not in width:
                if self.free(key, net, radius):
                    width[key] = radius
                elif radius and self.split(key)[1:] in taper and self.free(key, net, 0):
                    width[key] = 0
                else:
                    width[key] = None
            return width[key]

        for key in sources:
            if fit(key) is None:
                continue
            best[key] = 0
            heapq.heappush(heap, (estimate(key), 0, key))
        count = 0
        while heap:
            _, cost, key = heapq.heappop(heap)
            if cost > best[key]:
                continue
            if is_target(key, width[key]):
                path = [key]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return [(step, width[step]) for step in path[::-1]]
            count += 1
            if count > SEARCH_LIMIT:
                return None
            layer, i, j = self.split(key)
            steps = []
            across, along = STEP_COST[layer]
            if i > 0:
                steps.append((key - 1, across))
            if i < self.nx - 1:
                steps.append((key + 1, across))
            if j > 0:
                steps.append((key - self.nx, along))
            if j < self.ny - 1:
                steps.append((key + self.nx, along))
            if layer > 0:
                steps.append((key - self.plane_size, VIA_COST))
            if layer < len(ROUTED) - 1:
                steps.append((key + self.plane_size, VIA_COST))
            for following, step in steps:
                if fit(following) is None:
                    continue
                total = cost + step
                if total < best.get(following, 1e18):
                    best[following] = total
                    parent[following] = key
                    heapq.heappush(heap, (total + estimate(following), total, following))
        return None

    def commit(self, net, path, width):
        for key, radius in path:
            layer, i, j = self.split(key)
            grid = self.owner[layer]
            for dj in range(-radius, radius + 1):
                for di in range(-radius, radius + 1):
                    if 0 <= i + di < self.nx and 0 <= j + dj < self.ny:
                        grid[(j + dj) * self.nx + i + di] = net
        self.paths.append((net, path, width))

    def goal_of(self, keys):
        points = [self.split(key)[1:] for key in keys]
        return (min(p[0] for p in points), min(p[1] for p in points),
                max(p[0] for p in points), max(p[1] for p in points))

    def route_net(self, name, terminals):
        """Join the terminals of one signal net into a tree: the fat terminals first, then the thin ones."""
        net = self.net_id(name)
        halo = HALO.get(name, 0)
        reach = []
        for terminal in terminals:
            keys = self.access(terminal, net)
            if not keys:
                raise LayoutError(f"{terminal.label} ({name}): no free grid node on its pin at {terminal.boxes[0]}")
            reach.append((terminal, keys))
        reach.sort(key=lambda item: -item[0].radius)
        radius = reach[0][0].radius
        taper = self.taper(terminals, max(radius, halo)) if max(radius, halo) else frozenset()
        tree = set(reach[0][1])
        waiting = reach[1:]
        while waiting:
            tree_goal = self.goal_of(tree)

            def distance(item):
                i1, j1, i2, j2 = self.goal_of(item[1])
                gap = max(0, tree_goal[0] - i2, i1 - tree_goal[2]) + max(0, tree_goal[1] - j2, j1 - tree_goal[3])
                return (-item[0].radius, gap)

            waiting.sort(key=distance)
            terminal, keys = waiting.pop(0)
            width = terminal.radius
            claim = max(width, halo)
            targets = set(keys)
            path = self.search(net, claim, list(tree), lambda key, fit: key in targets, self.goal_of(keys), taper)
            if path is None:
                raise LayoutError(f"can't route {terminal.label} into net {name}")
            self.commit(net, path, width)
            tree.update(key for key, _ in path)

    def route_supply(self, name, terminal):
        """Lift one supply terminal to its plane: Via4 into the VSS plane, or an island and TopVia1 up to VCC."""
        net = self.net_id(name)
        radius = terminal.radius
        keys = self.access(terminal, net)
        if not keys:
            raise LayoutError(f"{terminal.label} ({name}): no free grid node on its pin at {terminal.boxes[0]}")
        plane = self.vcc_ok if name == "vcc" else self.vss_ok
        top = len(ROUTED) - 1
        taper = self.taper([terminal], radius) if radius else frozenset()

        def is_target(key, width):
            layer, i, j = self.split(key)
            return layer == top and width == radius and self.plane_free(plane, i, j, radius)

        path = self.search(net, radius, keys, is_target, None, taper)
        if path is None:
            raise LayoutError(f"can't lift {terminal.label} to the {name} plane")
        self.commit(net, path, radius)
        _, i, j = self.split(path[-1][0])
        x, y = self.xy(i, j)
        self.stacks.append((name, radius, x, y))
        half = radius * PITCH + FAT_EDGE if radius else WIRE / 2
        if name == "vcc":
            half = max(0.31, half)
            island = box(x - half, y - half, x + half, y + half)
            self.vcc_islands.append(island)
            self.forbid(self.vss_ok, island, PLANE_EDGE + 0.45)
            self.forbid(self.vcc_ok, island, 0.9)
        else:
            self.forbid(self.vcc_ok, box(x - half, y - half, x + half, y + half), PLANE_EDGE + 0.9)

    def draw(self):
        block = self.block
        shapes = {}

        def half_of(radius):
            return radius * PITCH + FAT_EDGE if radius else WIRE / 2

        for net, path, width in self.paths:
            path = [(key, min(radius, width)) for key, radius in path]
            for index, (key, radius) in enumerate(path):
                layer, i, j = self.split(key)
                x, y = self.xy(i, j)
                half = half_of(radius)
                shapes.setdefault((layer, net), []).append(box(x - half, y - half, x + half, y + half))
                if index == 0:
                    continue
                before_key, before_radius = path[index - 1]
                before, bi, bj = self.split(before_key)
                bx, by = self.xy(bi, bj)
                narrow = min(radius, before_radius)
                half = half_of(narrow)
                if before == layer:
                    shapes[(layer, net)].append(box(min(x, bx) - half, min(y, by) - half,
                                                    max(x, bx) + half, max(y, by) + half))
                else:
                    shapes.setdefault((before, net), []).append(box(x - half, y - half, x + half, y + half))
                    for di in range(-narrow, narrow + 1):
                        for dj in range(-narrow, narrow + 1):
                            block.cut(VIAS[min(before, layer)], x + di * PITCH, y + dj * PITCH)
        for (layer, net), boxes in shapes.items():
            region = pya.Region()
            for shape in boxes:
                region.insert(shape.to_itype(block.layout.dbu))
            for polygon in region.merged().each():
                block.top.shapes(block.layer(ROUTED[layer])).insert(polygon)
                block.metal.append((ROUTED[layer], polygon, self.names[net]))

        # stacks onto the planes
        for name, radius, x, y in self.stacks:
            half = half_of(radius)
            for di in range(-radius, radius + 1):
                for dj in range(-radius, radius + 1):
                    block.cut("Via4", x + di * PITCH, y + dj * PITCH)
            if name == "vcc":
                island = max(0.31, half)
                block.rect("Metal5", box(x - island, y - island, x + island, y + island))
                for cx in spread(x - island + 0.1, x + island - 0.1, 0.84, 0.42):
                    for cy in spread(y - island + 0.1, y + island - 0.1, 0.84, 0.42):
                        block.cut("TopVia1", cx, cy)

def draw_planes(block, router, area):
    dbu = block.layout.dbu

    def region(boxes, grow=0.0):
        result = pya.Region()
        for shape in boxes:
            result.insert(shape.to_itype(dbu))
        return result.merged().sized(int(round(grow / dbu)))

    whole = region([area])
    vss = whole - region(block.keepout, PLANE_EDGE) - region(router.vcc_islands, PLANE_EDGE) - region(router.holes)
    vss = vss.sized(-110).sized(110)
    block.top.shapes(block.layer(VSS_PLANE)).insert(vss)

    vcc = whole - region(block.tm1_keepout, TM1_SPACE) - region(router.holes)
    vcc = vcc.sized(-850).sized(850)
    block.top.shapes(block.layer(VCC_PLANE)).insert(vcc)
    inner = vcc.sized(-420)
    for name, radius, x, y in router.stacks:
        if name == "vcc" and inner.interacting(region([box(x - 0.21, y - 0.21, x + 0.21, y + 0.21)])).is_empty():
            raise LayoutError(f"the VCC plane does not cover the stack at ({x:.2f}, {y:.2f})")
        if name == "vss" and vss.sized(-50).interacting(region([box(x - 0.19, y - 0.19, x + 0.19, y + 0.19)])).is_empty():
            raise LayoutError(f"the VSS plane does not cover the stack at ({x:.2f}, {y:.2f})")


def close_gaps(block):
    """Fill the gaps under the spacing rule between pieces of one net on one layer."""
    dbu = block.layout.dbu
    pieces = {}
    for layer, shape, net in block.metal:
        if net:
            shape = shape if isinstance(shape, pya.Polygon) else shape.to_itype(dbu)
            pieces.setdefault((layer, net), pya.Region()).insert(shape)
    for (layer, net), region in pieces.items():
        region.merge()
        filled = region.sized(110).sized(-110) - region
        block.top.shapes(block.layer(layer)).insert(filled)


def port(block, net, x, y, size=1.0):
    """A port pad on Metal2 at the block's edge, its name on it."""
    frame = Frame(block, pya.DTrans())
    pad = frame.rect("Metal2", box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), net)
    radius = FAT.get(("port", net), 0)
    if radius:
        lift(frame, net, pad, f"port.{net}", radius)
    else:
        block.terminal(net, "Metal2", [pad], f"port.{net}")
    block.label("Metal2", net, x, y)


def floorplan(block):
    def npn(name, resistor=None):
        return Npn(block, name, resistor)

    def res(name, flip=False):
        return Res(block, name, flip)

    def mos(name):
        return Mos(block, name)

    def tap():
        return Tap(block)

    # resistor field, the long-channel NMOS standing beside their partners, and
    # the caps over it; the EN divider ends at the right, next to the logic
    chain = [res(f"xrenpd{index}", index % 2 == 0) for index in range(20, 0, -1)]
    standing = [Column([Rotated(mos("xmbbl")), Rotated(mos("xmbbk")), tap()], 0.8),
                Column([Rotated(mos("xmampl")), Rotated(mos("xmampk")), tap()], 0.8),
                Column([Rotated(mos("xmloc")), tap(), Rotated(mos("xmg4")), Rotated(mos("xmg3"))], 0.8)]
    field = Row(standing + [res("xrctl"), Column([res("xrhead"), res("xrec"), res("xrcbc")], 0.8),
                            Column([res("xrcc"), tap()], 0.8), res("xrheadup3"), res("xrheadup2", True),
                            res("xrheadup1"), res("xrloc")]
                + chain + [Column([tap(), res("xrenin", True)], 0.8)], 0.45, "bottom")
    caps_over = Row([Column([Cap(block, "xcloc"), Cap(block, "xcven"), Cap(block, "xckick")], 1.8, "left"),
                     Column([Cap(block, "xcamp"), Cap(block, "xcc1"), Cap(block, "xccgate"), Cap(block, "xcsc")],
                            1.8, "left")], 1.8, "top")

    # Q1 and Q2 sit either side of the replica; R_B lies among the R_A units
    # under the cascode and the error pair, which keeps nb short
    mirror = Row([npn("xq2c"), npn("xq1", "xr1"), npn("xq3", "xr3"), npn("xq2", "xr2")], 0.0, "top")
    ratio = Row([res("xra1"), res("xra2", True), res("xrb", True), res("xra3"), res("xra4", True), res("xra5")],
                0.6, "top")
    pair = Row([npn("xq3c"), npn("xq5", "xre5"), npn("xq4", "xre4")], 0.0, "top")
    sense = Row([mirror, Column([pair, ratio], 0.6)], 0.0, "top")
    driver = Row([Well(block, ["xmpd", "xmpo"], "vsw"), npn("xq6"), res("xrc6"), res("xrpd"), npn("xqoff"),
                  mos("xmdis_n"), Cap(block, "xcdis"), res("xrtail"), res("xrz"), Rotated(mos("xmnobleed")), tap()],
                 0.8, "top")
    discharge = Row([Well(block, ["xmtie", "xmdis_p"], "pinl"), res("xrtap1"), res("xrtap2")], 0.8, "top")
    cascode = Row([npn("xqcb"), npn("xqcbs", "xrcbs"), npn("xqkeep"), npn("xqc"), tap(),
                   mos("xs1"), mos("xs2"), mos("xsc"), mos("xsc2")], 0.6, "top")
    rails = Row([npn("xqbb1"), npn("xqbb2"), res("xrbbs"), npn("xqbbs1", "xrbbe1"), npn("xqbbs2", "xrbbe2"),
                 npn("xqamp"), res("xramps"), npn("xqamps", "xrampe"), res("xrcas")], 0.4, "top")
    switches = Row([Well(block, ["xmps", "xmtrickle", "xmg1", "xmg2"], "vcc"), tap(), Well(block, ["xmpc"], "m")],
                   1.0, "top")
    logic = Row([Well(block, ["xmin_p", "xmena_p", "xmhg_p", "xmen_p", "xmhd_p"], "vloc"), tap(),
                 mos("xmin_n"), mos("xmena_n"), mos("xmhg_n"), mos("xmen_n"), mos("xmhd_n"), tap(),
                 Cap(block, "xchg2"), Well(block, ["xmhead"], "vlogic")], 0.8)
    devices = Column([sense, driver, discharge, cascode, rails, switches, logic], 1.2, "left")

    margin, edge = 2.0, 3.5
    field_height = max(field.height, caps_over.height)
    field.draw(block, margin, edge + field_height - field.height)
    caps_over.draw(block, margin, edge + field_height - caps_over.height)
    devices_x = margin + max(field.width, caps_over.width) + 2.0
    devices.draw(block, devices_x, edge + max(field_height, devices.height) - devices.height)
    width = devices_x + devices.width + edge
    height = edge + max(field_height, devices.height) + edge
    return box(0, 0, width, height)


def place_ports(block, area):
    """Port pads on the edges, each beside the devices it feeds."""
    def where(name):
        return block.placed[name].disp

    port(block, "vcc", area.right - 1.75, area.top - 1.75, 3.0)
    port(block, "iref", where("xrtap1").x + 0.5, area.top - 1.0)
    port(block, "en", where("xrenin").x + 0.25, 1.0)
    port(block, "vlogic", where("xmhead").x, 1.0)
    port(block, "ven", where("xmhead").x + 4.0, 1.0)
    rows = sorted((where(name).y, net) for name, net in (("xq6", "vtail"), ("xqbb1", "vbb"), ("xqamp", "vamp"),
                                                          ("xrcas", "vcas")))
    last = area.top
    for y, net in sorted(rows, reverse=True):
        y = min(y, last - 4.0)
        size = 2.0 if FAT.get(("port", net)) else 1.0
        port(block, net, area.right - 1.75, y, size)
        last = y
    ground = Tap(block)
    ground.draw(block, 0.5, 0.5)
    block.label("Metal1", "vss", 1.0, 1.0)


def build(devices):
    block = Block(devices)
    area = floorplan(block)
    missing = block.missing()
    if missing:
        raise LayoutError(f"not placed: {' '.join(missing)}")

    place_ports(block, area)

    router = Router(block, area)
    for block_terminal in block.terminals:
        if block_terminal.net == "vcc":
            router.route_supply("vcc", block_terminal)
    for block_terminal in block.terminals:
        if block_terminal.net == "vss":
            router.route_supply("vss", block_terminal)
    nets = {}
    for block_terminal in block.terminals:
        if block_terminal.net not in ("vcc", "vss"):
            nets.setdefault(block_terminal.net, []).append(block_terminal)

    def order(item):
        name, terminals = item
        xs = [shape.center().x for terminal in terminals for shape in terminal.boxes]
        ys = [shape.center().y for terminal in terminals for shape in terminal.boxes]
        return (-max(terminal.radius for terminal in terminals), max(xs) - min(xs) + max(ys) - min(ys))

    for name, terminals in sorted(nets.items(), key=order):
        if len(terminals) < 2:
            raise LayoutError(f"net {name} has only {terminals[0].label}")
        router.route_net(name, terminals)
    router.draw()
    draw_planes(block, router, area)
    close_gaps(block)
    return block


def captured(function, *args):
    """Run function with file descriptors 1 and 2 caught, where the kit's PCells print their errors."""
    sys.stdout.flush()
    sys.stderr.flush()
    with tempfile.TemporaryFile() as sink:
        saved = os.dup(1), os.dup(2)
        os.dup2(sink.fileno(), 1)
        os.dup2(sink.fileno(), 2)
        result, error = None, None
        try:
            result = function(*args)
        except Exception as caught:  # reported once the output is back
            error = caught
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
        sink.seek(0)
        text = sink.read().decode(errors="replace")
    return result, text, error


def write_png(path, box):
    width = 2400
    height = int(width * box.height() / box.width()) + 40
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    options = parser.parse_args()

    block, text, error = captured(build, read_devices(SCHEMATIC, CELL))
    sys.stdout.write(text)
    if error is not None:
        import traceback
        traceback.print_exception(error)
        sys.exit(f"{CELL} layout: {error}")
    if re.search(r"Traceback|ERROR", text):
        sys.exit(f"{CELL} layout: a PCell reported an error")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    block.layout.write(GDS)
    print(f"{GDS}: {block.top.dbbox().width():.2f} x {block.top.dbbox().height():.2f} um")
    if options.png:
        write_png(options.png, block.top.dbbox())


if __name__ == "__main__":
    main()
