* ============================================================================
* clock_buffer.spice  ring phases to full-swing quadrature clocks
* ============================================================================

.subckt clock_buffer ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd vss

* paths
Xpath0    ph0 mid0   ck0   vdd vss clock_buffer_path
Xpath90   ph2 mid90  ck90  vdd vss clock_buffer_path
Xpath180  ph4 mid180 ck180 vdd vss clock_buffer_path
Xpath270  ph6 mid270 ck270 vdd vss clock_buffer_path

* complementary pairs tied at mid-chain
* Weak cross-coupled inverters pull ck0 against ck180 and ck90 against ck270,
* which holds each pair complementary and the duty cycle near 50%.
Xnk0     mid180 mid0   vss    vss  sky130_fd_pr__nfet_01v8      W=0.6   L=0.15 nf=1       ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpk0     mid180 mid0   vdd    vdd  sky130_fd_pr__pfet_01v8      W=1.2   L=0.15 nf=1       ad=0.348 as=0.348 pd=2.98 ps=2.98
Xnk180   mid0   mid180 vss    vss  sky130_fd_pr__nfet_01v8      W=0.6   L=0.15 nf=1       ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpk180   mid0   mid180 vdd    vdd  sky130_fd_pr__pfet_01v8      W=1.2   L=0.15 nf=1       ad=0.348 as=0.348 pd=2.98 ps=2.98
Xnk90    mid270 mid90  vss    vss  sky130_fd_pr__nfet_01v8      W=0.6   L=0.15 nf=1       ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpk90    mid270 mid90  vdd    vdd  sky130_fd_pr__pfet_01v8      W=1.2   L=0.15 nf=1       ad=0.348 as=0.348 pd=2.98 ps=2.98
Xnk270   mid90  mid270 vss    vss  sky130_fd_pr__nfet_01v8      W=0.6   L=0.15 nf=1       ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpk270   mid90  mid270 vdd    vdd  sky130_fd_pr__pfet_01v8      W=1.2   L=0.15 nf=1       ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends clock_buffer


* ============================================================================
* one path, four tapered inverters
* ============================================================================

.subckt clock_buffer_path in mid out vdd vss

* input, 2.2 fF on the phase with the Miller charge
* P/N of 1.4 puts the threshold where the ck duty cycle is 50% at tt.
Xn1      x1     in     vss    vss  sky130_fd_pr__nfet_01v8      W=0.7   L=0.15 nf=1       ad=0.203 as=0.203 pd=1.98 ps=1.98
Xp1      x1     in     vdd    vdd  sky130_fd_pr__pfet_01v8      W=1     L=0.15 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58

* taper of about 3
Xn2      mid    x1     vss    vss  sky130_fd_pr__nfet_01v8      W=2.4   L=0.15 nf=1       ad=0.696 as=0.696 pd=5.38 ps=5.38
Xp2      mid    x1     vdd    vdd  sky130_fd_pr__pfet_01v8      W=4.8   L=0.15 nf=1       ad=1.392 as=1.392 pd=10.18 ps=10.18
Xn3      x3     mid    vss    vss  sky130_fd_pr__nfet_01v8      W=4     L=0.15 nf=1 m=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp3      x3     mid    vdd    vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15 nf=1 m=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

* output, 24/48 um
* Sized for load pulling rather than edge rate. 30 fF of extra load moves an
* edge by 4.3 ps, and edges are 17 to 20 ps into 40 fF.
Xn4      out    x3     vss    vss  sky130_fd_pr__nfet_01v8      W=3     L=0.15 nf=1 m=8   ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp4      out    x3     vdd    vdd  sky130_fd_pr__pfet_01v8      W=6     L=0.15 nf=1 m=8   ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads, 5 to 20 um
Cwx1    x1    vss 0.5f
Cwmid   mid   vss 1.5f
Cwx3    x3    vss 1f
Cwout   out   vss 2f

.ends clock_buffer_path
