from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import LAYERS, check_kit

GDS_HEADER = b"\x00\x06\x00\x02"

# device: tap type of its ring
RING_TYPE = {"nmos": "p+", "dantenna": "p+", "pmos": "n+", "dpantenna": "n+"}
SUPPLY = {"p+": "VSS", "n+": "VDD"}
WELL_DEVICES = ("pmos", "dpantenna")

STACK = ("cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1",
         "topmetal1")
TEXTS = {
    "metal1": "metal1_text",
    "metal2": "metal2_text",
    "metal3": "metal3_text",
    "metal4": "metal4_text",
    "metal5": "metal5_text",
    "topmetal1": "topmetal1_text",
}

# failing verdicts, most telling first
WRONG_SUPPLY, OTHER_NET, UNTIED, PARTIAL, WRONG_TYPE = range(5)


class GuardRingError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    device: str
    x_um: float
    y_um: float
    passed: bool
    verdict: str


@dataclass(frozen=True)
class CellCheck:
    path: Path
    cell: str
    findings: tuple

    @property
    def failures(self):
        return [finding for finding in self.findings if not finding.passed]

    @property
    def passed(self):
        return not self.failures


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    holes: list
    well: db.Region
    labels: frozenset = frozenset()

    def name(self, dbu):
        return f"{self.kind} ring {_span(self.polygon, dbu)}"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise GuardRingError(f"{path}: not a GDS file, it does not start with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise GuardRingError(f"{path}: the GDS has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GuardRingError(f"{path}: the GDS has {len(tops)} top cells ({names}), one is needed")
    top = tops[0]
    top.flatten(True)
    return layout, top


def _inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def _span(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def _centre(region, dbu):
    box = region.bbox()
    return box.center().x * dbu, box.center().y * dbu


class _Cell:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        index = {name: layout.layer(*LAYERS[name]) for name in LAYERS}

        def flat(name):
            return db.Region(top.begin_shapes_rec(index[name])).merged()

        activ, gatpoly, psd, nwell = flat("activ"), flat("gatpoly"), flat("psd"), flat("nwell")
        self.activ, self.psd, self.nwell = activ, psd, nwell
        self.gate = activ & gatpoly
        self.marker = flat("diode")

        # the ring is the tap's diffusion, so a gate across it opens the ring
        taps = {"p+": (activ & psd) - nwell - gatpoly, "n+": ((activ - psd) & nwell) - gatpoly}
        self.taps = {kind: region.merged() for kind, region in taps.items()}

        # nets of the diffusions through contacts and metal; wells and substrate are not conductors here
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        deep = {name: self.l2n.make_layer(index[name], name) for name in ("activ", "gatpoly", "psd", *STACK)}
        self.conductors = {
            "p+": (deep["activ"] & deep["psd"]) - deep["gatpoly"],
            "n+": deep["activ"] - deep["psd"] - deep["gatpoly"],
        }
        for kind, region in self.conductors.items():
            self.l2n.register(region, f"{kind} diffusion")
            self.l2n.connect(region)
            self.l2n.connect(region, deep["cont"])
        for name in STACK:
            self.l2n.connect(deep[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(deep[lower], deep[upper])
        self.texts = []
        for metal, text in TEXTS.items():
            labels = self.l2n.make_text_layer(index[text], text)
            self.l2n.connect(deep[metal], labels)
            self.texts.append(self.l2n.layer_index(labels))
        self.l2n.extract_netlist()

        self.rings = [ring for kind in ("p+", "n+") for ring in self._rings(kind)]

    def _rings(self, kind):
        for polygon in self.taps[kind].each():
            if not polygon.holes():
                continue
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]
            well = self.nwell.interacting(db.Region(polygon)) if kind == "n+" else db.Region()
            yield Ring(kind, polygon, holes, well, self._labels(kind, polygon))

    def _labels(self, kind, polygon):
        net = self.l2n.probe_net(self.conductors[kind], _inner_point(polygon))
        if net is None:
            return frozenset()
        return frozenset(text.string for layer in self.texts for text in self.l2n.texts_of_net(net, layer).each())

    def devices(self):
        """Every MOS and diode as (kind, its Activ, where, a fault found on identification or None)."""
        found = []
        for polygon in self.activ.interacting(self.gate + self.marker).each():
            activ = db.Region(polygon)
            gate = self.gate & activ
            junction = self.marker & activ
            if not gate.is_empty() and not junction.is_empty():
                found.append(("device", activ, _centre(gate, self.dbu), "its Activ has both a gate and a diode marker"))
            elif not gate.is_empty():
                if (gate - self.nwell).is_empty():
                    found.append(("pmos", activ, _centre(gate, self.dbu), None))
                elif (gate & self.nwell).is_empty():
                    found.append(("nmos", activ, _centre(gate, self.dbu), None))
                else:
                    found.append(("mos", activ, _centre(gate, self.dbu), "its gate lies partly in an n-well"))
            else:
                where = _centre(junction, self.dbu)
                if (junction - self.psd).is_empty() and (junction - self.nwell).is_empty():
                    found.append(("dpantenna", activ, where, None))
                elif (junction & self.psd).is_empty() and (junction & self.nwell).is_empty():
                    found.append(("dantenna", activ, where, None))
                else:
                    found.append(("diode", activ, where, "its marked junction is neither p+ in an n-well "
                                  "(dpantenna) nor n+ in the substrate (dantenna)"))
        return sorted(found, key=lambda device: (device[2][1], device[2][0]))

    def verdict(self, kind, activ):
        """(passed, verdict) of one device against every ring of the cell."""
        wanted = RING_TYPE[kind]
        supply = SUPPLY[wanted]
        other = SUPPLY["n+" if wanted == "p+" else "p+"]
        well = self.nwell.interacting(activ) if kind in WELL_DEVICES else db.Region()
        misses = []
        for ring in self.rings:
            dbu = self.dbu
            # a well of its own counts as part of the device, the ring's own well does not
            device = activ + (well - ring.well)
            for hole in ring.holes:
                size = hole.area()
                if not (device - hole).is_empty():
                    if ring.kind == wanted and not (device & hole).is_empty():
                        misses.append((PARTIAL, size, f"{ring.name(dbu)} encloses only part of the device"))
                    continue
                if ring.kind != wanted:
                    misses.append((WRONG_TYPE, size, f"{ring.name(dbu)} is the wrong type, the {kind} needs a "
                                   f"{wanted} ring on {supply}"))
                elif supply in ring.labels and other not in ring.labels:
                    return True, f"in {ring.name(dbu)} on {supply}"
                elif supply in ring.labels:
                    misses.append((WRONG_SUPPLY, size, f"{ring.name(dbu)} is on a net that carries both {supply} "
                                   f"and {other}"))
                elif other in ring.labels:
                    misses.append((WRONG_SUPPLY, size, f"{ring.name(dbu)} is tied to {other}, not {supply}"))
                elif ring.labels:
                    misses.append((OTHER_NET, size, f"{ring.name(dbu)} is on {', '.join(sorted(ring.labels))}, "
                                   f"not on {supply}"))
                else:
                    misses.append((UNTIED, size, f"{ring.name(dbu)} reaches no labelled net, so it is not tied "
                                   f"to {supply}"))
        if misses:
            return False, min(misses, key=lambda miss: (miss[0], miss[1]))[2]

        # a tap that surrounds the device without a hole is a ring with a gap
        box = activ.bbox()
        for polygon in self.taps[wanted].each():
            if box.inside(polygon.bbox()):
                return False, f"the {wanted} tap around it, {_span(polygon, self.dbu)}, is not a closed ring"
        return False, f"no closed {wanted} ring around it"


def check(path, kit="ihp-sg13g2"):
    """Findings of every MOS and diode of the single top cell of a GDS."""
    check_kit(kit)
    layout, top = _read(path)
    cell = _Cell(layout, top)
    devices = cell.devices()
    if not devices:
        raise GuardRingError(f"{path}: cell {top.name} has no MOS and no diode (no Activ under GatPoly or the "
                             f"diode marker {LAYERS['diode'][0]}/{LAYERS['diode'][1]})")
    findings = []
    for kind, activ, (x, y), fault in devices:
        if fault:
            passed, verdict = False, fault
        else:
            passed, verdict = cell.verdict(kind, activ)
        findings.append(Finding(kind, round(x, 4), round(y, 4), passed, verdict))
    return CellCheck(Path(path), top.name, tuple(findings))
