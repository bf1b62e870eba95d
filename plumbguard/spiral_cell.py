import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import parameters, pcell
from . import spiral as spiral_model
from .kit import KitError, LAYERS, RULES, check_kit, kit_root
from .spice import logical_lines
from .xschem import HEADER

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "spiral.sym"
FIELDS = ("kit", "cell", "w_um", "s_um", "d_um", "nr_r")

# The deck reads s up to 3 nm short on the PCell's snapped diagonals, and d about 26 nm long for every
# turn past the first (0.23 % at 10 turns and 100 um, the largest error read). 0.5 % holds that and is
# ten times tighter than the deck's own 5 %, which passes a d that the PCell widened by 1.6 % to its minimum.
TOLERANCE_PERCENT = 0.5

PORTS = ("LA", "LB", "SUB")
LEAD_NM = 10000
PORT_NM = 2000
# 4 x 4 contacts, since Cnt.b1 asks a wider space in larger arrays
TIE_NM = 1500
TIE_GAP_NM = 5000
IND_TEXT = (27, 25)
TOP_METALS = (126, 134)

LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "ERROR : Netlists don't match"
LVS_TIMEOUT_S = 600

VALUE_UM = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)u$")
WHOLE = re.compile(r"^([0-9]+)$")


class SpiralCellError(Exception):
    pass


@dataclass(frozen=True)
class Spiral:
    cell: str
    w_nm: int
    s_nm: int
    d_nm: int
    nr_r: int
    kit: str = "ihp-sg13g2"

    @property
    def w_um(self):
        return self.w_nm / 1000

    @property
    def s_um(self):
        return self.s_nm / 1000

    @property
    def d_um(self):
        return self.d_nm / 1000


@dataclass(frozen=True)
class Extracted:
    name: str
    w_um: float
    s_um: float
    d_um: float
    nr_r: int


@dataclass(frozen=True)
class Lvs:
    matched: bool
    extracted: Path
    folder: Path


def make(cell, w_um, s_um, d_um, nr_r, kit="ihp-sg13g2"):
    """The spec's spiral, held to the PCell's limits by the spiral model's own geometry check."""
    check_kit(kit)
    if not isinstance(cell, str) or not cell.isidentifier():
        raise SpiralCellError(f"cell must be a plain name, got {cell!r}")
    try:
        shape = spiral_model.geometry(w_um, s_um, d_um, nr_r)
    except spiral_model.SpiralError as error:
        raise SpiralCellError(str(error)) from None
    return Spiral(cell, round(shape.w * 1000), round(shape.s * 1000), round(shape.d * 1000), shape.turns, kit)


def load(path):
    path = Path(path)
    data = parameters.read(path, FIELDS, SpiralCellError)
    try:
        return make(data["cell"], data["w_um"], data["s_um"], data["d_um"], data["nr_r"], data["kit"])
    except SpiralCellError as error:
        raise SpiralCellError(f"{path}: {error}") from None


def _pins(layout, device):
    """The PCell's LA and LB pins as (metal layer, box), found from its IND labels."""
    labels = {}
    for shape in device.shapes(layout.layer(*IND_TEXT)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    pins = {}
    for name in PORTS[:2]:
        if name not in labels:
            raise SpiralCellError(f"the inductor2 PCell drew no {name} label")
        point = db.Point(labels[name].x, labels[name].y)
        found = []
        for metal in TOP_METALS:
            for shape in device.shapes(layout.layer(metal, 2)).each():
                if shape.box.contains(point):
                    found.append((metal, shape.box))
        if len(found) != 1:
            raise SpiralCellError(f"the inductor2 PCell's {name} label sits on {len(found)} pins, not one")
        pins[name] = found[0]
    return pins


def draw(spiral, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spiral.cell)
    try:
        device = pcell.spiral(layout, spiral.w_um, spiral.s_um, spiral.d_um, spiral.nr_r, spiral.kit)
    except pcell.PCellError as error:
        raise SpiralCellError(str(error)) from None
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # leads down from the pins, on the pins' own metal
    pins = _pins(layout, device)
    for name, (metal, pin) in pins.items():
        top.shapes(layout.layer(metal, 0)).insert(db.Box(pin.left, -LEAD_NM, pin.right, pin.top))
        port = db.Box(pin.left, -LEAD_NM, pin.right, -LEAD_NM + PORT_NM)
        top.shapes(layout.layer(metal, 2)).insert(port)
        top.shapes(layout.layer(metal, 25)).insert(db.Text(name, db.Trans(port.center().x, port.center().y)))

    # substrate tie left of the LA lead
    right = pins["LA"][1].left - TIE_GAP_NM
    tie = db.Box(right - TIE_NM, -LEAD_NM, right, -LEAD_NM + TIE_NM)
    enclosure = RULES["psd_pwell_enclosure"]
    top.shapes(layout.layer(*LAYERS["activ"])).insert(tie)
    top.shapes(layout.layer(*LAYERS["psd"])).insert(tie.enlarged(enclosure, enclosure))
    top.shapes(layout.layer(*LAYERS["metal1"])).insert(tie)
    top.shapes(layout.layer(LAYERS["metal1"][0], 2)).insert(tie)
    top.shapes(layout.layer(LAYERS["metal1"][0], 25)).insert(
        db.Text(PORTS[2], db.Trans(tie.center().x, tie.center().y)))
    size, space, margin = RULES["cont_size"], RULES["cont_space"], RULES["cont_activ_enclosure"]
    count = (TIE_NM - 2 * margin + space) // (size + space)
    start = (TIE_NM - count * size - (count - 1) * space) // 2
    contacts = top.shapes(layout.layer(*LAYERS["cont"]))
    for i in range(count):
        for j in range(count):
            x = tie.left + start + i * (size + space)
            y = tie.bottom + start + j * (size + space)
            contacts.insert(db.Box(x, y, x + size, y + size))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.gds")
    with pcell._quiet():
        layout.write(str(partial))
    partial.replace(path)
    return path


def schematic(spiral, symbol=SYMBOL):
    """The test cell's xschem schematic, one project spiral between the ports LA, LB and SUB.

    The symbol is named by its absolute path because xschem looks up relative names from its
    working folder, not from the schematic's.
    """
    return "\n".join([
        *HEADER,
        "N 0 -30 0 -80 {lab=LA}",
        "N 0 30 0 80 {lab=LB}",
        "N 30 30 80 30 {lab=SUB}",
        f"C {{{Path(symbol).resolve()}}} 0 0 0 0 {{name=L1",
        f"w={spiral.w_um:g}u",
        f"s={spiral.s_um:g}u",
        f"d={spiral.d_um:g}u",
        f"nr_r={spiral.nr_r}",
        "spiceprefix=X",
        "}",
        "C {iopin.sym} 0 -80 3 0 {name=p1 lab=LA}",
        "C {iopin.sym} 0 80 1 0 {name=p2 lab=LB}",
        "C {iopin.sym} 80 30 0 0 {name=p3 lab=SUB}",
        "",
    ])


def write_cell(spiral, gds, schematic_path):
    if not SYMBOL.is_file():
        raise SpiralCellError(f"the project's spiral symbol {SYMBOL} does not exist")
    draw(spiral, gds)
    schematic_path = Path(schematic_path)
    schematic_path.parent.mkdir(parents=True, exist_ok=True)
    schematic_path.write_text(schematic(spiral))


def read_devices(path):
    """Every device line of an extracted netlist as (line, circuit, name, nets, model, parameters)."""
    path = Path(path)
    if not path.is_file():
        raise SpiralCellError(f"extracted netlist {path} does not exist")
    circuits = []
    devices = []
    current = None
    try:
        lines = list(logical_lines(path.read_text(errors="replace"), SpiralCellError))
    except SpiralCellError as error:
        raise SpiralCellError(f"{path}: {error}") from None
    for number, text in lines:
        words = text.split()
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and current is None:
            current = words[1]
            circuits.append(current)
        elif head == ".ends" and current is not None:
            current = None
        elif head.startswith(".") or current is None:
            raise SpiralCellError(f"{where}: cannot read {text.strip()!r}")
        else:
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            positional, rest = words[:split], words[split:]
            if len(positional) < 3 or any(word.count("=") != 1 for word in rest):
                raise SpiralCellError(f"{where}: cannot read {text.strip()!r}")
            parameters = dict(word.split("=") for word in rest)
            devices.append((where, current, positional[0], positional[1:-1], positional[-1], parameters))
    if current is not None:
        raise SpiralCellError(f"{path}: .subckt {current} has no .ends")
    return circuits, devices


def _value(where, name, parameters, pattern, convert):
    if name not in parameters:
        raise SpiralCellError(f"{where}: the spiral has no {name}")
    match = pattern.match(parameters[name])
    if match is None:
        raise SpiralCellError(f"{where}: cannot read {name}={parameters[name]}")
    return convert(match.group(1))


def check(spiral, extracted):
    """Compare the one spiral of an extracted netlist with the spec, and return what was found.

    nr_r is the deck's count of separate TopMetal2 pieces in the spiral's core. For inductor2 it
    equalled the drawn turns in every reading made (1 to 8 and 10 turns).
    """
    circuits, devices = read_devices(extracted)
    if spiral.cell not in circuits:
        raise SpiralCellError(f"{extracted}: no .subckt {spiral.cell}")
    spirals = [device for device in devices if device[4].lower().startswith("inductor")]
    if not spirals:
        raise SpiralCellError(f"{extracted}: no spiral (inductor device) in {spiral.cell}")
    if len(spirals) > 1:
        names = ", ".join(device[2] for device in spirals)
        raise SpiralCellError(f"{extracted}: {len(spirals)} spirals ({names}) where {spiral.cell} holds one")
    where, circuit, name, _, model, parameters = spirals[0]
    if model != "inductor":
        raise SpiralCellError(f"{where}: spiral {name} is an {model} device, not the inductor2 PCell's inductor")
    if circuit != spiral.cell:
        raise SpiralCellError(f"{where}: spiral {name} sits in {circuit}, not in {spiral.cell}")
    found = Extracted(
        name,
        _value(where, "w", parameters, VALUE_UM, float),
        _value(where, "s", parameters, VALUE_UM, float),
        _value(where, "d", parameters, VALUE_UM, float),
        _value(where, "nr_r", parameters, WHOLE, int),
    )

    problems = []
    for field in ("w", "s", "d"):
        asked = getattr(spiral, f"{field}_um")
        value = getattr(found, f"{field}_um")
        deviation = (value - asked) / asked * 100
        if abs(deviation) > TOLERANCE_PERCENT:
            problems.append(f"spiral {name} in {spiral.cell} has {field} {value:g} um, {deviation:+.2f} % from "
                            f"the spec's {asked:g} um, past the {TOLERANCE_PERCENT:g} % allowed")
    if found.nr_r != spiral.nr_r:
        problems.append(f"spiral {name} in {spiral.cell} has nr_r {found.nr_r} where the spec asks {spiral.nr_r}")
    if problems:
        raise SpiralCellError("; ".join(problems))
    return found


def lvs_verdict(log):
    log = Path(log)
    if not log.is_file():
        raise SpiralCellError(f"the kit's LVS wrote no log at {log}")
    text = log.read_text(errors="replace")
    matched = LVS_MATCH in text
    mismatched = LVS_MISMATCH in text
    if matched == mismatched:
        state = "both a match and a mismatch" if matched else "neither a match nor a mismatch"
        raise SpiralCellError(f"{log}: the kit's LVS log reports {state}")
    return matched


def kit_lvs(gds, netlist, run_root, timeout_s=LVS_TIMEOUT_S, cell=None, kit="ihp-sg13g2"):
    """Run the kit's KLayout LVS deck flat on one cell, in a fresh folder under run_root."""
    if isinstance(timeout_s, bool) or not isinstance(timeout_s, (int, float)) \
            or not math.isfinite(timeout_s) or timeout_s <= 0:
        raise SpiralCellError(f"timeout_s must be a count of seconds above zero, got {timeout_s!r}")
    if shutil.which("klayout") is None:
        raise SpiralCellError("klayout is not on PATH, and the kit's LVS deck runs it")
    try:
        script = kit_root(kit) / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    except KitError as error:
        raise SpiralCellError(str(error)) from None
    if not script.is_file():
        raise SpiralCellError(f"kit has no LVS deck at {script}")
    gds, netlist = Path(gds).resolve(), Path(netlist).resolve()
    for what, path in (("layout", gds), ("schematic netlist", netlist)):
        if not path.is_file():
            raise SpiralCellError(f"{what} {path} does not exist")
    cell = cell or gds.name.split(".")[0]

    # run folder
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{cell}-", dir=run_root)).resolve()
    command = [sys.executable, str(script), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={folder}",
               f"--topcell={cell}", "--run_mode=flat"]
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    with open(folder / "run_lvs.out", "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SpiralCellError(f"the kit's LVS ran longer than {timeout_s} s (run folder {folder})") from None

    # outcome
    if process.returncode != 0:
        raise SpiralCellError(f"the kit's LVS exited with {process.returncode} (run folder {folder})")
    stem = gds.name.split(".")[0]
    matched = lvs_verdict(folder / f"{stem}.log")
    extracted = folder / f"{stem}_extracted.cir"
    if not extracted.is_file():
        raise SpiralCellError(f"the kit's LVS wrote no extracted netlist (run folder {folder})")
    return Lvs(matched, extracted, folder)
