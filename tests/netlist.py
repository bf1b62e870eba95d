import os
import shutil
import subprocess
from pathlib import Path

from plumbguard.kit import kit_root

ROOT = Path(__file__).resolve().parents[1]


def xschem(schematic, folder, home, top_is_subckt, timeout_s, library=ROOT / "xschem"):
    """Netlists schematic into folder as the Makefile does, and returns the netlist's path."""
    (Path(home) / ".xschem").mkdir(exist_ok=True)
    rcfile = kit_root() / "libs.tech" / "xschem" / "xschemrc"
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(library))
    name = f"{Path(schematic).stem}.spice"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", f"set top_is_subckt {top_is_subckt}; set undo_type memory; set lvs_netlist 0",
                    "-o", str(folder), "--netlist_filename", name, str(schematic)],
                   cwd=ROOT, env=environment, check=True, timeout=timeout_s, capture_output=True)
    path = Path(folder) / name
    assert path.is_file(), f"xschem wrote no netlist for {schematic}"
    return path


def testbenches(factory, symbol, benches, timeout_s):
    """Netlists the testbenches from a copy of the library that holds the cell's symbol without its
    schematic, so that the cell is never expanded, however far its own schematic has come."""
    library = factory.mktemp("root") / "xschem"
    library.mkdir()
    for name in (f"{symbol}.sym", *(f"{bench}.sch" for bench in benches)):
        shutil.copy(ROOT / "xschem" / name, library)
    home = factory.mktemp("home")
    folder = factory.mktemp("benches")
    for bench in benches:
        xschem(library / f"{bench}.sch", folder, home, 0, timeout_s, library)
    return folder
