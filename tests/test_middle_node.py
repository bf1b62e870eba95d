import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from plumbguard import cli, middle_node, sizing
from plumbguard.middle_node import Diffusion, Figures, MiddleNodeError, Stack

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests" / "cases" / "design_lna_a.json"
SPEC = ROOT / "specs" / "lna_a.toml"
TABLE = ROOT / "tests" / "cases" / "operating_sizing.json"
TIMEOUT_S = 120
RULES = Diffusion(0.34, 0.38, 0.18)


# the interstage spiral

def test_lm_is_the_hand_resonance():
    omega = 2 * math.pi * 24e9
    assert middle_node.lm_inductance(155.1e-15, 24e9) == pytest.approx(1 / (omega ** 2 * 155.1e-15), rel=1e-12)
    assert middle_node.lm_inductance(155.1e-15, 24e9) == pytest.approx(283.5e-12, rel=1e-3)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, float("nan"), "155f"])
def test_lm_of_no_capacitance_fails(capacitance):
    with pytest.raises(MiddleNodeError):
        middle_node.lm_inductance(capacitance, 24e9)


def test_the_inverted_lm_resonates_the_node():
    intent = sizing.load_intent(SPEC)
    corners = sizing.load_limits(intent.limits).corners
    inputs = SimpleNamespace(design=SimpleNamespace(frequency=24e9), intent=intent)
    found = middle_node.interstage(155.1e-15, inputs, corners)
    omega = 2 * math.pi * 24e9
    assert omega * found.inductance == pytest.approx(1 / (omega * 155.1e-15), rel=2e-3)
    assert set(found.q) == {corner.name for corner in corners}
    assert found.q["ss_hot"] < found.q["tt"] < found.q["ff_cold"]


# headroom

def test_headroom_is_vds1_less_vdsat1():
    assert middle_node.headroom(0.354, 0.256) == pytest.approx(0.098, abs=1e-12)
    stack = Stack(1.0, False, 2.0, 3.677e-3, 0.354, 0.256, 0.726, 155.1e-15)
    assert stack.headroom == pytest.approx(0.098, abs=1e-12)
    assert Stack(1.0, False, 2.0, 3.677e-3, 0.250, 0.256, 0.726, 155.1e-15).headroom == pytest.approx(-0.006)


@pytest.mark.parametrize("ratio, finger", [(1.0, 2.0), (1.5, 3.0), (2.0, 4.0), (5.0, 10.0)])
def test_m2_is_widened_by_its_fingers(ratio, finger):
    assert middle_node.m2_finger_um(middle_node.load_design(DESIGN), ratio) == finger


def test_m2_just_past_the_models_finger_range_fails():
    with pytest.raises(MiddleNodeError, match="outside the model"):
        middle_node.m2_finger_um(middle_node.load_design(DESIGN), 5.005)


# the merged unit

def test_the_diffusions_from_the_rules():
    assert middle_node.diffusion_lengths() == RULES


def test_the_rules_give_the_kits_own_z1_and_z2():
    assert middle_node.kit_lengths() == (RULES.end, RULES.between)


def test_a_wrong_kit_fails():
    with pytest.raises(MiddleNodeError, match="nokit"):
        middle_node.kit_lengths("nokit")


def test_the_merged_unit_of_three_fingers_by_hand():
    unit = middle_node.merged_unit(3, 2.0, RULES)
    # an end and a between diffusion on each outer terminal, three shared middles split in two
    assert unit.source_area == pytest.approx(2.0 * 0.34 + 2.0 * 0.38)
    assert unit.source_perimeter == pytest.approx(2 * (2.0 + 0.34) + 2 * (2.0 + 0.38))
    assert unit.drain_area == pytest.approx(1.44)
    assert unit.drain_perimeter == pytest.approx(9.44)
    assert unit.middle_area == pytest.approx(3 * 2.0 * 0.18 / 2)
    assert unit.middle_perimeter == pytest.approx(3 * 2 * (2.0 + 0.18) / 2)


def test_the_merged_unit_of_four_fingers_by_hand():
    unit = middle_node.merged_unit(4, 2.0, RULES)
    # M1 has both ends and one between diffusion, M2 two between diffusions
    assert unit.source_area == pytest.approx(2 * 2.0 * 0.34 + 2.0 * 0.38)
    assert unit.source_perimeter == pytest.approx(2 * 2 * (2.0 + 0.34) + 2 * (2.0 + 0.38))
    assert unit.drain_area == pytest.approx(2 * 2.0 * 0.38)
    assert unit.drain_perimeter == pytest.approx(2 * 2 * (2.0 + 0.38))
    assert unit.middle_area == pytest.approx(4 * 2.0 * 0.18 / 2)
    assert unit.middle_perimeter == pytest.approx(4 * (2.0 + 0.18))


def test_every_merged_unit_has_its_own_middle_net_and_its_areas():
    design = middle_node.load_design(DESIGN)
    text, drain = middle_node.stage_1("merged", design, middle_node.merged_unit(3, 2.0, RULES))
    lines = text.splitlines()
    lower = [line for line in lines if line.startswith("xm1_")]
    upper = [line for line in lines if line.startswith("xm2_")]
    count = design.instances["M1"]
    assert len(lower) == len(upper) == count
    middles = [line.split()[1] for line in lower]
    assert len(set(middles)) == count and [line.split()[3] for line in upper] == middles
    assert drain == "middle1_1"
    assert all(line.endswith("as=1.44p ad=0.54p ps=9.44u pd=6.54u") for line in lower)
    assert all(line.endswith("as=0.54p ad=1.44p ps=6.54u pd=9.44u") for line in upper)


def test_lm_sits_between_m1_and_m2():
    design = middle_node.load_design(DESIGN)
    lm = design.spirals["LS"]
    text, drain = middle_node.stage_1("lm", design, lm=lm)
    lines = text.splitlines()
    assert f"xlm middle1 middle2 0 inductor w={lm.w:g}u s={lm.s:g}u d={lm.d:g}u nr_r={lm.turns}" in lines
    assert all(line.split()[1] == "middle1" for line in lines if line.startswith("xm1_"))
    assert all(line.split()[3] == "middle2" for line in lines if line.startswith("xm2_"))
    with pytest.raises(MiddleNodeError):
        middle_node.stage_1("lm", design)
    with pytest.raises(MiddleNodeError):
        middle_node.stage_1("folded", design)


# the pick

def figures(option, s21_db, nf_db):
    return Figures(option, "ss_hot", s21_db, -20.0, nf_db, 0.354, 0.256, None)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_nf_wins_in_both_orders(order):
    found = [figures("plain", 9.6, 7.86), figures("lm", 10.99, 6.78), figures("merged", 10.40, 7.15)]
    chosen, reason = middle_node.pick(found[::order], 10.0)
    assert chosen.option == "lm"
    assert "0.37 dB below the merged cascode" in reason


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("s21_db, option", [(9.6, "lm"), (9.59, "merged")])
def test_s21_below_the_plain_cascodes_is_not_held(order, s21_db, option):
    found = [figures("plain", 9.6, 7.86), figures("lm", s21_db, 6.0), figures("merged", 10.4, 7.15)]
    chosen, _ = middle_node.pick(found[::order], 10.0)
    assert chosen.option == option


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("s21_db, option", [(10.0, "lm"), (9.99, "merged")])
def test_above_the_limit_the_limit_is_the_bar(order, s21_db, option):
    found = [figures("plain", 10.5, 7.86), figures("lm", s21_db, 6.0), figures("merged", 10.6, 7.15)]
    chosen, _ = middle_node.pick(found[::order], 10.0)
    assert chosen.option == option


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_earlier_option_in_both_orders(order):
    found = [figures("plain", 9.6, 7.86), figures("lm", 10.0, 7.0), figures("merged", 10.4, 7.0)]
    assert middle_node.pick(found[::order], 10.0)[0].option == "lm"


def test_a_plain_cascode_exactly_at_the_limit_is_not_called_a_miss():
    found = [figures("plain", 10.0, 7.86), figures("lm", 10.5, 6.78)]
    _, reason = middle_node.pick(found, 10.0)
    assert reason.endswith("holds the 10 dB limit") and "misses" not in reason


def test_the_pick_needs_the_plain_cascode_once():
    with pytest.raises(MiddleNodeError, match="plain cascode"):
        middle_node.pick([figures("lm", 10.0, 7.0)], 10.0)
    with pytest.raises(MiddleNodeError, match="plain cascode"):
        middle_node.pick([figures("plain", 10.0, 7.0), figures("plain", 10.0, 7.1)], 10.0)


# the noise split

@pytest.mark.parametrize("total", [4.951, 5.0, 5.049])
def test_shares_within_one_percent_of_f_less_one_pass(total):
    found = middle_node.shares(2.0, {"M1": 2.0, "M2": 2 * (total - 1.0)}, 6.0)
    assert sum(found.values()) == pytest.approx(total)


@pytest.mark.parametrize("total", [4.949, 5.051, 2.5])
def test_shares_that_do_not_add_up_fail(total):
    with pytest.raises(MiddleNodeError, match="add up"):
        middle_node.shares(2.0, {"M1": 2.0, "M2": 2 * (total - 1.0)}, 6.0)


@pytest.mark.parametrize("source, contributions, factor", [
    (0.0, {"M1": 1.0}, 2.0), (1.0, {"M1": -1.0}, 2.0), (1.0, {"M1": float("nan")}, 2.0), (1.0, {}, 1.0)])
def test_a_split_without_a_source_or_an_excess_fails(source, contributions, factor):
    with pytest.raises(MiddleNodeError):
        middle_node.shares(source, contributions, factor)


def printed(**powers):
    return {f"onoise_{name.replace('__', '.')}": math.sqrt(value) for name, value in powers.items()}


def test_the_split_groups_the_printed_sources():
    values = printed(rsrc=1.0, rpad=0.2, r__xlg__rb1=0.3, n__xm1_1__nsg13_lv_nmos=2.0,
                     n__xm1_1__nsg13_lv_nmos_rgate=0.5, n__xm1_1__nsg13_lv_nmos_idid=1.0,
                     n__xm1_1__nsg13_lv_nmos_igig=0.25)
    found = middle_node.split("plain", values, list(values), 3.5)
    assert found.parts["M1"] == pytest.approx(1.5)
    assert found.parts["M1 gate resistance"] == pytest.approx(0.5)
    assert found.parts["LG"] == pytest.approx(0.3)
    assert found.parts["rest"] == pytest.approx(0.2)
    assert found.total == pytest.approx(2.5)
    assert found.generators["M1"] == pytest.approx({"gate resistance": 0.5, "channel": 1.0, "induced gate": 0.25,
                                                    "other": 0.25})


def test_a_split_missing_a_source_fails():
    values = printed(rsrc=1.0, rpad=0.2, r__xlg__rb1=0.3)
    with pytest.raises(MiddleNodeError, match="add up"):
        middle_node.split("plain", values, list(values), 3.5)


@pytest.mark.parametrize("name", ["onoise_r.xfoo.rb1", "onoise_n.xm5_1.nsg13_lv_nmos", "onoise_rzz"])
def test_a_source_outside_the_rows_fails(name):
    with pytest.raises(MiddleNodeError, match="no row"):
        middle_node.group(name)


def test_lm_in_a_split_without_lm_fails():
    values = printed(rsrc=1.0, r__xlm__rb1=0.3)
    with pytest.raises(MiddleNodeError, match="no row in the split of option plain"):
        middle_node.split("plain", values, list(values), 1.3)


# design.json

def test_the_study_reads_the_stacked_design_that_the_fold_carries():
    design = middle_node.load_design(DESIGN)
    stacked = json.loads(DESIGN.read_text())["stacked"]
    assert design.topology == "stacked" and design.instances == stacked["instances"]
    assert design.design_corner == "ss_hot"
    assert design.spirals["LD1"].w == stacked["spirals"]["LD1"]["w"]


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(MiddleNodeError, match="does not exist"):
        middle_node.load_design(tmp_path / "design.json")


def test_a_garbled_design_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(DESIGN.read_text()[:500])
    with pytest.raises(MiddleNodeError, match="not readable as JSON"):
        middle_node.load_design(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["spirals"].pop("LD1"), "spirals.LD1"),
    (lambda data: data["instances"].update(M1="15"), "instances.M1"),
    (lambda data: data["pad"]["kit"].update(c1=-1e-15), "pad.kit.c1"),
    (lambda data: data.pop("design_corner"), "design_corner"),
])
def test_a_wrong_design_fails(tmp_path, change, message):
    data = json.loads(DESIGN.read_text())
    change(data["stacked"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MiddleNodeError, match=message):
        middle_node.load_design(path)


def test_a_design_without_its_table_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(DESIGN.read_text())
    with pytest.raises(MiddleNodeError, match="operating-point table"):
        middle_node.load_inputs(path, SPEC)


@pytest.mark.parametrize("text", [None, "{\"design_corner\": "])
def test_the_command_fails_on_a_missing_or_garbled_design(tmp_path, capsys, text):
    path = tmp_path / "design.json"
    if text is not None:
        path.write_text(text)
    output = tmp_path / "middle"
    assert cli.main(["middle-node", str(path), "--output", str(output), "--workers", "1"]) == 1
    assert "plumb-guard:" in capsys.readouterr().err
    assert not (output / "table.rst").exists()


# ngspice runs on the committed table

@pytest.fixture(scope="module")
def inputs():
    return middle_node.load_inputs(DESIGN, SPEC, TABLE)


def test_the_stacks_at_the_slow_hot_corner(inputs, tmp_path):
    runner = middle_node.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    corner = inputs.limits.corner("ss_hot")
    found = middle_node.stacks(runner, inputs, corner, middle_node.merged_unit(3, 2.0, RULES))
    plain, wider, widest, merged = found
    assert runner.runs == 1
    assert plain.headroom < wider.headroom < widest.headroom
    assert plain.middle_capacitance < wider.middle_capacitance < widest.middle_capacitance
    assert merged.middle_capacitance < plain.middle_capacitance
    assert merged.vds1 == pytest.approx(plain.vds1, abs=1e-6)


def test_the_plain_option_against_the_sizings_deck(inputs, tmp_path):
    runner = middle_node.Runner(tmp_path, TIMEOUT_S, "ihp-sg13g2")
    corner = inputs.limits.corner("ss_hot")
    found = middle_node.simulate(runner, "plain", inputs, corner, None, None, middle_node.spiral_resistors())
    sized = next(item for item in json.loads(DESIGN.read_text())["stacked"]["both_stages"]
                 if item["corner"] == "ss_hot" and item["view"] == "kit")
    # the committed table is coarser than the sizing's, so the gates sit a few mV apart
    assert found.nf_db == pytest.approx(sized["nf_db"], abs=0.05)
    assert found.s21_db == pytest.approx(sized["s21_db"], abs=0.1)
    assert found.split.total == pytest.approx(found.split.factor - 1, rel=1e-4)
    assert found.split.parts["M2"] > found.split.parts["M1"]


# the folded stage 1 beside the options

CORNER_NAMES = [SimpleNamespace(name=name) for name in ("tt", "ss_hot", "ff_cold", "ff_hot")]


def test_the_fold_is_read_at_every_corner_with_its_split_at_the_design_corner():
    found = middle_node.folded_figures(DESIGN, CORNER_NAMES)
    data = json.loads(DESIGN.read_text())
    assert [item.corner for item in found] == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    hot = next(item for item in found if item.corner == "ss_hot")
    kit = next(item for item in data["both_stages"] if item["corner"] == "ss_hot" and item["view"] == "kit")
    assert hot.nf_db == kit["nf_db"] and hot.split.factor == data["noise_split"]["kit"]["noise_factor"]
    assert all(item.split is None for item in found if item.corner != "ss_hot")


def test_a_stacked_design_has_no_fold_to_show(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(json.loads(DESIGN.read_text())["stacked"]))
    assert middle_node.folded_figures(path, CORNER_NAMES) == ()


@pytest.mark.parametrize("key", ["noise_split", "m1_points", "both_stages"])
def test_a_fold_without_its_figures_fails(tmp_path, key):
    data = json.loads(DESIGN.read_text())
    data.pop(key)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MiddleNodeError, match="the folded design lacks"):
        middle_node.folded_figures(path, CORNER_NAMES)


def test_a_fold_without_the_stacked_design_fails(tmp_path):
    data = json.loads(DESIGN.read_text())
    data.pop("stacked")
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MiddleNodeError, match="carries no stacked design"):
        middle_node.load_design(path)
