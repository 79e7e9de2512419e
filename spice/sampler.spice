* ============================================================================
* sampler.spice  StrongARM sampler with NAND SR latch
* ============================================================================

.subckt sampler in_p in_n clk q q_b vdd vss

* ----------------------------------------------------------------------------
* Clocked tail and input pair
* ----------------------------------------------------------------------------

XMtail  tail  clk   vss   vss sky130_fd_pr__nfet_01v8     W=8   L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74 $ 8 um against 4 um: 25 ps off the decision at ss
XMinp   x_n   in_p  tail  vss sky130_fd_pr__nfet_01v8     W=8   L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74 $ sigma Vt 4.5 mV from the kit's mismatch terms
XMinn   x_p   in_n  tail  vss sky130_fd_pr__nfet_01v8     W=8   L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74

* ----------------------------------------------------------------------------
* Regenerative pair
* ----------------------------------------------------------------------------

* Both outputs droop to about 0.9 V at the slow corner before they split, and
* low-threshold nfets keep more overdrive there than standard ones.
XMlnn   sa_n  sa_p  x_n   vss sky130_fd_pr__nfet_01v8_lvt W=3   L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16  $ about 20 ps off the decision at ss against standard nfets
XMlnp   sa_p  sa_n  x_p   vss sky130_fd_pr__nfet_01v8_lvt W=3   L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16
XMlpn   sa_n  sa_p  vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16  $ pulls the losing side back up, which frees the SR stack
XMlpp   sa_p  sa_n  vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

XMrsn   sa_n  clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrsp   sa_p  clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrxn   x_n   clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrxp   x_p   clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------

* The nfet driven from the StrongARM sits at the bottom of each stack. Its gate
* then sees the same channel charge whatever the latch holds, which keeps the
* held state from loading one output more than the other (about 4 mV
* of hysteresis each way at tt, against more than 24 mV with the stack the
* other way round).
XMqpa   q     sa_n  vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16  $ drives 10 fF directly
XMqpb   q     q_b   vdd   vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper only
XMqnb   q     q_b   q_s   vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqna   q_s   sa_n  vss   vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbpa   q_b   sa_p  vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16
XMbpb   q_b   q     vdd   vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbnb   q_b   q     qb_s  vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbna   qb_s  sa_p  vss   vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwtail  tail  vss 1f     $ 10 um
Cwxn    x_n   vss 1f     $ 10 um
Cwxp    x_p   vss 1f
Cwsan   sa_n  vss 2f     $ 20 um, latch to SR gates
Cwsap   sa_p  vss 2f
Cwq     q     vss 1f     $ 10 um to the pin
Cwqb    q_b   vss 1f

.ends sampler
