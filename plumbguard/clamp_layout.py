import math

from . import gds
from .clamp import ClampError
from .diode import _array, _via_array
from .kit import RULES, check_kit

# placement, nm
RING_NM = 360
BUS_NM = 4000
REACH_NM = 250
CLEARANCE_NM = 500
BAR_CLEARANCE_NM = 600
MIDDLE_GAP_NM = 1000
STRIP_END_NM = 300
PAD_NM = 700
LANE_NM = 1000
TRIG_BAR_NM = 600
TAP_NM = 1200
BLOCK_GAP_NM = 1200
# n-ring blocks sit higher, so their Metal1 clears the VSS plate by the 0.6 um of M1.f
LIFT_NM = 800
BAND_NM = 1200
RAIL_GAP_NM = 500
RESISTOR_SPACE_NM = 400
RESISTOR_RING_NM = 400
TERMINAL_NM = 500

# derived from the rules
CONT = RULES["cont_size"]
CONT_SPACE = RULES["cont_space"]
CONT_ACTIV = RULES["cont_activ_enclosure"]
CONT_POLY = RULES["cont_gatpoly_enclosure"]
CONT_GATE = RULES["cont_gatpoly_space"]
EDGE = CONT_ACTIV + CONT // 2
BAR_NM = CONT + 2 * CONT_POLY
BAR_INSET = CONT_POLY - RULES["metal1_cont_endcap"]
VIA = RULES["via_size"]
VIA_SPACE = RULES["via_space"]
VIA_END = RULES["via_endcap"]
STRIP_NM = VIA + 2 * RULES["via_side_enclosure"]
IMPLANT_NM = RULES["psd_pwell_enclosure"]
WELL_NM = RULES["nwell_tie_enclosure"]

# a drain strip covers only its finger's Activ, so the finger must be long enough for the M1.d area
MIN_FINGER_NM = math.ceil(RULES["metal1_area"] / STRIP_NM / RULES["grid"]) * RULES["grid"]

LEVELS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")
CUTS_UP = ("via1", "via2", "via3", "via4", "topvia1")


def strip_contacts(width_nm):
    """Contacts that Cnt.b and Cnt.c allow in one column on a strip of the given Activ width."""
    return (width_nm - 2 * CONT_ACTIV + CONT_SPACE) // (CONT + CONT_SPACE)


def strip_vias(width_nm):
    """Vias that Vn.b and the endcap rule allow in one column over the same strip."""
    return (width_nm - 2 * VIA_END + VIA_SPACE) // (VIA + VIA_SPACE)


def _grown(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def _middle(a, b):
    return (a + b) // 2 // RULES["grid"] * RULES["grid"]


class _Block:
    def __init__(self):
        self.rects = []
        self.ports = {}

    def add(self, layer, box):
        x0, y0, x1, y1 = box
        if x0 >= x1 or y0 >= y1:
            raise ClampError(f"the clamp layout came out with an empty {layer} box {box}")
        self.rects.append((layer, box))

    def extend(self, layer, boxes):
        for box in boxes:
            self.add(layer, box)

    def cuts(self, layer, boxes, where):
        if not boxes:
            raise ClampError(f"no {layer} fits on the {where}")
        self.extend(layer, boxes)

    def placed(self, into, dx, dy):
        def moved(box):
            return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

        into.rects += [(layer, moved(box)) for layer, box in self.rects]
        return {name: moved(box) for name, box in self.ports.items()}


def _vias(box):
    return _via_array(box, VIA, VIA_SPACE, RULES["via_space_array"], VIA_END)


def _stack(block, box, low, high, where):
    """Metals LEVELS[low] to LEVELS[high] over box, with full cut arrays between them."""
    for level in range(low, high + 1):
        block.add(LEVELS[level], box)
    for level in range(low, high):
        cut = CUTS_UP[level]
        if cut == "topvia1":
            enclosure = RULES["topvia1_topmetal1_enclosure"]
            found = _array(*box, RULES["topvia1_size"], RULES["topvia1_space"], enclosure, enclosure)
        else:
            found = _vias(box)
        block.cuts(cut, found, where)


def _ring(block, inner, implant):
    """A closed Activ loop around inner, contacted all round, with its Metal1 and implant; its outer box."""
    x0, y0, x1, y1 = inner
    w = RING_NM
    upright = [(x0 - w, y0 - w, x0, y1 + w), (x1, y0 - w, x1 + w, y1 + w)]
    level = [(x0, y0 - w, x1, y0), (x0, y1, x1, y1 + w)]
    for side in upright + level:
        block.add("activ", side)
        block.add("metal1", side)
        block.add(implant, _grown(side, IMPLANT_NM))
    for side in upright:
        block.cuts("cont", _array(*side, CONT, CONT_SPACE, CONT_ACTIV, CONT_ACTIV), "ring")
    for sx0, sy0, sx1, sy1 in level:
        block.cuts("cont", _array(sx0 + CONT_SPACE, sy0, sx1 - CONT_SPACE, sy1, CONT, CONT_SPACE, 0, CONT_ACTIV),
                   "ring")
    return (x0 - w, y0 - w, x1 + w, y1 + w)


def _fingers(width, length, fingers):
    """Strip centres, gate spans and the Activ box of a multi-finger device with its Activ at the origin."""
    pitch = length + 2 * CONT_GATE + CONT
    centres = [EDGE + k * pitch for k in range(fingers + 1)]
    start = CONT // 2 + CONT_GATE
    gates = [(x + start, x + start + length) for x in centres[:-1]]
    return centres, gates, (0, 0, centres[-1] + EDGE, width)


def _strip_contacts(block, centres, width):
    for x in centres:
        block.cuts("cont", _array(x - CONT // 2, 0, x + CONT // 2, width, CONT, CONT_SPACE, 0, CONT_ACTIV),
                   "source/drain strip")


def _gate_bar(block, gates, y0):
    """Poly bar joining the gates at y0, contacted along its length; returns the Metal1 box over it."""
    x0, x1 = gates[0][0], gates[-1][1]
    if x1 - x0 < BAR_NM:
        x0 -= (BAR_NM - (x1 - x0)) // 2 // RULES["grid"] * RULES["grid"]
        x1 = x0 + BAR_NM
    bar = (x0, y0, x1, y0 + BAR_NM)
    block.add("gatpoly", bar)
    block.cuts("cont", _array(*bar, CONT, CONT_SPACE, CONT_POLY, CONT_POLY), "gate bar")
    return (x0, y0 + BAR_INSET, x1, y0 + BAR_NM - BAR_INSET)


def _nm(value):
    return round(value * 1000)


def _check(design):
    check_kit(design.kit)
    fingers = {
        "discharge.finger_width_um": design.finger_width_um,
        "inverter.nmos_finger_width_um": design.nmos_finger_width_um,
        "inverter.pmos_finger_width_um": design.pmos_finger_width_um,
        "capacitor.width_um": design.capacitor_width_um,
    }
    for name, value in fingers.items():
        if _nm(value) < MIN_FINGER_NM:
            raise ClampError(f"{name} = {value:g} um is below the {MIN_FINGER_NM / 1000:g} um that the layout "
                             "needs for a contacted strip of Metal1 area M1.d")


def _resistor(design):
    block = _Block()
    w, length, count = _nm(design.resistor_width_um), _nm(design.segment_length_um), design.segments
    pitch = w + RESISTOR_SPACE_NM
    # Rppd.c is a maximum as well, so the head contacts sit exactly that far from the SalBlock
    space = RULES["rppd_salblock_cont_space"]
    reach = space + CONT + CONT_POLY
    right = (count - 1) * pitch + w
    heads = {}
    for index in range(count):
        x = index * pitch
        block.add("gatpoly", (x, -reach, x + w, length + reach))
        block.add("polyres", (x, 0, x + w, length))
        for end, y0 in (("top", length + space), ("bottom", -space - CONT)):
            block.cuts("cont", _array(x, y0, x + w, y0 + CONT, CONT, CONT_SPACE, CONT_POLY, 0), "resistor head")
            end_cap = RULES["metal1_cont_endcap"]
            heads[index, end] = (x + BAR_INSET, y0 - end_cap, x + w - BAR_INSET, y0 + CONT + end_cap)

    # implants over the whole array
    salblock = RULES["salblock_extension"]
    block.add("salblock", (-salblock, 0, right + salblock, length))
    cover = max(RULES["rppd_psd_enclosure"], RULES["rppd_extblock_enclosure"])
    implant = (-cover, -reach - cover, right + cover, length + reach + cover)
    block.add("psd", implant)
    block.add("extblock", implant)

    # series links, top then bottom
    for index in range(count - 1):
        end = "top" if index % 2 == 0 else "bottom"
        left, right_head = heads[index, end], heads[index + 1, end]
        block.add("metal1", (left[0], left[1], right_head[2], left[3]))

    # terminals
    last = "top" if count % 2 else "bottom"
    for port, head in (("vdd", heads[0, "bottom"]), ("timer", heads[count - 1, last])):
        cx, cy = _middle(head[0], head[2]), _middle(head[1], head[3])
        half = TERMINAL_NM // 2
        pad = (min(head[0], cx - half), cy - half, max(head[2], cx + half), cy + half)
        block.add("metal1", pad)
        block.cuts("via1", _vias(pad), "resistor terminal")
        block.add("metal2", pad)
        block.ports[port] = pad
    timer = block.ports["timer"]
    block.cuts("via2", _vias(timer), "resistor terminal")
    block.add("metal3", timer)

    gap = RULES["extblock_psd_space"] + IMPLANT_NM
    block.ports["frame"] = _ring(block, _grown(implant, max(gap, RESISTOR_RING_NM)), "psd")
    return block


def _capacitor(design):
    block = _Block()
    width, length = _nm(design.capacitor_width_um), _nm(design.capacitor_length_um)
    centres, gates, activ = _fingers(width, length, design.capacitors)
    block.add("activ", activ)
    block.add("psd", _grown(activ, RULES["psd_pfet_gate_enclosure"]))
    _strip_contacts(block, centres, width)
    for x0, x1 in gates:
        block.add("gatpoly", (x0, -REACH_NM, x1, width + RULES["gatpoly_endcap"]))

    # gate bar below, on VSS
    gate = _gate_bar(block, gates, -REACH_NM - BAR_NM)
    block.add("metal1", gate)
    cx = _middle(activ[0], activ[2])
    pad = (cx - PAD_NM // 2, gate[3] - PAD_NM, cx + PAD_NM // 2, gate[3])
    block.add("metal1", pad)
    block.cuts("via1", _vias(pad), "capacitor gate")
    block.add("metal2", pad)
    block.ports["vss"] = pad

    # well tie on timer, which the strips join
    inner = (min(activ[0] - CLEARANCE_NM, pad[0] - STRIP_END_NM), pad[1] - STRIP_END_NM,
             max(activ[2] + CLEARANCE_NM, pad[2] + STRIP_END_NM), width + CLEARANCE_NM)
    tie = _ring(block, inner, "nsd")
    for x in centres:
        block.add("metal1", (x - STRIP_NM // 2, 0, x + STRIP_NM // 2, inner[3] + RING_NM))
    block.add("nwell", _grown(tie, WELL_NM))
    top = (cx - TAP_NM // 2, inner[3], cx + TAP_NM // 2, inner[3] + RING_NM)
    block.cuts("via1", _vias(top), "capacitor well tie")
    block.add("metal2", top)
    block.cuts("via2", _vias(top), "capacitor well tie")
    block.add("metal3", top)
    block.ports["timer"] = top

    # guard ring on VDD in a well of its own
    apart = WELL_NM + RULES["nwell_space_other_net"] + WELL_NM
    guard_inner = _grown(tie, apart)
    frame = _ring(block, guard_inner, "nsd")
    gx0, gy0, gx1, gy1 = guard_inner
    for side in ((gx0 - RING_NM, gy0 - RING_NM, gx0, gy1 + RING_NM), (gx1, gy0 - RING_NM, gx1 + RING_NM, gy1 + RING_NM),
                 (gx0, gy0 - RING_NM, gx1, gy0), (gx0, gy1, gx1, gy1 + RING_NM)):
        block.add("nwell", _grown(side, WELL_NM))
    supply = (gx0, gy0 - RING_NM, gx0 + TAP_NM, gy0)
    block.cuts("via1", _vias(supply), "capacitor guard ring")
    block.add("metal2", supply)
    block.ports["vdd"] = supply
    block.ports["frame"] = frame
    return block


def _switch(width, length, fingers, channel, floor):
    """One inverter device, gates joined above, drains up on Metal2, sources down to its ring at floor."""
    block = _Block()
    centres, gates, activ = _fingers(width, length, fingers)
    block.add("activ", activ)
    _strip_contacts(block, centres, width)
    for x0, x1 in gates:
        block.add("gatpoly", (x0, -RULES["gatpoly_endcap"], x1, width + REACH_NM))

    # gate bar and its via stack to the timer rail
    gate = _gate_bar(block, gates, width + REACH_NM)
    pad_right = centres[1] - STRIP_NM // 2 - STRIP_END_NM
    pad = (pad_right - PAD_NM, gate[1], pad_right, gate[1] + PAD_NM)
    block.add("metal1", (pad[0], gate[1], gate[2], gate[3]))
    block.add("metal1", pad)
    block.cuts("via1", _vias(pad), "inverter gate")
    block.add("metal2", pad)
    block.cuts("via2", _vias(pad), "inverter gate")
    block.add("metal3", pad)
    block.ports["timer"] = pad

    # drains up to the trig bar, sources down to the ring
    trig_y0 = pad[3] + STRIP_END_NM
    trig_y1 = trig_y0 + TRIG_BAR_NM
    half = STRIP_NM // 2
    drains = centres[1::2]
    for x in drains:
        block.add("metal1", (x - half, 0, x + half, width))
        block.cuts("via1", _array(x - VIA // 2, 0, x + VIA // 2, width, VIA, VIA_SPACE, 0, VIA_END), "inverter drain")
        block.add("metal2", (x - half, 0, x + half, trig_y1))
    for x in centres[0::2]:
        block.add("metal1", (x - half, floor - RING_NM // 2, x + half, width))
    block.ports["trig"] = (drains[0] - half, trig_y0, drains[-1] + half, trig_y1)

    inner = (min(activ[0] - CLEARANCE_NM, pad[0] - STRIP_END_NM), floor, activ[2] + CLEARANCE_NM, trig_y0)
    if channel == "p":
        block.add("psd", _grown(activ, RULES["psd_pfet_gate_enclosure"]))
        frame = _ring(block, inner, "nsd")
        block.add("nwell", _grown(frame, WELL_NM))
        supply = (inner[0], floor - RING_NM, inner[0] + TAP_NM, floor)
        block.cuts("via1", _vias(supply), "inverter guard ring")
        block.add("metal2", supply)
        block.ports["vdd"] = supply
    else:
        frame = _ring(block, inner, "psd")
    block.ports["frame"] = frame
    return block


def shapes(design):
    """Every rectangle of the clamp as (layer, (x0, y0, x1, y1)) in nm, and its labels as (text, layer, (x, y)).

    The discharge rows lie between a VSS bus below and a VDD bus above, in one p+ ring. The timer resistor,
    the capacitor and the inverter sit in a row above the VDD bus, each in its own ring; trig comes down a
    Metal2 lane at the right to a Metal1 spine that joins both ends of every discharge gate.
    """
    _check(design)
    cell = _Block()

    # row of the trigger circuit, in local frames
    resistor = _resistor(design)
    capacitor = _capacitor(design)
    wp, wn = _nm(design.pmos_finger_width_um), _nm(design.nmos_finger_width_um)
    rise = max(LIFT_NM + RING_NM + CLEARANCE_NM + wp, RING_NM + CLEARANCE_NM + wn)
    length = _nm(design.inverter_length_um)
    pmos = _switch(wp, length, design.pmos_fingers, "p", -CLEARANCE_NM)
    nmos = _switch(wn, length, design.nmos_fingers, "n", RING_NM - rise + wn)

    # discharge rows, bottom up
    w = _nm(design.finger_width_um)
    centres, gates, activ = _fingers(w, _nm(design.length_um), design.fingers)
    left = RING_NM + CLEARANCE_NM
    centres = [left + x for x in centres]
    gates = [(left + x0, left + x1) for x0, x1 in gates]
    ring_bottom = BUS_NM + RING_NM
    rows = []
    base = ring_bottom + BAR_CLEARANCE_NM
    for _ in range(design.stack):
        activ_y0 = base + BAR_NM + REACH_NM
        rows.append((base, activ_y0, activ_y0 + w, activ_y0 + w + REACH_NM))
        base = activ_y0 + w + REACH_NM + BAR_NM + MIDDLE_GAP_NM
    top = rows[-1][3] + BAR_NM
    ring_top = top + BAR_CLEARANCE_NM
    vdd_y0 = ring_top + RING_NM + CLEARANCE_NM
    vdd_y1 = vdd_y0 + BUS_NM
    row_b = vdd_y1 + BAND_NM

    # place the row
    ports = {}
    cursor = 0
    for name, block, dy in (("resistor", resistor, row_b - resistor.ports["frame"][1]),
                            ("capacitor", capacitor, row_b + LIFT_NM - capacitor.ports["frame"][1]),
                            ("pmos", pmos, row_b + rise - wp), ("nmos", nmos, row_b + rise - wn)):
        frame = block.ports["frame"]
        placed = block.placed(cell, cursor - frame[0], dy)
        ports.update({f"{name}.{key}": box for key, box in placed.items()})
        cursor = placed["frame"][2] + BLOCK_GAP_NM

    lane = max(centres[-1] + STRIP_NM // 2 + CLEARANCE_NM, ports["nmos.frame"][2] + LANE_NM)
    lane -= lane % RULES["grid"]
    inner = (RING_NM, ring_bottom, lane + LANE_NM + STRIP_END_NM, ring_top)
    frame = _ring(cell, inner, "psd")
    width_total = frame[2]

    # buses
    vss_bus = (0, 0, width_total, BUS_NM)
    _stack(cell, vss_bus, 0, 5, "VSS bus")
    vdd_bus = (0, vdd_y0, lane - CLEARANCE_NM, vdd_y1)
    _stack(cell, vdd_bus, 1, 5, "VDD bus")
    for name in ("vss", "vdd"):
        box = vss_bus if name == "vss" else vdd_bus
        cell.add("topmetal1_pin", box)

    # Metal1 plate tying the rings of the row to the discharge ring, under the VDD bus
    cell.add("metal1", (0, ring_top, width_total, row_b + RING_NM // 2))

    # discharge devices
    half = STRIP_NM // 2
    buses = [vss_bus]
    if design.stack == 2:
        middle = (centres[0] - half, rows[0][2] + STRIP_END_NM, centres[-1] + half, rows[1][1] - STRIP_END_NM)
        _stack(cell, middle, 1, 2, "middle bus")
        buses.append(middle)
    buses.append(vdd_bus)
    for index, (bar_y0, activ_y0, activ_y1, top_bar_y0) in enumerate(rows):
        below, above = buses[index], buses[index + 1]
        block = _Block()
        block.add("activ", (left, 0, left + activ[2], w))
        _strip_contacts(block, centres, w)
        for k, x in enumerate(centres):
            block.add("metal1", (x - half, 0, x + half, w))
            column = _array(x - VIA // 2, 0, x + VIA // 2, w, VIA, VIA_SPACE, 0, VIA_END)
            block.cuts("via1", column, "discharge strip")
            block.cuts("via2", column, "discharge strip")
            if k % 2:
                reach = (x - half, 0, x + half, above[1] + STRIP_END_NM - activ_y0)
            else:
                reach = (x - half, below[3] - STRIP_END_NM - activ_y0, x + half, w)
            block.add("metal2", reach)
            block.add("metal3", reach)
        for x0, x1 in gates:
            block.add("gatpoly", (x0, bar_y0 - activ_y0, x1, top_bar_y0 - activ_y0 + BAR_NM))
        for y0 in (bar_y0 - activ_y0, top_bar_y0 - activ_y0):
            gate = _gate_bar(block, gates, y0)
            block.add("metal1", (gate[0], gate[1], lane + LANE_NM, gate[3]))
        block.placed(cell, 0, activ_y0)

    # gate spine and the trig lane
    spine = (lane, rows[0][0] + BAR_INSET, lane + LANE_NM, top + STRIP_END_NM)
    cell.add("metal1", spine)
    drop = (lane, top - BAR_NM + BAR_INSET, lane + LANE_NM, top + STRIP_END_NM)
    cell.cuts("via1", _vias(drop), "trig spine")
    trig = ports["pmos.trig"]
    cell.add("metal2", (trig[0], trig[1], lane + LANE_NM, trig[3]))
    cell.add("metal2", (lane, drop[1], lane + LANE_NM, trig[3]))

    # supplies of the row
    for name in ("resistor.vdd", "capacitor.vdd", "pmos.vdd"):
        box = ports[name]
        cell.add("metal2", (box[0], vdd_y1 - STRIP_END_NM, box[2], box[3]))
    pad = ports["capacitor.vss"]
    landing = (pad[0], vdd_y1 + CLEARANCE_NM, pad[2], vdd_y1 + CLEARANCE_NM + VIA + 2 * VIA_END)
    cell.cuts("via1", _vias(landing), "capacitor gate landing")
    cell.add("metal2", (pad[0], landing[1], pad[2], pad[3]))

    # timer rail on Metal3 above the row
    taps = [ports[name] for name in ("resistor.timer", "capacitor.timer", "pmos.timer", "nmos.timer")]
    summit = max(box[3] for layer, box in cell.rects if layer in LEVELS[:3])
    rail_y0 = summit + RAIL_GAP_NM
    for box in taps:
        cell.add("metal3", (box[0], box[1], box[2], rail_y0 + LANE_NM))
    cell.add("metal3", (min(box[0] for box in taps), rail_y0, max(box[2] for box in taps), rail_y0 + LANE_NM))

    labels = [
        ("VDD", "topmetal1_text", (_middle(vdd_bus[0], vdd_bus[2]), _middle(vdd_bus[1], vdd_bus[3]))),
        ("VSS", "topmetal1_text", (_middle(vss_bus[0], vss_bus[2]), _middle(vss_bus[1], vss_bus[3]))),
        ("trig", "metal1_text", (_middle(spine[0], spine[2]), _middle(spine[1], spine[3]))),
    ]
    return cell.rects, labels


def draw(design, path):
    rects, labels = shapes(design)
    return gds.write(design.cell, rects, labels, path)
