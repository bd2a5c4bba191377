# ---------------------------------------------------------------------------
# test_current.py  current bench deck, retries and figures
# ---------------------------------------------------------------------------

import pytest

from milbridge import current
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

GOOD = """Circuit: current
i_pd_na = 158.5
i_active_ua = 9.2357
exc_pd_mv = 0.082
vout_pd_mv = -0.0055
floating_nodes = 0
Total analysis time (seconds) = 1100
"""

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 0.000291, timestep = 1.25e-20\n"


def test_deck_takes_signoff_cells():
    deck = current.command_deck(DECK, "/run/header.spice", "/run/cells.spice", "/project", "/pdk")
    lines = deck.splitlines()
    assert lines[:3] == ["title of the deck", ".include /run/header.spice", ".include /run/cells.spice"]
    for cell in current.CELLS:
        assert f"spice/{cell}.spice" not in deck
    assert ".include /project/spice/inamp.spice" in lines
    assert ".include /pdk/cells.spice" in lines
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck


def test_deck_setting_replaces_one_line():
    deck = current.command_deck(DECK, "h", "n", "/p", "/k", current.SETTINGS[1][1])
    assert ".option trtol=7" in deck and ".option trtol=1" not in deck


def test_deck_setting_must_be_there():
    with pytest.raises(CurrentError):
        current.command_deck(DECK.replace(".option trtol=1\n", ""), "h", "n", "/p", "/k",
                             current.SETTINGS[1][1])


def test_deck_needs_title():
    with pytest.raises(CurrentError):
        current.command_deck(".include x\n" + DECK, "h", "n", "/p", "/k")


def test_figures_known_answer():
    values = current.read_figures(GOOD)
    assert values["i_pd_na"] == pytest.approx(158.5)
    assert values["vout_pd_mv"] == pytest.approx(-0.0055)
    assert values["i_active_ua"] == pytest.approx(9.2357)


@pytest.mark.parametrize("text", [
    GOOD.replace("i_active_ua = 9.2357", "i_active_ua = 9.2.357"),
    GOOD.replace("floating_nodes = 0\n", ""),
    GOOD + "i_pd_na = 3.8\n",
    GOOD + "error: READY did not rise at the fifth CLK edge after PD fell\n",
    "",
])
def test_figures_garbled_or_missing_fail(text):
    with pytest.raises(CurrentError):
        current.read_figures(text)


def run_with(outputs):
    runs = []

    def simulate(label, deck):
        runs.append((label, deck))
        return outputs[len(runs) - 1]

    label, values = current.measure(simulate, lambda setting: str(setting))
    return label, values, runs


def test_stop_then_second_setting():
    label, values, runs = run_with([STOPPED, GOOD])
    assert label == "trtol 7" and len(runs) == 2
    assert values["i_pd_na"] == pytest.approx(158.5)


def test_first_setting_kept_when_it_runs():
    other = GOOD.replace("158.5", "0.42")
    label, values, runs = run_with([other, GOOD])
    assert label == "trtol 1" and len(runs) == 1
    assert values["i_pd_na"] == pytest.approx(0.42)


def test_every_run_stopped_fails():
    with pytest.raises(CurrentError):
        run_with([STOPPED, STOPPED])


def test_error_is_not_retried():
    bad = GOOD + "error: READY did not rise at the fifth CLK edge after PD fell\n"
    with pytest.raises(CurrentError):
        run_with([bad, GOOD])


def test_bench_needs_signoff():
    with pytest.raises(CurrentError):
        current.Bench(environ={})
