* ============================================================================
* core.spice  dual-path core hysteresis window
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd     vdd        0          {vdd}

* 75 uA into each diode, as the bias cell's front-end outputs give at tt
Ihys    vdd        nbias_hys  75u
Icml    vdd        nbias_cml  75u
XNH     nbias_hys  nbias_hys  0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XNC     nbias_cml  nbias_cml  0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* ----------------------------------------------------------------------------
* Input ramp, -150 to +150 mV and back
* ----------------------------------------------------------------------------

* The common mode follows the preamp's output, which the model bench's preamp
* runs put at 1.589, 1.463 and 1.711 V for 1.8, 1.71 and 1.89 V. A line in
* vdd through those points holds them within 2 mV.
.param vcm = {vdd - 0.213 + 0.378 * (vdd - 1.8)}

Vramp   ramp       0          PWL(0 -0.15  10n -0.15  210n 0.15  220n 0.15  420n -0.15)
Bsp     sp         0          V = vcm + v(ramp) / 2
Bsn     sn         0          V = vcm - v(ramp) / 2
Rsp     sp         in_p       300
Rsn     sn         in_n       300

* ----------------------------------------------------------------------------
* Core with the samplers' load
* ----------------------------------------------------------------------------

Xcore   in_p in_n out_p out_n nbias_hys nbias_cml vdd 0 dualpath_core
Cop     out_p      0          45f
Con     out_n      0          45f

.control
set num_threads=1
tran 100p 420n

let vin  = v(in_p) - v(in_n)
let vhys = v(xcore.hys_p) - v(xcore.hys_n)
* Both defaults sit at +1 V, so a lost flip fails the window.
let up   = 1
let down = 1
meas tran up   find vin when vhys=0 rise=1
meas tran down find vin when vhys=0 fall=1

* state held at the end of each ramp
meas tran high_level find vhys at=215n
meas tran low_level  find vhys at=420n

let window_mv = (up - down) * 1000
let centre_mv = (up + down) / 2 * 1000
if high_level < 0.1 or low_level > -0.1
  let window_mv = 0
  let centre_mv = 1e3
end
print window_mv centre_mv
.endc
.end
