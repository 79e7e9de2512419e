* ============================================================================
* ring.spice  four-stage current-starved differential ring
* ============================================================================

.subckt ring band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ integ0 integ1 integ2 integ3 integ4 integ5 up dn nbias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* ============================================================================
* stages
* ============================================================================

* Stage 1 takes stage 4 crossed, which closes an odd number of inversions.
Xstage1  ph3 ph7 ph0 ph4 ctlp ctln vdd vss ring_stage
Xstage2  ph0 ph4 ph5 ph1 ctlp ctln vdd vss ring_stage
Xstage3  ph5 ph1 ph2 ph6 ctlp ctln vdd vss ring_stage
Xstage4  ph2 ph6 ph7 ph3 ctlp ctln vdd vss ring_stage

* clock_buffer inputs copied onto the odd phases
Xdummy1  ph1 ph5 vdd vss ring_dummy
Xdummy3  ph3 ph7 vdd vss ring_dummy

* ============================================================================
* starving bias
* ============================================================================

* summing diode, 28 units of 1/0.35, about 85 uA at band 16 and fine 100
Xctlp    ctlp   ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1 m=28  ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy for the nfet starvers
Xctlm    ctln   ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1 m=28  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xctln    ctln   ctln   vss    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.35 nf=1 m=28  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* unit reference
* ============================================================================

* 18 uA from nbias, 9 uA into a diode of four DAC units
* A 0.42 um unit mirrored straight from nbias moves by -24% to +33% over the
* corners against the wide bias diode. Mirroring from a diode built of the
* same unit keeps every weight an exact count of units.
Xref     pref   nbias  vss    vss  sky130_fd_pr__nfet_01v8      W=4     L=0.5  nf=1       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpref    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5  nf=1 m=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpmir    nunit  pref   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5  nf=1 m=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnunit   nunit  nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* band DAC
* ============================================================================

* base of 19 units, 2 uA each at tt
* The base sets the step from band 0 to band 1, 3.4% at ss and -40 C. A
* smaller base would reach lower at ff and 105 C but break the step limit.
* Its always-on switch matches the drain voltage of the bits.
Xbase    bswb   nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=19  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbswb    ctlp   vdd    bswb   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=19  ad=0.145 as=0.145 pd=1.58 ps=1.58

* bits, 2^k units less the boundary compensation
* Band3 and band4 also switch units out of the fine and integ diodes, which
* raises the feedback gain at fine's hold code by about 2.6, 3.4 and 5.3% of
* the current across bands 7 to 8, 15 to 16 and 23 to 24. Band3 therefore
* carries 7.5 units, band4 15 and the upper-half band3 bit 7, sized at the
* hold code 100. The half unit is two units in series.
Xband0   bsw0   nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbsw0    ctlp   band0  bsw0   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1       ad=0.145 as=0.145 pd=1.58 ps=1.58
Xband1   bsw1   nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbsw1    ctlp   band1  bsw1   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=2   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xband2   bsw2   nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbsw2    ctlp   band2  bsw2   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xband3   bsw3   nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=7   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xband3h  bsw3   nunit  bsh3   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xband3l  bsh3   nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbsw3    ctlp   band3  bsw3   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=8   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xband4   bsw4   nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbsw4    ctlp   band4  bsw4   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=16  ad=0.145 as=0.145 pd=1.58 ps=1.58

* upper-half bits, 2^k more units while band4 is set
* The two switches in series form an AND, so bands 16 to 31 step by two
* units. The relative step there stays under 3.4% and the span grows by a
* third, which the slow and fast corners need.
Xbandu0  bswu0  nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbswu0   bswv0  band4  bswu0  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1       ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbswv0   ctlp   band0  bswv0  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1       ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbandu1  bswu1  nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbswu1   bswv1  band4  bswu1  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=2   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbswv1   ctlp   band1  bswv1  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=2   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbandu2  bswu2  nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbswu2   bswv2  band4  bswu2  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbswv2   ctlp   band2  bswv2  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbandu3  bswu3  nunit  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5  nf=1 m=7   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbswu3   bswv3  band4  bswu3  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=8   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbswv3   ctlp   band3  bswv3  vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=8   ad=0.145 as=0.145 pd=1.58 ps=1.58

* ============================================================================
* fine, integ and proportional DACs
* ============================================================================

* feedback taps, one of the 28 diode units each
* These sinks return a fixed fraction of the ctlp current to ctlp, so their
* steps are fractions of the frequency at any band. fb and ffb are slow to
* charge from a cold start, so decks must solve the operating point (no uic).
Xfbtap   fb     ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfftap   ffb    ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58

* integ and proportional diode, 108 units and more in the lower bands
* The lock sits at band 15 at tt and band 30 at ss, where a fraction of the
* current moves the frequency 1.5 times less, so band3 and band4 switch units
* out as for fine, with their own counts (166 units at band 15, 108 at 30).
Xfb      fb     fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=108 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb3     fbs3   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=33  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfbsw3   fb     band3b fbs3   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb4     fbs4   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=58  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfbsw4   fb     band4b fbs4   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fine diode, 121 units and more in the lower bands
* The ring's frequency follows its current less closely at high current, so a
* fixed fraction of the current moved the frequency by 0.084% at band 0 and
* 0.035% at band 31 (tt). Band3 and band4 leave units out, 206, 181, 146 and
* 121 over the four quarters of the band range. The top quarter's count keeps
* fine's step under 0.1% at band 24 (ss, -40 C), where the boundary
* compensation lowers the current, and over 0.05% at band 31 (ff, 105 C).
Xff      ffb    ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=121 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xff3     ffs3   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=25  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xffsw3   ffb    band3b ffs3   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xff4     ffs4   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=60  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xffsw4   ffb    band4b ffs4   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band3 and band4 inverters
Xb3invn  band3b band3  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3invp  band3b band3  vdd    vdd  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1       ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb4invn  band4b band4  vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb4invp  band4b band4  vdd    vdd  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1       ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine bits, four units of ffb a code
Xfine0   fsw0   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw0    ctlp   fine0  fsw0   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfine1   fsw1   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw1    ctlp   fine1  fsw1   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfine2   fsw2   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw2    ctlp   fine2  fsw2   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1       ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfine3   fsw3   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=32  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw3    ctlp   fine3  fsw3   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=2   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfine4   fsw4   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=64  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw4    ctlp   fine4  fsw4   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfine5   fsw5   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw5    ctlp   fine5  fsw5   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=8   ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfine6   fsw6   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw6    ctlp   fine6  fsw6   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfine7   fsw7   ffb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfsw7    ctlp   fine7  fsw7   vss  sky130_fd_pr__nfet_01v8      W=0.5   L=0.15 nf=1 m=32  ad=0.145 as=0.145 pd=1.58 ps=1.58

* integ bits, a unit of fb is 0.02% of the frequency near 750 MHz
Xinteg0  isw0   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisw0    ctlp   integ0 isw0   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinteg1  isw1   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisw1    ctlp   integ1 isw1   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinteg2  isw2   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisw2    ctlp   integ2 isw2   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinteg3  isw3   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisw3    ctlp   integ3 isw3   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinteg4  isw4   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisw4    ctlp   integ4 isw4   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinteg5  isw5   fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=32  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xisw5    ctlp   integ5 isw5   vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* proportional segments of 51 units, 1% each
* The dn segment conducts while dn is low, so asserting dn removes 1%. Each
* segment is steered between ctlp and a dump diode, never switched off: a
* sink that only opens and closes discharges its drain while open and takes
* the same charge back from ctlp at the next closing, so pulses of a few ns
* moved the frequency by almost nothing.
Xup      usw    fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=51  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xusw     ctlp   up     usw    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xusd     udmp   upb    usw    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn      dsw    fb     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=1    nf=1 m=51  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdsw     ctlp   dnb    dsw    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdsd     ddmp   dn     dsw    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump diodes, one ctlp diode unit each
* Both switches work as followers, so their drain voltage sets the sink's
* drain level through DIBL. A dump drain at vdd left that node 33 mV above
* its level on ctlp (ff, -40 C), and the sink then drew less from ctlp while
* it discharged after each dn pulse. A diode holds the dump drain 0.07 to
* 0.25 V above ctlp instead of 0.49 V.
Xudmp    udmp   udmp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xddmp    ddmp   ddmp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58

* up and dn inverters
Xuinvn   upb    up     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuinvp   upb    up     vdd    vdd  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1       ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdinvn   dnb    dn     vss    vss  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdinvp   dnb    dn     vdd    vdd  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15 nf=1       ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ============================================================================
* wire loads
* ============================================================================

* 100 um bias rails to the stages
Cwctlp  ctlp  vss 10f
Cwctln  ctln  vss 10f

* 20 um inside the DAC
Cwfb    fb    vss 2f
Cwffb   ffb   vss 2f

* 30 um phase routes
Cwph0   ph0   vss 3f
Cwph1   ph1   vss 3f
Cwph2   ph2   vss 3f
Cwph3   ph3   vss 3f
Cwph4   ph4   vss 3f
Cwph5   ph5   vss 3f
Cwph6   ph6   vss 3f
Cwph7   ph7   vss 3f

.ends ring


* ============================================================================
* differential stage
* ============================================================================

.subckt ring_stage inp inn outp outn ctlp ctln vdd vss

* starvers 30 units (about 90 uA at band 16), latch starvers 12 units
* The cross-coupled pair has its own starvers and always gets 40% of the stage
* current. On the stage rails it won at ff and low bands, and the ring fell
* into a mode where ph0 and ph4 were not complementary.

* positive half
Xpsp     topp   ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1 m=30  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpip     outp   inp    topp   vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnip     outp   inp    botp   vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnsp     botp   ctln   vss    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.35 nf=1 m=30  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xplsp    ltopp  ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1 m=12  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xplp     outp   outn   ltopp  vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnlp     outp   outn   lbotp  vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnlsp    lbotp  ctln   vss    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.35 nf=1 m=12  ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative half
Xpsn     topn   ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1 m=30  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpin     outn   inn    topn   vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnin     outn   inn    botn   vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnsn     botn   ctln   vss    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.35 nf=1 m=30  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xplsn    ltopn  ctlp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35 nf=1 m=12  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpln     outn   outp   ltopn  vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnln     outn   outp   lbotn  vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnlsn    lbotn  ctln   vss    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.35 nf=1 m=12  ad=0.29 as=0.29 pd=2.58 ps=2.58

* 5 um to each starver
Cwtopp  topp  vss 0.5f
Cwbotp  botp  vss 0.5f
Cwtopn  topn  vss 0.5f
Cwbotn  botn  vss 0.5f
Cwltopp ltopp vss 0.5f
Cwlbotp lbotp vss 0.5f
Cwltopn ltopn vss 0.5f
Cwlbotn lbotn vss 0.5f

.ends ring_stage


* ============================================================================
* clock_buffer input copy
* ============================================================================

.subckt ring_dummy pha phb vdd vss

* first two inverters of two clock_buffer paths and their cross-coupled pair
Xn1a     x1a    pha    vss    vss  sky130_fd_pr__nfet_01v8      W=0.7   L=0.15 nf=1       ad=0.203 as=0.203 pd=1.98 ps=1.98
Xp1a     x1a    pha    vdd    vdd  sky130_fd_pr__pfet_01v8      W=1     L=0.15 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2a     mida   x1a    vss    vss  sky130_fd_pr__nfet_01v8      W=2.4   L=0.15 nf=1       ad=0.696 as=0.696 pd=5.38 ps=5.38
Xp2a     mida   x1a    vdd    vdd  sky130_fd_pr__pfet_01v8      W=4.8   L=0.15 nf=1       ad=1.392 as=1.392 pd=10.18 ps=10.18
Xn1b     x1b    phb    vss    vss  sky130_fd_pr__nfet_01v8      W=0.7   L=0.15 nf=1       ad=0.203 as=0.203 pd=1.98 ps=1.98
Xp1b     x1b    phb    vdd    vdd  sky130_fd_pr__pfet_01v8      W=1     L=0.15 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2b     midb   x1b    vss    vss  sky130_fd_pr__nfet_01v8      W=2.4   L=0.15 nf=1       ad=0.696 as=0.696 pd=5.38 ps=5.38
Xp2b     midb   x1b    vdd    vdd  sky130_fd_pr__pfet_01v8      W=4.8   L=0.15 nf=1       ad=1.392 as=1.392 pd=10.18 ps=10.18
Xnka     midb   mida   vss    vss  sky130_fd_pr__nfet_01v8      W=0.6   L=0.15 nf=1       ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpka     midb   mida   vdd    vdd  sky130_fd_pr__pfet_01v8      W=1.2   L=0.15 nf=1       ad=0.348 as=0.348 pd=2.98 ps=2.98
Xnkb     mida   midb   vss    vss  sky130_fd_pr__nfet_01v8      W=0.6   L=0.15 nf=1       ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpkb     mida   midb   vdd    vdd  sky130_fd_pr__pfet_01v8      W=1.2   L=0.15 nf=1       ad=0.348 as=0.348 pd=2.98 ps=2.98

* same wires as clock_buffer
Cwx1a   x1a   vss 0.5f
Cwx1b   x1b   vss 0.5f
Cwmida  mida  vss 1.5f
Cwmidb  midb  vss 1.5f

.ends ring_dummy
