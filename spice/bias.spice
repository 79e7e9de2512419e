* ============================================================================
* bias.spice  constant-gm and Vbe/R references, three nbias outputs
* ============================================================================

.subckt bias vdd vss nbias_cml nbias_hys nbias_ring

* ----------------------------------------------------------------------------
* Beta-multiplier core, 25 uA a branch
* ----------------------------------------------------------------------------

* 5 uA/um, same device and length as the output diodes
XMN1  n1   n1   vss  vss  sky130_fd_pr__nfet_01v8  W=5    L=0.5 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
* K = 4
XMN2  p1   n1   src  vss  sky130_fd_pr__nfet_01v8  W=20   L=0.5 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74
* about 3.1 k, trimmed for 5 uA/um in the output diodes at tt
XRS   src  vss  vss       sky130_fd_pr__res_high_po w=1.41 l=11.5

* L 1 to hold the mirror ratio over the supply range
XMP1  p1   p1   vdd  vdd  sky130_fd_pr__pfet_01v8  W=10   L=1   nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16
XMP2  n1   p1   vdd  vdd  sky130_fd_pr__pfet_01v8  W=10   L=1   nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16

* pbias tied to vdd, so a supply step moves the mirrors' vsg less
XCP   p1   vdd            sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* weak pull-up, about 1.5 uA
XMS1  su   vss  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=8   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMS2  su   n1   vss  vss  sky130_fd_pr__nfet_01v8  W=2    L=0.5 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMS3  p1   su   vss  vss  sky130_fd_pr__nfet_01v8  W=1    L=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Front-end outputs, 75 uA each into 15 um diodes
* ----------------------------------------------------------------------------

XPC   nbias_cml  p1         vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1   nf=6 ad=4.35  as=5.8  pd=31.74 ps=42.32
XNC   nbias_cml  nbias_cml  vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

XPH   nbias_hys  p1         vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1   nf=6 ad=4.35  as=5.8  pd=31.74 ps=42.32
XNH   nbias_hys  nbias_hys  vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* ----------------------------------------------------------------------------
* Vbe/R reference for the ring
* ----------------------------------------------------------------------------

* The ring speeds up with temperature at a fixed current, so its current is a
* Vbe/R current, which falls. The pnp and the amplifier run from the core's
* mirrors, so the core's start-up also starts this loop.

* pnp at 2.5 uA
XPQ   vbe  p1   vdd  vdd  sky130_fd_pr__pfet_01v8  W=1    L=1   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQ1   vss  vss  vbe       sky130_fd_pr__pnp_05v5_W0p68L0p68

* amplifier, low-threshold nfet pair, 10 uA tail from the core
* A pfet pair would need its tail above vdd with the 0.6 to 0.9 V input, and
* the standard nfet leaves the tail under 0.1 V at 105 C.
XNT   tail n1   vss  vss  sky130_fd_pr__nfet_01v8      W=2  L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA   amir vbe  tail vss  sky130_fd_pr__nfet_01v8_lvt  W=4  L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB   aout vrr  tail vss  sky130_fd_pr__nfet_01v8_lvt  W=4  L=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA   amir amir vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB   aout amir vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, the follower to vrr is fast
XCG   aout vss            sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* 7.8 uA at 27 C through 100 k
* res_high_po because ngspice applies its temperature coefficients, which it
* drops for res_xhigh_po. Half the current leaves the follower out of triode
* at ss and -40 C.
XNF   pvr  aout vrr  vss  sky130_fd_pr__nfet_01v8_lvt W=10 L=1   nf=2 ad=1.45   as=2.9    pd=11.16 ps=22.32
XRV   vrr  vss  vss       sky130_fd_pr__res_high_po w=0.5 l=150
XPV   pvr  pvr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=1   nf=2 ad=2.32   as=4.64   pd=18.58 ps=37.16

* ----------------------------------------------------------------------------
* Ring output, 33 uA at 27 C
* ----------------------------------------------------------------------------

* Vbe/R less a constant-gm share, 112% and -12% at 27 C
* Vbe/R alone falls by 1.33 over -40 to 105 C, too little for the ring, so a
* copy of the core's current is taken away. The blend sets the ring's drift
* at fixed codes, and the ring bench sets the sink's width.
XPRV  nbias_ring pvr        vdd vdd sky130_fd_pr__pfet_01v8_lvt W=71 L=1   nf=7 ad=10.3  as=11.77 pd=75.7  ps=86.52 $ 4.4 times the diode, 37 uA at 27 C
XNS   nbias_ring n1         vss vss sky130_fd_pr__nfet_01v8     W=1  L=0.5 nf=1 ad=0.29  as=0.29 pd=2.58  ps=2.58 $ one fifth of the core's diode, 3.9 uA at 27 C
XNR   nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8     W=7.5 L=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 4.4 uA/um, near the front-end diodes

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* core and start-up, about 30 um each
Cwn1  n1   vss 3f
Cwp1  p1   vss 5f
Cwsu  su   vss 2f
* Vbe/R loop, about 30 um each
Cwvbe  vbe  vss 3f
Cwaout aout vss 3f
Cwtail tail vss 2f
Cwvrr  vrr  vss 3f
Cwpvr  pvr  vss 3f
* outputs, 50 um to the bias pins
Cwc   nbias_cml  vss 5f
Cwh   nbias_hys  vss 5f
Cwr   nbias_ring vss 5f

.ends bias
