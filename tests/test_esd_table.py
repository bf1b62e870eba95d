import math
import shutil
from pathlib import Path

import pytest

from plumbguard import diode, esd_table, junction, reference, spice
from plumbguard.esd_table import DiodeTableError, read_table_spec, rfin_wiring_farads, table_variants

TABLE = """cells = ["esd_dn"]
fingers = [25, 50, 75]
comb_metals = [1, 5]
pad_dc_v = 0.0
limits = "signoff/lna_a.limits.toml"
corner = "tt"
reference = "tests/fixtures/reference_table_1.txt"
"""
MEASURE_CASE = Path("tests/cases/diode_measure")


def project(tmp_path, text=TABLE):
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "tests" / "fixtures").mkdir(parents=True)
    shutil.copy("specs/esd_dn.toml", tmp_path / "specs")
    shutil.copy("signoff/lna_a.limits.toml", tmp_path / "signoff")
    path = tmp_path / "specs" / "table.toml"
    path.write_text(text)
    return path


def test_table_variants_of_the_project():
    names = [cell.cell for cell in table_variants("specs/esd_table.toml")]
    assert names == ["esd_dp_n25", "esd_dp_n75", "esd_dp_comb5", "esd_dn_n25", "esd_dn_n75", "esd_dn_comb5"]


def test_supply_comes_from_the_typical_corner(tmp_path):
    spec = read_table_spec(project(tmp_path))
    assert spec.vdd_v == 1.2
    assert [cell.cell for cell in esd_table.table_cells(spec)] == ["esd_dn_n25", "esd_dn", "esd_dn_n75", "esd_dn_comb5"]


@pytest.mark.parametrize("change, message", [
    (("fingers = [25, 50, 75]", "fingers = [25, 75]"), "which the table does not list"),
    (("fingers = [25, 50, 75]", "fingers = [25, 50, 25]"), "listed twice"),
    (("comb_metals = [1, 5]", "comb_metals = [5]"), "which the table does not list"),
    (("pad_dc_v = 0.0\n", ""), "needs exactly the keys"),
    (("cells = [\"esd_dn\"]", "cells = [\"esd_dn\""), "not readable as TOML"),
    (('corner = "tt"', 'corner = "typical"'), "no single corner 'typical'"),
    (("pad_dc_v = 0.0", 'pad_dc_v = "0"'), "pad_dc_v must be a number"),
    (("fingers = [25, 50, 75]", "fingers = [25.0, 50]"), "fingers must be a list of whole numbers"),
    (("fingers = [25, 50, 75]", 'fingers = [25, "50", 75]'), "fingers must be a list of whole numbers"),
    (("comb_metals = [1, 5]", "comb_metals = [1, 5.0]"), "comb_metals must be a list of whole numbers"),
    (("comb_metals = [1, 5]", 'comb_metals = ["1", 5]'), "comb_metals must be a list of whole numbers"),
])
def test_bad_table_spec_fails(tmp_path, change, message):
    with pytest.raises(DiodeTableError, match=message):
        read_table_spec(project(tmp_path, TABLE.replace(*change)))


def test_missing_table_spec_fails(tmp_path):
    with pytest.raises(DiodeTableError, match="does not exist"):
        read_table_spec(tmp_path / "absent.toml")


def test_wiring_sums_the_capacitors_on_rfin():
    # 30 fF with rfin first and 12 fF with rfin second; the 5 fF from vss to substrate is not at the pad
    total = rfin_wiring_farads("tests/cases/extracted_two_caps.spice", "esd_dn")
    assert total == pytest.approx(42e-15)


@pytest.mark.parametrize("change, message", [
    (("Cw1 VSS RFIN 12f", "Cw1 VSS RFIN twelve"), "not a number"),
    (("Cw1 VSS RFIN 12f", "Cw1 VSS RFIN"), "cannot read"),
    (("Cw1 VSS RFIN 12f", "L1 VSS RFIN 1n"), "cannot read"),
    ((".subckt esd_dn RFIN VSS", ".subckt esd_dp RFIN VSS"), "no .subckt esd_dn"),
    ((".subckt esd_dn RFIN VSS", ".subckt esd_dn PAD VSS"), "has no port RFIN"),
])
def test_garbled_extraction_fails(tmp_path, change, message):
    text = open("tests/cases/extracted_two_caps.spice").read()
    assert change[0] in text
    path = tmp_path / "esd_dn.spice"
    path.write_text(text.replace(*change))
    with pytest.raises(DiodeTableError, match=message):
        rfin_wiring_farads(path, "esd_dn")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(DiodeTableError, match="does not exist"):
        rfin_wiring_farads(tmp_path / "esd_dn.spice", "esd_dn")


def test_kit_model_at_24_ghz_against_a_series_rc(tmp_path):
    # each kit card is its junction in series with rs over its area factor, so at 24 GHz
    # Y = sum of j w C / (1 + j w C R) over the area and perimeter cards
    computed = junction.junction("dpantenna", 24.0, 148.0, 1.2)
    omega = 2 * math.pi * 24e9
    admittance = sum(1j * omega * c / (1 + 1j * omega * c * r) for c, r in (
        (computed.area_farads, computed.area_ohms), (computed.perimeter_farads, computed.perimeter_ohms)))
    netlist = tmp_path / "esd_dp.spice"
    fingers = "".join(f"XD{index} RFIN VDD dpantenna l=0.48u w=1u\n" for index in range(50))
    netlist.write_text(f".subckt esd_dp RFIN VDD\n{fingers}.ends\n")
    simulated = spice.diode_cap(netlist, 0.0, 1.2, tmp_path / "runs", 60)
    assert simulated["c_24g"] == pytest.approx(admittance.imag / omega, rel=0.02)
    assert simulated["g_24g"] == pytest.approx(admittance.real, rel=0.02)


def test_bias_sense_of_each_diode():
    spec = read_table_spec("specs/esd_table.toml")
    pad, vdd = 0.3, spec.vdd_v
    assert esd_table.reverse_bias("dpantenna", pad, vdd) == pytest.approx(vdd - pad)
    assert esd_table.reverse_bias("dantenna", pad, vdd) == pytest.approx(pad)


def test_measured_row_against_the_kit_cards(tmp_path):
    # one row from the committed 2-finger case; each kit card is its junction at bias in
    # series with rs over its area factor, so Y = sum of 1 / (rs + 1 / (j w C)) over the cards
    spec = read_table_spec("specs/esd_table.toml")
    cell = diode.load("specs/esd_dp.toml").resized(fingers=2)
    rows = reference.load(spec.reference)
    row = esd_table.measure(cell, spec, MEASURE_CASE / "schematic", MEASURE_CASE / "extracted",
                            tmp_path / "runs", rows)
    cards = junction.kit_library().cards
    reverse_v = spec.vdd_v - spec.pad_dc_v
    omega = 2 * math.pi * 24e9
    farads, admittance = 0.0, 0.0
    for name, factor in (("dparea", 2 * 1.0 * 0.48), ("dpperim", 2 * 2 * (1.0 + 0.48))):
        card = cards[name].values
        capacitance = card["cj0"] * factor / (1 + reverse_v / card["vj"]) ** card["m"]
        farads += capacitance
        admittance += 1 / (card["rs"] / factor + 1 / (1j * omega * capacitance))
    assert row.reverse_v == pytest.approx(1.2)
    assert row.junction_ff == pytest.approx(farads * 1e15, rel=1e-6)
    assert row.model_1meg_ff == pytest.approx(farads * 1e15, rel=0.02)
    assert row.model_24g_ff == pytest.approx(admittance.imag / omega * 1e15, rel=0.02)
    assert row.model_24g_kohm == pytest.approx(1e-3 / admittance.real, rel=0.02)
    assert row.wiring_ff == pytest.approx(3.5)
    assert row.extracted_1meg_ff == pytest.approx(row.model_1meg_ff + 3.5, rel=0.02)
