import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, root

from . import equations, esd_table, gate, noise, operating, parameters, spice, spiral
from .parameters import exactly, json_file, number, read, toml

KEYS = ("limits", "frequency_ghz", "pad_dc_v", "stages", "stage_1", "power", "bias", "diodes", "device", "sweep",
        "input", "spirals", "allowance", "fold")
TOPOLOGIES = ("stacked", "folded")
SECTIONS = {
    "power": ("stages", "stage_1", "reference"),
    "bias": ("current_factor",),
    "diodes": ("table", "cells"),
    "device": ("length_um", "finger_um", "unit_fingers", "gate_ends", "gate_contacts_per_end"),
    "sweep": ("vds_v", "vgs_start_v", "vgs_stop_v", "vgs_step_v", "m2_instances"),
    "input": ("design_corner", "dc_block_reactance_ohm", "enable_time_constant_ns", "pad_target_ohm"),
    "spirals": ("area_um2", "wanted_q"),
    "allowance": ("s11_db", "nf_db"),
    "fold": ("densities_ma_per_um", "stages", "stage_1", "m2_ratios", "drop_v", "cf_reactance_ohm", "feed_ohm", "feed_bypass_pf", "gate2_ohm", "gate2_bypass_pf",
             "added_drain_gate_ff", "feed_low_factor", "header_finger_um", "header_fingers", "header_length_um"),
}
ROWS = ("s11_db", "nf_db", "power_mw", "enable_ns", "s21_db")
REFERENCE_OHM = 50.0
# the kit's cap_cmim subcircuit puts this in series with its plates
CMIM_SERIES_OHM = 0.055
PASSES = 12
CONVERGED = 1e-4
# the spirals' d is fitted on the drawing grid, so their inductance settles no finer than this
SETTLED_SPIRAL = 2e-3
CGS_LIMIT = 2e-12
CGS_STEP = 5e-15


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Intent:
    root: Path
    limits: Path
    frequency: float
    pad_dc_v: float
    stages: int
    power: dict
    current_factor: dict
    diode_table: Path
    diode_cells: tuple
    device: dict
    sweep: dict
    input: dict
    spirals: dict
    allowance: dict
    topology: str
    fold: object

    @property
    def omega(self):
        return 2 * math.pi * self.frequency


@dataclass(frozen=True)
class Limits:
    corners: tuple
    s11_db: float
    nf_db: float
    power_mw: float
    power_vdd: float
    enable_ns: float
    caps: dict
    s21_db: float

    def corner(self, name):
        found = [corner for corner in self.corners if corner.name == name]
        if len(found) != 1:
            raise SizingError(f"the limits file has no corner {name!r}")
        return found[0]


def _number(value, where, positive=False, whole=False):
    return number(value, where, SizingError, positive, whole)


def _section(data, name, path):
    return parameters.section(data, name, SECTIONS[name], path, SizingError)


def load_intent(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    data = read(path, KEYS, SizingError)
    sections = {name: _section(data, name, path) for name in SECTIONS}

    frequency = _number(data["frequency_ghz"], f"{path}: frequency_ghz", positive=True) * 1e9
    pad = _number(data["pad_dc_v"], f"{path}: pad_dc_v")
    stages = _number(data["stages"], f"{path}: stages", positive=True, whole=True)
    if stages != 2:
        raise SizingError(f"{path}: stages is {stages}, and the tool sizes the two-stage block only")
    power = dict(sections["power"])
    for key in ("stages", "reference"):
        _number(power[key], f"{path}: power.{key}", positive=True)
    if power["stages"] + power["reference"] >= 1:
        raise SizingError(f"{path}: the power shares add up to {power['stages'] + power['reference']:g}, which "
                          "leaves nothing for the bias spread and the clamp")
    if not isinstance(power["stage_1"], list) or not power["stage_1"]:
        raise SizingError(f"{path}: power.stage_1 must list the shares of stage 1 to try")
    for share in power["stage_1"]:
        _number(share, f"{path}: power.stage_1", positive=True)
        if share >= power["stages"]:
            raise SizingError(f"{path}: a stage 1 share of {share:g} leaves stage 2 nothing of {power['stages']:g}")
    if len(set(power["stage_1"])) != len(power["stage_1"]):
        raise SizingError(f"{path}: power.stage_1 lists a share twice")
    factors = sections["bias"]["current_factor"]
    if not isinstance(factors, dict) or not factors:
        raise SizingError(f"{path}: bias.current_factor must be a table of process names")
    factors = {key: _number(value, f"{path}: bias.current_factor.{key}", positive=True)
               for key, value in factors.items()}
    cells = sections["diodes"]["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise SizingError(f"{path}: diodes.cells must be a list of cell names")
    if not isinstance(sections["diodes"]["table"], str):
        raise SizingError(f"{path}: diodes.table must be a path")
    device = {key: _number(value, f"{path}: device.{key}", positive=True,
                           whole=key in ("unit_fingers", "gate_ends", "gate_contacts_per_end"))
              for key, value in sections["device"].items()}
    if device["unit_fingers"] < 3:
        raise SizingError(f"{path}: device.unit_fingers is {device['unit_fingers']}, and instances keep 3 or more")
    if device["gate_ends"] not in (1, 2):
        raise SizingError(f"{path}: device.gate_ends must be 1 or 2")
    sweep = dict(sections["sweep"])
    for key in ("vds_v", "m2_instances"):
        if not isinstance(sweep[key], list) or len(sweep[key]) < 2:
            raise SizingError(f"{path}: sweep.{key} must list two or more values")
    sweep["vds_v"] = [_number(value, f"{path}: sweep.vds_v", positive=True) for value in sweep["vds_v"]]
    sweep["m2_instances"] = [_number(value, f"{path}: sweep.m2_instances", positive=True, whole=True)
                             for value in sweep["m2_instances"]]
    for key in ("vgs_start_v", "vgs_stop_v", "vgs_step_v"):
        _number(sweep[key], f"{path}: sweep.{key}", positive=True)
    if sweep["vgs_stop_v"] <= sweep["vgs_start_v"]:
        raise SizingError(f"{path}: sweep.vgs_stop_v must lie above vgs_start_v")
    inputs = dict(sections["input"])
    if not isinstance(inputs["design_corner"], str):
        raise SizingError(f"{path}: input.design_corner must be a corner name")
    for key in ("dc_block_reactance_ohm", "enable_time_constant_ns"):
        _number(inputs[key], f"{path}: input.{key}", positive=True)
    target = inputs["pad_target_ohm"]
    if not isinstance(target, list) or len(target) != 2:
        raise SizingError(f"{path}: input.pad_target_ohm must be a resistance and a reactance")
    inputs["pad_target_ohm"] = complex(_number(target[0], f"{path}: input.pad_target_ohm", positive=True),
                                       _number(target[1], f"{path}: input.pad_target_ohm"))
    spirals = {key: _number(value, f"{path}: spirals.{key}", positive=True)
               for key, value in sections["spirals"].items()}
    allowance = {key: _number(value, f"{path}: allowance.{key}", positive=True)
                 for key, value in sections["allowance"].items()}
    if not isinstance(data["limits"], str):
        raise SizingError(f"{path}: limits must be a path")
    if data["stage_1"] not in TOPOLOGIES:
        raise SizingError(f"{path}: stage_1 must be one of {', '.join(TOPOLOGIES)}, got {data['stage_1']!r}")
    from . import fold
    return Intent(root, root / data["limits"], frequency, pad, stages, power, factors,
                  root / sections["diodes"]["table"], tuple(cells), device, sweep, inputs, spirals, allowance,
                  data["stage_1"], fold.load(sections["fold"], path))


def load_limits(path):
    path = Path(path)
    data = toml(path, "limits file", SizingError)
    try:
        corners = tuple(operating.corners(path))
    except operating.OperatingError as failure:
        raise SizingError(str(failure)) from None
    rows = {}
    for row in data.get("spec", []):
        name = row.get("name")
        if name in ROWS:
            rows[name] = row
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SizingError(f"{path}: no spec row {', '.join(missing)}")
    for name, bound in (("s11_db", "max"), ("nf_db", "max"), ("power_mw", "max"), ("enable_ns", "max"),
                        ("s21_db", "min")):
        if bound not in rows[name]:
            raise SizingError(f"{path}: spec row {name} has no {bound}")
    at = rows["power_mw"].get("at", {})
    if "vdd" not in at:
        raise SizingError(f"{path}: spec row power_mw names no vdd")
    return Limits(corners,
                  _number(rows["s11_db"]["max"], f"{path}: s11_db max"),
                  _number(rows["nf_db"]["max"], f"{path}: nf_db max", positive=True),
                  _number(rows["power_mw"]["max"], f"{path}: power_mw max", positive=True),
                  _number(at["vdd"], f"{path}: power_mw vdd", positive=True),
                  _number(rows["enable_ns"]["max"], f"{path}: enable_ns max", positive=True),
                  {entry.get("name"): entry.get("cap", "typ") for entry in data.get("corner", [])},
                  _number(rows["s21_db"]["min"], f"{path}: s21_db min"))


@dataclass(frozen=True)
class FirstPass:
    ls: float
    lg: float | None
    zs: complex | None
    lg_large: float | None
    zs_large: complex | None
    c1_limit: float
    note: str


@dataclass(frozen=True)
class SecondPass:
    ls: float
    lg: float
    zin: complex
    zs: complex


def first_pass(omega, gm, cgst, c1, ci, reference=REFERENCE_OHM):
    """LS for Re(Zin) = reference, then LG as the smaller root that cancels Im(Zs), CI folded in."""
    ls = reference * cgst / gm
    zin = complex(equations.zin(omega=omega, gm=gm, cgst=cgst, ls=ls))
    limit = float(equations.c1_limit(omega=omega, resistance=reference))
    if c1 > limit:
        return FirstPass(ls, None, None, None, None, limit,
                         f"no LG cancels Im(Zs): C1 {c1 * 1e15:.1f} fF lies above {limit * 1e15:.1f} fF, "
                         f"the most a {reference:g} ohm Re(Zin) allows")
    found = []
    for root in (equations.root_small, equations.root_large):
        reactance = float(root(resistance=reference, susceptance=omega * c1))
        lg = (reactance - zin.imag + 1 / (omega * ci)) / omega
        zs = complex(equations.zs(omega=omega, gm=gm, cgst=cgst, ls=ls, c1=c1, ci=ci, lg=lg)) if lg > 0 else None
        found.append((lg if lg > 0 else None, zs))
    (lg, zs), (lg_large, zs_large) = found
    note = "smaller root taken" if lg else "the smaller root needs a negative LG"
    return FirstPass(ls, lg, zs, lg_large, zs_large, limit, note)


def second_pass(omega, gm, cgst, c1, g1, ci, r_ci, r_g, q_ls, q_lg, reference=REFERENCE_OHM):
    """LS and LG together for Zs = reference, with the series losses of LG, LS and CI and the gate resistance."""
    values = dict(omega=omega, gm=gm, cgst=cgst, c1=c1, g1=g1, ci=ci, r_ci=r_ci, r_g=r_g, q_ls=q_ls, q_lg=q_lg,
                  reference=reference)
    ls = float(equations.second_ls(**values))
    lg = float(equations.second_lg(**values))
    if not (math.isfinite(ls) and math.isfinite(lg)) or ls <= 0 or lg <= 0:
        needed = complex(equations.branch_matched(omega=omega, c1=c1, g1=g1, reference=reference))
        raise SizingError(f"no positive LS and LG give Zs = {reference:g} ohm (LS {ls * 1e12:.1f} pH, LG "
                          f"{lg * 1e12:.1f} pH): the gate branch must be {needed.real:.1f}{needed.imag:+.1f}j ohm, "
                          f"and the gate resistance and CI's loss are {r_g + r_ci:.1f} ohm")
    zin = complex(equations.zin_lossy(omega=omega, gm=gm, cgst=cgst, ls=ls, r_ls=omega * ls / q_ls))
    zs = complex(equations.zs_lossy(omega=omega, gm=gm, cgst=cgst, ls=ls, lg=lg, c1=c1, g1=g1, ci=ci, r_ci=r_ci,
                                    r_g=r_g, r_ls=omega * ls / q_ls, r_lg=omega * lg / q_lg))
    return SecondPass(ls, lg, zin, zs)


# pad shunt from the diode table

@dataclass(frozen=True)
class Pad:
    view: str
    c1: float
    g1: float
    note: str


def load_diodes(path, cells, pad_v, vdd_v):
    """The table's rows of the pad's cells, each at the reverse bias that the pad's DC level gives."""
    path = Path(path)
    rows = json_file(path, "diode table", SizingError, "make esd-table builds it")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SizingError(f"{path}: expected a list of rows")
    found = {}
    for cell in cells:
        matches = [row for row in rows if row.get("cell") == cell]
        if len(matches) != 1:
            raise SizingError(f"{path}: expected one row of {cell}, found {len(matches)}")
        row = matches[0]
        for key in ("junction_ff", "wiring_ff", "model_24g_ff", "model_24g_kohm", "fingers", "hbm_kv", "reverse_v"):
            _number(row.get(key), f"{path}: {cell} {key}", positive=key not in ("wiring_ff", "reverse_v"))
        if row.get("device") not in ("dpantenna", "dantenna"):
            raise SizingError(f"{path}: {cell} names the device {row.get('device')!r}, not dpantenna or dantenna")
        reverse = esd_table.reverse_bias(row["device"], pad_v, vdd_v)
        if abs(row["reverse_v"] - reverse) > 1e-9:
            raise SizingError(f"{path}: {cell} was tabulated at {row['reverse_v']:g} V of reverse bias, and a pad "
                              f"at {pad_v:g} V with {vdd_v:g} V of supply gives {reverse:g} V")
        found[cell] = row
    return found


def finger_sets(path, cells, pad_v, vdd_v):
    """For each finger count that the table holds for every pad cell, with the cells' own comb, the rows
    of that count."""
    base = load_diodes(path, cells, pad_v, vdd_v)
    rows = json.loads(Path(path).read_text())
    counts = sorted({row.get("fingers") for row in rows if isinstance(row.get("fingers"), int)})
    sets = {}
    for count in counts:
        found = {}
        for cell, row in base.items():
            matches = [other for other in rows if other.get("device") == row["device"]
                       and other.get("comb") == row.get("comb") and other.get("fingers") == count]
            if len(matches) == 1:
                found[cell] = matches[0]
        if len(found) == len(base):
            names = [row["cell"] for row in found.values()]
            sets[count] = load_diodes(path, names, pad_v, vdd_v)
    return sets


def pads(rows):
    """C1 as signoff's kit-model runs see it, as silicon has it, and the midpoint the match is sized to."""
    kit_c = sum(row["wiring_ff"] + row["model_24g_ff"] for row in rows.values()) * 1e-15
    kit_g = sum(1 / (row["model_24g_kohm"] * 1e3) for row in rows.values())
    junction_c = sum(row["junction_ff"] + row["wiring_ff"] for row in rows.values()) * 1e-15
    return {
        "kit": Pad("kit", kit_c, kit_g, "the kit's diode models at 24 GHz (series rs hides the junction) and "
                   "the extracted wiring"),
        "junction": Pad("junction", junction_c, 0.0, "the junction at its reverse bias and the extracted wiring; "
                        "the drawn series resistance of fingers and contacts is not included"),
        "design": Pad("design", (kit_c + junction_c) / 2, kit_g / 2, "midpoint of the two views"),
    }


# picks

def least(candidates, key, order=lambda candidate: candidate):
    """The candidate of least key; a tie goes to the least in order, so the result does not depend on
    the order of the candidates."""
    candidates = list(candidates)
    if not candidates:
        raise SizingError("nothing to choose from")
    values = [key(candidate) for candidate in candidates]
    if not all(math.isfinite(value) for value in values):
        raise SizingError("a candidate has no finite figure to compare")
    best = min(values)
    return min((candidate for candidate, value in zip(candidates, values) if value == best), key=order)


# current density

@dataclass(frozen=True)
class CornerPoint:
    corner: str
    density: float
    vds1: float
    vdsat1: float
    fmin_db: float
    ft: float

    @property
    def headroom(self):
        return self.vds1 - self.vdsat1


@dataclass(frozen=True)
class RatioChoice:
    ratio: float
    density: float
    free_density: float
    bound: float
    bound_corner: str
    worst_fmin_db: float
    worst_corner: str
    middle_ff: float


@dataclass(frozen=True)
class Density:
    ratio: float
    density: float
    tt_density: float
    options: tuple
    outside: int
    slow: int
    points: tuple


def corner_factor(intent, corner):
    if corner.process not in intent.current_factor:
        raise SizingError(f"bias.current_factor has no factor for process {corner.process!r} (corner {corner.name})")
    return intent.current_factor[corner.process]


def corner_point(table, corner, ratio, density):
    stack = table.stack_point(corner.name, ratio, density)
    point = table.point(corner.name, stack.vds1, density)
    return stack, point


def _evaluate(table, corners, factors, ratio, density):
    found = []
    for corner in corners:
        local = density * factors[corner.name]
        stack, point = corner_point(table, corner, ratio, local)
        found.append(CornerPoint(corner.name, local, stack.vds1, stack.vdsat1, point.noise.fmin_db, point.ft))
    return tuple(found)


def choose_density(table, corners, factors, ratios, grid, frequency):
    """The density of least worst-corner NFmin with M1 in saturation at every corner, for the least M2
    ratio whose headroom does not cut that density. Densities at which fT lies below the frequency at
    some corner are left out: there the model's NFmin falls again as the current and its noise vanish,
    while the gain goes with them and the following stage's noise takes over."""
    options, points, outside, slow = [], {}, set(), set()
    for ratio in ratios:
        evaluated = {}
        for density in grid:
            try:
                evaluated[density] = _evaluate(table, corners, factors, ratio, density)
            except operating.OperatingError:
                outside.add(density)
        if not evaluated:
            raise SizingError(f"no density of the grid lies inside the sweep at every corner for M2 ratio {ratio:g}")
        worst = {density: max(found, key=lambda item: (item.fmin_db, item.corner))
                 for density, found in evaluated.items()}
        fast = [density for density, found in evaluated.items() if min(item.ft for item in found) >= frequency]
        slow.update(set(evaluated) - set(fast))
        if not fast:
            raise SizingError(f"fT stays below {frequency / 1e9:g} GHz at some corner at every swept density")
        inside = [density for density in fast if min(item.headroom for item in evaluated[density]) >= 0]
        if not inside:
            raise SizingError(f"M1 leaves saturation at every swept density with M2 ratio {ratio:g}")
        bound = max(inside)
        above = [density for density in fast if density > bound]
        binding = min(evaluated[min(above)] if above else evaluated[bound],
                      key=lambda item: (item.headroom, item.corner))
        chosen = least(inside, lambda density: worst[density].fmin_db)
        free = least(fast, lambda density: worst[density].fmin_db)
        middle = table.stack_point(corners[0].name, ratio, chosen * factors[corners[0].name]).middle_capacitance
        options.append(RatioChoice(ratio, chosen, free, bound, binding.corner, worst[chosen].fmin_db,
                                   worst[chosen].corner, middle * 1e15))
        points[ratio] = {density: evaluated[density] for density in fast}
    unbound = [option for option in options if option.density == option.free_density]
    if unbound:
        pick = min(unbound, key=lambda option: option.ratio)
    else:
        pick = least(options, lambda option: option.worst_fmin_db, lambda option: option.ratio)
    tt = [corner for corner in corners if corner.process == "tt"]
    tt_density = least(points[pick.ratio], lambda density: [item for item in points[pick.ratio][density]
                                                            if item.corner == tt[0].name][0].fmin_db) \
        if tt else float("nan")
    return Density(pick.ratio, pick.density, tt_density, tuple(options), len(outside), len(slow),
                   points[pick.ratio][pick.density])


# two-ports with their noise

ZERO = np.zeros((2, 2), dtype=complex)


def device_port(point, count):
    """Y and noise correlation of count instances in parallel, common source."""
    y = count * np.asarray(point.y, dtype=complex)
    chain, _ = noise.convert(y, ZERO, "y", "chain")
    return noise.convert(chain, noise.chain_correlation(point.noise.scaled(count)), "chain", "y")


def input_stage(omega, point, count, cgs, source_impedance, temp_c):
    """Chain matrix and correlation of M1 with CGS across gate and source and the source inductor in the
    common lead."""
    y, correlation = device_port(point, count)
    capacitor = np.array([[1j * omega * cgs, 0], [0, 0]], dtype=complex)
    y, correlation = noise.parallel((y, correlation), (capacitor, ZERO))
    z, correlation = noise.convert(y, correlation, "y", "z")
    z, correlation = noise.series((z, correlation), noise.feedback_element(source_impedance, noise.kelvin(temp_c)))
    return noise.convert(z, correlation, "z", "chain")


def spiral_chain(model, frequency, temp_c):
    y = model.admittance(frequency, temp_c)[0]
    return noise.convert(y, noise.passive(y, "y", noise.kelvin(temp_c)), "y", "chain")


def front(omega, pad, ci, gate_inductor, temp_c, rb1=None):
    """Pad shunt, DC block and the gate inductor's two-port, and RB1 across the gate when given."""
    parts = [noise.shunt_element(pad.g1 + 1j * omega * pad.c1, noise.kelvin(temp_c)), capacitor(omega, ci, temp_c),
             gate_inductor]
    if rb1 is not None:
        parts.append(noise.shunt_element(1 / rb1, noise.kelvin(temp_c)))
    return parts


def input_impedance(chain, load):
    return (chain[0, 0] * load + chain[0, 1]) / (chain[1, 0] * load + chain[1, 1])


def output_impedance(chain, source):
    return (chain[1, 1] * source + chain[0, 1]) / (chain[1, 0] * source + chain[0, 0])


def optimum_impedance(chain_correlation):
    return noise.parameters_from_chain(chain_correlation).zopt


def spiral_impedance(model, frequency, temp_c):
    return complex(model.series(frequency, temp_c))


def scaled_series(model, frequency, temp_c, inductance):
    """An inductance with the spiral's own series loss per henry."""
    series = spiral_impedance(model, frequency, temp_c)
    omega = 2 * math.pi * frequency
    return complex(inductance * series.real / (series.imag / omega), omega * inductance)


def series_q(model, frequency, temp_c):
    """Q of the series branch alone, omega L over R, as the equations take a spiral's loss."""
    series = spiral_impedance(model, frequency, temp_c)
    return series.imag / series.real


def invert_spiral(inductance, intent, what, family=None):
    """inductor2 of highest Q with 125 C metal for an inductance; family, a geometry, holds its width,
    space and turns so that only d moves."""
    limits = {} if family is None else {"widths": (family.w,), "spaces": (family.s,), "turns": (family.turns,)}
    try:
        return spiral.invert(inductance, intent.spirals["wanted_q"], intent.spirals["area_um2"],
                             frequency=intent.frequency, **limits)
    except spiral.SpiralError as failure:
        raise SizingError(f"{what}: {failure}") from None


def refit_spiral(inductance, intent, what, previous):
    """The previous spiral's width, space and turns with d fitted anew, or a new inversion when that
    geometry does not reach the inductance; a change of width moves the spiral's own capacitance,
    which can swing an iteration between two widths."""
    if previous is not None:
        try:
            return invert_spiral(inductance, intent, what, previous.geometry).chosen
        except SizingError:
            pass
    return invert_spiral(inductance, intent, what).chosen


def better_inversion(inductance, intent, what, kept):
    """A new inversion at the settled inductance when its geometry differs from the kept spiral's and has the
    higher Q at 125 C, else None; refitting only d keeps the width of a first guess."""
    fresh = refit_spiral(inductance, intent, what, None)
    return fresh if fresh.geometry != kept.geometry and fresh.q_hot > kept.q_hot else None


# the input network at the design corner

@dataclass(frozen=True)
class InputNetwork:
    cgs: float
    ls: float
    lg: float
    ci: float
    gate_spiral: object
    source_spiral: object
    zopt: complex
    source_at_gate: complex
    zs: complex
    equation_ls: float
    equation_lg: float
    equation_zs: complex
    passes: int
    cgs_note: str
    floor: float = 0.0


def solve_cgs(omega, point, count, source_impedance, temp_c, target):
    """CGS that puts Re(Zopt) of M1 with its source inductor on the resistance the gate sees."""
    def excess(cgs):
        _, correlation = input_stage(omega, point, count, cgs, source_impedance, temp_c)
        return optimum_impedance(correlation).real - target

    if excess(0.0) <= 0:
        return 0.0, (f"Re(Zopt) of M1 alone is {excess(0.0) + target:.1f} ohm, at or below the {target:.1f} ohm "
                     "the gate sees, so no CGS is added")
    if excess(CGS_LIMIT) > 0:
        raise SizingError(f"Re(Zopt) stays above {target:.1f} ohm up to CGS = {CGS_LIMIT * 1e12:g} pF")
    cgs = brentq(excess, 0.0, CGS_LIMIT, xtol=1e-19)
    return cgs, f"sets Re(Zopt) at the gate to {target:.1f} ohm, the resistance the gate sees (PCSNIM)"


def miller(point, count, load):
    """Cgs of count instances with Cgd multiplied by the gain into the load on the drain."""
    return count * (point.cgs + point.cgd * (1 + count * point.gm * abs(load)))


def gate_inductor(omega, spiral_model, frequency, temp_c, inductance):
    """LG as a series inductance with the spiral's own loss per henry, between the spiral's own shunt
    branches, so LG can move while the geometry stays."""
    y = spiral_model.admittance(frequency, temp_c)[0]
    shunt = y[0, 0] + y[0, 1]
    impedance = scaled_series(spiral_model, frequency, temp_c, inductance)
    parts = [noise.shunt_element(shunt, noise.kelvin(temp_c)), noise.series_element(impedance, noise.kelvin(temp_c)),
             noise.shunt_element(shunt, noise.kelvin(temp_c))]
    return noise.cascade(*parts)


def pad_chain(intent, point, count, cgs, pad, ci, gate_spiral, source_spiral, temp_c, ls, lg, rb1=None):
    """Chain matrix and noise correlation from the pad to M1's drain, with LS and LG free to move while
    their spirals' geometry, and so their loss per henry and LG's shunt branches, stay."""
    omega, frequency = intent.omega, intent.frequency
    source = scaled_series(source_spiral, frequency, temp_c, ls)
    return noise.cascade(*front(omega, pad, ci, gate_inductor(omega, gate_spiral, frequency, temp_c, lg), temp_c, rb1),
                         input_stage(omega, point, count, cgs, source, temp_c))


def pad_impedance(intent, point, count, cgs, pad, ci, gate_spiral, source_spiral, temp_c, load, ls, lg,
                  rb1=None):
    chain, _ = pad_chain(intent, point, count, cgs, pad, ci, gate_spiral, source_spiral, temp_c, ls, lg, rb1)
    return complex(input_impedance(chain, load))


def first_input(intent, point, count, pad, temp_c, load):
    """The reference's method on the ideal equations: CGS for PCSNIM against 50 ohm in parallel with C1,
    LS for Re(Zin) = 50 ohm, LG the smaller root that cancels Im(Zs)."""
    omega = intent.omega
    ci = 1 / (omega * intent.input["dc_block_reactance_ohm"])
    seen = 1 / (1 / REFERENCE_OHM + 1j * omega * pad.c1)
    cgs, found = 0.0, None
    for passes in range(1, PASSES + 1):
        found = first_pass(omega, count * point.gm, cgs + miller(point, count, load), pad.c1, ci)
        if found.lg is None:
            raise SizingError(f"first pass: {found.note}")
        new_cgs, note = solve_cgs(omega, point, count, complex(1j * omega * found.ls), temp_c, seen.real)
        if abs(new_cgs - cgs) < CONVERGED * max(cgs, 1e-15):
            break
        cgs = new_cgs
    else:
        raise SizingError(f"first pass: CGS did not settle in {PASSES} passes")
    return cgs, found


def drawable(inductance, intent):
    try:
        invert_spiral(inductance, intent, "LS")
    except SizingError:
        return False
    return True


def second_input(intent, point, count, pad, temp_c, load, target=REFERENCE_OHM):
    """LS and LG together for Zs = target, 50 ohm unless the check's loop moved it, with the losses of LG, LS and
    CI and the gate resistance: the equations give the start, and the device's own Y with the spirals' two-ports
    gives the answer."""
    # each pass refits only d of the spiral it has, so the settled LS and LG are inverted afresh, and where a
    # new width gives a higher Q the passes run again from it
    first = settle_input(intent, point, count, pad, temp_c, load, complex(target))
    gate = better_inversion(first.lg, intent, "LG", first.gate_spiral)
    source = better_inversion(first.ls, intent, "LS", first.source_spiral)
    if gate is None and source is None:
        return first
    start = (gate or first.gate_spiral, source or first.source_spiral)
    try:
        again = settle_input(intent, point, count, pad, temp_c, load, complex(target), first, start)
    except SizingError:
        return first
    return again if series_loss(again) < series_loss(first) else first


def series_loss(network):
    """LS and LG's resistance at the hot corner over omega, L / Q summed, which adds at the gate as a source's
    own resistance does."""
    return network.ls / network.source_spiral.q_hot + network.lg / network.gate_spiral.q_hot


def settle_input(intent, point, count, pad, temp_c, load, target, previous=None, spirals=(None, None)):
    omega, frequency = intent.omega, intent.frequency
    ci = 1 / (omega * intent.input["dc_block_reactance_ohm"])
    r_g = point.rg / count
    gate_spiral, source_spiral = spirals
    if previous is None:
        cgs, ls, lg, floor = 0.0, None, None, 0.0
    else:
        cgs, ls, lg, floor = previous.cgs, previous.ls, previous.lg, previous.floor
    for passes in range(1, PASSES + 1):
        q_ls = series_q(source_spiral.model, frequency, temp_c) if source_spiral else intent.spirals["wanted_q"]
        q_lg = series_q(gate_spiral.model, frequency, temp_c) if gate_spiral else intent.spirals["wanted_q"]
        equation = second_pass(omega, count * point.gm, cgs + miller(point, count, load), pad.c1, pad.g1, ci,
                               CMIM_SERIES_OHM, r_g, q_ls, q_lg)
        new_ls, new_lg = equation.ls, equation.lg
        if gate_spiral:
            def mismatch(values):
                # the solver may try a negative inductance on its way, which no spiral has
                if min(values) <= 0:
                    return [1e6, 1e6]
                zs = pad_impedance(intent, point, count, cgs, pad, ci, gate_spiral.model, source_spiral.model,
                                   temp_c, load, values[0] * 1e-12, values[1] * 1e-12)
                return [zs.real - target.real, zs.imag - target.imag]
            # where the drain's load makes the input too capacitive for any LS and LG that a spiral gives, CGS
            # rises until one pair matches, above what PCSNIM asks
            while True:
                solution = root(mismatch, [ls * 1e12, lg * 1e12])
                if solution.success and min(solution.x) > 0 and drawable(solution.x[0] * 1e-12, intent):
                    break
                if cgs + CGS_STEP > CGS_LIMIT:
                    raise SizingError(f"second pass: no LS and LG match the device's own Y to "
                                      f"{target.real:.1f}{target.imag:+.1f}j ohm with CGS up to {CGS_LIMIT * 1e12:g} pF "
                                      f"({' '.join(str(solution.message).split())})")
                cgs = floor = cgs + CGS_STEP
            new_ls, new_lg = (value * 1e-12 for value in solution.x)
        gate_spiral = refit_spiral(new_lg, intent, "LG", gate_spiral)
        source_spiral = refit_spiral(new_ls, intent, "LS", source_spiral)
        chain, _ = noise.cascade(*front(omega, pad, ci, spiral_chain(gate_spiral.model, frequency, temp_c), temp_c))
        seen = output_impedance(chain, REFERENCE_OHM)
        source = spiral_impedance(source_spiral.model, frequency, temp_c)
        new_cgs, note = solve_cgs(omega, point, count, source, temp_c, seen.real)
        if new_cgs < floor:
            new_cgs, note = floor, (f"raised to {floor * 1e15:.1f} fF, the least for which LS and LG match "
                                    f"{target.real:.1f}{target.imag:+.1f}j ohm, above the {new_cgs * 1e15:.1f} fF of "
                                    "PCSNIM")
        settled = ls is not None and max(abs(new_ls - ls) / ls, abs(new_lg - lg) / lg,
                                         abs(new_cgs - cgs) / max(cgs, 1e-15)) < CONVERGED
        cgs, ls, lg = new_cgs, new_ls, new_lg
        if settled:
            break
    else:
        raise SizingError(f"second pass: CGS, LS and LG did not settle in {PASSES} passes")
    _, correlation = input_stage(omega, point, count, cgs, source, temp_c)
    zs = pad_impedance(intent, point, count, cgs, pad, ci, gate_spiral.model, source_spiral.model, temp_c, load,
                       ls, lg)
    return InputNetwork(cgs, ls, lg, ci, gate_spiral, source_spiral, optimum_impedance(correlation), seen, zs,
                        equation.ls, equation.lg, equation.zs, passes, note, floor)


# enable bound, stage 2 and the output match

def resonate(capacitance, intent, what, temp_c=spiral.NOMINAL_C):
    """A spiral whose port, other end grounded, resonates capacitance at the frequency and temperature, its
    own capacitance included."""
    omega, frequency = intent.omega, intent.frequency
    needed = 1 / (omega ** 2 * capacitance)
    target, chosen = needed, None
    for _ in range(PASSES):
        chosen = refit_spiral(target, intent, what, chosen)
        effective = -1 / (omega * chosen.model.admittance(frequency, temp_c)[0, 0, 0].imag)
        if abs(effective - needed) < SETTLED_SPIRAL * needed:
            return chosen, target
        target *= needed / effective
    raise SizingError(f"{what}: the spiral's inductance did not settle in {PASSES} passes")


def common_gate(y, correlation):
    """A common-source two-port and its noise correlation turned to common gate, ports source and drain."""
    y = np.asarray(y, dtype=complex)
    full = np.array([[y[0, 0], y[0, 1], -y[0, 0] - y[0, 1]],
                     [y[1, 0], y[1, 1], -y[1, 0] - y[1, 1]],
                     [-y[0, 0] - y[1, 0], -y[0, 1] - y[1, 1], y.sum()]])
    # the noise currents into gate and drain leave through the source
    spread = np.array([[1, 0], [0, 1], [-1, -1]], dtype=complex)
    correlation = spread @ np.asarray(correlation, dtype=complex) @ spread.conj().T
    pick = np.ix_([2, 1], [2, 1])
    return full[pick], correlation[pick]


def device_chain(point, count, gate_common=False):
    y, correlation = device_port(point, count)
    if gate_common:
        y, correlation = common_gate(y, correlation)
    return noise.convert(y, correlation, "y", "chain")


def spiral_shunt(model, frequency, temp_c):
    """A spiral from the signal node to AC ground, its far end and substrate grounded."""
    return noise.shunt_element(model.admittance(frequency, temp_c)[0, 0, 0], noise.kelvin(temp_c))


def capacitor(omega, capacitance, temp_c):
    return noise.series_element(CMIM_SERIES_OHM + 1 / (1j * omega * capacitance), noise.kelvin(temp_c))


@dataclass(frozen=True)
class Output:
    cc: float
    ld1: object
    ld1_target: float
    ld2: object
    ld2_target: float
    cout: float
    parallel_ohm: float


def size_output(intent, upstream, stage_2, m3, m4, n3, n4, temp_c):
    """LD1 resonates the M2 drain with CC in series with M3's input; LD2 and the series COUT match 50 ohm
    to the loss at the M4 drain. upstream holds the two-ports from the pad through M2, stage_2 those of M3,
    its middle node and M4, and m3 and m4 their points, all at one corner."""
    omega, frequency = intent.omega, intent.frequency
    cc = 5 * n3 * m3.cgg
    m3_input = 1 / input_impedance(stage_2[0][0], 1 / (n4 * m4.gm))
    back = 1 / output_impedance(noise.cascade(*upstream)[0], REFERENCE_OHM)
    forward = 1 / (CMIM_SERIES_OHM + 1 / (1j * omega * cc) + 1 / m3_input)
    node = (back + forward).imag / omega
    if node <= 0:
        raise SizingError(f"the M2 drain is not capacitive ({node * 1e15:.1f} fF), so no LD1 resonates it")
    ld1, ld1_target = resonate(node, intent, "LD1", temp_c)

    stage = list(upstream) + [spiral_shunt(ld1.model, frequency, temp_c), capacitor(omega, cc, temp_c), *stage_2]
    back = 1 / output_impedance(noise.cascade(*stage)[0], REFERENCE_OHM)
    if back.imag <= 0:
        raise SizingError("the M4 drain is not capacitive, so no LD2 resonates it")
    ld2, ld2_target = resonate(back.imag / omega, intent, "LD2", temp_c)
    parallel_ohm = cout = None
    for _ in range(PASSES):
        parallel = 1 / (back + ld2.model.admittance(frequency, temp_c)[0, 0, 0]).real
        if parallel <= REFERENCE_OHM:
            raise SizingError(f"the M4 drain's parallel loss of {parallel:.1f} ohm lies below {REFERENCE_OHM:g} ohm, "
                              "so no series capacitor matches the output")
        reactance = math.sqrt(REFERENCE_OHM * parallel - REFERENCE_OHM ** 2)
        susceptance = reactance / (REFERENCE_OHM ** 2 + reactance ** 2)
        if parallel_ohm and abs(parallel - parallel_ohm) < SETTLED_SPIRAL * parallel:
            break
        parallel_ohm, cout = parallel, 1 / (omega * reactance)
        ld2, ld2_target = resonate((back.imag + susceptance) / omega, intent, "LD2", temp_c)
    else:
        raise SizingError(f"the output match did not settle in {PASSES} passes")
    return Output(cc, ld1, ld1_target, ld2, ld2_target, cout, parallel_ohm)


# predictions at the corners

@dataclass(frozen=True)
class Prediction:
    corner: str
    view: str
    density: float
    vds1: float
    s11_db: float
    s11_equation_db: float
    nf_db: float
    fmin_db: float
    zs: complex


def m2_load(table, corner, factor, ratio, density, n1, n2):
    """M2's source as the load on M1's drain, 1 / gm2 at M2's own density and drain voltage; the table's
    device has its bulk on its source, so M2's body effect is left out of this load."""
    return 1 / (n2 * cascode_points(table, corner, factor, ratio, density, n1, n2)[2].gm)


def stage_figures(intent, point, n1, cgs, ci, gate_model, source_model, pad, rb1, load, temp_c):
    """Zs at the pad and NF from 50 ohm of M1 with its input network, by the two-port algebra with the
    spirals' own models, and Zs by the equations beside it."""
    omega, frequency = intent.omega, intent.frequency
    source = spiral_impedance(source_model, frequency, temp_c)
    gate = spiral_impedance(gate_model, frequency, temp_c)
    chain, correlation = noise.cascade(*front(omega, pad, ci, spiral_chain(gate_model, frequency, temp_c), temp_c, rb1),
                                       input_stage(omega, point, n1, cgs, source, temp_c))
    zs = complex(input_impedance(chain, load))
    nf = 10 * math.log10(noise.factor_from_chain(correlation, REFERENCE_OHM))
    zs_equation = complex(equations.zs_lossy(
        omega=omega, gm=n1 * point.gm, cgst=cgs + miller(point, n1, load), ls=source.imag / omega,
        lg=gate.imag / omega, c1=pad.c1, g1=pad.g1, ci=ci, r_ci=CMIM_SERIES_OHM, r_g=point.rg / n1,
        r_ls=source.real, r_lg=gate.real))
    return zs, nf, zs_equation


def predict(intent, table, corner, factor, ratio, density, n1, n2, network, pad, rb1, caps=1.0):
    local = density * factor
    stack, point = corner_point(table, corner, ratio, local)
    load = m2_load(table, corner, factor, ratio, density, n1, n2)
    zs, nf, zs_equation = stage_figures(intent, point, n1, network.cgs * caps, network.ci * caps,
                                        network.gate_spiral.model, network.source_spiral.model, pad, rb1, load,
                                        corner.temp)
    return Prediction(corner.name, pad.view, local, stack.vds1, float(equations.reflection_db(zs)),
                      float(equations.reflection_db(zs_equation)), nf, point.noise.fmin_db, zs)


@dataclass(frozen=True)
class Whole:
    corner: str
    view: str
    s21_db: float
    s11_db: float
    nf_db: float


def db(value):
    return float(20 * np.log10(abs(value)))


def cascode_points(table, corner, factor, ratio, density, lower_count, upper_count):
    local = density * factor
    stack, lower = corner_point(table, corner, ratio, local)
    upper = table.point(corner.name, corner.vdd - stack.vds1, local * lower_count / upper_count)
    return stack, lower, upper


def upstream_parts(intent, table, corner, factor, ratio, density_1, n1, n2, network, pad, rb1, caps):
    """Two-ports from the pad through M2's drain at one corner: the input network, M1 with CGS and LS, and
    M2 in common gate at its own density and at the drain voltage that M1 leaves it. The table's devices have
    their bulk on their source, so M2's body effect is not in these."""
    omega, frequency, temp_c = intent.omega, intent.frequency, corner.temp
    stack, lower, upper = cascode_points(table, corner, factor, ratio, density_1, n1, n2)
    source = spiral_impedance(network.source_spiral.model, frequency, temp_c)
    gate = spiral_chain(network.gate_spiral.model, frequency, temp_c)
    return front(omega, pad, network.ci * caps, gate, temp_c, rb1) + [
        input_stage(omega, lower, n1, network.cgs * caps, source, temp_c), device_chain(upper, n2, gate_common=True)]


def stage_2_parts(table, corner, factor, ratio, density_2, n3, n4):
    stack, lower, upper = cascode_points(table, corner, factor, ratio, density_2, n3, n4)
    return [device_chain(lower, n3), device_chain(upper, n4, gate_common=True)], lower, upper


def whole(intent, table, corner, factor, ratio, densities, counts, network, output, pad, rb1, caps):
    """S21, S11 and NF at 24 GHz of the two stages between 50 ohm ports, by the two-port algebra."""
    temp_c = corner.temp
    n1, n2, n3, n4 = counts
    parts = upstream_parts(intent, table, corner, factor, ratio, densities[0], n1, n2, network, pad, rb1, caps)
    stage_2, _, _ = stage_2_parts(table, corner, factor, ratio, densities[1], n3, n4)
    return whole_of(parts + output_parts(intent, output, stage_2, caps, temp_c), corner.name, pad.view)


def output_parts(intent, output, stage_2, caps, temp_c):
    """LD1, CC into stage 2, LD2 and COUT, as two-ports from M2's drain to the output."""
    omega, frequency = intent.omega, intent.frequency
    return [spiral_shunt(output.ld1.model, frequency, temp_c), capacitor(omega, output.cc * caps, temp_c),
            *stage_2, spiral_shunt(output.ld2.model, frequency, temp_c),
            capacitor(omega, output.cout * caps, temp_c)]


def whole_of(parts, corner, view):
    """S21, S11 and NF of a cascade of two-ports between 50 ohm ports."""
    chain, correlation = noise.cascade(*parts)
    a, b, c, d = chain[0, 0], chain[0, 1], chain[1, 0], chain[1, 1]
    z0 = REFERENCE_OHM
    s21 = 2 / (a + b / z0 + c * z0 + d)
    return Whole(corner, view, db(s21), float(equations.reflection_db(input_impedance(chain, z0), z0)),
                 10 * math.log10(noise.factor_from_chain(correlation, z0)))


TWO_STAGE = spice.BENCHES / "two_stage.spice"
TWO_STAGE_FIGURES = ("s21_real", "s21_imag", "z_real", "z_imag", "input_noise")


def _devices(name, drain, gate, source, bulk, count, table):
    return operating.instances(name, drain, gate, source, count, table.ng, table.finger_um, table.length_um, bulk)


def two_stage_deck(table, corner, factor, ratio, densities, counts, network, output, pad, rb1, caps, frequency,
                   bulk="0"):
    """The sized two stages as an ngspice deck, the gates biased at the table's VGS for each stage's density;
    bulk names the node of every transistor's bulk."""
    n1, n2, n3, n4 = counts
    _, lower_1, _ = cascode_points(table, corner, factor, ratio, densities[0], n1, n2)
    _, lower_3, _ = cascode_points(table, corner, factor, ratio, densities[1], n3, n4)
    bulks = {"0": ("0", "0", "0", "0"), "source": ("source1", "middle1", "0", "middle3")}[bulk]
    values = {"process": corner.process, "spiral_model": spiral.MODEL_PATH,
              "source_dtemp": repr(noise.T0 - noise.kelvin(corner.temp)), "vdd": repr(corner.vdd),
              "c1": repr(pad.c1), "r1": repr(1 / pad.g1) if pad.g1 > 0 else "1e15", "r_cmim": repr(CMIM_SERIES_OHM),
              "ci": repr(network.ci * caps), "rb1": repr(rb1), "vgs1": repr(lower_1.vgs),
              "cgs": repr(max(network.cgs * caps, 1e-18)), "vgs3": repr(lower_3.vgs), "cc": repr(output.cc * caps),
              "cout": repr(output.cout * caps), "temp": repr(corner.temp), "frequency": repr(frequency),
              "stage_1": _devices("m1_", "middle1", "gate1", "source1", bulks[0], n1, table) + "\n"
                         + _devices("m2_", "drain2", "vdd", "middle1", bulks[1], n2, table),
              "stage_2": _devices("m3_", "middle3", "gate3", "0", bulks[2], n3, table) + "\n"
                         + _devices("m4_", "drain4", "vdd", "middle3", bulks[3], n4, table)}
    for name, found in (("lg", network.gate_spiral), ("ls", network.source_spiral), ("ld1", output.ld1),
                        ("ld2", output.ld2)):
        values.update(spiral.deck_values(name, found.geometry))
    if not TWO_STAGE.is_file():
        raise SizingError(f"testbench {TWO_STAGE} does not exist")
    return spice.fill(TWO_STAGE.read_text(), values)


def simulate_both(deck, corner, view, run_root, timeout_s, name="two-stage"):
    found = spice.run(deck, run_root, timeout_s, TWO_STAGE_FIGURES, name=f"{name}-{corner.name}-{view}")
    z0 = REFERENCE_OHM
    impedance = complex(found["z_real"], found["z_imag"])
    return Whole(corner.name, view, db(complex(found["s21_real"], found["s21_imag"])),
                 float(equations.reflection_db(impedance, z0)),
                 10 * math.log10(noise.factor_from_input_noise(found["input_noise"], z0)))


def misses(predictions, limits, allowance):
    found = []
    for item in predictions:
        if limits.s11_db - item.s11_db < allowance["s11_db"]:
            found.append(f"S11 {item.s11_db:.1f} dB at {item.corner} ({item.view} view) clears the {limits.s11_db:g} "
                         f"dB limit by less than the {allowance['s11_db']:g} dB layout allowance")
        if limits.nf_db - item.nf_db < allowance["nf_db"]:
            found.append(f"NF {item.nf_db:.2f} dB of the input stage at {item.corner} ({item.view} view) clears the "
                         f"{limits.nf_db:g} dB limit by less than the {allowance['nf_db']:g} dB layout allowance")
    return found


def whole_margins(wholes, limits, allowance):
    """Both stages as simulated against the rows: NF and S11 that clear their limit by less than the layout
    allowance, and S21 below its limit."""
    found = []
    for item in wholes:
        where = f"at {item.corner} ({item.view} view)"
        for name, value, limit, unit in (("S11", item.s11_db, limits.s11_db, "s11_db"),
                                         ("NF", item.nf_db, limits.nf_db, "nf_db")):
            margin = limit - value
            if margin < 0:
                found.append(f"{name} {value:.2f} dB of both stages {where} misses the {limit:g} dB limit by "
                             f"{-margin:.2f} dB")
            elif margin < allowance[unit]:
                found.append(f"{name} {value:.2f} dB of both stages {where} clears the {limit:g} dB limit by "
                             f"{margin:.2f} dB, less than the {allowance[unit]:g} dB layout allowance")
        if item.s21_db < limits.s21_db:
            found.append(f"S21 {item.s21_db:.2f} dB of both stages {where} misses the {limits.s21_db:g} dB limit by "
                         f"{limits.s21_db - item.s21_db:.2f} dB")
    return found


# the whole order

# cornerCAP.lib scales the MIM capacitance per area by these at its corners
CAP_FACTORS = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def cap_factor(limits, corner):
    cap = limits.caps.get(corner.name)
    if cap not in CAP_FACTORS:
        raise SizingError(f"corner {corner.name} names the capacitor corner {cap!r}, which the tool does not know")
    return CAP_FACTORS[cap]


def _round_down(value, step):
    return math.floor(value / step) * step


@dataclass
class Log:
    write: object = print
    steps: list = field(default_factory=list)

    def step(self, title):
        self.steps.append({"step": title, "lines": []})
        self.write(f"\n{title}")

    def __call__(self, line):
        self.steps[-1]["lines"].append(line)
        self.write(f"  {line}")


def referred_db(figure_db, temp_c):
    """ngspice's .sp noise figure refers the added noise to the circuit temperature; this refers it to
    290 K."""
    return 10 * math.log10(1 + (10 ** (figure_db / 10) - 1) * noise.kelvin(temp_c) / noise.T0)


def density_grid(table, corners, factors, count=61):
    low = max(table.density_range(corner.name)[0] / factors[corner.name] for corner in corners)
    high = min(table.density_range(corner.name)[1] / factors[corner.name] for corner in corners)
    if not high > low:
        raise SizingError("the swept densities of the corners do not overlap")
    return [float(value) for value in np.geomspace(low, high, count)]


class Worst:
    """The worst corner and view of the builds' simulated whole-block figures."""

    def worst(self, figure, low=True):
        pick = min if low else max
        return pick(self.wholes, key=lambda item: (getattr(item, figure), item.corner, item.view))


@dataclass(frozen=True)
class Build(Worst):
    share_1: float
    share_2: float
    currents: tuple
    counts: tuple
    densities: tuple
    split: object
    network: InputNetwork
    rb1: float
    enable: tuple
    output: Output
    predictions: tuple
    wholes: tuple
    estimates: tuple
    runs: int


def build(intent, limits, table, density, views, share_1, share_2, run_root, timeout_s, workers):
    """Steps 3 and 5 to 9 for one split of the stages' power share; both stages are simulated at every
    corner in both views, with the bulk of every transistor at VSS."""
    corners = limits.corners
    factors = {corner.name: corner_factor(intent, corner) for corner in corners}
    design_corner = limits.corner(intent.input["design_corner"])
    width = table.width
    current_limit = limits.power_mw * 1e-3 / limits.power_vdd
    worst_factor = max(factors.values())
    i1, i2 = (share * current_limit / worst_factor for share in (share_1, share_2))
    n1 = max(1, round(i1 / (density.density * width)))
    n3 = max(1, round(i2 / (density.density * width)))
    n2, n4 = (max(1, round(density.ratio * count)) for count in (n1, n3))
    densities = (i1 / (n1 * width), i2 / (n3 * width))

    split = gate.split(n1 * table.ng, table.finger_um, table.length_um, intent.device["gate_ends"],
                       intent.device["gate_contacts_per_end"], design_corner, run_root, timeout_s)
    if split.choice.ng != table.ng:
        raise SizingError(f"the nearest split has ng {split.choice.ng}, but the operating points were swept with "
                          f"ng {table.ng}; sweep again with device.unit_fingers = {split.choice.ng}")

    # input network at the design corner
    local = densities[0] * factors[design_corner.name]
    stack, point = corner_point(table, design_corner, density.ratio, local)
    load = m2_load(table, design_corner, factors[design_corner.name], density.ratio, densities[0], n1, n2)
    network = second_input(intent, point, n1, views["design"], design_corner.temp, load)

    # enable bound at the worst corner
    tau_limit = intent.input["enable_time_constant_ns"] * 1e-9
    loads = []
    for corner in corners:
        local_c = densities[0] * factors[corner.name]
        cgs1 = n1 * corner_point(table, corner, density.ratio, local_c)[1].cgs
        loads.append(((network.ci + network.cgs) * cap_factor(limits, corner) + cgs1, corner.name))
    capacitance, enable_corner = max(loads)
    rb1 = _round_down(tau_limit / capacitance, 100.0)

    # stage 2 and the output at the design corner
    caps = cap_factor(limits, design_corner)
    upstream = upstream_parts(intent, table, design_corner, factors[design_corner.name], density.ratio,
                              densities[0], n1, n2, network, views["design"], rb1, caps)
    stage_2, m3, m4 = stage_2_parts(table, design_corner, factors[design_corner.name], density.ratio, densities[1],
                                    n3, n4)
    output = size_output(intent, upstream, stage_2, m3, m4, n3, n4, design_corner.temp)

    counts = (n1, n2, n3, n4)
    predictions, estimates, decks = [], [], []
    for corner in corners:
        for view in ("kit", "junction"):
            arguments = (table, corner, factors[corner.name], density.ratio, densities, counts, network, output,
                         views[view], rb1, cap_factor(limits, corner))
            predictions.append(predict(intent, table, corner, factors[corner.name], density.ratio, densities[0],
                                       n1, n2, network, views[view], rb1, cap_factor(limits, corner)))
            estimates.append(whole(intent, *arguments))
            decks.append((two_stage_deck(*arguments, intent.frequency), corner, view))
    executor = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [executor.submit(simulate_both, deck, corner, view, run_root, timeout_s)
                   for deck, corner, view in decks]
        wholes = [future.result() for future in futures]
    finally:
        executor.shutdown(wait=True, cancel_futures=True)
    return Build(share_1, share_2, (i1, i2), counts, densities, split, network, rb1,
                 (rb1 * capacitance, enable_corner), output, tuple(predictions), tuple(wholes), tuple(estimates),
                 split.runs + len(decks))


def choose_build(builds, s21_limit):
    """Of the splits whose worst-corner S21 holds the limit, the one of least worst-corner NF; when none
    holds it, the one of highest worst-corner S21."""
    holding = [item for item in builds if item.worst("s21_db").s21_db >= s21_limit]
    if holding:
        return least(holding, lambda item: item.worst("nf_db", low=False).nf_db, lambda item: item.share_1), True
    return least(builds, lambda item: -item.worst("s21_db").s21_db, lambda item: item.share_1), False


def size(intent, limits, table, diodes, run_root, timeout_s, log=None, sets=None, workers=1):
    log = log or Log()
    omega, frequency = intent.omega, intent.frequency
    corners = limits.corners
    factors = {corner.name: corner_factor(intent, corner) for corner in corners}
    design_corner = limits.corner(intent.input["design_corner"])
    runs = table.runs

    log.step("1. operating points")
    log(f"sg13_lv_nmos, L {table.length_um:g} um, rfmode 1, unit instance of {table.ng} fingers of "
        f"{table.finger_um:g} um; {table.runs} ngspice runs over {len(corners)} corners")
    log(f"noise parameters at {frequency / 1e9:g} GHz fitted from NF at {table.sources} source admittances, the "
        f"source at 290 K; ngspice's own NFmin is kept beside them for comparison")

    log.step("2. current density")
    ratios = [count / table.m1_count for count in intent.sweep["m2_instances"]]
    grid = density_grid(table, corners, factors)
    density = choose_density(table, corners, factors, ratios, grid, frequency)
    log(f"{len(grid)} densities from {grid[0] * 1e3:.4f} to {grid[-1] * 1e3:.4f} mA/um at tt current; "
        f"{density.outside} lie outside a corner's sweep and {density.slow} leave fT below "
        f"{frequency / 1e9:g} GHz at some corner, and those are left out")
    for option in density.options:
        log(f"M2/M1 {option.ratio:g}: saturation at every corner up to {option.bound * 1e3:.3f} mA/um (bound at "
            f"{option.bound_corner}); least worst-corner NFmin {option.worst_fmin_db:.2f} dB ({option.worst_corner}) "
            f"at {option.density * 1e3:.3f} mA/um, {option.free_density * 1e3:.3f} mA/um without the bound; "
            f"middle node {option.middle_ff:.1f} fF per M1 instance")
    log(f"chosen: M2/M1 {density.ratio:g} and {density.density * 1e3:.3f} mA/um at tt current "
        f"(tt alone would take {density.tt_density * 1e3:.3f} mA/um); the least M2 whose headroom does not cut "
        f"the density, as a wider M2 only adds capacitance at the M1 drain")
    for item in density.points:
        corner = limits.corner(item.corner)
        point = table.point(corner.name, item.vds1, item.density)
        log(f"{item.corner}: {item.density * 1e3:.3f} mA/um, VDS1 {item.vds1:.3f} V, VDSAT1 {item.vdsat1:.3f} V, "
            f"headroom {item.headroom * 1e3:.0f} mV, NFmin {item.fmin_db:.2f} dB; ngspice's own NFmin "
            f"{point.nfmin_sp_db:.2f} dB, {referred_db(point.nfmin_sp_db, corner.temp):.2f} dB referred to 290 K")

    views = pads(diodes)
    log.step("3. stage currents")
    current_limit = limits.power_mw * 1e-3 / limits.power_vdd
    worst_factor = max(factors.values())
    reference = intent.power["reference"] * current_limit / worst_factor
    log(f"power row {limits.power_mw:g} mW at {limits.power_vdd:g} V gives {current_limit * 1e3:.2f} mA; divided by "
        f"the bias factor {worst_factor:g} of its worst corner, the reference and mirror take {reference * 1e3:.2f} "
        f"mA and the stages share {intent.power['stages']:g} of the limit")
    builds = []
    for share_1 in intent.power["stage_1"]:
        share_2 = intent.power["stages"] - share_1
        item = build(intent, limits, table, density, views, share_1, share_2, run_root, timeout_s, workers)
        runs += item.runs
        builds.append(item)
        low, noisy = item.worst("s21_db"), item.worst("nf_db", low=False)
        log(f"stage 1 {share_1:g}, stage 2 {share_2:g}: {item.currents[0] * 1e3:.2f} and {item.currents[1] * 1e3:.2f} "
            f"mA; worst S21 {low.s21_db:.1f} dB ({low.corner}, {low.view}), worst NF {noisy.nf_db:.2f} dB "
            f"({noisy.corner}, {noisy.view}), both stages simulated")
    chosen, holds = choose_build(builds, limits.s21_db)
    if holds:
        log(f"chosen: stage 1 {chosen.share_1:g}, the least worst-corner NF of the splits whose worst S21 holds "
            f"{limits.s21_db:g} dB")
    else:
        log(f"chosen: stage 1 {chosen.share_1:g}, the highest worst-corner S21, as no split holds {limits.s21_db:g} "
            f"dB at every corner")
    i1, i2 = chosen.currents
    n1, n2, n3, n4 = chosen.counts
    density_1 = chosen.densities[0]
    network, rb1, output, split = chosen.network, chosen.rb1, chosen.output, chosen.split
    width = table.width
    log(f"M1 {n1} instances ({n1 * width:g} um), M2 {n2} ({n2 * width:g} um), M3 {n3} ({n3 * width:g} um), "
        f"M4 {n4} ({n4 * width:g} um)")
    log(f"gate of M1: drawn {split.fingers} fingers read {split.drawn_ohm:.2f} ohm at {design_corner.name}; split "
        f"into {split.choice.instances} instances of ng {split.choice.ng}, the model reads "
        f"{split.choice.model_ohm:.2f} ohm with Cgg {split.choice.cgg * 1e15:.1f} fF, the nearest of "
        f"{len(split.candidates)} splits")

    log.step("4. pad capacitance")
    for cell, row in diodes.items():
        log(f"{cell}: {row['fingers']} fingers, junction {row['junction_ff']:.1f} fF, wiring {row['wiring_ff']:.1f} "
            f"fF, kit model at 24 GHz {row['model_24g_ff']:.2f} fF and {row['model_24g_kohm']:.2f} kohm, HBM "
            f"{row['hbm_kv']:.2f} kV (transferred)")
    for view in views.values():
        log(f"{view.view}: C1 {view.c1 * 1e15:.1f} fF, G1 {view.g1 * 1e3:.3f} mS ({view.note})")

    log.step(f"5. input network at {design_corner.name}")
    local = density_1 * factors[design_corner.name]
    stack, point = corner_point(table, design_corner, density.ratio, local)
    load = m2_load(table, design_corner, factors[design_corner.name], density.ratio, density_1, n1, n2)
    log(f"M1 at {local * 1e3:.3f} mA/um and VDS1 {stack.vds1:.3f} V: gm {n1 * point.gm * 1e3:.1f} mS, Cgs "
        f"{n1 * point.cgs * 1e15:.1f} fF, Cgd {n1 * point.cgd * 1e15:.1f} fF, with the Miller gain into M2 "
        f"{miller(point, n1, load) * 1e15:.1f} fF, model gate resistance {point.rg / n1:.2f} ohm")
    first = None
    try:
        first_cgs, first = first_input(intent, point, n1, views["design"], design_corner.temp, load)
        log(f"first pass (ideal equations, Re(Zin) = 50 ohm, smaller root): CGS {first_cgs * 1e15:.1f} fF, LS "
            f"{first.ls * 1e12:.1f} pH, LG {first.lg * 1e12:.1f} pH, Zs {first.zs.real:.1f}{first.zs.imag:+.1f}j "
            f"ohm; the larger root would give LG {first.lg_large * 1e12:.1f} pH and Zs {first.zs_large.real:.1f} "
            f"ohm")
    except SizingError as failure:
        log(str(failure))
    log(f"second pass on the equations (losses of LG, LS and CI, gate resistance, spirals at "
        f"{design_corner.temp:g} C): LS {network.equation_ls * 1e12:.1f} pH, LG {network.equation_lg * 1e12:.1f} "
        f"pH, Re(Zin) target {50 / (1 + (50 * omega * views['design'].c1) ** 2):.1f} ohm before losses")
    log(f"second pass on the device's own Y and the spirals' two-ports: CGS {network.cgs * 1e15:.1f} fF, LS "
        f"{network.ls * 1e12:.1f} pH, LG {network.lg * 1e12:.1f} pH, CI {network.ci * 1e12:.3f} pF, Zs "
        f"{network.zs.real:.1f}{network.zs.imag:+.1f}j ohm, in {network.passes} passes")
    log(f"CGS {network.cgs_note}; Zopt {network.zopt.real:.1f}{network.zopt.imag:+.1f}j ohm against "
        f"{network.source_at_gate.real:.1f}{network.source_at_gate.imag:+.1f}j ohm seen from the gate")

    log.step("6. enable bound")
    tau, enable_corner = chosen.enable
    log(f"RB1 {rb1 / 1e3:.1f} kohm: RB1 (CI + CGS + Cgs1) = {tau * 1e9:.2f} ns at {enable_corner}, within the "
        f"{intent.input['enable_time_constant_ns']:g} ns allocation of the {limits.enable_ns:g} ns enable row")

    log.step(f"7. stage 2 and output at {design_corner.name}")
    log(f"CC {output.cc * 1e15:.1f} fF (five times M3's Cgg); LD1 {output.ld1_target * 1e12:.1f} pH resonates the "
        f"M2 drain with CC and M3's input; LD2 {output.ld2_target * 1e12:.1f} pH and COUT "
        f"{output.cout * 1e15:.1f} fF match 50 ohm to the {output.parallel_ohm:.0f} ohm loss at the M4 drain")

    log.step("8. spirals")
    spirals = {"LG": network.gate_spiral, "LS": network.source_spiral, "LD1": output.ld1, "LD2": output.ld2}
    for name, found in spirals.items():
        shape = found.geometry
        qs = ", ".join(f"{found.model.q(frequency, corner.temp):.1f} at {corner.name}" for corner in corners)
        short = "" if found.q_hot >= intent.spirals["wanted_q"] else \
            f"; below the wanted {intent.spirals['wanted_q']:g} at {spiral.HOT_C:g} C within the area"
        log(f"{name}: w {shape.w:g} um, s {shape.s:g} um, d {shape.d:g} um, nr_r {shape.turns}, "
            f"{found.inductance * 1e12:.1f} pH; Q from one end, the other grounded, {qs}{short}")

    log.step("9. predicted S11 and NF at 24 GHz, input stage")
    for item in chosen.predictions:
        log(f"{item.corner}, {item.view}: S11 {item.s11_db:.1f} dB ({item.s11_equation_db:.1f} dB by the equations), "
            f"NF {item.nf_db:.2f} dB, NFmin {item.fmin_db:.2f} dB, VDS1 {item.vds1:.3f} V")
    log("the input stage is M1 with its input network, loaded by M2's source")
    log("both stages simulated in ngspice with the bulk of every transistor at VSS, the gates at the table's "
        "VGS and ideal capacitors, beside the two-port algebra of the table's devices, whose bulk is on their "
        "source:")
    for item, estimate in zip(chosen.wholes, chosen.estimates):
        log(f"{item.corner}, {item.view}: S21 {item.s21_db:.1f} dB ({estimate.s21_db:.1f}), S11 {item.s11_db:.1f} "
            f"dB ({estimate.s11_db:.1f}), NF {item.nf_db:.2f} dB ({estimate.nf_db:.2f})")

    trade = []
    if sets:
        log.step(f"10. diode finger counts, each with its own input network at {design_corner.name}")
        for count, rows in sets.items():
            options = pads(rows)
            try:
                other = second_input(intent, point, n1, options["design"], design_corner.temp, load)
            except SizingError as failure:
                log(f"{count} fingers: {failure}")
                continue
            found = [predict(intent, table, corner, factors[corner.name], density.ratio, density_1, n1, n2, other,
                             options[view], rb1, cap_factor(limits, corner))
                     for corner in corners for view in ("kit", "junction")]
            hot = max(item.nf_db for item in found if item.corner == design_corner.name)
            s11 = max(found, key=lambda item: (item.s11_db, item.corner, item.view))
            hbm = min(row["hbm_kv"] for row in rows.values())
            trade.append({"fingers": count, "c1_design": options["design"].c1, "nf_db": hot, "s11_db": s11.s11_db,
                          "hbm_kv": hbm})
            log(f"{count} fingers: C1 {options['kit'].c1 * 1e15:.1f} to {options['junction'].c1 * 1e15:.1f} fF, NF "
                f"{hot:.2f} dB of the input stage at {design_corner.name}, worst S11 {s11.s11_db:.1f} dB "
                f"({s11.corner}, {s11.view}), HBM {hbm:.2f} kV (transferred)")
        log("the pad cells are the design intent's; this trade is reported, not chosen")

    log.step("design")
    rows = [("M1", f"{n1} x ng {table.ng} of {table.finger_um:g}/{table.length_um:g} um", f"{i1 * 1e3:.2f} mA"),
            ("M2", f"{n2} x ng {table.ng}", f"M2/M1 {density.ratio:g}"),
            ("M3", f"{n3} x ng {table.ng}", f"{i2 * 1e3:.2f} mA"),
            ("M4", f"{n4} x ng {table.ng}", ""),
            ("CGS", f"{network.cgs * 1e15:.1f} fF", "PCSNIM"),
            ("CI", f"{network.ci * 1e12:.3f} pF", "DC block"),
            ("RB1", f"{rb1 / 1e3:.1f} kohm", "enable bound"),
            ("CC", f"{output.cc * 1e15:.1f} fF", "interstage"),
            ("COUT", f"{output.cout * 1e15:.1f} fF", "L-match")]
    for name, found in spirals.items():
        shape = found.geometry
        rows.append((name, f"{found.inductance * 1e12:.1f} pH",
                     f"w {shape.w:g}, s {shape.s:g}, d {shape.d:g} um, nr_r {shape.turns}"))
    for name, value, note in rows:
        log(f"{name:<5} {value:<28} {note}")
    log(f"ngspice runs: {runs}")

    complex_pair = lambda value: [value.real, value.imag] if isinstance(value, complex) else value
    design = {
        "frequency_hz": frequency, "design_corner": design_corner.name, "runs": runs,
        "density_a_per_um": density.density, "m2_ratio": density.ratio,
        "shares": {"stage_1": chosen.share_1, "stage_2": chosen.share_2, "reference": intent.power["reference"]},
        "instances": {"M1": n1, "M2": n2, "M3": n3, "M4": n4},
        "unit": {"ng": table.ng, "finger_um": table.finger_um, "length_um": table.length_um},
        "currents_a": {"stage_1": i1, "stage_2": i2, "reference": reference},
        "gate_split": {"instances": split.choice.instances, "ng": split.choice.ng,
                       "model_ohm": split.choice.model_ohm, "drawn_ohm": split.drawn_ohm},
        "pad": {name: asdict(view) for name, view in views.items()},
        "first_pass": None if first is None else {"cgs": first_cgs, "ls": first.ls, "lg": first.lg},
        "input": {"cgs": network.cgs, "ls": network.ls, "lg": network.lg, "ci": network.ci, "rb1": rb1,
                  "enable_time_constant": {"seconds": tau, "corner": enable_corner}},
        "output": {"cc": output.cc, "ld1": output.ld1_target, "ld2": output.ld2_target, "cout": output.cout},
        "spirals": {name: {"w": found.geometry.w, "s": found.geometry.s, "d": found.geometry.d,
                           "nr_r": found.geometry.turns, "inductance": found.inductance,
                           "q": {corner.name: found.model.q(frequency, corner.temp) for corner in corners}}
                    for name, found in spirals.items()},
        "splits": [{"stage_1": item.share_1, "stage_2": item.share_2, "worst_s21_db": item.worst("s21_db").s21_db,
                    "worst_nf_db": item.worst("nf_db", low=False).nf_db} for item in builds],
        "diode_trade": trade,
        "predictions": [{key: complex_pair(value) for key, value in asdict(item).items()}
                        for item in chosen.predictions],
        "both_stages": [asdict(item) for item in chosen.wholes],
        "both_stages_algebra": [asdict(item) for item in chosen.estimates],
        "steps": log.steps,
        "margins": misses(chosen.predictions, limits, intent.allowance),
    }
    return design


def vgs_values(sweep):
    count = int(round((sweep["vgs_stop_v"] - sweep["vgs_start_v"]) / sweep["vgs_step_v"]))
    return [round(sweep["vgs_start_v"] + index * sweep["vgs_step_v"], 9) for index in range(count + 1)]


def run(spec, output, workers, timeout_s, table_path=None, log=None, pad_target=None):
    """Size from the design intent and write design.json; a stale design.json is removed first, so a
    failed run leaves none."""
    output = Path(output)
    design_path = output / "design.json"
    if design_path.exists():
        design_path.unlink()
    intent = load_intent(spec)
    limits = load_limits(intent.limits)
    typical = [corner for corner in limits.corners if corner.process == "tt"]
    if len(typical) != 1:
        raise SizingError(f"{intent.limits}: expected one typical corner, found {len(typical)}")
    diodes = load_diodes(intent.diode_table, intent.diode_cells, intent.pad_dc_v, typical[0].vdd)
    sets = finger_sets(intent.diode_table, intent.diode_cells, intent.pad_dc_v, typical[0].vdd)
    try:
        if table_path:
            table = operating.load(table_path)
        else:
            sweep = intent.sweep
            table = operating.build(intent.limits, sweep["vds_v"], vgs_values(sweep), sweep["m2_instances"],
                                    intent.device["unit_fingers"], intent.device["finger_um"],
                                    intent.device["length_um"], intent.frequency, output / "runs", workers,
                                    timeout_s, generated=f"plumb-guard size {spec}")
            table.save(output / "operating.json")
        if intent.topology == "folded":
            log = log or Log()
            stacked = size(intent, limits, table, diodes, output / "runs", timeout_s, Log(write=lambda line: None),
                           sets, workers)
            log.step("1. operating points")
            log(f"the stacked cascode is sized first, as the middle-node study's design, in "
                f"{stacked['runs']} ngspice runs with the operating points")
            from . import fold
            target = intent.input["pad_target_ohm"] if pad_target is None else pad_target
            design = fold.size(intent, limits, table, diodes, output / "runs", timeout_s, log, workers, target)
            design.update({"frequency_hz": intent.frequency, "design_corner": intent.input["design_corner"],
                           "unit": stacked["unit"], "pad": stacked["pad"],
                           "steps": log.steps, "stacked": stacked})
            design["runs"] += stacked["runs"]
        else:
            design = size(intent, limits, table, diodes, output / "runs", timeout_s, log, sets, workers)
    except (operating.OperatingError, gate.GateError, noise.NoiseError, spice.SpiceError) as failure:
        raise SizingError(str(failure)) from None
    output.mkdir(parents=True, exist_ok=True)
    design_path.write_text(json.dumps(design, indent=1) + "\n")
    return design
