* ============================================================================
* hysteresis.spice  latching stage with isolated latch node
* ============================================================================

.subckt hysteresis in_p in_n out_p out_n nbias vdd vss

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* split tails, 5 uA/um mirrors
XMt1p tail1p nbias  vss    vss sky130_fd_pr__nfet_01v8   W=30 L=0.5  nf=5  ad=5.22 as=5.22  pd=37.74 ps=37.74 $ 150 uA
XMt1n tail1n nbias  vss    vss sky130_fd_pr__nfet_01v8   W=30 L=0.5  nf=5  ad=5.22 as=5.22  pd=37.74 ps=37.74

* Rdeg brings the pair's gm down to 0.57 of its value at DC, and Cdeg (1 pF)
* restores it above about 220 MHz. The ramp window is set by the DC gm, while
* the edge pulses see the full gm, so a 60 mV pulse still flips the latch at
* ss with the window above 70 mV.
XRdeg tail1p tail1n vss        sky130_fd_pr__res_high_po w=2.85 l=4.31                                 $ 750 ohm
XCdeg tail1p tail1n            sky130_fd_pr__cap_mim_m3_1 w=22 l=22

XM1p  lat_n  in_p   tail1p vss sky130_fd_pr__nfet_01v8   W=16 L=0.25 nf=4  ad=2.32 as=3.48  pd=17.16 ps=25.74 $ gm/ID 13.6, fT 16 GHz, WL 4 um2 for offset
XM1n  lat_p  in_n   tail1n vss sky130_fd_pr__nfet_01v8   W=16 L=0.25 nf=4  ad=2.32 as=3.48  pd=17.16 ps=25.74

* ----------------------------------------------------------------------------
* Feedback pair
* ----------------------------------------------------------------------------

* Tail3 is 47 uA from vdd less a vgs across Rref, plus 60 uA mirrored from
* nbias. Rref alone moved the window by -20% at ss and +15% at ff, the
* mirror alone by +10% and -14%. The blend holds it within 2% of tt. The
* window rises steeply with this current (59 mV at 92 uA, 77 mV here), and
* 77 mV keeps the 30-sample mismatch run above 65 mV.
XRref vdd    fbref  vss        sky130_fd_pr__res_high_po w=0.35 l=53.2                                 $ 51 kohm, 19.5 uA
XMref fbref  fbref  vss    vss sky130_fd_pr__nfet_01v8   W=4  L=0.5  nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58
XMt3  tail3  fbref  vss    vss sky130_fd_pr__nfet_01v8   W=9  L=0.5  nf=2  ad=1.305 as=2.61 pd=9.58  ps=19.16 $ 47 uA
XMt4  tail3  nbias  vss    vss sky130_fd_pr__nfet_01v8   W=12 L=0.5  nf=2  ad=1.74 as=3.48  pd=12.58 ps=25.16 $ 60 uA

* Positive feedback is taken from the outputs, so the loop holds two gain
* stages. A cross-coupled pair on the latch node alone reached a loop gain
* of only about 2.7 within the input pair's headroom.
XM3p  lat_n  out_p  tail3  vss sky130_fd_pr__nfet_01v8   W=6  L=0.25 nf=1  ad=1.74 as=1.74  pd=12.58 ps=12.58 $ gm/ID 14, 53 uA
XM3n  lat_p  out_n  tail3  vss sky130_fd_pr__nfet_01v8   W=6  L=0.25 nf=1  ad=1.74 as=1.74  pd=12.58 ps=12.58

* latch loads, 1.25 V common mode
XR1p  vdd    lat_p  vss        sky130_fd_pr__res_high_po w=1.41 l=10.85                                $ 3.0 kohm
XR1n  vdd    lat_n  vss        sky130_fd_pr__res_high_po w=1.41 l=10.85

* ----------------------------------------------------------------------------
* Isolating pair
* ----------------------------------------------------------------------------

XMt2  tail2  nbias  vss    vss sky130_fd_pr__nfet_01v8   W=60 L=0.5  nf=10 ad=8.7  as=10.44 pd=62.9  ps=75.48 $ 300 uA
XM2p  out_p  lat_n  tail2  vss sky130_fd_pr__nfet_01v8   W=10 L=0.25 nf=2  ad=1.45 as=2.9   pd=10.58 ps=21.16 $ gm/ID 11.6, fT 20 GHz, L 0.25 for offset
XM2n  out_n  lat_p  tail2  vss sky130_fd_pr__nfet_01v8   W=10 L=0.25 nf=2  ad=1.45 as=2.9   pd=10.58 ps=21.16
XR2p  vdd    out_p  vss        sky130_fd_pr__res_high_po w=1.41 l=3.04                                 $ 1.2 kohm, +-0.26 V held
XR2n  vdd    out_n  vss        sky130_fd_pr__res_high_po w=1.41 l=3.04

.ends hysteresis
