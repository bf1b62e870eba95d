import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from plumbguard import cli, equations, noise, operating, sizing, spice, spiral
from plumbguard.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna_a.toml"
LIMITS = ROOT / "signoff" / "lna_a.limits.toml"

# a device whose M1 leaves saturation at 0.4 mA/um times the M2 ratio and whose NFmin is least at 0.5 mA/um
BOUND = 0.4e-3
BEST = 0.5e-3


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    vdd: float = 1.2
    temp: float = 27.0
    cap: str = "typ"


@dataclass(frozen=True)
class Noise:
    fmin_db: float


@dataclass(frozen=True)
class Point:
    noise: Noise
    ft: float


@dataclass(frozen=True)
class Stack:
    vds1: float
    vdsat1: float
    middle_capacitance: float = 50e-15


class Table:
    def __init__(self, fmin=None, ft=None):
        self.fmin = fmin or (lambda density: 1.0 + 1e6 * (density - BEST) ** 2)
        self.ft = ft or (lambda density: 100e9)

    def stack_point(self, corner, ratio, density):
        if not 0.05e-3 <= density <= 1e-3:
            raise operating.OperatingError("outside the swept densities")
        return Stack(0.1 + (BOUND * ratio - density) * 1e3, 0.1)

    def point(self, corner, vds, density):
        return Point(Noise(self.fmin(density)), self.ft(density))


CORNERS = (Corner("tt"), Corner("slow", "ss"))
FACTORS = {"tt": 1.0, "slow": 1.0}


def test_headroom_bound_just_inside():
    grid = [0.2e-3, BOUND * 0.999, 0.6e-3]
    found = sizing.choose_density(Table(), CORNERS, FACTORS, [1.0], grid, 24e9)
    assert found.density == BOUND * 0.999
    assert found.options[0].free_density == 0.6e-3


def test_headroom_bound_just_outside():
    grid = [0.2e-3, BOUND * 1.001, 0.6e-3]
    found = sizing.choose_density(Table(), CORNERS, FACTORS, [1.0], grid, 24e9)
    assert found.density == 0.2e-3


@pytest.mark.parametrize("order", [1, -1])
def test_least_nfmin_in_both_orders(order):
    fmin = {0.1e-3: 2.0, 0.2e-3: 1.5, 0.3e-3: 1.7}
    grid = sorted(fmin)[::order]
    found = sizing.choose_density(Table(lambda density: fmin[density]), CORNERS, FACTORS, [1.0], grid, 24e9)
    assert found.density == 0.2e-3


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_lower_density_in_both_orders(order):
    fmin = {0.1e-3: 2.0, 0.2e-3: 1.5, 0.3e-3: 1.5}
    grid = sorted(fmin)[::order]
    found = sizing.choose_density(Table(lambda density: fmin[density]), CORNERS, FACTORS, [1.0], grid, 24e9)
    assert found.density == 0.2e-3


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_m2_that_keeps_the_density(order):
    ratios = [1.0, 3.0][::order]
    # with M2 at three times M1 the bound rises past 0.5 mA/um, at one time it cuts the density
    found = sizing.choose_density(Table(), CORNERS, FACTORS, ratios, [0.2e-3, 0.3e-3, 0.5e-3], 24e9)
    assert found.ratio == 3.0 and found.density == 0.5e-3


@pytest.mark.parametrize("factor, kept", [(0.999, False), (1.001, True)])
def test_a_density_whose_ft_lies_below_the_frequency_is_left_out(factor, kept):
    # NFmin falls towards low densities here, as the model's does where the gain vanishes
    table = Table(lambda density: 1.0 + density * 1e3, lambda density: 24e9 * factor if density < 0.15e-3 else 50e9)
    found = sizing.choose_density(table, CORNERS, FACTORS, [1.0], [0.1e-3, 0.2e-3], 24e9)
    assert found.density == (0.1e-3 if kept else 0.2e-3)
    assert found.slow == (0 if kept else 1)


def test_a_density_outside_the_sweep_is_counted():
    found = sizing.choose_density(Table(), CORNERS, FACTORS, [1.0], [0.01e-3, 0.3e-3], 24e9)
    assert found.outside == 1 and found.density == 0.3e-3


def test_no_density_in_saturation_fails():
    with pytest.raises(SizingError, match="leaves saturation"):
        sizing.choose_density(Table(), CORNERS, FACTORS, [1.0], [0.6e-3, 0.7e-3], 24e9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_takes_the_first_in_order_on_a_tie(order):
    values = {"b": 1.0, "a": 1.0, "c": 2.0}
    assert sizing.least(sorted(values)[::order], values.get) == "a"


def test_least_fails_on_nothing_and_on_a_nan():
    with pytest.raises(SizingError, match="nothing"):
        sizing.least([], float)
    with pytest.raises(SizingError, match="finite"):
        sizing.least([1.0, 2.0], lambda value: float("nan") if value == 2.0 else value)


# predictions against the limits

LIMIT_VALUES = sizing.Limits((), -10.0, 5.5, 12.0, 1.2, 100.0, {}, 10.0)
ALLOWANCE = {"s11_db": 3.0, "nf_db": 0.5}


def prediction(s11, nf):
    return sizing.Prediction("tt", "kit", 0.2e-3, 0.6, s11, s11, nf, 1.0, 50 + 0j)


def test_a_prediction_just_inside_the_allowance_passes():
    assert sizing.misses([prediction(-13.001, 4.999)], LIMIT_VALUES, ALLOWANCE) == []


def test_a_prediction_exactly_at_the_allowance_passes():
    assert sizing.misses([prediction(-13.0, 5.0)], LIMIT_VALUES, ALLOWANCE) == []


@pytest.mark.parametrize("s11, nf, word", [(-12.999, 4.0, "S11"), (-20.0, 5.001, "NF")])
def test_a_prediction_just_past_the_allowance_misses(s11, nf, word):
    found = sizing.misses([prediction(s11, nf)], LIMIT_VALUES, ALLOWANCE)
    assert len(found) == 1 and found[0].startswith(word)


# the design intent

def test_the_committed_intent_reads():
    intent = sizing.load_intent(SPEC)
    assert intent.frequency == 24e9 and intent.limits == LIMITS


def test_a_missing_intent_fails(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        sizing.load_intent(tmp_path / "lna_a.toml", root=ROOT)


def test_a_garbled_intent_fails(tmp_path):
    path = tmp_path / "lna_a.toml"
    path.write_text(SPEC.read_text().replace("frequency_ghz = 24", "frequency_ghz = = 24"))
    with pytest.raises(SizingError, match="not readable as TOML"):
        sizing.load_intent(path, root=ROOT)


@pytest.mark.parametrize("old, new, message", [
    ("frequency_ghz = 24\n", "", "missing frequency_ghz"),
    ("stages = 0.75", "stages = 0.96", "add up to"),
    ("stage_1 = [0.35, 0.40, 0.45, 0.50, 0.55]", "stage_1 = [0.35, 0.75]", "leaves stage 2 nothing"),
    ("stage_1 = [0.35, 0.40, 0.45, 0.50, 0.55]", "stage_1 = [0.35, 0.35]", "lists a share twice"),
    ("stage_1 = [0.35, 0.40, 0.45, 0.50, 0.55]", "stage_1 = []", "shares of stage 1 to try"),
    ("unit_fingers = 3", "unit_fingers = 2", "3 or more"),
    ("unit_fingers = 3", "unit_fingers = 3.0", "whole number"),
    ("s11_db = 3.0", "s11_db = \"3\"", "must be a finite number"),
    ("wanted_q = 15", "wanted_q = 15\nspare = 1", "unknown keys spare"),
])
def test_a_wrong_intent_fails(tmp_path, old, new, message):
    path = tmp_path / "lna_a.toml"
    text = SPEC.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=message):
        sizing.load_intent(path, root=ROOT)


def test_the_committed_limits_read():
    limits = sizing.load_limits(LIMITS)
    assert [corner.name for corner in limits.corners] == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    assert (limits.s11_db, limits.nf_db, limits.power_mw, limits.power_vdd) == (-10, 5.5, 12, 1.2)


def test_limits_without_the_power_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name = "power_mw"', 'name = "power_total"'))
    with pytest.raises(SizingError, match="no spec row power_mw"):
        sizing.load_limits(path)


# predicted S11 and NF against an ngspice run of the same input stage

SMALL_TABLE = ROOT / "tests" / "cases" / "operating_small.json"
STAGE_BENCH = ROOT / "benches" / "input_stage.spice"
GATE_SPIRAL = (5.5, 2.1, 57.79, 2)
SOURCE_SPIRAL = (8.5, 2.1, 46.24, 1)


def stage_case():
    table = operating.load(SMALL_TABLE)
    swept = [point for point in table.points if point.corner == "tt" and point.vds == 0.6 and point.vgs == 0.7]
    return table, swept[0]


def simulate_stage(point, n1, cgs, ci, pad, rb1, load, bulk, tmp_path):
    devices = "\n".join(f"xm{index} drain gate source {bulk} sg13_lv_nmos w={point.width:g}u l=0.13u ng=3 rfmode=1"
                        for index in range(n1))
    values = {"process": "tt", "spiral_model": ROOT / "models" / "spiral.spice", "source_dtemp": 290 - 273.15 - 27,
              "c1": pad.c1, "r1": 1 / pad.g1, "r_ci": sizing.CMIM_SERIES_OHM, "ci": ci, "rb1": rb1, "vgs": point.vgs,
              "cgs": cgs, "devices": devices, "vds1": point.vds, "load": load, "temp": 27, "frequency": 24e9}
    for name, shape in (("lg", GATE_SPIRAL), ("ls", SOURCE_SPIRAL)):
        w, s, d, turns = shape
        values.update({f"{name}_w": w * 1e-6, f"{name}_s": s * 1e-6, f"{name}_d": d * 1e-6, f"{name}_turns": turns})
    deck = spice.fill(STAGE_BENCH.read_text(), values)
    found = spice.run(deck, tmp_path, 120, ["z_real", "z_imag", "input_noise"])
    zs = complex(found["z_real"], found["z_imag"])
    nf = 10 * math.log10(noise.factor_from_input_noise(found["input_noise"], 50.0))
    return zs, nf


# the table's device has its bulk on its source; in the stage the bulk stays at VSS while LS lifts the
# source, which the two-port algebra does not see
AGREEMENT = {"source": (0.005, 0.05, 0.01), "0": (0.05, 1.0, 0.1)}


@pytest.mark.parametrize("bulk", sorted(AGREEMENT))
def test_predicted_s11_and_nf_against_ngspice(tmp_path, bulk):
    intent = sizing.load_intent(SPEC)
    table, point = stage_case()
    pad = sizing.Pad("test", 130e-15, 0.2e-3, "")
    n1, cgs, ci, rb1, load = 10, 40e-15, 1.3e-12, 9000.0, 5.0
    zs, nf, _ = sizing.stage_figures(intent, point, n1, cgs, ci, spiral.model(*GATE_SPIRAL),
                                     spiral.model(*SOURCE_SPIRAL), pad, rb1, load, 27.0)
    simulated_zs, simulated_nf = simulate_stage(point, n1, cgs, ci, pad, rb1, load, bulk, tmp_path)
    impedance, reflection, figure = AGREEMENT[bulk]
    assert abs(zs - simulated_zs) / abs(simulated_zs) < impedance
    assert abs(float(equations.reflection_db(zs)) - float(equations.reflection_db(simulated_zs))) < reflection
    assert abs(nf - simulated_nf) < figure


# the whole order on the committed tables

SIZING_TABLE = ROOT / "tests" / "cases" / "operating_sizing.json"
DIODE_TABLE = ROOT / "tests" / "cases" / "diode_table.json"


def small_intent(tmp_path, text=None, topology="stacked"):
    text = (text or SPEC.read_text()).replace('stage_1 = "folded"', f'stage_1 = "{topology}"')
    text = text.replace('table = "build/esd/table.json"', f'table = "{DIODE_TABLE}"')
    text = text.replace("m2_instances = [8, 12, 16, 20]", "m2_instances = [8, 12]")
    (tmp_path / "specs").mkdir(exist_ok=True)
    path = tmp_path / "specs" / "lna_a.toml"
    path.write_text(text.replace('limits = "signoff/lna_a.limits.toml"', f'limits = "{LIMITS}"'))
    return path


@pytest.fixture(scope="module")
def small_design(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    text = SPEC.read_text().replace("stage_1 = [0.35, 0.40, 0.45, 0.50, 0.55]", "stage_1 = [0.45, 0.55]")
    printed = []
    intent_path = small_intent(folder, text)
    design = sizing.run(intent_path, folder / "out", 2, 120, SIZING_TABLE, sizing.Log(printed.append))
    return design, "\n".join(printed), folder, intent_path


def test_the_whole_order_on_the_small_table(small_design):
    design, printed, folder, _ = small_design
    assert (folder / "out" / "design.json").is_file()
    # 20 runs made the table, and each of the two splits of the power ran a gate split and eight runs of both
    # stages
    assert design["runs"] == 38
    for step in ("1. operating points", "2. current density", "3. stage currents", "4. pad capacitance",
                 "5. input network", "6. enable bound", "7. stage 2 and output", "8. spirals", "9. predicted"):
        assert step in printed
    assert len(design["predictions"]) == 8 and len(design["both_stages"]) == 8
    assert all(item["s11_db"] <= -13 for item in design["predictions"])
    assert design["input"]["enable_time_constant"]["seconds"] <= 14e-9


@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    intent = sizing.load_intent(small_intent(folder))
    limits = sizing.load_limits(LIMITS)
    table = operating.load(SIZING_TABLE)
    factors = {corner.name: sizing.corner_factor(intent, corner) for corner in limits.corners}
    ratios = [count / table.m1_count for count in intent.sweep["m2_instances"]]
    grid = sizing.density_grid(table, limits.corners, factors)
    density = sizing.choose_density(table, limits.corners, factors, ratios, grid, intent.frequency)
    views = sizing.pads(sizing.load_diodes(DIODE_TABLE, ["esd_dp", "esd_dn"], 0.0, 1.2))
    found = sizing.build(intent, limits, table, density, views, 0.45, 0.30, folder, 120, 2)
    return intent, limits, table, density, views, found, folder


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_both_stages_against_ngspice(small_build, corner_name):
    intent, limits, table, density, views, found, folder = small_build
    corner = limits.corner(corner_name)
    factor = sizing.corner_factor(intent, corner)
    caps = sizing.cap_factor(limits, corner)
    arguments = (table, corner, factor, density.ratio, found.densities, found.counts, found.network, found.output,
                 views["kit"], found.rb1, caps)
    estimate = sizing.whole(intent, *arguments)
    # with every bulk on its source the deck holds the devices that the algebra's table holds
    deck = sizing.two_stage_deck(*arguments, intent.frequency, bulk="source")
    simulated = sizing.simulate_both(deck, corner, "kit", folder, 120)
    # the deck biases each gate at the VGS that the table interpolates, so its currents differ a little
    assert abs(estimate.s21_db - simulated.s21_db) < 1.0
    assert abs(estimate.s11_db - simulated.s11_db) < 2.0
    assert abs(estimate.nf_db - simulated.nf_db) < 0.3


def test_the_cascodes_body_costs_gain(small_build):
    intent, limits, table, density, views, found, folder = small_build
    for item, estimate in zip(found.wholes, found.estimates):
        assert estimate.s21_db - item.s21_db > 2.0, item


def stale_design(tmp_path):
    output = tmp_path / "out"
    output.mkdir()
    (output / "design.json").write_text("{}\n")
    return output


def test_a_garbled_intent_leaves_no_design(tmp_path, capsys):
    output = stale_design(tmp_path)
    spec = small_intent(tmp_path, SPEC.read_text().replace("[device]", "[device"))
    status = cli.main(["size", str(spec), "--output", str(output), "--workers", "1", "--table", str(SIZING_TABLE)])
    assert status == 1 and not (output / "design.json").exists()
    assert "not readable as TOML" in capsys.readouterr().err


def test_a_missing_intent_leaves_no_design(tmp_path, capsys):
    output = stale_design(tmp_path)
    status = cli.main(["size", str(tmp_path / "nothing.toml"), "--output", str(output), "--workers", "1"])
    assert status == 1 and not (output / "design.json").exists()
    assert "does not exist" in capsys.readouterr().err


def test_a_missing_diode_table_leaves_no_design(tmp_path, capsys):
    output = stale_design(tmp_path)
    spec = small_intent(tmp_path, SPEC.read_text().replace('table = "build/esd/table.json"',
                                                           f'table = "{tmp_path / "none.json"}"'))
    status = cli.main(["size", str(spec), "--output", str(output), "--workers", "1", "--table", str(SIZING_TABLE)])
    assert status == 1 and not (output / "design.json").exists()
    assert "make esd-table" in capsys.readouterr().err


def test_ngspice_missing_leaves_no_design(tmp_path, capsys, monkeypatch):
    output = stale_design(tmp_path)
    spec = small_intent(tmp_path)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status = cli.main(["size", str(spec), "--output", str(output), "--workers", "1"])
    assert status == 1 and not (output / "design.json").exists()
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_a_pad_level_the_table_was_not_made_at_fails():
    with pytest.raises(SizingError, match="tabulated at 1.2 V of reverse bias"):
        sizing.load_diodes(DIODE_TABLE, ["esd_dp", "esd_dn"], 0.3, 1.2)


def test_the_committed_diode_rows_read():
    rows = sizing.load_diodes(DIODE_TABLE, ["esd_dp", "esd_dn"], 0.0, 1.2)
    views = sizing.pads(rows)
    # two 50-finger cells: 110 fF with the kit models, 154 fF as junction and wiring
    assert abs(views["kit"].c1 - 109.9e-15) < 0.1e-15 and abs(views["junction"].c1 - 153.6e-15) < 0.1e-15


# second methods of the other sized figures

def test_a_resonated_spiral_in_ngspice(tmp_path):
    intent = sizing.load_intent(SPEC)
    capacitance = 80e-15
    chosen, _ = sizing.resonate(capacitance, intent, "LD")
    shape = chosen.geometry
    y11, _ = spiral.simulate(shape.w, shape.s, shape.d, shape.turns, tmp_path, 60)[24e9]
    # the port's own susceptance cancels the capacitor's at 24 GHz
    assert abs(intent.omega * capacitance + y11.imag) < 0.01 * intent.omega * capacitance


def test_the_output_match_by_hand(small_build):
    intent, limits, table, density, views, found, folder = small_build
    corner = limits.corner(intent.input["design_corner"])
    n1, n2, n3, n4 = found.counts
    omega, temp_c, output = intent.omega, corner.temp, found.output
    factor = sizing.corner_factor(intent, corner)
    parts = sizing.upstream_parts(intent, table, corner, factor, density.ratio, found.densities[0], n1, n2,
                                  found.network, views["design"], found.rb1, sizing.cap_factor(limits, corner))
    stage_2, _, _ = sizing.stage_2_parts(table, corner, factor, density.ratio, found.densities[1], n3, n4)
    parts += [sizing.spiral_shunt(output.ld1.model, 24e9, temp_c), sizing.capacitor(omega, output.cc, temp_c),
              *stage_2]
    back = 1 / sizing.output_impedance(noise.cascade(*parts)[0], 50.0)
    # the M4 drain with LD2 and the series COUT into 50 ohm sees twice its own loss, and no reactance
    load = 1 / (sizing.CMIM_SERIES_OHM + 1 / (1j * omega * output.cout) + 50)
    total = back + output.ld2.model.admittance(24e9, temp_c)[0, 0, 0] + load
    # the spiral's d sits on the drawing grid, so the resonance holds to its 0.2 %
    assert abs(total.imag) < 0.005 * back.imag
    assert abs(1 / total.real - output.parallel_ohm / 2) < 0.01 * output.parallel_ohm


def test_the_stack_against_the_sweep_of_m1():
    table = operating.load(SIZING_TABLE)
    stack = [item for item in table.stack if item.corner == "tt" and item.m2_ratio == 1.0]
    item = stack[len(stack) // 2]
    # M1 alone at the stack's middle-node voltage and current needs the stack's gate voltage
    point = table.point("tt", item.vds1, item.density)
    assert abs(point.vgs - item.vgs) < 0.005


@pytest.mark.parametrize("temp_c, raw, referred", [(27.0, 3.0, 3.0752), (125.0, 3.0, 3.7409)])
def test_ngspice_nfmin_referred_to_290_k(temp_c, raw, referred):
    # 3 dB is F = 1.99526, and F - 1 = 0.99526 times 300.15 / 290 or 398.15 / 290 gives 2.03007 or 2.36643
    assert abs(sizing.referred_db(raw, temp_c) - referred) < 1e-3


class Ranges:
    def __init__(self, ranges):
        self.ranges = ranges

    def density_range(self, name):
        return self.ranges[name]


@pytest.mark.parametrize("order", [1, -1])
def test_the_density_grid_spans_what_every_corner_swept_in_both_orders(order):
    corners = [Corner("tt"), Corner("ss_hot")][::order]
    table = Ranges({"tt": (0.1e-3, 1.0e-3), "ss_hot": (0.2e-3, 2.0e-3)})
    grid = sizing.density_grid(table, corners, {"tt": 1.0, "ss_hot": 1.0}, count=5)
    assert grid[0] == pytest.approx(0.2e-3) and grid[-1] == pytest.approx(1.0e-3)


def test_the_density_grid_fails_where_the_corners_do_not_overlap():
    table = Ranges({"tt": (0.1e-3, 0.2e-3), "ss_hot": (0.3e-3, 2.0e-3)})
    with pytest.raises(SizingError, match="do not overlap"):
        sizing.density_grid(table, [Corner("tt"), Corner("ss_hot")], {"tt": 1.0, "ss_hot": 1.0})
