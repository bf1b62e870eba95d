import json
from dataclasses import replace
from pathlib import Path

import pytest

from plumbguard import bias, bias_study, cli, design
from plumbguard.bias_study import BiasStudyError, Corner, Disabled, Point, Result, Spread, Start

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "bias_study.toml"
BIAS = ROOT / "specs" / "bias.toml"
LIMITS = ROOT / "signoff" / "lna_a.limits.toml"
TIMEOUT_S = 120
TT = Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
SS_HOT = Corner("ss_hot", "ss", 1.08, 125.0, "wcs", "wcs")
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")

# the folded lna_a of the sizing, written out so the tests need no sizing run
CASE = ROOT / "tests" / "cases" / "design_fold.json"
DESIGN_JSON = json.loads(CASE.read_text())
DESIGN = design.load(CASE, BiasStudyError)
CURRENTS = {"stage_1": 4.09091e-3, "m2": 2.27273e-3, "stage_2": 1.81818e-3}
ROW = bias_study.PowerRow("power_mw", 12e-3, 1.2)


def point(candidate="vgs_r", corner="tt", vdd=1.2, **changes):
    values = dict(candidate=candidate, corner=corner, vdd=vdd, stage_1_a=4.1e-3, m2_a=2.25e-3, stage_2_a=1.8e-3,
                  cell_a=0.5e-3, reference_a=90e-6, reference_v=0.4, replica_v=1.0, supply_v=1.17,
                  saturation_v=0.15, drain1_v=1.1, drain2_v=1.2, s21_db=13.0, s11_db=-25.0,
                  run=f"point-{candidate}-{corner}-{vdd:g}v")
    values.update(changes)
    return Point(**values)


def spread(candidate, power_mw, s21_db, low_mw=8.0, low_db=10.0):
    return Spread(candidate, low_mw * 1e-3, power_mw * 1e-3, low_db, s21_db)


def start(candidate="vgs_r", **changes):
    values = dict(candidate=candidate, corner="tt", vdd=1.2, stage_1_a=4.1e-3, m2_a=2.25e-3, stage_2_a=1.8e-3,
                  cell_a=0.5e-3, reference_a=91e-6, reference_v=0.41, last_outside_s=0.95e-6, final_error=1e-5,
                  run="start-x")
    values.update(changes)
    return Start(**values)


def fake_result(chosen="vgs_r", starts=None, disabled=None, cell=None, points=None):
    study = bias_study.load(SPEC)
    spreads = [spread("vgs_r", 9.0, 15.0), spread("constant_gm", 12.0, 15.5)]
    found = next(item for item in spreads if item.candidate == chosen)
    points = points or [point(kind, name) for kind in bias.REFERENCES for name in CORNERS]
    off = disabled or [Disabled(kind, "ff_hot", 80e-9, 1e-5, {"supply": 1e-4}, f"disabled-{kind}")
                       for kind in bias.REFERENCES]
    return Result(study, cell or bias.load(BIAS), DESIGN, [TT, SS_HOT], points, spreads, found, "reason",
                  starts or [start(kind) for kind in bias.REFERENCES], off, ROW, 24, "test")


# the committed inputs

def test_the_committed_study_file_loads():
    study = bias_study.load(SPEC)
    assert set(study.candidates) == set(bias.REFERENCES)
    assert study.supply_v == 1.2 and study.disabled_corner == "ff_hot"
    assert (study.ratio_least, study.ratio_most) == (0.8, 1.2)
    assert (study.power_row, study.power_corner, study.replica_corner) == ("power_mw", "ff_cold", "ss_hot")
    assert study.replica_below_v == pytest.approx(0.08)


def test_the_power_row_is_read_with_its_supply():
    assert bias_study.power_row(LIMITS, "power_mw") == bias_study.PowerRow("power_mw", pytest.approx(12e-3), 1.2)
    with pytest.raises(BiasStudyError, match="expected one spec row 'power_w'"):
        bias_study.power_row(LIMITS, "power_w")
    with pytest.raises(BiasStudyError, match="spec row disabled_ua must hold a max in mW"):
        bias_study.power_row(LIMITS, "disabled_ua")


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
    ("least = 0.8", "least = 0.4", "the ratio's limits must lie within those of the working state"),
    ("most = 1.2", "most = 0.95", "ratio.least must lie below 1 and ratio.most above it"),
    ("below_mv = 80.0", "below_mv = -1.0", "replica.below_mv must be above zero"),
    ('row = "power_mw"', "row = 12", "power.row must name a spec row"),
    ('corner = "ss_hot"', 'corner = ""', "replica.corner must be a corner name"),
    ("[replica]", "[replicas]", "missing replica"),
    ("below_mv = 80.0", "below_mv = 80.0\nspare = 1", "unknown keys spare"),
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
    found = bias_study.load_design(write_design(tmp_path, DESIGN_JSON), "kit")
    assert found.topology == "folded" and found.currents == pytest.approx(CURRENTS)
    assert (found.fold.feed_ohm, found.fold.rb2, found.fold.gate2_bypass) == (4.0, 2000.0, 2e-12)
    assert found.fold.header == design.Header(5.0, 40, 0.13)
    assert set(found.spirals) == {"LG", "LS", "Lf1", "Lf2", "LD1", "LD2"}


def test_design_without_the_studys_pad_view_fails(tmp_path):
    with pytest.raises(BiasStudyError, match="design has no pad.design"):
        bias_study.load_design(write_design(tmp_path, DESIGN_JSON), "design")


def test_a_stacked_design_fails(tmp_path):
    stacked = {key: value for key, value in DESIGN_JSON.items() if key != "fold"}
    stacked["topology"] = "stacked"
    with pytest.raises(BiasStudyError, match="topology is 'stacked', and the bias cell feeds the folded stage 1"):
        bias_study.load_design(write_design(tmp_path, stacked), "kit")


def changed(path, value):
    data = json.loads(json.dumps(DESIGN_JSON))
    table = data
    for key in path[:-1]:
        table = table[key]
    if value is None:
        del table[path[-1]]
    else:
        table[path[-1]] = value
    return json.dumps(data)


@pytest.mark.parametrize("text, message", [
    ("{\"instances\": ", "not readable as JSON"),
    ("[1, 2]", "design must be a JSON object"),
    (changed(("instances", "M4"), None), "design has no instances.M4"),
    (changed(("unit", "ng"), 2.5), "unit.ng must be a whole number"),
    (changed(("input", "rb1"), "9k"), "input.rb1 must be a finite number"),
    (changed(("currents_a", "m2"), None), "design has no currents_a.m2"),
    (changed(("fold", "rb2"), "2k"), "fold.rb2 must be a finite number"),
    (changed(("fold", "header", "fingers"), 40.5), "fold.header.fingers must be a whole number"),
    (changed(("spirals", "Lf2"), None), "design has no spirals.Lf2.w"),
    (changed(("topology",), "merged"), "topology must be one of stacked, folded"),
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


@pytest.mark.parametrize("changes", [{"finger_um": 1.0}, {"length_um": 0.15}])
def test_a_mirror_finger_other_than_the_sized_one_fails(changes):
    cell = bias.load(BIAS)
    bias_study.check_unit(cell, DESIGN, "specs/bias.toml")
    with pytest.raises(BiasStudyError, match="the mirror's finger is 2/0.13 um and the sized unit of M1 and M3"):
        bias_study.check_unit(cell, replace(DESIGN, **changes), "specs/bias.toml")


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
    # 1.2 V times (4.1 + 2.25 + 1.8 + 0.5) mA is 10.38 mW
    item = point()
    assert item.power_w == pytest.approx(10.38e-3, rel=1e-9)
    assert "     - 10.38\n" in bias_study.table_rst(fake_result())


def test_pick_fails_when_the_spreads_are_alike():
    with pytest.raises(BiasStudyError, match="spread alike"):
        bias_study.pick([spread("vgs_r", 9.0, 15.0), spread("constant_gm", 9.0, 15.0)])


def test_spread_needs_every_corner():
    points = [point("vgs_r", name) for name in CORNERS[:3]]
    with pytest.raises(BiasStudyError, match="the spread needs ff_cold, ff_hot, ss_hot, tt"):
        bias_study.spread("vgs_r", points, CORNERS, 1.2)


def test_spread_leaves_out_the_corners_own_supply():
    points = [point("vgs_r", name, s21_db=13.0 + index) for index, name in enumerate(CORNERS)]
    points.append(point("vgs_r", "ff_hot", 1.32, stage_1_a=6e-3, m2_a=2e-3, stage_2_a=4e-3, s21_db=20.0))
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


# stage currents, power and the replica

STAGE_CURRENTS = [("stage_1", 4.09091e-3, "M1"), ("m2", 2.27273e-3, "M2"), ("stage_2", 1.81818e-3, "stage 2")]


@pytest.mark.parametrize("stage, current, label", STAGE_CURRENTS)
@pytest.mark.parametrize("ratio, inside", [(0.7999, False), (0.8001, True), (1.1999, True), (1.2001, False)])
def test_a_stage_current_just_past_its_ratio_fails(stage, current, label, ratio, inside):
    problems = bias_study.ratio_problems(point(**{f"{stage}_a": ratio * current}), DESIGN, bias_study.load(SPEC))
    if inside:
        assert problems == []
    else:
        assert len(problems) == 1 and f"{label} draws" in problems[0] and f"{ratio:.3f} of the design's" in problems[0]


def test_the_ratio_is_the_current_over_the_designs():
    item = point(stage_1_a=4.2954555e-3, m2_a=2.3863665e-3, stage_2_a=1.636362e-3)
    assert [item.ratio(DESIGN, stage) for stage, _, _ in STAGE_CURRENTS] == pytest.approx([1.05, 1.05, 0.9])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_extremes_take_the_lowest_and_highest_ratio_in_any_order(order):
    points = [point(corner="tt", m2_a=2.3e-3), point(corner="ss_hot", m2_a=2.0e-3),
              point(corner="ff_cold", m2_a=2.4e-3)]
    low, high = bias_study.extremes([points[index] for index in order], DESIGN, "m2")
    assert (low.corner, high.corner) == ("ss_hot", "ff_cold")


def test_the_power_row_just_past_its_limit_fails():
    # 1.2 V times (4.1 + 2.25 + 1.8 + 1.85) mA is 12 mW
    at = point(corner="ff_cold", cell_a=1.85e-3)
    assert at.power_w == pytest.approx(12e-3, rel=1e-12)
    assert bias_study.power_problems([replace(at, cell_a=1.8499e-3)], ROW) == []
    problems = bias_study.power_problems([replace(at, cell_a=1.8501e-3)], ROW)
    assert len(problems) == 1 and "ff_cold (1.2 V): power 12.00 mW, above the power_mw row's 12 mW" in problems[0]
    assert bias_study.power_problems([replace(at, vdd=1.32, cell_a=4e-3)], ROW) == []


def test_the_power_point_is_the_rows_supply_at_the_named_corner():
    points = [point(corner="ff_cold", vdd=1.32), point(corner="ff_cold"), point(corner="tt")]
    assert bias_study.power_point(points, ROW, "ff_cold") is points[1]
    with pytest.raises(BiasStudyError, match="the power row needs one point at ss_hot and 1.2 V, found 0"):
        bias_study.power_point(points, ROW, "ss_hot")


@pytest.mark.parametrize("replica_v, problems", [(1.0299, 0), (1.0301, 1)])
def test_mp3_just_out_of_saturation_fails(replica_v, problems):
    # supply 1.18 V less 150 mV of saturation leaves the replica's drain 1.03 V at most
    item = point(replica_v=replica_v, supply_v=1.18)
    found = bias_study.replica_problems(item, bias_study.load(SPEC), 1.08)
    assert len(found) == problems
    if problems:
        assert "leaves MP3 0.1 mV short of its 150 mV saturation voltage" in found[0]


@pytest.mark.parametrize("replica_v, problems", [(0.8171, 0), (0.8169, 1)])
def test_a_replica_drain_just_past_its_limit_at_ss_hot_fails(replica_v, problems):
    # 1.08 V less 183 mV of saturation is 0.897 V, and 80 mV below it is 0.817 V
    item = point(corner="ss_hot", vdd=1.08, replica_v=replica_v, supply_v=1.03, saturation_v=0.183)
    study = bias_study.load(SPEC)
    found = bias_study.replica_problems(item, study, 1.08)
    assert len(found) == problems
    if problems:
        assert "sits 80.1 mV below VDD less MP3's saturation voltage, past the 80 mV allowed" in found[0]
    # the same drain on another supply or at another corner is held to saturation alone
    assert bias_study.replica_problems(replace(item, vdd=1.2, supply_v=1.15), study, 1.08) == []
    assert bias_study.replica_problems(replace(item, corner="tt"), study, 1.08) == []


def test_the_result_fails_on_the_chosen_candidates_points_alone():
    points = [point(kind, name) for kind in bias.REFERENCES for name in CORNERS]
    points[-1] = replace(points[-1], stage_1_a=1.3 * 4.09091e-3)
    assert points[-1].candidate == "constant_gm"
    assert fake_result(points=points).problems() == []
    problems = fake_result(chosen="constant_gm", points=points, cell=constant_gm_cell()).problems()
    assert len(problems) == 1 and "constant-gm at ff_hot (1.2 V): M1 draws" in problems[0]


def constant_gm_cell():
    cell = bias.load(BIAS)
    return cell.with_reference(bias_study.load(SPEC).candidates["constant_gm"])


# the decks

def test_the_fold_deck_holds_the_header_rb2_and_cb2():
    cell = bias.load(BIAS)
    deck = bias_study.two_stage_deck(cell, DESIGN, "kit", TT, 1.2, 2e-12)
    lines = deck.splitlines()
    assert "xheader header 0 supply1 supply1 sg13_lv_pmos w=200.0u l=0.13u ng=40" in lines
    assert "rfeed header feed 4.0" in lines and "cfeed feed 0 2e-12" in lines
    assert "rb2 bias1 gate2 2000.0" in lines and "cb2 gate2 0 2e-12" in lines
    assert "xbias cell_vdd 0 vdd enb bias1 bias3 casc2 bias" in lines
    assert len([line for line in lines if line.startswith("xm1_")]) == 9
    assert len([line for line in lines if line.startswith("xm2_")]) == 5
    assert all(" drain2 gate2 source2 0 " in line for line in lines if line.startswith("xm2_"))
    assert "{{" not in deck and "casc1" not in deck


def test_the_start_deck_holds_the_header_rb2_and_cb2():
    cell = bias.load(BIAS)
    deck = bias_study.start_deck(cell, DESIGN, TT, 2e-12, bias_study.load(SPEC))
    lines = deck.splitlines()
    assert "xheader header 0 supply1 supply1 sg13_lv_pmos w=200.0u l=0.13u ng=40" in lines
    assert "rb2 bias1 gate2 2000.0" in lines and "cb2 gate2 0 2e-12" in lines
    assert any(line.startswith("rlf1 feed drain1 ") for line in lines)
    assert any(line.startswith("rlf2 source2 0 ") for line in lines)
    assert "{{" not in deck


# start-up and EN low

@pytest.mark.parametrize("changes, message", [
    ({"final_error": 0.0201}, "ends 2.0 % from the operating point"),
    ({"last_outside_s": 2.01e-6}, "later than 2 us"),
    ({"stage_1_a": 0.49 * 4.09091e-3}, "M1 current is 0.49 of the sized current"),
    ({"m2_a": 0.49 * 2.27273e-3}, "M2 current is 0.49 of the sized current"),
    ({"stage_2_a": 2.01 * 1.81818e-3}, "stage 2 current is 2.01 of the sized current"),
])
def test_a_start_up_that_does_not_reach_the_working_state_fails(changes, message):
    study = bias_study.load(SPEC)
    found = bias_study.start_problem(start(**changes), DESIGN, study)
    assert found and message in found
    assert any(message in problem for problem in fake_result(starts=[start(**changes)]).problems())


@pytest.mark.parametrize("changes", [{"final_error": 0.0199}, {"last_outside_s": 1.99e-6},
                                     {"stage_1_a": 0.51 * 4.09091e-3}, {"m2_a": 1.99 * 2.27273e-3},
                                     {"stage_2_a": 1.99 * 1.81818e-3}])
def test_a_start_up_just_inside_the_limits_holds(changes):
    assert bias_study.start_problem(start(**changes), DESIGN, bias_study.load(SPEC)) is None


def test_a_start_up_run_that_prints_a_figure_twice_fails(tmp_path, fake_ngspice):
    fake_ngspice([f"{name} = 1.0" for name in bias_study.START_FIGURES] + ["last_outside = 2.0"])
    runner = bias_study.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    study = bias_study.load(SPEC)
    with pytest.raises(BiasStudyError, match="printed last_outside 2 times"):
        bias_study.start(runner, bias.load(BIAS), DESIGN, TT, study, "start-x")


def test_a_run_without_a_figure_fails(tmp_path, fake_ngspice):
    fake_ngspice(["leakage = 1e-8", "enb_low = 0"])
    runner = bias_study.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    with pytest.raises(BiasStudyError, match="printed no 'node_"):
        bias_study.disabled(runner, bias.load(BIAS), TT, "disabled-x")


@pytest.mark.parametrize("leakage_a, node_v, enb_v, message", [
    (200.1e-9, 0.0, 0.0, "draws 200.1 nA, past the 200 nA allowed"),
    (80e-9, 10.1e-3, 0.0, "supply sits at 10.1 mV, above the 10 mV allowed"),
    (80e-9, -10.1e-3, 0.0, "supply sits at -10.1 mV"),
    (80e-9, 0.0, 10.1e-3, "ENB sits 10.1 mV from VDD"),
])
def test_en_low_just_past_a_limit_fails(leakage_a, node_v, enb_v, message):
    item = Disabled("vgs_r", "ff_hot", leakage_a, enb_v, {"supply": node_v, "pgate": 0.0}, "disabled-x")
    problems = bias_study.disabled_problems(item, bias_study.load(SPEC))
    assert len(problems) == 1 and message in problems[0]


def test_en_low_just_inside_the_limits_holds():
    item = Disabled("vgs_r", "ff_hot", 199.9e-9, 9.9e-3, {"supply": 9.9e-3}, "disabled-x")
    assert bias_study.disabled_problems(item, bias_study.load(SPEC)) == []


def test_every_pulled_net_is_read_with_en_low():
    cell = bias.load(BIAS)
    nodes = bias_study.disabled_nodes(cell)
    assert set(bias.internal_nets(cell)) | {"BIAS1", "BIAS3", "CASC2"} == set(nodes)
    deck = bias_study.disabled_deck(cell, TT)
    assert all(f"print {bias_study.node_name(net)}" in deck for net in nodes)
    assert "xbias vdd 0 0 enb bias1 bias3 casc2 bias" in deck


# output

def test_the_table_says_how_it_was_made_and_repeats_exactly():
    result = fake_result()
    first = bias_study.table_rst(result)
    assert first.splitlines()[0].startswith(".. generated by test; edit specs/bias_study.toml or specs/bias.toml")
    assert bias_study.table_rst(result) == first


# the replica on the committed cell

def test_the_replica_drain_at_ss_hot_against_its_limit(tmp_path):
    # the committed cell on the sized fold at ss_hot: MP3 in saturation and the replica's drain within
    # 80 mV of VDD less MP3's saturation voltage, M1's drain higher and M2's higher still
    study = bias_study.load(SPEC)
    runner = bias_study.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    found = bias_study.point(runner, bias.load(BIAS), DESIGN, "kit", SS_HOT, 1.08, study.bypass_f, "point-hand")
    assert 0 <= found.headroom_v and found.below_v <= study.replica_below_v
    assert bias_study.replica_problems(found, study, 1.08) == []
    assert found.replica_v < found.drain1_v < found.drain2_v <= 1.08
    assert found.supply_v < 1.08


def test_the_committed_cell_holds_each_stage_near_the_committed_designs_current_at_tt(tmp_path):
    # the mirror's legs are trimmed to the sized currents at tt, so M1 and stage 2 lie within 3 %; M2's gate
    # shares BIAS1 through RB2, so its current follows its instance count and is held to the study's ratio
    committed = design.load(ROOT / "tests" / "cases" / "design_lna_a.json", BiasStudyError)
    study = bias_study.load(SPEC)
    runner = bias_study.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    found = bias_study.point(runner, bias.load(BIAS), committed, "kit", TT, 1.2, study.bypass_f, "point-tt")
    assert [found.ratio(committed, "stage_1"), found.ratio(committed, "stage_2")] == pytest.approx([1, 1], abs=0.03)
    assert bias_study.ratio_problems(found, committed, study) == []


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
