* ============================================================================
* dualpath_core.spice  hysteresis and linear paths into the summer
* ============================================================================

.subckt dualpath_core in_p in_n out_p out_n nbias_hys nbias_cml vdd vss

Xhyst    in_p  in_n  hys_p hys_n nbias_hys vdd vss             hysteresis
Xlinear  in_p  in_n  lin_p lin_n nbias_cml vdd vss             linear
Xsummer  hys_p hys_n lin_p lin_n out_p out_n nbias_cml vdd vss summer

.ends dualpath_core
