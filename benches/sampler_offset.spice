DATCOR sampler input offsets from rising and falling ramps
* ============================================================================
* sampler_offset.spice  sampler offsets, both thresholds
* ============================================================================

.param clock_period = 1.3333n
.param clock_delay  = 0.5n
.param clock_edge   = 80p
.param ramp_peak    = 0.06
.param ramp_time    = {20 * clock_period}
.param rise_start   = 4n
.param rise_end     = {rise_start + ramp_time}
.param fall_start   = {rise_end + 4n}
.param fall_end     = {fall_start + ramp_time}
.param stop_time    = {fall_end + 4n}
.csparam clock_period = {clock_period}
.csparam ramp_peak    = {ramp_peak}
.csparam ramp_time    = {ramp_time}
.csparam rise_start   = {rise_start}
.csparam fall_start   = {fall_start}
.csparam stop_time    = {stop_time}

* ----------------------------------------------------------------------------
* Supply, bias and the front end at rest
* ----------------------------------------------------------------------------

Vdd      vdd 0 {vdd}
Xbias    vdd 0 nbias_cml nbias_hys nbias_ring                       bias
Cring    nbias_ring 0 2p
Xplate   plate_p plate_n vdd 0                                      plate_bias
Xpreamp  plate_p plate_n pre_p pre_n nbias_cml vdd 0                preamp
Xcore    pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd 0          dualpath_core
Cw_pre_p pre_p 0 10f
Cw_pre_n pre_n 0 10f
Cw_sum_p sum_p 0 15f
Cw_sum_n sum_n 0 15f

* ----------------------------------------------------------------------------
* Ramps at the summer's common mode through its 600 ohm loads
* ----------------------------------------------------------------------------

* 6 mV a clock cycle, up from -60 mV and back down, so the latch's memory
* shows as the gap between the two thresholds and not in their mean. Each
* threshold is read up to one step past the ramp's side, and those errors
* cancel in the mean.
Vramp    ramp 0 pwl(0 {-ramp_peak} {rise_start} {-ramp_peak} {rise_end} {ramp_peak}
+                   {fall_start} {ramp_peak} {fall_end} {-ramp_peak})
Bsrc_p   src_p 0 v = (v(sum_p) + v(sum_n)) / 2 + v(ramp) / 2
Bsrc_n   src_n 0 v = (v(sum_p) + v(sum_n)) / 2 - v(ramp) / 2
Rsrc_p   src_p in_p 600
Rsrc_n   src_n in_n 600
Cw_in_p  in_p 0 15f
Cw_in_n  in_n 0 15f

* ----------------------------------------------------------------------------
* Clock buffer from ring-like phases
* ----------------------------------------------------------------------------

Vph0     ph0 0 pulse(0 {vdd} {clock_delay}                      {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Vph2     ph2 0 pulse(0 {vdd} {clock_delay + clock_period / 4}   {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Vph4     ph4 0 pulse(0 {vdd} {clock_delay + clock_period / 2}   {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Vph6     ph6 0 pulse(0 {vdd} {clock_delay + 3 * clock_period / 4} {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Xckbuf   ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd 0                 clock_buffer

* detector, divider and demultiplexer clock loads with wire
Cl_ck0   ck0   0 60f
Cl_ck90  ck90  0 45f
Cl_ck180 ck180 0 60f
Cl_ck270 ck270 0 45f

* ----------------------------------------------------------------------------
* Samplers, and the monitor at mid code as a load
* ----------------------------------------------------------------------------

Vhigh    high 0 {vdd}
Xd0      in_p in_n ck0   d0 d0_b vdd 0                              sampler
Xe0      in_p in_n ck90  e0 e0_b vdd 0                              sampler
Xd1      in_p in_n ck180 d1 d1_b vdd 0                              sampler
Xe1      in_p in_n ck270 e1 e1_b vdd 0                              sampler
Xmon     in_p in_n ck0 0 0 0 0 0 high m m_b vdd 0                   monitor

* demultiplexer, detector and wire on each output
Cl_d0    d0 0 10f
Cl_e0    e0 0 10f
Cl_d1    d1 0 10f
Cl_e1    e1 0 10f
Cl_m     m  0 10f

.control
set num_threads=1
tran 10p $&stop_time 0 10p
let half = v(vdd)[0] / 2
let slope = 2 * ramp_peak / ramp_time

* ----------------------------------------------------------------------------
* Thresholds of each sampler
* ----------------------------------------------------------------------------

* Each decision is read from q against q_b late in its own cycle, because a
* near-balanced StrongARM lifts both outputs for a moment before it splits.
* The threshold is the ramp at the clock's first edge whose decision has
* turned over.
let steps = floor(ramp_time / clock_period)
foreach name d0 e0 d1 e1
  set clock = ck0
  strcmp other $name e0
  if $other = 0
    set clock = ck90
  end
  strcmp other $name d1
  if $other = 0
    set clock = ck180
  end
  strcmp other $name e1
  if $other = 0
    set clock = ck270
  end
  meas tran first_edge when v($clock)=$&half rise=1
  let split = v($name) - v({$name}_b)

  * defaults that fail the row unless both ramps turn the sampler over
  let rising_mv = 1e3
  let falling_mv = 1e3
  foreach ramp rise fall
    strcmp other $ramp rise
    if $other = 0
      let ramp_from = rise_start
      let sign = 1
    else
      let ramp_from = fall_start
      let sign = -1
    end
    let edge = ceil((ramp_from - first_edge) / clock_period) - 1
    let last = edge + steps + 1
    let found = 0
    let before = 0
    while edge <= last
      let read_at = first_edge + edge * clock_period + 0.8 * clock_period
      meas tran decided find split at=$&read_at
      let decision = sign * decided
      if found = 0 and before = 0 and decision < 0
        let before = 1
      end
      if found = 0 and before = 1 and decision > 0
        let found = 1
        let level = sign * (-ramp_peak + slope * (first_edge + edge * clock_period - ramp_from)) * 1e3
        if sign > 0
          let rising_mv = level
        else
          let falling_mv = level
        end
      end
      let edge = edge + 1
    end
  end

  let offset_mv = (rising_mv + falling_mv) / 2
  let memory_mv = (rising_mv - falling_mv) / 2
  echo rising_{$name}_mv = $&rising_mv
  echo falling_{$name}_mv = $&falling_mv
  echo memory_{$name}_mv = $&memory_mv
  echo offset_{$name}_mv = $&offset_mv
end
.endc
.end
