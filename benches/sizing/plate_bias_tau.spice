* ============================================================================
* plate_bias_tau.spice  plate common mode, capacitance and time constant
* ============================================================================

.include header.spice
.include ../../spice/bias.spice
.include ../../spice/plate_bias.spice
.include ../../spice/preamp.spice

.param amp = 0.4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vplt  vddpl 0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
Cb1   nbias_hys  0 2p
Cb2   nbias_ring 0 2p

* ----------------------------------------------------------------------------
* Channel stand-in, one differential step
* ----------------------------------------------------------------------------

* 0.4 V per side, 167 ps ramp (100 ps at 20 to 80%), 50 ohm, 150 fF pads
Vdp   drv_p 0 pwl(0 0 1n 0 1.167n {amp})
Vdn   drv_n 0 pwl(0 {amp} 1n {amp} 1.167n 0)
Rsp   drv_p pad_p 50
Rsn   drv_n pad_n 50
Cpp   pad_p 0 150f
Cpn   pad_n 0 150f
Ccp   pad_p plate_p 80f
Ccn   pad_n plate_n 80f

Xplate plate_p plate_n vddpl 0 plate_bias
Xpre   plate_p plate_n out_p out_n nbias_cml vdd 0 preamp
Clp    out_p 0 25f
Cln    out_n 0 25f

* ----------------------------------------------------------------------------
* Plate alone, for its own capacitance
* ----------------------------------------------------------------------------

Vown  own_p 0 dc {0.7 * vdd} ac 1
Xown  own_p own_n vdd 0 plate_bias

.control
set num_threads=1
set noaskquit

* common mode and current
op
let plate_cm_v  = v(plate_p)
let plate_ua    = -i(vplt) * 1e6
let cm_ratio    = v(plate_p) / v(vdd)
print plate_cm_v cm_ratio plate_ua

* diodes and wiring, plate alone
* at 10 GHz the decoupled plate resistor reads as a plain conductance
ac lin 1 10e9 10e9
let own_ff = imag(i(vown)) / (2 * pi * 10e9) * -1e15
print own_ff

* decay of the plate pulse
tran 1p 4n
let vplate = v(plate_p) - v(plate_n)
meas tran plate_peak max vplate from=1n to=2n
let level_a = 0.5 * plate_peak
let level_b = 0.5 * plate_peak / exp(1)
meas tran time_a when vplate=$&level_a fall=1
meas tran time_b when vplate=$&level_b fall=1
let tau_ps = (time_b - time_a) * 1e12
print tau_ps
.endc
.end
