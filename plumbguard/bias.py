from dataclasses import dataclass, replace
from pathlib import Path

from . import parameters
from .kit import check_kit
from .operating import Mos
from .xschem import HEADER, iopin, mos, rppd, um

REFERENCES = ("vgs_r", "constant_gm")
PORTS = ("VDD", "VSS", "EN", "ENB", "BIAS1", "BIAS3", "CASC2")
KEYS = ("kit", "cell", "reference", "nmos", "resistor", "pmos", "mirror", "keeper", "startup", "enable", "cascode")
SECTIONS = {
    "nmos": ("finger_width_um", "fingers", "length_um", "ratio"),
    "resistor": ("width_um", "segment_length_um", "segments"),
    "pmos": ("finger_width_um", "fingers", "length_um"),
    "mirror": ("finger_width_um", "fingers", "length_um", "stage_1_pmos_fingers", "stage_2_pmos_fingers"),
    "keeper": ("finger_width_um", "fingers", "length_um", "gate_width_um", "gate_length_um", "cap_width_um",
               "cap_length_um", "sink_pmos_fingers", "sink_width_um", "sink_length_um"),
    "startup": ("pmos_width_um", "pmos_length_um", "nmos_width_um", "nmos_length_um"),
    "enable": ("header_finger_width_um", "header_fingers", "header_length_um", "switch_width_um",
               "switch_length_um", "pulldown_width_um", "pulldown_length_um", "inverter_nmos_width_um",
               "inverter_pmos_width_um", "inverter_length_um"),
    "cascode": ("width_um", "segment_length_um", "segments"),
}
# the tables of one reference candidate, the others being shared by both
CANDIDATE_SECTIONS = ("nmos", "resistor")

MIN_LENGTH_UM = 0.13
MIN_WIDTH_UM = 0.15
FINGER_UM = (0.15, 10.0)
RPPD_MIN_WIDTH_UM = 0.5
RPPD_MIN_LENGTH_UM = 0.5

# the kit's rppd has 260 ohm a square on the drawn width plus 6 nm, and 35 ohm um at each end
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_GROWTH_UM = 0.006
RPPD_END_OHM_UM = 35.0

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# every net that EN low pulls to VSS through its own device
PULLED = ("supply", "pgate", "ngate", "rtop", "kick", "replica", "keep", "sink", "cascode", "BIAS1", "BIAS3",
          "CASC2")


class BiasError(Exception):
    pass


@dataclass(frozen=True)
class Rppd:
    width_um: float
    segment_length_um: float
    segments: int

    @property
    def ohms(self):
        """Typical resistance of the segments in series, from the sheet resistance and the end term."""
        sheet = RPPD_SHEET_OHM * self.segment_length_um / (self.width_um + RPPD_WIDTH_GROWTH_UM)
        return self.segments * (sheet + 2 * RPPD_END_OHM_UM / self.width_um)


@dataclass(frozen=True)
class Reference:
    kind: str
    nmos: Mos
    ratio: int
    resistor: Rppd


@dataclass(frozen=True)
class Bias:
    cell: str
    reference: Reference
    pmos: Mos
    unit: Mos
    stage_1_pmos: Mos
    stage_2_pmos: Mos
    keeper: Mos
    keeper_gate: Mos
    keeper_cap: Mos
    sink_pmos: Mos
    sink: Mos
    startup_pmos: Mos
    startup_nmos: Mos
    header: Mos
    switch: Mos
    pulldown: Mos
    inverter_nmos: Mos
    inverter_pmos: Mos
    cascode: Rppd
    kit: str = "ihp-sg13g2"

    def with_reference(self, reference):
        return replace(self, reference=reference)


# checks

def _length(value, where, least):
    return parameters.grid_length(value, where, BiasError, least)


def _count(value, where, least=1):
    parameters.number(value, where, BiasError, positive=True, whole=True)
    if value < least:
        raise BiasError(f"{where} must be {least} or more, got {value}")
    return value


def _finger(value, where):
    value = _length(value, where, FINGER_UM[0])
    if value > FINGER_UM[1]:
        raise BiasError(f"{where} = {value:g} um is above the model's {FINGER_UM[1]:g} um finger")
    return value


def _table(data, name, where):
    if not isinstance(data.get(name), dict):
        raise BiasError(f"{where}: [{name}] must be a table")
    return parameters.exactly(data[name], SECTIONS[name], f"{where} [{name}]", BiasError)


def _rppd(table, name):
    return Rppd(_length(table["width_um"], f"{name}.width_um", RPPD_MIN_WIDTH_UM),
                _length(table["segment_length_um"], f"{name}.segment_length_um", RPPD_MIN_LENGTH_UM),
                _count(table["segments"], f"{name}.segments"))


def _mos(model, table, name, prefix=""):
    return Mos(model, _finger(table[f"{prefix}finger_width_um"], f"{name}.{prefix}finger_width_um"),
               _count(table[f"{prefix}fingers"], f"{name}.{prefix}fingers"),
               _length(table[f"{prefix}length_um"], f"{name}.{prefix}length_um", MIN_LENGTH_UM))


def _single(model, table, name, width, length):
    return Mos(model, _finger(table[width], f"{name}.{width}"), 1,
               _length(table[length], f"{name}.{length}", MIN_LENGTH_UM))


def reference(kind, tables, where):
    """One reference candidate from its [nmos] and [resistor] tables."""
    if kind not in REFERENCES:
        raise BiasError(f"{where}: reference must be one of {', '.join(REFERENCES)}, got {kind!r}")
    nmos = _table(tables, "nmos", where)
    resistor = _table(tables, "resistor", where)
    ratio = _count(nmos["ratio"], "nmos.ratio")
    # the constant-gm loop has a working point only when MN2 is wider than MN1
    if kind == "constant_gm" and ratio < 2:
        raise BiasError(f"{where}: nmos.ratio of a constant_gm reference must be 2 or more, got {ratio}")
    return Reference(kind, _mos(NMOS, nmos, "nmos"), ratio, _rppd(resistor, "resistor"))


def load(path):
    path = Path(path)
    data = parameters.read(path, KEYS, BiasError)
    check_kit(data["kit"])
    cell = data["cell"]
    if not isinstance(cell, str) or not cell.isidentifier():
        raise BiasError(f"{path}: cell must be a plain name, got {cell!r}")
    where = str(path)
    tables = {name: _table(data, name, where) for name in SECTIONS}
    pmos, mirror, keeper, enable = (tables[name] for name in ("pmos", "mirror", "keeper", "enable"))
    reference_pmos = _mos(PMOS, pmos, "pmos")

    def leg(table, name, key):
        return replace(reference_pmos, fingers=_count(table[key], f"{name}.{key}"))

    return Bias(
        cell=cell,
        reference=reference(data["reference"], data, where),
        pmos=reference_pmos,
        unit=_mos(NMOS, mirror, "mirror"),
        stage_1_pmos=leg(mirror, "mirror", "stage_1_pmos_fingers"),
        stage_2_pmos=leg(mirror, "mirror", "stage_2_pmos_fingers"),
        keeper=_mos(PMOS, keeper, "keeper"),
        keeper_gate=_single(PMOS, keeper, "keeper", "gate_width_um", "gate_length_um"),
        keeper_cap=_single(NMOS, keeper, "keeper", "cap_width_um", "cap_length_um"),
        sink_pmos=leg(keeper, "keeper", "sink_pmos_fingers"),
        sink=_single(NMOS, keeper, "keeper", "sink_width_um", "sink_length_um"),
        startup_pmos=_single(PMOS, tables["startup"], "startup", "pmos_width_um", "pmos_length_um"),
        startup_nmos=_single(NMOS, tables["startup"], "startup", "nmos_width_um", "nmos_length_um"),
        header=Mos(PMOS, _finger(enable["header_finger_width_um"], "enable.header_finger_width_um"),
                   _count(enable["header_fingers"], "enable.header_fingers"),
                   _length(enable["header_length_um"], "enable.header_length_um", MIN_LENGTH_UM)),
        switch=_single(PMOS, enable, "enable", "switch_width_um", "switch_length_um"),
        pulldown=_single(NMOS, enable, "enable", "pulldown_width_um", "pulldown_length_um"),
        inverter_nmos=_single(NMOS, enable, "enable", "inverter_nmos_width_um", "inverter_length_um"),
        inverter_pmos=_single(PMOS, enable, "enable", "inverter_pmos_width_um", "inverter_length_um"),
        cascode=_rppd(tables["cascode"], "cascode"),
        kit=data["kit"],
    )


# devices

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: Mos
    count: int = 1
    rfmode: bool = False


@dataclass(frozen=True)
class Resistor:
    name: str
    top: str
    bottom: str
    size: Rppd

    def nets(self):
        """Nets of the segments in series, top to bottom."""
        inner = [f"{self.top.lower()}{index}" for index in range(1, self.size.segments)]
        return [self.top, *inner, self.bottom]


def devices(bias):
    """The cell's transistors and resistors, grouped as the schematic draws them."""
    found = {}
    ref = bias.reference

    # enable
    found["enable"] = [
        Device("MIP", "ENB", "EN", "VDD", "VDD", bias.inverter_pmos),
        Device("MIN", "ENB", "EN", "VSS", "VSS", bias.inverter_nmos),
        Device("MH", "supply", "ENB", "VDD", "VDD", bias.header),
        Device("MS2", "feed2", "ENB", "VDD", "VDD", bias.switch),
        Resistor("RC2", "feed2", "CASC2", bias.cascode),
        *[Device(f"MD{net}", net, "ENB", "VSS", "VSS", bias.pulldown) for net in PULLED],
    ]

    # reference
    # MN1 with its gate on rtop sets I = VGS/R, and with its gate on its own drain the constant-gm loop
    gate = "rtop" if ref.kind == "vgs_r" else "ngate"
    found["reference"] = [
        Device("MP1", "pgate", "pgate", "supply", "supply", bias.pmos),
        Device("MP2", "ngate", "pgate", "supply", "supply", bias.pmos),
        Device("MN1", "ngate", gate, "VSS", "VSS", ref.nmos),
        Device("MN2", "pgate", "ngate", "rtop", "VSS", ref.nmos, ref.ratio),
        Resistor("RR", "rtop", "VSS", ref.resistor),
    ]

    # start-up
    # kick stays high until ngate rises, and meanwhile pulls pgate toward ngate
    found["startup"] = [
        Device("MSP", "kick", "VSS", "supply", "supply", bias.startup_pmos),
        Device("MSN", "kick", "ngate", "VSS", "VSS", bias.startup_nmos),
        Device("MSK", "pgate", "kick", "ngate", "VSS", bias.startup_nmos),
    ]

    # stage 1 mirror
    # M1 and M2 have their drains near VDD in the fold, so MF holds the replica MBD's drain at keep plus
    # its own VSG, a PMOS saturation voltage below the supply, and passes the rest of MP3's current to MBK.
    # MCK holds keep low while the reference starts, so MF conducts as soon as MP3 does.
    found["mirror"] = [
        Device("MP3", "replica", "pgate", "supply", "supply", bias.stage_1_pmos),
        Device("MBD", "replica", "BIAS1", "VSS", "VSS", bias.unit, rfmode=True),
        Device("MF", "BIAS1", "keep", "replica", "replica", bias.keeper),
        Device("MBK", "BIAS1", "BIAS1", "VSS", "VSS", bias.unit, rfmode=True),
        Device("MQ", "keep", "keep", "supply", "supply", bias.keeper_gate),
        Device("MKQ", "keep", "sink", "VSS", "VSS", bias.sink),
        Device("MCK", "VSS", "keep", "VSS", "VSS", bias.keeper_cap),
        Device("MP5", "sink", "pgate", "supply", "supply", bias.sink_pmos),
        Device("MND", "sink", "sink", "VSS", "VSS", bias.sink),
    ]

    # stage 2 mirror
    # the diode MBD3 sits under MBC3 as M3 sits under M4, so its drain follows M3's VDS
    found["stage 2"] = [
        Device("MP4", "BIAS3", "pgate", "supply", "supply", bias.stage_2_pmos),
        Device("MBC3", "BIAS3", "CASC2", "cascode", "VSS", bias.unit, rfmode=True),
        Device("MBD3", "cascode", "BIAS3", "VSS", "VSS", bias.unit, rfmode=True),
    ]
    return found


def elements(bias):
    return [element for group in devices(bias).values() for element in group]


def internal_nets(bias):
    """Every net of the cell that is not a port."""
    nets = set()
    for element in elements(bias):
        if isinstance(element, Device):
            nets.update((element.drain, element.gate, element.source, element.bulk))
        else:
            nets.update(element.nets())
    return sorted(nets - set(PORTS))


# schematic

def _instance_name(element):
    return element.name if element.count == 1 else f"{element.name}[{element.count - 1}:0]"


def schematic(bias, source="specs/bias.toml"):
    lines = [*HEADER, f"T {{generated by plumb-guard bias-schematic from {source}}} -200 -700 0 0 0.3 0.3 {{}}"]
    for row, group in enumerate(devices(bias).values()):
        x, y = 0, -400 + 300 * row
        for element in group:
            if isinstance(element, Device):
                size = element.size
                lines += mos(size.model, _instance_name(element), x, y, element.drain, element.gate, element.source,
                             element.bulk, size.width_um, size.length_um, size.fingers, rfmode=element.rfmode)
                x += 200
                continue
            nets = element.nets()
            for index in range(element.size.segments):
                lines += rppd(f"{element.name}_{index + 1}", x, y, nets[index], nets[index + 1],
                              element.size.width_um, element.size.segment_length_um)
                x += 100
            x += 100
    for index, port in enumerate(PORTS):
        lines += iopin(index + 1, -200, -600 + 40 * index, port)
    lines.append("")
    return "\n".join(lines)


# netlist

def _mos_line(name, element):
    size = element.size
    model = f"{size.model} rfmode=1" if element.rfmode else size.model
    return (f"{name} {element.drain} {element.gate} {element.source} {element.bulk} {model} "
            f"w={um(size.width_um)} l={um(size.length_um)} ng={size.fingers} m=1")


def instance_names(element):
    """The subcircuit's instance names of a device; repeated instances take a plain suffix, so ngspice can
    address each one's operating point."""
    names = [element.name] if element.count == 1 else [f"{element.name}_{index}" for index in range(element.count)]
    return [f"x{name.lower()}" for name in names]


def subcircuit(bias):
    """The cell as an ngspice subcircuit with the instances and nets of its schematic."""
    lines = [f".subckt {bias.cell} {' '.join(PORTS)}"]
    for element in elements(bias):
        if isinstance(element, Device):
            lines += [_mos_line(name, element) for name in instance_names(element)]
            continue
        nets = element.nets()
        for index in range(element.size.segments):
            lines.append(f"x{element.name.lower()}_{index + 1} {nets[index]} {nets[index + 1]} VSS rppd "
                         f"w={um(element.size.width_um)} l={um(element.size.segment_length_um)} m=1 b=0")
    lines.append(f".ends {bias.cell}")
    return "\n".join(lines) + "\n"
