import re
from pathlib import Path

import klayout.db as db
import pytest

from cases import guard_ring_layouts as layouts
from plumbguard import cli, diode
from plumbguard.guard_rings import GuardRingError, check
from plumbguard.kit import LAYERS, KitError

SPECS = Path(__file__).parent.parent / "specs"
RING = r"\(-2\.680, -2\.180\)-\(2\.680, 2\.180\) um"


def only(result):
    assert len(result.findings) == 1, result.findings
    return result.findings[0]


# good cells

@pytest.mark.parametrize("name, device, ring", [
    ("nmos_ring", "nmos", "p+ ring"),
    ("pmos_ring", "pmos", "n+ ring"),
    ("dantenna_ring", "dantenna", "p+ ring"),
    ("dpantenna_ring", "dpantenna", "n+ ring"),
    ("pmos_capacitor", "pmos", "n+ ring"),
])
def test_good_cell_passes(tmp_path, name, device, ring):
    result = check(layouts.GOOD[name](tmp_path))
    finding = only(result)
    assert result.passed
    assert (finding.device, finding.x_um, finding.y_um) == (device, 0.0, 0.0)
    assert finding.verdict.startswith(f"in {ring}")
    assert finding.verdict.endswith("on VDD" if ring == "n+ ring" else "on VSS")


# faults

@pytest.mark.parametrize("draw, device, reason", [
    (layouts.nmos_bare, "nmos", "no closed p\\+ ring around it"),
    (layouts.nmos_ring_gap, "nmos", f"the p\\+ tap around it, {RING}, is not a closed ring"),
    (layouts.nmos_nring, "nmos", f"n\\+ ring {RING} is the wrong type, the nmos needs a p\\+ ring on VSS"),
    (layouts.nmos_ring_vdd, "nmos", f"p\\+ ring {RING} is tied to VDD, not VSS"),
    (layouts.nmos_ring_untied, "nmos", f"p\\+ ring {RING} reaches no labelled net"),
    (layouts.nmos_ring_shorted, "nmos", f"p\\+ ring {RING} is on a net that carries both VSS and VDD"),
    (lambda folder: layouts.pmos_ring(folder, "VSS"), "pmos", f"n\\+ ring {RING} is tied to VSS, not VDD"),
    (layouts.nmos_ring_partial, "nmos", "p\\+ ring .* encloses only part of the device"),
    (lambda folder: layouts.pmos_capacitor(folder, outer_ring=False), "pmos",
     f"n\\+ ring {RING} is on timer, not on VDD"),
    (layouts.diode_p_substrate, "diode", "neither p\\+ in an n-well \\(dpantenna\\) nor n\\+ in the substrate"),
    (layouts.mos_well_edge, "mos", "its gate lies partly in an n-well"),
    (layouts.mos_with_marker, "device", "its Activ has both a gate and a diode marker"),
], ids=["no_ring", "gap", "nplus_ring", "wrong_supply", "untied", "shorted_supplies", "pmos_on_vss", "partial", "signal_ring_only", "diode_type",
        "mos_type", "mos_or_diode"])
def test_fault_fails_with_its_reason(tmp_path, draw, device, reason):
    result = check(draw(tmp_path))
    finding = only(result)
    assert not result.passed
    assert finding.device == device
    assert re.fullmatch(f".*{reason}.*", finding.verdict), finding.verdict


@pytest.mark.parametrize("gap", [0.005, 0.6])
def test_any_gap_opens_the_ring(tmp_path, gap):
    finding = only(check(layouts.nmos_ring_gap(tmp_path, gap)))
    assert not finding.passed
    assert "is not a closed ring" in finding.verdict


@pytest.mark.parametrize("via", ["via1", "via2", "via3", "via4", "topvia1"])
def test_tie_without_one_via_fails(tmp_path, via):
    path = layouts.nmos_ring(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*LAYERS[via])).clear()
    layout.write(str(path))
    finding = only(check(path))
    assert not finding.passed
    assert "reaches no labelled net" in finding.verdict


@pytest.mark.parametrize("offset, passed", [(-0.005, True), (0.005, False)])
def test_label_must_sit_on_the_metal(tmp_path, offset, passed):
    finding = only(check(layouts.nmos_ring_label(tmp_path, offset)))
    assert finding.passed is passed, finding.verdict
    if not passed:
        assert "reaches no labelled net" in finding.verdict


@pytest.mark.parametrize("reach, passed", [(-0.005, True), (0.005, False)])
def test_activ_reaching_into_the_ring(tmp_path, reach, passed):
    finding = only(check(layouts.nmos_ring_partial(tmp_path, reach)))
    assert finding.passed is passed, finding.verdict
    if not passed:
        assert "encloses only part of the device" in finding.verdict


@pytest.mark.parametrize("ringed, bad_x", [("left", 10.0), ("right", 0.0)])
def test_pair_names_the_device_without_a_ring(tmp_path, ringed, bad_x):
    result = check(layouts.nmos_pair(tmp_path, ringed))
    assert [(finding.x_um, finding.passed) for finding in result.findings] == sorted(
        [(0.0, bad_x != 0.0), (10.0, bad_x != 10.0)])
    assert [(finding.x_um, finding.y_um) for finding in result.failures] == [(bad_x, 0.0)]
    assert result.failures[0].verdict == "no closed p+ ring around it"


@pytest.mark.parametrize("inner, outer, named", [
    ("VDD", None, RING),
    (None, "VDD", r"\(-5\.180, -4\.680\)-\(5\.180, 4\.680\) um"),
])
def test_nested_rings_report_the_supply_fault_over_the_untied_ring(tmp_path, inner, outer, named):
    finding = only(check(layouts.nmos_nested(tmp_path, inner, outer)))
    assert not finding.passed
    assert re.fullmatch(f"p\\+ ring {named} is tied to VDD, not VSS", finding.verdict), finding.verdict


@pytest.mark.parametrize("inner, outer", [("VSS", None), (None, "VSS")])
def test_any_enclosing_ring_on_the_supply_passes(tmp_path, inner, outer):
    assert check(layouts.nmos_nested(tmp_path, inner, outer)).passed


# inputs that cannot be checked

def test_missing_gds_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no such GDS file"):
        check(tmp_path / "missing.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"],
                         ids=["empty", "text", "cut_after_header"])
def test_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(GuardRingError, match="not a GDS file|unreadable GDS"):
        check(path)


def test_truncated_gds_fails(tmp_path):
    path = layouts.nmos_ring(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(GuardRingError, match="unreadable GDS"):
        check(path)


def test_cell_without_devices_fails(tmp_path):
    with pytest.raises(GuardRingError, match="cell rings_only has no MOS and no diode"):
        check(layouts.rings_only(tmp_path))


def test_no_top_cell_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no top cell"):
        check(layouts.no_cells(tmp_path))


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(GuardRingError, match="2 top cells \\(second, two_tops\\)"):
        check(layouts.two_tops(tmp_path))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        check(layouts.nmos_ring(tmp_path), kit="nokit")


# the drawn diode cells

@pytest.mark.parametrize("name, device, supply", [("esd_dp", "dpantenna", "VDD"), ("esd_dn", "dantenna", "VSS")])
def test_drawn_diode_cell_passes(tmp_path, name, device, supply):
    cell = diode.load(SPECS / f"{name}.toml")
    result = check(diode.draw(cell, tmp_path / f"{name}.gds"))
    assert result.passed, result.failures
    assert len(result.findings) == cell.fingers
    assert {finding.device for finding in result.findings} == {device}
    assert all(finding.verdict.endswith(f"on {supply}") for finding in result.findings)


def test_drawn_diode_cell_on_the_wrong_supply_fails(tmp_path):
    cell = diode.load(SPECS / "esd_dn.toml")
    path = diode.draw(cell, tmp_path / "esd_dn.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for shape in top.shapes(layout.layer(*LAYERS["topmetal1_text"])).each():
        if shape.text_string == "VSS":
            shape.text_string = "VDD"
    layout.write(str(path))
    result = check(path)
    assert len(result.failures) == cell.fingers
    assert all("is tied to VDD, not VSS" in finding.verdict for finding in result.failures)


# command

def test_command_prints_every_device_and_fails_on_one(tmp_path, capsys):
    good = layouts.nmos_ring(tmp_path)
    bad = layouts.nmos_pair(tmp_path, "left")
    assert cli.main(["guard-rings", str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("nmos_ring  nmos  at (0.000, 0.000) um  pass: in p+ ring")
    assert lines[1] == "nmos_ring: PASS, 1 device checked, each in its guard ring"
    assert lines[3] == "nmos_pair_left  nmos  at (10.000, 0.000) um  FAIL: no closed p+ ring around it"
    assert lines[4] == "nmos_pair_left: FAIL, 1 of 2 devices without a proper guard ring"
    assert len(lines) == 5


def test_command_passes_good_cells(tmp_path, capsys):
    paths = [str(draw(tmp_path)) for draw in layouts.GOOD.values()]
    assert cli.main(["guard-rings", *paths, "--kit", "ihp-sg13g2"]) == 0
    assert capsys.readouterr().out.count(": PASS,") == len(paths)


def test_command_fails_on_an_input_it_cannot_check(tmp_path, capsys):
    good = layouts.nmos_ring(tmp_path)
    assert cli.main(["guard-rings", str(tmp_path / "missing.gds"), str(good)]) == 1
    captured = capsys.readouterr()
    assert "missing.gds: no such GDS file" in captured.err
    assert "nmos_ring: PASS" in captured.out


def test_command_fails_on_unknown_kit(tmp_path, capsys):
    assert cli.main(["guard-rings", str(layouts.nmos_ring(tmp_path)), "--kit", "nokit"]) == 1
    captured = capsys.readouterr()
    assert "unknown kit 'nokit'" in captured.err
    assert captured.out == ""
