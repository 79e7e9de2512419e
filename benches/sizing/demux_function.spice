* ============================================================================
* demux_function.spice  demux word order at each lane clock phase
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder. The real divider clocks three demuxes, one for each phase
* pairing of the lane (d0 stream on ck180, e0 on ck270, e1 on ck90). Each
* stream is a PRBS7 (x^7 + x^6 + 1, all-ones start, offsets 0, 20 and 40),
* changing 150 ps after its own sampler phase through 1 kohm with 40 ps edges.

.include header.spice
.include spice/divider.spice
.include spice/demux.spice

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
* one supply per block for the current figures
Vdd     vdd     0  {vdd}
Vdiv    vdd_div 0  {vdd}
Vdx_d0  vdd_d0  0  {vdd}
Vdx_e0  vdd_e0  0  {vdd}
Vdx_e1  vdd_e1  0  {vdd}

* ck0 rises through half supply at 1 ns + j * 1.3333 ns
Vck0    ck0_s   0  pulse(0 {vdd} 0.9825n   35p 35p 0.631667n 1.333333n)
Vck90   ck90_s  0  pulse(0 {vdd} 1.315833n 35p 35p 0.631667n 1.333333n)
Vck180  ck180_s 0  pulse(0 {vdd} 1.649167n 35p 35p 0.631667n 1.333333n)
Vck270  ck270_s 0  pulse(0 {vdd} 1.9825n   35p 35p 0.631667n 1.333333n)
Rck0    ck0_s   ck0   100
Rck90   ck90_s  ck90  100
Rck180  ck180_s ck180 100
Rck270  ck270_s ck270 100

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
Xdiv    ck0 div2 div4 word_clk vdd_div 0 divider
Xdx_d0  d0 ck180 div2 div4 q0_d0 q1_d0 q2_d0 q3_d0 vdd_d0 0 demux
Xdx_e0  e0 ck270 div2 div4 q0_e0 q1_e0 q2_e0 q3_e0 vdd_e0 0 demux
Xdx_e1  e1 ck90  div2 div4 q0_e1 q1_e1 q2_e1 q3_e1 vdd_e1 0 demux

* wire and two more demux clock inputs on div2 and div4, logic on the rest
Cdiv2   div2     0 34f
Cdiv4   div4     0 32f
Cword   word_clk 0 10f
Cq0_d0  q0_d0 0 5f
Cq1_d0  q1_d0 0 5f
Cq2_d0  q2_d0 0 5f
Cq3_d0  q3_d0 0 5f
Cq0_e0  q0_e0 0 5f
Cq1_e0  q1_e0 0 5f
Cq2_e0  q2_e0 0 5f
Cq3_e0  q3_e0 0 5f
Cq0_e1  q0_e1 0 5f
Cq1_e1  q1_e1 0 5f
Cq2_e1  q2_e1 0 5f
Cq3_e1  q3_e1 0 5f

* ----------------------------------------------------------------------------
* Sampler streams
* ----------------------------------------------------------------------------
Vd0 d0_s 0 pwl(
+ 0 0  9.1300n 0  9.1700n {vdd}  10.4633n {vdd}  10.5033n 0  17.1300n 0
+ 17.1700n {vdd}  19.7967n {vdd}  19.8367n 0  25.1300n 0  25.1700n {vdd}  26.4633n {vdd}
+ 26.5033n 0  27.7967n 0  27.8367n {vdd}  29.1300n {vdd}  29.1700n 0  33.1300n 0
+ 33.1700n {vdd}  38.4633n {vdd}  38.5033n 0  41.1300n 0  41.1700n {vdd}  42.4633n {vdd}
+ 42.5033n 0  46.4633n 0  46.5033n {vdd}  47.7967n {vdd}  47.8367n 0  49.1300n 0
+ 49.1700n {vdd}  51.7967n {vdd}  51.8367n 0  54.4633n 0  54.5033n {vdd}  58.4633n {vdd}
+ 58.5033n 0  59.7967n 0  59.8367n {vdd}  61.1300n {vdd}  61.1700n 0  62.4633n 0
+ 62.5033n {vdd}  63.7967n {vdd}  63.8367n 0  66.4633n 0  66.5033n {vdd}  73.1300n {vdd}
+ 73.1700n 0  74.4633n 0  74.5033n {vdd}  75.7967n {vdd}  75.8367n 0  81.1300n 0
+ 81.1700n {vdd}  85.1300n {vdd}  85.1700n 0
+ )
Rd0 d0_s d0 1k
Ve0 e0_s 0 pwl(
+ 0 {vdd}  2.7967n {vdd}  2.8367n 0  6.7967n 0  6.8367n {vdd}  12.1300n {vdd}
+ 12.1700n 0  14.7967n 0  14.8367n {vdd}  16.1300n {vdd}  16.1700n 0  20.1300n 0
+ 20.1700n {vdd}  21.4633n {vdd}  21.5033n 0  22.7967n 0  22.8367n {vdd}  25.4633n {vdd}
+ 25.5033n 0  28.1300n 0  28.1700n {vdd}  32.1300n {vdd}  32.1700n 0  33.4633n 0
+ 33.5033n {vdd}  34.7967n {vdd}  34.8367n 0  36.1300n 0  36.1700n {vdd}  37.4633n {vdd}
+ 37.5033n 0  40.1300n 0  40.1700n {vdd}  46.7967n {vdd}  46.8367n 0  48.1300n 0
+ 48.1700n {vdd}  49.4633n {vdd}  49.5033n 0  54.7967n 0  54.8367n {vdd}  58.7967n {vdd}
+ 58.8367n 0  62.7967n 0  62.8367n {vdd}  64.1300n {vdd}  64.1700n 0  66.7967n 0
+ 66.8367n {vdd}  68.1300n {vdd}  68.1700n 0  70.7967n 0  70.8367n {vdd}  73.4633n {vdd}
+ 73.5033n 0  74.7967n 0  74.8367n {vdd}  77.4633n {vdd}  77.5033n 0  78.7967n 0
+ 78.8367n {vdd}  80.1300n {vdd}  80.1700n 0  81.4633n 0  81.5033n {vdd}  84.1300n {vdd}
+ 84.1700n 0  85.4633n 0  85.5033n {vdd}
+ )
Re0 e0_s e0 1k
Ve1 e1_s 0 pwl(
+ 0 {vdd}  6.1300n {vdd}  6.1700n 0  7.4633n 0  7.5033n {vdd}  8.7967n {vdd}
+ 8.8367n 0  10.1300n 0  10.1700n {vdd}  11.4633n {vdd}  11.5033n 0  14.1300n 0
+ 14.1700n {vdd}  20.7967n {vdd}  20.8367n 0  22.1300n 0  22.1700n {vdd}  23.4633n {vdd}
+ 23.5033n 0  28.7967n 0  28.8367n {vdd}  32.7967n {vdd}  32.8367n 0  36.7967n 0
+ 36.8367n {vdd}  38.1300n {vdd}  38.1700n 0  40.7967n 0  40.8367n {vdd}  42.1300n {vdd}
+ 42.1700n 0  44.7967n 0  44.8367n {vdd}  47.4633n {vdd}  47.5033n 0  48.7967n 0
+ 48.8367n {vdd}  51.4633n {vdd}  51.5033n 0  52.7967n 0  52.8367n {vdd}  54.1300n {vdd}
+ 54.1700n 0  55.4633n 0  55.5033n {vdd}  58.1300n {vdd}  58.1700n 0  59.4633n 0
+ 59.5033n {vdd}  64.7967n {vdd}  64.8367n 0  66.1300n 0  66.1700n {vdd}  68.7967n {vdd}
+ 68.8367n 0  72.7967n 0  72.8367n {vdd}  75.4633n {vdd}  75.5033n 0  76.7967n 0
+ 76.8367n {vdd}  78.1300n {vdd}  78.1700n 0  80.7967n 0  80.8367n {vdd}  82.1300n {vdd}
+ 82.1700n 0  83.4633n 0  83.5033n {vdd}
+ )
Re1 e1_s e1 1k

.control
set num_threads=1
set width=250

op
let vs = v(vdd)
set vsup = "$&vs"
let vh = vs/2
set vhalf = "$&vh"
destroy all

tran 5p 88n

compose s_d0 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose s_e0 values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1
compose s_e1 values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1
let tclk = 1.333333e-9

* words on rising div4 edges 3 to 14, sampled 1 ns after each edge
foreach s d0 e0 e1
  let sv = s_$s
  let nwords = 12
  let mk = vector(nwords)
  let qa = vector(4*nwords)
  let k = 0
  repeat 12
    let rise = k + 3
    meas tran tk when v(div4)=$vhalf rise=$&rise
    let mk[k] = floor((tk - 1e-9)/tclk)
    let ts = tk + 1e-9
    meas tran b0 find v(q0_$s) at=$&ts
    meas tran b1 find v(q1_$s) at=$&ts
    meas tran b2 find v(q2_$s) at=$&ts
    meas tran b3 find v(q3_$s) at=$&ts
    let qa[4*k] = b0 gt $vhalf
    let qa[4*k+1] = b1 gt $vhalf
    let qa[4*k+2] = b2 gt $vhalf
    let qa[4*k+3] = b3 gt $vhalf
    let k = k + 1
  end

  * q0 to q3 against the stream, for each pipeline delay in clk cycles
  let best = 99
  let best_delay = -1
  let delay = 0
  repeat 12
    let errors = 0
    let k = 0
    repeat 12
      let i = 0
      repeat 4
        let idx = mk[k] - delay + i
        if idx ge 0
          let errors = errors + (qa[4*k+i] ne sv[idx])
        end
        let i = i + 1
      end
      let k = k + 1
    end
    if errors lt best
      let best = errors
      let best_delay = delay
    end
    let delay = delay + 1
  end
  echo "stream $s: errors $&best in 48 bits, word taken $&best_delay clk cycles after the ck0 edge of its first bit"
end

* first shift tap against the last rising div4, modulo one clk period
* (hold margin of the output register, setup margin is the period less this)
meas tran tr_d0 when v(xdx_d0.s1)=$vhalf cross=1 from=30n
meas tran te_d0 when v(div4)=$vhalf rise=1 from=30n
let gap_d0 = ((tr_d0 - te_d0) - floor((tr_d0 - te_d0)/tclk)*tclk)*1e12
meas tran tr_e0 when v(xdx_e0.s1)=$vhalf cross=1 from=30n
meas tran te_e0 when v(div4)=$vhalf rise=1 from=30n
let gap_e0 = ((tr_e0 - te_e0) - floor((tr_e0 - te_e0)/tclk)*tclk)*1e12
meas tran tr_e1 when v(xdx_e1.s1)=$vhalf cross=1 from=30n
meas tran te_e1 when v(div4)=$vhalf rise=1 from=30n
let gap_e1 = ((tr_e1 - te_e1) - floor((tr_e1 - te_e1)/tclk)*tclk)*1e12
echo "div4_edge_to_tap_ps d0 $&gap_d0 e0 $&gap_e0 e1 $&gap_e1"

* delay from div4 to the outputs, and current over four words
meas tran tq when v(q3_d0)=$vhalf cross=1 from=20n
let tsearch = tq - 1e-9
meas tran t4 when v(div4)=$vhalf rise=1 from=$&tsearch
let div4_to_q_ps = (tq - t4)*1e12
echo "div4_to_q3_ps $&div4_to_q_ps"
meas tran i_div avg i(vdiv)   from=21n to=42.3333n
meas tran i_d0  avg i(vdx_d0) from=21n to=42.3333n
meas tran i_e0  avg i(vdx_e0) from=21n to=42.3333n
meas tran i_e1  avg i(vdx_e1) from=21n to=42.3333n
let ua_div = -i_div*1e6
let ua_d0 = -i_d0*1e6
let ua_e0 = -i_e0*1e6
let ua_e1 = -i_e1*1e6
echo "current_ua divider $&ua_div demux_d0 $&ua_d0 demux_e0 $&ua_e0 demux_e1 $&ua_e1"
.endc
.end
