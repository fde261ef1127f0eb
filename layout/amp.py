# Cascode amplifier layout on SG13G2 PCells, sized from circuits/amp.spice

import argparse
import os
import re
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya  # noqa: E402

CELL = "amp"
SCHEMATIC = "circuits/amp.spice"
GDS = "build/gds/amp.gds"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "PolyRes": (128, 0),
    "EmWind": (33, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GRID = 0.005

# Floorplan, in um. The differential axis is x = 0, p on the left, and the
# doubler abuts the top edge. Every row is an image of itself under x -> -x
# with p and n exchanged, and each side's cells of a row share one centroid
# except in the CB row, whose cells sit on CE cells of their own side.
PITCH = 6.3
CE_SIDES = "pnnppnnppnnp" + "nppnnppnnppn"
CB_SIDES = CE_SIDES[6:18]
CB_Y = 8.0
TAIL_Y = -7.5
RTAIL_Y = -12.45            # keeps the resistors' pSD 0.31 um off the tail cells'

# Track pairs: the track at the first height carries p left of the axis and
# n right of it, the second the other way round (see track_pair). The last
# entry is the metal level. The base tracks run on Metal4, a level further
# from the substrate and from the tail straps that pass under them.
OUT_TRACKS = (14.1, 10.9, 1.0, 3)
CAS_TRACKS = (5.0, 2.2, 0.8, 3)
BASE_TRACKS = (-2.4, -5.2, 0.6, 4)
TAIL_BUS_WIDTH = 1.2
CROSS_X = 1.5
BRIDGE = 1.2

# Base stubs leave each CE base bar on its outer side, tail straps on its
# inner side, so the two pass each other under the cell.
STUB_OFFSET = 0.55

# passives
TRAP_CAP = (1.0, 16.0)          # inner edge and bottom of the trap capacitors
TRAP_RES_Y = 35.5
LOAD_X = 21.5
LOAD_Y = 16.5
BIG_CAP = (42.0, 7.0)           # inner edge and bottom of the 30 x 30 capacitors
STOPPER_X = 3.7
FEED_X = 8.4
STOPPER_Y = -21.2
FEED_Y = -21.12
VCC_BAR = (13.6, 15.6)
VSS_BAR = (-14.3, -12.15)
EDGE_STRAP = (74.0, 76.0)
TOP_PADS = 37.9


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise LayoutError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


class LayoutError(Exception):
    pass


def read_devices(path):
    devices, inside = {}, False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if not words[0].lower().startswith("x"):
                raise LayoutError(f"{path}: no PCell draws {line.strip()}")
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            model = [word for word in words[1:] if "=" not in word][-1]
            devices[words[0]] = (model, params)
    if not devices:
        raise LayoutError(f"{path}: no subcircuit {CELL}")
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

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise LayoutError(f"PCell {name} {params} came out empty")
            self.pcells[key] = cell
        return self.pcells[key]

    def size(self, name, key):
        return number(self.devices[name][1][key]) * 1e6

    def cell_of(self, name):
        if name not in self.devices:
            raise LayoutError(f"{name} is not in {SCHEMATIC}")
        model, values = self.devices[name]
        if model not in PCELLS:
            raise LayoutError(f"{name}: no PCell for {model}")
        if model == "npn13G2":
            if int(values.get("nx", 1)) != 1:
                raise LayoutError(f"{name}: only Nx=1 cells are drawn")
            cell = self.pcell("npn13G2", {"Nx": 1})
            if self.box(cell, "EmWind").empty():
                raise LayoutError(f"{name}: the npn13G2 PCell has no emitter")
            return cell
        params = {"w": values["w"], "l": values["l"]}
        if model == "rppd":
            params["b"] = int(values.get("b", 0))
        cell = self.pcell(PCELLS[model], params)
        body = self.box(cell, "MIM" if model == "cap_cmim" else "PolyRes")
        if abs(body.width() - self.size(name, "w")) > 1e-3 or abs(body.height() - self.size(name, "l")) > 1e-3:
            raise LayoutError(f"{name}: the PCell is {body.width()} x {body.height()} um, not {values}")
        return cell

    def box(self, cell, layer):
        return pya.Region(cell.begin_shapes_rec(self.layers[layer])).bbox().to_dtype(self.layout.dbu)

    def device(self, name, x, y):
        if name in self.placed:
            raise LayoutError(f"{name} is placed twice")
        cell = self.cell_of(name)
        trans = pya.DTrans(snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.placed[name] = (cell, trans)
        return cell

    def pins(self, name, layer="Metal1"):
        cell, trans = self.placed[name]
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return sorted((poly.bbox().to_dtype(self.layout.dbu).transformed(trans) for poly in region.each()),
                      key=lambda box: box.center().y)

    def via(self, bottom, top, x, y, columns=2, rows=2, top1=(1, 1), top2=(1, 1)):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top1[0], "vt1_rows": top1[1], "vt2_columns": top2[0], "vt2_rows": top2[1]}
        cell = self.pcell("via_stack", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.top.shapes(self.layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer + ".text"]).insert(pya.DText(text, snap(x), snap(y)))

    def missing(self):
        return sorted(set(self.devices) - set(self.placed))


def hbar(block, layer, x0, x1, y, width):
    block.rect(layer, x0, y - width / 2, x1, y + width / 2)


def vbar(block, layer, x, y0, y1, width):
    block.rect(layer, x - width / 2, y0, x + width / 2, y1)


def outward(x):
    return -1 if x < 0 else 1


def track_of(tracks, side, x):
    """Height of the track that a tap of this side reaches at x."""
    first, second = tracks[:2]
    return first if (side == "p") == (x < 0) else second


def track_pair(block, tracks, reach):
    # Each side runs on the first track on its own half and on the second
    # track on the other half. At the axis p changes over on a bridge one
    # level up and n on a jog one level down, so both see the same lengths
    # and the same two via arrays (about 1 ohm each at 9 ohm a cut).
    first, second, width, level = tracks
    metal, over, under = (f"Metal{level + step}" for step in (0, 1, -1))
    hbar(block, metal, -reach[first], -CROSS_X, first, width)
    hbar(block, metal, 0.0, reach[first], first, width)
    hbar(block, metal, -reach[second], 0.0, second, width)
    hbar(block, metal, CROSS_X, reach[second], second, width)

    middle = (first + second) / 2
    for x, y in ((-CROSS_X, first), (CROSS_X, second)):
        block.via(metal, over, x, y, 3, 3)
        vbar(block, over, x, min(y, middle) - BRIDGE / 2, max(y, middle) + BRIDGE / 2, BRIDGE)
    hbar(block, over, -CROSS_X, CROSS_X, middle, BRIDGE)
    for y in (first, second):
        block.via(under, metal, 0.0, y, 3, 3)
    vbar(block, under, 0.0, min(first, second), max(first, second), BRIDGE)


class Taps:
    """Stub ends on the tracks of one pair, to size the tracks."""

    def __init__(self, tracks):
        self.tracks = tracks
        self.reach = {tracks[0]: CROSS_X + 1.0, tracks[1]: CROSS_X + 1.0}

    def drop(self, block, side, x, y_from, width=0.8):
        y = track_of(self.tracks, side, x)
        vbar(block, "Metal2", x, min(y, y_from), max(y, y_from), width)
        block.via("Metal2", f"Metal{self.tracks[3]}", x, y)
        self.reach[y] = max(self.reach[y], abs(x) + 0.35)

    def draw(self, block):
        track_pair(block, self.tracks, self.reach)


def columns(count):
    return [(index - (count - 1) / 2) * PITCH for index in range(count)]


def names(sides, prefix):
    count = {"p": 0, "n": 0}
    result = []
    for side in sides:
        count[side] += 1
        result.append(f"{prefix}_{side}{count[side]}")
    return result


def draw_transistors(block):
    out, cas, base = Taps(OUT_TRACKS), Taps(CAS_TRACKS), Taps(BASE_TRACKS)

    # CE row on the tail bus
    ce_x = columns(len(CE_SIDES))
    middle = range(6, 6 + len(CB_SIDES))
    for index, (x, side, name) in enumerate(zip(ce_x, CE_SIDES, names(CE_SIDES, "xqce"))):
        block.device(name, x, 0.0)
        block.via("Metal2", "Metal5", x, 0.0, 4, 3)

        # collector to its own CB cell in the middle, to the cas track outside it
        block.rect("Metal1", x - 0.925, 1.01, x + 0.925, 1.75)
        block.via("Metal1", "Metal2", x, 1.40, 3, 2)
        if index in middle:
            vbar(block, "Metal2", x, 1.1, CB_Y - 0.6, 0.8)
            cas.drop(block, side, x, CB_Y - 0.6)
        else:
            cas.drop(block, side, x, 1.1)

        # base, on its outer side
        stub = x + outward(x) * STUB_OFFSET
        block.rect("Metal1", x - 0.975, -1.9, x + 0.975, -1.02)
        block.via("Metal1", "Metal2", stub, -1.46, 1, 2)
        base.drop(block, side, stub, -1.2, 0.6)
    hbar(block, "Metal5", ce_x[0] - 0.95, ce_x[-1] + 0.95, 0.0, TAIL_BUS_WIDTH)
    block.label("Metal2", "tail", ce_x[11], 0.0)

    # CB row, bases on the vcas strip
    cb_x = columns(len(CB_SIDES))
    for x, side, name in zip(cb_x, CB_SIDES, names(CB_SIDES, "xqcb")):
        block.device(name, x, CB_Y)
        block.rect("Metal1", x - 0.925, CB_Y + 1.01, x + 0.925, CB_Y + 1.75)
        block.via("Metal1", "Metal2", x, CB_Y + 1.40, 3, 2)
        out.drop(block, side, x, CB_Y + 1.1)
    strip_end = cb_x[-1] + 5.65
    block.rect("Metal1", -strip_end, CB_Y - 2.3, strip_end, CB_Y - 1.02)
    block.label("Metal1", "vcas", -strip_end + 0.5, CB_Y - 1.66)
    block.label("Metal2", "cas_p", ce_x[11], CB_Y - 2.8)
    block.label("Metal2", "cas_n", ce_x[12], CB_Y - 2.8)

    # one tail cell under every CE cell, collectors up to the CE emitters
    tail_x = columns(len(CE_SIDES))
    for index, x in enumerate(tail_x, 1):
        block.device(f"xqtail{index}", x, TAIL_Y)
        strap = x - outward(x) * STUB_OFFSET
        block.rect("Metal1", x - 0.925, TAIL_Y + 1.01, x + 0.925, TAIL_Y + 1.75)
        block.via("Metal1", "Metal2", strap, TAIL_Y + 1.40, 1, 2)
        vbar(block, "Metal2", strap, TAIL_Y + 1.1, -0.6, 0.6)

        # emitter down to its own rppd, labelled so benches can probe it
        resistor = f"xrtail{index}"
        width = block.size(resistor, "w")
        block.device(resistor, x - width / 2, RTAIL_Y)
        upper = block.pins(resistor)[1]
        vbar(block, "Metal2", x, upper.center().y, TAIL_Y, 1.0)
        block.via("Metal1", "Metal2", x, upper.center().y, max(1, int(width / 0.4)), 1)
        block.label("Metal2", f"etail{index}", x, (upper.center().y + TAIL_Y) / 2 - 1.0)
    strip_end = tail_x[-1] + 3.65
    block.rect("Metal1", -strip_end, TAIL_Y - 2.1, strip_end, TAIL_Y - 1.02)
    block.label("Metal1", "vtail", -strip_end + 0.5, TAIL_Y - 1.56)

    # ground: one substrate tap strip under the tail resistors
    lower = block.pins("xrtail1")[0]
    tap = block.pcell("ptap1", {"w": f"{2 * strip_end - 1.0:.3f}u", "l": "0.78u"})
    tap_y = block.placed["xrtail1"][0].dbbox().bottom + RTAIL_Y - 0.4 - tap.dbbox().top
    block.top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(snap(-tap.dbbox().center().x), snap(tap_y))))
    tap_metal = block.box(tap, "Metal1").moved(0, snap(tap_y))
    block.rect("Metal1", -strip_end + 0.5, tap_metal.bottom, strip_end - 0.5, lower.top)
    block.label("Metal1", "vss", 0.0, tap_metal.center().y)
    for x in (0.0, *(PITCH * step for step in range(-11, 12, 2))):
        block.via("Metal1", "TopMetal1", x, (tap_metal.bottom + lower.top) / 2, 2, 2, (2, 2))

    # Input stoppers by the axis, under the tail resistors. Each rises onto
    # the base stub of its innermost cell, beside the crossing, so no cell
    # sits more than half a track (about 11 ohm of 0.6 um Metal4) away from
    # its stopper.
    for sign, side, port in ((-1, "p", "inp"), (1, "n", "inn")):
        stopper, feed = f"xrstop_{side}", f"xrfeed_{side}"
        block.device(stopper, sign * STOPPER_X - block.size(stopper, "w") / 2, STOPPER_Y)
        block.device(feed, sign * FEED_X - block.size(feed, "w") / 2, FEED_Y)
        stopper_low, stopper_high = block.pins(stopper)
        feed_low, feed_high = block.pins(feed)
        block.rect("Metal1", stopper_high.left, stopper_high.bottom, stopper_high.right, stopper_high.top + 0.36)
        riser = stopper_high.bottom + 0.31
        block.via("Metal1", "Metal5", sign * STOPPER_X, riser, 8, 2)
        vbar(block, "Metal5", sign * STOPPER_X, riser, BASE_TRACKS[0], 1.2)
        block.via("Metal4", "Metal5", sign * STOPPER_X, BASE_TRACKS[0], 2, 4)
        block.label("Metal2", f"base{side}", sign * STOPPER_X, riser)

        # input on the stopper's lower end, base feed beside it to vamp
        block.rect("Metal1", min(stopper_low.left, feed_low.left), stopper_low.bottom,
                   max(stopper_low.right, feed_low.right), stopper_low.top)
        block.label("Metal1", port, sign * (STOPPER_X + FEED_X) / 2, stopper_low.center().y)
        block.via("Metal1", "Metal2", sign * FEED_X, feed_high.center().y, 2, 1)
    feed_high = block.pins("xrfeed_p")[1]
    hbar(block, "Metal2", -FEED_X - 0.5, FEED_X + 0.5, feed_high.center().y, 0.6)
    block.label("Metal2", "vamp", 0.0, feed_high.center().y)

    return out, cas, base


def draw_output(block, out):
    # trap capacitors on the axis, bottom plates joined as trapmid
    size = block.size("xcsplit_p", "w")
    inner, bottom = TRAP_CAP
    block.device("xcsplit_p", -inner - size, bottom)
    block.device("xcsplit_n", inner, bottom)
    plate = block.pins("xcsplit_p", "TopMetal1")[0]
    block.rect("Metal5", -inner, bottom - 0.6, inner, bottom + size + 0.6)

    # top plates down to the output tracks, where the ports are labelled
    for sign, side in ((-1, "p"), (1, "n")):
        y = track_of(OUT_TRACKS, side, sign)
        for x in (6.3, 12.6):
            block.via("Metal2", "TopMetal1", sign * x, y, 2, 2, (2, 2))
            out.reach[y] = max(out.reach[y], x + 0.35)
        block.rect("TopMetal1", sign * 5.25, y - 1.05, sign * 13.65, plate.bottom + 0.2)

        # tab to the top edge, where the doubler and the load coil land; the port is labelled there
        block.rect("TopMetal1", sign * -plate.left, plate.top - 0.2, sign * (-plate.left - 2.1), TOP_PADS + 1.85)
        block.via("Metal2", "TopMetal1", sign * (-plate.left - 1.05), TOP_PADS + 0.8, 2, 2, (1, 1))
        block.label("Metal2", f"out{side}", sign * (-plate.left - 1.05), TOP_PADS + 0.8)

    # Trap resistor above, across the axis. It is only 0.9 ohm, so its bars
    # take via arrays as wide as they are. Both ends then add about 0.5 ohm
    # (9 ohm a cut from Via1 to Via4 in the kit's extraction deck), where one
    # small stack would add several ohm.
    width = block.size("xrtrap", "w")
    block.device("xrtrap", -width / 2, TRAP_RES_Y)
    lower, upper = block.pins("xrtrap")
    across = int((width - 3.0) / 0.41)
    block.rect("Metal1", lower.left, lower.bottom - 2.6, lower.right, lower.top)
    block.via("Metal1", "Metal5", 0.0, lower.bottom - 1.3, across, 6)
    block.rect("Metal5", -width / 2 - 0.5, bottom + size, width / 2 + 0.5, lower.bottom + 0.05)
    block.rect("Metal1", upper.left, upper.bottom, upper.right, upper.top + 2.67)
    block.via("Metal1", "TopMetal2", 0.0, TOP_PADS, across, 6, (12, 4), (5, 2))
    block.rect("TopMetal1", -6.0, TOP_PADS - 1.95, 6.0, TOP_PADS + 1.95)
    block.rect("TopMetal2", -5.0, TOP_PADS - 2.0, 5.0, TOP_PADS + 2.0)
    block.label("Metal2", "trap", 0.0, TOP_PADS)

    # load resistors beside the trap capacitors: outp on the top plate, vcc below
    for sign, side in ((-1, "p"), (1, "n")):
        name = f"xrload_{side}"
        block.device(name, sign * LOAD_X - block.size(name, "w") / 2, LOAD_Y)
        low, high = block.pins(name)
        block.rect("Metal1", low.left, VCC_BAR[0] + 1.4, low.right, low.top)
        block.via("Metal1", "TopMetal2", sign * LOAD_X, VCC_BAR[0] + 1.8, 2, 2, (2, 2))
        block.rect("Metal1", high.left, high.bottom, high.right, high.top + 0.9)
        block.via("Metal1", "TopMetal1", sign * LOAD_X, high.top + 0.45, 2, 2, (2, 2))
        block.rect("TopMetal1", sign * (LOAD_X + 1.05), high.top - 0.6, sign * (-plate.left - 1.0), high.top + 1.5)
        if side == "p":
            block.label("Metal1", "vcc", sign * LOAD_X, low.center().y)


def draw_bypass(block):
    size = block.size("xcsupply", "w")
    inner, bottom = BIG_CAP
    block.device("xcsupply", -inner - size, bottom)
    block.device("xcbypass", inner, bottom)
    for sign, name in ((-1, "xcsupply"), (1, "xcbypass")):
        # bottom plate to the edge strap and, at the top, to the trap's VSS point
        plate = block.pins(name, "Metal5")[0]
        block.rect("Metal5", sign * (inner + size + 0.6), bottom - 0.6, sign * EDGE_STRAP[1], bottom + 1.5)
        block.via("Metal5", "TopMetal1", sign * sum(EDGE_STRAP) / 2, bottom + 0.45, 2, 2, (2, 2))
        block.rect("TopMetal1", sign * EDGE_STRAP[0], VSS_BAR[0], sign * EDGE_STRAP[1], bottom + 1.5)
        block.rect("Metal5", sign * (inner - 3.0), TOP_PADS - 1.25, sign * (inner + 0.2), plate.top)
        block.via("Metal5", "TopMetal2", sign * (inner - 2.5), TOP_PADS, 2, 2, (2, 2))
        block.rect("TopMetal2", sign * (inner - 1.5), TOP_PADS - 1.0, sign * 7.5, TOP_PADS + 1.0)

    # VSS bar over the tap strip, out to the edge straps
    block.rect("TopMetal1", -EDGE_STRAP[1], VSS_BAR[0], EDGE_STRAP[1], VSS_BAR[1])

    # vcc on TopMetal2 from the supply capacitor to both loads
    plate = block.pins("xcsupply", "TopMetal1")[0]
    for x in (plate.left + 3.0, plate.center().x, plate.right - 3.0):
        block.via("TopMetal1", "TopMetal2", x, sum(VCC_BAR) / 2, top2=(2, 2))
    block.rect("TopMetal2", plate.left + 1.0, VCC_BAR[0], LOAD_X + 1.0, VCC_BAR[1])

    # vcas from the CB base strip to the bypass capacitor
    strip_end = columns(12)[-1] + 5.65
    block.via("Metal1", "TopMetal1", strip_end - 0.8, CB_Y - 1.66, 2, 2, (2, 2))
    top_plate = block.pins("xcbypass", "TopMetal1")[0]
    block.rect("TopMetal1", strip_end - 1.85, CB_Y - 2.71, top_plate.left + 2.0, top_plate.bottom + 2.0)


def build(devices):
    block = Block(devices)
    taps = draw_transistors(block)
    draw_output(block, taps[0])
    draw_bypass(block)
    for pair in taps:
        pair.draw(block)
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
    view.save_image(path, 1100, 480)


def load_kit():
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev


def main():
    parser = argparse.ArgumentParser(description="Draw the cascode amplifier")
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    options = parser.parse_args()

    _, text, error = captured(load_kit)
    block = None
    if error is None:
        try:
            devices = read_devices(SCHEMATIC)
        except (OSError, LayoutError) as caught:
            error = caught
        else:
            block, more, error = captured(build, devices)
            text += more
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
    box = block.top.dbbox()
    print(f"{GDS}: {box.width():.2f} x {box.height():.2f} um, {len(block.placed)} devices")
    if options.png:
        write_png(options.png)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
