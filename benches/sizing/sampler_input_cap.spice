* ============================================================================
* sampler_input_cap.spice  sampler data input capacitance in each phase
* ============================================================================

* Run in a folder holding header.spice. One sampler is held in precharge and
* one in evaluation, and each in_p is driven by a 1 V ac source at 1 GHz. The
* evaluating copy sees 10 mV of input so its operating point has decided.

.include header.spice
.include ../../spice/sampler.spice

.param vcm=1.5

Vdd   vdd    0      {vdd}
Vhigh clk_h  0      {vdd}

Vpa   in_pa  0      dc {vcm} ac 1
Vna   in_na  0      {vcm}
Xpre  in_pa  in_na  0      qa    qa_b  vdd  0  sampler

Vpb   in_pb  0      dc {vcm+0.005} ac 1
Vnb   in_nb  0      {vcm-0.005}
Xeval in_pb  in_nb  clk_h  qb    qb_b  vdd  0  sampler

Cqa   qa     0      10f
Cqab  qa_b   0      10f
Cqb   qb     0      10f
Cqbb  qb_b   0      10f

.control
set num_threads=1
ac lin 1 1e9 1e9
let precharge_ff = -imag(i(vpa))/(2*pi*1e9)*1e15
let evaluate_ff = -imag(i(vpb))/(2*pi*1e9)*1e15
print precharge_ff evaluate_ff
.endc

.end
