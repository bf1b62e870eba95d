import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import diode, junction, parameters, reference, spice
from .rst import list_table

KEYS = {"cells", "fingers", "comb_metals", "pad_dc_v", "limits", "corner", "reference"}
MATCH_TOLERANCE = 0.02
BENCH_SECONDS = 120


class DiodeTableError(Exception):
    pass


@dataclass(frozen=True)
class TableSpec:
    bases: list
    fingers: list
    combs: list
    pad_dc_v: float
    vdd_v: float
    corner: str
    reference: Path


@dataclass(frozen=True)
class Row:
    cell: str
    device: str
    fingers: int
    comb: int
    width_um: float
    length_um: float
    area_um2: float
    perimeter_um: float
    reverse_v: float
    junction_ff: float
    model_1meg_ff: float
    model_24g_ff: float
    model_24g_kohm: float
    wiring_ff: float
    extracted_1meg_ff: float
    it2_a: float
    hbm_kv: float
    reference_row: str

    @property
    def shunt_ff(self):
        return self.junction_ff + self.wiring_ff


def _toml(path, what):
    return parameters.toml(path, what, DiodeTableError)


def _corner_vdd(path, name):
    corners = [corner for corner in _toml(path, "limits file").get("corner", []) if corner.get("name") == name]
    if len(corners) != 1 or not isinstance(corners[0].get("vdd"), (int, float)):
        raise DiodeTableError(f"{path}: no single corner {name!r} with a vdd")
    return float(corners[0]["vdd"])


def read_table_spec(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.parent.parent
    data = _toml(path, "table file")
    if set(data) != KEYS:
        raise DiodeTableError(f"{path}: needs exactly the keys {', '.join(sorted(KEYS))}")
    cells, fingers, combs = data["cells"], data["fingers"], data["comb_metals"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise DiodeTableError(f"{path}: cells must be a list of cell names")
    for name, counts in (("fingers", fingers), ("comb_metals", combs)):
        if not isinstance(counts, list) or not counts or \
                not all(isinstance(count, int) and not isinstance(count, bool) for count in counts):
            raise DiodeTableError(f"{path}: {name} must be a list of whole numbers")
        if len(set(counts)) != len(counts):
            raise DiodeTableError(f"{path}: a count of {name} is listed twice")
    pad = data["pad_dc_v"]
    if isinstance(pad, bool) or not isinstance(pad, (int, float)) or not math.isfinite(pad):
        raise DiodeTableError(f"{path}: pad_dc_v must be a number of volts")
    bases = [diode.load(path.parent / f"{cell}.toml") for cell in cells]
    for base in bases:
        if base.fingers not in fingers:
            raise DiodeTableError(f"{path}: {base.cell} has {base.fingers} fingers, which the table does not list")
        if base.comb not in combs:
            raise DiodeTableError(f"{path}: {base.cell} has its comb on {base.comb} metals, which the table does "
                                  "not list")
    vdd = _corner_vdd(root / data["limits"], data["corner"])
    return TableSpec(bases, sorted(fingers), sorted(combs), float(pad), vdd, data["corner"],
                     root / data["reference"])


def table_cells(spec):
    """Each cell at every finger count, and at its own count with each comb."""
    cells = []
    for base in spec.bases:
        cells += [base.resized(fingers=count) for count in spec.fingers]
        cells += [base.resized(comb=comb) for comb in spec.combs if comb != base.comb]
    return cells


def table_variants(path):
    spec = read_table_spec(path)
    return [cell for cell in table_cells(spec) if cell not in spec.bases]


def rfin_wiring_farads(path, cell):
    """Sum of the extracted capacitors with one end on RFIN."""
    path = Path(path)
    if not path.is_file():
        raise DiodeTableError(f"extracted netlist {path} does not exist")
    inside, ports, total = False, None, 0.0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path} line {number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = [word.upper() for word in words[2:]]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] in "xrdm":
            continue
        if head[0] != "c" or len(words) != 4:
            raise DiodeTableError(f"{where}: cannot read {line.strip()!r}")
        try:
            value = junction.number(words[3], where)
        except junction.JunctionError as error:
            raise DiodeTableError(str(error)) from None
        if "RFIN" in (words[1].upper(), words[2].upper()):
            total += value
    if ports is None:
        raise DiodeTableError(f"{path}: no .subckt {cell}")
    if "RFIN" not in ports:
        raise DiodeTableError(f"{path}: {cell} has no port RFIN")
    return total


def tie_voltage(device, vdd_v):
    return vdd_v if device == "dpantenna" else 0.0


def reverse_bias(device, pad_v, vdd_v):
    # the n-well diode has its cathode on vdd, the substrate diode its anode on ground
    tie = tie_voltage(device, vdd_v)
    return tie - pad_v if device == "dpantenna" else pad_v - tie


def measure(cell, spec, netlists, extracted, runs, rows):
    tie_v = tie_voltage(cell.device, spec.vdd_v)
    reverse_v = reverse_bias(cell.device, spec.pad_dc_v, spec.vdd_v)
    computed = junction.junction(cell.device, cell.area_um2, cell.perimeter_um, reverse_v, kit=cell.kit)
    model = spice.diode_cap(Path(netlists) / f"{cell.cell}.spice", spec.pad_dc_v, tie_v, runs, BENCH_SECONDS,
                            kit=cell.kit)
    try:
        junction.check_match(model["c_1meg"], computed.farads, MATCH_TOLERANCE)
    except junction.JunctionError as error:
        raise DiodeTableError(f"{cell.cell}: kit model at 1 MHz against the junction formula: {error}") from None
    layout = Path(extracted) / f"{cell.cell}.spice"
    wiring = rfin_wiring_farads(layout, cell.cell)

    # the extracted cell at 1 MHz must read its junction and the summed wiring again
    drawn = spice.diode_cap(layout, spec.pad_dc_v, tie_v, runs, BENCH_SECONDS, kit=cell.kit)
    try:
        junction.check_match(drawn["c_1meg"], model["c_1meg"] + wiring, MATCH_TOLERANCE)
    except junction.JunctionError as error:
        raise DiodeTableError(f"{cell.cell}: extracted cell at 1 MHz against junction and wiring: {error}") from None
    it2, row = reference.scaled_failure_current(cell.perimeter_um, cell.width_nm / 1000, cell.fingers, rows)
    return Row(
        cell=cell.cell, device=cell.device, fingers=cell.fingers, comb=cell.comb,
        width_um=cell.width_nm / 1000, length_um=cell.length_nm / 1000,
        area_um2=cell.area_um2, perimeter_um=cell.perimeter_um, reverse_v=reverse_v,
        junction_ff=computed.farads * 1e15, model_1meg_ff=model["c_1meg"] * 1e15,
        model_24g_ff=model["c_24g"] * 1e15, model_24g_kohm=1e-3 / model["g_24g"],
        wiring_ff=wiring * 1e15, extracted_1meg_ff=drawn["c_1meg"] * 1e15, it2_a=it2, hbm_kv=reference.hbm_level_v(it2) / 1000,
        reference_row=row.name,
    )


COLUMNS = [
    ("Cell", lambda row: row.cell),
    ("Fingers", lambda row: f"{row.fingers}"),
    ("Comb metals", lambda row: f"{row.comb}"),
    ("Area (um2)", lambda row: f"{row.area_um2:.1f}"),
    ("Perimeter (um)", lambda row: f"{row.perimeter_um:.0f}"),
    ("Reverse bias (V)", lambda row: f"{row.reverse_v:.2f}"),
    ("Junction (fF)", lambda row: f"{row.junction_ff:.1f}"),
    ("Kit model, 1 MHz (fF)", lambda row: f"{row.model_1meg_ff:.1f}"),
    ("Kit model, 24 GHz (fF)", lambda row: f"{row.model_24g_ff:.2f}"),
    ("Kit model, 24 GHz (kohm)", lambda row: f"{row.model_24g_kohm:.1f}"),
    ("Wiring at RFIN (fF)", lambda row: f"{row.wiring_ff:.1f}"),
    ("Junction and wiring (fF)", lambda row: f"{row.shunt_ff:.1f}"),
    ("Extracted cell, 1 MHz (fF)", lambda row: f"{row.extracted_1meg_ff:.1f}"),
    ("It2, transferred (A)", lambda row: f"{row.it2_a:.2f}"),
    ("HBM (kV)", lambda row: f"{row.hbm_kv:.2f}"),
    ("From row", lambda row: row.reference_row),
]


def render(rows):
    note = "generated by plumb-guard esd-table (make esd-table); edit specs/esd_table.toml, not this file"
    return list_table(note, COLUMNS, rows)


def build(path, netlists, extracted, output):
    spec = read_table_spec(path)
    try:
        rows_reference = reference.load(spec.reference)
    except reference.TableError as error:
        raise DiodeTableError(str(error)) from None
    output = Path(output)
    rows = []
    for cell in table_cells(spec):
        try:
            rows.append(measure(cell, spec, netlists, extracted, output / "runs", rows_reference))
        except (spice.SpiceError, junction.JunctionError, reference.TableError) as error:
            raise DiodeTableError(f"{cell.cell}: {error}") from None
    output.mkdir(parents=True, exist_ok=True)
    (output / "table.json").write_text(json.dumps([asdict(row) for row in rows], indent=1) + "\n")
    (output / "table.rst").write_text(render(rows))
    return rows
