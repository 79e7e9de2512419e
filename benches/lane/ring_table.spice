* ============================================================================
* ring_table.spice  ring frequency over band or fine codes
* ============================================================================
* setup.spice (written by lane.py) holds the header, the cells, the code
* levels and the sweep: kind 0 steps band with fine fixed, kind 1 steps fine
* with band fixed, from sweep_first in steps of sweep_step. Each code writes
* ph0 and ck0 to table_N.

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Ring with its lane loads
* ----------------------------------------------------------------------------
Xbias  vdd 0 nbias_cml nbias_hys nbias_ring bias
Xring  band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+      integ0 integ1 integ2 integ3 integ4 integ5 up dn nbias_ring
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
Xckbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd 0 clock_buffer

* Clock loads of the lane (sampler clock gates, flip-flop clocks and wire),
* as capacitance, because the buffer keeps the ring from seeing them.
Cl_ck0   ck0   0 60f
Cl_ck90  ck90  0 45f
Cl_ck180 ck180 0 60f
Cl_ck270 ck270 0 45f

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
Vband0  band0  0 0
Vband1  band1  0 0
Vband2  band2  0 0
Vband3  band3  0 0
Vband4  band4  0 0
Vfine0  fine0  0 0
Vfine1  fine1  0 0
Vfine2  fine2  0 0
Vfine3  fine3  0 0
Vfine4  fine4  0 0
Vfine5  fine5  0 0
Vfine6  fine6  0 0
Vfine7  fine7  0 0
Vinteg0 integ0 0 0
Vinteg1 integ1 0 0
Vinteg2 integ2 0 0
Vinteg3 integ3 0 0
Vinteg4 integ4 0 0
Vinteg5 integ5 0 {vdd}
Vup     up     0 0
Vdn     dn     0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
let kind_vector = sweep_kind
let count_vector = sweep_count
let step_vector = sweep_step
let high = code_high
let fixed_band = band_fixed
let fixed_fine = fine_fixed
set code = $&sweep_first

repeat $&count_vector
  if kind_vector = 0
    let band = $code
    let fine = fixed_fine
  else
    let band = fixed_band
    let fine = $code
  end

  let level = (band % 2) * high
  alter vband0 dc = $&level
  let level = (floor(band / 2) % 2) * high
  alter vband1 dc = $&level
  let level = (floor(band / 4) % 2) * high
  alter vband2 dc = $&level
  let level = (floor(band / 8) % 2) * high
  alter vband3 dc = $&level
  let level = (floor(band / 16) % 2) * high
  alter vband4 dc = $&level
  let level = (fine % 2) * high
  alter vfine0 dc = $&level
  let level = (floor(fine / 2) % 2) * high
  alter vfine1 dc = $&level
  let level = (floor(fine / 4) % 2) * high
  alter vfine2 dc = $&level
  let level = (floor(fine / 8) % 2) * high
  alter vfine3 dc = $&level
  let level = (floor(fine / 16) % 2) * high
  alter vfine4 dc = $&level
  let level = (floor(fine / 32) % 2) * high
  alter vfine5 dc = $&level
  let level = (floor(fine / 64) % 2) * high
  alter vfine6 dc = $&level
  let level = (floor(fine / 128) % 2) * high
  alter vfine7 dc = $&level

  tran 10p $&table_stop
  wrdata table_$code v(ph0) v(ck0)
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let next = $code + step_vector
  set code = $&next
end
quit
.endc
.end
