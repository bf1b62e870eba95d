from dataclasses import dataclass
from pathlib import Path

from . import parameters
from .kit import RULES, check_kit
from .xschem import HEADER

SECTIONS = {
    "discharge": ("stack", "finger_width_um", "fingers", "length_um"),
    "resistor": ("width_um", "segment_length_um", "segments"),
    "capacitor": ("width_um", "length_um", "count"),
    "inverter": ("length_um", "nmos_finger_width_um", "nmos_fingers", "pmos_finger_width_um", "pmos_fingers"),
}
STACKS = (1, 2)
MIN_LENGTH_UM = 0.13
MIN_FINGER_UM = 0.15
RPPD_MIN_WIDTH_UM = 0.5
RPPD_MIN_LENGTH_UM = 0.5


class ClampError(Exception):
    pass


@dataclass(frozen=True)
class Clamp:
    cell: str
    stack: int
    finger_width_um: float
    fingers: int
    length_um: float
    resistor_width_um: float
    segment_length_um: float
    segments: int
    capacitor_width_um: float
    capacitor_length_um: float
    capacitors: int
    inverter_length_um: float
    nmos_finger_width_um: float
    nmos_fingers: int
    pmos_finger_width_um: float
    pmos_fingers: int
    kit: str = "ihp-sg13g2"

    @property
    def discharge_width_um(self):
        return self.finger_width_um * self.fingers

    def resized(self, **changes):
        values = {**self.__dict__, **changes}
        return make(**values)


def _length(value, where, least):
    parameters.number(value, where, ClampError, positive=True)
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % RULES["grid"]:
        raise ClampError(f"{where} = {value} um is off the kit's {RULES['grid']} nm grid")
    if value < least - 1e-9:
        raise ClampError(f"{where} = {value} um is below the least {least} um")
    return float(value)


def _count(value, where):
    parameters.number(value, where, ClampError, positive=True, whole=True)
    return value


def make(cell, stack, finger_width_um, fingers, length_um, resistor_width_um, segment_length_um, segments,
         capacitor_width_um, capacitor_length_um, capacitors, inverter_length_um, nmos_finger_width_um,
         nmos_fingers, pmos_finger_width_um, pmos_fingers, kit="ihp-sg13g2"):
    check_kit(kit)
    if not isinstance(cell, str) or not cell.isidentifier():
        raise ClampError(f"cell must be a plain name, got {cell!r}")
    if isinstance(stack, bool) or stack not in STACKS:
        raise ClampError(f"discharge.stack must be 1 or 2, got {stack!r}")
    return Clamp(
        cell=cell, stack=stack,
        finger_width_um=_length(finger_width_um, "discharge.finger_width_um", MIN_FINGER_UM),
        fingers=_count(fingers, "discharge.fingers"),
        length_um=_length(length_um, "discharge.length_um", MIN_LENGTH_UM),
        resistor_width_um=_length(resistor_width_um, "resistor.width_um", RPPD_MIN_WIDTH_UM),
        segment_length_um=_length(segment_length_um, "resistor.segment_length_um", RPPD_MIN_LENGTH_UM),
        segments=_count(segments, "resistor.segments"),
        capacitor_width_um=_length(capacitor_width_um, "capacitor.width_um", MIN_FINGER_UM),
        capacitor_length_um=_length(capacitor_length_um, "capacitor.length_um", MIN_LENGTH_UM),
        capacitors=_count(capacitors, "capacitor.count"),
        inverter_length_um=_length(inverter_length_um, "inverter.length_um", MIN_LENGTH_UM),
        nmos_finger_width_um=_length(nmos_finger_width_um, "inverter.nmos_finger_width_um", MIN_FINGER_UM),
        nmos_fingers=_count(nmos_fingers, "inverter.nmos_fingers"),
        pmos_finger_width_um=_length(pmos_finger_width_um, "inverter.pmos_finger_width_um", MIN_FINGER_UM),
        pmos_fingers=_count(pmos_fingers, "inverter.pmos_fingers"),
        kit=kit,
    )


def load(path):
    path = Path(path)
    data = parameters.read(path, ("kit", "cell", *SECTIONS), ClampError)
    values = {}
    for section, fields in SECTIONS.items():
        if not isinstance(data[section], dict):
            raise ClampError(f"{path}: {section} must be a table")
        values[section] = parameters.exactly(data[section], fields, f"{path} [{section}]", ClampError)
    discharge, resistor, capacitor, inverter = (values[name] for name in SECTIONS)
    return make(
        data["cell"], discharge["stack"], discharge["finger_width_um"], discharge["fingers"],
        discharge["length_um"], resistor["width_um"], resistor["segment_length_um"], resistor["segments"],
        capacitor["width_um"], capacitor["length_um"], capacitor["count"], inverter["length_um"],
        inverter["nmos_finger_width_um"], inverter["nmos_fingers"], inverter["pmos_finger_width_um"],
        inverter["pmos_fingers"], data["kit"])


def _um(value):
    return f"{value:g}u"


def _wire(name, pin, x0, y0, x1, y1, net):
    # a pin's stub, named by a label at its far end
    label = "".join(character for character in name if character.isalnum())
    return [
        f"N {x0} {y0} {x1} {y1} {{lab={net}}}",
        f"C {{lab_pin.sym}} {x1} {y1} 0 0 {{name=l_{label}_{pin} lab={net}}}",
    ]


def _mos(symbol, name, x, y, drain, gate, source, bulk, width_um, length_um, fingers):
    # the kit's nmos has its drain at (20, -30) and source at (20, 30), its pmos the other way round
    top, bottom = (("d", drain), ("s", source)) if symbol == "sg13_lv_nmos" else (("s", source), ("d", drain))
    return [
        f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}",
        f"l={_um(length_um)}",
        f"w={_um(round(width_um, 6))}",
        f"ng={fingers}",
        "m=1",
        f"model={symbol}",
        "spiceprefix=X",
        "}",
        *_wire(name, top[0], x + 20, y - 30, x + 20, y - 60, top[1]),
        *_wire(name, "g", x - 20, y, x - 50, y, gate),
        *_wire(name, bottom[0], x + 20, y + 30, x + 20, y + 60, bottom[1]),
        *_wire(name, "b", x + 20, y, x + 50, y, bulk),
    ]


def _rppd(name, x, y, top, bottom, width_um, length_um):
    # pins of the kit's rppd symbol: P (0, -30) and M (0, 30)
    return [
        f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}",
        f"w={_um(width_um)}",
        f"l={_um(length_um)}",
        "model=rppd",
        "body=VSS",
        "spiceprefix=X",
        "b=0",
        "m=1",
        "}",
        *_wire(name, "p", x, y - 30, x, y - 60, top),
        *_wire(name, "m", x, y + 30, x, y + 60, bottom),
    ]


def resistor_nets(clamp):
    """Nets of the timer resistor's segments, VDD to timer."""
    inner = [f"timer{index}" for index in range(1, clamp.segments)]
    return ["VDD", *inner, "timer"]


def schematic(clamp, source="specs/clamp.toml"):
    lines = [*HEADER, f"T {{generated by plumb-guard clamp-schematic from {source}}} -200 -600 0 0 0.3 0.3 {{}}"]
    nets = resistor_nets(clamp)
    for index in range(clamp.segments):
        lines += _rppd(f"R{index + 1}", index * 100, -400, nets[index], nets[index + 1],
                       clamp.resistor_width_um, clamp.segment_length_um)
    lines += _mos("sg13_lv_pmos", f"MC[{clamp.capacitors - 1}:0]", 0, -200, "timer", "VSS", "timer", "timer",
                  clamp.capacitor_width_um, clamp.capacitor_length_um, 1)
    lines += _mos("sg13_lv_pmos", "MP", 200, -200, "trig", "timer", "VDD", "VDD",
                  clamp.pmos_finger_width_um * clamp.pmos_fingers, clamp.inverter_length_um, clamp.pmos_fingers)
    lines += _mos("sg13_lv_nmos", "MN", 200, 0, "trig", "timer", "VSS", "VSS",
                  clamp.nmos_finger_width_um * clamp.nmos_fingers, clamp.inverter_length_um, clamp.nmos_fingers)
    width = clamp.discharge_width_um
    if clamp.stack == 1:
        lines += _mos("sg13_lv_nmos", "MD1", 400, 0, "VDD", "trig", "VSS", "VSS", width, clamp.length_um,
                      clamp.fingers)
    else:
        lines += _mos("sg13_lv_nmos", "MD1", 400, -200, "VDD", "trig", "middle", "VSS", width, clamp.length_um,
                      clamp.fingers)
        lines += _mos("sg13_lv_nmos", "MD2", 400, 0, "middle", "trig", "VSS", "VSS", width, clamp.length_um,
                      clamp.fingers)
    lines += [
        "C {iopin.sym} -200 -500 0 0 {name=p1 lab=VDD}",
        "C {iopin.sym} -200 100 0 0 {name=p2 lab=VSS}",
        "",
    ]
    return "\n".join(lines)
