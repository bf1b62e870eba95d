import shutil
from pathlib import Path

from plumbguard.xschem import netlist

ROOT = Path(__file__).resolve().parents[1]


def xschem(schematic, folder, home, top_is_subckt, timeout_s, library=ROOT / "xschem"):
    """Netlists schematic into folder as the Makefile does, and returns the netlist's path."""
    return netlist(schematic, folder, timeout_s, top_is_subckt, home, library)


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
