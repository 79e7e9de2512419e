* ============================================================================
* divider.spice  TSPC clock divider by 2, 4 and 8
* ============================================================================

* ----------------------------------------------------------------------------
* Devices and gates
* ----------------------------------------------------------------------------
.subckt divider_n d g s vss w=0.42
Xm d g s vss sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends divider_n

.subckt divider_p d g s vdd w=0.84
Xm d g s vdd sky130_fd_pr__pfet_01v8 W={w} L=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends divider_p

.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
Xn  y a vss vss divider_n w={wn}
Xp  y a vdd vdd divider_p w={wp}
.ends divider_inv

* precharge and output stages of a positive-edge TSPC flop
* The y stack is twice the qb stack so y falls before qb can follow ck, which
* keeps the dip of a high qb at the rising ck small. qb floats while ck is low.
.subckt divider_tspc_tail x ck qb vdd vss
Xp3  y   ck  vdd vdd divider_p w=0.42
Xn2  y   x   s2  vss divider_n w=1.68
Xn3  s2  ck  vss vss divider_n w=1.68
* qb drives an output buffer of about 15 fF
Xp4  qb  y   vdd vdd divider_p w=1.26
Xn4  qb  ck  s3  vss divider_n w=0.84
Xn5  s3  y   vss vss divider_n w=0.84
Cwy  y   vss 0.3f
.ends divider_tspc_tail

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
.subckt divider clk div2 div4 word_clk vdd vss

* q0 toggles on every rising clk, div2 is its complement
Xp01  s01   q0    vdd  vdd divider_p w=0.84
Xp02  x0    clk   s01  vdd divider_p w=0.84
Xn01  x0    q0    vss  vss divider_n w=0.42
Xt0   x0    clk   q0   vdd vss divider_tspc_tail

* q1 toggles on the rising clk while q0 is low, so div4 moves with the
* falling div2. The input latch is an AOI22 that forms q0 xor q1 from the
* outputs and their buffered complements.
Xp11  s11   q1    s12  vdd divider_p w=1.26
Xp12  s11   div2  s12  vdd divider_p w=1.26
Xp13  s12   div4  vdd  vdd divider_p w=1.26
Xp14  s12   q0    vdd  vdd divider_p w=1.26
Xp15  x1    clk   s11  vdd divider_p w=1.26
Xn11  x1    q1    n11  vss divider_n w=0.64
Xn12  n11   div2  vss  vss divider_n w=0.64
Xn13  x1    div4  n12  vss divider_n w=0.64
Xn14  n12   q0    vss  vss divider_n w=0.64
Xt1   x1    clk   q1   vdd vss divider_tspc_tail

* word clock toggles on the rising q1, which is the falling div4
Xp21  s21   q2    vdd  vdd divider_p w=0.84
Xp22  x2    q1    s21  vdd divider_p w=0.84
Xn21  x2    q2    vss  vss divider_n w=0.42
Xt2   x2    q1    q2   vdd vss divider_tspc_tail

* output buffers
* 40 fF of demux clock inputs and wire, sized as the previous buffers
Xo2   q0    div2      vdd vss divider_inv wn=3.78 wp=7.56
Xo4   q1    div4      vdd vss divider_inv wn=3.78 wp=7.56
* 10 fF of logic input and wire
Xo8   q2    word_clk  vdd vss divider_inv wn=0.84 wp=1.68

* wire loads
* flop outputs and feedback, about 15 um each
Cwq0  q0    vss 1.5f
Cwq1  q1    vss 1.5f
Cwq2  q2    vss 1.5f
Cwx0  x0    vss 0.3f
Cwx1  x1    vss 0.5f
Cwx2  x2    vss 0.3f
.ends divider
