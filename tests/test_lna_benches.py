import math

import netlist
import numpy as np
import pytest

from plumbguard import spice
from plumbguard.noise import K_BOLTZMANN, T0, kelvin

TIMEOUT_S = 60
BENCHES = ("sparam", "noise", "bias_bench")
Z0 = 50.0
GRID_HZ = np.linspace(1e9, 50e9, 50)
SWEEP = "sp lin 50 1g 50g"
INSTANCE = "xdut RFIN VDD RFOUT VDD 0 lna_a"
SPARAM_FIGURES = ["s21_db", "s11_db", "s22_db", "mu_min"]
CORNER_TEMPS = [27, 125, -40]

DB_TOLERANCE = 1e-3
TOLERANCE = 1e-4

# stand-ins for lna_a whose figures are known by hand
STAND_IN = """.subckt lna_a RFIN EN RFOUT VDD VSS
{body}.ends
"""

# 6 dB T pad rounded to 10 mohm, so that S11 and S22 stay finite in dB
SERIES_OHM = 16.61
SHUNT_OHM = 66.93
PAD = f"""rseries1 RFIN mid {SERIES_OHM}
rseries2 mid RFOUT {SERIES_OHM}
rshunt mid VSS {SHUNT_OHM}
"""

# the same pad behind a shunt capacitor, whose loss differs from one frequency to the next
SHUNT_FARAD = 200e-15
SHUNTED_PAD = PAD + f"cshunt RFIN VSS {SHUNT_FARAD}\n"

# unilateral stage whose transconductance is 0.1 S per volt on EN
INPUT_OHM = 100.0
OUTPUT_OHM = 150.0
GAIN_PER_VOLT = 0.1
ENABLED = f"""rin RFIN VSS {INPUT_OHM}
rout RFOUT VSS {OUTPUT_OHM}
bthrough VSS RFOUT i = {GAIN_PER_VOLT} * v(RFIN, VSS) * v(EN, VSS)
"""

# the output sees -25 ohm through a series LC, so |S22| peaks at 3 where the LC resonates, and
# the input capacitor makes S11 complex
NEGATIVE_OHM = 25.0
TANK_HENRY = 1e-9
INPUT_FARAD = 100e-15
THROUGH_SIEMENS = 0.04


def tank_farad(resonance_hz):
    return 1 / ((2 * math.pi * resonance_hz) ** 2 * TANK_HENRY)


def resonant(resonance_hz):
    capacitance = tank_farad(resonance_hz)
    return (f"rin RFIN VSS {INPUT_OHM}\n"
            f"cin RFIN VSS {INPUT_FARAD}\n"
            f"gthrough VSS RFOUT RFIN VSS {THROUGH_SIEMENS}\n"
            f"ltank RFOUT series {TANK_HENRY}\n"
            f"ctank series tank {capacitance!r}\n"
            f"gnegative tank VSS tank VSS {-1 / NEGATIVE_OHM}\n")


# hand figures

def s_from_y(admittance):
    identity = np.eye(2)
    return (identity - Z0 * admittance) @ np.linalg.inv(identity + Z0 * admittance)


def db(value):
    return 20 * math.log10(abs(value))


def edwards_sinsky(s):
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    return (1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - s[0, 0].conjugate() * delta) + abs(s[0, 1] * s[1, 0]))


def pad_s(shunt_farad=0.0, frequency=24e9):
    impedance = np.array([[SERIES_OHM + SHUNT_OHM, SHUNT_OHM], [SHUNT_OHM, SERIES_OHM + SHUNT_OHM]])
    shunt = np.array([[2j * math.pi * frequency * shunt_farad, 0], [0, 0]])
    return s_from_y(np.linalg.inv(impedance) + shunt)


def pad_available_gain(shunt_farad=0.0, frequency=24e9):
    # from a Z0 source, so the gain depends on S21 and S22 alone
    s = pad_s(shunt_farad, frequency)
    return abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)


def enabled_s(vdd):
    transconductance = GAIN_PER_VOLT * vdd
    return s_from_y(np.array([[1 / INPUT_OHM, 0], [-transconductance, 1 / OUTPUT_OHM]]))


def enabled_factor(vdd, temp_c):
    # source at T0, rin and rout at the corner, load noiseless
    temperature = kelvin(temp_c)
    transconductance = GAIN_PER_VOLT * vdd
    input_ohm = Z0 * INPUT_OHM / (Z0 + INPUT_OHM)
    output_ohm = Z0 * OUTPUT_OHM / (Z0 + OUTPUT_OHM)
    gain = transconductance * output_ohm
    source = 4 * K_BOLTZMANN * T0 * Z0 * (INPUT_OHM / (Z0 + INPUT_OHM)) ** 2 * gain ** 2
    added = 4 * K_BOLTZMANN * temperature * (input_ohm ** 2 / INPUT_OHM * gain ** 2 + output_ohm ** 2 / OUTPUT_OHM)
    return 1 + added / source


def resonant_s(resonance_hz, frequency):
    omega = 2 * math.pi * frequency
    tank = complex(-NEGATIVE_OHM, omega * TANK_HENRY - 1 / (omega * tank_farad(resonance_hz)))
    return s_from_y(np.array([[complex(1 / INPUT_OHM, omega * INPUT_FARAD), 0], [-THROUGH_SIEMENS, 1 / tank]]))


def resonant_mu(resonance_hz):
    return np.array([edwards_sinsky(resonant_s(resonance_hz, frequency)) for frequency in GRID_HZ])


def factor(nf_db):
    return 10 ** (nf_db / 10)


# runs

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return netlist.testbenches(tmp_path_factory, "lna_a", BENCHES, TIMEOUT_S)


def run(decks, tmp_path, bench, body, wanted, vdd=1.2, temp_c=27, edit=None):
    text = (decks / f"{bench}.spice").read_text()
    assert INSTANCE in text

    # signoff drops the deck's own copy of the cell and supplies the corner's supply and temperature
    text = text.split("* expanding")[0].replace("{vdd}", repr(vdd))
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    deck = text.replace(".end\n", "") + STAND_IN.format(body=body) + f".temp {temp_c}\n.end\n"
    return spice.run(deck, tmp_path, TIMEOUT_S, wanted, name=bench)


def test_hand_figures_of_the_stand_ins():
    loss_db = -db(pad_s()[1, 0])
    assert 5.99 < loss_db < 6.01
    assert db(pad_s()[0, 0]) < -80
    assert edwards_sinsky(enabled_s(1.2)) == pytest.approx(2.0)
    mu = resonant_mu(10e9)
    assert GRID_HZ[np.argmin(mu)] == 10e9
    assert mu.min() == pytest.approx((Z0 - NEGATIVE_OHM) / (Z0 + NEGATIVE_OHM))


# sparam

def test_sparam_reads_the_pad(decks, tmp_path):
    found = run(decks, tmp_path, "sparam", PAD, SPARAM_FIGURES)
    s = pad_s()
    assert found["s21_db"] == pytest.approx(db(s[1, 0]), abs=DB_TOLERANCE)
    assert found["s11_db"] == pytest.approx(db(s[0, 0]), abs=0.01)
    assert found["s22_db"] == pytest.approx(db(s[1, 1]), abs=0.01)
    assert found["s11_db"] < -30 and found["s22_db"] < -30
    assert found["mu_min"] == pytest.approx(edwards_sinsky(s), rel=TOLERANCE)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_sparam_ties_en_to_the_supply_and_keeps_the_ports_apart(decks, tmp_path, vdd):
    # the gain follows v(EN), and S11 and S22 differ
    found = run(decks, tmp_path, "sparam", ENABLED, SPARAM_FIGURES, vdd=vdd)
    s = enabled_s(vdd)
    assert found["s21_db"] == pytest.approx(db(s[1, 0]), abs=DB_TOLERANCE)
    assert found["s11_db"] == pytest.approx(db(s[0, 0]), abs=DB_TOLERANCE)
    assert found["s22_db"] == pytest.approx(db(s[1, 1]), abs=DB_TOLERANCE)
    assert found["mu_min"] == pytest.approx(edwards_sinsky(s), rel=TOLERANCE)


@pytest.mark.parametrize("resonance_hz", [10e9, 40e9], ids=["below_24g", "above_24g"])
def test_sparam_takes_the_least_mu_over_the_grid(decks, tmp_path, resonance_hz):
    found = run(decks, tmp_path, "sparam", resonant(resonance_hz), SPARAM_FIGURES)
    mu = resonant_mu(resonance_hz)
    assert found["mu_min"] == pytest.approx(mu.min(), rel=TOLERANCE)
    assert found["mu_min"] < 1
    assert mu[GRID_HZ == 24e9][0] > 2 * mu.min()

    # here every figure at 24 GHz differs from its neighbours on the grid
    s = resonant_s(resonance_hz, 24e9)
    assert found["s21_db"] == pytest.approx(db(s[1, 0]), abs=DB_TOLERANCE)
    assert found["s11_db"] == pytest.approx(db(s[0, 0]), abs=DB_TOLERANCE)
    assert found["s22_db"] == pytest.approx(db(s[1, 1]), abs=DB_TOLERANCE)


def test_sparam_without_a_through_path_fails(decks, tmp_path):
    # S21 is exactly 0, so its dB figure is undefined
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "sparam", f"rin RFIN VSS {INPUT_OHM}\n", SPARAM_FIGURES)


@pytest.mark.parametrize("sweep", ["sp lin 49 1g 50g", "sp lin 50 1.000000002g 50.000000002g"],
                         ids=["coarse", "off_by_2hz"])
def test_sparam_grid_without_24g_fails(decks, tmp_path, sweep):
    with pytest.raises(spice.SpiceError, match="no point at 24 GHz"):
        run(decks, tmp_path, "sparam", PAD, SPARAM_FIGURES, edit=(SWEEP, sweep))


def test_sparam_grid_within_1hz_of_24g_passes(decks, tmp_path):
    found = run(decks, tmp_path, "sparam", PAD, SPARAM_FIGURES, edit=(SWEEP, "sp lin 50 1.0000000005g 50.0000000005g"))
    assert found["s21_db"] == pytest.approx(db(pad_s()[1, 0]), abs=DB_TOLERANCE)


# noise

@pytest.mark.parametrize("temp_c", CORNER_TEMPS)
def test_noise_of_the_pad_with_the_source_at_290k(decks, tmp_path, temp_c):
    # F = 1 + (L - 1) T / T0 for a pad at T from a source at T0
    found = run(decks, tmp_path, "noise", PAD, ["nf_db"], temp_c=temp_c)
    loss = 1 / pad_available_gain()
    assert factor(found["nf_db"]) == pytest.approx(1 + (loss - 1) * kelvin(temp_c) / T0, rel=TOLERANCE)


def test_noise_of_the_shunted_pad_at_24g(decks, tmp_path):
    found = run(decks, tmp_path, "noise", SHUNTED_PAD, ["nf_db"], temp_c=125)
    loss = 1 / pad_available_gain(SHUNT_FARAD)
    assert loss != pytest.approx(1 / pad_available_gain(SHUNT_FARAD, 23e9), rel=100 * TOLERANCE)
    assert factor(found["nf_db"]) == pytest.approx(1 + (loss - 1) * kelvin(125) / T0, rel=TOLERANCE)


@pytest.mark.parametrize("temp_c", [27, 125])
def test_noise_with_the_source_at_the_corner_misses_the_hand_figure(decks, tmp_path, temp_c):
    # a bench without the source's dtemp reads F = L T / T0, which the check above refuses
    found = run(decks, tmp_path, "noise", PAD, ["nf_db"], temp_c=temp_c,
                edit=("alter rsrc dtemp = source_dtemp\n", ""))
    loss = 1 / pad_available_gain()
    assert factor(found["nf_db"]) == pytest.approx(loss * kelvin(temp_c) / T0, rel=TOLERANCE)
    assert factor(found["nf_db"]) != pytest.approx(1 + (loss - 1) * kelvin(temp_c) / T0, rel=10 * TOLERANCE)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_noise_ties_en_to_the_supply(decks, tmp_path, vdd):
    found = run(decks, tmp_path, "noise", ENABLED, ["nf_db"], vdd=vdd, temp_c=125)
    assert factor(found["nf_db"]) == pytest.approx(enabled_factor(vdd, 125), rel=TOLERANCE)


# a negative resistor has negative thermal noise, as the kit's fully-on nfet_g5v0d10v5 can
@pytest.mark.parametrize("body", [f"rin RFIN VSS {INPUT_OHM}\n", "rin RFIN VSS 50\nrthrough RFIN RFOUT -200\n"],
                         ids=["no_through_path", "negative_noise"])
def test_noise_without_a_figure_fails(decks, tmp_path, body):
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "noise", body, ["nf_db"])


# bias

def test_power_of_a_resistor_across_the_supply(decks, tmp_path):
    found = run(decks, tmp_path, "bias_bench", "rload VDD VSS 144\n", ["power_mw"], vdd=1.2)
    assert found["power_mw"] == pytest.approx(1.2 ** 2 / 144 * 1e3, rel=1e-6)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_power_counts_the_current_into_en(decks, tmp_path, vdd):
    found = run(decks, tmp_path, "bias_bench", "rload EN VSS 144\n", ["power_mw"], vdd=vdd)
    assert found["power_mw"] == pytest.approx(vdd ** 2 / 144 * 1e3, rel=1e-6)


def test_power_with_the_supply_shorted_fails(decks, tmp_path):
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "bias_bench", "vshort VDD VSS 0\n", ["power_mw"])
