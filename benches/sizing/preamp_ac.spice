* ============================================================================
* preamp_ac.spice  preamp gain, bandwidth, swing and port impedances
* ============================================================================

.include header.spice
.include ../../spice/bias.spice
.include ../../spice/preamp.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vpre  vddp 0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
Cb1   nbias_hys  0 2p
Cb2   nbias_ring 0 2p

* ----------------------------------------------------------------------------
* Input at the plate common mode
* ----------------------------------------------------------------------------

Vcm   cm   0 {0.7 * vdd}
Vinp  in_p cm dc 0 ac 0.5
Vinn  cm in_n dc 0 ac 0.5

Xdut  in_p in_n out_p out_n nbias_cml vddp 0 preamp

* hysteresis and linear inputs 15 fF, wire 10 fF
Clp   out_p 0 25f
Cln   out_n 0 25f

* output test currents, off except for the impedance run
Ioutp 0 out_p dc 0 ac 0
Ioutn 0 out_n dc 0 ac 0

.control
set num_threads=1
set noaskquit

* operating point
op
let supply_ma = -i(vpre) * 1e3
let out_cm    = (v(out_p) + v(out_n)) / 2
let o1_cm     = (v(xdut.o1p) + v(xdut.o1n)) / 2
let o2_cm     = (v(xdut.o2p) + v(xdut.o2n)) / 2
print supply_ma out_cm o1_cm o2_cm v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(nbias_cml)

* small-signal gain and bandwidth
ac dec 40 1e6 40e9
let gain     = vm(out_p, out_n)
let gain_db  = vdb(out_p, out_n)
let gain1    = vm(xdut.o1p, xdut.o1n)
let gain2    = vm(xdut.o2p, xdut.o2n) / gain1
let gain3    = gain / vm(xdut.o2p, xdut.o2n)
meas ac dc_gain_db find gain_db at=10e6
meas ac stage1 find gain1 at=10e6
meas ac stage2 find gain2 at=10e6
meas ac stage3 find gain3 at=10e6
let cutoff = dc_gain_db - 3
meas ac bw_hz when gain_db=$&cutoff fall=1
* input capacitance per side from the positive input current
let cin = abs(imag(i(vinp))) / (2 * pi * frequency * 0.5)
meas ac cin_750m find cin at=750e6
meas ac cin_2g   find cin at=2e9

* output resistance, differential half-circuit and single-ended
alter vinp acmag = 0
alter vinn acmag = 0
alter ioutp acmag = 1
alter ioutn acmag = -1
ac dec 10 1e6 1e9
meas ac rout_diff find vm(out_p) at=10e6
alter ioutn acmag = 0
ac dec 10 1e6 1e9
meas ac rout_single find vm(out_p) at=10e6

* limited swing
alter ioutp acmag = 0
dc vinp -0.6 0.6 0.005
let vout = v(out_p) - v(out_n)
meas dc swing_hi find vout at=0.6
meas dc swing_lo find vout at=-0.6
let swing_ppd = swing_hi - swing_lo
meas dc out_at_300m find vout at=0.3
meas dc out_at_75m find vout at=0.075
print swing_ppd
.endc
.end
