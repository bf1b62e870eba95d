import json
import math
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import diode, junction, kick, operating, parameters, spice
from .kit import ngspice_models
from .rst import list_table
from .spiral import MODEL_PATH

VIEWS = ("kit", "junction")
DIODE_CELLS = {"esd_dp": "specs/esd_dp.toml", "esd_dn": "specs/esd_dn.toml"}

# Metal1 to silicided pSD or nSD Activ, SG13G2 Process Specification, section 2.14 (RCM1PSD, RCM1NSD)
CONTACT_OHM = 17.0

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    vdd: float | None

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    @property
    def limit(self):
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


@dataclass(frozen=True)
class Figure:
    row: str
    corner: str
    view: str
    value: float
    holds: bool


def _toml(path, what):
    return parameters.toml(path, what, CheckError)


def binding_rows(limits, benches):
    """The specification's binding rows whose benches the configuration has, at every corner and
    without mismatch samples."""
    rows = []
    for entry in _toml(limits, "limits file").get("spec", []):
        if entry.get("stretch") or entry.get("samples"):
            continue
        figure = entry.get("figure", "")
        bench, _, name = figure.partition(".")
        if bench not in benches:
            continue
        low, high = entry.get("min"), entry.get("max")
        if (low is None) == (high is None):
            raise CheckError(f"{limits}: row {entry.get('name')} must hold exactly one of min and max")
        vdd = entry.get("at", {}).get("vdd")
        rows.append(Row(entry["name"], bench, name, low, high, vdd))
    if not rows:
        raise CheckError(f"{limits}: no binding row has a bench of {', '.join(sorted(benches))}")
    return rows


def corners(limits):
    try:
        return operating.corners(limits)
    except operating.OperatingError as error:
        raise CheckError(str(error)) from None


def bench_decks(config, names):
    decks = {}
    for entry in _toml(config, "configuration").get("bench", []):
        if entry.get("name") in names:
            decks[entry["name"]] = Path(entry["deck"])
    missing = sorted(set(names) - set(decks))
    if missing:
        raise CheckError(f"{config}: no [[bench]] named {', '.join(missing)}")
    return decks


def subcircuits(text, where):
    """Each .subckt of a netlist as its name and its lines."""
    found, name, lines = {}, None, []
    for line in text.splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            if name is not None:
                raise CheckError(f"{where}: .subckt {match.group(1)} opens inside {name}")
            name, lines = match.group(1), [line]
            continue
        if name is not None:
            lines.append(line)
            if ENDS.match(line.strip()):
                found[name] = "\n".join(lines)
                name = None
    if name is not None:
        raise CheckError(f"{where}: .subckt {name} is never closed")
    return found


def contact_ohms(cell):
    """The drawn contacts of a diode cell in series: those on the junction fingers, then those on its ties
    and ring, each group in parallel."""
    rects, _ = diode.shapes(cell)
    fingers = [box for layer, box in rects if layer == "diode"]

    def inside(contact):
        return any(x0 <= contact[0] and contact[2] <= x1 and y0 <= contact[1] and contact[3] <= y1
                   for x0, y0, x1, y1 in fingers)

    contacts = [box for layer, box in rects if layer == "cont"]
    on_fingers = sum(1 for box in contacts if inside(box))
    on_ties = len(contacts) - on_fingers
    if not on_fingers or not on_ties:
        raise CheckError(f"{cell.cell}: found {on_fingers} contacts on the fingers and {on_ties} on the ties")
    return CONTACT_OHM / on_fingers + CONTACT_OHM / on_ties


def junction_view(cell, extracted, reverse_v):
    """The extracted diode cell with its diodes replaced by the junction at bias in series with its contacts."""
    computed = junction.junction(cell.device, cell.area_um2, cell.perimeter_um, reverse_v, kit=cell.kit)
    lines = extracted.splitlines()
    kept = [line for line in lines if not line.strip().lower().startswith("x")]
    dropped = len(lines) - len(kept)
    if dropped != cell.fingers:
        raise CheckError(f"{cell.cell}: the extraction holds {dropped} diode lines, the cell {cell.fingers} fingers")
    anode, cathode = cell.anode, cell.cathode
    body = [f"rcontacts {anode} junction {contact_ohms(cell)!r}", f"cjunction junction {cathode} {computed.farads!r}"]
    return "\n".join(kept[:2] + body + kept[2:])


def cells(netlist, extracted_folder, view, corner, pad_v=0.0):
    """The cells of lna_a for one view: the schematic's subcircuits with the diode cells taken from their
    extraction, as drawn or with junction-only diodes."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} does not exist")
    found = subcircuits(netlist.read_text(), netlist)
    for name, spec in DIODE_CELLS.items():
        path = Path(extracted_folder) / f"{name}.spice"
        if not path.is_file():
            raise CheckError(f"extracted netlist {path} does not exist")
        text = subcircuits(path.read_text(), path).get(name)
        if text is None:
            raise CheckError(f"{path}: no .subckt {name}")
        if view == "junction":
            cell = diode.load(spec)
            reverse_v = corner.vdd - pad_v if cell.device == "dpantenna" else pad_v
            text = junction_view(cell, text, reverse_v)
        elif view != "kit":
            raise CheckError(f"view must be one of {', '.join(VIEWS)}, got {view!r}")
        found[name] = text
    if "lna_a" not in found:
        raise CheckError(f"{netlist}: no .subckt lna_a")
    return "\n\n".join(found.values())


def deck(bench_path, cell_text, corner, vdd):
    """A bench deck with the corner's libraries, the spiral model and the cells in place of its own copies."""
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise CheckError(f"bench deck {bench_path} does not exist")
    text = bench_path.read_text().split("\n* expanding")[0]
    if "{vdd}" not in text:
        raise CheckError(f"{bench_path}: the deck takes no {{vdd}}")
    header = [f"* {bench_path.stem} at {corner.name}", libraries(corner)]
    body = text.replace("{vdd}", repr(vdd)).replace(".end\n", "").rstrip()
    return "\n".join(header) + "\n" + body + "\n" + cell_text + "\n.end\n"


def libraries(corner):
    """The corner's model libraries, its temperature and the spiral model."""
    models = ngspice_models()
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
        f".temp {corner.temp!r}",
        f".include \"{MODEL_PATH}\"",
    ])


def with_capacitor(cell_text, plus, minus, farads, cell="lna_a"):
    """The cells with a capacitor added inside one subcircuit, for the check's own robustness decks."""
    lines = cell_text.splitlines()
    heads = [(index, SUBCKT.match(line.strip())) for index, line in enumerate(lines)]
    start = [index for index, match in heads if match and match.group(1) == cell]
    if len(start) != 1:
        raise CheckError(f"the netlist holds .subckt {cell} {len(start)} times")
    end = next((index for index in range(start[0] + 1, len(lines)) if ENDS.match(lines[index].strip())), None)
    if end is None:
        raise CheckError(f".subckt {cell} is never closed")
    body = lines[start[0] + 1:end]
    for net in (plus, minus):
        if not any(net in line.split() for line in body):
            raise CheckError(f".subckt {cell} has no net {net}")
    return "\n".join(lines[:end] + [f"cadded {plus} {minus} {farads!r}"] + lines[end:])


M1_LINE = re.compile(r"^(XM1\[\d+\] .*\bw=)([0-9.]+)u\b", re.IGNORECASE)


def half_width_m1(text):
    """The netlist with every instance of M1 at half its width, so each finger is half as wide."""
    lines, count = [], 0
    for line in text.splitlines():
        match = M1_LINE.match(line)
        if match:
            line = f"{match.group(1)}{float(match.group(2)) / 2!r}u{line[match.end():]}"
            count += 1
        lines.append(line)
    if not count:
        raise CheckError("the netlist holds no instance of M1")
    return "\n".join(lines) + "\n", count


def fault_row(rows, clean, faulted, order=("s11_db", "nf_db", "s21_db")):
    """The row that a fault will name: the first of order that the clean design meets at every corner and
    the faulted design misses at one, or None."""
    names = {row.name for row in rows}
    for name in order:
        if name not in names:
            continue
        if all(item.holds for item in clean if item.row == name) and \
                any(not item.holds for item in faulted if item.row == name):
            return name
    return None


def run(limits, config, netlist, extracted, output, workers, timeout_s, views=VIEWS):
    limits, config, output = Path(limits), Path(config), Path(output)
    found_corners = corners(limits)
    benches = {entry.get("name") for entry in _toml(config, "configuration").get("bench", [])}
    rows = binding_rows(limits, benches)
    decks = bench_decks(config, {row.bench for row in rows})
    tasks = []
    for view in views:
        for corner in found_corners:
            for bench in sorted({row.bench for row in rows}):
                wanted = sorted({row.figure for row in rows if row.bench == bench})
                supplies = {row.vdd for row in rows if row.bench == bench}
                if len(supplies) != 1:
                    raise CheckError(f"the rows of bench {bench} ask for different supplies")
                vdd = supplies.pop() or corner.vdd
                text = deck(decks[bench], cells(netlist, extracted, view, corner), corner, vdd)
                tasks.append((view, corner.name, bench, text, wanted))

    def simulate(task):
        view, corner, bench, text, wanted = task
        try:
            return spice.run(text, output / "runs", timeout_s, wanted, name=f"{bench}-{corner}-{view}")
        except spice.SpiceError as error:
            raise CheckError(f"{bench} at {corner} in the {view} view: {error}") from None

    results = spice.spread(workers, [(simulate, task) for task in tasks])
    figures = []
    for (view, corner, bench, _, _), values in zip(tasks, results):
        for row in rows:
            if row.bench == bench:
                value = values[row.figure]
                figures.append(Figure(row.name, corner, view, value, row.holds(value)))
    return rows, found_corners, figures, len(tasks)


# the robustness case of the fold's stability: drain-to-gate capacitance added and every rppd at its low
# corner, where the feed damps least
ADDED_F = 5e-15
ADDED_NETS = ("drain1", "gate1")
LOW_RESISTORS = "bcs"


def robustness(limits, config, netlist, extracted, output, workers, timeout_s, views=VIEWS):
    """The stability row at every corner and view with ADDED_F between M1's drain and gate and the rppd at its
    low corner, in the check's own decks only."""
    limits, config, output = Path(limits), Path(config), Path(output)
    found_corners = corners(limits)
    benches = {entry.get("name") for entry in _toml(config, "configuration").get("bench", [])}
    rows = [row for row in binding_rows(limits, benches) if row.figure == "mu_min"]
    if len(rows) != 1:
        raise CheckError(f"{limits}: expected one binding row of mu_min, found {len(rows)}")
    row = rows[0]
    bench = bench_decks(config, {row.bench})[row.bench]
    tasks = []
    for view in views:
        for corner in found_corners:
            cells_text = with_capacitor(cells(netlist, extracted, view, corner), *ADDED_NETS, ADDED_F)
            low = replace(corner, res=LOW_RESISTORS)
            tasks.append((view, corner.name, deck(bench, cells_text, low, row.vdd or corner.vdd)))

    def simulate(task):
        view, corner, text = task
        try:
            return spice.run(text, output / "runs", timeout_s, [row.figure], name=f"robust-{corner}-{view}")
        except spice.SpiceError as error:
            raise CheckError(f"robustness at {corner} in the {view} view: {error}") from None

    results = spice.spread(workers, [(simulate, task) for task in tasks])
    figures = [Figure(row.name, corner, view, values[row.figure], row.holds(values[row.figure]))
               for (view, corner, _), values in zip(tasks, results)]
    return row, figures, len(tasks)


# the fold's nodes and M2's gate, which the ports do not see behind the DC blocks
KICKED = ("drain1", "source2", "gate2", "feed")


def kicks(limits, netlist, extracted, output, workers, timeout_s, views=VIEWS):
    """The ringing of every kicked node at every corner and view, with the corner's own supply."""
    found_corners = corners(Path(limits))
    runner = kick.Runner(Path(output) / "runs", timeout_s, "ihp-sg13g2")
    tasks = [(view, corner) for view in views for corner in found_corners]

    def simulate(task):
        view, corner = task
        try:
            return kick.measure(runner, cells(netlist, extracted, view, corner), libraries(corner), corner.vdd,
                                KICKED, name=f"kick-{corner.name}-{view}")
        except kick.KickError as error:
            raise CheckError(f"kick at {corner.name} in the {view} view: {error}") from None

    results = spice.spread(workers, [(simulate, task) for task in tasks])
    return [(view, corner.name, found) for (view, corner), found in zip(tasks, results)], runner.runs


def kicks_text(found):
    rows = [replace(item, name=f"{item.name} at {corner}, {view}") for view, corner, items in found
            for item in items]
    return "\nThe kick bench strikes the fold's nodes and M2's gate at every corner in both views.\n\n" + \
        kick.table(rows, "the kick of the same run")


def robustness_text(row, found_corners, figures):
    table = render([row], found_corners, figures, "the robustness case of the same run")
    return (f"\nThe robustness case of the fold's stability runs the same sparam bench with "
            f"{ADDED_F * 1e15:g} fF added from M1's drain to its gate and every rppd at its low corner "
            f"(res_{LOW_RESISTORS}), in the check's own decks only.\n\n{table}")


# the loop through the sizing

ZIN_BENCH = spice.BENCHES / "zin.spice"
# distance of two reflection coefficients below which the pad's Zs is the sizing's
LOOP_TOLERANCE = 0.05


def pad_impedance(netlist, extracted, corner, view, frequency, output, timeout_s):
    """Zs into RFIN of the cells at one corner and view, the other port in 50 ohm."""
    if not ZIN_BENCH.is_file():
        raise CheckError(f"testbench {ZIN_BENCH} does not exist")
    text = spice.fill(ZIN_BENCH.read_text(), {"libraries": libraries(corner),
                                               "cells": cells(netlist, extracted, view, corner),
                                               "vdd": repr(corner.vdd), "frequency": repr(frequency)})
    try:
        found = spice.run(text, Path(output) / "runs", timeout_s, ["z_real", "z_imag"],
                          name=f"zin-{corner.name}-{view}")
    except spice.SpiceError as error:
        raise CheckError(f"Zs at {corner.name} in the {view} view: {error}") from None
    return complex(found["z_real"], found["z_imag"])


def reflection(impedance, reference=50.0):
    return (impedance - reference) / (impedance + reference)


def clears(item, rows, allowance):
    """Whether a figure clears its row's limit by the layout allowance; rows without an allowance need only hold."""
    row = next(row for row in rows if row.name == item.row)
    margin = allowance.get(item.row, 0.0)
    if row.high is not None:
        return item.value <= row.high - margin
    return item.value >= row.low + margin


@dataclass(frozen=True)
class Round:
    number: int
    target: complex
    simulated: dict
    predicted: dict
    misses: tuple
    next_target: complex | None
    reason: str


def next_round(number, target, figures, rows, allowance, simulated, predicted, tolerance=LOOP_TOLERANCE,
               reference=50.0):
    """The loop's decision after one check: stop when every figure clears its limit by the allowance, or when
    Zs at the pad, the mean of the views, reflects no more than tolerance, since then the misses are not the
    match's; else move the sizing's target by that mean's distance from the reference."""
    if set(simulated) != set(predicted) or not simulated:
        raise CheckError(f"the loop needs Zs simulated and predicted in the same views, got "
                         f"{sorted(simulated)} and {sorted(predicted)}")
    for name, value in (*simulated.items(), *predicted.items()):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value.real <= 0:
            raise CheckError(f"Zs of {value} in the {name} view is not a passive impedance")
    misses = tuple(f"{item.row} at {item.corner} ({item.view})" for item in figures
                   if not clears(item, rows, allowance))
    if not misses:
        return Round(number, target, simulated, predicted, misses, None,
                     "every figure clears its limit by the layout allowance")
    mean = sum(simulated.values()) / len(simulated)
    gap = abs(reflection(mean, reference))
    if gap <= tolerance:
        return Round(number, target, simulated, predicted, misses, None,
                     f"Zs at the pad, {mean.real:.1f}{mean.imag:+.1f}j ohm on the views' mean, reflects {gap:.3f}, "
                     f"within {tolerance:g}, so the misses are not the match's")
    return Round(number, target, simulated, predicted, misses, target - (mean - reference),
                 f"Zs at the pad, {mean.real:.1f}{mean.imag:+.1f}j ohm on the views' mean, reflects {gap:.3f}, past "
                 f"{tolerance:g}, so the sizing matches again to a target moved by the difference")


def loop_text(rounds):
    lines = []
    for item in rounds:
        zs = ", ".join(f"{item.simulated[view].real:.1f}{item.simulated[view].imag:+.1f}j ohm against the sizing's "
                       f"{item.predicted[view].real:.1f}{item.predicted[view].imag:+.1f}j in the {view} view"
                       for view in sorted(item.simulated))
        lines.append(f"Round {item.number} matched {item.target.real:.1f}{item.target.imag:+.1f}j ohm in the "
                     f"sizing's view and read Zs of {zs} at the design corner; {item.reason}.")
    return "\nThe check's loop through the sizing: " + " ".join(lines) + "\n"


def render(rows, found_corners, figures, generated):
    table = {(item.row, item.corner, item.view): item for item in figures}
    names = [corner.name for corner in found_corners]
    columns = [("Row", lambda entry: entry[0].name), ("Limit", lambda entry: entry[0].limit),
               ("View", lambda entry: entry[1])]
    for name in names:
        columns.append((name, lambda entry, name=name: _cell(table[(entry[0].name, name, entry[1])])))
    entries = [(row, view) for row in rows for view in VIEWS if (row.name, names[0], view) in table]
    return list_table(f"generated by {generated}", columns, entries)


def _cell(item):
    return f"{item.value:.4g}" if item.holds else f"{item.value:.4g} (misses)"


def fault_text(faulted, named):
    figures = {(item.row, item.corner): item.value for item in faulted}
    corners = [item.corner for item in faulted if item.row == "s11_db"]
    s11 = ", ".join(f"{figures[('s11_db', name)]:.1f}" for name in corners)
    nf = ", ".join(f"{figures[('nf_db', name)]:.2f}" for name in corners)
    verdict = (f"so the fault names ``spec:{named}``, the first of S11, NF and S21 that the clean design meets at "
               f"every corner in the kit view and the fault misses" if named else
               "and no row that the clean design meets at every corner misses with it")
    return (f"\nWith M1 at half its width (``m1_half_width``, every instance at half of each finger) the kit view "
            f"reads S11 of {s11} dB and NF of {nf} dB at {', '.join(corners)}, {verdict}.\n")


def save(rows, found_corners, figures, runs, output, generated, faulted, named, robust=None, kicked=None,
         rounds=()):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    record = {"generated": generated, "runs": runs, "rows": [asdict(row) for row in rows],
              "figures": [asdict(item) for item in figures],
              "m1_half_width": {"figures": [asdict(item) for item in faulted], "named": named}}
    text = render(rows, found_corners, figures, generated) + fault_text(faulted, named)
    if robust is not None:
        row, robust_figures = robust
        record["robustness"] = {"added_f": ADDED_F, "resistors": LOW_RESISTORS,
                                "figures": [asdict(item) for item in robust_figures]}
        text += robustness_text(row, found_corners, robust_figures)
    if rounds:
        record["loop"] = [{"round": item.number, "target": [item.target.real, item.target.imag],
                           "simulated": {view: [value.real, value.imag] for view, value in item.simulated.items()},
                           "predicted": {view: [value.real, value.imag] for view, value in item.predicted.items()},
                           "misses": list(item.misses), "reason": item.reason} for item in rounds]
        text += loop_text(rounds)
    if kicked is not None:
        record["kick"] = [{"view": view, "corner": corner, "nodes": [asdict(item) for item in items]}
                          for view, corner, items in kicked]
        text += kicks_text(kicked)
    (output / "check.json").write_text(json.dumps(record, indent=1) + "\n")
    (output / "check.rst").write_text(text)
