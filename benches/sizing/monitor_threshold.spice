* ============================================================================
* monitor_threshold.spice  monitor threshold at every code
* ============================================================================

* Run in a folder holding header.spice. For each code the input ramps 1 mV a
* clock across a 20 mV window centred on the expected threshold, and the time
* q spends high gives the crossing. A window that misses is widened fourfold
* and then narrowed again around the new estimate. Thresholds are in volts,
* in_p minus in_n, with half a clock of ramp taken off.

.include header.spice
.include ../../spice/monitor.spice

.param code=0 vcm=1.5 tclk=1.33333n half=0.01 tramp=26.67n centre=0
.param b0={code-2*floor(code/2)}           b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}  b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------

Vdd   vdd    0      {vdd}
Vclk  clk_s  0      pulse(0 {vdd} 0.5n 35p 35p {tclk/2-35p} {tclk})
Rclk  clk_s  clk    100

* summer output, 600 ohm per side
Vinp  inp_s  0      pwl(0 {vcm+centre/2-half/2} {tramp} {vcm+centre/2+half/2})
Vinn  inn_s  0      pwl(0 {vcm-centre/2+half/2} {tramp} {vcm-centre/2-half/2})
Rinp  inp_s  in_p   600
Rinn  inn_s  in_n   600

Vc0   code0  0      {vdd*b0}
Vc1   code1  0      {vdd*b1}
Vc2   code2  0      {vdd*b2}
Vc3   code3  0      {vdd*b3}
Vc4   code4  0      {vdd*b4}
Vc5   code5  0      {vdd*b5}

X1    in_p   in_n   clk    code0 code1 code2 code3 code4 code5 q q_b vdd 0 monitor

* demux input plus wire
Cq    q      0      10f
Cqb   q_b    0      10f

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(q) v(vdd)
set centre = -0.25
set step = 0.0076
set previous = 0
set lowest = 1000
set highest = -1000
set first = 0
set falls = 0
let c = 0
while c < 64
  set code_s = "$&c"
  set width = 0.01
  let tries = 0
  while tries < 8
    alterparam code = $code_s
    alterparam centre = $centre
    alterparam half = $width
    reset
    tran 20p 26.7n
    meas tran qint integ v(q) from=3.166n to=26.5n
    let high = qint/v(vdd)[0]/23.33n
    let estimate = $centre - $width + 2*$width*(26.5n - qint/v(vdd)[0])/26.67n - $width/20
    set high_s = "$&high"
    set estimate_s = "$&estimate"
    destroy all
    let inside = ($high_s gt 0.03) * ($high_s lt 0.97)
    let narrow = inside * ($width lt 0.011)
    if narrow gt 0
      break
    end
    if inside gt 0
      set centre = $estimate_s
      let next = $width/4
    else
      let next = $width*4
    end
    set width = "$&next"
    let tries = tries + 1
  end
  let threshold_mv = $estimate_s*1000
  if c gt 0
    let delta = $estimate_s - $previous
    set step = "$&delta"
    let step_mv = delta*1000
    if delta le 0
      let count = $falls + 1
      set falls = "$&count"
    end
    let low = $lowest*($lowest lt step_mv) + step_mv*($lowest ge step_mv)
    let top = $highest*($highest gt step_mv) + step_mv*($highest le step_mv)
    set lowest = "$&low"
    set highest = "$&top"
  else
    set first = $estimate_s
    let step_mv = 0
  end
  echo "code $code_s threshold_mv $&threshold_mv step_mv $&step_mv"
  set previous = $estimate_s
  let guess = $estimate_s + $step
  set centre = "$&guess"
  let c = c + 1
end
let negative_span_mv = -$first*1000
let positive_span_mv = $previous*1000
echo "negative_span_mv $&negative_span_mv positive_span_mv $&positive_span_mv"
echo "nonmonotonic_steps $falls smallest_step_mv $lowest largest_step_mv $highest"
.endc

.end
