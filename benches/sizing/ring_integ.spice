* ============================================================================
* ring_integ.spice  integ steps and proportional steps at band 16
* ============================================================================
* Run in a folder holding header.spice. A 5 ps step and 20 periods keep the
* error of each frequency near 0.002%, a tenth of an integ step.

.include ring_bench.spice

.control
set num_threads=1
set integs = ( 32 0 1 31 33 62 63 32 32 )
set ups    = ( 0  0 0 0  0  0  0  1  0 )
set dns    = ( 0  0 0 0  0  0  0  0  1 )
set n = 1
repeat 9
  alterparam integ = $integs[$n]
  alterparam up = $ups[$n]
  alterparam dn = $dns[$n]
  reset
  tran 5p 45n

  meas tran t1 when v(ck0)=0.9 rise=6
  meas tran t2 when v(ck0)=0.9 rise=26
  let fmhz = 20/(t2-t1)/1e6
  echo integ $integs[$n] up $ups[$n] dn $dns[$n] freq_mhz $&fmhz

  destroy all
  let next = $n + 1
  set n = $&next
end
.endc

.end
