* ============================================================================
* linear.spice  broadband stage, feedback pair swapped to negative
* ============================================================================

.subckt linear in_p in_n out_p out_n nbias vdd vss

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------

* input and isolating pairs, 5 uA/um mirrors
XMt1  tail1 nbias vss   vss sky130_fd_pr__nfet_01v8     W=40 L=0.5  nf=8  ad=5.8  as=7.25  pd=42.32 ps=52.9  $ 200 uA
XMt2  tail2 nbias vss   vss sky130_fd_pr__nfet_01v8     W=60 L=0.5  nf=10 ad=8.7  as=10.44 pd=62.9  ps=75.48 $ 300 uA

* feedback tail, reference as in the hysteresis stage
XRref vdd   fbref vss       sky130_fd_pr__res_high_po   w=0.35 l=53.2                                  $ 51 kohm, 19.5 uA
XMref fbref fbref vss   vss sky130_fd_pr__nfet_01v8     W=4  L=0.5  nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58
XMt3  tail3 fbref vss   vss sky130_fd_pr__nfet_01v8     W=6  L=0.5  nf=2  ad=0.87 as=1.74  pd=6.58  ps=13.16 $ 28 uA
XMt4  tail3 nbias vss   vss sky130_fd_pr__nfet_01v8     W=4  L=0.5  nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58  $ 19 uA

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* input pair, small because its offset only shifts the pulse baseline
XM1p  lat_n in_p  tail1 vss sky130_fd_pr__nfet_01v8     W=6  L=0.15 nf=1  ad=1.74 as=1.74  pd=12.58 ps=12.58 $ gm/ID 12, fT 44 GHz
XM1n  lat_p in_n  tail1 vss sky130_fd_pr__nfet_01v8     W=6  L=0.15 nf=1  ad=1.74 as=1.74  pd=12.58 ps=12.58

* Drains go to the same-side latch node, so the output pulls its own input
* node back. Tail3 sets the loop gain, about 2 here, for 3 dB of gain
* and under 0.2 dB of peaking.
XM3p  lat_p out_p tail3 vss sky130_fd_pr__nfet_01v8     W=10 L=0.15 nf=2  ad=1.45 as=2.9   pd=10.58 ps=21.16 $ gm/ID 18, 24 uA
XM3n  lat_n out_n tail3 vss sky130_fd_pr__nfet_01v8     W=10 L=0.15 nf=2  ad=1.45 as=2.9   pd=10.58 ps=21.16

* loads, 1.58 V common mode
XR1p  vdd   lat_p vss       sky130_fd_pr__res_high_po   w=1.41 l=6.51                                  $ 2.0 kohm
XR1n  vdd   lat_n vss       sky130_fd_pr__res_high_po   w=1.41 l=6.51

* ----------------------------------------------------------------------------
* Isolating pair
* ----------------------------------------------------------------------------

XM2p  out_p lat_n tail2 vss sky130_fd_pr__nfet_01v8     W=12 L=0.15 nf=2  ad=1.74 as=3.48  pd=12.58 ps=25.16 $ gm/ID 13, fT 36 GHz
XM2n  out_n lat_p tail2 vss sky130_fd_pr__nfet_01v8     W=12 L=0.15 nf=2  ad=1.74 as=3.48  pd=12.58 ps=25.16
XR2p  vdd   out_p vss       sky130_fd_pr__res_high_po   w=1.41 l=3.04                                  $ 1.2 kohm
XR2n  vdd   out_n vss       sky130_fd_pr__res_high_po   w=1.41 l=3.04

.ends linear
