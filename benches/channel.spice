* ============================================================================
* channel.spice  route loss, pulse response and plate pulse
* ============================================================================
* Run from the run folder, which receives the wrdata files. The channel needs
* no kit models, so no header.spice is included.

.include ../spice/channel.spice

* ----------------------------------------------------------------------------
* Route between 50 ohm terminations
* ----------------------------------------------------------------------------
* One side of the driver, 0.4 V for one UI (666.67 ps between 50 % points)
* with 166.67 ps ramps, which are 100 ps from 20 to 80 %.
Vroute    route_src  0  dc 0 ac 1
+ pwl(0 0  100p 0  266.67p 0.4  766.67p 0.4  933.33p 0)
Rroute_s  route_src  route_in   50
Xroute    route_in   route_out  channel_route
Rroute_l  route_out  0          50

* ----------------------------------------------------------------------------
* Whole channel onto the plates
* ----------------------------------------------------------------------------
* Bits 000000 111111 0 1 000000 at 1.5 Gb/s, 0.9 V common mode. The plate
* stand-in is the receiver's 100 fF a side and 1.85 kohm to a 1.26 V common
* mode, which with the 80 fF coupling gives a plate time constant of 0.5 UI.
Vdrive_p  drive_p  0  pwl(0 0.7  3.9167n 0.7  4.0833n 1.1  7.9167n 1.1
+ 8.0833n 0.7  8.5833n 0.7  8.75n 1.1  9.25n 1.1  9.4167n 0.7  14n 0.7)
Vdrive_n  drive_n  0  pwl(0 1.1  3.9167n 1.1  4.0833n 0.7  7.9167n 0.7
+ 8.0833n 1.1  8.5833n 1.1  8.75n 0.7  9.25n 0.7  9.4167n 1.1  14n 1.1)
Xchannel  drive_p  drive_n  plate_p  plate_n  channel

Vplate_cm  plate_cm  0         1.26
Cplate_p   plate_p   0         100f
Cplate_n   plate_n   0         100f
Rplate_p   plate_p   plate_cm  1.85k
Rplate_n   plate_n   plate_cm  1.85k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* S21 from 0 to 100 GHz in 10 MHz steps, so the inverse FFT spans 100 ns in
* 5 ps steps. The span holds the 14 ns transient and the route's tail, and the
* pulse spectrum left above 100 GHz is bounded by 1.2 % of its height.
ac lin 10001 0 100G
let s21 = 2 * v(route_out) / v(route_src)
let s21_re = real(s21)
let s21_im = imag(s21)
let loss_db = -db(s21)
meas ac loss_db_750mhz find loss_db at=750e6
wrdata channel_ac.txt s21_re s21_im

* pulse response and plate waveforms
tran 1p 14n 0 1p
let pulse_source = v(route_src)
let pulse_response = v(route_out)
wrdata channel_pulse.txt pulse_source pulse_response
let plate_diff = v(plate_p) - v(plate_n)
let drive_diff = v(drive_p) - v(drive_n)
wrdata channel_plate.txt plate_diff drive_diff

* plate figures, each window measured on its own
meas tran plate_rise_v max plate_diff from=4n to=5n
meas tran plate_fall_v min plate_diff from=8n to=8.6n
meas tran plate_isolated_v max plate_diff from=8.6n to=9.3n
let plate_rise_mv = 1000 * plate_rise_v
let plate_fall_mv = 1000 * plate_fall_v
let plate_isolated_mv = 1000 * plate_isolated_v
print plate_rise_mv plate_fall_mv plate_isolated_mv
.endc

.end
