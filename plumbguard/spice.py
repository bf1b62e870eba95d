import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .kit import KitError, kit_root, ngspice_models

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DIODE_CAP = BENCHES / "diode_cap.spice"
DIODE_CAP_FIGURES = ("c_1meg", "g_1meg", "c_24g", "g_24g")

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|simulation interrupted", re.IGNORECASE)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)", re.IGNORECASE)
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class SpiceError(Exception):
    pass


def _single_thread(deck):
    lines = deck.splitlines()
    for line in lines:
        match = THREADS.match(line)
        if match and match.group(1) != "1":
            raise SpiceError(f"deck asks for num_threads={match.group(1)}, and runs here use one thread")
    out = []
    for line in lines:
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    if len(out) == len(lines):
        raise SpiceError("deck has no .control block")
    return "\n".join(out) + "\n"


def _values(stdout, wanted, folder):
    printed = {}
    for line in stdout.splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))

    values = {}
    for name in wanted:
        if name not in printed:
            raise SpiceError(f"ngspice printed no '{name} = ...' line (run folder {folder})")
        if len(printed[name]) > 1:
            raise SpiceError(f"ngspice printed {name} {len(printed[name])} times (run folder {folder})")
        text = printed[name][0]
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {text}, which is not a real number "
                             f"(run folder {folder})") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice printed {name} = {text} (run folder {folder})")
        values[name] = value
    return values


def run(deck, run_root, timeout_s, wanted, name="run", kit="ihp-sg13g2"):
    if isinstance(timeout_s, bool) or not isinstance(timeout_s, (int, float)) \
            or not math.isfinite(timeout_s) or timeout_s <= 0:
        raise SpiceError(f"timeout_s must be a count of seconds above zero, got {timeout_s!r}")
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    try:
        spiceinit = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    except KitError as error:
        raise SpiceError(str(error)) from error
    if not spiceinit.is_file():
        raise SpiceError(f"kit has no ngspice start-up file at {spiceinit}")
    deck = _single_thread(deck)

    # run folder
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=run_root))
    (folder / "deck.spice").write_text(deck)
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    # ngspice reads .spiceinit from its working folder, and that file finds the models through PDK
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    process = subprocess.Popen([executable, "-b", "deck.spice"], cwd=folder, env=env,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        timed_out = True
    else:
        timed_out = False
    (folder / "ngspice.out").write_text(stdout)
    (folder / "ngspice.err").write_text(stderr)

    # outcome
    if timed_out:
        raise SpiceError(f"ngspice ran longer than {timeout_s} s (run folder {folder})")
    errors = [line.strip() for line in (stderr + "\n" + stdout).splitlines() if ERROR_LINE.search(line)]
    if process.returncode != 0:
        first = f": {errors[0]}" if errors else ""
        raise SpiceError(f"ngspice exited with {process.returncode}{first} (run folder {folder})")
    if errors:
        raise SpiceError(f"ngspice reported {errors[0]} (run folder {folder})")
    return _values(stdout, wanted, folder)


def logical_lines(text, error):
    """SPICE lines with their continuations joined, as (first line number, text); blank and
    comment lines are left out, and error is raised for a continuation with nothing before it."""
    start, parts = None, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not parts:
                raise error(f"line {number}: continuation with nothing to continue")
            parts.append(line[1:])
            continue
        if parts:
            yield start, " ".join(parts)
        start, parts = number, [line]
    if parts:
        yield start, " ".join(parts)


def fill(template, values):
    used = set(PLACEHOLDER.findall(template))
    if used != set(values):
        missing = sorted(used - set(values))
        unused = sorted(set(values) - used)
        raise SpiceError(f"deck placeholders do not match: unfilled {missing}, not in deck {unused}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def cell_ports(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"cell netlist {netlist} does not exist")
    heads = [line.split() for line in netlist.read_text().splitlines()
             if line.strip().lower().startswith(".subckt")]
    if len(heads) != 1:
        raise SpiceError(f"{netlist}: expected one .subckt, found {len(heads)}")
    cell, ports = heads[0][1], [port for port in heads[0][2:] if "=" not in port]
    if len(ports) != 2 or [port.upper() for port in ports].count("RFIN") != 1:
        raise SpiceError(f"{netlist}: {cell} must have two ports, one of them RFIN, got {' '.join(ports)}")
    return cell, ["rfin" if port.upper() == "RFIN" else "other" for port in ports]


def _volts(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiceError(f"{name} must be a finite number of volts, got {value!r}")
    return repr(float(value))


def diode_cap(netlist, rfin_v, other_v, run_root, timeout_s, kit="ihp-sg13g2"):
    netlist = Path(netlist).resolve()
    cell, nodes = cell_ports(netlist)
    try:
        models = ngspice_models(kit) / "diodes.lib"
    except KitError as error:
        raise SpiceError(str(error)) from error
    if not models.is_file():
        raise SpiceError(f"kit has no diode models at {models}")
    if not DIODE_CAP.is_file():
        raise SpiceError(f"testbench {DIODE_CAP} does not exist")

    deck = fill(DIODE_CAP.read_text(), {
        "cell_netlist": netlist,
        "diodes_lib": models,
        "cell": cell,
        "nodes": " ".join(nodes),
        "rfin_v": _volts(rfin_v, "rfin_v"),
        "other_v": _volts(other_v, "other_v"),
    })
    return run(deck, run_root, timeout_s, DIODE_CAP_FIGURES, name=cell, kit=kit)


class Runner:
    """ngspice runs of one study, counted; a failed run raises the study's own error."""

    error = SpiceError

    def __init__(self, run_root, timeout_s, kit):
        self.run_root = Path(run_root)
        self.timeout_s = timeout_s
        self.kit = kit
        self.runs = 0
        self._lock = threading.Lock()

    def run(self, deck, wanted, name):
        with self._lock:
            self.runs += 1
        try:
            return run(deck, self.run_root, self.timeout_s, wanted, name=name, kit=self.kit)
        except SpiceError as failure:
            raise self.error(f"{name}: {failure}") from None


def spread(workers, tasks):
    """Each task (function, *arguments) on a pool of workers, the results in the order of the tasks."""
    executor = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [executor.submit(function, *arguments) for function, *arguments in tasks]
        return [future.result() for future in futures]
    finally:
        executor.shutdown(wait=True, cancel_futures=True)
