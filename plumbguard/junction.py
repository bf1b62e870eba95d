import math
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError, ngspice_models
from .spice import logical_lines

LIBRARY = "diodes.lib"
DEVICES = ("dantenna", "dpantenna")

# area factor of each diode inside the kit's subcircuits
ROLES = {"dev_a": "area", "dev_p": "perimeter", "dev_c": "corner"}

# ngspice spellings of the same diode parameter
ALIASES = {"cj": "cj0", "cjo": "cj0", "mj": "m", "pb": "vj"}

PAIR = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s=()']+)")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class JunctionError(Exception):
    pass


@dataclass(frozen=True)
class Card:
    name: str
    kind: str
    values: dict
    where: str

    def number(self, key):
        if key not in self.values:
            raise JunctionError(f"{self.where}: model {self.name} has no {key}")
        value = self.values[key]
        if isinstance(value, str):
            raise JunctionError(f"{self.where}: {key} of model {self.name} is the expression {value}, "
                                "not a number")
        return value

    def depletion(self, reverse_v):
        cj0, grading, potential = self.number("cj0"), self.number("m"), self.number("vj")
        if cj0 < 0 or potential <= 0:
            raise JunctionError(f"{self.where}: model {self.name} has cj0 = {cj0} and vj = {potential}, "
                                "which give no depletion capacitance")
        # plain reverse-bias depletion law at the card's tnom (27 C), with no temperature
        # scaling of cj0 or vj, so benches must run at 27 C to compare. The transit-time (tt)
        # charge is left out. ngspice scales it with gmin, which adds about 0.3 % to esd_dn at 0 V.
        return cj0 / (1 + reverse_v / potential) ** grading


@dataclass(frozen=True)
class Library:
    path: Path
    cards: dict
    devices: dict


@dataclass(frozen=True)
class Junction:
    device: str
    reverse_v: float
    area_farads: float
    perimeter_farads: float
    area_ohms: float
    perimeter_ohms: float

    @property
    def farads(self):
        return self.area_farads + self.perimeter_farads


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise JunctionError(f"{where}: {text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def _split(text, where):
    position = 0
    while text[position:].strip():
        match = PAIR.match(text, position)
        if not match:
            raise JunctionError(f"{where}: cannot parse {text[position:].strip()!r}")
        yield match.group(1).lower(), match.group(2)
        position = match.end()


def _pairs(text, where):
    values = {}
    for key, raw in _split(text, where):
        key = ALIASES.get(key, key)
        if key in values:
            raise JunctionError(f"{where}: {key} is given twice")
        values[key] = raw if raw.startswith("'") else number(raw, where)
    return values


def _card(line, where):
    words = line.split(None, 3)
    if len(words) < 3:
        raise JunctionError(f"{where}: model card without a name and type: {line!r}")
    body = words[3].strip() if len(words) == 4 else ""
    if body.startswith("(") or body.endswith(")"):
        if not (body.startswith("(") and body.endswith(")")):
            raise JunctionError(f"{where}: unbalanced parentheses in model {words[1]}")
        body = body[1:-1]
    return Card(words[1].lower(), words[2].lower(), _pairs(body, where), where)


def _instance(line, pins, where):
    # D1 1 2 darea area=DEV_A
    words = line.split(None, 4)
    if len(words) < 5:
        raise JunctionError(f"{where}: diode without nodes, model and area: {line!r}")
    if [words[1], words[2]] != pins[:2]:
        raise JunctionError(f"{where}: diode {words[0]} runs {words[1]} to {words[2]}, "
                            f"not anode {pins[0]} to cathode {pins[1]}")
    area = dict(_split(words[4], where)).get("area")
    if area is None or area.lower() not in ROLES:
        raise JunctionError(f"{where}: diode {words[0]} has area {area}, not one of DEV_A, DEV_P, DEV_C")
    return ROLES[area.lower()], words[3].lower()


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"diode models file {path} does not exist")
    text = path.read_bytes().decode("utf-8", errors="replace")

    cards, devices, stack = {}, {}, []
    for number, line in logical_lines(text, JunctionError):
        where = f"{path}:{number}"
        word = line.split()[0].lower()

        if word == ".subckt":
            words = line.split()
            if len(words) < 2:
                raise JunctionError(f"{where}: .subckt without a name")
            pins = [pin for pin in words[2:] if "=" not in pin]
            stack.append((words[1].lower(), pins))
            if stack[-1][0] in DEVICES:
                devices.setdefault(stack[-1][0], {})
        elif word == ".ends":
            if not stack:
                raise JunctionError(f"{where}: .ends without .subckt")
            stack.pop()
        elif word == ".model":
            card = _card(line, where)
            # cards inside a subcircuit are local to it and are only checked for syntax
            if not stack:
                if card.name in cards:
                    raise JunctionError(f"{where}: model {card.name} is defined twice")
                cards[card.name] = card
        elif stack and stack[-1][0] in DEVICES and word.startswith("d"):
            role, model = _instance(line, stack[-1][1], where)
            roles = devices[stack[-1][0]]
            if role in roles:
                raise JunctionError(f"{where}: {stack[-1][0]} has two {role} diodes")
            roles[role] = model

    if stack:
        raise JunctionError(f"{path}: .subckt {stack[-1][0]} is never closed")
    return Library(path, cards, devices)


def kit_library(kit="ihp-sg13g2"):
    try:
        models = ngspice_models(kit)
    except KitError as error:
        raise JunctionError(str(error)) from error
    return read_library(models / LIBRARY)


def device_cards(library, device):
    if device not in library.devices:
        raise JunctionError(f"{library.path}: no subcircuit {device}")
    roles = library.devices[device]
    for role in ("area", "perimeter"):
        if role not in roles:
            raise JunctionError(f"{library.path}: {device} has no {role} diode")
    found = {}
    for role, model in roles.items():
        if model not in library.cards:
            raise JunctionError(f"{library.path}: {device} uses model {model}, which is not defined")
        found[role] = library.cards[model]

    # the corner count is not an input, so the corner diode is left out only when it has no capacitance
    corner = found.get("corner")
    if corner is not None and corner.number("cj0") != 0:
        raise JunctionError(f"{corner.where}: corner model {corner.name} has cj = {corner.number('cj0')}, "
                            f"so {device} cannot be sized from area and perimeter alone")
    return found["area"], found["perimeter"]


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise JunctionError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise JunctionError(f"{name} must be above zero, got {value}")
    return float(value)


def junction(device, area_um2, perimeter_um, reverse_v, library=None, kit="ihp-sg13g2"):
    area_um2 = _positive(area_um2, "area_um2")
    perimeter_um = _positive(perimeter_um, "perimeter_um")
    if isinstance(reverse_v, bool) or not isinstance(reverse_v, (int, float)) or not math.isfinite(reverse_v):
        raise JunctionError(f"reverse_v must be a finite number, got {reverse_v!r}")
    if reverse_v < 0:
        raise JunctionError(f"reverse_v = {reverse_v} V is forward bias, and only reverse bias is modelled")
    if library is None:
        library = kit_library(kit)
    area, perimeter = device_cards(library, device)

    # the kit's area factors are in um2 (DEV_A) and um (DEV_P), and ngspice divides rs by them
    return Junction(
        device=device,
        reverse_v=float(reverse_v),
        area_farads=area.depletion(reverse_v) * area_um2,
        perimeter_farads=perimeter.depletion(reverse_v) * perimeter_um,
        area_ohms=area.number("rs") / area_um2,
        perimeter_ohms=perimeter.number("rs") / perimeter_um,
    )


def check_match(simulated_farads, computed_farads, tolerance):
    for name, value in (("simulated", simulated_farads), ("computed", computed_farads),
                        ("tolerance", tolerance)):
        _positive(value, name)
    difference = simulated_farads / computed_farads - 1
    if abs(difference) > tolerance:
        raise JunctionError(f"simulated {simulated_farads:.4e} F and computed {computed_farads:.4e} F "
                            f"differ by {difference:+.2%}, more than {tolerance:.1%}")
    return difference
