#!/usr/bin/env python3
"""Layout of chotra_erramp, built from Magic's SKY130 device generators."""

import os
import subprocess

import klayout.db as db

CELL = "chotra_erramp"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")
DEVICE_DIR = os.path.join(GDS_DIR, "devices_erramp")
MAGICRC = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# kind: (generator, finger width, length, fingers)
DEVICES = {
    "pair": ("pfet_01v8", 20, 0.25, 10),
    "pair_dummy": ("pfet_01v8", 20, 0.25, 1),
    "cascode": ("pfet_01v8", 10, 0.25, 4),
    "tail": ("pfet_01v8", 8.34, 2, 3),
    "pswitch": ("pfet_01v8", 1, 0.15, 1),
    "mirror": ("nfet_01v8", 21, 12, 1),
    "nswitch": ("nfet_01v8", 1, 0.15, 1),
    "ninv": ("nfet_01v8", 0.5, 0.15, 1),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "met2_label": (69, 5),
}

# routing grid, nm
RAIL_W = 400
RAIL_PITCH = 800
TRUNK_W = 400
RING_W = 290
RING_CLEAR = 350
ROW_GAP = 600


def generate_devices():
    os.makedirs(DEVICE_DIR, exist_ok=True)
    lines = ["drc off"]
    for kind, (generator, width, length, fingers) in DEVICES.items():
        # All gate contacts go on one side, so the source and drain strips
        # leave the other side freely. min_allc 0 keeps the generator from
        # alternating contacts on short gates, which still meet poly spacing.
        lines += [
            f"load erramp_gen_{kind}",
            "box 0 0 0 0",
            f"magic::gencell sky130::sky130_fd_pr__{generator} dev w {width} l {length} "
            f"nf {fingers} guard 0 topc 1 botc 0 min_allc 0",
            f"gds write {kind}.gds",
        ]
    lines.append("quit -noprompt")
    script = os.path.join(DEVICE_DIR, "generate.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
        cwd=DEVICE_DIR, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
    )


def snap(value):
    return 5 * round(value / 5)


class Device:
    def __init__(self, layout, kind):
        source = db.Layout()
        source.read(os.path.join(DEVICE_DIR, kind + ".gds"))
        self.cell = layout.create_cell(f"erramp_{kind}")
        self.cell.copy_tree(source.top_cell())
        self.cell.flatten(True)
        self.diff = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).bbox()
        self.bbox = self.cell.bbox()
        met1 = [shape.bbox() for shape in self.cell.shapes(layout.layer(*LAYERS["met1"])).each()]
        self.strips = sorted((box for box in met1 if box.top <= self.diff.top), key=lambda box: box.left)
        self.pads = sorted((box for box in met1 if box.bottom > self.diff.top), key=lambda box: box.left)


class Placed:
    def __init__(self, device, trans):
        self.device = device
        self.trans = trans
        self.diff = trans * device.diff
        self.bbox = trans * device.bbox
        self.strips = [trans * box for box in device.strips]
        self.pads = [trans * box for box in device.pads]
        self.gate_up = self.pads[0].center().y > self.diff.center().y


class Rail:
    def __init__(self, net, y):
        self.net = net
        self.y = y
        self.xs = []
        self.vias = []

    @property
    def center(self):
        return self.y + RAIL_W // 2


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.devices = {kind: Device(self.layout, kind) for kind in DEVICES}
        self.rails = []

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def place(self, kind, x, y, mirror_x=False, mirror_y=False):
        code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
        orient = db.Trans(code, 0, 0)
        diff = orient * self.devices[kind].diff
        trans = db.Trans(code, x - diff.left, y - diff.bottom)
        self.top.insert(db.CellInstArray(self.devices[kind].cell.cell_index(), trans))
        return Placed(self.devices[kind], trans)

    # routing primitives

    def channel(self, y, nets):
        rails = {}
        for index, net in enumerate(nets):
            rail = Rail(net, y + index * RAIL_PITCH)
            self.rails.append(rail)
            rails[net] = rail
        return rails, y + (len(nets) - 1) * RAIL_PITCH + RAIL_W

    def via1(self, x, rail):
        y = rail.center
        rail.xs.append(x)
        # Join a strip to a via pad already nearby instead of adding a second
        # via, because strips from both sides of a shared rail can nearly meet.
        near = [other for other in rail.vias if abs(other - x) < 540]
        if near:
            self.box("met1", min(near[0], x) - 130, y - 160, max(near[0], x) + 130, y + 160)
            return
        rail.vias.append(x)
        self.box("via1", x - 75, y - 75, x + 75, y + 75)
        self.box("met1", x - 130, y - 160, x + 130, y + 160)

    def strip_to_rail(self, strip, rail, up):
        x = strip.center().x
        if up:
            self.box("met1", strip.left, strip.top - 100, strip.right, rail.center + 160)
        else:
            self.box("met1", strip.left, strip.bottom + 100, strip.right, rail.center - 160)
        self.via1(x, rail)

    def sources_drains(self, placed, drain, source, rail_map):
        up = not placed.gate_up
        for index, strip in enumerate(placed.strips):
            net = drain if index % 2 == 0 else source
            self.strip_to_rail(strip, rail_map[net], up)

    def gate(self, placed, rail):
        bar = db.Box()
        for pad in placed.pads:
            bar += pad
        self.box("met1", bar.left, bar.bottom, bar.right, bar.top)
        pad = min(placed.pads, key=lambda box: abs(box.center().x - bar.center().x))
        x = pad.center().x
        if placed.gate_up:
            self.box("met1", x - 130, bar.bottom, x + 130, rail.center + 160)
        else:
            self.box("met1", x - 130, bar.top, x + 130, rail.center - 160)
        self.via1(x, rail)

    def gate_bar(self, placed_list, rail):
        bar = db.Box()
        for placed in placed_list:
            for pad in placed.pads:
                bar += pad
        self.box("met1", bar.left, bar.bottom, bar.right, bar.top)
        x = snap(bar.center().x)
        up = placed_list[0].gate_up
        if up:
            self.box("met1", x - 130, bar.bottom, x + 130, rail.center + 160)
        else:
            self.box("met1", x - 130, bar.top, x + 130, rail.center - 160)
        self.via1(x, rail)

    def dummy(self, placed, rail):
        strips = placed.strips
        pad = placed.pads[0]
        left = min(strip.left for strip in strips)
        right = max(strip.right for strip in strips)
        if placed.gate_up:
            self.box("met1", left, min(strip.top for strip in strips) - 200, right, pad.top)
        else:
            self.box("met1", left, max(strip.bottom for strip in strips) + 200, right, pad.bottom)
        for strip in strips:
            self.strip_to_rail(strip, rail, not placed.gate_up)

    def trunk(self, x, rails):
        bottom = min(rail.center for rail in rails) - 200
        top = max(rail.center for rail in rails) + 200
        self.box("met3", x - TRUNK_W // 2, bottom, x + TRUNK_W // 2, top)
        for rail in rails:
            self.box("via2", x - 100, rail.center - 100, x + 100, rail.center + 100)
            rail.xs.append(x)

    def ring(self, placed_list, tap_type, rail, well):
        inner = db.Box()
        for placed in placed_list:
            inner += placed.bbox
        inner = inner.enlarged(RING_CLEAR, RING_CLEAR)
        outer = inner.enlarged(RING_W, RING_W)
        sides = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, inner.left, outer.top),
            db.Box(inner.right, outer.bottom, outer.right, outer.top),
        ]
        for side in sides:
            self.box("tap", side.left, side.bottom, side.right, side.top)
            self.box("li", side.left, side.bottom, side.right, side.top)
        implant = db.Region(outer.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125))
        self.top.shapes(self.layout.layer(*LAYERS[tap_type])).insert(implant)

        # licons along the ring
        for side in sides[:2]:
            yc = side.center().y
            count = (side.width() - 120) // 340
            start = snap(side.center().x - (count * 340 - 170) / 2)
            for index in range(count):
                x = start + index * 340
                self.box("licon", x, yc - 85, x + 170, yc + 85)
        for side in sides[2:]:
            xc = side.center().x
            span = inner.height() - 400
            count = span // 340
            start = snap(inner.center().y - (count * 340 - 170) / 2)
            for index in range(count):
                y = start + index * 340
                self.box("licon", xc - 85, y, xc + 85, y + 170)

        # met1 straps on the vertical sides
        up = rail.center > outer.top
        for side in sides[2:]:
            xc = side.center().x
            span = inner.height() - 400
            count = span // 360
            start = snap(inner.center().y - (count * 360 - 190) / 2)
            for index in range(count):
                y = start + index * 360
                self.box("mcon", xc - 85, y, xc + 85, y + 170)
            strap = db.Box(side.left, inner.bottom, side.right, inner.top)
            self.box("met1", strap.left, strap.bottom, strap.right, strap.top)
            self.strip_to_rail(strap, rail, up)

        if well:
            well_box = outer.enlarged(180, 180)
            self.box("nwell", well_box.left, well_box.bottom, well_box.right, well_box.top)
        return outer


def build():
    generate_devices()
    builder = Builder()
    dev = builder.devices

    def width(kind):
        return dev[kind].diff.width()

    def row_base(channel_top, kinds, flipped, well_margin=0):
        # lowest diffusion edge that keeps the ring and well clear of the channel
        overhang = max((dev[k].bbox.top - dev[k].diff.top) if flipped else
                       (dev[k].diff.bottom - dev[k].bbox.bottom) for k in kinds)
        return channel_top + ROW_GAP + well_margin + RING_W + RING_CLEAR + overhang

    # floorplan, bottom to top
    c0_nets = ["GND", "VBP", "TAILG", "ONB", "OUT", "DIODE"]
    c1_nets = ["DIODE", "ON", "ONB", "TAILG", "GND"]
    c2_nets = ["VIN", "OUT", "DIODE", "TAILG", "VBP", "ONB", "D1", "D2", "CS", "D1U", "D2U"]
    c3_nets = ["INN", "INP"]
    c0, y = builder.channel(0, c0_nets)

    # NMOS row, mirror A B B A about x = 0
    gap = 700
    y_nmos = row_base(y, ["mirror", "nswitch", "ninv"], False)
    mirror_w = width("mirror")
    x = snap(-(4 * mirror_w + 3 * gap) / 2)
    mirror = []
    for index, flip in enumerate([False, False, True, True]):
        mirror.append(builder.place("mirror", x + index * (mirror_w + gap), y_nmos, mirror_x=flip))
    x_small = mirror[0].diff.left - 1500 - width("nswitch")
    nswitch = builder.place("nswitch", x_small, y_nmos)
    x_small -= 1500 + width("ninv")
    ninv = builder.place("ninv", x_small, y_nmos)
    nrow = [ninv, nswitch] + mirror
    nring = builder.ring(nrow, "psdm", c0["GND"], well=False)


    c1, y = builder.channel(nring.top + ROW_GAP, c1_nets)

    # VIN well row, gates down
    tail_w = width("tail")
    cascode_w = width("cascode")
    y_pmos = row_base(y, ["tail", "cascode", "pswitch"], True, 180)
    tail = builder.place("tail", snap(-tail_w / 2), y_pmos, mirror_y=True)
    xm5 = builder.place("cascode", tail.diff.left - 1000 - cascode_w, y_pmos, mirror_y=True)
    xm6 = builder.place("cascode", tail.diff.right + 1000, y_pmos, mirror_y=True, mirror_x=True)
    pswitch = {}
    x = xm5.diff.left
    for name in ["swp", "off", "invp"]:
        x -= 1500 + width("pswitch")
        pswitch[name] = builder.place("pswitch", x, y_pmos, mirror_y=True)
    prow = [xm5, tail, xm6] + list(pswitch.values())
    top_of_prow = max(p.bbox.top for p in prow)
    c2_y = top_of_prow + RING_CLEAR + RING_W + 180 + ROW_GAP
    c2, y = builder.channel(c2_y, c2_nets)
    builder.ring(prow, "nsdm", c2["VIN"], well=True)

    # input pair in its own well
    pair_w = width("pair")
    dummy_w = width("pair_dummy")
    total = 2 * dummy_w + 4 * pair_w + 5 * gap
    x = snap(-total / 2)
    y_pair = row_base(y, ["pair", "pair_dummy"], False, 180)
    pair_row = [builder.place("pair_dummy", x, y_pair)]
    x += dummy_w + gap
    units = []
    for index in range(4):
        units.append(builder.place("pair", x, y_pair))
        x += pair_w + gap
    pair_row += units
    pair_row.append(builder.place("pair_dummy", x, y_pair, mirror_x=True))
    builder.ring(pair_row, "nsdm", c2["CS"], well=True)

    c3, y = builder.channel(max(p.bbox.top for p in pair_row) + RING_CLEAR + RING_W + 180 + ROW_GAP, c3_nets)

    # NMOS wiring
    for index, placed in enumerate(mirror):
        net = "DIODE" if index in (0, 3) else "OUT"
        builder.sources_drains(placed, net, "GND", c0)
    builder.gate_bar(mirror, c1["DIODE"])
    builder.sources_drains(nswitch, "TAILG", "VBP", c0)
    builder.gate(nswitch, c1["ON"])
    builder.sources_drains(ninv, "ONB", "GND", c0)
    builder.gate(ninv, c1["ON"])

    # PMOS wiring
    builder.sources_drains(xm5, "OUT", "D1", c2)
    builder.gate(xm5, c1["GND"])
    builder.sources_drains(xm6, "DIODE", "D2", c2)
    builder.gate(xm6, c1["GND"])
    builder.sources_drains(tail, "CS", "VIN", c2)
    builder.gate(tail, c1["TAILG"])
    builder.sources_drains(pswitch["swp"], "TAILG", "VBP", c2)
    builder.gate(pswitch["swp"], c1["ONB"])
    builder.sources_drains(pswitch["off"], "TAILG", "VIN", c2)
    builder.gate(pswitch["off"], c1["ON"])
    builder.sources_drains(pswitch["invp"], "ONB", "VIN", c2)
    builder.gate(pswitch["invp"], c1["ON"])

    # input pair wiring
    pair_rails = dict(c2)
    pair_rails["D1"] = c2["D1U"]
    pair_rails["D2"] = c2["D2U"]
    for index, placed in enumerate(units):
        a_side = index in (0, 3)
        builder.sources_drains(placed, "D1" if a_side else "D2", "CS", pair_rails)
        builder.gate(placed, c3["INP" if a_side else "INN"])
    builder.dummy(pair_row[0], c2["CS"])
    builder.dummy(pair_row[-1], c2["CS"])

    # met3 trunks between channels
    builder.trunk(xm5.diff.center().x, [c2["D1"], c2["D1U"]])
    builder.trunk(xm6.diff.center().x, [c2["D2"], c2["D2U"]])
    builder.trunk(-7000, [c0["OUT"], c2["OUT"]])
    builder.trunk(7000, [c0["DIODE"], c1["DIODE"], c2["DIODE"]])
    left = ninv.diff.left
    for index, net in enumerate(["GND", "VBP", "TAILG", "ONB"]):
        rails = [rail for rail in (c0.get(net), c1.get(net), c2.get(net)) if rail is not None]
        builder.trunk(left + index * RAIL_PITCH, rails)

    # rails and port labels
    ports = {"GND": c0["GND"], "VBP": c0["VBP"], "OUT": c0["OUT"], "ON": c1["ON"],
             "VIN": c2["VIN"], "INN": c3["INN"], "INP": c3["INP"]}
    extent = builder.top.bbox()
    for rail in builder.rails:
        if rail in ports.values():
            left, right = extent.left, extent.right
        else:
            left, right = min(rail.xs) - 300, max(rail.xs) + 300
        builder.box("met2", left, rail.y, right, rail.y + RAIL_W)
    label_layer = builder.layout.layer(*LAYERS["met2_label"])
    for net, rail in ports.items():
        builder.top.shapes(label_layer).insert(db.Text(net, db.Trans(extent.left + 300, rail.center)))

    os.makedirs(GDS_DIR, exist_ok=True)
    builder.layout.write(os.path.join(GDS_DIR, CELL + ".gds"))
    return builder


if __name__ == "__main__":
    built = build()
    box = built.top.bbox()
    print(f"{CELL}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
