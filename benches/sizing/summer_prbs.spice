* ============================================================================
* summer_prbs.spice  dual-path core on PRBS7 edge pulses
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh CORNER). Writes
* summer_prbs.txt: time, then input, hysteresis, linear and summer outputs,
* each differential.

.include header.spice
.include ../../spice/hysteresis.spice
.include ../../spice/linear.spice
.include ../../spice/summer.spice

* differential pulse peak at the stage input, V
.param peak = 0.2
.param cm   = 1.55
* The step is scaled so the pulse peak at the stage input is close to
* peak. An 80 ps edge into the 300 ps high-pass reaches 0.88 of it, and the
* 300 ohm into the stage inputs takes another 0.82 in this bench.
.param lvl  = {peak / 4 / 0.72}

* ----------------------------------------------------------------------------
* Supply and bias stand-in, 5 uA/um
* ----------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Ibias  vdd    nbias  100u
XMb    nbias  nbias  0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Preamp stand-in
* ----------------------------------------------------------------------------

* PRBS7 (x^7 + x^6 + 1, seed all ones), 143 bits at 1.5 Gb/s from 1 ns,
* 80 ps edges
Vnp    nrz_p  0  PWL(
+ 0 {cm-lvl}  5000.0p {cm-lvl}  5080.0p {cm+lvl}  5666.7p {cm+lvl}  5746.7p {cm-lvl}
+ 9000.0p {cm-lvl}  9080.0p {cm+lvl}  10333.4p {cm+lvl}  10413.4p {cm-lvl}  13000.1p {cm-lvl}
+ 13080.1p {cm+lvl}  13666.7p {cm+lvl}  13746.7p {cm-lvl}  14333.4p {cm-lvl}  14413.4p {cm+lvl}
+ 15000.1p {cm+lvl}  15080.1p {cm-lvl}  17000.1p {cm-lvl}  17080.1p {cm+lvl}  19666.8p {cm+lvl}
+ 19746.8p {cm-lvl}  21000.1p {cm-lvl}  21080.1p {cm+lvl}  21666.8p {cm+lvl}  21746.8p {cm-lvl}
+ 23666.8p {cm-lvl}  23746.8p {cm+lvl}  24333.5p {cm+lvl}  24413.5p {cm-lvl}  25000.1p {cm-lvl}
+ 25080.1p {cm+lvl}  26333.5p {cm+lvl}  26413.5p {cm-lvl}  27666.8p {cm-lvl}  27746.8p {cm+lvl}
+ 29666.8p {cm+lvl}  29746.8p {cm-lvl}  30333.5p {cm-lvl}  30413.5p {cm+lvl}  31000.2p {cm+lvl}
+ 31080.1p {cm-lvl}  31666.8p {cm-lvl}  31746.8p {cm+lvl}  32333.5p {cm+lvl}  32413.5p {cm-lvl}
+ 33666.8p {cm-lvl}  33746.8p {cm+lvl}  37000.2p {cm+lvl}  37080.2p {cm-lvl}  37666.9p {cm-lvl}
+ 37746.9p {cm+lvl}  38333.5p {cm+lvl}  38413.5p {cm-lvl}  41000.2p {cm-lvl}  41080.2p {cm+lvl}
+ 43000.2p {cm+lvl}  43080.2p {cm-lvl}  45000.2p {cm-lvl}  45080.2p {cm+lvl}  45666.9p {cm+lvl}
+ 45746.9p {cm-lvl}  47000.2p {cm-lvl}  47080.2p {cm+lvl}  47666.9p {cm+lvl}  47746.9p {cm-lvl}
+ 49000.2p {cm-lvl}  49080.2p {cm+lvl}  50333.6p {cm+lvl}  50413.6p {cm-lvl}  51000.3p {cm-lvl}
+ 51080.3p {cm+lvl}  52333.6p {cm+lvl}  52413.6p {cm-lvl}  53000.3p {cm-lvl}  53080.3p {cm+lvl}
+ 53666.9p {cm+lvl}  53746.9p {cm-lvl}  54333.6p {cm-lvl}  54413.6p {cm+lvl}  55666.9p {cm+lvl}
+ 55746.9p {cm-lvl}  56333.6p {cm-lvl}  56413.6p {cm+lvl}  59000.3p {cm+lvl}  59080.3p {cm-lvl}
+ 59667.0p {cm-lvl}  59747.0p {cm+lvl}  61000.3p {cm+lvl}  61080.3p {cm-lvl}  63000.3p {cm-lvl}
+ 63080.3p {cm+lvl}  64333.7p {cm+lvl}  64413.7p {cm-lvl}  65000.3p {cm-lvl}  65080.3p {cm+lvl}
+ 65667.0p {cm+lvl}  65747.0p {cm-lvl}  67000.3p {cm-lvl}  67080.3p {cm+lvl}  67667.0p {cm+lvl}
+ 67747.0p {cm-lvl}  68333.7p {cm-lvl}  68413.7p {cm+lvl}  70333.7p {cm+lvl}  70413.7p {cm-lvl}
+ 71000.4p {cm-lvl}  71080.3p {cm+lvl}  73000.4p {cm+lvl}  73080.4p {cm-lvl}  74333.7p {cm-lvl}
+ 74413.7p {cm+lvl}  75667.0p {cm+lvl}  75747.0p {cm-lvl}  77000.4p {cm-lvl}  77080.4p {cm+lvl}
+ 77667.1p {cm+lvl}  77747.1p {cm-lvl}  78333.7p {cm-lvl}  78413.7p {cm+lvl}  79000.4p {cm+lvl}
+ 79080.4p {cm-lvl}  79667.1p {cm-lvl}  79747.1p {cm+lvl}  80333.7p {cm+lvl}  80413.7p {cm-lvl}
+ 81000.4p {cm-lvl}  81080.4p {cm+lvl}  85667.1p {cm+lvl}  85747.1p {cm-lvl}  89667.1p {cm-lvl}
+ 89747.1p {cm+lvl}  90333.8p {cm+lvl}  90413.8p {cm-lvl}  93667.1p {cm-lvl}  93747.1p {cm+lvl}
+ 95000.5p {cm+lvl}  95080.5p {cm-lvl})
Vnn    nrz_n  0  PWL(
+ 0 {cm+lvl}  5000.0p {cm+lvl}  5080.0p {cm-lvl}  5666.7p {cm-lvl}  5746.7p {cm+lvl}
+ 9000.0p {cm+lvl}  9080.0p {cm-lvl}  10333.4p {cm-lvl}  10413.4p {cm+lvl}  13000.1p {cm+lvl}
+ 13080.1p {cm-lvl}  13666.7p {cm-lvl}  13746.7p {cm+lvl}  14333.4p {cm+lvl}  14413.4p {cm-lvl}
+ 15000.1p {cm-lvl}  15080.1p {cm+lvl}  17000.1p {cm+lvl}  17080.1p {cm-lvl}  19666.8p {cm-lvl}
+ 19746.8p {cm+lvl}  21000.1p {cm+lvl}  21080.1p {cm-lvl}  21666.8p {cm-lvl}  21746.8p {cm+lvl}
+ 23666.8p {cm+lvl}  23746.8p {cm-lvl}  24333.5p {cm-lvl}  24413.5p {cm+lvl}  25000.1p {cm+lvl}
+ 25080.1p {cm-lvl}  26333.5p {cm-lvl}  26413.5p {cm+lvl}  27666.8p {cm+lvl}  27746.8p {cm-lvl}
+ 29666.8p {cm-lvl}  29746.8p {cm+lvl}  30333.5p {cm+lvl}  30413.5p {cm-lvl}  31000.2p {cm-lvl}
+ 31080.1p {cm+lvl}  31666.8p {cm+lvl}  31746.8p {cm-lvl}  32333.5p {cm-lvl}  32413.5p {cm+lvl}
+ 33666.8p {cm+lvl}  33746.8p {cm-lvl}  37000.2p {cm-lvl}  37080.2p {cm+lvl}  37666.9p {cm+lvl}
+ 37746.9p {cm-lvl}  38333.5p {cm-lvl}  38413.5p {cm+lvl}  41000.2p {cm+lvl}  41080.2p {cm-lvl}
+ 43000.2p {cm-lvl}  43080.2p {cm+lvl}  45000.2p {cm+lvl}  45080.2p {cm-lvl}  45666.9p {cm-lvl}
+ 45746.9p {cm+lvl}  47000.2p {cm+lvl}  47080.2p {cm-lvl}  47666.9p {cm-lvl}  47746.9p {cm+lvl}
+ 49000.2p {cm+lvl}  49080.2p {cm-lvl}  50333.6p {cm-lvl}  50413.6p {cm+lvl}  51000.3p {cm+lvl}
+ 51080.3p {cm-lvl}  52333.6p {cm-lvl}  52413.6p {cm+lvl}  53000.3p {cm+lvl}  53080.3p {cm-lvl}
+ 53666.9p {cm-lvl}  53746.9p {cm+lvl}  54333.6p {cm+lvl}  54413.6p {cm-lvl}  55666.9p {cm-lvl}
+ 55746.9p {cm+lvl}  56333.6p {cm+lvl}  56413.6p {cm-lvl}  59000.3p {cm-lvl}  59080.3p {cm+lvl}
+ 59667.0p {cm+lvl}  59747.0p {cm-lvl}  61000.3p {cm-lvl}  61080.3p {cm+lvl}  63000.3p {cm+lvl}
+ 63080.3p {cm-lvl}  64333.7p {cm-lvl}  64413.7p {cm+lvl}  65000.3p {cm+lvl}  65080.3p {cm-lvl}
+ 65667.0p {cm-lvl}  65747.0p {cm+lvl}  67000.3p {cm+lvl}  67080.3p {cm-lvl}  67667.0p {cm-lvl}
+ 67747.0p {cm+lvl}  68333.7p {cm+lvl}  68413.7p {cm-lvl}  70333.7p {cm-lvl}  70413.7p {cm+lvl}
+ 71000.4p {cm+lvl}  71080.3p {cm-lvl}  73000.4p {cm-lvl}  73080.4p {cm+lvl}  74333.7p {cm+lvl}
+ 74413.7p {cm-lvl}  75667.0p {cm-lvl}  75747.0p {cm+lvl}  77000.4p {cm+lvl}  77080.4p {cm-lvl}
+ 77667.1p {cm-lvl}  77747.1p {cm+lvl}  78333.7p {cm+lvl}  78413.7p {cm-lvl}  79000.4p {cm-lvl}
+ 79080.4p {cm+lvl}  79667.1p {cm+lvl}  79747.1p {cm-lvl}  80333.7p {cm-lvl}  80413.7p {cm+lvl}
+ 81000.4p {cm+lvl}  81080.4p {cm-lvl}  85667.1p {cm-lvl}  85747.1p {cm+lvl}  89667.1p {cm+lvl}
+ 89747.1p {cm-lvl}  90333.8p {cm-lvl}  90413.8p {cm+lvl}  93667.1p {cm+lvl}  93747.1p {cm-lvl}
+ 95000.5p {cm-lvl}  95080.5p {cm+lvl})

* high-pass of 300 ps turns each edge into a decaying pulse
Vcm    cmx    0      {cm}
Chpp   nrz_p  hp_p   0.3p
Chpn   nrz_n  hp_n   0.3p
Rhpp   hp_p   cmx    1k
Rhpn   hp_n   cmx    1k

* preamp output resistance
Rsp    hp_p   in_p   300
Rsn    hp_n   in_n   300

* ----------------------------------------------------------------------------
* Core, loaded by five samplers (6 fF each) and 15 fF of bus per side
* ----------------------------------------------------------------------------

Xhys   in_p in_n hys_p hys_n nbias vdd 0 hysteresis
Xlin   in_p in_n lin_p lin_n nbias vdd 0 linear
Xsum   hys_p hys_n lin_p lin_n sum_p sum_n nbias vdd 0 summer
Csp    sum_p  0      45f
Csn    sum_n  0      45f

.control
set num_threads=1
tran 2p 97n 0 2p

let vin  = v(in_p) - v(in_n)
let vhys = v(hys_p) - v(hys_n)
let vlin = v(lin_p) - v(lin_n)
let vsum = v(sum_p) - v(sum_n)
let cmsum = (v(sum_p) + v(sum_n)) / 2
let idd   = -i(vdd) * 1000
meas tran in_peak     max vin   from=10n
meas tran sum_high    max vsum  from=10n
meas tran sum_low     min vsum  from=10n
meas tran sum_cm      avg cmsum from=10n
* includes the 0.1 mA of the bias stand-in
meas tran supply_ma   avg idd   from=10n

* middle of the rising edge at 14.37 ns to the crossing of each output
let vnrz = v(nrz_p) - v(nrz_n)
meas tran hys_delay trig vnrz val=0 td=14n rise=1 targ vhys val=0 td=14n rise=1
meas tran sum_delay trig vnrz val=0 td=14n rise=1 targ vsum val=0 td=14n rise=1

wrdata summer_prbs.txt vin vhys vlin vsum
.endc
.end
