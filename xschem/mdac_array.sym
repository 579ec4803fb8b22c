v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 640 -100 640 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdda dir=inout}
T {vdda} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vssa dir=inout}
T {vssa} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vinp dir=in}
T {vinp} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vinn dir=in}
T {vinn} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vrefp dir=in}
T {vrefp} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vrefn dir=in}
T {vrefn} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vcm dir=in}
T {vcm} -95 114 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=xp dir=out}
T {xp} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=xn dir=out}
T {xn} 95 14 0 1 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=outp dir=inout}
T {outp} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=outn dir=inout}
T {outn} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=trim0 dir=in}
T {trim0} -95 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=trim1 dir=in}
T {trim1} -95 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=trim2 dir=in}
T {trim2} -95 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=trim3 dir=in}
T {trim3} -95 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=trim4 dir=in}
T {trim4} -95 254 0 0 0.15 0.15 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=p1a dir=in}
T {p1a} -95 274 0 0 0.15 0.15 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=p1ab dir=in}
T {p1ab} -95 294 0 0 0.15 0.15 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=p2a dir=in}
T {p2a} -95 314 0 0 0.15 0.15 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=p2ab dir=in}
T {p2ab} -95 334 0 0 0.15 0.15 {}
L 4 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=p1d dir=in}
T {p1d} -95 354 0 0 0.15 0.15 {}
L 4 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=p1db dir=in}
T {p1db} -95 374 0 0 0.15 0.15 {}
L 4 -120 400 -100 400 {}
B 5 -122.5 397.5 -117.5 402.5 {name=ptd dir=in}
T {ptd} -95 394 0 0 0.15 0.15 {}
L 4 -120 420 -100 420 {}
B 5 -122.5 417.5 -117.5 422.5 {name=ptdb dir=in}
T {ptdb} -95 414 0 0 0.15 0.15 {}
L 4 -120 440 -100 440 {}
B 5 -122.5 437.5 -117.5 442.5 {name=pta dir=in}
T {pta} -95 434 0 0 0.15 0.15 {}
L 4 -120 460 -100 460 {}
B 5 -122.5 457.5 -117.5 462.5 {name=ptab dir=in}
T {ptab} -95 454 0 0 0.15 0.15 {}
L 4 -120 480 -100 480 {}
B 5 -122.5 477.5 -117.5 482.5 {name=pcv dir=in}
T {pcv} -95 474 0 0 0.15 0.15 {}
L 4 -120 500 -100 500 {}
B 5 -122.5 497.5 -117.5 502.5 {name=pcvb dir=in}
T {pcvb} -95 494 0 0 0.15 0.15 {}
L 4 -120 520 -100 520 {}
B 5 -122.5 517.5 -117.5 522.5 {name=dacp dir=in}
T {dacp} -95 514 0 0 0.15 0.15 {}
L 4 -120 540 -100 540 {}
B 5 -122.5 537.5 -117.5 542.5 {name=dacpb dir=in}
T {dacpb} -95 534 0 0 0.15 0.15 {}
L 4 -120 560 -100 560 {}
B 5 -122.5 557.5 -117.5 562.5 {name=dacn dir=in}
T {dacn} -95 554 0 0 0.15 0.15 {}
L 4 -120 580 -100 580 {}
B 5 -122.5 577.5 -117.5 582.5 {name=dacnb dir=in}
T {dacnb} -95 574 0 0 0.15 0.15 {}
L 4 -120 600 -100 600 {}
B 5 -122.5 597.5 -117.5 602.5 {name=dacz dir=in}
T {dacz} -95 594 0 0 0.15 0.15 {}
L 4 -120 620 -100 620 {}
B 5 -122.5 617.5 -117.5 622.5 {name=daczb dir=in}
T {daczb} -95 614 0 0 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
