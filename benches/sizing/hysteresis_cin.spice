* ============================================================================
* hysteresis_cin.spice  input capacitance of hysteresis and linear
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh CORNER). Both stages
* hang on the same preamp output, so they are driven together. The latch has
* no held state at the operating point, so the capacitance is taken from a
* transient: a -100 mV level sets the state, then a 5 mV sine at 1 GHz rides
* on each input and the current amplitude gives the capacitance per side.

.include header.spice
.include ../../spice/hysteresis.spice
.include ../../spice/linear.spice
.include ../../spice/summer.spice

* ----------------------------------------------------------------------------
* Supply and bias stand-in, 5 uA/um
* ----------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Ibias  vdd    nbias  100u
XMb    nbias  nbias  0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Drive, ideal on each side
* ----------------------------------------------------------------------------

Vsetp  set_p  0      PWL(0 1.50 2n 1.50 2.5n 1.55)
Vsetn  set_n  0      PWL(0 1.60 2n 1.60 2.5n 1.55)
Vsinp  in_p   set_p  SIN(0  5m 1g 5n)
Vsinn  in_n   set_n  SIN(0 -5m 1g 5n)

* ----------------------------------------------------------------------------
* Both stages, loaded by the summer and five samplers
* ----------------------------------------------------------------------------

Xhys   in_p in_n hys_p hys_n nbias vdd 0 hysteresis
Xlin   in_p in_n lin_p lin_n nbias vdd 0 linear
Xsum   hys_p hys_n lin_p lin_n sum_p sum_n nbias vdd 0 summer
Csp    sum_p  0      45f
Csn    sum_n  0      45f

.control
set num_threads=1
tran 1p 12n 0 1p

meas tran i_max max i(vsinp) from=8n to=12n
meas tran i_min min i(vsinp) from=8n to=12n
let cin_ff = (i_max - i_min) / 2 / (2 * pi * 1e9 * 5e-3) * 1e15
print cin_ff
.endc
.end
