# Bias block layout on SG13G2 PCells, sized from circuits/bias.spice

import argparse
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

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
          "Activ": (1, 0), "PolyRes": (128, 0), "MIM": (36, 0), "EmWind": (33, 0),
          "Metal1.pin": (8, 2), "Metal2.pin": (10, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim",
          "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GRID = 0.005

# rotation codes of DTrans
R0, R90 = 0, 1


def snap(value):
    return round(value / GRID) * GRID


def read_devices(path, subckt):
    devices, inside, last = {}, False, None
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and last:
                devices[last] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            last = words[0]
            devices[last] = line
    parsed = {}
    for name, line in devices.items():
        words = line.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        parsed[name] = (plain[-1], params)
    return parsed


def microns(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pnum]?)", text)
    if not match:
        raise LayoutError(f"can't read the size {text!r}")
    scale = {"p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


class LayoutError(Exception):
    pass


class Placed:
    def __init__(self, block, cell, trans):
        self.block = block
        self.cell = cell
        self.trans = trans

    def shapes(self, layer):
        region = pya.Region(self.cell.begin_shapes_rec(self.block.layer(layer))).merged()
        return [self.trans * polygon.bbox().to_dtype(self.block.layout.dbu) for polygon in region.each()]

    def ends(self, axis="y"):
        """The two Metal1 terminals of a resistor, low end first."""
        pins = self.shapes("Metal1.pin")
        key = (lambda box: box.center().y) if axis == "y" else (lambda box: box.center().x)
        return sorted(pins, key=key)

    def strips(self):
        """Source and drain strips of a MOS, left to right."""
        return sorted(self.shapes("Metal1"), key=lambda box: box.center().x)


class Block:
    def __init__(self, devices):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.devices = devices
        self.placed = {}
        self.pcells = {}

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

    def cell_of(self, name):
        if name not in self.devices:
            raise LayoutError(f"{name} is not in {SCHEMATIC}")
        model, values = self.devices[name]
        if model not in PCELLS:
            raise LayoutError(f"{name}: no PCell for {model}")
        if model == "npn13G2":
            if int(values.get("Nx", 1)) != 1:
                raise LayoutError(f"{name}: only Nx=1 cells are drawn")
            params = {"Nx": 1}
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = {"w": values["w"], "l": values["l"], "ng": int(values["ng"])}
        else:
            params = {"w": values["w"], "l": values["l"]}
            if model == "rppd":
                params["b"] = int(values.get("b", 0))
        cell = self.pcell(PCELLS[model], params)
        self.check(name, model, values, cell)
        return cell

    def check(self, name, model, values, cell):
        # Some bad sizes give a wrong device without any message, so each
        # PCell is measured against its schematic line.
        def extent(layer):
            return pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()

        def near(a, b):
            return abs(a - b) < 0.002

        if model == "npn13G2":
            good = not extent("EmWind").is_empty()
        elif model in ("rppd", "rsil", "cap_cmim"):
            body = extent("PolyRes" if model != "cap_cmim" else "MIM").bbox().to_dtype(self.layout.dbu)
            good = near(body.width(), self.size(name)) and near(body.height(), self.size(name, "l"))
            if model == "cap_cmim":
                good = good and not extent("TopMetal1").is_empty()
        else:
            fingers = extent("GatPoly").count()
            finger = extent("Activ").bbox().to_dtype(self.layout.dbu).height()
            good = fingers == int(values["ng"]) and near(finger * fingers, self.size(name))
        if not good:
            raise LayoutError(f"{name}: the PCell does not carry {' '.join(f'{k}={v}' for k, v in values.items())}")

    def size(self, name, key="w"):
        return microns(self.devices[name][1][key])

    def shape_of(self, name, x=0.0, y=0.0, rotation=R0, mirror=False):
        return Placed(self, self.cell_of(name), pya.DTrans(rotation, mirror, x, y))

    def device(self, name, x, y, rotation=R0, mirror=False):
        if name in self.placed:
            raise LayoutError(f"{name} is placed twice")
        placed = self.insert(self.cell_of(name), x, y, rotation, mirror)
        self.placed[name] = placed
        return placed

    def insert(self, cell, x, y, rotation=R0, mirror=False):
        trans = pya.DTrans(rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def rect(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer(layer)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hbar(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vbar(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, bottom, top, x, y, columns=2, rows=2):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        if top == "TopMetal1":
            params.update({"vt1_columns": 1, "vt1_rows": 1})
        placed = self.insert(self.pcell("via_stack", params), x, y)

        # A single cut leaves the pads between its ends under the minimum area.
        if columns * rows == 1:
            stack = list(LAYERS)
            for layer in stack[stack.index(bottom) + 1:stack.index(top)]:
                self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return placed

    def ptap(self, x, y, width=0.78, length=0.78):
        return self.insert(self.pcell("ptap1", {"w": f"{width}u", "l": f"{length}u"}), x, y)

    def ntap(self, x, y):
        return self.insert(self.pcell("ntap1", {"w": "1u", "l": "1u"}), x, y)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))

    def missing(self):
        return sorted(set(self.devices) - set(self.placed))


# Floorplan, in um, with the block's axis at x = 0. Row B holds the ten
# helpers, five a side of xqrefb. Row A is mirrored so that its bases face row
# B, with xqrefa and xqamps between the two vbb sinks and the VCC diodes
# outside them.
PITCH = 6.3
ROW_B = 7.0
ROW_A = 0.0
ROW_B_CELLS = ["xqh1", "xqh2", "xqh3", "xqh4", "xqh5", "xqrefb", "xqh6", "xqh7", "xqh8", "xqh9", "xqh10"]
ROW_A_CELLS = [("xqbb1", -2.5), ("xqbbs1", -1.5), ("xqrefa", -0.5), ("xqamps", 0.5),
               ("xqbbs2", 1.5), ("xqbb2", 2.5), ("xqamp", 3.5)]

# npn13G2 terminals, in the cell's own frame
COLLECTOR = (1.01, 1.25)
BASE = (-1.26, -1.02)
BAR_HALF = 0.925
BASE_HALF = 0.975
EMITTER = (-0.785, 0.77)

# tracks
VCC_RAIL = (ROW_B + 1.9, ROW_B + 3.4)
IREF_STRIP = (ROW_B - 1.7, ROW_B - 1.02)
VREF_TRACK = (ROW_B - 1.0, ROW_B + 1.6)
VTAIL_TRACK = (0.4, 1.9)
CHANNEL = {"bbsink": -4.5, "vbb": -5.5, "amps": -6.5}
TRACK = 0.6
RESISTOR_TOP = -7.6
VSS_RAIL = (-15.0, -13.6)

# diode-connected cells strap collector to base on this side
STRAP_SIDE = {"xqrefb": -1, "xqrefa": -1, "xqbb1": -1, "xqbb2": 1, "xqamp": 1}

# passes, pull-downs and capacitors, right of the core
PASS_X = 38.0
PASS_GAP = 0.8
PASS_Y = 2.6
SOURCE_BAR = (13.6, 14.6)
DRAIN_BAR = (0.7, 1.7)
PGATE_X = 54.5
PULL_DOWN_Y = -6.0
VTAIL_TM1 = (0.2, 2.2)
VAMP_Y = -3.0
XRPGATE_Y = 17.5
CLINE_X = 64.0
CAMP_X = 83.0
CAP_BOTTOM = -12.4
XRCAS_X = 20.0
PGATE_Y = -16.0
ENIN_Y = -17.0

# Long resistors lie in rows under the block, between two VSS rails. The
# schematic gives xrpgdn as one straight 345 um rppd, which sets the width.
BAND_ROWS = (-18.4, -19.9, -21.4)
BOTTOM_RAIL = (-23.4, -22.4)
EDGE = 175.0
ENPD_LEFT = -171.0
HUP_LEFT = -167.5

# logic group at the left end
HEAD_X = -165.0
HEAD_Y = 3.0
HEAD_SOURCE_BAR = (9.9, 10.7)
HEAD_DRAIN_BAR = (1.7, 2.5)
CVEN_X = -150.0
ENIN_X = -124.0
HDN_X = -112.5
HG_X = -117.5
HG_Y = -7.0
LOGIC_TOP = 4.0


def strap(block, x, y, side):
    """Collector to base on Metal1, beside the emitter."""
    inner, outer = x + side * 0.85, x + side * 1.9
    block.rect("Metal1", inner, y - 1.26, outer, y + 1.26)


def stub(block, x, y, side, net_layer="Metal2"):
    """Metal1 stub off a bar at height y with a via up, returning the via's x."""
    inner, outer = x + side * 0.9, x + side * 2.0
    block.rect("Metal1", inner, y - 0.35, outer, y + 0.35)
    centre = x + side * 1.6
    block.via("Metal1", net_layer, centre, y, 2, 2)
    return centre


def draw_core(block):
    xs = {}

    # row B: helpers and xqrefb
    for index, name in enumerate(ROW_B_CELLS):
        x = (index - 5) * PITCH
        block.device(name, x, ROW_B)
        xs[name] = x
    left = xs["xqh1"]
    right = xs["xqh10"]

    # VCC on the helper collectors, one Metal1 strip a side of xqrefb
    for first, last in (("xqh1", "xqh5"), ("xqh6", "xqh10")):
        block.rect("Metal1", xs[first] - BAR_HALF, ROW_B + COLLECTOR[0], xs[last] + BAR_HALF, VCC_RAIL[1])
    for name in ROW_B_CELLS:
        if name != "xqrefb":
            block.via("Metal1", "Metal2", xs[name], sum(VCC_RAIL) / 2, 3, 3)
    block.label("Metal1", "vcc", xs["xqh2"], VCC_RAIL[1] - 0.3)

    # IREF on the bases, with xqrefb's collector strapped to them
    block.rect("Metal1", left - BASE_HALF, IREF_STRIP[0], right + BASE_HALF, ROW_B + BASE[1])
    strap(block, 0.0, ROW_B, STRAP_SIDE["xqrefb"])
    block.label("Metal1", "iref", left - 0.5, sum(IREF_STRIP) / 2)

    # vref on Metal3 and Metal4 over the helper emitters
    for name in ROW_B_CELLS:
        if name != "xqrefb":
            block.via("Metal2", "Metal4", xs[name], ROW_B, 3, 3)

    # row A, mirrored so that its bases face row B
    for name, slot in ROW_A_CELLS:
        x = slot * PITCH
        block.device(name, x, ROW_A, R0, True)
        xs[name] = x
    for name in ("xqrefa", "xqbb1", "xqbb2", "xqamp"):
        strap(block, xs[name], ROW_A, STRAP_SIDE[name])

    # refm: xqrefb's emitter straight down to xqrefa's base
    base_y = ROW_A - sum(BASE) / 2
    block.vbar("Metal2", 0.0, base_y, ROW_B + EMITTER[0] + 0.3, 0.6)
    block.rect("Metal1", xs["xqrefa"] + BASE_HALF - 0.1, base_y - 0.2, 0.35, base_y + 0.2)
    block.via("Metal1", "Metal2", 0.0, base_y, 2, 1)

    # vtail on the sink bases
    vias = [stub(block, xs["xqbbs1"], base_y, -1, "Metal3"),
            stub(block, xs["xqamps"], base_y, 1, "Metal3"),
            stub(block, xs["xqbbs2"], base_y, 1, "Metal3")]
    block.rect("Metal3", min(vias) - 0.4, VTAIL_TRACK[0], max(vias) + 0.4, VTAIL_TRACK[1])

    # VCC down to the diode-connected cells
    drops = [xs[name] + STRAP_SIDE[name] * 1.55 for name in ("xqbb1", "xqbb2", "xqamp")]
    for x in drops:
        block.vbar("Metal2", x, ROW_A, VCC_RAIL[1], 0.6)
        block.via("Metal1", "Metal2", x, ROW_A, 2, 3)
    block.rect("Metal2", min(left, *drops) - 1.0, VCC_RAIL[0], max(right, *drops) + 1.0, VCC_RAIL[1])
    return xs


def resistor_below(block, name, x, top):
    """A resistor hanging from its top terminal at (x, top), returning its ends, bottom first."""
    width, length = block.size(name), block.size(name, "l")
    placed = block.device(name, x - width / 2, top - length - 0.28)
    bottom, upper = placed.ends()
    return bottom, upper


def terminal_via(block, box):
    columns = max(1, int((box.width() - 0.1 + 0.22) / 0.41))
    block.via("Metal1", "Metal2", box.center().x, box.center().y, columns, 1)


def draw_core_lower(block, xs):
    channel = {net: [] for net in CHANNEL}

    def tap(net, x, columns=2):
        block.via("Metal2", "Metal3", x, CHANNEL[net], columns, 2)
        channel[net].append(x)

    # collectors of the sinks down to their channel tracks
    for name, side, net in (("xqbbs1", -1, "bbsink"), ("xqbbs2", 1, "bbsink"), ("xqamps", 1, "amps")):
        y = ROW_A - sum(COLLECTOR) / 2
        x = stub(block, xs[name], y, side)
        block.vbar("Metal2", x, CHANNEL[net], y, 0.6)
        tap(net, x)

    # Emitter resistors and the two line resistors hang in one row under row
    # A. The extraction gives no resistance to npn wires, so these drops are
    # sized by hand: 1.2 um of Metal2 and three rows of Via1 on a widened
    # terminal keep the route under 1 % of the 100 ohm sink resistors.
    hanging = {"xqbbs1": "xrbbe1", "xqrefa": "xrref", "xqamps": "xrampe", "xqbbs2": "xrbbe2",
               "xqbb1": "xrbbs", "xqamp": "xramps"}
    ends = {}
    for cell, resistor in hanging.items():
        bottom, upper = resistor_below(block, resistor, xs[cell], RESISTOR_TOP)
        block.rect("Metal1", upper.left, upper.bottom, upper.right, upper.top + 1.1)
        columns = max(1, int((upper.width() - 0.1 + 0.22) / 0.41))
        block.via("Metal1", "Metal2", xs[cell], upper.top + 0.45, columns, 3)
        block.vbar("Metal2", xs[cell], upper.center().y, ROW_A, 1.2)
        ends[resistor] = bottom

    # vbb: both diodes' emitters
    tap("vbb", xs["xqbb1"], 3)
    block.vbar("Metal2", xs["xqbb2"], CHANNEL["vbb"] - 0.3, ROW_A, 1.2)
    tap("vbb", xs["xqbb2"], 3)
    block.label("Metal2", "vbb", xs["xqbb2"], ROW_A - 2.0)
    block.label("Metal2", "vamp", xs["xqamp"], ROW_A - 2.0)

    # line resistors' lower ends up to bbsink and amps
    for resistor, net in (("xrbbs", "bbsink"), ("xramps", "amps")):
        bottom = ends[resistor]
        x = bottom.right + 0.9
        block.rect("Metal1", bottom.right - 0.2, bottom.bottom, x + 0.35, bottom.top)
        block.via("Metal1", "Metal2", x, bottom.center().y, 2, 1)
        block.vbar("Metal2", x, bottom.center().y, CHANNEL[net], 0.6)
        tap(net, x)

    for net, taps in channel.items():
        block.hbar("Metal3", min(taps) - 0.35, max(taps) + 0.35, CHANNEL[net], TRACK)

    # emitter resistors to the VSS rail
    for resistor in ("xrbbe1", "xrampe", "xrbbe2"):
        bottom = ends[resistor]
        block.rect("Metal1", bottom.left, VSS_RAIL[1], bottom.right, bottom.top)
    return ends


def gate_bar(block, placed):
    """Poly bar over the finger ends above the channel, with a Metal1 line on its contacts."""
    fingers = sorted(placed.shapes("GatPoly"), key=lambda box: box.center().x)
    edge = placed.shapes("Activ")[0].top
    block.rect("GatPoly", fingers[0].left, edge + 0.1, fingers[-1].right, edge + 0.45)
    y = edge + 0.275
    for finger in fingers:
        block.via("GatPoly", "Metal1", finger.center().x, y, 1, 1)
    block.hbar("Metal1", fingers[0].center().x - 0.13, fingers[-1].center().x + 0.13, y, 0.16)
    return y


def strip_vias(block, strip, top="Metal2"):
    rows = max(1, int((strip.height() - 0.4 + 0.22) / 0.41))
    block.via("Metal1", top, strip.center().x, strip.center().y, 1, rows)


def comb(block, strips, y1, y2, reach):
    """Metal2 fingers from each strip out to a bar between y1 and y2 (reach is the bar's far edge)."""
    for strip in strips:
        strip_vias(block, strip)
        low, high = sorted((strip.center().y, reach))
        block.vbar("Metal2", strip.center().x, low, high, 0.2)
    block.rect("Metal2", strips[0].center().x - 0.1, y1, strips[-1].center().x + 0.1, y2)



def draw_passes(block, xs):
    # xmpass and xmpassd side by side in one well, sources on top
    pass_width = block.shape_of("xmpass").shapes("Activ")[0].width()
    xmpass = block.device("xmpass", PASS_X, PASS_Y)
    xmpassd = block.device("xmpassd", PASS_X + pass_width + PASS_GAP, PASS_Y)
    for placed in (xmpass, xmpassd):
        gate_y = gate_bar(block, placed)
    block.hbar("Metal1", PASS_X, PGATE_X + 0.2, gate_y, 0.16)
    block.via("Metal1", "Metal2", PGATE_X, gate_y, 1, 1)

    sources = xmpass.strips()[0::2] + xmpassd.strips()[0::2]
    comb(block, sources, SOURCE_BAR[0], SOURCE_BAR[1], SOURCE_BAR[1])
    comb(block, xmpass.strips()[1::2], DRAIN_BAR[0], DRAIN_BAR[1], DRAIN_BAR[0])
    comb(block, xmpassd.strips()[1::2], DRAIN_BAR[0], DRAIN_BAR[1], DRAIN_BAR[0])
    right = xmpassd.shapes("Activ")[0].right

    # well ties to vref
    well_top = SOURCE_BAR[1] + 0.4 + 1.0 + 0.24
    for x in (PASS_X + 1.0, right - 2.0):
        block.ntap(x, SOURCE_BAR[1] + 0.4)
        block.via("Metal1", "Metal2", x + 0.5, SOURCE_BAR[1] + 0.9, 1, 1)
        block.vbar("Metal2", x + 0.5, SOURCE_BAR[0], SOURCE_BAR[1] + 1.0, 0.4)
    block.rect("NWell", PASS_X - 0.31, PASS_Y - 0.31, right + 0.31, well_top)

    # vref from the helper emitters, along row B and up to the source bar
    # The 2 mA of the vdbl divider flows here, and the extraction leaves out
    # wire resistance, so the route is doubled on Metal3 and Metal4: about
    # 1 mV from the helpers' centre to xmpass, which taps it first.
    riser = (PASS_X - 2.8, PASS_X - 0.6)
    for metal in ("Metal3", "Metal4"):
        block.rect(metal, xs["xqh1"] - BAR_HALF, VREF_TRACK[0], riser[1], VREF_TRACK[1])
        block.rect(metal, riser[0], VREF_TRACK[0], riser[1], SOURCE_BAR[1])
        block.rect(metal, riser[0], SOURCE_BAR[0], right, SOURCE_BAR[1])
    for x in range(int(PASS_X) + 1, int(right), 3):
        block.via("Metal2", "Metal4", x, sum(SOURCE_BAR) / 2, 2, 2)

    # vtail on the pass drains, into the core's Metal3 track and out on TopMetal1
    drain_right = xmpass.shapes("Activ")[0].right
    block.rect("Metal3", xs["xqbbs2"], VTAIL_TRACK[0], drain_right, VTAIL_TRACK[1])
    block.via("Metal2", "Metal3", PASS_X + 0.7, sum(DRAIN_BAR) / 2, 2, 2)
    block.via("Metal2", "Metal3", drain_right - 0.7, sum(DRAIN_BAR) / 2, 2, 2)
    block.via("Metal2", "TopMetal1", (PASS_X + drain_right) / 2, sum(DRAIN_BAR) / 2, 2, 2)
    block.label("Metal2", "vtail", PASS_X + 0.7, sum(DRAIN_BAR) / 2)
    return xmpassd


def to_rail(block, strip, width=0.3):
    """Metal1 from a source strip down to the VSS rail."""
    block.vbar("Metal1", strip.center().x, VSS_RAIL[1] - 0.1, strip.bottom + 0.1, width)


def cap_to_rail(block, name, x):
    """Bottom plate (Metal5) of a MIM capacitor down onto the VSS rail."""
    plate = block.placed[name].shapes("Metal5")[0]
    block.rect("Metal5", x - 1.0, VSS_RAIL[0], x + 1.0, plate.bottom + 0.5)
    block.via("Metal1", "Metal5", x, sum(VSS_RAIL) / 2, 3, 2)


def draw_right(block, xs, xmpassd):
    # vdbl divider under xmpassd
    centre = xmpassd.shapes("Activ")[0].center().x
    bottom, upper = resistor_below(block, "xrdbl_hi", centre, -0.3)
    terminal_via(block, upper)
    block.vbar("Metal2", centre, upper.center().y, DRAIN_BAR[0] + 0.1, 1.5)
    low_end, low_top = resistor_below(block, "xrdbl_lo", centre, bottom.center().y - 1.0)
    junction = (low_top.bottom, bottom.top)
    block.rect("Metal1", bottom.left, junction[0], bottom.right + 1.2, junction[1])
    vdbl_y = sum(junction) / 2
    block.via("Metal1", "Metal3", bottom.right + 0.7, vdbl_y, 2, 2)
    block.label("Metal1", "vdbl", centre, vdbl_y)
    block.rect("Metal1", low_end.left, VSS_RAIL[1] - 0.1, low_end.right, low_end.top)

    # pull-downs of vtail and vdbl, gates on pgate
    tail_off = block.device("xmtail_off", PGATE_X + 1.5, PULL_DOWN_Y)
    tail_width = tail_off.shapes("Activ")[0].width()
    dbl_off = block.device("xmdbl_off", PGATE_X + 1.5 + tail_width + 0.9, PULL_DOWN_Y)
    for placed in (tail_off, dbl_off):
        gate_y = gate_bar(block, placed)
    block.hbar("Metal1", PGATE_X - 0.2, dbl_off.shapes("Activ")[0].right, gate_y, 0.16)
    block.via("Metal1", "Metal2", PGATE_X, gate_y, 1, 1)
    for placed in (tail_off, dbl_off):
        for strip in placed.strips()[0::2]:
            to_rail(block, strip)
    tail_drain = tail_off.strips()[1]
    strip_vias(block, tail_drain)
    block.vbar("Metal2", tail_drain.center().x, tail_drain.center().y, sum(VTAIL_TM1) / 2, 0.4)
    block.via("Metal2", "TopMetal1", tail_drain.center().x, sum(VTAIL_TM1) / 2, 2, 2)
    dbl_drain = dbl_off.strips()[1]
    strip_vias(block, dbl_drain, "Metal3")
    block.rect("Metal3", bottom.right + 0.35, vdbl_y - 0.3, dbl_drain.center().x + 0.3, vdbl_y + 0.3)
    block.vbar("Metal3", dbl_drain.center().x, dbl_drain.center().y, vdbl_y + 0.3, 0.6)

    # pgate pull-down, gate on enin
    pull = block.device("xmpgate", dbl_off.shapes("Activ")[0].right + 1.2, VSS_RAIL[1] + 1.6)
    pull_gate_y = gate_bar(block, pull)
    pull_right = pull.shapes("Activ")[0].right
    block.hbar("Metal1", pull.strips()[0].center().x, pull_right + 0.6, pull_gate_y, 0.16)
    block.via("Metal1", "Metal2", pull_right + 0.45, pull_gate_y, 1, 2)
    block.vbar("Metal2", pull_right + 0.45, ENIN_Y, pull_gate_y, 0.3)
    block.via("Metal2", "Metal3", pull_right + 0.45, ENIN_Y, 1, 2)
    for strip in pull.strips()[0::2]:
        to_rail(block, strip)
    drains = pull.strips()[1::2]
    for strip in drains:
        strip_vias(block, strip)
    drain_y = drains[0].center().y
    block.hbar("Metal2", PGATE_X - 0.3, drains[-1].center().x + 0.1, drain_y, 0.4)

    # pgate column from xrpgate down to the long pull-down's track
    resistor = block.device("xrpgate", PGATE_X - 0.28, XRPGATE_Y, R90)
    vref_end, pgate_end = resistor.ends("x")
    block.via("Metal1", "Metal2", pgate_end.center().x, pgate_end.center().y, 1, 1)
    block.vbar("Metal2", PGATE_X, PGATE_Y, pgate_end.top, 0.6)
    block.via("Metal2", "Metal3", PGATE_X, PGATE_Y, 2, 2)
    block.via("Metal1", "Metal3", vref_end.center().x, vref_end.center().y, 1, 1)
    block.rect("Metal2", vref_end.left, vref_end.bottom, vref_end.right, vref_end.top)
    block.vbar("Metal3", vref_end.center().x, VREF_TRACK[0], vref_end.center().y + 0.15, 0.6)

    # vtail capacitor, fed on TopMetal1 from the pass drains
    block.device("xcline", CLINE_X, CAP_BOTTOM)
    cline_width = block.size("xcline")
    plate = block.placed["xcline"].shapes("TopMetal1")[0]
    block.rect("TopMetal1", PASS_X, VTAIL_TM1[0], plate.right, VTAIL_TM1[1])
    block.rect("TopMetal1", plate.left, plate.top - 1.0, plate.right, VTAIL_TM1[1])
    for x in (CLINE_X + 2.0, CLINE_X + cline_width / 2, CLINE_X + cline_width - 2.0):
        cap_to_rail(block, "xcline", x)

    # vamp capacitor, fed on Metal4 from xqamp's emitter under xcline
    block.device("xcamp", CAMP_X, CAP_BOTTOM)
    camp_width = block.size("xcamp")
    block.via("Metal2", "Metal4", xs["xqamp"], VAMP_Y, 3, 2)
    feed = CAMP_X - 2.0
    block.hbar("Metal4", xs["xqamp"], feed, VAMP_Y, 0.8)
    block.via("Metal4", "TopMetal1", feed, VAMP_Y, 2, 2)
    block.rect("TopMetal1", feed - 0.82, VAMP_Y - 0.9, CAMP_X + 1.5, VAMP_Y + 0.9)
    for x in (CAMP_X + 3.0, CAMP_X + camp_width / 2, CAMP_X + camp_width - 3.0):
        cap_to_rail(block, "xcamp", x)

    # vcas from VCC, above row B
    cas = block.device("xrcas", XRCAS_X, VCC_RAIL[1] + 1.4)
    vcc_end, vcas_end = cas.ends()
    terminal_via(block, vcc_end)
    block.rect("Metal2", vcc_end.left, VCC_RAIL[0], vcc_end.right, vcc_end.top)
    block.label("Metal1", "vcas", vcas_end.center().x, vcas_end.center().y)


def band_resistor(block, name, row, left):
    """A long resistor along x in a band row, left terminal centred at x = left, returning its ends."""
    length, width = block.size(name, "l"), block.size(name)
    head = 0.28 if block.devices[name][0] == "rppd" else 0.2
    placed = block.device(name, left + length + head, BAND_ROWS[row] - width / 2, R90)
    return placed.ends("x")


def rise(block, end, y):
    """From a band terminal straight up (or down) on Metal2 to height y."""
    x = end.center().x
    block.via("Metal1", "Metal2", x, end.center().y, 1, 1)
    block.rect("Metal2", end.left, end.bottom, end.right, end.top)
    block.vbar("Metal2", x, min(y, end.center().y) - 0.15, max(y, end.center().y) + 0.15, 0.3)
    return x


def draw_rails(block):
    for rail in (VSS_RAIL, BOTTOM_RAIL):
        block.rect("Metal1", -EDGE - 1.0, rail[0], EDGE + 1.0, rail[1])
        for start in range(-170, 170, 20):
            block.ptap(start, sum(rail) / 2 - 0.39, 16.0)
    for x in (-EDGE - 0.5, EDGE + 0.5):
        block.vbar("Metal1", x, BOTTOM_RAIL[0], VSS_RAIL[1], 1.0)
    block.label("Metal1", "vss", -EDGE + 1.0, sum(VSS_RAIL) / 2)


def draw_band(block, xs):
    # xrpgdn: pgate at the right end, VSS at the left
    vss_end, pgate_end = band_resistor(block, "xrpgdn", 0, -block.size("xrpgdn", "l") / 2 - 0.28)
    block.rect("Metal1", -EDGE - 0.5, vss_end.bottom, vss_end.right, vss_end.top)
    x = rise(block, pgate_end, PGATE_Y)
    block.via("Metal2", "Metal3", x, PGATE_Y, 1, 2)
    block.hbar("Metal3", PGATE_X - 0.3, x + 0.2, PGATE_Y, 0.6)

    # xrenpd: enin at the left end, VSS up to the rail at the right
    enin_end, vss_end = band_resistor(block, "xrenpd", 1, ENPD_LEFT)
    x = rise(block, enin_end, ENIN_Y)
    block.via("Metal2", "Metal3", x, ENIN_Y, 1, 2)
    x = rise(block, vss_end, sum(VSS_RAIL) / 2)
    block.via("Metal1", "Metal2", x, sum(VSS_RAIL) / 2, 1, 2)

    # xrrefs: refr from xqrefa's emitter resistor at the left end
    refr_end, vss_end = band_resistor(block, "xrrefs", 2, xs["xqrefa"])
    top = block.placed["xrref"].ends()[0]
    block.via("Metal1", "Metal2", top.center().x, top.center().y, 2, 1)
    rise(block, refr_end, top.center().y)
    block.rect("Metal1", vss_end.left, BOTTOM_RAIL[1] - 0.1, vss_end.right, vss_end.top)


def draw_logic(block):
    # VLOGIC header, its gate at the top and its source bar over it
    head = block.device("xmhead", HEAD_X, HEAD_Y)
    gate_y = gate_bar(block, head)
    comb(block, head.strips()[0::2], HEAD_SOURCE_BAR[0], HEAD_SOURCE_BAR[1], HEAD_SOURCE_BAR[1])
    comb(block, head.strips()[1::2], HEAD_DRAIN_BAR[0], HEAD_DRAIN_BAR[1], HEAD_DRAIN_BAR[0])
    right = head.shapes("Activ")[0].right
    tap_x = HEAD_X + 0.67
    block.ntap(tap_x, HEAD_SOURCE_BAR[1] + 0.4)
    block.via("Metal1", "Metal2", tap_x + 0.5, HEAD_SOURCE_BAR[1] + 0.9, 1, 1)
    block.vbar("Metal2", tap_x + 0.5, HEAD_SOURCE_BAR[0], HEAD_SOURCE_BAR[1] + 1.0, 0.4)
    block.rect("NWell", HEAD_X - 0.31, HEAD_Y - 0.31, right + 0.31, HEAD_SOURCE_BAR[1] + 1.64)
    block.label("Metal2", "vlogic", HEAD_X + 0.5, sum(HEAD_SOURCE_BAR) / 2)
    block.label("Metal2", "ven", head.strips()[1].center().x, sum(HEAD_DRAIN_BAR) / 2)

    # vlogic down to xrhup
    vlogic_end, hgate_end = band_resistor(block, "xrhup", 2, HUP_LEFT)
    x = rise(block, vlogic_end, sum(HEAD_SOURCE_BAR) / 2)
    block.rect("Metal2", x - 0.15, HEAD_SOURCE_BAR[0], HEAD_X + 0.2, HEAD_SOURCE_BAR[1])

    # hgate: header gate, xrhup and xrhdn on one column
    column = rise(block, hgate_end, LOGIC_TOP)
    block.hbar("Metal1", HEAD_X + 0.3, right + 2.5, gate_y, 0.16)
    block.via("Metal1", "Metal3", right + 2.2, gate_y, 1, 1)
    block.hbar("Metal3", right + 2.0, column + 0.2, gate_y, 0.4)
    block.via("Metal2", "Metal3", column, gate_y, 1, 2)
    block.vbar("Metal2", column, LOGIC_TOP, gate_y, 0.3)
    divider_low, divider_top = resistor_below(block, "xrhdn", HDN_X, LOGIC_TOP)
    block.rect("Metal1", divider_top.left, divider_top.bottom, column + 0.2, divider_top.top)
    block.via("Metal1", "Metal2", column, LOGIC_TOP, 1, 1)

    # header gate pull-down on enin
    pull = block.device("xmhg", HG_X, HG_Y)
    pull_gate_y = gate_bar(block, pull)
    block.hbar("Metal1", HG_X - 1.5, pull.strips()[-1].center().x, pull_gate_y, 0.16)
    block.via("Metal1", "Metal2", HG_X - 1.3, pull_gate_y, 1, 2)
    block.vbar("Metal2", HG_X - 1.3, ENIN_Y, pull_gate_y, 0.3)
    block.via("Metal2", "Metal3", HG_X - 1.3, ENIN_Y, 1, 2)
    for strip in pull.strips()[0::2]:
        to_rail(block, strip)
    drain = pull.strips()[1]
    strip_vias(block, drain)
    block.vbar("Metal2", drain.center().x, drain.center().y, divider_low.center().y + 0.2, 0.3)
    block.hbar("Metal2", drain.center().x - 0.15, divider_low.center().x, divider_low.center().y, 0.4)
    block.via("Metal1", "Metal2", divider_low.center().x, divider_low.center().y, 1, 1)

    # EN input resistor
    bottom, top = resistor_below(block, "xrenin", ENIN_X, LOGIC_TOP)
    block.label("Metal1", "en", top.center().x, top.center().y)
    rise(block, bottom, ENIN_Y)
    block.via("Metal2", "Metal3", bottom.center().x, ENIN_Y, 1, 2)
    block.hbar("Metal3", ENPD_LEFT - 0.2, block.placed["xmpgate"].shapes("Activ")[0].right + 0.7, ENIN_Y, 0.6)

    # ven capacitor on TopMetal1 from the header drains
    block.device("xcven", CVEN_X, CAP_BOTTOM)
    width = block.size("xcven")
    block.via("Metal2", "TopMetal1", HEAD_X + 1.2, sum(HEAD_DRAIN_BAR) / 2, 2, 2)
    plate = block.placed["xcven"].shapes("TopMetal1")[0]
    block.rect("TopMetal1", HEAD_X + 0.3, sum(HEAD_DRAIN_BAR) / 2 - 1.0, plate.right, sum(HEAD_DRAIN_BAR) / 2 + 1.0)
    block.rect("TopMetal1", plate.left, plate.top - 1.0, plate.right, sum(HEAD_DRAIN_BAR) / 2 + 1.0)
    for x in (CVEN_X + 2.0, CVEN_X + width / 2, CVEN_X + width - 2.0):
        cap_to_rail(block, "xcven", x)



def draw_spine(block):
    """Metal5 and TopMetal1 over the band, tied to both VSS rails wherever the lower metals leave room."""
    # The reference's ground (xrrefs, on the bottom rail) and the sinks' (on
    # the top rail) must not differ by an IR drop that the extraction, with
    # no wire resistance, would not show.
    block.rect("Metal5", -EDGE - 1.0, BOTTOM_RAIL[0], EDGE + 1.0, VSS_RAIL[1])
    middle = (BOTTOM_RAIL[0] + VSS_RAIL[1]) / 2
    block.hbar("TopMetal1", -EDGE - 1.0, EDGE + 1.0, middle, 5.0)
    for x in range(-170, 171, 5):
        block.via("Metal5", "TopMetal1", x, middle, 2, 2)
    taken = {layer: pya.Region(block.top.begin_shapes_rec(block.layer(layer)))
             for layer in ("Metal2", "Metal3", "Metal4")}
    for rail in (VSS_RAIL, BOTTOM_RAIL):
        y = sum(rail) / 2
        for x in range(-172, 173, 4):
            room = pya.Region(pya.DBox(x - 1.0, y - 0.7, x + 1.0, y + 0.7).to_itype(block.layout.dbu))
            if all((room & region).is_empty() for region in taken.values()):
                block.via("Metal1", "Metal5", x, y, 3, 2)


def build(devices):
    block = Block(devices)
    xs = draw_core(block)
    draw_core_lower(block, xs)
    xmpassd = draw_passes(block, xs)
    draw_right(block, xs, xmpassd)
    draw_rails(block)
    draw_band(block, xs)
    draw_logic(block)
    draw_spine(block)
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
    width = 1800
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
        sys.exit(f"{CELL} layout: {error}")
    if re.search(r"Traceback|ERROR", text):
        sys.exit(f"{CELL} layout: a PCell reported an error")
    missing = block.missing()
    if missing:
        sys.exit(f"{CELL} layout: not placed: {' '.join(missing)}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    block.layout.write(GDS)
    print(f"{GDS}: {block.top.dbbox().width():.2f} x {block.top.dbbox().height():.2f} um")
    if options.png:
        write_png(options.png, block.top.dbbox())


if __name__ == "__main__":
    main()
