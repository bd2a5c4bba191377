# ---------------------------------------------------------------------------
# test_runner.py  command bench decks and signoff's environment
# ---------------------------------------------------------------------------
import pytest

from milbridge import runner

DECK = """title of the deck
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/inamp.spice
.include $PDK_ROOT/cells.spice
x1 a b opamp
"""

ENVIRONMENT = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
               "SIGNOFF_DIR": "/run", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "-20",
               "PDK_ROOT": "/pdk"}


def test_deck_takes_signoff_cells_and_keeps_the_others():
    deck = runner.command_deck(DECK, "/run/header.spice", "/run/cells.spice",
                               {"bias", "opamp"}, "/project", "/pdk")
    lines = deck.splitlines()
    assert lines[:3] == ["title of the deck", ".include /run/header.spice",
                         ".include /run/cells.spice"]
    assert "bias.spice" not in deck and "opamp.spice" not in deck
    assert ".include /project/spice/inamp.spice" in lines
    assert ".include /pdk/cells.spice" in lines
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck


def test_deck_keeps_a_cell_that_signoff_does_not_give():
    deck = runner.command_deck(DECK, "h", "n", {"opamp"}, "/project", "/pdk")
    assert ".include /project/spice/bias.spice" in deck.splitlines()


def test_deck_needs_a_title():
    with pytest.raises(runner.RunError):
        runner.command_deck(".include x\n" + DECK, "h", "n", set(), "/p", "/k")


def test_run_reads_signoff_environment():
    run = runner.Run(environ=ENVIRONMENT)
    assert run.vdd == pytest.approx(1.14)
    assert run.temp == pytest.approx(-20)
    assert str(run.folder) == "/run"


@pytest.mark.parametrize("missing", sorted(ENVIRONMENT))
def test_run_outside_signoff_fails(missing):
    environ = {key: value for key, value in ENVIRONMENT.items() if key != missing}
    with pytest.raises(runner.RunError):
        runner.Run(environ=environ)
