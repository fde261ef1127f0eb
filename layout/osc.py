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
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "TopMetal1.text": (126, 25),
    "TopMetal2.text": (134, 25),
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
SPINE_X = 8.0
RISER_X = 4.8
SIDES = (("p", -1), ("n", 1))

# Coils land on the left (p) and right (n) edges: each base port, and its own
# vbb landing 10.5 um under it.
EDGE = 53.0
LANDING_DROP = 10.5
VSS_COLUMN = 50.0
VBB_RISER = 50.7
VTAIL_RISER = 37.6
COLLECTOR_RISER = 26.0
VCC_STRIP = 4.5

MIRROR_Y = 2  # rotation code that, with the mirror flag, maps x to -x
R90, R270 = 1, 3

CHANNEL = ["vss", "trimin0", "trimin1", "mid0", "mid1", "logic",
           "gateb0", "gateb1", "drive0", "drive1", "gate0", "gate1"]
CHANNEL_Y = 31.8
CHANNEL_PITCH = 0.8


def channel_y(net):
    return CHANNEL_Y + CHANNEL.index(net) * CHANNEL_PITCH


class Channel:
    """Metal3 tracks between the trim bank and the logic, one a net, reached by Metal2 drops."""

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

    # vtail up the right side to the top edge, where the bias line comes in
    y = sum(vtail_bus(TAIL_ROWS[0])) / 2
    block.via("Metal2", "Metal4", VTAIL_RISER, y, 1, 2)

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


def bottom_bus(block):
    size = block.size("xce_p")
    return CAP_Y - size - 5.9, CAP_Y - size - 4.7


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
    block.rect("Metal5", -0.5, CAP_Y - size - 0.6, 0.5, CAP_Y + 0.6)
    for side, sign in SIDES:
        x = sign * RISER_X
        block.via("Metal3", "Metal5", x, TRACK["emit" + side], 3, 3)
        block.rect("Metal5", x - 1.0, CAP_Y + 2.1, x + 1.0, TRACK["emitp"] + 0.5)
        block.via("Metal5", "TopMetal1", x, CAP_Y + 2.1, 2, 2, 2, 2)
        block.rect("TopMetal1", x - 1.05, CAP_Y - 0.9, x + 1.05, CAP_Y + 2.1)

    # emitmid to VSS
    width = block.size("xrcm")
    low = CAP_Y - size
    block.device("xrcm", -width / 2, low - 2.9)
    bottom, top = block.ends("xrcm")
    block.rect("Metal1", top.left, top.bottom, top.right, low - 1.2)
    block.rect("Metal5", -width / 2 + 0.2, low - 2.0, width / 2 - 0.2, low - 0.6)
    for x in (-8.0, -4.5, 4.5, 8.0):
        block.via("Metal1", "Metal5", x, low - 1.65, 3, 2)
    block.rect("Metal1", bottom.left, bottom_bus(block)[0] + 0.1, bottom.right, bottom.top)

    # base spines to the trim bank
    # Both start at the lower bus, so each crosses the other side's bus once.
    for side, sign in SIDES:
        block.via("TopMetal1", "TopMetal2", sign * SPINE_X, BASE_BUS[side], 1, 1)
        block.rect("TopMetal2", sign * (SPINE_X - 1.0), BASE_BUS["n"] - 1.0, sign * (SPINE_X + 1.0), TOP_SPINE)


def draw_coil_ports(block):
    """Base ports and vbb landings on the block's left (p) and right (n) edges."""
    for side, sign in SIDES:
        bus = BASE_BUS[side]
        hbar(block, "TopMetal1", sign * 39.0, sign * EDGE, bus, 1.64)
        block.label("TopMetal1", sign * (EDGE - 0.8), bus, "base" + side)

        # vbb decoupling under each landing, its bottom plate on the VSS column
        name = f"xcvbb_{side}"
        width, length = block.size(name, "w"), block.size(name, "l")
        landing = bus - LANDING_DROP
        x = -EDGE + 0.6 if sign < 0 else EDGE - 0.6 - width
        block.device(name, x, landing + 0.81 - length)
        hbar(block, "TopMetal1", sign * (EDGE - 1.0), sign * EDGE, landing, 1.64)
        block.label("TopMetal1", sign * (EDGE - 0.8), landing, "vbb")
        for y in (landing - 8.0, landing - length + 8.0):
            block.via("Metal2", "Metal5", sign * VSS_COLUMN, y, 2, 3)

        # vbb riser to the top edge, where the bias comes in
        block.via("TopMetal1", "TopMetal2", sign * VBB_RISER, landing - 2.5, 1, 1)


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

    # VCC rail between the loads, up to the decoupling capacitor on TopMetal2
    # between the base spines
    rail = LOAD_Y + 1.0
    block.rect("Metal1", -10.58, LOAD_Y + 0.63, 10.58, LOAD_Y + 1.4)
    for sign in (-1, 1):
        block.via("Metal1", "TopMetal2", sign * 3.5, rail, 2, 2, 1, 1)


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


def draw_columns(block, channel, top):
    """VSS columns at both edges, the bottom bus between them, and the collectors down to the bottom edge."""
    low, high = bottom_bus(block)
    for sign in (-1, 1):
        vbar(block, "Metal2", sign * VSS_COLUMN, low, top, 1.0)
        channel.taps["vss"].append(sign * VSS_COLUMN)
        block.via("Metal2", "Metal3", sign * VSS_COLUMN, channel_y("vss"), 1, 1)
    block.rect("Metal1", -VSS_COLUMN - 0.5, low, VSS_COLUMN + 0.5, high)
    block.rect("Metal2", -VSS_COLUMN - 0.5, low, VSS_COLUMN + 0.5, high)
    for x in (-45.0, -30.0, -8.0, 8.0, 30.0, 45.0):
        block.via("Metal1", "Metal2", x, (low + high) / 2, 3, 2)
    for x in (-40.0, -24.0, 20.0, 36.0):
        block.tap(x, low + 0.1, width=2)
    vbar(block, "Metal2", 0.0, low, TRIM_Y + 0.12, 1.0)

    # collectors on Metal4, past the tails and emitter capacitors to the bottom edge
    bottom = low - 1.8
    for side, sign in SIDES:
        x = sign * COLLECTOR_RISER
        block.via("Metal3", "Metal4", x, TRACK["col" + side], 2, 2)
        vbar(block, "Metal4", x, bottom, TRACK["col" + side] + 0.3, 1.0)
        block.via("Metal2", "Metal4", x, bottom + 0.4, 2, 2)
        block.label("Metal2", x, bottom + 0.4, "col" + side)


# Trim logic band over the channel, three inverters a bit: x, input and output nets
LOGIC_Y = 44.5
INVERTERS = [("0a", -12.0, "trimin0", "ntrim0"), ("0b", -9.0, "ntrim0", "drive0"),
             ("0c", -6.0, "drive0", "gateb0"), ("1a", -3.0, "trimin1", "ntrim1"),
             ("1b", 0.0, "ntrim1", "drive1"), ("1c", 3.0, "drive1", "gateb1")]
PMOS_Y = LOGIC_Y + 4.0
TRIM_CAP_X = 41.5
LOGIC_RAIL = (LOGIC_Y + 8.6, LOGIC_Y + 9.1)
VSS_RAIL = (LOGIC_Y - 1.3, LOGIC_Y - 0.8)


def draw_logic(block, channel, top):
    # inverters, nmos on the VSS rail and pmos under the logic rail
    for tag, x, net_in, net_out in INVERTERS:
        nmos, pmos = f"xminv{tag}_n", f"xminv{tag}_p"
        block.device(nmos, x, LOGIC_Y)
        block.device(pmos, x, PMOS_Y)
        wn = max(r.top for r in block.pins(nmos, "Activ")) - LOGIC_Y
        wp = max(r.top for r in block.pins(pmos, "Activ")) - PMOS_Y
        gate_y = LOGIC_Y + 3.0
        block.rect("GatPoly", x + 0.34, LOGIC_Y + wn + 0.18, x + 0.47, PMOS_Y - 0.18)
        block.rect("GatPoly", x - 0.55, gate_y - 0.15, x + 0.47, gate_y + 0.15)
        block.via("GatPoly", "Metal1", x - 0.4, gate_y, 1, 1)
        block.via("Metal1", "Metal2", x - 0.4, gate_y, 1, 1)
        block.rect("Metal1", x + 0.07, VSS_RAIL[1], x + 0.23, LOGIC_Y)
        block.rect("Metal1", x + 0.07, PMOS_Y + wp, x + 0.23, LOGIC_RAIL[0])
        block.via("Metal1", "Metal2", x + 0.66, LOGIC_Y + wn / 2, 1, 2)
        block.via("Metal1", "Metal2", x + 0.66, PMOS_Y + wp / 2, 1, 2)
        vbar(block, "Metal2", x + 0.66, LOGIC_Y + wn / 2, PMOS_Y + wp / 2, 0.2)
        if net_out in CHANNEL:
            channel.drop(net_out, x + 0.66, LOGIC_Y + wn / 2, 0.2)
        if tag.endswith("a"):
            channel.drop(net_in, x - 0.4, gate_y, 0.2)
        else:
            hbar(block, "Metal2", x - 3.0 + 0.66, x - 0.4, gate_y, 0.2)
        # named so that benches can read the trim logic on the extracted netlist
        block.label("Metal2", x + 0.66, (LOGIC_Y + wn / 2 + PMOS_Y + wp / 2) / 2, net_out)

    left, right = INVERTERS[0][1] - 1.5, INVERTERS[-1][1] + 2.3
    block.rect("Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    block.rect("Metal1", left + 0.5, LOGIC_RAIL[0], right - 0.5, LOGIC_RAIL[1])
    block.rect("NWell", left + 0.8, PMOS_Y - 0.31, right - 1.3, LOGIC_Y + 10.9)
    block.insert(block.pcell("ntap1", {"w": "1u", "l": "1u"}), -4.5, LOGIC_Y + 9.5)
    block.rect("Metal1", -4.42, LOGIC_Y + 9.0, -3.58, LOGIC_Y + 9.6)
    block.tap(right - 0.8, LOGIC_Y - 1.6)
    block.via("Metal1", "Metal2", left + 0.2, sum(VSS_RAIL) / 2, 1, 1)
    channel.drop("vss", left + 0.2, sum(VSS_RAIL) / 2, 0.2)
    block.via("Metal1", "Metal2", right - 0.5, sum(LOGIC_RAIL) / 2, 1, 1)
    channel.drop("logic", right - 0.5, sum(LOGIC_RAIL) / 2, 0.2)
    block.label("Metal2", right - 0.5, sum(LOGIC_RAIL) / 2, "logic")

    # input gate capacitors either side of the band, bottom plates on the VSS columns
    for bit, sign in ((0, -1), (1, 1)):
        name = f"xctrim{bit}"
        size = block.size(name)
        x = sign * TRIM_CAP_X - size / 2
        y = LOGIC_Y + 1.0
        block.device(name, x, y)
        tab_x = sign * TRIM_CAP_X
        block.rect("TopMetal1", tab_x - 1.0, y - 1.9, tab_x + 1.0, y + 1.0)
        block.via("Metal2", "TopMetal1", tab_x, y - 1.9, 2, 2, 1, 1)
        channel.drop(f"trimin{bit}", tab_x, y - 1.9)
        bar = y + size / 2
        block.rect("Metal5", sign * VSS_COLUMN, bar - 1.0, sign * (TRIM_CAP_X + size / 2), bar + 1.0)
        block.via("Metal2", "Metal5", sign * VSS_COLUMN, bar, 2, 3)

    # short resistors, one column each: gate filters and the logic rail feed
    x = right + 1.0
    for name, net_low, net_high in (("xrgate0", "drive0", "gate0"), ("xrgate1", "drive1", "gate1"),
                                    ("xrlogic", "vlogic", "logic")):
        width = block.size(name)
        block.device(name, x, LOGIC_Y)
        low, high = block.ends(name)
        block.rect("Metal1", low.left, low.bottom, x + width + 0.7, low.top)
        block.via("Metal1", "Metal2", x + width + 0.55, low.center().y, 1, 1)
        if net_low == "vlogic":
            vbar(block, "Metal2", x + width + 0.55, low.center().y, top, 0.3)
            block.label("Metal2", x + width + 0.55, top - 0.5, "vlogic")
        else:
            channel.drop(net_low, x + width + 0.55, low.center().y)
        channel.pin_drop(net_high, high)
        x += width + 2.0


# Long resistors in rows over the logic band, all ends at the block's sides
ROW_Y = 57.5
ROW_PITCH = 1.35
ROW_END = 48.3
PULL_ROWS = 16
LANES = {"trimin": 46.8, "gateb": 47.8, "mid": 45.8}


def row_y(row):
    return ROW_Y + row * ROW_PITCH


def place_row(block, name, left, row):
    """A resistor along a row, its left contact centred at x = left; returns its two contacts."""
    block.device(name, left + 0.28, row_y(row) + 0.25, R270)
    return block.ends(name, "x")


def jumper(block, x, row):
    """Metal1 between the contacts of two neighbouring rows."""
    vbar(block, "Metal1", x, row_y(row), row_y(row + 1), 0.3)


def stub(block, contact, x):
    """Metal1 from a contact along its row to x, with a via up to Metal2 there."""
    y = contact.center().y
    block.rect("Metal1", min(x, contact.center().x) - 0.2, y - 0.15, max(x, contact.center().x) + 0.2, y + 0.15)
    block.via("Metal1", "Metal2", x, y, 1, 1, stretch="y")


def lane(block, channel, net, contact, x):
    """A contact stubbed across to its own lane and dropped to the channel."""
    stub(block, contact, x)
    channel.drop(net, x, contact.center().y)


def to_vss(block, contact, sign):
    y = contact.center().y
    block.rect("Metal1", min(contact.center().x, sign * VSS_COLUMN) - 0.2, y - 0.15,
               max(contact.center().x, sign * VSS_COLUMN) + 0.2, y + 0.15)
    block.via("Metal1", "Metal2", sign * VSS_COLUMN, y, 2, 1)


def start_of(block, name, sign):
    contacts = block.ends(name, "x")
    return contacts[0] if sign < 0 else contacts[1]


def draw_bank(block, channel, top):
    # input resistors, pins inward and trimin at the sides
    for bit, sign in ((0, -1), (1, 1)):
        name = f"xrtrimin{bit}"
        length = block.size(name, "l")
        left = -ROW_END if sign < 0 else ROW_END - length - 0.56
        contacts = place_row(block, name, left, 0)
        outer, inner = contacts if sign < 0 else contacts[::-1]
        lane(block, channel, f"trimin{bit}", outer, sign * LANES["trimin"])
        vbar(block, "Metal2", inner.center().x, inner.center().y, top, 0.3)
        block.via("Metal1", "Metal2", inner.center().x, inner.center().y, 1, 1, stretch="y")
        block.label("Metal2", inner.center().x, top - 0.5, f"trim{bit}")

    # pull-down chains, straight segments joined at alternate ends
    # Bit 0 climbs from the left end of row 1 and bit 1 from the right end of
    # row 17, where its lane comes up from the channel. Each ends on a VSS column.
    for bit, first, sign in ((0, 1, -1), (1, 1 + PULL_ROWS, 1)):
        for k in range(PULL_ROWS):
            row = first + k
            left, right = place_row(block, f"xrpull{bit}_{k + 1}", -ROW_END, row)
            start, end = (left, right) if (k % 2 == 0) == (sign < 0) else (right, left)
            if k < PULL_ROWS - 1:
                jumper(block, end.center().x, row)
            else:
                to_vss(block, end, -1 if end.center().x < 0 else 1)
        if bit == 0:
            jumper(block, -ROW_END, 0)
        else:
            stub(block, start_of(block, "xrpull1_1", sign), sign * LANES["trimin"])
            vbar(block, "Metal2", sign * LANES["trimin"], row_y(0), row_y(first), 0.3)

    # switch bias dividers: gateb to mid to VSS, mid to the channel
    row = 1 + 2 * PULL_ROWS
    for bit, sign in ((0, -1), (1, 1)):
        high, low = f"xrdiv{bit}_h", f"xrdiv{bit}_l"
        length = block.size(high, "l")
        contacts = place_row(block, high, -ROW_END if sign < 0 else ROW_END - length - 0.56, row)
        outer, inner = contacts if sign < 0 else contacts[::-1]
        lane(block, channel, f"gateb{bit}", outer, sign * LANES["gateb"])
        middle = inner.center().x
        length = block.size(low, "l")
        contacts = place_row(block, low, middle - length - 0.56 if sign < 0 else middle, row + 1)
        outer, inner = contacts if sign < 0 else contacts[::-1]
        jumper(block, middle, row)
        to_vss(block, outer, sign)
        block.via("Metal1", "Metal2", middle, inner.center().y, 1, 1, stretch="y")
        channel.drop(f"mid{bit}", middle, inner.center().y)

    # mid to the logic rail, each from its own side
    row += 2
    for bit, sign in ((0, -1), (1, 1)):
        name = f"xrdiv{bit}_x"
        length = block.size(name, "l")
        contacts = place_row(block, name, -ROW_END if sign < 0 else ROW_END - length - 0.56, row + bit)
        outer, inner = contacts if sign < 0 else contacts[::-1]
        lane(block, channel, f"mid{bit}", outer, sign * LANES["mid"])
        block.via("Metal1", "Metal2", inner.center().x, inner.center().y, 1, 1, stretch="y")
        channel.drop("logic", inner.center().x, inner.center().y)

    # logic rail bleed, from the inner end of bit 1's divider
    name = "xrbleed"
    inner = sorted(block.pins("xrdiv1_x"), key=lambda box: box.center().x)[0]
    left, right = place_row(block, name, inner.center().x, row + 2)
    jumper(block, inner.center().x, row + 1)
    to_vss(block, right, 1)


def draw_capacitors(block, channel, top):
    # VCC decoupling on the axis, fed by the TopMetal2 strip from the loads
    name = "xcvcc"
    size = block.size(name)
    y0 = row_y(2)
    block.device(name, -size / 2, y0)
    block.rect("TopMetal2", -VCC_STRIP, LOAD_Y, VCC_STRIP, y0 + 3.0)
    block.via("TopMetal1", "TopMetal2", 0.0, y0 + 2.0, 1, 1)
    block.rect("TopMetal1", -1.0, y0 + size - 1.0, 1.0, top)
    block.label("TopMetal1", 0.0, top - 0.8, "vcc")

    # gate filters either side, the logic rail's capacitor over bit 0's
    # Top plates reach the channel through a TopMetal1 tab and a via stack
    # clear of the bottom plate.
    small = block.size("xcgate0")
    placed = {"xcgate0": (-size / 2 - 9.0 - small, y0), "xcgate1": (size / 2 + 9.0, y0),
              "xclogic": (-size / 2 - 9.0 - small, y0 + small + 4.5)}
    for name, (x, y) in placed.items():
        block.device(name, x, y)
        net = {"xcgate0": "gate0", "xcgate1": "gate1", "xclogic": "logic"}[name]
        if name == "xclogic":
            tab_x, tab_y = x - 2.5, y + small / 2
            block.rect("TopMetal1", tab_x, tab_y - 1.0, x + 1.0, tab_y + 1.0)
        else:
            tab_x, tab_y = x + small / 2, y - 1.4
            block.rect("TopMetal1", tab_x - 1.0, tab_y, tab_x + 1.0, y + 1.0)
        block.via("Metal2", "TopMetal1", tab_x, tab_y, 2, 2, 1, 1)
        channel.drop(net, tab_x, tab_y)

        # bottom plate out to the nearer VSS column
        sign = -1 if x < 0 else 1
        plate_edge = x - 0.6 if sign < 0 else x + small + 0.6
        bar = y + small - 2.0 if name == "xclogic" else y + 4.0
        block.rect("Metal5", sign * VSS_COLUMN, bar - 1.0, plate_edge - 0.3 * sign, bar + 1.0)
        block.via("Metal2", "Metal5", sign * VSS_COLUMN, bar, 2, 3)

    # VCC capacitor's bottom plate onto its neighbours'
    block.rect("Metal5", -size / 2 - 9.6, y0 + size - 2.5, -size / 2 + 0.5, y0 + size - 1.5)
    block.rect("Metal5", size / 2 - 0.5, y0 + small - 1.5, size / 2 + 9.6, y0 + small - 0.5)


def draw_top(block, top):
    """The vbb risers joined along the top edge, and the remaining labels there."""
    for side, sign in SIDES:
        landing = BASE_BUS[side] - LANDING_DROP
        block.rect("TopMetal2", sign * VBB_RISER - 1.0, landing - 3.5, sign * VBB_RISER + 1.0, top)
    block.rect("TopMetal2", -VBB_RISER - 1.0, top - 2.0, VBB_RISER + 1.0, top)
    block.label("TopMetal2", -40.0, top - 1.0, "vbb")

    vbar(block, "Metal4", VTAIL_RISER, sum(vtail_bus(TAIL_ROWS[0])) / 2, top, 0.8)
    block.via("Metal2", "Metal4", VTAIL_RISER, top - 0.6, 1, 2)
    block.label("Metal2", VTAIL_RISER, top - 0.6, "vtail")
    block.label("Metal2", -VSS_COLUMN, top - 0.5, "vss")


def build(devices):
    block = Block(devices)
    channel = Channel(block)
    top = row_y(2 * PULL_ROWS + 5) + 2.0
    draw_core(block)
    draw_tank(block)
    draw_coil_ports(block)
    draw_loads(block)
    draw_trim(block, channel)
    draw_columns(block, channel, top)
    draw_logic(block, channel, top)
    draw_bank(block, channel, top)
    draw_capacitors(block, channel, top)
    draw_top(block, top)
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
