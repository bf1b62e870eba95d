import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import bias as bias_cell
from . import design as design_record
from . import equations, operating, parameters, sizing, spice, spiral
from .kit import KitError
from .rst import list_table
from .sizing import CAP_FACTORS, CMIM_SERIES_OHM

KEYS = ("limits", "design", "bias", "supply_v", "pad", "cascode_bypass_pf", "working", "ratio", "power", "replica",
        "startup", "disabled", "candidates")
SECTIONS = {
    "working": ("least", "most"),
    "ratio": ("least", "most"),
    "power": ("row", "corner"),
    "replica": ("corner", "below_mv"),
    "startup": ("rise_us", "stop_us", "step_ns", "hold_us", "tolerance"),
    "disabled": ("corner", "limit_ua", "node_mv"),
}
PADS = ("kit", "junction", "design")

TWO_STAGE_BENCH = spice.BENCHES / "bias_two_stage.spice"
START_BENCH = spice.BENCHES / "bias_start.spice"
DISABLED_BENCH = spice.BENCHES / "bias_disabled.spice"
POINT_FIGURES = ("stage_1", "m2", "stage_2", "cell", "reference", "reference_v", "replica_v", "supply_v",
                 "saturation_v", "drain1_v", "drain2_v", "s21_real", "s21_imag", "z_real", "z_imag")
START_FIGURES = ("stage_1", "m2", "stage_2", "cell", "reference", "reference_v", "last_outside", "final_error_1",
                 "final_error_2", "final_error_3")
# the design's currents as the stages are named in the printout
STAGES = (("stage_1", "M1"), ("m2", "M2"), ("stage_2", "stage 2"))

COMMAND = "plumb-guard bias-study"
REFERENCE_OHM = 50.0
LABELS = {"vgs_r": "V_GS/R", "constant_gm": "constant-gm"}


Corner = operating.Corner


class BiasStudyError(Exception):
    pass


# inputs

@dataclass(frozen=True)
class Study:
    root: Path
    path: Path
    limits: Path
    design: Path
    bias: Path
    supply_v: float
    pad: str
    bypass_f: float
    least: float
    most: float
    ratio_least: float
    ratio_most: float
    power_row: str
    power_corner: str
    replica_corner: str
    replica_below_v: float
    rise_s: float
    stop_s: float
    step_s: float
    hold_s: float
    tolerance: float
    disabled_corner: str
    leakage_limit_a: float
    node_limit_v: float
    candidates: dict

    def shown(self, path):
        return parameters.shown(path, self.root)


def _number(value, where, positive=False, whole=False):
    return parameters.number(value, where, BiasStudyError, positive, whole)


def _section(data, name, path):
    return parameters.section(data, name, SECTIONS[name], path, BiasStudyError)


def _path(value, where, root):
    return parameters.path_in(value, where, root, BiasStudyError)


def _candidates(data, path):
    tables = data["candidates"]
    if not isinstance(tables, dict):
        raise BiasStudyError(f"{path}: [candidates] must be a table of {', '.join(bias_cell.REFERENCES)}")
    parameters.exactly(tables, bias_cell.REFERENCES, f"{path} [candidates]", BiasStudyError)
    found = {}
    for kind in bias_cell.REFERENCES:
        where = f"{path} [candidates.{kind}]"
        if not isinstance(tables[kind], dict):
            raise BiasStudyError(f"{where} must be a table")
        parameters.exactly(tables[kind], bias_cell.CANDIDATE_SECTIONS, where, BiasStudyError)
        try:
            found[kind] = bias_cell.reference(kind, tables[kind], where)
        except bias_cell.BiasError as error:
            raise BiasStudyError(f"{where}: {error}") from None
    return found


def _around_one(table, name, path):
    least = float(_number(table["least"], f"{path}: {name}.least", positive=True))
    most = float(_number(table["most"], f"{path}: {name}.most", positive=True))
    if not least < 1 < most:
        raise BiasStudyError(f"{path}: {name}.least must lie below 1 and {name}.most above it")
    return least, most


def _corner_name(value, where):
    if not isinstance(value, str) or not value:
        raise BiasStudyError(f"{where} must be a corner name")
    return value


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    data = parameters.read(path, KEYS, BiasStudyError)
    working, ratio, power, replica, startup, disabled = (
        _section(data, name, path) for name in ("working", "ratio", "power", "replica", "startup", "disabled"))

    if data["pad"] not in PADS:
        raise BiasStudyError(f"{path}: pad must be one of {', '.join(PADS)}, got {data['pad']!r}")
    least, most = _around_one(working, "working", path)
    ratio_least, ratio_most = _around_one(ratio, "ratio", path)
    if not (least <= ratio_least and ratio_most <= most):
        raise BiasStudyError(f"{path}: the ratio's limits must lie within those of the working state")
    if not isinstance(power["row"], str) or not power["row"]:
        raise BiasStudyError(f"{path}: power.row must name a spec row")
    tolerance = float(_number(startup["tolerance"], f"{path}: startup.tolerance", positive=True))
    if tolerance >= 1:
        raise BiasStudyError(f"{path}: startup.tolerance is a fraction of the current, got {tolerance:g}")
    rise, stop, hold = (_number(startup[key], f"{path}: startup.{key}", positive=True) * 1e-6
                        for key in ("rise_us", "stop_us", "hold_us"))
    if stop < rise + hold:
        raise BiasStudyError(f"{path}: startup.stop_us must leave hold_us after the supply's rise")
    _corner_name(disabled["corner"], f"{path}: disabled.corner")

    return Study(
        root=root, path=path,
        limits=_path(data["limits"], f"{path}: limits", root),
        design=_path(data["design"], f"{path}: design", root),
        bias=_path(data["bias"], f"{path}: bias", root),
        supply_v=float(_number(data["supply_v"], f"{path}: supply_v", positive=True)),
        pad=data["pad"],
        bypass_f=_number(data["cascode_bypass_pf"], f"{path}: cascode_bypass_pf", positive=True) * 1e-12,
        least=least, most=most,
        ratio_least=ratio_least, ratio_most=ratio_most,
        power_row=power["row"],
        power_corner=_corner_name(power["corner"], f"{path}: power.corner"),
        replica_corner=_corner_name(replica["corner"], f"{path}: replica.corner"),
        replica_below_v=_number(replica["below_mv"], f"{path}: replica.below_mv", positive=True) * 1e-3,
        rise_s=rise, stop_s=stop, hold_s=hold,
        step_s=_number(startup["step_ns"], f"{path}: startup.step_ns", positive=True) * 1e-9,
        tolerance=tolerance,
        disabled_corner=disabled["corner"],
        leakage_limit_a=_number(disabled["limit_ua"], f"{path}: disabled.limit_ua", positive=True) * 1e-6,
        node_limit_v=_number(disabled["node_mv"], f"{path}: disabled.node_mv", positive=True) * 1e-3,
        candidates=_candidates(data, path),
    )


def read_corners(path):
    """The limits file's corners, each with the resistor and capacitor corner it names (typ where none is)."""
    try:
        return operating.corners(path)
    except operating.OperatingError as error:
        raise BiasStudyError(str(error)) from None


@dataclass(frozen=True)
class PowerRow:
    name: str
    limit_w: float
    vdd: float


def power_row(path, name):
    """The max of the limits file's power row and the supply it is held at."""
    rows = [row for row in parameters.toml(path, "limits file", BiasStudyError).get("spec", [])
            if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise BiasStudyError(f"{path}: expected one spec row {name!r}, found {len(rows)}")
    row = rows[0]
    if row.get("unit") != "mW" or "max" not in row:
        raise BiasStudyError(f"{path}: spec row {name} must hold a max in mW")
    at = row.get("at")
    if not isinstance(at, dict) or "vdd" not in at:
        raise BiasStudyError(f"{path}: spec row {name} must name its supply as at = {{vdd = ...}}")
    return PowerRow(name, _number(row["max"], f"{path}: {name} max", positive=True) * 1e-3,
                    float(_number(at["vdd"], f"{path}: {name} at.vdd", positive=True)))


def load_design(path, view):
    """The sized design, which must fold stage 1 and whose pad must hold the study's view."""
    found = design_record.load(path, BiasStudyError)
    if found.topology != "folded":
        raise BiasStudyError(f"{path}: topology is {found.topology!r}, and the bias cell feeds the folded stage 1, "
                             f"M2's gate from BIAS1")
    found.pad(view, BiasStudyError)
    return found


def check_unit(cell, design, where):
    """The mirror's devices must be fingers of the sized unit of M1 and M3, or the ratio does not hold."""
    unit = cell.unit
    if (unit.finger_width_um, unit.length_um) != (design.finger_um, design.length_um):
        raise BiasStudyError(f"{where}: the mirror's finger is {unit.finger_width_um:g}/{unit.length_um:g} um and "
                             f"the sized unit of M1 and M3 has {design.finger_um:g}/{design.length_um:g} um fingers")


# decks

def _devices(prefix, drain, gate, source, count, design):
    return operating.instances(prefix, drain, gate, source, count, design.ng, design.finger_um, design.length_um)


def reference_current(cell):
    """The ngspice expression of the current through the reference's resistor: the sum over MN2's instances."""
    found = [element for element in bias_cell.elements(cell) if element.name == "MN2"]
    return " + ".join(f"@n.xbias.{name}.nsg13_lv_nmos[ids]" for name in bias_cell.instance_names(found[0]))


def _common(cell, design, corner, vdd, bypass_f):
    counts, fold = design.instances, design.fold
    header = fold.header
    return {"process": corner.process, "res": corner.res, "temp": repr(corner.temp), "vdd": repr(float(vdd)),
            "bias_cell": bias_cell.subcircuit(cell), "cell": cell.cell, "bypass": repr(bypass_f),
            "reference": reference_current(cell), "rb1": repr(design.rb1), "rb3": repr(design.rb1),
            "m1": _devices("m1_", "drain1", "gate1", "source1", counts["M1"], design),
            "m2": _devices("m2_", "drain2", "gate2", "source2", counts["M2"], design),
            "stage_2": _devices("m3_", "middle3", "gate3", "0", counts["M3"], design) + "\n"
                       + _devices("m4_", "drain4", "casc2", "middle3", counts["M4"], design),
            "header_w": f"{header.width_um!r}u", "header_l": f"{header.length_um!r}u", "header_ng": header.fingers,
            "feed": repr(fold.feed_ohm), "feed_c": repr(fold.feed_bypass), "rb2": repr(fold.rb2),
            "cb2": repr(fold.gate2_bypass)}


def two_stage_deck(cell, design, view, corner, vdd, bypass_f):
    """Both stages between 50 ohm ports as the sizing simulates them, biased by the cell; RB3 takes RB1's value,
    as the top level draws it, and the feed's header is on with its gate at 0 V."""
    caps = CAP_FACTORS[corner.cap]
    pad = design.pad(view, BiasStudyError)
    values = {**_common(cell, design, corner, vdd, bypass_f), "spiral_model": spiral.MODEL_PATH,
              "c1": repr(pad.c1), "r1": repr(1 / pad.g1) if pad.g1 > 0 else "1e15",
              "r_cmim": repr(CMIM_SERIES_OHM), "ci": repr(design.ci * caps), "cgs": repr(max(design.cgs * caps, 1e-18)),
              "cf": repr(design.fold.cf * caps), "cc": repr(design.cc * caps), "cout": repr(design.cout * caps),
              "frequency": repr(design.frequency)}
    for name, shape in design.spirals.items():
        values.update(spiral.deck_values(name, shape))
    return _filled(TWO_STAGE_BENCH, values)


def start_deck(cell, design, corner, bypass_f, study):
    values = {**_common(cell, design, corner, corner.vdd, bypass_f), "rise": repr(study.rise_s),
              "stop": repr(study.stop_s), "step": repr(study.step_s), "tolerance": repr(study.tolerance)}
    for name in ("LS", "Lf1", "Lf2", "LD1", "LD2"):
        shape = design.spirals[name]
        try:
            model = spiral.model(shape.w, shape.s, shape.d, shape.turns)
        except spiral.SpiralError as error:
            raise BiasStudyError(f"spiral {name} of the design: {error}") from None
        values[f"{name.lower()}_ohm"] = repr(model.dc_resistance)
    return _filled(START_BENCH, values)


def node_name(net):
    return f"node_{net.lower()}"


def disabled_nodes(cell):
    """Every net that EN low must hold at VSS, with the vector ngspice reads it from."""
    nodes = {net: f"v(xbias.{net.lower()})" for net in bias_cell.internal_nets(cell)}
    nodes.update({net: f"v({net.lower()})" for net in ("BIAS1", "BIAS3", "CASC2")})
    return nodes


def disabled_deck(cell, corner):
    lines = [f"let {node_name(net)} = {vector}\nprint {node_name(net)}" for net, vector in disabled_nodes(cell).items()]
    return _filled(DISABLED_BENCH, {"process": corner.process, "res": corner.res, "temp": repr(corner.temp),
                                    "vdd": repr(corner.vdd), "bias_cell": bias_cell.subcircuit(cell),
                                    "cell": cell.cell, "nodes": "\n".join(lines)})


def _filled(bench, values):
    if not bench.is_file():
        raise BiasStudyError(f"testbench {bench} does not exist")
    try:
        return spice.fill(bench.read_text(), values)
    except spice.SpiceError as error:
        raise BiasStudyError(f"{bench.name}: {error}") from None


# runs

class Runner(spice.Runner):
    """ngspice runs of one study, counted."""

    error = BiasStudyError


@dataclass(frozen=True)
class Point:
    candidate: str
    corner: str
    vdd: float
    stage_1_a: float
    m2_a: float
    stage_2_a: float
    cell_a: float
    reference_a: float
    reference_v: float
    replica_v: float
    supply_v: float
    saturation_v: float
    drain1_v: float
    drain2_v: float
    s21_db: float
    s11_db: float
    run: str

    @property
    def power_w(self):
        return self.vdd * (self.stage_1_a + self.m2_a + self.stage_2_a + self.cell_a)

    @property
    def headroom_v(self):
        """What MP3 has across it beyond its saturation voltage."""
        return self.supply_v - self.replica_v - self.saturation_v

    @property
    def below_v(self):
        """How far the replica's drain sits below VDD less MP3's saturation voltage."""
        return self.vdd - self.saturation_v - self.replica_v

    def ratio(self, design, stage):
        return getattr(self, f"{stage}_a") / design.currents[stage]


def point(runner, cell, design, view, corner, vdd, bypass_f, name):
    found = runner.run(two_stage_deck(cell, design, view, corner, vdd, bypass_f), POINT_FIGURES, name)
    impedance = complex(found["z_real"], found["z_imag"])
    return Point(cell.reference.kind, corner.name, float(vdd), found["stage_1"], found["m2"], found["stage_2"],
                 found["cell"], found["reference"], found["reference_v"], found["replica_v"], found["supply_v"],
                 found["saturation_v"], found["drain1_v"], found["drain2_v"],
                 sizing.db(complex(found["s21_real"], found["s21_imag"])),
                 float(equations.reflection_db(impedance, REFERENCE_OHM)), name)


def _where(item):
    return f"{LABELS[item.candidate]} at {item.corner} ({item.vdd:g} V)"


def ratio_problems(item, design, study):
    """Every stage whose current lies outside the study's fractions of the design's."""
    problems = []
    for stage, label in STAGES:
        ratio = item.ratio(design, stage)
        if not study.ratio_least <= ratio <= study.ratio_most:
            problems.append(f"{_where(item)}: {label} draws {getattr(item, f'{stage}_a') * 1e3:.3f} mA, "
                            f"{ratio:.3f} of the design's {design.currents[stage] * 1e3:.3f} mA, outside "
                            f"{study.ratio_least:g} to {study.ratio_most:g}")
    return problems


def replica_problems(item, study, corner_vdd):
    """MP3 out of saturation at any point, and at the replica's corner on its own supply, corner_vdd, a drain
    further below VDD less MP3's saturation voltage than allowed."""
    problems = []
    if item.headroom_v < 0:
        problems.append(f"{_where(item)}: the replica's drain at {item.replica_v:.3f} V leaves MP3 "
                        f"{-item.headroom_v * 1e3:.1f} mV short of its {item.saturation_v * 1e3:.0f} mV saturation "
                        f"voltage")
    own = item.corner == study.replica_corner and item.vdd == corner_vdd
    if own and item.below_v > study.replica_below_v:
        problems.append(f"{_where(item)}: the replica's drain at {item.replica_v:.3f} V sits "
                        f"{item.below_v * 1e3:.1f} mV below VDD less MP3's saturation voltage, past the "
                        f"{study.replica_below_v * 1e3:g} mV allowed")
    return problems


def power_problems(points, row):
    return [f"{_where(item)}: power {item.power_w * 1e3:.2f} mW, above the {row.name} row's {row.limit_w * 1e3:g} mW"
            for item in points if item.vdd == row.vdd and item.power_w > row.limit_w]


def extremes(points, design, stage):
    """The points of lowest and of highest ratio of one stage; a tie goes to the earlier corner name."""
    if not points:
        raise BiasStudyError("no operating point to rank")
    order = sorted(points, key=lambda item: (item.corner, item.vdd, item.candidate))
    return (min(order, key=lambda item: item.ratio(design, stage)),
            max(order, key=lambda item: item.ratio(design, stage)))


def power_point(points, row, corner):
    """The point of the power row's supply at corner, of the chosen candidate's list."""
    found = [item for item in points if item.corner == corner and item.vdd == row.vdd]
    if len(found) != 1:
        raise BiasStudyError(f"the power row needs one point at {corner} and {row.vdd:g} V, found {len(found)}")
    return found[0]


@dataclass(frozen=True)
class Start:
    candidate: str
    corner: str
    vdd: float
    stage_1_a: float
    m2_a: float
    stage_2_a: float
    cell_a: float
    reference_a: float
    reference_v: float
    last_outside_s: float
    final_error: float
    run: str


def start(runner, cell, design, corner, study, name):
    found = runner.run(start_deck(cell, design, corner, study.bypass_f, study), START_FIGURES, name)
    return Start(cell.reference.kind, corner.name, corner.vdd, found["stage_1"], found["m2"], found["stage_2"],
                 found["cell"], found["reference"], found["reference_v"], found["last_outside"],
                 max(found["final_error_1"], found["final_error_2"], found["final_error_3"]), name)


def start_problem(item, design, study):
    """Why a start-up did not reach the working state, or None when it did."""
    where = _where(item)
    for stage, label in STAGES:
        ratio = getattr(item, f"{stage}_a") / design.currents[stage]
        if not study.least <= ratio <= study.most:
            return (f"{where}: the operating point's {label} current is {ratio:.2f} of the sized current, outside "
                    f"{study.least:g} to {study.most:g}, so it is no working state")
    if item.final_error > study.tolerance:
        return (f"{where}: the start-up ends {item.final_error * 100:.1f} % from the operating point's stage currents, "
                f"past the {study.tolerance * 100:g} % allowed")
    if item.last_outside_s > study.stop_s - study.hold_s:
        return (f"{where}: the stage currents are outside {study.tolerance * 100:g} % of the operating point at "
                f"{item.last_outside_s * 1e6:.2f} us, later than {(study.stop_s - study.hold_s) * 1e6:g} us, so the "
                f"start-up is not shown to settle")
    return None


@dataclass(frozen=True)
class Disabled:
    candidate: str
    corner: str
    leakage_a: float
    enb_low_v: float
    nodes: dict
    run: str


def disabled(runner, cell, corner, name):
    nodes = disabled_nodes(cell)
    found = runner.run(disabled_deck(cell, corner), ("leakage", "enb_low", *(node_name(net) for net in nodes)), name)
    return Disabled(cell.reference.kind, corner.name, found["leakage"], found["enb_low"],
                    {net: found[node_name(net)] for net in nodes}, name)


def disabled_problems(item, study):
    problems = []
    where = f"{LABELS[item.candidate]} with EN low at {item.corner}"
    if item.leakage_a > study.leakage_limit_a:
        problems.append(f"{where}: the cell draws {item.leakage_a * 1e9:.1f} nA, past the "
                        f"{study.leakage_limit_a * 1e9:g} nA allowed")
    high = {net: value for net, value in item.nodes.items() if abs(value) > study.node_limit_v}
    if high:
        problems.append(f"{where}: " + ", ".join(f"{net} sits at {value * 1e3:.1f} mV" for net, value in high.items())
                        + f", above the {study.node_limit_v * 1e3:g} mV allowed")
    if abs(item.enb_low_v) > study.node_limit_v:
        problems.append(f"{where}: ENB sits {item.enb_low_v * 1e3:.1f} mV from VDD, past the "
                        f"{study.node_limit_v * 1e3:g} mV allowed, so the header of lna_a's feed is not held off")
    return problems


# the choice

@dataclass(frozen=True)
class Spread:
    candidate: str
    power_low_w: float
    power_high_w: float
    s21_low_db: float
    s21_high_db: float

    @property
    def power_w(self):
        return self.power_high_w - self.power_low_w

    @property
    def s21_db(self):
        return self.s21_high_db - self.s21_low_db

    @property
    def figure(self):
        """Relative spread of power plus that of the voltage gain, both as ratios of highest to lowest less one."""
        return (self.power_high_w / self.power_low_w - 1) + (10 ** (self.s21_db / 20) - 1)


def spread(candidate, points, corners, supply_v):
    found = [item for item in points if item.candidate == candidate and item.vdd == supply_v]
    names = sorted(item.corner for item in found)
    if names != sorted(corners):
        raise BiasStudyError(f"{LABELS[candidate]} has points at {', '.join(names) or 'no corner'} at {supply_v:g} V, "
                             f"and the spread needs {', '.join(sorted(corners))}")
    powers = [item.power_w for item in found]
    gains = [item.s21_db for item in found]
    if not all(math.isfinite(value) and value > 0 for value in powers) or not all(map(math.isfinite, gains)):
        raise BiasStudyError(f"{LABELS[candidate]} has a power or S21 that is not a finite figure")
    return Spread(candidate, min(powers), max(powers), min(gains), max(gains))


def pick(spreads):
    """The candidate of the smaller spread figure, with the reason; equal figures leave the choice undecided,
    which fails."""
    if len(spreads) != 2:
        raise BiasStudyError(f"the choice is between two candidates, got {len(spreads)}")
    first, second = sorted(spreads, key=lambda item: item.figure)
    if not first.figure < second.figure:
        raise BiasStudyError(f"{LABELS[first.candidate]} and {LABELS[second.candidate]} spread alike "
                             f"({first.figure:.4f}), so the study cannot choose")
    power = "smaller" if first.power_w < second.power_w else "larger"
    gain = "smaller" if first.s21_db < second.s21_db else "larger"
    reason = (f"{LABELS[first.candidate]} spreads {first.power_w * 1e3:.2f} mW in power and {first.s21_db:.2f} dB in "
              f"S21 over the corners, against {second.power_w * 1e3:.2f} mW and {second.s21_db:.2f} dB for "
              f"{LABELS[second.candidate]}. It is {power} in power and {gain} in S21, and its sum of both relative "
              f"spreads is {first.figure:.3f} against {second.figure:.3f}")
    return first, reason


# the study

@dataclass
class Result:
    study: Study
    cell: object
    design: design_record.Design
    corners: list
    points: list
    spreads: list
    chosen: Spread
    reason: str
    starts: list
    disabled: list
    row: PowerRow
    runs: int
    generated: str

    def chosen_points(self):
        return [item for item in self.points if item.candidate == self.chosen.candidate]

    def start_problems(self):
        return [problem for problem in (start_problem(item, self.design, self.study) for item in self.starts)
                if problem]

    def problems(self):
        study = self.study
        found = []
        if self.cell.reference.kind != self.chosen.candidate:
            found.append(f"{study.shown(study.bias)} names the {LABELS[self.cell.reference.kind]} reference, and the "
                         f"study chooses {LABELS[self.chosen.candidate]}; set reference = \"{self.chosen.candidate}\" "
                         f"and its [nmos] and [resistor] from {study.shown(study.path)}")
        elif self.cell.reference != study.candidates[self.chosen.candidate]:
            found.append(f"{study.shown(study.bias)} names {LABELS[self.chosen.candidate]}, but its [nmos] or "
                         f"[resistor] differ from [candidates.{self.chosen.candidate}] of {study.shown(study.path)}")
        chosen = self.chosen_points()
        own = {corner.name: corner.vdd for corner in self.corners}.get(study.replica_corner)
        for item in chosen:
            found += ratio_problems(item, self.design, study)
            found += replica_problems(item, study, own)
        found += power_problems(chosen, self.row)
        found += self.start_problems()
        for item in self.disabled:
            found += disabled_problems(item, study)
        return found


def _corner(corners, name, where):
    found = [corner for corner in corners if corner.name == name]
    if len(found) != 1:
        raise BiasStudyError(f"{where} names the corner {name!r}, which the limits file does not have")
    return found[0]


def run(spec, output, workers, timeout_s, kit="ihp-sg13g2", generated=None):
    study = load(spec)
    generated = generated or f"{COMMAND} {spec} --output {output}"
    corners = read_corners(study.limits)
    leakage_corner = _corner(corners, study.disabled_corner, f"{study.path}: disabled.corner")
    _corner(corners, study.power_corner, f"{study.path}: power.corner")
    _corner(corners, study.replica_corner, f"{study.path}: replica.corner")
    row = power_row(study.limits, study.power_row)
    try:
        specified = bias_cell.load(study.bias)
    except (bias_cell.BiasError, KitError) as error:
        raise BiasStudyError(str(error)) from None
    design = load_design(study.design, study.pad)
    check_unit(specified, design, study.shown(study.bias))
    cells = {kind: specified.with_reference(reference) for kind, reference in study.candidates.items()}
    runner = Runner(Path(output) / "runs", timeout_s, kit)

    tasks = []
    for kind, cell in cells.items():
        for corner in corners:
            for vdd in sorted({study.supply_v, row.vdd, corner.vdd}):
                tasks.append((point, runner, cell, design, study.pad, corner, vdd, study.bypass_f,
                              f"point-{kind}-{corner.name}-{vdd:g}v"))
        tasks += [(start, runner, cell, design, corner, study, f"start-{kind}-{corner.name}") for corner in corners]
        tasks.append((disabled, runner, cell, leakage_corner, f"disabled-{kind}"))
    found = spice.spread(workers, tasks)
    points = [item for item in found if isinstance(item, Point)]
    starts = [item for item in found if isinstance(item, Start)]
    off = [item for item in found if isinstance(item, Disabled)]

    names = [corner.name for corner in corners]
    spreads = [spread(kind, points, names, study.supply_v) for kind in cells]
    chosen, reason = pick(spreads)
    result = Result(study, specified, design, corners, points, spreads, chosen, reason, starts, off, row, runner.runs,
                    generated)
    power_point(result.chosen_points(), row, study.power_corner)
    return result


# output

def _note(result):
    study = result.study
    return (f"generated by {result.generated}; edit {study.shown(study.path)} or {study.shown(study.bias)}, "
            f"not this file")


def _current(stage, design):
    return lambda item: f"{getattr(item, f'{stage}_a') * 1e3:.3f} ({item.ratio(design, stage):.3f})"


def table_rst(result):
    study, design = result.study, result.design
    chosen = result.chosen.candidate
    currents = ", ".join(f"{label} {design.currents[stage] * 1e3:.3f} mA" for stage, label in STAGES)
    columns = [
        ("Reference", lambda item: LABELS[item.candidate]),
        ("Corner", lambda item: item.corner),
        ("VDD (V)", lambda item: f"{item.vdd:.2f}"),
        *[(f"{label} (mA and ratio)", _current(stage, design)) for stage, label in STAGES],
        ("Bias cell (mA)", lambda item: f"{item.cell_a * 1e3:.3f}"),
        ("Reference (uA)", lambda item: f"{item.reference_a * 1e6:.1f}"),
        ("Power (mW)", lambda item: f"{item.power_w * 1e3:.2f}"),
        ("S21 (dB)", lambda item: f"{item.s21_db:.2f}"),
        ("S11 (dB)", lambda item: f"{item.s11_db:.1f}"),
    ]
    text = list_table(_note(result), columns, result.points)
    text += (f"\nEach row is one operating point and one AC analysis of both stages as sized, between 50 ohm ports, "
             f"with the gates of M1 and M3 fed from BIAS1 and BIAS3 through RB1 and RB3, M2's gate from BIAS1 through "
             f"RB2 with CB2, and M4's gate from CASC2 with {study.bypass_f * 1e12:g} pF to VSS. M1's feed is "
             f"{design.fold.feed_ohm:g} ohm in series with the header, whose gate is at 0 V. The ratio is each "
             f"current over the design's ({currents}), and each must lie within {study.ratio_least:g} to "
             f"{study.ratio_most:g}. Power counts both stages and the bias cell, and the {result.row.name} row allows "
             f"{result.row.limit_w * 1e3:g} mW at {result.row.vdd:g} V. The reference's current is that of its "
             f"resistor. Every corner is run at {study.supply_v:g} V and at its own supply.\n\n")

    columns = [
        ("Reference", lambda item: LABELS[item.candidate]),
        ("Corner", lambda item: item.corner),
        ("VDD (V)", lambda item: f"{item.vdd:.2f}"),
        ("Replica drain (V)", lambda item: f"{item.replica_v:.3f}"),
        ("MP3 saturation (mV)", lambda item: f"{item.saturation_v * 1e3:.0f}"),
        ("Below VDD less saturation (mV)", lambda item: f"{item.below_v * 1e3:.0f}"),
        ("MP3 headroom (mV)", lambda item: f"{item.headroom_v * 1e3:.0f}"),
        ("M1 drain (V)", lambda item: f"{item.drain1_v:.3f}"),
        ("M2 drain (V)", lambda item: f"{item.drain2_v:.3f}"),
    ]
    text += list_table("the replica's drain beside the fold's drains", columns, result.points)
    text += (f"\nThe replica MBD's drain is held up by MF. MP3's saturation voltage is the model's vdss at the "
             f"point. The headroom is MP3's source-drain voltage less that saturation voltage, and it must not be "
             f"negative. At {study.replica_corner} on its own supply the replica's drain may sit at most "
             f"{study.replica_below_v * 1e3:g} mV below VDD less MP3's saturation voltage.\n\n")

    columns = [
        ("Reference", lambda item: LABELS[item.candidate]),
        ("Power (mW)", lambda item: f"{item.power_low_w * 1e3:.2f} to {item.power_high_w * 1e3:.2f}"),
        ("S21 (dB)", lambda item: f"{item.s21_low_db:.2f} to {item.s21_high_db:.2f}"),
        ("Relative spread", lambda item: f"{item.figure:.3f}"),
        ("Chosen", lambda item: "yes" if item.candidate == chosen else "no"),
    ]
    text += list_table(f"spread over the corners at {study.supply_v:g} V", columns, result.spreads)
    text += (f"\nThe relative spread is the ratio of highest to lowest power less one plus the same for the voltage "
             f"gain, the magnitude of S21. The candidate of the smaller figure is chosen. {result.reason}.\n\n")

    columns = [
        ("Reference", lambda item: LABELS[item.candidate]),
        ("Corner", lambda item: item.corner),
        ("VDD (V)", lambda item: f"{item.vdd:.2f}"),
        (f"Within {study.tolerance * 100:g} % from (us)", lambda item: f"{item.last_outside_s * 1e6:.2f}"),
        ("Error at the end (%)", lambda item: f"{item.final_error * 100:.2f}"),
    ]
    text += list_table("start-up from every node at 0 V", columns, result.starts)
    text += (f"\nVDD rises from 0 V to the corner's supply in {study.rise_s * 1e6:g} us with EN tied to it and every "
             f"node at 0 V, and the run lasts {study.stop_s * 1e6:g} us. The time given is the last at which the "
             f"current of M1, M2 or stage 2 lies outside {study.tolerance * 100:g} % of the corner's operating point. "
             f"M2's gate charges through RB2 into CB2, and the spirals are resistors of their DC resistance here.\n\n")

    columns = [
        ("Reference", lambda item: LABELS[item.candidate]),
        (f"Supply current at {study.disabled_corner} (nA)", lambda item: f"{item.leakage_a * 1e9:.1f}"),
        ("Highest pulled-down node (mV)", lambda item: f"{max(map(abs, item.nodes.values())) * 1e3:.2f}"),
        ("ENB below VDD (mV)", lambda item: f"{item.enb_low_v * 1e3:.2f}"),
    ]
    text += list_table("the cell alone with EN low", columns, result.disabled)
    return text


def summary(result):
    design, row = result.design, result.row
    lines = []
    for item in result.points:
        currents = ", ".join(f"{label} {getattr(item, f'{stage}_a') * 1e3:.3f} mA ({item.ratio(design, stage):.3f})"
                             for stage, label in STAGES)
        lines.append(f"{LABELS[item.candidate]} at {item.corner}, {item.vdd:g} V: {currents}, bias cell "
                     f"{item.cell_a * 1e3:.3f} mA, power {item.power_w * 1e3:.2f} mW, S21 {item.s21_db:.2f} dB, "
                     f"S11 {item.s11_db:.1f} dB; replica drain {item.replica_v:.3f} V ({item.below_v * 1e3:.0f} mV "
                     f"below VDD less MP3's {item.saturation_v * 1e3:.0f} mV), M1 and M2 drains {item.drain1_v:.3f} "
                     f"and {item.drain2_v:.3f} V")
    for item in result.spreads:
        lines.append(f"{LABELS[item.candidate]} over the corners at {result.study.supply_v:g} V: power "
                     f"{item.power_low_w * 1e3:.2f} to {item.power_high_w * 1e3:.2f} mW, S21 {item.s21_low_db:.2f} to "
                     f"{item.s21_high_db:.2f} dB, relative spread {item.figure:.3f}")
    lines.append(f"chosen: {LABELS[result.chosen.candidate]}; {result.reason}")
    chosen = result.chosen_points()
    for stage, label in STAGES:
        low, high = extremes(chosen, design, stage)
        lines.append(f"{label} of {LABELS[result.chosen.candidate]}: ratio {low.ratio(design, stage):.3f} at least "
                     f"({low.corner}, {low.vdd:g} V) and {high.ratio(design, stage):.3f} at most ({high.corner}, "
                     f"{high.vdd:g} V)")
    item = power_point(chosen, row, result.study.power_corner)
    lines.append(f"{row.name} at {item.corner}, {row.vdd:g} V: {item.power_w * 1e3:.2f} mW against "
                 f"{row.limit_w * 1e3:g} mW")
    for item in result.starts:
        lines.append(f"start-up of {LABELS[item.candidate]} at {item.corner} ({item.vdd:g} V): stage currents within "
                     f"{result.study.tolerance * 100:g} % from {item.last_outside_s * 1e6:.2f} us, "
                     f"{item.final_error * 100:.2f} % off at the end")
    for item in result.disabled:
        high = max(item.nodes, key=lambda net: abs(item.nodes[net]))
        lines.append(f"EN low at {item.corner}: {LABELS[item.candidate]} draws {item.leakage_a * 1e9:.1f} nA, highest "
                     f"node {high} at {item.nodes[high] * 1e3:.2f} mV, ENB {item.enb_low_v * 1e3:.2f} mV below VDD")
    return lines


def record(result):
    design = result.design
    return {
        "generated": result.generated,
        "runs": result.runs,
        "corners": [asdict(corner) for corner in result.corners],
        "supply_v": result.study.supply_v,
        "design_currents_a": design.currents,
        "power_row": asdict(result.row),
        "points": [{**asdict(item), "power_w": item.power_w, "headroom_v": item.headroom_v, "below_v": item.below_v,
                    "ratios": {stage: item.ratio(design, stage) for stage, _ in STAGES}} for item in result.points],
        "spreads": [{**asdict(item), "power_w": item.power_w, "s21_db": item.s21_db, "figure": item.figure}
                    for item in result.spreads],
        "chosen": result.chosen.candidate,
        "reason": result.reason,
        "specified": result.cell.reference.kind,
        "starts": [asdict(item) for item in result.starts],
        "disabled": [asdict(item) for item in result.disabled],
        "problems": result.problems(),
    }


def save(result, output):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "table.rst").write_text(table_rst(result))
    (output / "study.json").write_text(json.dumps(record(result), indent=1, allow_nan=False) + "\n")
