clkgen_phases: non-overlap gaps, top-plate lead and the strobe's place in the hold phase
.include ../spice/subadc.spice

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0

* CLOCK, 50 Ohm and 2 ns edges; cycle 1 starts at 0
vclk ck 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk ck clk 50

* ENABLES as flip-flops give them, 0.5 ns after the clock crosses mid-rail
vfirst first 0 pwl(0 {vdd} 251.5n {vdd} 252n 0)
vtrk trk 0 pwl(0 {vdd} 126.5n {vdd} 127n 0)
ven1 en1 0 pwl(0 0 251.5n 0 252n {vdd})
ven2 en2 0 pwl(0 0 126.5n 0 127n {vdd})
vdp dp 0 {vdd}
vdn dn 0 0

* DEVICE UNDER TEST
xclkgen vddd vssd clk trk first en1 en2 dp dn c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb
+ sel selb strobe clkgen

* LOADS: the switch array at mid-scale and the sub-ADC
vinp vinp 0 0.9
vinn vinn 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm vcm 0 0.9
vop outp 0 0.9
von outn 0 0.9
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array
xsubadc vdda vssa vinp vinn outp outn sel selb strobe sdp sdpb sdn sdnb subadc
cdp sdp 0 20f
cdpb sdpb 0 20f
cdn sdn 0 20f
cdnb sdnb 0 20f
cc1 c1 0 10f
cc1b c1b 0 10f
cc2 c2 0 10f
cc2b c2b 0 10f

.tran 0.02n 520n
.save v(vddd) v(p1a) v(p2a) v(p1d) v(pcv) v(ptd) v(pta) v(dacp) v(strobe) v(clk) v(xsubadc.xcompp.evaluate) v(xsubadc.xcompn.evaluate)
.control
run
let mid = 0.5*v(vddd)[1]
meas tran pta_off when v(pta)=$&mid fall=1
meas tran ptd_off when v(ptd)=$&mid fall=1
meas tran p2a_off when v(p2a)=$&mid fall=1
meas tran dac_off when v(dacp)=$&mid fall=1
meas tran p1a_on when v(p1a)=$&mid rise=2
meas tran p1d_on when v(p1d)=$&mid rise=1
meas tran strobe_on when v(strobe)=$&mid rise=2
meas tran p1a_off when v(p1a)=$&mid fall=2
meas tran p1d_off when v(p1d)=$&mid fall=1
meas tran p2a_on when v(p2a)=$&mid rise=2

* gaps between the last delayed phase falling and the next advanced one rising
* C2's bottom plate stays on the output through both phases, so the sub-DAC line is the delayed
* phase that ends amplification.
let amplify_to_hold = 1e9*(p1a_on - dac_off)
let hold_to_amplify = 1e9*(p2a_on - p1d_off)
let gap_ns = amplify_to_hold
if hold_to_amplify lt gap_ns
  let gap_ns = hold_to_amplify
end
let gap_max_ns = amplify_to_hold
if hold_to_amplify gt gap_max_ns
  let gap_max_ns = hold_to_amplify
end

* top plates open before bottom plates
let lead_sample = 1e9*(ptd_off - pta_off)
let lead_amplify = 1e9*(dac_off - p2a_off)
let lead_hold = 1e9*(p1d_off - p1a_off)
let lead_ns = lead_sample
if lead_amplify lt lead_ns
  let lead_ns = lead_amplify
end
if lead_hold lt lead_ns
  let lead_ns = lead_hold
end
* STROBE where each comparator's latch starts to evaluate, in the first hold phase
meas tran upper_on when v(xsubadc.xcompp.evaluate)=$&mid rise=1 td=$&p1d_on
meas tran lower_on when v(xsubadc.xcompn.evaluate)=$&mid rise=1 td=$&p1d_on
let evaluate_first = upper_on
let evaluate_last = upper_on
if lower_on lt evaluate_first
  let evaluate_first = lower_on
end
if lower_on gt evaluate_last
  let evaluate_last = lower_on
end
let strobe_after_hold_ns = 1e9*(evaluate_first - p1d_on)
let strobe_after_amplify_ns = 1e9*(evaluate_first - p2a_off)
let strobe_lead_ns = 1e9*(p1d_off - evaluate_last)
print gap_ns gap_max_ns lead_ns strobe_after_hold_ns strobe_after_amplify_ns strobe_lead_ns
.endc
.end
