from pathlib import Path

import pytest

from plumbguard import gate
from plumbguard.gate import Candidate, GateError
from plumbguard.operating import Corner

ROOT = Path(__file__).resolve().parent.parent
RUN_ROOT = ROOT / "build" / "gate" / "tests"
TIMEOUT_S = 120
TT = Corner("tt", "tt", 1.2, 27.0)
AGREEMENT = 1e-6

# sg13g2_lv_nmos_psp_rf under rfmode=1 (sg13g2_moslv_parm.lib): RGO 40 ohm, RSHG 3 ohm/sq, NGCON 2,
# RINT 1.3025e-11 ohm m^2, RVPOLY 0; XGW keeps the PSP default of 0.1 um
RGO, RSHG, NGCON, RINT, XGW = 40.0, 3.0, 2, 1.3025e-11, 1e-7


def psp_rg(ng, finger_um, length_um):
    """RG/MULT of PSP 103.6 with LVARO = WVARO = DLSIL = 0, so W_f is the drawn finger and L_f the drawn length."""
    w_f, l_f = finger_um * 1e-6, length_um * 1e-6
    return RGO + RSHG * (w_f / (3 * NGCON) + XGW) / (NGCON * l_f) / ng + RINT / (w_f * l_f * ng)


# drawn gate

def test_drawn_by_hand():
    # 4 fingers of 2 x 0.13 um, 2 contacts per end: 7.0 * 2 / 0.13 = 107.69 ohm of poly a finger
    assert gate.drawn(4, 2.0, 0.13, 1, 2) == pytest.approx((107.6923 / 3 + 15 / 2) / 4, rel=1e-5)
    assert gate.drawn(4, 2.0, 0.13, 2, 2) == pytest.approx((107.6923 / 12 + 15 / 4) / 4, rel=1e-5)


def test_both_ends_quarter_the_distributed_part():
    one = gate.drawn(4, 2.0, 0.13, 1, 2) - gate.CONTACT_OHM / 2 / 4
    both = gate.drawn(4, 2.0, 0.13, 2, 2) - gate.CONTACT_OHM / 4 / 4
    assert one / both == pytest.approx(4.0, rel=1e-12)


def test_drawn_at_125_c():
    sheet = 7.0 * (1 + 3100e-6 * 98 + 0.3e-6 * 98 ** 2)
    assert gate.drawn(1, 2.0, 0.13, 1, 1, 125.0) == pytest.approx(sheet * 2 / 0.13 / 3 + 15, rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((4, 2.0, 0.13, 3, 1), "1 or 2 ends"),
    ((4, 2.0, 0.13, 2, 0), "contacts per end must be at least 1"),
    ((4.5, 2.0, 0.13, 2, 1), "fingers must be a whole number"),
    ((4, -2.0, 0.13, 2, 1), "finger width must be a finite number above zero"),
])
def test_drawn_refuses_bad_input(arguments, message):
    with pytest.raises(GateError, match=message):
        gate.drawn(*arguments)


# model gate

def test_model_rg_against_the_psp_formula():
    found = gate.models([3, 6], 2.0, 0.13, TT, RUN_ROOT, TIMEOUT_S)
    for item, ng in zip(found, (3, 6)):
        assert abs(item.rg - psp_rg(ng, 2.0, 0.13)) / psp_rg(ng, 2.0, 0.13) < AGREEMENT
        assert 6e-15 * ng / 3 < item.cgg < 12e-15 * ng / 3


def test_model_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GateError, match="ngspice is not on PATH"):
        gate.model(3, 2.0, 0.13, TT, tmp_path / "runs", TIMEOUT_S)


# split

def test_splits_of_24_fingers():
    assert gate.splits(24) == [(1, 24), (2, 12), (3, 8), (4, 6), (6, 4), (8, 3)]


@pytest.mark.parametrize("fingers, message", [
    (2, "no split into equal instances of ng >= 3"),
    (5.5, "finger count must be a whole number"),
    (0, "finger count must be at least 1"),
])
def test_split_refused(fingers, message):
    with pytest.raises(GateError, match=message):
        gate.splits(fingers)


def test_choice_is_the_nearest_in_either_order():
    near = Candidate(8, 3, 58.4, 7.3, 66e-15)
    far = Candidate(6, 4, 53.8, 9.0, 65e-15)
    assert gate.choose([near, far], 1.0) == near
    assert gate.choose([far, near], 1.0) == near
    assert gate.choose([near, far], 20.0) == far
    assert gate.choose([far, near], 20.0) == far


def test_tie_goes_to_fewer_instances():
    fewer = Candidate(2, 6, 10.0, 5.0, 1e-15)
    more = Candidate(4, 3, 60.0, 15.0, 1e-15)
    assert gate.choose([more, fewer], 10.0) == fewer
    assert gate.choose([fewer, more], 10.0) == fewer


def test_split_of_24_fingers():
    found = gate.split(24, 2.0, 0.13, 2, 1, TT, RUN_ROOT, TIMEOUT_S)
    assert [candidate.ng for candidate in found.candidates] == [24, 12, 8, 6, 4, 3]
    for candidate in found.candidates:
        assert candidate.model_ohm == pytest.approx(psp_rg(candidate.ng, 2.0, 0.13) / candidate.instances,
                                                    rel=AGREEMENT)
    assert (found.choice.instances, found.choice.ng) == (8, 3)
    assert found.drawn_ohm == pytest.approx(gate.drawn(24, 2.0, 0.13, 2, 1), rel=1e-12)
    assert found.runs == 1
