# driver_core and power_core on the kit's PCells
# klayout -zz -rd cell=driver_core -rd out=build/gds/driver_core.gds [-rd cn_side=5.48] -r layout/cores.py
import pya

CELLS = {
    # units: two-finger PCells (2 um fingers) per side; Cn: cap_cmim side in um
    "driver_core": dict(units=24, cn_side=5.48, diode_ng=6),
    "power_core": dict(units=40, cn_side=7.06, diode_ng=14),
}

cell_name = globals().get("cell", "driver_core")
out_path = globals().get("out", f"build/gds/{cell_name}.gds")
spec = CELLS[cell_name]
cn_side = float(globals().get("cn_side", spec["cn_side"]))

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(cell_name)

LAYERS = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0),
              Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0),
              TopVia1=(125, 0), TopMetal1=(126, 0), TopVia2=(133, 0), TopMetal2=(134, 0), NWell=(31, 0))
layer = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def snap(v):
    return round(v * 200) / 200


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def pcell(name, params, x, y, rotate=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found; is KLAYOUT_PATH set to the kit's klayout folder?")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotate, False, x, y)))
    return cell


def via_array(name, x1, y1, x2, y2, size, space):
    # centred array of square cuts inside the box; metal enclosure is the caller's
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, bottom, top_metal):
    """Metal bottom..top_metal over one box, with via arrays between them."""
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for k in range(first, last + 1):
        box(METALS[k], x1, y1, x2, y2)
    for k in range(first, last):
        via = VIAS[k]
        if via == "TopVia1":
            via_array(via, x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42, 0.42, 0.42)
        elif via == "TopVia2":
            via_array(via, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, 0.9, 1.06)
        else:
            via_array(via, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.19, 0.32)


def via_pad(x, y, bottom, top_metal):
    """Small stack of single cuts at a point, from bottom metal to top metal (Metal1 to Metal5)."""
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for k in range(first, last + 1):
        box(METALS[k], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for k in range(first, last):
        box(VIAS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---------------------------------------------------------------- pair
UNIT = 1.02                       # two-finger nmos, S D S, abutted on the source
units = 2 * spec["units"]
half = spec["units"]
x0 = -(UNIT * units + 0.3) / 2    # row centred on the axis x = 0
F = 2.0                           # finger width

# left half ABBA groups, right half the mirror image with the sides swapped
side = []
for k in range(units):
    if k < half:
        side.append("p" if k % 4 in (0, 3) else "n")
    else:
        side.append("n" if side[units - 1 - k] == "p" else "p")

for k in range(units):
    pcell("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}, x0 + UNIT * k, 0)
for xd in (x0 - 0.51, x0 + UNIT * units):
    pcell("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, xd, 0)

# tracks: gates below the row, drains above; inner tracks carry dp and gn on the left half
G_IN, G_OUT = (-1.5, -0.9), (-2.4, -1.8)
D_IN, D_OUT = (2.4, 4.9), (6.9, 9.4)
gate_track = {("left", "n"): G_IN, ("left", "p"): G_OUT, ("right", "p"): G_IN, ("right", "n"): G_OUT}
drain_track = {("left", "p"): D_IN, ("left", "n"): D_OUT, ("right", "n"): D_IN, ("right", "p"): D_OUT}

# sources and dummies: Metal1 up to the Metal3 to Metal5 plate over the row
source_x = [x0 + UNIT * j + 0.15 for j in range(units + 1)] + [x0 - 0.36, x0 + UNIT * units + 0.66]
for cx in source_x:
    box("Metal1", cx - 0.145, 0, cx + 0.145, F)
    box("Metal2", cx - 0.145, 0, cx + 0.145, F)
    for j in range(5):
        cy = 0.18 + 0.41 * j
        box("Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        box("Via2", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
row_left, row_right = x0 - 0.51, x0 + UNIT * units + 0.81
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, row_left, 0, row_right, F)
for via in ("Via3", "Via4"):
    via_array(via, row_left + 0.3, 0.06, row_right - 0.3, F - 0.06, 0.19, 0.32)

# dummy gates tied to their sources
for xd, outer in ((x0 - 0.51, x0 - 0.36), (x0 + UNIT * units, x0 + UNIT * units + 0.66)):
    gx = xd + 0.405
    box("GatPoly", gx - 0.15, -0.56, gx + 0.15, -0.18)
    box("Cont", gx - 0.08, -0.45, gx + 0.08, -0.29)
    box("Metal1", min(gx, outer) - 0.145, -0.50, max(gx, outer) + 0.145, -0.24)
    box("Metal1", outer - 0.145, -0.50, outer + 0.145, 0.1)

for k in range(units):
    ux = x0 + UNIT * k
    half_name = "left" if k < half else "right"
    net = side[k]

    # gate bar and stub down to its track
    box("GatPoly", ux + 0.34, -0.56, ux + 0.98, -0.18)
    box("Cont", ux + 0.41, -0.45, ux + 0.57, -0.29)
    box("Cont", ux + 0.75, -0.45, ux + 0.91, -0.29)
    box("Metal1", ux + 0.36, -0.50, ux + 0.96, -0.24)
    g1, g2 = gate_track[(half_name, net)]
    box("Metal1", ux + 0.515, g1, ux + 0.805, -0.24)
    gy = (g1 + g2) / 2
    box("Via1", ux + 0.565, gy - 0.095, ux + 0.755, gy + 0.095)

    # drain strip up to its track; above the row, where no source strip runs, it carries more vias and a wider Metal2
    d1, d2 = drain_track[(half_name, net)]
    cx = ux + 0.66
    box("Metal1", cx - 0.145, 0, cx + 0.145, 2.79)
    box("Metal2", cx - 0.145, 0, cx + 0.145, 2.25)
    box("Metal2", cx - 0.35, 2.25, cx + 0.35, d2)
    for j in range(7):
        cy = 0.18 + 0.41 * j
        box("Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    via_array("Via2", cx - 0.3, d1 + 0.06, cx + 0.3, d2 - 0.06, 0.19, 0.22)

# gate tracks, crossing on the axis: gp on Metal2, gn over it on Metal3
track_left = row_left - 0.3
track_right = row_right + 0.3
box("Metal2", track_left, G_OUT[0], 0.15, G_OUT[1])          # gp, outer on the left
box("Metal2", -0.15, G_OUT[0], 0.15, G_IN[1])
box("Metal2", -0.15, G_IN[0], track_right, G_IN[1])          # gp, inner on the right
box("Metal2", -track_right, G_IN[0], -0.40, G_IN[1])         # gn, inner on the left
box("Metal2", 0.40, G_OUT[0], track_right, G_OUT[1])         # gn, outer on the right
box("Via2", -0.64, -1.295, -0.45, -1.105)
box("Via2", 0.45, -2.195, 0.64, -2.005)
box("Metal3", -0.69, -1.35, 0.15, -1.05)
box("Metal3", -0.15, -2.25, 0.15, -1.05)
box("Metal3", -0.15, -2.25, 0.69, -1.95)

# drain tracks: Metal3 to TopMetal2 stacks; dp crosses the axis on TopMetal2, dn under it on TopMetal1
for x1, x2, y in ((row_left, -0.2, D_IN), (row_left, -0.2, D_OUT), (0.2, row_right, D_IN), (0.2, row_right, D_OUT)):
    stack(x1, y[0], x2, y[1], "Metal3", "Metal5")
for x1, x2, y in ((row_left, -2.46, D_IN), (row_left, -3.3, D_OUT), (2.46, row_right, D_OUT), (3.3, row_right, D_IN)):
    via_array("TopVia1", x1 + 0.42, y[0] + 0.42, x2 - 0.42, y[1] - 0.42, 0.42, 0.42)
box("TopMetal1", row_left, D_IN[0], -2.46, D_IN[1])              # dp, left inner
box("TopMetal1", 2.46, D_OUT[0], row_right, D_OUT[1])            # dp, right outer
box("TopMetal1", row_left, D_OUT[0], 0.82, D_OUT[1])             # dn, left outer
box("TopMetal1", -0.82, D_IN[0], 0.82, D_OUT[1])                 # dn, crossing
box("TopMetal1", -0.82, D_IN[0], row_right, D_IN[1])             # dn, right inner
box("TopMetal2", row_left, D_IN[0], 1.25, D_IN[1])               # dp, left inner
box("TopMetal2", -1.25, D_IN[0], 1.25, D_OUT[1])                 # dp, crossing
box("TopMetal2", -1.25, D_OUT[0], row_right, D_OUT[1])           # dp, right outer
box("TopMetal2", row_left, D_OUT[0], -3.25, D_OUT[1])            # dn, left outer
box("TopMetal2", 3.25, D_IN[0], row_right, D_IN[1])              # dn, right inner
for x1, x2, y in ((row_left, -2.46, D_IN), (row_left, -3.25, D_OUT), (2.46, row_right, D_OUT), (3.25, row_right, D_IN)):
    via_array("TopVia2", x1 + 0.5, y[0] + 0.5, x2 - 0.5, y[1] - 0.5, 0.9, 1.06)

# ---------------------------------------------------------------- source return
# straps cross the gate tracks from the plate to the bus at eight points, clear of the gate pads
half_width = row_right
BUS = (-5.6, -3.2)
PAD_X = 4.75                           # RF pads near the axis, where the windings' two ends meet
gate_pad_x = {"gp": -PAD_X, "gn": PAD_X}
for fraction in (0.3, 0.5, 0.7, 0.9):
    for sign in (-1, 1):
        xs = snap(sign * fraction * half_width)
        box("Metal4", xs - 0.75, BUS[1], xs + 0.75, 0.5)
        box("Metal5", xs - 0.75, BUS[1], xs + 0.75, 0.5)
        via_array("Via4", xs - 0.69, BUS[1] + 0.2, xs + 0.69, -0.2, 0.19, 0.32)
stack(track_left, BUS[0], track_right, BUS[1], "Metal2", "Metal5")
label("Metal2", "vss", 0, (BUS[0] + BUS[1]) / 2)

# ---------------------------------------------------------------- neutralization capacitors
# C1 (dp to gn) left of the row, C2 (dn to gp) its mirror image; the top plate is the drain side
s = cn_side
mim_y = 5.04 - s                       # top plate's upper edge at y = 4.5, level with the inner drain track
cap_x = {"C1": row_left - 1.8 - s, "C2": row_right + 1.8}
for name, cx in cap_x.items():
    pcell("cmim", {"w": f"{s:.2f}u", "l": f"{s:.2f}u"}, cx, mim_y)

# top plates to the inner drain tracks on TopMetal1
box("TopMetal1", cap_x["C1"] + s - 1.0, 2.5, row_left + 0.1, 4.5)
box("TopMetal1", row_right - 0.1, 2.5, cap_x["C2"] + 1.0, 4.5)

# bottom plates on Metal5 tabs down to the inner gate tracks (gn on the left, gp on the right); each reached through one via stack
plate_track = G_IN
plate_y = (plate_track[0] + plate_track[1]) / 2
tab_top = max(mim_y + 0.5, G_IN[1] + 0.05)
box("Metal5", cap_x["C1"] + s, plate_track[0] - 0.05, cap_x["C1"] + s + 1.4, tab_top)
box("Metal5", cap_x["C2"] - 1.4, plate_track[0] - 0.05, cap_x["C2"], tab_top)
box("Metal2", cap_x["C1"] + s + 0.6, plate_track[0], track_left, plate_track[1])
box("Metal2", track_right, plate_track[0], cap_x["C2"] - 0.6, plate_track[1])
pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}, cap_x["C1"] + s + 1.0, plate_y)
pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}, cap_x["C2"] - 1.0, plate_y)

# ---------------------------------------------------------------- RF ports on TopMetal2
for name, x in gate_pad_x.items():
    pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal2", "vn_columns": 2, "vn_rows": 2}, x, -2.1)
    box("TopMetal2", x - 1.5, -10.0, x + 1.5, -1.1)
    label("TopMetal2", name, x, -9.0)
for name, x in (("dn", -PAD_X), ("dp", PAD_X)):
    box("TopMetal2", x - 1.5, D_OUT[0], x + 1.5, 13.0)
    label("TopMetal2", name, x, 12.0)

# ---------------------------------------------------------------- guard ring, tied to vss away from the sources
ring_left = cap_x["C1"] - 0.6 - 1.0
ring_right = cap_x["C2"] + s + 0.6 + 1.0
ring_bottom, ring_top = BUS[0] - 1.0, D_OUT[1] + 1.0
ring_height = ring_top - ring_bottom
pcell("ptap1", {"w": "0.4u", "l": f"{ring_right - ring_left + 0.8:.2f}u"}, ring_right + 0.4, ring_bottom - 0.4, 1)
pcell("ptap1", {"w": "0.4u", "l": f"{ring_right - ring_left + 0.8:.2f}u"}, ring_right + 0.4, ring_top, 1)
pcell("ptap1", {"w": "0.4u", "l": f"{ring_height:.2f}u"}, ring_left - 0.4, ring_bottom)
pcell("ptap1", {"w": "0.4u", "l": f"{ring_height:.2f}u"}, ring_right, ring_bottom)
for xc in (ring_left - 0.4, ring_right):
    box("Metal1", xc + 0.12, ring_bottom - 0.28, xc + 0.28, ring_bottom + 0.2)
    box("Metal1", xc + 0.12, ring_top - 0.2, xc + 0.28, ring_top + 0.28)
box("Metal1", -0.15, ring_bottom - 0.3, 0.15, BUS[0] + 0.3)
via_pad(0, BUS[0] + 0.15, "Metal1", "Metal2")

# ---------------------------------------------------------------- bias mirror
# bias diode and PMOS mirror next to the pair, enable switches and long-channel diodes beyond them
drops = []


def mos(kind, x, y, w, l, ng):
    """PCell with its gate bar, source bus below and drain bus above on Metal2; returns the terminals."""
    finger = w / ng
    pitch = l + 0.38
    pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + i * pitch for i in range(ng)]

    gx1, gx2 = gates[0], gates[-1] + l
    if gx2 - gx1 < 0.3:
        centre = (gx1 + gx2) / 2
        gx1, gx2 = centre - 0.15, centre + 0.15
    box("GatPoly", gx1, y - 0.56, gx2, y - 0.18)
    count = int((gx2 - gx1 - 0.3) / 0.36) + 1
    start = (gx1 + gx2) / 2 - (count - 1) * 0.18 - 0.08
    for i in range(count):
        box("Cont", start + 0.36 * i, y - 0.45, start + 0.36 * i + 0.16, y - 0.29)
    box("Metal1", x - 0.9, y - 0.50, start + 0.36 * (count - 1) + 0.21, y - 0.24)
    box("Via1", x - 0.695, y - 0.465, x - 0.505, y - 0.275)
    box("Metal2", x - 0.9, y - 0.6, x - 0.3, y - 0.14)

    for i, cx in enumerate(strips):
        box("Metal1", cx - 0.145, y, cx + 0.145, y + finger)
        if i % 2 == 0:
            box("Via1", cx - 0.095, y + 0.05, cx + 0.095, y + 0.24)
            box("Metal2", cx - 0.145, y - 1.2, cx + 0.145, y + 0.29)
        else:
            box("Via1", cx - 0.095, y + finger - 0.24, cx + 0.095, y + finger - 0.05)
            box("Metal2", cx - 0.145, y + finger - 0.29, cx + 0.145, y + finger + 0.65)
    sources, drains = strips[0::2], strips[1::2]
    s_bus = (sources[0] - 0.145, y - 1.2, max(sources[-1] + 0.145, sources[0] + 0.6), y - 0.9)
    d_bus = (drains[0] - 0.145, y + finger + 0.35, max(drains[-1] + 0.145, drains[0] + 0.6), y + finger + 0.65)
    box("Metal2", *s_bus)
    box("Metal2", *d_bus)
    end = x + ng * pitch + 0.3
    return dict(S=s_bus, D=d_bus, G=(x - 0.6, y - 0.37), end=end)


TRACKS = dict(bias_diode=3.2, pgate=3.8, scaled=4.4, iref=5.0, en=5.6, en_b=6.2)


def drop(x, y, net, slide=None):
    """Metal2 terminal at (x, y) up or down to its Metal3 track on a Metal4 riser; slide = (x_min, x_max) of a bus."""
    track = TRACKS[net]
    candidates = [x]
    if slide:
        candidates = [slide[0] + 0.2 + 0.6 * i for i in range(int((slide[1] - slide[0] - 0.4) / 0.6) + 1)]
        if x > (slide[0] + slide[1]) / 2:
            candidates.reverse()
        # past the bus's right end, which is then stretched, into the gap before the next device
        candidates += [slide[1] + 0.4 + 0.6 * i for i in range(3)]
    for x in candidates:
        x = snap(x)
        if not any(abs(other_x - x) < 0.51 and min(y, track) < max(y1, y2) + 0.4 and max(y, track) > min(y1, y2) - 0.4
                   for other_x, y1, y2 in drops):
            break
    else:
        raise RuntimeError(f"no room for a riser of {net} near x = {x:.2f}")
    if slide and x + 0.2 > slide[1]:
        box("Metal2", slide[1] - 0.1, y - 0.15, x + 0.2, y + 0.15)
    drops.append((x, y, track))
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
    box("Metal4", x - 0.15, min(y, track) - 0.15, x + 0.15, max(y, track) + 0.15)


block = ring_right + 4.0
P_ROW = 8.0
nmos_devices = [("M9", 2.0 * spec["diode_ng"], 0.13, spec["diode_ng"]), ("R1", 0, 0, 0), ("M4", 20.0, 0.5, 10),
                ("M3", 2.0, 0.5, 1), ("M10", 2.0, 0.13, 1), ("M12", 0.5, 0.13, 1), ("M5", 10.0, 0.13, 5)]
pmos_devices = [("M7", 40.0, 0.5, 4), ("M6", 40.0, 0.5, 4), ("M8", 2.0, 0.13, 1), ("M11", 1.0, 0.13, 1)]
term = {}
x = block
for name, w, l, ng in nmos_devices:
    if name == "R1":
        pcell("rppd", {"w": "1u", "l": "1.8u", "b": "0"}, x, 0)
        via_pad(x + 0.5, 2.08, "Metal1", "Metal2")
        via_pad(x + 0.5, -0.28, "Metal1", "Metal2")
        box("Metal2", x + 0.2, -0.5, x + 0.8, -0.06)
        label("Metal2", "bias", x + 0.5, -0.28)
        term["R1"] = dict(top=(x + 0.5, 2.08))
        x += 1.0 + 2.2
        continue
    term[name] = mos("nmos", x, 0, w, l, ng)
    x = term[name]["end"] + 2.2

# an ntap before each PMOS and one at the end keeps every p+ within reach of a well tie
x = block
ntaps = []
for name, w, l, ng in pmos_devices:
    ntaps.append(x - 2.5)
    term[name] = mos("pmos", x, P_ROW, w, l, ng)
    x = term[name]["end"] + 3.5
ntaps.append(x - 2.5)
pmos_end = x - 1.3

# supplies: vss rail under the NMOS row (M5's source is the scaled node), vdd rail under the PMOS row
vss_rail_end = term["M5"]["S"][0] - 0.4
box("Metal2", block - 1.5, -1.2, vss_rail_end, -0.9)
box("Metal2", track_right, BUS[0], block - 1.0, BUS[1])
box("Metal2", block - 1.5, BUS[0], block - 0.9, -0.9)
pcell("ptap1", {"w": "0.4u", "l": f"{vss_rail_end - block:.2f}u"}, vss_rail_end, -2.2, 1)
for xt in (block + 1.0, snap((block + vss_rail_end) / 2), vss_rail_end - 1.0):
    box("Metal2", xt - 0.15, -2.1, xt + 0.15, -0.9)
    via_pad(xt, -2.0, "Metal1", "Metal2")

box("Metal2", block - 2.2, P_ROW - 1.2, pmos_end, P_ROW - 0.9)
for xn in ntaps:
    pcell("ntap1", {"w": "1u", "l": "2u"}, xn, P_ROW)
    box("Metal1", xn + 0.35, P_ROW - 1.25, xn + 0.65, P_ROW + 0.2)
    via_pad(xn + 0.5, P_ROW - 1.05, "Metal1", "Metal2")
box("NWell", block - 2.8, P_ROW - 0.31, pmos_end + 0.3, P_ROW + max(w / ng for _, w, _, ng in pmos_devices) + 0.31)
label("Metal2", "vdd", block - 1.0, P_ROW - 1.05)

# signal nets on the Metal3 tracks between the rows
gate_nets = dict(M9="bias_diode", M10="en_b", M12="en", M3="iref", M4="iref", M5="en", M7="pgate", M6="pgate", M8="en", M11="en")
for name, net in gate_nets.items():
    drop(*term[name]["G"], net)
drop(*term["R1"]["top"], "bias_diode")
drain_nets = dict(M9="bias_diode", M10="bias_diode", M12="en_b", M3="iref", M4="scaled", M5="pgate",
                  M7="bias_diode", M6="pgate", M8="pgate", M11="en_b")
for name, net in drain_nets.items():
    x1, y1, x2, y2 = term[name]["D"]
    drop(x2, (y1 + y2) / 2, net, slide=(x1, x2))
x1, y1, x2, y2 = term["M5"]["S"]
drop(x1, (y1 + y2) / 2, "scaled", slide=(x1, x2))
for net, y in TRACKS.items():
    xs = [x for x, _, track in drops if track == y]
    x1 = min(xs) - 0.3 if net not in ("iref", "en") else block - 1.0
    box("Metal3", x1, y - 0.15, max(xs) + 0.3, y + 0.15)
label("Metal3", "iref", block - 0.8, TRACKS["iref"])
label("Metal3", "en", block - 0.8, TRACKS["en"])

layout.write(out_path)
