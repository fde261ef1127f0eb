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
placed = set()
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
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirror, x, y)))
    placed.add(instance)


LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}


def box(metal, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[metal])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def stack(bottom, upper, x, y, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 2, "vt1_rows": 2}
    cell = pcell("via_stack", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(metal, text, x, y):
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(text, x, y))


# Two rows of eight cells, collectors facing the horizontal midline where col
# runs. The differential axis is x = 0, with the positive side on the left.
# Rows share their substrate rings, so pitch and row offset follow the npn13G2
# cell: ring outer edge 3.15 um from the centre in x, 3.13/3.58 um in y.
PITCH = 5.8
ROW = 3.33
ROWS = {+1: "pnnpnppn", -1: "nppnpnnp"}
columns = [(index - 3.5) * PITCH for index in range(8)]
HALF_PITCHES = [(index - 3) * PITCH for index in range(7)]

# distances from the midline, for both rows
COLLECTOR = (ROW - 1.25, ROW - 1.01)
EMITTER = (ROW - 0.77, ROW + 0.785)
BASE = (ROW + 1.02, ROW + 1.26)
BASE_HALF = 0.975
STUB_HALF = 0.6
COLLECTOR_HALF = 0.925

# Emitter resistors sit outside the ring, one straight out from each cell, and
# their outer heads share a Metal1 VSS strip. The base tracks lie beyond that.
rsil_width = microns(devices["xrep1"][1]["w"])
rsil_length = microns(devices["xrep1"][1]["l"])
BASE_VIA = ROW + 1.62
PLATE = (ROW + 2.52, ROW + 4.2)
RESISTOR = PLATE[1] + 0.07
VSS_STRIP = (RESISTOR + rsil_length + 0.07, RESISTOR + rsil_length + 1.87)
VSS_MID = sum(VSS_STRIP) / 2
NEAR = (VSS_STRIP[1] + 0.53, VSS_STRIP[1] + 2.33)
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

# VSS strips over the outer heads, on Metal1 and Metal4, stitched at every half
# pitch, joined by Metal4 rungs between the rows and by end straps on the taps
END = columns[-1] + 3.15 + 1.6
for side in ROWS:
    box("Metal1", -END, side * VSS_STRIP[0], END, side * VSS_STRIP[1])
    box("Metal4", -END, side * VSS_STRIP[0], END, side * VSS_STRIP[1])
    for x in HALF_PITCHES:
        stack("Metal1", "Metal4", x, side * VSS_MID, columns=9, rows=3)
for x in HALF_PITCHES:
    if x != 0:
        box("Metal4", x - 0.6, -VSS_STRIP[1], x + 0.6, VSS_STRIP[1])
for x_side in (-1, +1):
    strap = x_side * (END - 0.6)
    box("Metal4", strap - 0.6, -VSS_STRIP[1], strap + 0.6, VSS_STRIP[1])
    for side in ROWS:
        tap = pcell("ptap1", {"w": "0.78u", "l": "1.5u"})
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(strap - 0.39, side * VSS_MID - 0.75)))
        stack("Metal1", "Metal4", strap, side * VSS_MID, columns=1, rows=3)
label("Metal1", "vss", -(END - 0.6), VSS_MID)

# Base stubs leave the base bar on Metal2 and run straight out over the
# resistor to two Metal3 tracks. They are kept narrow because they cross the
# emitter plate and the VSS strip. On the left the far track is bp and the near
# one bn, on the right the other way round, so every net has four cells on each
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
RISER = (25.5, 27.3)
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
    stack("Metal4", "Metal5", 0, side * VSS_MID, columns=9, rows=3)

# risers, base resistors and the vdbl line
RESISTOR_Y = -(FAR[1] + 1.6)
for x_side, name in ((-1, "xrbp"), (+1, "xrbn")):
    inner, outer = x_side * RISER[0], x_side * RISER[1]
    centre = (inner + outer) / 2
    box("Metal3", inner, -FAR[1], outer, FAR[1])
    box("Metal3", inner, -FAR[1], outer, RESISTOR_Y + 0.63)
    device(name, centre - 1.1, RESISTOR_Y)
    stack("Metal1", "Metal3", centre, RESISTOR_Y + 0.78, columns=4, rows=1)
VDBL = (RESISTOR_Y - 1.5, RESISTOR_Y - 0.13)
box("Metal1", -RISER[1] - 0.2, VDBL[0], RISER[1] + 0.2, VDBL[1])
label("Metal1", "vdbl", 0, sum(VDBL) / 2)

# input capacitors, bottom plate (Metal5) to the riser, top plate to the port
CAP_GAP = 0.7
for x_side, name, port in ((-1, "xcinp", "inp"), (+1, "xcinn", "inn")):
    size = microns(devices[name][1]["w"])
    height = microns(devices[name][1]["l"])
    inner = x_side * (RISER[1] + CAP_GAP + 0.6)
    outer = inner + x_side * size
    device(name, min(inner, outer), -height / 2)
    box("Metal5", x_side * RISER[0], -8, inner, 8)
    for y in (-6, -3, 0, 3, 6):
        stack("Metal3", "Metal5", x_side * sum(RISER) / 2, y, columns=3, rows=3)
    # The port sits under the cap's inner corner, the side nearest the amplifier's outputs.
    pad_x = inner + x_side * 0.3
    pad_y = -height / 2 - 2.3
    box("TopMetal1", inner + x_side * 0.53, pad_y - 1.05, inner + x_side * 2.55, -height / 2 + 1.5)
    box("TopMetal1", pad_x - x_side * 1.05, pad_y - 1.05, inner + x_side * 2.55, pad_y + 1.05)
    stack("Metal2", "TopMetal1", pad_x, pad_y, columns=3, rows=3)
    label("Metal2", port, pad_x, pad_y)

# col: via stack at the centre, trunk on TopMetal1 up to the shunt and series
# caps and down to the port below the array, where the feed coil lands
SHUNT_Y = FAR[1] + 1.3
shunt = microns(devices["xcshunt"][1]["w"])
series = microns(devices["xcout"][1]["w"])
SERIES_Y = SHUNT_Y + shunt + 1.7
COL_Y = -(FAR[1] + 4.4)
device("xcshunt", -shunt / 2, SHUNT_Y)
device("xcout", -series / 2, SERIES_Y)
stack("Metal2", "TopMetal1", 0, 0, columns=3, rows=3)
stack("Metal2", "TopMetal1", 0, COL_Y, columns=3, rows=3)
box("TopMetal1", -1.05, COL_Y - 1.05, 1.05, SERIES_Y + series / 2)
label("Metal2", "col", 0, COL_Y)

# The shunt cap's bottom plate comes down to the top VSS strip as a Metal5
# shield over the top crossing, so the col trunk loads neither base net.
box("Metal5", -2.4, VSS_STRIP[0], 2.4, SHUNT_Y)

# rfout from the series cap's bottom plate
RFOUT_Y = SERIES_Y + series + 1.6
box("Metal5", -1.0, SERIES_Y + series, 1.0, RFOUT_Y + 0.9)
stack("Metal2", "Metal5", 0, RFOUT_Y, columns=3, rows=3)
label("Metal2", "rfout", 0, RFOUT_Y)

# vfeed port just under col, then the feed bypass cap on the axis
VFEED_Y = COL_Y - 4
feed_width = microns(devices["xcfeed"][1]["w"])
feed_height = microns(devices["xcfeed"][1]["l"])
FEED_TOP = VFEED_Y - 1.8
FEED_BOTTOM = FEED_TOP - feed_height
device("xcfeed", -feed_width / 2, FEED_BOTTOM)
stack("Metal2", "TopMetal1", 0, VFEED_Y, columns=3, rows=3)
box("TopMetal1", -3, FEED_TOP - 1, 3, VFEED_Y + 1.05)
label("Metal2", "vfeed", 0, VFEED_Y)

# The feed cap's bottom plate returns to the lower VSS strip over a Metal5
# plane as wide as the cap, which also shields the bottom crossing. The plane
# has a slot on the axis for the two port stacks.
PLANE = feed_width / 2 + 0.6
SLOT = 1.3
for x_side in (-1, +1):
    box("Metal5", x_side * SLOT, -VSS_STRIP[0], x_side * PLANE, FEED_TOP)
box("Metal5", -SLOT, -VSS_STRIP[0], SLOT, COL_Y + 1.15)
for x in HALF_PITCHES:
    if x != 0:
        stack("Metal4", "Metal5", x, -VSS_MID, columns=9, rows=3)

# feed resistor under the cap, vcc on its lower head
resistor_width = microns(devices["xrfeed"][1]["w"])
resistor_length = microns(devices["xrfeed"][1]["l"])
FEED_STACK_Y = FEED_BOTTOM - 1.65
RFEED_Y = FEED_STACK_Y - 1.2 - resistor_length
device("xrfeed", -resistor_width / 2, RFEED_Y)
stack("Metal1", "TopMetal1", 0, FEED_STACK_Y, columns=16, rows=2)
box("TopMetal1", -3, FEED_STACK_Y, 3, FEED_BOTTOM + 1)
box("Metal1", -resistor_width / 2, RFEED_Y + resistor_length + 0.2,
    resistor_width / 2, FEED_STACK_Y + 0.31)
VCC_Y = (RFEED_Y - 2.4, RFEED_Y - 0.2)
box("Metal1", -resistor_width / 2, VCC_Y[0], resistor_width / 2, VCC_Y[1])
label("Metal1", "vcc", 0, sum(VCC_Y) / 2)

# every schematic device drawn exactly once
missing = sorted(set(devices) - placed)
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
