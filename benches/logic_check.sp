logic_check: conversion logic as kit-cell transistors and as RTL under d_cosim, one digit stream
.include ../spice/adc10_logic_cosim.spice

* SUPPLY
vddd vddd 0 {vdd}
vssd vssd 0 0

* CLOCK AND RESET, 50 Ohm and 2 ns edges
vclk cksrc 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk cksrc clk 50
vrst rstsrc 0 pwl(0 0 180n 0 182n {vdd})
rrst rstsrc rst_n 50

* DIGITS, set 10 ns into the low half of each conversion cycle
* frames 1 to 6 carry the decisions for 0.5 V, -0.3 V, -0.9 V, 0.85 V, -0.4 mV and, with a gain
* of 1.99 and threshold offsets of +-0.1 V, 0.123 V
vdp dpsrc 0 pwl(0n 0 385n 0 386n {vdd} 635n {vdd} 636n 0 885n 0 886n {vdd} 1135n {vdd} 1136n 0
+ 4635n 0 4636n {vdd} 4885n {vdd} 4886n 0 12385n 0 12386n {vdd} 16385n {vdd} 16386n 0 20385n 0
+ 20386n {vdd} 20635n {vdd} 20636n 0 21135n 0 21136n {vdd} 21385n {vdd} 21386n 0 22635n 0
+ 22636n {vdd})
vdn dnsrc 0 pwl(0n 0 4385n 0 4386n {vdd} 4635n {vdd} 4636n 0 4885n 0 4886n {vdd} 5135n {vdd} 5136n 0
+ 8385n 0 8386n {vdd} 12385n {vdd} 12386n 0 18635n 0 18636n {vdd} 20385n {vdd} 20386n 0 20635n 0
+ 20636n {vdd} 21135n {vdd} 21136n 0 21385n 0 21386n {vdd} 21635n {vdd} 21636n 0)
rdp dpsrc dp 1k
rdn dnsrc dn 1k

* BOTH VIEWS
xgates vddd vssd clk rst_n dp dn trk first en1 en2 valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc10_logic
xrtl vddd vssd clk rst_n dp dn rtrk rfirst ren1 ren2 rvalid
+ rdout0 rdout1 rdout2 rdout3 rdout4 rdout5 rdout6 rdout7 rdout8 rdout9 adc10_logic_cosim

* LOADS, the clock generator's inputs and their wires
ctrk trk 0 10f
cfirst first 0 10f
cen1 en1 0 10f
cen2 en2 0 10f
cvalid valid 0 10f
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
crtrk rtrk 0 10f
crfirst rfirst 0 10f
cren1 ren1 0 10f
cren2 ren2 0 10f
crvalid rvalid 0 10f
crdout0 rdout0 0 10f
crdout1 rdout1 0 10f
crdout2 rdout2 0 10f
crdout3 rdout3 0 10f
crdout4 rdout4 0 10f
crdout5 rdout5 0 10f
crdout6 rdout6 0 10f
crdout7 rdout7 0 10f
crdout8 rdout8 0 10f
crdout9 rdout9 0 10f

* Steps are held to 0.5 ns. With 2 ns steps and KLU the gate view's counter double-counted at ff,
* and with 25 ns steps it lost count at tt.
.tran 0.1n 23.3u 0 0.5n
.save v(vddd) i(vddd) v(clk) v(trk) v(first) v(en1) v(en2) v(valid) v(rtrk) v(rfirst) v(ren1) v(ren2) v(rvalid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(rdout0) v(rdout1) v(rdout2) v(rdout3) v(rdout4) v(rdout5) v(rdout6) v(rdout7) v(rdout8) v(rdout9)
.control
run
meas tran supply find v(vddd) at=1u
let half = supply/2
let gates = (v(dout0) gt half) + 2*(v(dout1) gt half) + 4*(v(dout2) gt half) + 8*(v(dout3) gt half)
+ + 16*(v(dout4) gt half) + 32*(v(dout5) gt half) + 64*(v(dout6) gt half) + 128*(v(dout7) gt half)
+ + 256*(v(dout8) gt half) + 512*(v(dout9) gt half)
let rtl = (v(rdout0) gt half) + 2*(v(rdout1) gt half) + 4*(v(rdout2) gt half) + 8*(v(rdout3) gt half)
+ + 16*(v(rdout4) gt half) + 32*(v(rdout5) gt half) + 64*(v(rdout6) gt half) + 128*(v(rdout7) gt half)
+ + 256*(v(rdout8) gt half) + 512*(v(rdout9) gt half)

* codes 100 ns after the valid edges that start cycle 12 of frames 3 to 6
meas tran gates_code3 find gates at=11100n
meas tran gates_code4 find gates at=15100n
meas tran gates_code5 find gates at=19100n
meas tran gates_code6 find gates at=23100n
meas tran rtl_code3 find rtl at=11100n
meas tran rtl_code4 find rtl at=15100n
meas tran rtl_code5 find rtl at=19100n
meas tran rtl_code6 find rtl at=23100n
meas tran gates_before find gates at=2990n
meas tran rtl_before find rtl at=2990n
let code_errors = (abs(gates_code3 - 0) gt 0.5) + (abs(gates_code4 - 1023) gt 0.5)
+ + (abs(gates_code5 - 511) gt 0.5) + (abs(gates_code6 - 592) gt 0.5)
let view_mismatches = (abs(gates_code3 - rtl_code3) gt 0.5) + (abs(gates_code4 - rtl_code4) gt 0.5)
+ + (abs(gates_code5 - rtl_code5) gt 0.5) + (abs(gates_code6 - rtl_code6) gt 0.5)
+ + (abs(gates_before) gt 0.5) + (abs(rtl_before) gt 0.5)

* valid: first pulse in frame 1, one cycle wide, the fourth in frame 4
* the error figures add both views
meas tran gates_valid_first when v(valid)=$&half rise=1
meas tran rtl_valid_first when v(rvalid)=$&half rise=1
meas tran gates_valid_last when v(valid)=$&half rise=4
meas tran rtl_valid_last when v(rvalid)=$&half rise=4
meas tran gates_valid_width trig v(valid) val=$&half rise=1 targ v(valid) val=$&half fall=1
meas tran rtl_valid_width trig v(rvalid) val=$&half rise=1 targ v(rvalid) val=$&half fall=1
let gates_valid_delay_ns = 1e9*(gates_valid_first - 3u)
let rtl_valid_delay_ns = 1e9*(rtl_valid_first - 3u)
let valid_period_error_ns = 1e9*(abs(gates_valid_last - gates_valid_first - 12u) + abs(rtl_valid_last - rtl_valid_first - 12u))
let valid_width_error_ns = 1e9*(abs(gates_valid_width - 250n) + abs(rtl_valid_width - 250n))

* enables of frame 1 in both views, with the skew added over all six edges
* trk is already high in reset, so its rise is taken from cycle 11
meas tran gates_first_rise when v(first)=$&half rise=1
meas tran rtl_first_rise when v(rfirst)=$&half rise=1
meas tran gates_en2_rise when v(en2)=$&half rise=1
meas tran rtl_en2_rise when v(ren2)=$&half rise=1
meas tran gates_trk_fall when v(trk)=$&half fall=1
meas tran rtl_trk_fall when v(rtrk)=$&half fall=1
meas tran gates_en1_rise when v(en1)=$&half rise=1
meas tran rtl_en1_rise when v(ren1)=$&half rise=1
meas tran gates_en2_fall when v(en2)=$&half fall=1
meas tran rtl_en2_fall when v(ren2)=$&half fall=1
meas tran gates_trk_rise when v(trk)=$&half rise=1 td=1u
meas tran rtl_trk_rise when v(rtrk)=$&half rise=1 td=1u
let edge_skew_total_ns = 1e9*(abs(gates_first_rise - rtl_first_rise) + abs(gates_en2_rise - rtl_en2_rise)
+ + abs(gates_trk_fall - rtl_trk_fall) + abs(gates_en1_rise - rtl_en1_rise)
+ + abs(gates_en2_fall - rtl_en2_fall) + abs(gates_trk_rise - rtl_trk_rise))

* supply of the gate view, two whole frames
meas tran gates_current avg i(vddd) from=12.25u to=20.25u
let logic_power_uw = -1e6*supply*gates_current

print code_errors view_mismatches gates_code3 gates_code4 gates_code5 gates_code6
print gates_valid_delay_ns rtl_valid_delay_ns valid_period_error_ns valid_width_error_ns edge_skew_total_ns logic_power_uw
.endc
.end
