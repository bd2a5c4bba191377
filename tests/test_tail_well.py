# ---------------------------------------------------------------------------
# test_tail_well.py  well diode of every op-amp against the drawn well
# ---------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "spice" / "inamp.spice", ROOT / "bench" / "follower.sp",
            ROOT / "bench" / "current_pd.sp"]


def drawn_well():
    """Area and perimeter of the layout script's TAIL_WELL box.

    The script builds PCells when imported, so the box is evaluated from its
    source with the script's plain numeric constants.
    """
    tree = ast.parse((ROOT / "layout" / "opamp.py").read_text())
    constants, box = {}, None
    for node in tree.body:
        if not (isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name)):
            continue
        name = node.targets[0].id
        if name == "TAIL_WELL":
            box = node.value
        elif isinstance(node.value, ast.Constant) and isinstance(node.value.value, float):
            constants[name] = node.value.value
    if box is None:
        raise ValueError("the layout script has no TAIL_WELL")
    left, bottom, right, top = eval(compile(ast.Expression(box), "TAIL_WELL", "eval"),
                                    {"__builtins__": {}}, constants)
    return (right - left) * (top - bottom), 2 * (right - left + top - bottom)


def spice_value(text):
    scale = {"p": 1e-12, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def well_mismatches(text, area_um2, perimeter_um):
    """Op-amp instances whose tail has no well diode of the drawn size."""
    tails, diodes = [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[-1] == "opamp":
            tails.append(fields[-2])
        elif "ddnwpsub" in fields:
            keys = dict(field.split("=") for field in fields if "=" in field)
            diodes[fields[1]] = (spice_value(keys["ab"]) * 1e12, spice_value(keys["pb"]) * 1e6)
    if not tails:
        raise ValueError("no op-amp instance")
    wrong = []
    for tail in tails:
        area, perimeter = diodes.get(tail, (0.0, 0.0))
        if abs(area - area_um2) > 0.1 or abs(perimeter - perimeter_um) > 0.1:
            wrong.append(tail)
    return wrong


# ---------------------------------------------------------------- project netlists

def test_drawn_well_has_the_printed_size():
    area, perimeter = drawn_well()
    assert area == pytest.approx(3504.1, abs=0.05)
    assert perimeter == pytest.approx(238.6, abs=0.05)


@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda path: path.name)
def test_every_opamp_carries_the_drawn_well(netlist):
    assert well_mismatches(netlist.read_text(), *drawn_well()) == []


# ---------------------------------------------------------------- the check itself

CASE = """x1 vdd 0 inp inn out ib en t4 t3 t2 t1 t0 tail1 opamp
xwell1 tail1 0 ddnwpsub ab=3504.1p pb=238.6u
x2 vdd 0 inp inn out ib en t4 t3 t2 t1 t0 tail2 opamp
xwell2 tail2 0 ddnwpsub ab={area} pb={perimeter}
"""


def test_half_area_is_caught():
    text = CASE.format(area="1752.05p", perimeter="238.6u")
    assert well_mismatches(text, 3504.1, 238.6) == ["tail2"]


def test_perimeter_in_wrong_unit_is_caught():
    text = CASE.format(area="3504.1p", perimeter="238.6p")
    assert well_mismatches(text, 3504.1, 238.6) == ["tail2"]


def test_missing_diode_is_caught():
    text = CASE.format(area="3504.1p", perimeter="238.6u").replace("xwell2 tail2", "xwell2 other")
    assert well_mismatches(text, 3504.1, 238.6) == ["tail2"]


def test_netlist_without_opamp_fails():
    with pytest.raises(ValueError):
        well_mismatches("r1 a b 1k\n", 3504.1, 238.6)
