startup and restart of the bias reference
* ---------------------------------------------------------------------------
* startup.sp  bias reference start-up and restart testbench
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice

* ------------------------------------------------------------ EN release
* supply steady from the start, EN rises at 20 us and falls at 200 us
vdd_release    vdd_release    0  {vdd}
vload_release1 vload_release1 0  {vdd}
vload_release2 vload_release2 0  {vdd}
ven_release    en_release_source 0  pwl(0 0 20u 0 20.01u {vdd} 200u {vdd} 200.01u 0)
ren_release    en_release_source en_release  1k

xbias_release vdd_release 0 en_release ibn_release1 ibn_release2 ibn_release3 bias

* op-amp bias diodes as load
xload_release1 ibn_release1 ibn_release1 vload_release1 vload_release1 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_release2 ibn_release2 ibn_release2 vload_release2 vload_release2 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------ VDD ramp
* 0 to vdd in 10 us from 20 us, EN tied to the supply through 1 kohm
vdd_ramp    vdd_ramp    0  pwl(0 0 20u 0 30u {vdd})
vload_ramp1 vload_ramp1 0  pwl(0 0 20u 0 30u {vdd})
vload_ramp2 vload_ramp2 0  pwl(0 0 20u 0 30u {vdd})
ren_ramp    vdd_ramp    en_ramp  1k

xbias_ramp vdd_ramp 0 en_ramp ibn_ramp1 ibn_ramp2 ibn_ramp3 bias

xload_ramp1 ibn_ramp1 ibn_ramp1 vload_ramp1 vload_ramp1 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_ramp2 ibn_ramp2 ibn_ramp2 vload_ramp2 vload_ramp2 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------ core knocked to zero
* EN rises at 5 us and stays high. A kit NMOS holds ngate at VSS from 60 us
* for 1 us, driven through 1 kohm with 10 ns edges, and opens at 61.02 us.
vdd_knock    vdd_knock    0  {vdd}
vload_knock1 vload_knock1 0  {vdd}
vload_knock2 vload_knock2 0  {vdd}
ven_knock    en_knock_source 0  pwl(0 0 5u 0 5.01u {vdd})
ren_knock    en_knock_source en_knock  1k

xbias_knock vdd_knock 0 en_knock ibn_knock1 ibn_knock2 ibn_knock3 bias

xload_knock1 ibn_knock1 ibn_knock1 vload_knock1 vload_knock1 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_knock2 ibn_knock2 ibn_knock2 vload_knock2 vload_knock2 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

vknock      knock_source 0  pulse(0 {vdd} 60u 10n 10n 1u 1)
rknock      knock_source knock_gate  1k
xknock      xbias_knock.ngate knock_gate 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------ brown-out with PD low
* The supply ramps up from 5 us to 15 us and EN follows it through 1 kohm, as
* BIAS_EN does while PD is low. From 60 us it falls to 0.5 V in 50 us, stays
* there for 50 us and is back at vdd at 210 us.
vdd_brown    vdd_brown    0  pwl(0 0 5u 0 15u {vdd} 60u {vdd} 110u 0.5 160u 0.5 210u {vdd})
vload_brown1 vload_brown1 0  pwl(0 0 5u 0 15u {vdd} 60u {vdd} 110u 0.5 160u 0.5 210u {vdd})
vload_brown2 vload_brown2 0  pwl(0 0 5u 0 15u {vdd} 60u {vdd} 110u 0.5 160u 0.5 210u {vdd})
ren_brown    vdd_brown    en_brown  1k

xbias_brown vdd_brown 0 en_brown ibn_brown1 ibn_brown2 ibn_brown3 bias

xload_brown1 ibn_brown1 ibn_brown1 vload_brown1 vload_brown1 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_brown2 ibn_brown2 ibn_brown2 vload_brown2 vload_brown2 sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
set startup_nodes = ( startup_gate inject_drain pull1 pull2 pull3 pull4 pull5 pull6 pull7 )
set cases = ( release ramp knock brown )

save i(vdd_release) i(vload_release1) i(vload_release2) i(vload_ramp1) i(vload_knock1) i(vload_brown1)
save v(vdd_release) v(vdd_ramp) v(vdd_knock) v(vdd_brown) v(xbias_knock.ngate)
save @n.xbias_release.xinject.nsg13_lv_nmos[ids] @n.xbias_release.xsense.nsg13_lv_nmos[ids]
foreach case $cases
  foreach node $startup_nodes
    save v(xbias_{$case}.{$node})
  end
end
tran 20n 300u

* ------------------------------------------------------------ currents
let i_release = -i(vload_release1)
let i_ramp    = -i(vload_ramp1)
let i_knock   = -i(vload_knock1)
let i_brown   = -i(vload_brown1)
let i_cell    = -i(vdd_release)
let i_total   = -i(vdd_release) - i(vload_release1) - i(vload_release2)
let i_inject  = abs(@n.xbias_release.xinject.nsg13_lv_nmos[ids])
let i_branch  = i_inject + abs(@n.xbias_release.xsense.nsg13_lv_nmos[ids])

* Every figure starts at a sentinel, because a failed meas keeps the value
* it had and would otherwise be printed as a result.
let final_release = -1
let final_ramp    = -1
let before_knock  = -1
let final_knock   = -1
let knocked       = 10
let before_brown  = -1
let final_brown   = -1
let low_brown     = -1
let core          = -1
let branch        = -1
let inject        = -1
let pd            = -1
let release_low   = -1
let release_high  = -1
let ramp_low      = -1
let ramp_high     = -1

meas tran final_release avg i_release from=120u to=140u
meas tran final_ramp    avg i_ramp    from=120u to=140u
meas tran before_knock  avg i_knock   from=40u  to=59u
meas tran knocked       max v(xbias_knock.ngate) from=60.5u to=61u
meas tran final_knock   avg i_knock   from=280u to=300u
meas tran before_brown  avg i_brown   from=40u  to=59u
meas tran final_brown   avg i_brown   from=280u to=300u
meas tran low_brown     min i_brown   from=110u to=160u
meas tran core          avg i_cell    from=120u to=140u
meas tran branch        avg i_branch  from=120u to=140u
meas tran inject        avg i_inject  from=120u to=140u
meas tran pd            avg i_total   from=10u  to=19u

* ------------------------------------------------------------ start-up time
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
    meas tran release_low when i_release = $&band cross=last to=140u
  end
  let band = 1.05 * final_release
  if peak_release > band
    meas tran release_high when i_release = $&band cross=last to=140u
  end
end
if final_ramp > 0
  let band = 0.95 * final_ramp
  if trough_ramp < band
    meas tran ramp_low when i_ramp = $&band cross=last to=140u
  end
  let band = 1.05 * final_ramp
  if peak_ramp > band
    meas tran ramp_high when i_ramp = $&band cross=last to=140u
  end
end

* ------------------------------------------------------------ restart time
* The last sample outside the 5 % band after the disturbance ends, read
* from the whole waveform so that a current that never leaves the band
* gives zero. A core that does not come back to its current before the
* disturbance, or a knock that did not stop it, gives no figure.
let t_knock = -1
if before_knock > 0
  if final_knock > 0
    if knocked < 0.05
      if abs(final_knock - before_knock) < 0.05 * before_knock
        let outside = abs(i_knock - final_knock) gt 0.05 * final_knock
        let late = time * outside * (time gt 61.02u)
        let t_knock = vecmax(late) - 61.02u
        if t_knock < 0
          let t_knock = 0
        end
      end
    end
  end
end
let t_brown = -1
if before_brown > 0
  if final_brown > 0
    if abs(final_brown - before_brown) < 0.05 * before_brown
      let outside = abs(i_brown - final_brown) gt 0.05 * final_brown
      let late = time * outside * (time gt 210u)
      let t_brown = vecmax(late) - 210u
      if t_brown < 0
        let t_brown = 0
      end
    end
  end
end

* ------------------------------------------------------------ start-up nodes
* Lowest node voltage and highest node voltage above the case's own supply
let node_min = 10
let node_over_vdd = -10
let node_count = 0
foreach case $cases
  foreach node $startup_nodes
    let node_count = node_count + 1
    let low = vecmin(v(xbias_{$case}.{$node}))
    let high = vecmax(v(xbias_{$case}.{$node}) - v(vdd_{$case}))
    if low < node_min
      let node_min = low
    end
    if high > node_over_vdd
      let node_over_vdd = high
    end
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
if t_knock > -1
  let value = t_knock * 1e6
  echo "t_restart_knock_us = $&value"
end
if t_brown > -1
  let value = t_brown * 1e6
  echo "t_restart_brown_us = $&value"
end
if low_brown > -1
  let value = low_brown * 1e9
  echo "i_brown_low_na = $&value"
end
if t_knock > -1
  if t_brown > -1
    let value = t_knock
    if t_brown > value
      let value = t_brown
    end
    let value = value * 1e6
    echo "t_restart_us = $&value"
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
if inject > -1
  let value = inject * 1e9
  echo "i_injector_na = $&value"
  if final_release > 0
    let value = 100 * inject / final_release
    echo "injector_share_pct = $&value"
  end
end
if pd > -1
  let value = pd * 1e9
  echo "i_pd_na = $&value"
end
if node_count > 0
  echo "node_min_v = $&node_min"
  echo "node_over_vdd_v = $&node_over_vdd"
end
.endc

.end
