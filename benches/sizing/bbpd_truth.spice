* ============================================================================
* bbpd_truth.spice  phase detector truth table, latency and current
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder. The sampler streams below come from a random bit and edge
* list (Python random, seed 66, the first seed whose cycles 3 to 63 hold all
* 32 combinations of A, T, B, A' and T'). Each stream changes 150 ps after
* its own clock phase, through 1 kohm with 40 ps edges.

.include header.spice
.include spice/bbpd.spice

* ----------------------------------------------------------------------------
* Clock, enable and loads
* ----------------------------------------------------------------------------
* ck0 rises through half supply at 1 ns + j * 1.3333 ns
Vdd   vdd   0     {vdd}
Vclk  clk_s 0     pulse(0 {vdd} 0.9825n 35p 35p 0.631667n 1.333333n)
Rclk  clk_s clk   100
* pd_en drops asynchronously in cycle 64
Ven   en_s  0     pwl(0 {vdd} 86.7133n {vdd} 86.7533n 0)
Ren   en_s  pd_en 1k

Xdut  d0 e0 d1 e1 clk pd_en up dn vdd 0 bbpd

* proportional switch gates of the ring
Cup   up    0     10f
Cdn   dn    0     10f

* ----------------------------------------------------------------------------
* Sampler streams
* ----------------------------------------------------------------------------
Vd0 d0_s 0 pwl(
+ 0 0  2.4633n 0  2.5033n {vdd}  9.1300n {vdd}  9.1700n 0  11.7967n 0
+ 11.8367n {vdd}  13.1300n {vdd}  13.1700n 0  19.7967n 0  19.8367n {vdd}  21.1300n {vdd}
+ 21.1700n 0  23.7967n 0  23.8367n {vdd}  29.1300n {vdd}  29.1700n 0  30.4633n 0
+ 30.5033n {vdd}  38.4633n {vdd}  38.5033n 0  39.7967n 0  39.8367n {vdd}  41.1300n {vdd}
+ 41.1700n 0  42.4633n 0  42.5033n {vdd}  45.1300n {vdd}  45.1700n 0  46.4633n 0
+ 46.5033n {vdd}  47.7967n {vdd}  47.8367n 0  51.7967n 0  51.8367n {vdd}  53.1300n {vdd}
+ 53.1700n 0  55.7967n 0  55.8367n {vdd}  57.1300n {vdd}  57.1700n 0  58.4633n 0
+ 58.5033n {vdd}  59.7967n {vdd}  59.8367n 0  61.1300n 0  61.1700n {vdd}  62.4633n {vdd}
+ 62.5033n 0  63.7967n 0  63.8367n {vdd}  65.1300n {vdd}  65.1700n 0  66.4633n 0
+ 66.5033n {vdd}  69.1300n {vdd}  69.1700n 0  78.4633n 0  78.5033n {vdd}  81.1300n {vdd}
+ 81.1700n 0  82.4633n 0  82.5033n {vdd}  85.1300n {vdd}  85.1700n 0  86.4633n 0
+ 86.5033n {vdd}  89.1300n {vdd}  89.1700n 0  91.7967n 0  91.8367n {vdd}  93.1300n {vdd}
+ 93.1700n 0  95.7967n 0  95.8367n {vdd}
+ )
Rd0 d0_s d0 1k
Ve0 e0_s 0 pwl(
+ 0 0  5.4633n 0  5.5033n {vdd}  10.7967n {vdd}  10.8367n 0  16.1300n 0
+ 16.1700n {vdd}  20.1300n {vdd}  20.1700n 0  22.7967n 0  22.8367n {vdd}  25.4633n {vdd}
+ 25.5033n 0  28.1300n 0  28.1700n {vdd}  29.4633n {vdd}  29.5033n 0  32.1300n 0
+ 32.1700n {vdd}  34.7967n {vdd}  34.8367n 0  36.1300n 0  36.1700n {vdd}  38.7967n {vdd}
+ 38.8367n 0  44.1300n 0  44.1700n {vdd}  45.4633n {vdd}  45.5033n 0  46.7967n 0
+ 46.8367n {vdd}  48.1300n {vdd}  48.1700n 0  50.7967n 0  50.8367n {vdd}  56.1300n {vdd}
+ 56.1700n 0  61.4633n 0  61.5033n {vdd}  62.7967n {vdd}  62.8367n 0  66.7967n 0
+ 66.8367n {vdd}  68.1300n {vdd}  68.1700n 0  69.4633n 0  69.5033n {vdd}  73.4633n {vdd}
+ 73.5033n 0  76.1300n 0  76.1700n {vdd}  78.7967n {vdd}  78.8367n 0  80.1300n 0
+ 80.1700n {vdd}  85.4633n {vdd}  85.5033n 0  86.7967n 0  86.8367n {vdd}  96.1300n {vdd}
+ 96.1700n 0
+ )
Re0 e0_s e0 1k
Vd1 d1_s 0 pwl(
+ 0 {vdd}  3.1300n {vdd}  3.1700n 0  4.4633n 0  4.5033n {vdd}  5.7967n {vdd}
+ 5.8367n 0  9.7967n 0  9.8367n {vdd}  12.4633n {vdd}  12.5033n 0  13.7967n 0
+ 13.8367n {vdd}  16.4633n {vdd}  16.5033n 0  17.7967n 0  17.8367n {vdd}  23.1300n {vdd}
+ 23.1700n 0  24.4633n 0  24.5033n {vdd}  25.7967n {vdd}  25.8367n 0  28.4633n 0
+ 28.5033n {vdd}  29.7967n {vdd}  29.8367n 0  31.1300n 0  31.1700n {vdd}  32.4633n {vdd}
+ 32.5033n 0  35.1300n 0  35.1700n {vdd}  37.7967n {vdd}  37.8367n 0  40.4633n 0
+ 40.5033n {vdd}  45.7967n {vdd}  45.8367n 0  47.1300n 0  47.1700n {vdd}  51.1300n {vdd}
+ 51.1700n 0  57.7967n 0  57.8367n {vdd}  59.1300n {vdd}  59.1700n 0  63.1300n 0
+ 63.1700n {vdd}  64.4633n {vdd}  64.5033n 0  65.7967n 0  65.8367n {vdd}  67.1300n {vdd}
+ 67.1700n 0  68.4633n 0  68.5033n {vdd}  72.4633n {vdd}  72.5033n 0  76.4633n 0
+ 76.5033n {vdd}  77.7967n {vdd}  77.8367n 0  79.1300n 0  79.1700n {vdd}  80.4633n {vdd}
+ 80.5033n 0  81.7967n 0  81.8367n {vdd}  85.7967n {vdd}  85.8367n 0  87.1300n 0
+ 87.1700n {vdd}  88.4633n {vdd}  88.5033n 0  91.1300n 0  91.1700n {vdd}  95.1300n {vdd}
+ 95.1700n 0  97.7967n 0  97.8367n {vdd}
+ )
Rd1 d1_s d1 1k
Ve1 e1_s 0 pwl(
+ 0 {vdd}  6.1300n {vdd}  6.1700n 0  7.4633n 0  7.5033n {vdd}  11.4633n {vdd}
+ 11.5033n 0  12.7967n 0  12.8367n {vdd}  14.1300n {vdd}  14.1700n 0  15.4633n 0
+ 15.5033n {vdd}  18.1300n {vdd}  18.1700n 0  19.4633n 0  19.5033n {vdd}  24.7967n {vdd}
+ 24.8367n 0  27.4633n 0  27.5033n {vdd}  28.7967n {vdd}  28.8367n 0  30.1300n 0
+ 30.1700n {vdd}  32.7967n {vdd}  32.8367n 0  34.1300n 0  34.1700n {vdd}  35.4633n {vdd}
+ 35.5033n 0  36.7967n 0  36.8367n {vdd}  38.1300n {vdd}  38.1700n 0  40.7967n 0
+ 40.8367n {vdd}  42.1300n {vdd}  42.1700n 0  44.7967n 0  44.8367n {vdd}  46.1300n {vdd}
+ 46.1700n 0  47.4633n 0  47.5033n {vdd}  50.1300n {vdd}  50.1700n 0  54.1300n 0
+ 54.1700n {vdd}  56.7967n {vdd}  56.8367n 0  59.4633n 0  59.5033n {vdd}  62.1300n {vdd}
+ 62.1700n 0  63.4633n 0  63.5033n {vdd}  64.7967n {vdd}  64.8367n 0  66.1300n 0
+ 66.1700n {vdd}  67.4633n {vdd}  67.5033n 0  68.7967n 0  68.8367n {vdd}  70.1300n {vdd}
+ 70.1700n 0  75.4633n 0  75.5033n {vdd}  76.7967n {vdd}  76.8367n 0  78.1300n 0
+ 78.1700n {vdd}  79.4633n {vdd}  79.5033n 0  82.1300n 0  82.1700n {vdd}  84.7967n {vdd}
+ 84.8367n 0  90.1300n 0  90.1700n {vdd}  91.4633n {vdd}  91.5033n 0  95.4633n 0
+ 95.5033n {vdd}  96.7967n {vdd}  96.8367n 0  98.1300n 0  98.1700n {vdd}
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

tran 5p 99n

* expected outputs and inputs per capture cycle j
compose exp_up values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0
compose exp_dn values 0 0 0 0 1 1 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 1 0 0 1 0 0 1 0 0 1 1 1 1 0 1 0 0 0 1 0 0 0 1 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose in_a values 0 0 0 1 1 1 1 0 0 1 0 0 0 0 0 1 0 0 1 1 1 1 0 1 1 1 1 1 1 0 1 0 1 1 0 1 0 0 0 1 0 0 1 0 1 0 1 0 1 0 1 1 0 0 0 0 0 0 0 1 1 0 1 1 0 1 1 0 0 1 0 0
compose in_t values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 0 0 1 1 0 0 1 0 0 1 1 0 1 1 0 0 0 0 1 0 1 0 0 1 1 1 1 0 0 0 0 1 0 0 0 1 0 1 1 1 0 0 1 1 0 1 1 1 1 0 1 1 1 1 1 1 1
compose in_b values 0 0 0 1 0 0 0 1 1 0 1 1 0 1 1 1 1 0 1 0 0 1 0 1 0 0 1 1 0 0 1 1 1 1 0 1 1 1 0 0 0 0 0 1 0 0 0 1 0 1 0 1 1 1 0 0 0 1 0 1 0 1 1 1 0 1 0 0 1 1 1 0
compose in_ap values 0 0 0 0 1 0 0 0 1 1 0 1 1 0 1 1 1 1 0 1 0 0 1 0 1 0 0 1 1 0 0 1 1 1 1 0 1 1 1 0 0 0 0 0 1 0 0 0 1 0 1 0 1 1 1 0 0 0 1 0 1 0 1 1 1 0 1 0 0 1 1 1
compose in_tp values 0 0 0 1 1 0 1 1 1 0 1 0 1 1 0 1 1 1 1 0 0 1 0 1 1 0 1 0 1 0 0 1 0 0 1 0 1 1 0 0 0 1 1 0 0 1 1 0 1 0 1 0 1 0 0 0 0 1 0 1 0 0 1 1 0 0 0 0 1 0 0 0

* sample each cycle 1 ns after the falling clk that registers its votes,
* half a period after the rising clk that aligns e0 and d1
echo "cycle  A T B A' T'  up_exp dn_exp  up_v dn_v"
let errors = 0
let checked = 0
let j = 3
repeat 69
  let ts = 1e-9 + j*1.333333e-9 + 1.666667e-9
  meas tran vu find v(up) at=$&ts
  meas tran vd find v(dn) at=$&ts
  let eu = exp_up[j]
  let ed = exp_dn[j]
  let bu = vu gt $vhalf
  let bd = vd gt $vhalf
  let errors = errors + (bu ne eu) + (bd ne ed)
  let checked = checked + 1
  let ia = in_a[j]
  let it = in_t[j]
  let ib = in_b[j]
  let iap = in_ap[j]
  let itp = in_tp[j]
  echo "$&j  $&ia $&it $&ib $&iap $&itp  $&eu $&ed  $&vu $&vd"
  let j = j + 1
end
echo "errors $&errors checked_cycles $&checked"

* up and dn never high together
let both = (v(up) gt $vhalf) and (v(dn) gt $vhalf)
meas tran overlap integ both from=5n to=96n
let overlap_ps = overlap*1e12
echo "up_dn_overlap_ps $&overlap_ps"

* latency from the ck0 edge that opens the cycle of the vote's last sample
meas tran lat_up trig v(clk) val=$vhalf rise=14 targ v(up) val=$vhalf td=19.6n rise=1
meas tran lat_dn trig v(clk) val=$vhalf rise=4 targ v(dn) val=$vhalf td=6.3n rise=1
let lat_up_ps = lat_up*1e12
let lat_dn_ps = lat_dn*1e12
echo "latency_up_ps $&lat_up_ps latency_dn_ps $&lat_dn_ps"

* disable
meas tran up_after_off max v(up) from=87.7333n to=96.9n
meas tran dn_after_off max v(dn) from=87.7333n to=96.9n

* current over cycles 3 to 63
meas tran iavg avg i(vdd) from=5n to=85n
let i_ua = -iavg*1e6
echo "current_ua $&i_ua"
.endc
.end
