import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from . import check, clamp_study, reference, spice
from .rst import list_table

MODES = ("ps", "pd", "ns", "nd")
# the modes whose path runs through the supply clamp
LIMITED = ("ps", "nd")
PULSE = re.compile(r"(?m)^\.param pulse_a=(\S+)$")
SWITCH = "let run_{mode} = 1"

COMMAND = "plumb-guard tlp-level"


class TlpError(Exception):
    pass


# decks

def bench_text(path):
    """The netlisted tlp bench without xschem's copies of the cells, and its pulse current."""
    path = Path(path)
    if not path.is_file():
        raise TlpError(f"bench deck {path} does not exist")
    text = path.read_text().split("\n* expanding")[0]
    found = PULSE.findall(text)
    if len(found) != 1:
        raise TlpError(f"{path}: expected one '.param pulse_a=' line, found {len(found)}")
    missing = [mode for mode in MODES if text.count(SWITCH.format(mode=mode)) != 1]
    if missing:
        raise TlpError(f"{path}: no single switch for mode {', '.join(missing)}")
    try:
        current_a = float(found[0])
    except ValueError:
        raise TlpError(f"{path}: pulse_a={found[0]} is not a number of amperes") from None
    if not current_a > 0:
        raise TlpError(f"{path}: pulse_a={found[0]} must be above zero")
    return text.replace(".end\n", "").rstrip() + "\n", current_a


def deck(text, header, cells, current_a, mode):
    """The bench at current_a with only mode run."""
    if mode not in MODES:
        raise TlpError(f"mode must be one of {', '.join(MODES)}, got {mode!r}")
    text = PULSE.sub(f".param pulse_a={current_a!r}", text)
    for other in MODES:
        if other != mode:
            text = text.replace(SWITCH.format(mode=other), f"let run_{other} = 0")
    return f"{header}\n{text}{cells}\n.end\n"


# the search

@dataclass(frozen=True)
class Level:
    mode: str
    corner: str
    limit_v: float
    full_a: float
    least_a: float
    current_a: float | None
    tried: tuple

    @property
    def hbm_v(self):
        return None if self.current_a is None else self.current_a * reference.R_HBM_OHM

    def text(self):
        if self.current_a is None:
            return (f"{self.mode.upper()} at {self.corner}: even the least pulse of {self.least_a * 1e3:.2f} mA "
                    f"breaks {self.limit_v:g} V ({self.tried[0][1]:.3g} V), so the level lies below it")
        return (f"{self.mode.upper()} at {self.corner}: {self.current_a:.4f} A (to {self.least_a * 1e3:.2f} mA) "
                f"keeps the pad within {self.limit_v:g} V, {self.hbm_v / 1000:.2f} kV as I x "
                f"{reference.R_HBM_OHM / 1000:g} kohm")


def level(peak_of, limit_v, full_a, runs, mode, corner):
    """The largest pulse that keeps peak_of within limit_v, halved from full_a runs times as the clamp study
    does. The least pulse is run first, so a level below it is said as such and never returned as zero."""
    least_a = full_a / 2 ** runs
    least_v = peak_of(least_a)
    if least_v > limit_v:
        return Level(mode, corner, limit_v, full_a, least_a, None, ((least_a, least_v),))
    found, tried = clamp_study.most_current(peak_of, limit_v, full_a, peak_of(full_a), runs)
    tried[least_a] = least_v
    return Level(mode, corner, limit_v, full_a, least_a, found, tuple(sorted(tried.items())))


class Runner(spice.Runner):
    error = TlpError


def search(runner, text, corner, cells, limit_v, full_a, runs, mode):
    header = f"* tlp {mode} at {corner.name}\n{check.libraries(corner)}"
    figure = f"pad_{mode}_v"

    def peak_of(current_a):
        name = f"{mode}-{corner.name}-{current_a * 1e3:.2f}ma"
        return runner.run(deck(text, header, cells, current_a, mode), (figure,), name)[figure]

    return level(peak_of, limit_v, full_a, runs, mode, corner.name)


def run(bench, netlist, limits, spec, output, workers, timeout_s, corners=None, modes=LIMITED):
    """The levels of the block in PS and ND, or in the modes given, at each corner of the limits file, on the
    schematic's netlist."""
    unknown = sorted(set(modes) - set(LIMITED))
    if unknown:
        raise TlpError(f"the level is found in {' and '.join(LIMITED)} only, not in {', '.join(unknown)}")
    text, full_a = bench_text(bench)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TlpError(f"netlist {netlist} does not exist")
    cells = netlist.read_text()
    try:
        found = check.corners(limits)
        study = clamp_study.load(spec)
        limits_v = {mode: clamp_study.row_max(limits, f"pad_{mode}_v", "V") for mode in LIMITED}
    except (check.CheckError, clamp_study.ClampStudyError) as error:
        raise TlpError(str(error)) from None
    if corners:
        unknown = sorted(set(corners) - {corner.name for corner in found})
        if unknown:
            raise TlpError(f"{limits} has no corner {', '.join(unknown)}")
        found = [corner for corner in found if corner.name in corners]
    runner = Runner(Path(output) / "runs", timeout_s, "ihp-sg13g2")
    tasks = [(search, runner, text, corner, cells, limits_v[mode], full_a, study.rail_runs, mode)
             for corner in found for mode in modes]
    return spice.spread(workers, tasks), runner.runs


# output

def table(levels, generated):
    columns = [
        ("Corner", lambda item: item.corner),
        ("Mode", lambda item: item.mode.upper()),
        ("Largest pulse (A)", lambda item: f"below {item.least_a:.4f}" if item.current_a is None
         else f"{item.current_a:.4f}"),
        ("HBM estimate (kV)", lambda item: f"below {item.least_a * reference.R_HBM_OHM / 1000:.3f}"
         if item.current_a is None else f"{item.hbm_v / 1000:.2f}"),
        ("Pad at the least pulse (V)", lambda item: f"{dict(item.tried)[item.least_a]:.3g}"),
    ]
    return list_table(f"generated by {generated}", columns, levels)


def save(levels, output, generated):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "levels.rst").write_text(table(levels, generated))
    records = [{**asdict(item), "hbm_v": item.hbm_v, "tried": [list(pair) for pair in item.tried]} for item in levels]
    (output / "levels.json").write_text(json.dumps({"generated": generated, "levels": records}, indent=1) + "\n")
