"""Common-centroid layout of the four trim generators, written to build/gds.

Run from the project root with the project's Python (gdstk). The kit's PCells come from
KLayout's Python module ($PYTHON_EXE), which this script calls on itself.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

OUT = Path("build/gds/laiquad_trim_array.gds")
PCELL_GDS = Path("build/gds/laiquad_trim_array_pcells.gds")

# every device of the array is one of these kit pcells
PCELLS = {
    "unit_row": ("pmos", {"w": "5.4u", "l": "5.5u", "ng": "36"}),
    "inverter_p": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "inverter_n": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "switch_p": ("pmos", {"w": "0.3u", "l": "0.3u", "ng": "1"}),
    "switch_n": ("nmos", {"w": "0.3u", "l": "0.3u", "ng": "1"}),
}

ACTIV, POLY, CONT, METAL1, PSD, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0),
    (50, 0), (31, 0))
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL4: (50, 25)}

# unit row pcell: 36 fingers of 0.15 x 5.5 um, contact j at x = j*FINGER_PITCH
FINGERS = 36
FINGER_PITCH = 5.94
GATE_CENTRE = 3.12
ROW_LENGTH = FINGERS * FINGER_PITCH + 0.3
PAIRS = 16

# row cross-section, from the row origin (bottom of the contact diffusion)
TAP = (-0.85, -0.26)
PAD = (0.32, 0.58)
FIRST_TRACK = 0.5
TRACK_PITCH = 0.42
VIA = 0.19
ENDCAP = 0.05

# generator pattern along a row, mirrored so that each half-row sums the same
PATTERN = [1, 2, 3, 4, 4, 3, 2, 1]
LOWER_CLASSES = {2: "b6", 7: "b6", 12: "b6", 17: "b6", 4: "b5", 14: "b5", 9: "b4"}
ACTIVE_ROWS = 47
CENTRE_ROW = 23
# the centre rows carry the small bits; bit 1 shares each of its pairs with a diode finger,
# so that both stay centred when the upper row mirrors the lower one
MIXED_ROW = [(1, "b3"), (2, "b3"), (3, "b3"), (4, "b3"), (4, "b2"), (3, "b2"), (2, "b2"), (1, "b2"),
             (1, "d", "b1"), (2, "d", "b1"), (3, "d", "b1"), (4, "d", "b1"),
             (4, "b3"), (3, "b3"), (2, "b3"), (1, "b3")]

CELL_WIDTH = 7.6
CELL_TOP = 3.1


def snap(value):
    return round(value / 0.005) * 0.005


def write_pcells(path):
    import klayout.db as db

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in PCELLS.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        cell.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.name not in PCELLS:
            layout.delete_cell(cell.cell_index())
    layout.write(str(path))


class Layout:
    def __init__(self, library, pcells):
        # gdstk is imported here because the pcell pass runs under KLayout's Python, which lacks it
        import gdstk

        self.gdstk = gdstk
        self.top = library.new_cell("laiquad_trim_array")
        self.pcells = pcells
        self.tracks = {}
        self.taps = []

    def rect(self, layer, x1, y1, x2, y2):
        self.top.add(self.gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)),
                                          layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y):
        self.top.add(self.gdstk.Reference(self.pcells[name], (snap(x), snap(y))))

    def label(self, layer, text, x, y, half=0.1):
        self.rect(PIN[layer], x - half, y - half, x + half, y + half)
        self.top.add(self.gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0],
                                      texttype=TEXT[layer][1]))

    def via(self, layer, x, y):
        self.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def gate_contact(self, x, y):
        self.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def diffusion_contacts(self, x1, x2, y1, y2, pitch=1.0):
        count = int((x2 - x1 - 0.3) // pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        yc = (y1 + y2) / 2
        for index in range(count):
            x = start + index * pitch
            self.rect(CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)

    def ntap(self, x1, x2, y1, y2):
        self.rect(ACTIV, x1 + 0.2, y1, x2 - 0.2, y2)
        self.diffusion_contacts(x1 + 0.2, x2 - 0.2, y1, y2)
        self.rect(METAL1, x1, y1, x2, y2)

    def ptap(self, x1, x2, y1, y2):
        self.rect(ACTIV, x1 + 0.2, y1, x2 - 0.2, y2)
        self.rect(PSD, x1 + 0.17, y1 - 0.03, x2 - 0.17, y2 + 0.03)
        self.diffusion_contacts(x1 + 0.2, x2 - 0.2, y1, y2)
        self.rect(METAL1, x1, y1, x2, y2)


def pairs(row):
    """(generator, left device, right device) of each drain-sharing finger pair of a row."""
    if row in (CENTRE_ROW - 1, CENTRE_ROW + 1):
        mixed = [(entry[0], entry[1], entry[-1]) for entry in MIXED_ROW]
        return mixed if row < CENTRE_ROW else mirrored(mixed)
    if row == CENTRE_ROW:
        return [(PATTERN[p % 8], "d", "d") for p in range(PAIRS)]
    if row > CENTRE_ROW:
        return mirrored(pairs(ACTIVE_ROWS - 1 - row))
    device = LOWER_CLASSES.get(row, "d")
    return [(PATTERN[(p + 2 * row) % 8], device, device) for p in range(PAIRS)]


def mirrored(row_pairs):
    return [(gen, right, left) for gen, left, right in row_pairs[::-1]]


def lone_fingers(row):
    """Generators whose bit 0 closes the left and right ends of a row."""
    return {CENTRE_ROW - 1: (1, 2), CENTRE_ROW + 1: (4, 3)}.get(row)


def row_nets(row):
    """Contact nets (FINGERS + 1) and gate nets (FINGERS) of one row; None for a dummy row."""
    contacts = ["vdd"] * (FINGERS + 1)
    gates = ["vdd"] * FINGERS
    if row is None:
        return contacts, gates
    for p, (gen, left, right) in enumerate(pairs(row)):
        contacts[3 + 2 * p] = f"vb{gen}"
        for finger, device in ((2 + 2 * p, left), (3 + 2 * p, right)):
            gates[finger] = f"vb{gen}" if device == "d" else f"t{gen}_{device[1]}"
    ends = lone_fingers(row)
    if ends:
        left, right = ends
        # a lone finger needs a drain at the diffusion end, so its dummy is tied to that drain
        contacts[0] = contacts[1] = gates[0] = f"vb{left}"
        gates[1] = f"t{left}_0"
        contacts[FINGERS - 1] = contacts[FINGERS] = gates[FINGERS - 1] = f"vb{right}"
        gates[FINGERS - 2] = f"t{right}_0"
    return contacts, gates


def draw_row(layout, x0, y, row):
    contacts, gates = row_nets(row)
    tracks = sorted({net for net in contacts + gates if net != "vdd"},
                    key=lambda net: (net[0] == "t", net))
    track_y = {net: y + FIRST_TRACK + index * TRACK_PITCH for index, net in enumerate(tracks)}
    for net, ty in track_y.items():
        layout.tracks.setdefault(net, []).append(ty)

    layout.place("unit_row", x0, y)
    layout.ntap(x0 - 2.0, x0 + ROW_LENGTH + 2.0, y + TAP[0], y + TAP[1])
    for net, ty in track_y.items():
        layout.rect(METAL2, x0, ty - 0.1, x0 + ROW_LENGTH, ty + 0.1)

    # drains up to their vb track, sources down to the tap
    for j, net in enumerate(contacts):
        xc = x0 + j * FINGER_PITCH + 0.15
        if net == "vdd":
            layout.rect(METAL1, xc - 0.08, y + TAP[1], xc + 0.08, y + 0.28)
        else:
            ty = track_y[net]
            layout.rect(METAL1, xc - 0.13, y + 0.02, xc + 0.13, ty + VIA / 2 + ENDCAP)
            layout.via(VIA1, xc, ty)

    # gates: tied to a neighbouring contact of their own net, else up to their track
    for i, net in enumerate(gates):
        xg = x0 + i * FINGER_PITCH + GATE_CENTRE
        layout.gate_contact(xg, (PAD[0] + PAD[1]) / 2 + y)
        if net in (contacts[i], contacts[i + 1]):
            j = i if contacts[i] == net else i + 1
            xc = x0 + j * FINGER_PITCH + 0.15
            layout.rect(METAL1, min(xc, xg) - 0.13, y + PAD[0], max(xc, xg) + 0.13, y + PAD[1])
            if net == "vdd":
                layout.rect(METAL1, xc - 0.08, y + 0.02, xc + 0.08, y + PAD[1])
        else:
            ty = track_y[net]
            layout.rect(METAL1, xg - 0.13, y + PAD[0], xg + 0.13, ty + VIA / 2 + ENDCAP)
            layout.via(VIA1, xg, ty)

    layout.taps.append(y + (TAP[0] + TAP[1]) / 2)
    highest = max(track_y.values(), default=y + PAD[1] - VIA / 2 - ENDCAP) + VIA / 2 + ENDCAP
    # the next row's tap keeps 0.25 um from the highest riser (wide-metal spacing)
    return math.ceil((highest + 0.25 - TAP[0] - y) / 0.01 - 1e-6) * 0.01


def draw_switch(layout, x, y, gen, bit, line_x):
    """Bit switch: local inverter, park pmos and pass pair; line_x is where its trim line rises."""
    layout.place("inverter_n", x + 1.0, y + 1.0)
    layout.place("inverter_p", x + 1.0, y + 2.1)
    layout.place("switch_n", x + 2.6, y + 1.0)
    layout.place("switch_p", x + 2.6, y + 2.1)
    layout.place("switch_p", x + 4.4, y + 2.1)

    # code input on one poly bar through both gate columns
    layout.rect(POLY, x + 1.34, y + 1.48, x + 1.47, y + 1.92)
    layout.rect(POLY, x + 2.94, y + 1.48, x + 3.24, y + 1.92)
    layout.rect(POLY, x + 0.38, y + 1.6, x + 3.24, y + 1.8)
    layout.gate_contact(x + 0.53, y + 1.7)
    layout.rect(METAL1, x + 0.38, y + 1.54, x + 0.68, y + 1.86)
    layout.via(VIA1, x + 0.53, y + 1.7)
    layout.rect(METAL2, x + 0.43, y - 1.0, x + 0.63, y + 1.85)
    layout.label(METAL2, f"code{gen}_{bit}", x + 0.53, y - 0.8)

    # supplies
    layout.rect(METAL1, x + 1.07, y + 0.6, x + 1.23, y + 1.3)
    layout.rect(METAL1, x + 1.07, y + 2.1, x + 1.23, y + CELL_TOP)
    layout.rect(METAL1, x + 2.67, y + 2.1, x + 2.83, y + CELL_TOP)

    # inverter output to the pass pmos gate
    layout.rect(METAL1, x + 1.58, y + 1.0, x + 1.74, y + 2.7)
    layout.rect(METAL1, x + 1.515, y + 1.545, x + 1.805, y + 1.855)
    layout.via(VIA1, x + 1.66, y + 1.7)
    layout.rect(POLY, x + 4.74, y + 1.55, x + 5.04, y + 1.92)
    layout.gate_contact(x + 4.89, y + 1.7)
    layout.rect(METAL1, x + 4.74, y + 1.54, x + 5.04, y + 1.86)
    layout.via(VIA1, x + 4.89, y + 1.7)
    layout.rect(METAL2, x + 1.515, y + 1.6, x + 5.035, y + 1.8)

    # trim gate node, up to its line
    layout.rect(METAL1, x + 3.35, y + 1.0, x + 3.51, y + 2.4)
    layout.rect(METAL1, x + 3.35, y + 2.1, x + 4.63, y + 2.4)
    layout.via(VIA1, line_x, y + 2.25)
    layout.rect(METAL2, line_x - 0.26, y + 2.105, line_x + 0.26, y + 2.395)
    layout.via(VIA2, line_x, y + 2.25)

    # pass pair sources to the vb bus on metal4
    layout.rect(METAL1, x + 2.62, y + 0.78, x + 2.88, y + 1.3)
    layout.rect(METAL1, x + 5.08, y + 2.09, x + 5.38, y + 2.41)
    for vx, vy in ((x + 2.75, y + 0.93), (x + 5.23, y + 2.25)):
        layout.via(VIA1, vx, vy)
        layout.rect(METAL2, vx - 0.26, vy - 0.145, vx + 0.26, vy + 0.145)
        layout.via(VIA2, vx, vy)
        layout.rect(METAL3, vx - 0.26, vy - 0.145, vx + 0.26, vy + 0.145)
        layout.via(VIA3, vx, vy)
    layout.rect(METAL4, x + 5.085, y + 0.785, x + 5.375, y + 2.395)


def line_position(x0, wanted, low, high):
    """A vertical line's x near wanted, clear of the row vias, which sit on gates and contacts."""
    vias = [x0 + i * FINGER_PITCH + GATE_CENTRE for i in range(FINGERS)]
    vias += [x0 + j * FINGER_PITCH + 0.15 for j in range(FINGERS + 1)]
    candidates = sorted((snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)),
                        key=lambda x: abs(x - wanted))
    for x in candidates:
        if min(abs(x - v) for v in vias) >= 0.45:
            return x
    raise ValueError(f"no clear line near {wanted}")


def build(pcell_gds, out):
    import gdstk

    source = gdstk.read_gds(str(pcell_gds))
    pcells = {cell.name: cell for cell in source.cells}
    for cell in pcells.values():
        cell.remove(*cell.labels)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    layout = Layout(library, pcells)

    x0 = 0.0
    x1 = x0 + ROW_LENGTH
    rows = [None] + list(range(ACTIVE_ROWS)) + [None]

    # switch cells, one per generator bit, under the array
    lines = {}
    for index in range(4 * 7):
        gen, bit = index // 7 + 1, index % 7
        x = x0 + index * CELL_WIDTH
        lines[f"t{gen}_{bit}"] = line_position(x0, x + 4.0, x + 3.5, x + 4.45)
        draw_switch(layout, x, 0.0, gen, bit, lines[f"t{gen}_{bit}"])
    layout.ptap(x0 - 2.0, x1 + 2.0, 0.0, 0.6)
    layout.label(METAL1, "vss", x0 - 1.0, 0.3)

    # generator rows over the cells; the first row's tap is the cells' vdd rail
    y = CELL_TOP - TAP[0]
    for row in rows:
        last = y
        y += draw_row(layout, x0, y, row)
    top = last + 1.0

    # vb lines rise from the middle switch of each generator to every row
    for gen in range(1, 5):
        middle = x0 + (7 * (gen - 1) + 3) * CELL_WIDTH
        x = line_position(x0, middle + 6.3, middle + 5.9, middle + 6.9)
        lines[f"vb{gen}"] = x
        first = x0 + 7 * (gen - 1) * CELL_WIDTH
        layout.rect(METAL4, first + 2.49, 0.785, first + 6 * CELL_WIDTH + 5.375, 1.075)
        layout.via(VIA3, x, 0.93)
        layout.rect(METAL3, x - 0.26, 0.785, x + 0.26, 1.075)
        layout.label(METAL4, f"vb{gen}", first + 2 * CELL_WIDTH, 0.93)

    for net, x in lines.items():
        start = 0.785 if net.startswith("vb") else 2.105
        layout.rect(METAL3, x - 0.14, start, x + 0.14, max(layout.tracks[net]) + 0.145)
        for ty in layout.tracks[net]:
            layout.via(VIA2, x, ty)

    # vdd straps at both ends of the rows, on every tap
    for xs in (x0 - 1.9, x1 + 1.0):
        layout.rect(METAL2, xs, CELL_TOP, xs + 0.9, last + TAP[1])
        for ty in layout.taps:
            layout.via(VIA1, xs + 0.2, ty)
            layout.via(VIA1, xs + 0.7, ty)
    layout.label(METAL2, "vdd", x0 - 1.45, CELL_TOP + 0.3)

    layout.rect(NWELL, x0 - 2.5, 1.65, x1 + 2.5, top)
    library.write_gds(str(out))


def main():
    if sys.argv[1:2] == ["--pcells"]:
        write_pcells(sys.argv[2])
        return
    OUT.parent.mkdir(parents=True, exist_ok=True)
    klayout_python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([klayout_python, __file__, "--pcells", str(PCELL_GDS)], check=True)
    build(PCELL_GDS, OUT)


if __name__ == "__main__":
    main()
