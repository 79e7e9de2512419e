* ============================================================================
* preamp.spice  three-stage CML preamplifier
* ============================================================================

.subckt preamp in_p in_n out_p out_n nbias vdd vss

* ----------------------------------------------------------------------------
* Stage 1, 1.5 mA
* ----------------------------------------------------------------------------

* gm/ID 11.7, fT 10 GHz. L 0.35 and 15 um2 a side keep the pair's offset
* near 1.4 mV sigma, at the cost of about 120 fF on each plate
XM1A  o1n   in_p  tail1 vss sky130_fd_pr__nfet_01v8 W=44  L=0.35 nf=4  ad=6.38 as=9.57 pd=45.16 ps=67.74
XM1B  o1p   in_n  tail1 vss sky130_fd_pr__nfet_01v8 W=44  L=0.35 nf=4  ad=6.38 as=9.57 pd=45.16 ps=67.74
XM1T  tail1 nbias vss   vss sky130_fd_pr__nfet_01v8 W=320 L=0.5  nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

* 333 ohm at tt. Stage 1 sets the bandwidth, so its current was raised and
* its loads shortened to move its pole out, and the bandwidth won was spent
* on stage 2's gain. With 0.85 mA and 460 ohm the gain fell to 9.5 dB at
* ff, 1.71 V and 105 C.
XR1P  vdd   o1p   vss sky130_fd_pr__res_high_po w=5.73 l=4.6
XR1N  vdd   o1n   vss sky130_fd_pr__res_high_po w=5.73 l=4.6

* ----------------------------------------------------------------------------
* Stage 2, 0.8 mA
* ----------------------------------------------------------------------------

* gm/ID 12.7, fT 38 GHz. Short and narrow, because its gate load on o1 set
* the bandwidth into the core (1.92 GHz at ss with W 40, L 0.25), and the
* offset loop now removes the offset that the longer pair was sized for
XM2A  o2n   o1p   tail2 vss sky130_fd_pr__nfet_01v8 W=30  L=0.15 nf=4  ad=4.35 as=6.525 pd=31.16 ps=46.74
XM2B  o2p   o1n   tail2 vss sky130_fd_pr__nfet_01v8 W=30  L=0.15 nf=4  ad=4.35 as=6.525 pd=31.16 ps=46.74
XM2T  tail2 nbias vss   vss sky130_fd_pr__nfet_01v8 W=160 L=0.5  nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* 401 ohm, long for gain because this stage's pole lies near 6 GHz
XR2P  vdd   o2p   vss sky130_fd_pr__res_high_po w=5.73 l=5.8
XR2N  vdd   o2n   vss sky130_fd_pr__res_high_po w=5.73 l=5.8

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
* Offset loop
* ----------------------------------------------------------------------------

* The outputs are filtered, amplified and fed back with negative sign into
* the stage 1 loads. Loop gain is about 5 at tt, so the output offset falls
* from 6.9 to 1.8 mV rms over 30 samples (preamp_loop_offset, 1.4 mV before
* stage 1 went to 1.5 mA). The aux
* pair's own offset passes 1:1 to the output, so it is long and wide.

* 1.1 Mohm a side on 0.8 pF differential, 1.8 us open loop. The high-pass
* corner (1 + loop gain) / 2 pi tau sits at 0.35 to 0.65 MHz over the
* corners, far below PRBS7's 11.8 MHz line, and settles in a few us.
XRFP  out_p fb_p  vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
XRFN  out_n fb_n  vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
XCF   fb_p  fb_n      sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* aux pair, gain 6.8, 40 um2 for 0.8 mV sigma
XMAA  an    fb_p  taila vss sky130_fd_pr__nfet_01v8 W=20  L=2    nf=2  ad=2.9  as=5.8  pd=21.16 ps=42.32   $ gm/ID 18.5
XMAB  ap    fb_n  taila vss sky130_fd_pr__nfet_01v8 W=20  L=2    nf=2  ad=2.9  as=5.8  pd=21.16 ps=42.32
XMAT  taila nbias vss   vss sky130_fd_pr__nfet_01v8 W=4   L=0.5  nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58    $ 20 uA

* 41 kohm, about 0.37 V down, which leaves the correction tail 0.42 V at ss
XRAP  vdd   ap    vss sky130_fd_pr__res_high_po w=0.35 l=40
XRAN  vdd   an    vss sky130_fd_pr__res_high_po w=0.35 l=40

* correction pair, gm 1.05 mS, kept small for its drain load on o1
XMCA  o1p   ap    tailc vss sky130_fd_pr__nfet_01v8 W=12  L=0.5  nf=2  ad=1.74 as=3.48 pd=12.58 ps=25.16   $ gm/ID 10.8
XMCB  o1n   an    tailc vss sky130_fd_pr__nfet_01v8 W=12  L=0.5  nf=2  ad=1.74 as=3.48 pd=12.58 ps=25.16
XMCT  tailc nbias vss   vss sky130_fd_pr__nfet_01v8 W=40  L=0.5  nf=4  ad=5.8  as=7.25 pd=42.32 ps=52.9    $ 200 uA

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
* filter and aux pair, about 40 um
Cwfp  fb_p  vss 4f
Cwfn  fb_n  vss 4f
Cwap  ap    vss 4f
Cwan  an    vss 4f

.ends preamp
