switch_pole: top-plate switch against the loop's unity-gain frequency, amplification phase frozen
* The core is wired as in ota_stb, with the same probes, so the crossover found here by Tian's
* two differential injections is the one that ota_stb reports for the amplification phase.
.include ../spice/subadc.spice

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

* PHASES frozen in Phi2, 50 Ohm drivers
vp1a sp1a 0 0
rp1a sp1a p1a 50
vp1ab sp1ab 0 {vdd}
rp1ab sp1ab p1ab 50
vp2a sp2a 0 {vdd}
rp2a sp2a p2a 50
vp2ab sp2ab 0 0
rp2ab sp2ab p2ab 50
vp1d sp1d 0 0
rp1d sp1d p1d 50
vp1db sp1db 0 {vdd}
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
vdacz sdacz 0 {vdd}
rdacz sdacz dacz 50
vdaczb sdaczb 0 0
rdaczb sdaczb daczb 50
vc1 sc1 0 {vdd}
rc1 sc1 c1 50
vc1b sc1b 0 0
rc1b sc1b c1b 50
vc2 sc2 0 0
rc2 sc2 c2 50
vc2b sc2b 0 {vdd}
rc2b sc2b c2b 50

* CORE as in spice/mdac.spice, amplifier outputs on ap and an
xbias vdda vssa vbn vbcn vbp vbcp bias
xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array
xamp vdda vssa gn gp ap an cmc vbn vbcn vbp vbcp ota
xcmfb vdda vssa outp outn cmc vcm vbn c1 c1b c2 c2b cmfb
cwxp xp vssa 5f
cwxn xn vssa 5f
cwop outp vssa 15f
cwon outn vssa 15f
cwcmc cmc vssa 5f

* SUMMING NODE PROBES
* amplifier inputs through 0 V sources
vsensep xp gp dc 0
vsensen xn gn dc 0
* known load, set to 100 fF for the last ac run only
cloadp xp vssa 0
cloadn xn vssa 0

* COMPARATOR INPUTS on the residue, in reset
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

* PROBES
vprbp outp ap dc 0 ac 0
vprbn outn an dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* DC PATHS as in ota_stb
rdcp outp xp 10meg
rdcn outn xn 10meg
rcmp outp ocm 20meg
rcmn outn ocm 20meg
vshift ocm cmset dc 0.1
rcmc cmset cmc 10meg
.nodeset v(outp)=0.9 v(outn)=0.9 v(xp)=0.9 v(xn)=0.9 v(ap)=0.9 v(an)=0.9

.control
option numdgt=10
op
let shift = v(vcm) - v(vbn)
alter vshift dc = shift
op
print v(xp) v(xn) v(xarray.topp) v(xarray.topn) v(outp) v(outn)

* LOOP, differential voltage injection, then current injection
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 180
ac dec 50 1k 2g
set voltage_plot = $curplot
let voltage_return = (v(ap) - v(an))/2
let summing = (v(xp) - v(xn))/(v(xarray.topp) - v(xarray.topn))
let pair_admittance = (i(vsensep) - i(vsensen))/(v(xp) - v(xn))
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
alter @iprbn[acphase] = 180
ac dec 50 1k 2g
let current_return = -(i(vprbp) - i(vprbn))/2
let total = {$voltage_plot}.voltage_return + current_return
let loop_mag = mag(-(1 + total)/(2 + total))
meas ac loop_ugf when loop_mag=1 fall=1
set ugf = "$&loop_ugf"

* LOADED, the voltage injection again with 100 fF more on each summing node
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 180
alter cloadp = 100f
alter cloadn = 100f
ac dec 50 1k 2g

* SUMMING NODE at the crossover
* The top plate to summing node transfer is 1/(1 + s Ron C). C is the whole summing node: input
* pair with its Miller part, open switches, the switch's own terminal and the wire. The known load
* moves Ron C by Ron times 100 fF, which gives Ron without naming devices, so the bench also runs
* on an extracted array. C falls with frequency as the Miller part fades, so it is read at the
* crossover and not at the pole, which keeps the pole estimate low.
let unloaded = {$voltage_plot}.summing
let loaded = (v(xp) - v(xn))/(v(xarray.topp) - v(xarray.topn))
let time_constant = imag(1/unloaded - 1)/(2*pi*frequency)
let loaded_constant = imag(1/loaded - 1)/(2*pi*frequency)
let lag = -180*ph(unloaded)/pi
let pair_cap = imag({$voltage_plot}.pair_admittance)/(2*pi*frequency)
meas ac tau find time_constant at=$ugf
meas ac tau_loaded find loaded_constant at=$ugf
meas ac switch_lag_deg find lag at=$ugf
meas ac pair_cap_at find pair_cap at=$ugf

* FIGURES
let switch_ron_ohm = (tau_loaded - tau)/100f
let switch_cap_ff = 1e15*tau/switch_ron_ohm
let pair_cap_ff = 1e15*pair_cap_at
let switch_pole_mhz = 1e-6/(2*pi*tau)
let loop_ugf_mhz = $ugf/1e6
let switch_pole_ratio = switch_pole_mhz/loop_ugf_mhz
print switch_ron_ohm switch_cap_ff pair_cap_ff switch_pole_mhz loop_ugf_mhz switch_pole_ratio
.endc
.end
