* The cells of bench ota_dc
* ota, extracted by Magic
.subckt ota vdda vssa inp inn outp outn cmc vbn vbcn vbp vbcp
.ends
.subckt comp vdda vssa sigp sign thp thn strobe q qb
.ends
