import math
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from scipy.special import jv

from misses import listed, of
from plumbguard import cli, filament, greenhouse, pcell, spiral, spiral_table
from plumbguard.kit import KitError
from plumbguard.spiral import SpiralError

TIMEOUT_S = 120
AGREEMENT = 0.01
HERE_ID = "tests/test_spiral.py::"

# three geometries of one, two and three turns, each above the PCell's smallest d
GEOMETRIES = [(10.0, 2.1, 80.0, 1), (5.0, 2.1, 60.0, 2), (8.0, 2.1, 130.0, 3)]


def case_id(shape):
    w, s, d, turns = shape
    return f"w{w:g}_s{s:g}_d{d:g}_n{turns}"


def case(test, shape):
    return listed(f"{HERE_ID}{test}", shape, case_id(shape))


def relative(a, b):
    return abs(a - b) / abs(b)


def worst_disagreement(python, simulated):
    """Largest relative difference of Y11 and Y21 over the bench's frequencies."""
    worst = 0.0
    for frequency, (y11, y21) in simulated.items():
        if frequency not in python:
            raise SpiralError(f"no Python admittance at {frequency:g} Hz")
        ours = python[frequency]
        worst = max(worst, relative(ours[0], y11), relative(ours[1], y21))
    return worst


def python_admittance(model, temp_c, branch=True):
    frequencies = list(spiral.BENCH_FREQUENCIES.values())
    y = model.admittance(frequencies, temp_c, branch)
    return {frequency: (y[index, 0, 0], y[index, 1, 0]) for index, frequency in enumerate(frequencies)}


# geometry and the PCell's limits

def test_default_spiral_is_legal():
    shape = spiral.geometry(2.0, 2.1, 15.48, 1)
    assert shape.outer == pytest.approx(19.48)


@pytest.mark.parametrize("turns", [1, 2, 3, 4])
def test_d_just_below_the_minimum_fails(turns):
    least = spiral.minimum_d(5.0, 2.1, turns)
    just_in = math.ceil(round(least / 0.01, 6)) * 0.01
    spiral.geometry(5.0, 2.1, round(just_in, 2), turns)
    with pytest.raises(SpiralError, match="below the PCell's minimum"):
        spiral.geometry(5.0, 2.1, round(just_in - 0.01, 2), turns)


@pytest.mark.parametrize("turns", [0, -1, spiral.MAX_TURNS + 1])
def test_turns_outside_range_fail(turns):
    with pytest.raises(SpiralError, match="outside 1 to"):
        spiral.geometry(5.0, 2.1, 200.0, turns)


def test_width_limits():
    spiral.geometry(2.0, 2.1, 20.0, 1)
    with pytest.raises(SpiralError, match="below the PCell's minimum of 2 um"):
        spiral.geometry(1.99, 2.1, 20.0, 1)
    spiral.geometry(30.0, 2.1, 160.0, 1)
    with pytest.raises(SpiralError, match="needs slits"):
        spiral.geometry(30.01, 2.1, 160.0, 1)


def test_space_below_minimum_fails():
    with pytest.raises(SpiralError, match="below the PCell's minimum of 2.1 um"):
        spiral.geometry(5.0, 2.095, 60.0, 1)


@pytest.mark.parametrize("w, s, d", [(5.005, 2.1, 60.0), (5.0, 2.1025, 60.0), (5.0, 2.1, 60.005)])
def test_off_grid_fails(w, s, d):
    with pytest.raises(SpiralError, match="off the PCell's"):
        spiral.geometry(w, s, d, 1)


@pytest.mark.parametrize("w, s, d, turns", [("5u", 2.1, 60.0, 1), (5.0, float("nan"), 60.0, 1),
                                            (5.0, 2.1, True, 1), (5.0, 2.1, 60.0, 1.0), (5.0, 2.1, None, 1)])
def test_garbled_parameter_fails(w, s, d, turns):
    with pytest.raises(SpiralError, match="must be a"):
        spiral.geometry(w, s, d, turns)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        spiral.model(5.0, 2.1, 60.0, 1, kit="nokit")


def test_minimum_d_is_the_pcells():
    pcell._library()
    from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD
    for turns in (1, 2, 3, 4):
        for w in (2.0, 3.5, 8.0, 14.0, 30.0):
            for s in (2.1, 3.0, 5.25):
                assert spiral.minimum_d(w, s, turns) == pytest.approx(inductor_minD(w, s, turns, 0.01), abs=1e-9)


@pytest.mark.parametrize("w, s, d, turns", [(2.0, 2.1, 15.48, 1), (5.0, 2.1, 60.0, 2), (6.0, 2.5, 150.0, 3)])
def test_geometry_is_the_drawn_one(tmp_path, w, s, d, turns):
    shape = spiral.geometry(w, s, d, turns)
    path = pcell.write_spiral(tmp_path / "spiral.gds", w, s, d, turns)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("inductor2")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(134, 0))).bbox()
    marker = db.Region(cell.begin_shapes_rec(layout.layer(27, 0))).bbox()
    lead_metal = (134, 2) if turns == 1 else (126, 2)
    pins = sorted(polygon.bbox().center().x for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*lead_metal))).each())
    dbu = layout.dbu
    assert metal.width() * dbu == pytest.approx(shape.outer, abs=0.02)
    assert marker.width() * dbu == pytest.approx(shape.marker, abs=0.05)
    assert (pins[-1] - pins[0]) * dbu == pytest.approx(shape.lead_spacing_um, abs=0.02)


# the subcircuit against the Python model

def test_spice_constants_are_the_pythons():
    text = spiral.MODEL_PATH.read_text()
    constants = dict(re.findall(r"\b(\w+)=([-+0-9.e]+)(?=\s|$)", "\n".join(
        line for line in text.splitlines() if line.startswith(".param"))))
    expected = {
        "sheet2": spiral.TOPMETAL2_SHEET_OHM, "sheet1": spiral.TOPMETAL1_SHEET_OHM,
        "tc2": spiral.TOPMETAL2_TC1, "tc1v": spiral.TOPMETAL1_TC1, "via2": spiral.TOPVIA2_OHM,
        "thick2": spiral.TOPMETAL2_THICKNESS_UM, "thick1": spiral.TOPMETAL1_THICKNESS_UM,
        "overlap": spiral.TOPMETAL2_TOPMETAL1_AF_UM2, "epsr": spiral.OXIDE_PERMITTIVITY,
        "epsrsi": spiral.SILICON_PERMITTIVITY, "rhosub": spiral.SUBSTRATE_OHM_M, "eps0": spiral.EPS0,
        "proximity": spiral.PROXIMITY, "gmdfactor": spiral.GMD_FACTOR,
        "fringe2": spiral.TOPMETAL2_FRINGE_PERMITTIVITY,
    }
    expected.update({f"f{index}": fraction for index, fraction in enumerate(spiral.SHELLS[1:-1], start=1)})
    for name, value in expected.items():
        assert name in constants, f"models/spiral.spice has no constant {name}"
        assert float(constants[name]) == pytest.approx(value, rel=1e-12), name


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    runs = tmp_path_factory.mktemp("spiral_runs")
    results = {}
    for shape in GEOMETRIES:
        for temp_c in (27.0, 125.0):
            results[shape, temp_c, True] = spiral.simulate(*shape, runs, TIMEOUT_S, temp_c=temp_c)
    results[GEOMETRIES[1], 27.0, False] = spiral.simulate(*GEOMETRIES[1], runs, TIMEOUT_S, branch=False)
    return results


@pytest.mark.parametrize("shape", GEOMETRIES)
@pytest.mark.parametrize("temp_c", [27.0, 125.0])
def test_subcircuit_agrees_with_python(simulated, shape, temp_c):
    model = spiral.model(*shape)
    worst = worst_disagreement(python_admittance(model, temp_c), simulated[shape, temp_c, True])
    assert worst <= AGREEMENT, f"{shape} at {temp_c} C: {worst * 100:.3f} %"


def test_subcircuit_without_branch_agrees(simulated):
    model = spiral.model(*GEOMETRIES[1])
    worst = worst_disagreement(python_admittance(model, 27.0, branch=False), simulated[GEOMETRIES[1], 27.0, False])
    assert worst <= AGREEMENT


def test_comparison_catches_an_added_dc_resistance_and_the_wrong_temperature(simulated):
    model = spiral.model(*GEOMETRIES[1])
    doubled = replace(model, vias=model.vias + model.dc_resistance)
    assert worst_disagreement(python_admittance(doubled, 27.0), simulated[GEOMETRIES[1], 27.0, True]) > AGREEMENT
    assert worst_disagreement(python_admittance(model, 27.0), simulated[GEOMETRIES[1], 125.0, True]) > AGREEMENT


def test_comparison_just_past_the_bar_fails():
    frequency = 24e9
    python = {frequency: (1.0 + 0j, 1.0 + 0j)}
    assert worst_disagreement(python, {frequency: (1 / 1.0099, 1.0 + 0j)}) <= AGREEMENT
    assert worst_disagreement(python, {frequency: (1 / 1.0101, 1.0 + 0j)}) > AGREEMENT
    assert worst_disagreement(python, {frequency: (1.0 + 0j, 1 / 1.0101)}) > AGREEMENT


def test_comparison_with_a_missing_frequency_fails():
    with pytest.raises(SpiralError, match="no Python admittance"):
        worst_disagreement({24e9: (1, 1)}, {50e9: (1, 1)})


def test_simulation_of_an_illegal_geometry_fails(tmp_path):
    with pytest.raises(SpiralError, match="below the PCell's minimum"):
        spiral.simulate(1.5, 2.1, 60.0, 1, tmp_path, TIMEOUT_S)


# the ladder and the temperature coefficient

def round_wire(radius_um, delta_um):
    z = (1 - 1j) / delta_um * radius_um
    return (z / 2 * jv(0, z) / jv(1, z)).real


@pytest.mark.parametrize("width", [2.0, 10.0, 30.0])
@pytest.mark.parametrize("neighbours", [0, 3])
def test_ladder_follows_the_round_wire(width, neighbours):
    resistivity = spiral.TOPMETAL2_SHEET_OHM * spiral.TOPMETAL2_THICKNESS_UM * 1e-6
    ladder = spiral.ladder(100.0, width, spiral.TOPMETAL2_THICKNESS_UM, spiral.TOPMETAL2_SHEET_OHM,
                           spiral.TOPMETAL2_TC1, neighbours, 2.1)
    radius = spiral.equivalent_radius_um(width, spiral.TOPMETAL2_THICKNESS_UM, neighbours, 2.1)
    for temp_c in (-40.0, 27.0, 125.0):
        scale = 1 + spiral.TOPMETAL2_TC1 * (temp_c - 27.0)
        for frequency in np.geomspace(1e9, 50e9, 12):
            delta = math.sqrt(resistivity * scale / (math.pi * frequency * spiral.MU0)) * 1e6
            exact = ladder.dc * scale * round_wire(radius, delta)
            got = ladder.impedance(2 * math.pi * frequency, temp_c).real
            assert relative(got, exact) < 0.03, f"{frequency / 1e9:.1f} GHz, {temp_c} C"


def test_metal_resistance_rises_37_percent_at_125_c():
    model = spiral.model(10.0, 2.1, 80.0, 1)
    assert model.resistance(1e6, 125.0) / model.resistance(1e6) == pytest.approx(1 + 3800e-6 * 98, rel=1e-4)

    # where skin effect holds, R follows the square root of the resistivity
    ratio = model.body.impedance(2 * math.pi * 50e9, 125.0).real / model.body.impedance(2 * math.pi * 50e9).real
    assert 1.15 < ratio < 1.25


def test_ladder_keeps_the_dc_resistance():
    model = spiral.model(5.0, 2.1, 60.0, 2)
    assert model.resistance(1e3) == pytest.approx(model.dc_resistance, rel=1e-6)
    assert model.effective_inductance(1e3) == pytest.approx(model.inductance, rel=1e-4)


# second methods: filament solve of the cross-section and 2D solve of the capacitance

FILAMENT_BAR = 0.10
CUTS = [(2.0, 2.1, 15.48, 1), (10.0, 2.1, 80.0, 1), (30.0, 2.1, 160.0, 1), (5.0, 2.1, 60.0, 2),
        (12.0, 2.1, 110.0, 2), (8.0, 2.1, 130.0, 3), (4.0, 2.1, 80.0, 4)]


def filament_ratio(w, s, d, turns, frequency, temp_c=27.0):
    extra = {"space_m": s * 1e-6} if turns > 1 else {}
    return filament.resistance_ratio(w * 1e-6, spiral.TOPMETAL2_THICKNESS_UM * 1e-6,
                                     filament.topmetal2_resistivity(temp_c), frequency, turns=turns,
                                     inner_m=d * 1e-6, **extra)


@pytest.mark.parametrize("shape", CUTS)
def test_skin_term_against_the_filament_solve(shape):
    body = spiral.model(*shape).body
    ours = body.impedance(2 * math.pi * 24e9).real / body.dc
    theirs = filament_ratio(*shape, 24e9)
    assert relative(ours, theirs) < FILAMENT_BAR, f"model {ours:.3f} against filament {theirs:.3f}"


def test_filament_comparison_tells_the_two_skin_formulas_apart():
    w, s, d, turns = CUTS[1]
    theirs = filament_ratio(w, s, d, turns, 24e9)
    thickness = spiral.TOPMETAL2_THICKNESS_UM
    delta = math.sqrt(filament.topmetal2_resistivity(27.0) / (math.pi * 24e9 * spiral.MU0)) * 1e6
    one_face = thickness / (delta * (1 - math.exp(-thickness / delta)))
    perimeter = w * thickness / (2 * (w + thickness) * delta)
    assert relative(one_face, theirs) > FILAMENT_BAR
    assert relative(perimeter, theirs) > FILAMENT_BAR


def test_skin_term_at_125_c_against_the_filament_solve():
    w, s, d, turns = CUTS[3]
    body = spiral.model(w, s, d, turns).body
    ours = body.impedance(2 * math.pi * 24e9, 125.0).real / body.dc
    theirs = filament_ratio(w, s, d, turns, 24e9, 125.0) * (1 + spiral.TOPMETAL2_TC1 * 98)
    assert relative(ours, theirs) < FILAMENT_BAR


CAPACITANCE_BAR = 0.10


@pytest.mark.parametrize("w, turns", [(2.0, 1), (20.0, 1), (5.0, 2), (8.0, 3), (4.0, 4), (30.0, 1)])
def test_oxide_capacitance_against_the_2d_solve(w, turns):
    space = 2.1
    band = turns * w + (turns - 1) * space
    ours = spiral.capacitance_per_m(band, spiral.TOPMETAL2_THICKNESS_UM, spiral.TOPMETAL2_HEIGHT_UM,
                                    spiral.TOPMETAL2_FRINGE_PERMITTIVITY)
    extra = {"space_m": space * 1e-6} if turns > 1 else {}
    theirs = filament.capacitance_per_length(w * 1e-6, spiral.TOPMETAL2_THICKNESS_UM * 1e-6, turns=turns, **extra)
    assert relative(ours, theirs) < CAPACITANCE_BAR, f"model {ours * 1e12:.1f} against 2D {theirs * 1e12:.1f} aF/um"


def test_capacitance_comparison_catches_the_oxide_permittivity_in_the_fringe():
    ours = spiral.capacitance_per_m(5.0, spiral.TOPMETAL2_THICKNESS_UM, spiral.TOPMETAL2_HEIGHT_UM,
                                    spiral.OXIDE_PERMITTIVITY)
    theirs = filament.capacitance_per_length(5e-6, spiral.TOPMETAL2_THICKNESS_UM * 1e-6)
    assert relative(ours, theirs) > CAPACITANCE_BAR


# second method for L: Greenhouse sum over the drawn PCell

GREENHOUSE_BAR = 0.05
DRAWN = [(2.0, 2.1, 15.48, 1), (10.0, 2.1, 80.0, 1), (30.0, 2.1, 160.0, 1), (5.0, 2.1, 60.0, 2),
         (12.0, 2.1, 110.0, 2), (20.0, 2.1, 180.0, 2), (8.0, 2.1, 130.0, 3), (6.0, 2.5, 150.0, 3),
         (4.0, 2.1, 80.0, 4)]

@pytest.fixture(scope="module")
def greenhouse_sums(tmp_path_factory):
    folder = tmp_path_factory.mktemp("greenhouse")
    return {shape: greenhouse.drawn_inductance(*shape, folder / "_".join(map(str, shape)))[0] for shape in DRAWN}


@pytest.mark.parametrize("shape", [pytest.param(shape, id=case_id(shape)) for shape in DRAWN])
def test_inductance_against_the_greenhouse_sum(greenhouse_sums, shape):
    ours = spiral.model(*shape).inductance
    assert relative(ours, greenhouse_sums[shape]) < GREENHOUSE_BAR, \
        f"model {ours * 1e12:.1f} pH against Greenhouse {greenhouse_sums[shape] * 1e12:.1f} pH"


@pytest.mark.parametrize("shape", [case("test_wheeler_against_the_greenhouse_sum", shape) for shape in DRAWN])
def test_wheeler_against_the_greenhouse_sum(greenhouse_sums, shape):
    model = spiral.model(*shape)
    wheeler = spiral.wheeler(model.geometry) + model.inductance - spiral.loops(model.geometry)
    assert relative(wheeler, greenhouse_sums[shape]) < GREENHOUSE_BAR


def test_greenhouse_comparison_catches_a_halved_mutual(greenhouse_sums):
    shape = DRAWN[3]
    model = spiral.model(*shape)
    self_only = model.inductance - spiral.loops(model.geometry) + sum(
        spiral.MU0 * radius * 1e-6 * (math.log(8 * radius / (spiral.GMD_FACTOR * (shape[0] + 3.0))) - 2)
        for radius in (spiral.loop_radius_um(model.geometry, turn) for turn in range(shape[3])))
    assert relative(self_only, greenhouse_sums[shape]) > GREENHOUSE_BAR


# the kit's own estimate for its default spiral

KIT_DEFAULT = (2.0, 2.1, 15.48, 1)
KIT_INDUCTANCE = 33.303e-12
KIT_RESISTANCE = 577.7e-3
KIT_TOLERANCE = 0.10


def test_wheeler_body_against_the_kits_estimate():
    assert relative(spiral.wheeler(spiral.geometry(*KIT_DEFAULT)), KIT_INDUCTANCE) < KIT_TOLERANCE


@pytest.mark.parametrize("shape", [case("test_inductance_against_the_kits_estimate", KIT_DEFAULT)])
def test_inductance_against_the_kits_estimate(shape):
    assert relative(spiral.model(*shape).inductance, KIT_INDUCTANCE) < KIT_TOLERANCE


@pytest.mark.parametrize("shape", [case("test_resistance_against_the_kits_estimate", KIT_DEFAULT)])
def test_resistance_against_the_kits_estimate(shape):
    assert relative(spiral.model(*shape).dc_resistance, KIT_RESISTANCE) < KIT_TOLERANCE


def test_misses_name_cases_of_this_file():
    for miss in of(HERE_ID):
        assert {"test", "case", "figure", "reason"} <= set(miss), miss
        name, _, case = miss["test"][len(HERE_ID):].partition("[")
        assert name in globals() and case == f"{miss['case']}]", miss


def test_kits_resistance_is_the_centre_line_at_ten_milliohm():
    shape = spiral.geometry(*KIT_DEFAULT)
    squares = (shape.turn_length_um + 2 * (shape.lead_um - 1.0)) / shape.w
    assert relative(squares * 10e-3, KIT_RESISTANCE) < 0.005


# inversion

def candidate(q_hot, footprint_d=60.0):
    model = spiral.model(5.0, 2.1, footprint_d, 1)
    return spiral.Candidate(model, model.effective_inductance(), q_hot, q_hot)


@pytest.mark.parametrize("order", [0, 1])
def test_best_takes_the_higher_q_in_either_order(order):
    low, high = candidate(12.0), candidate(12.5)
    pair = [low, high] if order else [high, low]
    assert spiral.best(pair) is high


@pytest.mark.parametrize("order", [0, 1])
def test_best_breaks_a_tie_by_footprint_in_either_order(order):
    small, large = candidate(12.0, 60.0), candidate(12.0, 80.0)
    pair = [small, large] if order else [large, small]
    assert spiral.best(pair) is small


def test_best_of_nothing_fails():
    with pytest.raises(SpiralError, match="no candidate"):
        spiral.best([])


def test_best_with_an_undecided_q_fails():
    with pytest.raises(SpiralError, match="not a number"):
        spiral.best([candidate(12.0), candidate(float("nan"))])


@pytest.fixture(scope="module")
def inverted():
    return spiral.invert(300e-12, 15.0, 40000.0)


def test_inversion_meets_the_inductance_within_the_rules(inverted):
    chosen = inverted.chosen
    shape = chosen.geometry
    assert relative(chosen.inductance, 300e-12) < 0.005
    assert shape.footprint_um2 <= 40000.0
    assert spiral.geometry(shape.w, shape.s, shape.d, shape.turns) == shape
    assert chosen.q_hot == pytest.approx(chosen.model.q(24e9, 125.0))
    assert inverted.meets_q
    assert any("highest Q" in reason for reason in inverted.reasons)


def test_inversion_takes_the_best_of_what_it_searched():
    widths = (6.0, 8.0, 10.0)
    choice = spiral.invert(300e-12, 10.0, 40000.0, widths=widths, spaces=(2.1,), turns=(1,))
    for w in widths:
        d, cause = spiral._fit_d(300e-12, w, 2.1, 1, spiral.largest_d(40000.0, w, 2.1, 1), 24e9)
        assert (d is None) == (cause is not None)
        if d is not None:
            assert spiral.model(w, 2.1, d, 1).q(24e9, 125.0) <= choice.chosen.q_hot + 1e-12


def test_inversion_says_when_the_wanted_q_is_not_reached():
    choice = spiral.invert(300e-12, 40.0, 40000.0)
    assert not choice.meets_q
    assert "does not reach the wanted 40" in choice.reasons[-1]


def test_inversion_of_an_impossible_spiral_fails():
    with pytest.raises(SpiralError, match="no inductor2 of 5000.0 pH fits 20000 um2"):
        spiral.invert(5e-9, 10.0, 20000.0)


@pytest.mark.parametrize("inductance, wanted_q, area", [(-1e-10, 10.0, 40000.0), (3e-10, 0.0, 40000.0),
                                                          (3e-10, 10.0, 0.0), ("300p", 10.0, 40000.0),
                                                          (3e-10, float("inf"), 40000.0)])
def test_inversion_of_bad_input_fails(inductance, wanted_q, area):
    with pytest.raises(SpiralError):
        spiral.invert(inductance, wanted_q, area)


# command line

def test_command_prints_the_model(capsys):
    assert cli.main(["spiral-model", "5", "2.1", "60", "2"]) == 0
    out = capsys.readouterr().out
    assert "Q at 24 GHz" in out and "pH" in out


def test_command_refuses_a_spiral_below_the_minimum(capsys):
    assert cli.main(["spiral-model", "5", "2.1", "40", "2"]) == 1
    assert "below the PCell's minimum" in capsys.readouterr().err


def test_command_inverts(capsys):
    assert cli.main(["spiral-invert", "300p", "--q", "15", "--area", "40000"]) == 0
    out = capsys.readouterr().out
    assert "highest Q" in out and "nr_r" in out


def test_command_says_a_missed_q_and_fails(capsys):
    assert cli.main(["spiral-invert", "300p", "--q", "40", "--area", "40000"]) == 1
    assert "does not reach the wanted 40" in capsys.readouterr().out


def test_command_refuses_a_garbled_inductance(capsys):
    assert cli.main(["spiral-invert", "three", "--q", "15", "--area", "40000"]) == 1
    assert "not a number" in capsys.readouterr().err


# the spiral table

def test_table_file_of_the_manual_loads():
    shapes = spiral_table.load(spiral_table_path())
    assert len(shapes) >= 3 and all(isinstance(shape, spiral.Geometry) for shape in shapes)


def spiral_table_path():
    return Path(__file__).resolve().parents[1] / "specs" / "spiral_table.toml"


@pytest.mark.parametrize("text, message", [
    ("geometries = []\n", "must be a list"),
    ("geometries = [[5.0, 2.1, 60.0]]\n", "is not \\[w, s, d, nr_r\\]"),
    ("geometries = [[5.0, 2.1, 40.0, 2]]\n", "below the PCell's minimum"),
    ("shapes = [[5.0, 2.1, 60.0, 2]]\n", "missing geometries"),
    ("geometries = [[5.0, 2.1, 60.0, 2]\n", "not readable as TOML"),
])
def test_bad_table_file_fails(tmp_path, text, message):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(SpiralError, match=message):
        spiral_table.load(path)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(SpiralError, match="does not exist"):
        spiral_table.load(tmp_path / "none.toml")


def test_table_row_holds_both_methods(tmp_path):
    row = spiral_table.measure(spiral.geometry(5.0, 2.1, 60.0, 2), tmp_path)
    assert relative(row.inductance_ph, row.greenhouse_ph) < GREENHOUSE_BAR
    assert relative(row.skin_ratio, row.filament_ratio) < FILAMENT_BAR
    assert "5, 2.1, 60" in spiral_table.render([row])
