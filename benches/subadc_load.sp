subadc_load: charge the sub-ADC takes from the residue and input nets over a full-scale swing
.include ../spice/subadc.spice

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* SELECT the residue until 50 ns, then the input, 50 Ohm
vsel selsrc 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rsel selsrc sel 50
vselb selbsrc 0 pwl(0 0 50n 0 51n {vdd})
rselb selbsrc selb 50
vstrobe strobe 0 0

* SWINGS of 0.8 V a side in 2 ns, as the settling step gives them, one net pair at a time
vop outp 0 pwl(0 0.5 10n 0.5 12n 1.3 90n 1.3 92n 0.5)
von outn 0 pwl(0 1.3 10n 1.3 12n 0.5 90n 0.5 92n 1.3)
vip vinp 0 pwl(0 0.5 30n 0.5 32n 1.3 70n 1.3 72n 0.5)
vin vinn 0 pwl(0 1.3 30n 1.3 32n 0.5 70n 0.5 72n 1.3)

* DEVICE UNDER TEST, decisions loaded by the decode and the logic
xsubadc vdda vssa vinp vinn outp outn sel selb strobe dp dpb dn dnb subadc
cdp dp 0 20f
cdpb dpb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f

.tran 0.01n 110n
.save i(vop) i(von) i(vip) i(vin)
.control
run

* charge over each 20 ns window, divided by the swing
meas tran qop_on integ i(vop) from=5n to=25n
meas tran qon_on integ i(von) from=5n to=25n
meas tran qip_off integ i(vip) from=25n to=45n
meas tran qin_off integ i(vin) from=25n to=45n
meas tran qip_on integ i(vip) from=65n to=85n
meas tran qin_on integ i(vin) from=65n to=85n
meas tran qop_off integ i(vop) from=85n to=105n
meas tran qon_off integ i(von) from=85n to=105n
let residue_on_ff = 1e15*(abs(qop_on) + abs(qon_on))/1.6
let residue_off_ff = 1e15*(abs(qop_off) + abs(qon_off))/1.6
let input_on_ff = 1e15*(abs(qip_on) + abs(qin_on))/1.6
let input_off_ff = 1e15*(abs(qip_off) + abs(qin_off))/1.6
print residue_on_ff residue_off_ff input_on_ff input_off_ff
.endc
.end
