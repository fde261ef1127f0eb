# Doubler layout on SG13G2 PCells, sized from circuits/dbl.spice

import argparse
import os
import re
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

SCHEMATIC = "circuits/dbl.spice"
GDS = "build/gds/dbl.gds"

parser = argparse.ArgumentParser()
parser.add_argument("--png", help="also render the layout to this PNG")
arguments = parser.parse_args()

# schematic sizes
devices = {}
inside = False
for line in open(SCHEMATIC):
    words = line.split()
    if not words or words[0].startswith("*"):
        continue
    if words[0].lower() == ".subckt":
        inside = words[1] == "dbl"
    elif words[0].lower() == ".ends":
        inside = False
    elif inside and words[0][0] in "xX":
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        devices[words[0]] = (model, params)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dbl")
placed = {}
failures = []


def pcell(name, params):
    # The kit's PCells print a traceback and return an empty or partial cell
    # on a bad size, so their output is captured and searched.
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    with tempfile.TemporaryFile(mode="w+") as capture:
        os.dup2(capture.fileno(), 1)
        os.dup2(capture.fileno(), 2)
        try:
            cell = layout.create_cell(name, "SG13_dev", params)
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for fd in saved:
                os.close(fd)
        capture.seek(0)
        log = capture.read()
    if log.strip():
        sys.stdout.write(log)
    if cell is None or cell.bbox().empty() or re.search(r"traceback|error", log, re.I):
        failures.append(f"PCell {name} {params} failed")
    return cell


def microns(value):
    scale = {"u": 1, "n": 1e-3, "m": 1e3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def device(instance, x, y, mirror=False):
    if instance not in devices or instance in placed:
        failures.append(f"{instance} is not in {SCHEMATIC} or is drawn twice")
        return
    model, params = devices[instance]
    if model == "npn13G2":
        cell = pcell("npn13G2", {"Nx": int(params.get("Nx", 1))})
    elif model == "rppd":
        sizes = {"w": params["w"], "l": params["l"], "b": int(params.get("b", 0))}
        if "ps" in params:
            sizes["ps"] = params["ps"]
        cell = pcell("rppd", sizes)
    elif model == "rsil":
        cell = pcell("rsil", {"w": params["w"], "l": params["l"]})
    elif model == "cap_cmim":
        cell = pcell("cmim", {"w": params["w"], "l": params["l"]})
    else:
        failures.append(f"{instance}: no PCell for {model}")
        return
    trans = pya.DTrans(0, mirror, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    placed[instance] = (cell, trans)


def pins(instance, metal="Metal1"):
    # Metal1 pads of a placed device, lowest first
    cell, trans = placed[instance]
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
    return sorted((poly.bbox().to_dtype(layout.dbu).transformed(trans) for poly in region.each()),
                  key=lambda found: found.center().y)


def extent(instance):
    cell, trans = placed[instance]
    return cell.dbbox().transformed(trans)


LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}


def box(metal, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[metal])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def stack(bottom, upper, x, y, columns=2, rows=2, top_cuts=2):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": top_cuts, "vt1_rows": top_cuts}
    cell = pcell("via_stack", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(metal, text, x, y):
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(text, x, y))


# Two rows of ten cells, collectors facing the horizontal midline where col
# runs. The differential axis is x = 0, with the positive side on the left.
# Rows share their substrate rings, so pitch and row offset follow the npn13G2
# cell: ring outer edge 3.15 um from the centre in x, 3.13/3.58 um in y.
PITCH = 5.8
ROW = 3.33
ROWS = {+1: "pnnpnpnppn", -1: "nppnpnpnnp"}
CELLS = len(ROWS[+1])
columns = [(index - (CELLS - 1) / 2) * PITCH for index in range(CELLS)]
HALF_PITCHES = [(index - (CELLS - 2) / 2) * PITCH for index in range(CELLS - 1)]

# distances from the midline, for both rows
COLLECTOR = (ROW - 1.25, ROW - 1.01)
EMITTER = (ROW - 0.77, ROW + 0.785)
BASE = (ROW + 1.02, ROW + 1.26)
BASE_HALF = 0.975
STUB_HALF = 0.6
COLLECTOR_HALF = 0.925

# Emitter resistors sit outside the ring, one straight out from each cell, and
# their outer heads share a Metal1 strip, vse. The base tracks lie beyond that.
rsil_width = microns(devices["xrep1"][1]["w"])
rsil_length = microns(devices["xrep1"][1]["l"])
BASE_VIA = ROW + 1.62
PLATE = (ROW + 2.52, ROW + 4.2)
RESISTOR = PLATE[1] + 0.07
STRIP = (RESISTOR + rsil_length + 0.07, RESISTOR + rsil_length + 1.87)
STRIP_MID = sum(STRIP) / 2
NEAR = (STRIP[1] + 0.53, STRIP[1] + 2.33)
FAR = (NEAR[1] + 1.4, NEAR[1] + 3.2)
FLANK = (1.25, 2.7)

# cells and their emitter resistors
count = {"p": 0, "n": 0}
for side, pattern in ROWS.items():
    for x, net in zip(columns, pattern):
        count[net] += 1
        device(f"xq{net}{count[net]}", x, side * ROW, mirror=side > 0)
        device(f"xre{net}{count[net]}", x - rsil_width / 2, side * RESISTOR, mirror=side < 0)

# collectors: straps to a col bus on the midline
for x in columns:
    box("Metal1", x - COLLECTOR_HALF, -COLLECTOR[1], x + COLLECTOR_HALF, COLLECTOR[1])
    stack("Metal1", "Metal2", x, 0, columns=4, rows=4)
BUS = 0.9
box("Metal1", columns[0] - COLLECTOR_HALF, -BUS, columns[-1] + COLLECTOR_HALF, BUS)
box("Metal2", columns[0] - COLLECTOR_HALF, -BUS, columns[-1] + COLLECTOR_HALF, BUS)

# The emitter leaves the cell sideways on Metal1, passes the base bar on both
# sides and closes on a plate that ends in the resistor's inner head. It stays
# on Metal1 throughout, because one Via1 cut is about 9 ohm and the emitter
# carries beta times the base current. The route adds about 0.25 ohm to the
# 8 ohm resistor, the same for every cell.
count = {"p": 0, "n": 0}
for side, pattern in ROWS.items():
    for x, net in zip(columns, pattern):
        count[net] += 1
        box("Metal1", x - FLANK[1], side * EMITTER[0], x + FLANK[1], side * EMITTER[1])
        for x_side in (-1, +1):
            box("Metal1", x + x_side * FLANK[0], side * EMITTER[0], x + x_side * FLANK[1], side * PLATE[1])
        box("Metal1", x - FLANK[1], side * PLATE[0], x + FLANK[1], side * PLATE[1])
        label("Metal1", f"e{net}{count[net]}", x, side * sum(PLATE) / 2)

# vse strips over the outer heads, on Metal1 and Metal4, stitched at every half
# pitch and joined by Metal4 rungs between the rows. They run out past the
# outermost tail column so that every tail strap lands on them.
END = columns[-1] + 6.6
for side in ROWS:
    box("Metal1", -END, side * STRIP[0], END, side * STRIP[1])
    box("Metal4", -END, side * STRIP[0], END, side * STRIP[1])
    for x in HALF_PITCHES:
        stack("Metal1", "Metal4", x, side * STRIP_MID, columns=9, rows=3)
for x in HALF_PITCHES:
    if x != 0:
        box("Metal4", x - 0.6, -STRIP[1], x + 0.6, STRIP[1])
for x_side in (-1, +1):
    strap = x_side * (END - 0.6)
    box("Metal4", strap - 0.6, -STRIP[1], strap + 0.6, STRIP[1])
label("Metal1", "vse", -(END - 0.6), -STRIP_MID)

# Base stubs leave the base bar on Metal2 and run straight out over the
# resistor to two Metal3 tracks. They are kept narrow because they cross the
# emitter plate and the vse strip. On the left the far track is bp and the near
# one bn, on the right the other way round, so every net has five cells on each
# track.
for side, pattern in ROWS.items():
    for x, net in zip(columns, pattern):
        far = (net == "p") == (x < 0)
        track = FAR if far else NEAR
        box("Metal1", x - BASE_HALF, side * BASE[0], x + BASE_HALF, side * (BASE_VIA + 0.6))
        stack("Metal1", "Metal2", x, side * BASE_VIA, columns=4, rows=3)
        box("Metal2", x - STUB_HALF, side * (BASE_VIA - 0.5), x + STUB_HALF, side * track[1])
        stack("Metal2", "Metal3", x, side * sum(track) / 2, columns=3, rows=4)

# Tracks and their crossing at the axis. The net that crosses far-left to
# near-right goes over on Metal4 in the top crossing and stays on Metal3 in the
# bottom one, so bp and bn each get one Metal4 crossing and two via pairs.
RISER = (columns[-1] + 7.9, columns[-1] + 9.7)
for side in ROWS:
    near = [side * value for value in NEAR]
    far = [side * value for value in FAR]
    bridge_left = side > 0
    for x_side in (-1, +1):
        # far track from the riser to the axis, near track from its outermost cell
        outermost = max(abs(x) for x, net in zip(columns, ROWS[side])
                        if x * x_side > 0 and (net == "n") == (x_side < 0))
        far_inner = 0.8 if bridge_left == (x_side < 0) else -0.5
        near_inner = -0.5 if bridge_left == (x_side < 0) else 0.8
        box("Metal3", x_side * RISER[1], far[0], x_side * far_inner, far[1])
        box("Metal3", x_side * (outermost + STUB_HALF), near[0], x_side * near_inner, near[1])
    # Metal3 jog of the net that stays down
    box("Metal3", -0.5, near[0], 0.5, far[1])
    # Metal4 bridge: far-left to near-right at the top, near-left to far-right below
    bridge_far = -1 if bridge_left else +1
    box("Metal4", bridge_far * 1.9, far[0], -bridge_far * 0.5, far[1])
    box("Metal4", -0.5, near[0], 0.5, far[1])
    box("Metal4", -bridge_far * 1.9, near[0], bridge_far * 0.5, near[1])
    stack("Metal3", "Metal4", bridge_far * 1.35, sum(far) / 2, columns=2, rows=4)
    stack("Metal3", "Metal4", -bridge_far * 1.35, sum(near) / 2, columns=2, rows=4)

# Risers, with the base resistors on top and the vdbl line above them. The
# risers run down past the array to the input capacitors at the bottom corners.
RESISTOR_Y = FAR[1] + 1.6
RISER_BOTTOM = -(FAR[1] + 0.5)
for x_side, name in ((-1, "xrbp"), (+1, "xrbn")):
    inner, outer = x_side * RISER[0], x_side * RISER[1]
    centre = (inner + outer) / 2
    box("Metal3", inner, RISER_BOTTOM - 1.5, outer, RESISTOR_Y - 0.63)
    device(name, centre - 1.1, RESISTOR_Y, mirror=True)
    stack("Metal1", "Metal3", centre, RESISTOR_Y - 0.78, columns=4, rows=1)
VDBL = (RESISTOR_Y + 0.13, RESISTOR_Y + 1.5)
box("Metal1", -RISER[1] - 0.2, VDBL[0], RISER[1] + 0.2, VDBL[1])
label("Metal1", "vdbl", 10.0, sum(VDBL) / 2)

# The shunt capacitor's bottom plate comes down over the top crossing as a
# Metal5 shield, so the col trunk loads neither base net.
SHUNT_Y = VDBL[1] + 0.9
shunt = microns(devices["xcshunt"][1]["w"])
series = microns(devices["xcout"][1]["w"])
# the shunt capacitor's slot is kept at 3.6 um whatever its size, so that the
# top edge and the feed capacitor under it stay where the inputs leave room
SERIES_Y = SHUNT_Y + max(shunt, 3.6) + 1.7
device("xcshunt", -shunt / 2, SHUNT_Y)
device("xcout", -series / 2, SERIES_Y)
stack("Metal2", "TopMetal1", 0, 0, columns=3, rows=3)
box("TopMetal1", -1.05, -1.05, 1.05, SERIES_Y + series / 2)
box("Metal5", -2.4, STRIP[0], 2.4, SHUNT_Y + 0.5)

# rfout from the series cap's bottom plate to the top edge
RFOUT_Y = SERIES_Y + series + 1.6
box("Metal5", -1.0, SERIES_Y + series, 1.0, RFOUT_Y + 0.9)
stack("Metal2", "Metal5", 0, RFOUT_Y, columns=3, rows=3)
label("Metal2", "rfout", 0, RFOUT_Y)
TOP_EDGE = RFOUT_Y + 1.05

# col port on the top edge beside rfout, where the feed coil lands
COL_X = -8.0
COL_STUB_Y = SHUNT_Y - 2.9
box("TopMetal1", COL_X - 1.05, COL_STUB_Y - 0.9, 1.05, COL_STUB_Y + 0.9)
box("TopMetal1", COL_X - 1.05, COL_STUB_Y - 0.9, COL_X + 1.05, TOP_EDGE)
stack("Metal2", "TopMetal1", COL_X, RFOUT_Y, columns=3, rows=3)
label("Metal2", "col", COL_X, RFOUT_Y)

# top VSS: a Metal5 strap from the shunt plate to both sides
VSS_TOP = (VDBL[1] + 0.45, VDBL[1] + 1.95)
box("Metal5", -(RISER[1] + 1.6), VSS_TOP[0], RISER[1] + 1.6, VSS_TOP[1])

# Tail cells: two rows of eight under the array on the same pitch, back to back
# about one substrate tap strip that carries their resistors' VSS ends. Each
# column's two collectors share one Metal4 strap up to the lower vse strip.
TAILS = 8
tail_columns = [(index - (TAILS - 1) / 2) * PITCH for index in range(TAILS)]
TAIL_Y = -(FAR[1] + 0.4 + 3.13)
TAIL_RESISTOR = TAIL_Y - 4.95
TAIL_END = tail_columns[-1] + 3.65
tap = pcell("ptap1", {"w": f"{2 * TAIL_END - 1.0:.3f}u", "l": "0.78u"})
resistor_box = pcell("rppd", {"w": devices["xrt1"][1]["w"], "l": devices["xrt1"][1]["l"], "b": 0}).dbbox()
tap_y = resistor_box.bottom + TAIL_RESISTOR - 0.4 - tap.dbbox().top
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(-tap.dbbox().center().x, tap_y)))
tap_metal = tap.dbbox().moved(0, tap_y)
TAP_MID = tap_metal.center().y
tail_width = microns(devices["xrt1"][1]["w"])


def tail_row(first, flip):
    def fy(value):
        return 2 * TAP_MID - value if flip else value

    for index, x in enumerate(tail_columns):
        number = first + index
        device(f"xqt{number}", x, fy(TAIL_Y), mirror=flip)
        box("Metal1", x - COLLECTOR_HALF, fy(TAIL_Y + 1.01), x + COLLECTOR_HALF, fy(TAIL_Y + 1.75))
        stack("Metal1", "Metal4", x, fy(TAIL_Y + 1.40), columns=3, rows=2)

        # emitter down to its own rppd, the resistor's far head on the tap strip
        resistor = f"xrt{number}"
        device(resistor, x - tail_width / 2, fy(TAIL_RESISTOR), mirror=flip)
        near, far = sorted(pins(resistor), key=lambda pad: abs(pad.center().y - fy(TAIL_Y)))
        box("Metal2", x - 0.5, near.center().y, x + 0.5, fy(TAIL_Y))
        stack("Metal1", "Metal2", x, near.center().y, columns=2, rows=1)
        box("Metal1", far.left, far.center().y, far.right, TAP_MID)
        label("Metal2", f"et{number}", x, (near.center().y + fy(TAIL_Y)) / 2 - (0 if flip else 1.0))
    # vtail strip along the base bars
    box("Metal1", -TAIL_END, fy(TAIL_Y - 2.1), TAIL_END, fy(TAIL_Y - 1.02))
    return fy(TAIL_Y - 1.56)


vtail_upper = tail_row(1, False)
vtail_lower = tail_row(TAILS + 1, True)
box("Metal1", -TAIL_END + 0.5, tap_metal.bottom, TAIL_END - 0.5, tap_metal.top)
label("Metal1", "vss", 0.0, TAP_MID)
LOWER_COLLECTOR = 2 * TAP_MID - (TAIL_Y + 1.75)
BOTTOM = 2 * TAP_MID - (TAIL_Y + 3.13)
for x in tail_columns:
    box("Metal4", x - 0.45, LOWER_COLLECTOR, x + 0.45, -STRIP[0])

# Bypass of vse: the tail straps and the lower strip stitch to a Metal5 plane,
# the capacitor's bottom plate; its top plate goes out to VSS stacks on the tap
# strip beyond the plane.
bypass = microns(devices["xcse"][1]["w"])
PLANE = bypass / 2 + 1.0
BYPASS_Y = (LOWER_COLLECTOR + 0.5 - STRIP[0]) / 2 - bypass / 2
box("Metal5", -PLANE, LOWER_COLLECTOR, PLANE, -STRIP[0])
device("xcse", -bypass / 2, BYPASS_Y)
for x in HALF_PITCHES:
    if abs(x) < PLANE - 1.0:
        stack("Metal4", "Metal5", x, -STRIP_MID, columns=9, rows=3)
for x in tail_columns:
    if abs(x) < PLANE - 0.6:
        stack("Metal4", "Metal5", x, LOWER_COLLECTOR + 1.0, columns=2, rows=2)
# VSS stacks on the tap strip between the first two tail columns clear of the plane
VSS_X = next((a + b) / 2 for a, b in zip(tail_columns, tail_columns[1:]) if (a + b) / 2 > PLANE + 1.5)
for x_side in (-1, +1):
    stack("Metal1", "TopMetal1", x_side * VSS_X, TAP_MID, columns=2, rows=2, top_cuts=2)
    box("TopMetal1", x_side * (VSS_X + 1.2), TAP_MID - 1.2, x_side * (bypass / 2 - 1.0), TAP_MID + 1.2)

# Input capacitors at the bottom corners: the bottom plate (Metal5) meets the
# riser, the top plate runs out to the port on the bottom edge, the side that
# faces the amplifier.
CAP_INNER = RISER[1] + 1.9
for x_side, name, port in ((-1, "xcinp", "inp"), (+1, "xcinn", "inn")):
    size = microns(devices[name][1]["w"])
    height = microns(devices[name][1]["l"])
    inner = x_side * CAP_INNER
    outer = inner + x_side * size
    device(name, min(inner, outer), BOTTOM)
    box("Metal5", x_side * RISER[0], RISER_BOTTOM - 1.5, inner + x_side * 2.0, RISER_BOTTOM + 1.5)
    for y in (RISER_BOTTOM - 0.6, RISER_BOTTOM + 0.6):
        stack("Metal3", "Metal5", x_side * sum(RISER) / 2, y, columns=3, rows=2)
    pad_x = inner + x_side * 0.3
    pad_y = BOTTOM - 2.3
    box("TopMetal1", inner + x_side * 0.53, pad_y - 1.05, inner + x_side * 2.55, BOTTOM + 1.5)
    box("TopMetal1", pad_x - x_side * 1.05, pad_y - 1.05, inner + x_side * 2.55, pad_y + 1.05)
    stack("Metal2", "TopMetal1", pad_x, pad_y, columns=3, rows=3)
    label("Metal2", port, pad_x, pad_y)
BOTTOM_EDGE = BOTTOM - 3.35

# vtail on the left and VSS on the right, each a Metal2 column from the tail
# rows up to the top side
SIDE_X = RISER[1] + 0.8
box("Metal2", -SIDE_X - 0.5, BOTTOM_EDGE, -SIDE_X + 0.5, VSS_TOP[1] + 4.5)
for y in (vtail_upper, vtail_lower):
    box("Metal1", -SIDE_X - 0.5, y - 0.54, -TAIL_END, y + 0.54)
    stack("Metal1", "Metal2", -SIDE_X, y, columns=2, rows=2)
label("Metal2", "vtail", -SIDE_X, BOTTOM_EDGE + 0.5)
box("Metal2", SIDE_X - 0.5, TAP_MID - 0.4, SIDE_X + 0.5, VSS_TOP[1])
box("Metal1", TAIL_END - 0.5, tap_metal.bottom, SIDE_X + 0.5, tap_metal.top)
stack("Metal1", "Metal2", SIDE_X, TAP_MID, columns=2, rows=1)
stack("Metal2", "Metal5", SIDE_X, sum(VSS_TOP) / 2, columns=2, rows=3)

# Feed capacitor and resistor on the left. The feed coil lands on the top edge
# at vfeed, on the capacitor's top plate, and at col.
feed = microns(devices["xcfeed"][1]["w"])
feed_height = microns(devices["xcfeed"][1]["l"])
FEED_RIGHT = -(SIDE_X + 1.5)
FEED_TOP = TOP_EDGE - 3.2
FEED_BOTTOM = FEED_TOP - feed_height
device("xcfeed", FEED_RIGHT - feed, FEED_BOTTOM)
VFEED_X = FEED_RIGHT - 1.5
box("TopMetal1", VFEED_X - 1.05, FEED_TOP - 2.0, VFEED_X + 1.05, TOP_EDGE)
stack("Metal2", "TopMetal1", VFEED_X, TOP_EDGE - 1.05, columns=3, rows=3)
label("Metal2", "vfeed", VFEED_X, TOP_EDGE - 1.05)
box("Metal5", -(RISER[1] + 1.6), VSS_TOP[0], FEED_RIGHT - 1.0, VSS_TOP[1])

resistor_width = microns(devices["xrfeed"][1]["w"])
resistor_length = microns(devices["xrfeed"][1]["l"])
FEED_CENTRE = FEED_RIGHT - feed / 2
FEED_STACK_Y = FEED_BOTTOM - 1.65
RFEED_Y = FEED_STACK_Y - 1.2 - resistor_length
device("xrfeed", FEED_CENTRE - resistor_width / 2, RFEED_Y)
stack("Metal1", "TopMetal1", FEED_CENTRE, FEED_STACK_Y, columns=16, rows=2)
box("TopMetal1", FEED_CENTRE - 3, FEED_STACK_Y, FEED_CENTRE + 3, FEED_BOTTOM + 1)
box("Metal1", FEED_CENTRE - resistor_width / 2, RFEED_Y + resistor_length + 0.2,
    FEED_CENTRE + resistor_width / 2, FEED_STACK_Y + 0.31)
LEFT_EDGE = FEED_RIGHT - feed - 0.6
VCC_Y = (RFEED_Y - 2.4, RFEED_Y - 0.2)
box("Metal1", LEFT_EDGE, VCC_Y[0], FEED_CENTRE + resistor_width / 2, VCC_Y[1])
label("Metal1", "vcc", LEFT_EDGE + 0.5, sum(VCC_Y) / 2)

# vdbl: a diode from vfeed and a tail cell under it, top left
CELL_Y = VSS_TOP[1] + 0.5 + 3.58
SINK_X = -(SIDE_X - 4.8)
BUF_X = SINK_X + PITCH
device("xqsink", SINK_X, CELL_Y)
device("xqbuf", BUF_X, CELL_Y)
ROUTE = 2.45

# sink: base to the vtail column, collector down to the vdbl line on Metal2
box("Metal1", -SIDE_X - 0.5, CELL_Y - 1.26, SINK_X + BASE_HALF, CELL_Y - 1.02)
box("Metal1", -SIDE_X - 0.5, CELL_Y - 1.5, -SIDE_X + 0.5, CELL_Y - 0.78)
stack("Metal1", "Metal2", -SIDE_X, CELL_Y - 1.14, columns=2, rows=1)
box("Metal1", SINK_X - COLLECTOR_HALF, CELL_Y + 1.01, SINK_X + ROUTE + 0.35, CELL_Y + 1.25)
box("Metal1", SINK_X + ROUTE - 0.35, CELL_Y + 0.85, SINK_X + ROUTE + 0.35, CELL_Y + 1.45)
stack("Metal1", "Metal2", SINK_X + ROUTE, CELL_Y + 1.15, columns=1, rows=2)
box("Metal2", SINK_X + ROUTE - 0.3, sum(VDBL) / 2, SINK_X + ROUTE + 0.3, CELL_Y + 1.45)
stack("Metal1", "Metal2", SINK_X + ROUTE, sum(VDBL) / 2, columns=1, rows=2)

# sink emitter up to its resistor, whose far head drops onto the feed
# capacitor's bottom plate (VSS)
sink_width = microns(devices["xresink"][1]["w"])
device("xresink", SINK_X - sink_width / 2, CELL_Y + 4.3)
near, far = sorted(pins("xresink"), key=lambda pad: abs(pad.center().y - CELL_Y))
box("Metal2", SINK_X - 0.5, CELL_Y, SINK_X + 0.5, near.center().y)
stack("Metal1", "Metal2", SINK_X, near.center().y, columns=2, rows=1)
box("Metal1", FEED_RIGHT - 1.0, far.bottom - 0.2, far.right, far.top + 0.2)
stack("Metal1", "Metal5", FEED_RIGHT - 0.4, far.center().y, columns=2, rows=2)
label("Metal2", "esink", SINK_X, CELL_Y + 2.0)

# diode: collector and base joined on its right, to vfeed over TopMetal1;
# emitter down to the vdbl line
JOIN = BUF_X + ROUTE
box("Metal1", BUF_X - COLLECTOR_HALF, CELL_Y + 1.01, JOIN + 0.3, CELL_Y + 1.25)
box("Metal1", BUF_X - BASE_HALF, CELL_Y - 1.26, JOIN + 0.3, CELL_Y - 1.02)
box("Metal1", JOIN - 0.3, CELL_Y - 1.26, JOIN + 0.3, CELL_Y + 1.25)
stack("Metal1", "TopMetal1", JOIN, CELL_Y, columns=2, rows=2, top_cuts=1)
box("TopMetal1", FEED_RIGHT - 1.0, FEED_TOP - 4.0, JOIN + 0.9, FEED_TOP - 2.0)
box("TopMetal1", JOIN - 0.9, CELL_Y - 0.9, JOIN + 0.9, FEED_TOP - 2.0)
box("Metal2", BUF_X - 0.5, sum(VDBL) / 2, BUF_X + 0.5, CELL_Y)
stack("Metal1", "Metal2", BUF_X, sum(VDBL) / 2, columns=2, rows=2)

# vdbl bypass on the right, its bottom plate on the top VSS strap
dbl_cap = microns(devices["xcdbl"][1]["w"])
DBL_CAP_X = 6.5
device("xcdbl", DBL_CAP_X, VSS_TOP[0])
box("Metal5", DBL_CAP_X - 0.6, VSS_TOP[0], DBL_CAP_X + dbl_cap + 0.6, VSS_TOP[1])
TAB_X = DBL_CAP_X + dbl_cap + 2.6
box("TopMetal1", DBL_CAP_X + dbl_cap - 2.0, VDBL[0], TAB_X + 1.0, VSS_TOP[1] + 3.0)
stack("Metal1", "TopMetal1", TAB_X, sum(VDBL) / 2, columns=2, rows=2, top_cuts=1)

# every schematic device drawn exactly once
missing = sorted(set(devices) - set(placed))
if missing:
    failures.append("not drawn: " + " ".join(missing))
if failures:
    for failure in failures:
        print("dbl layout:", failure, file=sys.stderr)
    sys.exit(1)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"{GDS}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

if arguments.png:
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    frame = top.dbbox().enlarged(3, 3)
    view.zoom_box(frame)
    view.save_image(arguments.png, 900, round(900 * frame.height() / frame.width()))
