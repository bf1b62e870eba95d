import pytest

from netlist import ROOT, xschem
from plumbguard import spice

TIMEOUT_S = 60

# stand-ins for the clamp whose figures are known by hand
RESISTOR = """.subckt clamp VDD VSS
rload VDD VSS {ohms}
btrig trig VSS v = {trig}
rtrig trig VSS 1meg
.ends
"""


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    folder = tmp_path_factory.mktemp("benches")
    for bench in ("clamp_leak", "clamp_ramp", "clamp_pulse"):
        xschem(ROOT / "xschem" / f"{bench}.sch", folder, home, 0, TIMEOUT_S)
    return folder


def run(decks, tmp_path, bench, ohms, trig, wanted, vdd=1.2):
    text = (decks / f"{bench}.spice").read_text()
    assert "xdut VDD 0 clamp" in text
    # signoff drops the deck's own copy of the cell and supplies the corner's supply
    text = text.split("* expanding")[0].replace("{vdd}", repr(vdd))
    deck = text.replace(".end\n", "") + RESISTOR.format(ohms=ohms, trig=trig) + ".end\n"
    return spice.run(deck, tmp_path, TIMEOUT_S, wanted, name=bench)


def test_leak_reads_the_supply_current_in_microamperes(decks, tmp_path):
    found = run(decks, tmp_path, "clamp_leak", "1meg", "0", ["idd_ua"])
    assert found["idd_ua"] == pytest.approx(1.2, rel=1e-6)


def test_ramp_reads_the_peak_current_and_trig(decks, tmp_path):
    # 100 kohm draws 12 uA at the top of the ramp, and trig is half the rail
    found = run(decks, tmp_path, "clamp_ramp", "100k", "0.5 * v(VDD)", ["peak_ua", "trig_peak_v"])
    assert found["peak_ua"] == pytest.approx(12.0, rel=1e-3)
    assert found["trig_peak_v"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("hold_ns", [60, 105])
def test_pulse_reads_the_rail_and_the_hold(decks, tmp_path, hold_ns):
    # 1.33 A into 3 ohm is 3.99 V, and trig follows the rail until it is cut at hold_ns
    found = run(decks, tmp_path, "clamp_pulse", "3", f"time < {hold_ns}n ? v(VDD) : 0", ["rail_peak_v", "hold_ns"])
    assert found["rail_peak_v"] == pytest.approx(3.99, rel=1e-3)
    assert found["hold_ns"] == pytest.approx(hold_ns, abs=0.5)


def test_pulse_without_a_fall_of_trig_fails(decks, tmp_path):
    # trig never falls below half the rail, so the hold is undecided and the run must not pass
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "clamp_pulse", "3", "v(VDD) + 0.1", ["rail_peak_v", "hold_ns"])


def test_pulse_hold_ends_with_the_rail(decks, tmp_path):
    # a trig that follows the rail counts as held until the rail itself falls at the pulse's end
    found = run(decks, tmp_path, "clamp_pulse", "3", "v(VDD)", ["hold_ns"])
    assert 110 < found["hold_ns"] <= 120
