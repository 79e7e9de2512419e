* ============================================================================
* bbpd.spice  half-rate Alexander phase detector, TSPC
* ============================================================================

* ----------------------------------------------------------------------------
* Devices and gates
* ----------------------------------------------------------------------------
.subckt bbpd_n d g s vss w=0.42
Xm d g s vss sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends bbpd_n

.subckt bbpd_p d g s vdd w=0.84
Xm d g s vdd sky130_fd_pr__pfet_01v8 W={w} L=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends bbpd_p

.subckt bbpd_inv a y vdd vss wn=0.42 wp=0.84
Xn  y a vss vss bbpd_n w={wn}
Xp  y a vdd vdd bbpd_p w={wp}
.ends bbpd_inv

* y = a xor b from both polarities of each input (AOI22)
.subckt bbpd_xor a ab b bb y vdd vss
Xn1  y   a   n1  vss bbpd_n w=0.64
Xn2  n1  b   vss vss bbpd_n w=0.64
Xn3  y   ab  n2  vss bbpd_n w=0.64
Xn4  n2  bb  vss vss bbpd_n w=0.64
Xp1  p1  a   vdd vdd bbpd_p w=1.26
Xp2  p1  b   vdd vdd bbpd_p w=1.26
Xp3  y   ab  p1  vdd bbpd_p w=1.26
Xp4  y   bb  p1  vdd bbpd_p w=1.26
.ends bbpd_xor

.subckt bbpd_nor2 a b y vdd vss
Xn1  y   a   vss vss bbpd_n w=0.42
Xn2  y   b   vss vss bbpd_n w=0.42
Xp1  p1  a   vdd vdd bbpd_p w=1.68
Xp2  y   b   p1  vdd bbpd_p w=1.68
.ends bbpd_nor2

* a nearest the output, three nfets in series at three times minimum
.subckt bbpd_nand3 a b c y vdd vss
Xn1  y   a   n1  vss bbpd_n w=1.26
Xn2  n1  b   n2  vss bbpd_n w=1.26
Xn3  n2  c   vss vss bbpd_n w=1.26
Xp1  y   a   vdd vdd bbpd_p w=1.26
Xp2  y   b   vdd vdd bbpd_p w=1.26
Xp3  y   c   vdd vdd bbpd_p w=1.26
.ends bbpd_nand3

* ----------------------------------------------------------------------------
* Flip-flops, TSPC
* ----------------------------------------------------------------------------
* Positive edge. qb is the complement of the input latch function at the
* rising ck, here not d, and it floats while ck is low. The y stack is three
* times the qb stack so y falls before qb can follow ck, which keeps the dip
* of a high qb at the rising ck near 0.2 V at ss.
.subckt bbpd_tspc_tail x ck qb vdd vss wq=0.42 wp=0.84
Xp3  y   ck  vdd vdd bbpd_p w=0.42
Xn2  y   x   s2  vss bbpd_n w={3*wq}
Xn3  s2  ck  vss vss bbpd_n w={3*wq}
Xp4  qb  y   vdd vdd bbpd_p w={wp}
Xn4  qb  ck  s3  vss bbpd_n w={wq}
Xn5  s3  y   vss vss bbpd_n w={wq}
Cwy  y   vss 0.3f
.ends bbpd_tspc_tail

.subckt bbpd_tspc d ck qb vdd vss
Xp1  s1  d   vdd vdd bbpd_p w=0.84
Xp2  x   ck  s1  vdd bbpd_p w=0.84
Xn1  x   d   vss vss bbpd_n w=0.42
Xt   x   ck  qb  vdd vss bbpd_tspc_tail
Cwx  x   vss 0.3f
.ends bbpd_tspc

* Negative edge, the dual of the above. qb floats while ck is high.
.subckt bbpd_tspcn_tail x ck qb vdd vss

* predischarge stage
Xn3  y   ck  vss vss bbpd_n w=0.42
Xp2  y   x   s2  vdd bbpd_p w=1.26
Xp3  s2  ck  vdd vdd bbpd_p w=1.26

* output latch, open while ck is low
Xn4  qb  y   vss vss bbpd_n w=0.42
Xp4  qb  ck  s3  vdd bbpd_p w=1.26
Xp5  s3  y   vdd vdd bbpd_p w=1.26

Cwy  y   vss 0.3f
.ends bbpd_tspcn_tail

.subckt bbpd_tspcn d ck qb vdd vss

* input latch, open while ck is high
Xn1  s1  d   vss vss bbpd_n w=0.64
Xn2  x   ck  s1  vss bbpd_n w=0.64
Xp1  x   d   vdd vdd bbpd_p w=0.84
Xt   x   ck  qb  vdd vss bbpd_tspcn_tail

Cwx  x   vss 0.3f
.ends bbpd_tspcn

* Vote register, qb = not (a or b or c) at the rising ck. The NOR3 is the
* input latch, so the vote takes no gate of its own.
.subckt bbpd_vote a b c ck qb vdd vss

* four pfets in series, each six times minimum for the pull-up
Xp1  s1  a   vdd vdd bbpd_p w=2.52
Xp2  s2  b   s1  vdd bbpd_p w=2.52
Xp3  s3  c   s2  vdd bbpd_p w=2.52
Xp4  x   ck  s3  vdd bbpd_p w=2.52
Xn1  x   a   vss vss bbpd_n w=0.42
Xn2  x   b   vss vss bbpd_n w=0.42
Xn3  x   c   vss vss bbpd_n w=0.42

* tail one and a half times the flop's, for the output gates
Xt   x   ck  qb  vdd vss bbpd_tspc_tail wq=0.64 wp=1.26

Cwx  x   vss 0.5f
.ends bbpd_vote

* ----------------------------------------------------------------------------
* Phase detector
* ----------------------------------------------------------------------------
.subckt bbpd d0 e0 d1 e1 clk pd_en up dn vdd vss

* Each sample is taken by a flop half a period or more after its own clock
* phase, so it may arrive nearly that late. The votes then form from flops
* alone over half a period and are registered at the falling clk, 1.5
* periods after the ck0 edge that opens the cycle.

* retime on the falling clk
* d0 and e1 half a period and three quarters of one after their phases, and
* the previous d1 half a period after its first flop
Xd0a  d0    clk   d0a_b vdd vss bbpd_tspcn
Xe1a  e1    clk   e1a_b vdd vss bbpd_tspcn
Xd1a  c_b   clk   d1a   vdd vss bbpd_tspcn

* align on the rising clk
* d1 and e0 are taken here straight from the samplers, half a period and
* three quarters of one after their clock phases.
Xd1r  d1    clk   c_b   vdd vss bbpd_tspc
Xe0r  e0    clk   q_b   vdd vss bbpd_tspc
Xd0r  d0a_b clk   b     vdd vss bbpd_tspc
Xe1r  e1a_b clk   p     vdd vss bbpd_tspc
Xd1p  d1a   clk   a_b   vdd vss bbpd_tspc

* complements
Xib   b     b_b   vdd vss bbpd_inv
Xip   p     p_b   vdd vss bbpd_inv
Xia   a_b   a     vdd vss bbpd_inv
Xiq   q_b   q     vdd vss bbpd_inv
Xic   c_b   c     vdd vss bbpd_inv

* transition votes
* Bits in time order are a (previous d1), p (previous e1), b (d0), q (e0)
* and c (d1), all held from the rising clk for one period.
Xx1   b     b_b   q     q_b   x1    vdd vss bbpd_xor
Xx2   q     q_b   c     c_b   x2    vdd vss bbpd_xor
Xx3   a     a_b   p     p_b   x3    vdd vss bbpd_xor
Xx4   p     p_b   b     b_b   x4    vdd vss bbpd_xor
Xnl   x1    x3    no_late   vdd vss bbpd_nor2
Xne   x2    x4    no_early  vdd vss bbpd_nor2

* vote registers on the falling clk
* upq is late and not early, and dnq is early and not late. They are
* positive-edge flops on an inverted clk, because the negative-edge flop
* must pull its output up through two pfets in series and glitches when they
* are sized for speed.
Xick  clk       clk_b  vdd vss bbpd_inv wn=1.26 wp=2.52  $ two registers, about 10 fF
Xup   no_late   x2   x4   clk_b  upq  vdd vss bbpd_vote
Xdn   no_early  x1   x3   clk_b  dnq  vdd vss bbpd_vote

* enable gating after the register, so pd_en acts without a clock
* Each output is also held low by the other register. The two registers can
* switch some tens of ps apart, and the cross term keeps up and dn from
* overlapping when the vote reverses in one cycle. The gate is a NAND3 and an
* inverter because a NOR3, with three pfets in series, took 190 ps at ss and
* -40 C.
Xiu   upq   upq_b vdd vss bbpd_inv
Xid   dnq   dnq_b vdd vss bbpd_inv
Xenb  pd_en en_b  vdd vss bbpd_inv
Xen   en_b  en    vdd vss bbpd_inv wn=0.84 wp=1.68  $ two NAND3 inputs, about 8 fF
Xou   upq   dnq_b en    up_b vdd vss bbpd_nand3
Xod   dnq   upq_b en    dn_b vdd vss bbpd_nand3

* outputs, sized for 10 fF
Xbu   up_b  up    vdd vss bbpd_inv wn=1.26 wp=2.52
Xbd   dn_b  dn    vdd vss bbpd_inv wn=1.26 wp=2.52

* wire loads
* flop outputs, complements and votes, about 10 um each
Cwd0a d0a_b    vss 1f
Cwe1a e1a_b    vss 1f
Cwd1a d1a      vss 1f
Cwb   b        vss 1f
Cwbb  b_b      vss 1f
Cwp   p        vss 1f
Cwpb  p_b      vss 1f
Cwa   a        vss 1f
Cwab  a_b      vss 1f
Cwq   q        vss 1f
Cwqb  q_b      vss 1f
Cwc   c        vss 1f
Cwcb  c_b      vss 1f
Cwx1  x1       vss 1f
Cwx2  x2       vss 1f
Cwx3  x3       vss 1f
Cwx4  x4       vss 1f
Cwnl  no_late  vss 1f
Cwne  no_early vss 1f
Cwupq upq      vss 1.5f
Cwdnq dnq      vss 1.5f
Cwupb upq_b    vss 1f
Cwdnb dnq_b    vss 1f
Cwen  en       vss 2f
Cwub  up_b     vss 0.5f
Cwdb  dn_b     vss 0.5f
* clk across eight flops and the clk_b inverter, about 50 um
Cwclk clk      vss 5f
Cwckb clk_b    vss 1.5f
.ends bbpd
