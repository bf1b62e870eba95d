import re

import pytest

from plumbguard import cli, clamp
from plumbguard.clamp import ClampError
from plumbguard.kit import KitError

SPEC = "specs/clamp.toml"


def edited(tmp_path, old, new):
    text = open(SPEC).read()
    assert old in text
    path = tmp_path / "clamp.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def instances(text):
    return re.findall(r"\{name=(\S+)", text)


def test_committed_schematic_follows_the_spec():
    with open("xschem/clamp.sch") as file:
        assert file.read() == clamp.schematic(clamp.load(SPEC))


def test_timer_resistor_runs_from_vdd_to_timer():
    design = clamp.load(SPEC)
    nets = clamp.resistor_nets(design)
    assert nets[0] == "VDD" and nets[-1] == "timer"
    assert len(nets) == design.segments + 1
    assert len(set(nets)) == len(nets)


@pytest.mark.parametrize("stack, devices", [(1, ["MD1"]), (2, ["MD1", "MD2"])])
def test_discharge_stack(stack, devices):
    design = clamp.load(SPEC).resized(stack=stack)
    names = [name for name in instances(clamp.schematic(design)) if name.startswith("MD")]
    assert names == devices
    text = clamp.schematic(design)
    assert ("lab=middle" in text) == (stack == 2)


def set_key(tmp_path, key, value):
    # the first line that gives key takes the new value, so the cases follow the committed numbers
    text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", open(SPEC).read(), count=1, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "clamp.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key, value, message", [
    ("stack", "3", "stack must be 1 or 2"),
    ("stack", "true", "stack must be 1 or 2"),
    ("finger_width_um", "1.002", "off the kit's 5 nm grid"),
    ("finger_width_um", "0.1", "below the least 0.15 um"),
    ("length_um", "0.125", "below the least 0.13 um"),
    ("segments", "1.5", "must be a whole number"),
    ("count", "0", "must be above zero"),
    ("cell", '"clamp one"', "plain name"),
    ("stack", "", "not readable as TOML"),
])
def test_bad_value_fails(tmp_path, key, value, message):
    with pytest.raises(ClampError, match=message):
        clamp.load(set_key(tmp_path, key, value))


@pytest.mark.parametrize("old, new, message", [
    ("[inverter]", "[inverter]\nextra = 1", "unknown keys extra"),
    ("[capacitor]", "[capacitor_table]", "missing capacitor"),
])
def test_bad_table_fails(tmp_path, old, new, message):
    with pytest.raises(ClampError, match=message):
        clamp.load(edited(tmp_path, old, new))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        clamp.load(set_key(tmp_path, "kit", '"nokit"'))


def test_bad_spec_writes_no_schematic(tmp_path, capsys):
    output = tmp_path / "out" / "clamp.sch"
    status = cli.main(["clamp-schematic", str(set_key(tmp_path, "stack", "3")), "-o", str(output)])
    assert status == 1
    assert "stack must be 1 or 2" in capsys.readouterr().err
    assert not output.parent.exists()


def test_missing_spec_fails(tmp_path):
    with pytest.raises(ClampError, match="does not exist"):
        clamp.load(tmp_path / "absent.toml")
