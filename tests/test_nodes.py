# ---------------------------------------------------------------------------
# test_nodes.py  node lists from netlists and the floating check
# ---------------------------------------------------------------------------

import pytest

from milbridge import nodes
from milbridge.nodes import NetlistError

NETLIST = """\
* two levels and a kit device
.subckt inner a b vss
xr a mid vss rppd w=1u l=2u
cw mid vss 1f
.ends inner
.subckt outer vdd vss in out
x1 in n1 vss inner
x2 n1
+ out vss inner
m1 out in vss vss nmos w=1u
.ends
"""


def test_lines_join_continuations_and_drop_comments():
    lines = nodes.logical_lines("* c\nX1 a\n+ b sub ; note\n\nR1 a b 1k\n")
    assert lines == ["x1 a b sub", "r1 a b 1k"]


def test_continuation_without_line_fails():
    with pytest.raises(NetlistError):
        nodes.logical_lines("+ a b\n")


def test_subcircuits_known_answer():
    found = nodes.subcircuits(NETLIST)
    assert found["inner"][0] == ["a", "b", "vss"]
    assert found["outer"][0] == ["vdd", "vss", "in", "out"]
    assert len(found["outer"][1]) == 3


@pytest.mark.parametrize("text", [".subckt a x\nr1 x 0 1\n", ".ends\n",
                                  ".subckt a x\n.subckt b y\n.ends\n.ends\n"])
def test_unbalanced_subcircuits_fail(text):
    with pytest.raises(NetlistError):
        nodes.subcircuits(text)


def test_instance_nodes_walk_the_hierarchy():
    found = nodes.subcircuits(NETLIST)
    names = nodes.instance_nodes(found, "outer", "xtop")
    assert names == ["xtop.n1", "xtop.x1.mid", "xtop.x2.mid"]


def test_leaves_are_not_entered():
    found = nodes.subcircuits(NETLIST)
    assert nodes.instance_nodes(found, "outer", "xtop", leaves={"inner"}) == ["xtop.n1"]


def test_macro_nodes_add_ports_but_supplies():
    found = nodes.subcircuits(NETLIST)
    names = nodes.macro_nodes(found, "outer", "xtop", ["vdd_amp", "0", "vin", "vo"])
    assert names == ["vin", "vo", "xtop.n1", "xtop.x1.mid", "xtop.x2.mid"]


def test_macro_nodes_count_must_match():
    found = nodes.subcircuits(NETLIST)
    with pytest.raises(NetlistError):
        nodes.macro_nodes(found, "outer", "xtop", ["vdd", "0", "vin"])


def test_undefined_subcircuit_fails():
    with pytest.raises(NetlistError):
        nodes.instance_nodes(nodes.subcircuits(NETLIST), "missing", "x")


def test_unknown_element_fails():
    found = nodes.subcircuits(".subckt a p\nq1 c b e pnp\n.ends\n")
    with pytest.raises(NetlistError):
        nodes.instance_nodes(found, "a", "x")


def test_top_instance_found_outside_subcircuits():
    text = NETLIST + "xdut vdd 0 a\n+ b outer\n"
    assert nodes.top_instance(text, "XDUT") == (["vdd", "0", "a", "b"], "outer")
    with pytest.raises(NetlistError):
        nodes.top_instance(NETLIST, "xdut")


def test_read_netlists_follows_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text(NETLIST.split(".subckt outer")[0])
    (tmp_path / "top.sp").write_text("title\n.include sub/inner.spice\n.subckt outer a\n.ends\n")
    found, origins = nodes.read_netlists([tmp_path / "top.sp"])
    assert set(found) == {"inner", "outer"}
    assert origins["inner"] == (tmp_path / "sub" / "inner.spice").resolve()


def test_read_netlists_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include gone.spice\n")
    with pytest.raises(NetlistError):
        nodes.read_netlists([tmp_path / "top.sp"])


def test_floating_both_sides_of_a_rail():
    voltages = {"v(a)": 0.049, "v(b)": 0.051, "v(c)": 1.151, "v(d)": 1.149, "v(e)": 0.6}
    away = nodes.floating(voltages, ["a", "b", "c", "d", "e"], [0.0, 1.2, 0.6], 0.05)
    assert [name for name, _ in away] == ["b", "d"]


def test_floating_needs_every_voltage_and_a_rail():
    with pytest.raises(NetlistError):
        nodes.floating({"v(a)": 0.0}, ["a", "b"], [0.0], 0.05)
    with pytest.raises(NetlistError):
        nodes.floating({"v(a)": 0.0}, ["a"], [], 0.05)
