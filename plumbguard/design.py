from dataclasses import dataclass
from pathlib import Path

from . import parameters, spiral
from .sizing import TOPOLOGIES, Pad

SPIRALS = ("LG", "LS", "LD1", "LD2")
FOLD_SPIRALS = ("Lf1", "Lf2")
DEVICES = ("M1", "M2", "M3", "M4")


@dataclass(frozen=True)
class Header:
    finger_um: float
    fingers: int
    length_um: float

    @property
    def width_um(self):
        return self.finger_um * self.fingers


@dataclass(frozen=True)
class Fold:
    cf: float
    feed_ohm: float
    feed_bypass: float
    rb2: float
    gate2_bypass: float
    header: Header


@dataclass(frozen=True)
class Design:
    path: Path
    topology: str
    frequency: float
    design_corner: str
    m2_ratio: float
    instances: dict
    ng: int
    finger_um: float
    length_um: float
    currents: dict
    pads: dict
    cgs: float
    ci: float
    rb1: float
    cc: float
    cout: float
    spirals: dict
    fold: Fold | None = None

    def pad(self, view, error):
        if view not in self.pads:
            raise error(f"{self.path}: design has no pad.{view}")
        return self.pads[view]


def load(path, error, stacked=False):
    """The sized design as make size writes it, every number checked; error is raised with the reason. With
    stacked, the stacked cascode that a folded design carries for the middle-node study."""
    path = Path(path)
    data = parameters.json_file(path, "design", error, "make size writes it")
    if not isinstance(data, dict):
        raise error(f"{path}: design must be a JSON object")
    if stacked and data.get("topology") == "folded":
        data = data.get("stacked")
        if not isinstance(data, dict):
            raise error(f"{path}: the folded design carries no stacked design")
    topology = data.get("topology", "stacked")
    if topology not in TOPOLOGIES:
        raise error(f"{path}: topology must be one of {', '.join(TOPOLOGIES)}, got {topology!r}")

    def value(*keys, positive=True, whole=False):
        return parameters.entry(data, keys, path, error, positive=positive, whole=whole)

    corner = data.get("design_corner")
    if not isinstance(corner, str) or not corner:
        raise error(f"{path}: design has no design_corner")
    spirals = {}
    for name in SPIRALS + (FOLD_SPIRALS if topology == "folded" else ()):
        shape = [value("spirals", name, key) for key in ("w", "s", "d")]
        try:
            spirals[name] = spiral.geometry(*shape, value("spirals", name, "nr_r", whole=True))
        except spiral.SpiralError as failure:
            raise error(f"{path}: spiral {name}: {failure}") from None
    views = data.get("pad")
    if not isinstance(views, dict) or not views:
        raise error(f"{path}: design has no pad")
    pads = {view: Pad(view, value("pad", view, "c1"), value("pad", view, "g1", positive=False), f"{view} view")
            for view in views}
    currents = ("stage_1", "stage_2") + (("m2",) if topology == "folded" else ())
    fold = None
    if topology == "folded":
        fold = Fold(float(value("fold", "cf")), float(value("fold", "feed_ohm")), float(value("fold", "feed_bypass")),
                    float(value("fold", "rb2")), float(value("fold", "gate2_bypass")),
                    Header(float(value("fold", "header", "finger_um")), value("fold", "header", "fingers", whole=True),
                           float(value("fold", "header", "length_um"))))
    return Design(
        path=path,
        topology=topology,
        frequency=float(value("frequency_hz")),
        design_corner=corner,
        m2_ratio=float(value("m2_ratio")),
        instances={name: value("instances", name, whole=True) for name in DEVICES},
        ng=value("unit", "ng", whole=True),
        finger_um=float(value("unit", "finger_um")),
        length_um=float(value("unit", "length_um")),
        currents={name: float(value("currents_a", name)) for name in currents},
        pads=pads,
        cgs=float(value("input", "cgs", positive=False)),
        ci=float(value("input", "ci")),
        rb1=float(value("input", "rb1")),
        cc=float(value("output", "cc")),
        cout=float(value("output", "cout")),
        spirals=spirals,
        fold=fold,
    )
