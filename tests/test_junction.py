import re
from pathlib import Path

import pytest

from netlist import xschem
from plumbguard import junction, spice
from plumbguard.junction import JunctionError
from plumbguard.kit import ngspice_models
from plumbguard.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
AREA_UM2 = 24.0
PERIMETER_UM = 148.0
VDD = 1.2
TOLERANCE = 0.02
TIMEOUT_S = 60

RESISTOR_DECK = """resistor deck
v1 a 0 dc 1
r1 a 0 1k
.control
op
{body}
.endc
.end
"""


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    folder = tmp_path_factory.mktemp("netlist")
    for cell in ("esd_dp", "esd_dn"):
        xschem(ROOT / "xschem" / f"{cell}.sch", folder, home, 1, TIMEOUT_S)
    return folder


@pytest.fixture(scope="module")
def simulated(netlists, tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    return {
        "esd_dp": spice.diode_cap(netlists / "esd_dp.spice", 0.0, VDD, runs, TIMEOUT_S),
        "esd_dn": spice.diode_cap(netlists / "esd_dn.spice", 0.0, 0.0, runs, TIMEOUT_S),
    }


@pytest.fixture
def kit_text():
    return (ngspice_models() / "diodes.lib").read_text()


def edit_card(text, name, pattern, replacement):
    card = re.compile(rf"^\.MODEL {name} D \(.*\)$", re.MULTILINE | re.IGNORECASE)
    match = card.search(text)
    assert match, f"kit has no card {name}"
    edited, count = re.subn(pattern, replacement, match.group(0))
    assert count == 1, f"pattern {pattern} is not in card {name}"
    return text[:match.start()] + edited + text[match.end():]


def dp_computed():
    return junction.junction("dpantenna", AREA_UM2, PERIMETER_UM, VDD).farads


# hand calculation from the kit cards

def test_esd_dn_junction_matches_hand_calculation():
    # darea cj0 9.371e-16, m 0.3036, vj 0.696 and dperim cj 1.821e-17, m 0.01923, vj 0.598
    hand = 24 * 9.371e-16 / (1 + 0 / 0.696) ** 0.3036 + 148 * 1.821e-17 / (1 + 0 / 0.598) ** 0.01923
    computed = junction.junction("dantenna", AREA_UM2, PERIMETER_UM, 0.0).farads
    assert computed == pytest.approx(hand, rel=0.005)


def test_esd_dp_junction_matches_hand_calculation():
    # dparea cj 8.252e-16, m 0.3171, vj 0.6628 and dpperim cj 3.657e-17, m 0.1512, vj 0.5241
    hand = 24 * 8.252e-16 / (1 + 1.2 / 0.6628) ** 0.3171 + 148 * 3.657e-17 / (1 + 1.2 / 0.5241) ** 0.1512
    assert dp_computed() == pytest.approx(hand, rel=0.005)


# kit model against the computed junction

def test_esd_dp_kit_model_matches_junction_at_1meg(simulated):
    junction.check_match(simulated["esd_dp"]["c_1meg"], dp_computed(), TOLERANCE)


def test_doubled_junction_is_rejected(simulated):
    with pytest.raises(JunctionError):
        junction.check_match(simulated["esd_dp"]["c_1meg"], 2 * dp_computed(), TOLERANCE)


def test_swapped_diode_is_rejected(netlists, tmp_path):
    text = (netlists / "esd_dp.spice").read_text()
    swapped, count = re.subn(r"^(XD\[\d+\]) RFIN VDD dpantenna", r"\1 VDD RFIN dpantenna", text,
                             flags=re.MULTILINE)
    assert count == 50
    (tmp_path / "esd_dp.spice").write_text(swapped)
    figures = spice.diode_cap(tmp_path / "esd_dp.spice", 0.0, VDD, tmp_path / "runs", TIMEOUT_S)
    with pytest.raises(JunctionError):
        junction.check_match(figures["c_1meg"], dp_computed(), TOLERANCE)


@pytest.mark.parametrize("cell", ["esd_dp", "esd_dn"])
def test_series_rs_hides_junction_at_24g(simulated, cell):
    low, high = simulated[cell]["c_1meg"], simulated[cell]["c_24g"]
    print(f"{cell}: c_1meg = {low:.4e} F, c_24g = {high:.4e} F")
    assert high / low < 0.1


# model file faults

def test_missing_models_file_fails(tmp_path):
    with pytest.raises(JunctionError):
        junction.read_library(tmp_path / "diodes.lib")


def test_garbled_card_fails(tmp_path, kit_text):
    path = tmp_path / "diodes.lib"
    path.write_text(edit_card(kit_text, "darea", r"\bcj0=", "cj0 "))
    with pytest.raises(JunctionError, match="cannot parse"):
        junction.read_library(path)


def test_card_without_vj_fails(tmp_path, kit_text):
    path = tmp_path / "diodes.lib"
    path.write_text(edit_card(kit_text, "dparea", r"\svj=\S+", ""))
    library = junction.read_library(path)
    with pytest.raises(JunctionError, match="vj"):
        junction.junction("dpantenna", AREA_UM2, PERIMETER_UM, VDD, library=library)


def test_corner_card_with_capacitance_fails(tmp_path, kit_text):
    path = tmp_path / "diodes.lib"
    path.write_text(edit_card(kit_text, "dcorner", r"\bcj=0\b", "cj=1e-18"))
    library = junction.read_library(path)
    with pytest.raises(JunctionError, match="corner"):
        junction.junction("dantenna", AREA_UM2, PERIMETER_UM, 0.0, library=library)


def test_file_cut_inside_a_subcircuit_fails(tmp_path, kit_text):
    lines = kit_text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt dpantenna"))
    path = tmp_path / "diodes.lib"
    path.write_text("\n".join(lines[:start + 2]) + "\n")
    with pytest.raises(JunctionError, match="subckt dpantenna is never closed"):
        junction.read_library(path)


def test_a_card_of_name_and_type_alone_parses():
    card = junction._card(".model dbare d", "here")
    assert (card.name, card.kind) == ("dbare", "d")


def test_a_card_without_a_type_fails():
    with pytest.raises(JunctionError, match="without a name and type"):
        junction._card(".model dbare", "here")


def test_zero_area_fails_and_the_least_positive_passes():
    with pytest.raises(JunctionError, match="above zero"):
        junction._positive(0.0, "area_um2")
    assert junction._positive(5e-324, "area_um2") == 5e-324


def test_unknown_kit_fails():
    with pytest.raises(JunctionError):
        junction.kit_library("nokit")


# runner faults

def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="PATH"):
        spice.run(RESISTOR_DECK.format(body="let voltage = v(a)\nprint voltage"), tmp_path,
                  TIMEOUT_S, ["voltage"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="current"):
        spice.run(RESISTOR_DECK.format(body="let voltage = v(a)\nprint voltage"), tmp_path,
                  TIMEOUT_S, ["voltage", "current"])


def test_error_line_fails_despite_clean_exit(tmp_path):
    body = "let voltage = v(a)\nlet wrong = voltage[5]\nprint voltage"
    with pytest.raises(SpiceError, match="reported"):
        spice.run(RESISTOR_DECK.format(body=body), tmp_path, TIMEOUT_S, ["voltage"])


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_printed_value_not_finite_fails(tmp_path, fake_ngspice, text):
    fake_ngspice([f"voltage = {text}"])
    with pytest.raises(SpiceError, match=f"printed voltage = {text} "):
        spice.run(RESISTOR_DECK.format(body="print voltage"), tmp_path, TIMEOUT_S, ["voltage"])


@pytest.mark.parametrize("head", [".subckt esd_dp RFIN VDD VSS", ".subckt esd_dp PAD VDD"])
def test_cell_without_two_ports_one_rfin_fails(tmp_path, head):
    netlist = tmp_path / "esd_dp.spice"
    netlist.write_text(f"{head}\nXD0 RFIN VDD dpantenna l=0.48u w=1u\n.ends\n")
    with pytest.raises(SpiceError, match="must have two ports, one of them RFIN"):
        spice.cell_ports(netlist)
    with pytest.raises(SpiceError, match="must have two ports, one of them RFIN"):
        spice.diode_cap(netlist, 0.0, VDD, tmp_path / "runs", TIMEOUT_S)
