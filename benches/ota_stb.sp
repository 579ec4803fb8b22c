ota_stb: loop gain of the amplifier by Tian's two injections, both phases frozen
* The leaves are wired here as in spice/mdac.spice, with estimated wire loads, because the probes
* must sit between the amplifier outputs and everything they drive.
.include ../spice/subadc.spice

.param hold = 0

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* INPUTS AND REFERENCES
vsp sp 0 0.9
rsp sp vinp 1k
vsn sn 0 0.9
rsn sn vinn 1k
vrp rp 0 1.3
rrp rp vrefp 200
vrn rn 0 0.5
rrn rn vrefn 200
vcmsrc cm 0 0.9
rcm cm vcm 200

* TRIM at code 16
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* FROZEN PHASES, 50 Ohm drivers
* hold = 0 freezes Phi2 (C2 in feedback, digit 0), hold = 1 freezes Phi1i (C3 in feedback)
vp1a sp1a 0 {vdd*hold}
rp1a sp1a p1a 50
vp1ab sp1ab 0 {vdd*(1-hold)}
rp1ab sp1ab p1ab 50
vp2a sp2a 0 {vdd*(1-hold)}
rp2a sp2a p2a 50
vp2ab sp2ab 0 {vdd*hold}
rp2ab sp2ab p2ab 50
vp1d sp1d 0 {vdd*hold}
rp1d sp1d p1d 50
vp1db sp1db 0 {vdd*(1-hold)}
rp1db sp1db p1db 50
vpcv spcv 0 {vdd}
rpcv spcv pcv 50
vpcvb spcvb 0 0
rpcvb spcvb pcvb 50
vptd sptd 0 0
rptd sptd ptd 50
vptdb sptdb 0 {vdd}
rptdb sptdb ptdb 50
vpta spta 0 0
rpta spta pta 50
vptab sptab 0 {vdd}
rptab sptab ptab 50
vdacp sdacp 0 0
rdacp sdacp dacp 50
vdacpb sdacpb 0 {vdd}
rdacpb sdacpb dacpb 50
vdacn sdacn 0 0
rdacn sdacn dacn 50
vdacnb sdacnb 0 {vdd}
rdacnb sdacnb dacnb 50
vdacz sdacz 0 {vdd*(1-hold)}
rdacz sdacz dacz 50
vdaczb sdaczb 0 {vdd*hold}
rdaczb sdaczb daczb 50
vc1 sc1 0 {vdd*(1-hold)}
rc1 sc1 c1 50
vc1b sc1b 0 {vdd*hold}
rc1b sc1b c1b 50
vc2 sc2 0 {vdd*hold}
rc2 sc2 c2 50
vc2b sc2b 0 {vdd*(1-hold)}
rc2b sc2b c2b 50

* CORE as in spice/mdac.spice, amplifier outputs on ap and an
xbias vdda vssa vbn vbcn vbp vbcp bias
xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array
xamp vdda vssa xn xp ap an cmc vbn vbcn vbp vbcp ota
xcmfb vdda vssa outp outn cmc vcm vbn c1 c1b c2 c2b cmfb
cwxp xp vssa 5f
cwxn xn vssa 5f
cwop outp vssa 15f
cwon outn vssa 15f
cwcmc cmc vssa 5f

* COMPARATOR INPUTS
* the sub-ADC selects the residue and its comparators sit in reset, as in the amplification phase
vsel ssel 0 {vdd}
rsel ssel sel 50
vselb sselb 0 0
rselb sselb selb 50
vstrobe sstrobe 0 0
rstrobe sstrobe strobe 50
xsubadc vdda vssa vinp vinn outp outn sel selb strobe sdp sdpb sdn sdnb subadc
csdp sdp 0 20f
csdpb sdpb 0 20f
csdn sdn 0 20f
csdnb sdnb 0 20f

* PROBES, voltage in series and current into the load side
vprbp outp ap dc 0 ac 0
vprbn outn an dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* DC PATHS
* With the switches frozen the summing nodes and cmc touch only capacitors and open switches.
* At 105 C those switches leak tens of picoamperes, and gmin adds 1 TOhm shunts of its own,
* so 1 TOhm paths set no DC point there and the amplifier rails. The paths are 10 MOhm instead.
* Their corners with the feedback and sense capacitors lie under 20 kHz, two decades below any
* crossover, and the common-mode path carries the same signal as the sense capacitors.
rdcp outp xp 10meg
rdcn outn xn 10meg
rcmp outp ocm 20meg
rcmn outn ocm 20meg
* vshift is set to vcm - vbn after the first op, which is the offset that the refresh caps hold
vshift ocm cmset dc 0.1
rcmc cmset cmc 10meg
.nodeset v(outp)=0.9 v(outn)=0.9 v(xp)=0.9 v(xn)=0.9 v(ap)=0.9 v(an)=0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach frozen 0 1
  alterparam hold = $frozen
  reset
  if $frozen = 0
    set phase = phi2
  else
    set phase = hold
  end
  op
  let shift = v(vcm) - v(vbn)
  alter vshift dc = shift
  op
  print v(outp) v(outn) v(xp) v(cmc) v(vbn)

  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  alter @vprbn[acphase] = 180
  ac dec 20 1k 2g
  wrdata stb_{$phase}_dm_v.txt v(ap) v(an) i(vprbp) i(vprbn)
  alter @vprbn[acphase] = 0
  ac dec 20 1k 2g
  wrdata stb_{$phase}_cm_v.txt v(ap) v(an) i(vprbp) i(vprbn)
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0

  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  alter @iprbn[acphase] = 180
  ac dec 20 1k 2g
  wrdata stb_{$phase}_dm_i.txt v(ap) v(an) i(vprbp) i(vprbn)
  alter @iprbn[acphase] = 0
  ac dec 20 1k 2g
  wrdata stb_{$phase}_cm_i.txt v(ap) v(an) i(vprbp) i(vprbn)
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
end
.endc
.end
