core_settle: residue settling of the drawn core alone after a 1.6 V differential step
.include ../spice/mdac.spice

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

* PHASES, ideal, as the clock generator drives them in mdac_settle at tt
* Read from a copy of that bench with these lines saved, run by signoff sim at tt in 0.05 ns steps
* on revision c4c9baf (extracted bias, ota, cmfb and mdac_array, schematic clock generator and
* sub-ADC). Each edge is a ramp through the same mid-rail crossing with the same 10-90% time. The
* tracking cycles before 2.5 us repeat the one at 2.5 us. Digit 0 in cycle 2, so only dacz of the
* sub-DAC lines moves. pcv closes once after sampling and stays closed to the end of the run.
vp1a sp1a 0 pwl(0 {vdd} 3126.879n {vdd} 3126.943n 0 3656.077n 0 3656.165n {vdd})
vp1ab sp1ab 0 pwl(0 0 3126.712n 0 3126.818n {vdd} 3655.907n {vdd} 3656.015n 0)
vp2a sp2a 0 pwl(0 0 3256.010n 0 3256.132n {vdd} 3651.849n {vdd} 3651.946n 0)
vp2ab sp2ab 0 pwl(0 {vdd} 3255.842n {vdd} 3256.009n 0 3651.686n 0 3651.851n {vdd})
vp1d sp1d 0 pwl(0 0 3657.635n 0 3657.765n {vdd})
vp1db sp1db 0 pwl(0 {vdd} 3657.463n {vdd} 3657.638n 0)
vptd sptd 0 pwl(0 {vdd} 3128.202n {vdd} 3128.314n 0)
vptdb sptdb 0 pwl(0 0 3128.030n 0 3128.238n {vdd})
vpta spta 0 pwl(0 {vdd} 3126.558n {vdd} 3126.640n 0)
vptab sptab 0 pwl(0 0 3126.484n 0 3126.633n {vdd})
vpcv spcv 0 pwl(0 0 3128.344n 0 3128.472n {vdd})
vpcvb spcvb 0 pwl(0 {vdd} 3128.202n {vdd} 3128.381n 0)
vdacp sdacp 0 0
vdacpb sdacpb 0 {vdd}
vdacn sdacn 0 0
vdacnb sdacnb 0 {vdd}
vdacz sdacz 0 pwl(0 0 3257.395n 0 3257.585n {vdd} 3653.302n {vdd} 3653.431n 0)
vdaczb sdaczb 0 pwl(0 {vdd} 3257.343n {vdd} 3257.549n 0 3653.258n 0 3653.527n {vdd})
vc1 sc1 0 pwl(0 0 5.663n 0 5.743n {vdd} 126.513n {vdd} 126.582n 0 255.663n 0 255.743n {vdd} 376.513n
+ {vdd} 376.582n 0 505.663n 0 505.743n {vdd} 626.513n {vdd} 626.582n 0 755.663n 0 755.743n {vdd}
+ 876.513n {vdd} 876.582n 0 1005.663n 0 1005.743n {vdd} 1126.513n {vdd} 1126.582n 0 1255.663n 0
+ 1255.743n {vdd} 1376.513n {vdd} 1376.582n 0 1505.663n 0 1505.743n {vdd} 1626.513n {vdd} 1626.582n
+ 0 1755.663n 0 1755.743n {vdd} 1876.513n {vdd} 1876.582n 0 2005.663n 0 2005.743n {vdd} 2126.513n
+ {vdd} 2126.582n 0 2255.663n 0 2255.743n {vdd} 2376.513n {vdd} 2376.582n 0 2505.663n 0 2505.743n
+ {vdd} 2626.513n {vdd} 2626.582n 0 2755.663n 0 2755.743n {vdd} 2876.513n {vdd} 2876.582n 0
+ 3005.662n 0 3005.742n {vdd} 3126.526n {vdd} 3126.576n 0 3255.662n 0 3255.751n {vdd} 3651.513n
+ {vdd} 3651.589n 0)
vc1b sc1b 0 pwl(0 {vdd} 5.599n {vdd} 5.693n 0 126.452n 0 126.546n {vdd} 255.599n {vdd} 255.693n 0
+ 376.452n 0 376.546n {vdd} 505.599n {vdd} 505.693n 0 626.452n 0 626.546n {vdd} 755.599n {vdd}
+ 755.693n 0 876.452n 0 876.546n {vdd} 1005.599n {vdd} 1005.693n 0 1126.452n 0 1126.546n {vdd}
+ 1255.599n {vdd} 1255.693n 0 1376.452n 0 1376.546n {vdd} 1505.599n {vdd} 1505.693n 0 1626.452n 0
+ 1626.546n {vdd} 1755.599n {vdd} 1755.693n 0 1876.452n 0 1876.546n {vdd} 2005.599n {vdd} 2005.693n
+ 0 2126.452n 0 2126.546n {vdd} 2255.599n {vdd} 2255.693n 0 2376.452n 0 2376.546n {vdd} 2505.599n
+ {vdd} 2505.693n 0 2626.452n 0 2626.546n {vdd} 2755.599n {vdd} 2755.693n 0 2876.452n 0 2876.546n
+ {vdd} 3005.598n {vdd} 3005.691n 0 3126.465n 0 3126.540n {vdd} 3255.601n {vdd} 3255.692n 0
+ 3651.457n 0 3651.555n {vdd})
vc2 sc2 0 pwl(0 {vdd} 1.443n {vdd} 1.516n 0 130.628n 0 130.726n {vdd} 251.443n {vdd} 251.516n 0
+ 380.628n 0 380.726n {vdd} 501.443n {vdd} 501.516n 0 630.628n 0 630.726n {vdd} 751.443n {vdd}
+ 751.516n 0 880.628n 0 880.726n {vdd} 1001.443n {vdd} 1001.516n 0 1130.628n 0 1130.726n {vdd}
+ 1251.443n {vdd} 1251.516n 0 1380.628n 0 1380.726n {vdd} 1501.443n {vdd} 1501.516n 0 1630.628n 0
+ 1630.726n {vdd} 1751.443n {vdd} 1751.516n 0 1880.628n 0 1880.726n {vdd} 2001.443n {vdd} 2001.516n
+ 0 2130.628n 0 2130.726n {vdd} 2251.443n {vdd} 2251.516n 0 2380.628n 0 2380.726n {vdd} 2501.443n
+ {vdd} 2501.516n 0 2630.628n 0 2630.726n {vdd} 2751.443n {vdd} 2751.516n 0 2880.628n 0 2880.726n
+ {vdd} 3001.445n {vdd} 3001.513n 0 3130.632n 0 3130.713n {vdd} 3251.451n {vdd} 3251.513n 0
+ 3655.661n 0 3655.742n {vdd})
vc2b sc2b 0 pwl(0 0 1.387n 0 1.481n {vdd} 130.572n {vdd} 130.664n 0 251.387n 0 251.481n {vdd}
+ 380.572n {vdd} 380.664n 0 501.387n 0 501.481n {vdd} 630.572n {vdd} 630.664n 0 751.387n 0 751.481n
+ {vdd} 880.572n {vdd} 880.664n 0 1001.387n 0 1001.481n {vdd} 1130.572n {vdd} 1130.664n 0 1251.387n
+ 0 1251.481n {vdd} 1380.572n {vdd} 1380.664n 0 1501.387n 0 1501.481n {vdd} 1630.572n {vdd}
+ 1630.664n 0 1751.387n 0 1751.481n {vdd} 1880.572n {vdd} 1880.664n 0 2001.387n 0 2001.481n {vdd}
+ 2130.572n {vdd} 2130.664n 0 2251.387n 0 2251.481n {vdd} 2380.572n {vdd} 2380.664n 0 2501.387n 0
+ 2501.481n {vdd} 2630.572n {vdd} 2630.664n 0 2751.387n 0 2751.480n {vdd} 2880.572n {vdd} 2880.664n
+ 0 3001.387n 0 3001.480n {vdd} 3130.568n {vdd} 3130.663n 0 3251.390n 0 3251.482n {vdd} 3655.596n
+ {vdd} 3655.691n 0)

* DRIVER OUTPUTS, 50 Ohm each
rp1a sp1a p1a 50
rp1ab sp1ab p1ab 50
rp2a sp2a p2a 50
rp2ab sp2ab p2ab 50
rp1d sp1d p1d 50
rp1db sp1db p1db 50
rptd sptd ptd 50
rptdb sptdb ptdb 50
rpta spta pta 50
rptab sptab ptab 50
rpcv spcv pcv 50
rpcvb spcvb pcvb 50
rdacp sdacp dacp 50
rdacpb sdacpb dacpb 50
rdacn sdacn dacn 50
rdacnb sdacnb dacnb 50
rdacz sdacz dacz 50
rdaczb sdaczb daczb 50
rc1 sc1 c1 50
rc1b sc1b c1b 50
rc2 sc2 c2 50
rc2b sc2b c2b 50

* TRIM at code 16
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* OUTPUT FORCED to -0.8 V after sampling, let go as p2a rises
* C2's bottom plate is on the output from the end of tracking, so the open-loop amplifier would pull
* a released output back before p2a rises. The release is therefore taken from p2a itself, through
* the same gate as in mdac_settle, which loads it with a few fF and lags it by a fraction of a ns.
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

* DEVICE UNDER TEST
xbias vdda vssa vbn vbcn vbp vbcp bias
xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac

* SUB-ADC LOAD
* The sub-ADC selects the residue 1.4 ns before p2a rises (the phase run above) and the input while
* tracking. Each net carries the charge the sub-ADC takes from it when selected, 80.3 fF a side over
* a 0.8 V swing (5.9 fF when not selected), measured by `make subadc-load` at tt.
csubop outp vssa 80.3f
csubon outn vssa 80.3f
csubip vinp vssa 80.3f
csubin vinn vssa 80.3f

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
