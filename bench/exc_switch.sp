excitation switch into the bridge, on and off
* ---------------------------------------------------------------------------
* exc_switch.sp  excitation switch testbench
* ---------------------------------------------------------------------------

.include $ROOT/spice/exc_switch.spice

* ------------------------------------------------------------ supply and gate
* EXC_ONB high until 10 us, then low with a 10 ns edge through 1 kohm
vdd_supply vdd 0 {vdd}
vonb       onb_source 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
ronb       onb_source exc_onb 1k

xswitch vdd 0 exc_onb exc exc_switch

* ------------------------------------------------------------ bridge
* four rppd arms, w 1 um and l 38.7 um, 10 kohm each at typical
xarm_top_p    exc inp 0 rppd w=1u l=38.7u b=0
xarm_bottom_p inp 0   0 rppd w=1u l=38.7u b=0
xarm_top_n    exc inn 0 rppd w=1u l=38.7u b=0
xarm_bottom_n inn 0   0 rppd w=1u l=38.7u b=0

.control
save v(exc) v(vdd) i(vdd_supply)
tran 10n 20u

let i_supply = -i(vdd_supply)
let v_exc    = v(exc)

* A failed meas keeps its old value, so every figure starts at a sentinel.
let exc_off  = -1
let leak_off = -1e3
let exc_on   = -1
let i_on     = -1
let supply   = -1

meas tran exc_off  avg v_exc    from=8u  to=9.9u
meas tran leak_off avg i_supply from=8u  to=9.9u
meas tran exc_on   avg v_exc    from=18u to=20u
meas tran i_on     avg i_supply from=18u to=20u
meas tran supply   avg v(vdd)   from=18u to=20u

if exc_on > 0
  if i_on > 0
    if supply > 0
      let drop = 100 * (supply - exc_on) / supply
      let r_on = (supply - exc_on) / i_on
      echo "exc_drop_pct = $&drop"
      echo "r_on_ohm = $&r_on"
    end
  end
end
if exc_off > -1
  let value = exc_off * 1e3
  echo "exc_pd_mv = $&value"
end
if leak_off > -1e3
  let value = leak_off * 1e9
  echo "i_leak_na = $&value"
end
.endc

.end
