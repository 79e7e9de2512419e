* ============================================================================
* channel.spice  far-end driver, package route and coupling
* ============================================================================
* A model of the link, not part of the receiver, so plain R, L, C and a
* lossless T line are used. Ground (node 0) is the return of every side.

* ----------------------------------------------------------------------------
* Ladder section, a quarter of one side's route
* ----------------------------------------------------------------------------
* Per side the route is fitted to R(f) = 8 ohm + 31.6 ohm * sqrt(f / 1 GHz)
* and G(f) = 1.58 mS * (f / 1 GHz). The skin cells (R parallel L, corners a
* factor of 3 apart) follow the sqrt(f) term within 0.6 % from 0.5 to 20 GHz,
* and the dielectric branches (R series C) follow the f term within 7 %, both
* by non-negative least squares on the corner weights. Both terms were then
* scaled together, keeping their ratio, for 3.00 dB at 750 MHz between 50 ohm
* ports. Below 0.5 GHz the skin term fades, as it does in a trace thinner
* than a few skin depths.
.subckt channel_section in out

* series, 62.5 pH sets 50 ohm with Cline
Rdc     in   a    2.0
Lline   a    s0   62.5p

* skin cells
Rskin1  s0   s1   4.92    $ 200 MHz corner
Lskin1  s0   s1   3.91n
Rskin2  s1   s2   1.99    $ 600 MHz
Lskin2  s1   s2   528p
Rskin3  s2   s3   5.65    $ 1.8 GHz
Lskin3  s2   s3   500p
Rskin4  s3   s4   8.63    $ 5.4 GHz
Lskin4  s3   s4   254p
Rskin5  s4   s5   16.1    $ 16 GHz
Lskin5  s4   s5   160p
Rskin6  s5   out  33.1    $ 48 GHz
Lskin6  s5   out  110p

* shunt, 25 fF gives the section 1.25 ps
Cline   out  0    25f

* dielectric branches
Rdiel1  out  d1   2.79k   $ 600 MHz corner
Cdiel1  d1   0    95f
Rdiel2  out  d2   4.64k   $ 1.8 GHz
Cdiel2  d2   0    19f
Rdiel3  out  d3   480     $ 5.4 GHz
Cdiel3  d3   0    61.4f
Rdiel4  out  d4   501     $ 16 GHz
Cdiel4  d4   0    19.8f
Rdiel5  out  d5   34.9    $ 48 GHz
Cdiel5  d5   0    95.1f

.ends channel_section

* ----------------------------------------------------------------------------
* One side of the 3 mm route
* ----------------------------------------------------------------------------
* The ladder's own L and C carry 5 ps. The T line carries the rest of the
* 20 ps that 3 mm takes at an effective permittivity of 4. rel=10 follows
* the ngspice section of the Notes on signoff, ngspice and the kit.
.subckt channel_route in out
Xsection1  in  m1  channel_section
Xsection2  m1  m2  channel_section
Xsection3  m2  m3  channel_section
Xsection4  m3  m4  channel_section
Tdelay     m4  0   out  0  z0=50 td=15p rel=10
.ends channel_route

* ----------------------------------------------------------------------------
* Driver, pads, route and coupling, both sides
* ----------------------------------------------------------------------------
* src_p and src_n are the ideal Thevenin nodes of the far-end driver (0.4 V
* swing on each side for 0.8 Vppd open circuit, 100 ps edges from 20 to 80 %).
* The plates have no DC path in here. Load them with plate_bias or a
* resistive stand-in, because bare plates make the operating point singular
* and ngspice falls back to a transient op.
.subckt channel src_p src_n plate_p plate_n

* side p
Rdrive_p   src_p  pad_p    50
Cpad_p     pad_p  0        150f
Xroute_p   pad_p  end_p    channel_route
Ccouple_p  end_p  plate_p  80f

* side n
Rdrive_n   src_n  pad_n    50
Cpad_n     pad_n  0        150f
Xroute_n   pad_n  end_n    channel_route
Ccouple_n  end_n  plate_n  80f

.ends channel
