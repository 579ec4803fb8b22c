* The cells of bench adc_dc
* ota, extracted by Magic
.subckt ota vdda vssa inp inn outp outn cmc vbn vbcn vbp vbcp
.ends
.subckt clkgen vddd vssd clk
.ends
.subckt comp vdda vssa sigp sign thp thn strobe q qb
.ends
