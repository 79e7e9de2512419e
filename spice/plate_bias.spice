* ============================================================================
* plate_bias.spice  plate common mode, plate resistors and ESD
* ============================================================================

.subckt plate_bias plate_p plate_n vdd vss

* ----------------------------------------------------------------------------
* Common-mode divider, 0.7 vdd at 50 uA
* ----------------------------------------------------------------------------

* ten equal 3.7 k units, three up and seven down, so the ratio holds at every corner
XRD1  vdd  d1   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD2  d1   d2   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD3  d2   cm   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD4  cm   d4   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD5  d4   d5   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD6  d5   d6   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD7  d6   d7   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD8  d7   d8   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD9  d8   d9   vss  sky130_fd_pr__res_high_po w=0.69 l=6.7
XRD10 d9   vss  vss  sky130_fd_pr__res_high_po w=0.69 l=6.7

* about 1 pF on a 7.8 k source, 8 ns
XCCM  cm   vss       sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Plate resistors
* ----------------------------------------------------------------------------

* 1.3 k with about 255 fF per plate, preamp included, 333 ps
XRPP  plate_p cm vss sky130_fd_pr__res_high_po w=1.41 l=3.5
XRPN  plate_n cm vss sky130_fd_pr__res_high_po w=1.41 l=3.5

* ----------------------------------------------------------------------------
* ESD diodes
* ----------------------------------------------------------------------------

* ESD variants, because the plain pd2nw model's near-zero series resistance
* into vdd stalls the transient at its first step
XDNP  vss     plate_p sky130_fd_pr__diode_pw2nd_05v5_esd area=25 perim=20
XDPP  plate_p vdd     sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=20
XDNN  vss     plate_n sky130_fd_pr__diode_pw2nd_05v5_esd area=25 perim=20
XDPN  plate_n vdd     sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=20

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* plate routing and pad-side metal, trimmed so diodes and wiring give 100 fF at tt
Cwpp  plate_p vss 40f
Cwpn  plate_n vss 40f
* divider and cm routing, about 60 um
Cwcm  cm      vss 6f

.ends plate_bias
