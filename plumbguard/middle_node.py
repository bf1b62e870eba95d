import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from . import design as design_record
from . import equations, junction, noise, operating, parameters, sizing, spice, spiral
from .kit import RULES, KitError, ngspice_models
from .rst import list_table

COMMAND = "plumb-guard middle-node"
OPTIONS = ("plain", "lm", "merged")
SHOWN = OPTIONS + ("folded",)
LABELS = {"plain": "plain cascode", "lm": "interstage Lm", "merged": "merged cascode", "folded": "folded stage 1"}
DEVICES = design_record.DEVICES
SPIRALS = design_record.SPIRALS
M2_WIDTHS = (1.0, 1.5, 2.0)
REFERENCE_OHM = 50.0

STACK_BENCH = spice.BENCHES / "middle_stack.spice"
OPTION_BENCH = spice.BENCHES / "middle_node.spice"
MODEL_FILE = "sg13g2_moslv_mod.lib"

# the shares of F - 1 must add up to F - 1 from the input noise within this fraction
SHARE_TOLERANCE = 0.01

# resistors whose noise is counted with the rest; RB3 and the load are noiseless in the bench
REST = ("rpad", "rci", "rb1", "rcc", "rcout")
FOLD_REST = ("rfeed", "rcf", "rb2")
SOURCE = "rsrc"
SPIRAL_INSTANCES = {"xlg": "LG", "xls": "LS", "xld1": "LD1", "xld2": "LD2", "xlm": "Lm", "xlf1": "Lf1", "xlf2": "Lf2"}
HEADER_VECTOR = re.compile(r"^n\.xheader\.nsg13_lv_pmos(_\w+)?$")

# PSP's own noise generators that the split names; the rest of a device's noise is its substrate
# network, junctions, gate leakage and flicker
GENERATORS = {"rgate": "gate resistance", "idid": "channel", "igig": "induced gate"}
DEVICE_VECTOR = re.compile(r"^n\.xm([1-4])_\d+\.nsg13_lv_nmos$")
SPIRAL_VECTOR = re.compile(r"^r\.(x\w+)\.(\w+)$")


class MiddleNodeError(Exception):
    pass


def _number(value, where, positive=True, whole=False):
    return parameters.number(value, where, MiddleNodeError, positive=positive, whole=whole)


# design.json

def load_design(path):
    return design_record.load(path, MiddleNodeError, stacked=True)


@dataclass(frozen=True)
class Inputs:
    design: design_record.Design
    intent: sizing.Intent
    limits: sizing.Limits
    table: operating.Table


def load_inputs(design_path, spec_path, table_path=None):
    design = load_design(design_path)
    table_path = Path(table_path) if table_path else design.path.parent / "operating.json"
    try:
        intent = sizing.load_intent(spec_path)
        limits = sizing.load_limits(intent.limits)
        table = operating.load(table_path)
    except (sizing.SizingError, operating.OperatingError) as error:
        raise MiddleNodeError(str(error)) from None
    if (table.ng, table.finger_um, table.length_um) != (design.ng, design.finger_um, design.length_um):
        raise MiddleNodeError(f"{table_path}: the table's unit is {table.ng} x {table.finger_um:g}/"
                              f"{table.length_um:g} um and the design's {design.ng} x {design.finger_um:g}/"
                              f"{design.length_um:g} um")
    if abs(intent.frequency - design.frequency) > 1e-6 * design.frequency:
        raise MiddleNodeError(f"{design.path} was sized at {design.frequency / 1e9:g} GHz and {spec_path} asks for "
                              f"{intent.frequency / 1e9:g} GHz")
    try:
        limits.corner(design.design_corner)
    except sizing.SizingError as error:
        raise MiddleNodeError(f"{design.path}: {error}") from None
    return Inputs(design, intent, limits, table)


def gate_voltages(inputs, corner):
    """VGS of M1 and M3 as the sizing's two-stage deck sets them, from the table at each stage's density."""
    design, table = inputs.design, inputs.table
    n1, n2, n3, n4 = (design.instances[name] for name in DEVICES)
    try:
        factor = sizing.corner_factor(inputs.intent, corner)
        found = []
        for current, lower, upper in ((design.currents["stage_1"], n1, n2), (design.currents["stage_2"], n3, n4)):
            density = current / (lower * table.width)
            found.append(sizing.cascode_points(table, corner, factor, design.m2_ratio, density, lower, upper)[1].vgs)
    except (sizing.SizingError, operating.OperatingError) as error:
        raise MiddleNodeError(f"bias at {corner.name}: {error}") from None
    return tuple(found)


# the merged unit's diffusions

@dataclass(frozen=True)
class Diffusion:
    """Diffusion lengths along the channel, in um."""
    end: float
    between: float
    uncontacted: float


def diffusion_lengths(rules=RULES):
    """A contacted end (Cnt.c, Cnt.a, Cnt.f), a contacted diffusion between two gates (Cnt.a and Cnt.f on both
    sides) and an uncontacted one between two gates (Gat.b)."""
    contact, to_gate = rules["cont_size"] / 1000, rules["cont_gatpoly_space"] / 1000
    return Diffusion(round(rules["cont_activ_enclosure"] / 1000 + contact + to_gate, 6),
                     round(contact + 2 * to_gate, 6), round(rules["gatpoly_space"] / 1000, 6))


def kit_lengths(kit="ihp-sg13g2"):
    """z1 and z2 of the kit's sg13_lv_nmos subcircuit, the contacted end and between-gate lengths it
    assumes when no areas are given, in um."""
    try:
        path = ngspice_models(kit) / MODEL_FILE
    except KitError as error:
        raise MiddleNodeError(str(error)) from None
    if not path.is_file():
        raise MiddleNodeError(f"kit has no MOS models at {path}")
    for _, line in spice.logical_lines(path.read_text(), MiddleNodeError):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "sg13_lv_nmos":
            found = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            try:
                return tuple(round(junction.number(found[key], f"{path}: {key}") * 1e6, 6) for key in ("z1", "z2"))
            except KeyError:
                raise MiddleNodeError(f"{path}: sg13_lv_nmos gives no z1 and z2") from None
            except junction.JunctionError as error:
                raise MiddleNodeError(str(error)) from None
    raise MiddleNodeError(f"{path}: no subcircuit sg13_lv_nmos")


@dataclass(frozen=True)
class Unit:
    """Areas in um2 and perimeters in um of one merged stack: M1's source, the middle diffusions as each
    device takes them, and M2's drain."""
    source_area: float
    source_perimeter: float
    middle_area: float
    middle_perimeter: float
    drain_area: float
    drain_perimeter: float


def merged_unit(ng, finger_um, lengths):
    """One M1 and one M2 of ng fingers each, every M1 finger sharing an uncontacted diffusion with one M2
    finger. The outer terminals alternate as in a plain device, so they take the kit's own formulas, and
    each middle diffusion is split equally between M1's drain and M2's source, so the node counts it once."""
    ng = _number(ng, "ng", whole=True)
    width = _number(finger_um, "finger width")
    end, between, gap = lengths.end, lengths.between, lengths.uncontacted
    if ng % 2:
        side = width * (end + (ng - 1) / 2 * between)
        side_perimeter = 2 * (width * ((ng - 1) / 2 + 1) + end + (ng - 1) / 2 * between)
        source, source_perimeter, drain, drain_perimeter = side, side_perimeter, side, side_perimeter
    else:
        source = width * (2 * end + (ng - 2) / 2 * between)
        source_perimeter = 2 * (width * (2 + (ng - 2) / 2) + 2 * end + (ng - 2) / 2 * between)
        drain, drain_perimeter = width * between / 2 * ng, (width + between) * ng
    return Unit(source, source_perimeter, ng * width * gap / 2, ng * (width + gap), drain, drain_perimeter)


# decks

def device(name, drain, gate, source, ng, finger_um, length_um, areas=None):
    line = (f"x{name} {drain} {gate} {source} 0 sg13_lv_nmos w={ng * finger_um:.6g}u l={length_um:.6g}u ng={ng} "
            f"rfmode=1")
    if areas:
        line += " " + " ".join(f"{key}={value:.6g}{'p' if key in ('as', 'ad') else 'u'}" for key, value in areas)
    return line


def m2_finger_um(design, ratio):
    """M2 of ratio times M1's width as wider fingers, so the instance count stays M1's."""
    width = round(design.finger_um * _number(ratio, "M2/M1 width"), 6)
    low, high = operating.FINGER_UM
    if not low <= width <= high:
        raise MiddleNodeError(f"M2 of {ratio:g} times M1 needs {width:g} um fingers, outside the model's {low:g} "
                              f"to {high:g} um")
    return width


def headroom(vds1, vdsat1):
    return _number(vds1, "VDS1") - _number(vdsat1, "VDSAT1", positive=False)


def stack_deck(design, corner, vgs, ratios, unit):
    """One deck of stage 1's stack at one corner: M2 of each width ratio, then the merged units. The
    merged units' middle nets are private and equal, so the current goes into the first alone and its
    admittance is scaled by the count."""
    n1 = design.instances["M1"]
    ng, finger, length = design.ng, design.finger_um, design.length_um
    stacks, op_prints, ac_prints, variants = [], [], [], []
    for index, (ratio, merged) in enumerate([(ratio, False) for ratio in ratios] + [(1.0, True)]):
        node = f"middle{index}_1" if merged else f"middle{index}"
        lines = [f"vdrain{index} drain{index} 0 dc {corner.vdd!r}", f"imid{index} 0 {node} dc 0 ac 1"]
        for count in range(1, n1 + 1):
            middle = f"middle{index}_{count}" if merged else node
            lower = (("as", unit.source_area), ("ad", unit.middle_area), ("ps", unit.source_perimeter),
                     ("pd", unit.middle_perimeter)) if merged else None
            upper = (("as", unit.middle_area), ("ad", unit.drain_area), ("ps", unit.middle_perimeter),
                     ("pd", unit.drain_perimeter)) if merged else None
            lines.append(device(f"lower{index}_{count}", middle, "gate", "0", ng, finger, length, lower))
            lines.append(device(f"upper{index}_{count}", f"drain{index}", "vdd", middle, ng,
                                m2_finger_um(design, ratio), length, upper))
        stacks.append("\n".join(lines))
        op_prints.append(f"let current_{index} = -i(vdrain{index})\nlet vds1_{index} = v({node})\n"
                         f"let vdsat1_{index} = @n.xlower{index}_1.nsg13_lv_nmos[vdss]\n"
                         f"let vgs2_{index} = v(vdd) - v({node})\n"
                         f"print current_{index} vds1_{index} vdsat1_{index} vgs2_{index}")
        ac_prints.append(f"let middle_b_{index} = imag(1 / v({node}))\nprint middle_b_{index}")
        variants.append((ratio, merged, n1 if merged else 1))
    deck = _filled(STACK_BENCH, {
        "process": corner.process, "temp": repr(corner.temp), "vdd": repr(corner.vdd), "vgs": repr(vgs),
        "frequency": repr(design.frequency), "stacks": "\n\n".join(stacks), "op_prints": "\n".join(op_prints),
        "ac_prints": "\n".join(ac_prints)})
    return deck, variants


def stage_1(option, design, unit=None, lm=None):
    """M1 and M2 of stage 1 as the option has them, with the node name of M1's drain; the merged cascode
    takes one M2 instance for each M1 instance, whatever the design's M2."""
    n1, n2 = design.instances["M1"], design.instances["M2"]
    shape = (design.ng, design.finger_um, design.length_um)
    if option == "plain":
        return (operating.instances("m1_", "middle1", "gate1", "source1", n1, *shape) + "\n"
                + operating.instances("m2_", "drain2", "vdd", "middle1", n2, *shape)), "middle1"
    if option == "lm":
        if lm is None:
            raise MiddleNodeError("the option lm needs its spiral")
        return (operating.instances("m1_", "middle1", "gate1", "source1", n1, *shape) + "\n"
                + f"xlm middle1 middle2 0 inductor w={lm.w:g}u s={lm.s:g}u d={lm.d:g}u nr_r={lm.turns}\n"
                + operating.instances("m2_", "drain2", "vdd", "middle2", n2, *shape)), "middle1"
    if option == "merged":
        if unit is None:
            raise MiddleNodeError("the option merged needs its unit's areas")
        lines = []
        for count in range(1, n1 + 1):
            lines.append(device(f"m1_{count}", f"middle1_{count}", "gate1", "source1", *shape,
                                (("as", unit.source_area), ("ad", unit.middle_area), ("ps", unit.source_perimeter),
                                 ("pd", unit.middle_perimeter))))
            lines.append(device(f"m2_{count}", "drain2", "vdd", f"middle1_{count}", *shape,
                                (("as", unit.middle_area), ("ad", unit.drain_area), ("ps", unit.middle_perimeter),
                                 ("pd", unit.drain_perimeter))))
        return "\n".join(lines), "middle1_1"
    raise MiddleNodeError(f"unknown option {option!r}; the options are {', '.join(OPTIONS)}")


def spiral_resistors(path=spiral.MODEL_PATH):
    """The resistors of the spiral model's subcircuit, each a noise source."""
    path = Path(path)
    if not path.is_file():
        raise MiddleNodeError(f"spiral model {path} does not exist")
    names, inside = [], False
    for _, line in spice.logical_lines(path.read_text(), MiddleNodeError):
        word = line.split()[0].lower()
        if word == ".subckt" and line.split()[1].lower() == "inductor":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("r"):
            names.append(word)
    if not names:
        raise MiddleNodeError(f"{path}: the subcircuit inductor holds no resistor")
    return tuple(names)


def noise_vectors(option, design, resistors):
    """Every noise source of the deck as ngspice names it in the noise1 plot: each resistor, each
    resistor of each spiral, each transistor instance and three of its generators."""
    names = [SOURCE, *REST]
    spirals = ["xlg", "xls", "xld1", "xld2"] + (["xlm"] if option == "lm" else [])
    names += [f"r.{instance}.{resistor}" for instance in spirals for resistor in resistors]
    for index, name in enumerate(DEVICES, 1):
        for count in range(1, design.instances[name] + 1):
            base = f"n.xm{index}_{count}.nsg13_lv_nmos"
            names += [base] + [f"{base}_{generator}" for generator in GENERATORS]
    return [f"onoise_{name}" for name in names]


def option_deck(option, design, corner, caps, vgs, unit=None, lm=None, resistors=()):
    text, m1_drain = stage_1(option, design, unit, lm)
    n3, n4 = design.instances["M3"], design.instances["M4"]
    shape = (design.ng, design.finger_um, design.length_um)
    pad = design.pad("kit", MiddleNodeError)
    vectors = noise_vectors(option, design, resistors) + ["onoise_spectrum"]
    prints = [f"print {' '.join(vectors[start:start + 6])}" for start in range(0, len(vectors), 6)]
    values = {"process": corner.process, "spiral_model": spiral.MODEL_PATH,
              "source_dtemp": repr(noise.T0 - noise.kelvin(corner.temp)), "vdd": repr(corner.vdd),
              "c1": repr(pad.c1), "r1": repr(1 / pad.g1) if pad.g1 > 0 else "1e15",
              "r_cmim": repr(sizing.CMIM_SERIES_OHM), "ci": repr(design.ci * caps), "rb1": repr(design.rb1),
              "vgs1": repr(vgs[0]), "cgs": repr(max(design.cgs * caps, 1e-18)), "vgs3": repr(vgs[1]),
              "cc": repr(design.cc * caps), "cout": repr(design.cout * caps), "temp": repr(corner.temp),
              "frequency": repr(design.frequency), "stage_1": text, "m1_drain": m1_drain,
              "stage_2": operating.instances("m3_", "middle3", "gate3", "0", n3, *shape) + "\n"
                         + operating.instances("m4_", "drain4", "vdd", "middle3", n4, *shape),
              "noise_prints": "\n".join(prints)}
    for name in SPIRALS:
        values.update(spiral.deck_values(name, design.spirals[name]))
    return _filled(OPTION_BENCH, values), vectors


def _filled(bench, values):
    if not bench.is_file():
        raise MiddleNodeError(f"testbench {bench} does not exist")
    try:
        return spice.fill(bench.read_text(), values)
    except spice.SpiceError as error:
        raise MiddleNodeError(f"{bench.name}: {error}") from None


# the noise split

def group(name):
    """The row of the split that a noise vector's source belongs to."""
    base = name.removeprefix("onoise_")
    match = DEVICE_VECTOR.match(base)
    if match:
        return f"M{match.group(1)}"
    match = SPIRAL_VECTOR.match(base)
    if match and match.group(1) in SPIRAL_INSTANCES:
        return SPIRAL_INSTANCES[match.group(1)]
    if HEADER_VECTOR.match(base):
        return "header"
    if base == SOURCE:
        return "source"
    if base in REST or base in FOLD_REST:
        return "rest"
    raise MiddleNodeError(f"noise source {base} belongs to no row of the split")


def rows(option):
    found = []
    for name in DEVICES:
        found += [name, f"{name} gate resistance"]
    if option == "folded":
        return found + ["LG", "LS", "Lf1", "Lf2", "LD1", "LD2", "header", "rest"]
    return found + list(SPIRALS) + (["Lm"] if option == "lm" else []) + ["rest"]


def shares(source, contributions, factor):
    """Each row's part of F - 1, its output noise power over the source's; they must add up to F - 1 from
    the input noise within SHARE_TOLERANCE of it."""
    source = _number(source, "the source's output noise")
    factor = _number(factor, "the noise factor")
    if factor <= 1:
        raise MiddleNodeError(f"a noise factor of {factor:.6g} leaves no excess noise to split")
    found = {}
    for name, power in contributions.items():
        found[name] = _number(power, f"the output noise of {name}", positive=False) / source
        if found[name] < 0:
            raise MiddleNodeError(f"{name} has a negative output noise power")
    total = sum(found.values())
    if abs(total - (factor - 1)) > SHARE_TOLERANCE * (factor - 1):
        raise MiddleNodeError(f"the shares add up to {total:.5g} and F - 1 from the input noise is "
                              f"{factor - 1:.5g}, {abs(total / (factor - 1) - 1) * 100:.2f} % apart, more than "
                              f"{SHARE_TOLERANCE * 100:g} %")
    return found


@dataclass(frozen=True)
class Split:
    factor: float
    parts: dict
    generators: dict

    @property
    def total(self):
        return sum(self.parts.values())


def split(option, values, vectors, factor):
    """The output noise powers of one run grouped into the split's rows, each device's gate resistance on a
    row of its own, and each device's channel and induced gate noise kept for the record."""
    power = {name: values[name] ** 2 for name in vectors}
    contributions = {name: 0.0 for name in rows(option)}
    generators = {name: {part: 0.0 for part in (*GENERATORS.values(), "other")} for name in DEVICES}
    source = 0.0
    for name in vectors:
        base = name.removeprefix("onoise_")
        if any(base.endswith(f"_{generator}") for generator in GENERATORS) and base.startswith("n."):
            continue
        row = group(name)
        if row == "source":
            source += power[name]
            continue
        if row in DEVICES:
            parts = {label: power[f"{name}_{generator}"] for generator, label in GENERATORS.items()}
            contributions[f"{row} gate resistance"] += parts["gate resistance"]
            contributions[row] += power[name] - parts["gate resistance"]
            for label, value in parts.items():
                generators[row][label] += value
            generators[row]["other"] += power[name] - sum(parts.values())
            continue
        if row not in contributions:
            raise MiddleNodeError(f"noise source {base} has no row in the split of option {option}")
        contributions[row] += power[name]
    if source <= 0:
        raise MiddleNodeError("the run printed no noise of the source resistor")
    parts = shares(source, contributions, factor)
    return Split(factor, parts, {name: {label: value / source for label, value in found.items()}
                                 for name, found in generators.items()})


# figures

@dataclass(frozen=True)
class Stack:
    ratio: float
    merged: bool
    m2_finger_um: float
    current: float
    vds1: float
    vdsat1: float
    vgs2: float
    middle_capacitance: float

    @property
    def headroom(self):
        return headroom(self.vds1, self.vdsat1)

    @property
    def label(self):
        return f"{self.ratio:g}, merged" if self.merged else f"{self.ratio:g}"


@dataclass(frozen=True)
class Figures:
    option: str
    corner: str
    s21_db: float
    s11_db: float
    nf_db: float
    vds1: float
    vdsat1: float
    split: Split

    @property
    def headroom(self):
        return headroom(self.vds1, self.vdsat1)


@dataclass(frozen=True)
class Interstage:
    target: float
    capacitance: float
    geometry: spiral.Geometry
    inductance: float
    q: dict
    reasons: tuple


def lm_inductance(capacitance, frequency):
    """The inductance that resonates capacitance at frequency."""
    capacitance = _number(capacitance, "the middle node's capacitance")
    frequency = _number(frequency, "frequency")
    return 1 / ((2 * math.pi * frequency) ** 2 * capacitance)


def interstage(capacitance, inputs, corners):
    target = lm_inductance(capacitance, inputs.design.frequency)
    try:
        choice = sizing.invert_spiral(target, inputs.intent, "Lm")
    except sizing.SizingError as error:
        raise MiddleNodeError(str(error)) from None
    chosen = choice.chosen
    q = {corner.name: chosen.model.q(inputs.design.frequency, corner.temp) for corner in corners}
    return Interstage(target, capacitance, chosen.geometry, chosen.inductance, q, choice.reasons)


def pick(found, s21_limit):
    """The option of least NF among those that hold S21: at or above the limit, or, where the plain cascode
    misses the limit, at or above the plain cascode's S21. A tie goes to the earlier option."""
    found = list(found)
    plain = [item for item in found if item.option == "plain"]
    if len(plain) != 1:
        raise MiddleNodeError(f"the pick needs the plain cascode once, got it {len(plain)} times")
    if len({item.corner for item in found}) != 1:
        raise MiddleNodeError("the pick compares the options at one corner")
    floor = min(s21_limit, plain[0].s21_db)
    held = [item for item in found if item.s21_db >= floor]
    bar = (f"the plain cascode's {floor:.2f} dB (the plain cascode misses the {s21_limit:g} dB limit)"
           if floor < s21_limit else f"the {s21_limit:g} dB limit")
    try:
        chosen = sizing.least(held, lambda item: item.nf_db, lambda item: OPTIONS.index(item.option))
    except sizing.SizingError as error:
        raise MiddleNodeError(f"no option to pick: {error}") from None
    reason = f"the {LABELS[chosen.option]} has the least NF at {chosen.corner}, {chosen.nf_db:.2f} dB"
    others = [item for item in held if item is not chosen]
    if others:
        runner = min(others, key=lambda item: (item.nf_db, OPTIONS.index(item.option)))
        reason += f", {runner.nf_db - chosen.nf_db:.2f} dB below the {LABELS[runner.option]}"
    reason += f", of the options whose S21 there holds {bar}"
    lost = [item for item in found if all(item is not other for other in held)]
    if lost:
        reason += "; " + ", ".join(f"the {LABELS[item.option]} ({item.s21_db:.2f} dB) does not hold S21"
                                   for item in lost)
    return chosen, reason


# runs

class Runner(spice.Runner):
    """ngspice runs of one study, counted."""

    error = MiddleNodeError


def stacks(runner, inputs, corner, unit):
    design = inputs.design
    vgs = gate_voltages(inputs, corner)[0]
    deck, variants = stack_deck(design, corner, vgs, M2_WIDTHS, unit)
    wanted = [f"{name}_{index}" for index in range(len(variants))
              for name in ("current", "vds1", "vdsat1", "vgs2", "middle_b")]
    values = runner.run(deck, wanted, f"stack-{corner.name}")
    omega = 2 * math.pi * design.frequency
    return [Stack(ratio, merged, m2_finger_um(design, ratio), values[f"current_{index}"], values[f"vds1_{index}"],
                  values[f"vdsat1_{index}"], values[f"vgs2_{index}"], scale * values[f"middle_b_{index}"] / omega)
            for index, (ratio, merged, scale) in enumerate(variants)]


def simulate(runner, option, inputs, corner, unit, lm, resistors):
    caps = sizing.cap_factor(inputs.limits, corner)
    vgs = gate_voltages(inputs, corner)
    deck, vectors = option_deck(option, inputs.design, corner, caps, vgs, unit, lm, resistors)
    wanted = ["vds1", "vdsat1", "s21_real", "s21_imag", "z_real", "z_imag", "input_noise", *vectors]
    values = runner.run(deck, wanted, f"{option}-{corner.name}")
    try:
        factor = noise.factor_from_input_noise(values["input_noise"], REFERENCE_OHM)
    except noise.NoiseError as error:
        raise MiddleNodeError(f"{option} at {corner.name}: {error}") from None
    try:
        found = split(option, values, [name for name in vectors if name != "onoise_spectrum"], factor)
    except MiddleNodeError as error:
        raise MiddleNodeError(f"{option} at {corner.name}: {error}") from None
    impedance = complex(values["z_real"], values["z_imag"])
    return Figures(option, corner.name, sizing.db(complex(values["s21_real"], values["s21_imag"])),
                   float(equations.reflection_db(impedance, REFERENCE_OHM)), 10 * math.log10(factor),
                   values["vds1"], values["vdsat1"], found)


def folded_figures(design_path, corners):
    """The folded stage 1 as the sizing simulated it in the kit view, with its noise split at the design
    corner, when the design is folded; none when it is not."""
    data = parameters.json_file(Path(design_path), "design", MiddleNodeError, "make size writes it")
    if data.get("topology") != "folded":
        return ()
    try:
        wholes = {item["corner"]: item for item in data["both_stages"] if item["view"] == "kit"}
        points = {item["corner"]: item for item in data["m1_points"]}
        found = data["noise_split"]
        hot = Split(float(found["kit"]["noise_factor"]), dict(found["kit"]["parts"]),
                    dict(found["kit"]["generators"]))
        return tuple(Figures("folded", corner.name, float(wholes[corner.name]["s21_db"]),
                             float(wholes[corner.name]["s11_db"]), float(wholes[corner.name]["nf_db"]),
                             float(points[corner.name]["vds1"]), float(points[corner.name]["vdsat1"]),
                             hot if corner.name == found["corner"] else None)
                     for corner in corners)
    except (KeyError, TypeError, ValueError) as error:
        raise MiddleNodeError(f"{design_path}: the folded design lacks {error}") from None


@dataclass(frozen=True)
class Result:
    inputs: Inputs
    corners: tuple
    lengths: Diffusion
    unit: Unit
    stacks: tuple
    lm: Interstage
    figures: tuple
    chosen: Figures
    reason: str
    runs: int
    generated: str

    @property
    def shown(self):
        return tuple(option for option in SHOWN if any(item.option == option for item in self.figures))

    def at(self, option, corner):
        found = [item for item in self.figures if item.option == option and item.corner == corner]
        if len(found) != 1:
            raise MiddleNodeError(f"no figures of {option} at {corner}")
        return found[0]


def run(design_path, spec_path, output, workers, timeout_s, table_path=None, kit="ihp-sg13g2", generated=None):
    inputs = load_inputs(design_path, spec_path, table_path)
    design, limits = inputs.design, inputs.limits
    workers = _number(workers, "workers", whole=True)
    corners = tuple(limits.corners)
    corner = limits.corner(design.design_corner)
    lengths = diffusion_lengths()
    kit_z = kit_lengths(kit)
    if any(abs(ours - theirs) > 1e-9 for ours, theirs in zip((lengths.end, lengths.between), kit_z)):
        raise MiddleNodeError(f"the rules give {lengths.end:g} and {lengths.between:g} um of contacted diffusion, "
                              f"and the kit's sg13_lv_nmos assumes z1 {kit_z[0]:g} and z2 {kit_z[1]:g} um")
    unit = merged_unit(design.ng, design.finger_um, lengths)
    resistors = spiral_resistors()
    runner = Runner(Path(output) / "runs", timeout_s, kit)

    found_stacks = stacks(runner, inputs, corner, unit)
    plain = next(item for item in found_stacks if item.ratio == 1.0 and not item.merged)
    lm = interstage(plain.middle_capacitance, inputs, corners)

    tasks = [(option, item) for option in OPTIONS for item in corners]
    figures = tuple(spice.spread(workers, [(simulate, runner, option, inputs, item, unit, lm.geometry, resistors)
                                           for option, item in tasks]))

    chosen, reason = pick([item for item in figures if item.corner == corner.name], limits.s21_db)
    figures += folded_figures(design_path, corners)
    return Result(inputs, corners, lengths, unit, tuple(found_stacks), lm, figures, chosen, reason, runner.runs,
                  generated or f"{COMMAND} {design_path}")


# output

def _percent(part, total):
    return f"{part:.3f} ({part / total * 100:.1f} %)"


def table_rst(result):
    inputs = result.inputs
    design, limits = inputs.design, inputs.limits
    corner = design.design_corner
    n1 = design.instances["M1"]
    note = f"generated by {result.generated}; rebuild it with that command, not by editing this file"

    columns = [
        ("M2/M1 width", lambda item: item.label),
        ("M2 finger (um)", lambda item: f"{item.m2_finger_um:g}"),
        ("VGS2 (V)", lambda item: f"{item.vgs2:.3f}"),
        ("VDS1 (V)", lambda item: f"{item.vds1:.3f}"),
        ("VDSAT1 (V)", lambda item: f"{item.vdsat1:.3f}"),
        ("VDS1 - VDSAT1 (mV)", lambda item: f"{item.headroom * 1e3:.0f}"),
        ("Middle node at 24 GHz (fF)", lambda item: f"{item.middle_capacitance * 1e15:.1f}"),
        ("Stage 1 (mA)", lambda item: f"{item.current * 1e3:.3f}"),
    ]
    text = list_table(note, columns, result.stacks)
    text += (f"\nStage 1 at {corner} is {n1} instances of M1 at the stage's VGS under {n1} instances of M2, whose "
             f"gate and drain sit at the corner's VDD. A wider M2 takes wider fingers, so its "
             f"instance count stays. The middle node's capacitance is Im(Y) / omega of the node at 24 GHz, read "
             f"from a current injected into it.\n\n")

    lengths, unit = result.lengths, result.unit
    rows_of_unit = [
        ("M1 source", "contacted", unit.source_area, unit.source_perimeter),
        ("M1 drain and M2 source, each", "uncontacted, shared", unit.middle_area, unit.middle_perimeter),
        ("M2 drain", "contacted", unit.drain_area, unit.drain_perimeter),
    ]
    columns = [
        ("Terminal", lambda item: item[0]),
        ("Diffusion", lambda item: item[1]),
        ("Area (um2)", lambda item: f"{item[2]:.4f}"),
        ("Perimeter (um)", lambda item: f"{item[3]:.4f}"),
    ]
    text += list_table(f"one merged unit of {design.ng} fingers of {design.finger_um:g} um", columns, rows_of_unit)
    text += (f"\nThe merged cascode is netlisted as {n1} unit stacks, each one M1 and one M2 instance of "
             f"{design.ng} fingers of {design.finger_um:g} um on a middle net of its own, since LVS extracts one "
             f"stack an island and merges transistors only in parallel. The kit's ``sg13_lv_nmos`` takes the given "
             f"``as``, ``ad``, ``ps`` and ``pd`` only when ``as`` is not zero, and then applies no finger count to "
             f"them. A contacted diffusion at the end of a row is {lengths.end:g} um long (Cnt.c, Cnt.a and Cnt.f), "
             f"one between two gates {lengths.between:g} um (Cnt.a and Cnt.f on both sides), and these are the kit's "
             f"own z1 and z2. An uncontacted diffusion between an M1 and an M2 gate is {lengths.uncontacted:g} um "
             f"(Gat.b). Each perimeter is the whole edge of its diffusions, as the kit counts it, and each middle "
             f"diffusion is split equally between M1's drain and M2's source, so the node counts it once.\n\n")

    lm = result.lm
    shape = lm.geometry
    columns = [("Spiral", lambda item: "Lm"),
               ("Target (pH)", lambda item: f"{lm.target * 1e12:.1f}"),
               ("w, s, d (um), turns", lambda item: f"{shape.w:g}, {shape.s:g}, {shape.d:g}, {shape.turns}"),
               ("L at 24 GHz (pH)", lambda item: f"{lm.inductance * 1e12:.1f}")]
    columns += [(f"Q {item.name}", lambda _, name=item.name: f"{lm.q[name]:.1f}") for item in result.corners]
    text += list_table("the interstage spiral", columns, [lm])
    text += (f"\nLm resonates the middle node's {lm.capacitance * 1e15:.1f} fF of the plain cascode at {corner} "
             f"(M2/M1 of one above) at 24 GHz, 1 / (omega^2 C), and is inverted for the highest Q with 125 C metal "
             f"within {inputs.intent.spirals['area_um2']:g} um2. Its own oxide and substrate branch is simulated and "
             f"not folded into the target. Q is taken from one end with the other grounded.\n\n")

    columns = [
        ("Option", lambda item: LABELS[item.option]),
        ("Corner", lambda item: item.corner),
        ("S21 (dB)", lambda item: f"{item.s21_db:.2f}"),
        ("S11 (dB)", lambda item: f"{item.s11_db:.1f}"),
        ("NF (dB)", lambda item: f"{item.nf_db:.2f}"),
        ("VDS1 - VDSAT1 (mV)", lambda item: f"{item.headroom * 1e3:.0f}"),
        ("S21 against plain (dB)", lambda item: f"{item.s21_db - result.at('plain', item.corner).s21_db:+.2f}"),
        ("NF against plain (dB)", lambda item: f"{item.nf_db - result.at('plain', item.corner).nf_db:+.2f}"),
    ]
    shown = result.shown
    worst_s11 = [max((item for item in result.figures if item.option == option),
                     key=lambda item: (item.s11_db, item.corner)) for option in shown]
    ordered = sorted(result.figures, key=lambda item: ([corner.name for corner in result.corners].index(item.corner),
                                                       SHOWN.index(item.option)))
    text += list_table("the options at 24 GHz, both stages simulated", columns, ordered)
    folded = ("" if "folded" not in shown else
              " The folded stage 1 is the design that the sizing keeps, sized by it from the density on, and its rows "
              "are the sizing's own simulation of both stages in the same view, so its S21 and NF against the plain "
              "cascode compare two sized designs, not one change.")
    text += (f"\nEach option is both stages as sized, with the pad in the kit view, between 50 ohm ports, the source "
             f"at 290 K and the spirals' metal at the corner's temperature. Only stage 1's middle node changes, and "
             f"every other element of the stacked design keeps its sized value.{folded} The limits are "
             f"{limits.s21_db:g} dB of S21 and {limits.nf_db:g} dB of NF. Of the stacked options, "
             f"{result.reason}. The worst S11 over the "
             f"corners is " + ", ".join(f"{item.s11_db:.1f} dB ({item.corner}) for the {LABELS[item.option]}"
                                        for item in worst_s11) + ".\n\n")

    hot = {option: result.at(option, corner) for option in shown}
    channel = ", ".join(f"{hot[option].split.generators['M2']['channel'] / (hot[option].split.factor - 1) * 100:.1f} %"
                        for option in shown)
    names = rows("lm") + [name for name in rows("folded") if name not in rows("lm")]
    names = [name for name in names if any(name in hot[option].split.parts for option in shown)]
    lines = [(name, *(hot[option].split.parts.get(name) for option in shown)) for name in names]
    columns = [("Source", lambda item: item[0])]
    columns += [(f"{LABELS[option]}", lambda item, index=index: "none" if item[index + 1] is None else
                 _percent(item[index + 1], hot[shown[index]].split.factor - 1))
                for index, option in enumerate(shown)]
    summary_rows = [("sum of the rows", *(hot[option].split.total for option in shown)),
                    ("F - 1 from the input noise", *(hot[option].split.factor - 1 for option in shown))]
    columns_total = [("Source", lambda item: item[0])]
    columns_total += [(f"{LABELS[option]}", lambda item, index=index: f"{item[index + 1]:.3f}")
                      for index, option in enumerate(shown)]
    text += list_table(f"parts of F - 1 at {corner}, share of F - 1 in parentheses", columns, lines)
    text += "\n" + list_table(f"F - 1 at {corner}", columns_total, summary_rows)
    text += ("\nEach row is the output noise power of its sources over that of the source resistor, so the rows add "
             "up to F - 1. A transistor's row holds all its instances' channel, induced gate, substrate network, "
             "junction and flicker noise, and its gate resistance, the PSP generator ``rgate`` of ``rfmode = 1``, has "
             "a row of its own. A spiral's row holds every resistor of its model. The rest is the pad's loss, RB1 "
             "and the plate resistance of CI, CC and COUT. RB3 and the load are noiseless in the bench. The rows "
             f"must add up to F - 1 from ngspice's input noise within {SHARE_TOLERANCE * 100:g} %, or the run "
             f"fails. M2's channel noise alone (``idid``) is {channel} of F - 1 in the order of the columns.\n")
    return text


def record(result):
    inputs = result.inputs
    return {
        "generated": result.generated,
        "runs": result.runs,
        "design": str(inputs.design.path),
        "corners": [corner.name for corner in result.corners],
        "diffusion_um": asdict(result.lengths),
        "merged_unit": asdict(result.unit),
        "stacks": [{**asdict(item), "headroom": item.headroom} for item in result.stacks],
        "lm": {"target": result.lm.target, "capacitance": result.lm.capacitance,
               "geometry": {"w": result.lm.geometry.w, "s": result.lm.geometry.s, "d": result.lm.geometry.d,
                            "nr_r": result.lm.geometry.turns},
               "inductance": result.lm.inductance, "q": result.lm.q, "reasons": list(result.lm.reasons)},
        "options": [{"option": item.option, "corner": item.corner, "s21_db": item.s21_db, "s11_db": item.s11_db,
                     "nf_db": item.nf_db, "vds1": item.vds1, "vdsat1": item.vdsat1, "headroom": item.headroom,
                     **({} if item.split is None else {"noise_factor": item.split.factor, "parts": item.split.parts,
                                                       "generators": item.split.generators})}
                    for item in result.figures],
        "chosen": result.chosen.option,
        "reason": result.reason,
    }


def save(result, output):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "table.rst").write_text(table_rst(result))
    (output / "study.json").write_text(json.dumps(record(result), indent=1, allow_nan=False) + "\n")


def summary(result):
    lines = []
    for item in result.stacks:
        lines.append(f"M2/M1 {item.label} at {result.inputs.design.design_corner}: VGS2 {item.vgs2:.3f} V, VDS1 "
                     f"{item.vds1:.3f} V, VDSAT1 {item.vdsat1:.3f} V, headroom {item.headroom * 1e3:.0f} mV, middle "
                     f"node {item.middle_capacitance * 1e15:.1f} fF")
    lm = result.lm
    lines.append(f"Lm {lm.target * 1e12:.1f} pH for {lm.capacitance * 1e15:.1f} fF: w {lm.geometry.w:g} um, s "
                 f"{lm.geometry.s:g} um, d {lm.geometry.d:g} um, nr_r {lm.geometry.turns}; Q "
                 + ", ".join(f"{value:.1f} at {name}" for name, value in lm.q.items()))
    for item in result.figures:
        plain = result.at("plain", item.corner)
        lines.append(f"{LABELS[item.option]} at {item.corner}: S21 {item.s21_db:.2f} dB ({item.s21_db - plain.s21_db:+.2f}),"
                     f" S11 {item.s11_db:.1f} dB, NF {item.nf_db:.2f} dB ({item.nf_db - plain.nf_db:+.2f}), headroom "
                     f"{item.headroom * 1e3:.0f} mV")
    corner = result.inputs.design.design_corner
    for option in OPTIONS:
        found = result.at(option, corner).split
        excess = found.factor - 1
        parts = ", ".join(f"{name} {value / excess * 100:.1f} %" for name, value in found.parts.items())
        lines.append(f"{LABELS[option]} at {corner}, shares of F - 1 = {excess:.3f}: {parts}")
        channel = found.generators["M2"]["channel"]
        lines.append(f"  M2's channel noise alone is {channel / excess * 100:.1f} % of F - 1")
    lines.append(f"chosen: {LABELS[result.chosen.option]}; {result.reason}")
    return lines
