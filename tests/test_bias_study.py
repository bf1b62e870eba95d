import json
from dataclasses import replace
from pathlib import Path

import pytest

from plumbguard import bias, bias_study, cli, design, spiral
from plumbguard.bias_study import BiasStudyError, Corner, Disabled, Point, Result, Spread, Start
from plumbguard.sizing import Pad

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "bias_study.toml"
BIAS = ROOT / "specs" / "bias.toml"
TIMEOUT_S = 120
TT = Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")

# the sized lna_a of build/lna_a/design.json, written out so the tests need no sizing run
SPIRALS = {"LG": {"w": 5.5, "s": 2.1, "d": 57.79, "nr_r": 2}, "LS": {"w": 8.5, "s": 2.1, "d": 46.24, "nr_r": 1},
           "LD1": {"w": 7.5, "s": 5.0, "d": 117.3, "nr_r": 1}, "LD2": {"w": 6.5, "s": 2.1, "d": 67.23, "nr_r": 2}}
DESIGN_JSON = {
    "frequency_hz": 24e9,
    "design_corner": "ss_hot",
    "m2_ratio": 1.0,
    "instances": {"M1": 15, "M2": 15, "M3": 10, "M4": 10},
    "unit": {"ng": 3, "finger_um": 2.0, "length_um": 0.13},
    "currents_a": {"stage_1": 4.0909e-3, "stage_2": 2.7273e-3, "reference": 0.45e-3},
    "pad": {"kit": {"c1": 109.86e-15, "g1": 0.4236e-3}},
    "input": {"cgs": 0.0, "ci": 1.3263e-12, "rb1": 9000.0},
    "output": {"cc": 431.37e-15, "cout": 32.63e-15},
    "spirals": SPIRALS,
}
DESIGN = design.Design(
    path=Path("design.json"), frequency=24e9, design_corner="ss_hot", m2_ratio=1.0,
    instances=DESIGN_JSON["instances"], ng=3, finger_um=2.0, length_um=0.13,
    currents={"stage_1": 4.0909e-3, "stage_2": 2.7273e-3},
    pads={"kit": Pad("kit", 109.86e-15, 0.4236e-3, "kit view")}, cgs=0.0, ci=1.3263e-12, rb1=9000.0,
    cc=431.37e-15, cout=32.63e-15,
    spirals={name: spiral.geometry(shape["w"], shape["s"], shape["d"], shape["nr_r"])
             for name, shape in SPIRALS.items()})

def spread(candidate, power_mw, s21_db, low_mw=8.0, low_db=10.0):
    return Spread(candidate, low_mw * 1e-3, power_mw * 1e-3, low_db, s21_db)


def start(candidate="vgs_r", **changes):
    values = dict(candidate=candidate, corner="tt", vdd=1.2, stage_1_a=4.09e-3, stage_2_a=2.73e-3, cell_a=0.45e-3,
                  reference_a=91e-6, reference_v=0.41, last_outside_s=0.95e-6, final_error=1e-5, run="start-x")
    values.update(changes)
    return Start(**values)


def fake_result(chosen="vgs_r", starts=None, disabled=None, cell=None):
    study = bias_study.load(SPEC)
    spreads = [spread("vgs_r", 9.0, 15.0), spread("constant_gm", 12.0, 15.5)]
    found = next(item for item in spreads if item.candidate == chosen)
    points = [Point(kind, name, 1.2, 4e-3, 2.7e-3, 0.45e-3, 90e-6, 0.4, 0.44, 0.47, 13.0, -25.0, f"point-{kind}-{name}")
              for kind in bias.REFERENCES for name in CORNERS]
    off = disabled or [Disabled(kind, "ff_hot", 80e-9, {"supply": 1e-4}, f"disabled-{kind}")
                       for kind in bias.REFERENCES]
    return Result(study, cell or bias.load(BIAS), DESIGN, [TT], points, spreads, found, "reason",
                  starts or [start(kind) for kind in bias.REFERENCES], off, 24, "test")


# the committed inputs

def test_the_committed_study_file_loads():
    study = bias_study.load(SPEC)
    assert set(study.candidates) == set(bias.REFERENCES)
    assert study.supply_v == 1.2 and study.disabled_corner == "ff_hot"


def test_the_committed_bias_names_the_studys_own_candidate():
    study = bias_study.load(SPEC)
    cell = bias.load(BIAS)
    assert cell.reference == study.candidates[cell.reference.kind]


@pytest.mark.parametrize("old, new, message", [
    ("supply_v = 1.2", "supply_v = -1.2", "supply_v must be above zero"),
    ('pad = "kit"', 'pad = "pads"', "pad must be one of kit, junction, design"),
    ("tolerance = 0.02", "tolerance = 1.5", "startup.tolerance is a fraction"),
    ("hold_us = 1.0", "hold_us = 2.5", "must leave hold_us after the supply's rise"),
    ("least = 0.5", "least = 1.5", "working.least must lie below 1"),
    ("ratio = 8", "ratio = 1", "ratio of a constant_gm reference must be 2 or more"),
    ("[candidates.constant_gm.resistor]", "[candidates.bandgap.resistor]", "unknown keys bandgap"),
])
def test_a_garbled_study_file_fails(tmp_path, old, new, message):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "specs" / "bias_study.toml"
    path.parent.mkdir()
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BiasStudyError, match=message):
        bias_study.load(path)


def test_a_missing_study_file_fails(tmp_path, capsys):
    assert cli.main(["bias-study", str(tmp_path / "none.toml"), "--output", str(tmp_path / "out"),
                     "--workers", "1"]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# design.json

def write_design(tmp_path, data):
    path = tmp_path / "design.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_design_json_is_read_as_the_sizing_writes_it(tmp_path):
    path = write_design(tmp_path, DESIGN_JSON)
    assert bias_study.load_design(path, "kit") == replace(DESIGN, path=path)


def test_design_without_the_studys_pad_view_fails(tmp_path):
    with pytest.raises(BiasStudyError, match="design has no pad.junction"):
        bias_study.load_design(write_design(tmp_path, DESIGN_JSON), "junction")


@pytest.mark.parametrize("text, message", [
    ("{\"instances\": ", "not readable as JSON"),
    ("[1, 2]", "design must be a JSON object"),
    (json.dumps({**DESIGN_JSON, "instances": {"M1": 15, "M2": 15, "M3": 10}}), "design has no instances.M4"),
    (json.dumps({**DESIGN_JSON, "unit": {"ng": 2.5, "finger_um": 2.0, "length_um": 0.13}}),
     "unit.ng must be a whole number"),
    (json.dumps({**DESIGN_JSON, "input": {"cgs": 0.0, "ci": 1e-12, "rb1": "9k"}}), "input.rb1 must be a finite number"),
])
def test_a_garbled_design_fails(tmp_path, text, message):
    with pytest.raises(BiasStudyError, match=message):
        bias_study.load_design(write_design(tmp_path, text), "kit")


def test_a_missing_design_fails_before_any_run(tmp_path, capsys):
    # the study's paths are taken from the folder above its own, here a copy of the inputs it needs
    for name in ("signoff/lna_a.limits.toml", "specs/bias.toml", "specs/bias_study.toml"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    output = tmp_path / "out"
    assert cli.main(["bias-study", str(tmp_path / "specs/bias_study.toml"), "--output", str(output),
                     "--workers", "1"]) == 1
    error = capsys.readouterr().err
    assert "design " in error and "design.json does not exist (make size writes it)" in error
    assert not output.exists()


def test_a_mirror_unit_other_than_the_sized_one_fails():
    cell = bias.load(BIAS)
    with pytest.raises(BiasStudyError, match="the mirror's unit is 3 x 2/0.13 um and the sized unit"):
        bias_study.check_unit(cell, replace(DESIGN, finger_um=1.0), "specs/bias.toml")


# the choice

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_smaller_spread_in_either_order(order):
    spreads = [spread("vgs_r", 9.0, 15.0), spread("constant_gm", 12.0, 15.5)]
    chosen, reason = bias_study.pick([spreads[index] for index in order])
    assert chosen.candidate == "vgs_r"
    assert "smaller in power and smaller in S21" in reason


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_weighs_a_split_by_the_sum_of_relative_spreads(order):
    # 1.0 mW more of power (1/8) outweighs 0.5 dB less of S21 (0.059 as a voltage ratio)
    spreads = [spread("vgs_r", 9.0, 16.0), spread("constant_gm", 10.0, 15.5)]
    chosen, reason = bias_study.pick([spreads[index] for index in order])
    assert chosen.candidate == "vgs_r"
    assert "smaller in power and larger in S21" in reason


def test_the_power_of_a_point_against_a_hand_calculation():
    # 1.2 V times (4 + 2.7 + 0.45) mA is 8.58 mW
    item = Point("vgs_r", "tt", 1.2, 4e-3, 2.7e-3, 0.45e-3, 90e-6, 0.4, 0.44, 0.47, 13.0, -25.0, "x")
    assert item.power_w == pytest.approx(8.58e-3, rel=1e-9)
    assert "     - 8.58\n" in bias_study.table_rst(fake_result())


def test_pick_fails_when_the_spreads_are_alike():
    with pytest.raises(BiasStudyError, match="spread alike"):
        bias_study.pick([spread("vgs_r", 9.0, 15.0), spread("constant_gm", 9.0, 15.0)])


def test_spread_needs_every_corner():
    points = [Point("vgs_r", name, 1.2, 4e-3, 2.7e-3, 0.45e-3, 90e-6, 0.4, 0.44, 0.47, 13.0, -25.0, "x")
              for name in CORNERS[:3]]
    with pytest.raises(BiasStudyError, match="the spread needs ff_cold, ff_hot, ss_hot, tt"):
        bias_study.spread("vgs_r", points, CORNERS, 1.2)


def test_spread_leaves_out_the_corners_own_supply():
    points = [Point("vgs_r", name, 1.2, 4e-3, 2.7e-3, 0.45e-3, 90e-6, 0.4, 0.44, 0.47, 13.0 + index, -25.0, "x")
              for index, name in enumerate(CORNERS)]
    points.append(Point("vgs_r", "ff_hot", 1.32, 6e-3, 4e-3, 0.5e-3, 90e-6, 0.4, 0.44, 0.47, 20.0, -25.0, "x"))
    found = bias_study.spread("vgs_r", points, CORNERS, 1.2)
    assert (found.s21_low_db, found.s21_high_db) == (13.0, 16.0)


def test_a_spec_that_names_the_other_candidate_fails():
    result = fake_result(chosen="constant_gm")
    problems = result.problems()
    assert any("names the V_GS/R reference, and the study chooses constant-gm" in problem for problem in problems)


def test_a_spec_with_other_sizes_than_the_candidate_fails():
    cell = bias.load(BIAS)
    other = replace(cell.reference, ratio=cell.reference.ratio + 1)
    problems = fake_result(cell=cell.with_reference(other)).problems()
    assert any("differ from [candidates.vgs_r]" in problem for problem in problems)


def test_the_committed_spec_with_its_own_choice_has_no_problem():
    assert fake_result().problems() == []


# start-up and EN low

@pytest.mark.parametrize("changes, message", [
    ({"final_error": 0.0201}, "ends 2.0 % from the operating point"),
    ({"last_outside_s": 2.01e-6}, "later than 2 us"),
    ({"stage_1_a": 0.49 * 4.0909e-3}, "0.49 of the sized current"),
    ({"stage_2_a": 2.01 * 2.7273e-3}, "2.01 of the sized current"),
])
def test_a_start_up_that_does_not_reach_the_working_state_fails(changes, message):
    study = bias_study.load(SPEC)
    found = bias_study.start_problem(start(**changes), DESIGN, study)
    assert found and message in found
    assert any(message in problem for problem in fake_result(starts=[start(**changes)]).problems())


@pytest.mark.parametrize("changes", [{"final_error": 0.0199}, {"last_outside_s": 1.99e-6},
                                     {"stage_1_a": 0.51 * 4.0909e-3}, {"stage_2_a": 1.99 * 2.7273e-3}])
def test_a_start_up_just_inside_the_limits_holds(changes):
    assert bias_study.start_problem(start(**changes), DESIGN, bias_study.load(SPEC)) is None


def test_a_start_up_run_that_prints_a_figure_twice_fails(tmp_path, fake_ngspice):
    fake_ngspice([f"{name} = 1.0" for name in bias_study.START_FIGURES] + ["last_outside = 2.0"])
    runner = bias_study.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    study = bias_study.load(SPEC)
    with pytest.raises(BiasStudyError, match="printed last_outside 2 times"):
        bias_study.start(runner, bias.load(BIAS), DESIGN, TT, study, "start-x")


def test_a_run_without_a_figure_fails(tmp_path, fake_ngspice):
    fake_ngspice(["leakage = 1e-8"])
    runner = bias_study.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    with pytest.raises(BiasStudyError, match="printed no 'node_"):
        bias_study.disabled(runner, bias.load(BIAS), TT, "disabled-x")


@pytest.mark.parametrize("leakage_a, node_v, message", [
    (200.1e-9, 0.0, "draws 200.1 nA, past the 200 nA allowed"),
    (80e-9, 10.1e-3, "supply sits at 10.1 mV, above the 10 mV allowed"),
    (80e-9, -10.1e-3, "supply sits at -10.1 mV"),
])
def test_en_low_just_past_a_limit_fails(leakage_a, node_v, message):
    item = Disabled("vgs_r", "ff_hot", leakage_a, {"supply": node_v, "pgate": 0.0}, "disabled-x")
    problems = bias_study.disabled_problems(item, bias_study.load(SPEC))
    assert len(problems) == 1 and message in problems[0]


def test_en_low_just_inside_the_limits_holds():
    item = Disabled("vgs_r", "ff_hot", 199.9e-9, {"supply": 9.9e-3}, "disabled-x")
    assert bias_study.disabled_problems(item, bias_study.load(SPEC)) == []


def test_every_pulled_net_is_read_with_en_low():
    cell = bias.load(BIAS)
    nodes = bias_study.disabled_nodes(cell)
    assert set(bias.internal_nets(cell)) | {"BIAS1", "BIAS3", "CASC1", "CASC2"} == set(nodes)
    deck = bias_study.disabled_deck(cell, TT)
    assert all(f"print {bias_study.node_name(net)}" in deck for net in nodes)


# output

def test_the_table_says_how_it_was_made_and_repeats_exactly():
    result = fake_result()
    first = bias_study.table_rst(result)
    assert first.splitlines()[0].startswith(".. generated by test; edit specs/bias_study.toml or specs/bias.toml")
    assert bias_study.table_rst(result) == first


# one figure by hand

def test_vgs_r_current_against_vgs_over_the_rppd_by_hand(tmp_path):
    # rppd of 0.5 um at tt: 260 ohm a square over 0.506 um and 35 ohm um at each end, so a wrong sheet,
    # segment count or MN2 count shows as far more than 3 %
    study = bias_study.load(SPEC)
    cell = bias.load(BIAS).with_reference(study.candidates["vgs_r"])
    resistor = cell.reference.resistor
    ohms = resistor.segments * (260 * resistor.segment_length_um / 0.506 + 2 * 35 / 0.5)
    runner = bias_study.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    found = bias_study.start(runner, cell, DESIGN, TT, study, "start-hand")
    assert found.reference_a == pytest.approx(found.reference_v / ohms, rel=0.03)
    assert bias_study.start_problem(found, DESIGN, study) is None
