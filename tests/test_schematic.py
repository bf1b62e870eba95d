import json
import math
import re

import pytest

from plumbguard import cli, schematic
from plumbguard.schematic import SchematicError

CASE = "tests/cases/design_lna_a.json"
SHOWN = "build/lna_a/design.json"


def design(tmp_path, change):
    data = json.load(open(CASE))
    change(data)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_schematic_is_the_writers():
    with open("xschem/lna_a.sch") as file:
        assert file.read() == schematic.lna_a(schematic.load(CASE), SHOWN)


def test_devices_are_repeated_units_under_rfmode():
    text = schematic.lna_a(schematic.load(CASE), SHOWN)
    sized = schematic.load(CASE)
    for name in schematic.DEVICES:
        assert f"name={name}[{sized.instances[name] - 1}:0]" in text
    assert text.count('model="sg13_lv_nmos rfmode=1"') == 4
    assert "m=1" in text and not re.search(r"\bm=(?!1\b)", text)


def test_cmim_side_against_the_kit_expression():
    # 1.5 fF/um2 of plate and 0.04 fF/um of edge on a square
    for farads in (32.6e-15, 431e-15, 1.326e-12):
        side = schematic.cmim_side_um(farads)
        assert 1.5e-15 * side ** 2 + 4 * 40e-18 * side == pytest.approx(farads, rel=2e-3)
        assert round(side * 1000) % 5 == 0


def test_rppd_length_against_the_kit_expression():
    length = schematic.rppd_length_um(9000.0)
    assert 70e-6 / 0.5e-6 + 260 * length / (0.5 + 0.006) == pytest.approx(9000.0, rel=1e-3)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_cmim_that_cannot_be_drawn_fails(value):
    with pytest.raises(SchematicError, match="cannot be drawn"):
        schematic.cmim_side_um(value)


def test_cmim_just_below_the_least_side_fails():
    least = 1.5e-15 * 1.14 ** 2 + 4 * 40e-18 * 1.14
    schematic.cmim_side_um(least * 1.01)
    with pytest.raises(SchematicError, match="least side"):
        schematic.cmim_side_um(least * 0.99)


def test_wide_rppd_against_the_kit_expression():
    # the kit's rppd: 260 ohm a square on the width plus 6 nm, and 35 ohm um at each end
    for ohms in (4.0, 19.0, 120.0):
        width, length = schematic.wide_rppd_um(ohms)
        drawn = 260 * length / (width + 0.006) + 2 * 35 / width
        assert length == 0.5 and drawn == pytest.approx(ohms, rel=5e-3)


@pytest.mark.parametrize("ohms, drawn", [(402.0, True), (402.1, False)])
def test_wide_rppd_just_past_the_least_width_fails(ohms, drawn):
    if drawn:
        assert schematic.wide_rppd_um(ohms)[0] >= 0.5
    else:
        with pytest.raises(SchematicError, match="narrower than"):
            schematic.wide_rppd_um(ohms)


@pytest.mark.parametrize("value", [0.0, -4.0, math.nan])
def test_wide_rppd_that_cannot_be_drawn_fails(value):
    with pytest.raises(SchematicError, match="cannot be drawn"):
        schematic.wide_rppd_um(value)


def test_the_fold_is_drawn_with_its_header_feed_and_gate_feed():
    text = schematic.lna_a(schematic.load(CASE), SHOWN)
    for name, nets in (("MH", ("header", "ENB", "VDD")), ("RF", ("header", "feed")), ("CF", ("drain1", "source2")),
                       ("Lf1", ("feed", "drain1")), ("Lf2", ("source2", "VSS")), ("RB2", ("BIAS1", "gate2")),
                       ("CB2", ("gate2", "VSS")), ("CFEED", ("feed", "VSS"))):
        lines = text[text.index(f"{{name={name}\n"):].splitlines()[1:]
        # the element's stubs run to the next element that is not a label
        end = next(index for index, line in enumerate(lines)
                   if line.startswith("C {") and not line.startswith("C {lab_pin.sym}"))
        labels = set(re.findall(r"lab=(\w+)", "\n".join(lines[:end])))
        assert set(nets) <= labels, (name, labels)
    assert "CASC1" not in text


def test_rppd_at_its_ends_fails():
    with pytest.raises(SchematicError, match="not above"):
        schematic.rppd_length_um(140.0)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["spirals"]["LG"].update(w=1.0), "spiral LG: w = 1 um is below"),
    (lambda data: data["spirals"]["LD2"].update(nr_r=5), "spiral LD2: nr_r = 5 is outside"),
    (lambda data: data["spirals"].pop("LS"), "design has no spirals.LS"),
    (lambda data: data["instances"].update(M3=2.5), "instances.M3 must be a whole number"),
    (lambda data: data["output"].update(cc="431f"), "output.cc must be a finite number"),
    (lambda data: data["input"].update(rb1=-9000.0), "input.rb1 must be above zero"),
])
def test_bad_design_writes_no_schematic(tmp_path, capsys, change, message):
    output = tmp_path / "out" / "lna_a.sch"
    status = cli.main(["schematic", str(design(tmp_path, change)), "-o", str(output)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.parent.exists()


def test_missing_design_fails(tmp_path):
    with pytest.raises(SchematicError, match="does not exist"):
        schematic.load(tmp_path / "design.json")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(open(CASE).read()[:200])
    with pytest.raises(SchematicError, match="not readable as JSON"):
        schematic.load(path)
