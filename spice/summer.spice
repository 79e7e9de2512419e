* ============================================================================
* summer.spice  weighted sum of hysteresis and linear paths
* ============================================================================

.subckt summer hys_p hys_n lin_p lin_n out_p out_n nbias vdd vss

* ----------------------------------------------------------------------------
* Weights
* ----------------------------------------------------------------------------

* The linear tail is kept below the hysteresis tail, so a pulse too weak to
* flip the latch does not turn the sum over through the linear path alone.
XMth  tailh nbias vss   vss sky130_fd_pr__nfet_01v8     W=120 L=0.5 nf=12 ad=17.4 as=20.3  pd=123.5 ps=144.1 $ 600 uA, hysteresis
XMtl  taill nbias vss   vss sky130_fd_pr__nfet_01v8     W=80  L=0.5 nf=8  ad=11.6 as=14.5  pd=82.32 ps=102.9 $ 400 uA, linear

* ----------------------------------------------------------------------------
* Pairs
* ----------------------------------------------------------------------------

* hysteresis pair, kept narrow because its gate sits inside the latch loop
XMhp  out_n hys_p tailh vss sky130_fd_pr__nfet_01v8     W=10 L=0.15 nf=2  ad=1.45 as=2.9   pd=10.58 ps=21.16 $ gm/ID 9, fT 58 GHz
XMhn  out_p hys_n tailh vss sky130_fd_pr__nfet_01v8     W=10 L=0.15 nf=2  ad=1.45 as=2.9   pd=10.58 ps=21.16

* linear pair
XMlp  out_n lin_p taill vss sky130_fd_pr__nfet_01v8     W=14 L=0.15 nf=2  ad=2.03 as=4.06  pd=14.58 ps=29.16 $ gm/ID 12, fT 39 GHz
XMln  out_p lin_n taill vss sky130_fd_pr__nfet_01v8     W=14 L=0.15 nf=2  ad=2.03 as=4.06  pd=14.58 ps=29.16

* shared loads, 1.55 V common mode
XRp   vdd   out_p vss       sky130_fd_pr__res_high_po   w=2.85 l=3.0                                   $ 600 ohm
XRn   vdd   out_n vss       sky130_fd_pr__res_high_po   w=2.85 l=3.0

.ends summer
