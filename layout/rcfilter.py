# Layout of chotra_rcfilter, written to build/gds/chotra_rcfilter.gds

import os
import subprocess

import klayout.db as db

CELL = "chotra_rcfilter"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = os.path.join(ROOT, "build", "gds", "devices_rcfilter")
OUTPUT = os.path.join(ROOT, "build", "gds", CELL + ".gds")
MAGICRC = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# Device cells
# Segment 0 and segment 23 of the resistor row are dummies. The right side
# of the tap ring gets its own met1 strip (viagr), which carries GND out.
DEVICE_SCRIPT = """\
load rcfilter_devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 resistor l 98.7 nx 24 viagr 100
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 capacitor w 22.2 l 22.2
gds write {gds}
quit -noprompt
"""

SEGMENTS = 22
SEGMENT_PITCH = 0.83
SEGMENT_FIRST_X = -9.545
STRIP_HALF_WIDTH = 0.125
STRIP_Y = (49.295, 51.4)
POLY_CONTACT_Y = (49.27, 51.43)
POLY_CONTACT_HALF_WIDTH = 0.175
RING_LI_X = (10.2, 10.37)
RING_METAL_X = (10.17, 10.4)
RESISTOR_HALF_WIDTH = 10.495

# Capacitor array
# Pitches are those of Magic's own arrays of this unit, which keep the
# bottom plates exactly 1.2 um apart. Every unit is one line here, so a
# unit can be taken out without touching the wiring.
CAPACITOR_PITCH = (25.26, 23.8)
CAPACITOR_COLUMNS = 6
CAPACITOR_ROWS = 5
CAPACITOR_SITES = [
    (0, 0),
    (1, 0),
    (2, 0),
    (3, 0),
    (4, 0),
    (5, 0),
    (0, 1),
    (1, 1),
    (2, 1),
    (3, 1),
    (4, 1),
    (5, 1),
    (0, 2),
    (1, 2),
    (2, 2),
    (3, 2),
    (4, 2),
    (5, 2),
    (0, 3),
    (1, 3),
    (2, 3),
    (3, 3),
    (4, 3),
    (5, 3),
    (0, 4),
    (1, 4),
    (2, 4),
    (3, 4),
    (4, 4),
    (5, 4),
]
CAPACITOR_HALF_BOTTOM = (12.03, 11.3)
TOP_PLATE_X = (-11.635, 10.175)
TOP_PLATE_Y = (-10.905, 10.905)
BOTTOM_STRIP_X = (11.53, 12.01)
BOTTOM_STRIP_Y = (-11.24, 11.24)

LAYERS = {
    "li": (67, 20),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Metal below, cut, metal above, cut size and cut space
VIAS = [
    ("met1", "via1", "met2", 0.15, 0.17),
    ("met2", "via2", "met3", 0.2, 0.2),
    ("met3", "via3", "met4", 0.2, 0.2),
]
PAD = 1.0


def make_devices():
    os.makedirs(DEVICES, exist_ok=True)
    gds = os.path.join(DEVICES, "devices.gds")
    script = os.path.join(DEVICES, "devices.tcl")
    with open(script, "w") as handle:
        handle.write(DEVICE_SCRIPT.format(gds=gds))
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
        cwd=DEVICES, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
    )
    return gds


layout = db.Layout()
layout.read(make_devices())
layout.delete_cell(layout.cell("rcfilter_devices").cell_index())
resistor = next(c for c in layout.each_cell() if c.name.startswith("sky130_fd_pr__res_xhigh_po_0p35"))
capacitor = next(c for c in layout.each_cell() if c.name.startswith("sky130_fd_pr__cap_mim_m3_1"))
top = layout.create_cell(CELL)


def um(value):
    return int(round(value / layout.dbu))


def rect(layer, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def via_stack(x, y, bottom, upper):
    names = [step[0] for step in VIAS] + [VIAS[-1][2]]
    for lower, cut, _, size, space in VIAS[names.index(bottom):names.index(upper)]:
        rect(lower, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for dx in (-1, 1):
            for dy in (-1, 1):
                cx = x + dx * (size + space) / 2
                cy = y + dy * (size + space) / 2
                rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    rect(upper, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# Resistor row
rx, ry = RESISTOR_HALF_WIDTH, 56.5
place(resistor, rx, ry)


def segment_x(index):
    return rx + SEGMENT_FIRST_X + SEGMENT_PITCH * index


def strip_y(side):
    return (ry + side * STRIP_Y[0], ry + side * STRIP_Y[1])


# Series joins, alternating between top and bottom ends
for index in range(1, SEGMENTS):
    side = 1 if index % 2 else -1
    y1, y2 = strip_y(side)
    rect("met1", segment_x(index) - STRIP_HALF_WIDTH, y1, segment_x(index + 1) + STRIP_HALF_WIDTH, y2)

# Dummies tied to the tap ring at both ends
for side in (1, -1):
    y1, y2 = (ry + side * POLY_CONTACT_Y[0], ry + side * POLY_CONTACT_Y[1])
    rect("li", rx - RING_LI_X[1], y1, segment_x(0) + POLY_CONTACT_HALF_WIDTH, y2)
    rect("li", segment_x(SEGMENTS + 1) - POLY_CONTACT_HALF_WIDTH, y1, rx + RING_LI_X[1], y2)

# IN pad
in_x, in_y = segment_x(1), ry - 56.0
rect("met1", in_x - 0.15, in_y, in_x + 0.15, strip_y(-1)[1])
rect("met1", in_x - PAD / 2, in_y - PAD / 2, in_x + PAD / 2, in_y + PAD / 2)
label("met1", "IN", in_x, in_y)

# OUT down to met4
out_x, out_y = segment_x(SEGMENTS), ry - 54.0
rect("met1", out_x - 0.15, out_y, out_x + 0.15, strip_y(-1)[1])
via_stack(out_x, out_y, "met1", "met4")

# GND from the ring up to met4
gnd_x, gnd_y = rx + RING_METAL_X[1] + 1.1, ry + 45.5
rect("met1", rx + RING_METAL_X[0], gnd_y - PAD / 2, gnd_x, gnd_y + PAD / 2)
via_stack(gnd_x, gnd_y, "met1", "met4")

# Capacitor units
x0 = rx + RESISTOR_HALF_WIDTH + 4.0 + CAPACITOR_HALF_BOTTOM[0]
y0 = out_y + 13.0
for column, row in CAPACITOR_SITES:
    place(capacitor, x0 + column * CAPACITOR_PITCH[0], y0 + row * CAPACITOR_PITCH[1])

last_x = x0 + (CAPACITOR_COLUMNS - 1) * CAPACITOR_PITCH[0]
last_y = y0 + (CAPACITOR_ROWS - 1) * CAPACITOR_PITCH[1]

# OUT bus and top plate spines
top_center = (TOP_PLATE_X[0] + TOP_PLATE_X[1]) / 2
out_bus = (out_y - 1.0, out_y + 1.0)
rect("met4", out_x - PAD / 2, out_bus[0], last_x + top_center + 1.0, out_bus[1])
for column in range(CAPACITOR_COLUMNS):
    x = x0 + column * CAPACITOR_PITCH[0] + top_center
    rect("met4", x - 1.0, out_bus[0], x + 1.0, last_y + TOP_PLATE_Y[1] - 0.9)
label("met4", "OUT", (out_x + x0) / 2, out_y)

# GND bus and bottom plate spines
gnd_bus = (last_y + BOTTOM_STRIP_Y[1] + 0.36, last_y + BOTTOM_STRIP_Y[1] + 2.36)
rect("met4", gnd_x - PAD / 2, gnd_y - PAD / 2, gnd_x + PAD / 2, gnd_bus[1])
rect("met4", gnd_x - PAD / 2, gnd_bus[0], last_x + BOTTOM_STRIP_X[1], gnd_bus[1])
for column in range(CAPACITOR_COLUMNS):
    x = x0 + column * CAPACITOR_PITCH[0]
    rect("met4", x + BOTTOM_STRIP_X[0], y0 + BOTTOM_STRIP_Y[0], x + BOTTOM_STRIP_X[1], gnd_bus[1])
label("met4", "GND", (gnd_x + x0) / 2, sum(gnd_bus) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
