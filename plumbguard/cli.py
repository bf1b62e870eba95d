import argparse
import sys
from pathlib import Path

from . import clamp, diode, guard_rings, schematic, spiral, spiral_table
from . import esd_table as esd_table_module
from . import spiral_cell as spiral_cell_module
from .esd_table import DiodeTableError, table_variants
from .junction import JunctionError, number
from .kit import KitError, check_kit
from .spiral import SpiralError
from .spiral_cell import SpiralCellError
from .xschem import XschemError


def draw(arguments):
    cell = diode.load(arguments.spec)
    diode.draw(cell, arguments.output)
    print(f"{cell.cell}: {cell.fingers} fingers of {cell.width_nm / 1000:g} x {cell.length_nm / 1000:g} um, "
          f"junction {cell.area_um2:.2f} um2 and {cell.perimeter_um:.2f} um, written to {arguments.output}")


def draw_clamp(arguments):
    from . import clamp_layout

    design = clamp.load(arguments.spec)
    clamp_layout.draw(design, arguments.output)
    print(f"{design.cell}: {design.stack} high, {design.fingers} fingers of {design.finger_width_um:g} um a device, "
          f"written to {arguments.output}")


def clamp_schematic(arguments):
    design = clamp.load(arguments.spec)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(clamp.schematic(design, arguments.spec))
    print(f"{design.cell}: schematic written to {output}")


def bias_schematic(arguments):
    from . import bias

    try:
        design = bias.load(arguments.spec)
    except bias.BiasError as error:
        print(f"plumb-guard: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(bias.schematic(design, arguments.spec))
    print(f"{design.cell}: {design.reference.kind} reference, schematic written to {output}")


def lna_schematic(arguments):
    design = schematic.load(arguments.design)
    text = schematic.lna_a(design, arguments.design)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"lna_a: schematic written to {output}")


def _loop_round(arguments, number, netlist, design_path, target, rows, figures, runs):
    """The check's decision after one round, and when it goes round, the sizing, schematic and netlist of the
    next one."""
    import json

    from . import check, schematic as writer, sizing, xschem

    data = json.loads(Path(design_path).read_text())
    corner = next(item for item in check.corners(Path(arguments.limits)) if item.name == data["design_corner"])
    predicted = {item["view"]: complex(*item["zs"]) for item in data["predictions"] if item["corner"] == corner.name}
    simulated = {view: check.pad_impedance(netlist, arguments.extracted, corner, view, data["frequency_hz"],
                                           arguments.output, arguments.timeout) for view in sorted(predicted)}
    allowance = sizing.load_intent(arguments.spec).allowance
    decision = check.next_round(number, target, figures, rows, allowance, simulated, predicted)
    if decision.next_target is None or number == arguments.rounds:
        return decision, None, None, runs + len(simulated)

    folder = Path(arguments.output) / "loop" / f"round{number}"
    table = Path(design_path).parent / "operating.json"
    sizing.run(arguments.spec, folder, arguments.workers, arguments.timeout, table if table.is_file() else None,
               sizing.Log(write=lambda line: None), pad_target=decision.next_target)
    sized = writer.load(folder / "design.json")
    (folder / "lna_a.sch").write_text(writer.lna_a(sized, str(folder / "design.json")))
    netlist = xschem.netlist(folder / "lna_a.sch", folder / "netlist", arguments.timeout)
    return decision, netlist, folder / "design.json", runs + len(simulated)


def lna_check(arguments):
    import json

    from . import check, sizing, xschem

    generated = (f"plumb-guard check {arguments.limits} --config {arguments.config} --netlist {arguments.netlist} "
                 f"--extracted {arguments.extracted} --output {arguments.output}")
    netlist, design_path = Path(arguments.netlist), arguments.design
    target = complex(*json.loads(Path(design_path).read_text()).get("pad_target", [50.0, 0.0])) if design_path else None
    rounds = []
    try:
        for number in range(1, arguments.rounds + 1):
            rows, corners, figures, runs = check.run(arguments.limits, arguments.config, netlist,
                                                     arguments.extracted, arguments.output, arguments.workers,
                                                     arguments.timeout)
            if design_path is None:
                break
            decision, netlist_next, design_next, runs = _loop_round(arguments, number, netlist, design_path, target,
                                                                    rows, figures, runs)
            rounds.append(decision)
            print(f"loop round {number}: {decision.reason}")
            if netlist_next is None:
                break
            netlist, design_path, target = netlist_next, design_next, decision.next_target

        # the planted fault m1_half_width, predicted in the kit view
        text, _ = check.half_width_m1(netlist.read_text())
        faulted_netlist = Path(arguments.output) / "m1_half_width.spice"
        faulted_netlist.parent.mkdir(parents=True, exist_ok=True)
        faulted_netlist.write_text(text)
        _, _, faulted, fault_runs = check.run(arguments.limits, arguments.config, faulted_netlist,
                                              arguments.extracted, arguments.output, arguments.workers,
                                              arguments.timeout, views=("kit",))
        robust_row, robust, robust_runs = check.robustness(arguments.limits, arguments.config, netlist,
                                                           arguments.extracted, arguments.output, arguments.workers,
                                                           arguments.timeout)
        kicked, kick_runs = check.kicks(arguments.limits, netlist, arguments.extracted, arguments.output,
                                        arguments.workers, arguments.timeout)
    except (check.CheckError, JunctionError, SpiralError, sizing.SizingError, xschem.XschemError) as error:
        print(f"plumb-guard: {error}", file=sys.stderr)
        return 1
    clean = [item for item in figures if item.view == "kit"]
    named = check.fault_row(rows, clean, faulted)
    runs += robust_runs + kick_runs
    check.save(rows, corners, figures, runs + fault_runs, arguments.output, generated, faulted, named,
               (robust_row, robust), kicked, rounds)
    for item in robust:
        verdict = "holds" if item.holds else "misses"
        print(f"robustness, {item.row} at {item.corner}, {item.view} view: {item.value:.4f} against "
              f"{robust_row.limit}, {verdict}")
    for view, corner, items in kicked:
        for item in items:
            ratio = "no early ringing" if item.ratio is None else f"late/early {item.ratio:.3g}"
            print(f"kick at {corner}, {view} view, {item.name}: {ratio}, {'holds' if item.holds else 'misses'}")
    for item in figures:
        row = next(row for row in rows if row.name == item.row)
        verdict = "holds" if item.holds else "misses"
        print(f"{item.row} at {item.corner}, {item.view} view: {item.value:.3f} against {row.limit}, {verdict}")
    for item in faulted:
        if item.row in ("s11_db", "nf_db"):
            print(f"m1_half_width: {item.row} at {item.corner}: {item.value:.3f}")
    print(f"m1_half_width will be caught by spec:{named}" if named else
          "m1_half_width: no row that the clean design meets at every corner misses with it")
    print(f"{runs + fault_runs} ngspice runs; the table is in {Path(arguments.output) / 'check.rst'}")
    failed = [item for item in robust if not item.holds] + \
        [item for _, _, items in kicked for item in items if not item.holds]
    if failed:
        print(f"plumb-guard: {len(failed)} robustness and kick figures miss", file=sys.stderr)
        return 1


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


def spiral_cell(arguments):
    spiral = spiral_cell_module.load(arguments.spec)
    spiral_cell_module.write_cell(spiral, arguments.gds, arguments.schematic)
    print(f"{spiral.cell}: inductor2 of {spiral.nr_r} turns, w {spiral.w_um:g} um, s {spiral.s_um:g} um, "
          f"d {spiral.d_um:g} um, layout {arguments.gds} and schematic {arguments.schematic} written")


def _spiral_report(spiral, found):
    print(f"{spiral.cell}: spiral {found.name} extracted with w {found.w_um:g} um, s {found.s_um:g} um, "
          f"d {found.d_um:g} um and nr_r {found.nr_r} (the deck's count), within "
          f"{spiral_cell_module.TOLERANCE_PERCENT:g} % of the spec and nr_r exact")


def spiral_check(arguments):
    spiral = spiral_cell_module.load(arguments.spec)
    _spiral_report(spiral, spiral_cell_module.check(spiral, arguments.extracted))


def spiral_lvs(arguments):
    spiral = spiral_cell_module.load(arguments.spec)
    lvs = spiral_cell_module.kit_lvs(arguments.gds, arguments.netlist, arguments.runs, cell=spiral.cell,
                                     kit=spiral.kit)
    problems = []
    if lvs.matched:
        print(f"{spiral.cell}: the kit's LVS matches the schematic (run folder {lvs.folder})")
    else:
        problems.append(f"the kit's LVS does not match the schematic (run folder {lvs.folder})")

    # the deck writes its extraction on a mismatch too, so the own check still runs
    try:
        _spiral_report(spiral, spiral_cell_module.check(spiral, lvs.extracted))
    except SpiralCellError as error:
        problems.append(str(error))
    if problems:
        raise SpiralCellError("; ".join(problems))


def _describe(model):
    shape = model.geometry
    resonance = model.self_resonance()
    resonance = f"{resonance / 1e9:.0f} GHz" if resonance else "above 300 GHz"
    print(f"inductor2 w {shape.w:g} um, s {shape.s:g} um, d {shape.d:g} um, nr_r {shape.turns}: "
          f"outer {shape.outer:.2f} um, marker {shape.marker:.2f} um square {shape.footprint_um2:.0f} um2")
    print(f"  L {model.inductance * 1e12:.1f} pH (low frequency, leads included), "
          f"{model.effective_inductance() * 1e12:.1f} pH at 24 GHz")
    print(f"  R {model.dc_resistance:.3f} ohm at DC, {model.resistance():.3f} ohm at 24 GHz, "
          f"{model.resistance(temp_c=spiral.HOT_C):.3f} ohm at 24 GHz and {spiral.HOT_C:g} C")
    print(f"  Q at 24 GHz {model.q():.2f} at 27 C, {model.q(temp_c=-40.0):.2f} at -40 C, "
          f"{model.q(temp_c=spiral.HOT_C):.2f} at {spiral.HOT_C:g} C; self-resonance {resonance}")
    print(f"  oxide {model.oxide * 1e15:.1f} fF, overlap {model.bridge * 1e15:.2f} fF, substrate "
          f"{model.substrate_resistance:.0f} ohm and {model.substrate_capacitance * 1e15:.1f} fF")


def spiral_model(arguments):
    _describe(spiral.model(arguments.w, arguments.s, arguments.d, arguments.nr_r))


def spiral_invert(arguments):
    try:
        inductance = number(arguments.inductance, "inductance")
    except JunctionError:
        raise SpiralError(f"inductance {arguments.inductance!r} is not a number of henries") from None
    choice = spiral.invert(inductance, arguments.q, arguments.area)
    _describe(choice.chosen.model)
    for reason in choice.reasons:
        print(f"  {reason}")
    return 0 if choice.meets_q else 1


def spiral_table_command(arguments):
    rows = spiral_table.build(arguments.table, arguments.output)
    for row in rows:
        print(f"inductor2 {row.w_um:g}/{row.s_um:g}/{row.d_um:g} um, {row.turns} turns: L {row.inductance_ph:.1f} pH "
              f"against {row.greenhouse_ph:.1f} pH by the Greenhouse sum, turns' R_ac/R_dc {row.skin_ratio:.3f} "
              f"against {row.filament_ratio:.3f} by the filament solve, Q {row.q_hot:.1f} at 125 C")
    print(f"table written to {arguments.output}/table.rst")


def operating_table(arguments):
    from . import operating

    start, stop, step = arguments.vgs
    if not step > 0 or stop < start:
        print("plumb-guard: --vgs needs START <= STOP and a STEP above zero", file=sys.stderr)
        return 1
    vgs = [round(start + index * step, 9) for index in range(int((stop - start) / step + 1e-6) + 1)]

    # the note repeats every option, defaults included, so the table can be made again exactly
    command = (f"plumb-guard operating {arguments.limits} --vds {' '.join(f'{value:g}' for value in arguments.vds)} "
               f"--vgs {start:g} {stop:g} {step:g} --m2-counts {' '.join(str(value) for value in arguments.m2_counts)} "
               f"--ng {arguments.ng} --finger-um {arguments.finger_um:g} --length-um {arguments.length_um:g} "
               f"--frequency {arguments.frequency:g} --workers {arguments.workers} --timeout {arguments.timeout:g} "
               f"--runs {arguments.runs} --output {arguments.output}")
    try:
        table = operating.build(arguments.limits, arguments.vds, vgs, arguments.m2_counts, arguments.ng,
                                arguments.finger_um, arguments.length_um, arguments.frequency, arguments.runs,
                                arguments.workers, arguments.timeout, generated=command)
    except operating.OperatingError as error:
        print(f"plumb-guard: {error}", file=sys.stderr)
        return 1
    table.save(arguments.output)
    print(f"{len(table.points)} operating points and {len(table.stack)} stack points at {len(table.corners)} corners "
          f"from {table.runs} ngspice runs, written to {arguments.output}")


def size(arguments):
    from . import sizing

    try:
        target = complex(*arguments.pad_target) if arguments.pad_target else None
        design = sizing.run(arguments.spec, arguments.output, arguments.workers, arguments.timeout, arguments.table,
                            pad_target=target)
    except sizing.SizingError as error:
        print(f"plumb-guard: {error}", file=sys.stderr)
        print(f"plumb-guard: no design written to {Path(arguments.output) / 'design.json'}", file=sys.stderr)
        return 1
    print(f"\ndesign written to {Path(arguments.output) / 'design.json'} after {design['runs']} ngspice runs")


def _study(module, error, arguments, run, written, checked=True):
    """Runs one study, saves and prints it, and fails on its problems where it is checked."""
    import time

    start = time.monotonic()
    try:
        result = run()
    except error as failure:
        print(f"plumb-guard: {failure}", file=sys.stderr)
        return 1
    module.save(result, arguments.output)
    for line in module.summary(result):
        print(line)
    print(f"{result.runs} ngspice runs on {arguments.workers} workers in {time.monotonic() - start:.1f} s, {written} "
          f"written to {arguments.output}")
    problems = result.problems() if checked else []
    for problem in problems:
        print(f"plumb-guard: {problem}", file=sys.stderr)
    return 1 if problems else 0


def clamp_study_command(arguments):
    from . import clamp_study

    return _study(clamp_study, clamp_study.ClampStudyError, arguments,
                  lambda: clamp_study.run(arguments.spec, arguments.output, arguments.workers, arguments.timeout),
                  "tables and study.json")


def tlp_level_command(arguments):
    import time

    from . import tlp

    start = time.monotonic()
    generated = (f"{tlp.COMMAND} {arguments.bench} --netlist {arguments.netlist} --limits {arguments.limits} "
                 f"--spec {arguments.spec}"
                 + "".join(f" --corner {name}" for name in arguments.corner or [])
                 + "".join(f" --mode {name}" for name in arguments.mode or [])
                 + f" --output {arguments.output}")
    try:
        levels, runs = tlp.run(arguments.bench, arguments.netlist, arguments.limits, arguments.spec, arguments.output,
                               arguments.workers, arguments.timeout, arguments.corner,
                               arguments.mode or tlp.LIMITED)
    except tlp.TlpError as error:
        print(f"plumb-guard: {error}", file=sys.stderr)
        return 1
    tlp.save(levels, arguments.output, generated)
    for item in levels:
        print(item.text())
    print(f"{runs} ngspice runs on {arguments.workers} workers in {time.monotonic() - start:.1f} s, levels.rst and "
          f"levels.json written to {arguments.output}")
    return 0


def bias_study_command(arguments):
    from . import bias_study

    return _study(bias_study, bias_study.BiasStudyError, arguments,
                  lambda: bias_study.run(arguments.spec, arguments.output, arguments.workers, arguments.timeout),
                  "table.rst and study.json")


def middle_node_command(arguments):
    from . import middle_node

    generated = f"plumb-guard middle-node {arguments.design} --spec {arguments.spec} --output {arguments.output}"
    return _study(middle_node, middle_node.MiddleNodeError, arguments,
                  lambda: middle_node.run(arguments.design, arguments.spec, arguments.output, arguments.workers,
                                          arguments.timeout, arguments.table, generated=generated),
                  "table.rst and study.json", checked=False)


def guard_rings_command(arguments):
    check_kit(arguments.kit)
    failed = False
    for path in arguments.gds:
        try:
            result = guard_rings.check(path, arguments.kit)
        except guard_rings.GuardRingError as error:
            print(f"plumb-guard: {error}", file=sys.stderr)
            failed = True
            continue
        for finding in result.findings:
            verdict = "pass" if finding.passed else "FAIL"
            print(f"{result.cell}  {finding.device}  at ({finding.x_um:.3f}, {finding.y_um:.3f}) um  "
                  f"{verdict}: {finding.verdict}")
        count = f"{len(result.findings)} device{'s' if len(result.findings) > 1 else ''}"
        if result.passed:
            print(f"{result.cell}: PASS, {count} checked, each in its guard ring")
        else:
            print(f"{result.cell}: FAIL, {len(result.failures)} of {count} without a proper guard ring")
            failed = True
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plumb-guard")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("draw", help="draw a diode cell from its parameter file")
    command.add_argument("spec")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=draw)
    command = commands.add_parser("draw-clamp", help="draw the supply clamp from its design")
    command.add_argument("spec")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=draw_clamp)
    command = commands.add_parser("clamp-schematic", help="write the supply clamp's schematic from its design")
    command.add_argument("spec")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=clamp_schematic)
    command = commands.add_parser("bias-schematic", help="write the bias cell's schematic from its design")
    command.add_argument("spec")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=bias_schematic)
    command = commands.add_parser("schematic", help="write the schematic of lna_a from the sized design")
    command.add_argument("design", help="design.json of plumb-guard size")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=lna_schematic)
    command = commands.add_parser("check", help="run lna_a's benches at every corner with the extracted diode "
                                  "cells, as drawn and junction-only")
    command.add_argument("limits")
    command.add_argument("--config", required=True)
    command.add_argument("--netlist", required=True, help="schematic netlist of lna_a")
    command.add_argument("--extracted", required=True, help="folder of the diode cells' extractions")
    command.add_argument("--output", required=True)
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    command.add_argument("--design", help="design.json that the netlist was written from, for the loop")
    command.add_argument("--spec", default="specs/lna_a.toml", help="design intent, for the loop's sizing")
    command.add_argument("--rounds", type=int, default=1, help="checks at most, each but the last able to size "
                         "again with the simulated Zs at the pad")
    command.set_defaults(run=lna_check)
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
    command = commands.add_parser("spiral-cell", help="draw the spiral test cell and its schematic")
    command.add_argument("spec")
    command.add_argument("--gds", required=True)
    command.add_argument("--schematic", required=True)
    command.set_defaults(run=spiral_cell)
    command = commands.add_parser("spiral-check", help="compare an extracted spiral with its parameter file")
    command.add_argument("spec")
    command.add_argument("extracted")
    command.set_defaults(run=spiral_check)
    command = commands.add_parser("spiral-lvs", help="run the kit's LVS on the spiral test cell, then its own check")
    command.add_argument("spec")
    command.add_argument("--gds", required=True)
    command.add_argument("--netlist", required=True)
    command.add_argument("--runs", required=True)
    command.set_defaults(run=spiral_lvs)
    command = commands.add_parser("spiral-model", help="the spiral model's figures for one inductor2")
    command.add_argument("w", type=float, help="width in um")
    command.add_argument("s", type=float, help="space in um")
    command.add_argument("d", type=float, help="inner diameter in um")
    command.add_argument("nr_r", type=int, help="turns")
    command.set_defaults(run=spiral_model)
    command = commands.add_parser("spiral-invert", help="inductor2 parameters of highest Q for an inductance")
    command.add_argument("inductance", help="henries at 24 GHz, SPICE suffixes allowed (300p)")
    command.add_argument("--q", type=float, required=True, help="wanted Q at 24 GHz with 125 C metal")
    command.add_argument("--area", type=float, required=True, help="largest marker square in um2")
    command.set_defaults(run=spiral_invert)
    command = commands.add_parser("spiral-table", help="the spiral model against its second methods")
    command.add_argument("table")
    command.add_argument("--output", required=True)
    command.set_defaults(run=spiral_table_command)
    command = commands.add_parser("operating", help="operating points, noise parameters and cascode stacks of "
                                  "the sg13_lv_nmos unit against gate voltage")
    command.add_argument("limits", help="limits file whose [[corner]] entries are swept")
    command.add_argument("--vds", type=float, nargs="+", required=True, help="drain voltages of M1 in V")
    command.add_argument("--vgs", type=float, nargs=3, required=True, metavar=("START", "STOP", "STEP"),
                         help="gate voltages in V, STOP included")
    command.add_argument("--m2-counts", type=int, nargs="+", required=True, help="instances of M2 over 8 of M1")
    command.add_argument("--ng", type=int, default=3, help="fingers of the unit instance")
    command.add_argument("--finger-um", type=float, default=2.0)
    command.add_argument("--length-um", type=float, default=0.13)
    command.add_argument("--frequency", type=float, default=24e9, help="noise and Y frequency in Hz")
    command.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    command.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    command.add_argument("--runs", default="build/operating/runs", help="folder of the ngspice run folders")
    command.add_argument("--output", required=True, help="table file (JSON)")
    command.set_defaults(run=operating_table)
    command = commands.add_parser("size", help="size lna_a from its design intent and the locked limits")
    command.add_argument("spec", help="design intent, such as specs/lna_a.toml")
    command.add_argument("--output", default="build/lna_a", help="folder of design.json, the table and the runs")
    command.add_argument("--table", help="an operating-point table to use in place of a new sweep")
    command.add_argument("--pad-target", type=float, nargs=2, metavar=("REAL", "IMAGINARY"),
                         help="Zs at the pad to match in the sizing's own view, as the check's loop sets it")
    command.add_argument("--workers", type=int, required=True, help="ngspice runs at a time")
    command.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    command.set_defaults(run=size)
    command = commands.add_parser("clamp-study", help="leakage budget, discharge device and timer of the supply clamp")
    command.add_argument("spec", help="study inputs, such as specs/clamp_study.toml")
    command.add_argument("--output", required=True, help="folder of the tables, study.json and the runs")
    command.add_argument("--workers", type=int, required=True, help="ngspice runs at a time")
    command.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    command.set_defaults(run=clamp_study_command)
    command = commands.add_parser("tlp-level", help="the largest pulse in PS and ND that keeps the pad within its "
                                  "rows, at each corner")
    command.add_argument("bench", help="the netlisted pulse bench, such as build/benches/tlp.spice")
    command.add_argument("--netlist", default="build/netlist/lna_a.spice", help="lna_a and its cells")
    command.add_argument("--limits", default="signoff/lna_a.limits.toml", help="corners and the pad rows")
    command.add_argument("--spec", default="specs/clamp_study.toml", help="the clamp study, for its count of halvings")
    command.add_argument("--corner", action="append", help="a corner to run, all of them when none is given")
    command.add_argument("--mode", action="append", choices=("ps", "nd"), help="a mode to run, both when none is given")
    command.add_argument("--output", required=True, help="folder of levels.rst, levels.json and the runs")
    command.add_argument("--workers", type=int, required=True, help="ngspice runs at a time")
    command.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    command.set_defaults(run=tlp_level_command)
    command = commands.add_parser("bias-study", help="the bias cell's two references over the corners, and the choice")
    command.add_argument("spec", help="study inputs, such as specs/bias_study.toml")
    command.add_argument("--output", required=True, help="folder of table.rst, study.json and the runs")
    command.add_argument("--workers", type=int, required=True, help="ngspice runs at a time")
    command.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    command.set_defaults(run=bias_study_command)
    command = commands.add_parser("middle-node", help="stage 1's middle node at the slow, hot corner: headroom, "
                                  "Lm against a merged cascode, and the noise split")
    command.add_argument("design", help="design.json of plumb-guard size")
    command.add_argument("--spec", default="specs/lna_a.toml", help="design intent the design was sized from")
    command.add_argument("--table", help="operating-point table, by default operating.json beside the design")
    command.add_argument("--output", required=True, help="folder of table.rst, study.json and the runs")
    command.add_argument("--workers", type=int, required=True, help="ngspice runs at a time")
    command.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    command.set_defaults(run=middle_node_command)
    command = commands.add_parser("guard-rings", help="check that every MOS and diode sits in a closed, tied "
                                  "guard ring")
    command.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.set_defaults(run=guard_rings_command)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (schematic.SchematicError, XschemError, clamp.ClampError, diode.DiodeError, KitError, DiodeTableError,
            SpiralCellError, SpiralError) as error:
        print(f"plumb-guard: {error}", file=sys.stderr)
        return 1
    return status or 0
