* ============================================================================
* hysteresis_window.spice  window and centre from a slow ramp
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh CORNER).

.include header.spice
.include ../../spice/hysteresis.spice
.include ../../spice/linear.spice
.include ../../spice/summer.spice

* ----------------------------------------------------------------------------
* Supply and bias stand-in, 5 uA/um
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Ibias  vdd   nbias 100u
XMb    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Differential ramp, -150 to +150 mV and back over 100 ns
* ----------------------------------------------------------------------------

* 1.55 V common mode, 300 ohm per side as from the preamp
Vsp    sp    0     PWL(0 1.475 50n 1.625 100n 1.475)
Vsn    sn    0     PWL(0 1.625 50n 1.475 100n 1.625)
Rsp    sp    in_p  300
Rsn    sn    in_n  300

* ----------------------------------------------------------------------------
* Stage with its real loads
* ----------------------------------------------------------------------------

Xhys   in_p in_n hys_p hys_n nbias vdd 0 hysteresis
Xlin   in_p in_n lin_p lin_n nbias vdd 0 linear
Xsum   hys_p hys_n lin_p lin_n sum_p sum_n nbias vdd 0 summer
Csp    sum_p 0     45f
Csn    sum_n 0     45f

.control
set num_threads=1
tran 50p 100n

let vout = v(hys_p) - v(hys_n)
let vin  = v(in_p) - v(in_n)

* A failed meas leaves the zeros, so a lost flip shows as a zero window.
let up   = 0
let down = 0
meas tran up   find vin when vout=0 rise=1
meas tran down find vin when vout=0 fall=1
let window_mv = (up - down) * 1000
let centre_mv = (up + down) / 2 * 1000
print window_mv centre_mv
.endc
.end
