import math
from pathlib import Path

import pytest
import sympy as sp

from plumbguard import equations, sizing, spice
from plumbguard.sizing import SizingError

OMEGA = 2 * math.pi * 24e9
NETWORK = dict(gm=0.04, cgst=100e-15, ls=100e-12, c1=80e-15, ci=1e-12, lg=500e-12)
AGREEMENT = 1e-4
BENCH = Path(__file__).resolve().parent.parent / "benches" / "input_network.spice"


def simulate(values, tmp_path):
    deck = spice.fill(BENCH.read_text(), dict(values, frequency=OMEGA / (2 * math.pi)))
    found = spice.run(deck, tmp_path, 60, ["z_real", "z_imag"])
    return complex(found["z_real"], found["z_imag"])


def test_equation_one_as_printed():
    printed = (equations.gm * equations.ls / equations.cgst
               + sp.I * (equations.omega * equations.ls - 1 / (equations.omega * equations.cgst)))
    assert sp.simplify(equations.ZIN - printed) == 0


def test_lossy_forms_reduce_to_the_ideal_ones():
    ideal = {equations.r_ls: 0, equations.r_lg: 0, equations.r_ci: 0, equations.r_g: 0, equations.g1: 0}
    assert sp.simplify(equations.ZS_LOSSY.subs(ideal) - equations.ZS) == 0


def zs(**changes):
    values = dict(NETWORK, **changes)
    return complex(equations.zs(omega=OMEGA, **values))


def test_impedances_against_an_ideal_network_in_ngspice(tmp_path):
    zin = complex(equations.zin(omega=OMEGA, gm=NETWORK["gm"], cgst=NETWORK["cgst"], ls=NETWORK["ls"]))
    # c1, lg and the reactance of ci made negligible leave Zin at the pad
    bare = simulate(dict(NETWORK, c1=1e-21, ci=1.0, lg=1e-18), tmp_path)
    assert abs(bare - zin) / abs(zin) < AGREEMENT
    whole = simulate(NETWORK, tmp_path)
    assert abs(whole - zs()) / abs(zs()) < AGREEMENT


@pytest.mark.parametrize("name", sorted(NETWORK))
def test_the_agreement_would_see_a_factor_of_two(name):
    for factor in (2.0, 0.5):
        changed = zs(**{name: NETWORK[name] * factor})
        assert abs(changed - zs()) / abs(zs()) > 100 * AGREEMENT


def test_the_agreement_would_see_a_wrong_sign():
    e = equations
    real, inductive, capacitive = e.gm * e.ls / e.cgst, e.omega * e.ls, 1 / (e.omega * e.cgst)
    values = {e.omega: OMEGA, **{getattr(e, name): value for name, value in NETWORK.items()}}
    for wrong in (-real + sp.I * (inductive - capacitive), real + sp.I * (-inductive - capacitive),
                  real + sp.I * (inductive + capacitive)):
        branch = wrong + sp.I * (e.omega * e.lg - 1 / (e.omega * e.ci))
        changed = complex(e.parallel(sp.I * e.omega * e.c1, branch).subs(values))
        assert abs(changed - zs()) / abs(zs()) > 100 * AGREEMENT


def test_first_pass_has_a_root_just_below_the_limit():
    limit = 1 / (2 * OMEGA * 50)
    found = sizing.first_pass(OMEGA, 0.04, 120e-15, limit * 0.999, 1.3e-12)
    assert found.lg is not None and abs(found.c1_limit - limit) / limit < 1e-12
    assert abs(found.zs.imag) < 1e-6


def test_first_pass_has_no_root_just_above_the_limit():
    limit = 1 / (2 * OMEGA * 50)
    found = sizing.first_pass(OMEGA, 0.04, 120e-15, limit * 1.001, 1.3e-12)
    assert found.lg is None and found.zs is None
    assert "no LG cancels Im(Zs)" in found.note


def test_first_pass_takes_the_smaller_root():
    found = sizing.first_pass(OMEGA, 0.04, 120e-15, 50e-15, 1.3e-12)
    assert found.lg < found.lg_large
    assert found.zs.real < found.zs_large.real
    # Re(Zs) = (R^2 + X^2) / R with the smaller reactance: 60 ohm at 50 fF
    assert abs(found.zs.real - 60.35) < 0.05


def test_second_pass_without_losses_gives_the_closed_form():
    c1 = 50e-15
    found = sizing.second_pass(OMEGA, 0.04, 120e-15, c1, 0.0, 1.3e-12, 0.0, 0.0, 1e12, 1e12)
    assert abs(found.zin.real - 50 / (1 + (50 * OMEGA * c1) ** 2)) < 1e-6
    assert abs(found.zs - 50) < 1e-6


def test_second_pass_with_losses_matches_the_port():
    found = sizing.second_pass(OMEGA, 0.04, 120e-15, 132e-15, 0.2e-3, 1.3e-12, 0.055, 6.0, 15, 12)
    assert abs(found.zs - 50) < 1e-6
    assert found.ls > 0 and found.lg > 0


def test_second_pass_fails_when_the_losses_alone_exceed_the_branch():
    with pytest.raises(SizingError, match="no positive LS and LG"):
        sizing.second_pass(OMEGA, 0.04, 120e-15, 132e-15, 0.0, 1.3e-12, 0.055, 40.0, 15, 12)
