* ============================================================================
* bias_startup.spice  bias block start-up from a dead supply
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Two power-ups from 0 V. The 10 ns ramp is a supply switched on hard, where
* the core's MIM cap from p1 to vdd holds the mirrors off. The 1 us ramp is a
* slow regulator, where the start-up must act while the supply is still low.
Vfast   vdd_fast   0          DC {vdd} PWL(0 0  10n {vdd})
Vslow   vdd_slow   0          DC {vdd} PWL(0 0  1u  {vdd})

* ----------------------------------------------------------------------------
* Bias copies, 2 pF of gate load on each output
* ----------------------------------------------------------------------------

Xfast   vdd_fast 0 fast_cml fast_hys fast_ring bias
Xslow   vdd_slow 0 slow_cml slow_hys slow_ring bias

Cfast_cml   fast_cml   0  2p
Cfast_hys   fast_hys   0  2p
Cfast_ring  fast_ring  0  2p
Cslow_cml   slow_cml   0  2p
Cslow_hys   slow_hys   0  2p
Cslow_ring  slow_ring  0  2p

* ----------------------------------------------------------------------------
* Output currents
* ----------------------------------------------------------------------------

* copies of each output diode, drains held at 0.9 V
.subckt sense cml hys ring
Vcml    dcml   0     0.9
Vhys    dhys   0     0.9
Vring   dring  0     0.9
XMC     dcml   cml   0 0 sky130_fd_pr__nfet_01v8 W=15  L=0.5 nf=2 ad=2.175 as=4.35  pd=15.58 ps=31.16
XMH     dhys   hys   0 0 sky130_fd_pr__nfet_01v8 W=15  L=0.5 nf=2 ad=2.175 as=4.35  pd=15.58 ps=31.16
XMR     dring  ring  0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends sense

Xsfast  fast_cml fast_hys fast_ring sense
Xsslow  slow_cml slow_hys slow_ring sense

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Settled currents
* ----------------------------------------------------------------------------

* The operating point of the fast copy is the reference for both. Each
* output must also carry at least half its design current there (75, 75 and
* 33 uA at tt and 27 C), so an operating point in the dead state fails.
op
let cml_op  = -i(v.xsfast.vcml) * 1e6
let hys_op  = -i(v.xsfast.vhys) * 1e6
let ring_op = -i(v.xsfast.vring) * 1e6
let op_ratio = cml_op / 75
if hys_op / 75 < op_ratio
  let op_ratio = hys_op / 75
end
if ring_op / 33 < op_ratio
  let op_ratio = ring_op / 33
end
echo "operating point, uA: cml $&cml_op hys $&hys_op ring $&ring_op"

* kept in the constant plot for the transient
setplot const
let cml_ref   = op1.cml_op
let hys_ref   = op1.hys_op
let ring_ref  = op1.ring_op
let ratio_ref = op1.op_ratio
let fast_end  = 10e-9
let slow_end  = 1e-6

* ----------------------------------------------------------------------------
* Power-up
* ----------------------------------------------------------------------------

* Start time is the last moment an output lies more than 1% from its
* operating point, counted from the end of its supply ramp. An output that
* never comes within 1% gets the whole run.
tran 1n 4u 0 5n uic
let last = length(time) - 1
let start_ns = 0
let level_pct = 0
foreach copy fast slow
  let ramp_end = const.{$copy}_end
  foreach output cml hys ring
    let current = -i(v.xs{$copy}.v{$output}) * 1e6
    let error = abs(current / const.{$output}_ref - 1)
    let late = time * (error gt 0.01)
    let settle_ns = (vecmax(late) - ramp_end) * 1e9
    if settle_ns < 0
      let settle_ns = 0
    end
    let end_ua = current[last]
    let end_pct = error[last] * 100
    echo "$copy $output end $&end_ua uA, error $&end_pct %"
    echo "{$copy}_{$output}_start_ns = $&settle_ns"
    if settle_ns > start_ns
      let start_ns = settle_ns
    end
    if end_pct > level_pct
      let level_pct = end_pct
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let op_ratio = const.ratio_ref
let started = 1
if op_ratio < 0.5 or level_pct > 2 or start_ns > 1000
  let started = 0
end
print op_ratio start_ns level_pct started
.endc
.end
