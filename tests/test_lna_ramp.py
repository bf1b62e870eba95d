import math
import tomllib

import netlist
import pytest

from netlist import ROOT
from plumbguard import spice

TIMEOUT_S = 60
INSTANCE = "xdut RFIN EN RFOUT VDD 0 lna_a"
FIGURES = ["peak_ua", "final_ua"]
HOLD_S = 8e-6
DRIFT_WINDOW_S = 1e-6
DRIFT_A = 0.1e-6
UNSETTLED = "moves by more than 0.1 uA"

# a capacitor's current is exact on a linear ramp, while a switched window is sampled at the
# bench's step of rise / 2000, which moves its edge by at most 0.6 mV on 1.2 V
TOLERANCE = 1e-4
WINDOW_TOLERANCE = 3e-3
ZERO_UA = 1e-6

STAND_IN = """.subckt lna_a RFIN EN RFOUT VDD VSS
{body}.ends
"""

WORKING_OHM = 133.0
BYPASS_FARAD = 10e-12
FIRE_OHM = 100.0

# draws v / R while VDD rises faster than 50 mV/us, as an RC-triggered clamp that fires
FIRING = f"bfire VDD VSS i = v(VDD, VSS) / {FIRE_OHM!r} * u(ddt(v(VDD, VSS)) - 50k)\n"


def row(name):
    config = tomllib.loads((ROOT / "signoff" / "lna_a.toml").read_text())
    return next(spec for spec in config["spec"] if spec["name"] == name)


def window(low_v, high_v, ohm):
    # conducts while VDD lies between low_v and high_v
    return (f"bwin{ohm:.0f} VDD VSS i = v(VDD, VSS) / {ohm!r} "
            f"* u(v(VDD, VSS) - {low_v!r}) * u({high_v!r} - v(VDD, VSS))\n")


# hand figures

def rc_current(time_s, rise_s, vdd, ohm, farad):
    # an RC across the supply, charged by the ramp and then by the held supply
    tau = ohm * farad
    slope = vdd / rise_s
    if time_s <= rise_s:
        return farad * slope * (1 - math.exp(-time_s / tau))
    return farad * slope * (1 - math.exp(-rise_s / tau)) * math.exp(-(time_s - rise_s) / tau)


def rc_drift(rise_s, vdd, ohm, farad):
    end = rise_s + HOLD_S
    return rc_current(end - DRIFT_WINDOW_S, rise_s, vdd, ohm, farad) - rc_current(end, rise_s, vdd, ohm, farad)


def rc_for_drift(drift_a, tau_s, rise_s=10e-6, vdd=1.2):
    # the capacitor of time constant tau_s whose current falls by drift_a in the last microsecond
    farad = drift_a / rc_drift(rise_s, vdd, tau_s / 1e-12, 1e-12) * 1e-12
    return tau_s / farad, farad


# runs

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return netlist.testbenches(tmp_path_factory, "lna_a", ("ramp",), TIMEOUT_S)


def run(decks, tmp_path, body, rise="10u", en=0, vdd=1.2, timeout_s=TIMEOUT_S):
    text = (decks / "ramp.spice").read_text()
    assert INSTANCE in text

    # signoff drops the deck's own copy of the cell and sets the corner's supply and the row's
    # parameters after the deck, where the last .param wins
    text = text.split("* expanding")[0].replace(".end\n", "")
    deck = text + STAND_IN.format(body=body) + f".param vdd={vdd!r} rise={rise} en={en}\n.end\n"
    return spice.run(deck, tmp_path, timeout_s, FIGURES, name="ramp")


def test_hand_figures_of_the_settling_rc():
    ohm, farad = rc_for_drift(DRIFT_A, 2e-6)
    assert rc_drift(10e-6, 1.2, ohm, farad) == pytest.approx(DRIFT_A, rel=1e-12)
    assert ohm * farad == pytest.approx(2e-6, rel=1e-12)
    assert rc_current(10e-6, 10e-6, 1.2, ohm, farad) == pytest.approx(farad * 1.2e5 * (1 - math.exp(-5)))


# capacitors and resistors

@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
@pytest.mark.parametrize("rise, rise_s", [("10u", 10e-6), ("1u", 1e-6)])
@pytest.mark.parametrize("en", [0, 1])
def test_ramp_reads_c_dv_dt_of_a_capacitor(decks, tmp_path, vdd, rise, rise_s, en):
    found = run(decks, tmp_path, f"cload VDD VSS {BYPASS_FARAD!r}\n", rise=rise, en=en, vdd=vdd)
    assert found["peak_ua"] == pytest.approx(BYPASS_FARAD * vdd / rise_s * 1e6, rel=TOLERANCE)
    assert found["final_ua"] == pytest.approx(0, abs=ZERO_UA)


@pytest.mark.parametrize("en", [0, 1])
def test_ramp_reads_no_peak_of_a_resistor(decks, tmp_path, en):
    found = run(decks, tmp_path, f"rload VDD VSS {WORKING_OHM!r}\n", en=en)
    assert found["peak_ua"] == pytest.approx(0, abs=ZERO_UA)
    assert found["final_ua"] == pytest.approx(1.2 / WORKING_OHM * 1e6, rel=TOLERANCE)


def test_ramp_reads_c_dv_dt_above_the_working_current(decks, tmp_path):
    # 1.2 uA above 9.02 mA, so the final value must be exact to a part in 10^5
    body = f"rload VDD VSS {WORKING_OHM!r}\ncload VDD VSS {BYPASS_FARAD!r}\n"
    found = run(decks, tmp_path, body, en=1)
    assert found["peak_ua"] == pytest.approx(BYPASS_FARAD * 1.2e5 * 1e6, rel=1e-3)
    assert found["final_ua"] == pytest.approx(1.2 / WORKING_OHM * 1e6, rel=TOLERANCE)


# EN

@pytest.mark.parametrize("en, peak_ua", [(0, 0.0), (1, BYPASS_FARAD * 1.2e5 * 1e6)])
def test_ramp_counts_the_current_into_en_only_when_en_is_on_vdd(decks, tmp_path, en, peak_ua):
    found = run(decks, tmp_path, f"cen EN VSS {BYPASS_FARAD!r}\nren EN VSS 1meg\n", en=en)
    assert found["peak_ua"] == pytest.approx(peak_ua, rel=TOLERANCE, abs=ZERO_UA)
    assert found["final_ua"] == pytest.approx(1.2 * en, rel=TOLERANCE, abs=ZERO_UA)


@pytest.mark.parametrize("en, final_ua", [(0, 1.2), (1, 0.0)])
def test_ramp_holds_en_low_or_on_vdd(decks, tmp_path, en, final_ua):
    # 1 Mohm from VDD to EN carries current only while EN is low
    found = run(decks, tmp_path, "rpull VDD EN 1meg\n", en=en, vdd=1.2)
    assert found["final_ua"] == pytest.approx(final_ua, rel=TOLERANCE, abs=ZERO_UA)


# surges

@pytest.mark.parametrize("rise", ["10u", "1u"])
def test_ramp_reads_the_surge_of_a_switch_that_fires_while_vdd_rises(decks, tmp_path, rise):
    found = run(decks, tmp_path, FIRING, rise=rise)
    assert found["peak_ua"] == pytest.approx(1.2 / FIRE_OHM * 1e6, rel=WINDOW_TOLERANCE)
    assert found["final_ua"] == pytest.approx(0, abs=ZERO_UA)


@pytest.mark.parametrize("early_ohm, late_ohm, peak_ua", [(1e3, 10e3, 500.0), (10e3, 1e3, 1000.0)],
                         ids=["early", "late"])
def test_ramp_takes_the_greater_of_two_surges(decks, tmp_path, early_ohm, late_ohm, peak_ua):
    # windows at 0.3 to 0.5 V and 0.8 to 1.0 V of the ramp
    body = window(0.3, 0.5, early_ohm) + window(0.8, 1.0, late_ohm)
    found = run(decks, tmp_path, body)
    assert found["peak_ua"] == pytest.approx(peak_ua, rel=WINDOW_TOLERANCE)


# the row

def test_the_row_holds_both_states_of_en_at_10us():
    binding, fast = row("ramp_ua"), row("ramp_fast_ua")
    assert binding["at"] == {"rise": "10u", "en": [0, 1]}
    assert fast["at"] == {"rise": "1u", "en": [0, 1]}
    assert fast["stretch"] and not binding.get("stretch", False)
    assert binding["figure"] == fast["figure"] == "ramp.peak_ua"


@pytest.mark.parametrize("share, meets", [(0.99, True), (1.01, False)], ids=["under", "past"])
def test_a_capacitor_near_the_limit(decks, tmp_path, share, meets):
    limit_ua = row("ramp_ua")["max"]
    farad = share * limit_ua * 1e-6 * 10e-6 / 1.2
    found = run(decks, tmp_path, f"cload VDD VSS {farad!r}\n")
    assert found["peak_ua"] == pytest.approx(share * limit_ua, rel=TOLERANCE)
    assert (found["peak_ua"] <= limit_ua) == meets


# settling

@pytest.mark.parametrize("drift_a", [0.9 * DRIFT_A, 1.1 * DRIFT_A], ids=["settled", "moving"])
def test_ramp_needs_a_settled_final_value(decks, tmp_path, drift_a):
    ohm, farad = rc_for_drift(drift_a, 2e-6)
    body = f"rslow VDD slow {ohm!r}\ncslow slow VSS {farad!r}\n"
    if drift_a > DRIFT_A:
        with pytest.raises(spice.SpiceError, match=UNSETTLED):
            run(decks, tmp_path, body)
        return
    found = run(decks, tmp_path, body)
    final = rc_current(10e-6 + HOLD_S, 10e-6, 1.2, ohm, farad)
    peak = rc_current(10e-6, 10e-6, 1.2, ohm, farad)
    assert found["final_ua"] == pytest.approx(final * 1e6, rel=1e-3)
    assert found["peak_ua"] == pytest.approx((peak - final) * 1e6, rel=1e-3)


# runs that decide nothing

def test_ramp_with_the_supply_shorted_fails(decks, tmp_path):
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "vshort VDD VSS 0\n")


def test_ramp_whose_transient_aborts_fails(decks, tmp_path):
    # a sink of 1 A that switches at 0.6 V on a node fed through 1 kohm has no solution at the edge
    body = "rfeed VDD edge 1k\nbsink edge VSS i = u(v(edge, VSS) - 0.6)\n"
    with pytest.raises(spice.SpiceError, match="aborted"):
        run(decks, tmp_path, body)


def test_ramp_that_does_not_finish_fails(decks, tmp_path):
    # a 50 GHz oscillator, kicked at 1 ns, takes about a minute of steps against the 2 s time-out
    body = ("ikick VSS tank pulse(0 1m 1n 10p 10p 10p)\nltank tank VSS 0.1n\nctank tank VSS 0.1p\n"
            "rtank tank VSS 1k\nbneg tank VSS i = -2m * tanh(10 * v(tank, VSS))\n")
    with pytest.raises(spice.SpiceError, match="longer than"):
        run(decks, tmp_path, body, timeout_s=2)


def test_ramp_with_a_garbled_stand_in_fails(decks, tmp_path):
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "xload VDD VSS no_such_cell\n")
