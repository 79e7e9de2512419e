* ============================================================================
* preamp_offset.spice  preamp offset, Pelgrom estimate and one sample
* ============================================================================

* With the stock header this prints the Pelgrom estimate. With a header that
* sets MC_MM_SWITCH=1 the printed offset is one mismatch sample, and repeated
* runs with "ngspice -D rndseed=N" build the spread.

.include header.spice
.include ../../spice/bias.spice
.include ../../spice/preamp.spice

Vdd   vdd  0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
Cb1   nbias_hys  0 2p
Cb2   nbias_ring 0 2p

Vcm   cm   0 {0.7 * vdd}
Vinp  in_p cm dc 0 ac 0.5
Vinn  cm in_n dc 0 ac 0.5
Xdut  in_p in_n out_p out_n nbias_cml vdd 0 preamp
Clp   out_p 0 25f
Cln   out_n 0 25f

.control
set num_threads=1
set noaskquit

* this sample
op
let offset_mv = (v(out_p) - v(out_n)) * 1e3
print offset_mv

* stage gains
ac lin 1 10e6 10e6
let gain1 = vm(xdut.o1p, xdut.o1n)
let gain2 = vm(xdut.o2p, xdut.o2n) / gain1
let gain3 = vm(out_p, out_n) / vm(xdut.o2p, xdut.o2n)

* kit threshold mismatch of nfet_01v8, with its own length and width factors
let avt = 3.356e-3
let w1 = 44
let l1 = 0.35
let w2 = 40
let l2 = 0.25
let w3 = 30
let l3 = 0.3
let f1 = (0.064 / l1 + 0.992) * (0.245 / w1 + 0.965) * (0.056 / (w1 * l1) + 0.999)
let f2 = (0.064 / l2 + 0.992) * (0.245 / w2 + 0.965) * (0.056 / (w2 * l2) + 0.999)
let f3 = (0.064 / l3 + 0.992) * (0.245 / w3 + 0.965) * (0.056 / (w3 * l3) + 0.999)
let pair1_mv = sqrt(2) * avt * f1 / sqrt(w1 * l1) * 1e3
let pair2_mv = sqrt(2) * avt * f2 / sqrt(w2 * l2) * 1e3
let pair3_mv = sqrt(2) * avt * f3 / sqrt(w3 * l3) * 1e3

* referred to the output
let out1_mv = pair1_mv * gain1 * gain2 * gain3
let out2_mv = pair2_mv * gain2 * gain3
let out3_mv = pair3_mv * gain3
let sigma_out_mv = sqrt(out1_mv^2 + out2_mv^2 + out3_mv^2)
let sigma_in_mv  = sigma_out_mv / (gain1 * gain2 * gain3)
let gate_area_um2 = 2 * (w1 * l1 + w2 * l2 + w3 * l3)
print gain1 gain2 gain3 pair1_mv pair2_mv pair3_mv
print out1_mv out2_mv out3_mv sigma_out_mv sigma_in_mv gate_area_um2
.endc
.end
