import argparse
import sys
from pathlib import Path

from . import diode
from . import esd_table as esd_table_module
from .esd_table import DiodeTableError, table_variants
from .kit import KitError


def draw(arguments):
    cell = diode.load(arguments.spec)
    diode.draw(cell, arguments.output)
    print(f"{cell.cell}: {cell.fingers} fingers of {cell.width_nm / 1000:g} x {cell.length_nm / 1000:g} um, "
          f"junction {cell.area_um2:.2f} um2 and {cell.perimeter_um:.2f} um, written to {arguments.output}")


def variants(arguments):
    for cell in table_variants(arguments.table):
        diode.draw(cell, Path(arguments.gds) / f"{cell.cell}.gds")
        path = Path(arguments.schematics) / f"{cell.cell}.sch"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(diode.schematic(cell))
        print(f"{cell.cell}: {cell.fingers} fingers, layout and schematic written")


def esd_table(arguments):
    rows = esd_table_module.build(arguments.table, arguments.netlists, arguments.extracted, arguments.output)
    for row in rows:
        print(f"{row.cell}: junction {row.junction_ff:.1f} fF at {row.reverse_v:.2f} V, kit model "
              f"{row.model_1meg_ff:.1f} fF at 1 MHz and {row.model_24g_ff:.2f} fF at 24 GHz, wiring "
              f"{row.wiring_ff:.1f} fF, It2 {row.it2_a:.2f} A (from {row.reference_row}), HBM {row.hbm_kv:.2f} kV")
    print(f"table written to {arguments.output}/table.rst")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plumb-guard")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("draw", help="draw a diode cell from its parameter file")
    command.add_argument("spec")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=draw)
    command = commands.add_parser("variants", help="draw the diode table's other finger counts")
    command.add_argument("table")
    command.add_argument("--gds", required=True)
    command.add_argument("--schematics", required=True)
    command.set_defaults(run=variants)
    command = commands.add_parser("esd-table", help="tabulate diode size against capacitance and HBM level")
    command.add_argument("table")
    command.add_argument("--netlists", required=True)
    command.add_argument("--extracted", required=True)
    command.add_argument("--output", required=True)
    command.set_defaults(run=esd_table)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (diode.DiodeError, KitError, DiodeTableError) as error:
        print(f"plumb-guard: {error}", file=sys.stderr)
        return 1
    return 0
