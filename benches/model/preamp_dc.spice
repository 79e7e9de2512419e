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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vdiff -0.4 0.4 0.01
wrdata preamp_dc v(pre_p) v(pre_n)
quit
.endc
.end
