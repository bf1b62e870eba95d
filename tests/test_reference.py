import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from misses import listed, of
from plumbguard.reference import (
    RATIO_TOLERANCE_V_PER_FF,
    R_HBM_OHM,
    Row,
    TableError,
    computed_ratio,
    hbm_level_v,
    load,
    ratio_agrees,
    scaled_failure_current,
)

HERE = Path(__file__).parent
TABLE = HERE / "fixtures" / "reference_table_1.txt"
SCRIPT = HERE.parent / "scripts" / "copy_reference_table.py"
RATIO_TEST = "tests/test_reference.py::test_ratio"

ROWS = load(TABLE)


def ratio_cases():
    return [listed(RATIO_TEST, row, row.name) for row in ROWS]


# printed ratio column

@pytest.mark.parametrize("row", ratio_cases())
def test_ratio(row):
    assert ratio_agrees(row), (f"{row.name}: {row.it2_a} A x {R_HBM_OHM} ohm / {row.c_esd_ff} fF = "
                               f"{computed_ratio(row):.2f} V/fF, printed {row.ratio_v_per_ff}")


def test_misses_name_table_rows():
    names = {row.name for row in ROWS}
    for miss in of(RATIO_TEST + "["):
        assert {"test", "case", "figure", "reason"} <= set(miss), miss
        assert miss["test"] == f"{RATIO_TEST}[{miss['case']}]", miss
        assert miss["case"] in names, miss


def test_ratio_tolerance():
    made_up = Row("W1N99", 1.0, 0.15, 99, 1.0, 1.5, 20.0, 75.0)
    assert computed_ratio(made_up) == pytest.approx(75.0)
    assert RATIO_TOLERANCE_V_PER_FF == 0.05
    for offset in (0.049, -0.049):
        assert ratio_agrees(replace(made_up, ratio_v_per_ff=75.0 + offset))
    for offset in (0.051, -0.051):
        assert not ratio_agrees(replace(made_up, ratio_v_per_ff=75.0 + offset))


# parser

def test_table_rows():
    assert [row.name for row in ROWS] == ["W1N25", "W1N50", "W1N75", "W2N25", "W2N50", "W2N75",
                                          "W5N25", "W5N50", "W5N75"]
    first = ROWS[0]
    assert (first.width_um, first.length_um, first.fingers, first.it2_a, first.v_esd_kv,
            first.c_esd_ff, first.ratio_v_per_ff) == (1.0, 0.15, 25, 0.7, 1.0, 13.6, 73.5)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="does not exist"):
        load(tmp_path / "reference_table_1.txt")


def garble(cells, action):
    if action == "text":
        cells[4] = "0.7 A"
    elif action == "drop":
        del cells[6]
    else:
        cells.append("1.0")
    return cells


@pytest.mark.parametrize("action, message", [
    ("text", "It2 is '0.7 A', not a number"),
    ("drop", "7 columns, Table I has 8"),
    ("extra", "9 columns, Table I has 8"),
])
def test_garbled_table(tmp_path, action, message):
    lines = TABLE.read_text(encoding="utf-8").split("\n")
    index = next(index for index, line in enumerate(lines) if line.startswith("W1N25\t"))
    lines[index] = "\t".join(garble(lines[index].split("\t"), action))
    copy = tmp_path / "reference_table_1.txt"
    copy.write_text("\n".join(lines), encoding="utf-8")
    with pytest.raises(TableError, match=message):
        load(copy)


def test_short_table(tmp_path):
    lines = TABLE.read_text(encoding="utf-8").split("\n")
    copy = tmp_path / "reference_table_1.txt"
    copy.write_text("\n".join(line for line in lines if not line.startswith("W5N75\t")), encoding="utf-8")
    with pytest.raises(TableError, match="8 rows, Table I has 9"):
        load(copy)


# perimeter scaling

def test_hbm_level():
    assert hbm_level_v(1.4) == pytest.approx(2100)


def test_scaled_failure_current():
    perimeter = 50 * 2 * (1.0 + 0.48)
    assert perimeter == pytest.approx(148)
    current, row = scaled_failure_current(perimeter, 1.0, 50, ROWS)
    assert row.name == "W1N50"
    assert row.perimeter_um == pytest.approx(115)
    assert current == pytest.approx(1.4 * 148 / 115)
    assert current == pytest.approx(1.8017, abs=1e-4)
    assert hbm_level_v(current) == pytest.approx(1.4 * 148 / 115 * 1500)


@pytest.mark.parametrize("fingers, name", [(50, "W1N50"), (10, "W1N25"), (62, "W1N50"), (63, "W1N75"),
                                           (400, "W1N75")])
def test_nearest_row_either_order(fingers, name):
    for rows in (ROWS, ROWS[::-1]):
        assert scaled_failure_current(100.0, 1.0, fingers, rows)[1].name == name


def test_nearest_row_tie_takes_smaller_count():
    low = Row("W1N20", 1.0, 0.15, 20, 1.0, 1.5, 10.0, 150.0)
    high = Row("W1N30", 1.0, 0.15, 30, 1.2, 1.8, 12.0, 150.0)
    for rows in ([low, high], [high, low]):
        assert scaled_failure_current(100.0, 1.0, 25, rows)[1] is low


def test_width_without_row():
    with pytest.raises(TableError, match=r"no row with W = 1.5 um \(rows have W = 1, 2, 5 um\)"):
        scaled_failure_current(148.0, 1.5, 50, ROWS)


# copy script

def copy(seeds, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(seeds), str(output)],
                          capture_output=True, text=True)


def test_copy_without_paper(tmp_path):
    seeds = tmp_path / "seeds"
    seeds.mkdir()
    (seeds / "notes.txt").write_text("TABLE II\nSUMMARY OF ESD TEST RESULTS\n")
    output = tmp_path / "out" / "reference_table_1.txt"
    result = copy(seeds, output)
    assert result.returncode != 0
    assert "no text file" in result.stderr and "holds Table I" in result.stderr
    assert not (tmp_path / "out").exists()


def test_copy_twice_found(tmp_path):
    seeds = tmp_path / "seeds"
    seeds.mkdir()
    (seeds / "paper.txt").write_bytes(TABLE.read_bytes() * 2)
    output = tmp_path / "reference_table_1.txt"
    result = copy(seeds, output)
    assert result.returncode != 0
    assert "found 2 times" in result.stderr
    assert list(tmp_path.iterdir()) == [seeds]


def test_copy_is_unchanged(tmp_path):
    seeds = tmp_path / "seeds"
    seeds.mkdir()
    (seeds / "paper.txt").write_bytes(b"Section II text.\n\n" + TABLE.read_bytes() + b"\nSection III text.\n")
    output = tmp_path / "reference_table_1.txt"
    result = copy(seeds, output)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes() == TABLE.read_bytes()
