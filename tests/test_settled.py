# ---------------------------------------------------------------------------
# test_settled.py  settled starts of the follower and loop benches
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from milbridge import follower, loop, measure, runner

SETTLE = """follower bench
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
vdd vdd 0 {vdd}
x1 vdd 0 inp inn out ib en t4 t3 t2 t1 t0 tail1 opamp
.control
op
.endc
.end
"""


def write_raw(path, names, table):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, "<f8").tobytes())


# ---------------------------------------------------------------- decks

def test_loop_deck_sets_every_node_before_its_control():
    deck = runner.nodeset_deck(SETTLE, {"out1": 0.6, "x1.tail": 0.95},
                               follower.LOOP_CONTROL.format(vdd="1.14"))
    circuit, control = deck.split(".control", 1)
    assert ".nodeset v(out1)=0.6" in circuit
    assert ".nodeset v(x1.tail)=0.95" in circuit
    assert "alter ven_dc dc = 1.14" in control
    assert "ac dec" in control and "op\n" not in control


def test_loop_deck_needs_a_control_block_and_a_state():
    with pytest.raises(runner.RunError):
        runner.nodeset_deck(SETTLE.replace(".control", "* no control"), {"out1": 0.6}, "")
    with pytest.raises(runner.RunError):
        runner.nodeset_deck(SETTLE, {}, "")


# ---------------------------------------------------------------- printed figures

def test_printed_figures_are_read():
    text = "pm1                 =  7.457973e+01\npm_deg = 7.457973e+01\nugf_mhz = 1.2466e+00\n"
    assert runner.read_printed(text, ("pm_deg", "ugf_mhz")) == {"pm_deg": 74.57973,
                                                                  "ugf_mhz": 1.2466}


def test_missing_figure_fails():
    with pytest.raises(runner.RunError):
        runner.read_printed("pm_deg = 74.5\n", ("pm_deg", "ugf_mhz"))


def test_figure_printed_twice_fails():
    with pytest.raises(runner.RunError):
        runner.read_printed("pm_deg = 74.5\npm_deg = 75.0\n", ("pm_deg",))


@pytest.mark.parametrize("error", ["Error: Transient op failed, timestep too small",
                                   "meas ac pm1 failed!",
                                   "Error: The operating point could not be simulated successfully."])
def test_run_with_an_error_fails(error):
    with pytest.raises(runner.RunError):
        runner.read_printed(f"pm_deg = 74.5\n{error}\n", ("pm_deg",))


# ---------------------------------------------------------------- settled state

def test_state_is_the_last_point(tmp_path):
    path = tmp_path / "follower.raw"
    names = ["time", "v(out1)", "v(x1.tail)", "v(n.x1.x4.nsg13_lv_pmos#gp)", "i(vdda)"]
    table = [[0.0, 0.0, 1.14, 0.3, 0.0],
             [250e-6, 0.57, 0.91, 0.4, -3e-6],
             [560e-6, 0.60, 0.93, 0.5, -3.2e-6]]
    write_raw(path, names, table)
    assert runner.settled_state(path) == pytest.approx({"out1": 0.60, "x1.tail": 0.93})


def test_state_of_one_point_fails(tmp_path):
    path = tmp_path / "follower.raw"
    write_raw(path, ["time", "v(out1)"], [[0.0, 0.6]])
    with pytest.raises(runner.RunError):
        runner.settled_state(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        runner.settled_state(tmp_path / "follower.raw")



# ---------------------------------------------------------------- loop decks

def test_loop_control_sets_both_enables_after_every_reset():
    control = loop.ac_control(1.26)
    blocks = control.split("reset\n")[1:]
    assert len(blocks) == 3
    for block in blocks:
        assert block.startswith("alter ven_dc dc = 1.26\nalter vamp_dc dc = 1.26\nac ")


def test_loop_control_prints_every_figure_once():
    control = loop.ac_control(1.2)
    for name in loop.AC_FIGURES:
        assert sum(line.startswith("print") and name in line.split()
                   for line in control.splitlines()) == 1
