from pathlib import Path

import klayout.db as db
import pytest

from plumbguard import cli, clamp, clamp_layout
from plumbguard.kit import RULES

SPEC = Path(__file__).resolve().parent.parent / "specs" / "clamp.toml"

SMALL = """kit = "ihp-sg13g2"
cell = "clamp"

[discharge]
stack = 2
finger_width_um = 2.5
fingers = 12
length_um = 0.13

[resistor]
width_um = 0.5
segment_length_um = 4.0
segments = 3

[capacitor]
width_um = 4.0
length_um = 2.0
count = 2

[inverter]
length_um = 0.13
nmos_finger_width_um = 2.0
nmos_fingers = 4
pmos_finger_width_um = 5.0
pmos_fingers = 8
"""


def small(**changes):
    return clamp.make("clamp", 2, 2.5, 12, 0.13, 0.5, 4.0, 3, 4.0, 2.0, 2, 0.13, 2.0, 4, 5.0, 8).resized(**changes)


def region(rects, *layers):
    found = db.Region()
    for name, box in rects:
        if name in layers:
            found.insert(db.Box(*box))
    return found.merged()


def run_draw(tmp_path, spec):
    output = tmp_path / "out" / "clamp.gds"
    return cli.main(["draw-clamp", str(spec), "-o", str(output)]), output


def test_committed_spec_draws_one_top_cell(tmp_path):
    status, output = run_draw(tmp_path, SPEC)
    assert status == 0
    layout = db.Layout()
    layout.read(str(output))
    assert [cell.name for cell in layout.top_cells()] == [clamp.load(SPEC).cell]


@pytest.mark.parametrize("stack", [1, 2])
def test_every_discharge_finger_is_drawn(stack):
    design = small(stack=stack)
    rects, _ = clamp_layout.shapes(design)
    gates = region(rects, "gatpoly") & region(rects, "activ")
    nmos = gates - region(rects, "nwell")
    assert nmos.count() == stack * design.fingers + design.nmos_fingers


@pytest.mark.parametrize("text, message", [
    (SMALL.replace("ihp-sg13g2", "nokit"), "unknown kit 'nokit'"),
    (SMALL.replace("finger_width_um = 2.5", "finger_width_um = 2.502"), "grid"),
    (SMALL.replace("finger_width_um = 2.5", "finger_width_um = 0.4"), "M1.d"),
])
def test_bad_spec_writes_nothing(tmp_path, capsys, text, message):
    spec = tmp_path / "clamp.toml"
    spec.write_text(text)
    status, output = run_draw(tmp_path, spec)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.parent.exists()


def rings(rects):
    """Each closed Activ loop with the polygon of its hole."""
    loops = [polygon for polygon in region(rects, "activ").each() if polygon.holes() == 1]
    return [(db.Region(loop), db.Region(db.Polygon(list(loop.each_point_hole(0))))) for loop in loops]


@pytest.mark.parametrize("stack", [1, 2])
def test_every_mos_lies_in_a_closed_ring_of_its_own_implant(stack):
    rects, _ = clamp_layout.shapes(small(stack=stack))
    well, psd, nsd = region(rects, "nwell"), region(rects, "psd"), region(rects, "nsd")
    loops = rings(rects)
    gates = region(rects, "gatpoly") & region(rects, "activ")
    assert gates.count() > 0
    for gate in gates.each():
        gate = db.Region(gate)
        around = [(loop, hole) for loop, hole in loops if (gate - hole).is_empty()]
        assert around, f"the gate at {gate.bbox()} lies in no ring"
        loop, hole = min(around, key=lambda pair: pair[1].area())
        if (gate - well).is_empty():
            assert (loop - well).is_empty() and (loop - nsd).is_empty() and (loop & psd).is_empty()
        else:
            assert (gate & well).is_empty()
            assert (loop - psd).is_empty()


def test_capacitor_well_lies_in_a_guard_well_of_its_own():
    rects, _ = clamp_layout.shapes(small())
    wells = list(region(rects, "nwell").each())
    (guard,) = [well for well in wells if well.holes() == 1]
    hole = db.Region(db.Polygon(list(guard.each_point_hole(0))))
    (timer,) = [db.Region(well) for well in wells if (db.Region(well) - hole).is_empty()]
    gates = region(rects, "gatpoly") & region(rects, "activ")
    assert gates.interacting(timer).count() == 2
    assert timer.separation_check(db.Region(guard), RULES["nwell_space_other_net"]).is_empty()


def discharge_strips(design, layer):
    """Cuts on each source/drain strip of the widest row, by strip."""
    rects, _ = clamp_layout.shapes(design)
    rows = [polygon for polygon in region(rects, "activ").each() if polygon.holes() == 0]
    row = max(rows, key=lambda polygon: polygon.bbox().width()).bbox()
    metal = [db.Box(*box) for name, box in rects if name == "metal1"]
    strips = [box for box in metal if box.width() == clamp_layout.STRIP_NM and box.bottom == row.bottom]
    return [sum(1 for name, box in rects if name == layer and strip.contains(db.Box(*box).center())) for strip in strips]


@pytest.mark.parametrize("contacts", [3, 7, 12])
def test_discharge_strips_hold_the_most_contacts_the_rules_allow(contacts):
    # cnt.a 0.16, cnt.b 0.18, cnt.c 0.07: n contacts need 0.34 n + 0.14 - 0.18 um of Activ
    fits = 340 * contacts - 40
    design = small(finger_width_um=fits / 1000)
    counts = discharge_strips(design, "cont")
    assert len(counts) == design.fingers + 1
    assert set(counts) == {contacts} == {clamp_layout.strip_contacts(fits)}


@pytest.mark.parametrize("contacts", [3, 7, 12])
def test_one_grid_step_short_loses_a_contact(contacts):
    short = 340 * contacts - 40 - RULES["grid"]
    assert set(discharge_strips(small(finger_width_um=short / 1000), "cont")) == {contacts - 1}


def test_discharge_strips_carry_full_via_columns():
    design = small(finger_width_um=2.5)
    # v1.a 0.19, v1.b 0.22, endcap 0.05: (2.5 - 0.1 + 0.22) / 0.41 gives 6 a strip
    assert clamp_layout.strip_vias(2500) == 6
    assert set(discharge_strips(design, "via1")) == {6}
    assert set(discharge_strips(design, "via2")) == {6}


def on(rects, labels, text):
    ((layer, (x, y)),) = [(layer, point) for name, layer, point in labels if name == text]
    metal = layer.replace("_text", "")
    return region(rects, metal).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))


@pytest.mark.parametrize("stack", [1, 2])
def test_labels_lie_on_their_metal(stack):
    rects, labels = clamp_layout.shapes(small(stack=stack))
    assert sorted(name for name, _, _ in labels) == ["VDD", "VSS", "trig"]
    vdd, vss = on(rects, labels, "VDD"), on(rects, labels, "VSS")
    assert vdd.count() == 1 and vss.count() == 1 and (vdd & vss).is_empty()
    assert not (vdd & region(rects, "topmetal1_pin")).is_empty()
    trig = on(rects, labels, "trig")
    assert trig.count() == 1
    gate_contacts = region(rects, "cont") & region(rects, "gatpoly")
    assert (trig & gate_contacts).count() > 2 * stack
