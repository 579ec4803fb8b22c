ota_dc: local DC gain of the amplifier across the output range, in the real loop
.include ../spice/subadc.spice
.include ../spice/mdac.spice

* SUPPLIES
* Every source hangs from vssa, which sits 0.9 V below the simulator's ground, so the summing
* nodes solve within a few mV of 0 V and are resolved to a few nV. At 0.9 V reltol would allow
* 0.9 uV, ten times the input step that a 10 mV output step makes.
vdda vdda vssa {vdd}
vssa vssa 0 -0.9

* INPUTS AND REFERENCES
vsp sp vssa 0.9
rsp sp vinp 1k
vsn sn vssa 0.9
rsn sn vinn 1k
vrp rp vssa 1.3
rrp rp vrefp 200
vrn rn vssa 0.5
rrn rn vrefn 200
vcmsrc cm vssa 0.9
rcm cm vcm 200

* TRIM at code 16
vt0 trim0 vssa 0
vt1 trim1 vssa 0
vt2 trim2 vssa 0
vt3 trim3 vssa 0
vt4 trim4 vssa {vdd}

* PHASES FROZEN AS IN PHI2, 50 Ohm drivers
vp1a sp1a vssa 0
rp1a sp1a p1a 50
vp1ab sp1ab vssa {vdd}
rp1ab sp1ab p1ab 50
vp2a sp2a vssa {vdd}
rp2a sp2a p2a 50
vp2ab sp2ab vssa 0
rp2ab sp2ab p2ab 50
vp1d sp1d vssa 0
rp1d sp1d p1d 50
vp1db sp1db vssa {vdd}
rp1db sp1db p1db 50
vpcv spcv vssa {vdd}
rpcv spcv pcv 50
vpcvb spcvb vssa 0
rpcvb spcvb pcvb 50
vptd sptd vssa 0
rptd sptd ptd 50
vptdb sptdb vssa {vdd}
rptdb sptdb ptdb 50
vpta spta vssa 0
rpta spta pta 50
vptab sptab vssa {vdd}
rptab sptab ptab 50
vdacp sdacp vssa 0
rdacp sdacp dacp 50
vdacpb sdacpb vssa {vdd}
rdacpb sdacpb dacpb 50
vdacn sdacn vssa 0
rdacn sdacn dacn 50
vdacnb sdacnb vssa {vdd}
rdacnb sdacnb dacnb 50
vdacz sdacz vssa {vdd}
rdacz sdacz dacz 50
vdaczb sdaczb vssa 0
rdaczb sdaczb daczb 50
vc1 sc1 vssa {vdd}
rc1 sc1 c1 50
vc1b sc1b vssa 0
rc1b sc1b c1b 50
vc2 sc2 vssa 0
rc2 sc2 c2 50
vc2b sc2b vssa {vdd}
rc2b sc2b c2b 50

* DEVICE UNDER TEST
xbias vdda vssa vbn vbcn vbp vbcp bias
xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac

* COMPARATOR INPUTS
* the sub-ADC selects the residue and its comparators sit in reset, as in the amplification phase
vsel ssel vssa {vdd}
rsel ssel sel 50
vselb sselb vssa 0
rselb sselb selb 50
vstrobe sstrobe vssa 0
rstrobe sstrobe strobe 50
xsubadc vdda vssa vinp vinn outp outn sel selb strobe sdp sdpb sdn sdnb subadc
csdp sdp vssa 20f
csdpb sdpb vssa 20f
csdn sdn vssa 20f
csdnb sdnb vssa 20f

* OUTPUT LEVEL
* An inverting network of kit poly resistors (about 0.9 MOhm each) around each side sets the
* output level, and the DC sweep holds the phases frozen as in Phi2. Each output drives its
* feedback resistor into a virtual ground, which reads the gain about 0.3 dB low against the
* 36 kOhm output resistance of the second stage. Longer resistors leak enough at 105 C to bend
* the levels between the two ends that set them.
vlevel lp ln dc 0
rlp lp lsp 1k
rln ln lsn 1k
xrinp lsp xmdac.xp vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1
xrfbp outp xmdac.xp vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1
xrinn lsn xmdac.xn vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1
xrfbn outn xmdac.xn vssa sky130_fd_pr__res_high_po_0p35 L=1000 mult=1

* COMMON MODE
* DC analysis cannot clock the CMFB, so its refreshed state is given by a path that holds cmc
* at the output common mode minus (vcm - vbn), the offset that the refresh caps carry.
* It is 10 MOhm to outweigh the leakage of the open CMFB switches at 105 C.
rcmp outp ocm 20meg
rcmn outn ocm 20meg
vshift ocm cmset dc 0.1
rcmc cmset xmdac.cmc 10meg
.nodeset v(outp)=0 v(outn)=0 v(xmdac.xp)=0 v(xmdac.xn)=0

.option reltol=1e-6 vntol=1e-9
.control
option numdgt=12
op
let shift = v(vcm) - v(vbn)
alter vshift dc = shift

* map vlevel onto the output from two points, so that an input offset moves no level
dc vlevel -0.8 0.8 1.6
let ends = v(outp) - v(outn)
let ratio = (ends[1] - ends[0]) / 1.6
let middle = (ends[1] + ends[0]) / 2

* three points 10 mV apart at each level, one row each: level, vout, vin
set wr_singlescale
shell rm -f ota_dc.txt
set appendwrite
foreach level -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8
  foreach delta -0.01 0 0.01
    let source = ($level + $delta - middle) / ratio
    dc vlevel $&source $&source 1
    let level = $level
    let vout = v(outp) - v(outn)
    let vin = v(xmdac.xn) - v(xmdac.xp)
    wrdata ota_dc.txt level vout vin
    destroy
  end
end
.endc
.end
