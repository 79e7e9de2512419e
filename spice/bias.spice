* ============================================================================
* bias.spice  constant-gm reference with three nbias outputs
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
* Output branches, 75 uA each into 15 um diodes
* ----------------------------------------------------------------------------

XPC   nbias_cml  p1         vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1   nf=6 ad=4.35  as=5.8  pd=31.74 ps=42.32
XNC   nbias_cml  nbias_cml  vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

XPH   nbias_hys  p1         vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1   nf=6 ad=4.35  as=5.8  pd=31.74 ps=42.32
XNH   nbias_hys  nbias_hys  vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

XPR   nbias_ring p1         vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1   nf=6 ad=4.35  as=5.8  pd=31.74 ps=42.32
XNR   nbias_ring nbias_ring vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* core and start-up, about 30 um each
Cwn1  n1   vss 3f
Cwp1  p1   vss 5f
Cwsu  su   vss 2f
* outputs, 50 um to the bias pins
Cwc   nbias_cml  vss 5f
Cwh   nbias_hys  vss 5f
Cwr   nbias_ring vss 5f

.ends bias
