milbridge supply current down and ready, sequencer as kit cells
* ---------------------------------------------------------------------------
* current.sp  power-down and active current, power-down states
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/exc_switch.spice
.include $ROOT/spice/inamp.spice
.include $ROOT/spice/milbridge.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/sequencer.spice

* A dfrbpq master latch can flip in one time step on a CLK edge at the
* default trtol, which sends READY early. milbridge/current.py runs the deck
* again at trtol 7 when ngspice stops on a time step, and the READY check
* below fails any run in which a latch flipped on a wrong edge.
.option trtol=1

* ---------------------------------------------------------------- timing
* Four periods down, then the wake-up, then ready. Every average spans
* whole clock periods.
.param tclk  = {1/32768}
.param tclk0 = 2u
.param tpd   = {tclk0 + 4*tclk + 100n}

* ---------------------------------------------------------------- supplies, one ammeter a block
vdd     vdd     0 {vdd}
vseq    vdd     vdd_seq  0
vbias   vdd     vdd_bias 0
vexc    vdd     vdd_exc  0
vamp    vdd     vdd_amp  0
vopamp  vdd     vdd_op   0
vrs     vrs     0 {vref}
rref    vrs     vref 1k

* PD and CLK come from kit buffers on their own supply. Through 1 kohm
* alone the transient stopped on a vanishing time step on PD at slow.
vpd     pds     0 pwl(0 {vdd} {tpd} {vdd} {tpd + 10n} 0)
vclk    clks    0 pulse(0 {vdd} {tclk0} 10n 10n {tclk/2 - 10n} {tclk})
vdriver vdriver 0 {vdd}
xpddrv  pd      pds     vdriver 0 sg13g2_buf_1
xclkdrv clk     clks    vdriver 0 sg13g2_buf_1

* trim code 16
vt4     t4s     0 {vdd}
vt0     tlo     0 0
rt4     t4s     t4 1k
rt3     tlo     t3 1k
rt2     tlo     t2 1k
rt1     tlo     t1 1k
rt0     tlo     t0 1k

* ---------------------------------------------------------------- bridge at zero input
xr1     exc inp 0 rppd w=1u l=38.19u
xr2     inp 0   0 rppd w=1u l=38.19u
xr3     exc inn 0 rppd w=1u l=38.19u
xr4     inn 0   0 rppd w=1u l=38.19u

* ---------------------------------------------------------------- macro
xdut    vdd_seq vdd_bias vdd_exc vdd_amp 0 vref clk pd t4 t3 t2 t1 t0 exc inp inn vout ready
+       milbridge_core
cl      vout 0 2p

* ---------------------------------------------------------------- one op-amp alone, powered down
* Its power-down current is the op-amp's share of the macro's, read apart.
xop     vdd_op 0 vref opn opo opbias 0 t4 t3 t2 t1 t0 opamp
rop     opo opn 100k
rol     opo vref 1meg

* ---------------------------------------------------------------- run
.control
save all vseq#branch vbias#branch vexc#branch vamp#branch vopamp#branch
* A 20 ns step limit let the step collapse on a CLK edge at slow.
* The run ends just after the active window, between CLK edges.
tran 20n 360.7u 0 10n

let vth = 0.6
let tclk = 1 / 32768
let pd_from = 2u + 2 * tclk
let pd_to = 2u + 4 * tclk
let on_from = 2u + 9.75 * tclk
let on_to = 2u + 11.75 * tclk
let t_check = pd_to - 1u

* READY must rise at the fifth CLK edge after PD falls, before the active
* window opens. A flip-flop that flips on a wrong edge in the solver fails
* the bench here.
let ready_from = 2u + 8.5 * tclk
let ready_to = 2u + 9.5 * tclk
let t_ready = -1
meas tran t_ready when v(ready) = $&vth rise = 1 >> meas.log
if t_ready < ready_from | t_ready > ready_to
  echo "error: READY did not rise at the fifth CLK edge after PD fell"
else
  meas tran iseq_pd  avg vseq#branch   from = $&pd_from to = $&pd_to >> meas.log
  meas tran ibias_pd avg vbias#branch  from = $&pd_from to = $&pd_to >> meas.log
  meas tran iexc_pd  avg vexc#branch   from = $&pd_from to = $&pd_to >> meas.log
  meas tran iamp_pd  avg vamp#branch   from = $&pd_from to = $&pd_to >> meas.log
  meas tran iop_pd   avg vopamp#branch from = $&pd_from to = $&pd_to >> meas.log
  meas tran iseq_on  avg vseq#branch   from = $&on_from to = $&on_to >> meas.log
  meas tran ibias_on avg vbias#branch  from = $&on_from to = $&on_to >> meas.log
  meas tran iamp_on  avg vamp#branch   from = $&on_from to = $&on_to >> meas.log
  meas tran exc_pd   find v(exc)  at = $&t_check >> meas.log
  meas tran vout_pd  find v(vout) at = $&t_check >> meas.log
  meas tran vref_pd  find v(vref) at = $&t_check >> meas.log

  let i_pd_na = 1e9 * (iseq_pd + ibias_pd + iexc_pd + iamp_pd)
  let i_pd_seq_na = 1e9 * iseq_pd
  let i_pd_bias_na = 1e9 * ibias_pd
  let i_pd_exc_na = 1e9 * iexc_pd
  let i_pd_amp_na = 1e9 * iamp_pd
  let i_pd_opamp_na = 1e9 * iop_pd
  let i_active_ua = 1e6 * (iseq_on + ibias_on + iamp_on)
  let i_active_seq_ua = 1e6 * iseq_on
  let i_active_bias_ua = 1e6 * ibias_on
  let i_active_amp_ua = 1e6 * iamp_on
  let exc_pd_mv = 1000 * exc_pd
  let vout_pd_mv = 1000 * (vout_pd - vref_pd)

  * power-down states: every listed node within 50 mV of its rail
  let floating = 0
  meas tran vdd_pd find v(vdd) at = $&t_check >> meas.log
  foreach node xdut.ibn1 xdut.ibn2 xdut.exc_onb xdut.xamp.amp_enb xdut.xbias.pgate xdut.xbias.mirror_drain xdut.xbias.enb xdut.xbias.startup_gate xdut.xbias.pull1 xdut.xbias.pull2 xdut.xbias.pull3 xdut.xbias.pull4 xdut.xbias.pull5 xdut.xbias.pull6 xdut.xbias.pull7
    meas tran vnode find v($node) at = $&t_check >> meas.log
    if abs(vnode - vdd_pd) > 0.05
      echo "floating: $node"
      let floating = floating + 1
    end
  end
  foreach node xdut.amp_en xdut.bias_en xdut.xbias.cgate xdut.xbias.ngate xdut.xbias.wide_drain xdut.xbias.wide_source xdut.xbias.inject_drain xdut.xbias.out1_drain xdut.xbias.out2_drain xdut.xbias.rs1 xdut.xbias.rs2 xdut.xbias.rs3 exc
    meas tran vnode find v($node) at = $&t_check >> meas.log
    if abs(vnode) > 0.05
      echo "floating: $node"
      let floating = floating + 1
    end
  end
  foreach node xdut.xamp.out1 xdut.xamp.fb1 xdut.xamp.fb2 xdut.xamp.rb15 xdut.xamp.rd15 vout
    meas tran vnode find v($node) at = $&t_check >> meas.log
    if abs(vnode - vref_pd) > 0.05
      echo "floating: $node"
      let floating = floating + 1
    end
  end
  foreach amp xdut.xamp.xa1. xdut.xamp.xa2.
    foreach node tailm loadm enb
      meas tran vnode find v($amp$node) at = $&t_check >> meas.log
      if abs(vnode - vdd_pd) > 0.05
        echo "floating: $amp$node"
        let floating = floating + 1
      end
    end
    foreach node tail dinn dgate n1 zc m3 m4 s4_0 s4_1 s3_0 s3_1 s3_2 s3_3 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13 s1_14 s1_15
      meas tran vnode find v($amp$node) at = $&t_check >> meas.log
      if abs(vnode) > 0.05
        echo "floating: $amp$node"
        let floating = floating + 1
      end
    end
    foreach tap tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
      meas tran vnode find v($amp$tap) at = $&t_check >> meas.log
      if abs(vnode) > 0.05
        echo "floating: $amp$tap"
        let floating = floating + 1
      end
    end
  end
  let floating_nodes = floating

  echo "i_pd_na = $&i_pd_na"
  echo "i_pd_seq_na = $&i_pd_seq_na"
  echo "i_pd_bias_na = $&i_pd_bias_na"
  echo "i_pd_exc_na = $&i_pd_exc_na"
  echo "i_pd_amp_na = $&i_pd_amp_na"
  echo "i_pd_opamp_na = $&i_pd_opamp_na"
  echo "i_active_ua = $&i_active_ua"
  echo "i_active_seq_ua = $&i_active_seq_ua"
  echo "i_active_bias_ua = $&i_active_bias_ua"
  echo "i_active_amp_ua = $&i_active_amp_ua"
  echo "exc_pd_mv = $&exc_pd_mv"
  echo "vout_pd_mv = $&vout_pd_mv"
  echo "floating_nodes = $&floating_nodes"
end
.endc
.end
