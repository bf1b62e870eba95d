import math
from dataclasses import dataclass
from pathlib import Path

R_HBM_OHM = 1500
TABLE_ROWS = 9

# the ratio column is printed to 0.1 V/fF, so half a digit is the rounding
RATIO_TOLERANCE_V_PER_FF = 0.05

HEADER = ("", "W", "L", "N", "It_2", "V_{ESD}", "C_{ESD}", r"$V_{\text{ESD}}/C_{\text{ESD}}$")

# the copied text spells micrometres with the Greek mu (U+03BC), not the micro sign
UNITS = ("Unit", "\u03bcm", "\u03bcm", "--", "A", "kV", "fF", "V / fF")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    width_um: float
    length_um: float
    fingers: int
    it2_a: float
    v_esd_kv: float
    c_esd_ff: float
    ratio_v_per_ff: float

    @property
    def perimeter_um(self):
        return self.fingers * 2 * (self.width_um + self.length_um)


def hbm_level_v(it2_a):
    return it2_a * R_HBM_OHM


def computed_ratio(row):
    return hbm_level_v(row.it2_a) / row.c_esd_ff


def ratio_agrees(row):
    return abs(computed_ratio(row) - row.ratio_v_per_ff) <= RATIO_TOLERANCE_V_PER_FF


def _number(text, column, where):
    # the V_ESD column is printed as an estimate, "~ 1.0"
    value = text.removeprefix("~").strip() if column == "V_ESD" else text
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise TableError(f"{where}: {column} is {text!r}, not a number")
    return number


def _row(cells, where):
    if len(cells) != len(HEADER):
        raise TableError(f"{where}: {len(cells)} columns, Table I has {len(HEADER)}")
    name = cells[0]
    width, length, fingers, it2, v_esd, c_esd, ratio = (
        _number(text, column, where)
        for text, column in zip(cells[1:], ("W", "L", "N", "It2", "V_ESD", "C_ESD", "V_ESD/C_ESD")))
    if fingers != int(fingers) or fingers < 1:
        raise TableError(f"{where}: N is {cells[3]!r}, not a whole number of fingers")
    fingers = int(fingers)

    # a name that no longer matches W and N points to shifted columns
    if name != f"W{width:g}N{fingers}":
        raise TableError(f"{where}: row name {name!r} does not match W = {width:g} um and N = {fingers}")
    return Row(name, width, length, fingers, it2, v_esd, c_esd, ratio)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"reference table {path} does not exist")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise TableError(f"{path}: not readable as UTF-8 ({error})") from None

    # header and unit lines
    headers = [index for index, line in enumerate(lines) if "\tIt_2\t" in line]
    if len(headers) != 1:
        raise TableError(f"{path}: expected one header line of Table I, found {len(headers)}")
    start = headers[0]
    header = tuple(lines[start].split("\t"))
    if header != HEADER:
        raise TableError(f"{path} line {start + 1}: header {header} does not match Table I {HEADER}")
    units = tuple(lines[start + 1].split("\t")) if start + 1 < len(lines) else ()
    if units != UNITS:
        raise TableError(f"{path} line {start + 2}: units {units} do not match Table I {UNITS}")

    # body, up to the blank line before the footnote
    rows = []
    for index in range(start + 2, len(lines)):
        if not lines[index].strip():
            break
        rows.append(_row(lines[index].split("\t"), f"{path} line {index + 1}"))

    if len(rows) != TABLE_ROWS:
        raise TableError(f"{path}: {len(rows)} rows, Table I has {TABLE_ROWS}")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: row names repeat ({', '.join(names)})")
    return rows


def scaled_failure_current(perimeter_um, width_um, fingers, rows):
    """Failure current of a drawn junction from the Table I row of the same finger width.

    The row is the one of the nearest finger count N, the smaller N on a tie, and its It2 is
    scaled by the drawn perimeter over the row's own perimeter N x 2 x (W + L). Widths with no
    row in the table are refused rather than matched to the nearest one.

    The figure is a transfer from junction varactors measured in the reference's 65 nm
    process, not a measurement of a diode on this kit.

    Returns the failure current in A and the row it was scaled from.
    """
    if not perimeter_um > 0:
        raise ValueError(f"perimeter must be positive, got {perimeter_um} um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, got {fingers!r}")

    candidates = [row for row in rows if math.isclose(row.width_um, width_um, abs_tol=1e-9)]
    if not candidates:
        widths = ", ".join(f"{width:g}" for width in sorted({row.width_um for row in rows}))
        raise TableError(f"Table I has no row with W = {width_um:g} um (rows have W = {widths} um)")

    # name as the last key keeps the pick independent of row order
    row = min(candidates, key=lambda row: (abs(row.fingers - fingers), row.fingers, row.name))
    return row.it2_a * perimeter_um / row.perimeter_um, row
