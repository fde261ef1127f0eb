#!/usr/bin/env python3
# Draws the buffer from the kit's PCells into build/gds/buf.gds, run from the project root

import argparse
import contextlib
import io
import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]

import pya  # noqa: E402

SCHEMATIC = "circuits/buf.spice"
GDS = "build/gds/buf.gds"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the kit's PCell for each schematic model
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim"}

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
M1_TEXT, M2_TEXT = (8, 25), (10, 25)
M1_PIN, M2_PIN = (8, 2), (10, 2)

# The columns run nppn pnnp nppn pnnp from left to right. Both sides then share
# one centroid, and the mirror about x = 0 turns every p column into an n column.
SIDES = "nppnpnnpnppnpnnp"

# track widths, gaps and offsets, in um
BASE_TRACK = 0.6
EMIT_TRACK = 1.2
EMIT_DROP = 1.0
ROW_GAP = 0.35
TRACK_SPREAD = 1.5
CAP_GAP = 6.0
TM1_DROP = 1.7
TM1_DROP_X = 7.5

# Where the tracks of the two sides cross, p turns down at -JOG and n at +JOG.
JOG = 3.0

STOPPER_VIAS = 10

# via pitch and end cover of the kit's Via1 to Via4
VIA_PITCH = 0.41
VIA_COVER = 0.05

# drawing grid, in um
GRID = 0.005

LAYERS = {"Metal1": M1, "Metal2": M2, "Metal3": M3, "Metal4": M4, "Metal5": M5, "TopMetal1": TM1}


def snap(value):
    return round(value / GRID) * GRID


class LayoutError(Exception):
    pass


def fail(message):
    raise LayoutError(message)


@contextlib.contextmanager
def kit_output():
    # A bad size makes the kit's PCell print a traceback and return an empty or
    # partial cell while KLayout goes on, so any such output stops the script.
    captured = io.StringIO()
    try:
        with contextlib.redirect_stdout(captured), contextlib.redirect_stderr(captured):
            yield
    finally:
        sys.stdout.write(captured.getvalue())
    if "Traceback" in captured.getvalue() or "ERROR" in captured.getvalue():
        fail("the PDK reported an error")


def read_devices(path, subckt):
    lines, inside = [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if inside and lines:
                    lines[-1] += " " + line[1:]
                continue
            words = line.lower().split()
            if words[0] == ".subckt" and words[1] == subckt:
                inside = True
            elif words[0] == ".ends":
                inside = False
            elif inside:
                lines.append(line)
    if not lines:
        fail(f"{path}: no subcircuit {subckt}")
    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            fail(f"{path}: no PCell draws this element: {line}")
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (plain[-1], params)
    return devices


class Placed:
    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans
        self.box = trans * cell.dbbox()

    def pins(self, layer):
        index = self.layout.find_layer(*layer)
        boxes = [] if index is None else [self.trans * shape.dbbox() for shape in self.cell.each_shape(index)]
        if not boxes:
            fail(f"{self.cell.name} has no pins on {layer}")
        return sorted(boxes, key=lambda box: box.center().y)


class Block:
    def __init__(self, devices):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("buf")
        self.devices = devices
        self.placed = set()
        self.variants = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            with kit_output():
                cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                fail(f"PCell {name} {params} is missing or empty")
            self.variants[key] = cell
        return self.variants[key]

    def cell_of(self, name):
        if name not in self.devices:
            fail(f"{name} is not in {SCHEMATIC}")
        model, values = self.devices[name]
        if model not in PCELLS:
            fail(f"{name}: no PCell for model {model}")
        if model == "npn13G2":
            params = {"Nx": int(values.get("nx", 1))}
        else:
            params = {"w": values["w"], "l": values["l"]}
            if model == "rppd":
                params["b"] = int(values.get("b", 0))
                if "ps" in values:
                    params["ps"] = values["ps"]
        return self.pcell(PCELLS[model], params)

    def shape_of(self, name, x=0.0, y=0.0, mirror=False):
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, x, y)
        return Placed(self.layout, self.cell_of(name), trans)

    def insert(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Placed(self.layout, cell, trans)

    def device(self, name, x, y, mirror=False):
        if name in self.placed:
            fail(f"{name} is placed twice")
        self.placed.add(name)
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, x, y)
        return self.insert(self.cell_of(name), trans)

    def kit_cell(self, name, params, x, y):
        return self.insert(self.pcell(name, params), pya.DTrans(snap(x), snap(y)))

    def via(self, bottom, top, x, y, columns=2, rows=2, **more):
        params = via_params(bottom, top, columns, rows)
        params.update(more)
        return self.kit_cell("via_stack", params, x, y)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DText(text, x, y))

    def check_complete(self):
        missing = sorted(set(self.devices) - self.placed)
        if missing:
            fail("not placed: " + " ".join(missing))


def vias_across(width):
    return max(2, int((width - 2 * VIA_COVER + 0.22) / VIA_PITCH))


def crossing_via(block, layer, bridge, width):
    across = vias_across(width)
    return block.pcell("via_stack", via_params(layer, bridge, 2 * across, across)).dbbox()


def crossing_rise(block, layer, bridge, width):
    pad = crossing_via(block, layer, bridge, width)
    rise_mid = pad.height() / 2 + width / 2 + 0.6
    return rise_mid, rise_mid + pad.height() + 0.3


def track_pair(block, layer, bridge, y_low, y_high, width, reach_high, reach_low):
    # p runs on the high track left of the axis and on the low one right of
    # it, n the other way round. At the crossing each side goes up to the
    # bridge layer and back once, and n passes p's bridge at right angles on
    # a middle track, so both sides see the same vias and the same length.
    metal, over = LAYERS[layer], LAYERS[bridge]
    half = width / 2
    across = vias_across(width)
    pad = crossing_via(block, layer, bridge, width)
    rise_mid, rise_high = crossing_rise(block, layer, bridge, width)
    if y_high - y_low < rise_high - 0.001:
        fail(f"tracks on {layer} are {y_high - y_low:.2f} um apart, under {rise_high:.2f} um")
    y_mid = snap(min(max((y_low + y_high) / 2, y_low + rise_mid), y_high - rise_high + rise_mid))
    step = pad.width() / 2 + 0.3 + half

    def via(x, y):
        block.via(layer, bridge, x, y, columns=2 * across, rows=across)

    # p turns down on the bridge layer at -JOG
    block.rect(metal, -reach_high, y_high - half, -JOG, y_high + half)
    via(-JOG, y_high)
    block.rect(over, -JOG - half, y_low, -JOG + half, y_high)
    via(-JOG, y_low)
    block.rect(metal, -JOG, y_low - half, reach_low, y_low + half)

    # n turns down on the bridge layer at +JOG to the middle track, passes
    # p's bridge and drops to the low track beyond p's via
    block.rect(metal, JOG, y_high - half, reach_high, y_high + half)
    via(JOG, y_high)
    block.rect(over, JOG - half, y_mid, JOG + half, y_high)
    via(JOG, y_mid)
    block.rect(metal, -JOG - step - half, y_mid - half, JOG, y_mid + half)
    block.rect(metal, -JOG - step - half, y_low - half, -JOG - step + half, y_mid + half)
    block.rect(metal, -reach_low, y_low - half, -JOG - step + half, y_low + half)
    return y_mid


def via_params(bottom, top, columns, rows):
    return {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}


def build(devices):
    block = Block(devices)

    # columns and device names
    pitch = block.cell_of("xqp1").dbbox().width()
    columns = [(index - (len(SIDES) - 1) / 2) * pitch for index in range(len(SIDES))]
    edge = len(SIDES) * pitch / 2
    count = {"p": 0, "n": 0}
    units = []
    for side, x in zip(SIDES, columns):
        count[side] += 1
        high = (side == "p") == (x < 0)
        units.append((side, count[side], x, high))
    reach_high = max(abs(x) for side, k, x, high in units if high) + 0.6
    reach_low = max(abs(x) for side, k, x, high in units if not high) + 0.6

    # follower row, mirrored so that the bases face the input tracks
    followers = [block.device(f"xq{side}{k}", x, 0.0, mirror=True) for side, k, x, high in units]
    collector_bar, base_bar = followers[0].pins(M1_PIN)

    # base tracks on Metal3 above the base terminals, B under A
    y_b = base_bar.top + 0.5 + BASE_TRACK / 2
    y_a = y_b + crossing_rise(block, "Metal3", "Metal4", BASE_TRACK)[1] + TRACK_SPREAD
    track_pair(block, "Metal3", "Metal4", y_b, y_a, BASE_TRACK, reach_high, reach_low)
    for side, k, x, high in units:
        y = y_a if high else y_b
        bar_via = block.via("Metal1", "Metal2", x, base_bar.center().y, columns=4, rows=1).box
        block.rect(M2, x - 0.3, bar_via.bottom, x + 0.3, y)
        block.via("Metal2", "Metal3", x, y, columns=2, rows=2)

    # base stoppers, bottom terminal on track A and the input on the top one
    stopper = block.shape_of("xrbase_p")
    stopper_y = y_a - stopper.pins(M1_PIN)[0].center().y
    for name, sign, port in (("xrbase_p", -1, "inp"), ("xrbase_n", 1, "inn")):
        placed = block.device(name, sign * pitch - stopper.box.center().x, stopper_y)
        bottom, top = placed.pins(M1_PIN)
        # the via row stays clear of the next column's base via on the same track
        vias = min(STOPPER_VIAS, int((bottom.width() - 2 * VIA_COVER + 0.22) / VIA_PITCH))
        block.via("Metal1", "Metal3", bottom.center().x, bottom.center().y, columns=vias, rows=1)
        block.label(M1_TEXT, port, top.center().x, top.center().y)

    # collectors on one Metal1 strip
    block.rect(M1, -edge, collector_bar.bottom - 1.0, edge, collector_bar.top)
    block.label(M1_TEXT, "vcc", -edge + 0.5, collector_bar.center().y - 0.5)

    # tail collector resistors under the row
    resistor = block.shape_of("xrtcp1")
    resistor_y = followers[0].box.bottom - ROW_GAP - resistor.box.top
    tail = block.shape_of("xqtp1")
    tail_y = resistor_y + resistor.box.bottom - ROW_GAP - tail.box.top
    degeneration = block.shape_of("xretp1")
    degeneration_y = tail_y + tail.box.bottom - ROW_GAP - degeneration.box.top

    # Emitter tracks on Metal4. C runs over the emitters and D over the
    # collector resistors, below their top ends, so no emitter route has to
    # pass under the other side's track. The extraction gives these routes no
    # resistance, so the via arrays are sized by hand: the kit's Magic deck
    # counts 9 ohm a cut for Via1 to Via4, and an ohm in the emitter path
    # costs about 0.3 dB at ss_hot.
    emitter_pad = followers[0].pins(M2_PIN)[0]
    resistor_top = block.shape_of("xrtcp1", 0.0, resistor_y).pins(M1_PIN)[1]
    y_c = emitter_pad.center().y
    y_d = min(resistor_top.bottom - 0.3 - EMIT_TRACK / 2, y_c - crossing_rise(block, "Metal4", "Metal5", EMIT_TRACK)[1])
    y_mid = track_pair(block, "Metal4", "Metal5", y_d, y_c, EMIT_TRACK, reach_high, reach_low)

    for (side, k, x, high), follower in zip(units, followers):
        emitter = follower.pins(M2_PIN)[0]
        upper = block.device(f"xrtc{side}{k}", x - resistor.box.center().x, resistor_y)
        collector_end, emitter_end = upper.pins(M1_PIN)
        unit = block.device(f"xqt{side}{k}", x, tail_y)
        tail_collector = unit.pins(M1_PIN)[1]
        tail_emitter = unit.pins(M2_PIN)[0]
        lower = block.device(f"xret{side}{k}", x - degeneration.box.center().x, degeneration_y)
        tail_end = lower.pins(M1_PIN)[1]

        # follower emitter down to its own collector resistor and its track
        y = y_c if high else y_d
        bottom = min(y - EMIT_TRACK / 2, emitter_end.bottom)
        block.rect(M2, x - EMIT_DROP / 2, bottom, x + EMIT_DROP / 2, emitter.center().y)
        block.via("Metal1", "Metal2", x, emitter_end.center().y, columns=4, rows=1)
        block.via("Metal2", "Metal4", x, y, columns=3, rows=3)

        # The tail collector and emitter nets are labelled, so that benches
        # can probe each tail's VCE in the extracted netlist.
        block.rect(M1, x - 0.9, tail_collector.bottom, x + 0.9, collector_end.top)
        block.label(M1_TEXT, f"ct{side}{k}", x, (tail_collector.bottom + collector_end.top) / 2)
        block.rect(M2, tail_emitter.left, tail_end.bottom, tail_emitter.right, tail_emitter.center().y)
        block.via("Metal1", "Metal2", x, tail_end.center().y, columns=3, rows=1)
        block.label(M2_TEXT, f"et{side}{k}", x, (tail_end.top + tail_emitter.bottom) / 2)

    # tail bases on one Metal1 strip
    tail_base = block.shape_of("xqtp1", 0.0, tail_y).pins(M1_PIN)[0]
    block.rect(M1, -edge, tail_base.bottom - 1.0, edge, tail_base.top)
    block.label(M1_TEXT, "vtail", -edge + 0.5, tail_base.bottom - 0.5)

    # ground on one substrate tap strip under the degeneration resistors
    ground_end = block.shape_of("xretp1", 0.0, degeneration_y).pins(M1_PIN)[0]
    tap_cell = block.pcell("ptap1", {"w": f"{2 * edge - 1.0:.3f}u", "l": "0.78u"})
    tap_y = degeneration_y + degeneration.box.bottom - 0.4 - tap_cell.dbbox().top
    tap = block.insert(tap_cell, pya.DTrans(-tap_cell.dbbox().center().x, tap_y))
    tap_metal = tap.pins(M1_PIN)[0]
    block.rect(M1, -edge, tap_metal.bottom, edge, ground_end.top)
    block.label(M1_TEXT, "vss", tap_metal.center().x, tap_metal.center().y)

    # coupling capacitors under the tap, mirrored about the axis
    cap = block.shape_of("xcout_p")
    cap_y = tap.box.bottom - 0.6 - cap.box.top
    top_plate = block.layout.layer(*TM1)
    for name, sign, port in (("xcout_p", -1, "outp"), ("xcout_n", 1, "outn")):
        x = -CAP_GAP / 2 - cap.box.right if sign < 0 else CAP_GAP / 2 - cap.box.left
        placed = block.device(name, x, cap_y)
        plate = placed.trans * placed.cell.dbbox_per_layer(top_plate)
        if plate.empty():
            fail(f"{name} has no top plate")

        # Each side's stack to TopMetal1 sits on its own turn at the crossing,
        # where the currents of both halves meet. The drop to the plate runs
        # well away from the other side's and at the least width, because it
        # crosses one track of the other side.
        stack_x, drop_x = sign * JOG, sign * TM1_DROP_X
        stack = block.via("Metal5", "TopMetal1", stack_x, y_c, vt1_columns=3, vt1_rows=3)
        half = stack.cell.dbbox_per_layer(top_plate).height() / 2
        block.rect(TM1, stack_x, y_c - half, drop_x, y_c + half)
        block.rect(TM1, drop_x - TM1_DROP / 2, plate.top - 1.0, drop_x + TM1_DROP / 2, y_c)

        # output on the bottom plate, brought down to Metal2 for its label
        out_x = placed.box.center().x
        out_y = placed.box.bottom - 1.0
        block.rect(M5, out_x - 1.0, out_y - 0.8, out_x + 1.0, placed.box.bottom + 0.5)
        block.via("Metal2", "Metal5", out_x, out_y, columns=3, rows=3)
        block.label(M2_TEXT, port, out_x, out_y)

    block.check_complete()
    return block


def render(path):
    view = pya.LayoutView()
    index = view.load_layout(GDS)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 640, 600)
    view.erase_cellview(index)


def main():
    parser = argparse.ArgumentParser(description="Draw the buffer")
    parser.add_argument("--png", help="also render the layout to this PNG")
    args = parser.parse_args()
    with kit_output():
        import sg13g2_pycell_lib  # noqa: F401
    devices = read_devices(SCHEMATIC, "buf")
    block = build(devices)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    block.layout.write(GDS)
    print(f"{GDS}: {block.top.dbbox().width():.2f} x {block.top.dbbox().height():.2f} um")
    if args.png:
        render(args.png)


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        print(f"layout/buf.py: {error}", file=sys.stderr)
        sys.exit(1)
