import os
import re
import subprocess
from pathlib import Path

from .kit import KitError, kit_root

SYMBOLS = Path(__file__).resolve().parent.parent / "xschem"
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


class XschemError(Exception):
    pass


# first lines of every schematic that the tool writes
HEADER = (
    "v {xschem version=3.4.7 file_version=1.2}",
    "G {}",
    "K {}",
    "V {}",
    "S {}",
    "E {}",
)


def um(value):
    return f"{value:g}u"


def wire(name, pin, x0, y0, x1, y1, net):
    # a pin's stub, named by a label at its far end
    label = "".join(character for character in name if character.isalnum())
    return [
        f"N {x0} {y0} {x1} {y1} {{lab={net}}}",
        f"C {{lab_pin.sym}} {x1} {y1} 0 0 {{name=l_{label}_{pin} lab={net}}}",
    ]


def mos(symbol, name, x, y, drain, gate, source, bulk, width_um, length_um, fingers, rfmode=False):
    # the kit's nmos has its drain at (20, -30) and source at (20, 30), its pmos the other way round
    top, bottom = (("d", drain), ("s", source)) if symbol == "sg13_lv_nmos" else (("s", source), ("d", drain))
    # the kit's symbol has no rfmode, so it rides after the model name, where the format puts @model
    model = f'"{symbol} rfmode=1"' if rfmode else symbol
    return [
        f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}",
        f"l={um(length_um)}",
        f"w={um(round(width_um, 6))}",
        f"ng={fingers}",
        "m=1",
        f"model={model}",
        "spiceprefix=X",
        "}",
        *wire(name, top[0], x + 20, y - 30, x + 20, y - 60, top[1]),
        *wire(name, "g", x - 20, y, x - 50, y, gate),
        *wire(name, bottom[0], x + 20, y + 30, x + 20, y + 60, bottom[1]),
        *wire(name, "b", x + 20, y, x + 50, y, bulk),
    ]


def rppd(name, x, y, top, bottom, width_um, length_um):
    # pins of the kit's rppd symbol: P (0, -30) and M (0, 30)
    return [
        f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}",
        f"w={um(width_um)}",
        f"l={um(length_um)}",
        "model=rppd",
        "body=VSS",
        "spiceprefix=X",
        "b=0",
        "m=1",
        "}",
        *wire(name, "p", x, y - 30, x, y - 60, top),
        *wire(name, "m", x, y + 30, x, y + 60, bottom),
    ]


def cap_cmim(name, x, y, plus, minus, side_um):
    # pins of the kit's cap_cmim symbol: c0 (0, -30), the top plate, and c1 (0, 30)
    return [
        f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}",
        "model=cap_cmim",
        f"w={um(side_um)}",
        f"l={um(side_um)}",
        "m=1",
        "spiceprefix=X",
        "}",
        *wire(name, "p", x, y - 30, x, y - 60, plus),
        *wire(name, "m", x, y + 30, x, y + 60, minus),
    ]


def spiral(name, x, y, plus, minus, substrate, geometry):
    # the project's spiral symbol: p (0, -30), m (0, 30) and sub (30, 30)
    return [
        f"C {{spiral.sym}} {x} {y} 0 0 {{name={name}",
        "spiceprefix=X",
        f"w={um(geometry.w)}",
        f"s={um(geometry.s)}",
        f"d={um(geometry.d)}",
        f"nr_r={geometry.turns}",
        "}",
        *wire(name, "p", x, y - 30, x, y - 60, plus),
        *wire(name, "m", x, y + 30, x, y + 60, minus),
        *wire(name, "sub", x + 30, y + 30, x + 60, y + 30, substrate),
    ]


def pins(symbol):
    """Pin name and centre of each pin box of one of the project's symbols, in the symbol's order."""
    path = SYMBOLS / f"{symbol}.sym"
    if not path.is_file():
        raise XschemError(f"symbol {path} does not exist")
    found = []
    for line in path.read_text().splitlines():
        match = PIN_BOX.match(line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.group(1, 2, 3, 4))
            found.append((match.group(5), round((x0 + x1) / 2), round((y0 + y1) / 2)))
    if not found:
        raise XschemError(f"symbol {path} has no pins")
    return found


def cell(symbol, name, x, y, nets):
    """An instance of one of the project's cells, each pin on a stub that points away from the body;
    nets maps every pin of the symbol to its net."""
    found = pins(symbol)
    if sorted(pin for pin, _, _ in found) != sorted(nets):
        raise XschemError(f"{symbol} has the pins {', '.join(pin for pin, _, _ in found)}, and the instance "
                          f"{name} connects {', '.join(nets)}")
    lines = [f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}"]
    for pin, px, py in found:
        dx, dy = (30 if px > 0 else -30, 0) if abs(px) >= abs(py) else (0, 30 if py > 0 else -30)
        lines += wire(name, pin.lower(), x + px, y + py, x + px + dx, y + py + dy, nets[pin])
    return lines


def iopin(index, x, y, net):
    return [f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}"]


def netlist(schematic, folder, timeout_s, top_is_subckt=1, home=None, library=SYMBOLS):
    """Netlists a schematic into folder as the Makefile does, and returns the netlist's path. xschem wants
    ~/.xschem, and the kit's xschemrc reads PDK, which names another kit on this machine."""
    home = Path(home or os.environ.get("HOME") or Path.cwd())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    try:
        rcfile = kit_root() / "libs.tech" / "xschem" / "xschemrc"
    except KitError as error:
        raise XschemError(str(error)) from None
    Path(folder).mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(library))
    name = f"{Path(schematic).stem}.spice"
    try:
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                        "--tcl", f"set top_is_subckt {top_is_subckt}; set undo_type memory; set lvs_netlist 0",
                        "-o", str(Path(folder).resolve()), "--netlist_filename", name, str(Path(schematic).resolve())],
                       cwd=SYMBOLS.parent, env=environment, check=True, timeout=timeout_s, capture_output=True)
    except FileNotFoundError:
        raise XschemError("xschem is not on PATH") from None
    except subprocess.CalledProcessError as error:
        raise XschemError(f"xschem exited with {error.returncode} on {schematic}") from None
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem did not finish {schematic} within {timeout_s:g} s") from None
    path = Path(folder) / name
    if not path.is_file():
        raise XschemError(f"xschem wrote no netlist for {schematic}")
    return path
