#!/usr/bin/env python3
"""Layout of chotra_summer, built from Magic's SKY130 device generators."""

import os
import subprocess

import klayout.db as db

CELL = "chotra_summer"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")
DEVICE_DIR = os.path.join(GDS_DIR, "devices_summer")
PDK_ROOT = os.environ["PDK_ROOT"]
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# device sizes, um (W is the total of one schematic device)
SINK_W, SINK_L = 64, 12                 # XMsa, XMsb
MIRROR_W, MIRROR_L = 70, 5              # XMpa, XMpb
NCASCODE_W, NCASCODE_L = 40, 0.5        # XMca, XMcb
PCASCODE_W, PCASCODE_L = 50, 0.5        # XMqa, XMqb
BIAS_W, BIAS_L = 5, 2                   # XMb1, XMb2
PCREPLICA_W, PCREPLICA_L = 5, 0.5       # XMpcr
NCREPLICA_W, NCREPLICA_L = 4, 0.5       # XMncr
NBCASCODE_W, NBCASCODE_L = 4, 0.5       # XMnbc
NBREPLICA_W, NBREPLICA_L = 12, 12       # XMnbr
PCSINK_W, PCSINK_L = 12, 12             # XMpcn
RNC_W, RNC_L = 1, 60.4                  # XRnc1 to XRnc3
RPC_W, RPC_L = 1, 60                    # XRpc1 to XRpc5
RD_W, RD_L = 1, 40                      # XRd
CC_SIDE = 22.2                          # XCc1 to XCc6
CC_UNITS = 6
CX_SIDE = 22.2                          # XCx1, XCx2
CX_UNITS = 2
CG_SIDE = 22.2                          # XCg1, XCg2

# fingers per schematic device in the matched groups
SINK_FINGERS = 4
MIRROR_FINGERS = 4
CASCODE_FINGERS = 4

# generator settings of every device cell
DEVICES = {
    "sink": ("nfet_01v8", dict(w=SINK_W / SINK_FINGERS, l=SINK_L, nf=2 * SINK_FINGERS)),
    "mirror": ("pfet_01v8", dict(w=MIRROR_W / MIRROR_FINGERS, l=MIRROR_L, nf=2 * MIRROR_FINGERS)),
    "ncascode": ("nfet_01v8", dict(w=NCASCODE_W / CASCODE_FINGERS, l=NCASCODE_L, nf=CASCODE_FINGERS)),
    "pcascode": ("pfet_01v8", dict(w=PCASCODE_W / CASCODE_FINGERS, l=PCASCODE_L, nf=CASCODE_FINGERS)),
    "bias": ("pfet_01v8", dict(w=BIAS_W, l=BIAS_L, nf=2)),
    "pcreplica": ("pfet_01v8", dict(w=PCREPLICA_W, l=PCREPLICA_L, nf=1)),
    "ncreplica": ("nfet_01v8", dict(w=NCREPLICA_W, l=NCREPLICA_L, nf=1)),
    "nbcascode": ("nfet_01v8", dict(w=NBCASCODE_W, l=NBCASCODE_L, nf=1)),
    "nbreplica": ("nfet_01v8", dict(w=NBREPLICA_W, l=NBREPLICA_L, nf=1)),
    "pcsink": ("nfet_01v8", dict(w=PCSINK_W, l=PCSINK_L, nf=1)),
    "rnc": ("res_high_po_1p41", dict(w=RNC_W, l=RNC_L, nx=3)),
    "rpc": ("res_high_po_1p41", dict(w=RPC_W, l=RPC_L, nx=5)),
    "rd": ("res_high_po_1p41", dict(w=RD_W, l=RD_L, nx=1)),
    "cc": ("cap_mim_m3_1", dict(w=CC_SIDE, l=CC_SIDE)),
    "cx": ("cap_mim_m3_1", dict(w=CX_SIDE, l=CX_SIDE)),
    "cg": ("cap_mim_m3_1", dict(w=CG_SIDE, l=CG_SIDE)),
}

LAYERS = {
    "nwell": (64, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met2_label": (69, 5), "met4_label": (71, 5),
}

# channel rails from the top down, with their widths
RAILS = [
    ("VBP", 0.5), ("NC", 0.5), ("NB", 0.5), ("PC", 0.5), ("PCS", 0.5),
    ("NCS", 0.5), ("NBS", 0.5), ("MIRG", 0.5), ("PA", 0.5), ("PB", 0.5),
    ("GATE", 0.5), ("FB", 0.5), ("FA", 0.5), ("GDAMP", 0.5),
    ("VIN", 1.2), ("GND", 1.2),
]
PORTS = ["VIN", "GND", "VBP", "FA", "FB", "GATE", "VOUT"]
RAIL_SPACE = 0.5
CELL_GAP = 1.2
GROUP_GAP = 3.0
STRIP_W = 0.26
RES_STRIP_W = 0.5
PLATE_STRIP_W = 1.5
GRID = 0.005


def generate_devices():
    """Write every device cell with Magic and return the GDS path."""
    os.makedirs(DEVICE_DIR, exist_ok=True)
    gds = os.path.join(DEVICE_DIR, "devices.gds")
    lines = [
        "drc off",
        "load summer_devices -silent",
        # gencell names cells by a hash; each new one is renamed
        "proc make {name args} {",
        "    set before [cellname list allcells]",
        "    box 0 0 0 0",
        "    eval magic::gencell $args",
        "    foreach cell [cellname list allcells] {",
        "        if {[lsearch $before $cell] < 0} { cellname rename $cell $name }",
        "    }",
        "}",
    ]
    for kind, (generator, params) in DEVICES.items():
        options = dict(params)
        if generator.startswith("res_"):
            # widen the limits that would clamp w to the generator's own width
            options.update(wmin=params["w"], wmax=params["w"])
        elif not generator.startswith("cap_"):
            options.update(topc=1, botc=0)
        text = " ".join(f"{key} {value:g}" for key, value in options.items())
        lines.append(f"make summer_{kind} sky130::sky130_fd_pr__{generator} x{kind} {text}")
    lines += [f"gds write {gds}", "quit -noprompt"]
    script = os.path.join(DEVICE_DIR, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
        cwd=DEVICE_DIR, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
    )
    return gds


def snap(value):
    """Round to the 5 nm manufacturing grid."""
    return round(value / GRID) * GRID


class Builder:
    def __init__(self, device_gds):
        self.layout = db.Layout()
        self.layout.read(device_gds)
        for cell in list(self.layout.top_cells()):
            if not cell.name.startswith("summer_") or cell.name == "summer_devices":
                self.layout.delete_cell(cell.cell_index())
        self.top = self.layout.create_cell(CELL)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.rail_y = {}
        self.rail_span = {}

    # basic shapes

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(v) for v in (left, bottom, right, top))
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer]).insert(db.DText(text, db.DTrans(x, y)))

    # device cells

    def place(self, kind, left, bottom, rotation=0, mirror=False):
        cell = self.layout.cell(f"summer_{kind}")
        # mirror flips left and right
        orient = db.DCplxTrans(1, rotation + (180 if mirror else 0), mirror, 0, 0)
        frame = orient * cell.dbbox()
        trans = db.DCplxTrans(1, 0, False, snap(left) - frame.left, snap(bottom) - frame.bottom) * orient
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    # channel

    def set_rails(self, top_y):
        y = top_y
        for net, width in RAILS:
            y -= width / 2
            self.rail_y[net] = (y, width)
            y -= width / 2 + RAIL_SPACE
        return y + RAIL_SPACE

    def reach(self, net, x):
        left, right = self.rail_span.get(net, (x, x))
        self.rail_span[net] = (min(left, x), max(right, x))

    def drop(self, net, left, right, top):
        """Run a met1 strip down from top to the rail of net."""
        y, _ = self.rail_y[net]
        x = (left + right) / 2
        self.box("met1", left, y - 0.16, right, top)
        self.square("met1", x, y, 0.32)
        self.square("via1", x, y, 0.15)
        self.reach(net, x)

    def rise(self, net, layer, left, right, bottom):
        """Run a met3 or met4 strip up from a capacitor to the rail of net."""
        y, _ = self.rail_y[net]
        x = (left + right) / 2
        if layer == "met3":
            self.box("met3", left, bottom, right, y + 0.3)
            for dx in (-0.3, 0.3):
                self.square("via2", x + dx, y, 0.2)
        else:
            self.box("met4", left, bottom, right, y + 0.4)
            self.box("met3", x - 0.7, y - 0.3, x + 0.7, y + 0.3)
            self.square("via3", x + 0.25, y, 0.2)
            self.square("via2", x - 0.25, y, 0.2)
        self.reach(net, x)

    def draw_rails(self, left, right):
        for net, (y, width) in self.rail_y.items():
            if net in PORTS:
                start, end = left, right
            else:
                start, end = self.rail_span[net]
                start, end = start - 1.0, end + 1.0
            self.box("met2", start, y - width / 2, end, y + width / 2)
            if net in PORTS:
                self.label("met2_label", net, start + 0.5, y)


class Device:
    """One placed device cell, with its terminal shapes in top coordinates."""

    def __init__(self, builder, cell, trans):
        self.builder = builder
        self.trans = trans
        self.bbox = trans * cell.dbbox()
        self.shapes = {}
        for name, index in builder.layer.items():
            self.shapes[name] = [trans * shape.dbbox() for shape in cell.shapes(index).each()]
        ring = db.DBox()
        for shape in self.shapes["li"]:
            ring += shape
        self.ring = ring

    # transistors

    def strips(self):
        found = [b for b in self.shapes["met1"] if b.height() > b.width() and b.height() > 1]
        return sorted(found, key=lambda b: b.center().x)

    def gate_pads(self):
        found = [b for b in self.shapes["met1"] if not (b.height() > b.width() and b.height() > 1)]
        return sorted(found, key=lambda b: b.center().x)

    def wire_fet(self, nets, gate, gate_side, body=None, body_side=None):
        """Bring every strip, the gate and the tap ring down to the channel."""
        builder = self.builder
        strips = self.strips()
        assert len(strips) == len(nets), (len(strips), nets)
        ring_bottom = self.ring.bottom + 0.085
        for strip, net in zip(strips, nets):
            builder.drop(net, strip.left, strip.right, strip.bottom + 0.1)
            if net == body:
                builder.square("mcon", strip.center().x, ring_bottom, 0.17)

        # gate pads tied along the top, then down the side over the ring
        pads = self.gate_pads()
        side = self.ring.left + 0.085 if gate_side == "left" else self.ring.right - 0.085
        bar_bottom, bar_top = pads[0].bottom, pads[0].top
        builder.box("met1", min(side - STRIP_W / 2, pads[0].left), bar_bottom,
                    max(side + STRIP_W / 2, pads[-1].right), bar_top)
        builder.drop(gate, side - STRIP_W / 2, side + STRIP_W / 2, bar_top)

        if body_side:
            side = self.ring.left + 0.085 if body_side == "left" else self.ring.right - 0.085
            builder.square("mcon", side, ring_bottom, 0.17)
            builder.drop(body, side - STRIP_W / 2, side + STRIP_W / 2, ring_bottom + 0.2)

    # resistors

    def resistor_pads(self):
        """End pads of each resistor, bottom one first, as (left, right)."""
        pads = sorted(self.shapes["met1"], key=lambda b: b.center().y)
        pairs = [sorted(pads[i:i + 2], key=lambda b: b.center().x) for i in range(0, len(pads), 2)]
        return [tuple(pair) for pair in pairs]


def join(builder, first, second):
    builder.box("met1", min(first.left, second.left), min(first.bottom, second.bottom),
                max(first.right, second.right), max(first.top, second.top))


def chain(builder, device):
    """Join stacked resistors in series at alternate ends; return both free ends."""
    pads = device.resistor_pads()
    for index in range(len(pads) - 1):
        end = index % 2
        join(builder, pads[index][end], pads[index + 1][end])
    last = pads[-1][0] if len(pads) % 2 == 1 else pads[-1][1]
    return pads[0][1], last


def jog_down(builder, net, pad, x, ring=None):
    """Carry a resistor end out past its ring and down to the rail."""
    outward = x > pad.right
    builder.box("met1", pad.left if outward else x - RES_STRIP_W / 2, pad.bottom,
                x + RES_STRIP_W / 2 if outward else pad.right, pad.top)
    if ring is not None:
        side = ring.right - 0.085 if outward else ring.left + 0.085
        builder.square("mcon", side, pad.center().y, 0.17)
    builder.drop(net, x - RES_STRIP_W / 2, x + RES_STRIP_W / 2, pad.top)


def row(builder, kinds, left, bottom):
    """Place cells left to right, CELL_GAP apart."""
    devices = []
    for kind, mirror in kinds:
        devices.append(builder.place(kind, left, bottom, mirror=mirror))
        left = devices[-1].bbox.right + CELL_GAP
    return devices


def cap_tab(builder, unit, top):
    """Lead a capacitor's top plate up to top on met4; return the tab's centre."""
    plate = max(unit.shapes["met4"], key=lambda b: b.area())
    x = unit.shapes["capm"][0].center().x
    builder.box("met4", x - 1.0, plate.top - 1.0, x + 1.0, top)
    return x


def main():
    builder = Builder(generate_devices())
    width = {kind: builder.layout.cell(f"summer_{kind}").dbbox().height() for kind in ("rnc", "rpc", "rd")}

    # resistor column, lying flat
    left = 2.0
    column = max(width.values())
    rd = builder.place("rd", left + column - width["rd"], 0, rotation=90)
    rnc = builder.place("rnc", left + (column - width["rnc"]) / 2, rd.bbox.top + 1.0, rotation=90)
    rpc = builder.place("rpc", left + (column - width["rpc"]) / 2, rnc.bbox.top + 1.0, rotation=90)

    # tap rings joined in li, tied to GND at the Rnc end
    for lower, upper in ((rd, rnc), (rnc, rpc)):
        x = lower.bbox.center().x
        builder.box("li", x - 0.25, lower.ring.top - 0.17, x + 0.25, upper.ring.bottom + 0.17)

    # PMOS group in one well
    bias, pcreplica, mirror, qa, qb = row(builder, [
        ("bias", False), ("pcreplica", False), ("mirror", False), ("pcascode", False),
        ("pcascode", True)], left + column + 3.2, 0)
    well = db.DBox()
    for device in (bias, pcreplica, qa, mirror, qb):
        well += device.bbox
    builder.box("nwell", well.left, well.bottom, well.right, well.top)

    # NMOS group
    ca, cb, sink, ncreplica, nbcascode, nbreplica, pcsink = row(builder, [
        ("ncascode", False), ("ncascode", True), ("sink", False), ("ncreplica", False),
        ("nbcascode", False), ("nbreplica", False), ("pcsink", False)], well.right + GROUP_GAP, 0)
    right_edge = pcsink.bbox.right + 2.0

    # transistor terminals
    channel_bottom = builder.set_rails(-1.5)
    bias.wire_fet(["NC", "VIN", "NB"], "VBP", "left", body="VIN")
    pcreplica.wire_fet(["PC", "PCS"], "PC", "left", body="VIN", body_side="right")
    qa.wire_fet(["PA", "GATE", "PA", "GATE", "PA"], "PC", "left", body="VIN", body_side="right")
    mirror.wire_fet(["VIN", "PA", "VIN", "PB", "VIN", "PB", "VIN", "PA", "VIN"], "MIRG", "left",
                    body="VIN")
    qb.wire_fet(["PB", "MIRG", "PB", "MIRG", "PB"], "PC", "right", body="VIN", body_side="left")
    ca.wire_fet(["FA", "GATE", "FA", "GATE", "FA"], "NC", "left", body="GND", body_side="right")
    sink.wire_fet(["GND", "FA", "GND", "FB", "GND", "FB", "GND", "FA", "GND"], "NB", "left",
                  body="GND")
    cb.wire_fet(["FB", "MIRG", "FB", "MIRG", "FB"], "NC", "right", body="GND", body_side="left")
    ncreplica.wire_fet(["NC", "NCS"], "NC", "left", body="GND", body_side="right")
    nbcascode.wire_fet(["NB", "NBS"], "NC", "left", body="GND", body_side="right")
    nbreplica.wire_fet(["NBS", "GND"], "NB", "left", body="GND")
    pcsink.wire_fet(["PC", "GND"], "NB", "left", body="GND")

    # resistor chains, upper arrays on the outer strips
    vin_end, pcs_end = chain(builder, rpc)
    jog_down(builder, "VIN", vin_end, rnc.ring.right + 1.6)
    jog_down(builder, "PCS", pcs_end, rnc.ring.left - 1.6)
    ncs_end, gnd_end = chain(builder, rnc)
    jog_down(builder, "NCS", ncs_end, rnc.ring.right + 0.8)
    jog_down(builder, "GND", gnd_end, rnc.ring.left - 0.8, ring=rnc.ring)
    gdamp_end, gate_end = rd.resistor_pads()[0]
    for net, pad in (("GDAMP", gdamp_end), ("GATE", gate_end)):
        x = pad.center().x
        builder.drop(net, x - RES_STRIP_W / 2, x + RES_STRIP_W / 2, pad.top)

    # capacitor row, VIN plate then FA plate
    # KLayout's deck flags any poly, li or met1 edge under capm, so nothing runs beneath.
    cap_top = channel_bottom - 4.0
    units = {}
    left = 2.0
    cc_names = [f"Cc{index}" for index in range(1, CC_UNITS + 1)]
    cx_names = [f"Cx{index}" for index in range(1, CX_UNITS + 1)]
    for name, kind in ([("Cg1", "cg"), ("Cg2", "cg")] + [(cx, "cx") for cx in cx_names] + [(None, None)]
                       + [(cc, "cc") for cc in cc_names]):
        if name is None:
            left += GROUP_GAP
            continue
        height = builder.layout.cell(f"summer_{kind}").dbbox().height()
        units[name] = builder.place(kind, left, cap_top - height)
        left = units[name].bbox.right
    right_edge = max(right_edge, left + 2.0)

    # top plates
    bar_bottom, bar_top = cap_top + 1.0, cap_top + 2.0
    tabs = [cap_tab(builder, units[name], bar_top) for name in ("Cg1", "Cg2")]
    builder.box("met4", tabs[0] - 1.0, bar_bottom, tabs[-1] + 1.0, bar_top)
    x = (tabs[0] + tabs[-1]) / 2
    builder.rise("GDAMP", "met4", x - 0.5, x + 0.5, bar_bottom)
    tabs = [cap_tab(builder, units[name], bar_top) for name in cc_names]
    builder.box("met4", tabs[0] - 1.0, bar_bottom, tabs[-1] + 1.0, bar_top)
    builder.label("met4_label", "VOUT", tabs[0], (bar_bottom + bar_top) / 2)
    tabs = [cap_tab(builder, units[name], bar_top) for name in cx_names]
    builder.box("met4", tabs[0] - 1.0, bar_bottom, tabs[-1] + 1.0, bar_top)
    x = (tabs[0] + tabs[-1]) / 2
    builder.rise("FA", "met4", x - 0.5, x + 0.5, bar_top)

    # bottom plates
    plate = units["Cg1"].shapes["met3"][0]
    x = units["Cg1"].shapes["capm"][0].center().x + 5.0
    builder.rise("VIN", "met3", x - PLATE_STRIP_W / 2, x + PLATE_STRIP_W / 2, plate.top - 0.5)
    middle = CC_UNITS // 2
    plate = units[cc_names[middle - 1]].shapes["met3"][0]
    x = (units[cc_names[middle - 1]].bbox.right + units[cc_names[middle]].bbox.left) / 2
    builder.rise("FA", "met3", x - PLATE_STRIP_W / 2, x + PLATE_STRIP_W / 2, plate.top - 0.5)

    builder.draw_rails(0.0, right_edge)
    os.makedirs(GDS_DIR, exist_ok=True)
    builder.layout.write(os.path.join(GDS_DIR, CELL + ".gds"))


if __name__ == "__main__":
    main()
