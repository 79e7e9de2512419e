* ============================================================================
* linear_ac.spice  gain and bandwidth of the linear stage
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh CORNER).

.include header.spice
.include ../../spice/linear.spice
.include ../../spice/summer.spice

* ----------------------------------------------------------------------------
* Supply and bias stand-in, 5 uA/um
* ----------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Ibias  vdd    nbias  100u
XMb    nbias  nbias  0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Drive through 300 ohm per side, 1.55 V common mode
* ----------------------------------------------------------------------------

Vsp    sp     0      DC 1.55 AC  0.5
Vsn    sn     0      DC 1.55 AC -0.5
Rsp    sp     in_p   300
Rsn    sn     in_n   300

* ----------------------------------------------------------------------------
* Stage into the summer, hysteresis inputs held at their mean level
* ----------------------------------------------------------------------------

Xlin   in_p in_n lin_p lin_n nbias vdd 0 linear
Vhp    hys_p  0      1.62
Vhn    hys_n  0      1.62
Xsum   hys_p hys_n lin_p lin_n sum_p sum_n nbias vdd 0 summer
Csp    sum_p  0      45f
Csn    sum_n  0      45f

.control
set num_threads=1
ac dec 40 10meg 30g

let gain_db = vdb(lin_p, lin_n)
meas ac gain_dc_db find gain_db at=10meg
meas ac gain_peak_db max gain_db
let gain_3db = gain_dc_db - 3
meas ac bw_3db_hz when gain_db=gain_3db fall=1
.endc
.end
