switch_pole_hold: C3 feedback switch against the loop's unity-gain frequency, hold phase frozen
* The core is wired as in ota_stb with hold = 1 and the probes of switch_pole, so the crossover
* found here is the one on the "hold dm" line of ota_stb.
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

* PHASES frozen in Phi1i, 50 Ohm drivers
vp1a sp1a 0 {vdd}
rp1a sp1a p1a 50
vp1ab sp1ab 0 0
rp1ab sp1ab p1ab 50
vp2a sp2a 0 0
rp2a sp2a p2a 50
vp2ab sp2ab 0 {vdd}
rp2ab sp2ab p2ab 50
vp1d sp1d 0 {vdd}
rp1d sp1d p1d 50
vp1db sp1db 0 0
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
vdacz sdacz 0 0
rdacz sdacz dacz 50
vdaczb sdaczb 0 {vdd}
rdaczb sdaczb daczb 50
vc1 sc1 0 0
rc1 sc1 c1 50
vc1b sc1b 0 {vdd}
rc1b sc1b c1b 50
vc2 sc2 0 {vdd}
rc2 sc2 c2 50
vc2b sc2b 0 0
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

* KNOWN LOADS, 100 fF each in one ac run apiece
* The plate loads reach the array's internal nets by their flattened names.
cloadxp xp vssa 0
cloadxn xn vssa 0
cloadbp xarray.c3bp vssa 0
cloadbn xarray.c3bn vssa 0
cloadap xarray.c3ap vssa 0
cloadan xarray.c3an vssa 0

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
print v(xp) v(xn) v(xarray.c3bp) v(xarray.c3ap) v(outp) v(outn)

* LOOP, differential voltage injection, then current injection
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 180
ac dec 50 1k 2g
set voltage_plot = $curplot
let voltage_return = (v(ap) - v(an))/2
let plate = v(xarray.c3bp) - v(xarray.c3bn)
let summing = (v(xp) - v(xn))/plate
let through_c3 = (v(xarray.c3ap) - v(xarray.c3an))/plate
let output_side = (v(xarray.c3ap) - v(xarray.c3an))/(v(outp) - v(outn))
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

* LOADED RUNS, the voltage injection again with 100 fF more on one node pair at a time
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 180
alter cloadxp = 100f
alter cloadxn = 100f
ac dec 50 1k 2g
set summing_plot = $curplot
let summing = (v(xp) - v(xn))/(v(xarray.c3bp) - v(xarray.c3bn))
alter cloadxp = 0
alter cloadxn = 0
alter cloadbp = 100f
alter cloadbn = 100f
ac dec 50 1k 2g
set plate_plot = $curplot
let through_c3 = (v(xarray.c3ap) - v(xarray.c3an))/(v(xarray.c3bp) - v(xarray.c3bn))
alter cloadbp = 0
alter cloadbn = 0
alter cloadap = 100f
alter cloadan = 100f
ac dec 50 1k 2g

* FEEDBACK SWITCH at the crossover
* The switch joins C3's plate (c3bp, c3bn) to the summing node (xp, xn). Its resistance comes from
* the shift that 100 fF on the summing node makes in the plate to summing node transfer 1/(1 + R Yx),
* and the known load on the plate gives C3 from the transfer across C3. In the loop the switch sees
* the summing node in series with C3 and the plate's parasitics, so its pole is R times that series
* capacitance and not R times the summing node alone.
let omega = 2*pi*frequency
let unloaded = {$voltage_plot}.summing
let switch_ron = imag(1/{$summing_plot}.summing - 1/unloaded)/(omega*100f)
let summing_admittance = (1/unloaded - 1)/switch_ron
let switch_admittance = (1 - unloaded)/switch_ron
let c3 = 100f/real({$plate_plot}.through_c3 - {$voltage_plot}.through_c3)
let plate_admittance = {$voltage_plot}.through_c3*j(omega)*c3 - switch_admittance
let series_admittance = summing_admittance*plate_admittance/(summing_admittance + plate_admittance)
let summing_cap = imag(summing_admittance)/omega
let plate_cap = imag(plate_admittance)/omega
let series_cap = imag(series_admittance)/omega
let lag = 180*ph(1 + switch_ron*series_admittance)/pi
let pair_cap = imag({$voltage_plot}.pair_admittance)/omega

* OUTPUT-SIDE SWITCH at the crossover
* The switch from C3's other plate to the output has the same sizes and is on in both phases, so in
* the hold loop it sits in series with the feedback switch and costs about as much phase.
let output_unloaded = {$voltage_plot}.output_side
let output_loaded = (v(xarray.c3ap) - v(xarray.c3an))/(v(outp) - v(outn))
let output_ron = imag(1/output_loaded - 1/output_unloaded)/(omega*100f)
let output_lag = -180*ph(output_unloaded)/pi

meas ac ron_at find switch_ron at=$ugf
meas ac summing_cap_at find summing_cap at=$ugf
meas ac plate_cap_at find plate_cap at=$ugf
meas ac series_cap_at find series_cap at=$ugf
meas ac c3_at find c3 at=$ugf
meas ac pair_cap_at find pair_cap at=$ugf
meas ac hold_switch_lag_deg find lag at=$ugf
meas ac output_ron_at find output_ron at=$ugf
meas ac hold_output_switch_lag_deg find output_lag at=$ugf

* FIGURES
let hold_switch_ron_ohm = ron_at
let hold_switch_cap_ff = 1e15*series_cap_at
let hold_summing_cap_ff = 1e15*summing_cap_at
let hold_plate_cap_ff = 1e15*plate_cap_at
let hold_c3_ff = 1e15*c3_at
let hold_pair_cap_ff = 1e15*pair_cap_at
let hold_switch_pole_mhz = 1e-6/(2*pi*ron_at*series_cap_at)
let hold_loop_ugf_mhz = $ugf/1e6
let hold_switch_pole_ratio = hold_switch_pole_mhz/hold_loop_ugf_mhz
let hold_output_switch_ron_ohm = output_ron_at
print hold_switch_ron_ohm hold_switch_cap_ff hold_summing_cap_ff hold_plate_cap_ff hold_c3_ff hold_pair_cap_ff
print hold_switch_pole_mhz hold_loop_ugf_mhz hold_switch_pole_ratio hold_switch_lag_deg
print hold_output_switch_ron_ohm hold_output_switch_lag_deg
.endc
.end
