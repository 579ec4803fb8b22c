* adc10 macro: analog core and conversion logic

.include mdac.spice
.include subadc.spice

.subckt adc10_analog vdda vssa vddd vssd vinp vinn vrefp vrefn vcm clk
+ trim0 trim1 trim2 trim3 trim4 trk first en1 en2 dp dn

xbias vdda vssa vbn vbcn vbp vbcp bias

xmdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac

xsubadc vdda vssa vinp vinn outp outn sel selb strobe dp dpb dn dnb subadc

xclkgen vddd vssd clk trk first en1 en2 dp dn c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb
+ sel selb strobe clkgen

* WIRE LOADS
* switch lines cross the array, about 150 um of metal 2 each
cwp1a p1a vssd 20f
cwp1ab p1ab vssd 20f
cwp2a p2a vssd 20f
cwp2ab p2ab vssd 20f
cwp1d p1d vssd 20f
cwp1db p1db vssd 20f
cwptd ptd vssd 20f
cwptdb ptdb vssd 20f
cwpta pta vssd 20f
cwptab ptab vssd 20f
cwpcv pcv vssd 20f
cwpcvb pcvb vssd 20f
cwdacp dacp vssd 20f
cwdacpb dacpb vssd 20f
cwdacn dacn vssd 20f
cwdacnb dacnb vssd 20f
cwdacz dacz vssd 20f
cwdaczb daczb vssd 20f
cwc1 c1 vssd 10f
cwc1b c1b vssd 10f
cwc2 c2 vssd 10f
cwc2b c2b vssd 10f
cwsel sel vssd 10f
cwselb selb vssd 10f
cwstrobe strobe vssd 10f
* decisions run to the decode and the logic
cwdp dp vssd 10f
cwdn dn vssd 10f
* bias lines
cwvbn vbn vssa 10f
cwvbcn vbcn vssa 10f
cwvbp vbp vssa 10f
cwvbcp vbcp vssa 10f
.ends adc10_analog

.subckt adc10 vdda vssa vddd vssd vinp vinn vrefp vrefn vcm clk rst_n
+ trim0 trim1 trim2 trim3 trim4 valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
xanalog vdda vssa vddd vssd vinp vinn vrefp vrefn vcm clk
+ trim0 trim1 trim2 trim3 trim4 trk first en1 en2 dp dn adc10_analog
xlogic vddd vssd clk rst_n dp dn trk first en1 en2 valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc10_logic
* enables run from the logic to the clock generator
cwtrk trk vssd 10f
cwfirst first vssd 10f
cwen1 en1 vssd 10f
cwen2 en2 vssd 10f
.ends adc10
