import os
import subprocess
from pathlib import Path

from plumbguard.kit import kit_root

ROOT = Path(__file__).resolve().parents[1]


def xschem(schematic, folder, home, top_is_subckt, timeout_s):
    """Netlists schematic into folder as the Makefile does, and returns the netlist's path."""
    (Path(home) / ".xschem").mkdir(exist_ok=True)
    rcfile = kit_root() / "libs.tech" / "xschem" / "xschemrc"
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(ROOT / "xschem"))
    name = f"{Path(schematic).stem}.spice"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", f"set top_is_subckt {top_is_subckt}; set undo_type memory; set lvs_netlist 0",
                    "-o", str(folder), "--netlist_filename", name, str(schematic)],
                   cwd=ROOT, env=environment, check=True, timeout=timeout_s, capture_output=True)
    path = Path(folder) / name
    assert path.is_file(), f"xschem wrote no netlist for {schematic}"
    return path
