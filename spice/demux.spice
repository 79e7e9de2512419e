* ============================================================================
* demux.spice  1:4 TSPC demultiplexer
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

.subckt demux_inv a y vdd vss l=0.15
* minimum n, p twice as wide for even edges
Xn  y a vss vss demux_n w=0.42 l={l}
Xp  y a vdd vdd demux_p w=0.84 l={l}
.ends demux_inv

* ----------------------------------------------------------------------------
* Flip-flop, positive-edge TSPC
* ----------------------------------------------------------------------------
* qb is the complement of d at the rising ck. It floats while ck is low.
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
* Demultiplexer
* ----------------------------------------------------------------------------
.subckt demux d clk div2 div4 q0 q1 q2 q3 vdd vss

* shift register on clk, the first stage retimes d
* Every flop inverts, so an inverter follows each of the first three taps.
* All four taps then carry the complement of the data, and the output flops
* restore it without a buffer. div2 is not used.
Xs1   d     clk   t1    vdd vss demux_tspc
Xi1   t1    t1b   vdd vss demux_inv
Xs2   t1b   clk   t2    vdd vss demux_tspc
Xi2   t2    t2b   vdd vss demux_inv
Xs3   t2b   clk   t3    vdd vss demux_tspc
Xi3   t3    t3b   vdd vss demux_inv
Xs4   t3b   clk   t4    vdd vss demux_tspc

* output register on the rising div4, q0 the earliest bit
* The outputs are the dynamic output nodes of the flops. They float while
* div4 is low (2.7 ns) and only drive the logic inputs.
Xo0   t4    div4  q0    vdd vss demux_tspc
Xo1   t3    div4  q1    vdd vss demux_tspc
Xo2   t2    div4  q2    vdd vss demux_tspc
Xo3   t1    div4  q3    vdd vss demux_tspc

* wire loads
* shift taps, about 10 um each
Cwt1  t1    vss 1f
Cwt2  t2    vss 1f
Cwt3  t3    vss 1f
Cwt4  t4    vss 1f
Cwt1b t1b   vss 0.5f
Cwt2b t2b   vss 0.5f
Cwt3b t3b   vss 0.5f
* clk and div4 across four flops each, about 30 um
Cwclk clk   vss 3f
Cwdv4 div4  vss 3f
.ends demux
