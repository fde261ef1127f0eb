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

# Bends given to long rppd resistors that the schematic draws straight. The
# stripe length is set so that the model's length equals the schematic's l.
# LVS counts each bend as 2 w + ps instead and allows 1 %, which is about
# 0.45 um of length a bend at w = 0.5 um. It reads xrhup 0.8 % long, so it can
# take no more bends, and the 57 um xrenpd none at all. The 330 um xrhbl takes
# six (0.8 %) and lies above the VCC rail in seven stripes.
FOLDS = {"xrpgdn": 3, "xrhup": 1, "xrhbl": 6}

# rppd model terms for a bent resistor: leff = (b + 1) l + b (2 weff / kappa + ps)
KAPPA = 1.85
WIDTH_GAIN = 0.006
BEND_SPACE = 0.18

# rotation codes of DTrans
R0, R90, R180, R270 = 0, 1, 2, 3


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
                if params["b"] == 0 and name in FOLDS:
                    params["b"] = FOLDS[name]
                    params["l"] = f"{self.stripe(name, FOLDS[name]):.3f}u"
        cell = self.pcell(PCELLS[model], params)
        self.check(name, model, params, cell)
        return cell

    def stripe(self, name, bends):
        """Stripe length that gives a bent rppd the model length of the schematic's straight one."""
        width, length = self.size(name), self.size(name, "l")
        bend = 2 * (width + WIDTH_GAIN) / KAPPA + BEND_SPACE
        return snap((length - bends * bend) / (bends + 1))

    def check(self, name, model, params, cell):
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
            width, length, bends = microns(params["w"]), microns(params["l"]), int(params.get("b", 0))
            if bends:
                # The bends overhang the stripes by w at one bend and by
                # nearly 2.5 w at six.
                good = near(body.width(), (bends + 1) * width + bends * BEND_SPACE)
                good = good and length < body.height() < length + 3 * width
            else:
                good = near(body.width(), width) and near(body.height(), length)
            if model == "cap_cmim":
                good = good and not extent("TopMetal1").is_empty()
        else:
            fingers = extent("GatPoly").count()
            finger = extent("Activ").bbox().to_dtype(self.layout.dbu).height()
            good = fingers == int(params["ng"]) and near(finger * fingers, self.size(name))
        if not good:
            raise LayoutError(f"{name}: the PCell does not carry {' '.join(f'{k}={v}' for k, v in params.items())}")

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
# helpers, five a side of xqrefb, under xrhcol on the axis. Row A is mirrored
# so that its bases face row B, with xqrefa and xqamps between the two vbb
# sinks and the VCC diodes outside them.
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
HCOL_BRIDGE = (ROW_B + 1.5, ROW_B + 3.4)
XRHCOL_Y = ROW_B + 4.75
VCC_RAIL = (ROW_B + 5.0, ROW_B + 6.5)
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
PGUP_X = 55.6
PULL_DOWN_Y = -6.0
VTAIL_TM1 = (0.2, 2.2)
VAMP_Y = -3.0
XRPGATE_Y = 17.5
CLINE_X = 64.0
CAMP_X = 83.0
CAP_BOTTOM = -12.4
XRCAS_X = 20.0

# Long resistors lie under the block between two VSS rails: xrpgdn and
# xrenpd folded end to end in the upper row, with their terminals facing each
# other, and xrrefs straight in the lower row.
FOLDED_TOP = -16.0
STRAIGHT_TOP = -19.5
BOTTOM_RAIL = (-21.9, -20.9)
LEFT = -36.0
RIGHT = 116.5
ENPD_X = 56.5
ENIN_Y = -15.5
ENIN_RISER = 94.5

# logic group over the capacitors at the right, xrhup folded between them
CVEN_Y = 4.0
HUP_X = 79.5
HEAD_X = 82.0
HEAD_Y = 9.5
HEAD_SOURCE_BAR = (16.4, 17.2)
HEAD_DRAIN_BAR = (8.2, 9.0)
VEN_VIA_X = 77.7
HDN_X = 86.0
HG_X = 87.5
HG_GAP = 0.8
HG_Y = 10.0
LOGIC_VSS = (8.4, 9.1)
ENIN_X = 95.3
EN_TOP = 17.0

# hgate bleeder over the VCC rail, its top level with the header's well
BLEED_X = -34.0
BLEED_TOP = 18.84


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

    # hcol: helper collectors on one Metal1 sheet, bridged over xqrefb's
    # collector, up to xrhcol on the axis
    for first, last in (("xqh1", "xqh5"), ("xqh6", "xqh10")):
        block.rect("Metal1", xs[first] - BAR_HALF, ROW_B + COLLECTOR[0], xs[last] + BAR_HALF, HCOL_BRIDGE[1])
    block.rect("Metal1", xs["xqh5"], HCOL_BRIDGE[0], xs["xqh6"], HCOL_BRIDGE[1])
    width = block.size("xrhcol")
    hcol_end, vcc_end = block.device("xrhcol", -width / 2, XRHCOL_Y).ends()
    block.rect("Metal1", hcol_end.left, HCOL_BRIDGE[1] - 0.2, hcol_end.right, hcol_end.top)
    terminal_via(block, vcc_end)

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
    block.label("Metal2", "vcc", xs["xqh2"], sum(VCC_RAIL) / 2)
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

    # pgate pull-up right of the pgate column, its well joined to the passes'
    pass_top = xmpass.shapes("Activ")[0].top
    height = block.shape_of("xmpgup").shapes("Activ")[0].height()
    pull_up = block.device("xmpgup", PGUP_X, pass_top - height)
    up_gate = (pull_up.shapes("GatPoly")[0].center().x, gate_bar(block, pull_up))
    drain, source = pull_up.strips()
    strip_vias(block, drain)
    block.hbar("Metal2", PGATE_X, drain.center().x, drain.center().y, 0.4)
    strip_vias(block, source, "Metal3")
    block.vbar("Metal3", source.center().x, source.center().y, SOURCE_BAR[1], 0.3)
    block.rect("Metal3", right, SOURCE_BAR[0], source.center().x + 0.15, SOURCE_BAR[1])
    active = pull_up.shapes("Activ")[0]
    block.rect("NWell", right, active.bottom - 0.31, active.right + 0.31, active.top + 0.31)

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
    return xmpassd, up_gate


def to_rail(block, strip, width=0.3):
    """Metal1 from a source strip down to the VSS rail."""
    block.vbar("Metal1", strip.center().x, VSS_RAIL[1] - 0.1, strip.bottom + 0.1, width)


def cap_to_rail(block, name, x):
    """Bottom plate (Metal5) of a MIM capacitor down onto the VSS rail."""
    plate = block.placed[name].shapes("Metal5")[0]
    block.rect("Metal5", x - 1.0, VSS_RAIL[0], x + 1.0, plate.bottom + 0.5)
    block.via("Metal1", "Metal5", x, sum(VSS_RAIL) / 2, 3, 2)


def draw_right(block, xs, xmpassd, up_gate):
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

    # enin also climbs left of the pull-down to the pull-up's gate
    first = pull.strips()[0].center().x
    riser = first - 0.45
    block.hbar("Metal1", riser - 0.15, first, pull_gate_y, 0.16)
    block.via("Metal1", "Metal2", riser, pull_gate_y, 1, 1)
    block.vbar("Metal2", riser, pull_gate_y - 0.15, up_gate[1] + 0.15, 0.3)
    block.via("Metal1", "Metal2", riser, up_gate[1], 1, 1)
    block.hbar("Metal1", up_gate[0], riser + 0.15, up_gate[1], 0.16)

    drains = pull.strips()[1::2]
    for strip in drains:
        strip_vias(block, strip)
    drain_y = drains[0].center().y
    block.hbar("Metal2", PGATE_X - 0.3, drains[-1].center().x + 0.1, drain_y, 0.4)

    # pgate column from xrpgate down to xrpgdn's terminal in the band
    resistor = block.device("xrpgate", PGATE_X - 0.28, XRPGATE_Y, R90)
    vref_end, pgate_end = resistor.ends("x")
    block.via("Metal1", "Metal2", pgate_end.center().x, pgate_end.center().y, 1, 1)
    block.vbar("Metal2", PGATE_X, FOLDED_TOP, pgate_end.top, 0.6)
    block.via("Metal1", "Metal3", vref_end.center().x, vref_end.center().y, 1, 1)
    block.rect("Metal2", vref_end.left, vref_end.bottom, vref_end.right, vref_end.top)
    block.vbar("Metal3", vref_end.center().x, VREF_TRACK[0], vref_end.center().y + 0.15, 0.6)

    # vtail capacitor, fed on TopMetal1 from the pass drains
    block.device("xcline", CLINE_X, CAP_BOTTOM)
    cline_width = block.size("xcline")
    plate = block.placed["xcline"].shapes("TopMetal1")[0]
    block.rect("TopMetal1", PASS_X, VTAIL_TM1[0], plate.right, VTAIL_TM1[1])
    block.rect("TopMetal1", plate.left, plate.top - 1.0, plate.right, VTAIL_TM1[1])
    # Ties stay clear of xmpgate's gate line, which crosses the rail to enin.
    for x in (CLINE_X + 3.5, CLINE_X + 7.0, CLINE_X + cline_width - 2.0):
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


def band_resistor(block, name, rotation, pin_x, top):
    """A resistor lying along x, its leftmost terminal centred at x = pin_x and its top at y = top."""
    trial = block.shape_of(name, 0.0, 0.0, rotation)
    pin = min(trial.shapes("Metal1.pin"), key=lambda box: box.center().x)
    box = trial.trans * trial.cell.dbbox()
    return block.device(name, pin_x - pin.center().x, top - box.top, rotation)


def rise(block, end, y):
    """From a band terminal straight up (or down) on Metal2 to height y."""
    x = end.center().x
    block.via("Metal1", "Metal2", x, end.center().y, 1, 1)
    block.rect("Metal2", end.left, end.bottom, end.right, end.top)
    block.vbar("Metal2", x, min(y, end.center().y) - 0.15, max(y, end.center().y) + 0.15, 0.3)
    return x


def draw_rails(block):
    for rail in (VSS_RAIL, BOTTOM_RAIL):
        block.rect("Metal1", LEFT, rail[0], RIGHT, rail[1])
        for start in range(int(LEFT) + 1, int(RIGHT) - 16, 20):
            block.ptap(start, sum(rail) / 2 - 0.39, 16.0)
    for x in (LEFT + 0.5, RIGHT - 0.5):
        block.vbar("Metal1", x, BOTTOM_RAIL[0], VSS_RAIL[1], 1.0)
    block.label("Metal1", "vss", LEFT + 2.0, sum(VSS_RAIL) / 2)


def draw_band(block, xs):
    # xrpgdn: pgate up the column from the lower terminal, VSS from the upper
    pgate_end, vss_end = band_resistor(block, "xrpgdn", R90, PGATE_X, FOLDED_TOP).ends()
    block.via("Metal1", "Metal2", PGATE_X, pgate_end.center().y, 1, 1)
    block.vbar("Metal2", PGATE_X, pgate_end.center().y - 0.2, FOLDED_TOP + 0.1, 0.6)
    block.rect("Metal1", vss_end.left, vss_end.bottom, vss_end.right, VSS_RAIL[0] + 0.1)

    # xrenpd: enin up to its track from the lower terminal, VSS from the upper
    enin_end, vss_end = band_resistor(block, "xrenpd", R270, ENPD_X, FOLDED_TOP).ends()
    x = rise(block, enin_end, ENIN_Y)
    block.via("Metal2", "Metal3", x, ENIN_Y, 1, 2)
    block.hbar("Metal3", x - 0.3, ENIN_RISER + 0.3, ENIN_Y, 0.6)
    block.rect("Metal1", vss_end.left, vss_end.bottom, vss_end.right, VSS_RAIL[0] + 0.1)

    # xrrefs: refr from xqrefa's emitter resistor at the left end
    refr_end, vss_end = band_resistor(block, "xrrefs", R90, xs["xqrefa"], STRAIGHT_TOP).ends("x")
    top = block.placed["xrref"].ends()[0]
    block.via("Metal1", "Metal2", top.center().x, top.center().y, 2, 1)
    rise(block, refr_end, top.center().y)
    block.rect("Metal1", vss_end.left, BOTTOM_RAIL[1] - 0.1, vss_end.right, vss_end.top)


def draw_logic(block):
    # ven capacitor over xcline, the two bottom plates joined on Metal5
    block.device("xcven", CLINE_X, CVEN_Y)
    lower = block.placed["xcline"].shapes("Metal5")[0]
    upper = block.placed["xcven"].shapes("Metal5")[0]
    block.rect("Metal5", upper.left, lower.top - 0.5, upper.right, upper.bottom + 0.5)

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

    # ven from the drain bar, past xrhup, up to the capacitor's top plate
    ven_y = sum(HEAD_DRAIN_BAR) / 2
    block.rect("Metal2", VEN_VIA_X - 0.6, HEAD_DRAIN_BAR[0], HEAD_X + 0.7, HEAD_DRAIN_BAR[1])
    block.via("Metal2", "TopMetal1", VEN_VIA_X, ven_y, 2, 2)
    plate = block.placed["xcven"].shapes("TopMetal1")[0]
    block.rect("TopMetal1", plate.right - 1.0, ven_y - 1.0, VEN_VIA_X + 0.85, ven_y + 1.0)

    # xrhup folded between the capacitors, its terminals level with the header's gate
    trial = block.shape_of("xrhup", 0.0, 0.0, R180)
    box = trial.trans * trial.cell.dbbox()
    pin = trial.shapes("Metal1.pin")[0]
    vlogic_end, hgate_end = block.device("xrhup", HUP_X - box.center().x, gate_y - pin.center().y, R180).ends("x")
    x = vlogic_end.center().x
    block.via("Metal1", "Metal2", x, vlogic_end.center().y, 1, 1)
    block.vbar("Metal2", x, vlogic_end.center().y, HEAD_SOURCE_BAR[1], 0.3)
    block.rect("Metal2", x - 0.15, HEAD_SOURCE_BAR[0], HEAD_X + 0.3, HEAD_SOURCE_BAR[1])

    # hgate: xrhup, the header's gate and xrhdn on one Metal1 line
    block.hbar("Metal1", hgate_end.left, HDN_X, gate_y, 0.16)
    divider_low, divider_top = resistor_below(block, "xrhdn", HDN_X, gate_y)

    # header gate pull-down, two in series, the lower one's sources on a
    # local VSS bar over xcamp's plate
    pull = block.device("xmhg1", HG_X, HG_Y)
    width = pull.shapes("Activ")[0].width()
    lower = block.device("xmhg2", HG_X + width + HG_GAP, HG_Y)
    for placed in (pull, lower):
        pull_gate_y = gate_bar(block, placed)
    pull_right = lower.shapes("Activ")[0].right
    drain = pull.strips()[1]
    strip_vias(block, drain)
    block.vbar("Metal2", drain.center().x, divider_low.center().y - 0.2, drain.center().y, 0.3)
    block.hbar("Metal2", divider_low.center().x, drain.center().x + 0.15, divider_low.center().y, 0.4)
    block.via("Metal1", "Metal2", divider_low.center().x, divider_low.center().y, 1, 1)
    for strip in lower.strips()[0::2]:
        block.vbar("Metal1", strip.center().x, LOGIC_VSS[0], strip.bottom + 0.1, 0.3)

    # hgm on Metal3, over xmhg1's drain
    middle = pull.strips()[0::2] + [lower.strips()[1]]
    for strip in middle:
        strip_vias(block, strip, "Metal3")
    block.hbar("Metal3", middle[0].left, middle[-1].right, drain.center().y, 0.4)
    block.rect("Metal1", HG_X - 0.3, LOGIC_VSS[0], pull_right + 1.5, LOGIC_VSS[1])
    block.ptap(pull_right + 0.6, LOGIC_VSS[0] - 0.05)
    block.via("Metal1", "Metal5", drain.center().x, sum(LOGIC_VSS) / 2, 2, 2)
    camp = block.placed["xcamp"].shapes("Metal5")[0]
    block.rect("Metal5", drain.center().x - 0.6, camp.top - 0.5, drain.center().x + 0.6, LOGIC_VSS[1] + 0.1)

    # EN input resistor, and enin from it and the pull-down's gate down the riser
    bottom, top = resistor_below(block, "xrenin", ENIN_X, EN_TOP)
    block.label("Metal1", "en", top.center().x, top.center().y)
    block.hbar("Metal1", pull.strips()[0].center().x, pull_right + 0.6, pull_gate_y, 0.16)
    block.via("Metal1", "Metal2", pull_right + 0.45, pull_gate_y, 1, 1)
    block.hbar("Metal2", pull_right + 0.3, ENIN_RISER + 0.15, pull_gate_y, 0.3)
    block.vbar("Metal2", ENIN_RISER, bottom.center().y - 0.15, pull_gate_y + 0.15, 0.3)
    block.hbar("Metal2", ENIN_RISER - 0.15, bottom.right, bottom.center().y, 0.3)
    block.via("Metal1", "Metal2", bottom.center().x, bottom.center().y, 1, 1)
    block.via("Metal2", "Metal3", ENIN_RISER, bottom.center().y, 1, 1)
    block.vbar("Metal3", ENIN_RISER, ENIN_Y - 0.3, bottom.center().y + 0.2, 0.6)


def draw_bleed(block):
    # xrhbl: VSS end low at the left, hgate end high at the right
    trial = block.shape_of("xrhbl", 0.0, 0.0, R90, True)
    box = trial.trans * trial.cell.dbbox()
    vss_end, hgate_end = block.device("xrhbl", BLEED_X, BLEED_TOP - box.top, R90, True).ends("x")

    # VSS: up the block's left edge from the rail
    block.vbar("Metal1", LEFT + 0.5, VSS_RAIL[1] - 0.1, vss_end.top, 1.0)
    block.rect("Metal1", LEFT + 0.5, vss_end.bottom, vss_end.right, vss_end.top)

    # hgate: Metal4 along the top edge to xrhdn's upper terminal
    track = hgate_end.center().y
    block.via("Metal1", "Metal4", hgate_end.center().x, track, 1, 1)
    divider_top = block.placed["xrhdn"].ends()[1].center()
    block.via("Metal1", "Metal4", divider_top.x, divider_top.y, 1, 1)
    block.vbar("Metal4", divider_top.x, divider_top.y - 0.2, track + 0.2, 0.4)
    block.hbar("Metal4", hgate_end.center().x - 0.2, divider_top.x + 0.2, track, 0.4)


def draw_spine(block):
    """Metal5 and TopMetal1 over the band, tied to both VSS rails wherever the lower metals leave room."""
    # The reference's ground (xrrefs, on the bottom rail) and the sinks' (on
    # the top rail) must not differ by an IR drop that the extraction, with
    # no wire resistance, would not show.
    block.rect("Metal5", LEFT, BOTTOM_RAIL[0], RIGHT, VSS_RAIL[1])
    middle = (BOTTOM_RAIL[0] + VSS_RAIL[1]) / 2
    block.hbar("TopMetal1", LEFT, RIGHT, middle, 5.0)
    for x in range(int(LEFT) + 4, int(RIGHT) - 2, 5):
        block.via("Metal5", "TopMetal1", x, middle, 2, 2)
    taken = {layer: pya.Region(block.top.begin_shapes_rec(block.layer(layer)))
             for layer in ("Metal2", "Metal3", "Metal4")}
    for rail in (VSS_RAIL, BOTTOM_RAIL):
        y = sum(rail) / 2
        for x in range(int(LEFT) + 2, int(RIGHT) - 1, 4):
            room = pya.Region(pya.DBox(x - 1.0, y - 0.7, x + 1.0, y + 0.7).to_itype(block.layout.dbu))
            if all((room & region).is_empty() for region in taken.values()):
                block.via("Metal1", "Metal5", x, y, 3, 2)


def build(devices):
    block = Block(devices)
    xs = draw_core(block)
    draw_core_lower(block, xs)
    xmpassd, up_gate = draw_passes(block, xs)
    draw_right(block, xs, xmpassd, up_gate)
    draw_rails(block)
    draw_band(block, xs)
    draw_logic(block)
    draw_bleed(block)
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
