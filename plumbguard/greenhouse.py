import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from . import pcell
from .kit import check_kit
from .spiral import MU0, TOPMETAL1_THICKNESS_UM, TOPMETAL1_TOPMETAL2_UM, TOPMETAL2_THICKNESS_UM, bar_inductance


# metal: drawing layer, pin layer, bottom above the bottom of TopMetal1 (um), thickness (um)
METALS = {
    "TopMetal1": ((126, 0), (126, 2), 0.0, TOPMETAL1_THICKNESS_UM),
    "TopMetal2": ((134, 0), (134, 2), TOPMETAL1_THICKNESS_UM + TOPMETAL1_TOPMETAL2_UM, TOPMETAL2_THICKNESS_UM),
}
TOPVIA2 = (133, 0)
LABELS = (27, 25)
PINS = ("LA", "LB")
PARTS = ("lead", "turn", "crossing", "via")

# centre lines of two shapes that join must meet within this distance
JOIN_TOLERANCE_UM = 0.02
# a drawn strip's edge pairs may differ from their median width by this much
WIDTH_TOLERANCE_UM = 0.02
WIDTH_TOLERANCE = 0.02
# one step of the PCell's rounding of w and d
DRAWN_TOLERANCE_UM = 0.021
# abutting shapes must share at least this fraction of the narrower width
CONTACT_FRACTION = 0.5

MAX_FILAMENTS = 32
WIDTH_FILAMENTS = 6
THICKNESS_FILAMENTS = 2

# graded Gauss-Legendre rule for the outer integral of non-parallel filaments
GAUSS_POINTS = 8
GRADING = 0.15
GRADING_LEVELS = 9
CHUNK = 400_000
PAIR_BLOCK = 200_000


class GreenhouseError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    """One straight piece of the conductor, coordinates and sizes in metres.

    Horizontal segments lie in their metal's mid-plane, with z measured from the bottom of
    TopMetal1, so width is in the plane and thickness along z. A via segment is vertical and
    its width and thickness are the via array's x and y extents.
    """
    start: tuple
    end: tuple
    width: float
    thickness: float
    metal: str
    part: str

    def __post_init__(self):
        for name in ("start", "end"):
            point = getattr(self, name)
            try:
                values = tuple(float(value) for value in point)
            except (TypeError, ValueError):
                values = ()
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise GreenhouseError(f"segment {name} must be three finite coordinates, got {point!r}")
            object.__setattr__(self, name, values)
        for name in ("width", "thickness"):
            value = getattr(self, name)
            number = isinstance(value, (int, float)) and not isinstance(value, bool)
            if not (number and math.isfinite(value) and value > 0):
                raise GreenhouseError(f"segment {name} must be a positive length, got {value!r}")
        if self.part not in PARTS:
            raise GreenhouseError(f"segment part must be one of {', '.join(PARTS)}, got {self.part!r}")
        if self.length <= 0:
            raise GreenhouseError(f"segment from {self.start} to {self.end} has no length")
        across = math.dist(self.start[:2], self.end[:2])
        rise = abs(self.end[2] - self.start[2])
        if across > 1e-9 * self.length and rise > 1e-9 * self.length:
            raise GreenhouseError(f"segment from {self.start} to {self.end} is neither horizontal nor vertical")

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        return tuple((b - a) / self.length for a, b in zip(self.start, self.end))

    @property
    def vertical(self):
        return abs(self.direction[2]) > 0.5


@dataclass
class _Piece:
    metal: str
    shape: str
    centre: np.ndarray
    width: float
    region: db.Region

    def describe(self):
        x, y = self.centre.mean(axis=0)
        return f"{self.metal} {self.shape} near ({x:.2f}, {y:.2f}) um"


@dataclass
class _Port:
    link: int
    other: int
    arc: float
    point: np.ndarray
    via: tuple = None
    pin: str = None


def _arcs(points):
    return np.concatenate([[0.0], np.cumsum(np.linalg.norm(np.diff(points, axis=0), axis=1))])


def _point_at(points, arcs, arc):
    index = min(max(int(np.searchsorted(arcs, arc, side="right")) - 1, 0), len(points) - 2)
    span = arcs[index + 1] - arcs[index]
    fraction = 0.0 if span == 0 else (arc - arcs[index]) / span
    return points[index] + fraction * (points[index + 1] - points[index])


def _between(points, first, second):
    """The part of a polyline from arc length first to arc length second, in that direction."""
    arcs = _arcs(points)
    low, high = sorted((first, second))
    inner = [points[i] for i in range(len(points)) if low < arcs[i] < high]
    part = [_point_at(points, arcs, low)] + inner + [_point_at(points, arcs, high)]
    return part if first <= second else part[::-1]


def _closest_on_segment(point, a, b):
    span = b - a
    squared = span @ span
    fraction = 0.0 if squared == 0 else min(max((point - a) @ span / squared, 0.0), 1.0)
    return fraction, a + fraction * span


def _closest_to_point(points, point):
    """Arc length and position on a polyline nearest to a point."""
    arcs = _arcs(points)
    best = None
    for i in range(len(points) - 1):
        fraction, near = _closest_on_segment(point, points[i], points[i + 1])
        gap = np.linalg.norm(near - point)
        if best is None or gap < best[0]:
            best = (gap, arcs[i] + fraction * (arcs[i + 1] - arcs[i]), near)
    return best


def _closest(p0, p1, q0, q1):
    """Fractions along two sets of segments at their closest approach.

    After Ericson, Real-Time Collision Detection, section 5.1.9. Parallel segments take the
    first one's start, or the nearest point of overlap.
    """
    d1, d2, r = p1 - p0, q1 - q0, p0 - q0
    a = (d1 * d1).sum(-1)
    e = (d2 * d2).sum(-1)
    f = (d2 * r).sum(-1)
    c = (d1 * r).sum(-1)
    b = (d1 * d2).sum(-1)
    denominator = a * e - b * b
    parallel = denominator <= 1e-12 * a * e
    with np.errstate(divide="ignore", invalid="ignore"):
        s = np.where(parallel, 0.0, np.clip((b * f - c * e) / np.where(parallel, 1.0, denominator), 0.0, 1.0))
    t = (b * s + f) / e
    s = np.where(t < 0, np.clip(-c / a, 0.0, 1.0), np.where(t > 1, np.clip((b - c) / a, 0.0, 1.0), s))
    t = np.clip(t, 0.0, 1.0)
    return s, t


def _closest_polylines(first, second):
    """Gap, arc lengths and points where two polylines come closest."""
    i, j = np.meshgrid(np.arange(len(first) - 1), np.arange(len(second) - 1), indexing="ij")
    i, j = i.ravel(), j.ravel()
    s, t = _closest(first[i], first[i + 1], second[j], second[j + 1])
    p = first[i] + s[:, None] * (first[i + 1] - first[i])
    q = second[j] + t[:, None] * (second[j + 1] - second[j])
    best = int(np.argmin(np.linalg.norm(p - q, axis=1)))
    arcs_first, arcs_second = _arcs(first), _arcs(second)
    k, m = i[best], j[best]
    return (float(np.linalg.norm(p[best] - q[best])),
            arcs_first[k] + s[best] * (arcs_first[k + 1] - arcs_first[k]),
            arcs_second[m] + t[best] * (arcs_second[m + 1] - arcs_second[m]), p[best], q[best])


def _line_gap(a0, a1, b0, b1):
    """Distance between the lines of two parallel edges, or None if they are not parallel."""
    dp, dq = a1 - a0, b1 - b0
    la, lb = np.linalg.norm(dp), np.linalg.norm(dq)
    if abs(dp[0] * dq[1] - dp[1] * dq[0]) > 0.01 * la * lb:
        return None
    if la >= lb:
        base, unit, probe = a0, dp / la, (b0 + b1) / 2
    else:
        base, unit, probe = b0, dq / lb, (a0 + a1) / 2
    offset = probe - base
    return abs(offset[0] * unit[1] - offset[1] * unit[0])


def _strip_centre(points):
    """Centre line and width of a polygon drawn as a strip of constant width.

    The hull is cut at two end edges into an inner and an outer vertex chain of equal
    length whose matching edges are parallel at one width. The centre line joins the
    midpoints of matching vertices, which for mitred corners lie on the corner bisectors.
    """
    count = len(points)
    if count < 4 or count % 2:
        return None
    half = count // 2
    found = []
    for i in range(half):
        j = i + half
        outer = [points[(i + 1 + k) % count] for k in range(half)]
        inner = [points[(i - k) % count] for k in range(half)]
        gaps = []
        for k in range(half - 1):
            gap = _line_gap(outer[k], outer[k + 1], inner[k], inner[k + 1])
            if gap is None:
                break
            gaps.append(gap)
        else:
            ends = [np.linalg.norm(points[i] - points[(i + 1) % count]),
                    np.linalg.norm(points[j % count] - points[(j + 1) % count])]
            width = float(np.median(gaps + ends))
            limit = WIDTH_TOLERANCE_UM + WIDTH_TOLERANCE * width
            if all(abs(value - width) <= limit for value in gaps + ends):
                found.append((np.array([(a + b) / 2 for a, b in zip(outer, inner)]), width))
    if len(found) != 1:
        return None
    return found[0]


def _read_pieces(layout, cell, metal, layer):
    dbu = layout.dbu
    pieces = []
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            continue
        region = db.Region()
        region.insert(shape.polygon)
        if shape.is_path():
            path = shape.path
            if path.round:
                raise GreenhouseError(f"{metal} path {path} has round ends, which the chain does not model")
            points = np.array([(p.x * dbu, p.y * dbu) for p in path.each_point()], dtype=float)
            if len(points) < 2:
                raise GreenhouseError(f"{metal} path {path} has fewer than two points")
            for index, neighbour, extension in ((0, 1, path.bgn_ext), (-1, -2, path.end_ext)):
                along = points[index] - points[neighbour]
                points[index] = points[index] + along / np.linalg.norm(along) * extension * dbu
            pieces.append(_Piece(metal, "path", points, path.width * dbu, region))
        elif shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
            box = shape.bbox()
            x0, y0, x1, y1 = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
            if box.width() == box.height():
                raise GreenhouseError(f"{metal} box {box} is square, so its current direction is unknown")
            if box.width() > box.height():
                middle = (y0 + y1) / 2
                points, width = np.array([(x0, middle), (x1, middle)]), y1 - y0
            else:
                middle = (x0 + x1) / 2
                points, width = np.array([(middle, y0), (middle, y1)]), x1 - x0
            pieces.append(_Piece(metal, "box", points, width, region))
        elif shape.is_polygon():
            polygon = shape.polygon
            if polygon.holes():
                raise GreenhouseError(f"{metal} polygon {polygon} has holes")
            hull = [np.array((p.x * dbu, p.y * dbu), dtype=float) for p in polygon.each_point_hull()]
            strip = _strip_centre(hull)
            if strip is None:
                raise GreenhouseError(f"{metal} polygon {polygon} is not a strip of constant width")
            pieces.append(_Piece(metal, "polygon", strip[0], strip[1], region))
        else:
            raise GreenhouseError(f"{metal} shape {shape} is of a kind the chain does not read")
    return pieces


def _contact(first, second, dbu):
    overlap = (first.region.sized(1) & second.region).area() * dbu * dbu
    return overlap >= CONTACT_FRACTION * min(first.width, second.width) * dbu


def _labels(layout, cell):
    layer = layout.find_layer(*LABELS)
    found = {}
    if layer is not None:
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text.string in PINS:
                if shape.text.string in found:
                    raise GreenhouseError(f"cell {cell.name} has two {shape.text.string} labels")
                found[shape.text.string] = np.array(
                    (shape.text.x * layout.dbu, shape.text.y * layout.dbu), dtype=float)
    missing = [name for name in PINS if name not in found]
    if missing:
        raise GreenhouseError(f"cell {cell.name} has no {' or '.join(missing)} label on layer "
                              f"{LABELS[0]}/{LABELS[1]}")
    return found


def _pin_ports(layout, cell, pieces, labels):
    ports = {}
    dbu = layout.dbu
    for name, point in labels.items():
        spot = db.Point(round(point[0] / dbu), round(point[1] / dbu))
        holders = []
        for metal, (_, pin_layer, _, _) in METALS.items():
            layer = layout.find_layer(*pin_layer)
            if layer is None:
                continue
            for shape in cell.shapes(layer).each():
                if shape.is_box() and shape.box.contains(spot):
                    holders.append((metal, shape.box))
        if len(holders) != 1:
            raise GreenhouseError(f"label {name} at ({point[0]:.3f}, {point[1]:.3f}) um lies in "
                                  f"{len(holders)} pin boxes, not one")
        metal, box = holders[0]
        pin = db.Region(box)
        owners = [i for i, piece in enumerate(pieces) if piece.metal == metal and (pin - piece.region).is_empty()]
        if len(owners) != 1:
            raise GreenhouseError(f"pin {name} box {box} lies in {len(owners)} {metal} shapes, not one")
        index = owners[0]
        centre = pieces[index].centre
        ends = [(np.linalg.norm(centre[0] - point), 0.0, centre[0]),
                (np.linalg.norm(centre[-1] - point), _arcs(centre)[-1], centre[-1])]
        _, arc, end = min(ends, key=lambda item: item[0])
        corner = db.Point(round(end[0] / dbu), round(end[1] / dbu))
        if not box.enlarged(1, 1).contains(corner):
            raise GreenhouseError(f"pin {name}: the {pieces[index].describe()} does not end in its pin box {box}")
        ports[name] = (index, arc, end)
    return ports


def _via_groups(layout, cell, pieces):
    layer = layout.find_layer(*TOPVIA2)
    groups = {}
    if layer is None:
        return groups
    for shape in cell.shapes(layer).each():
        if not (shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())):
            raise GreenhouseError(f"TopVia2 shape {shape} is not a box")
        box = shape.bbox()
        cut = db.Region(box)
        holders = {}
        for metal in METALS:
            holders[metal] = [i for i, piece in enumerate(pieces)
                              if piece.metal == metal and (cut - piece.region).is_empty()]
        if any(len(found) != 1 for found in holders.values()):
            counts = ", ".join(f"{len(found)} {metal}" for metal, found in holders.items())
            raise GreenhouseError(f"TopVia2 box {box} lies in {counts} shapes, not one of each")
        key = (holders["TopMetal1"][0], holders["TopMetal2"][0])
        groups.setdefault(key, []).append(box)
    return groups


def _ports(layout, cell, pieces, labels):
    ports = [[] for _ in pieces]
    links = 0
    dbu = layout.dbu
    for i in range(len(pieces)):
        for j in range(i + 1, len(pieces)):
            if pieces[i].metal != pieces[j].metal or not _contact(pieces[i], pieces[j], dbu):
                continue
            gap, arc_i, arc_j, p, q = _closest_polylines(pieces[i].centre, pieces[j].centre)
            if gap > JOIN_TOLERANCE_UM:
                raise GreenhouseError(f"{pieces[i].describe()} and {pieces[j].describe()} touch, but their "
                                      f"centre lines miss each other by {gap * 1000:.0f} nm")
            joint = (p + q) / 2
            ports[i].append(_Port(links, j, arc_i, joint))
            ports[j].append(_Port(links, i, arc_j, joint))
            links += 1

    for (lower, upper), boxes in _via_groups(layout, cell, pieces).items():
        left = min(box.left for box in boxes) * dbu
        right = max(box.right for box in boxes) * dbu
        bottom = min(box.bottom for box in boxes) * dbu
        top = max(box.top for box in boxes) * dbu
        centre = np.array([np.mean([box.center().x for box in boxes]),
                           np.mean([box.center().y for box in boxes])]) * dbu
        _, lower_arc, lower_point = _closest_to_point(pieces[lower].centre, centre)
        _, upper_arc, upper_point = _closest_to_point(pieces[upper].centre, centre)
        # the kit shifts some arrays by 0.02 um off the strip, so the via stands where both centre lines pass
        if np.linalg.norm(lower_point - upper_point) <= JOIN_TOLERANCE_UM:
            centre = (lower_point + upper_point) / 2
        via = (centre, right - left, top - bottom)
        ports[lower].append(_Port(links, upper, lower_arc, lower_point, via=via))
        ports[upper].append(_Port(links, lower, upper_arc, upper_point, via=via))
        links += 1

    for name, (index, arc, end) in _pin_ports(layout, cell, pieces, labels).items():
        ports[index].append(_Port(links, None, arc, end, pin=name))
        links += 1

    for piece, found in zip(pieces, ports):
        if len(found) != 2:
            kinds = "; ".join(f"pin {port.pin}" if port.pin else
                              f"{'via to' if port.via else 'joint with'} {pieces[port.other].describe()}"
                              for port in found) or "none"
            raise GreenhouseError(f"{piece.describe()} is joined to {len(found)} things where the path "
                                  f"needs two ({kinds})")
    return ports


def _walk(pieces, ports):
    start = [i for i, found in enumerate(ports) if any(port.pin == "LA" for port in found)][0]
    incoming = [port for port in ports[start] if port.pin == "LA"][0]
    order = []
    seen = set()
    index = start
    while True:
        seen.add(index)
        outgoing = [port for port in ports[index] if port.link != incoming.link][0]
        order.append((index, incoming, outgoing))
        if outgoing.pin:
            break
        incoming = [port for port in ports[outgoing.other] if port.link == outgoing.link][0]
        index = outgoing.other
    left = [pieces[i].describe() for i in range(len(pieces)) if i not in seen]
    if left:
        raise GreenhouseError(f"not on the path from LA to LB: {'; '.join(left)}")
    return order


def _part(piece, incoming, outgoing, axis):
    if incoming.pin or outgoing.pin:
        return "lead"
    sides = (incoming.point[0] - axis) * (outgoing.point[0] - axis)
    if sides < 0 and abs(incoming.point[1] - outgoing.point[1]) > piece.width / 2:
        return "crossing"
    return "turn"


def _height(metal):
    _, _, bottom, thickness = METALS[metal]
    return bottom + thickness / 2


def _merge(runs):
    """Join consecutive collinear pieces of one metal, width and part, and drop empty ones."""
    merged = []
    for start, end, metal, width, thickness, part in runs:
        if np.linalg.norm(end - start) < 1e-6:
            continue
        if merged:
            last = merged[-1]
            same = last[2] == metal and last[5] == part and abs(last[3] - width) < 1e-6
            if same and np.allclose(last[1], start, atol=1e-6):
                a, b = last[1] - last[0], end - start
                if abs(a[0] * b[1] - a[1] * b[0]) <= 1e-9 * np.linalg.norm(a) * np.linalg.norm(b) and a @ b > 0:
                    merged[-1] = (last[0], end) + last[2:]
                    continue
        merged.append((start, end, metal, width, thickness, part))
    return merged


def segments(gds_path, cell="inductor2"):
    """The conductor of the drawn inductor as one ordered list of Segments from pin LA to pin LB.

    Shapes are read unmerged from the named cell. A file written with PCell context is read
    as the library draws the variant where the library is loaded, so pcell.write_spiral writes
    none. Where two shapes of one metal overlap or
    abut, the chain passes from one centre line to the other where they meet, so overlapped
    metal is counted once. A TopVia2 array that joins a TopMetal1 and a TopMetal2 shape
    becomes a vertical segment at the array's centre, and the metal beyond it is left out.
    The chain starts and ends at the drawn ends of the leads, on the pin boxes' outer edges.
    Every shape must take its place in the one chain, or GreenhouseError is raised.
    """
    path = Path(gds_path)
    if not path.is_file():
        raise GreenhouseError(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GreenhouseError(f"{path}: not readable as a layout ({error})") from None
    if not layout.has_cell(cell):
        raise GreenhouseError(f"{path} has no cell {cell}")
    top = layout.cell(cell)

    pieces = []
    for metal, (drawing, _, _, _) in METALS.items():
        layer = layout.find_layer(*drawing)
        if layer is not None:
            pieces += _read_pieces(layout, top, metal, layer)
    if not any(piece.metal == "TopMetal2" for piece in pieces):
        raise GreenhouseError(f"cell {cell} in {path} has no TopMetal2 shapes on layer "
                              f"{METALS['TopMetal2'][0][0]}/{METALS['TopMetal2'][0][1]}")

    labels = _labels(layout, top)
    ports = _ports(layout, top, pieces, labels)
    order = _walk(pieces, ports)
    axis = (labels["LA"][0] + labels["LB"][0]) / 2

    return _chain(pieces, order, axis)


def _chain(pieces, order, axis):
    chain = []
    planar = []

    def flush():
        for start, end, metal, width, thickness, part in _merge(planar):
            z = _height(metal)
            chain.append(Segment(_metres(*start, z), _metres(*end, z), width * 1e-6, thickness * 1e-6,
                                 metal, part))
        planar.clear()

    for index, incoming, outgoing in order:
        piece = pieces[index]
        points = _between(piece.centre, incoming.arc, outgoing.arc)
        points[0], points[-1] = incoming.point, outgoing.point
        if incoming.via is not None:
            if np.linalg.norm(incoming.via[0] - incoming.point) > JOIN_TOLERANCE_UM:
                points.insert(0, incoming.via[0])
            else:
                points[0] = incoming.via[0]
        if outgoing.via is not None:
            if np.linalg.norm(outgoing.via[0] - outgoing.point) > JOIN_TOLERANCE_UM:
                points.append(outgoing.via[0])
            else:
                points[-1] = outgoing.via[0]
        part = _part(piece, incoming, outgoing, axis)
        for a, b in zip(points[:-1], points[1:]):
            planar.append((a, b, piece.metal, piece.width, METALS[piece.metal][3], part))
        if outgoing.via is not None:
            flush()
            centre, size_x, size_y = outgoing.via
            chain.append(Segment(_metres(*centre, _height(piece.metal)),
                                 _metres(*centre, _height(pieces[outgoing.other].metal)),
                                 size_x * 1e-6, size_y * 1e-6, "TopVia2", "via"))
    flush()
    return chain


def _metres(*values):
    return tuple(float(value) * 1e-6 for value in values)


def self_inductance(segment):
    """Self inductance of a straight rectangular bar in henries.

    L = (mu0 / 2 pi) l [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)], from Greenhouse,
    "Design of planar rectangular microelectronic inductors", IEEE Trans. Parts, Hybrids and
    Packaging, 1974, after Grover, "Inductance Calculations".
    """
    return bar_inductance(segment.length, segment.width, segment.thickness)


def _graded_rule(levels):
    """Gauss-Legendre nodes and weights on [0, 1], on intervals shrinking by GRADING towards 0."""
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_POINTS)
    edges = [GRADING ** level for level in range(levels + 1)] + [0.0]
    graded_nodes, graded_weights = [], []
    for high, low in zip(edges[:-1], edges[1:]):
        graded_nodes.append(low + (high - low) * (nodes + 1) / 2)
        graded_weights.append((high - low) * weights / 2)
    return np.concatenate(graded_nodes), np.concatenate(graded_weights)


RULES = [_graded_rule(levels) for levels in range(GRADING_LEVELS + 1)]


def _norm(base, step, s):
    return np.sqrt(sum((base[:, None, k] + s * step[:, None, k]) ** 2 for k in range(3)))


def _potential(s, a0, unit, b0, b1, other):
    """Integral of 1 / r along the second filament, seen from the points a0 + s unit.

    ln((R0 + R1 + m) / (R0 + R1 - m)) (Grover, "Inductance Calculations") is used off the filament's span,
    and the equal asinh form beside it, where the first one loses its digits.
    """
    direction = (b1 - b0) / other[:, None]
    offset = a0 - b0
    along = (offset * direction).sum(-1)[:, None] + s * (unit * direction).sum(-1)[:, None]
    across = _norm(np.cross(offset, direction), np.cross(unit, direction), s)
    r0 = _norm(offset, unit, s)
    r1 = _norm(a0 - b1, unit, s)
    length = other[:, None]
    beside = (along > 0) & (along < length)
    with np.errstate(divide="ignore", invalid="ignore"):
        near = np.arcsinh((length - along) / across) + np.arcsinh(along / across)
        far = np.log((r0 + r1 + length) / (r0 + r1 - length))
    return np.where(beside, near, far)


def _parallel_part(x, gap):
    with np.errstate(divide="ignore", invalid="ignore"):
        wide = x * np.arcsinh(x / gap) - np.sqrt(x * x + gap * gap)
        magnitude = np.abs(x)
        touching = np.where(magnitude > 0, x * np.log(np.where(magnitude > 0, magnitude, 1.0)) - magnitude, 0.0)
    return np.where(gap > 0, wide, touching)


def _parallel(a0, a1, b0, b1):
    """Neumann integral of parallel or antiparallel filaments in closed form.

    M = (mu0 / 4 pi) [G(s + m) - G(s) - G(s + m - l) + G(s - l)] with
    G(x) = x asinh(x / d) - sqrt(x^2 + d^2), the filaments' lengths l and m, axial offset s and
    distance d (Grover, "Inductance Calculations"). For d = 0 the ln d terms cancel and
    G(x) = x ln|x| - |x|.
    """
    length = np.linalg.norm(a1 - a0, axis=-1)
    unit = (a1 - a0) / length[:, None]
    sense = np.sign(((b1 - b0) * unit).sum(-1))
    start = np.where((sense < 0)[:, None], b1, b0)
    other = np.linalg.norm(b1 - b0, axis=-1)
    offset = start - a0
    shift = (offset * unit).sum(-1)
    gap = np.linalg.norm(offset - shift[:, None] * unit, axis=-1)
    gap = np.where(gap < 1e-12 * np.maximum(length, other), 0.0, gap)
    total = (_parallel_part(shift + other, gap) - _parallel_part(shift, gap)
             - _parallel_part(shift + other - length, gap) + _parallel_part(shift - length, gap))
    return MU0 / (4 * math.pi) * sense * total


def _levels(scale, span):
    ratio = np.maximum(scale / np.maximum(span, 1e-300), GRADING ** (GRADING_LEVELS + 1))
    return np.clip(np.ceil(np.log(np.minimum(ratio, 1.0)) / math.log(GRADING)), 0, GRADING_LEVELS).astype(int)


def _inclined(a0, a1, b0, b1):
    """Neumann integral of non-parallel filaments: the inner integral in closed form, the outer one
    by Gauss-Legendre.

    M = (mu0 / 4 pi) cos(e) integral over the first filament of ln((R0 + R1 + m) / (R0 + R1 - m)).
    The integrand is near-singular where the first filament passes close to the second one
    (logarithmic where they touch at a corner or cross) and close to either of its ends, so the
    first filament is cut at those points and the rule is graded towards each of them, down to
    the scale of the distance there.
    """
    length = np.linalg.norm(a1 - a0, axis=-1)
    other = np.linalg.norm(b1 - b0, axis=-1)
    unit = (a1 - a0) / length[:, None]
    cosine = (unit * (b1 - b0)).sum(-1) / other
    longest = np.maximum(length, other)

    fraction, other_fraction = _closest(a0, a1, b0, b1)
    gap = np.linalg.norm(a0 + fraction[:, None] * (a1 - a0) - b0 - other_fraction[:, None] * (b1 - b0), axis=-1)
    fraction = np.where(fraction < 1e-9, 0.0, np.where(fraction > 1 - 1e-9, 1.0, fraction))
    cuts, scales = [fraction * length], [gap]
    for end in (b0, b1):
        along = np.clip(((end - a0) * unit).sum(-1), 0.0, length)
        cuts.append(along)
        scales.append(np.linalg.norm(a0 + along[:, None] * unit - end, axis=-1))
    cuts, scales = np.array(cuts).T, np.array(scales).T
    distant = scales >= 0.5 * longest[:, None]
    cuts = np.where(distant, 0.0, cuts)
    scales = np.where(distant, np.inf, scales)
    cuts = np.concatenate([np.zeros((len(a0), 1)), cuts, length[:, None]], axis=1)
    scales = np.concatenate([np.full((len(a0), 1), np.inf), scales, np.full((len(a0), 1), np.inf)], axis=1)
    together = np.abs(cuts[:, :, None] - cuts[:, None, :]) <= 1e-12 * longest[:, None, None]
    scales = np.where(together, scales[:, None, :], np.inf).min(axis=2)
    order = np.argsort(cuts, axis=1)
    cuts = np.take_along_axis(cuts, order, axis=1)
    scales = np.take_along_axis(scales, order, axis=1)

    # each interval between cuts in two halves, each graded towards its own cut
    lows, highs = cuts[:, :-1], cuts[:, 1:]
    middles = (lows + highs) / 2
    origins = np.concatenate([lows, highs], axis=1)
    spans = np.concatenate([middles - lows, middles - highs], axis=1)
    levels = _levels(np.concatenate([scales[:, :-1], scales[:, 1:]], axis=1), np.abs(spans))
    owners = np.broadcast_to(np.arange(len(a0))[:, None], spans.shape)
    used = np.abs(spans) > 1e-12 * longest[:, None]
    origins, spans, levels, owners = origins[used], spans[used], levels[used], owners[used]

    total = np.zeros(len(a0))
    for level in np.unique(levels):
        chosen = np.flatnonzero(levels == level)
        nodes, weights = RULES[level]
        step = max(1, CHUNK // len(nodes))
        for begin in range(0, len(chosen), step):
            pick = chosen[begin:begin + step]
            pair = owners[pick]
            s = origins[pick][:, None] + spans[pick][:, None] * nodes[None, :]
            values = _potential(s, a0[pair], unit[pair], b0[pair], b1[pair], other[pair])
            np.add.at(total, pair, (values * weights).sum(-1) * np.abs(spans[pick]))
    return MU0 / (4 * math.pi) * cosine * total


def filament_mutual(first_start, first_end, second_start, second_end):
    """Mutual inductance in henries of two straight filaments, signed by their directions."""
    points = []
    for point in (first_start, first_end, second_start, second_end):
        try:
            values = np.asarray(point, dtype=float)
        except (TypeError, ValueError):
            values = np.zeros(0)
        if values.shape != (3,) or not np.all(np.isfinite(values)):
            raise GreenhouseError(f"a filament end must be three finite coordinates in metres, got {point!r}")
        points.append(values[None, :])
    return float(_mutuals(*points)[0])


def _mutuals(a0, a1, b0, b1):
    result = np.zeros(len(a0))
    dp, dq = a1 - a0, b1 - b0
    la, lb = np.linalg.norm(dp, axis=-1), np.linalg.norm(dq, axis=-1)
    if np.any(la <= 0) or np.any(lb <= 0):
        raise GreenhouseError("a filament has no length")
    sine = np.linalg.norm(np.cross(dp, dq), axis=-1) / (la * lb)
    cosine = (dp * dq).sum(-1) / (la * lb)
    parallel = sine < 1e-9
    inclined = ~parallel & (np.abs(cosine) > 1e-12)
    if parallel.any():
        result[parallel] = _parallel(a0[parallel], a1[parallel], b0[parallel], b1[parallel])
    if inclined.any():
        result[inclined] = _inclined(a0[inclined], a1[inclined], b0[inclined], b1[inclined])
    return result


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise GreenhouseError(f"{name} must be a whole number, got {value!r}")
    if not 1 <= value <= MAX_FILAMENTS:
        raise GreenhouseError(f"{name} = {value} is outside 1 to {MAX_FILAMENTS}")
    return value


def _check(chain):
    chain = list(chain)
    if not chain:
        raise GreenhouseError("no segments to sum")
    for segment in chain:
        if not isinstance(segment, Segment):
            raise GreenhouseError(f"expected Segments, got {type(segment).__name__}")
    return chain


def _filaments(chain, width_filaments, thickness_filaments):
    """Sub-filaments of every segment, with their owner and share of the current.

    Horizontal segments are cut into width_filaments by thickness_filaments filaments. Where
    two horizontal segments of one metal meet end to start, each filament ends on the corner's
    bisector, so the filaments follow the strip around mitred corners. Vias keep one filament,
    because they are perpendicular to every horizontal segment.
    """
    keys = {}
    for index, segment in enumerate(chain):
        if not segment.vertical:
            keys.setdefault((segment.metal, tuple(np.round(np.array(segment.start) * 1e9))), []).append(index)

    def normal(segment):
        x, y, _ = segment.direction
        return np.array([-y, x, 0.0]) / math.hypot(x, y)

    following = {}
    for index, segment in enumerate(chain):
        if segment.vertical:
            continue
        found = keys.get((segment.metal, tuple(np.round(np.array(segment.end) * 1e9))), [])
        if len(found) == 1 and not chain[found[0]].vertical and found[0] != index:
            turn = np.dot(segment.direction, chain[found[0]].direction)
            if turn > -0.5:
                following[index] = found[0]
    before = {after: index for index, after in following.items()}

    starts, ends, owners, shares = [], [], [], []
    width_steps = (np.arange(width_filaments) + 0.5) / width_filaments - 0.5
    thickness_steps = (np.arange(thickness_filaments) + 0.5) / thickness_filaments - 0.5
    for index, segment in enumerate(chain):
        start, end = np.array(segment.start), np.array(segment.end)
        if segment.vertical:
            starts.append(start)
            ends.append(end)
            owners.append(index)
            shares.append(1.0)
            continue
        own = normal(segment)
        mitres = []
        for neighbour in (before.get(index), following.get(index)):
            if neighbour is None:
                mitres.append((own, segment.width))
                continue
            bisector = own + normal(chain[neighbour])
            bisector /= np.linalg.norm(bisector)
            mitres.append((bisector / (bisector @ own), (segment.width + chain[neighbour].width) / 2))
        (start_mitre, start_width), (end_mitre, end_width) = mitres
        for step in width_steps:
            first = start + step * start_width * start_mitre
            last = end + step * end_width * end_mitre
            if (last - first) @ np.array(segment.direction) <= 0:
                raise GreenhouseError(f"a {segment.metal} segment of {segment.length * 1e6:.3f} um is too short "
                                      f"for its mitred corners at {segment.width * 1e6:.2f} um width")
            for lift in thickness_steps:
                shift = np.array([0.0, 0.0, lift * segment.thickness])
                starts.append(first + shift)
                ends.append(last + shift)
                owners.append(index)
                shares.append(1.0 / (width_filaments * thickness_filaments))
    return np.array(starts), np.array(ends), np.array(owners), np.array(shares)


def mutual(first, second, width_filaments=WIDTH_FILAMENTS, thickness_filaments=THICKNESS_FILAMENTS):
    """Mutual inductance in henries of two segments, signed by their directions and cut into
    filaments as in inductance()."""
    return _mutual_sum([first, second], width_filaments, thickness_filaments)


def _mutual_sum(chain, width_filaments, thickness_filaments):
    """Sum of the mutual inductance over every unordered pair of distinct segments."""
    chain = _check(chain)
    _count(width_filaments, "width_filaments")
    _count(thickness_filaments, "thickness_filaments")
    starts, ends, owners, shares = _filaments(chain, width_filaments, thickness_filaments)
    count = len(owners)
    rows = max(1, PAIR_BLOCK // count)
    total = 0.0
    for begin in range(0, count, rows):
        first = np.repeat(np.arange(begin, min(begin + rows, count)), count)
        second = np.tile(np.arange(count), min(rows, count - begin))
        keep = (second > first) & (owners[first] != owners[second])
        first, second = first[keep], second[keep]
        values = _mutuals(starts[first], ends[first], starts[second], ends[second])
        total += float((values * shares[first] * shares[second]).sum())
    return total


def inductance(chain, width_filaments=WIDTH_FILAMENTS, thickness_filaments=THICKNESS_FILAMENTS):
    """Greenhouse sum in henries: every segment's self inductance plus the mutual inductance of
    every ordered pair of distinct segments.

    Segments may be any selection of a chain, for example all but those tagged lead.
    """
    chain = _check(chain)
    own = sum(self_inductance(segment) for segment in chain)
    if len(chain) == 1:
        return own
    return own + 2 * _mutual_sum(chain, width_filaments, thickness_filaments)


def drawn_size(chain):
    """Width and inner diameter (flat to flat) in um of the turns in a chain from segments()."""
    turns = [segment for segment in chain if segment.part == "turn"]
    if not turns:
        raise GreenhouseError("the chain has no turn segments")
    axis = (chain[0].start[0] + chain[-1].end[0]) / 2
    sides = [segment for segment in turns if abs(segment.direction[1]) > 1 - 1e-9]
    if not sides:
        raise GreenhouseError("the chain's turns have no side parallel to y")
    inner = min(sides, key=lambda segment: abs(segment.start[0] - axis))
    width = float(np.median([segment.width for segment in turns]))
    return width * 1e6, (2 * abs(inner.start[0] - axis) - inner.width) * 1e6


def drawn_inductance(w_um, s_um, d_um, nr_r, folder, kit="ihp-sg13g2",
                     width_filaments=WIDTH_FILAMENTS, thickness_filaments=THICKNESS_FILAMENTS):
    """Draw one inductor2 into folder, read it back and return (henries, segments).

    The kit's PCell silently enlarges d to its own minimum for the given w, s and nr_r (and its
    text label still shows the d asked for), so a drawn width or diameter that differs from the
    one asked for by more than the PCell's rounding is an error.
    """
    check_kit(kit)
    path = Path(folder) / f"inductor2_w{w_um:g}_s{s_um:g}_d{d_um:g}_n{nr_r}.gds"
    pcell.write_spiral(path, w_um, s_um, d_um, nr_r, kit=kit)
    chain = segments(path)
    width, diameter = drawn_size(chain)
    for name, asked, drawn in (("w", w_um, width), ("d", d_um, diameter)):
        if abs(drawn - asked) > DRAWN_TOLERANCE_UM:
            raise GreenhouseError(f"the PCell drew {name} = {drawn:.3f} um for the {asked:g} um asked for "
                                  f"(w = {w_um:g}, s = {s_um:g}, d = {d_um:g}, nr_r = {nr_r}); it raises d to "
                                  f"its own minimum without a warning")
    return inductance(chain, width_filaments, thickness_filaments), chain
