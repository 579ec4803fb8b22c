core_settle: residue settling of the drawn core alone after a 1.6 V differential step
.include ../spice/mdac.spice

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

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

* PHASES, ideal, as the clock generator drives them in benches/mdac_settle.sp at tt
* Read from that bench with these lines saved, run by signoff sim at tt in 0.05 ns steps on the
* extracted bias, ota, cmfb and mdac_array with the schematic clock generator and sub-ADC. Each edge
* is a ramp through the same mid-rail crossing with the same 10-90% time. The tracking cycles before
* 2.5 us repeat the one at 2.5 us. Digit 0 in cycle 2, so only dacz of the sub-DAC lines moves.
* ptd dips for 0.9 ns at 3002 ns, when first rises, as the clock generator gives it.
vp1a sp1a 0 pwl(0 {vdd} 3126.849n {vdd} 3126.919n 0 3656.066n 0 3656.152n {vdd})
vp1ab sp1ab 0 pwl(0 0 3126.686n 0 3126.795n {vdd} 3655.886n {vdd} 3656.008n 0)
vp2a sp2a 0 pwl(0 0 3255.962n 0 3256.075n {vdd} 3651.848n {vdd} 3651.942n 0)
vp2ab sp2ab 0 pwl(0 {vdd} 3255.793n {vdd} 3255.952n 0 3651.686n 0 3651.851n {vdd})
vp1d sp1d 0 pwl(0 0 3657.591n 0 3657.723n {vdd})
vp1db sp1db 0 pwl(0 {vdd} 3657.412n {vdd} 3657.596n 0)
vptd sptd 0 pwl(0 {vdd} 3002.214n {vdd} 3002.322n 0 3003.144n 0 3003.280n {vdd} 3128.178n {vdd}
+ 3128.288n 0)
vptdb sptdb 0 pwl(0 0 3002.054n 0 3002.236n {vdd} 3002.978n {vdd} 3003.155n 0 3128.011n 0 3128.210n
+ {vdd})
vpta spta 0 pwl(0 {vdd} 3126.536n {vdd} 3126.615n 0)
vptab sptab 0 pwl(0 0 3126.462n 0 3126.604n {vdd})
vpcv spcv 0 pwl(0 0 3257.606n 0 3257.753n {vdd} 3653.525n {vdd} 3653.638n 0 3657.835n 0 3657.976n
+ {vdd})
vpcvb spcvb 0 pwl(0 {vdd} 3257.454n {vdd} 3257.662n 0 3653.379n 0 3653.632n {vdd} 3657.674n {vdd}
+ 3657.890n 0)
vdacp sdacp 0 0
vdacpb sdacpb 0 {vdd}
vdacn sdacn 0 0
vdacnb sdacnb 0 {vdd}
vdacz sdacz 0 pwl(0 0 3257.337n 0 3257.575n {vdd} 3653.309n {vdd} 3653.448n 0)
vdaczb sdaczb 0 pwl(0 {vdd} 3257.312n {vdd} 3257.521n 0 3653.270n 0 3653.535n {vdd})
vc1 sc1 0 pwl(0 0 5.604n 0 5.685n {vdd} 126.513n {vdd} 126.582n 0 255.604n 0 255.685n {vdd} 376.513n
+ {vdd} 376.582n 0 505.604n 0 505.685n {vdd} 626.513n {vdd} 626.582n 0 755.604n 0 755.685n {vdd}
+ 876.513n {vdd} 876.582n 0 1005.604n 0 1005.685n {vdd} 1126.513n {vdd} 1126.582n 0 1255.604n 0
+ 1255.685n {vdd} 1376.513n {vdd} 1376.582n 0 1505.604n 0 1505.685n {vdd} 1626.513n {vdd} 1626.582n
+ 0 1755.604n 0 1755.685n {vdd} 1876.513n {vdd} 1876.582n 0 2005.604n 0 2005.685n {vdd} 2126.513n
+ {vdd} 2126.582n 0 2255.604n 0 2255.685n {vdd} 2376.513n {vdd} 2376.582n 0 2505.604n 0 2505.685n
+ {vdd} 2626.513n {vdd} 2626.582n 0 2755.604n 0 2755.685n {vdd} 2876.513n {vdd} 2876.582n 0
+ 3005.601n 0 3005.696n {vdd} 3126.525n {vdd} 3126.576n 0 3255.605n 0 3255.702n {vdd} 3651.513n
+ {vdd} 3651.589n 0)
vc1b sc1b 0 pwl(0 {vdd} 5.541n {vdd} 5.634n 0 126.452n 0 126.546n {vdd} 255.541n {vdd} 255.634n 0
+ 376.452n 0 376.546n {vdd} 505.541n {vdd} 505.634n 0 626.452n 0 626.546n {vdd} 755.541n {vdd}
+ 755.634n 0 876.452n 0 876.546n {vdd} 1005.541n {vdd} 1005.634n 0 1126.452n 0 1126.546n {vdd}
+ 1255.541n {vdd} 1255.634n 0 1376.452n 0 1376.546n {vdd} 1505.541n {vdd} 1505.634n 0 1626.452n 0
+ 1626.546n {vdd} 1755.541n {vdd} 1755.634n 0 1876.452n 0 1876.546n {vdd} 2005.541n {vdd} 2005.634n
+ 0 2126.452n 0 2126.546n {vdd} 2255.541n {vdd} 2255.634n 0 2376.452n 0 2376.546n {vdd} 2505.541n
+ {vdd} 2505.634n 0 2626.452n 0 2626.546n {vdd} 2755.541n {vdd} 2755.634n 0 2876.452n 0 2876.546n
+ {vdd} 3005.542n {vdd} 3005.632n 0 3126.465n 0 3126.540n {vdd} 3255.545n {vdd} 3255.637n 0
+ 3651.457n 0 3651.555n {vdd})
vc2 sc2 0 pwl(0 {vdd} 1.443n {vdd} 1.516n 0 130.628n 0 130.726n {vdd} 251.443n {vdd} 251.516n 0
+ 380.628n 0 380.726n {vdd} 501.443n {vdd} 501.516n 0 630.628n 0 630.726n {vdd} 751.443n {vdd}
+ 751.516n 0 880.628n 0 880.726n {vdd} 1001.443n {vdd} 1001.516n 0 1130.628n 0 1130.726n {vdd}
+ 1251.443n {vdd} 1251.516n 0 1380.628n 0 1380.726n {vdd} 1501.443n {vdd} 1501.516n 0 1630.628n 0
+ 1630.726n {vdd} 1751.443n {vdd} 1751.516n 0 1880.628n 0 1880.726n {vdd} 2001.443n {vdd} 2001.516n
+ 0 2130.628n 0 2130.726n {vdd} 2251.443n {vdd} 2251.516n 0 2380.628n 0 2380.726n {vdd} 2501.443n
+ {vdd} 2501.516n 0 2630.628n 0 2630.726n {vdd} 2751.443n {vdd} 2751.516n 0 2880.628n 0 2880.726n
+ {vdd} 3001.445n {vdd} 3001.513n 0 3130.612n 0 3130.723n {vdd} 3251.450n {vdd} 3251.513n 0
+ 3655.654n 0 3655.744n {vdd})
vc2b sc2b 0 pwl(0 0 1.387n 0 1.481n {vdd} 130.572n {vdd} 130.664n 0 251.387n 0 251.481n {vdd}
+ 380.572n {vdd} 380.664n 0 501.387n 0 501.481n {vdd} 630.572n {vdd} 630.664n 0 751.387n 0 751.481n
+ {vdd} 880.572n {vdd} 880.664n 0 1001.387n 0 1001.481n {vdd} 1130.572n {vdd} 1130.664n 0 1251.387n
+ 0 1251.481n {vdd} 1380.572n {vdd} 1380.664n 0 1501.387n 0 1501.481n {vdd} 1630.572n {vdd}
+ 1630.664n 0 1751.387n 0 1751.481n {vdd} 1880.572n {vdd} 1880.664n 0 2001.387n 0 2001.481n {vdd}
+ 2130.572n {vdd} 2130.664n 0 2251.387n 0 2251.481n {vdd} 2380.572n {vdd} 2380.664n 0 2501.387n 0
+ 2501.481n {vdd} 2630.572n {vdd} 2630.664n 0 2751.387n 0 2751.480n {vdd} 2880.572n {vdd} 2880.664n
+ 0 3001.387n 0 3001.480n {vdd} 3130.565n {vdd} 3130.662n 0 3251.392n 0 3251.486n {vdd} 3655.596n
+ {vdd} 3655.689n 0)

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

* OUTPUT FORCED to -0.8 V after sampling, released at the edge that starts cycle 2
vforce force 0 pwl(0 0 3135n 0 3136n {vdd} 3250n {vdd} 3250.5n 0)
vforceb forceb 0 pwl(0 {vdd} 3135n {vdd} 3136n 0 3250n 0 3250.5n {vdd})
vlow low 0 0.5
vhigh high 0 1.3
xfnp outp force low vssa sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
xfpp outp forceb low vdda sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8
xfnn outn force high vssa sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
xfpn outn forceb high vdda sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8

* DEVICE UNDER TEST
xbias vdda vssa vbn vbcn vbp vbcp bias
xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac

* SUB-ADC LOAD
* The sub-ADC selects the residue 1.4 ns before p2a rises and the input while tracking. Each net
* carries the charge the sub-ADC takes from it when selected, 80.3 fF a side over a 0.8 V swing
* (5.9 fF when not selected), measured by `make subadc-load` at tt.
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
