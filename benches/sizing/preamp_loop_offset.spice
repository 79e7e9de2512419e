* ============================================================================
* preamp_loop_offset.spice  preamp output offset over 30 mismatch samples
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh tt), with
* SPICE_USERINIT_DIR at a copy of signoff's start-up file (ngbehavior=hsa).
* Seeds 1 to 30 are fixed.

.include header.spice
.param MC_MM_SWITCH=1
.include ../../spice/bias.spice
.include ../../spice/preamp.spice

Vdd   vdd  0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
Cb2   nbias_ring 0 2p

Vcm   cm   0 {0.7 * vdd}
Xdut  cm cm out_p out_n nbias_cml vdd 0 preamp

.control
set num_threads=1
let sample = 0
let offset_sq = 0
let offset_max = 0
while sample < 30
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
  let offset = (v(out_p) - v(out_n)) * 1e3
  let aux = (v(xdut.ap) - v(xdut.an)) * 1e3
  echo sample $&sample offset_mv $&offset aux_mv $&aux
  let offset_sq = offset_sq + offset * offset
  if abs(offset) > offset_max
    let offset_max = abs(offset)
  end
  let sample = sample + 1
end
let offset_rms = sqrt(offset_sq / 30)
print offset_rms offset_max
.endc
.end
