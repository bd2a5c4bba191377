# ---------------------------------------------------------------------------
# loop.py  in-place loop gains of both op-amps
# ---------------------------------------------------------------------------
"""Each loop is read without breaking it.

An AC source at the op-amp's non-inverting input gives the error
e = v(in+) - v(fb) and the loop gain T = v(fb) / e, with every load and
parasitic of the amplifier in place. The input's common-mode swing inflates
T where the op-amp's CMRR is no better than its gain, which is only near DC,
so the margin is sound but the DC figure is not. A1's open-loop gain is
therefore read with the AC source on VREF, which keeps A1's common-mode
input quiet.
"""

import pathlib
import sys

from milbridge import runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "loop.sp"

SETTLE_FIGURES = ("vout_settled_mv",)
AC_FIGURES = ("pm_unity_deg", "ugf_unity_mhz", "pm_g32_deg", "ugf_g32_mhz", "a1_gain_db")

# Each analysis starts from a reset circuit, because at slow the operating
# point failed to converge from the previous analysis's solution. A reset
# also undoes alter, so both enables are set again after each.
ENABLES = """\
alter ven_dc dc = {vdd}
alter vamp_dc dc = {vdd}"""

AC_CONTROL = """\
.control
set noaskquit
save v(inp) v(inn) v(vout) v(xamp.out1) v(xamp.fb1) v(xamp.fb2)

* A1 loop
alterparam ac_inn = 1
reset
{enables}
ac dec 40 10 100meg
let t1 = v(xamp.fb1) / (v(inn) - v(xamp.fb1))
let t1_db = db(t1)
let t1_deg = 180 / pi * cph(t1)
meas ac ugf1 when t1_db = 0 fall = 1
meas ac ph1 find t1_deg at = ugf1
let pm_unity_deg = 180 + ph1
let ugf_unity_mhz = ugf1 / 1e6
print pm_unity_deg ugf_unity_mhz

* A2 loop
alterparam ac_inn = 0
alterparam ac_inp = 1
reset
{enables}
ac dec 40 10 100meg
let t2 = v(xamp.fb2) / (v(inp) - v(xamp.fb2))
let t2_db = db(t2)
let t2_deg = 180 / pi * cph(t2)
meas ac ugf2 when t2_db = 0 fall = 1
meas ac ph2 find t2_deg at = ugf2
let pm_g32_deg = 180 + ph2
let ugf_g32_mhz = ugf2 / 1e6
print pm_g32_deg ugf_g32_mhz

* A1 open-loop gain in place
alterparam ac_inp = 0
alterparam ac_ref = 1
reset
{enables}
ac dec 10 1 10
let a1 = -v(xamp.out1) / v(xamp.fb1)
let a1_gain_db = db(a1)[0]
print a1_gain_db
.endc
.end
"""


def ac_control(vdd):
    return AC_CONTROL.format(enables=ENABLES.format(vdd=f"{vdd:g}"))


def figures(run):
    return runner.settled_ac(run, DECK, "loop", SETTLE_FIGURES, ac_control(run.vdd), AC_FIGURES)


def main():
    return runner.print_figures("loop", figures, SETTLE_FIGURES + AC_FIGURES)


if __name__ == "__main__":
    sys.exit(main())
