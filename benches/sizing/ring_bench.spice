* ============================================================================
* ring_bench.spice  ring with clock_buffer and sampler loads
* ============================================================================
* Included by the ring_*.spice decks, which run in a folder holding
* header.spice (benches/header.sh CORNER).

.include header.spice
.include ../../spice/ring.spice
.include ../../spice/clock_buffer.spice

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* The ring and the clock buffer have their own sources so that their currents
* can be told apart. power_up=1 ramps both from 0 V in 2 ns.
.param power_up=0
Vdd      vdd       0 PWL(0 {vdd*(1-power_up)} 2n {vdd})
Vddb     vddb      0 PWL(0 {vdd*(1-power_up)} 2n {vdd})

* ----------------------------------------------------------------------------
* nbias stand-in
* ----------------------------------------------------------------------------
* A diode at 5 uA/um replaces the bias block at every corner.
Ibias    0         nbias 20u
Xbias    nbias     nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* codes
* ----------------------------------------------------------------------------
* CMOS levels through 1 kohm
.param band=16 fine=96 integ=32 up=0 dn=0
.func bit(code, k) {vdd*(floor(code/2**k) - 2*floor(code/2**(k+1)))}
Vband0   band0_s   0 {bit(band, 0)}
Vband1   band1_s   0 {bit(band, 1)}
Vband2   band2_s   0 {bit(band, 2)}
Vband3   band3_s   0 {bit(band, 3)}
Vband4   band4_s   0 {bit(band, 4)}
Vfine0   fine0_s   0 {bit(fine, 0)}
Vfine1   fine1_s   0 {bit(fine, 1)}
Vfine2   fine2_s   0 {bit(fine, 2)}
Vfine3   fine3_s   0 {bit(fine, 3)}
Vfine4   fine4_s   0 {bit(fine, 4)}
Vfine5   fine5_s   0 {bit(fine, 5)}
Vfine6   fine6_s   0 {bit(fine, 6)}
Vfine7   fine7_s   0 {bit(fine, 7)}
Vinteg0  integ0_s  0 {bit(integ, 0)}
Vinteg1  integ1_s  0 {bit(integ, 1)}
Vinteg2  integ2_s  0 {bit(integ, 2)}
Vinteg3  integ3_s  0 {bit(integ, 3)}
Vinteg4  integ4_s  0 {bit(integ, 4)}
Vinteg5  integ5_s  0 {bit(integ, 5)}
Vup      up_s      0 {vdd*up}
Vdn      dn_s      0 {vdd*dn}
Rband0   band0_s   band0   1k
Rband1   band1_s   band1   1k
Rband2   band2_s   band2   1k
Rband3   band3_s   band3   1k
Rband4   band4_s   band4   1k
Rfine0   fine0_s   fine0   1k
Rfine1   fine1_s   fine1   1k
Rfine2   fine2_s   fine2   1k
Rfine3   fine3_s   fine3   1k
Rfine4   fine4_s   fine4   1k
Rfine5   fine5_s   fine5   1k
Rfine6   fine6_s   fine6   1k
Rfine7   fine7_s   fine7   1k
Rinteg0  integ0_s  integ0  1k
Rinteg1  integ1_s  integ1  1k
Rinteg2  integ2_s  integ2  1k
Rinteg3  integ3_s  integ3  1k
Rinteg4  integ4_s  integ4  1k
Rinteg5  integ5_s  integ5  1k
Rup      up_s      up      1k
Rdn      dn_s      dn      1k


* ----------------------------------------------------------------------------
* ring, clock buffer and loads
* ----------------------------------------------------------------------------
Xring band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ integ0 integ1 integ2 integ3 integ4 integ5 up dn nbias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
Xbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vddb 0 clock_buffer

* sampler and divider stand-ins of 40 fF, ck0 separately set
.param cload=40f cload0=40f
Cload0   ck0       0 {cload0}
Cload90  ck90      0 {cload}
Cload180 ck180     0 {cload}
Cload270 ck270     0 {cload}

* start at 22.5 degrees of ph0
* With power_up=1 every phase starts at 0 V with the supply.
.ic v(ph0)={vdd*(1-power_up)} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0
+ v(ph5)={vdd*(1-power_up)} v(ph6)={vdd*(1-power_up)} v(ph7)={vdd*(1-power_up)}
