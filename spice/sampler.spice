* ============================================================================
* sampler.spice  StrongARM sampler with SR latch
* ============================================================================

.subckt sampler in_p in_n clk q q_b vdd vss

* ----------------------------------------------------------------------------
* Clocked tail and input pair
* ----------------------------------------------------------------------------

* The summer's common mode falls to about 1.43 V at ss and 105 C, and a
* low-threshold input pair on a 12 um tail keeps the split early there.
XMtail  tail  clk   vss   vss sky130_fd_pr__nfet_01v8     W=12  L=0.15 nf=6 ad=1.74  as=2.32  pd=13.74 ps=18.32 $ 2 um fingers, which simulate at ff and -40 C
XMinp   x_n   in_p  tail  vss sky130_fd_pr__nfet_01v8_lvt W=8   L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74
XMinn   x_p   in_n  tail  vss sky130_fd_pr__nfet_01v8_lvt W=8   L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74

* ----------------------------------------------------------------------------
* Regenerative pair
* ----------------------------------------------------------------------------

* Both outputs droop to about 0.9 V at the slow corner before they split, and
* low-threshold nfets keep more overdrive there than standard ones.
XMlnn   sa_n  sa_p  x_n   vss sky130_fd_pr__nfet_01v8_lvt W=3   L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16  $ about 20 ps off the decision at ss against standard nfets
XMlnp   sa_p  sa_n  x_p   vss sky130_fd_pr__nfet_01v8_lvt W=3   L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16
XMlpn   sa_n  sa_p  vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16  $ pulls the losing side back up
XMlpp   sa_p  sa_n  vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

XMrsn   sa_n  clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrsp   sa_p  clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrxn   x_n   clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 0.84 um left more memory at ff and -40 C
XMrxp   x_p   clk   vdd   vdd sky130_fd_pr__pfet_01v8     W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------

* Each output is pulled up from its own side and pulled down from the other
* side through an inverter, so q and q_b move together. A NAND latch moves
* its second output only after the first, which took 224 ps to resolve 10 mV
* at ss and 105 C. The pull-up pfets are the only state-dependent load on the
* deciding nodes, and they set most of the memory. At 2 um they gave 25 mV
* to E0 and E1 at ff and -40 C, at 1 um 12 mV.
XMian   sab_n sa_n  vdd   vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMiann  sab_n sa_n  vss   vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMiap   sab_p sa_p  vdd   vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMiapn  sab_p sa_p  vss   vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMqp    q     sa_n  vdd   vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ the demux, the detector and 5 fF of wire
XMqn    q     sab_p vss   vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbp    q_b   sa_p  vdd   vdd sky130_fd_pr__pfet_01v8     W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbn    q_b   sab_n vss   vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* keepers, long so the drivers win at once
XMkqp   q     q_b   vdd   vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkqn   q     q_b   vss   vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkbp   q_b   q     vdd   vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkbn   q_b   q     vss   vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwtail  tail  vss 1f     $ 10 um
Cwxn    x_n   vss 1f     $ 10 um
Cwxp    x_p   vss 1f
Cwsan   sa_n  vss 2f     $ 20 um, latch to SR gates
Cwsbn   sab_n vss 0.5f
Cwsbp   sab_p vss 0.5f
Cwsap   sa_p  vss 2f
Cwq     q     vss 1f     $ 10 um to the pin
Cwqb    q_b   vss 1f

.ends sampler
