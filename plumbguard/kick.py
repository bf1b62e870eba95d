import math
import re
from dataclasses import dataclass

from . import parameters, spice
from .rst import list_table

CELL = "lna_a"
PORTS = ("RFIN", "EN", "RFOUT", "VDD", "VSS")
INSTANCE = "xdut"
BENCH = spice.BENCHES / "kick.spice"
WINDOWS = ("early", "late")

# 20 dB, so that with SETTLE_S the 5.7 GHz loop passes up to a Q of about 8 and fails above it
FACTOR = 10.0

# 5.7 periods of the slowest loop (Lf1 with the feed capacitor, 5.7 GHz), by which a Q of 3 has decayed 400 times
SETTLE_S = 1e-9

# two periods of the 5.7 GHz loop, so every loop from 2.9 GHz up shows a whole cycle in each window
WINDOW_S = 0.35e-9

# at most 40 mV on M2's 2 kohm gate feed and 0.5 % of stage 1's 4.1 mA, so every device stays at its operating point
AMPLITUDE_A = 20e-6

# well under a period at 24 GHz (42 ps), so the step strikes every loop up to the band
RISE_S = 10e-12

# the kit's rf MOS model (NQS PSP) leaves the operating point with a jolt in the first steps of every transient, so
# the kick waits past its sharpest part; what rings on from the jolt decays with the same loops and is judged with them
DELAY_S = 50e-12

# fixed maximum step, 21 points a period at 24 GHz
STEP_S = 2e-12

# ringing under this counts as none; it is the kick into half an ohm, far below the tens of ohms of the loops
FLOOR_V = 10e-6

PLAIN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SUBCKT = re.compile(r"^\.subckt\b", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
END = re.compile(r"^\.end\b", re.IGNORECASE)

# nets of an element by its first letter; subcircuits and OSDI devices are read up to their first parameter
NET_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
              "j": 3, "z": 3, "q": 3, "m": 4, "e": 4, "g": 4, "s": 4, "t": 4, "k": 0}


class KickError(Exception):
    pass


def _positive(value, where):
    return float(parameters.number(value, where, KickError, positive=True))


# the cell

def _body(cell_text):
    """The logical lines inside exactly one subcircuit lna_a with the ports in PORTS; comments may surround it."""
    lines = list(spice.logical_lines(cell_text, KickError))
    heads = [line for _, line in lines if SUBCKT.match(line)]
    ends = [line for _, line in lines if ENDS.match(line)]
    if len(heads) != 1 or len(ends) != 1:
        raise KickError(f"the cell text must hold exactly one subcircuit, found {len(heads)} .subckt and "
                        f"{len(ends)} .ends lines")
    if not SUBCKT.match(lines[0][1]):
        raise KickError(f"line {lines[0][0]}: the cell text holds a line before its .subckt")
    if not ENDS.match(lines[-1][1]):
        raise KickError(f"line {lines[-1][0]}: the cell text holds a line after its .ends")
    words = lines[0][1].split()
    ports = tuple(word.upper() for word in words[2:] if "=" not in word)
    if len(words) < 2 or words[1].lower() != CELL or ports != PORTS:
        raise KickError(f"the subcircuit must be {CELL} {' '.join(PORTS)}, got {' '.join(words[1:])}")
    return lines[1:-1]


def element_nets(line, number):
    """The nets of one element line, in lower case as ngspice reads them."""
    words = line.split()
    if words[0].startswith("."):
        return []
    letter = words[0][0].lower()
    if letter in "xn":
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        if len(positional) < 2:
            raise KickError(f"line {number}: {words[0]} names no nets and model")
        return [net.lower() for net in positional[:-1]]
    if letter not in NET_COUNTS:
        raise KickError(f"line {number}: {words[0]} is an element that the kick does not read")
    count = NET_COUNTS[letter]
    if len(words) < count + 1:
        raise KickError(f"line {number}: {words[0]} has fewer than {count} nets")
    return [net.lower() for net in words[1:count + 1]]


def _checked_nodes(nodes, used):
    if isinstance(nodes, str):
        raise KickError(f"nodes must be a list of names, got the string {nodes!r}")
    nodes = list(nodes)
    if not nodes:
        raise KickError("no node to kick")
    seen = set()
    for node in nodes:
        if not isinstance(node, str) or not PLAIN.match(node):
            raise KickError(f"node {node!r} is not a plain name of letters, digits and underscores")
        if node.upper() in PORTS:
            raise KickError(f"node {node} is a port of {CELL}, and only internal nodes are kicked")
        if node.lower() == "gnd":
            raise KickError(f"node {node} is ngspice's ground")
        if node.lower() in seen:
            raise KickError(f"node {node} is named twice")
        if node.lower() not in used:
            raise KickError(f"node {node} is not used by any line of {CELL}")
        seen.add(node.lower())
    return nodes


def source_name(node):
    return f"ikick_{node.lower()}"


def insert(cell_text, nodes, amplitude_a, rise_s, delay_s):
    """The subcircuit with a current step from VSS into each node placed just before its .ends."""
    body = _body(cell_text)
    amplitude_a = _positive(amplitude_a, "amplitude_a")
    rise_s = _positive(rise_s, "rise_s")
    delay_s = _positive(delay_s, "delay_s")
    used, names = set(), set()
    for number, line in body:
        used.update(element_nets(line, number))
        names.add(line.split()[0].lower())
    nodes = _checked_nodes(nodes, used)
    for node in nodes:
        if source_name(node) in names:
            raise KickError(f"{CELL} already has an element named {source_name(node)}")

    # a width and period of seconds keep the step on through any run
    sources = [f"{source_name(node)} VSS {node} pulse(0 {amplitude_a!r} {delay_s!r} {rise_s!r} {rise_s!r} 1 2)"
               for node in nodes]
    lines = cell_text.splitlines()
    end = next(index for index, line in enumerate(lines) if ENDS.match(line.strip()))
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def split_cells(cells):
    """The cells' text as the text before the subcircuit lna_a, its block and the text after it."""
    lines = cells.splitlines()
    if any(END.match(line.strip()) for line in lines):
        raise KickError("the cells hold an .end line, which would end the deck before its testbench")
    starts = [index for index, line in enumerate(lines)
              if SUBCKT.match(line.strip()) and [word.lower() for word in line.split()[1:2]] == [CELL]]
    if len(starts) != 1:
        raise KickError(f"the cells hold {len(starts)} subcircuits {CELL}, and the kick needs one")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        if SUBCKT.match(lines[index].strip()):
            break
        if ENDS.match(lines[index].strip()):
            return "\n".join(lines[:start]), "\n".join(lines[start:index + 1]), "\n".join(lines[index + 1:])
    raise KickError(f"the subcircuit {CELL} is never closed")


# the deck

def windows(delay_s=DELAY_S):
    """The early and the late window, each as its start and end in seconds, to the femtosecond."""
    starts = (delay_s, delay_s + SETTLE_S)
    return tuple((round(start, 15), round(start + WINDOW_S, 15)) for start in starts)


def figures(nodes):
    """The names the deck prints: each node's ringing in both windows and each window's count of steps. The
    counts have no underscore, so no node's figure can take their name."""
    return [f"{node.lower()}_{window}" for node in nodes for window in WINDOWS] + \
        [f"{window}points" for window in WINDOWS]


def _measures(nodes):
    lines = []
    for node in nodes:
        label = node.lower()
        lines += [f"let {label}_v = v({INSTANCE}.{label})",
                  f"let {label}_dv = {label}_v[1, last] - {label}_v[0, last - 1]"]
        for window in WINDOWS:
            name = f"{label}_{window}"
            lines += [f"let {name} = mean(abs({label}_dv) * {window}) * last - abs(mean({label}_dv * {window}) * last)",
                      f"let {name} = ({name} + abs({name})) / 2"]
        lines.append(f"print {label}_early {label}_late")
    return "\n".join(lines)


def deck(cells, libraries, vdd, nodes, amplitude_a=AMPLITUDE_A, rise_s=RISE_S, delay_s=DELAY_S):
    """The kick deck of the cells after the corner's library lines, and the names of the figures it prints."""
    if not BENCH.is_file():
        raise KickError(f"testbench {BENCH} does not exist")
    if not isinstance(cells, str) or not isinstance(libraries, str):
        raise KickError("the cells and the library lines must be given as text")
    vdd = _positive(vdd, "vdd")
    before, block, after = split_cells(cells)
    kicked = insert(block, nodes, amplitude_a, rise_s, delay_s)
    early, late = windows(delay_s)
    values = {"libraries": libraries.strip("\n"), "cells": "\n".join([before, kicked, after]).strip("\n"),
              "vdd": repr(vdd), "step": repr(STEP_S), "stop": repr(late[1]), "early_from": repr(early[0]),
              "early_to": repr(early[1]), "late_from": repr(late[0]), "late_to": repr(late[1]),
              "measures": _measures(nodes)}
    try:
        return spice.fill(BENCH.read_text(), values), figures(nodes)
    except spice.SpiceError as error:
        raise KickError(f"{BENCH.name}: {error}") from None


# the judgement

def decay(early, late, factor=FACTOR):
    """Whether the late ringing is at most the early one over factor. Ringing under FLOOR_V counts as none, so a
    node that rings in neither window holds and one whose ringing rises above the floor later fails."""
    early = float(parameters.number(early, "the early ringing", KickError))
    late = float(parameters.number(late, "the late ringing", KickError))
    factor = float(parameters.number(factor, "the decay factor", KickError))
    if early < 0 or late < 0:
        raise KickError(f"ringing cannot be negative, got {early!r} V early and {late!r} V late")
    if factor <= 1:
        raise KickError(f"the decay factor must be above 1, got {factor!r}")
    return late <= max(early / factor, FLOOR_V)


@dataclass(frozen=True)
class Ringing:
    """One node's ringing in volts, its travel in a window less its net change there; ratio is late over early,
    or None where the early ringing is under FLOOR_V."""
    name: str
    early: float
    late: float
    ratio: float | None
    holds: bool


def judge(values, nodes, factor=FACTOR):
    """Each node's ringing from the printed figures, judged by decay."""
    nodes = list(nodes)
    missing = [name for name in figures(nodes) if name not in values]
    if missing:
        raise KickError(f"the kick run printed no {', '.join(missing)}")

    # a window short of steps would hide ringing, so the fixed step is held to
    least = math.floor(WINDOW_S / STEP_S) - 2
    for window in WINDOWS:
        points = parameters.number(values[f"{window}points"], f"the {window} window's count of steps", KickError)
        if points < least:
            raise KickError(f"the {window} window holds {points:g} steps, fewer than the {least} of a "
                            f"{STEP_S * 1e12:g} ps step")

    found = []
    for node in nodes:
        early, late = values[f"{node.lower()}_early"], values[f"{node.lower()}_late"]
        holds = decay(early, late, factor)
        found.append(Ringing(node, float(early), float(late), late / early if early >= FLOOR_V else None, holds))
    return found


class Runner(spice.Runner):
    """ngspice runs of the kick, counted."""

    error = KickError


def measure(runner, cells, libraries, vdd, nodes, name="kick"):
    text, wanted = deck(cells, libraries, vdd, nodes)
    return judge(runner.run(text, wanted, name), nodes)


def table(found, note):
    """The nodes' ringing as a list-table under note, with the rule it is judged by."""
    found = list(found)
    if not found:
        raise KickError("no node to tabulate")
    columns = [("Node", lambda item: item.name),
               ("Early (mV)", lambda item: f"{item.early * 1e3:.4g}"),
               ("Late (mV)", lambda item: f"{item.late * 1e3:.4g}"),
               ("Late/early", lambda item: "no early ringing" if item.ratio is None else f"{item.ratio:.3g}"),
               ("Holds", lambda item: "yes" if item.holds else "no")]
    return list_table(note, columns, found) + (
        f"\nEach node is kicked by a {AMPLITUDE_A * 1e6:g} uA current step from VSS with a {RISE_S * 1e12:g} ps rise. "
        f"Its ringing is its travel in a {WINDOW_S * 1e9:g} ns window less its net change there, so a node that "
        f"only settles has none. The window starting {SETTLE_S * 1e9:g} ns after the step must hold at most "
        f"1/{FACTOR:g} of the one starting at the step, and ringing under {FLOOR_V * 1e6:g} uV counts as none.\n")
