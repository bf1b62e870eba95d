import math

import numpy as np
import pytest

from plumbguard import noise
from plumbguard.noise import NoiseError, Parameters
from plumbguard.spice import SpiceError

FREQUENCY = 24e9
OMEGA = 2 * math.pi * FREQUENCY
RUN_ROOT = "build/noise"
TOLERANCE = 0.001
AGREEMENT = 1e-9

# series R + jX followed by a shunt G, all at 290 K
R, X, G = 10.0, 30.0, 1 / 200
SECOND_SHUNT_OHM = 300.0
FEEDBACK = complex(5.0, 20.0)


def hand_parameters():
    """Ru = R, Gu = G and Zcor = R + jX of the series-shunt network, by hand."""
    ropt = math.sqrt(R / G + R ** 2)
    return Parameters(1 + 2 * G * (R + ropt), R + abs(complex(R, X)) ** 2 * G, 1 / complex(ropt, -X))


def network():
    return noise.cascade(noise.series_element(complex(R, X), noise.T0), noise.shunt_element(G, noise.T0))


def body(suffix="", output="out", ground="0"):
    return (f"r_series{suffix} in mid{suffix} {R!r}\n"
            f"l_series{suffix} mid{suffix} {output} {X / OMEGA!r}\n"
            f"r_shunt{suffix} {output} {ground} {1 / G!r}\n")


def measure(text, impedances, temp_c=16.85, output="out"):
    return noise.measure(text, "in", output, impedances, FREQUENCY, RUN_ROOT, temp_c=temp_c)


def relative(value, reference):
    return abs(value - reference) / abs(reference)


def assert_close(parameters, reference, tolerance):
    assert relative(parameters.fmin - 1, reference.fmin - 1) < tolerance
    assert relative(parameters.rn, reference.rn) < tolerance
    assert relative(parameters.yopt, reference.yopt) < tolerance


# hand values and the algebra

def test_hand_values_are_in_range():
    hand = hand_parameters()
    assert 1.0 < hand.fmin_db < 3.0
    assert hand.zopt.real == pytest.approx(45.83, abs=0.01)
    assert hand.zopt.imag == pytest.approx(-X)
    assert hand.rn == pytest.approx(15.0)


def test_algebra_gives_the_hand_values():
    assert_close(noise.parameters_from_chain(network()[1]), hand_parameters(), AGREEMENT)


def test_chain_correlation_round_trip():
    hand = hand_parameters()
    again = noise.parameters_from_chain(noise.chain_correlation(hand))
    assert_close(again, hand, AGREEMENT)
    impedances = np.array([50, 20 + 40j, 90 - 10j])
    assert np.allclose(noise.factor_from_chain(noise.chain_correlation(hand), impedances),
                       hand.factor(1 / impedances), rtol=AGREEMENT)


def test_passive_admittance_agrees_with_the_cascade():
    a, correlation = network()
    y, _ = noise.convert(a, correlation, "chain", "y")
    _, chain = noise.convert(y, noise.passive(y, "y", noise.T0), "y", "chain")
    assert np.allclose(chain, correlation, rtol=AGREEMENT, atol=0)


@pytest.mark.parametrize("temperature_k", [-1.0, float("nan"), float("inf")])
def test_passive_fails_a_temperature_below_zero_or_not_finite(temperature_k):
    with pytest.raises(NoiseError, match="temperature must be finite"):
        noise.passive(np.eye(2), "y", temperature_k)


def test_passive_at_zero_kelvin_is_silent():
    assert not noise.passive(np.eye(2), "y", 0.0).any()


def test_conversions_round_trip():
    a, correlation = network()
    z, z_correlation = noise.convert(a, correlation, "chain", "z")
    y, y_correlation = noise.convert(z, z_correlation, "z", "y")
    assert np.allclose(y, np.linalg.inv(z))
    back, back_correlation = noise.convert(y, y_correlation, "y", "chain")
    assert np.allclose(back, a)
    assert np.allclose(back_correlation, correlation, rtol=AGREEMENT, atol=0)


def test_shunt_alone_has_no_finite_yopt():
    with pytest.raises(NoiseError, match="no input noise voltage"):
        noise.parameters_from_chain(noise.shunt_element(G, noise.T0)[1])


def test_unknown_form_fails():
    a, correlation = network()
    with pytest.raises(NoiseError, match="unknown two-port form 'h'"):
        noise.convert(a, correlation, "chain", "h")


def test_series_element_has_no_y_matrix():
    with pytest.raises(NoiseError, match="A12 is zero"):
        noise.convert(*noise.shunt_element(G, noise.T0), "chain", "y")


# measurement and fit against the hand values

def test_noiseless_two_port_reads_one_at_two_temperatures():
    """The source resistor must sit at 290 K whatever the circuit temperature."""
    for temp_c in (27.0, 80.0):
        factors = measure("r_wire in out 1 noisy=0\n", [50, 20 + 30j, 70 - 40j], temp_c=temp_c)
        assert np.allclose(factors, 1.0, atol=1e-5)


def test_fit_recovers_the_hand_values():
    hand = hand_parameters()
    zopt = hand.zopt
    impedances = [zopt, complex(25, zopt.imag), complex(80, zopt.imag), complex(zopt.real, 0),
                  complex(zopt.real, -60), 30 + 15j, 70 - 55j]
    factors = measure(body(), impedances)
    assert np.allclose(factors, hand.factor(1 / np.array(impedances)), rtol=1e-5)

    fitted = noise.fit(1 / np.array(impedances), factors)
    assert_close(fitted, hand, TOLERANCE)
    assert_close(fitted, noise.parameters_from_chain(network()[1]), TOLERANCE)


def test_cascade_agrees_with_ngspice():
    second = complex(1 / SECOND_SHUNT_OHM, OMEGA * 100e-15)
    _, correlation = noise.cascade(network(), noise.shunt_element(second, noise.T0),
                                   noise.series_element(20.0, noise.T0))
    text = body(output="mid2") + f"r_second mid2 0 {SECOND_SHUNT_OHM!r}\nc_second mid2 0 100f\nr_tail mid2 out 20\n"
    assert relative(measure(text, [50.0])[0], noise.factor_from_chain(correlation, 50.0)) < 1e-4


def test_series_feedback_agrees_with_ngspice():
    z, z_correlation = noise.convert(*network(), "chain", "z")
    feedback = noise.feedback_element(FEEDBACK, noise.T0)
    _, correlation = noise.convert(*noise.series((z, z_correlation), feedback), "z", "chain")
    text = body(ground="common") + \
        f"r_feedback common tap {FEEDBACK.real!r}\nl_feedback tap 0 {FEEDBACK.imag / OMEGA!r}\n"
    assert relative(measure(text, [50.0])[0], noise.factor_from_chain(correlation, 50.0)) < 1e-4


def test_scaled_agrees_with_two_copies():
    hand = hand_parameters()
    y, y_correlation = noise.convert(*network(), "chain", "y")
    _, chain = noise.convert(*noise.parallel((y, y_correlation), (y, y_correlation)), "y", "chain")
    assert_close(noise.parameters_from_chain(chain), hand.scaled(2), AGREEMENT)

    zs = 25 - 10j
    measured = measure(body("_a") + body("_b"), [zs])[0]
    assert relative(measured, hand.scaled(2).factor(1 / zs)) < 1e-4


# Parameters

def test_factor_is_fmin_at_yopt():
    hand = hand_parameters()
    assert hand.factor(hand.yopt) == pytest.approx(hand.fmin)
    assert hand.figure_db(hand.yopt) == pytest.approx(hand.fmin_db)


@pytest.mark.parametrize("fields, message", [
    ((0.999, 10.0, 0.02), "below 1"),
    ((1.5, -0.1, 0.02), "negative"),
    ((1.5, 10.0, -0.001 + 0.01j), "Gopt"),
    ((math.nan, 10.0, 0.02), "fmin must be"),
    ((1.5, 10.0, complex(math.inf, 0)), "yopt must be"),
])
def test_unphysical_parameters_fail(fields, message):
    with pytest.raises(NoiseError, match=message):
        Parameters(*fields)


@pytest.mark.parametrize("count", [0, 1.5, True])
def test_scaled_needs_a_whole_count(count):
    with pytest.raises(NoiseError, match="count"):
        hand_parameters().scaled(count)


def test_factor_needs_a_positive_conductance():
    with pytest.raises(NoiseError, match="conductance above zero"):
        hand_parameters().factor(-0.01 + 0.01j)


def test_factor_from_input_noise():
    noise_v = math.sqrt(4 * noise.K_BOLTZMANN * noise.T0 * 50)
    assert noise.factor_from_input_noise(noise_v, 50.0) == pytest.approx(1.0)
    assert noise.factor_from_input_noise(2 * noise_v, 50.0) == pytest.approx(4.0)
    for bad in (math.nan, -1e-9, "1e-9"):
        with pytest.raises(NoiseError, match="input noise"):
            noise.factor_from_input_noise(bad, 50.0)
    with pytest.raises(NoiseError, match="source resistance"):
        noise.factor_from_input_noise(noise_v, 0.0)


# fit limits

SPREAD = np.array([0.02 + 0.01j, 0.02 - 0.01j, 0.04 + 0.02j, 0.01 - 0.005j, 0.03 + 0j])


def lane(admittances, a, b, c, d):
    gs, bs = admittances.real, admittances.imag
    return a + b * gs + (c + b * bs ** 2 + d * bs) / gs


def test_fit_of_exact_factors():
    hand = hand_parameters()
    assert_close(noise.fit(SPREAD, hand.factor(SPREAD)), hand, AGREEMENT)


def test_fit_of_three_points_fails():
    with pytest.raises(NoiseError, match="at least 4"):
        noise.fit(SPREAD[:3], hand_parameters().factor(SPREAD[:3]))


@pytest.mark.parametrize("admittances", [
    [0.02 + 0.01j, 0.02 + 0.01j, 0.03 + 0.01j, 0.03 + 0.01j],
    [0.01 + 0.01j, 0.02 + 0.01j, 0.03 + 0.01j, 0.04 + 0.01j],
], ids=["two_pairs", "one_susceptance"])
def test_singular_set_fails(admittances):
    admittances = np.array(admittances)
    with pytest.raises(NoiseError, match="singular"):
        noise.fit(admittances, hand_parameters().factor(admittances))


@pytest.mark.parametrize("margin, fails", [(0.999, True), (1.001, False)])
def test_condition_bound(monkeypatch, margin, fails):
    monkeypatch.setattr(noise, "MAX_CONDITION", noise.condition(SPREAD) * margin)
    factors = hand_parameters().factor(SPREAD)
    if fails:
        with pytest.raises(NoiseError, match="ill-conditioned"):
            noise.fit(SPREAD, factors)
    else:
        noise.fit(SPREAD, factors)


def test_fit_fails_on_a_non_finite_factor():
    factors = hand_parameters().factor(SPREAD)
    factors[2] = math.nan
    with pytest.raises(NoiseError, match="not finite"):
        noise.fit(SPREAD, factors)


def test_fit_fails_just_below_one():
    factors = hand_parameters().factor(SPREAD)
    factors[1] = 0.9999
    with pytest.raises(NoiseError, match="below 1"):
        noise.fit(SPREAD, factors)


@pytest.mark.parametrize("conductance", [-0.01, 0.0])
def test_fit_fails_on_a_conductance_from_zero_down(conductance):
    admittances = SPREAD.copy()
    admittances[0] = complex(conductance, 0.01)
    with pytest.raises(NoiseError, match="Gs must be above zero"):
        noise.fit(admittances, np.full(admittances.size, 2.0))


def test_fit_fails_on_unequal_lengths():
    with pytest.raises(NoiseError, match="5 source admittances but 4"):
        noise.fit(SPREAD, [2.0] * 4)


@pytest.mark.parametrize("coefficients, message", [
    ((3.0, -5.0, 0.01, 0.0), "Rn = -5"),
    ((1.2, 10.0, 0.001, 0.5), "Gopt is not real"),
], ids=["negative_rn", "imaginary_gopt"])
def test_unphysical_fit_fails(coefficients, message):
    factors = lane(SPREAD, *coefficients)
    assert np.all(factors >= 1)
    with pytest.raises(NoiseError, match=message):
        noise.fit(SPREAD, factors)


def test_fit_below_one_at_the_optimum_fails():
    far = np.array([0.2 + 0j, 0.25 + 0.05j, 0.15 - 0.05j, 0.3 + 0.1j, 0.2 - 0.1j])
    factors = lane(far, 0.2, 10.0, 0.01, 0.0)
    assert np.all(factors >= 1)
    with pytest.raises(NoiseError, match="Fmin = 0.83"):
        noise.fit(far, factors)


# measurement failures

@pytest.mark.parametrize("printed, message", [
    (["inoise_0 = 9.1e-10", "inoise_1 = n/a"], "not a real number"),
    (["inoise_0 = 9.1e-10"], "no 'inoise_1 = ...' line"),
], ids=["garbled", "missing"])
def test_measure_fails_on_bad_output(tmp_path, fake_ngspice, printed, message):
    fake_ngspice(printed)
    with pytest.raises(SpiceError, match=message):
        noise.measure(body(), "in", "out", [50, 30 - 20j], FREQUENCY, tmp_path / "runs")


def test_measure_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        noise.measure(body(), "in", "out", [50], FREQUENCY, tmp_path / "runs")


@pytest.mark.parametrize("arguments, message", [
    (dict(impedances=[0 + 10j]), "resistance above zero"),
    (dict(impedances=[]), "no source impedances"),
    (dict(output_node="0"), "other than ground"),
    (dict(output_node="in"), "same node"),
    (dict(body="r_x in bench_source 5\n"), "bench_source"),
    (dict(frequency_hz=-1.0), "frequency"),
    (dict(frequency_hz=0.0), "frequency"),
    (dict(load_ohm=0.0), "load"),
    (dict(load_ohm=float("nan")), "load"),
    (dict(temp_c=float("nan")), "temp_c"),
    (dict(temp_c=True), "temp_c"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
])
def test_measure_refuses_bad_input(tmp_path, arguments, message):
    call = dict(body=body(), input_node="in", output_node="out", impedances=[50], frequency_hz=FREQUENCY,
                run_root=tmp_path)
    call.update(arguments)
    with pytest.raises((NoiseError, SpiceError), match=message):
        noise.measure(**call)
