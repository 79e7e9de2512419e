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

* y = not (a or b or c), sized for 10 fF
.subckt bbpd_nor3 a b c y vdd vss
Xn1  y   a   vss vss bbpd_n w=0.84
Xn2  y   b   vss vss bbpd_n w=0.84
Xn3  y   c   vss vss bbpd_n w=0.84
Xp1  p1  a   vdd vdd bbpd_p w=4.2
Xp2  p2  b   p1  vdd bbpd_p w=4.2
Xp3  y   c   p2  vdd bbpd_p w=4.2
.ends bbpd_nor3

* ----------------------------------------------------------------------------
* Flip-flops, TSPC
* ----------------------------------------------------------------------------
* Positive edge. qb is the complement of the input latch function at the
* rising ck, here not d, and it floats while ck is low. The y stack is three
* times the qb stack so y falls before qb can follow ck, which keeps the dip
* of a high qb at the rising ck near 0.2 V at ss.
.subckt bbpd_tspc_tail x ck qb vdd vss
Xp3  y   ck  vdd vdd bbpd_p w=0.42
Xn2  y   x   s2  vss bbpd_n w=1.26
Xn3  s2  ck  vss vss bbpd_n w=1.26
Xp4  qb  y   vdd vdd bbpd_p w=0.84
Xn4  qb  ck  s3  vss bbpd_n w=0.42
Xn5  s3  y   vss vss bbpd_n w=0.42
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
.subckt bbpd_tspcn d ck qb vdd vss

* input latch, open while ck is high
Xn1  s1  d   vss vss bbpd_n w=0.64
Xn2  x   ck  s1  vss bbpd_n w=0.64
Xp1  x   d   vdd vdd bbpd_p w=0.84

* predischarge stage
Xn3  y   ck  vss vss bbpd_n w=0.42
Xp2  y   x   s2  vdd bbpd_p w=1.26
Xp3  s2  ck  vdd vdd bbpd_p w=1.26

* output latch, open while ck is low
Xn4  qb  y   vss vss bbpd_n w=0.42
Xp4  qb  ck  s3  vdd bbpd_p w=1.26
Xp5  s3  y   vdd vdd bbpd_p w=1.26

Cwx  x   vss 0.3f
Cwy  y   vss 0.3f
.ends bbpd_tspcn

* ----------------------------------------------------------------------------
* Phase detector
* ----------------------------------------------------------------------------
.subckt bbpd d0 e0 d1 e1 clk pd_en up dn vdd vss

* capture on the falling clk
* d0 and e1 change within about 230 ps of the rising clk, so they are taken
* half a period away from their changes.
Xd0f  d0    clk   b_b   vdd vss bbpd_tspcn
Xe1f  e1    clk   p_b   vdd vss bbpd_tspcn

* previous d1 on the rising clk
Xd1p  d1    clk   a_b   vdd vss bbpd_tspc

* complements
Xib   b_b   b     vdd vss bbpd_inv
Xip   p_b   p     vdd vss bbpd_inv
Xia   a_b   a     vdd vss bbpd_inv
Xiq   e0    q_b   vdd vss bbpd_inv
Xic   d1    c_b   vdd vss bbpd_inv

* transition votes
* Bits in time order are a (previous d1), p (previous e1), b (d0), e0, d1.
* e0 and d1 enter without a flop. Both hold from about 470 ps before the
* rising clk until 430 ps after it.
Xx1   b     b_b   e0    q_b   x1    vdd vss bbpd_xor
Xx2   e0    q_b   d1    c_b   x2    vdd vss bbpd_xor
Xx3   a     a_b   p     p_b   x3    vdd vss bbpd_xor
Xx4   p     p_b   b     b_b   x4    vdd vss bbpd_xor
Xnl   x1    x3    no_late   vdd vss bbpd_nor2
Xne   x2    x4    no_early  vdd vss bbpd_nor2

* output register on the rising clk
* The input latch of each flop is a NOR3, so upq is late and not early, and
* dnq is early and not late.
* four pfets in series, each six times minimum for the pull-up
Xup1  su1   no_late  vdd  vdd bbpd_p w=2.52
Xup2  su2   x2       su1  vdd bbpd_p w=2.52
Xup3  su3   x4       su2  vdd bbpd_p w=2.52
Xup4  xu    clk      su3  vdd bbpd_p w=2.52
Xun1  xu    no_late  vss  vss bbpd_n w=0.42
Xun2  xu    x2       vss  vss bbpd_n w=0.42
Xun3  xu    x4       vss  vss bbpd_n w=0.42
Xut   xu    clk      upq  vdd vss bbpd_tspc_tail

Xdp1  sd1   no_early vdd  vdd bbpd_p w=2.52
Xdp2  sd2   x1       sd1  vdd bbpd_p w=2.52
Xdp3  sd3   x3       sd2  vdd bbpd_p w=2.52
Xdp4  xd    clk      sd3  vdd bbpd_p w=2.52
Xdn1  xd    no_early vss  vss bbpd_n w=0.42
Xdn2  xd    x1       vss  vss bbpd_n w=0.42
Xdn3  xd    x3       vss  vss bbpd_n w=0.42
Xdt   xd    clk      dnq  vdd vss bbpd_tspc_tail

* enable gating after the register, so pd_en acts without a clock
* Each output is also held low by the other register. The two registers can
* switch some tens of ps apart, and the cross term keeps up and dn from
* overlapping when the vote reverses in one cycle.
Xiu   upq   upq_b vdd vss bbpd_inv
Xid   dnq   dnq_b vdd vss bbpd_inv
Xen   pd_en en_b  vdd vss bbpd_inv
Xou   upq_b en_b  dnq   up   vdd vss bbpd_nor3
Xod   dnq_b en_b  upq   dn   vdd vss bbpd_nor3

* wire loads
* flop outputs, complements and votes, about 10 um each
Cwb   b        vss 1f
Cwbb  b_b      vss 1f
Cwp   p        vss 1f
Cwpb  p_b      vss 1f
Cwa   a        vss 1f
Cwab  a_b      vss 1f
Cwqb  q_b      vss 1f
Cwcb  c_b      vss 1f
Cwx1  x1       vss 1f
Cwx2  x2       vss 1f
Cwx3  x3       vss 1f
Cwx4  x4       vss 1f
Cwnl  no_late  vss 1f
Cwne  no_early vss 1f
Cwxu  xu       vss 0.5f
Cwxd  xd       vss 0.5f
Cwupq upq      vss 1.5f
Cwdnq dnq      vss 1.5f
Cwen  en_b     vss 2f
* clk across five flops, about 40 um
Cwclk clk      vss 4f
.ends bbpd
