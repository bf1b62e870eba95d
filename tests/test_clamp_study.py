import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from plumbguard import clamp, clamp_study, cli, spice
from plumbguard.clamp_study import Candidate, ClampStudyError, Corner, Entry, Pulse, Ramp, Result

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "clamp_study.toml"
CLAMP = ROOT / "specs" / "clamp.toml"
TIMEOUT_S = 120
FF_HOT = Corner("ff_hot", "ff", 1.32, 125.0, "bcs")

# per-finger leakage of one model at one finger width scales with the count to about 1e-4, so a
# factor of 2 anywhere in the entry is far outside
AGREEMENT = 0.03

FOLD = ROOT / "tests" / "cases" / "design_fold.json"

HAND_DECK = """hand check: a two-high stack of {fingers} fingers of {finger} um, gates at VSS
.lib cornerMOSlv.lib mos_ff
xupper drain 0 middle 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
xlower middle 0 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
vdrain drain 0 dc 1.32
.temp 125
.control
op
let current = -i(vdrain)
print current
.endc
.end
"""


def study_with(tmp_path, design=None):
    """The committed study, with design.json taken from design (a path that may not exist)."""
    study = clamp_study.load(SPEC)
    return replace(study, design=design if design is not None else tmp_path / "design.json")


def fallback(study):
    return clamp_study.core_devices(study.design, study.core_finger_um, study.core_length_um, study.core_widths_um,
                                    study.core_header)


def entry(name, value, counted=True, run="leak-x"):
    return Entry(name, "devices", "held", "source", value, counted, run)


def candidate(stack, finger, current, fingers=10, tag=None):
    return Candidate(stack, finger, fingers, 0.13, 100e-9, False, ((fingers, 100e-9),),
                     {"ss_hot": current, "tt": current * 1.3}, 5.0, tag or f"s{stack}-f{finger:g}")


def fake_result(tmp_path, core=None, **changes):
    """A result of made-up figures around the committed specs, for the checks and the tables."""
    study = study_with(tmp_path)
    cell = clamp.load(CLAMP)
    core = core or fallback(study)
    items = clamp_study.budget_entries(study, cell, core)
    entries = [replace(item, leakage_a=50e-9) for item, _, _ in items]
    alternative, _ = clamp_study._alternative(study, cell)
    limit_a = 2e-6
    share_a = clamp_study.share(limit_a, study.margin, entries)
    chosen = replace(candidate(cell.stack, cell.finger_width_um, 0.6, fingers=cell.fingers), leakage_a=share_a)
    pulses = [Pulse(name, 5.0, 1e-10, 0.5, 2e-9, 4.0, 5.0, 2.0, f"hold-{name}")
              for name in ("tt", "ss_hot", "ff_cold", "ff_hot")]
    ramps = [Ramp(name, 1e-6, 1e-5, 0.05, 2e-6, f"ramp-{name}") for name in ("ff_cold", "ff_hot")]
    values = dict(study=study, cell=cell, corner=FF_HOT, limit_a=limit_a, core_source=core.source, entries=entries,
                  alternative=replace(alternative, leakage_a=250e-9), share_a=share_a, allocation_a=share_a, rail_limit_v=4.0, limited_a=0.5,
                  candidates=[chosen, candidate(1, 2.5, 0.2)], chosen=chosen, specified_leakage_a=share_a,
                  whole_clamp_a=share_a, pulses=pulses, ramps=ramps, runs=66, generated="test")
    values.update(changes)
    return Result(**values)


# the hand calculation

def test_stack_entry_against_the_hand_calculation(tmp_path):
    study = study_with(tmp_path)
    core = fallback(study)
    items = clamp_study.budget_entries(study, clamp.load(CLAMP), core)
    found, devices, _ = next(item for item in items if item[0].name == "M3 and M4")
    runner = clamp_study.Runner(tmp_path / "runs", TIMEOUT_S, "ihp-sg13g2")
    wide = clamp_study.leakage(runner, FF_HOT, devices, found.run)

    fingers, finger = 3, 2.0
    small = spice.run(HAND_DECK.format(fingers=fingers, finger=finger, width=fingers * finger), tmp_path / "runs",
                      TIMEOUT_S, ("current",), name="hand")["current"]
    width = study.core_widths_um["M3"]
    assert core.devices["M3"].width_um == width == core.devices["M4"].width_um
    expected = small / (fingers * finger) * width
    assert abs(wide - expected) / expected < AGREEMENT


# the fold's entries

OFF_DECK = """hand check: {fingers} fingers of {finger} um off with the rail across, gate at VSS
.lib cornerMOSlv.lib mos_ff
xm drain 0 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
vdrain drain 0 dc 1.32
.temp 125
.control
op
let current = -i(vdrain)
print current
.endc
.end
"""

HEADER_DECK = """hand check: {fingers} NMOS fingers of 2 um under a PMOS header of {header} fingers of 5 um
.lib cornerMOSlv.lib mos_ff
vdrain drain 0 dc 1.32
xp between drain drain drain sg13_lv_pmos w={header_width}u l=0.13u ng={header}
xn between 0 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
.temp 125
.control
op
let current = -i(vdrain)
let between = v(between)
print current between
.endc
.end
"""


def fold_entries(tmp_path):
    study = study_with(tmp_path, FOLD)
    core = clamp_study.core_devices(FOLD, study.core_finger_um, study.core_length_um, {}, None)
    return core, clamp_study.budget_entries(study, clamp.load(CLAMP), core)


def test_the_fold_counts_m1_under_the_header_m2_alone_and_stage_2_as_a_stack(tmp_path):
    core, items = fold_entries(tmp_path)
    assert core.topology == "folded" and core.source == "design_fold.json"
    assert core.header == clamp_study.Mos("sg13_lv_pmos", 5.0, 40, 0.13)
    names = [entry.name for entry, _, _ in items]
    assert names[:3] == ["M1 under MH", "M2", "M3 and M4"]
    assert "M1 and M2" not in names
    m1, m2, stage_2 = (items[index][0] for index in range(3))
    assert m1.devices == ("sg13_lv_nmos, 27 x 2 um (54 um), L 0.13 um under the header, sg13_lv_pmos, 40 x 5 um "
                          "(200 um), L 0.13 um")
    assert "header's gate at VDD through ENB" in m1.held and "single off device" in m2.held
    assert m2.devices == "sg13_lv_nmos, 15 x 2 um (30 um), L 0.13 um"
    assert stage_2.devices == "sg13_lv_nmos, 21 x 2 um (42 um), L 0.13 um, each"
    assert all(entry.counted and entry.source == "design_fold.json" for entry in (m1, m2, stage_2))
    header, lower = items[0][1].splitlines()
    assert header.split()[1:5] == ["middle", "vdd", "vdd", "vdd"] and "sg13_lv_pmos" in header
    assert lower.split()[1:5] == ["middle", "0", "0", "0"] and "ng=27" in lower
    assert items[1][1].split()[1:5] == ["vdd", "0", "0", "0"]


def test_m2_alone_against_the_hand_calculation(tmp_path):
    # a single off device leaks in proportion to its fingers, 48.6 nA for one 6 um unit at ff_hot (S17)
    _, items = fold_entries(tmp_path)
    found, devices, _ = items[1]
    runner = clamp_study.Runner(tmp_path / "runs", TIMEOUT_S, "ihp-sg13g2")
    wide = clamp_study.leakage(runner, FF_HOT, devices, found.run)
    small = spice.run(OFF_DECK.format(fingers=3, finger=2.0, width=6.0), tmp_path / "runs", TIMEOUT_S, ("current",),
                      name="hand")["current"]
    assert small == pytest.approx(48.6e-9, rel=0.02)
    assert abs(wide - 5 * small) / (5 * small) < AGREEMENT


def test_m1_under_the_header_against_a_second_deck(tmp_path):
    # the header of the stand-in leaks more than M1 when off, so the node between them sits near VDD and the
    # stack leaks nearly what M1 alone does
    _, items = fold_entries(tmp_path)
    found, devices, _ = items[0]
    runner = clamp_study.Runner(tmp_path / "runs", TIMEOUT_S, "ihp-sg13g2")
    stack = clamp_study.leakage(runner, FF_HOT, devices, found.run)
    hand = spice.run(HEADER_DECK.format(fingers=27, width=54.0, header=40, header_width=200.0), tmp_path / "runs",
                     TIMEOUT_S, ("current", "between"), name="hand")
    alone = spice.run(OFF_DECK.format(fingers=27, finger=2.0, width=54.0), tmp_path / "runs", TIMEOUT_S,
                      ("current",), name="alone")["current"]
    header = spice.run(HEADER_DECK.format(fingers=27, width=54.0, header=40, header_width=200.0).replace(
        "xn between", "vshort between 0 dc 0\n* xn between"), tmp_path / "runs", TIMEOUT_S, ("current",),
        name="header")["current"]
    assert stack == pytest.approx(hand["current"], rel=1e-6)
    assert hand["between"] > 1.2 and 0.9 * alone < stack < alone
    assert header > 5 * alone


# the share

def test_share_is_the_row_over_the_margin_less_the_counted_entries_outside_the_clamp():
    entries = [entry("a", 300e-9), entry("b", 200e-9), entry("c", 900e-9, counted=False),
               entry("inverter", 40e-9, run="leak-inverter"), entry("timer", 20e-9, run="leak-timer-pmos")]
    assert clamp_study.share(2e-6, 1.3, entries) == pytest.approx(2e-6 / 1.3 - 500e-9, rel=1e-12)


def test_a_leakage_just_past_the_share_is_not_within():
    share_a = clamp_study.share(2e-6, 1.3, [entry("a", 500e-9)])
    assert clamp_study.within(share_a, share_a)
    assert clamp_study.within(share_a * (1 - 1e-9), share_a)
    assert not clamp_study.within(share_a * (1 + 1e-9), share_a)


def test_the_study_fails_a_specified_clamp_just_past_its_row(tmp_path):
    result = fake_result(tmp_path, allocation_a=1e-6)
    assert replace(result, specified_leakage_a=1e-6 * (1 - 1e-9)).problems() == []
    problems = replace(result, specified_leakage_a=1e-6 * (1 + 1e-9)).problems()
    assert len(problems) == 1 and "above its row's 1000.0 nA" in problems[0]


def test_the_study_fails_a_row_just_past_the_share(tmp_path):
    result = fake_result(tmp_path)
    assert result.problems() == []
    past = replace(result, allocation_a=result.share_a * (1 + 1e-9))
    problems = past.problems()
    assert len(problems) == 1 and "allows the clamp" in problems[0] and "above its share" in problems[0]


# the finger search

# in units where 646 fingers leak exactly 969
@pytest.mark.parametrize("per_finger, share_a, expected", [
    (1.5, 970.0, 646),
    (1.5, 969.0, 646),
    (1.5, 968.999, 645),
    (1.5, 1.499, 0),
])
def test_most_fingers_within_the_share(per_finger, share_a, expected):
    fingers, tried = clamp_study.most_within(lambda count: count * per_finger, share_a, 4000, 12)
    assert fingers == expected
    if fingers:
        assert tried[fingers] <= share_a
    assert tried.get(fingers + 1, math.inf) > share_a


def test_most_fingers_with_a_leakage_that_rises_faster_than_the_count():
    leakage_of = lambda count: 1e-9 * count + 2e-12 * count ** 2
    fingers, _ = clamp_study.most_within(leakage_of, 800e-9, 4000, 12)
    assert leakage_of(fingers) <= 800e-9 < leakage_of(fingers + 1)


def test_most_fingers_stops_at_the_most_tried():
    fingers, _ = clamp_study.most_within(lambda count: count * 1e-12, 1e-6, 400, 12)
    assert fingers == 400


def test_most_fingers_fails_when_the_runs_run_out():
    with pytest.raises(ClampStudyError, match="did not settle within 2 runs"):
        clamp_study.most_within(lambda count: count * 1e-9 + 1e-12 * count ** 2, 800e-9, 4000, 2)


# the pick

@pytest.mark.parametrize("stack, kind", [(1, "single device"), (2, "two-high stack")])
def test_a_candidate_is_named_by_its_stack(stack, kind):
    found = candidate(stack, 2.0, 1.0)
    assert found.label == f"{kind} of {found.fingers} x 2 um fingers"


def test_pick_takes_the_most_current_in_either_order():
    weak, strong = candidate(1, 1.0, 0.20), candidate(2, 2.5, 0.56)
    assert clamp_study.pick([weak, strong], "ss_hot") is strong
    assert clamp_study.pick([strong, weak], "ss_hot") is strong


def test_pick_decides_at_the_first_corner_and_not_the_second():
    first = replace(candidate(2, 1.0, 0.60), conduction_a={"ss_hot": 0.60, "tt": 0.70})
    second = replace(candidate(2, 2.5, 0.59), conduction_a={"ss_hot": 0.59, "tt": 0.90})
    assert clamp_study.pick([second, first], "ss_hot") is first
    assert clamp_study.pick([first, second], "tt") is second


def test_pick_breaks_a_tie_the_same_way_in_either_order():
    single, stacked = candidate(1, 1.0, 0.5), candidate(2, 1.0, 0.5)
    assert clamp_study.pick([single, stacked], "ss_hot") is single
    assert clamp_study.pick([stacked, single], "ss_hot") is single


def test_pick_leaves_out_a_candidate_without_fingers_and_fails_with_none():
    empty = replace(candidate(1, 10.0, 0.0, fingers=0), conduction_a={})
    assert clamp_study.pick([empty, candidate(2, 5.0, 0.3)], "ss_hot").finger_width_um == 5.0
    with pytest.raises(ClampStudyError, match="no candidate"):
        clamp_study.pick([empty], "ss_hot")


def test_pick_fails_on_a_candidate_without_a_figure():
    broken = replace(candidate(2, 1.0, 0.6), conduction_a={"ss_hot": math.nan})
    with pytest.raises(ClampStudyError, match="has no current at ss_hot"):
        clamp_study.pick([candidate(1, 1.0, 0.2), broken], "ss_hot")


# the checks of the command

def test_the_study_fails_a_clamp_file_that_differs_from_the_choice(tmp_path):
    result = fake_result(tmp_path)
    other = replace(result, chosen=replace(result.chosen, fingers=result.chosen.fingers + 1))
    assert any("and the study chose" in problem for problem in other.problems())


def test_the_study_fails_a_pulse_margin_just_below_zero(tmp_path):
    result = fake_result(tmp_path)
    held = replace(result, pulses=[replace(item, hold_margin=1e-6) for item in result.pulses])
    assert held.problems() == []
    pulses = list(result.pulses)
    pulses[2] = replace(pulses[2], hold_margin=-1e-6)
    problems = replace(result, pulses=pulses).problems()
    assert len(problems) == 1 and "at ff_cold trig falls" in problems[0]


def test_the_study_fails_a_ramp_current_just_past_its_limit(tmp_path):
    result = fake_result(tmp_path)
    limit_a = result.ramp_limit_a
    assert limit_a == pytest.approx(0.01 * 1.33)
    at = replace(result, ramps=[replace(item, peak_current=limit_a) for item in result.ramps])
    assert at.problems() == []
    past = replace(result, ramps=[result.ramps[0], replace(result.ramps[1], peak_current=limit_a * (1 + 1e-9))])
    problems = past.problems()
    assert len(problems) == 1 and "ramp at ff_hot" in problems[0]


def test_the_study_fails_a_block_just_past_the_row(tmp_path):
    result = fake_result(tmp_path)
    clamp_parts = sum(item.leakage_a for item in result.entries if item.run in clamp_study.CLAMP_RUNS)
    room = result.limit_a / result.study.margin - clamp_study.outside(result.entries)
    assert clamp_parts > 0
    assert replace(result, whole_clamp_a=room * (1 - 1e-9)).problems() == []
    problems = replace(result, whole_clamp_a=room * (1 + 1e-9)).problems()
    assert len(problems) == 1 and "the block leaks" in problems[0]


def test_the_study_fails_the_committed_clamp_when_the_block_passes_the_row(tmp_path):
    result = fake_result(tmp_path)
    room = result.limit_a - clamp_study.outside(result.entries)
    message = "with the clamp of specs/clamp.toml the block leaks"
    inside = replace(result, specified_leakage_a=room * (1 - 1e-9))
    assert inside.specified_block_a == pytest.approx(2e-6) and not any(message in item for item in inside.problems())
    problems = replace(result, specified_leakage_a=room * (1 + 1e-9)).problems()
    assert any(message in item and "above the disabled_ua row's 2000 nA" in item for item in problems)
    table = clamp_study.leakage_rst(inside)
    assert "block with the whole clamp of specs/clamp.toml\n     - 2000\n" in table


def test_the_candidates_name_the_lesser_of_row_and_share(tmp_path):
    result = fake_result(tmp_path)
    assert "most of any candidate within the clamp's row of" in clamp_study.candidates_rst(result)
    wide = replace(result, allocation_a=result.share_a * 2)
    assert "within the clamp's share of" in clamp_study.candidates_rst(wide)
    assert "(its row allows" in clamp_study.candidates_rst(wide)


def test_the_command_exits_non_zero_on_a_problem(tmp_path, monkeypatch, capsys):
    result = fake_result(tmp_path, specified_leakage_a=1.5e-6)
    monkeypatch.setattr(clamp_study, "run", lambda *arguments, **keywords: result)
    status = cli.main(["clamp-study", str(SPEC), "--output", str(tmp_path / "out"), "--workers", "2"])
    assert status == 1
    assert "above its row's" in capsys.readouterr().err
    assert (tmp_path / "out" / "leakage.rst").is_file()


# inputs

def test_a_missing_study_file_fails(tmp_path, capsys):
    with pytest.raises(ClampStudyError, match="does not exist"):
        clamp_study.load(tmp_path / "clamp_study.toml")
    status = cli.main(["clamp-study", str(tmp_path / "clamp_study.toml"), "--output", str(tmp_path), "--workers", "1"])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("margin = 1.3", "margin = 1.3 ="), "not readable as TOML"),
    (("margin = 1.3", 'margin = "1.3"'), "budget.margin must be a finite number"),
    (("margin = 1.3", "margin = 0.9"), "below 1"),
    (("stacks = [1, 2]", "stacks = [1, 3]"), "stacks must list"),
    (("finger_widths_um = [1.0, 2.5, 5.0, 10.0]", "finger_widths_um = [1.0, 12.0]"), "above the model's 10 um"),
    (("most_fingers = 4000", "most_fingers = 4000.5"), "whole number"),
    (('device = "sg13_lv_pmos"', 'device = "sg13_hv_pmos"'), "device must be one of"),
    (("current_fraction = 0.01", "current_fraction = 0.01\nspare = 1"), "unknown keys spare"),
    (("M4 = 36.0 }", "M4 = 35.5 }"), "no whole count of 2 um fingers"),
    (("fingers = 3\n", "fingers = 1.5\n"), "fingers must be a whole number"),
    (("fingers = 40, length_um", "fingers = 40.5, length_um"), "core.header.fingers must be a whole number"),
    (("header = { finger_width_um = 5.0,", "header = { finger_width_um = 12.0,"), "above the model's 10 um"),
    (("fingers = 40, length_um = 0.13 }", "fingers = 40 }"), "core.header: missing length_um"),
])
def test_a_garbled_study_file_fails(tmp_path, change, message):
    text = SPEC.read_text()
    assert text.count(change[0]) == 1
    path = tmp_path / "specs" / "clamp_study.toml"
    path.parent.mkdir()
    path.write_text(text.replace(*change))
    with pytest.raises(ClampStudyError, match=message):
        clamp_study.load(path)


def test_the_committed_study_file_loads():
    study = clamp_study.load(SPEC)
    assert study.core_widths_um == {"M1": 60.0, "M2": 24.0, "M3": 36.0, "M4": 36.0}
    assert study.core_header == clamp_study.Mos("sg13_lv_pmos", 5.0, 40, 0.13)
    assert study.pulse_end_s == pytest.approx(110e-9)
    assert study.conduction_corners[0] == "ss_hot"


def test_a_missing_design_falls_back_and_the_table_says_so(tmp_path):
    study = study_with(tmp_path)
    core = fallback(study)
    assert core.source == "plan estimate (design.json not found)" and core.topology == "folded"
    assert core.devices["M1"].width_um == 60.0 and core.devices["M1"].fingers == 30
    assert core.devices["M2"].width_um == 24.0 and core.devices["M3"].width_um == 36.0
    table = clamp_study.leakage_rst(fake_result(tmp_path, core=core))
    rows = table.split("   * - ")
    for name, width in (("M1 under MH", "60 um"), ("M2", "24 um"), ("M3 and M4", "36 um")):
        row = next(row for row in rows if row.startswith(name))
        assert "plan estimate (design.json not found)" in row and width in row


def test_widths_come_from_design_json_where_it_exists(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"instances": {"M1": 15, "M2": 15, "M3": 10, "M4": 12},
                                "unit": {"ng": 3, "finger_um": 2.0, "length_um": 0.13}}))
    core = clamp_study.core_devices(path, 2.0, 0.13, {})
    assert core.source == "design.json"
    assert core.devices["M1"].width_um == 90.0 and core.devices["M1"].fingers == 45
    assert core.devices["M4"].width_um == 72.0
    table = clamp_study.leakage_rst(fake_result(tmp_path, core=core))
    row = next(row for row in table.split("   * - ") if row.startswith("M3 and M4"))
    assert "(60 um), L 0.13 um under 72 um" in row and "design.json" in row


@pytest.mark.parametrize("text, message", [
    ('{"instances": {"M1": 15', "not readable as JSON"),
    ("[1, 2]", "needs the tables instances and unit"),
    ('{"instances": {"M1": 15, "M2": 15, "M3": 10}, "unit": {"ng": 3, "finger_um": 2.0, "length_um": 0.13}}',
     "instances has no M4"),
    ('{"instances": {"M1": 15, "M2": 15, "M3": 10, "M4": 10}, "unit": {"ng": 3.5, "finger_um": 2.0, '
     '"length_um": 0.13}}', "unit.ng must be a whole number"),
    ('{"instances": {"M1": 15, "M2": 15, "M3": 10, "M4": 10}, "unit": {"ng": 3, "finger_um": 2.0}}',
     "unit has no length_um"),
    ('{"topology": "merged", "instances": {"M1": 15, "M2": 15, "M3": 10, "M4": 10}, "unit": {"ng": 3, '
     '"finger_um": 2.0, "length_um": 0.13}}', "topology must be one of stacked, folded"),
    ('{"topology": "folded", "instances": {"M1": 10, "M2": 4, "M3": 6, "M4": 6}, "unit": {"ng": 3, '
     '"finger_um": 2.0, "length_um": 0.13}}', "a folded design needs the table fold.header"),
    ('{"topology": "folded", "instances": {"M1": 10, "M2": 4, "M3": 6, "M4": 6}, "unit": {"ng": 3, '
     '"finger_um": 2.0, "length_um": 0.13}, "fold": {"header": {"finger_um": 5.0, "fingers": 40}}}',
     "fold.header has no length_um"),
    ('{"topology": "folded", "instances": {"M1": 10, "M2": 4, "M3": 6, "M4": 6}, "unit": {"ng": 3, '
     '"finger_um": 2.0, "length_um": 0.13}, "fold": {"header": {"finger_um": 5.0, "fingers": 40.5, '
     '"length_um": 0.13}}}', "fold.header.fingers must be a whole number"),
])
def test_a_garbled_design_fails(tmp_path, text, message):
    path = tmp_path / "design.json"
    path.write_text(text)
    with pytest.raises(ClampStudyError, match=message):
        clamp_study.core_devices(path, 2.0, 0.13, {})


def test_a_corner_the_limits_file_lacks_fails(tmp_path):
    study = replace(study_with(tmp_path), budget_corner="ff_warm")
    corners = clamp_study.read_corners(study.limits)
    assert corners["ss_hot"].res == "wcs" and corners["tt"].res == "typ"
    with pytest.raises(ClampStudyError, match="ff_warm"):
        clamp_study._corner(corners, study.budget_corner, "budget.corner")


def test_the_row_limit_is_read_in_amperes():
    assert clamp_study.row_limit_a(ROOT / "signoff" / "lna_a.limits.toml", "disabled_ua") == pytest.approx(2e-6)
    with pytest.raises(ClampStudyError, match="expected one spec row"):
        clamp_study.row_limit_a(ROOT / "signoff" / "lna_a.limits.toml", "disabled_na")


# runs

@pytest.mark.parametrize("printed, message", [
    (["leakage = nan"], "ngspice printed leakage = nan"),
    ([], "printed no 'leakage = ...' line"),
    (["leakage = 1e-9", "leakage = 2e-9"], "printed leakage 2 times"),
])
def test_a_run_that_prints_no_figure_fails(tmp_path, fake_ngspice, printed, message):
    fake_ngspice(printed)
    runner = clamp_study.Runner(tmp_path / "runs", TIMEOUT_S, "ihp-sg13g2")
    with pytest.raises(ClampStudyError, match=f"leak-test: .*{message}"):
        clamp_study.leakage(runner, FF_HOT, "xm vdd 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", "leak-test")
    assert runner.runs == 1


def test_a_pulse_whose_measure_failed_fails(tmp_path, fake_ngspice):
    fake_ngspice(["peak_v = 5.0", "rail_t = 1e-10", "trig_end = 4.0", "rail_end = 5.0", "timer_end = 2.0"])
    runner = clamp_study.Runner(tmp_path / "runs", TIMEOUT_S, "ihp-sg13g2")
    study = clamp_study.load(SPEC)
    cell = clamp.load(CLAMP)
    device = clamp_study.Mos("sg13_lv_nmos", 1.0, 10, 0.13)
    with pytest.raises(ClampStudyError, match="hold-tt: .*printed no 'hold_margin = ...'"):
        clamp_study.pulse(runner, study, Corner("tt", "tt", 1.2, 27.0, "typ"), cell, 2, device, "hold-tt")


def test_a_kit_other_than_the_one_fails(tmp_path):
    runner = clamp_study.Runner(tmp_path / "runs", TIMEOUT_S, "nokit")
    with pytest.raises(ClampStudyError, match="unknown kit 'nokit'"):
        clamp_study.leakage(runner, FF_HOT, "xm vdd 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", "leak-test")


# netlists and tables

def test_the_clamp_netlist_follows_the_clamp_file():
    cell = clamp.load(CLAMP)
    device = clamp_study.Mos("sg13_lv_nmos", cell.finger_width_um, cell.fingers, cell.length_um)
    lines = clamp_study.clamp_netlist(cell, 2, device).splitlines()
    resistors = [line for line in lines if " rppd " in line]
    assert len(resistors) == cell.segments
    assert resistors[0].split()[1] == "VDD" and resistors[-1].split()[2] == "timer"
    assert len([line for line in lines if line.startswith("xmc")]) == cell.capacitors
    stack = [line.split() for line in lines if line.startswith("xmd")]
    assert [line[1:5] for line in stack] == [["discharge", "trig", "middle", "VSS"], ["middle", "trig", "VSS", "VSS"]]
    assert all(f"ng={cell.fingers}" in line for line in map(" ".join, stack))
    single = [line for line in clamp_study.clamp_netlist(cell, 1, device).splitlines() if line.startswith("xmd")]
    assert len(single) == 1 and single[0].split()[1:5] == ["discharge", "trig", "VSS", "VSS"]


def test_the_tables_say_how_they_were_made_and_repeat_exactly(tmp_path):
    result = fake_result(tmp_path)
    clamp_study.save(result, tmp_path / "first")
    clamp_study.save(result, tmp_path / "second")
    for name in ("leakage.rst", "candidates.rst", "study.json"):
        assert (tmp_path / "first" / name).read_text() == (tmp_path / "second" / name).read_text()
    for name in ("leakage.rst", "candidates.rst"):
        assert (tmp_path / "first" / name).read_text().startswith(".. generated by test;")
    candidates = (tmp_path / "first" / "candidates.rst").read_text()
    assert "narrow-width behaviour" in candidates and "no snapback and no oxide breakdown" in candidates
    leakage = (tmp_path / "first" / "leakage.rst").read_text()
    assert "not modelled by the kit" in leakage
    assert json.loads((tmp_path / "first" / "study.json").read_text())["problems"] == []


# the clamp-limited current

@pytest.mark.parametrize("limit_v, expected", [(4.0, 0.5), (4.0 - 1e-9, 0.5 - 1 / 2 ** 8)])
def test_most_current_halves_to_the_limit(limit_v, expected):
    # a rail of 8 V per ampere reaches 4 V at 0.5 A exactly
    found, tried = clamp_study.most_current(lambda current: 8.0 * current, limit_v, 1.0, 8.0, 8)
    assert found == pytest.approx(expected, abs=1e-12)
    assert len(tried) == 9
    assert all(peak <= limit_v for current, peak in tried.items() if current <= found)


def test_most_current_is_the_whole_pulse_when_it_holds():
    found, tried = clamp_study.most_current(lambda current: pytest.fail("no run is needed"), 4.0, 1.33, 3.9, 8)
    assert found == 1.33 and tried == {1.33: 3.9}


def test_conduction_at_3_v_against_the_pulse(tmp_path):
    # second simulation: the pulse bench forced with the current that the operating point gives at 3 V
    # must bring the rail and trig near 3 V again; twice or half the current misses by a volt or more
    study = clamp_study.load(SPEC)
    cell = clamp.load(CLAMP)
    corner = clamp_study.read_corners(study.limits)["ss_hot"]
    runner = clamp_study.Runner(tmp_path / "runs", TIMEOUT_S, "ihp-sg13g2")
    device = clamp_study.Mos("sg13_lv_nmos", cell.finger_width_um, cell.fingers, cell.length_um)
    current = clamp_study.device_current(runner, corner, cell.stack, device, 3.0, 3.0, "conduct")
    found = clamp_study.pulse(runner, study, corner, cell, cell.stack, device, "pulse", current)
    assert 3.0 <= found.peak_v <= 3.6
    assert 2.7 <= found.trig_end <= 3.3
