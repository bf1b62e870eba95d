import math
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from plumbguard import fold, sizing
from plumbguard.sizing import SizingError, Whole

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna_a.toml"
SECTION = {"densities_ma_per_um": [0.075, 0.09], "stages": 0.9, "stage_1": [0.6, 0.65], "m2_ratios": [0.6, 0.8],
           "drop_v": 0.1, "cf_reactance_ohm": 5.0, "feed_ohm": [4, 8, 12], "feed_bypass_pf": 2.0,
           "gate2_ohm": 2000, "gate2_bypass_pf": 2.0, "added_drain_gate_ff": 5, "feed_low_factor": 0.9,
           "header_finger_um": 5.0, "header_fingers": 40, "header_length_um": 0.13}


# the intent's fold section

def test_the_committed_intent_names_the_fold():
    intent = sizing.load_intent(SPEC)
    assert intent.topology == "folded"
    assert intent.fold.feed_low_factor == 0.9 and intent.fold.added_drain_gate_f == pytest.approx(5e-15)


def test_a_fold_section_reads():
    found = fold.load(SECTION, "here")
    assert found.densities == pytest.approx((0.075e-3, 0.09e-3)) and found.feed_ohm == (4, 8, 12)
    assert found.gate2_bypass_f == pytest.approx(2e-12)


@pytest.mark.parametrize("key, value, message", [
    ("feed_ohm", [8, 4], "must rise"),
    ("feed_ohm", [4, 4], "must rise"),
    ("feed_ohm", [], "one or more"),
    ("feed_low_factor", 1.001, "at or below its typical value"),
    ("stage_1", [0.6, 0.9], "leaves stage 2 nothing"),
    ("header_fingers", 40.5, "whole number"),
    ("drop_v", 0, "above zero"),
    ("cf_reactance_ohm", "5", "finite number"),
])
def test_a_bad_fold_section_fails(key, value, message):
    with pytest.raises(SizingError, match=message):
        fold.load({**SECTION, key: value}, "here")


@pytest.mark.parametrize("stages, holds", [(1.03, True), (1.04, False)])
def test_the_shares_leave_part_of_the_power_row(stages, holds):
    # at tt current (1.04 + 0.06) / 1.1 takes the whole row, and leaves nothing for the bias cell and the clamp
    if holds:
        fold.check_shares(stages, 0.06, 1.1)
    else:
        with pytest.raises(SizingError, match="take the whole power row"):
            fold.check_shares(stages, 0.06, 1.1)


def test_a_topology_the_tool_does_not_size_fails(tmp_path):
    path = tmp_path / "specs" / "lna_a.toml"
    path.parent.mkdir()
    path.write_text(SPEC.read_text().replace('stage_1 = "folded"', 'stage_1 = "merged"'))
    with pytest.raises(SizingError, match="stage_1 must be one of stacked, folded"):
        sizing.load_intent(path)


def test_an_intent_without_the_fold_section_fails(tmp_path):
    path = tmp_path / "specs" / "lna_a.toml"
    path.parent.mkdir()
    text = SPEC.read_text()
    path.write_text(text[:text.index("[fold]")])
    with pytest.raises(SizingError, match="fold"):
        sizing.load_intent(path)


# M1's density in the fold

@dataclass(frozen=True)
class Noise:
    fmin_db: float


@dataclass(frozen=True)
class Point:
    vdsat: float
    ft: float
    noise: Noise


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float


class Table:
    def __init__(self, points, missing=()):
        self.points = points
        self.missing = missing

    def point(self, corner, vds, density):
        if corner in self.missing:
            from plumbguard import operating
            raise operating.OperatingError(f"no sweep at {vds} V")
        return self.points[corner]


CORNERS = [Corner("tt", 1.2), Corner("ss_hot", 1.08)]
FACTORS = {"tt": 1.0, "ss_hot": 0.9}


def test_a_density_that_serves_gives_every_corner():
    table = Table({"tt": Point(0.3, 50e9, Noise(1.5)), "ss_hot": Point(0.32, 40e9, Noise(2.1))})
    found, reason = fold.density_points(table, CORNERS, FACTORS, 0.075e-3, 24e9, 0.1)
    assert reason is None and [item.vds1 for item in found] == pytest.approx([1.1, 0.98])
    assert found[1].density == pytest.approx(0.0675e-3)


@pytest.mark.parametrize("ft, kept", [(23.99e9, False), (24.01e9, True)])
def test_a_density_whose_ft_lies_below_the_frequency_is_left_out(ft, kept):
    table = Table({"tt": Point(0.3, 50e9, Noise(1.5)), "ss_hot": Point(0.32, ft, Noise(2.1))})
    found, reason = fold.density_points(table, CORNERS, FACTORS, 0.075e-3, 24e9, 0.1)
    assert (found is not None) == kept
    assert kept or "below 24 GHz" in reason


@pytest.mark.parametrize("vdsat, kept", [(0.981, False), (0.979, True)])
def test_m1_out_of_saturation_is_left_out(vdsat, kept):
    table = Table({"tt": Point(0.3, 50e9, Noise(1.5)), "ss_hot": Point(vdsat, 40e9, Noise(2.1))})
    found, reason = fold.density_points(table, CORNERS, FACTORS, 0.075e-3, 24e9, 0.1)
    assert (found is not None) == kept
    assert kept or "out of saturation at ss_hot" in reason


def test_a_density_outside_the_sweep_is_left_out_with_the_reason():
    table = Table({"tt": Point(0.3, 50e9, Noise(1.5))}, missing=("ss_hot",))
    found, reason = fold.density_points(table, CORNERS, FACTORS, 0.075e-3, 24e9, 0.1)
    assert found is None and reason.startswith("outside the sweep at ss_hot")


# the choice among builds

@dataclass(frozen=True)
class Built:
    density: float
    share_1: float
    m2_ratio: float
    wholes: tuple

    worst = fold.Build.worst


def built(density, share, ratio, nf, s21):
    wholes = (Whole("tt", "kit", s21 + 4, -20.0, nf - 1.5), Whole("ss_hot", "junction", s21, -15.0, nf))
    return Built(density, share, ratio, wholes)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_worst_nf_of_those_holding_s21_in_both_orders(order):
    found = [built(0.075e-3, 0.6, 0.6, 5.9, 10.5), built(0.09e-3, 0.65, 0.8, 5.7, 9.9),
             built(0.075e-3, 0.65, 0.8, 6.1, 11.0)]
    chosen, holds = fold.choose(found[::order], 10.0)
    assert holds and (chosen.share_1, chosen.m2_ratio) == (0.6, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_highest_s21_when_none_holds_in_both_orders(order):
    found = [built(0.075e-3, 0.6, 0.6, 5.9, 9.5), built(0.09e-3, 0.65, 0.8, 5.7, 9.9)]
    chosen, holds = fold.choose(found[::order], 10.0)
    assert not holds and chosen.density == 0.09e-3


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_lower_density_in_both_orders(order):
    found = [built(0.09e-3, 0.6, 0.6, 5.9, 10.5), built(0.075e-3, 0.65, 0.8, 5.9, 10.5)]
    assert fold.choose(found[::order], 10.0)[0].density == 0.075e-3


@pytest.mark.parametrize("s21, holds", [(10.0, True), (9.999, False)])
def test_s21_at_the_limit_holds_and_just_below_does_not(s21, holds):
    assert fold.choose([built(0.075e-3, 0.6, 0.6, 5.9, s21)], 10.0)[1] == holds


# the fold node

def test_the_fold_node_resonates_with_its_spirals():
    intent = sizing.load_intent(SPEC)
    omega = intent.omega
    back = complex(2e-3, omega * 60e-15)
    m2_in = complex(20e-3, omega * 40e-15)
    cf = 1 / (omega * 5.0)
    chosen, target = fold.resonate_fold(intent, back, m2_in, cf, 125.0)
    shunt = chosen.model.admittance(intent.frequency, 125.0)[0, 0, 0]
    z_cf = sizing.CMIM_SERIES_OHM + 1 / (1j * omega * cf)
    node = back + shunt + 1 / (z_cf + 1 / (m2_in + shunt))
    assert abs(node.imag) < 0.01 * omega * 100e-15
    # with CF nearly a short the two shunts share about 100 fF, so each is near 2 / (omega^2 100 fF)
    assert target == pytest.approx(2 / (omega ** 2 * 100e-15), rel=0.3)


def test_a_node_without_capacitance_fails():
    intent = sizing.load_intent(SPEC)
    with pytest.raises(SizingError, match="resonates the fold node"):
        fold.resonate_fold(intent, complex(1e-3, -0.5), complex(1e-3, -0.5), 1e-12, 27.0)


# margins of both stages

LIMITS = sizing.Limits((), -10.0, 5.5, 12.0, 1.2, 100.0, {}, 10.0)
ALLOWANCE = {"s11_db": 3.0, "nf_db": 0.5}


@pytest.mark.parametrize("nf, expected", [(5.0, None), (5.001, "less than the 0.5 dB"), (5.501, "misses")])
def test_nf_margins_of_both_stages(nf, expected):
    found = sizing.whole_margins([Whole("ss_hot", "junction", 12.0, -20.0, nf)], LIMITS, ALLOWANCE)
    if expected is None:
        assert found == []
    else:
        assert len(found) == 1 and expected in found[0] and found[0].startswith("NF")


@pytest.mark.parametrize("s11, expected", [(-13.0, None), (-12.999, "less than the 3 dB"), (-9.999, "misses")])
def test_s11_margins_of_both_stages(s11, expected):
    found = sizing.whole_margins([Whole("tt", "kit", 12.0, s11, 4.0)], LIMITS, ALLOWANCE)
    assert (found == []) if expected is None else (expected in found[0])


@pytest.mark.parametrize("s21, missed", [(10.0, False), (9.999, True)])
def test_s21_below_its_limit_is_named(s21, missed):
    found = sizing.whole_margins([Whole("ss_hot", "kit", s21, -20.0, 4.0)], LIMITS, ALLOWANCE)
    assert bool(found) == missed


# the whole order on a small table

FOLD_TABLE = ROOT / "tests" / "cases" / "operating_fold.json"
DIODE_TABLE = ROOT / "tests" / "cases" / "diode_table.json"
LIMITS_FILE = ROOT / "signoff" / "lna_a.limits.toml"


@pytest.fixture(scope="module")
def small_fold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fold")
    text = SPEC.read_text()
    for old, new in (('table = "build/esd/table.json"', f'table = "{DIODE_TABLE}"'),
                     ('limits = "signoff/lna_a.limits.toml"', f'limits = "{LIMITS_FILE}"'),
                     ("m2_instances = [8, 12, 16, 20]", "m2_instances = [8, 12]"),
                     ("stage_1 = [0.35, 0.40, 0.45, 0.50, 0.55]", "stage_1 = [0.45]"),
                     ("stage_1 = [0.7, 0.75]", "stage_1 = [0.7]"),
                     ("densities_ma_per_um = [0.075, 0.085]", "densities_ma_per_um = [0.075]"),
                     ("m2_ratios = [0.45, 0.6, 0.8]", "m2_ratios = [0.6]"),
                     ("feed_ohm = [4, 8, 12, 16, 20, 25, 30]", "feed_ohm = [4, 8]")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / "specs").mkdir()
    path = folder / "specs" / "lna_a.toml"
    path.write_text(text)
    printed = []
    design = sizing.run(path, folder / "out", 2, 120, FOLD_TABLE, sizing.Log(printed.append))
    return design, "\n".join(printed)


def test_the_fold_is_sized_and_written(small_fold):
    design, printed = small_fold
    assert design["topology"] == "folded" and design["stacked"]["instances"]["M1"] > 0
    for step in ("2. current density, folded stage 1", "3. stage currents and M2", "4. damped feed",
                 "7. fold node", "9. predicted and simulated, and the noise split"):
        assert step in printed
    assert design["fold"]["feed_ohm"] in (4, 8)
    assert set(design["spirals"]) == {"LG", "LS", "Lf1", "Lf2", "LD1", "LD2"}
    assert len(design["both_stages"]) == 8 and len(design["predictions"]) == 8


def test_the_fold_records_each_margin_it_prints(small_fold):
    design, printed = small_fold
    for line in design["margins"]:
        assert line in printed


def test_the_noise_split_of_the_fold_adds_up(small_fold):
    design, _ = small_fold
    for view in ("kit", "junction"):
        found = design["noise_split"][view]
        assert sum(found["parts"].values()) == pytest.approx(found["noise_factor"] - 1, rel=0.01)
        assert {"Lf1", "Lf2", "header", "M2"} <= set(found["parts"])


def test_the_fold_reads_back_through_the_design_reader(small_fold, tmp_path):
    import json
    from plumbguard import design as design_record
    design, _ = small_fold
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    found = design_record.load(path, SizingError)
    assert found.topology == "folded" and found.fold.header.width_um == pytest.approx(200.0)
    assert design_record.load(path, SizingError, stacked=True).topology == "stacked"


def test_no_fresh_inversion_beats_the_input_spirals(small_fold):
    # the passes refit only d, so a spiral kept from the first guess could hold a width of lower Q than a new
    # inversion at the settled inductance gives
    design, _ = small_fold
    intent = sizing.load_intent(SPEC)
    kept = fresh = 0.0
    for name in ("LG", "LS"):
        spiral = design["spirals"][name]
        kept += spiral["inductance"] / spiral["q"]["ss_hot"]
        fresh += spiral["inductance"] / sizing.refit_spiral(spiral["inductance"], intent, name, None).q_hot
    assert kept <= fresh * 1.02


@dataclass(frozen=True)
class Shape:
    name: str


@dataclass(frozen=True)
class Coil:
    geometry: Shape
    q_hot: float


@dataclass(frozen=True)
class Network:
    ls: float
    lg: float
    source_spiral: Coil
    gate_spiral: Coil


@pytest.mark.parametrize("order", [1, -1])
def test_the_input_keeps_the_lower_loss_of_the_two_settlings(monkeypatch, order):
    # 100/8 + 570/15 against 100/16 + 570/14: the second loses less although its LG is worse
    lossy = Network(100e-12, 570e-12, Coil(Shape("narrow"), 8.0), Coil(Shape("gate"), 15.0))
    better = Network(100e-12, 570e-12, Coil(Shape("wide"), 16.0), Coil(Shape("gate"), 14.0))
    first, again = (lossy, better)[::order]
    monkeypatch.setattr(sizing, "settle_input", lambda *args: first if len(args) == 7 else again)
    monkeypatch.setattr(sizing, "refit_spiral", lambda value, intent, what, previous: Coil(Shape(what), 30.0))
    assert sizing.second_input(None, None, 7, None, 125.0, None) is better


def test_the_input_keeps_the_first_settling_when_no_width_is_better(monkeypatch):
    network = Network(100e-12, 570e-12, Coil(Shape("source"), 16.0), Coil(Shape("gate"), 15.0))
    calls = []
    monkeypatch.setattr(sizing, "settle_input", lambda *args: calls.append(args) or network)
    monkeypatch.setattr(sizing, "refit_spiral", lambda value, intent, what, previous: Coil(Shape("other"), 10.0))
    assert sizing.second_input(None, None, 7, None, 125.0, None) is network and len(calls) == 1


def test_the_input_keeps_the_first_settling_when_the_second_fails(monkeypatch):
    network = Network(100e-12, 570e-12, Coil(Shape("source"), 8.0), Coil(Shape("gate"), 15.0))

    def settle(*args):
        if len(args) == 7:
            return network
        raise SizingError("did not settle")
    monkeypatch.setattr(sizing, "settle_input", settle)
    monkeypatch.setattr(sizing, "refit_spiral", lambda value, intent, what, previous: Coil(Shape("wide"), 16.0))
    assert sizing.second_input(None, None, 7, None, 125.0, None) is network


def test_the_input_keeps_the_first_settling_at_equal_loss(monkeypatch):
    first = Network(100e-12, 570e-12, Coil(Shape("narrow"), 10.0), Coil(Shape("gate"), 15.0))
    again = Network(100e-12, 570e-12, Coil(Shape("wide"), 10.0), Coil(Shape("gate"), 15.0))
    monkeypatch.setattr(sizing, "settle_input", lambda *args: first if len(args) == 7 else again)
    monkeypatch.setattr(sizing, "refit_spiral", lambda value, intent, what, previous: Coil(Shape(what), 30.0))
    assert sizing.second_input(None, None, 7, None, 125.0, None) is first


@pytest.mark.parametrize("shape, q_hot, better", [("wide", 16.0, True), ("wide", 8.0, False), ("kept", 16.0, False)])
def test_a_fresh_inversion_is_taken_only_when_another_width_has_more_q(monkeypatch, shape, q_hot, better):
    kept = Coil(Shape("kept"), 10.0)
    fresh = Coil(Shape(shape), q_hot)
    monkeypatch.setattr(sizing, "refit_spiral", lambda value, intent, what, previous: fresh)
    assert (sizing.better_inversion(100e-12, None, "LS", kept) is fresh) == better
