* ============================================================================
* preamp_noise.spice  preamp output noise with the plate bias
* ============================================================================

.include header.spice
.include ../../spice/bias.spice
.include ../../spice/plate_bias.spice
.include ../../spice/preamp.spice

Vdd   vdd  0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
Cb1   nbias_hys  0 2p
Cb2   nbias_ring 0 2p

* ----------------------------------------------------------------------------
* Plates behind the coupling capacitors, driver side at ground
* ----------------------------------------------------------------------------

Vsig  sig  0 dc 0 ac 1
Rsp   sig   pad_p 50
Rsn   0     pad_n 50
Cpp   pad_p 0 150f
Cpn   pad_n 0 150f
Ccp   pad_p plate_p 80f
Ccn   pad_n plate_n 80f
Xplt  plate_p plate_n vdd 0 plate_bias
Xpre  plate_p plate_n out_p out_n nbias_cml vdd 0 preamp
Clp   out_p 0 25f
Cln   out_n 0 25f

.control
set num_threads=1
set noaskquit

* KLU breaks .noise, so the sparse solver is used here
option klu=0
option sparse=1
noise v(out_p, out_n) vsig dec 20 1e6 20e9
setplot noise2
* totals are rms volts unless sqrnoise is set
let out_rms_mv = onoise_total * 1e3
print out_rms_mv
.endc
.end
