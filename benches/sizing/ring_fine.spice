* ============================================================================
* ring_fine.spice  ring frequency over the 256 fine codes
* ============================================================================
* Run in a folder holding header.spice. fine_band is set near 750 MHz for the
* corner. Every eighth code is run, because the fine weight is a fixed
* fraction of the ring's current and its curve is smooth.

.include ring_bench.spice

.control
set num_threads=1
set fine_band = 16
alterparam band = $fine_band
set code = 0
repeat 32
  alterparam fine = $code
  reset
  tran 10p 36n

  * 15 periods after 3 of settling
  meas tran t1 when v(ck0)=0.9 rise=4
  meas tran t2 when v(ck0)=0.9 rise=19
  let fmhz = 15/(t2-t1)/1e6
  echo band $fine_band fine $code freq_mhz $&fmhz

  destroy all
  let next = $code + 8
  set code = $&next
end
.endc

.end
