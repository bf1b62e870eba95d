import klayout.db as db
import pytest

from plumbguard import cli, diode
from plumbguard.kit import KitError

GOOD = """kit = "ihp-sg13g2"
cell = "esd_dn"
device = "dantenna"
finger_width_um = 1.0
finger_length_um = 0.48
fingers = 50
comb_metals = 1
"""


def spec(tmp_path, text=GOOD, name="esd_dn.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_draw(tmp_path, path):
    output = tmp_path / "out" / "cell.gds"
    status = cli.main(["draw", str(path), "-o", str(output)])
    return status, output


def test_reference_choice_junction():
    cell = diode.make("esd_dn", "dantenna", 1.0, 0.48, 50, 1)
    assert cell.area_um2 == pytest.approx(50 * 1.0 * 0.48)
    assert cell.perimeter_um == pytest.approx(50 * 2 * (1.0 + 0.48))


def test_minimum_finger_passes():
    diode.make("esd_dn", "dantenna", 0.48, 0.48, 1, 1)


@pytest.mark.parametrize("width, length", [(0.475, 0.48), (1.0, 0.475)])
def test_finger_below_minimum_fails(width, length):
    with pytest.raises(diode.DiodeError, match="below the kit's dantenna minimum"):
        diode.make("esd_dn", "dantenna", width, length, 50, 1)


@pytest.mark.parametrize("fingers", [0, -1, diode.MAX_FINGERS + 1])
def test_finger_count_outside_range_fails(fingers):
    with pytest.raises(diode.DiodeError, match="outside 1 to"):
        diode.make("esd_dn", "dantenna", 1.0, 0.48, fingers, 1)


@pytest.mark.parametrize("fingers", [True, 50.0, "50"])
def test_finger_count_not_whole_fails(fingers):
    with pytest.raises(diode.DiodeError, match="whole number"):
        diode.make("esd_dn", "dantenna", 1.0, 0.48, fingers, 1)


@pytest.mark.parametrize("comb", [0, 6, True])
def test_comb_outside_the_metals_fails(comb):
    with pytest.raises(diode.DiodeError, match="comb_metals"):
        diode.make("esd_dn", "dantenna", 1.0, 0.48, 50, comb)


def test_resized_to_zero_fingers_fails():
    cell = diode.make("esd_dn", "dantenna", 1.0, 0.48, 50, 1)
    with pytest.raises(diode.DiodeError, match="outside 1 to"):
        cell.resized(fingers=0)


def test_comb_to_metal5_passes():
    diode.make("esd_dn", "dantenna", 1.0, 0.48, 50, 5)


def test_off_grid_finger_fails():
    with pytest.raises(diode.DiodeError, match="grid"):
        diode.make("esd_dn", "dantenna", 1.0, 0.483, 50, 1)


def test_unknown_device_fails():
    with pytest.raises(diode.DiodeError, match="device must be one of"):
        diode.make("esd_dn", "nantenna", 1.0, 0.48, 50, 1)


def test_wrong_kit_writes_nothing(tmp_path, capsys):
    status, output = run_draw(tmp_path, spec(tmp_path, GOOD.replace("ihp-sg13g2", "nokit")))
    assert status == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not output.parent.exists()
    with pytest.raises(KitError):
        diode.make("esd_dn", "dantenna", 1.0, 0.48, 50, 1, kit="nokit")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("fingers = 50", "fingers = 0"), "outside 1 to"),
    (GOOD.replace("finger_length_um = 0.48", "finger_length_um = 0.3"), "below the kit's"),
    (GOOD.replace("fingers = 50\n", ""), "missing fingers"),
    (GOOD + "spacing = 2\n", "unknown keys spacing"),
    (GOOD.replace("= 1.0", "= one"), "not readable as TOML"),
    (GOOD.replace('"esd_dn"', '"esd dn"'), "plain name"),
])
def test_bad_parameter_file_writes_nothing(tmp_path, capsys, text, message):
    status, output = run_draw(tmp_path, spec(tmp_path, text))
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.parent.exists()


def test_missing_parameter_file_writes_nothing(tmp_path, capsys):
    status, output = run_draw(tmp_path, tmp_path / "absent.toml")
    assert status == 1
    assert "does not exist" in capsys.readouterr().err
    assert not output.parent.exists()


def test_draw_writes_the_cell(tmp_path):
    status, output = run_draw(tmp_path, spec(tmp_path))
    assert status == 0
    layout = db.Layout()
    layout.read(str(output))
    assert [cell.name for cell in layout.each_cell()] == ["esd_dn"]


def region(rects, layer):
    found = db.Region()
    for name, box in rects:
        if name == layer:
            found.insert(db.Box(*box))
    return found.merged()


@pytest.mark.parametrize("device", ["dantenna", "dpantenna"])
def test_guard_ring_is_closed_around_the_fingers(device):
    cell = diode.make("cell", device, 1.0, 0.48, 4, 1)
    rects, _ = diode.shapes(cell)
    activ = region(rects, "activ")
    junctions = region(rects, "diode") & activ
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1]
    assert len(rings) == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    assert junctions.count() == 4
    assert (junctions - hole).is_empty()


def test_contacts_at_the_rule_limit():
    # cnt.a 0.16, cnt.b 0.18, cnt.c 0.07: (1.0 - 2 * 0.07 + 0.18) / 0.34 gives 3 a finger
    cell = diode.make("cell", "dantenna", 1.0, 0.48, 2, 1)
    rects, _ = diode.shapes(cell)
    contacts = region(rects, "cont")
    fingers = region(rects, "diode")
    assert (contacts & fingers).count() == 2 * 3


def test_every_metal_reaches_top_metal_on_both_buses():
    cell = diode.make("cell", "dantenna", 1.0, 0.48, 3, 1)
    rects, labels = diode.shapes(cell)
    top = region(rects, "topmetal1")
    for _, (x, y) in labels:
        bus = top.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        assert bus.count() == 1
        for layer in ("metal1", "metal2", "metal3", "metal4", "metal5"):
            assert region(rects, layer).interacting(bus).count() == 1
    for via in ("via1", "via2", "via3", "via4", "topvia1"):
        assert region(rects, via).count() > 0


def metal1_net(rects, labels, name):
    # the Metal1 polygon under the TopMetal1 bus that carries the port label
    (x, y), = [point for label, point in labels if label == name]
    bus = region(rects, "topmetal1").interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    assert bus.count() == 1, f"label {name} is not on one TopMetal1 bus"
    net = region(rects, "metal1").interacting(bus)
    assert net.count() == 1
    return net


@pytest.mark.parametrize("device", ["dantenna", "dpantenna"])
@pytest.mark.parametrize("fingers", [1, 2, 50])
def test_every_strip_reaches_its_bus_on_metal1(device, fingers):
    cell = diode.make("cell", device, 1.0, 0.48, fingers, 1)
    rects, labels = diode.shapes(cell)
    assert sorted(label for label, _ in labels) == sorted([cell.junction_port, cell.tie_port])
    junction_net = metal1_net(rects, labels, cell.junction_port)
    tie_net = metal1_net(rects, labels, cell.tie_port)
    assert (junction_net & tie_net).is_empty()
    contacts = region(rects, "cont")
    on_fingers = contacts.interacting(region(rects, "diode"))
    ties = contacts - on_fingers
    assert on_fingers.count() == 3 * fingers
    assert (on_fingers - junction_net).is_empty()
    assert not ties.is_empty()
    assert (ties - tie_net).is_empty()


@pytest.mark.parametrize("device", ["dantenna", "dpantenna"])
def test_labels_of_one_finger_lie_on_top_metal(device):
    cell = diode.make("cell", device, 1.0, 0.48, 1, 1)
    rects, labels = diode.shapes(cell)
    top = region(rects, "topmetal1")
    buses = [top.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))) for _, (x, y) in labels]
    assert [bus.count() for bus in buses] == [1, 1]
    assert (buses[0] & buses[1]).is_empty()


@pytest.mark.parametrize("name", ["esd_dp", "esd_dn"])
def test_committed_schematic_follows_the_spec(name):
    cell = diode.load(f"specs/{name}.toml")
    with open(f"xschem/{name}.sch") as file:
        assert file.read() == diode.schematic(cell)
