from dataclasses import dataclass
from pathlib import Path

from . import gds, parameters
from .kit import DIODE_MIN_SIDE_NM, DIODE_RECOG_OVERLAP_NM, RULES, check_kit
from .xschem import HEADER

# device: anode and cathode ports of the cell
DEVICES = {
    "dpantenna": ("RFIN", "VDD"),
    "dantenna": ("VSS", "RFIN"),
}

MAX_FINGERS = 400
DIFFUSION_SPACE_NM = 240
GAP_NM = 600
BUS_LOW_NM = 1000
BUS_HIGH_NM = 2100
RING_CLEARANCE_NM = 1000


class DiodeError(Exception):
    pass


@dataclass(frozen=True)
class Diode:
    cell: str
    device: str
    width_nm: int
    length_nm: int
    fingers: int
    comb: int
    kit: str = "ihp-sg13g2"

    @property
    def anode(self):
        return DEVICES[self.device][0]

    @property
    def cathode(self):
        return DEVICES[self.device][1]

    @property
    def junction_port(self):
        return "RFIN"

    @property
    def tie_port(self):
        return self.cathode if self.device == "dpantenna" else self.anode

    def resized(self, fingers=None, comb=None):
        fingers = self.fingers if fingers is None else fingers
        comb = self.comb if comb is None else comb
        name = self.cell
        name += f"_n{fingers}" if fingers != self.fingers else ""
        name += f"_comb{comb}" if comb != self.comb else ""
        return make(name, self.device, self.width_nm / 1000, self.length_nm / 1000, fingers, comb, self.kit)

    @property
    def area_um2(self):
        return self.fingers * self.width_nm * self.length_nm * 1e-6

    @property
    def perimeter_um(self):
        return self.fingers * 2 * (self.width_nm + self.length_nm) * 1e-3


def _nm(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DiodeError(f"{name} must be a number of micrometres, got {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % RULES["grid"]:
        raise DiodeError(f"{name} = {value} um is off the kit's {RULES['grid']} nm grid")
    return nm


def make(cell, device, width_um, length_um, fingers, comb, kit="ihp-sg13g2"):
    check_kit(kit)
    if device not in DEVICES:
        raise DiodeError(f"device must be one of {', '.join(DEVICES)}, got {device!r}")
    width = _nm(width_um, "finger_width_um")
    length = _nm(length_um, "finger_length_um")
    for name, value in (("finger_width_um", width), ("finger_length_um", length)):
        if value < DIODE_MIN_SIDE_NM:
            raise DiodeError(f"{name} = {value / 1000} um is below the kit's {device} minimum of "
                             f"{DIODE_MIN_SIDE_NM / 1000} um")
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DiodeError(f"fingers must be a whole number, got {fingers!r}")
    if not 1 <= fingers <= MAX_FINGERS:
        raise DiodeError(f"fingers = {fingers} is outside 1 to {MAX_FINGERS}")
    if isinstance(comb, bool) or comb not in range(1, 6):
        raise DiodeError(f"comb_metals = {comb!r}: the finger strips run on Metal1 up to one of Metal1 to Metal5")
    return Diode(cell, device, width, length, fingers, comb, kit)


FIELDS = ("kit", "cell", "device", "finger_width_um", "finger_length_um", "fingers", "comb_metals")


def load(path):
    path = Path(path)
    data = parameters.read(path, FIELDS, DiodeError)
    if not isinstance(data["cell"], str) or not data["cell"].isidentifier():
        raise DiodeError(f"{path}: cell must be a plain name, got {data['cell']!r}")
    return make(data["cell"], data["device"], data["finger_width_um"], data["finger_length_um"],
                data["fingers"], data["comb_metals"], data["kit"])


def _snap_down(value):
    return value - value % RULES["grid"]


def _array(x0, y0, x1, y1, size, space, enclosure_x, enclosure_y):
    """Squares of side size, as many as fit at the given space, centred in the box."""
    rects = []
    span_x = x1 - x0 - 2 * enclosure_x
    span_y = y1 - y0 - 2 * enclosure_y
    columns = (span_x + space) // (size + space)
    rows = (span_y + space) // (size + space)
    if columns < 1 or rows < 1:
        return rects
    used_x = columns * size + (columns - 1) * space
    used_y = rows * size + (rows - 1) * space
    start_x = x0 + enclosure_x + _snap_down((span_x - used_x) // 2)
    start_y = y0 + enclosure_y + _snap_down((span_y - used_y) // 2)
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            rects.append((x, y, x + size, y + size))
    return rects


def _via_array(box, size, space, array_space, enclosure):
    x0, y0, x1, y1 = box
    columns = (x1 - x0 - 2 * enclosure + space) // (size + space)
    rows = (y1 - y0 - 2 * enclosure + space) // (size + space)
    if columns > 3 and rows > 3:
        space = array_space
    return _array(x0, y0, x1, y1, size, space, enclosure, enclosure)


def shapes(diode):
    """Every rectangle of the cell as (layer, (x0, y0, x1, y1)) in nm, and the port labels.

    The fingers run in y between a bus of the junction net above and a bus of the tie
    net below. Each finger carries its strip on the lowest `diode.comb` metals; every metal
    from Metal1 to TopMetal1 is stacked over both buses with full via arrays.
    """
    r = RULES
    w, l, n = diode.width_nm, diode.length_nm, diode.fingers
    comb = diode.comb
    gap, space = GAP_NM, DIFFUSION_SPACE_NM
    tie = l
    pitch = 2 * (l + space)
    low = BUS_LOW_NM
    high = BUS_HIGH_NM
    out = []

    right = tie + space + (n - 1) * pitch + l + space
    width_total = right + tie
    fingers = [(tie + space + i * pitch, 0, tie + space + i * pitch + l, w) for i in range(n)]
    ties = [(x0 + l + space, 0, x0 + l + space + tie, w) for x0, _, _, _ in fingers[:-1]]

    bus_top_low = (tie + space, w + gap, right - space, w + gap + low)
    bus_top_high = (tie + space, w + gap, right - space, w + gap + high)
    bus_bottom_low = (0, -gap - low, width_total, -gap)
    bus_bottom_high = (0, -gap - high, width_total, -gap)
    bottom = -gap - high - tie
    top = w + gap + high + RING_CLEARANCE_NM + tie
    ring_left = (0, bottom, tie, top)
    ring_right = (right, bottom, width_total, top)
    ring_bottom = (0, bottom, width_total, bottom + tie)
    ring_top = (0, top - tie, width_total, top)
    ring = [ring_left, ring_right, ring_bottom, ring_top]

    # diffusion and implants
    for box in fingers + ties + ring:
        out.append(("activ", box))
    grow = DIODE_RECOG_OVERLAP_NM
    for x0, y0, x1, y1 in fingers:
        out.append(("diode", (x0 - grow, y0 - grow, x1 + grow, y1 + grow)))
    if diode.device == "dpantenna":
        e = r["psd_nwell_enclosure"]
        for x0, y0, x1, y1 in fingers:
            out.append(("psd", (x0 - e, y0 - e, x1 + e, y1 + e)))
        e = max(r["nwell_tie_enclosure"], r["nwell_pplus_enclosure"])
        out.append(("nwell", (-e, bottom - e, width_total + e, top + e)))
    else:
        e = r["psd_pwell_enclosure"]
        for x0, y0, x1, y1 in ring + ties:
            out.append(("psd", (x0 - e, y0 - e, x1 + e, y1 + e)))

    # contacts, one array a strip, the ring's sides clear of its corners
    c, cs, ce = r["cont_size"], r["cont_space"], r["cont_activ_enclosure"]
    for box in fingers + ties + [ring_left, ring_right]:
        for rect in _array(*box, c, cs, ce, ce):
            out.append(("cont", rect))
    clear = tie + cs
    for x0, y0, x1, y1 in (ring_bottom, ring_top):
        for rect in _array(x0 + clear, y0, x1 - clear, y1, c, cs, 0, ce):
            out.append(("cont", rect))

    # finger strips: junction fingers rise to the upper bus, ties fall to the lower one
    upper = [(x0, 0, x1, w + gap) for x0, _, x1, _ in fingers]
    lower = [(x0, -gap, x1, w) for x0, _, x1, _ in ties]
    metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    for index, metal in enumerate(metals):
        if index < comb:
            for box in upper + lower:
                out.append((metal, box))
        buses = (bus_top_low, bus_bottom_low) if metal == "metal1" else (bus_top_high, bus_bottom_high)
        for box in buses:
            out.append((metal, box))
    for box in ring:
        out.append(("metal1", box))
    out.append(("metal1", (0, bottom, width_total, -gap)))

    # vias: a column on every strip of the comb, full arrays on the buses
    v, vs, va, ve = r["via_size"], r["via_space"], r["via_space_array"], r["via_endcap"]
    side = r["via_side_enclosure"]
    vias = ["via1", "via2", "via3", "via4"]
    for index, via in enumerate(vias):
        if index + 1 < comb:
            for x0, _, x1, _ in upper + lower:
                for rect in _array(x0, 0, x1, w, v, vs, side, ve):
                    out.append((via, rect))
        buses = (bus_top_low, bus_bottom_low) if via == "via1" else (bus_top_high, bus_bottom_high)
        for box in buses:
            for rect in _via_array(box, v, vs, va, ve):
                out.append((via, rect))

    # top metal 1 over the upper metals of each bus
    if w + 2 * gap < r["topmetal1_space"]:
        raise DiodeError("the two buses are closer than TM1.b allows")
    for box in (bus_top_high, bus_bottom_high):
        out.append(("topmetal1", box))
        out.append(("topmetal1_pin", box))
        e = r["topvia1_topmetal1_enclosure"]
        for rect in _array(*box, r["topvia1_size"], r["topvia1_space"], e, e):
            out.append(("topvia1", rect))

    def middle(box):
        return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    labels = [(diode.junction_port, middle(bus_top_high)), (diode.tie_port, middle(bus_bottom_high))]
    return out, labels


def draw(diode, path):
    rects, labels = shapes(diode)
    return gds.write(diode.cell, rects, [(name, "topmetal1_text", point) for name, point in labels], path)


def schematic(diode):
    """The cell's xschem schematic: one kit symbol, repeated by its instance name."""
    anode_y, cathode_y = 80, -80
    return "\n".join([
        *HEADER,
        f"N 0 -30 0 {cathode_y} {{lab={diode.cathode}}}",
        f"N 0 30 0 {anode_y} {{lab={diode.anode}}}",
        f"C {{sg13g2_pr/{diode.device}.sym}} 0 0 0 0 {{name=D[{diode.fingers - 1}:0]",
        f"model={diode.device}",
        f"l={diode.length_nm / 1000:g}u",
        f"w={diode.width_nm / 1000:g}u",
        "spiceprefix=X",
        "}",
        f"C {{iopin.sym}} 0 {anode_y if diode.anode == 'RFIN' else cathode_y} "
        f"{1 if diode.anode == 'RFIN' else 3} 0 {{name=p1 lab=RFIN}}",
        f"C {{iopin.sym}} 0 {cathode_y if diode.anode == 'RFIN' else anode_y} "
        f"{3 if diode.anode == 'RFIN' else 1} 0 {{name=p2 lab={diode.tie_port}}}",
        "",
    ])
