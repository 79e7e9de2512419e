* ============================================================================
* ring_bands.spice  ring frequency over the 32 band codes
* ============================================================================
* Run in a folder holding header.spice. Prints one line a band at fine 96 and
* integ 32, with the ring current (clock buffer excluded).

.include ring_bench.spice

.control
set num_threads=1
set code = 0
repeat 32
  alterparam band = $code
  reset
  tran 10p 55n

  * 15 periods after 5 of settling
  meas tran t1 when v(ck0)=0.9 rise=6
  meas tran t2 when v(ck0)=0.9 rise=21
  meas tran idd avg i(Vdd) from=t1 to=t2
  let fmhz = 15/(t2-t1)/1e6
  let ima = -idd*1e3
  echo band $code freq_mhz $&fmhz ring_ma $&ima

  destroy all
  let next = $code + 1
  set code = $&next
end
.endc

.end
