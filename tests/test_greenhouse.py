import math

import klayout.db as db
import numpy as np
import pytest
from scipy import integrate

from plumbguard import greenhouse, pcell
from plumbguard.greenhouse import GreenhouseError, Segment
from plumbguard.kit import KitError

MU = 4e-7 * math.pi
UM = 1e-6

TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
TOPVIA2 = (133, 0)


def bar(start, end, width=2.0, thickness=3.0, metal="TopMetal2", part="turn"):
    return Segment(tuple(v * UM for v in start), tuple(v * UM for v in end), width * UM, thickness * UM,
                   metal, part)


def parallel_equal(length, distance):
    ratio = length / distance
    return MU / (2 * math.pi) * length * (math.log(ratio + math.sqrt(1 + ratio * ratio))
                                          - math.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)


def meeting(first, second, angle):
    """Grover: two filaments leaving one point at the given angle."""
    far = math.sqrt(first * first + second * second - 2 * first * second * math.cos(angle))
    return MU / (4 * math.pi) * 2 * math.cos(angle) * (first * math.atanh(second / (first + far))
                                                      + second * math.atanh(first / (second + far)))


def neumann(a0, a1, b0, b1):
    a0, a1, b0, b1 = (np.array(point, dtype=float) for point in (a0, a1, b0, b1))
    value, _ = integrate.dblquad(lambda t, s: 1 / np.linalg.norm(a0 + s * (a1 - a0) - b0 - t * (b1 - b0)),
                                 0, 1, 0, 1, epsabs=1e-14, epsrel=1e-11)
    return MU / (4 * math.pi) * value * float((a1 - a0) @ (b1 - b0))


# formulas

def test_bar_matches_formula_by_hand():
    # 100 um x 2 um x 3 um: 2e-7 H/m * 100 um * (ln 40 + 0.50049 + 5 / 300)
    assert greenhouse.inductance([bar((0, 0, 0), (100, 0, 0))]) == pytest.approx(84.1207e-12, rel=1e-5)


@pytest.mark.parametrize("length, distance", [(50, 5), (10, 20)])
def test_parallel_filaments_match_closed_form(length, distance):
    value = greenhouse.filament_mutual((0, 0, 0), (length * UM, 0, 0),
                                       (0, distance * UM, 0), (length * UM, distance * UM, 0))
    assert value == pytest.approx(parallel_equal(length * UM, distance * UM), rel=1e-9)


def test_unequal_offset_parallel_filaments_either_order():
    a = ((0, 0, 0), (40 * UM, 0, 0))
    b = ((25 * UM, 3 * UM, 1 * UM), (70 * UM, 3 * UM, 1 * UM))
    expected = neumann(*a, *b)
    assert greenhouse.filament_mutual(*a, *b) == pytest.approx(expected, rel=1e-7)
    assert greenhouse.filament_mutual(*b, *a) == pytest.approx(expected, rel=1e-7)


def test_collinear_touching_filaments_are_finite():
    value = greenhouse.filament_mutual((0, 0, 0), (10 * UM, 0, 0), (10 * UM, 0, 0), (30 * UM, 0, 0))
    # Grover: mu0 / 4 pi [(l + m) ln(l + m) - l ln l - m ln m]
    expected = MU / (4 * math.pi) * (30 * math.log(30) - 10 * math.log(10) - 20 * math.log(20)) * UM
    assert value == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("degrees", [45, 135])
def test_filaments_meeting_at_a_point_match_grover(degrees):
    angle = math.radians(degrees)
    end = (7 * UM * math.cos(angle), 7 * UM * math.sin(angle), 0)
    value = greenhouse.filament_mutual((0, 0, 0), (10 * UM, 0, 0), (0, 0, 0), end)
    assert value == pytest.approx(meeting(10 * UM, 7 * UM, angle), rel=1e-6)


def test_skew_filaments_either_order():
    a = ((0, 0, 0), (30 * UM, 10 * UM, 0))
    b = ((5 * UM, 8 * UM, 5.3 * UM), (12 * UM, -20 * UM, 5.3 * UM))
    expected = neumann(*a, *b)
    assert greenhouse.filament_mutual(*a, *b) == pytest.approx(expected, rel=1e-6)
    assert greenhouse.filament_mutual(*b, *a) == pytest.approx(expected, rel=1e-6)


def test_perpendicular_segments_have_no_mutual():
    corner = greenhouse.mutual(bar((0, 0, 6.3), (20, 0, 6.3)), bar((20, 0, 6.3), (20, 30, 6.3)))
    upright = bar((5, 3, 1), (5, 3, 6.3), 0.9, 0.9, "TopVia2", "via")
    via = greenhouse.mutual(bar((0, 0, 6.3), (20, 0, 6.3)), upright)
    assert corner == 0.0
    assert via == 0.0


def test_antiparallel_segments_have_negative_mutual():
    along = greenhouse.mutual(bar((0, 0, 0), (50, 0, 0)), bar((0, 4.1, 0), (50, 4.1, 0)))
    against = greenhouse.mutual(bar((0, 0, 0), (50, 0, 0)), bar((50, 4.1, 0), (0, 4.1, 0)))
    assert along > 0
    assert against == pytest.approx(-along, rel=1e-12)


def test_square_loop_of_thin_wire_matches_grover():
    side, width = 1000.0, 1.0
    corners = [(0, 0, 0), (side, 0, 0), (side, side, 0), (0, side, 0)]
    loop = [bar(corners[i], corners[(i + 1) % 4], width, width) for i in range(4)]
    # the round wire with the bar's geometric mean distance
    radius = 2 * width * math.exp(-0.75 - 0.50049) * UM
    a = side * UM
    expected = 2 * MU * a / math.pi * (math.log(a / radius) + radius / a - 0.52401)
    assert greenhouse.inductance(loop) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("count", [0, greenhouse.MAX_FILAMENTS + 1, 2.0, True])
def test_filament_count_outside_range_fails(count):
    loop = [bar((0, 0, 0), (10, 0, 0)), bar((10, 0, 0), (10, 10, 0))]
    with pytest.raises(GreenhouseError, match="width_filaments"):
        greenhouse.inductance(loop, width_filaments=count)
    with pytest.raises(GreenhouseError, match="thickness_filaments"):
        greenhouse.inductance(loop, thickness_filaments=count)


def test_largest_filament_count_passes():
    loop = [bar((0, 0, 0), (10, 0, 0)), bar((10, 0, 0), (20, 10, 0))]
    greenhouse.inductance(loop, width_filaments=greenhouse.MAX_FILAMENTS, thickness_filaments=1)


@pytest.mark.parametrize("chain, message", [([], "no segments"), (["segment"], "expected Segments")])
def test_garbled_chain_fails(chain, message):
    with pytest.raises(GreenhouseError, match=message):
        greenhouse.inductance(chain)


@pytest.mark.parametrize("width, part, message", [(0.0, "turn", "positive length"),
                                                  (float("nan"), "turn", "positive length"),
                                                  (2.0, "spiral", "part must be one of")])
def test_garbled_segment_fails(width, part, message):
    with pytest.raises(GreenhouseError, match=message):
        bar((0, 0, 0), (10, 0, 0), width=width, part=part)


def test_segment_without_length_fails():
    with pytest.raises(GreenhouseError, match="no length"):
        bar((1, 2, 3), (1, 2, 3))


# hand-drawn layouts

PINS = [((134, 2), (-11, -1, -9, 1)), ((134, 2), (9, -1, 11, 1))]


def layout_file(tmp_path, shapes, labels=(("LA", -10, 0), ("LB", 10, 0)), pins=PINS, name="hand.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("inductor2")
    for layer, (kind, *shape) in shapes:
        target = cell.shapes(layout.layer(*layer))
        if kind == "path":
            points, width, *ends = shape
            cap = width / 2 if ends else 0
            target.insert(db.DPath([db.DPoint(*point) for point in points], width, cap, cap, bool(ends)))
        elif kind == "box":
            target.insert(db.DBox(*shape[0]))
        else:
            target.insert(db.DPolygon([db.DPoint(*point) for point in shape[0]]))
    for layer, box in pins:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, x, y in labels:
        cell.shapes(layout.layer(27, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    path = tmp_path / name
    layout.write(str(path))
    return path


LEFT = (TOPMETAL2, ("path", [(-10, -1), (-10, 21)], 2))
RIGHT = (TOPMETAL2, ("path", [(10, -1), (10, 21)], 2))
TOP = (TOPMETAL2, ("box", (-11, 19, 11, 21)))


def points(chain):
    return [tuple(round(value / UM, 4) for value in (s.start[0], s.start[1], s.end[0], s.end[1])) for s in chain]


@pytest.mark.parametrize("leads", [[LEFT, RIGHT], [(TOPMETAL2, ("box", (-11, -1, -9, 21))),
                                                (TOPMETAL2, ("box", (9, -1, 11, 21)))]])
def test_hand_drawn_loop_joins_where_centre_lines_meet(tmp_path, leads):
    chain = greenhouse.segments(layout_file(tmp_path, leads + [TOP]))
    assert points(chain) == [(-10, -1, -10, 20), (-10, 20, 10, 20), (10, 20, 10, -1)]
    assert [s.part for s in chain] == ["lead", "turn", "lead"]
    assert all(s.start[2] == pytest.approx(6.3 * UM) for s in chain)


def test_swapped_labels_reverse_the_chain(tmp_path):
    forward = greenhouse.segments(layout_file(tmp_path, [LEFT, RIGHT, TOP]))
    labels = (("LB", -10, 0), ("LA", 10, 0))
    swapped = greenhouse.segments(layout_file(tmp_path, [LEFT, RIGHT, TOP], labels=labels, name="swapped.gds"))
    assert points(swapped) == [(x1, y1, x0, y0) for x0, y0, x1, y1 in reversed(points(forward))]
    assert greenhouse.inductance(swapped) == pytest.approx(greenhouse.inductance(forward), rel=1e-12)


@pytest.mark.parametrize("short_nm, joined", [(10, True), (30, False)])
def test_centre_lines_just_inside_and_past_the_join_tolerance(tmp_path, short_nm, joined):
    top = 20 - short_nm / 1000
    left = (TOPMETAL2, ("path", [(-10, -1), (-10, top)], 2))
    path = layout_file(tmp_path, [left, RIGHT, TOP])
    if joined:
        assert len(greenhouse.segments(path)) == 3
    else:
        with pytest.raises(GreenhouseError, match=f"miss each other by {short_nm} nm"):
            greenhouse.segments(path)


@pytest.mark.parametrize("arm, passes", [(2.12, True), (2.13, False)])
def test_strip_width_just_inside_and_past_the_tolerance(tmp_path, arm, passes):
    bend = (TOPMETAL2, ("polygon", [(-11, -1), (-9, -1), (-9, 19), (11, 19), (11, 19 + arm), (-11, 19 + arm)]))
    path = layout_file(tmp_path, [bend, RIGHT])
    if passes:
        chain = greenhouse.segments(path)
        assert points(chain)[1] == (-10, 19 + arm / 2, 10, 19 + arm / 2)
    else:
        with pytest.raises(GreenhouseError, match="not a strip of constant width"):
            greenhouse.segments(path)


def test_via_array_becomes_a_vertical_segment(tmp_path):
    left = (TOPMETAL1, ("path", [(-10, -1), (-10, 21)], 2))
    via = (TOPVIA2, ("box", (-10.45, 19.55, -9.55, 20.45)))
    pins = [((126, 2), (-11, -1, -9, 1)), ((134, 2), (9, -1, 11, 1))]
    chain = greenhouse.segments(layout_file(tmp_path, [left, RIGHT, TOP, via], pins=pins))
    assert [s.metal for s in chain] == ["TopMetal1", "TopVia2", "TopMetal2", "TopMetal2"]
    assert chain[1].start == pytest.approx((-10 * UM, 20 * UM, 1.0 * UM))
    assert chain[1].end == pytest.approx((-10 * UM, 20 * UM, 6.3 * UM))
    assert chain[1].width == pytest.approx(0.9 * UM)
    assert chain_joined(chain)


RING = [(TOPMETAL2, ("box", box))
        for box in ((30, 30, 50, 32), (48, 30, 50, 50), (30, 48, 50, 50), (30, 30, 32, 50))]


def test_via_off_both_centre_lines_gets_short_joins(tmp_path):
    left = (TOPMETAL1, ("path", [(-10, -1), (-10, 21)], 2))
    via = (TOPVIA2, ("box", (-10.95, 19.05, -10.05, 19.95)))
    pins = [((126, 2), (-11, -1, -9, 1)), ((134, 2), (9, -1, 11, 1))]
    chain = greenhouse.segments(layout_file(tmp_path, [left, RIGHT, TOP, via], pins=pins))
    assert chain_joined(chain)
    assert points(chain)[:4] == [(-10, -1, -10, 19.5), (-10, 19.5, -10.5, 19.5), (-10.5, 19.5, -10.5, 19.5),
                                 (-10.5, 19.5, -10.5, 20)]
    assert chain[2].part == "via"


@pytest.mark.parametrize("extra, message", [
    ([(TOPMETAL2, ("box", (30, 30, 40, 32)))], "box near \\(35.00, 31.00\\) um is joined to 0 things"),
    (RING, "not on the path from LA to LB: TopMetal2 box near"),
    ([(TOPMETAL2, ("box", (-11, 10, 11, 12)))], "path near \\(.+\\) um is joined to 3 things"),
    ([(TOPMETAL2, ("polygon", [(30, 30), (40, 30), (35, 38)]))], "not a strip of constant width"),
    ([(TOPMETAL2, ("box", (30, 30, 32, 32)))], "square"),
    ([(TOPVIA2, ("box", (30, 30, 30.9, 30.9)))], "TopVia2 box .+ lies in 0 TopMetal1, 0 TopMetal2 shapes"),
])
def test_shape_that_cannot_be_placed_fails(tmp_path, extra, message):
    with pytest.raises(GreenhouseError, match=message):
        greenhouse.segments(layout_file(tmp_path, [LEFT, RIGHT, TOP] + extra))


def test_gap_of_one_grid_step_fails(tmp_path):
    top = (TOPMETAL2, ("box", (-8.995, 19, 11, 21)))
    with pytest.raises(GreenhouseError, match="joined to 1 things"):
        greenhouse.segments(layout_file(tmp_path, [LEFT, RIGHT, top]))


def test_round_path_fails(tmp_path):
    left = (TOPMETAL2, ("path", [(-10, -1), (-10, 21)], 2, "round"))
    with pytest.raises(GreenhouseError, match="round ends"):
        greenhouse.segments(layout_file(tmp_path, [left, RIGHT, TOP]))


def test_label_outside_pin_box_fails(tmp_path):
    with pytest.raises(GreenhouseError, match="lies in 0 pin boxes"):
        greenhouse.segments(layout_file(tmp_path, [LEFT, RIGHT, TOP], pins=PINS[:1]))


def test_layout_without_topmetal2_fails(tmp_path):
    left = (TOPMETAL1, ("path", [(-10, -1), (-10, 21)], 2))
    with pytest.raises(GreenhouseError, match="no TopMetal2 shapes"):
        greenhouse.segments(layout_file(tmp_path, [left]))


# the kit's PCell

def chain_joined(chain):
    return all(np.allclose(a.end, b.start, atol=1e-12) for a, b in zip(chain[:-1], chain[1:]))


def drawn_metal_um2(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("inductor2")
    return sum(db.Region(cell.begin_shapes_rec(layout.find_layer(*layer))).merged().area() * layout.dbu ** 2
               for layer in (TOPMETAL1, TOPMETAL2) if layout.find_layer(*layer) is not None)


def chain_metal_um2(chain):
    return sum(s.length * s.width for s in chain if not s.vertical) / UM ** 2


@pytest.fixture(scope="module")
def one_turn(tmp_path_factory):
    return pcell.write_spiral(tmp_path_factory.mktemp("one_turn") / "inductor2.gds", 2, 2.1, 15.48, 1)


def test_default_pcell_runs_from_la_to_lb(one_turn):
    chain = greenhouse.segments(one_turn)
    assert chain_joined(chain)
    assert chain[0].start == pytest.approx((-2.05 * UM, -1 * UM, 6.3 * UM))
    assert chain[-1].end == pytest.approx((2.05 * UM, -1 * UM, 6.3 * UM))
    assert [s.part for s in chain].count("lead") == 2
    assert greenhouse.drawn_size(chain) == pytest.approx((2.0, 15.48))
    # no vias, so the chain covers the drawn metal once
    assert chain_metal_um2(chain) == pytest.approx(drawn_metal_um2(one_turn), rel=0.01)


def test_three_turn_pcell_runs_from_la_to_lb(tmp_path):
    henries, chain = greenhouse.drawn_inductance(2, 2.1, 60, 3, tmp_path)
    assert chain_joined(chain)
    assert [s.part for s in chain].count("via") == 6
    assert "crossing" in {s.part for s in chain}
    assert greenhouse.drawn_size(chain) == pytest.approx((2.0, 60.0))
    # the metal beyond each via carries no current and is left out (1.6 % here)
    drawn = drawn_metal_um2(next(tmp_path.glob("*.gds")))
    assert chain_metal_um2(chain) < drawn
    assert chain_metal_um2(chain) == pytest.approx(drawn, rel=0.05)
    body = greenhouse.inductance([s for s in chain if s.part != "lead"])
    assert 0 < body < henries


def test_filaments_converge_on_wide_close_turns(tmp_path):
    coarse, chain = greenhouse.drawn_inductance(20, 2.1, 175, 2, tmp_path,
                                                width_filaments=3, thickness_filaments=1)
    default = greenhouse.inductance(chain)
    fine = greenhouse.inductance(chain, width_filaments=12, thickness_filaments=4)
    # about 1406.8, 1409.2 and 1410.0 pH
    assert abs(fine - default) < abs(default - coarse) / 2
    assert default == pytest.approx(fine, rel=0.002)


@pytest.mark.parametrize("d, passes", [(14.74, True), (14.73, False)])
def test_diameter_enlarged_by_the_pcell_fails(tmp_path, d, passes):
    # the PCell's smallest d for w = 2 um and one turn is 14.76 um
    if passes:
        greenhouse.drawn_inductance(2, 2.1, d, 1, tmp_path)
    else:
        with pytest.raises(GreenhouseError, match="the PCell drew d = 14.760 um for the 14.73 um asked for"):
            greenhouse.drawn_inductance(2, 2.1, d, 1, tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        greenhouse.drawn_inductance(2, 2.1, 15.48, 1, tmp_path, kit="nokit")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GreenhouseError, match="does not exist"):
        greenhouse.segments(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(GreenhouseError, match="not readable as a layout"):
        greenhouse.segments(path)


def test_truncated_gds_fails(tmp_path, one_turn):
    path = tmp_path / "truncated.gds"
    path.write_bytes(one_turn.read_bytes()[:600])
    with pytest.raises(GreenhouseError, match="not readable as a layout"):
        greenhouse.segments(path)


def test_gds_without_the_cell_fails(one_turn):
    with pytest.raises(GreenhouseError, match="has no cell inductor3"):
        greenhouse.segments(one_turn, cell="inductor3")


@pytest.mark.parametrize("label", ["LA", "LB"])
def test_gds_without_one_label_fails(tmp_path, one_turn, label):
    layout = db.Layout()
    layout.read(str(one_turn))
    shapes = layout.cell("inductor2").shapes(layout.find_layer(27, 25))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == label:
            shapes.erase(shape)
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(GreenhouseError, match=f"has no {label} label"):
        greenhouse.segments(path)
