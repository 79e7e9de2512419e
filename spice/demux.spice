* ============================================================================
* demux.spice  1:4 demultiplexer with static outputs
* ============================================================================

* ----------------------------------------------------------------------------
* Devices and gates
* ----------------------------------------------------------------------------
.subckt demux_n d g s vss w=0.42 l=0.15
Xm d g s vss sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends demux_n

.subckt demux_p d g s vdd w=0.84 l=0.15
Xm d g s vdd sky130_fd_pr__pfet_01v8 W={w} L={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends demux_p

.subckt demux_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
* p twice as wide as n for even edges
Xn  y a vss vss demux_n w={wn} l={l}
Xp  y a vdd vdd demux_p w={wp} l={l}
.ends demux_inv

.subckt demux_tg a b on on_b vdd vss wn=0.42 wp=0.84
Xn  a on   b vss demux_n w={wn}
Xp  a on_b b vdd demux_p w={wp}
.ends demux_tg

.subckt demux_tap a y vdd vss
Xn  y a vss vss demux_n w=0.84  $ twice minimum, charges the word register's master fast
Xp  y a vdd vdd demux_p w=1.68
.ends demux_tap

* ----------------------------------------------------------------------------
* Flip-flop, positive-edge TSPC
* ----------------------------------------------------------------------------
* qb is the complement of d at the rising ck. It floats while ck is low, so
* only an inverter input sits on it.
.subckt demux_tspc d ck qb vdd vss

* input latch, open while ck is low
Xp1  s1  d   vdd vdd demux_p w=0.84
Xp2  x   ck  s1  vdd demux_p w=0.84
Xn1  x   d   vss vss demux_n w=0.42

* precharge stage
* The y stack is three times the qb stack so y falls before qb can follow
* ck. This keeps the dip of a high qb at the rising ck near 0.2 V at ss.
Xp3  y   ck  vdd vdd demux_p w=0.42
Xn2  y   x   s2  vss demux_n w=1.26
Xn3  s2  ck  vss vss demux_n w=1.26

* output latch, open while ck is high
Xp4  qb  y   vdd vdd demux_p w=0.84
Xn4  qb  ck  s3  vss demux_n w=0.42
Xn5  s3  y   vss vss demux_n w=0.42

* internal wires, about 3 um each
Cwx  x   vss 0.3f
Cwy  y   vss 0.3f
.ends demux_tspc

* ----------------------------------------------------------------------------
* Flip-flop, positive-edge static master-slave
* ----------------------------------------------------------------------------
* Every node is driven or held by a keeper at all times, so q is static.
.subckt demux_dff d ck ck_b q vdd vss

* master, open while ck is low
Xt1  d   m   ck_b ck   vdd vss demux_tg wn=0.84 wp=1.68  $ the nfet must pass a falling d before ck_b closes it
Xm1  m   mb  vdd vss demux_inv
Xm2  mb  mf  vdd vss demux_inv
Xt2  mf  m   ck   ck_b vdd vss demux_tg

* slave, open while ck is high
Xt3  mb  s   ck   ck_b vdd vss demux_tg
Xs1  s   q   vdd vss demux_inv wn=0.84 wp=1.68  $ 5 fF of logic input and wire
Xs2  q   sf  vdd vss demux_inv
Xt4  sf  s   ck_b ck   vdd vss demux_tg

Cwm  m   vss 0.3f
Cws  s   vss 0.3f
.ends demux_dff

* ----------------------------------------------------------------------------
* Word register
* ----------------------------------------------------------------------------
.subckt demux_word d0 d1 d2 d3 div4 q0 q1 q2 q3 vdd vss
Xk1   div4  w_b    vdd vss demux_inv wn=1.26 wp=2.52  $ minimum buffers cost 40 ps of setup at ss
Xk2   w_b   w      vdd vss demux_inv wn=2.52 wp=5.04  $ keeps w close behind w_b
Xo0   d0    w      w_b   q0    vdd vss demux_dff
Xo1   d1    w      w_b   q1    vdd vss demux_dff
Xo2   d2    w      w_b   q2    vdd vss demux_dff
Xo3   d3    w      w_b   q3    vdd vss demux_dff

* word clocks across four flops, about 30 um
Cww   w     vss 3f
Cwwb  w_b   vss 3f
.ends demux_word

* ----------------------------------------------------------------------------
* Demultiplexer
* ----------------------------------------------------------------------------
.subckt demux d clk div2 div4 q0 q1 q2 q3 vdd vss

* retiming on clk, half a period after the sampler
Xr    d     clk    rb    vdd vss demux_tspc
Xri   rb    r      vdd vss demux_inv

* shift clock, clk inverted and delayed
* The word register takes the taps of five demuxes whose clocks lie a
* quarter period apart, on one div4 edge. The delay puts that edge after the
* change of the ck90 taps and before the change of the ck180 taps, so every
* word starts at a D0 bit with setup and hold on both sides (at tt the ck180
* taps change 55 ps after the register's clock, the ck90 taps 256 ps before
* it). The delay moves by about 80 ps for 0.1 um of length at tt.
Xc1   clk   c1     vdd vss demux_inv l=0.35  $ set by the setup and hold balance at ss and ff
Xc2   c1    c2     vdd vss demux_inv l=0.35
Xc3   c2    clks   vdd vss demux_inv wn=0.84 wp=1.68

* shift register, s1 the newest bit
Xs1   r     clks   s1b   vdd vss demux_tspc
Xi1   s1b   s1     vdd vss demux_tap
Xs2   s1    clks   s2b   vdd vss demux_tspc
Xi2   s2b   s2     vdd vss demux_tap
Xs3   s2    clks   s3b   vdd vss demux_tspc
Xi3   s3b   s3     vdd vss demux_tap
Xs4   s3    clks   s4b   vdd vss demux_tspc
Xi4   s4b   s4     vdd vss demux_tap

* word register on the rising div4, q0 the earliest bit, div2 unused
Xword s4    s3     s2    s1    div4  q0    q1    q2    q3    vdd vss demux_word

* wire loads
* taps and delay chain, about 10 um each
Cwr   r     vss 0.5f
Cws1  s1    vss 1f
Cws2  s2    vss 1f
Cws3  s3    vss 1f
Cws4  s4    vss 1f
Cwc1  c1    vss 0.5f
Cwc2  c2    vss 0.5f
* shift clock across four flops, about 30 um
Cwcs  clks  vss 3f
Cwclk clk   vss 1f
Cwdv4 div4  vss 1f
.ends demux
