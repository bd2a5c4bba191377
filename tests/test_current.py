# ---------------------------------------------------------------------------
# test_current.py  current bench decks, edges, states and figures
# ---------------------------------------------------------------------------

import pytest

from milbridge import current, nodes, runner
from milbridge.current import CurrentError

DECK = """title of the deck
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/exc_switch.spice
.include $ROOT/spice/inamp.spice
.include $PDK_ROOT/cells.spice
.option trtol=1
.end
"""

PD = """Circuit: current
i_pd_na = 158.5
i_pd_seq_na = 95.2
i_pd_bias_na = 7.0
i_pd_exc_na = 9.1
i_pd_amp_na = 47.2
i_pd_opamp_na = 13.1
exc_pd_mv = 0.082
vout_pd_mv = -0.0055
Total analysis time (seconds) = 80
"""

SEQUENCER = """\
.param tclk     = {1/32768}
.param tclk0    = 2u
.param tpd_fall = {tclk0 + 2*tclk + 100n}
"""

PERIOD = 1 / 32768


# ---------------------------------------------------------------- decks

def test_every_deck_exists():
    for deck in current.DECKS.values():
        assert deck.is_file()


# ---------------------------------------------------------------- figures

def test_figures_known_answer():
    values = current.read_figures(PD, current.FIGURES["pd"])
    assert values["i_pd_na"] == pytest.approx(158.5)
    assert values["vout_pd_mv"] == pytest.approx(-0.0055)
    assert values["i_pd_seq_na"] == pytest.approx(95.2)


@pytest.mark.parametrize("text", [
    PD.replace("i_pd_na = 158.5", "i_pd_na = 15.8.5"),
    PD.replace("exc_pd_mv = 0.082\n", ""),
    PD + "i_pd_na = 3.8\n",
    PD + "doAnalyses: TRAN:  Timestep too small; time = 0.000291, timestep = 1.25e-20\n",
    PD + " meas tran iseq_pd avg vseq#branch from=1e-06 to=6e-05 failed!\n",
    PD + "Error: measure  t_ready  when(WHEN) : out of interval\n",
    "",
])
def test_figures_garbled_missing_or_failed(text):
    with pytest.raises(CurrentError):
        current.read_figures(text, current.FIGURES["pd"])


# ---------------------------------------------------------------- sequencer edges

def test_clock_timing_from_deck():
    period, phase = current.clock_timing(SEQUENCER)
    assert period == pytest.approx(PERIOD)
    assert phase == pytest.approx(100e-9)


def test_clock_timing_missing_fails():
    with pytest.raises(CurrentError):
        current.clock_timing(SEQUENCER.replace("tpd_fall", "tpd_late"))


def edges(amp_en, ready):
    return {"t_amp_en_us": amp_en * 1e6, "t_ready_us": ready * 1e6}


def test_edges_on_time():
    errors = current.edge_errors(edges(2 * PERIOD - 100e-9 + 40e-9, 5 * PERIOD - 100e-9),
                                 PERIOD, 100e-9)
    assert errors["t_amp_en_us"] == pytest.approx(40e-9 / PERIOD)
    assert errors["t_ready_us"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("amp_en, ready", [
    (3, 5),          # AMP_EN one edge late
    (1, 5),          # AMP_EN one edge early
    (2, 4),          # READY one edge early
    (2, 6),          # READY one edge late
    (2.3, 5),        # AMP_EN 0.3 periods late
    (2, 4.7),        # READY 0.3 periods early
])
def test_edges_off_by_more_than_a_quarter_fail(amp_en, ready):
    with pytest.raises(CurrentError):
        current.edge_errors(edges(amp_en * PERIOD - 100e-9, ready * PERIOD - 100e-9),
                            PERIOD, 100e-9)


def test_edges_within_a_quarter_pass_either_side():
    errors = current.edge_errors(edges(2.2 * PERIOD - 100e-9, 4.8 * PERIOD - 100e-9),
                                 PERIOD, 100e-9)
    assert errors["t_amp_en_us"] == pytest.approx(0.2)
    assert errors["t_ready_us"] == pytest.approx(-0.2)


# ---------------------------------------------------------------- power-down states

def write_deck(folder, kit):
    (kit / "cells.spice").write_text("""\
.subckt kitnor y a b vdd vss
xp1 stack a vdd vdd pfet
xp2 y b stack vdd pfet
xn1 y a vss vss nfet
.ends
""")
    (folder / "macro.spice").write_text(f"""\
.include {kit}/cells.spice
.subckt core vdd vss vref en out
xg hold en inner vdd vss kitnor
rr out vref 1k
xs inner en vss vss nfet
.ends
""")
    deck = folder / "deck.sp"
    deck.write_text("""title
.include macro.spice
xdut vdd 0 vref en out
+ core
.end
""")
    return deck


def voltages(**changes):
    values = {"v(vdd)": 1.2, "v(vref)": 0.6, "v(en)": 0.0, "v(out)": 0.6,
              "v(xdut.hold)": 0.0, "v(xdut.inner)": 0.0, "v(xdut.xg.stack)": 0.0}
    values.update({f"v({key.replace('__', '.')})": value for key, value in changes.items()})
    return values


def test_states_all_at_rails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    deck = write_deck(tmp_path, kit)
    away, checked, cell_away, cell_checked = current.floating_nodes(deck, voltages(), kit)
    assert (away, checked, cell_away, cell_checked) == ([], 5, [], 1)


def test_states_floating_node_counted(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    deck = write_deck(tmp_path, kit)
    away, _, cell_away, _ = current.floating_nodes(
        deck, voltages(xdut__inner=0.178, xdut__xg__stack=0.15), kit)
    assert [node for node, _ in away] == ["xdut.inner"]
    assert [node for node, _ in cell_away] == ["xdut.xg.stack"]


def test_states_port_at_vref_is_held(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    deck = write_deck(tmp_path, kit)
    away, _, _, _ = current.floating_nodes(deck, voltages(out=0.63), kit)
    assert away == []
    away, _, _, _ = current.floating_nodes(deck, voltages(out=0.66), kit)
    assert [node for node, _ in away] == ["out"]


def test_states_missing_node_fails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    deck = write_deck(tmp_path, kit)
    values = voltages()
    del values["v(xdut.inner)"]
    with pytest.raises(nodes.NetlistError):
        current.floating_nodes(deck, values, kit)


def test_states_need_rails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    deck = write_deck(tmp_path, kit)
    values = voltages()
    del values["v(vref)"]
    with pytest.raises(CurrentError):
        current.floating_nodes(deck, values, kit)


def test_every_deck_has_a_title():
    for deck in current.DECKS.values():
        runner.command_deck(deck.read_text(), "h", "n", current.CELLS, "/p", "/k")
