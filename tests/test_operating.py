import json
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from misses import listed, of
from plumbguard import noise, operating
from plumbguard.operating import Corner, OperatingError, Table

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna_a.limits.toml"
SMALL = ROOT / "tests" / "cases" / "operating_small.json"
RUN_ROOT = ROOT / "build" / "operating" / "tests"
TIMEOUT_S = 120
FREQUENCY = 24e9
UNIT = (3, 2.0, 0.13)
TT = Corner("tt", "tt", 1.2, 27.0)
GATE_VOLTAGES = [0.55, 0.7]

# two methods of one model should agree this closely; a factor of 2 is far outside
AGREEMENT = 0.02
# N instances in parallel carry exactly N times the currents, admittances and noise
SCALING = 1e-6
# ngspice's sp NFmin against the fit referred to the circuit temperature, over the small table 1.4e-6
REFERRED = 1e-4

HERE_ID = "tests/test_operating.py::"


def relative(value, reference):
    return abs(value - reference) / abs(reference)


@pytest.fixture(scope="module")
def tt_sweep():
    return operating.sweep(TT, 0.6, GATE_VOLTAGES, *UNIT, FREQUENCY, RUN_ROOT, TIMEOUT_S)


@pytest.fixture(scope="module")
def small():
    return Table.load(SMALL)


# corners

def test_corners_of_the_limits_file():
    found = operating.corners(LIMITS)
    assert [corner.name for corner in found] == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    assert found[1].library == "mos_ss"
    assert (found[1].vdd, found[1].temp) == (1.08, 125.0)


def write_limits(tmp_path, body):
    path = tmp_path / "limits.toml"
    path.write_text(body)
    return path


def test_unknown_process_fails(tmp_path):
    path = write_limits(tmp_path, '[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(OperatingError, match="process 'nokit', which is not one of tt, ss, ff"):
        operating.corners(path)


def test_corner_without_vdd_fails(tmp_path):
    path = write_limits(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(OperatingError, match="corner has no vdd"):
        operating.corners(path)


def test_limits_without_corners_fail(tmp_path):
    with pytest.raises(OperatingError, match=r"no \[\[corner\]\] entries"):
        operating.corners(write_limits(tmp_path, 'kind = "analog"\n'))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(OperatingError, match="does not exist"):
        operating.corners(tmp_path / "none.toml")


# one sweep against its second methods

def test_misses_name_cases_of_this_file():
    for miss in of(HERE_ID):
        assert {"test", "case", "figure", "reason"} <= set(miss), miss
        name, _, case = miss["test"][len(HERE_ID):].partition("[")
        assert name in globals() and case == f"{miss['case']}]", miss


@pytest.mark.parametrize("figure", [listed(f"{HERE_ID}test_y_against_op_values", figure, figure) for figure in ("gm", "cgg", "ft")])
def test_y_against_op_values(tt_sweep, figure):
    point = tt_sweep[0]
    assert relative(getattr(point, figure), getattr(point, f"{figure}_op")) < AGREEMENT


def test_per_instance_values_do_not_depend_on_the_count(tt_sweep):
    eight = tt_sweep[0]
    four = operating.sweep(TT, 0.6, GATE_VOLTAGES[:1], *UNIT, FREQUENCY, RUN_ROOT, TIMEOUT_S, count=4)[0]
    for name in ("ids", "gm", "gds", "cgg", "cgd", "rg"):
        assert relative(getattr(four, name), getattr(eight, name)) < SCALING, name
    assert np.max(np.abs(np.subtract(four.y, eight.y))) < SCALING * np.max(np.abs(eight.y))
    assert relative(four.noise.fmin, eight.noise.fmin) < SCALING
    assert relative(four.noise.rn, eight.noise.rn) < SCALING
    assert relative(four.noise.yopt, eight.noise.yopt) < SCALING


def test_fitted_fmin_beside_ngspice(tt_sweep):
    for point in tt_sweep:
        print(f"VGS {point.vgs:g} V: fitted Fmin {point.noise.fmin_db:.3f} dB, ngspice sp NFmin "
              f"{point.nfmin_sp_db:.3f} dB, fit residual {point.residual:.2g}")
        assert point.noise.fmin_db > 0


def test_sp_nfmin_is_referred_to_the_circuit_temperature(tt_sweep):
    """ngspice's sp takes the source at the circuit temperature, not at 290 K."""
    kelvin = TT.temp + 273.15
    for point in tt_sweep:
        referred = 1 + (point.noise.fmin - 1) * noise.T0 / kelvin
        assert relative(10 ** (point.nfmin_sp_db / 10) - 1, referred - 1) < REFERRED


def test_unit_below_three_fingers_is_refused():
    with pytest.raises(OperatingError, match="ng must be a whole number from 3"):
        operating.sweep(TT, 0.6, GATE_VOLTAGES, 2, 2.0, 0.13, FREQUENCY, RUN_ROOT, TIMEOUT_S)


def test_falling_gate_voltages_are_refused():
    with pytest.raises(OperatingError, match="must rise strictly"):
        operating.sweep(TT, 0.6, [0.7, 0.55], *UNIT, FREQUENCY, RUN_ROOT, TIMEOUT_S)


def test_stack_shares_the_supply():
    found = operating.stack(TT, 12, GATE_VOLTAGES, *UNIT, RUN_ROOT, TIMEOUT_S)
    assert [point.m2_ratio for point in found] == [1.5, 1.5]
    for point in found:
        assert point.vds1 + point.vgs2 == pytest.approx(TT.vdd, abs=1e-9)
        assert 0 < point.vdsat1 < point.vds1
        assert point.middle_capacitance > 0
    assert found[1].density > found[0].density


# interpolation in the committed table

def test_small_table_names_its_command(small):
    assert small.generated.startswith("plumb-guard operating ")
    assert small.runs == 16
    assert [corner.name for corner in small.corners] == ["tt", "ss_hot", "ff_cold", "ff_hot"]


def sweep_of(table, corner, vds):
    return [point for point in table.points if point.corner == corner and point.vds == vds]


def test_point_at_a_swept_density_is_that_point(small):
    swept = sweep_of(small, "tt", 0.6)[3]
    assert small.point("tt", 0.6, swept.density) == swept


def test_point_between_densities_lies_between_its_neighbours(small):
    low, high = sweep_of(small, "tt", 0.6)[3:5]
    found = small.point("tt", 0.6, (low.density + high.density) / 2)
    for name in ("vgs", "gm", "cgg", "ft", "vdsat"):
        assert min(getattr(low, name), getattr(high, name)) < getattr(found, name) \
            < max(getattr(low, name), getattr(high, name)), name
    assert min(low.noise.fmin, high.noise.fmin) < found.noise.fmin < max(low.noise.fmin, high.noise.fmin)


def test_point_between_drain_voltages_lies_between_them(small):
    density = sweep_of(small, "tt", 0.6)[4].density
    low, high = small.point("tt", 0.3, density), small.point("tt", 0.6, density)
    found = small.point("tt", 0.45, density)
    assert found.vds == 0.45
    assert found.density == pytest.approx(density, rel=1e-12)
    for name in ("gm", "gds", "vgs"):
        assert min(getattr(low, name), getattr(high, name)) < getattr(found, name) \
            < max(getattr(low, name), getattr(high, name)), name


@pytest.mark.parametrize("end", ["lowest", "highest"])
def test_density_just_outside_the_sweep_fails(small, end):
    densities = [point.density for point in sweep_of(small, "tt", 0.6)]
    density = densities[0] * (1 - 1e-9) if end == "lowest" else densities[-1] * (1 + 1e-9)
    with pytest.raises(OperatingError, match="lies outside the swept"):
        small.point("tt", 0.6, density)


@pytest.mark.parametrize("vds", [0.3 - 1e-6, 0.6 + 1e-6])
def test_drain_voltage_just_outside_the_sweep_fails(small, vds):
    density = sweep_of(small, "tt", 0.6)[4].density
    with pytest.raises(OperatingError, match="VDS .* lies outside the swept 0.3 to 0.6 V"):
        small.point("tt", vds, density)


def test_stack_point_between_ratios(small):
    rows = {ratio: [point for point in small.stack if point.corner == "tt" and point.m2_ratio == ratio]
            for ratio in (1.0, 2.0)}
    density = rows[1.0][4].density
    low, high = small.stack_point("tt", 1.0, density), small.stack_point("tt", 2.0, density)
    found = small.stack_point("tt", 1.5, density)
    assert low.vds1 < found.vds1 < high.vds1
    assert low.middle_capacitance < found.middle_capacitance < high.middle_capacitance


@pytest.mark.parametrize("ratio", [1.0 - 1e-6, 2.0 + 1e-6])
def test_stack_ratio_just_outside_fails(small, ratio):
    with pytest.raises(OperatingError, match="M2/M1 .* lies outside the swept 1 to 2"):
        small.stack_point("tt", ratio, 2e-5)


def test_unknown_corner_fails(small):
    with pytest.raises(OperatingError, match="no corner 'nokit'"):
        small.point("nokit", 0.6, 2e-5)


def test_density_range_lies_inside_every_sweep(small):
    low, high = small.density_range("ss_hot")
    for vds in small.vds_values("ss_hot"):
        small.point("ss_hot", vds, low)
        small.point("ss_hot", vds, high)
    for ratio in small.m2_ratios("ss_hot"):
        small.stack_point("ss_hot", ratio, high)


# the table file

def test_table_round_trip(small, tmp_path):
    small.save(tmp_path / "table.json")
    assert Table.load(tmp_path / "table.json") == small


def edited(tmp_path, change):
    data = json.loads(SMALL.read_text())
    change(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data["points"][0].pop("gm"), r"points\[0\]: missing gm"),
    (lambda data: data["points"][2].update(cgg=float("nan")), "cgg must be a finite number"),
    (lambda data: data["stack"][1].update(vds1=float("inf")), "vds1 must be a finite number"),
    (lambda data: data["points"][0].update(y=[[1, 2], [3, 4]]), r"expected \[real, imaginary\]"),
    (lambda data: data.pop("generated"), "missing generated"),
    (lambda data: data.update(kit="nokit"), "unknown kit 'nokit'"),
    (lambda data: data["points"][5].update(corner="nokit"), "corner 'nokit' is not among"),
    (lambda data: data["points"][0].update(extra=1), "unknown keys extra"),
], ids=["missing", "nan", "infinite", "shape", "generated", "kit", "corner", "extra"])
def test_bad_table_fails(tmp_path, change, message):
    with pytest.raises(OperatingError, match=message):
        Table.load(edited(tmp_path, change))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OperatingError, match="does not exist"):
        Table.load(tmp_path / "none.json")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(SMALL.read_text()[:-40])
    with pytest.raises(OperatingError, match="not readable as JSON"):
        Table.load(path)


# ngspice failures

@pytest.mark.parametrize("printed, message", [
    (["check_noise = 8.9e-10", "vgs_0 = 0.55.0"], "not a real number"),
    (["check_noise = 8.9e-10"], "no 'vgs_0 = ...' line"),
], ids=["garbled", "missing"])
def test_sweep_fails_on_bad_output(tmp_path, fake_ngspice, printed, message):
    fake_ngspice(printed)
    with pytest.raises(OperatingError, match=f"corner tt, VDS 0.6 V: .*{message}"):
        operating.sweep(TT, 0.6, GATE_VOLTAGES, *UNIT, FREQUENCY, tmp_path / "runs", TIMEOUT_S)


def test_sweep_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OperatingError, match="ngspice is not on PATH"):
        operating.sweep(TT, 0.6, GATE_VOLTAGES, *UNIT, FREQUENCY, tmp_path / "runs", TIMEOUT_S)


def test_stack_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OperatingError, match="ngspice is not on PATH"):
        operating.stack(TT, 8, GATE_VOLTAGES, *UNIT, tmp_path / "runs", TIMEOUT_S)


# build

def test_build_keeps_its_order_whatever_finishes_first(tmp_path, monkeypatch):
    """Later tasks finish first here, and the table still lists them in the order given."""
    sample = Table.load(SMALL)
    point, stack_point = sample.points[0], sample.stack[0]
    delay = {0.3: 0.2, 0.6: 0.0, 8: 0.1, 16: 0.0}

    def fake_sweep(corner, vds, *arguments, **keywords):
        time.sleep(delay[vds])
        return [replace(point, corner=corner.name, vds=vds)]

    def fake_stack(corner, m2_count, *arguments, **keywords):
        time.sleep(delay[m2_count])
        return [replace(stack_point, corner=corner.name, m2_ratio=m2_count / 8)]

    monkeypatch.setattr(operating, "sweep", fake_sweep)
    monkeypatch.setattr(operating, "stack", fake_stack)
    table = operating.build(LIMITS, [0.3, 0.6], GATE_VOLTAGES, [8, 16], *UNIT, FREQUENCY, tmp_path, 4, TIMEOUT_S)
    assert table.runs == 16
    assert [(point.corner, point.vds) for point in table.points] == \
        [(corner, vds) for corner in ("tt", "ss_hot", "ff_cold", "ff_hot") for vds in (0.3, 0.6)]
    assert [(point.corner, point.m2_ratio) for point in table.stack] == \
        [(corner, ratio) for corner in ("tt", "ss_hot", "ff_cold", "ff_hot") for ratio in (1.0, 2.0)]


def test_build_passes_on_a_failed_run(tmp_path, monkeypatch):
    def failing(corner, *arguments, **keywords):
        raise OperatingError(f"corner {corner.name}: ngspice is not on PATH")

    monkeypatch.setattr(operating, "sweep", failing)
    monkeypatch.setattr(operating, "stack", lambda *arguments, **keywords: [])
    with pytest.raises(OperatingError, match="corner tt: ngspice is not on PATH"):
        operating.build(LIMITS, [0.6], GATE_VOLTAGES, [8], *UNIT, FREQUENCY, tmp_path, 2, TIMEOUT_S)
