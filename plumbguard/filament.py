import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, sparse
from scipy.optimize import brentq
from scipy.sparse.linalg import spsolve

from .spiral import (EPS0, FIELD_OXIDE_UM, MU0, NOMINAL_C, OXIDE_PERMITTIVITY, TOPMETAL2_HEIGHT_UM,
                     TOPMETAL2_SHEET_OHM, TOPMETAL2_TC1, TOPMETAL2_THICKNESS_UM)

# nitride of the passivation, and the passivation's thicknesses (TPASS1, TPASS2), SG13G2 Process
# Specification Rev. 1.2, sections 1.1 and 2.16
NITRIDE_PERMITTIVITY = 6.6
PASSIVATION_OXIDE_M = 1500e-9
PASSIVATION_NITRIDE_M = 400e-9

# resistance mesh
MAX_TURNS = 8
WIDTH_CELLS = 16
THICKNESS_CELLS = 10
SURFACE_FRACTION = 0.2
MAX_GROWTH = 1.3
MAX_FILAMENTS = 12000
NEAR_PAIR = 2.0

# capacitance mesh
EDGE_CELLS = 32
GRID_GROWTH = 1.1
MAX_GRID_GROWTH = 1.3
MARGIN = 20.0
MIN_MARGIN = 5.0
MAX_LINES = 600
WALLS = ("ground", "open")


class FilamentError(Exception):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FilamentError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise FilamentError(f"{name} must be finite, got {value!r}")
    return float(value)


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise FilamentError(f"{name} must be above zero, got {value!r}")
    return value


def _whole(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise FilamentError(f"{name} must be a whole number, got {value!r}")
    if not low <= value <= high:
        raise FilamentError(f"{name} = {value} is outside {low} to {high}")
    return value


def _band(turns, space_m):
    turns = _whole(turns, "turns", 1, MAX_TURNS)
    if turns == 1:
        if space_m is not None:
            raise FilamentError(f"space_m = {space_m!r} is given for a single strip: "
                                "give turns above 1 or leave space_m out")
        return turns, 0.0
    if space_m is None:
        raise FilamentError(f"{turns} turns need space_m, the edge spacing between strips")
    return turns, _positive(space_m, "space_m")


def topmetal2_resistivity(temperature_c=NOMINAL_C):
    """TopMetal2 resistivity in ohm m from RSTM2, TTM2 and TC1RSTM2."""
    temperature_c = _number(temperature_c, "temperature_c")
    scale = 1 + TOPMETAL2_TC1 * (temperature_c - NOMINAL_C)
    if scale <= 0:
        raise FilamentError(f"temperature_c = {temperature_c} is below the range of the linear coefficient")
    return TOPMETAL2_SHEET_OHM * TOPMETAL2_THICKNESS_UM * 1e-6 * scale


def skin_depth(resistivity_ohm_m, frequency_hz):
    return math.sqrt(resistivity_ohm_m / (math.pi * frequency_hz * MU0))


# exact mean log distance

def _antiderivative(u, v):
    u = np.abs(u)
    v = np.abs(v)
    square = u * u + v * v
    safe = np.where(square > 0, square, 1.0)
    log = np.where(square > 0, np.log(safe), 0.0)
    angle_u = np.where(u > 0, np.arctan2(v, u), math.pi / 2)
    angle_v = np.where(v > 0, np.arctan2(u, v), math.pi / 2)
    return ((u ** 3 * v * angle_u + u * v ** 3 * angle_v) / 6 - 25 / 48 * u * u * v * v
            - (u ** 4 - 6 * u * u * v * v + v ** 4) / 48 * log)


def log_gmd(x1, y1, a1, b1, x2, y2, a2, b2):
    """Log of the geometric mean distance between two rectangles (centres, widths a, heights b)."""
    x1, y1, a1, b1, x2, y2, a2, b2 = np.broadcast_arrays(*map(np.asarray, (x1, y1, a1, b1, x2, y2, a2, b2)))

    # unit scale keeps the quartic terms from cancelling
    scale = np.maximum.reduce([a1, b1, a2, b2])
    a1, b1, a2, b2 = a1 / scale, b1 / scale, a2 / scale, b2 / scale
    dx = (x1 - x2) / scale
    dy = (y1 - y2) / scale

    corners = ((1, -1, 1), (-1, -1, -1), (1, 1, -1), (-1, 1, 1))
    total = np.zeros(dx.shape)
    for side_x1, side_x2, weight_x in corners:
        u = dx + (side_x1 * a1 - side_x2 * a2) / 2
        for side_y1, side_y2, weight_y in corners:
            v = dy + (side_y1 * b1 - side_y2 * b2) / 2
            total += weight_x * weight_y * _antiderivative(u, v)
    return total / (a1 * b1 * a2 * b2) + np.log(scale)


def solve_filaments(x, y, a, b, owner, currents, resistivity, frequency, parity=None):
    """Filament currents and the loss in W/m of each conductor named in owner.

    With parity given, the filaments lie in the quadrant x > 0, y > 0 and each one also stands for its
    mirror images, through y = 0 with the same current and through x = 0 with the current times parity.
    The currents are then the quadrant's shares.
    """
    x, y, a, b = (np.asarray(values, dtype=float) for values in (x, y, a, b))
    owner = np.asarray(owner, dtype=int)
    currents = np.asarray(currents, dtype=complex)
    count = len(x)
    if parity is None:
        images = ((1, 1, 1.0),)
    elif parity in (1, -1):
        if np.any(x - a / 2 < -1e-9 * a) or np.any(y - b / 2 < -1e-9 * b):
            raise FilamentError("folded filaments must lie in the quadrant x > 0, y > 0")
        images = ((1, 1, 1.0), (-1, 1, parity), (1, -1, 1.0), (-1, -1, parity))
    else:
        raise FilamentError(f"parity must be 1, -1 or None, got {parity!r}")
    if owner.min() < 0 or owner.max() >= len(currents) or 0 in np.bincount(owner, minlength=len(currents)):
        raise FilamentError("every conductor needs at least one filament and a current")

    # mean log distances
    diagonal = np.hypot(a, b)
    reach = (NEAR_PAIR * (diagonal[:, None] + diagonal[None, :]) / 2) ** 2
    spread = a * a - b * b
    spread = (spread[:, None] + spread[None, :]) / 24
    log = np.zeros((count, count))
    for mirror_x, mirror_y, sign in images:
        across = (x[:, None] - mirror_x * x[None, :]) ** 2
        up = (y[:, None] - mirror_y * y[None, :]) ** 2
        square = across + up
        near = square < reach
        square[near] = 1.0

        # far pairs: centre distance and shape term
        across -= up
        across *= spread
        across /= square
        across /= square
        np.log(square, out=square)
        square *= 0.5
        square -= across

        # near pairs: exact
        rows, columns = np.nonzero(near)
        square[rows, columns] = log_gmd(x[rows], y[rows], a[rows], b[rows], mirror_x * x[columns],
                                        mirror_y * y[columns], a[columns], b[columns])
        log += sign * square

    # one voltage per conductor
    # The 2D log leaves an additive constant per metre. It shifts every voltage by the same
    # reactance, so currents and loss do not depend on it even when the net current is not zero.
    resistance = resistivity / (a * b)
    impedance = -1j * frequency * MU0 * log
    impedance[np.diag_indices(count)] += resistance
    incidence = np.zeros((count, len(currents)))
    incidence[np.arange(count), owner] = 1.0
    admittance = linalg.solve(impedance, incidence, assume_a="sym", check_finite=False)
    voltage = np.linalg.solve(incidence.T @ admittance, currents)
    current = admittance @ voltage

    loss = resistance * np.abs(current) ** 2
    balance = np.real(np.vdot(currents, voltage))
    if not np.all(np.isfinite(current)) or abs(balance - loss.sum()) > 1e-6 * loss.sum():
        raise FilamentError(f"filament solve is inconsistent: terminal power {balance:.6e}, "
                            f"filament loss {loss.sum():.6e} W/m")
    return current, np.bincount(owner, weights=loss, minlength=len(currents))


# strips and their filaments

def _edges(length, first, cells, name):
    """Cell edges across length, 2 x cells of them, graded from first at both faces."""
    half = length / 2

    def reach(ratio):
        return first * (ratio ** cells - 1) / (ratio - 1) - half

    if first * cells >= half:
        sizes = np.full(cells, half / cells)
        growth = 1.0
    elif reach(MAX_GROWTH) < 0:
        raise FilamentError(f"{name} {length * 1e6:.4g} um needs a cell growth above {MAX_GROWTH} with "
                            f"{cells} cells from the face to the middle: raise {name}_cells")
    else:
        growth = brentq(reach, 1 + 1e-12, MAX_GROWTH)
        sizes = first * growth ** np.arange(cells)
        sizes *= half / sizes.sum()
    steps = np.concatenate([sizes, sizes[::-1]])
    return np.concatenate([[0.0], np.cumsum(steps)]), growth


def strip_mesh(width, thickness, lefts, depth, width_cells=WIDTH_CELLS, thickness_cells=THICKNESS_CELLS,
               surface_fraction=SURFACE_FRACTION):
    """Filaments of strips with the given left edges, centred on y = 0, graded toward every face."""
    x_edges, x_growth = _edges(width, surface_fraction * depth, width_cells, "width")
    y_edges, y_growth = _edges(thickness, surface_fraction * depth, thickness_cells, "thickness")
    centres_x = (x_edges[:-1] + x_edges[1:]) / 2
    centres_y = (y_edges[:-1] + y_edges[1:]) / 2 - thickness / 2
    grid_x, grid_y = np.meshgrid(centres_x, centres_y, indexing="ij")
    size_x, size_y = np.meshgrid(np.diff(x_edges), np.diff(y_edges), indexing="ij")
    count = grid_x.size
    x = np.concatenate([left + grid_x.ravel() for left in lefts])
    y = np.tile(grid_y.ravel(), len(lefts))
    a = np.tile(size_x.ravel(), len(lefts))
    b = np.tile(size_y.ravel(), len(lefts))
    owner = np.repeat(np.arange(len(lefts)), count)
    return x, y, a, b, owner, (x_growth, y_growth)


@dataclass(frozen=True)
class Resistance:
    ratio: float
    ratios: tuple
    skin_depth_m: float
    filaments: int
    growth: tuple


def _strips(width, turns, space, inner):
    """Left edges and currents of every strip, left to right, symmetric about x = 0."""
    pitch = width + space
    if inner is None:
        left = [k * pitch - (turns * pitch - space) / 2 for k in range(turns)]
        return left, [1.0] * turns, 1
    right = [inner / 2 + k * pitch for k in range(turns)]
    left = [-x - width for x in reversed(right)]
    return left + right, [-1.0] * turns + [1.0] * turns, -1


def section(width_m, thickness_m, resistivity_ohm_m, frequency_hz, turns=1, space_m=None, inner_m=None,
            width_cells=WIDTH_CELLS, thickness_cells=THICKNESS_CELLS, surface_fraction=SURFACE_FRACTION,
            fold=True):
    """Quasi-static filament solve of a strip, a band of strips or a whole cut through a spiral.

    Every strip carries the same current, in one direction for a band and in opposite directions
    on the two sides of a cut, whose innermost edges are inner_m apart. The substrate is not part
    of this solve, so the loss is the metal's own.
    """
    width = _positive(width_m, "width_m")
    thickness = _positive(thickness_m, "thickness_m")
    resistivity = _positive(resistivity_ohm_m, "resistivity_ohm_m")
    frequency = _positive(frequency_hz, "frequency_hz")
    turns, space = _band(turns, space_m)
    inner = None if inner_m is None else _positive(inner_m, "inner_m")
    width_cells = _whole(width_cells, "width_cells", 2, 200)
    thickness_cells = _whole(thickness_cells, "thickness_cells", 2, 200)
    surface_fraction = _positive(surface_fraction, "surface_fraction")
    if not isinstance(fold, bool):
        raise FilamentError(f"fold must be True or False, got {fold!r}")

    lefts, currents, parity = _strips(width, turns, space, inner)
    total = len(lefts) * 4 * width_cells * thickness_cells
    if total > MAX_FILAMENTS:
        raise FilamentError(f"{total} filaments are over the limit of {MAX_FILAMENTS}: use fewer cells")
    depth = skin_depth(resistivity, frequency)
    x, y, a, b, owner, growth = strip_mesh(width, thickness, lefts, depth, width_cells, thickness_cells,
                                           surface_fraction)

    # quadrant and its shares
    if fold:
        kept = (x > 0) & (y > 0)
        strips = sorted(set(owner[kept]))
        shares = [currents[k] * (0.25 if lefts[k] < 0 else 0.5) for k in strips]
        copies = [4 if lefts[k] < 0 else 2 for k in strips]
        index = np.searchsorted(strips, owner[kept])
        _, loss = solve_filaments(x[kept], y[kept], a[kept], b[kept], index, shares, resistivity,
                                  frequency, parity)
    else:
        strips = list(range(len(lefts)))
        copies = [1] * len(lefts)
        _, loss = solve_filaments(x, y, a, b, owner, currents, resistivity, frequency)

    # loss against dc, strip by strip
    dc = resistivity / (width * thickness)
    solved = {k: float(copy * value / (currents[k] ** 2 * dc))
              for k, copy, value in zip(strips, copies, loss)}
    count = len(lefts)
    ratios = tuple(solved[k] if k in solved else solved[count - 1 - k] for k in range(count))
    weights = np.array(currents) ** 2
    ratio = float(np.dot(weights, ratios) / weights.sum())
    if ratio < 1 - 1e-9:
        raise FilamentError(f"filament solve gave R_ac/R_dc = {ratio:.6f}, below the dc value of 1")
    return Resistance(ratio, ratios, depth, total, growth)


def resistance_ratio(width_m, thickness_m, resistivity_ohm_m, frequency_hz, turns=1, space_m=None,
                     inner_m=None, **mesh):
    """R_ac/R_dc of TopMetal-like strips, weighted by current squared over every strip."""
    return section(width_m, thickness_m, resistivity_ohm_m, frequency_hz, turns, space_m, inner_m,
                   **mesh).ratio


def wire_ratio(radius_m, resistivity_ohm_m, frequency_hz, cells=20):
    """R_ac/R_dc of a round wire built from square filaments whose centres lie in the circle."""
    radius = _positive(radius_m, "radius_m")
    resistivity = _positive(resistivity_ohm_m, "resistivity_ohm_m")
    frequency = _positive(frequency_hz, "frequency_hz")
    cells = _whole(cells, "cells", 2, 40)
    side = radius / cells
    grid_x, grid_y = np.meshgrid((np.arange(cells) + 0.5) * side, (np.arange(cells) + 0.5) * side)
    inside = np.hypot(grid_x, grid_y) < radius
    x = grid_x[inside]
    y = grid_y[inside]
    a = np.full(x.size, side)
    owner = np.zeros(x.size, dtype=int)
    _, loss = solve_filaments(x, y, a, a, owner, [0.25], resistivity, frequency, parity=1)
    dc = resistivity / (4 * x.size * side * side)
    return float(4 * loss[0] / dc)


# dielectric stack

@dataclass(frozen=True)
class Layer:
    name: str
    thickness_m: float
    permittivity: float


@dataclass(frozen=True)
class Stack:
    """Planar dielectric layers from the ground plane upward, with the metal bottom at height_m."""
    name: str
    height_m: float
    layers: tuple
    cover: float = 1.0


# the 50 nm nitride in ILD0 is counted as oxide, and the passivation is taken as flat at its
# height over the metal
SG13G2_TOPMETAL2 = Stack(
    name="SG13G2 TopMetal2 over field oxide",
    height_m=TOPMETAL2_HEIGHT_UM * 1e-6,
    layers=(
        Layer("field oxide (TSTI)", FIELD_OXIDE_UM * 1e-6, OXIDE_PERMITTIVITY),
        Layer("oxide from Activ to TopMetal2", (TOPMETAL2_HEIGHT_UM - FIELD_OXIDE_UM) * 1e-6, OXIDE_PERMITTIVITY),
        Layer("oxide between TopMetal2 lines", TOPMETAL2_THICKNESS_UM * 1e-6, OXIDE_PERMITTIVITY),
        Layer("passivation oxide (TPASS1)", PASSIVATION_OXIDE_M, OXIDE_PERMITTIVITY),
        Layer("passivation nitride (TPASS2)", PASSIVATION_NITRIDE_M, NITRIDE_PERMITTIVITY),
    ),
)


def _check_stack(stack):
    if not isinstance(stack, Stack):
        raise FilamentError(f"stack must be a filament.Stack, got {stack!r}")
    _positive(stack.height_m, f"{stack.name}: height_m")
    permittivity = _number(stack.cover, f"{stack.name}: cover")
    if permittivity < 1:
        raise FilamentError(f"{stack.name}: cover permittivity {permittivity} is below 1")
    for layer in stack.layers:
        if not isinstance(layer, Layer):
            raise FilamentError(f"{stack.name}: layers must be filament.Layer, got {layer!r}")
        _positive(layer.thickness_m, f"{layer.name}: thickness_m")
        if _number(layer.permittivity, f"{layer.name}: permittivity") < 1:
            raise FilamentError(f"{layer.name}: permittivity {layer.permittivity} is below 1")


@dataclass(frozen=True)
class Capacitance:
    total: float
    under: float
    fringe: float
    nodes: int


def _lines(stop, fine_points, forced, fine, growth):
    """Grid lines from 0 to stop, sized fine at fine_points and growing by growth away from them."""
    points = np.asarray(sorted(fine_points))
    required = []
    for value in sorted({*fine_points, *forced, stop}):
        if not required or value - required[-1] > 1e-9 * stop:
            required.append(value)
    lines = [0.0]
    position = 0.0
    for target in required:
        while position < target:
            size = fine + (growth - 1) * np.min(np.abs(points - position))
            size = fine + (growth - 1) * np.min(np.abs(points - (position + size / 2)))
            position = target if position + 1.3 * size >= target else position + size
            lines.append(position)
            if len(lines) > MAX_LINES:
                raise FilamentError(f"capacitance grid needs more than {MAX_LINES} lines on one axis: "
                                    "use fewer edge cells")
    return np.array(lines)


def _index(lines, value):
    index = int(np.argmin(np.abs(lines - value)))
    if abs(lines[index] - value) > 1e-9 * max(abs(value), lines[-1]):
        raise FilamentError(f"grid has no line at {value * 1e6:.4f} um")
    return index


def capacitance_parts(width_m, thickness_m, turns=1, space_m=None, stack=SG13G2_TOPMETAL2,
                      edge_cells=EDGE_CELLS, growth=GRID_GROWTH, margin=MARGIN, walls="ground"):
    """Capacitance per metre of a band of strips at one potential over the ground plane.

    The under part is the flux from the strips' bottom faces, the fringe part all the rest.
    """
    width = _positive(width_m, "width_m")
    thickness = _positive(thickness_m, "thickness_m")
    turns, space = _band(turns, space_m)
    _check_stack(stack)
    edge_cells = _whole(edge_cells, "edge_cells", 2, 100)
    growth = _positive(growth, "growth")
    if not 1 < growth <= MAX_GRID_GROWTH:
        raise FilamentError(f"growth = {growth} is outside the range above 1 to {MAX_GRID_GROWTH}")
    margin = _positive(margin, "margin")
    if margin < MIN_MARGIN:
        raise FilamentError(f"margin = {margin} is below {MIN_MARGIN} heights, too close for the walls")
    if walls not in WALLS:
        raise FilamentError(f"walls must be one of {', '.join(WALLS)}, got {walls!r}")

    # strips right of the fold
    bottom = stack.height_m
    top = bottom + thickness
    pitch = width + space
    lefts = [k * pitch - (turns * pitch - space) / 2 for k in range(turns)]
    spans = [(max(left, 0.0), left + width) for left in lefts if left + width > 0]
    sizes = [width, thickness, bottom] + ([space] if turns > 1 else [])
    fine = min(sizes) / edge_cells

    # grid
    interfaces = np.cumsum([layer.thickness_m for layer in stack.layers]).tolist()
    reach = margin * max(top, turns * pitch - space)
    x_points = [edge for span in spans for edge in span if edge > 0]
    x_lines = _lines(spans[-1][1] + reach, x_points, [0.0], fine, growth)
    y_lines = _lines(max([top, *interfaces]) + reach, [bottom, top], interfaces, fine, growth)
    nx, ny = len(x_lines), len(y_lines)

    # cell permittivity
    centres = (y_lines[:-1] + y_lines[1:]) / 2
    tops = np.array(interfaces + [math.inf])
    values = np.array([layer.permittivity for layer in stack.layers] + [stack.cover])
    column = values[np.searchsorted(tops, centres, side="right")]
    hx = np.diff(x_lines)
    hy = np.diff(y_lines)
    permittivity = np.broadcast_to(column, (nx - 1, ny - 1))

    # edge conductances
    weighted_y = permittivity * hy[None, :]
    across_x = np.zeros((nx - 1, ny))
    across_x[:, :-1] += weighted_y
    across_x[:, 1:] += weighted_y
    across_x /= 2 * hx[:, None]
    weighted_x = permittivity * hx[:, None]
    across_y = np.zeros((nx, ny - 1))
    across_y[:-1, :] += weighted_x
    across_y[1:, :] += weighted_x
    across_y /= 2 * hy[None, :]
    node = np.arange(nx * ny).reshape(nx, ny)
    first = np.concatenate([node[:-1, :].ravel(), node[:, :-1].ravel()])
    second = np.concatenate([node[1:, :].ravel(), node[:, 1:].ravel()])
    conductance = np.concatenate([across_x.ravel(), across_y.ravel()])
    vertical = np.concatenate([np.zeros(across_x.size, bool), np.ones(across_y.size, bool)])

    # fixed nodes
    potential = np.zeros((nx, ny))
    fixed = np.zeros((nx, ny), bool)
    conductor = np.zeros((nx, ny), bool)
    j_bottom = _index(y_lines, bottom)
    j_top = _index(y_lines, top)
    for left, right in spans:
        i_left = _index(x_lines, left)
        i_right = _index(x_lines, right)
        conductor[i_left:i_right + 1, j_bottom:j_top + 1] = True
    fixed[:, 0] = True
    if walls == "ground":
        fixed[-1, :] = True
        fixed[:, -1] = True
    fixed |= conductor
    potential[conductor] = 1.0
    fixed = fixed.ravel()
    potential = potential.ravel()

    # solve
    size = nx * ny
    matrix = sparse.coo_matrix(
        (np.concatenate([conductance, conductance, -conductance, -conductance]),
         (np.concatenate([first, second, first, second]), np.concatenate([first, second, second, first]))),
        shape=(size, size)).tocsr()
    free = ~fixed
    solution = spsolve(matrix[free][:, free].tocsc(), -matrix[free][:, fixed] @ potential[fixed])
    if not np.all(np.isfinite(solution)):
        raise FilamentError("capacitance solve returned non-finite potentials")
    potential[free] = solution

    # charges
    flow = conductance * (potential[first] - potential[second])
    on_conductor = conductor.ravel()
    leaving = on_conductor[first] & ~on_conductor[second]
    entering = on_conductor[second] & ~on_conductor[first]
    charge = flow[leaving].sum() - flow[entering].sum()
    below = entering & vertical & (second % ny == j_bottom)
    under = -flow[below].sum()
    grounded = (fixed & ~on_conductor)
    received = flow[grounded[second]].sum() - flow[grounded[first]].sum()
    if charge <= 0 or abs(received - charge) > 1e-6 * charge:
        raise FilamentError(f"capacitance solve does not balance: {charge:.6e} on the strips, "
                            f"{received:.6e} on ground")
    return Capacitance(2 * EPS0 * charge, 2 * EPS0 * under, 2 * EPS0 * (charge - under), size)


def capacitance_per_length(width_m, thickness_m, turns=1, space_m=None, stack=SG13G2_TOPMETAL2, **mesh):
    """Capacitance in F/m of a band of strips at one potential over the ground plane."""
    return capacitance_parts(width_m, thickness_m, turns, space_m, stack, **mesh).total
