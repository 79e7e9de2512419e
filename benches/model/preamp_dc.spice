* ============================================================================
* preamp_dc.spice  preamp transfer with its real load
* ============================================================================

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Differential input at the plate common mode
* ----------------------------------------------------------------------------
Vdiff diff 0 0
Bin_p in_p 0 v = plate_cm + v(diff) / 2
Bin_n in_n 0 v = plate_cm - v(diff) / 2

* ----------------------------------------------------------------------------
* Preamp with its lane loads
* ----------------------------------------------------------------------------
Xbias    vdd 0 nbias_cml nbias_hys nbias_ring                bias
Xpreamp  in_p in_n pre_p pre_n nbias_cml vdd 0               preamp
Xcore    pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd 0   dualpath_core
Cw_pre_p  pre_p  0 10f
Cw_pre_n  pre_n  0 10f

* ----------------------------------------------------------------------------
* Unloaded preamp for the output impedance
* ----------------------------------------------------------------------------
* The stage decks drive the core from this impedance. A differential AC
* current into the outputs reads it without the core's own input load.
Xsource  in_p in_n src_p src_n nbias_cml vdd 0               preamp
Iprobe   src_n src_p dc 0 ac 1

* ----------------------------------------------------------------------------
* Offset loop held at its operating point
* ----------------------------------------------------------------------------
* A plain DC sweep would see the loop take out most of the gain, while a
* pulse passes well above its corner. The filter nodes are therefore tied to
* their settled voltages for the sweep, through resistors left open for the
* operating point.
.param hold_r = 1e12
.param hold_p = 0
.param hold_n = 0
Vhold_p hold_p 0 {hold_p}
Vhold_n hold_n 0 {hold_n}
Rhold_p hold_p xpreamp.fb_p {hold_r}
Rhold_n hold_n xpreamp.fb_n {hold_r}
Rhold_sp hold_p xsource.fb_p {hold_r}
Rhold_sn hold_n xsource.fb_n {hold_r}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let hold_p = v(xpreamp.fb_p)
let hold_n = v(xpreamp.fb_n)
alterparam hold_p = $&hold_p
alterparam hold_n = $&hold_n
alterparam hold_r = 1
reset
dc Vdiff -0.4 0.4 0.01
wrdata preamp_dc v(pre_p) v(pre_n) v(xpreamp.fb_p) v(xpreamp.fb_n)

* output impedance per side, loop held
ac lin 3 10meg 1.5g
let z_real = real(v(src_p) - v(src_n)) / 2
let z_imag = imag(v(src_p) - v(src_n)) / 2
wrdata preamp_z z_real z_imag
quit
.endc
.end
