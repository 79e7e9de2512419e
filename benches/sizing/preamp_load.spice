* ============================================================================
* preamp_load.spice  preamp gain and bandwidth into the dual-path core
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh CORNER), with
* SPICE_USERINIT_DIR at a copy of signoff's start-up file (ngbehavior=hsa),
* which moves multi-finger devices by about 5%.

.include header.spice
.include ../../spice/bias.spice
.include ../../spice/preamp.spice
.include ../../spice/hysteresis.spice
.include ../../spice/linear.spice
.include ../../spice/summer.spice
.include ../../spice/dualpath_core.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vpre  vddp 0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
Cb2   nbias_ring 0 2p

* ----------------------------------------------------------------------------
* Input at the plate common mode
* ----------------------------------------------------------------------------

Vcm   cm   0 {0.7 * vdd}
Vinp  in_p cm dc 0 ac 0.5
Vinn  cm in_n dc 0 ac 0.5

* ----------------------------------------------------------------------------
* Preamp into the core, wire as in the lane
* ----------------------------------------------------------------------------

Xdut  in_p  in_n  pre_p pre_n nbias_cml vddp 0           preamp
Xcore pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd 0  dualpath_core
Cwp   pre_p 0 10f
Cwn   pre_n 0 10f
Csp   sum_p 0 45f
Csn   sum_n 0 45f

.control
set num_threads=1
set noaskquit

op
let supply_ma = -i(vpre) * 1e3
let out_cm    = (v(pre_p) + v(pre_n)) / 2
let o1_cm     = (v(xdut.o1p) + v(xdut.o1n)) / 2
let o2_cm     = (v(xdut.o2p) + v(xdut.o2n)) / 2
print supply_ma out_cm o1_cm o2_cm v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.ap) v(xdut.an) v(xdut.taila) v(xdut.tailc)

ac dec 40 1e3 40e9
let gain_db = vdb(pre_p, pre_n)
meas ac mid_db find gain_db at=100e6
meas ac dc_db find gain_db at=1e3
let cutoff = mid_db - 3
meas ac bw_hz when gain_db=$&cutoff fall=last
meas ac corner_hz when gain_db=$&cutoff rise=1
let cin = abs(imag(i(vinp))) / (2 * pi * frequency * 0.5)
meas ac cin_1g find cin at=1e9
.endc
.end
