import netlist
import pytest

from plumbguard import clamp_study, spice, tlp

TIMEOUT_S = 60
INSTANCE = "xdut RFIN VSS RFOUT VDD VSS lna_a"
MODES = ("ps", "pd", "ns", "nd")
PULSE_A = 1.33

# stand-ins for lna_a: M1's gate follows half the pad over VSS and its drain a quarter of the pad over VDD,
# so each mode's figures are known by hand
STAND_IN = """.subckt lna_a RFIN EN RFOUT VDD VSS
{body}egate gate1 source1 RFIN VSS 0.5
rsource source1 VSS 1meg
edrain gate1 drain1 RFIN VDD 0.25
.ends
"""

# diodes of 50 mV at 1.33 A, and a supply clamp of 1 ohm
DIODE = ".model dstand d is=1e-12 n=0.05\n"
DIODE_V = 0.05 * 0.025852 * 27.9


def resistors(top, bottom):
    return f"rtop RFIN VDD {top}\nrbottom RFIN VSS {bottom}\n"


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return netlist.testbenches(tmp_path_factory, "lna_a", ("tlp",), TIMEOUT_S)


def text(decks):
    text = (decks / "tlp.spice").read_text()
    assert INSTANCE in text
    assert "{vdd}" not in text
    return text.split("* expanding")[0]


def run(decks, tmp_path, body, wanted, edit=None):
    deck = text(decks)
    if edit:
        assert edit[0] in deck
        deck = deck.replace(*edit)
    deck = deck.replace(".end\n", "") + STAND_IN.format(body=body) + ".end\n"
    return spice.run(deck, tmp_path, TIMEOUT_S, wanted, name="tlp")


def figures(mode):
    return [f"pad_{mode}_v", f"m1_vgs_{mode}_v", f"m1_vgd_{mode}_v"]


# the four modes

@pytest.mark.parametrize("top, bottom", [(3.0, 2.0), (2.0, 3.0)])
def test_resistors_read_the_pad_over_the_return(decks, tmp_path, top, bottom):
    # the floating rail carries nothing, so PS and NS read the bottom resistor and PD and ND the top one
    found = run(decks, tmp_path, resistors(top, bottom), [name for mode in MODES for name in figures(mode)])
    for mode, ohms in (("ps", bottom), ("pd", top), ("ns", bottom), ("nd", top)):
        assert found[f"pad_{mode}_v"] == pytest.approx(PULSE_A * ohms, rel=1e-4)
    for mode in ("ps", "ns"):
        assert found[f"m1_vgs_{mode}_v"] == pytest.approx(0.5 * PULSE_A * bottom, rel=1e-4)
        assert found[f"m1_vgd_{mode}_v"] < 1e-3
    for mode in ("pd", "nd"):
        assert found[f"m1_vgd_{mode}_v"] == pytest.approx(0.25 * PULSE_A * top, rel=1e-4)
        assert found[f"m1_vgs_{mode}_v"] < 1e-3


def test_just_past_4_v(decks, tmp_path):
    # 1.33 A into 3 ohm is 3.99 V, into 3.01 ohm 4.003 V
    found = run(decks, tmp_path, resistors(3.01, 3.0), ["pad_ps_v", "pad_pd_v"])
    assert found["pad_ps_v"] == pytest.approx(3.99, rel=1e-4) and found["pad_ps_v"] <= 4
    assert found["pad_pd_v"] == pytest.approx(4.0033, rel=1e-4) and found["pad_pd_v"] > 4


def test_upper_diode_holds_the_positive_modes(decks, tmp_path):
    # a diode from RFIN to VDD and a 1 ohm clamp: PS crosses both, PD the diode alone, and the negative modes
    # find only 1 kohm to VSS
    body = DIODE + "dtop RFIN VDD dstand\nrclamp VDD VSS 1\nrleak RFIN VSS 1k\n"
    found = run(decks, tmp_path, body, [f"pad_{mode}_v" for mode in MODES])
    assert found["pad_ps_v"] == pytest.approx(PULSE_A + DIODE_V, abs=0.02)
    assert found["pad_pd_v"] == pytest.approx(DIODE_V, abs=0.02)
    assert found["pad_ns_v"] == pytest.approx(1000 * PULSE_A, rel=1e-3)
    assert found["pad_nd_v"] == pytest.approx(1001 * PULSE_A, rel=1e-3)


def test_lower_diode_holds_the_negative_modes(decks, tmp_path):
    body = DIODE + "dbottom VSS RFIN dstand\nrclamp VDD VSS 1\nrleak RFIN VDD 1k\n"
    found = run(decks, tmp_path, body, [f"pad_{mode}_v" for mode in MODES])
    assert found["pad_ns_v"] == pytest.approx(DIODE_V, abs=0.02)
    assert found["pad_nd_v"] == pytest.approx(PULSE_A + DIODE_V, abs=0.02)
    assert found["pad_ps_v"] == pytest.approx(1001 * PULSE_A, rel=1e-3)
    assert found["pad_pd_v"] == pytest.approx(1000 * PULSE_A, rel=1e-3)


def test_floating_rail_carries_no_pulse(decks, tmp_path):
    # with 100 kohm from RFIN to either rail, the hold of the floating rail takes 1e-4 of the pulse; a hold of
    # 100 Mohm or less would take 1e-3
    found = run(decks, tmp_path, resistors(1e5, 1e5), ["pad_ps_v", "pad_nd_v"])
    assert found["pad_ps_v"] == pytest.approx(PULSE_A * 1e5, rel=2e-4)
    assert found["pad_nd_v"] == pytest.approx(PULSE_A * 1e5, rel=2e-4)


def test_missing_node_prints_no_figure(decks, tmp_path):
    body = resistors(3, 3)
    deck = text(decks).replace(".end\n", "") + f".subckt lna_a RFIN EN RFOUT VDD VSS\n{body}.ends\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, TIMEOUT_S, figures("ps"), name="tlp")


def test_singular_circuit_fails(decks, tmp_path):
    # RFIN fed by two current sources and nothing else cannot be solved
    with pytest.raises(spice.SpiceError):
        run(decks, tmp_path, "ihold RFIN VDD 1\n", ["pad_ps_v"])


def test_run_that_does_not_finish_fails(decks, tmp_path):
    deck = text(decks).replace(".end\n", "") + STAND_IN.format(body=resistors(3, 3)) + ".end\n"
    with pytest.raises(spice.SpiceError, match="ran longer"):
        spice.run(deck.replace("tran 0.1n 120n", "tran 1f 120n"), tmp_path, 1, ["pad_ps_v"], name="tlp")


# the clamp-limited level

def search(decks, tmp_path, body, mode, runs=8):
    bench = tmp_path / "tlp.spice"
    bench.write_text((decks / "tlp.spice").read_text())
    deck_text, full_a = tlp.bench_text(bench)
    assert full_a == PULSE_A
    runner = tlp.Runner(tmp_path / "runs", TIMEOUT_S, "ihp-sg13g2")
    stand_in = STAND_IN.format(body=body)

    def peak_of(current_a):
        deck = tlp.deck(deck_text, "* stand-in", stand_in, current_a, mode)
        return runner.run(deck, (f"pad_{mode}_v",), f"{current_a:.4f}")[f"pad_{mode}_v"]

    return tlp.level(peak_of, 4.0, full_a, runs, mode, "tt"), runner.runs


@pytest.mark.parametrize("mode, body, ohms", [("ps", resistors(1e6, 30.0), 30.0), ("nd", resistors(20.0, 1e6), 20.0)])
def test_level_of_a_resistor(decks, tmp_path, mode, body, ohms):
    # 4 V over 30 ohm is 133.3 mA, and over 20 ohm 200 mA
    found, runs = search(decks, tmp_path, body, mode)
    exact_a = 4.0 / ohms
    assert exact_a - PULSE_A / 2 ** 8 < found.current_a <= exact_a
    assert found.hbm_v == pytest.approx(found.current_a * 1500)
    assert runs == 10
    assert all(peak <= 4.0 for current, peak in found.tried if current <= found.current_a)


def test_level_below_the_least_pulse_says_so(decks, tmp_path):
    # 4 V over 1 kohm is 4 mA, below the least pulse of 1.33 A / 256 = 5.2 mA
    found, runs = search(decks, tmp_path, resistors(1e6, 1000.0), "ps")
    assert found.current_a is None and found.hbm_v is None
    assert runs == 1
    assert "below" in found.text() and "5.20 mA" in found.text()
    assert found.tried[0][1] == pytest.approx(1000 * PULSE_A / 256, rel=1e-3)


def test_level_of_the_whole_pulse():
    found = tlp.level(lambda current: 2.0 * current, 4.0, 1.33, 8, "ps", "tt")
    assert found.current_a == 1.33


def test_level_reuses_the_clamp_studys_halving():
    peak_of = lambda current: 8.0 * current
    found = tlp.level(peak_of, 4.0, 1.0, 8, "nd", "tt")
    expected, _ = clamp_study.most_current(peak_of, 4.0, 1.0, 8.0, 8)
    assert found.current_a == expected == 0.5


def test_deck_needs_its_switches(tmp_path):
    bench = tmp_path / "tlp.spice"
    bench.write_text("title\n.param pulse_a=1.33\nlet run_ps = 1\nlet run_pd = 1\nlet run_ns = 1\n.end\n")
    with pytest.raises(tlp.TlpError, match="mode nd"):
        tlp.bench_text(bench)


@pytest.mark.parametrize("line", ["", ".param pulse_a=many\n", ".param pulse_a=0\n",
                                  ".param pulse_a=1.33\n.param pulse_a=1.33\n"])
def test_deck_needs_one_pulse_current(tmp_path, line):
    bench = tmp_path / "tlp.spice"
    switches = "".join(f"let run_{mode} = 1\n" for mode in MODES)
    bench.write_text(f"title\n{line}{switches}.end\n")
    with pytest.raises(tlp.TlpError):
        tlp.bench_text(bench)


def test_deck_of_one_mode_switches_off_the_others():
    switches = "".join(f"let run_{mode} = 1\n" for mode in MODES)
    deck = tlp.deck(f".param pulse_a=1.33\n{switches}", "* header", "* cells", 0.25, "nd")
    assert ".param pulse_a=0.25\n" in deck
    assert "let run_nd = 1" in deck
    assert all(f"let run_{mode} = 0" in deck for mode in ("ps", "pd", "ns"))
    with pytest.raises(tlp.TlpError):
        tlp.deck(deck, "", "", 0.25, "sd")


def test_level_only_in_the_clamps_modes(tmp_path):
    with pytest.raises(tlp.TlpError, match="pd"):
        tlp.run(tmp_path / "tlp.spice", tmp_path / "lna_a.spice", tmp_path / "limits.toml", tmp_path / "study.toml",
                tmp_path, 1, TIMEOUT_S, modes=("ps", "pd"))


def test_table_says_below_and_the_estimate():
    below = tlp.Level("nd", "tt", 4.0, 1.33, 1.33 / 256, None, ((1.33 / 256, 10.7),))
    found = tlp.Level("ps", "tt", 4.0, 1.33, 1.33 / 256, 0.39, ((1.33 / 256, 0.1), (0.39, 3.9)))
    text = tlp.table([below, found], "test")
    assert "below 0.0052" in text and "below 0.008" in text
    assert "0.3900" in text and "0.58" in text
