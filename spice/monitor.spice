* ============================================================================
* monitor.spice  StrongARM monitor with 6-bit threshold DAC
* ============================================================================

.subckt monitor_mux2 a b sel sel_b out vdd
XMa     out   sel    a     vdd sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMb     out   sel_b  b     vdd sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends monitor_mux2

.subckt monitor_inv a y vdd vss
XMp     y     a      vdd   vdd sky130_fd_pr__pfet_01v8   W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMn     y     a      vss   vss sky130_fd_pr__nfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends monitor_inv

.subckt monitor in_p in_n clk code0 code1 code2 code3 code4 code5 q q_b vdd vss

* ----------------------------------------------------------------------------
* Clocked tail, input pair and threshold pairs
* ----------------------------------------------------------------------------

* Both threshold pairs copy the input pair and sit at its common mode, so a
* reference difference moves the threshold by a similar voltage (1.15 times
* at ss).
XMtail  tail  clk    vss   vss sky130_fd_pr__nfet_01v8   W=24   L=0.15 nf=8 ad=3.48  as=4.35  pd=26.32 ps=32.9 $ three pairs share it
XMinp   x_n   in_p   tail  vss sky130_fd_pr__nfet_01v8   W=8    L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74 $ same as the sampler, same load on the summer
XMinn   x_p   in_n   tail  vss sky130_fd_pr__nfet_01v8   W=8    L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74
XMcp    x_n   ref_cp tail  vss sky130_fd_pr__nfet_01v8   W=8    L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74 $ coarse pair, code5..3
XMcn    x_p   ref_cn tail  vss sky130_fd_pr__nfet_01v8   W=8    L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74
XMfp    x_n   ref_fp tail  vss sky130_fd_pr__nfet_01v8   W=8    L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74 $ fine pair, code2..0
XMfn    x_p   ref_fn tail  vss sky130_fd_pr__nfet_01v8   W=8    L=0.15 nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74

* ----------------------------------------------------------------------------
* Regenerative pair and precharge
* ----------------------------------------------------------------------------

* Each x node carries three drains and the tail charges through them. With
* 0.84 um precharge pfets the x nodes stopped 0.1 to 0.2 V short of the
* supply at the slow corner and unequal, which made decisions depend on the
* previous one. 3 um pfets bring them within 10 mV.
XMlnn   sa_n  sa_p   x_n   vss sky130_fd_pr__nfet_01v8_lvt W=3    L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16
XMlnp   sa_p  sa_n   x_p   vss sky130_fd_pr__nfet_01v8_lvt W=3    L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16
XMlpn   sa_n  sa_p   vdd   vdd sky130_fd_pr__pfet_01v8   W=2    L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16
XMlpp   sa_p  sa_n   vdd   vdd sky130_fd_pr__pfet_01v8   W=2    L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16
XMrsn   sa_n  clk    vdd   vdd sky130_fd_pr__pfet_01v8   W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrsp   sa_p  clk    vdd   vdd sky130_fd_pr__pfet_01v8   W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrxn   x_n   clk    vdd   vdd sky130_fd_pr__pfet_01v8   W=3    L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16
XMrxp   x_p   clk    vdd   vdd sky130_fd_pr__pfet_01v8   W=3    L=0.15 nf=2 ad=0.435 as=0.87  pd=3.58  ps=7.16

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------

XMqpa   q     sa_n   vdd   vdd sky130_fd_pr__pfet_01v8   W=2    L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16
XMqpb   q     q_b    vdd   vdd sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMqnb   q     q_b    q_s   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqna   q_s   sa_n   vss   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbpa   q_b   sa_p   vdd   vdd sky130_fd_pr__pfet_01v8   W=2    L=0.15 nf=2 ad=0.29  as=0.58  pd=2.58  ps=5.16
XMbpb   q_b   q      vdd   vdd sky130_fd_pr__pfet_01v8   W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMbnb   q_b   q      qb_s  vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbna   qb_s  sa_p   vss   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------

Xinv0   code0  code0_b vdd vss monitor_inv
Xinv1   code1  code1_b vdd vss monitor_inv
Xinv2   code2  code2_b vdd vss monitor_inv
Xinv3   code3  code3_b vdd vss monitor_inv
Xinv4   code4  code4_b vdd vss monitor_inv
Xinv5   code5  code5_b vdd vss monitor_inv

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------

* 112 units from s0 to s112, 1.55 mV each at tt, centred on 1.5 V. The
* ends are single long resistors of the same material, so the span follows
* the supply and the centre moves little with corner. Ladder current 6 uA.
XRbot   s0    vss  vss   sky130_fd_pr__res_high_po W=0.69 L=498    $ 236 kohm
XRtop   s112  vdd  vss   sky130_fd_pr__res_high_po W=0.69 L=74     $ 35 kohm

* Taps exist only where the selection reads them. A unit (W 2.85, L 1) is
* 257 ohm, of which 143 ohm is the two poly heads, so a segment of n units is
* one resistor whose body makes up n units with a single pair of heads:
* L 3.26 for 2 units (514 ohm) and L 34.86 for 16 units (4.11 kohm).
XRc0    s0    s16   vss   sky130_fd_pr__res_high_po W=2.85 L=34.86
XRc1    s16   s32   vss   sky130_fd_pr__res_high_po W=2.85 L=34.86
XRc2    s32   s48   vss   sky130_fd_pr__res_high_po W=2.85 L=34.86
XRf0    s48   s50   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRf1    s50   s52   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRf2    s52   s54   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRf3    s54   s56   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRf4    s56   s58   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRf5    s58   s60   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRf6    s60   s62   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRf7    s62   s64   vss   sky130_fd_pr__res_high_po W=2.85 L=3.26
XRc3    s64   s80   vss   sky130_fd_pr__res_high_po W=2.85 L=34.86
XRc4    s80   s96   vss   sky130_fd_pr__res_high_po W=2.85 L=34.86
XRc5    s96   s112  vss   sky130_fd_pr__res_high_po W=2.85 L=34.86

* ----------------------------------------------------------------------------
* Tap selection
* ----------------------------------------------------------------------------

* Segmented selection. The coarse taps are 16 units apart and the fine taps
* 2 units apart, each pair mirrored about s56, so code 32 gives zero on both
* pairs and one code moves the summed difference by 4 units. Pass pfets
* suffice because every tap sits above 1.3 V.
Xscp0_0 s112   s96    code3 code3_b cp0_0  vdd monitor_mux2
Xscp0_1 s80    s64    code3 code3_b cp0_1  vdd monitor_mux2
Xscp0_2 s48    s32    code3 code3_b cp0_2  vdd monitor_mux2
Xscp0_3 s16    s0     code3 code3_b cp0_3  vdd monitor_mux2
Xscp1_0 cp0_0  cp0_1  code4 code4_b cp1_0  vdd monitor_mux2
Xscp1_1 cp0_2  cp0_3  code4 code4_b cp1_1  vdd monitor_mux2
Xscp2_0 cp1_0  cp1_1  code5 code5_b ref_cp vdd monitor_mux2

Xscn0_0 s0     s16    code3 code3_b cn0_0  vdd monitor_mux2
Xscn0_1 s32    s48    code3 code3_b cn0_1  vdd monitor_mux2
Xscn0_2 s64    s80    code3 code3_b cn0_2  vdd monitor_mux2
Xscn0_3 s96    s112   code3 code3_b cn0_3  vdd monitor_mux2
Xscn1_0 cn0_0  cn0_1  code4 code4_b cn1_0  vdd monitor_mux2
Xscn1_1 cn0_2  cn0_3  code4 code4_b cn1_1  vdd monitor_mux2
Xscn2_0 cn1_0  cn1_1  code5 code5_b ref_cn vdd monitor_mux2

Xsfp0_0 s64    s62    code0 code0_b fp0_0  vdd monitor_mux2
Xsfp0_1 s60    s58    code0 code0_b fp0_1  vdd monitor_mux2
Xsfp0_2 s56    s54    code0 code0_b fp0_2  vdd monitor_mux2
Xsfp0_3 s52    s50    code0 code0_b fp0_3  vdd monitor_mux2
Xsfp1_0 fp0_0  fp0_1  code1 code1_b fp1_0  vdd monitor_mux2
Xsfp1_1 fp0_2  fp0_3  code1 code1_b fp1_1  vdd monitor_mux2
Xsfp2_0 fp1_0  fp1_1  code2 code2_b ref_fp vdd monitor_mux2

Xsfn0_0 s48    s50    code0 code0_b fn0_0  vdd monitor_mux2
Xsfn0_1 s52    s54    code0 code0_b fn0_1  vdd monitor_mux2
Xsfn0_2 s56    s58    code0 code0_b fn0_2  vdd monitor_mux2
Xsfn0_3 s60    s62    code0 code0_b fn0_3  vdd monitor_mux2
Xsfn1_0 fn0_0  fn0_1  code1 code1_b fn1_0  vdd monitor_mux2
Xsfn1_1 fn0_2  fn0_3  code1 code1_b fn1_1  vdd monitor_mux2
Xsfn2_0 fn1_0  fn1_1  code2 code2_b ref_fn vdd monitor_mux2

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

* The threshold gates kick their taps down when the tail falls. The kick
* measured 70 mV with 0.13 pF of decoupling, and 0.4 pF cuts it about
* threefold. It is common to all four references, so it mostly scales the
* span.
XCdcp   ref_cp vss  sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCdcn   ref_cn vss  sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCdfp   ref_fp vss  sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCdfn   ref_fn vss  sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwtail  tail   vss 2f     $ 20 um
Cwxn    x_n    vss 1.5f   $ 15 um
Cwxp    x_p    vss 1.5f
Cwsan   sa_n   vss 2f     $ 20 um
Cwsap   sa_p   vss 2f
Cwq     q      vss 1f     $ 10 um
Cwqb    q_b    vss 1f
Cwrcp   ref_cp vss 3f     $ 30 um from the ladder
Cwrcn   ref_cn vss 3f
Cwrfp   ref_fp vss 3f
Cwrfn   ref_fn vss 3f

.ends monitor
