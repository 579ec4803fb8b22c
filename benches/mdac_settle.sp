mdac_settle: residue settling after a 1.6 V differential step
.include ../spice/mdac.spice
.include ../spice/subadc.spice

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0

* INPUT +0.4 V differential, 1 kOhm a side
vsp sp 0 1.1
vsn sn 0 0.7
rsp sp vinp 1k
rsn sn vinn 1k

* REFERENCES, 200 Ohm each
vrp rp 0 1.3
rrp rp vrefp 200
vrn rn 0 0.5
rrn rn vrefn 200
vcmsrc cm 0 0.9
rcm cm vcm 200

* CLOCK: twelve cycles of tracking let the common-mode loop settle from the operating point,
* then cycle 1 at 3 us, and cycle 2 held high for 400 ns so that the final value is known
vclk ck 0 pwl(0n 0 2n {vdd} 125n {vdd} 127n 0 250n 0 252n {vdd} 375n {vdd} 377n 0 500n 0 502n {vdd} 625n {vdd} 627n 0 750n 0 752n {vdd} 875n {vdd} 877n 0 1000n 0 1002n {vdd} 1125n {vdd} 1127n 0 1250n 0 1252n {vdd} 1375n {vdd} 1377n 0 1500n 0 1502n {vdd} 1625n {vdd} 1627n 0 1750n 0 1752n {vdd} 1875n {vdd} 1877n 0 2000n 0 2002n {vdd} 2125n {vdd} 2127n 0 2250n 0 2252n {vdd} 2375n {vdd} 2377n 0 2500n 0 2502n {vdd} 2625n {vdd} 2627n 0 2750n 0 2752n {vdd} 2875n {vdd} 2877n 0 3000n 0 3002n {vdd} 3125n {vdd} 3127n 0 3250n 0 3252n {vdd} 3650n {vdd} 3652n 0)
rclk ck clk 50

* ENABLES as the logic's flip-flops give them, 0.5 ns after the clock crosses mid-rail
vtrk trk 0 pwl(0 {vdd} 3126.5n {vdd} 3127n 0)
vfirst first 0 pwl(0 0 3001.5n 0 3002n {vdd} 3251.5n {vdd} 3252n 0)
ven1 en1 0 pwl(0 0 3251.5n 0 3252n {vdd})
ven2 en2 0 pwl(0 0 3126.5n 0 3127n {vdd})
* digit 0 in cycle 2, so the residue is twice the input
vdp dp 0 0
vdn dn 0 0

* TRIM at code 16
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* OUTPUT FORCED to -0.8 V after sampling, let go as p2a rises
* C2 sits on the output from the end of tracking, so the open-loop amplifier pulls the output
* back within the few ns between the clock edge and p2a. The release is therefore taken from
* p2a itself, through a gate that loads it with a few fF and lags it by a fraction of a ns.
vwin win 0 pwl(0 0 3135n 0 3136n {vdd} 3400n {vdd} 3401n 0)
xrin p2an p2a vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xrip p2an p2a vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xrnw forceb win rel vssd sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
xrnp rel p2an vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
xrpw forceb win vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4
xrpp forceb p2an vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4
xrfn force forceb vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
xrfp force forceb vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4
vlow low 0 0.5
vhigh high 0 1.3
xfnp outp force low vssa sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12
xfpp outp forceb low vdda sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=24
xfnn outn force high vssa sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12
xfpn outn forceb high vdda sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=24

* DEVICE UNDER TEST with its loads
xbias vdda vssa vbn vbcn vbp vbcp bias
xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac
xsubadc vdda vssa vinp vinn outp outn sel selb strobe sdp sdpb sdn sdnb subadc
xclkgen vddd vssd clk trk first en1 en2 dp dn c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb
+ sel selb strobe clkgen
* decisions load the decode and the logic
cdp sdp 0 20f
cdpb sdpb 0 20f
cdn sdn 0 20f
cdnb sdnb 0 20f

.tran 0.2n 3660n 2980n
.save v(outp) v(outn) v(p2a) v(pta) v(xmdac.xarray.c3ap) v(xmdac.xarray.c3bp) v(xmdac.xarray.c3an) v(xmdac.xarray.c3bn)
.control
run
meas tran tsample when v(pta)=0.9 fall=1
let c3pdiff = v(xmdac.xarray.c3ap) - v(xmdac.xarray.c3bp)
let c3ndiff = v(xmdac.xarray.c3an) - v(xmdac.xarray.c3bn)
meas tran c3p find c3pdiff at=3140n
meas tran c3n find c3ndiff at=3140n
let c3_reset_mv = 1000*max(abs(c3p), abs(c3n))
print c3_reset_mv
let vdiff = v(outp) - v(outn)
meas tran held find vdiff at=3249n
wrdata settle.txt vdiff v(p2a)
.endc
.end
