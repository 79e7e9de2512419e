* ============================================================================
* ring_startup.spice  frequency against time from the .ic and from power-up
* ============================================================================
* Run in a folder holding header.spice. Prints the frequency of each ck0 period
* from the .ic start, then of each 10-period block after a 2 ns supply ramp.

.include ring_bench.spice

.control
set num_threads=1

* start from the .ic
tran 10p 40n
set k = 1
repeat 25
  let next = $k + 1
  meas tran ta when v(ck0)=0.9 rise=$k
  meas tran tb when v(ck0)=0.9 rise=$&next
  let freq_mhz = 1e-6/(tb-ta)
  let at_ns = tb*1e9
  echo start ic period $k at_ns $&at_ns freq_mhz $&freq_mhz
  set k = $&next
end
destroy all

* power-up, all phases at 0 V
alterparam power_up = 1
reset
tran 20p 600n
set k = 1
repeat 40
  let next = $k + 10
  meas tran ta when v(ck0)=0.9 rise=$k
  meas tran tb when v(ck0)=0.9 rise=$&next
  let freq_mhz = 1e-5/(tb-ta)
  let at_ns = tb*1e9
  echo start power_up block $k at_ns $&at_ns freq_mhz $&freq_mhz
  set k = $&next
end
.endc

.end
