* ============================================================================
* preamp_pulse.spice  preamp response to plate pulse trains
* ============================================================================

.include header.spice
.include ../../spice/bias.spice
.include ../../spice/plate_bias.spice
.include ../../spice/preamp.spice

* 0.4 V per side nominal; the low drive gives about 150 mVppd at the plate
.param amp     = 0.4
.param amp_low = 0.186

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vpre  vddp 0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
Cb1   nbias_hys  0 2p
Cb2   nbias_ring 0 2p

* ----------------------------------------------------------------------------
* Driver patterns, 0 0 1 0 1 1 0 0 0 0 1 1 1 1 1 0 1 0 0 1 0
* ----------------------------------------------------------------------------

* 167 ps linear ramps (100 ps at 20 to 80%), first bit at 1 ns
Vdp drv_p 0 pwl( 0n 0         2.3333n 0         2.5003n {amp}     3.0000n {amp}
+  3.1670n 0         3.6667n 0         3.8337n {amp}     5.0000n {amp}
+  5.1670n 0         7.6667n 0         7.8337n {amp}    11.0001n {amp}
+ 11.1671n 0        11.6667n 0        11.8337n {amp}    12.3334n {amp}
+ 12.5004n 0        13.6667n 0        13.8337n {amp}    14.3334n {amp}
+ 14.5004n 0)
Vdn drv_n 0 pwl( 0n {amp}     2.3333n {amp}     2.5003n 0         3.0000n 0
+  3.1670n {amp}     3.6667n {amp}     3.8337n 0         5.0000n 0
+  5.1670n {amp}     7.6667n {amp}     7.8337n 0        11.0001n 0
+ 11.1671n {amp}    11.6667n {amp}    11.8337n 0        12.3334n 0
+ 12.5004n {amp}    13.6667n {amp}    13.8337n 0        14.3334n 0
+ 14.5004n {amp})
Vlp low_p 0 pwl( 0n 0         2.3333n 0         2.5003n {amp_low} 3.0000n {amp_low}
+  3.1670n 0         3.6667n 0         3.8337n {amp_low} 5.0000n {amp_low}
+  5.1670n 0         7.6667n 0         7.8337n {amp_low} 11.0001n {amp_low}
+ 11.1671n 0        11.6667n 0        11.8337n {amp_low} 12.3334n {amp_low}
+ 12.5004n 0        13.6667n 0        13.8337n {amp_low} 14.3334n {amp_low}
+ 14.5004n 0)
Vln low_n 0 pwl( 0n {amp_low} 2.3333n {amp_low} 2.5003n 0         3.0000n 0
+  3.1670n {amp_low} 3.6667n {amp_low} 3.8337n 0         5.0000n 0
+  5.1670n {amp_low} 7.6667n {amp_low} 7.8337n 0        11.0001n 0
+ 11.1671n {amp_low} 11.6667n {amp_low} 11.8337n 0        12.3334n 0
+ 12.5004n {amp_low} 13.6667n {amp_low} 13.8337n 0        14.3334n 0
+ 14.5004n {amp_low})

* ----------------------------------------------------------------------------
* Nominal lane: 50 ohm, 150 fF pads, 80 fF coupling, route omitted
* ----------------------------------------------------------------------------

Rsp   drv_p pad_p 50
Rsn   drv_n pad_n 50
Cpp   pad_p 0 150f
Cpn   pad_n 0 150f
Ccp   pad_p plate_p 80f
Ccn   pad_n plate_n 80f
Xplt  plate_p plate_n vdd 0 plate_bias
Xpre  plate_p plate_n out_p out_n nbias_cml vddp 0 preamp
Clp   out_p 0 25f
Cln   out_n 0 25f

* ----------------------------------------------------------------------------
* Low-drive lane
* ----------------------------------------------------------------------------

Rlp   low_p lpad_p 50
Rln   low_n lpad_n 50
Clpp  lpad_p 0 150f
Clpn  lpad_n 0 150f
Clcp  lpad_p lplate_p 80f
Clcn  lpad_n lplate_n 80f
Xlplt lplate_p lplate_n vdd 0 plate_bias
Xlpre lplate_p lplate_n lout_p lout_n nbias_cml vdd 0 preamp
Cllp  lout_p 0 25f
Clln  lout_n 0 25f

.control
set num_threads=1
set noaskquit

op
let supply_ma = -i(vpre) * 1e3
print supply_ma

tran 1p 16n
let plate = v(plate_p) - v(plate_n)
let out   = v(out_p) - v(out_n)
let lplate = v(lplate_p) - v(lplate_n)
let lout   = v(lout_p) - v(lout_n)

* plate and output extremes
meas tran plate_max max plate from=2n to=16n
meas tran plate_min min plate from=2n to=16n
meas tran out_max max out from=2n to=16n
meas tran out_min min out from=2n to=16n
meas tran lplate_max max lplate from=2n to=16n
meas tran lplate_min min lplate from=2n to=16n
meas tran lout_max max lout from=2n to=16n
meas tran lout_min min lout from=2n to=16n
let plate_ppd_mv  = (plate_max - plate_min) * 1e3
let out_ppd_mv    = (out_max - out_min) * 1e3
let lplate_ppd_mv = (lplate_max - lplate_min) * 1e3
let lout_ppd_mv   = (lout_max - lout_min) * 1e3
print plate_ppd_mv out_ppd_mv lplate_ppd_mv lout_ppd_mv

* weakest pulse at the output of the low-drive lane, per edge direction
let weak_rise = 1
let weak_fall = -1
foreach edge 2.3333e-9 3.6667e-9 7.6667e-9 11.6667e-9 13.6667e-9
  let stop = $edge + 0.6667e-9
  meas tran peak max lout from=$edge to=$&stop
  if peak < weak_rise
    let weak_rise = peak
  end
end
foreach edge 3.0000e-9 5.0000e-9 11.0001e-9 12.3334e-9 14.3334e-9
  let stop = $edge + 0.6667e-9
  meas tran peak min lout from=$edge to=$&stop
  if peak > weak_fall
    let weak_fall = peak
  end
end
let weak_rise_mv = weak_rise * 1e3
let weak_fall_mv = weak_fall * 1e3
print weak_rise_mv weak_fall_mv

* time the low-drive output stays beyond 40 mV after an isolated pulse
meas tran above_start when lout=0.04 rise=1 from=2.3n
meas tran above_end   when lout=0.04 fall=1 from=2.3n
let above_ps = (above_end - above_start) * 1e12
print above_ps

* residue after the long run of ones, where the plate has relaxed
meas tran settle_out find out at=11.0n
let settle_mv = settle_out * 1e3
print settle_mv
.endc
.end
