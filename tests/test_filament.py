import math

import numpy as np
import pytest
from scipy.constants import c as light, epsilon_0, mu_0
from scipy.special import jv

from plumbguard import filament
from plumbguard.filament import FilamentError, Layer, Stack

UM = 1e-6
THICKNESS = 3 * UM
RHO = filament.topmetal2_resistivity()
OXIDE = 4.1


def ratio(width_um, frequency, turns=1, space_um=None, inner_um=None, **mesh):
    space = None if space_um is None else space_um * UM
    inner = None if inner_um is None else inner_um * UM
    return filament.resistance_ratio(width_um * UM, THICKNESS, RHO, frequency, turns, space, inner, **mesh)


def homogeneous(height_m):
    return Stack("homogeneous oxide", height_m, (), OXIDE)


# process numbers

def test_topmetal2_resistivity():
    assert filament.topmetal2_resistivity() == pytest.approx(3.3e-8)
    assert filament.topmetal2_resistivity(127.0) == pytest.approx(3.3e-8 * 1.38)


def test_sg13g2_stack_heights():
    stack = filament.SG13G2_TOPMETAL2
    tops = np.cumsum([layer.thickness_m for layer in stack.layers])
    assert stack.height_m == pytest.approx(11.23 * UM)
    assert tops[1] == pytest.approx(stack.height_m)
    assert tops[-1] == pytest.approx(stack.height_m + 3 * UM + 1.9 * UM)
    assert [layer.permittivity for layer in stack.layers] == [4.1, 4.1, 4.1, 4.1, 6.6]


# mean log distance

def test_square_self_distance():
    # Maxwell's value for a square of side a is 0.44705 a
    value = filament.log_gmd(0, 0, 2.0, 2.0, 0, 0, 2.0, 2.0)
    assert value == pytest.approx(math.log(0.44705 * 2.0), abs=1e-5)


def test_far_rectangles_use_centre_distance():
    value = filament.log_gmd(0, 0, 0.3, 0.1, 40.0, 30.0, 0.2, 0.5)
    assert value == pytest.approx(math.log(50.0), abs=1e-4)


def midpoint_log_distance(first, second, points):
    """Mean log distance between two rectangles (x, y, width, height) by midpoint sums."""
    grids = []
    for x, y, width, height in (first, second):
        steps = (np.arange(points) + 0.5) / points - 0.5
        grids.append((x + width * steps, y + height * steps))
    across = (grids[0][0][:, None] - grids[1][0][None, :]) ** 2
    up = (grids[0][1][:, None] - grids[1][1][None, :]) ** 2
    return 0.5 * np.log(across[:, None, :, None] + up[None, :, None, :]).mean()


@pytest.mark.parametrize("second", [(0.75, 0.3, 0.5, 0.5), (0.75, 0.0, 0.5, 0.1), (0.0, 0.3, 0.2, 0.5)])
def test_adjacent_rectangles_in_both_orders(second):
    first = (0.0, 0.0, 1.0, 0.1)
    forward = filament.log_gmd(*first, *second)
    backward = filament.log_gmd(*second, *first)
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward == pytest.approx(midpoint_log_distance(first, second, 60), abs=1e-4)


# resistance

@pytest.mark.parametrize("width_um, turns, space_um, inner_um", [
    (20, 1, None, None),
    (5, 2, 2.1, 60),
])
def test_dc_limit(width_um, turns, space_um, inner_um):
    assert ratio(width_um, 1e6, turns, space_um, inner_um) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("depths", [2.0, 5.0])
def test_round_wire_against_bessel(depths):
    frequency = 24e9
    depth = filament.skin_depth(RHO, frequency)
    radius = depths * depth
    wave = (1 - 1j) / depth
    internal = wave * RHO / (2 * math.pi * radius) * jv(0, wave * radius) / jv(1, wave * radius)
    exact = internal.real / (RHO / (math.pi * radius ** 2))
    assert filament.wire_ratio(radius, RHO, frequency, cells=20) == pytest.approx(exact, rel=0.02)


@pytest.mark.parametrize("width_um, turns, space_um, inner_um", [
    (20, 1, None, None),
    (2, 1, None, None),
    (5, 2, 2.1, 60),
])
def test_mesh_convergence(width_um, turns, space_um, inner_um):
    coarse = ratio(width_um, 24e9, turns, space_um, inner_um)
    fine = ratio(width_um, 24e9, turns, space_um, inner_um, width_cells=2 * filament.WIDTH_CELLS,
                 thickness_cells=2 * filament.THICKNESS_CELLS, surface_fraction=filament.SURFACE_FRACTION / 2)
    assert abs(fine / coarse - 1) < 0.01, f"default {coarse:.4f}, refined {fine:.4f}"


def test_parallel_strips_share_current_equally():
    depth = filament.skin_depth(RHO, 24e9)
    x, y, a, b, owner, _ = filament.strip_mesh(5 * UM, THICKNESS, [-6 * UM, 1 * UM], depth, 8, 6)
    current, _ = filament.solve_filaments(x, y, a, b, np.zeros_like(owner), [2.0], RHO, 24e9)
    shares = np.bincount(owner, weights=current.real) + 1j * np.bincount(owner, weights=current.imag)
    assert shares == pytest.approx([1.0, 1.0], abs=1e-9)


def test_two_strips_above_isolated():
    single = ratio(5, 24e9)
    pair = filament.section(5 * UM, THICKNESS, RHO, 24e9, 2, 2.1 * UM)
    assert pair.ratios[0] == pytest.approx(pair.ratios[1], rel=1e-12)
    assert pair.ratio > single * 1.02


@pytest.mark.parametrize("turns, space_um, inner_um", [(2, 2.1, 30), (3, 2.1, None), (1, None, None)])
def test_fold_matches_full_plane(turns, space_um, inner_um):
    space = None if space_um is None else space_um * UM
    inner = None if inner_um is None else inner_um * UM
    arguments = (5 * UM, THICKNESS, RHO, 24e9, turns, space, inner)
    folded = filament.section(*arguments, width_cells=6, thickness_cells=4, surface_fraction=0.5)
    full = filament.section(*arguments, width_cells=6, thickness_cells=4, surface_fraction=0.5, fold=False)
    assert folded.ratios == pytest.approx(full.ratios, rel=1e-9)


def test_ratio_grows_with_frequency():
    figures = [ratio(10, frequency, 1, None, 80) for frequency in (1e9, 6e9, 24e9, 50e9)]
    assert figures == sorted(figures)
    assert figures[0] > 1


@pytest.mark.parametrize("arguments, message", [
    ((0, THICKNESS, RHO, 24e9), "width_m must be above zero"),
    ((-2 * UM, THICKNESS, RHO, 24e9), "width_m must be above zero"),
    ((5 * UM, 0.0, RHO, 24e9), "thickness_m must be above zero"),
    ((5 * UM, THICKNESS, -RHO, 24e9), "resistivity_ohm_m must be above zero"),
    ((5 * UM, THICKNESS, RHO, 0), "frequency_hz must be above zero"),
    (("5u", THICKNESS, RHO, 24e9), "width_m must be a number"),
    ((None, THICKNESS, RHO, 24e9), "width_m must be a number"),
    ((True, THICKNESS, RHO, 24e9), "width_m must be a number"),
    ((math.nan, THICKNESS, RHO, 24e9), "width_m must be finite"),
    ((5 * UM, THICKNESS, RHO, math.inf), "frequency_hz must be finite"),
    ((5 * UM, THICKNESS, RHO, 24e9, 1, 2.1 * UM), "given for a single strip"),
    ((5 * UM, THICKNESS, RHO, 24e9, 2), "need space_m"),
    ((5 * UM, THICKNESS, RHO, 24e9, 2, 0.0), "space_m must be above zero"),
    ((5 * UM, THICKNESS, RHO, 24e9, 2.0, 2.1 * UM), "turns must be a whole number"),
    ((5 * UM, THICKNESS, RHO, 24e9, 0), "turns = 0 is outside"),
    ((5 * UM, THICKNESS, RHO, 24e9, 1, None, 0.0), "inner_m must be above zero"),
    ((5 * UM, THICKNESS, RHO, 24e9, 1, None, "80u"), "inner_m must be a number"),
])
def test_bad_resistance_input_fails(arguments, message):
    with pytest.raises(FilamentError, match=message):
        filament.resistance_ratio(*arguments)


def test_turns_at_and_past_the_limit():
    mesh = {"width_cells": 3, "thickness_cells": 3}
    filament.resistance_ratio(2 * UM, THICKNESS, RHO, 1e9, filament.MAX_TURNS, 2.1 * UM, **mesh)
    with pytest.raises(FilamentError, match="outside 1 to"):
        filament.resistance_ratio(2 * UM, THICKNESS, RHO, 1e9, filament.MAX_TURNS + 1, 2.1 * UM, **mesh)


@pytest.mark.parametrize("axis", ["width", "thickness"])
def test_growth_at_and_past_the_limit(axis):
    cells = filament.WIDTH_CELLS if axis == "width" else filament.THICKNESS_CELLS
    first = filament.SURFACE_FRACTION * filament.skin_depth(RHO, 24e9)
    growth = filament.MAX_GROWTH
    limit = 2 * first * (growth ** cells - 1) / (growth - 1)
    for scale, fails in ((0.999, False), (1.001, True)):
        width, thickness = (limit * scale, THICKNESS) if axis == "width" else (5 * UM, limit * scale)
        if fails:
            with pytest.raises(FilamentError, match=f"{axis} .* needs a cell growth above"):
                filament.resistance_ratio(width, thickness, RHO, 24e9)
        else:
            assert filament.resistance_ratio(width, thickness, RHO, 24e9) > 1


def test_filament_count_at_and_past_the_limit(monkeypatch):
    monkeypatch.setattr(filament, "MAX_FILAMENTS", 4 * 6 * 4)
    mesh = {"width_cells": 6, "surface_fraction": 0.5}
    filament.resistance_ratio(5 * UM, THICKNESS, RHO, 6e9, thickness_cells=4, **mesh)
    with pytest.raises(FilamentError, match="over the limit of 96"):
        filament.resistance_ratio(5 * UM, THICKNESS, RHO, 6e9, thickness_cells=5, **mesh)


def test_inconsistent_filaments_fail():
    with pytest.raises(FilamentError, match="quadrant"):
        filament.solve_filaments([-1.0], [1.0], [1.0], [1.0], [0], [1.0], RHO, 24e9, parity=1)
    with pytest.raises(FilamentError, match="at least one filament"):
        filament.solve_filaments([1.0], [1.0], [1.0], [1.0], [0], [1.0, 1.0], RHO, 24e9)


# capacitance

def test_wide_strip_approaches_parallel_plate():
    height = 1 * UM
    width = 50 * height
    parts = filament.capacitance_parts(width, 0.002 * height, stack=homogeneous(height))
    plate = OXIDE * epsilon_0 * width / height
    assert parts.under == pytest.approx(plate, rel=0.02)
    assert parts.under + parts.fringe == pytest.approx(parts.total, rel=1e-12)

    # Palmer's formula for the plate and its fringe, through the image in the ground plane
    palmer = plate * (1 + 2 * height / (math.pi * width) * (1 + math.log(math.pi * width / height)))
    assert parts.total == pytest.approx(palmer, rel=0.005)


@pytest.mark.parametrize("shape", [0.2, 1.0, 5.0])
def test_thin_strip_against_hammerstad(shape):
    height = 1 * UM
    impedance_free = math.sqrt(mu_0 / epsilon_0)
    if shape <= 1:
        impedance = impedance_free / (2 * math.pi) * math.log(8 / shape + shape / 4)
    else:
        impedance = impedance_free / (shape + 1.393 + 0.667 * math.log(shape + 1.444))
    # a homogeneous medium scales the air line's capacitance by its permittivity
    expected = OXIDE / (light * impedance)
    solved = filament.capacitance_per_length(shape * height, 0.002 * height, stack=homogeneous(height))
    assert solved == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("width_um, turns, space_um", [(5, 1, None), (20, 3, 2.1)])
def test_walls_far_enough(width_um, turns, space_um):
    space = None if space_um is None else space_um * UM
    arguments = (width_um * UM, THICKNESS, turns, space)
    grounded = filament.capacitance_per_length(*arguments)
    open_walls = filament.capacitance_per_length(*arguments, walls="open")
    doubled = filament.capacitance_per_length(*arguments, margin=2 * filament.MARGIN)
    assert open_walls < doubled < grounded
    assert grounded / open_walls - 1 < 0.002
    assert abs(doubled / grounded - 1) < 0.002


@pytest.mark.parametrize("width_um, turns, space_um, stack", [
    (2, 1, None, filament.SG13G2_TOPMETAL2),
    (8, 3, 2.1, filament.SG13G2_TOPMETAL2),
    (5, 1, None, homogeneous(0.5 * UM)),
])
def test_capacitance_mesh_convergence(width_um, turns, space_um, stack):
    space = None if space_um is None else space_um * UM
    coarse = filament.capacitance_per_length(width_um * UM, THICKNESS, turns, space, stack)
    fine = filament.capacitance_per_length(width_um * UM, THICKNESS, turns, space, stack,
                                           edge_cells=2 * filament.EDGE_CELLS,
                                           growth=1 + (filament.GRID_GROWTH - 1) / 2)
    assert abs(fine / coarse - 1) < 0.005, f"default {coarse * 1e12:.2f}, refined {fine * 1e12:.2f} aF/um"


def test_band_shields_its_strips():
    single = filament.capacitance_per_length(5 * UM, THICKNESS)
    band = filament.capacitance_per_length(5 * UM, THICKNESS, 2, 2.1 * UM)
    assert single < band < 2 * single


def test_nitride_raises_capacitance():
    stack = filament.SG13G2_TOPMETAL2
    oxide = Stack("all oxide", stack.height_m, tuple(Layer(layer.name, layer.thickness_m, OXIDE)
                                                     for layer in stack.layers))
    with_nitride = filament.capacitance_per_length(5 * UM, THICKNESS)
    assert with_nitride > filament.capacitance_per_length(5 * UM, THICKNESS, stack=oxide)


BAD_LAYER = Stack("bad", 11 * UM, (Layer("low", 1 * UM, 0.99),))


@pytest.mark.parametrize("arguments, options, message", [
    ((0, THICKNESS), {}, "width_m must be above zero"),
    ((5 * UM, -THICKNESS), {}, "thickness_m must be above zero"),
    (("5", THICKNESS), {}, "width_m must be a number"),
    ((5 * UM, THICKNESS, 1, 2.1 * UM), {}, "given for a single strip"),
    ((5 * UM, THICKNESS, 3), {}, "need space_m"),
    ((5 * UM, THICKNESS, filament.MAX_TURNS + 1, 2.1 * UM), {}, "outside 1 to"),
    ((5 * UM, THICKNESS, 1, None, "sg13g2"), {}, "stack must be a filament.Stack"),
    ((5 * UM, THICKNESS, 1, None, BAD_LAYER), {}, "permittivity 0.99 is below 1"),
    ((5 * UM, THICKNESS, 1, None, Stack("no height", 0.0, ())), {}, "height_m must be above zero"),
    ((5 * UM, THICKNESS, 1, None, Stack("air", 1 * UM, (), 0.5)), {}, "cover permittivity 0.5"),
    ((5 * UM, THICKNESS), {"margin": 4.99}, "below 5.0 heights"),
    ((5 * UM, THICKNESS), {"growth": 1.0}, "growth = 1.0 is outside"),
    ((5 * UM, THICKNESS), {"growth": 1.31}, "growth = 1.31 is outside"),
    ((5 * UM, THICKNESS), {"edge_cells": 1}, "edge_cells = 1 is outside"),
    ((5 * UM, THICKNESS), {"walls": "floating"}, "walls must be one of"),
])
def test_bad_capacitance_input_fails(arguments, options, message):
    with pytest.raises(FilamentError, match=message):
        filament.capacitance_per_length(*arguments, **options)


def test_capacitance_limits_pass_at_the_edge():
    edge = Stack("edge", 11 * UM, (Layer("unit", 1 * UM, 1.0),))
    assert filament.capacitance_per_length(5 * UM, THICKNESS, stack=edge, margin=5.0,
                                           growth=filament.MAX_GRID_GROWTH, edge_cells=2) > 0
    assert filament.capacitance_per_length(2 * UM, THICKNESS, filament.MAX_TURNS, 2.1 * UM) > 0


def test_grid_line_count_at_and_past_the_limit(monkeypatch):
    monkeypatch.setattr(filament, "MAX_LINES", 10 ** 6)
    lines = filament._lines(100.0, [40.0, 60.0], [0.0], 0.5, 1.2)
    monkeypatch.setattr(filament, "MAX_LINES", len(lines))
    assert len(filament._lines(100.0, [40.0, 60.0], [0.0], 0.5, 1.2)) == len(lines)
    monkeypatch.setattr(filament, "MAX_LINES", len(lines) - 1)
    with pytest.raises(FilamentError, match="more than"):
        filament._lines(100.0, [40.0, 60.0], [0.0], 0.5, 1.2)
