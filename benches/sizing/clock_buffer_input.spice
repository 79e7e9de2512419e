* ============================================================================
* clock_buffer_input.spice  charge drawn by a clock_buffer input per swing
* ============================================================================
* Run in a folder holding header.spice. ph0 and ph4 swing in opposite
* directions in 150 ps, about the ring's edge at 750 MHz, and the charge of
* each swing over vdd is the input capacitance the ring sees, Miller included.

.include header.spice
.include ../../spice/clock_buffer.spice

Vdd      vdd   0 {vdd}
Vph0     ph0   0 PWL(0 0 1n 0 1.15n {vdd} 3n {vdd} 3.15n 0)
Vph4     ph4   0 PWL(0 {vdd} 1n {vdd} 1.15n 0 3n 0 3.15n {vdd})
Vph2     ph2   0 0
Vph6     ph6   0 {vdd}

Xbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd 0 clock_buffer
Cload0   ck0   0 40f
Cload90  ck90  0 40f
Cload180 ck180 0 40f
Cload270 ck270 0 40f

.control
set num_threads=1
tran 1p 5n
let iin = -i(Vph0)
meas tran qrise integ iin from=0.9n to=2.5n
meas tran qfall integ iin from=2.9n to=4.5n
let supply = v(vdd)[0]
let crise_ff = qrise/supply*1e15
let cfall_ff = -qfall/supply*1e15
echo input_cap_rise_ff $&crise_ff input_cap_fall_ff $&cfall_ff
.endc

.end
