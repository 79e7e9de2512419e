* ============================================================================
* bias_startup.spice  bias block power-up and stuck-state search
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh CORNER) and a link
* spice/ to the repository's spice folder.

.include header.spice
.include spice/bias.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* ramps from a dead supply, 1 us and 10 ns
Vslow vdd_slow 0 dc {vdd} pwl(0 0 1u {vdd})
Vfast vdd_fast 0 dc {vdd} pwl(0 0 10n {vdd})

* supply already up, nodes forced to candidate stuck states
Voff     vdd_off     0 {vdd}
Vamphigh vdd_amphigh 0 {vdd}
Vamplow  vdd_amplow  0 {vdd}

* ----------------------------------------------------------------------------
* Bias copies, 2 pF gate load per output
* ----------------------------------------------------------------------------

Xbslow    vdd_slow    0 slow_cml    slow_hys    slow_ring    bias
Xbfast    vdd_fast    0 fast_cml    fast_hys    fast_ring    bias
Xboff     vdd_off     0 off_cml     off_hys     off_ring     bias
Xbamphigh vdd_amphigh 0 amphigh_cml amphigh_hys amphigh_ring bias
Xbamplow  vdd_amplow  0 amplow_cml  amplow_hys  amplow_ring  bias

Cslow_cml      slow_cml       0 2p
Cslow_hys      slow_hys       0 2p
Cslow_ring     slow_ring      0 2p
Cfast_cml      fast_cml       0 2p
Cfast_hys      fast_hys       0 2p
Cfast_ring     fast_ring      0 2p
Coff_cml       off_cml        0 2p
Coff_hys       off_hys        0 2p
Coff_ring      off_ring       0 2p
Camphigh_cml   amphigh_cml    0 2p
Camphigh_hys   amphigh_hys    0 2p
Camphigh_ring  amphigh_ring   0 2p
Camplow_cml    amplow_cml     0 2p
Camplow_hys    amplow_hys     0 2p
Camplow_ring   amplow_ring    0 2p

* core off, pull-up node high as it would sit with n1 at ground
.ic v(xboff.n1)=0 v(xboff.src)=0 v(xboff.p1)={vdd} v(xboff.su)={vdd}
.nodeset v(xboff.n1)=0 v(xboff.src)=0 v(xboff.p1)={vdd} v(xboff.su)={vdd}

* Vbe/R amplifier railed high and low
.ic v(xbamphigh.aout)={vdd} v(xbamphigh.vrr)={vdd-0.5}
.nodeset v(xbamphigh.aout)={vdd} v(xbamphigh.vrr)={vdd-0.5}
.ic v(xbamplow.aout)=0 v(xbamplow.vrr)=0 v(xbamplow.pvr)={vdd}
.nodeset v(xbamplow.aout)=0 v(xbamplow.vrr)=0 v(xbamplow.pvr)={vdd}

* ----------------------------------------------------------------------------
* Output currents, copies of each output diode at 0.9 V
* ----------------------------------------------------------------------------

.subckt sense cml hys ring
Vcml  dcml  0 0.9
Vhys  dhys  0 0.9
Vring dring 0 0.9
XMC   dcml  cml  0 0 sky130_fd_pr__nfet_01v8 W=15  L=0.5 nf=2 ad=2.175 as=4.35  pd=15.58 ps=31.16
XMH   dhys  hys  0 0 sky130_fd_pr__nfet_01v8 W=15  L=0.5 nf=2 ad=2.175 as=4.35  pd=15.58 ps=31.16
XMR   dring ring 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends sense

Xsslow     slow_cml     slow_hys     slow_ring     sense
Xsfast     fast_cml     fast_hys     fast_ring     sense
Xsoff      off_cml      off_hys      off_ring      sense
Xsamphigh  amphigh_cml  amphigh_hys  amphigh_ring  sense
Xsamplow   amplow_cml   amplow_hys   amplow_ring   sense

.control
set num_threads=1
set noaskquit
set width=200

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------

* The nodesets start Newton at each stuck candidate. A copy that settles
* away from the plain copy's currents has found a second state.
op
echo "operating point, uA"
echo "copy  cml  hys  ring"
let op_worst_pct = 0
foreach copy slow fast off amphigh amplow
  foreach out cml hys ring
    let {$out}_{$copy} = -i(v.xs{$copy}.v{$out}) * 1e6
  end
  let cml = cml_{$copy}
  let hys = hys_{$copy}
  let ring = ring_{$copy}
  echo "$copy $&cml $&hys $&ring"
  foreach out cml hys ring
    let deviation = abs({$out}_{$copy} / {$out}_slow - 1) * 100
    if deviation > op_worst_pct
      let op_worst_pct = deviation
    end
  end
end
echo "op_worst_pct $&op_worst_pct"
let vdd_top = v(vdd_slow)
set vdd_top = $&vdd_top
setplot const
foreach out cml hys ring
  let {$out}_final = op1.{$out}_slow
end

* ----------------------------------------------------------------------------
* Supply swept up from zero
* ----------------------------------------------------------------------------

* The sweep runs before the transient. Run after it in the same session
* without a reset, it ended with the pnp's Vbe 0.06 to 0.4 V low at tt,
* a point that a reset before the sweep does not reproduce.

dc vslow 0 $vdd_top 0.01
let supply = v(vdd_slow)
let last = length(supply) - 1
let top = supply[last]
echo "supply swept up to $&top V"
echo "output end_ua error_pct"
let sweep_worst_pct = 0
foreach out cml hys ring
  let current = -i(v.xsslow.v{$out}) * 1e6
  let end_ua = current[last]
  let end_pct = abs(end_ua / const.{$out}_final - 1) * 100
  echo "$out $&end_ua $&end_pct"
  if end_pct > sweep_worst_pct
    let sweep_worst_pct = end_pct
  end
end
echo "sweep_worst_pct $&sweep_worst_pct"

* ----------------------------------------------------------------------------
* Power-up and forced states
* ----------------------------------------------------------------------------

* Settling is the last time an output current lies more than 1% from the
* working point, counted from the start of the supply ramp. A settle time of
* -1 means the current never came within 1%.
tran 1n 20u uic
echo "transient, uA and us"
echo "copy output end_ua error_pct settle_us"
let tran_worst_pct = 0
let tran_worst_us = 0
foreach copy slow fast off amphigh amplow
  foreach out cml hys ring
    let current = -i(v.xs{$copy}.v{$out}) * 1e6
    let error = abs(current / const.{$out}_final - 1)
    let last = length(current) - 1
    let end_ua = current[last]
    let end_pct = error[last] * 100
    let settle = -1
    meas tran settle when error=0.01 cross=last
    let settle_us = settle * 1e6
    echo "$copy $out $&end_ua $&end_pct $&settle_us"
    if end_pct > tran_worst_pct
      let tran_worst_pct = end_pct
    end
    if settle_us > tran_worst_us
      let tran_worst_us = settle_us
    end
  end
end
echo "tran_worst_pct $&tran_worst_pct"
echo "tran_worst_settle_us $&tran_worst_us"
.endc
.end
