* The cells of bench mdac_settle
* mdac_array, extracted by Magic
.subckt mdac_array vdda vssa outp outn
.ends
