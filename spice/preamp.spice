* ============================================================================
* preamp.spice  three-stage CML preamplifier
* ============================================================================

.subckt preamp in_p in_n out_p out_n nbias vdd vss

* ----------------------------------------------------------------------------
* Stage 1, 0.9 mA, gain 2.2
* ----------------------------------------------------------------------------

* gm/ID 11.7, fT 10 GHz. L 0.35 and 15 um2 a side keep the pair's offset
* near 1.4 mV sigma, at the cost of about 120 fF on each plate
XM1A  o1n   in_p  tail1 vss sky130_fd_pr__nfet_01v8 W=44  L=0.35 nf=4  ad=6.38 as=9.57 pd=45.16 ps=67.74
XM1B  o1p   in_n  tail1 vss sky130_fd_pr__nfet_01v8 W=44  L=0.35 nf=4  ad=6.38 as=9.57 pd=45.16 ps=67.74
XM1T  tail1 nbias vss   vss sky130_fd_pr__nfet_01v8 W=180 L=0.5  nf=18 ad=26.1 as=29   pd=185.2 ps=205.8

* 520 ohm
XR1P  vdd   o1p   vss sky130_fd_pr__res_high_po w=5.73 l=6.85
XR1N  vdd   o1n   vss sky130_fd_pr__res_high_po w=5.73 l=6.85

* ----------------------------------------------------------------------------
* Stage 2, 0.8 mA, gain 1.26
* ----------------------------------------------------------------------------

* gm/ID 13.5, fT 17 GHz
XM2A  o2n   o1p   tail2 vss sky130_fd_pr__nfet_01v8 W=40  L=0.25 nf=4  ad=5.8  as=8.7  pd=41.16 ps=61.74
XM2B  o2p   o1n   tail2 vss sky130_fd_pr__nfet_01v8 W=40  L=0.25 nf=4  ad=5.8  as=8.7  pd=41.16 ps=61.74
XM2T  tail2 nbias vss   vss sky130_fd_pr__nfet_01v8 W=160 L=0.5  nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* 300 ohm
XR2P  vdd   o2p   vss sky130_fd_pr__res_high_po w=5.73 l=2.97
XR2N  vdd   o2n   vss sky130_fd_pr__res_high_po w=5.73 l=2.97

* ----------------------------------------------------------------------------
* Stage 3, 0.7 mA, gain 1.3, limits near 400 mVppd
* ----------------------------------------------------------------------------

* gm/ID 11.6, fT 14 GHz
XM3A  out_n o2p   tail3 vss sky130_fd_pr__nfet_01v8 W=30  L=0.3  nf=4  ad=4.35 as=6.525 pd=31.16 ps=46.74
XM3B  out_p o2n   tail3 vss sky130_fd_pr__nfet_01v8 W=30  L=0.3  nf=4  ad=4.35 as=6.525 pd=31.16 ps=46.74
XM3T  tail3 nbias vss   vss sky130_fd_pr__nfet_01v8 W=140 L=0.5  nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6

* 390 ohm loads under a shared 200 ohm, which drops the output common mode
* to about 1.58 V for the NMOS pairs that follow without touching the swing
XRC3  vdd   top3  vss sky130_fd_pr__res_high_po w=5.73 l=1.21
XR3P  top3  out_p vss sky130_fd_pr__res_high_po w=5.73 l=4.56
XR3N  top3  out_n vss sky130_fd_pr__res_high_po w=5.73 l=4.56

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* about 30 um between stages
Cw1p  o1p   vss 3f
Cw1n  o1n   vss 3f
Cw2p  o2p   vss 3f
Cw2n  o2n   vss 3f
* load side of the outputs, about 20 um
Cw3p  out_p vss 2f
Cw3n  out_n vss 2f
* tails and the shared load node, about 20 um each
Cw1t  tail1 vss 2f
Cw2t  tail2 vss 2f
Cw3t  tail3 vss 2f
Cwtop top3  vss 2f

.ends preamp
