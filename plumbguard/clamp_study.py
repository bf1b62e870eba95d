import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import clamp as clamp_cell
from . import diode, operating, parameters, reference, spice
from .kit import KitError
from .rst import list_table

KEYS = ("limits", "config", "clamp", "design", "budget", "core", "estimate", "diodes", "candidates", "pulse", "ramp")
SECTIONS = {
    "budget": ("row", "margin", "corner", "clamp_row"),
    "core": ("finger_width_um", "length_um", "widths_um", "header"),
    "diodes": ("cells", "pad_v"),
    "candidates": ("finger_widths_um", "stacks", "length_um", "most_fingers", "runs", "conduction_v", "corners"),
    "pulse": ("current_a", "rise_ns", "width_ns", "step_ns", "turn_on_ns", "rail_row", "rail_runs"),
    "ramp": ("time_us", "step_ns", "corners", "current_fraction"),
}
ESTIMATE_KEYS = ("name", "about", "device", "finger_width_um", "fingers", "length_um")
HEADER_KEYS = ("finger_width_um", "fingers", "length_um")
CORE = ("M1", "M2", "M3", "M4")
TOPOLOGIES = ("stacked", "folded")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

LEAKAGE_BENCH = spice.BENCHES / "clamp_leakage.spice"
CANDIDATE_BENCH = spice.BENCHES / "clamp_candidate.spice"
PULSE_BENCH = spice.BENCHES / "clamp_hold.spice"
RAMP_BENCH = spice.BENCHES / "clamp_power_up.spice"
PULSE_FIGURES = ("peak_v", "rail_t", "hold_margin", "hold_at", "trig_end", "rail_end", "timer_end")
RAMP_FIGURES = ("peak_current", "peak_at", "peak_trig", "peak_supply")

# first count of a finger search, which scales every later count from the last figure
FIRST_FINGERS = 100
# the ramp is watched for several time constants of the timer after it ends
RAMP_AFTER_S = 2e-6
# significant digits of the tables' currents
DIGITS = 4

COMMAND = "plumb-guard clamp-study"


Corner = operating.Corner
Mos = operating.Mos


class ClampStudyError(Exception):
    pass


# inputs

@dataclass(frozen=True)
class Estimate:
    name: str
    about: str
    device: Mos


@dataclass(frozen=True)
class Study:
    root: Path
    path: Path
    limits: Path
    config: Path
    clamp: Path
    design: Path
    row: str
    clamp_row: str
    margin: float
    budget_corner: str
    core_finger_um: float
    core_length_um: float
    core_widths_um: dict
    core_header: Mos
    estimates: tuple
    diodes: tuple
    pad_v: float
    finger_widths_um: tuple
    stacks: tuple
    candidate_length_um: float
    most_fingers: int
    search_runs: int
    conduction_v: float
    conduction_corners: tuple
    pulse_current_a: float
    rise_s: float
    width_s: float
    pulse_step_s: float
    turn_on_s: float
    rail_row: str
    rail_runs: int
    ramp_s: float
    ramp_step_s: float
    ramp_corners: tuple
    current_fraction: float

    @property
    def pulse_end_s(self):
        return self.rise_s + self.width_s

    def shown(self, path):
        return parameters.shown(path, self.root)


def _number(value, where, positive=False, whole=False):
    return parameters.number(value, where, ClampStudyError, positive, whole)


def _section(data, name, path):
    return parameters.section(data, name, SECTIONS[name], path, ClampStudyError)


def _path(value, where, root):
    return parameters.path_in(value, where, root, ClampStudyError)


def _name(value, where):
    if not isinstance(value, str) or not value:
        raise ClampStudyError(f"{where} must be a name, got {value!r}")
    return value


def _names(value, where):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        raise ClampStudyError(f"{where} must be a list of names")
    if len(set(value)) != len(value):
        raise ClampStudyError(f"{where} names one twice")
    return tuple(value)


def _length(value, where, least):
    value = float(_number(value, where, positive=True))
    if value < least - 1e-9:
        raise ClampStudyError(f"{where} = {value:g} um is below the kit's least {least:g} um")
    return value


def _finger(value, where):
    value = _length(value, where, operating.FINGER_UM[0])
    if value > operating.FINGER_UM[1]:
        raise ClampStudyError(f"{where} = {value:g} um is above the model's {operating.FINGER_UM[1]:g} um finger")
    return value


def _estimate(entry, where):
    if not isinstance(entry, dict):
        raise ClampStudyError(f"{where}: an [[estimate]] must be a table")
    parameters.exactly(entry, ESTIMATE_KEYS, where, ClampStudyError)
    for key in ("name", "about"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise ClampStudyError(f"{where}: {key} must be words, got {entry[key]!r}")
    if entry["device"] not in MODELS:
        raise ClampStudyError(f"{where}: device must be one of {', '.join(MODELS)}, got {entry['device']!r}")
    device = Mos(entry["device"], _finger(entry["finger_width_um"], f"{where}: finger_width_um"),
                    _number(entry["fingers"], f"{where}: fingers", positive=True, whole=True),
                    _length(entry["length_um"], f"{where}: length_um", clamp_cell.MIN_LENGTH_UM))
    return Estimate(entry["name"], entry["about"], device)


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    data = parameters.read(path, KEYS, ClampStudyError)
    budget, core, diodes, candidates, pulse, ramp = (
        _section(data, name, path) for name in ("budget", "core", "diodes", "candidates", "pulse", "ramp"))

    # budget
    if not all(isinstance(budget[key], str) for key in ("row", "corner", "clamp_row")):
        raise ClampStudyError(f"{path}: budget.row, budget.corner and budget.clamp_row must be names")
    margin = float(_number(budget["margin"], f"{path}: budget.margin"))
    if margin < 1:
        raise ClampStudyError(f"{path}: budget.margin is {margin:g}, and a margin below 1 spends more than the row")

    # core fallback
    widths = core["widths_um"]
    if not isinstance(widths, dict):
        raise ClampStudyError(f"{path}: core.widths_um must be a table of {', '.join(CORE)}")
    parameters.exactly(widths, CORE, f"{path} core.widths_um", ClampStudyError)
    core_finger = _finger(core["finger_width_um"], f"{path}: core.finger_width_um")
    core_widths = {}
    for name in CORE:
        width = float(_number(widths[name], f"{path}: core.widths_um.{name}", positive=True))
        fingers = width / core_finger
        if abs(fingers - round(fingers)) > 1e-9:
            raise ClampStudyError(f"{path}: core.widths_um.{name} = {width:g} um is no whole count of "
                                  f"{core_finger:g} um fingers")
        core_widths[name] = width
    header = core["header"]
    if not isinstance(header, dict):
        raise ClampStudyError(f"{path}: core.header must be a table of {', '.join(HEADER_KEYS)}")
    parameters.exactly(header, HEADER_KEYS, f"{path} core.header", ClampStudyError)
    core_header = Mos("sg13_lv_pmos", _finger(header["finger_width_um"], f"{path}: core.header.finger_width_um"),
                      _number(header["fingers"], f"{path}: core.header.fingers", positive=True, whole=True),
                      _length(header["length_um"], f"{path}: core.header.length_um", clamp_cell.MIN_LENGTH_UM))

    # estimates
    entries = data["estimate"]
    if not isinstance(entries, list) or not entries:
        raise ClampStudyError(f"{path}: [[estimate]] must list the bias and enable devices")
    estimates = tuple(_estimate(entry, f"{path} [[estimate]] {index + 1}") for index, entry in enumerate(entries))
    names = [estimate.name for estimate in estimates]
    if len(set(names)) != len(names):
        raise ClampStudyError(f"{path}: an [[estimate]] name is used twice")

    # diodes
    cells = diodes["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise ClampStudyError(f"{path}: diodes.cells must be a list of parameter files")

    # candidates
    finger_widths = candidates["finger_widths_um"]
    if not isinstance(finger_widths, list) or not finger_widths:
        raise ClampStudyError(f"{path}: candidates.finger_widths_um must be a list")
    finger_widths = tuple(_finger(value, f"{path}: candidates.finger_widths_um") for value in finger_widths)
    if len(set(finger_widths)) != len(finger_widths):
        raise ClampStudyError(f"{path}: candidates.finger_widths_um lists a width twice")
    stacks = candidates["stacks"]
    if not isinstance(stacks, list) or not stacks or len(set(map(repr, stacks))) != len(stacks) or \
            any(isinstance(stack, bool) or stack not in clamp_cell.STACKS for stack in stacks):
        raise ClampStudyError(f"{path}: candidates.stacks must list distinct stacks of "
                              f"{' or '.join(map(str, clamp_cell.STACKS))}")
    conduction_corners = _names(candidates["corners"], f"{path}: candidates.corners")

    return Study(
        root=root, path=path,
        limits=_path(data["limits"], f"{path}: limits", root),
        config=_path(data["config"], f"{path}: config", root),
        clamp=_path(data["clamp"], f"{path}: clamp", root),
        design=_path(data["design"], f"{path}: design", root),
        row=budget["row"], clamp_row=budget["clamp_row"], margin=margin, budget_corner=budget["corner"],
        core_finger_um=core_finger,
        core_length_um=_length(core["length_um"], f"{path}: core.length_um", clamp_cell.MIN_LENGTH_UM),
        core_widths_um=core_widths,
        core_header=core_header,
        estimates=estimates,
        diodes=tuple(root / cell for cell in cells),
        pad_v=float(_number(diodes["pad_v"], f"{path}: diodes.pad_v")),
        finger_widths_um=finger_widths,
        stacks=tuple(stacks),
        candidate_length_um=_length(candidates["length_um"], f"{path}: candidates.length_um",
                                    clamp_cell.MIN_LENGTH_UM),
        most_fingers=_number(candidates["most_fingers"], f"{path}: candidates.most_fingers", True, True),
        search_runs=_number(candidates["runs"], f"{path}: candidates.runs", True, True),
        conduction_v=float(_number(candidates["conduction_v"], f"{path}: candidates.conduction_v", True)),
        conduction_corners=conduction_corners,
        pulse_current_a=float(_number(pulse["current_a"], f"{path}: pulse.current_a", True)),
        rise_s=_number(pulse["rise_ns"], f"{path}: pulse.rise_ns", True) * 1e-9,
        width_s=_number(pulse["width_ns"], f"{path}: pulse.width_ns", True) * 1e-9,
        pulse_step_s=_number(pulse["step_ns"], f"{path}: pulse.step_ns", True) * 1e-9,
        turn_on_s=_number(pulse["turn_on_ns"], f"{path}: pulse.turn_on_ns", True) * 1e-9,
        rail_row=_name(pulse["rail_row"], f"{path}: pulse.rail_row"),
        rail_runs=_number(pulse["rail_runs"], f"{path}: pulse.rail_runs", True, True),
        ramp_s=_number(ramp["time_us"], f"{path}: ramp.time_us", True) * 1e-6,
        ramp_step_s=_number(ramp["step_ns"], f"{path}: ramp.step_ns", True) * 1e-9,
        ramp_corners=_names(ramp["corners"], f"{path}: ramp.corners"),
        current_fraction=float(_number(ramp["current_fraction"], f"{path}: ramp.current_fraction", True)),
    )


def read_corners(path):
    """The limits file's corners by name, each with the resistor corner it names (typ where none is)."""
    try:
        return {corner.name: corner for corner in operating.corners(path)}
    except operating.OperatingError as error:
        raise ClampStudyError(str(error)) from None


def row_max(path, name, unit):
    """The max of the spec row name of a limits or configuration file, which must be given in unit."""
    rows = [row for row in parameters.toml(path, "limits file", ClampStudyError).get("spec", [])
            if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise ClampStudyError(f"{path}: expected one spec row {name!r}, found {len(rows)}")
    row = rows[0]
    if row.get("unit") != unit or "max" not in row:
        raise ClampStudyError(f"{path}: spec row {name} must hold a max in {unit}")
    return float(_number(row["max"], f"{path}: {name} max", positive=True))


def row_limit_a(path, name):
    """The max of the spec row name, in amperes; the row must be given in uA."""
    return row_max(path, name, "uA") * 1e-6


def _corner(corners, name, where):
    if name not in corners:
        raise ClampStudyError(f"{where} names the corner {name!r}, which the limits file does not have")
    return corners[name]


# the core's widths

@dataclass(frozen=True)
class CoreDevices:
    devices: dict
    source: str
    header: Mos | None = None

    @property
    def topology(self):
        return "stacked" if self.header is None else "folded"


def _design_header(design, where):
    fold = design.get("fold")
    if not isinstance(fold, dict) or not isinstance(fold.get("header"), dict):
        raise ClampStudyError(f"{where}: a folded design needs the table fold.header that the sizing writes")
    header = fold["header"]
    for key in ("finger_um", "fingers", "length_um"):
        if key not in header:
            raise ClampStudyError(f"{where}: fold.header has no {key}")
    return Mos("sg13_lv_pmos", _finger(header["finger_um"], f"{where}: fold.header.finger_um"),
               _number(header["fingers"], f"{where}: fold.header.fingers", positive=True, whole=True),
               _length(header["length_um"], f"{where}: fold.header.length_um", clamp_cell.MIN_LENGTH_UM))


def core_devices(design_path, finger_um, length_um, fallback_widths, fallback_header=None):
    """M1 to M4, and the feed's header of a folded stage 1, from design.json, or the fallback widths and header
    when it does not exist (a stacked core when no header is given); a design.json that exists and cannot be
    read is an error."""
    design_path = Path(design_path)
    if not design_path.exists():
        devices = {name: Mos("sg13_lv_nmos", finger_um, round(width / finger_um), length_um)
                   for name, width in fallback_widths.items()}
        return CoreDevices(devices, f"plan estimate ({design_path.name} not found)", fallback_header)

    design = parameters.json_file(design_path, "design file", ClampStudyError)
    where = str(design_path)
    if not isinstance(design, dict) or not isinstance(design.get("instances"), dict) \
            or not isinstance(design.get("unit"), dict):
        raise ClampStudyError(f"{where}: needs the tables instances and unit that the sizing writes")
    topology = design.get("topology", "stacked")
    if topology not in TOPOLOGIES:
        raise ClampStudyError(f"{where}: topology must be one of {', '.join(TOPOLOGIES)}, got {topology!r}")
    unit = design["unit"]
    for key in ("ng", "finger_um", "length_um"):
        if key not in unit:
            raise ClampStudyError(f"{where}: unit has no {key}")
    ng = _number(unit["ng"], f"{where}: unit.ng", positive=True, whole=True)
    finger = _finger(unit["finger_um"], f"{where}: unit.finger_um")
    length = _length(unit["length_um"], f"{where}: unit.length_um", clamp_cell.MIN_LENGTH_UM)
    devices = {}
    for name in CORE:
        if name not in design["instances"]:
            raise ClampStudyError(f"{where}: instances has no {name}")
        count = _number(design["instances"][name], f"{where}: instances.{name}", positive=True, whole=True)
        devices[name] = Mos("sg13_lv_nmos", finger, count * ng, length)
    header = _design_header(design, where) if topology == "folded" else None
    return CoreDevices(devices, design_path.name, header)


# netlist text

def _um(value):
    return f"{round(value, 6)!r}u"


def mos(name, drain, gate, source, bulk, device):
    return (f"x{name} {drain} {gate} {source} {bulk} {device.model} w={_um(device.width_um)} "
            f"l={_um(device.length_um)} ng={device.fingers}")


def discharge(stack, device, drain, gate, source, bulk):
    """The discharge device: one device, or two of the same size with the net middle between them."""
    if stack == 1:
        return [mos("md1", drain, gate, source, bulk, device)]
    return [mos("md1", drain, gate, "middle", bulk, device), mos("md2", "middle", gate, source, bulk, device)]


def clamp_netlist(cell, stack, device):
    """The clamp as the subcircuit clamp (VDD VSS), its timer and inverter from cell and its discharge
    device as given; vdischarge senses the discharge device's current."""
    nets = clamp_cell.resistor_nets(cell)
    lines = [".subckt clamp VDD VSS"]
    for index in range(cell.segments):
        lines.append(f"xr{index + 1} {nets[index]} {nets[index + 1]} VSS rppd w={_um(cell.resistor_width_um)} "
                     f"l={_um(cell.segment_length_um)} m=1 b=0")
    capacitor = Mos("sg13_lv_pmos", cell.capacitor_width_um, 1, cell.capacitor_length_um)
    lines += [mos(f"mc{index}", "timer", "VSS", "timer", "timer", capacitor) for index in range(cell.capacitors)]
    lines.append(mos("mp", "trig", "timer", "VDD", "VDD", Mos("sg13_lv_pmos", cell.pmos_finger_width_um,
                                                                  cell.pmos_fingers, cell.inverter_length_um)))
    lines.append(mos("mn", "trig", "timer", "VSS", "VSS", Mos("sg13_lv_nmos", cell.nmos_finger_width_um,
                                                                  cell.nmos_fingers, cell.inverter_length_um)))
    lines.append("vdischarge VDD discharge dc 0")
    lines += discharge(stack, device, "discharge", "trig", "VSS", "VSS")
    lines.append(".ends clamp")
    return "\n".join(lines)


def off_device(name, device):
    """A device off with the whole rail across it: an NMOS with gate, source and bulk at VSS, a PMOS with
    them at VDD."""
    if device.model == "sg13_lv_nmos":
        return mos(name, "vdd", "0", "0", "0", device)
    return mos(name, "0", "vdd", "vdd", "vdd", device)


def off_stack(lower, upper):
    """Two NMOS devices in series from VDD to VSS, gates and bulk at VSS, upper on top."""
    return "\n".join([mos("upper", "vdd", "0", "middle", "0", upper), mos("lower", "middle", "0", "0", "0", lower)])


def header_stack(lower, header):
    """An NMOS under a PMOS header from VDD to VSS, the header's gate, source and n-well at VDD and the NMOS's
    gate and bulk at VSS."""
    return "\n".join([mos("header", "middle", "vdd", "vdd", "vdd", header),
                      mos("lower", "middle", "0", "0", "0", lower)])


def diode_cell(cell):
    nodes = {"RFIN": "pad", "VDD": "vdd", "VSS": "0"}
    return "\n".join(f"xd{index} {nodes[cell.anode]} {nodes[cell.cathode]} {cell.device} "
                     f"w={_um(cell.width_nm / 1000)} l={_um(cell.length_nm / 1000)}" for index in range(cell.fingers))


# runs

class Runner(spice.Runner):
    """ngspice runs of one study, counted."""

    error = ClampStudyError

    def run(self, bench, values, wanted, name):
        if not bench.is_file():
            raise ClampStudyError(f"testbench {bench} does not exist")
        try:
            deck = spice.fill(bench.read_text(), values)
        except spice.SpiceError as error:
            raise ClampStudyError(f"{name}: {error}") from None
        return super().run(deck, wanted, name)


def leakage(runner, corner, devices, name, pad_v=0.0):
    values = runner.run(LEAKAGE_BENCH, {
        "process": corner.process, "res": corner.res, "temp": repr(corner.temp), "vdd": repr(corner.vdd),
        "pad_v": repr(float(pad_v)), "devices": devices}, ("leakage",), name)
    return values["leakage"]


def device_current(runner, corner, stack, device, rail_v, trig_v, name):
    values = runner.run(CANDIDATE_BENCH, {
        "process": corner.process, "temp": repr(corner.temp), "rail_v": repr(float(rail_v)),
        "trig_v": repr(float(trig_v)), "devices": "\n".join(discharge(stack, device, "rail", "trig", "0", "0"))},
        ("current",), name)
    return values["current"]


@dataclass(frozen=True)
class Pulse:
    corner: str
    peak_v: float
    rail_t: float
    hold_margin: float
    hold_at: float
    trig_end: float
    rail_end: float
    timer_end: float
    run: str

    @property
    def holds(self):
        return self.hold_margin > 0


def pulse(runner, study, corner, cell, stack, device, name, current_a=None):
    values = runner.run(PULSE_BENCH, {
        "process": corner.process, "res": corner.res, "temp": repr(corner.temp),
        "clamp": clamp_netlist(cell, stack, device), "rise": repr(study.rise_s),
        "current": repr(study.pulse_current_a if current_a is None else current_a), "end": repr(study.pulse_end_s), "step": repr(study.pulse_step_s),
        "supply": repr(corner.vdd), "turn_on": repr(study.turn_on_s)}, PULSE_FIGURES, name)
    return Pulse(corner.name, **values, run=name)


def most_current(peak_of, limit_v, full_a, full_peak_v, runs):
    """The largest pulse current, to full_a / 2**runs, whose peak rail stays within limit_v, by halving;
    peak_of(current) must rise with current. Returns the current and the peak of every current tried."""
    tried = {full_a: full_peak_v}
    if full_peak_v <= limit_v:
        return full_a, tried
    low, high = 0.0, full_a
    for _ in range(runs):
        middle = (low + high) / 2
        tried[middle] = peak_of(middle)
        if tried[middle] <= limit_v:
            low = middle
        else:
            high = middle
    return low, tried


@dataclass(frozen=True)
class Ramp:
    corner: str
    peak_current: float
    peak_at: float
    peak_trig: float
    peak_supply: float
    run: str


def ramp(runner, study, corner, cell, stack, device, name):
    values = runner.run(RAMP_BENCH, {
        "process": corner.process, "res": corner.res, "temp": repr(corner.temp),
        "clamp": clamp_netlist(cell, stack, device), "ramp": repr(study.ramp_s), "supply": repr(corner.vdd),
        "step": repr(study.ramp_step_s), "end": repr(study.ramp_s + RAMP_AFTER_S)}, RAMP_FIGURES, name)
    return Ramp(corner.name, **values, run=name)


# the budget

@dataclass(frozen=True)
class Entry:
    name: str
    devices: str
    held: str
    source: str
    leakage_a: float | None
    counted: bool
    run: str


# entries that are parts of the clamp, and so also in the operating point of the whole clamp
CLAMP_RUNS = ("leak-inverter", "leak-timer-pmos")


def outside(entries):
    """Every counted entry that is not a part of the clamp."""
    return sum(entry.leakage_a for entry in entries if entry.counted and entry.run not in CLAMP_RUNS)


def share(limit_a, margin, entries):
    """What the row leaves the whole clamp: the limit over the margin, less every counted entry outside it."""
    return limit_a / margin - outside(entries)


def whole_clamp(cell, stack, device):
    return f"{clamp_netlist(cell, stack, device)}\nxclamp vdd 0 clamp"


def within(leakage_a, share_a):
    return leakage_a <= share_a


def most_within(leakage_of, share_a, most, runs, first=FIRST_FINGERS):
    """The most fingers from 1 to most whose leakage is within share_a, and the leakage of every count
    tried; leakage_of(count) must rise with count. Each try scales the last figure to the share and is
    kept strictly between the largest count known within and the least known past, so the search ends
    once they are neighbours."""
    inside, past = 0, most + 1
    count = min(first, most)
    tried = {}
    for _ in range(runs):
        value = leakage_of(count)
        tried[count] = value
        if within(value, share_a):
            inside = count
        else:
            past = count
        if past - inside == 1:
            return inside, tried
        guess = math.floor(count * share_a / value) if value > 0 else past - 1
        count = min(max(guess, inside + 1), past - 1)
    raise ClampStudyError(f"the finger search did not settle within {runs} runs (largest count within {inside}, "
                          f"least past {past})")


@dataclass(frozen=True)
class Candidate:
    stack: int
    finger_width_um: float
    fingers: int
    length_um: float
    leakage_a: float | None
    capped: bool
    tried: tuple
    conduction_a: dict
    peak_v: float | None
    tag: str

    @property
    def width_um(self):
        return round(self.finger_width_um * self.fingers, 6)

    @property
    def label(self):
        kind = "single device" if self.stack == 1 else "two-high stack"
        return f"{kind} of {self.fingers} x {self.finger_width_um:g} um fingers"


def pick(candidates, corner):
    """The candidate that conducts most at corner; a tie goes to the smaller stack, then the wider finger,
    so the pick does not depend on the order given."""
    candidates = [candidate for candidate in candidates if candidate.fingers > 0]
    if not candidates:
        raise ClampStudyError("no candidate keeps even one finger within the share")
    for candidate in candidates:
        value = candidate.conduction_a.get(corner)
        if value is None or not math.isfinite(value):
            raise ClampStudyError(f"the {candidate.label} has no current at {corner}")
    return max(candidates, key=lambda item: (item.conduction_a[corner], -item.stack, item.finger_width_um))


# the study

@dataclass
class Result:
    study: Study
    cell: object
    corner: Corner
    limit_a: float
    core_source: str
    entries: list
    alternative: Entry
    share_a: float
    allocation_a: float
    rail_limit_v: float
    limited_a: float
    candidates: list
    chosen: Candidate
    specified_leakage_a: float
    whole_clamp_a: float
    pulses: list
    ramps: list
    runs: int
    generated: str

    @property
    def counted_a(self):
        return sum(entry.leakage_a for entry in self.entries if entry.counted)

    @property
    def block_a(self):
        """Every counted entry outside the clamp, with the whole clamp from its own operating point."""
        return outside(self.entries) + self.whole_clamp_a

    @property
    def specified_block_a(self):
        """Every counted entry outside the clamp, with the whole clamp as its parameter file gives it."""
        return outside(self.entries) + self.specified_leakage_a

    @property
    def specified(self):
        return (self.cell.stack, self.cell.finger_width_um, self.cell.fingers, self.cell.length_um)

    @property
    def chosen_key(self):
        return (self.chosen.stack, self.chosen.finger_width_um, self.chosen.fingers, self.chosen.length_um)

    @property
    def ramp_limit_a(self):
        return self.study.current_fraction * self.study.pulse_current_a

    def problems(self):
        clamp_file = self.study.shown(self.study.clamp)
        found = []
        if self.specified != self.chosen_key:
            stack, finger, fingers, length = self.specified
            found.append(f"{clamp_file} names a discharge device of stack {stack}, {fingers} fingers of {finger:g} "
                         f"um at L {length:g} um, and the study chose the {self.chosen.label} at L "
                         f"{self.chosen.length_um:g} um")
        if not within(self.allocation_a, self.share_a):
            found.append(f"the {self.study.clamp_row} row of {self.study.shown(self.study.config)} allows the clamp "
                         f"{self.allocation_a * 1e9:.1f} nA, above its share of {self.share_a * 1e9:.1f} nA")
        if not within(self.specified_leakage_a, self.allocation_a):
            found.append(f"the clamp of {clamp_file} leaks {self.specified_leakage_a * 1e9:.1f} nA at "
                         f"{self.corner.name}, above its row's {self.allocation_a * 1e9:.1f} nA")
        if self.block_a > self.limit_a / self.study.margin:
            found.append(f"with the whole clamp in one operating point the block leaks {self.block_a * 1e9:.1f} nA at "
                         f"{self.corner.name}, above the {self.study.row} row's {self.limit_a * 1e9:.0f} nA over "
                         f"the margin of {self.study.margin:g}")
        if self.specified_block_a > self.limit_a:
            found.append(f"with the clamp of {clamp_file} the block leaks {self.specified_block_a * 1e9:.1f} nA at "
                         f"{self.corner.name}, above the {self.study.row} row's {self.limit_a * 1e9:.0f} nA")
        for item in self.pulses:
            if not item.holds:
                found.append(f"under the pulse at {item.corner} trig falls {-item.hold_margin:.3f} V below half the "
                             f"rail at {item.hold_at * 1e9:.1f} ns, so the timer does not hold the discharge device "
                             f"on until {self.study.pulse_end_s * 1e9:g} ns")
        for item in self.ramps:
            if item.peak_current > self.ramp_limit_a:
                found.append(f"the {self.study.ramp_s * 1e6:g} us ramp at {item.corner} draws "
                             f"{item.peak_current * 1e3:.2f} mA through the discharge device, above "
                             f"{self.ramp_limit_a * 1e3:.2f} mA")
        return found


def _device_text(device):
    return (f"{device.model}, {device.fingers} x {device.finger_width_um:g} um ({device.width_um:g} um), "
            f"L {device.length_um:g} um")


def _capacitor_text(model, cell):
    area = cell.capacitors * cell.capacitor_width_um * cell.capacitor_length_um
    return (f"{cell.capacitors} x {model} {cell.capacitor_width_um:g} x {cell.capacitor_length_um:g} um, "
            f"{area:g} um2 of gate")


def _stack(core, lower, upper):
    device_upper, device_lower = core.devices[upper], core.devices[lower]
    text = (f"{_device_text(device_lower)}, each" if device_upper == device_lower
            else f"{_device_text(device_lower)} under {device_upper.width_um:g} um")
    return (Entry(f"{lower} and {upper}", text, "two-high stack, gates and bulk at VSS, drain at VDD", core.source,
                  None, True, f"leak-{lower.lower()}-{upper.lower()}"), off_stack(device_lower, device_upper), 0.0)


def core_entries(core):
    """The core's entries: two off stacks of a stacked stage 1, or for the fold M1 under the feed's header and
    M2 alone across the rail, then M3 under M4."""
    if core.topology == "stacked":
        return [_stack(core, "M1", "M2"), _stack(core, "M3", "M4")]
    m1, m2 = core.devices["M1"], core.devices["M2"]
    return [
        (Entry("M1 under MH", f"{_device_text(m1)} under the header, {_device_text(core.header)}",
               "M1's gate and bulk at VSS, the header's gate at VDD through ENB, its source and n-well at VDD, "
               "Lf1 and the feed between them", core.source, None, True, "leak-m1-mh"),
         header_stack(m1, core.header), 0.0),
        (Entry("M2", _device_text(m2), "single off device, gate and bulk at VSS, drain at VDD through LD1, source "
               "at VSS through Lf2", core.source, None, True, "leak-m2"), off_device("m2", m2), 0.0),
        _stack(core, "M3", "M4"),
    ]


def budget_entries(study, cell, core):
    """Every entry but the discharge device, each as (entry without its figure, devices, pad voltage)."""
    items = core_entries(core)
    for index, estimate in enumerate(study.estimates):
        gate = "VDD" if estimate.device.model == "sg13_lv_pmos" else "VSS"
        items.append((Entry(f"{estimate.name} ({estimate.about})", _device_text(estimate.device),
                            f"off with its gate at {gate} and the whole rail across it",
                            f"estimate in {study.shown(study.path)}", None, True, f"leak-estimate-{index + 1}"),
                      off_device("estimate", estimate.device), 0.0))

    clamp_file = study.shown(study.clamp)
    pmos = Mos("sg13_lv_pmos", cell.pmos_finger_width_um, cell.pmos_fingers, cell.inverter_length_um)
    nmos = Mos("sg13_lv_nmos", cell.nmos_finger_width_um, cell.nmos_fingers, cell.inverter_length_um)
    items.append((Entry("clamp inverter", f"{_device_text(pmos)} and {_device_text(nmos)}",
                        "timer at VDD and trig at VSS, so the PMOS is off", clamp_file, None, True, "leak-inverter"),
                  "\n".join([mos("mp", "0", "vdd", "vdd", "vdd", pmos), mos("mn", "0", "vdd", "0", "0", nmos)]), 0.0))
    capacitor = Mos("sg13_lv_pmos", cell.capacitor_width_um, 1, cell.capacitor_length_um)
    items.append((Entry("timer capacitor", _capacitor_text("sg13_lv_pmos", cell),
                        "PMOS in inversion, gate at VSS, source, drain and n-well at VDD", clamp_file, None, True,
                        "leak-timer-pmos"),
                  "\n".join(mos(f"mc{index}", "vdd", "0", "vdd", "vdd", capacitor)
                            for index in range(cell.capacitors)), 0.0))

    for path in study.diodes:
        try:
            cell_diode = diode.load(path)
        except (diode.DiodeError, KitError) as error:
            raise ClampStudyError(f"{path}: {error}") from None
        if cell_diode.device == "dpantenna":
            held = f"pad at {study.pad_v:g} V and n-well at VDD, reverse biased"
        else:
            held = f"pad at {study.pad_v:g} V and substrate at VSS"
        items.append((Entry(cell_diode.cell, f"{cell_diode.fingers} x {cell_diode.device} "
                            f"{cell_diode.width_nm / 1000:g} x {cell_diode.length_nm / 1000:g} um", held,
                            study.shown(path), None, True, f"leak-{cell_diode.cell}"),
                      diode_cell(cell_diode), study.pad_v))
    return items


def _alternative(study, cell):
    capacitor = Mos("sg13_lv_nmos", cell.capacitor_width_um, 1, cell.capacitor_length_um)
    entry = Entry("timer capacitor as an NMOS, not used", _capacitor_text("sg13_lv_nmos", cell),
                  "NMOS in inversion, gate at VDD, source, drain and bulk at VSS", "comparison", None, False,
                  "leak-timer-nmos")
    return entry, "\n".join(mos(f"mc{index}", "0", "vdd", "0", "0", capacitor) for index in range(cell.capacitors))


def _with(entry, value):
    return Entry(**{**asdict(entry), "leakage_a": value})


def _search(runner, study, corner, cell, stack, finger_um, share_a):
    tag = f"s{stack}-f{finger_um:g}"

    # the clamp is searched whole, because its timer settles below VDD and opens the inverter slightly
    def leakage_of(count):
        device = Mos("sg13_lv_nmos", finger_um, count, study.candidate_length_um)
        return leakage(runner, corner, whole_clamp(cell, stack, device), f"search-{tag}-n{count}")

    fingers, tried = most_within(leakage_of, share_a, study.most_fingers, study.search_runs)
    return fingers, tried


def run(spec, output, workers, timeout_s, kit="ihp-sg13g2", generated=None):
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ClampStudyError(f"workers must be a whole number from 1, got {workers!r}")
    study = load(spec)
    output = Path(output)
    runner = Runner(output / "runs", timeout_s, kit)
    generated = generated or f"{COMMAND} {spec} --output {output}"

    corners = read_corners(study.limits)
    corner = _corner(corners, study.budget_corner, f"{study.path}: budget.corner")
    conduction_corners = [_corner(corners, name, f"{study.path}: candidates.corners")
                          for name in study.conduction_corners]
    ramp_corners = [_corner(corners, name, f"{study.path}: ramp.corners") for name in study.ramp_corners]
    limit_a = row_limit_a(study.limits, study.row)
    allocation_a = row_limit_a(study.config, study.clamp_row)
    try:
        cell = clamp_cell.load(study.clamp)
    except (clamp_cell.ClampError, KitError) as error:
        raise ClampStudyError(str(error)) from None
    core = core_devices(study.design, study.core_finger_um, study.core_length_um, study.core_widths_um,
                        study.core_header)

    # every entry but the discharge device
    items = budget_entries(study, cell, core)
    alternative, alternative_devices = _alternative(study, cell)
    tasks = [(leakage, runner, corner, devices, entry.run, pad_v) for entry, devices, pad_v in items]
    tasks.append((leakage, runner, corner, alternative_devices, alternative.run))
    values = spice.spread(workers, tasks)
    entries = [_with(entry, value) for (entry, _, _), value in zip(items, values)]
    alternative = _with(alternative, values[-1])
    share_a = share(limit_a, study.margin, entries)
    if share_a <= 0:
        raise ClampStudyError(f"the entries outside the clamp leak {outside(entries) * 1e9:.1f} nA at "
                              f"{corner.name}, which leaves the clamp nothing of "
                              f"{limit_a / study.margin * 1e9:.1f} nA")

    # the most fingers of each candidate within the share, and the specified device
    shapes = [(stack, finger) for stack in study.stacks for finger in study.finger_widths_um]
    specified = Mos("sg13_lv_nmos", cell.finger_width_um, cell.fingers, cell.length_um)
    target_a = min(share_a, allocation_a)
    tasks = [(_search, runner, study, corner, cell, stack, finger, target_a) for stack, finger in shapes]
    tasks.append((leakage, runner, corner, whole_clamp(cell, cell.stack, specified), "leak-specified"))
    found = spice.spread(workers, tasks)
    specified_leakage_a = found.pop()

    # their current at the conduction voltage and their peak rail under the pulse
    tasks = []
    for (stack, finger), (fingers, _) in zip(shapes, found):
        if fingers:
            device = Mos("sg13_lv_nmos", finger, fingers, study.candidate_length_um)
            tag = f"s{stack}-f{finger:g}"
            tasks += [(device_current, runner, where, stack, device, study.conduction_v, study.conduction_v,
                       f"conduct-{tag}-{where.name}") for where in conduction_corners]
            tasks.append((pulse, runner, study, conduction_corners[0], cell, stack, device, f"pulse-{tag}"))
    figures = iter(spice.spread(workers, tasks))
    candidates = []
    for (stack, finger), (fingers, tried) in zip(shapes, found):
        currents = {where.name: next(figures) for where in conduction_corners} if fingers else {}
        peak = next(figures).peak_v if fingers else None
        candidates.append(Candidate(stack, finger, fingers, study.candidate_length_um, tried.get(fingers),
                                    fingers == study.most_fingers, tuple(sorted(tried.items())), currents, peak,
                                    f"s{stack}-f{finger:g}"))
    chosen = pick(candidates, conduction_corners[0].name)

    # timer and inverter with the chosen device
    device = Mos("sg13_lv_nmos", chosen.finger_width_um, chosen.fingers, chosen.length_um)
    tasks = [(pulse, runner, study, where, cell, chosen.stack, device, f"hold-{where.name}")
             for where in corners.values()]
    tasks += [(ramp, runner, study, where, cell, chosen.stack, device, f"ramp-{where.name}") for where in ramp_corners]
    tasks.append((leakage, runner, corner, whole_clamp(cell, chosen.stack, device), "leak-whole-clamp"))
    checks = spice.spread(workers, tasks)
    whole_clamp_a = checks.pop()

    # the most current that keeps the rail within the pad rows' limit, at the weakest corner
    rail_limit_v = row_max(study.limits, study.rail_row, "V")
    weakest = conduction_corners[0]
    full = next(item for item in checks if item.corner == weakest.name)
    limited_a, _ = most_current(
        lambda current: pulse(runner, study, weakest, cell, chosen.stack, device, f"limit-{current * 1e3:.1f}ma",
                              current).peak_v,
        rail_limit_v, study.pulse_current_a, full.peak_v, study.rail_runs)

    return Result(study, cell, corner, limit_a, core.source, entries, alternative, share_a, allocation_a,
                  rail_limit_v, limited_a, candidates, chosen, specified_leakage_a, whole_clamp_a, checks[:len(corners)], checks[len(corners):], runner.runs,
                  generated)


# output

def _nano(value):
    # a zero current prints as 0, never as -0
    return f"{value * 1e9 + 0.0:.{DIGITS}g}"


def _note(result):
    study = result.study
    return (f"generated by {result.generated}; edit {study.shown(study.path)} or {study.shown(study.clamp)}, "
            f"not this file")


def _budget(result):
    study, chosen = result.study, result.chosen
    return [
        (f"{study.row} row, {result.limit_a * 1e6:g} uA over a margin of {study.margin:g}",
         result.limit_a / study.margin),
        ("every counted entry outside the clamp", outside(result.entries)),
        ("share of the clamp", result.share_a),
        (f"the clamp's own row, {study.clamp_row} in {study.shown(study.config)}", result.allocation_a),
        (f"whole clamp with the chosen discharge device, {chosen.label}", chosen.leakage_a),
        (f"whole clamp of {study.shown(study.clamp)}", result.specified_leakage_a),
        ("block with the whole clamp and the chosen discharge device", result.block_a),
        (f"block with the whole clamp of {study.shown(study.clamp)}", result.specified_block_a),
    ]


def leakage_rst(result):
    corner = result.corner
    not_modelled = Entry("n-well to substrate", "wells of esd_dp and of every PMOS", "n-well at VDD, substrate at VSS",
                         "not modelled by the kit", None, False, "")
    columns = [
        ("Entry", lambda entry: entry.name),
        ("Devices", lambda entry: entry.devices),
        ("Held as", lambda entry: entry.held),
        ("Source", lambda entry: entry.source),
        (f"Leakage at {corner.name} (nA)",
         lambda entry: "not modelled" if entry.leakage_a is None else _nano(entry.leakage_a)),
    ]
    text = list_table(_note(result), columns, [*result.entries, result.alternative, not_modelled])
    text += "\n" + list_table(f"budget of the {result.study.row} row at {corner.name}",
                              [("Line", lambda line: line[0]), ("Current (nA)", lambda line: _nano(line[1]))],
                              _budget(result))

    timer = next(entry for entry in result.entries if entry.run == "leak-timer-pmos")
    text += (
        f"\nEvery entry is the supply current of its own devices in one operating point at {corner.name} "
        f"({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), and the source column names where its sizes come "
        f"from. The entries of the bias cell and its enable switches are estimates, and the drawn cell's own "
        f"figure with EN low is the bias study's. The timer capacitor "
        f"is a PMOS in inversion, which leaks {_nano(timer.leakage_a)} nA against "
        f"{_nano(result.alternative.leakage_a)} nA for an NMOS of the same gate area, so the PMOS is used and counted. "
        f"The kit has no model of the junction between an n-well and the substrate, so the wells of esd_dp and of the "
        f"PMOS devices add a leakage that this table does not hold.\n"
        f"\nThe clamp's share is what the row over its margin leaves after every entry outside the clamp. The clamp "
        f"is held to it in one operating point of the whole cell, because its timer settles below VDD by the drop of "
        f"the capacitor's gate current across the timer resistor, which opens the inverter's PMOS slightly. The "
        f"inverter and timer entries above are their one-device figures, shown for the choice of the timer "
        f"capacitor.\n")
    return text


def candidates_rst(result):
    study = result.study
    names = study.conduction_corners
    pulse_corner = names[0]
    columns = [
        ("Stack", lambda item: str(item.stack)),
        ("Finger (um)", lambda item: f"{item.finger_width_um:g}"),
        ("Fingers", lambda item: f"{item.fingers} (the most tried)" if item.capped else str(item.fingers)),
        ("Width of each device (um)", lambda item: f"{item.width_um:g}"),
        (f"Whole clamp at {result.corner.name} (nA)", lambda item: _nano(item.leakage_a) if item.fingers else "none fits"),
        *[(f"Current at {study.conduction_v:g} V, {name} (A)",
           lambda item, name=name: f"{item.conduction_a[name]:.3f}" if item.fingers else "none") for name in names],
        (f"Peak rail under the pulse, {pulse_corner} (V)",
         lambda item: f"{item.peak_v:.2f}" if item.fingers else "none"),
        ("Chosen", lambda item: "yes" if item is result.chosen else "no"),
    ]
    text = list_table(_note(result), columns, result.candidates)

    chosen = result.chosen
    ranked = sorted((item for item in result.candidates if item.fingers and item is not chosen),
                    key=lambda item: -item.conduction_a[pulse_corner])
    if result.allocation_a <= result.share_a:
        bound = f"the clamp's row of {_nano(result.allocation_a)} nA"
    else:
        bound = f"the clamp's share of {_nano(result.share_a)} nA (its row allows {_nano(result.allocation_a)} nA)"
    text += (f"\nThe chosen discharge device is the {chosen.label} at L {chosen.length_um:g} um. It conducts "
             f"{chosen.conduction_a[pulse_corner]:.3f} A with the rail and trig at {study.conduction_v:g} V at "
             f"{pulse_corner}, the weakest corner, which is the most of any candidate within {bound}")
    if ranked:
        text += f". The next is the {ranked[0].label} with {ranked[0].conduction_a[pulse_corner]:.3f} A"
    text += (
        f".\n\nEach candidate holds the most fingers for which the whole clamp, timer and inverter included, "
        f"leaks within the lesser of the clamp's row and its share at {result.corner.name}. Its "
        f"current is the operating point with the rail and trig at {study.conduction_v:g} V. "
        f"The peak rail is the largest VDD under a {study.pulse_current_a:g} A pulse of {study.rise_s * 1e9:g} ns "
        f"rise and {study.width_s * 1e9:g} ns width forced into VDD with VSS at ground, with the timer and inverter "
        f"of {study.shown(study.clamp)} in the testbench. Any gain of narrow fingers rests on the narrow-width "
        f"behaviour of the kit's sg13_lv_nmos model, which has not been checked against silicon here. The kit's MOS "
        f"models describe no snapback and no oxide breakdown, so a rail voltage above a few volts is a figure of the "
        f"model only.\n")

    columns = [
        ("Corner", lambda item: item[0].corner),
        ("Peak rail (V)", lambda item: f"{item[0].peak_v:.2f}"),
        ("Least margin of trig over half the rail (V)", lambda item: f"{item[0].hold_margin:.3f}"),
        (f"trig and rail at {study.pulse_end_s * 1e9:g} ns (V)",
         lambda item: f"{item[0].trig_end:.2f} and {item[0].rail_end:.2f}"),
        ("Ramp: peak discharge current (uA)",
         lambda item: f"{item[1].peak_current * 1e6:.3g}" if item[1] else "not run"),
        ("Ramp: peak trig (mV)", lambda item: f"{item[1].peak_trig * 1e3:.3g}" if item[1] else "not run"),
    ]
    ramps = {item.corner: item for item in result.ramps}
    text += "\n" + list_table(f"timer and inverter of {study.shown(study.clamp)} with the chosen discharge device",
                              columns, [(item, ramps.get(item.corner)) for item in result.pulses])
    cell = result.cell
    text += (
        f"\nThe timer is {cell.segments} rppd segments of {cell.segment_length_um:g} x {cell.resistor_width_um:g} um "
        f"and {cell.capacitors} PMOS capacitor{'s' if cell.capacitors > 1 else ''} of {cell.capacitor_width_um:g} x "
        f"{cell.capacitor_length_um:g} um, and the inverter has a PMOS of {cell.pmos_fingers} x "
        f"{cell.pmos_finger_width_um:g} um and an NMOS of {cell.nmos_fingers} x {cell.nmos_finger_width_um:g} um at L "
        f"{cell.inverter_length_um:g} um. The discharge device counts as on while trig is above half the rail. Under "
        f"the pulse it must be on from {study.turn_on_s * 1e9:g} ns after the rail first reaches the corner's supply "
        f"until the pulse ends at {study.pulse_end_s * 1e9:g} ns, at every corner, and the margin is the least "
        f"excess of trig over half the rail in that window. VDD is also ramped from 0 V to the corner's supply in "
        f"{study.ramp_s * 1e6:g} us at {' and '.join(study.ramp_corners)}, and the peak current through the discharge "
        f"device must stay below {study.current_fraction:g} of the pulse current "
        f"({result.ramp_limit_a * 1e3:.1f} mA).\n\n{_limited(result)} The pulse is halved toward that current "
        f"{study.rail_runs} times with the chosen device.\n")
    return text


def summary(result):
    """Lines for the terminal: the budget, the candidates, the choice and the timer's figures."""
    corner = result.corner
    lines = [f"leakage at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), widths of M1 to M4 "
             f"from {result.core_source}"]
    for entry in [*result.entries, result.alternative]:
        counted = "" if entry.counted else ", not counted"
        lines.append(f"  {entry.name}: {_nano(entry.leakage_a)} nA ({entry.source}{counted})")
    lines.append("  n-well to substrate: not modelled by the kit")
    lines += [f"  {line}: {_nano(value)} nA" for line, value in _budget(result)]
    lines.append("candidates")
    for item in result.candidates:
        if not item.fingers:
            lines.append(f"  stack {item.stack}, {item.finger_width_um:g} um fingers: none fits")
            continue
        currents = ", ".join(f"{value:.3f} A at {name}" for name, value in item.conduction_a.items())
        lines.append(f"  {item.label}: {_nano(item.leakage_a)} nA, {currents}, peak rail {item.peak_v:.2f} V"
                     f"{', chosen' if item is result.chosen else ''}")
    lines.append("timer and inverter with the chosen discharge device")
    for item in result.pulses:
        lines.append(f"  pulse at {item.corner}: peak rail {item.peak_v:.2f} V, least margin of trig over half the "
                     f"rail {item.hold_margin:.3f} V at {item.hold_at * 1e9:.1f} ns, trig {item.trig_end:.2f} V of "
                     f"{item.rail_end:.2f} V at the end")
    for item in result.ramps:
        lines.append(f"  ramp at {item.corner}: peak discharge current {item.peak_current * 1e6:.3g} uA, peak trig "
                     f"{item.peak_trig * 1e3:.3g} mV")
    lines.append(f"  {_limited(result)}")
    return lines


def _limited(result):
    study = result.study
    corner = study.conduction_corners[0]
    return (f"The rail stays within the {result.rail_limit_v:g} V of the {study.rail_row} row up to a pulse of "
            f"{result.limited_a:.3f} A at {corner} (to {study.pulse_current_a / 2 ** study.rail_runs * 1e3:.0f} mA), "
            f"or {result.limited_a * reference.R_HBM_OHM / 1000:.2f} kV as I x {reference.R_HBM_OHM / 1000:g} kohm.")


def record(result):
    study = result.study
    return {
        "generated": result.generated,
        "runs": result.runs,
        "corner": asdict(result.corner),
        "row": {"name": study.row, "limit_a": result.limit_a, "margin": study.margin},
        "core_source": result.core_source,
        "entries": [asdict(entry) for entry in result.entries],
        "timer_nmos_comparison": asdict(result.alternative),
        "not_modelled": ["n-well to substrate junctions of esd_dp and of every PMOS"],
        "counted_a": result.counted_a,
        "share_a": result.share_a,
        "allocation_a": result.allocation_a,
        "rail_limit_v": result.rail_limit_v,
        "limited_a": result.limited_a,
        "candidates": [{**asdict(item), "width_um": item.width_um, "tried": [list(pair) for pair in item.tried]}
                       for item in result.candidates],
        "chosen": {"stack": result.chosen.stack, "finger_width_um": result.chosen.finger_width_um,
                   "fingers": result.chosen.fingers, "length_um": result.chosen.length_um},
        "specified": {"stack": result.cell.stack, "finger_width_um": result.cell.finger_width_um,
                      "fingers": result.cell.fingers, "length_um": result.cell.length_um,
                      "leakage_a": result.specified_leakage_a, "run": "leak-specified"},
        "whole_clamp_a": result.whole_clamp_a,
        "block_a": result.block_a,
        "specified_block_a": result.specified_block_a,
        "pulses": [asdict(item) for item in result.pulses],
        "ramps": [asdict(item) for item in result.ramps],
        "ramp_limit_a": result.ramp_limit_a,
        "problems": result.problems(),
    }


def save(result, output):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "leakage.rst").write_text(leakage_rst(result))
    (output / "candidates.rst").write_text(candidates_rst(result))
    (output / "study.json").write_text(json.dumps(record(result), indent=1, allow_nan=False) + "\n")
