import math
import re
from pathlib import Path

import netlist
import numpy as np
import pytest
from scipy.optimize import brentq

from plumbguard import spice

TIMEOUT_S = 60
INSTANCE = "xdut RFIN VDD RFOUT VDD 0 lna_a"
Z0 = 50.0
LEVELS_DBM = (-50, -40)
FIGURES = ["gain_lo_db", "gain_hi_db", "pim3_lo_dbm", "pim3_hi_dbm", "floor_lo_dbm", "floor_hi_dbm",
           "iip3_lo_dbm", "iip3_hi_dbm", "im3_slope", "spread_db", "margin_db"]
TRAN = "tran 2.5p 35n 9.99n 0.5p"

# the bench's grid and bins: 4000 points 2.5 ps apart, tones on bins 239 and 241, 100 MHz apart
POINTS = 4000
STEP_S = 2.5e-12
TONES_HZ = (23.9e9, 24.1e9)
BINS = {"im3_low": 237, "f1": 239, "f2": 241, "im3_high": 243}

# the larger IM3 product of the real lna_a at each level, least over the four corners (ss_hot), from
# signoff sim signoff/lna_a.toml iip3 --schematic on 2026-12-22
BLOCK_PIM3_DBM = {"lo": -121.58, "hi": -91.53}
FLOOR_BELOW_DB = 20

# the bench reads the memoryless stand-ins within this of the exact reading below; the 0.5 ps step
# puts 0.055 dB on IM3 alike at both levels (h squared), which moves IIP3 by 0.03 dB and the spread by less
READ_DB = 0.05
HAND_DB = 0.5

# stand-ins for lna_a whose figures are known by hand
STAND_IN = """.subckt lna_a RFIN EN RFOUT VDD VSS
{body}.ends
"""
G1 = 0.28
IIP3_HAND_DBM = -10.0


def cubic_g3(iip3_dbm, g1=G1, input_ohm=Z0):
    # A^2 = 4/3 |g1/g3| in volts at RFIN, and a matched input takes the available power A^2 / (2 Z0)
    amplitude_sq = 2 * input_ohm * 1e-3 * 10 ** (iip3_dbm / 10)
    return -4 / 3 * g1 / amplitude_sq


G3 = cubic_g3(IIP3_HAND_DBM)


def polynomial(coefficients, input_ohm=Z0, scale="1"):
    # a current i = sum g_k v^k into RFOUT, which sees only the bench's 50 ohm; ngspice takes the
    # magnitude of the base in ^ and **, so the powers are written out
    terms = " + ".join(f"{g!r} * {' * '.join(['v(RFIN, VSS)'] * k)}" for k, g in coefficients.items())
    return f"rin RFIN VSS {input_ohm}\nbthrough VSS RFOUT i = ({terms}) * {scale}\n"


LINEAR = polynomial({1: G1})
# the same gain through a tank that resonates at 24 GHz with a Q of 5, so the stand-in has memory
TANK = LINEAR + "ltank RFOUT VSS 66.3p\nctank RFOUT VSS 663f\n"
CUBIC = polynomial({1: G1, 3: G3})
# limits at 0.28 S times 3 mV, its IIP3 is 2 x 3 mV at RFIN (-34.4 dBm), and the upper level is compressed by 3.6 dB
TANH = f"rin RFIN VSS {Z0}\nbthrough VSS RFOUT i = {G1} * 3m * tanh(v(RFIN, VSS) / 3m)\n"
# compressed by 4.0 dB at the upper level, where a fifth-order term holds IM3 back by as much, so the
# spread stays near 0 while IM3 rises by 2.59 dB/dB
SLOPE_ONLY = {1: G1, 3: -6776.0, 5: 6.49e7}


# hand figures

def hand_iip3_dbm(g1, g3, source_ohm=Z0, input_ohm=Z0):
    # A_IIP3^2 = 4/3 |g1/g3| at RFIN, referred to the source's open-circuit voltage and its available power
    amplitude = math.sqrt(4 / 3 * abs(g1 / g3))
    source = amplitude * (source_ohm + input_ohm) / input_ohm
    return 10 * math.log10(source ** 2 / (8 * source_ohm) / 1e-3)


def dbm(volts):
    return 10 * np.log10(np.abs(volts) ** 2 / (2 * Z0) / 1e-3 + 1e-30)


def exact(coefficients, levels=LEVELS_DBM, input_ohm=Z0):
    """What the bench reads for a memoryless polynomial: the tones sampled on the bench's own grid and
    taken through numpy's FFT. A fifth-order product reaches 120.5 GHz, below the grid's 200 GHz Nyquist
    frequency, so the samples hold it exactly."""
    time = np.arange(POINTS) * STEP_S
    read = {"iip3": [], "pim3": [], "gain": []}
    for pin_dbm in levels:
        source = math.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))
        amplitude = source * input_ohm / (Z0 + input_ohm)
        volts = amplitude * sum(np.sin(2 * math.pi * tone * time) for tone in TONES_HZ)
        current = sum(g * volts ** k for k, g in coefficients.items())
        power = dbm(np.fft.rfft(current * Z0) * 2 / POINTS)
        low, high = (power[BINS[name]] for name in ("im3_low", "im3_high"))
        tone = power[BINS["f1"]] if low >= high else power[BINS["f2"]]
        read["pim3"].append(max(low, high))
        read["iip3"].append(pin_dbm + (tone - max(low, high)) / 2)
        read["gain"].append((power[BINS["f1"]] + power[BINS["f2"]]) / 2 - pin_dbm)
    read["slope"] = (read["pim3"][1] - read["pim3"][0]) / (levels[1] - levels[0])
    read["spread"] = abs(read["iip3"][1] - read["iip3"][0])
    return read


def fifth_for_spread(spread_db):
    # the cubic with a fifth-order term of the other sign, which holds IM3 back at the upper level
    return brentq(lambda g5: exact({1: G1, 3: G3, 5: g5})["spread"] - spread_db, 1e5, 3e5, xtol=1e-6)


# runs

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return netlist.testbenches(tmp_path_factory, "lna_a", ("iip3",), TIMEOUT_S)


def deck(decks, body, vdd=1.2, levels=None, edit=None):
    text = (decks / "iip3.spice").read_text()
    assert INSTANCE in text

    # signoff drops the deck's own copy of the cell and supplies the corner's supply; its --at puts
    # parameters after the deck's own, and the last .param wins
    text = text.split("* expanding")[0].replace("{vdd}", repr(vdd))
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    text = text.replace(".end\n", "") + STAND_IN.format(body=body)
    if levels:
        text += f".param pin_lo_dbm={levels[0]} pin_hi_dbm={levels[1]}\n"
    return text + ".end\n"


def run(decks, tmp_path, body, **options):
    return spice.run(deck(decks, body, **options), tmp_path, TIMEOUT_S, FIGURES + ["iip3_dbm"], name="iip3")


def refused(decks, tmp_path, body, **options):
    """The figures that a refused run printed, and the reasons it gave, read from its log."""
    with pytest.raises(spice.SpiceError, match="ngspice reported Error") as caught:
        run(decks, tmp_path, body, **options)
    log = (Path(re.search(r"run folder (.+)\)$", str(caught.value))[1]) / "ngspice.out").read_text()
    printed = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log)}
    assert "iip3_dbm" not in printed
    return printed, re.findall(r"(?m)^Error: (.*)$", log)


SPREAD = "disagree by more than 1 dB"
SLOPE = "where 3 within 0.3 is asked"
FLOOR = "where 20 dB is asked"


def test_hand_figures_of_the_stand_ins():
    # the cubic's exact reading differs from A^2 = 4/3 |g1/g3| only by the fundamental's own
    # compression, 9/4 g3 A^3, which is 0.013 dB at the upper level
    assert hand_iip3_dbm(G1, G3) == pytest.approx(IIP3_HAND_DBM, abs=1e-9)
    cubic = exact({1: G1, 3: G3})
    assert cubic["iip3"] == pytest.approx([IIP3_HAND_DBM] * 2, abs=0.02)
    assert cubic["slope"] == pytest.approx(3, abs=1e-6)
    assert cubic["gain"][0] == pytest.approx(20 * math.log10(G1 * Z0), abs=0.01)

    # the slope-only stand-in fails its slope by more than the bench's reading error, and keeps its spread
    slope_only = exact(SLOPE_ONLY)
    assert abs(slope_only["slope"] - 3) > 0.4 and slope_only["spread"] < 0.1
    assert slope_only["gain"][0] - slope_only["gain"][1] > 3.5

    # a spread of 1.05 or 0.95 dB comes with a slope of 2.79 or 2.81, within 0.3 of 3
    for spread in (1.05, 0.95):
        read = exact({1: G1, 3: G3, 5: fifth_for_spread(spread)})
        assert read["spread"] == pytest.approx(spread, abs=1e-4)
        assert 0.15 < 3 - read["slope"] < 0.25


@pytest.mark.parametrize("body", [LINEAR, TANK], ids=["memoryless", "tank"])
def test_a_linear_stand_in_prints_no_figure_and_its_floor_is_far_below_the_block(decks, tmp_path, body):
    printed, reasons = refused(decks, tmp_path, body)
    # IM3 sits at the floor, so the levels give IIP3 12 dB apart and IM3 rises by less than 1 dB/dB
    assert any(SPREAD in reason for reason in reasons)
    assert any(SLOPE in reason for reason in reasons)
    assert any(FLOOR in reason for reason in reasons)
    assert printed["pim3_lo_dbm"] < BLOCK_PIM3_DBM["lo"] - FLOOR_BELOW_DB
    assert printed["pim3_hi_dbm"] < BLOCK_PIM3_DBM["hi"] - FLOOR_BELOW_DB
    # what it shows is the arithmetic's own floor, more than 100 dB below the block
    assert max(printed["pim3_lo_dbm"], printed["floor_lo_dbm"]) < BLOCK_PIM3_DBM["lo"] - 100
    assert max(printed["pim3_hi_dbm"], printed["floor_hi_dbm"]) < BLOCK_PIM3_DBM["hi"] - 100


def test_gain_is_output_power_into_50_ohm_over_available_power(decks, tmp_path):
    # 0.28 S into 50 ohm from a matched input: 14 V/V, 22.92 dB from the available power
    printed, _ = refused(decks, tmp_path, LINEAR)
    assert printed["gain_lo_db"] == pytest.approx(20 * math.log10(G1 * Z0), abs=0.01)
    assert printed["gain_hi_db"] == pytest.approx(20 * math.log10(G1 * Z0), abs=0.01)


def test_en_is_high_from_the_start(decks, tmp_path):
    # a gain that follows v(EN) reads full gain only if EN stands at the supply through both windows
    printed, _ = refused(decks, tmp_path, polynomial({1: G1}, scale="v(EN, VSS) / 1.08"), vdd=1.08)
    assert printed["gain_lo_db"] == pytest.approx(20 * math.log10(G1 * Z0), abs=0.01)
    assert printed["gain_hi_db"] == pytest.approx(20 * math.log10(G1 * Z0), abs=0.01)


@pytest.mark.parametrize("levels", [None, (-45, -35)], ids=["bench_levels", "levels_by_parameter"])
def test_a_cubic_reads_its_hand_figure(decks, tmp_path, levels):
    found = run(decks, tmp_path, CUBIC, levels=levels)
    read = exact({1: G1, 3: G3}, levels=levels or LEVELS_DBM)
    assert found["iip3_dbm"] == pytest.approx(IIP3_HAND_DBM, abs=HAND_DB)
    assert found["iip3_dbm"] == pytest.approx(min(read["iip3"]), abs=READ_DB)
    assert found["iip3_lo_dbm"] == pytest.approx(read["iip3"][0], abs=READ_DB)
    assert found["iip3_hi_dbm"] == pytest.approx(read["iip3"][1], abs=READ_DB)
    assert found["pim3_lo_dbm"] == pytest.approx(read["pim3"][0], abs=2 * READ_DB)
    assert found["im3_slope"] == pytest.approx(3, abs=0.005)
    assert found["margin_db"] > 100


def test_iip3_refers_to_the_available_power_of_the_source(decks, tmp_path):
    # behind a 100 ohm input RFIN takes 4/3 of the matched voltage, so the same cubic reaches its
    # intercept from 2.5 dB less available power
    found = run(decks, tmp_path, polynomial({1: G1, 3: G3}, input_ohm=100))
    hand = hand_iip3_dbm(G1, G3, input_ohm=100)
    assert hand == pytest.approx(IIP3_HAND_DBM + 20 * math.log10(3 / 4), abs=1e-9)
    assert found["iip3_dbm"] == pytest.approx(hand, abs=HAND_DB)
    assert found["iip3_dbm"] == pytest.approx(min(exact({1: G1, 3: G3}, input_ohm=100)["iip3"]), abs=READ_DB)


def test_a_strongly_compressed_stand_in_prints_no_figure(decks, tmp_path):
    printed, reasons = refused(decks, tmp_path, TANH)
    assert printed["gain_lo_db"] - printed["gain_hi_db"] > 3
    assert abs(printed["im3_slope"] - 3) > 0.3
    assert any(SLOPE in reason for reason in reasons)


def test_a_slope_off_3_prints_no_figure_though_the_levels_agree(decks, tmp_path):
    printed, reasons = refused(decks, tmp_path, polynomial(SLOPE_ONLY))
    assert printed["spread_db"] < 0.2
    assert printed["im3_slope"] == pytest.approx(exact(SLOPE_ONLY)["slope"], abs=0.02)
    assert len(reasons) == 1 and SLOPE in reasons[0]


def test_levels_just_over_1db_apart_print_no_figure(decks, tmp_path):
    printed, reasons = refused(decks, tmp_path, polynomial({1: G1, 3: G3, 5: fifth_for_spread(1.05)}))
    assert printed["spread_db"] == pytest.approx(1.05, abs=0.02)
    assert abs(printed["im3_slope"] - 3) < 0.3
    assert len(reasons) == 1 and SPREAD in reasons[0]


def test_levels_just_under_1db_apart_pass(decks, tmp_path):
    coefficients = {1: G1, 3: G3, 5: fifth_for_spread(0.95)}
    found = run(decks, tmp_path, polynomial(coefficients))
    read = exact(coefficients)
    assert found["spread_db"] == pytest.approx(0.95, abs=0.02)
    # the figure is the lesser of the two levels' IIP3
    assert found["iip3_dbm"] == pytest.approx(min(read["iip3"]), abs=READ_DB)
    assert found["iip3_dbm"] == found["iip3_lo_dbm"]


def test_a_window_cut_short_fails(decks, tmp_path):
    # the upper level's window stops at 34 ns, where the grid ends, 399 points short
    printed, reasons = refused(decks, tmp_path, CUBIC, edit=(TRAN, TRAN.replace("35n", "34n")))
    assert any("a window holds 3601 points" in reason for reason in reasons)


@pytest.mark.parametrize("printed, message", [
    (["gain_lo_db = 17.0", "iip3_lo_dbm = -10.7"], "printed no 'iip3_dbm"),
    (["iip3_dbm = nan"], "not a real number|nan"),
    (["iip3_dbm = -1O.83"], "not a real number"),
    (["iip3_dbm = -10.8", "iip3_dbm = -10.7"], "printed iip3_dbm 2 times"),
], ids=["missing", "nan", "garbled", "twice"])
def test_a_missing_or_garbled_figure_fails(tmp_path, fake_ngspice, printed, message):
    fake_ngspice(printed)
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(".title iip3\n.control\n.endc\n.end\n", tmp_path, TIMEOUT_S, ["iip3_dbm"], name="iip3")
