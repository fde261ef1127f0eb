"""Oscillator block layout on IHP SG13G2, from the kit's PCells."""

import argparse
import os
import re
import sys
import tempfile

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

CELL = "osc"
SCHEMATIC = "circuits/osc.spice"
GDS = "build/gds/osc.gds"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "NWell": (31, 0), "MIM": (36, 0), "PolyRes": (128, 0), "EmWind": (33, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim",
          "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GRID = 0.005
MIN_AREA = 0.16  # um2, above the 0.144 of Metal2 to Metal5 and the 0.09 of Metal1


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_devices(path):
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        devices[words[0]] = {"model": model, "params": params}
    return devices


class Block:
    def __init__(self, devices):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.devices = devices
        self.placed = {}
        self.pcells = {}

    def size(self, name, key="w"):
        return number(self.devices[name]["params"][key]) * 1e6

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"PCell {name} {params} came out empty")
            self.pcells[key] = cell
        return self.pcells[key]

    def insert(self, cell, x, y, rotation=0, mirror=False):
        trans = pya.DTrans(rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def tap(self, x, y, width=None):
        params = {} if width is None else {"w": f"{width}u", "l": "1u"}
        self.insert(self.pcell("ptap1", params), x, y)

    def rect(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, top, x, y, cols=2, rows=2, top_cols=1, top_rows=1, stretch=None):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": cols, "vn_rows": rows,
                  "vt1_columns": top_cols, "vt1_rows": top_rows}
        cell = self.pcell("via_stack", params)
        x, y = snap(x), snap(y)
        self.insert(cell, x, y)

        # pads of small stacks, stretched to the minimum metal area
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
            pad = pya.Region(cell.begin_shapes_rec(self.layers[layer])).bbox().to_dtype(self.layout.dbu)
            if pad.empty() or pad.width() * pad.height() >= MIN_AREA:
                continue
            if stretch == "x" or (stretch is None and pad.width() >= pad.height()):
                half = snap(MIN_AREA / pad.height() / 2 + GRID)
                self.rect(layer, x - half, y + pad.bottom, x + half, y + pad.top)
            else:
                half = snap(MIN_AREA / pad.width() / 2 + GRID)
                self.rect(layer, x + pad.left, y - half, x + pad.right, y + half)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layers[layer + ".text"]).insert(pya.DText(text, snap(x), snap(y)))

    def device(self, name, x, y, rotation=0, mirror=False):
        if name not in self.devices:
            raise KeyError(f"{name} is not in {SCHEMATIC}")
        if name in self.placed:
            raise KeyError(f"{name} placed twice")
        model, values = self.devices[name]["model"], self.devices[name]["params"]
        if model == "npn13G2":
            if int(values["Nx"]) != 1:
                raise ValueError(f"{name}: only Nx=1 cells are drawn")
            params = {"Nx": 1}
        elif model == "rppd":
            params = {"w": values["w"], "l": values["l"], "b": 0}
        elif model == "cap_cmim":
            params = {"w": values["w"], "l": values["l"]}
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = {"w": values["w"], "l": values["l"], "ng": int(values["ng"])}
        else:
            raise ValueError(f"{name}: no PCell for {model}")
        cell = self.pcell(PCELLS[model], params)
        self.check(name, model, values, cell)
        self.placed[name] = (cell, self.insert(cell, x, y, rotation, mirror))

    def check(self, name, model, values, cell):
        """Each PCell must carry the drawn size of its schematic device."""
        def box(layer):
            return pya.Region(cell.begin_shapes_rec(self.layers[layer])).bbox().to_dtype(self.layout.dbu)

        def near(a, b):
            return abs(a - b) < 1e-3

        if model == "npn13G2":
            ok = not box("EmWind").empty()
        elif model in ("rppd", "cap_cmim"):
            body = box("PolyRes" if model == "rppd" else "MIM")
            ok = near(body.width(), self.size(name, "w")) and near(body.height(), self.size(name, "l"))
        else:
            fingers = pya.Region(cell.begin_shapes_rec(self.layers["GatPoly"])).merged().count()
            ok = (fingers == int(values["ng"])
                  and near(box("Activ").height(), self.size(name, "w") / int(values["ng"])))
        if not ok:
            raise RuntimeError(f"{name}: PCell does not match {values}")

    def pins(self, name, layer="Metal1"):
        """Merged shapes of one layer of a placed device, in block coordinates."""
        cell, trans = self.placed[name]
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return [poly.bbox().to_dtype(self.layout.dbu).transformed(trans) for poly in region.each()]

    def ends(self, name, axis="y"):
        """The two Metal1 terminals of a resistor, low end first."""
        if axis == "y":
            return sorted(self.pins(name), key=lambda box: box.center().y)
        return sorted(self.pins(name), key=lambda box: box.center().x)

    def missing(self):
        return sorted(set(self.devices) - set(self.placed))


def hbar(block, layer, x1, x2, y, width):
    block.rect(layer, x1, y - width / 2, x2, y + width / 2)


def vbar(block, layer, x, y1, y2, width):
    block.rect(layer, x - width / 2, y1, x + width / 2, y2)


# Floorplan, in um. The differential axis is x = 0 with the p side on the left.
PITCH = 6.3
ORDER = "pnnppnnppnnp"
TAIL_ROWS = (-11.0, -22.2)
TRACK = {"colp": 6.3, "coln": 7.9, "emitp": 0.27, "emitn": -4.6}
TRACK_WIDTH = 1.0
BASE_BUS = {"p": 3.75, "n": -6.75}
LOAD_Y = 9.8
TRIM_Y = 12.8
TOP_SPINE = TRIM_Y + 13.2
CAP_Y = -30.8
BOTTOM_BUS = (CAP_Y - 27.4, CAP_Y - 26.2)
SPINE_X = 8.0
RISER_X = 4.8
SIDES = (("p", -1), ("n", 1))

MIRROR_Y = 2  # rotation code that, with the mirror flag, maps x to -x
R90, R270 = 1, 3

CHANNEL = ["vss", "trimin0", "trimin1", "mid0", "mid1", "logic",
           "gateb0", "gateb1", "drive0", "drive1", "gate0", "gate1"]
CHANNEL_Y = 31.8
CHANNEL_PITCH = 0.8


def channel_y(net):
    return CHANNEL_Y + CHANNEL.index(net) * CHANNEL_PITCH


class Channel:
    """Metal3 tracks above the block, one a net, reached by Metal2 drops at given places."""

    def __init__(self, block):
        self.block = block
        self.taps = {net: [] for net in CHANNEL}

    def drop(self, net, x, y, width=0.3):
        track = channel_y(net)
        vbar(self.block, "Metal2", x, min(y, track), max(y, track), width)
        self.block.via("Metal2", "Metal3", x, track, 1, 1, stretch="y")
        self.taps[net].append(x)

    def pin_drop(self, net, box):
        x, y = box.center().x, box.center().y
        if box.width() < box.height():
            self.block.via("Metal1", "Metal2", x, y, 1, 2, stretch="y")
        else:
            self.block.via("Metal1", "Metal2", x, y, 2, 1, stretch="x")
        self.drop(net, x, y)

    def draw(self):
        for net, xs in self.taps.items():
            if xs:
                hbar(self.block, "Metal3", min(xs) - 0.3, max(xs) + 0.3, channel_y(net), 0.3)


def vtail_bus(row):
    return row - 4.3, row - 3.5


def vss_bus(row):
    return row - 7.0, row - 5.73


def draw_core(block):
    count = {"p": 0, "n": 0}
    for column, side in enumerate(ORDER):
        x = (column - 5.5) * PITCH
        count[side] += 1
        block.device(f"xq{side}{count[side]}", x, 0.0)

        # collector
        track = TRACK["col" + side]
        block.rect("Metal1", x - 0.925, 1.01, x + 0.925, 2.0)
        block.via("Metal1", "Metal2", x, 1.6, 3, 1)
        vbar(block, "Metal2", x, 1.3, track + 0.5, 0.6)
        block.via("Metal2", "Metal3", x, track, 3, 2)

        # emitter to the upper tail collector
        upper = TAIL_ROWS[0]
        vbar(block, "Metal2", x, upper + 1.4, -0.5, 0.6)
        block.via("Metal2", "Metal3", x, TRACK["emit" + side], 3, 2)

        # base, on a Metal5 jog of equal length up (p) or down (n) to its bus
        # The two cells next to the axis take their via on the inner side to
        # leave room for the spines of the trim bank.
        toward_axis = column in (5, 6)
        outward = -1 if x < 0 else 1
        step = 1.4 * (-outward if toward_axis else outward)
        base_x = x + step
        block.rect("Metal1", x + 0.5 * step, -2.12, base_x + 0.25 * step, -1.02)
        block.via("Metal1", "Metal5", base_x, -1.6, 2, 3)
        bus = BASE_BUS[side]
        vbar(block, "Metal5", base_x, min(bus, -1.6) - 0.3, max(bus, -1.6) + 0.3, 0.7)
        block.via("Metal5", "TopMetal1", base_x, bus, 1, 1)

        # two tail cells under each core cell, the lower one reached on Metal3
        for row, number in zip(TAIL_ROWS, (count[side], count[side] + 6)):
            tail, resistor = f"xqt{side}{number}", f"xret{side}{number}"
            block.device(tail, x, row)
            width = block.size(resistor)
            block.device(resistor, x - width / 2, row - 5.6)
            block.rect("Metal1", x - 0.925, row + 1.01, x + 0.925, row + 2.0)
            block.via("Metal1", "Metal3", x, row + 1.55, 3, 2)
            block.rect("Metal1", x - 1.8, vtail_bus(row)[1], x + 1.8, row - 1.02)
            y = block.ends(resistor)[1].center().y
            block.via("Metal1", "Metal2", x, y, 2 if width < 1.5 else 3, 1)
            vbar(block, "Metal2", x, y, row, 1.0)
            # named so that benches can read each tail's VCE on the extracted netlist
            block.label("Metal2", x, (y + row) / 2, f"et{side}{number}")
        vbar(block, "Metal3", x, TAIL_ROWS[1] + 1.3, upper + 1.8, 0.8)

    # vtail and VSS buses of both tail rows
    # The vtail buses join on Metal2 at both ends and the VSS buses on the
    # axis spine, to keep the rows mirror-symmetric.
    span = 6 * PITCH + 0.4
    for row in TAIL_ROWS:
        low, high = vtail_bus(row)
        block.rect("Metal1", -span, low, span, high)
        low, high = vss_bus(row)
        block.rect("Metal1", -span, low, span, high)
        for gap in range(-5, 6):
            block.tap(gap * PITCH - 0.39, low + 0.1)
        block.via("Metal1", "Metal2", 0.0, (low + high) / 2, 3, 2)
        for sign in (-1, 1):
            block.via("Metal1", "Metal2", sign * (span - 0.6), sum(vtail_bus(row)) / 2, 2, 2)
    for sign in (-1, 1):
        vbar(block, "Metal2", sign * (span - 0.6), vtail_bus(TAIL_ROWS[1])[0], vtail_bus(TAIL_ROWS[0])[1], 0.8)
    block.label("Metal1", -20.0, sum(vtail_bus(TAIL_ROWS[0])) / 2, "vtail")
    block.label("Metal1", -20.0, sum(vss_bus(TAIL_ROWS[0])) / 2, "vss")

    # collector and emitter buses on Metal3, base buses on TopMetal1
    # The base buses sit 8.5 um apart, beyond the 8 um side halo of the
    # extraction, because base-to-base capacitance costs the most frequency.
    end = 6 * PITCH - 2.3
    for net in ("colp", "coln"):
        hbar(block, "Metal3", -end, end, TRACK[net], TRACK_WIDTH)
    hbar(block, "Metal3", -38.9, end, TRACK["emitp"], TRACK_WIDTH)
    hbar(block, "Metal3", -end, 38.9, TRACK["emitn"], TRACK_WIDTH)
    hbar(block, "TopMetal1", -39.6, 37.0, BASE_BUS["p"], 1.64)
    hbar(block, "TopMetal1", -37.0, 39.6, BASE_BUS["n"], 1.64)
    block.label("Metal2", -10.85, -1.6, "basep")
    block.label("Metal2", 1.75, -1.6, "basen")


def draw_tank(block):
    # base-emitter capacitors at the bus ends
    for side, sign in SIDES:
        name = f"xcbe_{side}"
        size = block.size(name)
        block.device(name, sign * (39.0 + size / 2) - size / 2, BASE_BUS[side] - size / 2)
        emit = TRACK["emit" + side]
        block.via("Metal3", "Metal5", sign * 38.7, emit, 1, 3)
        block.rect("Metal5", sign * 39.5, emit - 0.45, sign * 38.55, max(emit + 0.45, 0.0) if sign < 0 else emit + 0.45)

    # emitter capacitors on the axis, bottom plates joined as emitmid
    size = block.size("xce_p")
    block.device("xce_p", -0.8 - size, CAP_Y - size)
    block.device("xce_n", 0.8, CAP_Y - size)
    block.rect("Metal5", -0.5, CAP_Y - 22.1, 0.5, CAP_Y + 0.6)
    for side, sign in SIDES:
        x = sign * RISER_X
        block.via("Metal3", "Metal5", x, TRACK["emit" + side], 3, 3)
        block.rect("Metal5", x - 1.0, CAP_Y + 2.1, x + 1.0, TRACK["emitp"] + 0.5)
        block.via("Metal5", "TopMetal1", x, CAP_Y + 2.1, 2, 2, 2, 2)
        block.rect("TopMetal1", x - 1.05, CAP_Y - 0.9, x + 1.05, CAP_Y + 2.1)

    # emitmid to VSS
    width = block.size("xrcm")
    block.device("xrcm", -width / 2, CAP_Y - 24.4)
    bottom, top = block.ends("xrcm")
    block.rect("Metal1", top.left, top.bottom, top.right, CAP_Y - 22.7)
    block.rect("Metal5", -width / 2 + 0.2, CAP_Y - 23.5, width / 2 - 0.2, CAP_Y - 22.1)
    for x in (-8.0, -4.5, 4.5, 8.0):
        block.via("Metal1", "Metal5", x, CAP_Y - 23.15, 3, 2)
    block.rect("Metal1", bottom.left, BOTTOM_BUS[0] + 0.1, bottom.right, bottom.top)

    # base spines to the trim bank
    # Both start at the lower bus, so each crosses the other side's bus once.
    for side, sign in SIDES:
        block.via("TopMetal1", "TopMetal2", sign * SPINE_X, BASE_BUS[side], 1, 1)
        block.rect("TopMetal2", sign * (SPINE_X - 1.0), BASE_BUS["n"] - 1.0, sign * (SPINE_X + 1.0), TOP_SPINE)


def draw_loads(block):
    for side, sign in SIDES:
        name = f"xrload_{side}"
        width = block.size(name)
        block.device(name, -0.6 - width if sign < 0 else 0.6, LOAD_Y)
        pin = block.ends(name)[0]
        for x in (1.6 * sign, 6.3 * sign):
            block.via("Metal2", "Metal3", x, TRACK["col" + side], 1, 2)
            vbar(block, "Metal2", x, TRACK["col" + side], pin.center().y, 0.6)
            block.via("Metal1", "Metal2", x, pin.center().y, 2, 1)
        block.label("Metal2", sign * 6.3, TRACK["coln"] + 0.9, "col" + side)

    # VCC rail between the loads, on to the decoupling capacitor
    rail = LOAD_Y + 1.0
    block.rect("Metal1", -10.58, LOAD_Y + 0.63, 12.8, LOAD_Y + 1.4)
    block.label("Metal1", -5.0, rail, "vcc")
    block.via("Metal1", "Metal3", 12.2, rail, 2, 2)
    hbar(block, "Metal3", 12.2, 55.0, rail, 0.8)
    block.via("Metal3", "TopMetal1", 55.0, rail, 3, 3, 2, 2)
    block.rect("TopMetal1", 55.0, rail - 1.05, 58.0, rail + 1.05)


def draw_trim(block, channel):
    y0 = TRIM_Y

    # base capacitors under the spines, contacted from TopMetal2
    for side, sign in SIDES:
        for name, y in ((f"xcbb_{side}", 1.0), (f"xct0_{side}", 5.0), (f"xct1_{side}", 10.6)):
            size = block.size(name)
            block.device(name, sign * SPINE_X - size / 2, y0 + y)
            block.via("TopMetal1", "TopMetal2", sign * SPINE_X, y0 + y + size / 2, 1, 1)
    bottom_plate = {name: block.pins(name, "Metal5")[0] for name in ("xct0_n", "xct1_n", "xct0_p", "xct1_p")}

    # basemid to VSS
    block.device("xrbm", -0.5, y0 + 0.4)
    bottom, top = block.ends("xrbm")
    block.via("Metal1", "Metal2", 0.0, bottom.center().y, 2, 1)
    block.tap(-2.3, y0 - 0.27)
    block.rect("Metal1", -2.16, bottom.bottom, bottom.left, bottom.top)
    block.via("Metal1", "Metal5", 0.0, top.center().y, 2, 1)
    block.rect("Metal5", -6.3, y0 + 1.2, 6.3, y0 + 2.4)

    # switch halves, mirrored about the axis
    # The outer strips of each half are its source, as the schematic's as and ad have it.
    for bit, y in ((0, y0 + 5.6), (1, y0 + 11.6)):
        a, b = f"xmsw{bit}a", f"xmsw{bit}b"
        block.device(a, 0.9, y)
        block.device(b, -0.9, y, MIRROR_Y, True)
        strips_a = sorted(block.pins(a), key=lambda box: box.center().x)
        strips_b = sorted(block.pins(b), key=lambda box: -box.center().x)
        p_strips = strips_a[1::2] + strips_b[0::2]
        n_strips = strips_a[0::2] + strips_b[1::2]
        via_y = y + 0.35
        p_bar, n_bar = y - 0.7, y - 1.4

        # sw_p on Metal2 to the left plate, sw_n on Metal3 to the right
        for strip in p_strips:
            block.via("Metal1", "Metal2", strip.center().x, via_y, 1, 2)
            vbar(block, "Metal2", strip.center().x, p_bar - 0.2, via_y, 0.2)
        for strip in n_strips:
            block.via("Metal1", "Metal3", strip.center().x, via_y, 1, 2)
            vbar(block, "Metal3", strip.center().x, n_bar - 0.2, via_y, 0.2)
        reach = 5.0 if bit == 0 else 4.3
        hbar(block, "Metal2", -reach - 0.3, max(r.right for r in p_strips), p_bar, 0.4)
        hbar(block, "Metal3", min(r.left for r in n_strips), reach + 0.3, n_bar, 0.4)
        block.via("Metal2", "Metal5", -reach, p_bar, 2, 1)
        block.via("Metal3", "Metal5", reach, n_bar, 2, 1)
        left, right = bottom_plate[f"xct{bit}_p"], bottom_plate[f"xct{bit}_n"]
        block.rect("Metal5", left.right - 0.2, p_bar - 0.3, -reach + 0.3, p_bar + 0.3)
        block.rect("Metal5", reach - 0.3, n_bar - 0.3, right.left + 0.2, n_bar + 0.3)

        # gate bar across both halves, contacted on the axis
        fingers = block.pins(a, "GatPoly") + block.pins(b, "GatPoly")
        gate_y = max(f.top for f in fingers) + 0.15
        block.rect("GatPoly", min(f.left for f in fingers), gate_y - 0.15, max(f.right for f in fingers), gate_y + 0.15)
        block.via("GatPoly", "Metal1", 0.0, gate_y, 1, 1)
        drop_x = 13.5 + bit
        hbar(block, "Metal1", 0.0, drop_x, gate_y, 0.16)
        block.via("Metal1", "Metal2", drop_x, gate_y, 2, 2)
        channel.drop(f"gate{bit}", drop_x, gate_y)

    # switch bias resistors, outward from the trim capacitors
    for bit, y in ((0, y0 + 6.0), (1, y0 + 13.0)):
        for side, sign in SIDES:
            name = f"xrsd{bit}_{side}"
            plate = bottom_plate[f"xct{bit}_{side}"]
            start = max(abs(plate.left), abs(plate.right)) + 1.2
            if sign < 0:
                block.device(name, -start, y, R90)
            else:
                block.device(name, start, y + block.size(name), R270)
            near, far = sorted(block.pins(name), key=lambda box: abs(box.center().x))
            x, yc = near.center().x, near.center().y
            block.via("Metal1", "Metal5", x, yc, 1, 2)
            block.rect("Metal5", x, yc - 0.35, plate.left + 0.2 if sign < 0 else plate.right - 0.2, yc + 0.35)
            channel.pin_drop(f"mid{bit}", far)


def draw_decoupling(block, channel):
    block.device("xcvcc", 57.2, -11.0)
    block.device("xcvbb", 57.2, -45.0)
    block.via("Metal2", "TopMetal1", 55.0, -30.0, 3, 3, 2, 2)
    block.rect("TopMetal1", 55.0, -31.05, 58.0, -28.95)
    block.label("Metal2", 55.0, -30.0, "vbb")

    # VSS column between the decoupling and logic capacitors
    column = 89.7
    vbar(block, "Metal2", column, BOTTOM_BUS[0], channel_y("vss"), 1.2)
    channel.taps["vss"].append(column)
    block.via("Metal2", "Metal3", column, channel_y("vss"), 1, 1)
    for y in (1.0, -30.0):
        block.rect("Metal5", 87.5, y - 1.0, 90.3, y + 1.0)
        block.via("Metal2", "Metal5", column, y, 3, 3)

    for name, y, drop_x, net in (("xclogic", -45.0, 105.9, "logic"),
                                 ("xcgate0", -29.0, 107.1, "gate0"),
                                 ("xcgate1", -13.0, 108.3, "gate1")):
        block.device(name, 92.2, y)
        middle = y + block.size(name) / 2
        block.rect("Metal5", column, middle - 1.0, 92.0, middle + 1.0)
        block.via("Metal2", "Metal5", column, middle, 3, 3)
        plate = block.pins(name, "TopMetal1")[0]
        block.rect("TopMetal1", plate.right - 1.0, middle - 1.05, drop_x, middle + 1.05)
        block.via("Metal2", "TopMetal1", drop_x, middle, 3, 3, 2, 2)
        channel.drop(net, drop_x, middle)

    # bottom VSS bus, tied to the axis spine and the column
    block.rect("Metal1", -12.0, BOTTOM_BUS[0], 90.3, BOTTOM_BUS[1])
    block.rect("Metal2", -12.0, BOTTOM_BUS[0], 90.3, BOTTOM_BUS[1])
    for x in (-8.0, 6.0, 30.0, 60.0, 86.0):
        block.via("Metal1", "Metal2", x, sum(BOTTOM_BUS) / 2, 3, 2)
    for x in (-11.0, 20.0, 45.0, 75.0):
        block.tap(x, BOTTOM_BUS[0] + 0.1, width=2)
    vbar(block, "Metal2", 0.0, BOTTOM_BUS[0], TRIM_Y + 0.12, 1.0)


INVERTERS = [("0a", 111.5, "trimin0", "gateb0"), ("0b", 114.5, "gateb0", "drive0"),
             ("1a", 117.5, "trimin1", "gateb1"), ("1b", 120.5, "gateb1", "drive1")]
PMOS_Y = 4.0
LOGIC_RAIL = (8.6, 9.1)
VSS_RAIL = (-1.3, -0.8)


def draw_logic(block, channel):
    # inverters, nmos on the VSS rail and pmos under the logic rail
    for tag, x, net_in, net_out in INVERTERS:
        nmos, pmos = f"xminv{tag}_n", f"xminv{tag}_p"
        block.device(nmos, x, 0.0)
        block.device(pmos, x, PMOS_Y)
        wn = max(r.top for r in block.pins(nmos, "Activ"))
        wp = max(r.top for r in block.pins(pmos, "Activ")) - PMOS_Y
        block.rect("GatPoly", x + 0.34, wn + 0.18, x + 0.47, PMOS_Y - 0.18)
        block.rect("GatPoly", x - 0.55, 2.85, x + 0.47, 3.15)
        block.via("GatPoly", "Metal1", x - 0.4, 3.0, 1, 1)
        block.via("Metal1", "Metal2", x - 0.4, 3.0, 1, 1)
        block.rect("Metal1", x + 0.07, VSS_RAIL[1], x + 0.23, 0.0)
        block.rect("Metal1", x + 0.07, PMOS_Y + wp, x + 0.23, LOGIC_RAIL[0])
        block.via("Metal1", "Metal2", x + 0.66, wn / 2, 1, 2)
        block.via("Metal1", "Metal2", x + 0.66, PMOS_Y + wp / 2, 1, 2)
        vbar(block, "Metal2", x + 0.66, wn / 2, PMOS_Y + wp / 2, 0.2)
        channel.drop(net_out, x + 0.66, PMOS_Y + wp / 2, 0.2)
        if tag.endswith("a"):
            channel.drop(net_in, x - 0.4, 3.0, 0.2)
        else:
            hbar(block, "Metal2", x - 3.0 + 0.66, x - 0.4, 3.0, 0.2)

    block.rect("Metal1", 110.0, VSS_RAIL[0], 123.3, VSS_RAIL[1])
    block.rect("Metal1", 110.5, LOGIC_RAIL[0], 122.8, LOGIC_RAIL[1])
    block.rect("NWell", 110.8, PMOS_Y - 0.31, 122.0, 10.9)
    block.insert(block.pcell("ntap1", {"w": "1u", "l": "1u"}), 115.0, 9.5)
    block.rect("Metal1", 115.08, 9.0, 115.92, 9.6)
    block.tap(122.5, -1.6)
    block.via("Metal1", "Metal2", 110.2, sum(VSS_RAIL) / 2, 1, 1)
    channel.drop("vss", 110.2, sum(VSS_RAIL) / 2, 0.2)
    block.via("Metal1", "Metal2", 122.5, sum(LOGIC_RAIL) / 2, 1, 1)
    channel.drop("logic", 122.5, sum(LOGIC_RAIL) / 2, 0.2)

    # short resistors, one column each
    resistors = [("xrgate0", "drive0", "gate0"), ("xrgate1", "drive1", "gate1"),
                 ("xrdiv0_h", "gateb0", "mid0"), ("xrdiv1_h", "gateb1", "mid1"),
                 ("xrdiv0_l", "mid0", "vss"), ("xrdiv1_l", "mid1", "vss"),
                 ("xrtrimin0", "trim0", "trimin0"), ("xrtrimin1", "trim1", "trimin1"),
                 ("xrlogic", "vlogic", "logic")]
    x = 124.0
    for name, net_low, net_high in resistors:
        width = block.size(name)
        block.device(name, x, 0.0)
        low, high = block.ends(name)
        if net_low in ("trim0", "trim1", "vlogic"):
            block.label("Metal1", low.center().x, low.center().y, net_low)
        else:
            block.rect("Metal1", low.left, low.bottom, x + width + 0.7, low.top)
            block.via("Metal1", "Metal2", x + width + 0.55, low.center().y, 1, 1)
            channel.drop(net_low, x + width + 0.55, low.center().y)
        channel.pin_drop(net_high, high)
        x += width + 2.0


def draw_bank(block, channel):
    # long resistors above the channel, in rows
    rows = [(42.4, [("xrpull0", -46.7, "vss", "trimin0")]),
            (44.0, [("xrpull1", -45.7, "vss", "trimin1")]),
            (45.6, [("xrdiv0_x", -44.7, "mid0", "logic"), ("xrdiv1_x", 39.0, "mid1", "logic")]),
            (47.2, [("xrbleed", -42.7, "vss", "logic")])]
    for y, resistors in rows:
        for name, x, net_left, net_right in resistors:
            block.device(name, x, y + block.size(name), R270)
            left, right = block.ends(name, "x")
            channel.pin_drop(net_left, left)
            channel.pin_drop(net_right, right)


def build(devices):
    block = Block(devices)
    channel = Channel(block)
    draw_core(block)
    draw_tank(block)
    draw_loads(block)
    draw_trim(block, channel)
    draw_decoupling(block, channel)
    draw_logic(block, channel)
    draw_bank(block, channel)
    channel.draw()
    return block


def captured(function, *args):
    """Run function with file descriptors 1 and 2 caught, where the kit's PCells print errors."""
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


def write_png(path):
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 560)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    options = parser.parse_args()

    block, text, error = captured(build, read_devices(SCHEMATIC))
    sys.stdout.write(text)
    if error is not None:
        sys.exit(f"{CELL} layout: {error}")
    if re.search(r"Traceback|ERROR", text):
        sys.exit(f"{CELL} layout: a PCell reported an error")
    missing = block.missing()
    if missing:
        sys.exit(f"{CELL} layout: not placed: {' '.join(missing)}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    block.layout.write(GDS)
    print(f"wrote {GDS} with {len(block.placed)} devices")
    if options.png:
        write_png(options.png)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
