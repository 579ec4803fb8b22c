clkgen_frame: glitches on every phase line over reset and a whole frame
.include ../spice/subadc.spice

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0

* CLOCK, 50 Ohm and 2 ns edges; two cycles in reset, cycle 1 at 500 ns
vclk ck 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk ck clk 50

* ENABLES as the logic's flip-flops give them, 0.5 ns after the clock crosses mid-rail
* Reset values (trk high, the rest low) until the edge that starts cycle 1, then one frame and
* the first edge of the next.
vfirst first 0 pwl(0n 0 501.5n 0 502n {vdd} 751.5n {vdd} 752n 0 4501.5n 0 4502n {vdd})
ven1 en1 0 pwl(0n 0 751.5n 0 752n {vdd} 3001.5n {vdd} 3002n 0)
ven2 en2 0 pwl(0n 0 626.5n 0 627n {vdd} 2876.5n {vdd} 2877n 0)
vtrk trk 0 pwl(0n {vdd} 626.5n {vdd} 627n 0 3126.5n 0 3127n {vdd})

* DECISIONS late in each low half: D1 to D10 = +1 +1 -1 0 +1 -1 0 -1 +1 0
vdp dp 0 pwl(0n 0 680n 0 680.5n {vdd} 1180n {vdd} 1180.5n 0 1680n 0 1680.5n {vdd} 1930n {vdd} 1930.5n 0
+ 2680n 0 2680.5n {vdd} 2930n {vdd} 2930.5n 0)
vdn dn 0 pwl(0n 0 1180n 0 1180.5n {vdd} 1430n {vdd} 1430.5n 0 1930n 0 1930.5n {vdd} 2180n {vdd} 2180.5n 0
+ 2430n 0 2430.5n {vdd} 2680n {vdd} 2680.5n 0)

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


.tran 0.1n 4620n 0 0.5n
.save v(vddd) v(c1) v(c1b) v(c2) v(c2b) v(p1a) v(p1ab) v(p2a) v(p2ab) v(p1d) v(p1db) v(ptd) v(ptdb)
+ v(pta) v(ptab) v(pcv) v(pcvb) v(dacp) v(dacpb) v(dacn) v(dacnb) v(dacz) v(daczb) v(sel) v(selb) v(strobe)
.control
run
wrdata phases.txt v(c1) v(c1b) v(c2) v(c2b) v(p1a) v(p1ab) v(p2a) v(p2ab) v(p1d) v(p1db) v(ptd) v(ptdb)
+ v(pta) v(ptab) v(pcv) v(pcvb) v(dacp) v(dacpb) v(dacn) v(dacnb) v(dacz) v(daczb) v(sel) v(selb) v(strobe)
.endc
.end
