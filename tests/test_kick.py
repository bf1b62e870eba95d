import math
import os
from pathlib import Path

import pytest

from plumbguard import kick, spiral
from plumbguard.kick import KickError, Ringing
from plumbguard.kit import ngspice_models

CASES = Path(__file__).resolve().parent / "cases" / "kick"
TIMEOUT_S = 60
VDD = 1.2

# the stand-in tanks: Lf1 of 1 nH with the feed's 0.78 pF, 5.70 GHz, and 71.6 ohm for a Q of 2
LF1_H, CFEED_F, DAMP_OHM = 1e-9, 0.78e-12, 71.6
Q200_OHM = 7.16e3

FIGURES = ["drain1_early = 1.7e-3", "drain1_late = 2.4e-7", "earlypoints = 175", "latepoints = 175"]


def text(case):
    return (CASES / f"{case}.spice").read_text()


def runner(tmp_path, kit="ihp-sg13g2", timeout_s=TIMEOUT_S):
    return kick.Runner(tmp_path / "runs", timeout_s, kit)


def ringing(tmp_path, case, nodes, libraries=""):
    return kick.measure(runner(tmp_path), text(case), libraries, VDD, nodes, name=case)


def envelope(ohms):
    """The tank's envelope after SETTLE_S, its decay rate being 1/(2RC)."""
    return math.exp(-kick.SETTLE_S / (2 * ohms * CFEED_F))


def corner_lines():
    models = ngspice_models()
    return "\n".join([f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
                      f".lib {models / 'cornerCAP.lib'} cap_typ", f".lib {models / 'cornerDIO.lib'} dio_tt",
                      ".temp 27.0", f".include \"{spiral.MODEL_PATH}\""])


# the stand-ins by hand

def test_the_tank_is_at_5_7_ghz_with_a_q_of_2():
    assert 1 / (2 * math.pi * math.sqrt(LF1_H * CFEED_F)) == pytest.approx(5.70e9, rel=1e-3)
    assert DAMP_OHM / math.sqrt(LF1_H / CFEED_F) == pytest.approx(2.0, rel=1e-3)
    assert Q200_OHM / math.sqrt(LF1_H / CFEED_F) == pytest.approx(200.0, rel=1e-3)


def test_the_limit_lies_between_a_q_of_3_and_one_of_10():
    ohms_per_q = math.sqrt(LF1_H / CFEED_F)
    assert envelope(3 * ohms_per_q) < 1 / (4 * kick.FACTOR)
    assert envelope(10 * ohms_per_q) > 1 / kick.FACTOR


# the decay

def test_a_decay_just_inside_the_factor_holds():
    assert kick.decay(1e-3, 1e-4 * (1 - 1e-9))
    assert kick.decay(1e-3, 1e-4)


def test_a_decay_just_past_the_factor_fails():
    assert not kick.decay(1e-3, 1e-4 * (1 + 1e-9))


def test_the_factor_given_is_the_one_used():
    assert kick.decay(1e-3, 0.49e-3, factor=2)
    assert not kick.decay(1e-3, 0.51e-3, factor=2)


def test_no_ringing_in_either_window_holds():
    assert kick.decay(0.0, 0.0)
    assert kick.decay(kick.FLOOR_V * 0.5, kick.FLOOR_V * 0.9)


def test_ringing_that_rises_above_the_floor_fails():
    assert not kick.decay(0.0, kick.FLOOR_V * 1.001)
    assert not kick.decay(kick.FLOOR_V * 0.5, kick.FLOOR_V * 1.001)


def test_late_ringing_under_the_floor_holds_whatever_the_early():
    assert kick.decay(kick.FLOOR_V * 5, kick.FLOOR_V)


@pytest.mark.parametrize("early, late, factor, message", [
    (math.nan, 0.0, 10.0, "early ringing"),
    (1e-3, math.inf, 10.0, "late ringing"),
    (1e-3, "1e-4", 10.0, "late ringing"),
    (True, 1e-4, 10.0, "early ringing"),
    (-1e-3, 1e-4, 10.0, "negative"),
    (1e-3, -1e-12, 10.0, "negative"),
    (1e-3, 1e-4, 1.0, "above 1"),
    (1e-3, 1e-4, math.nan, "decay factor"),
])
def test_a_decay_of_bad_numbers_fails(early, late, factor, message):
    with pytest.raises(KickError, match=message):
        kick.decay(early, late, factor)


# the current sources

def test_the_steps_go_in_before_ends():
    kicked = kick.insert(text("rc"), ["drain1", "gate2"], 20e-6, 10e-12, 50e-12).splitlines()
    assert kicked[-3:] == ["ikick_drain1 VSS drain1 pulse(0 2e-05 5e-11 1e-11 1e-11 1 2)",
                           "ikick_gate2 VSS gate2 pulse(0 2e-05 5e-11 1e-11 1e-11 1 2)", ".ends"]
    assert kicked[:-3] == text("rc").splitlines()[:-1]


def test_a_node_is_found_in_any_case_and_kept_as_given():
    kicked = kick.insert(text("tank_q2"), ["DRAIN1"], 20e-6, 10e-12, 50e-12)
    assert "ikick_drain1 VSS DRAIN1 pulse(" in kicked


def test_a_node_of_a_subcircuit_instance_is_used():
    cell = ".subckt lna_a RFIN EN RFOUT VDD VSS\nXM1[0] drain1 gate1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3\n.ends\n"
    assert "ikick_gate1 VSS gate1" in kick.insert(cell, ["gate1"], 20e-6, 10e-12, 50e-12)
    with pytest.raises(KickError, match="not used"):
        kick.insert(cell, ["sg13_lv_nmos"], 20e-6, 10e-12, 50e-12)


@pytest.mark.parametrize("change, message", [
    ((".ends\n", ""), "exactly one subcircuit"),
    ((".ends\n", ".ends\n.subckt lna_b A B\nr1 A B 1\n.ends\n"), "exactly one subcircuit"),
    ((".ends\n", ".ends\nr2 VDD VSS 1\n"), "after its .ends"),
    (("** lna_a", "r0 a b 1\n** lna_a"), "before its .subckt"),
    ((".subckt lna_a", ".subckt lna_b"), "must be lna_a"),
    (("RFOUT VDD VSS", "RFOUT VSS VDD"), "must be lna_a"),
    (("ren EN VSS 100k", "aen EN VSS model"), "does not read"),
    (("ren EN VSS 100k", "ikick_drain1 EN VSS 1u"), "already has an element"),
])
def test_a_garbled_cell_fails(change, message):
    with pytest.raises(KickError, match=message):
        kick.insert(text("tank_q2").replace(*change), ["drain1"], 20e-6, 10e-12, 50e-12)


def test_an_empty_cell_fails():
    with pytest.raises(KickError, match="exactly one subcircuit"):
        kick.insert("", ["drain1"], 20e-6, 10e-12, 50e-12)


@pytest.mark.parametrize("nodes, message", [
    (["feed"], "not used"),
    (["lf1"], "not used"),
    (["VDD"], "port"),
    (["vss"], "port"),
    (["drain1[0]"], "plain name"),
    (["xdut.drain1"], "plain name"),
    (["0"], "plain name"),
    ([""], "plain name"),
    ([None], "plain name"),
    (["gnd"], "ground"),
    (["drain1", "Drain1"], "twice"),
    ([], "no node"),
    ("drain1", "list of names"),
])
def test_a_bad_node_fails(nodes, message):
    with pytest.raises(KickError, match=message):
        kick.insert(text("tank_q2"), nodes, 20e-6, 10e-12, 50e-12)


@pytest.mark.parametrize("amplitude, rise, delay, message", [
    (0.0, 10e-12, 50e-12, "amplitude_a"),
    (-20e-6, 10e-12, 50e-12, "amplitude_a"),
    (math.nan, 10e-12, 50e-12, "amplitude_a"),
    (math.inf, 10e-12, 50e-12, "amplitude_a"),
    ("20u", 10e-12, 50e-12, "amplitude_a"),
    (True, 10e-12, 50e-12, "amplitude_a"),
    (20e-6, 0.0, 50e-12, "rise_s"),
    (20e-6, 10e-12, -50e-12, "delay_s"),
    (20e-6, 10e-12, math.nan, "delay_s"),
])
def test_a_bad_number_fails(amplitude, rise, delay, message):
    with pytest.raises(KickError, match=message):
        kick.insert(text("tank_q2"), ["drain1"], amplitude, rise, delay)


# the deck

def test_the_deck_kicks_lna_a_among_other_cells():
    other = ".subckt esd_dp RFIN VDD\nr1 RFIN VDD 1meg\n.ends"
    deck, wanted = kick.deck(f"{other}\n\n{text('tank_q2')}\n{other.replace('esd_dp', 'esd_dn')}", "", VDD,
                             ["drain1"])
    assert deck.count("ikick_") == 1
    assert deck.index("ikick_drain1") < deck.index(".subckt esd_dn")
    assert wanted == ["drain1_early", "drain1_late", "earlypoints", "latepoints"]
    assert "{{" not in deck


@pytest.mark.parametrize("cells, message", [
    ("", "0 subcircuits lna_a"),
    ("TWICE", "2 subcircuits lna_a"),
    (".subckt lna_a RFIN EN RFOUT VDD VSS\nr1 VDD VSS 1\n", "never closed"),
    ("END", ".end line"),
])
def test_deck_of_garbled_cells_fails(cells, message):
    cells = {"TWICE": text("tank_q2") * 2, "END": text("tank_q2") + ".end\n"}.get(cells, cells)
    with pytest.raises(KickError, match=message):
        kick.deck(cells, "", VDD, ["drain1"])


@pytest.mark.parametrize("vdd", [0.0, math.nan, "1.2"])
def test_deck_of_a_bad_supply_fails(vdd):
    with pytest.raises(KickError, match="vdd"):
        kick.deck(text("tank_q2"), "", vdd, ["drain1"])


def test_deck_without_its_testbench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kick, "BENCH", tmp_path / "kick.spice")
    with pytest.raises(KickError, match="does not exist"):
        kick.deck(text("tank_q2"), "", VDD, ["drain1"])


# ngspice on the stand-ins

def test_a_tank_of_q_2_decays(tmp_path):
    [found] = ringing(tmp_path, "tank_q2", ["drain1"])
    assert found.holds
    assert found.early > 100 * kick.FLOOR_V
    assert found.ratio == pytest.approx(envelope(DAMP_OHM), rel=0.2)


def test_a_tank_of_q_200_does_not_decay(tmp_path):
    [found] = ringing(tmp_path, "tank_q200", ["drain1"])
    assert not found.holds
    assert found.ratio == pytest.approx(envelope(Q200_OHM), rel=0.1)


def test_a_tank_whose_loss_is_cancelled_does_not_decay(tmp_path):
    [found] = ringing(tmp_path, "tank_cancelled", ["drain1"])
    assert not found.holds
    assert found.ratio == pytest.approx(1.0, rel=0.1)


def test_nets_of_r_and_c_alone_do_not_ring(tmp_path):
    found = ringing(tmp_path, "rc", ["gate2", "drain1"])
    assert [item.name for item in found] == ["gate2", "drain1"]
    assert all(item.holds and item.ratio is None and item.early < kick.FLOOR_V for item in found)


def test_the_deck_runs_behind_a_corners_library_lines(tmp_path):
    [found] = ringing(tmp_path, "tank_q2", ["drain1"], corner_lines())
    assert found.holds and found.early > 100 * kick.FLOOR_V


# the printed figures

@pytest.mark.parametrize("order", [1, -1])
def test_each_node_keeps_its_own_figures_in_either_order(order):
    values = {"drain1_early": 1e-3, "drain1_late": 5e-4, "gate2_early": 1e-3, "gate2_late": 1e-5,
              "earlypoints": 175.0, "latepoints": 175.0}
    nodes = ["drain1", "gate2"][::order]
    found = {item.name: item for item in kick.judge(values, nodes)}
    assert [item.name for item in kick.judge(values, nodes)] == nodes
    assert found["drain1"] == Ringing("drain1", 1e-3, 5e-4, 0.5, False)
    assert found["gate2"] == Ringing("gate2", 1e-3, 1e-5, pytest.approx(0.01), True)


def test_a_figure_not_printed_fails():
    with pytest.raises(KickError, match="printed no drain1_late"):
        kick.judge({"drain1_early": 1e-3, "earlypoints": 175.0, "latepoints": 175.0}, ["drain1"])


@pytest.mark.parametrize("points", [10.0, math.nan])
def test_a_window_short_of_steps_fails(points):
    values = {"drain1_early": 1e-3, "drain1_late": 1e-5, "earlypoints": points, "latepoints": 175.0}
    with pytest.raises(KickError, match="early window"):
        kick.judge(values, ["drain1"])


@pytest.mark.parametrize("printed, message", [
    (FIGURES[:1] + FIGURES[2:], "no 'drain1_late = ...' line"),
    (FIGURES[:1] + ["drain1_late = nan"] + FIGURES[2:], "drain1_late = nan"),
    (FIGURES[:1] + ["drain1_late = inf"] + FIGURES[2:], "drain1_late = inf"),
    (FIGURES[:1] + ["drain1_late = 2.4e-"] + FIGURES[2:], "not a real number"),
    (FIGURES + ["drain1_early = 1.7e-3"], "2 times"),
])
def test_a_run_that_prints_a_bad_figure_fails(tmp_path, fake_ngspice, printed, message):
    fake_ngspice(printed)
    with pytest.raises(KickError, match=message):
        kick.measure(runner(tmp_path), text("tank_q2"), "", VDD, ["drain1"])


def test_a_run_of_the_fake_figures_is_judged(tmp_path, fake_ngspice):
    fake_ngspice(FIGURES)
    assert kick.measure(runner(tmp_path), text("tank_q2"), "", VDD, ["drain1"]) == \
        [Ringing("drain1", 1.7e-3, 2.4e-7, pytest.approx(2.4e-7 / 1.7e-3), True)]


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KickError, match="not on PATH"):
        kick.measure(runner(tmp_path), text("tank_q2"), "", VDD, ["drain1"])


def test_a_run_that_hangs_fails(tmp_path, monkeypatch):
    folder = tmp_path / "slow"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nsleep 30\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(KickError, match="longer than"):
        kick.measure(runner(tmp_path, timeout_s=0.5), text("tank_q2"), "", VDD, ["drain1"])


def test_a_wrong_kit_fails(tmp_path):
    with pytest.raises(KickError, match="nokit"):
        kick.measure(runner(tmp_path, kit="nokit"), text("tank_q2"), "", VDD, ["drain1"])


# the table

def test_the_table_has_a_row_a_node():
    found = [Ringing("drain1", 1.7e-3, 2.4e-7, 2.4e-7 / 1.7e-3, True), Ringing("gate2", 0.0, 0.0, None, True),
             Ringing("source2", 5e-3, 5e-3, 1.0, False)]
    rst = kick.table(found, "generated by a test")
    assert rst.startswith(".. generated by a test\n\n.. list-table::")
    assert "   * - drain1\n     - 1.7\n     - 0.00024\n     - 0.000141\n     - yes\n" in rst
    assert "   * - gate2\n     - 0\n     - 0\n     - no early ringing\n     - yes\n" in rst
    assert "   * - source2\n     - 5\n     - 5\n     - 1\n     - no\n" in rst


def test_a_table_of_no_node_fails():
    with pytest.raises(KickError, match="no node"):
        kick.table([], "generated by a test")
