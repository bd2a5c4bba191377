milbridge input noise 1 Hz to 1 kHz, schematic
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise of the amplifier and bridge
* ---------------------------------------------------------------------------
* The bridge arms are rppd, so their own noise is part of the figure.

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/exc_switch.spice
.include $ROOT/spice/inamp.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vrs   vrs   0 {vref}
rref  vrs   vref 1k
ven   ens   0 {vdd}
ren   ens   en 1k
vexc  excb  0 0
rexc  excb  exc_onb 1k

* ---------------------------------------------------------------- bridge at balance
xsw   vdd 0 exc_onb exc exc_switch
xr1   exc br_p 0 rppd w=1u l=38.19u
xr2   br_p 0   0 rppd w=1u l=38.19u
xr3   exc inn  0 rppd w=1u l=38.19u
xr4   inn 0    0 rppd w=1u l=38.19u
* the input-referring source, in series with the bridge's positive output
vin   inp  br_p dc 0 ac 1

* ---------------------------------------------------------------- amplifier
xbias vdd 0 en ibn1 ibn2 ibn3 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 en vdd 0 0 0 0 inamp
cl    vout 0 2p

* ---------------------------------------------------------------- run
* Newton fails at slow, -20 C, so the operating point falls back to a transient.
* Its default 10 us leaves the op-amps unsettled, so it runs for 2 ms instead.
.control
optran 1 1 1 1u 2m 0
noise v(vout) vin dec 20 1 1k 1
setplot noise2
* every device's total, for the shares that milbridge.noise prints
print all > noise_devices.txt
let vn_uvrms = 1e6 * inoise_total
let out_uvrms = 1e6 * onoise_total
echo "vn_uvrms = $&vn_uvrms"
echo "out_noise_uvrms = $&out_uvrms"
* the sweep runs from 1 Hz to 1 kHz, so the spot figures are its ends
setplot noise1
let top = length(frequency) - 1
let vn_1hz = 1e9 * inoise_spectrum[0]
let vn_1khz = 1e9 * inoise_spectrum[top]
echo "vn_1hz_nv = $&vn_1hz"
echo "vn_1khz_nv = $&vn_1khz"
.endc
.end
