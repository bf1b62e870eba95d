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

KEYS = ("limits", "design", "bias", "supply_v", "pad", "cascode_bypass_pf", "working", "startup", "disabled",
        "candidates")
SECTIONS = {
    "working": ("least", "most"),
    "startup": ("rise_us", "stop_us", "step_ns", "hold_us", "tolerance"),
    "disabled": ("corner", "limit_ua", "node_mv"),
}
PADS = ("kit", "junction", "design")

TWO_STAGE_BENCH = spice.BENCHES / "bias_two_stage.spice"
START_BENCH = spice.BENCHES / "bias_start.spice"
DISABLED_BENCH = spice.BENCHES / "bias_disabled.spice"
POINT_FIGURES = ("stage_1", "stage_2", "cell", "reference", "reference_v", "mirror_v", "middle_v", "s21_real",
                 "s21_imag", "z_real", "z_imag")
START_FIGURES = ("stage_1", "stage_2", "cell", "reference", "reference_v", "last_outside", "final_error_1",
                 "final_error_2")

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


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    data = parameters.read(path, KEYS, BiasStudyError)
    working, startup, disabled = (_section(data, name, path) for name in ("working", "startup", "disabled"))

    if data["pad"] not in PADS:
        raise BiasStudyError(f"{path}: pad must be one of {', '.join(PADS)}, got {data['pad']!r}")
    least = float(_number(working["least"], f"{path}: working.least", positive=True))
    most = float(_number(working["most"], f"{path}: working.most", positive=True))
    if not least < 1 < most:
        raise BiasStudyError(f"{path}: working.least must lie below 1 and working.most above it")
    tolerance = float(_number(startup["tolerance"], f"{path}: startup.tolerance", positive=True))
    if tolerance >= 1:
        raise BiasStudyError(f"{path}: startup.tolerance is a fraction of the current, got {tolerance:g}")
    rise, stop, hold = (_number(startup[key], f"{path}: startup.{key}", positive=True) * 1e-6
                        for key in ("rise_us", "stop_us", "hold_us"))
    if stop < rise + hold:
        raise BiasStudyError(f"{path}: startup.stop_us must leave hold_us after the supply's rise")
    if not isinstance(disabled["corner"], str) or not disabled["corner"]:
        raise BiasStudyError(f"{path}: disabled.corner must be a corner name")

    return Study(
        root=root, path=path,
        limits=_path(data["limits"], f"{path}: limits", root),
        design=_path(data["design"], f"{path}: design", root),
        bias=_path(data["bias"], f"{path}: bias", root),
        supply_v=float(_number(data["supply_v"], f"{path}: supply_v", positive=True)),
        pad=data["pad"],
        bypass_f=_number(data["cascode_bypass_pf"], f"{path}: cascode_bypass_pf", positive=True) * 1e-12,
        least=least, most=most,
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


def load_design(path, view):
    """The sized design, whose pad must hold the study's view."""
    found = design_record.load(path, BiasStudyError)
    found.pad(view, BiasStudyError)
    return found


def check_unit(cell, design, where):
    """The mirror's unit must be the sized unit of M1 and M3, or the ratio does not hold."""
    unit = cell.unit
    if (unit.fingers, unit.finger_width_um, unit.length_um) != (design.ng, design.finger_um, design.length_um):
        raise BiasStudyError(f"{where}: the mirror's unit is {unit.fingers} x {unit.finger_width_um:g}/"
                             f"{unit.length_um:g} um and the sized unit of M1 and M3 is {design.ng} x "
                             f"{design.finger_um:g}/{design.length_um:g} um")


# decks

def _stacks(design):
    unit = (design.ng, design.finger_um, design.length_um)
    counts = design.instances
    return (operating.instances("m1_", "middle1", "gate1", "source1", counts["M1"], *unit) + "\n"
            + operating.instances("m2_", "drain2", "casc1", "middle1", counts["M2"], *unit),
            operating.instances("m3_", "middle3", "gate3", "0", counts["M3"], *unit) + "\n"
            + operating.instances("m4_", "drain4", "casc2", "middle3", counts["M4"], *unit))


def reference_current(cell):
    """The ngspice expression of the current through the reference's resistor: the sum over MN2's instances."""
    found = [element for element in bias_cell.elements(cell) if element.name == "MN2"]
    return " + ".join(f"@n.xbias.{name}.nsg13_lv_nmos[ids]" for name in bias_cell.instance_names(found[0]))


def _common(cell, design, corner, vdd, bypass_f):
    stage_1, stage_2 = _stacks(design)
    return {"process": corner.process, "res": corner.res, "temp": repr(corner.temp), "vdd": repr(float(vdd)),
            "bias_cell": bias_cell.subcircuit(cell), "cell": cell.cell, "bypass": repr(bypass_f),
            "reference": reference_current(cell),
            "rb1": repr(design.rb1), "rb3": repr(design.rb1), "stage_1": stage_1, "stage_2": stage_2}


def two_stage_deck(cell, design, view, corner, vdd, bypass_f):
    """Both stages between 50 ohm ports as the sizing simulates them, biased by the cell; RB3 takes RB1's value,
    as the top level draws it."""
    caps = CAP_FACTORS[corner.cap]
    pad = design.pad(view, BiasStudyError)
    values = {**_common(cell, design, corner, vdd, bypass_f), "spiral_model": spiral.MODEL_PATH,
              "c1": repr(pad.c1), "r1": repr(1 / pad.g1) if pad.g1 > 0 else "1e15",
              "r_cmim": repr(CMIM_SERIES_OHM), "ci": repr(design.ci * caps), "cgs": repr(max(design.cgs * caps, 1e-18)),
              "cc": repr(design.cc * caps), "cout": repr(design.cout * caps), "frequency": repr(design.frequency)}
    for name, shape in design.spirals.items():
        values.update(spiral.deck_values(name, shape))
    return _filled(TWO_STAGE_BENCH, values)


def start_deck(cell, design, corner, bypass_f, study):
    values = {**_common(cell, design, corner, corner.vdd, bypass_f), "rise": repr(study.rise_s),
              "stop": repr(study.stop_s), "step": repr(study.step_s), "tolerance": repr(study.tolerance)}
    for name in ("LS", "LD1", "LD2"):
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
    nodes.update({net: f"v({net.lower()})" for net in ("BIAS1", "BIAS3", "CASC1", "CASC2")})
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
    stage_2_a: float
    cell_a: float
    reference_a: float
    reference_v: float
    mirror_v: float
    middle_v: float
    s21_db: float
    s11_db: float
    run: str

    @property
    def power_w(self):
        return self.vdd * (self.stage_1_a + self.stage_2_a + self.cell_a)


def point(runner, cell, design, view, corner, vdd, bypass_f, name):
    found = runner.run(two_stage_deck(cell, design, view, corner, vdd, bypass_f), POINT_FIGURES, name)
    impedance = complex(found["z_real"], found["z_imag"])
    return Point(cell.reference.kind, corner.name, float(vdd), found["stage_1"], found["stage_2"], found["cell"],
                 found["reference"], found["reference_v"], found["mirror_v"], found["middle_v"],
                 sizing.db(complex(found["s21_real"], found["s21_imag"])),
                 float(equations.reflection_db(impedance, REFERENCE_OHM)), name)


@dataclass(frozen=True)
class Start:
    candidate: str
    corner: str
    vdd: float
    stage_1_a: float
    stage_2_a: float
    cell_a: float
    reference_a: float
    reference_v: float
    last_outside_s: float
    final_error: float
    run: str


def start(runner, cell, design, corner, study, name):
    found = runner.run(start_deck(cell, design, corner, study.bypass_f, study), START_FIGURES, name)
    return Start(cell.reference.kind, corner.name, corner.vdd, found["stage_1"], found["stage_2"], found["cell"],
                 found["reference"], found["reference_v"], found["last_outside"],
                 max(found["final_error_1"], found["final_error_2"]), name)


def start_problem(item, design, study):
    """Why a start-up did not reach the working state, or None when it did."""
    where = f"{LABELS[item.candidate]} at {item.corner} ({item.vdd:g} V)"
    for stage in ("stage_1", "stage_2"):
        ratio = getattr(item, f"{stage}_a") / design.currents[stage]
        if not study.least <= ratio <= study.most:
            return (f"{where}: the operating point's {stage.replace('_', ' ')} current is {ratio:.2f} of the sized "
                    f"current, outside {study.least:g} to {study.most:g}, so it is no working state")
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
    nodes: dict
    run: str


def disabled(runner, cell, corner, name):
    nodes = disabled_nodes(cell)
    found = runner.run(disabled_deck(cell, corner), ("leakage", *(node_name(net) for net in nodes)), name)
    return Disabled(cell.reference.kind, corner.name, found["leakage"],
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
    runs: int
    generated: str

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
            for vdd in sorted({study.supply_v, corner.vdd}):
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
    return Result(study, specified, design, corners, points, spreads, chosen, reason, starts, off, runner.runs, generated)


# output

def _note(result):
    study = result.study
    return (f"generated by {result.generated}; edit {study.shown(study.path)} or {study.shown(study.bias)}, "
            f"not this file")


def table_rst(result):
    study = result.study
    chosen = result.chosen.candidate
    columns = [
        ("Reference", lambda item: LABELS[item.candidate]),
        ("Corner", lambda item: item.corner),
        ("VDD (V)", lambda item: f"{item.vdd:.2f}"),
        ("Stage 1 (mA)", lambda item: f"{item.stage_1_a * 1e3:.3f}"),
        ("Stage 2 (mA)", lambda item: f"{item.stage_2_a * 1e3:.3f}"),
        ("Bias cell (mA)", lambda item: f"{item.cell_a * 1e3:.3f}"),
        ("Reference (uA)", lambda item: f"{item.reference_a * 1e6:.1f}"),
        ("Drain of MBD and M1 (V)", lambda item: f"{item.mirror_v:.3f} and {item.middle_v:.3f}"),
        ("Power (mW)", lambda item: f"{item.power_w * 1e3:.2f}"),
        ("S21 (dB)", lambda item: f"{item.s21_db:.2f}"),
        ("S11 (dB)", lambda item: f"{item.s11_db:.1f}"),
    ]
    text = list_table(_note(result), columns, result.points)
    text += (f"\nEach row is one operating point and one AC analysis of both stages as sized, between 50 ohm ports, "
             f"with the gates of M1 and M3 fed from BIAS1 and BIAS3 through RB1 and RB3 and the cascode gates from "
             f"CASC1 and CASC2 with {study.bypass_f * 1e12:g} pF to VSS. Power counts both stages and the bias cell. "
             f"The reference's current is that of its resistor, and the mirror's diode MBD sits under a copy of M2, so its drain "
             f"follows that of M1. Every corner is run at {study.supply_v:g} V and at its own supply.\n\n")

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
             f"node at 0 V, and the run lasts {study.stop_s * 1e6:g} us. The time given is the last at which a stage "
             f"current lies outside {study.tolerance * 100:g} % of the corner's operating point. The stacks' spirals "
             f"are resistors of their DC resistance here.\n\n")

    columns = [
        ("Reference", lambda item: LABELS[item.candidate]),
        (f"Supply current at {study.disabled_corner} (nA)", lambda item: f"{item.leakage_a * 1e9:.1f}"),
        ("Highest pulled-down node (mV)", lambda item: f"{max(map(abs, item.nodes.values())) * 1e3:.2f}"),
    ]
    text += list_table("the cell alone with EN low", columns, result.disabled)
    return text


def summary(result):
    lines = []
    for item in result.points:
        lines.append(f"{LABELS[item.candidate]} at {item.corner}, {item.vdd:g} V: stages {item.stage_1_a * 1e3:.3f} and "
                     f"{item.stage_2_a * 1e3:.3f} mA, bias cell {item.cell_a * 1e3:.3f} mA, power "
                     f"{item.power_w * 1e3:.2f} mW, S21 {item.s21_db:.2f} dB, S11 {item.s11_db:.1f} dB")
    for item in result.spreads:
        lines.append(f"{LABELS[item.candidate]} over the corners at {result.study.supply_v:g} V: power "
                     f"{item.power_low_w * 1e3:.2f} to {item.power_high_w * 1e3:.2f} mW, S21 {item.s21_low_db:.2f} to "
                     f"{item.s21_high_db:.2f} dB, relative spread {item.figure:.3f}")
    lines.append(f"chosen: {LABELS[result.chosen.candidate]}; {result.reason}")
    for item in result.starts:
        lines.append(f"start-up of {LABELS[item.candidate]} at {item.corner} ({item.vdd:g} V): stage currents within "
                     f"{result.study.tolerance * 100:g} % from {item.last_outside_s * 1e6:.2f} us, "
                     f"{item.final_error * 100:.2f} % off at the end")
    for item in result.disabled:
        high = max(item.nodes, key=lambda net: abs(item.nodes[net]))
        lines.append(f"EN low at {item.corner}: {LABELS[item.candidate]} draws {item.leakage_a * 1e9:.1f} nA, highest "
                     f"node {high} at {item.nodes[high] * 1e3:.2f} mV")
    return lines


def record(result):
    return {
        "generated": result.generated,
        "runs": result.runs,
        "corners": [asdict(corner) for corner in result.corners],
        "supply_v": result.study.supply_v,
        "points": [{**asdict(item), "power_w": item.power_w} for item in result.points],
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
