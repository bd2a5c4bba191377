startup of the bias reference after EN rises and after a VDD ramp
* ---------------------------------------------------------------------------
* startup.sp  bias reference start-up testbench
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice

* ------------------------------------------------------------ EN release
* supply steady from the start, EN rises at 20 us through 1 kohm
vdd_release    vdd_release    0  {vdd}
vload_release1 vload_release1 0  {vdd}
vload_release2 vload_release2 0  {vdd}
ven_release    en_source      0  pwl(0 0 20u 0 20.01u {vdd})
ren_release    en_source      en_release  1k

xbias_release vdd_release 0 en_release ibn_release1 ibn_release2 bias

* op-amp bias diodes as load
xload_release1 ibn_release1 ibn_release1 vload_release1 vload_release1 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_release2 ibn_release2 ibn_release2 vload_release2 vload_release2 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------ VDD ramp
* 0 to vdd in 10 us from 20 us, EN tied to the supply through 1 kohm
vdd_ramp    vdd_ramp    0  pwl(0 0 20u 0 30u {vdd})
vload_ramp1 vload_ramp1 0  pwl(0 0 20u 0 30u {vdd})
vload_ramp2 vload_ramp2 0  pwl(0 0 20u 0 30u {vdd})
ren_ramp    vdd_ramp    en_ramp  1k

xbias_ramp vdd_ramp 0 en_ramp ibn_ramp1 ibn_ramp2 bias

xload_ramp1 ibn_ramp1 ibn_ramp1 vload_ramp1 vload_ramp1 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_ramp2 ibn_ramp2 ibn_ramp2 vload_ramp2 vload_ramp2 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
save i(vdd_release) i(vload_release1) i(vload_release2) i(vload_ramp1)
save @n.xbias_release.xinject.nsg13_lv_nmos[ids] @n.xbias_release.xsense.nsg13_lv_nmos[ids]
tran 20n 140u

* ------------------------------------------------------------ currents
let i_release = -i(vload_release1)
let i_ramp    = -i(vload_ramp1)
let i_cell    = -i(vdd_release)
let i_total   = -i(vdd_release) - i(vload_release1) - i(vload_release2)
let i_branch  = @n.xbias_release.xinject.nsg13_lv_nmos[ids] + @n.xbias_release.xsense.nsg13_lv_nmos[ids]

* Every figure starts at a sentinel, because a failed meas keeps the value
* it had and would otherwise be printed as a result.
let final_release = -1
let final_ramp    = -1
let core          = -1
let branch        = -1
let pd            = -1
let release_low   = -1
let release_high  = -1
let ramp_low      = -1
let ramp_high     = -1

meas tran final_release avg i_release from=120u to=140u
meas tran final_ramp    avg i_ramp    from=120u to=140u
meas tran core          avg i_cell    from=120u to=140u
meas tran branch        avg i_branch  from=120u to=140u
meas tran pd            avg i_total   from=10u  to=19u

* ------------------------------------------------------------ settling
* Last exit from the 5 % band on either side. A band edge that the current
* never reaches is skipped, since its meas would fail.
let peak_release   = -1
let trough_release = -1
let peak_ramp      = -1
let trough_ramp    = -1
meas tran peak_release   max i_release from=20u to=140u
meas tran trough_release min i_release from=20u to=140u
meas tran peak_ramp      max i_ramp    from=20u to=140u
meas tran trough_ramp    min i_ramp    from=20u to=140u

if final_release > 0
  let band = 0.95 * final_release
  if trough_release < band
    meas tran release_low when i_release = $&band cross=last
  end
  let band = 1.05 * final_release
  if peak_release > band
    meas tran release_high when i_release = $&band cross=last
  end
end
if final_ramp > 0
  let band = 0.95 * final_ramp
  if trough_ramp < band
    meas tran ramp_low when i_ramp = $&band cross=last
  end
  let band = 1.05 * final_ramp
  if peak_ramp > band
    meas tran ramp_high when i_ramp = $&band cross=last
  end
end

* ------------------------------------------------------------ report
let t_release = -1
if release_low > 20u
  let t_release = release_low
  if release_high > t_release
    let t_release = release_high
  end
  let t_release = (t_release - 20u) * 1e6
  echo "t_start_en_us = $&t_release"
end
let t_ramp = -1
if ramp_low > 20u
  let t_ramp = ramp_low
  if ramp_high > t_ramp
    let t_ramp = ramp_high
  end
  let t_ramp = (t_ramp - 20u) * 1e6
  echo "t_start_ramp_us = $&t_ramp"
end
if t_release > 0
  if t_ramp > 0
    let t_start = t_release
    if t_ramp > t_start
      let t_start = t_ramp
    end
    echo "t_start_us = $&t_start"
  end
end
if final_release > 0
  let value = final_release * 1e6
  echo "i_out_ua = $&value"
end
if core > 0
  let value = core * 1e6
  echo "i_core_ua = $&value"
end
if branch > -1
  let value = branch * 1e9
  echo "i_startup_na = $&value"
end
if pd > -1
  let value = pd * 1e9
  echo "i_pd_na = $&value"
end
.endc

.end
