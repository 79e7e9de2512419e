* ============================================================================
* bias_startup.spice  bias operating point, ramp and step start-up
* ============================================================================

.include header.spice
.include ../../spice/bias.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vramp vdd_ramp 0 dc {vdd} pwl(0 0 100n {vdd})
Vstep vdd_step 0 dc {vdd} pwl(0 0 10n 0 10.02n {vdd})

* ----------------------------------------------------------------------------
* References under test, 2 pF gate load per output
* ----------------------------------------------------------------------------

Xramp vdd_ramp 0 ramp_cml ramp_hys ramp_ring bias
Xstep vdd_step 0 step_cml step_hys step_ring bias

Cl1   ramp_cml  0 2p
Cl2   ramp_hys  0 2p
Cl3   ramp_ring 0 2p
Cl4   step_cml  0 2p
Cl5   step_hys  0 2p
Cl6   step_ring 0 2p

* ----------------------------------------------------------------------------
* Mirror check, 10 um at L 0.5 per output
* ----------------------------------------------------------------------------

Vm1   d1 0 0.9
Vm2   d2 0 0.9
Vm3   d3 0 0.9
XM1   d1 ramp_cml  0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2   d2 ramp_hys  0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM3   d3 ramp_ring 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
set noaskquit

* operating point
save all @m.xramp.xnc.msky130_fd_pr__nfet_01v8[id]
op
let supply_ua    = -i(vramp) * 1e6
let diode_ua_um  = @m.xramp.xnc.msky130_fd_pr__nfet_01v8[id] * 1e6 / 15
let mirror_ua_um = -i(vm1) * 1e6 / 10
print v(ramp_cml) v(ramp_hys) v(ramp_ring) v(xramp.p1) v(xramp.su)
print supply_ua diode_ua_um mirror_ua_um

* transient from a dead supply
tran 0.2n 2u uic
meas tran ramp_final find v(ramp_cml) at=1.9u
meas tran step_final find v(step_cml) at=1.9u
meas tran ring_final find v(ramp_ring) at=1.9u
let ramp_target = 0.98 * ramp_final
let step_target = 0.98 * step_final
meas tran ramp_settle_s when v(ramp_cml)=$&ramp_target rise=1
meas tran step_settle_s when v(step_cml)=$&step_target rise=1
let step_delay_ns = (step_settle_s - 10.02e-9) * 1e9
print step_delay_ns
meas tran ramp_peak max v(ramp_cml) from=100n to=2u
meas tran step_peak max v(step_cml) from=10n to=2u
let ramp_overshoot_mv = (ramp_peak - ramp_final) * 1e3
let step_overshoot_mv = (step_peak - step_final) * 1e3
print ramp_overshoot_mv step_overshoot_mv

* supply sensitivity of the mirrored density over +-5%
dc vramp 1.6 2.0 0.01
let density = -i(vm1) / 10e-6
meas dc density_low  find density at=1.71
meas dc density_high find density at=1.89
let density_pct_per_v = (density_high - density_low) / (0.5 * (density_high + density_low)) / 0.18 * 100
print density_pct_per_v
.endc
.end
