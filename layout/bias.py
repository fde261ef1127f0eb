# Bias block layout: kit PCells in rows by function, wired on channel tracks under a VSS plane and a VCC plane

import argparse
from itertools import dropwhile
import os
import re
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

CELL = "bias"
SCHEMATIC = "circuits/bias.spice"
GDS = "build/gds/bias.gds"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "EmWind": (33, 0),
          "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim",
          "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CUT = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19}
GRID = 0.005
SUPPLIES = ("vcc", "vss")

# tracks and stubs
WIRE = 0.3
PITCH = 0.6
CHANNEL_EDGE = 0.7
LANE_PITCH = 0.6

# floorplan
MARGIN = 2.0
FIELD_GAP = 4.0
SUPPLY_X = 2.6

# supply planes: Metal5 for VSS, TopMetal1 for VCC, with 2 um slits on a
# 24 um grid, since metal over 30 um wide needs them
VSS_PLANE = "Metal5"
VCC_PLANE = "TopMetal1"
ISLAND_SPACE = 0.4
TM1_SPACE = 1.7
HOLE = 2.0
HOLE_PITCH = 24.0

# caps over the field: left edge and depth under the field's top, and the x of
# each plate's tab (top, then bottom unless on VSS), which differ between caps
# that stand one over another, so that their stubs pass
CAPS = [("xcloc", 0.0, 0.0, (13.0,)), ("xcven", 0.0, 35.1, (15.0,)), ("xckick", 0.0, 60.2, (17.0, 18.5)),
        ("xcamp", 32.5, 0.0, (12.0,)), ("xcc1", 32.5, 25.1, (6.6, 10.4)), ("xccgate", 32.5, 47.2, (5.0,)),
        ("xchg2", 60.0, 0.0, (3.0,)), ("xcdis", 67.0, 0.0, (1.25, 1.25)), ("xcsc", 71.5, 0.0, (1.0,)),
        ("xckven", 77.2, 0.0, (1.5, 1.5))]

# High-impedance nets keep a free track and a free lane from every other net:
# the EN input behind 5 kohm, whose gate sits within 15 mV of the stress limit
# when EN is at 1.32 V, the R_A node (7.4 kohm, a pole near the loop's
# crossover), the error pair's other base, and the weak taps and gates. The
# EN input and the header's gate keep two, and so does hgate, whose edge at
# enable would otherwise push the header's gate past the stress limit.
QUIET = {"enin", "na", "nb", "hgf", "dis", "g3", "bbk", "ampk", "g1", "sc2", "ec", "cc"}
QUIETER = {"enin", "hgf", "hgate"}

# nets joined by a Metal2 strap between neighbouring pads
STRAPPED = {f"enpd{index}" for index in range(1, 20)} | {"headup1", "headup2", "ra1", "ra3", "ra4"}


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
    devices, inside = {}, False
    for raw in open(path):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[-1], params, plain[:-1])
    if not devices:
        raise LayoutError(f"{path}: no subcircuit {subckt}")
    return devices


class Pin:
    """A device terminal: a pad on Metal2 or Metal4 that a stub leaves up or down."""

    def __init__(self, net, layer, shape, side, label):
        self.net, self.layer, self.shape, self.side, self.label = net, layer, shape, side, label
        self.x = shape.center().x


class Block:
    def __init__(self, devices):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.devices = devices
        self.placed = {}
        self.pcells = {}
        self.pins = []
        self.stacks = []
        self.keepout = []
        self.tm1_keepout = []
        self.routed_supplies = False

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
        else:
            fingers = extent("GatPoly").count()
            finger = extent("Activ").bbox().to_dtype(self.layout.dbu).height()
            good = fingers == int(params["ng"]) and (near(finger * fingers, self.size(name)) or self.size(name) < 0.3)
        if not good:
            raise LayoutError(f"{name}: the PCell does not carry {params}")

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda item: (item.left, item.bottom))

    def place(self, name, trans):
        if name in self.placed:
            raise LayoutError(f"{name} is placed twice")
        cell = self.cell_of(name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.placed[name] = trans
        return cell

    def rect(self, layer, shape):
        shape = box(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def cut(self, layer, x, y):
        half = CUT[layer] / 2
        self.rect(layer, box(x - half, y - half, x + half, y + half))

    def stack(self, top_layer, x, y):
        params = {"b_layer": "Metal2", "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2,
                  "vt1_columns": 1, "vt1_rows": 1}
        cell = self.pcell("via_stack", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))

    def pin(self, net, layer, shape, side, label):
        """A terminal: supplies get a via stack onto their plane, the rest a stub."""
        if net in SUPPLIES and not self.routed_supplies:
            centre = shape.center()
            self.stacks.append((net, snap(centre.x), snap(centre.y)))
            return
        self.pins.append(Pin(net, layer, shape, side, label))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))

    def missing(self):
        return sorted(set(self.devices) - set(self.placed))


# Items are drawn with their footprint's lower left corner at (x, y); a frame
# maps an item's own coordinates onto the block.

class Frame:
    def __init__(self, block, trans):
        self.block = block
        self.trans = trans

    def box(self, shape):
        return self.trans * shape

    def rect(self, layer, shape):
        return self.block.rect(layer, self.box(shape))

    def cut(self, layer, x, y):
        point = self.trans * pya.DPoint(x, y)
        self.block.cut(layer, snap(point.x), snap(point.y))

    def pin(self, net, layer, shape, side, label):
        self.block.pin(net, layer, self.box(shape), side, label)


def spread(low, high, pitch=0.42, size=0.19):
    """Centres of as many cuts as fit between low and high."""
    count = max(1, int((high - low - size) / pitch) + 1)
    span = (count - 1) * pitch
    start = (low + high) / 2 - span / 2
    return [start + index * pitch for index in range(count)]


class Item:
    width = 0.0
    height = 0.0


class Npn(Item):
    """An npn13G2 cell, collector up, base down, its emitter resistor hung under it if given."""
    LEFT, BOTTOM, RIGHT, TOP = -3.35, -3.33, 3.35, 3.78
    GAP = 0.9

    def __init__(self, block, name, resistor=None, mirror=False):
        self.name, self.resistor, self.mirror = name, resistor, mirror
        self.width = self.RIGHT - self.LEFT
        self.height = self.TOP - self.BOTTOM
        if resistor:
            if block.model(resistor) != "rppd" or block.nodes(resistor)[0] != block.nodes(name)[2]:
                raise LayoutError(f"{resistor} does not hang from {name}'s emitter")
            self.rlength = block.size(resistor, "l")
            self.rwidth = block.size(resistor)
            self.height += self.GAP + self.rlength + 0.61 + 0.43 + 1.15

    def draw(self, block, x, y):
        trans = pya.DTrans(snap(x - self.LEFT), snap(y + self.height - self.TOP))
        if self.mirror:
            trans = pya.DTrans(pya.DTrans.M90.rot, True, snap(x - self.LEFT), snap(y + self.height - self.TOP))
        frame = Frame(block, trans)
        block.place(self.name, trans)
        collector, base, emitter, _ = block.nodes(self.name)

        # collector and base pads; a supply pad reaches left, clear of the emitter's stub
        for net, bar_y, low, high, side in ((collector, 1.13, 1.03, 2.6, "up"), (base, -1.14, -2.6, -1.04, "down")):
            if side == "down" and self.resistor:
                frame.cut("Via1", 0.62, bar_y)
                frame.rect("Metal2", box(0.35, low, 1.4, high))
                frame.pin(net, "Metal2", box(0.35, low, 1.4, high), side, self.name)
                continue
            for cut_x in (-0.615, -0.205, 0.205, 0.615):
                frame.cut("Via1", cut_x, bar_y)
            if net in SUPPLIES:
                frame.rect("Metal2", box(-2.6, low, 0.8, high))
                frame.pin(net, "Metal2", box(-2.6, low, -1.0, high), side, self.name)
            else:
                frame.rect("Metal2", box(-0.8, low, 0.8, high))
                frame.pin(net, "Metal2", box(-0.8, low, 0.8, high), side, self.name)

        if not self.resistor:
            frame.pin(emitter, "Metal2", box(-0.925, -0.785, 0.925, 0.77), "mid", f"{self.name}.e")
            return

        # emitter resistor on a strap under the base pad's left side
        width, length = self.rwidth, self.rlength
        centre = min(-0.41, 0.1 - width / 2)
        resistor_y = self.BOTTOM - self.GAP - 0.61 - length
        block.place(self.resistor, trans * pya.DTrans(pya.DVector(centre - width / 2, resistor_y)))
        cuts = spread(centre - width / 2 + 0.07, centre + width / 2 - 0.07)
        upper_y = resistor_y + length + 0.28
        for cut_x in cuts:
            frame.cut("Via1", cut_x, upper_y)
            frame.cut("Via1", cut_x, resistor_y - 0.28)
        frame.rect("Metal2", box(min(-0.925, centre - width / 2 + 0.02), upper_y - 0.2, 0.1, -0.785))
        half = max(0.5, width / 2 - 0.02)
        pad = box(centre - half, resistor_y - 1.15, centre + half, resistor_y - 0.13)
        frame.rect("Metal2", pad)
        frame.pin(block.nodes(self.resistor)[1], "Metal2", pad, "down", self.resistor)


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

    def draw(self, block, x, y):
        frame = Frame(block, pya.DTrans(snap(x - self.left), snap(y - self.bottom)))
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
                frame.rect("Metal2", box(centre - 0.13, -0.75, centre + 0.13, high + 0.05))
            else:
                frame.rect("Metal2", box(centre - 0.13, low - 0.05, centre + 0.13, top + self.RISE))
        sources = [strip.center().x for strip in self.strips[0::2]]
        drains = [strip.center().x for strip in self.strips[1::2]]
        bar = box(min(sources[0] - 0.3, sources[-1] - 0.5), -0.75 - self.PAD,
                  max(sources[-1] + 0.3, sources[0] + 0.5), -0.75)
        frame.rect("Metal2", bar)
        frame.pin(source, "Metal2", bar, "down", f"{self.name}.s")
        bar = box(min(drains[0] - 0.3, drains[-1] - 0.5), top + self.RISE,
                  max(drains[-1] + 0.3, drains[0] + 0.5), top + self.RISE + self.PAD)
        frame.rect("Metal2", bar)
        frame.pin(drain, "Metal2", bar, "up", f"{self.name}.d")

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
        pad = box(pad_x - half, contact_y - half, pad_x + half, contact_y + half)
        frame.rect("Metal2", pad)
        frame.pin(gate, "Metal2", pad, "up", f"{self.name}.g")

        # a substrate tie under the middle of a long NMOS, whose ends lie over 20 um from it
        if block.model(self.name) == "sg13_lv_nmos" and self.active.width() > 30.0:
            Tap().draw(block, self.origin_x + self.active.center().x - 0.5, y - self.bottom - 1.55)


class Res(Item):
    """A straight rppd standing up, its terminals on Metal2 pads below and above."""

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

    def draw(self, block, x, y):
        frame = Frame(block, pya.DTrans(snap(x - self.left), snap(y - self.bottom)))
        block.place(self.name, frame.trans)
        ends = block.nodes(self.name)[:2]
        if self.flip:
            ends = ends[::-1]
        centre = self.w / 2
        for net, y_cut, low, side in ((ends[0], -0.28, -1.15, "down"), (ends[1], self.l + 0.28, self.l + 0.13, "up")):
            for x_cut in spread(0.09, self.w - 0.09):
                frame.cut("Via1", x_cut, y_cut)
            pad = box(centre - self.half, low, centre + self.half, low + 1.02)
            frame.rect("Metal2", pad)
            frame.pin(net, "Metal2", pad, side, self.name)


class Cap(Item):
    """A cap_cmim, its top plate out through a tab onto a Metal4 pad above, its bottom plate, unless on VSS, onto one below.

    The tabs sit at `tabs` (x from the plate's left edge), so that stubs from
    caps stacked in one column pass each other.
    """

    def __init__(self, block, name, tabs):
        self.name = name
        self.tabs = tabs
        self.w = block.size(name)
        self.l = block.size(name, "l")
        self.width = self.w + 1.2
        self.bottom = -1.8
        self.height = self.l + 2.1 + 1.8

    def draw(self, block, x, y):
        frame = Frame(block, pya.DTrans(snap(x + 0.6), snap(y - self.bottom)))
        block.place(self.name, frame.trans)
        top_net, bottom_net = block.nodes(self.name)
        length = self.l
        tab = self.tabs[0]
        plate_top = max(shape.top for shape in block.shapes_of(block.cell_of(self.name), "TopMetal1"))
        frame.rect("TopMetal1", box(tab - 0.85, plate_top - 1.0, tab + 0.85, length + 2.1))
        frame.rect("Metal5", box(tab - 0.31, length + 1.1, tab + 0.31, length + 1.72))
        block.rect("TopVia1", frame.box(box(tab - 0.21, length + 1.2, tab + 0.21, length + 1.62)))
        block.rect("Via4", frame.box(box(tab - 0.095, length + 1.315, tab + 0.095, length + 1.505)))
        pad = box(tab - 0.5, length + 0.91, tab + 0.5, length + 1.91)
        frame.rect("Metal4", pad)
        frame.pin(top_net, "Metal4", pad, "up", f"{self.name}.top")
        block.keepout.append(frame.box(box(tab - 0.31, length + 1.1, tab + 0.31, length + 1.72)))
        block.tm1_keepout.append(frame.box(box(-0.04, -0.04, self.w + 0.04, length + 2.1)))
        if bottom_net != "vss":
            tab = self.tabs[1]
            frame.rect("Metal5", box(tab - 0.5, -1.7, tab + 0.5, -0.6))
            block.rect("Via4", frame.box(box(tab - 0.095, -1.295, tab + 0.095, -1.105)))
            pad = box(tab - 0.5, -1.7, tab + 0.5, -0.7)
            frame.rect("Metal4", pad)
            frame.pin(bottom_net, "Metal4", pad, "down", f"{self.name}.bottom")
            block.keepout.append(frame.box(box(-0.6, -0.6, self.w + 0.6, length + 0.6)))
            block.keepout.append(frame.box(box(tab - 0.5, -1.7, tab + 0.5, -0.6)))


class Tap(Item):
    """A ptap1 onto VSS, or an N+ tie in a well onto its bulk net."""

    def __init__(self, net="vss", well=False):
        self.net = net
        self.well = well
        self.width = 1.0
        self.height = 1.0

    def draw(self, block, x, y):
        frame = Frame(block, pya.DTrans(snap(x), snap(y)))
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
        pad = box(0, 0, 1.0, 1.0)
        frame.rect("Metal2", pad)
        frame.pin(self.net, "Metal2", pad, "up", f"tap.{self.net}")


class Row(Item):
    """Items side by side, bottoms aligned, with a gap between them."""

    def __init__(self, items, gap=0.8, align="bottom"):
        self.items = items
        self.gap = gap
        self.align = align
        self.width = sum(item.width for item in items) + gap * (len(items) - 1)
        self.height = max(item.height for item in items)

    def draw(self, block, x, y):
        for item in self.items:
            offset = {"bottom": 0.0, "top": self.height - item.height,
                      "middle": (self.height - item.height) / 2}[self.align]
            item.draw(block, x, y + offset)
            x += item.width + self.gap


class Space(Item):
    def __init__(self, width, height=0.0):
        self.width = width
        self.height = height

    def draw(self, block, x, y):
        pass


class Well(Item):
    """PMOS side by side in one NWell with a tie at each end."""

    def __init__(self, block, names, net, gap=0.8):
        self.net = net
        self.gap = gap
        self.devices = [Mos(block, name) for name in names]
        for device in self.devices:
            if block.model(device.name) != "sg13_lv_pmos" or block.nodes(device.name)[3] != net:
                raise LayoutError(f"{device.name} does not belong in the {net} well")
        self.row = Row(self.devices, gap)
        self.width = 0.3 + 2 * (1.0 + gap) + self.row.width + 0.3
        self.height = self.row.height

    def draw(self, block, x, y):
        left = x + 0.3
        self.row.draw(block, left + 1.0 + self.gap, y)
        foot = y - self.devices[0].bottom
        right = left + 1.0 + self.gap + self.row.width + self.gap
        Tap(self.net, True).draw(block, left, foot)
        Tap(self.net, True).draw(block, right, foot)
        top = max([foot + device.finger + 0.31 for device in self.devices] + [foot + 1.24])
        bottom = foot - 0.31

        # a tie under the middle of a long channel, which would lie over 20 um from both ends
        for device in self.devices:
            if device.active.width() > 30.0:
                Tap(self.net, True).draw(block, device.origin_x + device.active.center().x - 0.5, foot - 1.55)
                bottom = foot - 1.79
        block.rect("NWell", box(left - 0.24, bottom, right + 1.24, top))


# Wiring. The devices stand in two stacks of rows, the resistor field and the
# long-channel rows on the left, the rest on the right, and every row has a
# channel above and below it. A pin's stub runs straight up or down on its own
# layer to its net's track in that channel, one Metal3 track a net, in the
# channel's order. Nets that meet in more than one channel join on a Metal4
# lane in the band between the stacks. Supplies go up on via stacks.

def spaced(nets):
    """The nets in order with free slots either side of each quiet net."""
    slots = []
    for net in nets:
        free = 2 if net in QUIETER else 1 if net in QUIET else 0
        trailing = len(slots) - len(list(dropwhile(lambda slot: slot is None, reversed(slots))))
        if slots:
            slots += [None] * (free - trailing)
        slots.append(net)
        slots += [None] * free
    return slots


class Channel:
    def __init__(self, name, stack, level):
        self.name = name
        self.stack = stack
        self.level = level
        self.pins = []
        self.tracks = []
        self.low = self.high = 0.0

    def nets(self):
        return {pin.net for pin in self.pins} - set(SUPPLIES)

    def order(self, above, below):
        """Nets only on the row above get the upper tracks, those only below the lower ones."""
        up = {pin.net for pin in self.pins if pin in above}
        down = {pin.net for pin in self.pins if pin in below}
        # supplies on top, a free track under each, clear of their stacks
        supplies = [net for net in SUPPLIES if net in up | down]
        self.tracks = [slot for net in supplies for slot in (net, None)]
        others = (up | down) - set(SUPPLIES)
        self.tracks += spaced(sorted(others & (up - down)) + sorted(others & up & down) + sorted(others & (down - up)))

    def span(self):
        return 2 * CHANNEL_EDGE + max(0, len(self.tracks) - 1) * PITCH

    def y(self, net):
        return self.high - CHANNEL_EDGE - self.tracks.index(net) * PITCH


def stub(block, pin, y):
    """A straight stub from the pin's pad to height y, where a via drops it onto the track."""
    half = WIRE / 2
    shape = pin.shape
    start = shape.top - half if y > shape.center().y else shape.bottom + half
    if pin.side == "mid":
        block.cut("Via2", pin.x, shape.center().y)
        block.rect("Metal3", box(pin.x - 0.25, shape.center().y - 0.25, pin.x + 0.25, shape.center().y + 0.25))
        block.cut("Via3", pin.x, shape.center().y)
        start = shape.center().y
        layer = "Metal4"
    else:
        layer = pin.layer
    low, high = min(start, y) - half, max(start, y) + half
    if high - low < 0.6:
        high = low + 0.6 if y > start else high
        low = high - 0.6
    shape = block.rect(layer, box(pin.x - half, low, pin.x + half, high))
    return layer, shape


def drops(block, layer, cut, points, along):
    """Vias at the points, one for each run of points under 0.6 um apart, the run joined on `layer`.

    `along` is "x" for points on one track, "y" for points on one lane.
    """
    half = WIRE / 2
    points = sorted(points, key=lambda point: point[0] if along == "x" else point[1])
    run = []
    for point in points + [None]:
        if run and (point is None or abs(point[along == "y"] - run[-1][along == "y"]) >= 0.6):
            first, last = run[0], run[-1]
            if len(run) > 1:
                if along == "x":
                    block.rect(layer, box(first[0] - half, first[1] - half, last[0] + half, first[1] + half))
                else:
                    block.rect(layer, box(first[0] - 0.25, first[1] - half, first[0] + 0.25, last[1] + half))
            block.cut(cut, first[0], first[1])
            run = []
        if point is not None:
            run.append(point)


def assign(stacks):
    """Channels with their pins and tracks, and the nets that need a lane.

    A stack of n rows has n + 1 channels, channel k above row k; the left
    stack's channels run from its pins to the lanes, the right stack's from
    the lanes to its pins.
    """
    channels = []
    for side, rows in zip(("left", "right"), stacks):
        own = [Channel(f"{side} channel {index}", side, index) for index in range(len(rows) + 1)]
        for index, pins in enumerate(rows):
            for pin in pins:
                if pin.net not in STRAPPED:
                    own[index + (pin.side == "down")].pins.append(pin)
        for net, (stack, index) in PORTS.items():
            if stack == side:
                own[index].pins.append(Pin(net, "port", box(0, 0, 0, 0), "port", f"port.{net}"))
        channels += own
    for channel in channels:
        channel.order([pin for pin in channel.pins if pin.side == "down"],
                      [pin for pin in channel.pins if pin.side != "down"])
    found = {}
    for channel in channels:
        for net in channel.nets():
            found[net] = found.get(net, 0) + 1
    return channels, sorted(net for net, count in found.items() if count > 1)


def draw_wires(block, channels, lanes, edges_x, supply_x, bridge_x):
    """Tracks, stubs and lanes.

    Left tracks meet their lanes on Metal3. Right tracks cross the band on
    Metal5 from a via stack at bridge_x, so that they pass the left tracks
    that run into the band at the same height.
    """
    half = WIRE / 2
    stubs = []
    track_y = {}
    bridge_y = {}
    for channel in channels:
        edge = edges_x[channel.stack]
        for net in channel.tracks:
            if net is None:
                continue
            y = channel.y(net)
            xs = []
            ends = {"Metal2": [], "Metal4": []}
            for pin in channel.pins:
                if pin.net != net:
                    continue
                if pin.side == "port":
                    xs.append(edge)
                    continue
                xs.append(pin.x)
                stubs.append((net,) + stub(block, pin, y))
                ends[stubs[-1][1]].append((pin.x, y))
            drops(block, "Metal2", "Via2", ends["Metal2"], "x")
            drops(block, "Metal4", "Via3", ends["Metal4"], "x")
            if net in lanes and channel.stack == "left":
                xs.append(lanes[net])
                track_y.setdefault(net, []).append(y)
            elif net in lanes:
                bridge = bridge_x + 0.8 * (channel.tracks.index(net) % 2)
                xs.append(bridge)
                block.cut("Via3", bridge, y)
                block.rect("Metal4", box(bridge - 0.25, y - 0.25, bridge + 0.25, y + 0.25))
                block.rect("Via4", box(bridge - 0.095, y - 0.095, bridge + 0.095, y + 0.095))
                block.rect("Metal5", box(lanes[net] - 0.25, y - half, bridge + 0.25, y + half))
                block.rect("Via4", box(lanes[net] - 0.095, y - 0.095, lanes[net] + 0.095, y + 0.095))
                bridge_y.setdefault(net, []).append(y)
            if net in SUPPLIES:
                xs.append(supply_x)
                block.stacks.append((net, snap(supply_x), snap(y)))
            if len(xs) < 2:
                raise LayoutError(f"{net} has a lone pin in {channel.name}")
            block.rect("Metal3", box(min(xs) - 0.25, y - half, max(xs) + 0.25, y + half))
            if PORTS.get(net) == (channel.stack, channel.level):
                block.rect("Metal2", box(edge - 0.6, y - half, edge + 0.6, y + half))
                block.cut("Via2", edge, y)
                block.label("Metal2", net, edge, y)
    for net, x in lanes.items():
        ys = track_y.get(net, []) + bridge_y.get(net, [])
        block.rect("Metal4", box(x - half, min(ys) - 0.25, x + half, max(ys) + 0.25))
        drops(block, "Metal3", "Via3", [(x, y) for y in track_y.get(net, [])], "y")

    # two stubs of different nets that pass within spacing of each other
    for i, (net, layer, shape) in enumerate(stubs):
        grown = shape.enlarged(pya.DVector(0.21, 0.21))
        for other_net, other_layer, other in stubs[i + 1:]:
            if other_layer == layer and other_net != net and grown.overlaps(other):
                raise LayoutError(f"stubs of {net} and {other_net} meet on {layer}: {shape} {other}")


def draw_straps(block, pins):
    """Metal2 straps between the pads of nets in STRAPPED, which must face each other across a gap."""
    by_net = {}
    for pin in pins:
        if pin.net in STRAPPED:
            by_net.setdefault(pin.net, []).append(pin)
    for net in sorted(STRAPPED):
        pair = by_net.get(net, [])
        if len(pair) != 2 or abs(pair[0].shape.bottom - pair[1].shape.bottom) > 0.01:
            raise LayoutError(f"{net} is not two pads side by side")
        left, right = sorted(pair, key=lambda pin: pin.x)
        middle = left.shape.center().y
        block.rect("Metal2", box(left.shape.right - 0.1, middle - 0.3, right.shape.left + 0.1, middle + 0.3))


def draw_stacks(block):
    for net, x, y in block.stacks:
        block.stack("Metal5" if net == "vss" else "TopMetal1", x, y)


def draw_planes(block, area, band):
    dbu = block.layout.dbu

    def region(boxes, grow=0.0):
        result = pya.Region()
        for shape in boxes:
            result.insert(shape.to_itype(dbu))
        return result.merged().sized(int(round(grow / dbu)))

    # a slit that would land on a stack moves aside by one of a few steps
    holes = []
    y = area.bottom + HOLE_PITCH / 2
    while y < area.top - HOLE:
        x = area.left + HOLE_PITCH / 2
        while x < area.right - HOLE:
            for dx, dy in ((0, 0), (3, 0), (-3, 0), (0, 3), (0, -3), (3, 3), (-3, -3), (3, -3), (-3, 3)):
                hole = box(x + dx - HOLE / 2, y + dy - HOLE / 2, x + dx + HOLE / 2, y + dy + HOLE / 2)
                clear = hole.enlarged(pya.DVector(1.5, 1.5))
                if not any(clear.contains(pya.DPoint(sx, sy)) for _, sx, sy in block.stacks):
                    holes.append(hole)
                    break
            else:
                raise LayoutError(f"no room for a slit near ({x:.1f}, {y:.1f})")
            x += HOLE_PITCH
        y += HOLE_PITCH

    islands = [box(x - 0.35, y - 0.31, x + 0.35, y + 0.31) for net, x, y in block.stacks if net == "vcc"]
    whole = region([area])
    vss = whole - region(block.keepout, 0.6) - region(islands, ISLAND_SPACE) - region(holes) - region([band], 0.4)
    vss = vss.sized(-110).sized(110)
    block.top.shapes(block.layer(VSS_PLANE)).insert(vss)
    vcc = whole - region(block.tm1_keepout, TM1_SPACE) - region(holes)
    vcc = vcc.sized(-850).sized(850)
    block.top.shapes(block.layer(VCC_PLANE)).insert(vcc)

    for net, x, y in block.stacks:
        plane, half = (vss.sized(-50), 0.3) if net == "vss" else (vcc.sized(-300), 0.82)
        if plane.interacting(region([box(x - 0.05, y - 0.05, x + 0.05, y + 0.05)])).is_empty():
            raise LayoutError(f"the {net} plane misses the stack at ({x:.2f}, {y:.2f})")


def floorplan(block):
    def npn(name, resistor=None, mirror=False):
        return Npn(block, name, resistor, mirror)

    def res(name, flip=False):
        return Res(block, name, flip)

    def mos(name):
        return Mos(block, name)

    # resistor field with the caps over it; the EN divider folds up and down
    chain = [res(f"xrenpd{index}", index % 2 == 1) for index in range(20, 0, -1)]
    field = Row([res("xrheadup1"), res("xrheadup2", True), res("xrheadup3"), res("xrhead"), Space(1.0),
                 res("xrenin"), Space(1.5), res("xrctl", True)]
                + chain + [res("xrloc"), res("xrcbc")], 0.45, "bottom")
    # long-channel keepers and the disable PMOS under the field
    left = [field,
            Row([Tap(), mos("xmbbk"), mos("xmbbl"), Tap()]),
            Row([Tap(), mos("xmampk"), mos("xmampl"), Tap()]),
            Row([Well(block, ["xmdis_p"], "pinl"), Tap()])]

    # Q1 and Q2 either side of the replica, R_B among the R_A units, the
    # error pair mirrored about its middle
    right = [
        Row([mos("xmg3"), mos("xmg4"), Tap(), npn("xq5", "xre5", True), npn("xq4", "xre4"), res("xrtail"),
             Well(block, ["xmpd", "xmpo"], "vsw"), Well(block, ["xmps", "xmtrickle", "xmg1", "xmg2"], "vcc"),
             Well(block, ["xmpc"], "m")], 0.8, "top"),
        Row([res("xrcc", True), res("xrec"), res("xrtap1"), res("xrtap2"), mos("xs1"), npn("xq1", "xr1"), npn("xq3", "xr3"),
             npn("xq2", "xr2", True), npn("xq2c"), res("xra1"), res("xra2", True), res("xrb"), res("xra3"),
             res("xra4", True), res("xra5"), npn("xq3c"), mos("xs2"), Tap()], 0.8, "top"),
        Row([npn("xqc"), Well(block, ["xmtie"], "pinl"), npn("xqkeep"), mos("xsc"), mos("xsc2"), npn("xqcb"), npn("xqcbs", "xrcbs"), res("xrz"),
             Tap(), npn("xq6"), res("xrc6"), res("xrpd"), npn("xqoff"), mos("xmdis_n"), mos("xmnobleed")],
            0.8, "top"),
        Row([npn("xqbb1"), npn("xqbb2"), res("xrbbs"), npn("xqbbs1", "xrbbe1"), npn("xqbbs2", "xrbbe2"),
             npn("xqamp"), res("xramps"), npn("xqamps", "xrampe"), res("xrcas"), Tap(), mos("xmloc")], 0.8, "top"),
        Row([Well(block, ["xmin_p", "xmena_p", "xmhg_p", "xmen_p", "xmhd_p"], "vloc"),
             mos("xmin_n"), mos("xmena_n"), mos("xmhg_n"), mos("xmen_n"), mos("xmhd_n"), Tap(),
             Well(block, ["xmhead"], "vlogic")], 0.8, "top"),
    ]
    return left, right


PORTS = {"en": ("left", 1), "iref": ("right", 2), "vtail": ("right", 2), "vbb": ("right", 3),
         "vamp": ("right", 3), "vcas": ("right", 3), "ven": ("right", 4), "vlogic": ("right", 5)}


def draw_stack(block, rows, x, top, heights, field=None):
    """Rows from the top down below channels of the given heights; each row's pins and the channels' edges."""
    edges = [top]
    pins = []
    for height, row in zip(heights, rows):
        top -= height
        before = len(block.pins)
        block.routed_supplies = row is field
        row.draw(block, x, top - row.height)
        block.routed_supplies = False
        pins.append(block.pins[before:])
        edges += [top, top - row.height]
        top -= row.height
    return pins, edges


def draw_devices(block, lanes_x, devices_x, heights):
    """Both stacks and the caps over the field; returns the pins and the channels' edges of each stack.

    The field lies under caps, so its supply pins join tracks that end on
    stacks beside it.
    """
    left, right = floorplan(block)
    totals = [sum(height) + sum(row.height for row in rows) for height, rows in zip(heights, (left, right))]
    top = MARGIN + max(totals)
    left_pins, left_edges = draw_stack(block, left, MARGIN, top, heights[0], left[0])
    right_pins, right_edges = draw_stack(block, right, devices_x, top, heights[1])
    before = len(block.pins)
    for name, x, y, tabs in CAPS:
        cap = Cap(block, name, tabs)
        cap.draw(block, MARGIN + x, left_edges[1] - y - cap.height)
    left_pins[0] += block.pins[before:]
    left_right = MARGIN + max([row.width for row in left] + [x + block.size(name) + 1.2 for name, x, _, _ in CAPS])
    return (left_pins, right_pins), (left_edges + [MARGIN], right_edges + [MARGIN]), left_right, right


def build(devices):
    # a trial to learn each channel's tracks, the lanes and the left stack's width
    trial = Block(devices)
    stacks, _, left_right, _ = draw_devices(trial, 0.0, 0.0, ([0.0] * 5, [0.0] * 6))
    channels, lane_nets = assign(stacks)
    heights = ([channel.span() for channel in channels if channel.stack == "left"],
               [channel.span() for channel in channels if channel.stack == "right"])
    lanes_x = left_right + FIELD_GAP
    devices_x = lanes_x + len(spaced(lane_nets)) * LANE_PITCH + FIELD_GAP

    block = Block(devices)
    stacks, edges, _, right_rows = draw_devices(block, lanes_x, devices_x, heights)
    missing = block.missing()
    if missing:
        raise LayoutError(f"not placed: {' '.join(missing)}")
    channels, lane_nets = assign(stacks)
    for channel in channels:
        own = edges[channel.stack == "right"]
        channel.high, channel.low = own[2 * channel.level], own[2 * channel.level + 1]
    lanes = {net: lanes_x + index * LANE_PITCH for index, net in enumerate(spaced(lane_nets)) if net}
    right = devices_x + max(row.width for row in right_rows) + MARGIN

    draw_straps(block, block.pins)
    bridge_x = devices_x - FIELD_GAP + 1.0
    draw_wires(block, channels, lanes, {"left": 0.75, "right": right - 1.0}, left_right + SUPPLY_X, bridge_x)
    area = box(0, 0, right, edges[0][0] + MARGIN)

    # ground and supply ports at the left corners
    Tap().draw(block, 0.5, 0.5)
    block.label("Metal1", "vss", 1.0, 1.0)
    top = area.top
    block.rect("Metal2", box(0.3, top - 1.7, 1.7, top - 0.3))
    block.stacks.append(("vcc", 1.0, snap(top - 1.0)))
    block.label("Metal2", "vcc", 1.0, top - 1.0)
    draw_stacks(block)
    draw_planes(block, area, box(lanes_x - 0.5, MARGIN, bridge_x + 1.3, area.top - MARGIN))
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


def write_png(path, shape):
    width = 1200
    height = int(width * shape.height() / shape.width()) + 40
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
