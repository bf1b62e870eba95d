import math

import pytest

from plumbguard import check, diode, junction, spice
from plumbguard.check import CheckError, Row

LIMITS = "signoff/lna_a.limits.toml"
CONFIG = "signoff/lna_a.toml"
EXTRACTED = """* esd_dp, written for the check's test in the form Magic writes
.subckt esd_dp RFIN VDD
{diodes}Cw0 RFIN VDD 45f
Cw1 RFIN untied_substrate 9f
Rsubstrate untied_substrate 0 1m
.ends esd_dp
"""


def extracted(fingers=50):
    return EXTRACTED.format(diodes="".join(f"X{index} RFIN VDD dpantenna l=1u w=0.48u\n" for index in range(fingers)))


@pytest.mark.parametrize("low, high, value, holds", [
    (10, None, 10.0, True), (10, None, 10 - 1e-9, False), (None, -10, -10.0, True), (None, -10, -10 + 1e-9, False),
])
def test_row_just_past_its_limit(low, high, value, holds):
    assert Row("row", "bench", "figure", low, high, None).holds(value) == holds


def test_binding_rows_of_the_specification():
    benches = {"sparam", "noise", "bias"}
    rows = {row.name: row for row in check.binding_rows(LIMITS, benches)}
    assert sorted(rows) == ["nf_db", "power_mw", "s11_db", "s21_db", "stability_mu"]
    assert rows["power_mw"].vdd == 1.2 and rows["s21_db"].low == 10 and rows["nf_db"].high == 5.5


def test_no_bench_for_any_row_fails():
    with pytest.raises(CheckError, match="no binding row"):
        check.binding_rows(LIMITS, {"clamp_leak"})


def test_contacts_against_the_drawn_cell():
    # three contacts a finger on the junction side, and every other contact on the ties and the ring
    cell = diode.load("specs/esd_dp.toml")
    rects, _ = diode.shapes(cell)
    total = sum(1 for layer, _ in rects if layer == "cont")
    expected = 17.0 / 150 + 17.0 / (total - 150)
    assert check.contact_ohms(cell) == pytest.approx(expected, rel=1e-12)


def test_junction_view_at_1_mhz_reads_the_junction_and_the_wiring(tmp_path):
    # second simulation: the view's capacitance at 1 MHz against the junction formula and the extracted wiring
    cell = diode.load("specs/esd_dp.toml")
    text = check.junction_view(cell, extracted().strip(), 1.2)
    path = tmp_path / "esd_dp.spice"
    path.write_text(text + "\n")
    found = spice.diode_cap(path, 0.0, 1.2, tmp_path / "runs", 60)
    computed = junction.junction("dpantenna", cell.area_um2, cell.perimeter_um, 1.2).farads
    assert found["c_1meg"] == pytest.approx(computed + 54e-15, rel=0.01)
    assert found["c_24g"] == pytest.approx(computed + 54e-15, rel=0.01)


def test_junction_view_with_a_finger_missing_fails():
    with pytest.raises(CheckError, match="49 diode lines, the cell 50 fingers"):
        check.junction_view(diode.load("specs/esd_dp.toml"), extracted(49).strip(), 1.2)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "opens inside a"),
    (".subckt a x\nr1 x 0 1\n", "never closed"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(CheckError, match=message):
        check.subcircuits(text, "netlist")


def test_missing_extraction_fails(tmp_path):
    netlist = tmp_path / "lna_a.spice"
    netlist.write_text(".subckt lna_a RFIN EN RFOUT VDD VSS\n.ends\n")
    corner = check.corners(LIMITS)[0]
    with pytest.raises(CheckError, match="does not exist"):
        check.cells(netlist, tmp_path, "kit", corner)


def test_unknown_view_fails(tmp_path):
    netlist = tmp_path / "lna_a.spice"
    netlist.write_text(".subckt lna_a RFIN EN RFOUT VDD VSS\n.ends\n")
    for name in ("esd_dp", "esd_dn"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} RFIN X\n.ends\n")
    with pytest.raises(CheckError, match="view must be one of"):
        check.cells(netlist, tmp_path, "silicon", check.corners(LIMITS)[0])


def test_deck_without_a_supply_fails(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text("title\nxdut a b c d 0 lna_a\nvdd d 0 1.2\n.control\nop\n.endc\n")
    with pytest.raises(CheckError, match="takes no"):
        check.deck(bench, "", check.corners(LIMITS)[0], 1.2)


def test_deck_takes_the_corner(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text("title\nxdut a b c d 0 lna_a\nvdd d 0 {vdd}\n.control\nop\n.endc\n")
    corner = next(item for item in check.corners(LIMITS) if item.name == "ss_hot")
    text = check.deck(bench, ".subckt lna_a a b c d e\n.ends", corner, corner.vdd)
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text and ".temp 125.0" in text
    assert "vdd d 0 1.08" in text and text.rstrip().endswith(".end")
    assert not math.isnan(corner.vdd)


def test_half_width_touches_m1_only():
    text = ("XM1[1] middle1 gate1 source1 VSS sg13_lv_nmos rfmode=1 w=6u l=0.13u ng=3 m=1\n"
            "XM2[1] drain2 CASC1 middle1 VSS sg13_lv_nmos rfmode=1 w=6u l=0.13u ng=3 m=1\n")
    halved, count = check.half_width_m1(text)
    assert count == 1
    assert "XM1[1] middle1 gate1 source1 VSS sg13_lv_nmos rfmode=1 w=3.0u l=0.13u" in halved
    assert "XM2[1] drain2 CASC1 middle1 VSS sg13_lv_nmos rfmode=1 w=6u" in halved


def test_half_width_without_m1_fails():
    with pytest.raises(CheckError, match="no instance of M1"):
        check.half_width_m1("XM2[0] a b c d sg13_lv_nmos w=6u\n")


def figures(values):
    return [check.Figure(row, corner, "kit", 0.0, holds) for (row, corner), holds in values.items()]


ROWS = [Row("s11_db", "sparam", "s11_db", None, -10, None), Row("nf_db", "noise", "nf_db", None, 5.5, None)]


@pytest.mark.parametrize("clean, faulted, named", [
    ({("s11_db", "tt"): True, ("nf_db", "tt"): True}, {("s11_db", "tt"): False, ("nf_db", "tt"): False}, "s11_db"),
    ({("s11_db", "tt"): True, ("nf_db", "tt"): True}, {("s11_db", "tt"): True, ("nf_db", "tt"): False}, "nf_db"),
    ({("s11_db", "tt"): False, ("nf_db", "tt"): True}, {("s11_db", "tt"): False, ("nf_db", "tt"): False}, "nf_db"),
    ({("s11_db", "tt"): True, ("nf_db", "tt"): False}, {("s11_db", "tt"): True, ("nf_db", "tt"): False}, None),
])
def test_fault_row_is_one_the_clean_design_meets(clean, faulted, named):
    assert check.fault_row(ROWS, figures(clean), figures(faulted)) == named
    assert check.fault_row(list(reversed(ROWS)), figures(clean), figures(faulted)) == named


def test_corner_with_an_unknown_passive_corner_fails(tmp_path):
    text = open(LIMITS).read().replace('res = "wcs"', 'res = "nominal"', 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match="names the res corner 'nominal'"):
        check.corners(path)


# the robustness case

CELLS = """.subckt esd_dp RFIN VDD
d1 RFIN VDD dpantenna
.ends
.subckt lna_a RFIN EN RFOUT VDD VSS
XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=6u l=0.13u ng=3
.ends
"""


def test_the_added_capacitor_sits_inside_lna_a():
    text = check.with_capacitor(CELLS, "drain1", "gate1", 5e-15)
    blocks = check.subcircuits(text, "here")
    assert "cadded drain1 gate1 5e-15" in blocks["lna_a"]
    assert "cadded" not in blocks["esd_dp"]


@pytest.mark.parametrize("text, nets, message", [
    (CELLS, ("drain1", "gate9"), "has no net gate9"),
    (CELLS.replace(".subckt lna_a", ".subckt lna_b"), ("drain1", "gate1"), "holds .subckt lna_a 0 times"),
    (CELLS + CELLS[CELLS.index(".subckt lna_a"):], ("drain1", "gate1"), "holds .subckt lna_a 2 times"),
    (CELLS.rstrip().rsplit("\n", 1)[0], ("drain1", "gate1"), "never closed"),
])
def test_a_capacitor_that_cannot_be_placed_fails(text, nets, message):
    with pytest.raises(CheckError, match=message):
        check.with_capacitor(text, *nets, 5e-15)


# the loop through the sizing

ROWS = [Row("s11_db", "sparam", "s11_db", None, -10.0, None), Row("nf_db", "noise", "nf_db", None, 5.5, None),
        Row("power_mw", "bias", "power_mw", None, 12.0, 1.2)]
ALLOWANCE = {"s11_db": 3.0, "nf_db": 0.5}


def figure(row, value):
    return check.Figure(row, "ss_hot", "kit", value, True)


@pytest.mark.parametrize("row, value, clear", [("s11_db", -13.0, True), ("s11_db", -12.999, False),
                                               ("nf_db", 5.0, True), ("nf_db", 5.001, False),
                                               ("power_mw", 12.0, True), ("power_mw", 12.001, False)])
def test_a_figure_clears_its_limit_by_the_allowance(row, value, clear):
    assert check.clears(figure(row, value), ROWS, ALLOWANCE) == clear


def decide(simulated, figures=None, target=50.0):
    predicted = {view: 50.0 + 0j for view in simulated}
    return check.next_round(1, target, figures or [figure("nf_db", 5.9)], ROWS, ALLOWANCE, simulated, predicted)


def test_the_loop_stops_when_every_figure_clears():
    found = decide({"kit": 80 + 0j, "junction": 20 + 0j}, [figure("nf_db", 4.0)])
    assert found.next_target is None and "clears" in found.reason


@pytest.mark.parametrize("resistance, again", [(55.2, False), (55.3, True)])
def test_the_loop_goes_round_when_the_pad_reflects_past_the_tolerance(resistance, again):
    # 55.26 ohm reflects 0.05 against 50 ohm
    found = decide({"kit": complex(resistance, 0), "junction": complex(resistance, 0)})
    assert (found.next_target is not None) == again
    if again:
        assert found.next_target == pytest.approx(50 - (resistance - 50))


@pytest.mark.parametrize("order", [1, -1])
def test_the_loop_takes_the_mean_of_the_views_in_either_order(order):
    views = [("kit", 60 + 10j), ("junction", 50 - 20j)]
    found = decide(dict(views[::order]), target=47 + 8j)
    assert found.next_target == pytest.approx(47 + 8j - (55 - 5j - 50))


@pytest.mark.parametrize("simulated, predicted, message", [
    ({"kit": 50 + 0j}, {"junction": 50 + 0j}, "same views"),
    ({}, {}, "same views"),
    ({"kit": complex(float("nan"), 0)}, {"kit": 50 + 0j}, "not a passive impedance"),
    ({"kit": -5 + 0j}, {"kit": 50 + 0j}, "not a passive impedance"),
])
def test_a_loop_without_good_impedances_fails(simulated, predicted, message):
    with pytest.raises(CheckError, match=message):
        check.next_round(1, 50.0, [figure("nf_db", 5.9)], ROWS, ALLOWANCE, simulated, predicted)


# Zs at the pad, by hand

STAND_IN = """.subckt lna_a RFIN EN RFOUT VDD VSS
rseries RFIN middle 30
lseries middle VSS 200p
rout RFOUT VSS 50
.ends
"""


def stand_in_cells(tmp_path):
    netlist = tmp_path / "lna_a.spice"
    netlist.write_text(STAND_IN)
    for name in check.DIODE_CELLS:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} RFIN X\nroff RFIN X 1e15\n.ends\n")
    return netlist


def test_pad_impedance_against_a_series_rl_by_hand(tmp_path):
    # 30 ohm and 200 pH read 30 + j 30.16 ohm at 24 GHz; a swapped sense or a factor 2 misses by far
    corner = check.corners(LIMITS)[0]
    found = check.pad_impedance(stand_in_cells(tmp_path), tmp_path, corner, "kit", 24e9, tmp_path, 60)
    assert found == pytest.approx(complex(30, 2 * math.pi * 24e9 * 200e-12), rel=1e-6)


def test_pad_impedance_of_a_broken_cell_fails(tmp_path):
    netlist = stand_in_cells(tmp_path)
    netlist.write_text(STAND_IN.replace("200p", "nosuchmodel"))
    with pytest.raises(CheckError, match="Zs at tt in the kit view"):
        check.pad_impedance(netlist, tmp_path, check.corners(LIMITS)[0], "kit", 24e9, tmp_path, 60)


def test_pad_impedance_without_its_netlist_fails(tmp_path):
    stand_in_cells(tmp_path)
    with pytest.raises(CheckError, match="does not exist"):
        check.pad_impedance(tmp_path / "missing.spice", tmp_path, check.corners(LIMITS)[0], "kit", 24e9, tmp_path, 60)
