import bisect
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import noise, parameters, spice
from .kit import KitError, check_kit
from .noise import NoiseError
from .spice import SpiceError

KIT = "ihp-sg13g2"
OPERATING_BENCH = spice.BENCHES / "operating.spice"
STACK_BENCH = spice.BENCHES / "stack.spice"
PROCESSES = ("tt", "ss", "ff")
CORNER_KEYS = ("name", "process", "vdd", "temp")

FREQUENCY = 24e9
LOW_FREQUENCY = 1e9
REFERENCE_COUNT = 8
MIN_FINGERS = 3

# the kit's valid range of the lv nmos model, per finger
FINGER_UM = (0.15, 10.0)
LENGTH_UM = (0.13, 10.0)

# the source admittances are a centre and six points on a circle around Yopt ~ (0.35 - 0.87j) Im(Y11),
# as read from dense fits over the tt sweep. The fit is exact for any well spread set, so the
# estimate only keeps the points near the optimum and the design matrix well conditioned.
CONDUCTANCE_RATIO = 0.35
SUSCEPTANCE_RATIO = 0.87
SPREAD = 0.3
SOURCE_RADIUS = (0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0)
SOURCE_ANGLE = tuple(math.radians(angle) for angle in (0, 0, 60, 120, 180, 240, 300))

# ngspice prints twelve digits here and the noise factors of these benches fit the two-port
# form to about 1e-8, so a larger residual means the fit or the run went wrong
MAX_RESIDUAL = 1e-5
CHECK_TOLERANCE = 1e-5
CHECK_OHM = 50.0
READBACK_V = 1e-9


class OperatingError(Exception):
    pass


# corners

# the kit's resistor and capacitor libraries, typical where a corner names none
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

@dataclass(frozen=True)
class Mos:
    model: str
    finger_width_um: float
    fingers: int
    length_um: float

    @property
    def width_um(self):
        return round(self.finger_width_um * self.fingers, 6)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def library(self):
        return f"mos_{self.process}"


def _number(value, what, positive=False):
    return float(parameters.number(value, what, OperatingError, positive))


def _whole(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise OperatingError(f"{what} must be a whole number from {least}, got {value!r}")
    return value


def _corner(entry, where):
    if not isinstance(entry, dict):
        raise OperatingError(f"{where}: a corner must be a table of {', '.join(CORNER_KEYS)}")
    missing = [key for key in CORNER_KEYS if key not in entry]
    if missing:
        raise OperatingError(f"{where}: corner has no {', '.join(missing)}")
    name, process = entry["name"], entry["process"]
    if not isinstance(name, str) or not name:
        raise OperatingError(f"{where}: corner name must be a word, got {name!r}")
    if process not in PROCESSES:
        raise OperatingError(f"{where}: corner {name} has process {process!r}, which is not one of "
                             f"{', '.join(PROCESSES)}")
    passives = {key: entry.get(key, "typ") for key in ("res", "cap")}
    for key, value in passives.items():
        if value not in PASSIVE_CORNERS:
            raise OperatingError(f"{where}: corner {name} names the {key} corner {value!r}, which is not one of "
                                 f"{', '.join(PASSIVE_CORNERS)}")
    return Corner(name, process, _number(entry["vdd"], f"{where}: corner {name} vdd", positive=True),
                  _number(entry["temp"], f"{where}: corner {name} temp"), **passives)


def corners(limits_path):
    path = Path(limits_path)
    data = parameters.toml(path, "limits file", OperatingError)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise OperatingError(f"{path}: no [[corner]] entries")
    found = [_corner(entry, str(path)) for entry in entries]
    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise OperatingError(f"{path}: corner {', '.join(repeated)} is given more than once")
    return found


# points

@dataclass(frozen=True)
class Point:
    """One instance of the unit at one bias, in SI units; width is in um and density in A/um."""
    corner: str
    vds: float
    vgs: float
    width: float
    ids: float
    gm: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    ft: float
    vdsat: float
    rg: float
    gm_op: float
    cgg_op: float
    ft_op: float
    y: tuple
    noise: noise.Parameters
    nfmin_sp_db: float
    residual: float

    @property
    def density(self):
        return self.ids / self.width


@dataclass(frozen=True)
class StackPoint:
    """M1 under M2 at one M1 gate voltage; currents and the middle node per M1 instance."""
    corner: str
    m2_ratio: float
    vgs: float
    width: float
    ids: float
    vds1: float
    vdsat1: float
    vgs2: float
    middle_capacitance: float
    middle_conductance: float

    @property
    def density(self):
        return self.ids / self.width


def _unit(ng, finger_um, length_um):
    ng = _whole(ng, "ng", MIN_FINGERS)
    finger_um = _number(finger_um, "finger_um", positive=True)
    length_um = _number(length_um, "length_um", positive=True)
    for value, (low, high), what in ((finger_um, FINGER_UM, "finger width"), (length_um, LENGTH_UM, "length")):
        if not low <= value <= high:
            raise OperatingError(f"{what} {value:g} um is outside the model's {low:g} to {high:g} um")
    return ng, finger_um, length_um


def _gate_voltages(values):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise OperatingError("gate voltages must be a list of numbers") from None
    if not values:
        raise OperatingError("no gate voltages given")
    for value in values:
        _number(value, "gate voltage")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise OperatingError("gate voltages must rise strictly")
    return values


def instances(prefix, drain, gate, source, count, ng, finger_um, length_um, bulk="0"):
    """count instance lines of the unit under rfmode 1."""
    return "\n".join(f"x{prefix}{index} {drain} {gate} {source} {bulk} sg13_lv_nmos w={ng * finger_um!r}u "
                     f"l={length_um!r}u ng={ng} rfmode=1" for index in range(1, count + 1))


def _checked_corner(corner):
    if not isinstance(corner, Corner):
        raise OperatingError(f"corner must be a Corner, got {corner!r}")
    return corner


def _run(deck, run_root, timeout_s, wanted, name, kit, label):
    try:
        return spice.run(deck, run_root, timeout_s, wanted, name=name, kit=kit)
    except SpiceError as error:
        raise OperatingError(f"{label}: {error}") from None


def _readback(values, point, requested, label):
    applied = values[f"vgs_{point}"]
    if abs(applied - requested) > READBACK_V:
        raise OperatingError(f"{label}: asked for VGS {requested!r} V, ngspice applied {applied!r} V")
    return requested


def _sources():
    return range(len(SOURCE_RADIUS))


def _operating_names(count):
    names = ["check_noise"]
    for point in range(count):
        names += [f"{name}_{point}" for name in (
            "vgs", "current", "gm_op", "cgg_op", "fug", "vdss", "rg",
            "y11_low_re", "y11_low_im", "y21_low_re", "y12_low_im", "y22_low_re",
            "y11_re", "y11_im", "y21_re", "y21_im", "y12_re", "y12_im", "y22_re", "y22_im", "nfmin_sp")]
        for source in _sources():
            names += [f"{name}_{point}_{source}" for name in ("rs", "ls", "noise")]
    return names


def _fit(values, point, frequency, count, label):
    omega = 2 * math.pi * frequency
    impedances = np.array([complex(values[f"rs_{point}_{source}"], omega * values[f"ls_{point}_{source}"])
                           for source in _sources()])
    try:
        factors = np.array([noise.factor_from_input_noise(values[f"noise_{point}_{source}"],
                                                          values[f"rs_{point}_{source}"]) for source in _sources()])
        fitted = noise.fit(1 / impedances, factors)
    except NoiseError as error:
        raise OperatingError(f"{label}: noise fit: {error}") from None
    residual = float(np.max(np.abs(fitted.factor(1 / impedances) - factors) / factors))
    if residual > MAX_RESIDUAL:
        raise OperatingError(f"{label}: the noise factors leave a fit residual of {residual:.3g}, above "
                             f"{MAX_RESIDUAL:g}")
    return noise.Parameters(fitted.fmin, fitted.rn * count, fitted.yopt / count), residual


def sweep(corner, vds, vgs_values, ng, finger_um, length_um, frequency, run_root, timeout_s,
          count=REFERENCE_COUNT, kit=KIT):
    """Points per instance along the gate voltages at one drain voltage, from one ngspice run of a
    reference device of count instances."""
    vds = _number(vds, "vds", positive=True)
    vgs_values = _gate_voltages(vgs_values)
    ng, finger_um, length_um = _unit(ng, finger_um, length_um)
    frequency = _number(frequency, "frequency", positive=True)
    if frequency <= LOW_FREQUENCY:
        raise OperatingError(f"frequency {frequency:g} Hz must lie above the {LOW_FREQUENCY:g} Hz of the "
                             f"capacitances")
    count = _whole(count, "count")
    corner = _checked_corner(corner)
    label = f"corner {corner.name}, VDS {vds:g} V"
    if not OPERATING_BENCH.is_file():
        raise OperatingError(f"testbench {OPERATING_BENCH} does not exist")

    deck = spice.fill(OPERATING_BENCH.read_text(), {
        "process": corner.process,
        "temp": repr(corner.temp),
        "vds": repr(vds),
        "y_devices": instances("y", "dy", "gy", "0", count, ng, finger_um, length_um),
        "noise_devices": instances("n", "dn", "gn", "0", count, ng, finger_um, length_um),
        "sp_devices": instances("s", "dp", "gp", "0", count, ng, finger_um, length_um),
        "source_dtemp": repr(noise.T0 - noise.kelvin(corner.temp)),
        "check_ohm": repr(CHECK_OHM),
        "vgs_values": " ".join(repr(value) for value in vgs_values),
        "source_radius": " ".join(repr(value) for value in SOURCE_RADIUS),
        "source_angle": " ".join(repr(value) for value in SOURCE_ANGLE),
        "conductance_ratio": repr(CONDUCTANCE_RATIO),
        "susceptance_ratio": repr(SUSCEPTANCE_RATIO),
        "spread": repr(SPREAD),
        "frequency": repr(frequency),
        "low_frequency": repr(LOW_FREQUENCY),
        "points": " ".join(str(point) for point in range(len(vgs_values))),
        "sources": " ".join(str(source) for source in _sources()),
    })
    values = _run(deck, run_root, timeout_s, _operating_names(len(vgs_values)), f"operating-{corner.name}", kit,
                  label)

    check = noise.factor_from_input_noise(values["check_noise"], CHECK_OHM)
    if abs(check - 1) > CHECK_TOLERANCE:
        raise OperatingError(f"{label}: the lone source resistor reads a noise factor of {check:.8f}, so it is "
                             f"not held at {noise.T0:g} K")

    low_omega = 2 * math.pi * LOW_FREQUENCY
    width = ng * finger_um
    points = []
    for point, requested in enumerate(vgs_values):
        at = f"{label}, VGS {requested:g} V"
        value = lambda name: values[f"{name}_{point}"]
        vgs = _readback(values, point, requested, at)
        cgg = value("y11_low_im") / low_omega / count
        cgd = -value("y12_low_im") / low_omega / count
        gm = value("y21_low_re") / count
        if cgg <= 0:
            raise OperatingError(f"{at}: Im(Y11) gives a gate capacitance of {cgg:.4g} F")
        y = tuple(tuple(complex(value(f"y{row}{column}_re"), value(f"y{row}{column}_im")) / count
                        for column in (1, 2)) for row in (1, 2))
        parameters, residual = _fit(values, point, frequency, count, at)
        points.append(Point(
            corner=corner.name, vds=vds, vgs=vgs, width=width, ids=value("current") / count,
            gm=gm, gds=value("y22_low_re") / count, cgg=cgg, cgs=cgg - cgd, cgd=cgd,
            ft=gm / (2 * math.pi * cgg), vdsat=value("vdss"), rg=value("rg"),
            gm_op=value("gm_op"), cgg_op=value("cgg_op"), ft_op=value("fug"),
            y=y, noise=parameters, nfmin_sp_db=value("nfmin_sp"), residual=residual))
    return points


def stack(corner, m2_count, vgs_values, ng, finger_um, length_um, run_root, timeout_s, m1_count=REFERENCE_COUNT,
          frequency=FREQUENCY, kit=KIT):
    """M1 of m1_count instances under M2 of m2_count instances of the same unit, M2's gate and drain at
    the corner's VDD. The middle node's capacitance is read at frequency."""
    m2_count = _whole(m2_count, "m2_count")
    m1_count = _whole(m1_count, "m1_count")
    vgs_values = _gate_voltages(vgs_values)
    ng, finger_um, length_um = _unit(ng, finger_um, length_um)
    frequency = _number(frequency, "frequency", positive=True)
    corner = _checked_corner(corner)
    label = f"corner {corner.name}, stack of {m1_count} under {m2_count}"
    if not STACK_BENCH.is_file():
        raise OperatingError(f"testbench {STACK_BENCH} does not exist")

    deck = spice.fill(STACK_BENCH.read_text(), {
        "process": corner.process,
        "temp": repr(corner.temp),
        "vdd": repr(corner.vdd),
        "lower_devices": instances("lower", "mid", "lower_gate", "0", m1_count, ng, finger_um, length_um),
        "upper_devices": instances("upper", "drain", "upper_gate", "mid", m2_count, ng, finger_um, length_um),
        "vgs_values": " ".join(repr(value) for value in vgs_values),
        "frequency": repr(frequency),
        "points": " ".join(str(point) for point in range(len(vgs_values))),
    })
    wanted = [f"{name}_{point}" for point in range(len(vgs_values))
              for name in ("vgs", "current", "vds1", "vdsat1", "vgs2", "mid_g", "mid_b")]
    values = _run(deck, run_root, timeout_s, wanted, f"stack-{corner.name}", kit, label)

    omega = 2 * math.pi * frequency
    points = []
    for point, requested in enumerate(vgs_values):
        value = lambda name: values[f"{name}_{point}"]
        points.append(StackPoint(
            corner=corner.name, m2_ratio=m2_count / m1_count,
            vgs=_readback(values, point, requested, f"{label}, VGS {requested:g} V"), width=ng * finger_um,
            ids=value("current") / m1_count, vds1=value("vds1"), vdsat1=value("vdsat1"), vgs2=value("vgs2"),
            middle_capacitance=value("mid_b") / omega / m1_count, middle_conductance=value("mid_g") / m1_count))
    return points


# interpolation

def _mix(low, high, fraction):
    if isinstance(low, noise.Parameters):
        return noise.Parameters(_mix(low.fmin, high.fmin, fraction), _mix(low.rn, high.rn, fraction),
                                _mix(low.yopt, high.yopt, fraction))
    if isinstance(low, tuple):
        return tuple(_mix(a, b, fraction) for a, b in zip(low, high))
    if isinstance(low, str):
        return low
    return low + (high - low) * fraction


def _blend(low, high, fraction):
    return type(low)(**{item.name: _mix(getattr(low, item.name), getattr(high, item.name), fraction)
                        for item in fields(low)})


def _along(rows, density, label):
    densities = [row.density for row in rows]
    if any(later <= earlier for earlier, later in zip(densities, densities[1:])):
        raise OperatingError(f"{label}: the current density does not rise with the gate voltage")
    if not densities[0] <= density <= densities[-1]:
        raise OperatingError(f"{label}: {density:.6g} A/um lies outside the swept {densities[0]:.6g} to "
                             f"{densities[-1]:.6g} A/um")
    upper = min(bisect.bisect_left(densities, density), len(rows) - 1)
    if densities[upper] == density or upper == 0:
        return rows[upper]
    lower = upper - 1
    return _blend(rows[lower], rows[upper], (density - densities[lower]) / (densities[upper] - densities[lower]))


def _between(groups, position, density, label, what, unit):
    keys = sorted(groups)
    if not keys[0] <= position <= keys[-1]:
        raise OperatingError(f"{label}: {what} {position:g}{unit} lies outside the swept {keys[0]:g} to "
                             f"{keys[-1]:g}{unit}")
    upper = bisect.bisect_left(keys, position)
    if keys[upper] == position:
        return _along(groups[keys[upper]], density, f"{label}, {what} {position:g}{unit}")
    lower = keys[upper - 1]
    low = _along(groups[lower], density, f"{label}, {what} {lower:g}{unit}")
    high = _along(groups[keys[upper]], density, f"{label}, {what} {keys[upper]:g}{unit}")
    return _blend(low, high, (position - lower) / (keys[upper] - lower))


# table

TABLE_KEYS = ("kit", "unit", "frequency", "low_frequency", "count", "m1_count", "sources", "generated", "runs",
              "corners", "points", "stack")
UNIT_KEYS = ("ng", "finger_um", "length_um")
POINT_REALS = ("vds", "vgs", "ids", "gm", "gds", "cgg", "cgs", "cgd", "ft", "vdsat", "rg", "gm_op", "cgg_op",
               "ft_op", "fmin", "rn", "nfmin_sp_db", "residual")
POINT_KEYS = ("corner",) + POINT_REALS + ("y", "yopt")
STACK_REALS = ("vgs", "ids", "vds1", "vdsat1", "vgs2", "middle_capacitance", "middle_conductance")
STACK_KEYS = ("corner", "m2_count") + STACK_REALS


@dataclass(frozen=True)
class Table:
    kit: str
    ng: int
    finger_um: float
    length_um: float
    frequency: float
    low_frequency: float
    count: int
    m1_count: int
    sources: int
    generated: str
    runs: int
    corners: tuple
    points: tuple
    stack: tuple

    @property
    def width(self):
        return self.ng * self.finger_um

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise OperatingError(f"the table has no corner {name!r}; it holds "
                             f"{', '.join(corner.name for corner in self.corners)}")

    def _sweeps(self, corner):
        name = corner.name if isinstance(corner, Corner) else corner
        self.corner(name)
        groups = {}
        for point in self.points:
            if point.corner == name:
                groups.setdefault(point.vds, []).append(point)
        if not groups:
            raise OperatingError(f"the table has no points at corner {name}")
        return name, groups

    def _stacks(self, corner):
        name = corner.name if isinstance(corner, Corner) else corner
        self.corner(name)
        groups = {}
        for point in self.stack:
            if point.corner == name:
                groups.setdefault(point.m2_ratio, []).append(point)
        if not groups:
            raise OperatingError(f"the table has no stack points at corner {name}")
        return name, groups

    def vds_values(self, corner):
        return sorted(self._sweeps(corner)[1])

    def m2_ratios(self, corner):
        return sorted(self._stacks(corner)[1])

    def density_range(self, corner):
        """Densities at which point and stack_point answer at every swept VDS and M2 ratio."""
        rows = list(self._sweeps(corner)[1].values()) + list(self._stacks(corner)[1].values())
        low = max(min(row.density for row in group) for group in rows)
        high = min(max(row.density for row in group) for group in rows)
        if not high > low:
            raise OperatingError(f"the sweeps at corner {corner} share no current density")
        return low, high

    def point(self, corner, vds, density):
        name, groups = self._sweeps(corner)
        vds = _number(vds, "vds")
        density = _number(density, "density", positive=True)
        found = _between(groups, vds, density, f"corner {name}", "VDS", " V")
        return replace(found, vds=vds)

    def stack_point(self, corner, m2_ratio, density):
        name, groups = self._stacks(corner)
        m2_ratio = _number(m2_ratio, "m2_ratio", positive=True)
        density = _number(density, "density", positive=True)
        found = _between(groups, m2_ratio, density, f"corner {name}", "M2/M1", "")
        return replace(found, m2_ratio=m2_ratio)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        head = {"kit": self.kit, "unit": {"ng": self.ng, "finger_um": self.finger_um, "length_um": self.length_um},
                "frequency": self.frequency, "low_frequency": self.low_frequency, "count": self.count,
                "m1_count": self.m1_count, "sources": self.sources, "generated": self.generated, "runs": self.runs}
        lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
        lines.append(' "corners": [')
        lines.append(",\n".join(f"  {json.dumps({key: getattr(corner, key) for key in CORNER_KEYS})}"
                                for corner in self.corners))
        lines.append(" ],")
        lines.append(' "points": [')
        lines.append(",\n".join(f"  {json.dumps(_point_record(point))}" for point in self.points))
        lines.append(" ],")
        lines.append(' "stack": [')
        lines.append(",\n".join(f"  {json.dumps(_stack_record(point, self.m1_count))}" for point in self.stack))
        lines.append(" ]")
        path.write_text("{\n" + "\n".join(lines) + "\n}\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise OperatingError(f"operating-point table {path} does not exist")
        try:
            data = json.loads(path.read_text(), parse_constant=lambda word: float(word))
        except (json.JSONDecodeError, UnicodeDecodeError) as failure:
            raise OperatingError(f"{path}: not readable as JSON ({failure})") from None
        where = str(path)
        _keys(data, TABLE_KEYS, where)
        try:
            check_kit(data["kit"])
        except KitError as error:
            raise OperatingError(f"{where}: {error}") from None
        _keys(data["unit"], UNIT_KEYS, f"{where}: unit")
        unit = data["unit"]
        try:
            ng, finger_um, length_um = _unit(unit["ng"], unit["finger_um"], unit["length_um"])
        except OperatingError as error:
            raise OperatingError(f"{where}: unit: {error}") from None
        frequency = _field(data, "frequency", where, positive=True)
        low_frequency = _field(data, "low_frequency", where, positive=True)
        count, m1_count, sources, runs = (_whole_field(data, key, where) for key in ("count", "m1_count", "sources",
                                                                                     "runs"))
        if not isinstance(data["generated"], str) or not data["generated"].strip():
            raise OperatingError(f"{where}: generated must name the command that made the table")

        if not isinstance(data["corners"], list) or not data["corners"]:
            raise OperatingError(f"{where}: corners must be a list of corners")
        for index, entry in enumerate(data["corners"]):
            _keys(entry, CORNER_KEYS, f"{where}: corners[{index}]")
        found = tuple(_corner(entry, f"{where}: corners[{index}]") for index, entry in enumerate(data["corners"]))
        names = [corner.name for corner in found]
        if len(set(names)) != len(names):
            raise OperatingError(f"{where}: a corner is given more than once")

        points = tuple(_point_from(record, f"{where}: points[{index}]", names, ng * finger_um)
                       for index, record in enumerate(_rows(data, "points", where)))
        stacks = tuple(_stack_from(record, f"{where}: stack[{index}]", names, ng * finger_um, m1_count)
                       for index, record in enumerate(_rows(data, "stack", where)))
        return cls(data["kit"], ng, finger_um, length_um, frequency, low_frequency, count, m1_count, sources,
                   data["generated"], runs, found, points, stacks)


def load(path):
    return Table.load(path)


def _pair(value):
    return [value.real, value.imag]


def _point_record(point):
    record = {"corner": point.corner}
    for key in POINT_REALS:
        if key in ("fmin", "rn"):
            record[key] = getattr(point.noise, key)
        else:
            record[key] = getattr(point, key)
    record["y"] = [[_pair(value) for value in row] for row in point.y]
    record["yopt"] = _pair(point.noise.yopt)
    return record


def _stack_record(point, m1_count):
    record = {"corner": point.corner, "m2_count": round(point.m2_ratio * m1_count)}
    record.update({key: getattr(point, key) for key in STACK_REALS})
    return record


def _keys(data, keys, where):
    if not isinstance(data, dict):
        raise OperatingError(f"{where}: expected a table of {', '.join(keys)}")
    parameters.exactly(data, keys, where, OperatingError)


def _field(data, key, where, positive=False):
    try:
        return _number(data[key], key, positive)
    except OperatingError as error:
        raise OperatingError(f"{where}: {error}") from None


def _whole_field(data, key, where):
    try:
        return _whole(data[key], key)
    except OperatingError as error:
        raise OperatingError(f"{where}: {error}") from None


def _complex(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise OperatingError(f"{where}: expected [real, imaginary]")
    real, imaginary = (_number(part, where) for part in value)
    return complex(real, imaginary)


def _rows(data, key, where):
    if not isinstance(data[key], list) or not data[key]:
        raise OperatingError(f"{where}: {key} must be a list of rows")
    return data[key]


def _corner_name(record, where, names):
    if record["corner"] not in names:
        raise OperatingError(f"{where}: corner {record['corner']!r} is not among the table's corners")
    return record["corner"]


def _point_from(record, where, names, width):
    _keys(record, POINT_KEYS, where)
    corner = _corner_name(record, where, names)
    reals = {key: _field(record, key, where) for key in POINT_REALS}
    y = record["y"]
    if not isinstance(y, list) or len(y) != 2 or any(not isinstance(row, list) or len(row) != 2 for row in y):
        raise OperatingError(f"{where}: y must be a 2x2 list of [real, imaginary]")
    y = tuple(tuple(_complex(value, f"{where}: y") for value in row) for row in y)
    try:
        parameters = noise.Parameters(reals.pop("fmin"), reals.pop("rn"), _complex(record["yopt"], f"{where}: yopt"))
    except NoiseError as error:
        raise OperatingError(f"{where}: {error}") from None
    return Point(corner=corner, width=width, y=y, noise=parameters, **reals)


def _stack_from(record, where, names, width, m1_count):
    _keys(record, STACK_KEYS, where)
    corner = _corner_name(record, where, names)
    m2_count = _whole_field(record, "m2_count", where)
    reals = {key: _field(record, key, where) for key in STACK_REALS}
    return StackPoint(corner=corner, m2_ratio=m2_count / m1_count, width=width, **reals)


# build

def build(limits_path, vds_values, vgs_values, m2_counts, ng, finger_um, length_um, frequency, run_root, workers,
          timeout_s, generated=None, count=REFERENCE_COUNT, m1_count=REFERENCE_COUNT, kit=KIT):
    """Every (corner, VDS) sweep and every (corner, M2 count) stack as its own ngspice run, spread over
    workers threads; the table keeps the order of the corners and of the values given."""
    found = corners(limits_path)
    vds_values = [_number(value, "vds", positive=True) for value in vds_values]
    if not vds_values or len(set(vds_values)) != len(vds_values):
        raise OperatingError("drain voltages must be a list of distinct values")
    m2_counts = [_whole(value, "m2_count") for value in m2_counts]
    if not m2_counts or len(set(m2_counts)) != len(m2_counts):
        raise OperatingError("M2 counts must be a list of distinct whole numbers")
    workers = _whole(workers, "workers")
    vgs_values = _gate_voltages(vgs_values)
    ng, finger_um, length_um = _unit(ng, finger_um, length_um)
    frequency = _number(frequency, "frequency", positive=True)
    if generated is None:
        generated = (f"operating.build({str(limits_path)!r}, vds {vds_values}, vgs {vgs_values}, m2 {m2_counts}, "
                     f"ng {ng}, finger_um {finger_um:g}, length_um {length_um:g}, frequency {frequency:g})")

    tasks = [(sweep, (corner, vds, vgs_values, ng, finger_um, length_um, frequency, run_root, timeout_s),
              {"count": count, "kit": kit}) for corner in found for vds in vds_values]
    tasks += [(stack, (corner, m2, vgs_values, ng, finger_um, length_um, run_root, timeout_s),
               {"m1_count": m1_count, "frequency": frequency, "kit": kit}) for corner in found for m2 in m2_counts]
    executor = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [executor.submit(function, *arguments, **keywords) for function, arguments, keywords in tasks]
        results = [future.result() for future in futures]
    finally:
        executor.shutdown(wait=True, cancel_futures=True)

    sweeps = len(found) * len(vds_values)
    return Table(kit, ng, finger_um, length_um, float(frequency), LOW_FREQUENCY, count, m1_count,
                 len(SOURCE_RADIUS), generated, len(tasks), tuple(found),
                 tuple(point for result in results[:sweeps] for point in result),
                 tuple(point for result in results[sweeps:] for point in result))
