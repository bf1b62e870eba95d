import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from plumbguard import cli, spiral_cell
from plumbguard import spiral as spiral_model
from plumbguard.kit import KitError, kit_root
from plumbguard.spiral_cell import Lvs, SpiralCellError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "spiral_test.toml"
TIMEOUT_S = 300

GOOD = """kit = "ihp-sg13g2"
cell = "spiral_test"
w_um = 8.0
s_um = 2.1
d_um = 130.0
nr_r = 2
"""


def extracted(w="8u", s="2.1u", d="130.02u", nr_r="2"):
    return f"""* Extracted by KLayout with SG13G2 LVS runset

.SUBCKT spiral_test SUB LA LB
1$1 LA LB SUB inductor w={w} s={s} d={d} nr_r={nr_r}
.ENDS spiral_test
"""


EXTRACTED = extracted()
LINE = EXTRACTED.splitlines()[3]


def write(tmp_path, text, name="spiral_test_extracted.cir"):
    path = tmp_path / name
    path.write_text(text)
    return path


def netlist(schematic, folder, lvs):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    name = schematic.stem + (".cdl" if lvs else ".spice")
    rcfile = kit_root() / "libs.tech" / "xschem" / "xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", f"set top_is_subckt 1; set undo_type memory; set lvs_netlist {int(lvs)}",
                    "-o", str(folder), "--netlist_filename", name, str(schematic)],
                   cwd=ROOT, env=dict(os.environ, HOME=str(home), PDK="ihp-sg13g2"), check=True,
                   timeout=TIMEOUT_S, capture_output=True)
    path = folder / name
    assert path.is_file(), f"xschem wrote no netlist for {schematic}"
    return path


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    spiral = spiral_cell.load(SPEC)
    spiral_cell.write_cell(spiral, folder / "spiral_test.gds", folder / "spiral_test.sch")
    return {
        "spiral": spiral,
        "gds": folder / "spiral_test.gds",
        "simulation": netlist(folder / "spiral_test.sch", folder, lvs=False),
        "lvs": netlist(folder / "spiral_test.sch", folder, lvs=True),
    }


@pytest.fixture(scope="module")
def clean_run(cell, tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    return spiral_cell.kit_lvs(cell["gds"], cell["lvs"], runs, TIMEOUT_S, cell="spiral_test")


@pytest.fixture(scope="module")
def extra_turn_run(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extra_turn")
    spiral = cell["spiral"]
    spiral_cell.draw(replace(spiral, nr_r=spiral.nr_r + 1), folder / "spiral_test.gds")
    return spiral_cell.kit_lvs(folder / "spiral_test.gds", cell["lvs"], folder, TIMEOUT_S, cell="spiral_test")


# the cell through the kit's deck

def test_clean_cell_matches_the_kit_lvs(clean_run):
    assert clean_run.matched


def test_clean_cell_passes_the_own_check(cell, clean_run):
    found = spiral_cell.check(cell["spiral"], clean_run.extracted)
    assert found.nr_r == 2
    assert found.w_um == pytest.approx(8.0, rel=1e-3)
    assert found.s_um == pytest.approx(2.1, rel=2e-3)
    assert found.d_um == pytest.approx(130.0, rel=1e-3)


def test_extra_turn_fails_the_own_check_on_nr_r(cell, extra_turn_run):
    with pytest.raises(SpiralCellError) as error:
        spiral_cell.check(cell["spiral"], extra_turn_run.extracted)
    assert "has nr_r 3 where the spec asks 2" in str(error.value)
    for field in ("has w", "has s", "has d"):
        assert field not in str(error.value)


def test_extra_turn_fails_the_kit_lvs_too(extra_turn_run):
    # KLayout compares every primary device parameter from 0.27.4, so the deck's nr_r counts
    assert not extra_turn_run.matched


def test_spiral_lvs_reports_both_failures(cell, extra_turn_run, monkeypatch, capsys):
    monkeypatch.setattr(spiral_cell, "kit_lvs", lambda *arguments, **options: extra_turn_run)
    status = cli.main(["spiral-lvs", str(SPEC), "--gds", str(cell["gds"]), "--netlist", str(cell["lvs"]),
                       "--runs", "unused"])
    error = capsys.readouterr().err
    assert status == 1
    assert "the kit's LVS does not match the schematic" in error
    assert "has nr_r 3 where the spec asks 2" in error


def test_spiral_lvs_passes_the_clean_cell(cell, clean_run, monkeypatch, capsys):
    monkeypatch.setattr(spiral_cell, "kit_lvs", lambda *arguments, **options: clean_run)
    status = cli.main(["spiral-lvs", str(SPEC), "--gds", str(cell["gds"]), "--netlist", str(cell["lvs"]),
                       "--runs", "unused"])
    assert status == 0
    assert "the kit's LVS matches the schematic" in capsys.readouterr().out


def test_spiral_lvs_fails_a_mismatch_with_a_good_spiral(cell, clean_run, monkeypatch, capsys):
    mismatch = Lvs(False, clean_run.extracted, clean_run.folder)
    monkeypatch.setattr(spiral_cell, "kit_lvs", lambda *arguments, **options: mismatch)
    status = cli.main(["spiral-lvs", str(SPEC), "--gds", str(cell["gds"]), "--netlist", str(cell["lvs"]),
                       "--runs", "unused"])
    assert status == 1
    assert "the kit's LVS does not match the schematic" in capsys.readouterr().err


# the cell and its schematic

def test_simulation_netlist_calls_the_spiral_without_multiplier(cell):
    lines = cell["simulation"].read_text().splitlines()
    assert "XL1 LA LB SUB inductor w=8u s=2.1u d=130u nr_r=2" in lines
    assert not any(word.lower().startswith("m=") for line in lines for word in line.split())


def test_lvs_netlist_writes_an_inductor_line(cell):
    assert "LL1 LA LB SUB inductor w=8u s=2.1u d=130u nr_r=2" in cell["lvs"].read_text().splitlines()


def labels(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(layer, 25)
    if index is None:
        return top.name, []
    return top.name, sorted(shape.text.string for shape in top.shapes(index).each() if shape.is_text())


def test_cell_labels_its_three_ports(cell):
    assert labels(cell["gds"], 126) == ("spiral_test", ["LA", "LB"])
    assert labels(cell["gds"], 8) == ("spiral_test", ["SUB"])


def test_single_turn_leads_run_on_top_metal_2(tmp_path):
    spiral = spiral_cell.make("spiral_one", 8.0, 2.1, 130.0, 1)
    path = spiral_cell.draw(spiral, tmp_path / "spiral_one.gds")
    assert labels(path, 134) == ("spiral_one", ["LA", "LB"])
    assert labels(path, 126) == ("spiral_one", [])


# the own check on written netlists

@pytest.mark.parametrize("field, asked", [("w", 8.0), ("s", 2.1), ("d", 130.0)])
@pytest.mark.parametrize("factor", [1.0049, 0.9951])
def test_inside_tolerance_passes(tmp_path, field, asked, factor):
    text = extracted(**{field: f"{asked * factor:.9g}u"})
    found = spiral_cell.check(spiral_cell.load(SPEC), write(tmp_path, text))
    assert getattr(found, f"{field}_um") == pytest.approx(asked * factor)


@pytest.mark.parametrize("field, asked", [("w", 8.0), ("s", 2.1), ("d", 130.0)])
@pytest.mark.parametrize("factor, sign", [(1.0051, "+0.51 %"), (0.9949, "-0.51 %")])
def test_past_tolerance_fails(tmp_path, field, asked, factor, sign):
    text = extracted(**{field: f"{asked * factor:.9g}u"})
    with pytest.raises(SpiralCellError, match=f"has {field} .* um, {re.escape(sign)} from the spec's {asked:g} um"):
        spiral_cell.check(spiral_cell.load(SPEC), write(tmp_path, text))


@pytest.mark.parametrize("turns", [1, 3])
def test_other_turn_count_fails(tmp_path, turns):
    text = extracted(nr_r=turns)
    with pytest.raises(SpiralCellError, match=f"has nr_r {turns} where the spec asks 2"):
        spiral_cell.check(spiral_cell.load(SPEC), write(tmp_path, text))


def test_every_problem_is_reported(tmp_path):
    text = extracted(w="9u", nr_r=3)
    with pytest.raises(SpiralCellError) as error:
        spiral_cell.check(spiral_cell.load(SPEC), write(tmp_path, text))
    assert "has w 9 um" in str(error.value)
    assert "has nr_r 3" in str(error.value)


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace(LINE + "\n", ""), "no spiral"),
    (EXTRACTED.replace(LINE, LINE + "\n" + LINE.replace("1$1", "2$2")), "2 spirals (1$1, 2$2)"),
    (EXTRACTED.replace(LINE, LINE.replace("inductor", "inductor3")), "is an inductor3 device"),
    (EXTRACTED.replace(" s=2.1u", ""), "the spiral has no s"),
    (EXTRACTED.replace(" nr_r=2", ""), "the spiral has no nr_r"),
    (EXTRACTED.replace("w=8u", "w=8"), "cannot read w=8"),
    (EXTRACTED.replace("d=130.02u", "d=130.02um"), "cannot read d=130.02um"),
    (EXTRACTED.replace("nr_r=2", "nr_r=2.5"), "cannot read nr_r=2.5"),
    (EXTRACTED.replace("s=2.1u", "s 2.1u"), "cannot read"),
    (EXTRACTED.replace(LINE, "inductor w=8u"), "cannot read"),
    (EXTRACTED.replace(".ENDS spiral_test\n", ""), "has no .ends"),
    (EXTRACTED + ".include other.cir\n", "cannot read '.include other.cir'"),
    (EXTRACTED.replace("spiral_test", "spiral_other"), "no .subckt spiral_test"),
    ("", "no .subckt spiral_test"),
    ("+ LA LB\n" + EXTRACTED, "continuation with nothing to continue"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(SpiralCellError, match=re.escape(message)):
        spiral_cell.check(spiral_cell.load(SPEC), write(tmp_path, text))


def test_continued_subckt_line_is_read(tmp_path):
    text = EXTRACTED.replace(".SUBCKT spiral_test SUB LA LB", ".SUBCKT spiral_test SUB\n+ LA LB")
    assert spiral_cell.check(spiral_cell.load(SPEC), write(tmp_path, text)).nr_r == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiralCellError, match="does not exist"):
        spiral_cell.check(spiral_cell.load(SPEC), tmp_path / "absent.cir")


def test_spiral_check_command(tmp_path, capsys):
    assert cli.main(["spiral-check", str(SPEC), str(write(tmp_path, EXTRACTED))]) == 0
    assert "nr_r 2 (the deck's count)" in capsys.readouterr().out
    bad = write(tmp_path, EXTRACTED.replace("nr_r=2", "nr_r=3"), "bad.cir")
    assert cli.main(["spiral-check", str(SPEC), str(bad)]) == 1
    assert "has nr_r 3 where the spec asks 2" in capsys.readouterr().err


# the kit's LVS verdict and run

@pytest.mark.parametrize("text, matched", [
    ("INFO : Congratulations! Netlists match.\n", True),
    ("ERROR : Netlists don't match\n", False),
])
def test_verdict_is_read_from_the_log(tmp_path, text, matched):
    assert spiral_cell.lvs_verdict(write(tmp_path, text, "cell.log")) is matched


@pytest.mark.parametrize("text, message", [
    ("LVS Total Run time 1.3 seconds\n", "neither a match nor a mismatch"),
    ("Congratulations! Netlists match.\nERROR : Netlists don't match\n", "both a match and a mismatch"),
])
def test_undecided_log_fails(tmp_path, text, message):
    with pytest.raises(SpiralCellError, match=message):
        spiral_cell.lvs_verdict(write(tmp_path, text, "cell.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SpiralCellError, match="wrote no log"):
        spiral_cell.lvs_verdict(tmp_path / "cell.log")


def test_missing_layout_fails(cell, tmp_path):
    with pytest.raises(SpiralCellError, match="layout .* does not exist"):
        spiral_cell.kit_lvs(tmp_path / "absent.gds", cell["lvs"], tmp_path, TIMEOUT_S)
    assert list(tmp_path.iterdir()) == []


def test_missing_klayout_fails(cell, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiralCellError, match="klayout is not on PATH"):
        spiral_cell.kit_lvs(cell["gds"], cell["lvs"], tmp_path, TIMEOUT_S)


def test_wrong_kit_fails_before_running(cell, tmp_path):
    with pytest.raises(SpiralCellError, match="unknown kit 'nokit'"):
        spiral_cell.kit_lvs(cell["gds"], cell["lvs"], tmp_path, TIMEOUT_S, kit="nokit")


@pytest.mark.parametrize("timeout_s", [0, -1, True, float("inf"), "300"])
def test_bad_timeout_fails(cell, tmp_path, timeout_s):
    with pytest.raises(SpiralCellError, match="timeout_s"):
        spiral_cell.kit_lvs(cell["gds"], cell["lvs"], tmp_path, timeout_s)


# the parameter file

def spec(tmp_path, text=GOOD):
    path = tmp_path / "spiral_test.toml"
    path.write_text(text)
    return path


def test_committed_spec_is_two_turns():
    spiral = spiral_cell.load(SPEC)
    assert (spiral.cell, spiral.w_nm, spiral.s_nm, spiral.d_nm, spiral.nr_r) == ("spiral_test", 8000, 2100, 130000, 2)


def test_committed_spec_leaves_room_for_a_third_turn():
    spiral = spiral_cell.load(SPEC)
    assert spiral.d_um >= spiral_model.minimum_d(spiral.w_um, spiral.s_um, spiral.nr_r + 1)


@pytest.mark.parametrize("w, s, d, turns", [(2.0, 2.1, 130.0, 2), (8.0, 2.1, 75.31, 2), (8.0, 2.1, 130.0, 1)])
def test_smallest_parameters_pass(w, s, d, turns):
    spiral_cell.make("spiral_test", w, s, d, turns)


@pytest.mark.parametrize("w, s, d, turns, message", [
    (1.99, 2.1, 130.0, 2, "w = 1.99 um is below"),
    (8.0, 2.095, 130.0, 2, "s = 2.095 um is below"),
    (8.0, 2.1, 75.3, 2, "below the PCell's minimum of 75.305 um"),
    (8.0, 2.1, 130.0, 0, "outside 1 to"),
    (8.0, 2.1, 130.0, True, "nr_r must be a whole number"),
    (8.0, 2.1, 130.0, 2.0, "nr_r must be a whole number"),
    (8.005, 2.1, 130.0, 2, "off the PCell's 10 nm grid"),
    (8.0, 2.102, 130.0, 2, "off the PCell's 5 nm grid"),
    (8.0, 2.1, 130.005, 2, "off the PCell's 10 nm grid"),
    (8.0, 2.1, float("nan"), 2, "must be a finite number"),
])
def test_parameters_past_the_limits_fail(w, s, d, turns, message):
    with pytest.raises(SpiralCellError, match=message):
        spiral_cell.make("spiral_test", w, s, d, turns)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("nr_r = 2\n", ""), "missing nr_r"),
    (GOOD + "l_ph = 200\n", "unknown keys l_ph"),
    (GOOD.replace("= 8.0", "= eight"), "not readable as TOML"),
    (GOOD.replace('"spiral_test"', '"spiral test"'), "plain name"),
    (GOOD.replace("= 8.0", '= "8u"'), "w must be a finite number"),
])
def test_bad_parameter_file_writes_nothing(tmp_path, capsys, text, message):
    output = tmp_path / "out"
    status = cli.main(["spiral-cell", str(spec(tmp_path, text)), "--gds", str(output / "cell.gds"),
                       "--schematic", str(output / "cell.sch")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_wrong_kit_writes_nothing(tmp_path, capsys):
    output = tmp_path / "out"
    status = cli.main(["spiral-cell", str(spec(tmp_path, GOOD.replace("ihp-sg13g2", "nokit"))),
                       "--gds", str(output / "cell.gds"), "--schematic", str(output / "cell.sch")])
    assert status == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not output.exists()
    with pytest.raises(KitError):
        spiral_cell.make("spiral_test", 8.0, 2.1, 130.0, 2, kit="nokit")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SpiralCellError, match="does not exist"):
        spiral_cell.load(tmp_path / "absent.toml")
