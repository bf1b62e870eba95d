from pathlib import Path

import klayout.db as db

from plumbguard.kit import LAYERS

RING_WIDTH_UM = 0.5
CLEARANCE_UM = 1.0
PSD_OVER_UM = 0.03
WELL_OVER_UM = 0.31
CONT_UM = 0.16
VIA_UM = 0.19
TOPVIA_UM = 0.42


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(name, db.DTrans(x, y)))

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# devices, each returning the box a ring must clear

def mos(sketch, x, y, pplus=False):
    sketch.box("activ", x - 1.0, y - 0.5, x + 1.0, y + 0.5)
    sketch.box("gatpoly", x - 0.065, y - 0.68, x + 0.065, y + 0.68)
    if pplus:
        sketch.box("psd", x - 1.18, y - 0.68, x + 1.18, y + 0.68)
    return (x - 1.18, y - 0.68, x + 1.18, y + 0.68)


def diode(sketch, x, y, pplus=False):
    sketch.box("activ", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    sketch.box("diode", x - 0.52, y - 0.52, x + 0.52, y + 0.52)
    if pplus:
        sketch.box("psd", x - 0.68, y - 0.68, x + 0.68, y + 0.68)
    return (x - 0.68, y - 0.68, x + 0.68, y + 0.68)


# rings

def tower(sketch, x, y, name):
    """Metal1 to TopMetal1 over one point, labelled on TopMetal1."""
    for metal in ("metal1", "metal2", "metal3", "metal4", "metal5"):
        sketch.square(metal, x, y, 2.0)
    for via in ("via1", "via2", "via3", "via4"):
        sketch.square(via, x, y, VIA_UM)
    sketch.square("topvia1", x, y, TOPVIA_UM)
    sketch.square("topmetal1", x, y, 3.0)
    sketch.label("topmetal1_text", name, x, y)


def ring(sketch, kind, hole, supply=None, gap=0.0, stack=False, well=True):
    """A tap ring of RING_WIDTH_UM around hole, with one contact a side under a Metal1 frame.

    An n+ ring gets an n-well band of its own unless well is False (the caller's well holds it).
    A gap of that width in um cuts the top side of every layer of the ring.
    """
    x0, y0, x1, y1 = hole
    width = RING_WIDTH_UM
    sides = [(x0 - width, y0 - width, x0, y1 + width), (x1, y0 - width, x1 + width, y1 + width),
             (x0, y0 - width, x1, y0)]
    if gap:
        middle = (x0 + x1) / 2
        sides += [(x0, y1, middle - gap / 2, y1 + width), (middle + gap / 2, y1, x1, y1 + width)]
    else:
        sides.append((x0, y1, x1, y1 + width))
    for side in sides:
        sketch.box("activ", *side)
        sketch.box("metal1", *side)
        sketch.square("cont", (side[0] + side[2]) / 2, (side[1] + side[3]) / 2, CONT_UM)
        if kind == "p+":
            sketch.box("psd", *grow(side, PSD_OVER_UM))
    if kind == "n+" and well:
        outer = grow(hole, width + WELL_OVER_UM)
        inner = grow(hole, -WELL_OVER_UM)
        sketch.box("nwell", outer[0], outer[1], inner[0], outer[3])
        sketch.box("nwell", inner[2], outer[1], outer[2], outer[3])
        sketch.box("nwell", inner[0], outer[1], inner[2], inner[1])
        sketch.box("nwell", inner[0], inner[3], inner[2], outer[3])

    if supply and stack:
        x, y = (x0 + x1) / 2, y0 - width - 3.0
        sketch.box("metal1", x - 0.5, y, x + 0.5, y0 - width)
        tower(sketch, x, y, supply)
    elif supply:
        sketch.label("metal1_text", supply, (x0 + x1) / 2, y0 - width / 2)
    return grow(hole, width)


def around(device, clearance=CLEARANCE_UM):
    return grow(device, clearance)


# good cells

def nmos_ring(folder):
    sketch = Sketch("nmos_ring")
    ring(sketch, "p+", around(mos(sketch, 0, 0)), "VSS", stack=True)
    return sketch.write(folder)


def pmos_ring(folder, supply="VDD"):
    sketch = Sketch("pmos_ring" if supply == "VDD" else f"pmos_ring_{supply.lower()}")
    outer = ring(sketch, "n+", around(mos(sketch, 0, 0, pplus=True)), supply, well=False)
    sketch.box("nwell", *grow(outer, WELL_OVER_UM))
    return sketch.write(folder)


def dantenna_ring(folder):
    sketch = Sketch("dantenna_ring")
    ring(sketch, "p+", around(diode(sketch, 0, 0)), "VSS")
    return sketch.write(folder)


def dpantenna_ring(folder):
    sketch = Sketch("dpantenna_ring")
    outer = ring(sketch, "n+", around(diode(sketch, 0, 0, pplus=True)), "VDD", stack=True, well=False)
    sketch.box("nwell", *grow(outer, WELL_OVER_UM))
    return sketch.write(folder)


def pmos_capacitor(folder, outer_ring=True):
    """A PMOS in a well of its own on the signal net timer, tied by an inner n+ ring."""
    sketch = Sketch("pmos_capacitor" if outer_ring else "pmos_capacitor_inner")
    inner = ring(sketch, "n+", around(mos(sketch, 0, 0, pplus=True)), "timer", well=False)
    well = grow(inner, WELL_OVER_UM)
    sketch.box("nwell", *well)
    if outer_ring:
        ring(sketch, "n+", grow(well, 1.5), "VDD", stack=True)
    return sketch.write(folder)


# faults

def nmos_bare(folder):
    sketch = Sketch("nmos_bare")
    mos(sketch, 0, 0)
    return sketch.write(folder)


def nmos_ring_gap(folder, gap=0.6):
    sketch = Sketch(f"nmos_ring_gap_{round(gap * 1000)}nm")
    ring(sketch, "p+", around(mos(sketch, 0, 0)), "VSS", gap=gap)
    return sketch.write(folder)


def nmos_nring(folder):
    sketch = Sketch("nmos_nring")
    ring(sketch, "n+", around(mos(sketch, 0, 0)), "VDD")
    return sketch.write(folder)


def nmos_ring_vdd(folder):
    sketch = Sketch("nmos_ring_vdd")
    ring(sketch, "p+", around(mos(sketch, 0, 0)), "VDD", stack=True)
    return sketch.write(folder)


def nmos_ring_untied(folder):
    sketch = Sketch("nmos_ring_untied")
    ring(sketch, "p+", around(mos(sketch, 0, 0)))
    return sketch.write(folder)


def nmos_ring_shorted(folder):
    """A p+ ring on VSS whose Metal1 also carries a VDD label."""
    sketch = Sketch("nmos_ring_shorted")
    hole = around(mos(sketch, 0, 0))
    ring(sketch, "p+", hole, "VSS", stack=True)
    sketch.label("metal1_text", "VDD", hole[0] - RING_WIDTH_UM / 2, 0)
    return sketch.write(folder)


def nmos_ring_label(folder, offset):
    """A p+ ring whose VSS label sits offset um below the outer edge of its Metal1, inside for a negative offset."""
    sketch = Sketch(f"nmos_ring_label_{round(offset * 1000)}nm")
    outer = ring(sketch, "p+", around(mos(sketch, 0, 0)))
    sketch.label("metal1_text", "VSS", 0, outer[1] - offset)
    return sketch.write(folder)


def nmos_ring_partial(folder, reach=None):
    """The NMOS Activ runs to the right, out through its ring unless reach (um from the ring's hole) is given.

    The ring's pSD stays closed over the crossing, so the ring is closed."""
    name = "nmos_ring_partial" if reach is None else f"nmos_reach_{round(reach * 1000)}nm"
    sketch = Sketch(name)
    hole = around(mos(sketch, 0, 0))
    outer = ring(sketch, "p+", hole, "VSS")
    sketch.box("activ", 0.9, -0.5, outer[2] + 2.0 if reach is None else hole[2] + reach, 0.5)
    return sketch.write(folder)


def nmos_pair(folder, ringed="left"):
    """Two NMOS 10 um apart, only one of them in a ring."""
    sketch = Sketch(f"nmos_pair_{ringed}")
    left = mos(sketch, 0, 0)
    right = mos(sketch, 10, 0)
    ring(sketch, "p+", around(left if ringed == "left" else right), "VSS")
    return sketch.write(folder)


def nmos_nested(folder, inner, outer):
    """Two p+ rings around one NMOS, each on the supply given or on no labelled net."""
    sketch = Sketch(f"nmos_nested_{(inner or 'none').lower()}_{(outer or 'none').lower()}")
    ring(sketch, "p+", grow(ring(sketch, "p+", around(mos(sketch, 0, 0)), inner), 2.0), outer, stack=True)
    return sketch.write(folder)


def diode_p_substrate(folder):
    sketch = Sketch("diode_p_substrate")
    ring(sketch, "p+", around(diode(sketch, 0, 0, pplus=True)), "VSS")
    return sketch.write(folder)


def mos_well_edge(folder):
    sketch = Sketch("mos_well_edge")
    mos(sketch, 0, 0)
    sketch.box("nwell", 0, -2.0, 3.0, 2.0)
    return sketch.write(folder)


def mos_with_marker(folder):
    sketch = Sketch("mos_with_marker")
    ring(sketch, "p+", around(mos(sketch, 0, 0)), "VSS")
    sketch.box("diode", -1.02, -0.52, 1.02, 0.52)
    return sketch.write(folder)


# inputs that cannot be checked

def rings_only(folder):
    sketch = Sketch("rings_only")
    ring(sketch, "p+", (-2, -2, 2, 2), "VSS")
    return sketch.write(folder)


def two_tops(folder):
    sketch = Sketch("two_tops")
    mos(sketch, 0, 0)
    second = sketch.layout.create_cell("second")
    second.shapes(sketch.layout.layer(*LAYERS["activ"])).insert(db.DBox(0, 0, 1, 1))
    return sketch.write(folder)


def no_cells(folder):
    layout = db.Layout()
    path = Path(folder) / "no_cells.gds"
    layout.write(str(path))
    return path


GOOD = {
    "nmos_ring": nmos_ring,
    "pmos_ring": pmos_ring,
    "dantenna_ring": dantenna_ring,
    "dpantenna_ring": dpantenna_ring,
    "pmos_capacitor": pmos_capacitor,
}
