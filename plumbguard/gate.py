import math
from dataclasses import dataclass

from . import spice
from .operating import KIT, LOW_FREQUENCY, MIN_FINGERS, Corner
from .spice import SpiceError

GATE_BENCH = spice.BENCHES / "gate.spice"

# salicided n+ GatPoly, SG13G2 Process Specification Rev. 1.2, section 2.7 (Rsil: RSNRSIL,
# TC1NRSIL, TC2NRSIL), referred to T0 = 27 C of section 1.2
SHEET_OHM = 7.0
SHEET_TC1 = 3100e-6
SHEET_TC2 = 0.3e-6
REFERENCE_C = 27.0

# Metal1 to silicide on n+ GatPoly, section 2.14 of the same specification (RCM1NPLY), whose
# table gives no temperature coefficient
CONTACT_OHM = 15.0

# a distributed RC line seen from one contacted end, and from both
DISTRIBUTED = {1: 1 / 3, 2: 1 / 12}

# bias of the model's Cgg
VGS = 0.55
VDS = 0.6


class GateError(Exception):
    pass


def _number(value, what, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and value <= 0):
        raise GateError(f"{what} must be a finite number{' above zero' if positive else ''}, got {value!r}")
    return float(value)


def _whole(value, what, least=1):
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int):
        raise GateError(f"{what} must be a whole number, got {value!r}")
    if value < least:
        raise GateError(f"{what} must be at least {least}, got {value}")
    return value


def drawn(fingers, finger_um, length_um, ends, contacts_per_end, temp_c=REFERENCE_C):
    """Gate resistance of a drawn multi-finger gate in ohm, the fingers in parallel."""
    fingers = _whole(fingers, "fingers")
    finger_um = _number(finger_um, "finger width")
    length_um = _number(length_um, "gate length")
    if ends not in DISTRIBUTED or isinstance(ends, bool):
        raise GateError(f"a finger is contacted at 1 or 2 ends, got {ends!r}")
    contacts_per_end = _whole(contacts_per_end, "contacts per end")
    rise = _number(temp_c, "temperature", positive=False) - REFERENCE_C

    sheet = SHEET_OHM * (1 + SHEET_TC1 * rise + SHEET_TC2 * rise ** 2)
    poly = sheet * finger_um / length_um * DISTRIBUTED[ends]
    contacts = CONTACT_OHM / (contacts_per_end * ends)
    return (poly + contacts) / fingers


@dataclass(frozen=True)
class ModelGate:
    ng: int
    finger_um: float
    length_um: float
    rg: float
    cgg: float


@dataclass(frozen=True)
class Candidate:
    instances: int
    ng: int
    rg: float
    model_ohm: float
    cgg: float


@dataclass(frozen=True)
class Split:
    fingers: int
    drawn_ohm: float
    candidates: tuple
    choice: Candidate
    runs: int


def models(ngs, finger_um, length_um, corner, run_root, timeout_s, vgs=VGS, vds=VDS, kit=KIT):
    """Gate resistance (op value rg) and Cgg (Im Y11 at the low frequency) of one instance for each
    finger count, all from one ngspice run."""
    ngs = [_whole(ng, "ng") for ng in ngs]
    if not ngs:
        raise GateError("no finger counts given")
    if not isinstance(corner, Corner):
        raise GateError(f"corner must be a Corner, got {corner!r}")
    finger_um = _number(finger_um, "finger width")
    length_um = _number(length_um, "gate length")
    if not GATE_BENCH.is_file():
        raise GateError(f"testbench {GATE_BENCH} does not exist")

    devices, resistances, capacitances = [], [], []
    for index, ng in enumerate(ngs):
        devices += [f"xgate{index} drain gate{index} 0 0 sg13_lv_nmos w={ng * finger_um!r}u l={length_um!r}u "
                    f"ng={ng} rfmode=1",
                    f"vgate{index} gate{index} 0 dc {_number(vgs, 'vgs')!r} ac 1"]
        resistances.append(f"let rg_{index} = @n.xgate{index}.nsg13_lv_nmos[rg]\nprint rg_{index}")
        capacitances.append(f"let cgg_{index} = imag(-i(vgate{index})) / (2 * pi * {LOW_FREQUENCY!r})\n"
                            f"print cgg_{index}")
    deck = spice.fill(GATE_BENCH.read_text(), {
        "process": corner.process,
        "temp": repr(corner.temp),
        "vds": repr(_number(vds, "vds")),
        "devices": "\n".join(devices),
        "resistances": "\n".join(resistances),
        "capacitances": "\n".join(capacitances),
        "frequency": repr(LOW_FREQUENCY),
    })
    wanted = [f"{name}_{index}" for index in range(len(ngs)) for name in ("rg", "cgg")]
    try:
        values = spice.run(deck, run_root, timeout_s, wanted, name=f"gate-{corner.name}", kit=kit)
    except SpiceError as error:
        raise GateError(f"corner {corner.name}, gate resistance: {error}") from None
    found = []
    for index, ng in enumerate(ngs):
        rg, cgg = values[f"rg_{index}"], values[f"cgg_{index}"]
        if rg <= 0 or cgg <= 0:
            raise GateError(f"corner {corner.name}, ng {ng}: the model reads rg {rg:.4g} ohm and Cgg {cgg:.4g} F")
        found.append(ModelGate(ng, finger_um, length_um, rg, cgg))
    return tuple(found)


def model(ng, finger_um, length_um, corner, run_root, timeout_s, vgs=VGS, vds=VDS, kit=KIT):
    return models([ng], finger_um, length_um, corner, run_root, timeout_s, vgs, vds, kit)[0]


def choose(candidates, drawn_ohm):
    """The candidate whose model resistance lies nearest the drawn gate's; a tie goes to fewer instances."""
    candidates = list(candidates)
    if not candidates:
        raise GateError("no candidates to choose from")
    return min(candidates, key=lambda candidate: (abs(candidate.model_ohm - drawn_ohm), candidate.instances))


def splits(fingers):
    """(instances, ng) of every split of fingers into equal instances of at least three fingers."""
    fingers = _whole(fingers, "finger count")
    found = [(instances, fingers // instances) for instances in range(1, fingers + 1)
             if fingers % instances == 0 and fingers // instances >= MIN_FINGERS]
    if not found:
        raise GateError(f"{fingers} fingers give no split into equal instances of ng >= {MIN_FINGERS}; below "
                        f"that the model lengthens the charge and adds about 35 % to Cgg")
    return found


def split(fingers, finger_um, length_um, ends, contacts_per_end, corner, run_root, timeout_s, kit=KIT):
    """Every split of the drawn gate into equal instances, and the one whose model gate resistance lies
    nearest the drawn gate's at the corner's temperature."""
    ways = splits(fingers)
    fingers = _whole(fingers, "finger count")
    drawn_ohm = drawn(fingers, finger_um, length_um, ends, contacts_per_end, corner.temp)
    gates = models([ng for _, ng in ways], finger_um, length_um, corner, run_root, timeout_s, kit=kit)
    candidates = tuple(Candidate(instances, ng, gate.rg, gate.rg / instances, gate.cgg * instances)
                       for (instances, ng), gate in zip(ways, gates))
    return Split(fingers, drawn_ohm, candidates, choose(candidates, drawn_ohm), 1)
