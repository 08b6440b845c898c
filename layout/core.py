#!/usr/bin/env python3
"""Layout of chotra_core, placing the drawn leaf cells as instances and wiring them."""

import os

import klayout.db as db

CELL = "chotra_core"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")
PDK_ROOT = os.environ["PDK_ROOT"]
LYP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

LAYERS = {
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# floorplan, um
ROW_GAP = 3.0          # summer top to the amplifier and filter row
PAIR_GAP = 5.0         # between the two amplifiers
FILTER_GAP = 3.0       # between the filter and DU2
SHIFT_STEP = 0.5

# wiring, um
STRAP_W = 0.8
SUPPLY_PITCH = 1.4     # GND, VIN and VBP straps in the pair gap
OUT_TAP = 11.5         # amplifier x of the OUT strap
ON_TAP = 9.0           # amplifier x of the ON to VIN jumper
VREF_RISE = 2.5        # VREF run above the amplifier tops
STUB = 1.5
STACK_PAD = 1.0
CLEARANCE = 0.35
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Leaf:
    """One leaf cell copied into the core layout, with its labelled shapes."""

    def __init__(self, layout, name):
        source = db.Layout()
        source.read(os.path.join(GDS_DIR, name + ".gds"))
        top = source.cell(name)
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(top)
        self.box = top.dbbox()
        self.ports = {}
        for layer, (number, _) in LABELS.items():
            label_index = source.find_layer(number, 5)
            shape_index = source.find_layer(number, 20)
            if label_index is None:
                continue
            for text in top.shapes(label_index).each(db.Shapes.STexts):
                point = db.DPoint(text.dtext.x, text.dtext.y)
                hits = [shape.dbbox() for shape in top.shapes(shape_index).each()
                        if shape.dbbox().contains(point)]
                self.ports[text.dtext.string] = (layer, point, hits[0] if hits else None)
        self.source = source
        self.top = top

    def region(self, layer):
        index = self.source.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def rail(self, net):
        return self.ports[net][2]


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.erramp = Leaf(self.layout, "chotra_erramp")
        self.rcfilter = Leaf(self.layout, "chotra_rcfilter")
        self.summer = Leaf(self.layout, "chotra_summer")

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def place(self, leaf, trans):
        self.top.insert(db.DCellInstArray(leaf.cell.cell_index(), trans))

    def via2(self, x, y):
        for dx in (-0.2, 0.2):
            self.box("via2", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)

    def strap(self, x, y_from, y_to, via_from=True, via_to=True):
        """A met3 strap between two met2 rails, with two via2 cuts at each end."""
        low, high = sorted((y_from, y_to))
        self.box("met3", x - STRAP_W / 2, low - 0.25, x + STRAP_W / 2, high + 0.25)
        if via_from:
            self.via2(x, y_from)
        if via_to:
            self.via2(x, y_to)

    def stack(self, x, y):
        """met1 pad up to met3, four cuts per via."""
        half = STACK_PAD / 2
        for lower, cut, size, space in (("met1", "via1", 0.15, 0.17), ("met2", "via2", 0.2, 0.2)):
            self.box(lower, x - half, y - half, x + half, y + half)
            for dx in (-1, 1):
                for dy in (-1, 1):
                    cx, cy = x + dx * (size + space) / 2, y + dy * (size + space) / 2
                    self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        self.box("met3", x - half, y - half, x + half, y + half)

    def copy_label(self, leaf, trans, net, name):
        """Label a leaf's port shape again in the top cell, on a small copy of it."""
        layer, point, shape = leaf.ports[net]
        point = trans * point
        window = db.DBox(point.x - 1.0, point.y - 0.2, point.x + 1.0, point.y + 0.2)
        piece = (trans * shape) & window
        self.box(layer, piece.left, piece.bottom, piece.right, piece.top)
        self.label(layer, name, piece.center().x, piece.center().y)


def rc_stacks(leaf):
    """The filter's two met2 pads: the OUT stack at the bottom, the GND stack above."""
    pads = sorted((poly.bbox().to_dtype(leaf.source.dbu) for poly in leaf.region("met2").each()),
                  key=lambda box: box.center().y)
    assert len(pads) == 2, pads
    return pads


def plan(core, shift):
    """Instance transforms and strap positions for an upper row starting at x = shift."""
    amp, rc, summer = core.erramp.box, core.rcfilter.box, core.summer.box
    y_row = summer.top + ROW_GAP
    p = {"y_row": y_row}

    # filter mirrored so that its resistor end faces DU2
    p["rc"] = db.DTrans(db.DTrans.M90, shift + rc.right, y_row - rc.bottom)
    rc_right = shift + rc.right - rc.left
    p["du2"] = db.DTrans(rc_right + FILTER_GAP - amp.left, y_row - amp.bottom)
    xc = rc_right + FILTER_GAP + amp.width() + PAIR_GAP / 2
    p["du1"] = db.DTrans(db.DTrans.M90, xc + PAIR_GAP / 2 + amp.right, y_row - amp.bottom)
    p["xc"] = xc

    # straps that end on a summer rail
    out_pad, gnd_pad = rc_stacks(core.rcfilter)
    p["out_stack"] = p["rc"] * out_pad
    p["gnd_stack"] = p["rc"] * gnd_pad
    p["landings"] = {
        "FB": (p["du2"] * db.DPoint(OUT_TAP, 0)).x,
        "FA": (p["du1"] * db.DPoint(OUT_TAP, 0)).x,
        "GND": xc - SUPPLY_PITCH,
        "VIN": xc,
        "VBP": xc + SUPPLY_PITCH,
        "RC_GND": p["gnd_stack"].center().x,
    }
    return p


def clear_of_summer(core, p):
    """True when every strap into the summer keeps clear of the summer's own met3."""
    summer_met3 = core.summer.region("met3")
    for key, x in p["landings"].items():
        rail = core.summer.rail(key.split("_")[-1])
        if not rail.left + 1.0 < x < rail.right - 1.0:
            return False
        strap = db.DBox(x - STRAP_W / 2, rail.bottom - 0.25, x + STRAP_W / 2, p["y_row"])
        near = db.Region(strap.enlarged(CLEARANCE, CLEARANCE).to_itype(core.summer.source.dbu))
        if not summer_met3.interacting(near).is_empty():
            return False
    return True


def build():
    core = Core()
    amp, summer = core.erramp, core.summer

    # slide the upper row right until every strap into the summer is clear
    shift = summer.box.left
    p = plan(core, shift)
    while not clear_of_summer(core, p):
        shift += SHIFT_STEP
        assert shift < summer.box.right, "no clear strap positions over the summer"
        p = plan(core, shift)

    # instances
    core.place(summer, db.DTrans())
    core.place(core.rcfilter, p["rc"])
    core.place(amp, p["du2"])
    core.place(amp, p["du1"])

    def amp_y(trans, net):
        return (trans * amp.rail(net)).center().y

    def summer_y(net):
        return summer.rail(net).center().y

    # shared rails joined across the pair gap
    xc = p["xc"]
    left_edge = (p["du2"] * amp.box).right
    right_edge = (p["du1"] * amp.box).left
    for net in ("GND", "VBP", "VIN", "INP"):
        rail = p["du2"] * amp.rail(net)
        core.box("met2", left_edge - 0.5, rail.bottom, right_edge + 0.5, rail.top)

    # supplies and bias down to the summer
    land = p["landings"]
    for net in ("GND", "VIN", "VBP"):
        core.strap(land[net], amp_y(p["du2"], net), summer_y(net))

    # amplifier outputs, mirror images of each other
    label_y = (summer.box.top + p["y_row"]) / 2
    for net, trans in (("FB", p["du2"]), ("FA", p["du1"])):
        core.strap(land[net], amp_y(trans, "OUT"), summer_y(net))
        core.label("met3", net, land[net], label_y)

    # DU1 is always on
    core.strap((p["du1"] * db.DPoint(ON_TAP, 0)).x, amp_y(p["du1"], "ON"), amp_y(p["du1"], "VIN"))

    # VREF from the pair centre up and over to the filter input
    inp_y = amp_y(p["du2"], "INP")
    vref_y = (p["du2"] * amp.box).top + VREF_RISE
    in_point = p["rc"] * core.rcfilter.ports["IN"][1]
    core.strap(xc, inp_y, vref_y, via_to=False)
    core.box("met3", in_point.x - STRAP_W / 2, vref_y - STRAP_W / 2, xc + STRAP_W / 2, vref_y + STRAP_W / 2)
    core.box("met3", in_point.x - STRAP_W / 2, in_point.y, in_point.x + STRAP_W / 2, vref_y + STRAP_W / 2)
    core.stack(in_point.x, in_point.y)
    core.label("met2", "VREF", xc, inp_y)

    # filter output to the INN rail of DU2
    out_stack = p["out_stack"]
    inn = p["du2"] * amp.rail("INN")
    x = out_stack.center().x
    core.box("met2", x - 0.2, inn.bottom, inn.left + 0.5, inn.top)
    core.box("met2", x - 0.2, out_stack.center().y, x + 0.2, inn.top)
    core.label("met2", "VRC", (x + inn.left) / 2, inn.center().y)

    # filter ground down to the summer
    core.strap(land["RC_GND"], p["gnd_stack"].center().y, summer_y("GND"), via_from=False)

    # port stubs on the outer ends of the pair
    for trans, net, name in ((p["du2"], "ON", "NCEN"), (p["du1"], "INN", "VFB")):
        rail = trans * amp.rail(net)
        if trans.is_mirror():
            left, right = rail.right - 0.5, rail.right + STUB
        else:
            left, right = rail.left - STUB, rail.left + 0.5
        core.box("met2", left, rail.bottom, right, rail.top)
        core.label("met2", name, (left + right) / 2, rail.center().y)

    # ports of the summer
    for net in ("VIN", "GND", "VBP", "GATE", "VOUT"):
        core.copy_label(summer, db.DTrans(), net, net)

    os.makedirs(GDS_DIR, exist_ok=True)
    path = os.path.join(GDS_DIR, CELL + ".gds")
    core.layout.write(path)
    return core, path


def render(path, extent):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(path, True)
    view.load_layer_props(LYP)
    view.max_hier()
    width = 800
    height = round(width * extent.height() / extent.width())
    view.save_image_with_options(os.path.join(GDS_DIR, CELL + ".png"), width, height, 0, 0, 0,
                                 extent.enlarged(2.0, 2.0), False)


if __name__ == "__main__":
    built, gds = build()
    extent = built.top.dbbox()
    render(gds, extent)
    print(f"{CELL}: {extent.width():.2f} x {extent.height():.2f} um")
