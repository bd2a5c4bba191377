# ---------------------------------------------------------------------------
# follower.py  op-amp follower bench and its loop gain
# ---------------------------------------------------------------------------
"""Follower figures from a settled transient, and its loop gain from there.

With the pair's well diode on each tail, ngspice's transient fallback for
the loop's operating point stopped on a vanishing time step at slow, so the
loop deck starts from the settle deck's last point.
"""

import pathlib
import sys

from milbridge import runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "follower.sp"

SETTLE_FIGURES = ("i_pd_na", "tail_vsd_mv", "pair_vsd_min_mv", "offset_c0_mv", "offset_c31_mv",
                  "step_mv", "i_supply_ua", "offset_c16_mv")
LOOP_FIGURES = ("pm_deg", "ugf_mhz", "a0_db", "pm_a1load_deg", "a0_a1load_db",
                "pm_a2load_deg", "a0_a2load_db")

# Loop gain at code 16 with both enables held at VDD, broken at each
# follower's inverting input.
LOOP_CONTROL = """\
.control
set noaskquit
alter vbias_en_dc dc = {vdd}
alter ven_dc dc = {vdd}
ac dec 40 0.1 1g
let t1 = -v(out1)/v(inn1)
let t2 = -v(out2)/v(inn2)
let t3 = -v(out3)/v(inn3)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180 + cph(t1)*180/pi
let t2ph = 180 + cph(t2)*180/pi
let t3ph = 180 + cph(t3)*180/pi
meas ac ugf1 when t1db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac ugf3 when t3db=0 fall=1
meas ac pm1 find t1ph at=ugf1
meas ac pm2 find t2ph at=ugf2
meas ac pm3 find t3ph at=ugf3
let pm_deg = pm1
let ugf_mhz = ugf1/1e6
let a0_db = t1db[0]
let pm_a1load_deg = pm2
let a0_a1load_db = t2db[0]
let pm_a2load_deg = pm3
let a0_a2load_db = t3db[0]
print pm_deg ugf_mhz a0_db pm_a1load_deg a0_a1load_db pm_a2load_deg a0_a2load_db
.endc
.end
"""


# ---------------------------------------------------------------- bench

def figures(run):
    control = LOOP_CONTROL.format(vdd=f"{run.vdd:g}")
    return runner.settled_ac(run, DECK, "follower", SETTLE_FIGURES, control, LOOP_FIGURES)


def main():
    return runner.print_figures("follower", figures, SETTLE_FIGURES + LOOP_FIGURES)


if __name__ == "__main__":
    sys.exit(main())
