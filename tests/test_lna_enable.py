import math

import netlist
import numpy as np
import pytest
from scipy.optimize import brentq

from plumbguard import spice

TIMEOUT_S = 60
BENCHES = ("enable", "disabled")
INSTANCE = "xdut RFIN EN RFOUT VDD 0 lna_a"
BAND = 0.02
WINDOW_S = 300e-9
SETTLE_TOLERANCE_NS = 0.02
RING_TOLERANCE_NS = 0.1
NEVER_ENTERS = "measure +entry"
LEAVES = "does not stay within 2 %"
OFF = "not the working state"

# stand-ins for lna_a whose figures are known by hand
STAND_IN = """.subckt lna_a RFIN EN RFOUT VDD VSS
{body}.ends
"""
# the header's drain and stage 2's cascode gate, which follow EN
CASCODES = """bheader header VSS v = {header} * v(EN, VSS)
bcasc2 CASC2 VSS v = {casc2} * v(EN, VSS)
"""

# 1 pF charged from EN through R, and a supply current of idd at the lag node's full swing
LAG_FARAD = 1e-12
WORKING_A = 8.2e-3


def lag(tau_s, idd_a=WORKING_A, scale="1", header=1.0, casc2=1.0):
    return (f"rlag EN lag {tau_s / LAG_FARAD!r}\n"
            f"clag lag VSS {LAG_FARAD!r}\n"
            f"bload VDD VSS i = {idd_a!r} * v(lag, VSS) / v(VDD, VSS) * {scale}\n"
            + CASCODES.format(header=header, casc2=casc2))


# series RLC from EN, ringing at a 40 ns period and decaying in 30 ns. The bench's 0.5 ns step
# puts a phase error on the ringing that grows with time, so its figure is held to 0.1 ns.
RING_PERIOD_S = 40e-9
RING_DECAY_S = 30e-9
RING_OMEGA = 2 * math.pi / RING_PERIOD_S
RING_ALPHA = 1 / RING_DECAY_S
RING_HENRY = 1 / (LAG_FARAD * (RING_OMEGA ** 2 + RING_ALPHA ** 2))
RING_OHM = 2 * RING_ALPHA * RING_HENRY
RINGING = (f"rring EN ring {RING_OHM!r}\n"
           f"lring ring lag {RING_HENRY!r}\n"
           f"clag lag VSS {LAG_FARAD!r}\n"
           f"bload VDD VSS i = {WORKING_A!r} * v(lag, VSS) / v(VDD, VSS)\n"
           + CASCODES.format(header=1.0, casc2=1.0))

DISABLED_OHM = 1e6


# hand figures

def rc_error(tau_s, time_s, offset=0.0):
    # the EN-high operating point draws 1, the transient ends at 1 + offset
    return abs((1 + offset) * (1 - math.exp(-time_s / tau_s)) - 1)


def ring_error(time_s):
    decay = math.exp(-RING_ALPHA * time_s)
    return abs(decay * (math.cos(RING_OMEGA * time_s) + RING_ALPHA / RING_OMEGA * math.sin(RING_OMEGA * time_s)))


def entries(error):
    # every time the error falls through the band's edge, found on a 10 ps grid and refined
    times = np.arange(0, WINDOW_S, 10e-12)
    outside = np.array([error(time) for time in times]) - BAND
    falls = np.nonzero((outside[:-1] > 0) & (outside[1:] <= 0))[0]
    return [brentq(lambda time: error(time) - BAND, times[index], times[index + 1], xtol=1e-15) for index in falls]


# runs

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return netlist.testbenches(tmp_path_factory, "lna_a", BENCHES, TIMEOUT_S)


def run(decks, tmp_path, bench, body, wanted, vdd=1.2):
    text = (decks / f"{bench}.spice").read_text()
    assert INSTANCE in text

    # signoff drops the deck's own copy of the cell and supplies the corner's supply
    text = text.split("* expanding")[0].replace("{vdd}", repr(vdd))
    deck = text.replace(".end\n", "") + STAND_IN.format(body=body) + ".end\n"
    return spice.run(deck, tmp_path, TIMEOUT_S, wanted, name=bench)


def settle_ns(decks, tmp_path, body, vdd=1.2):
    return run(decks, tmp_path, "enable", body, ["settle_ns"], vdd=vdd)["settle_ns"]


def test_hand_figures_of_the_stand_ins():
    assert entries(lambda time: rc_error(10e-9, time)) == pytest.approx([10e-9 * math.log(50)], rel=1e-9)
    assert entries(lambda time: rc_error(10e-9, time, 0.015))[-1] == pytest.approx(10e-9 * math.log(1.015 / 0.035))
    ring = entries(ring_error)
    assert len(ring) > 3
    assert ring[-1] - ring[0] > 40e-9


# enable

@pytest.mark.parametrize("tau_s", [10e-9, 25.6e-9], ids=["10ns", "25.6ns"])
def test_enable_of_a_single_lag(decks, tmp_path, tau_s):
    # 25.6 ns settles just past the 100 ns row
    found = settle_ns(decks, tmp_path, lag(tau_s))
    assert found == pytest.approx(tau_s * math.log(50) * 1e9, abs=SETTLE_TOLERANCE_NS)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_enable_at_the_corner_supplies(decks, tmp_path, vdd):
    found = settle_ns(decks, tmp_path, lag(10e-9), vdd=vdd)
    assert found == pytest.approx(10 * math.log(50), abs=SETTLE_TOLERANCE_NS)


def test_enable_takes_the_last_entry_of_a_ringing_current(decks, tmp_path):
    found = settle_ns(decks, tmp_path, RINGING)
    assert found == pytest.approx(entries(ring_error)[-1] * 1e9, abs=RING_TOLERANCE_NS)


def test_enable_window_holds_an_entry_at_297ns(decks, tmp_path):
    assert settle_ns(decks, tmp_path, lag(76e-9)) == pytest.approx(76 * math.log(50), abs=SETTLE_TOLERANCE_NS)


def test_enable_window_ends_before_an_entry_at_301ns(decks, tmp_path):
    with pytest.raises(spice.SpiceError, match=NEVER_ENTERS):
        settle_ns(decks, tmp_path, lag(77e-9))


def test_enable_holds_a_current_that_moves_within_the_band(decks, tmp_path):
    # the current moves by 1.9 % at 200 ns, long after it entered the band
    body = lag(10e-9, scale="(1 + 0.019 * u(time - 200n))")
    assert settle_ns(decks, tmp_path, body) == pytest.approx(10 * math.log(50), abs=SETTLE_TOLERANCE_NS)


@pytest.mark.parametrize("step", [0.021, -0.021])
def test_enable_fails_when_the_current_leaves_the_band(decks, tmp_path, step):
    body = lag(10e-9, scale=f"(1 + {step} * u(time - 200n))")
    with pytest.raises(spice.SpiceError, match=LEAVES):
        settle_ns(decks, tmp_path, body)


@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_enable_takes_the_final_current_from_the_operating_point(decks, tmp_path, offset):
    # the transient ends 1.5 % away from the EN-high operating point, so the band is reached at
    # 33.7 or 52.8 ns where the transient's own end would give 39.1 ns
    body = lag(10e-9, scale=f"(1 + {offset} * u(time - 1n))")
    expected = entries(lambda time: rc_error(10e-9, time, offset))[-1]
    found = settle_ns(decks, tmp_path, body)
    assert found == pytest.approx(expected * 1e9, abs=SETTLE_TOLERANCE_NS)
    assert abs(found - 10 * math.log(50)) > 5


def test_enable_fails_when_the_transient_ends_outside_the_band(decks, tmp_path):
    with pytest.raises(spice.SpiceError, match=LEAVES):
        settle_ns(decks, tmp_path, lag(10e-9, scale="(1 + 0.05 * u(time - 1n))"))


def test_enable_fails_when_the_operating_point_is_off(decks, tmp_path):
    # like a self-biased reference that rests in its zero-current state, the cell draws nothing in
    # the operating point but works in the transient
    with pytest.raises(spice.SpiceError, match=OFF):
        settle_ns(decks, tmp_path, lag(10e-9, scale="u(time - 1n)"))


@pytest.mark.parametrize("idd_a", [4.4e-3, 17.2e-3], ids=["4.4mA", "17.2mA"])
def test_enable_takes_a_current_between_half_and_twice_the_design(decks, tmp_path, idd_a):
    found = settle_ns(decks, tmp_path, lag(10e-9, idd_a=idd_a))
    assert found == pytest.approx(10 * math.log(50), abs=SETTLE_TOLERANCE_NS)


@pytest.mark.parametrize("idd_a", [4.2e-3, 17.4e-3], ids=["4.2mA", "17.4mA"])
def test_enable_refuses_a_current_beyond_half_or_twice_the_design(decks, tmp_path, idd_a):
    with pytest.raises(spice.SpiceError, match=OFF):
        settle_ns(decks, tmp_path, lag(10e-9, idd_a=idd_a))


@pytest.mark.parametrize("header, casc2", [(0.91, 1.0), (1.0, 0.91)])
def test_enable_takes_the_header_and_cascode_gate_above_90_percent_of_vdd(decks, tmp_path, header, casc2):
    found = settle_ns(decks, tmp_path, lag(10e-9, header=header, casc2=casc2))
    assert found == pytest.approx(10 * math.log(50), abs=SETTLE_TOLERANCE_NS)


@pytest.mark.parametrize("header, casc2", [(0.89, 1.0), (1.0, 0.89)])
def test_enable_refuses_the_header_or_a_cascode_gate_below_90_percent_of_vdd(decks, tmp_path, header, casc2):
    with pytest.raises(spice.SpiceError, match=OFF):
        settle_ns(decks, tmp_path, lag(10e-9, header=header, casc2=casc2))


def test_enable_without_the_cascode_nets_fails(decks, tmp_path):
    body = lag(10e-9).split("bheader")[0]
    with pytest.raises(spice.SpiceError):
        settle_ns(decks, tmp_path, body)


def test_enable_without_a_supply_current_fails(decks, tmp_path):
    with pytest.raises(spice.SpiceError, match=OFF):
        settle_ns(decks, tmp_path, CASCODES.format(header=1.0, casc2=1.0))


# disabled

@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_disabled_reads_a_load_that_conducts_with_en_low(decks, tmp_path, vdd):
    body = f"bload VDD VSS i = v(VDD, VSS) / {DISABLED_OHM!r} * u(0.5 * v(VDD, VSS) - v(EN, VSS))\n"
    found = run(decks, tmp_path, "disabled", body, ["idd_ua"], vdd=vdd)
    assert found["idd_ua"] == pytest.approx(vdd / DISABLED_OHM * 1e6, rel=1e-6)


def test_disabled_leaves_out_the_current_drawn_from_en(decks, tmp_path):
    # a load that sinks 1 uA out of EN while EN is low draws nothing from the supply
    body = "bsink EN VSS i = 1u * u(0.5 * v(VDD, VSS) - v(EN, VSS))\n"
    found = run(decks, tmp_path, "disabled", body, ["idd_ua"])
    assert found["idd_ua"] == pytest.approx(0.0, abs=1e-9)


def test_disabled_counts_the_supply_current_into_en(decks, tmp_path):
    found = run(decks, tmp_path, "disabled", f"rpull VDD EN {DISABLED_OHM!r}\n", ["idd_ua"])
    assert found["idd_ua"] == pytest.approx(1.2 / DISABLED_OHM * 1e6, rel=1e-6)


def test_disabled_with_the_supply_shorted_fails(decks, tmp_path):
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "disabled", "vshort VDD VSS 0\n", ["idd_ua"])
