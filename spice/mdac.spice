* MDAC: capacitor array, amplifier and common-mode feedback

.subckt mdac vdda vssa vinp vinn vrefp vrefn vcm outp outn vbn vbcn vbp vbcp
+ trim0 trim1 trim2 trim3 trim4 c1 c1b c2 c2b
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb

xarray vdda vssa vinp vinn vrefp vrefn vcm xp xn outp outn trim0 trim1 trim2 trim3 trim4
+ p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb dacp dacpb dacn dacnb dacz daczb mdac_array

* xp feeds the inverting input for outp
xamp vdda vssa xn xp outp outn cmc vbn vbcn vbp vbcp ota
xcmfb vdda vssa outp outn cmc vcm vbn c1 c1b c2 c2b cmfb

.ends mdac
