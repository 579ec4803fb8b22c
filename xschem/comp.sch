v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sigp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sign}
C {ipin.sym} -400 160 0 0 {name=p5 lab=thp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=thn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=strobe}
C {opin.sym} -400 280 0 0 {name=p8 lab=q}
C {opin.sym} -400 320 0 0 {name=p9 lab=qb}
T {STROBE BUFFER} 0 -200 0 0 0.4 0.4 {}
T {The tails must see this edge and not the clock generator edge,
because the trips at ss and ff move by about 6 mV with the edge rate.} 1900 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPsi L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=strobeb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {small load on the clock generator} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MNsi L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=strobeb}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=strobe}
C {lab_pin.sym} 470 30 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPso L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=strobeb}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=evaluate}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdda}
T {drives tails and resets} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MNso L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l13 lab=evaluate}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=strobeb}
C {lab_pin.sym} 1370 30 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 1370 0 0 0 {name=l16 lab=vssa}
T {INPUT PAIRS} 0 360 0 0 0.4 0.4 {}
T {Every input device has its own tail. The tail degenerates it, so the signal
and threshold pairs keep equal gain while the taps sit up to 90 mV from
the 0.9 V signal common mode.} 1900 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=MNsa L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l17 lab=drain_a}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=sigp}
C {lab_pin.sym} 20 590 0 0 {name=l19 lab=signal_a}
C {lab_pin.sym} 20 560 0 0 {name=l20 lab=vssa}
T {signal pair, lvt for headroom at ss} -40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 560 0 0 {name=MNta L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 530 0 0 {name=l21 lab=drain_a}
C {lab_pin.sym} 430 560 0 0 {name=l22 lab=thn}
C {lab_pin.sym} 470 590 0 0 {name=l23 lab=threshold_a}
C {lab_pin.sym} 470 560 0 0 {name=l24 lab=vssa}
T {threshold pair, equal, 8 um2 for matching} 410 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 560 0 0 {name=MNtb L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l25 lab=drain_b}
C {lab_pin.sym} 880 560 0 0 {name=l26 lab=thp}
C {lab_pin.sym} 920 590 0 0 {name=l27 lab=threshold_b}
C {lab_pin.sym} 920 560 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 560 0 0 {name=MNsb L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 530 0 0 {name=l29 lab=drain_b}
C {lab_pin.sym} 1330 560 0 0 {name=l30 lab=sign}
C {lab_pin.sym} 1370 590 0 0 {name=l31 lab=signal_b}
C {lab_pin.sym} 1370 560 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MNtsa L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l33 lab=signal_a}
C {lab_pin.sym} -20 820 0 0 {name=l34 lab=evaluate}
C {lab_pin.sym} 20 850 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 20 820 0 0 {name=l36 lab=vssa}
T {triode tail, size trades matching against the ss trip} -40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 820 0 0 {name=MNtta L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 790 0 0 {name=l37 lab=threshold_a}
C {lab_pin.sym} 430 820 0 0 {name=l38 lab=evaluate}
C {lab_pin.sym} 470 850 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 470 820 0 0 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=MNttb L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 790 0 0 {name=l41 lab=threshold_b}
C {lab_pin.sym} 880 820 0 0 {name=l42 lab=evaluate}
C {lab_pin.sym} 920 850 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 920 820 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1350 820 0 0 {name=MNtsb L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 790 0 0 {name=l45 lab=signal_b}
C {lab_pin.sym} 1330 820 0 0 {name=l46 lab=evaluate}
C {lab_pin.sym} 1370 850 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 1370 820 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNbsa L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=lb1 lab=signal_a}
C {lab_pin.sym} -20 1000 0 0 {name=lb2 lab=vdda}
C {lab_pin.sym} 20 1030 0 0 {name=lb3 lab=vssa}
C {lab_pin.sym} 20 1000 0 0 {name=lb4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 1000 0 0 {name=MNbta L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 970 0 0 {name=lb5 lab=threshold_a}
C {lab_pin.sym} 430 1000 0 0 {name=lb6 lab=vdda}
C {lab_pin.sym} 470 1030 0 0 {name=lb7 lab=vssa}
C {lab_pin.sym} 470 1000 0 0 {name=lb8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNbtb L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=lb9 lab=threshold_b}
C {lab_pin.sym} 880 1000 0 0 {name=lb10 lab=vdda}
C {lab_pin.sym} 920 1030 0 0 {name=lb11 lab=vssa}
C {lab_pin.sym} 920 1000 0 0 {name=lb12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1000 0 0 {name=MNbsb L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 970 0 0 {name=lb13 lab=signal_b}
C {lab_pin.sym} 1330 1000 0 0 {name=lb14 lab=vdda}
C {lab_pin.sym} 1370 1030 0 0 {name=lb15 lab=vssa}
C {lab_pin.sym} 1370 1000 0 0 {name=lb16 lab=vssa}
T {bleeder, a few uA} -40 1050 0 0 0.2 0.2 {}
T {Each source node is bled to vssa while the tails are off, so that it can follow its gate
down between decisions. At 20 um they lost the operating point at ss.} 1900 950 0 0 0.2 0.2 {}
T {The trip rises with the signal common mode, by 51 mV at 133 mV above 0.9 V at ff, 1.62 V,
so a threshold is judged only on a residue whose common mode has settled.} 1900 1150 0 0 0.2 0.2 {}
T {LATCH} 0 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1380 0 0 {name=MPla L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} -20 1380 0 0 {name=l50 lab=ob}
C {lab_pin.sym} 20 1410 0 0 {name=l51 lab=oa}
C {lab_pin.sym} 20 1380 0 0 {name=l52 lab=vdda}
T {lvt for 1.62 V, wide against latch offset} -40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1380 0 0 {name=MPlb L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 1350 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 430 1380 0 0 {name=l54 lab=oa}
C {lab_pin.sym} 470 1410 0 0 {name=l55 lab=ob}
C {lab_pin.sym} 470 1380 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1380 0 0 {name=MNla L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l57 lab=oa}
C {lab_pin.sym} 880 1380 0 0 {name=l58 lab=ob}
C {lab_pin.sym} 920 1410 0 0 {name=l59 lab=drain_a}
C {lab_pin.sym} 920 1380 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1380 0 0 {name=MNlb L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1350 0 0 {name=l61 lab=ob}
C {lab_pin.sym} 1330 1380 0 0 {name=l62 lab=oa}
C {lab_pin.sym} 1370 1410 0 0 {name=l63 lab=drain_b}
C {lab_pin.sym} 1370 1380 0 0 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=MPra L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} -20 1640 0 0 {name=l66 lab=evaluate}
C {lab_pin.sym} 20 1670 0 0 {name=l67 lab=oa}
C {lab_pin.sym} 20 1640 0 0 {name=l68 lab=vdda}
T {reset high} -40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1640 0 0 {name=MPrb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1610 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 430 1640 0 0 {name=l70 lab=evaluate}
C {lab_pin.sym} 470 1670 0 0 {name=l71 lab=ob}
C {lab_pin.sym} 470 1640 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 1640 0 0 {name=MPrda L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1610 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 880 1640 0 0 {name=l74 lab=evaluate}
C {lab_pin.sym} 920 1670 0 0 {name=l75 lab=drain_a}
C {lab_pin.sym} 920 1640 0 0 {name=l76 lab=vdda}
T {pair drains too, no memory} 860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1640 0 0 {name=MPrdb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1610 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1330 1640 0 0 {name=l78 lab=evaluate}
C {lab_pin.sym} 1370 1670 0 0 {name=l79 lab=drain_b}
C {lab_pin.sym} 1370 1640 0 0 {name=l80 lab=vdda}
T {SR LATCH} 0 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPia L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} -20 2200 0 0 {name=l82 lab=oa}
C {lab_pin.sym} 20 2230 0 0 {name=l83 lab=sets}
C {lab_pin.sym} 20 2200 0 0 {name=l84 lab=vdda}
T {isolates the latch state from oa and ob} -40 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2200 0 0 {name=MNia L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2170 0 0 {name=l85 lab=sets}
C {lab_pin.sym} 430 2200 0 0 {name=l86 lab=oa}
C {lab_pin.sym} 470 2230 0 0 {name=l87 lab=vssa}
C {lab_pin.sym} 470 2200 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 2200 0 0 {name=MPib L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 880 2200 0 0 {name=l90 lab=ob}
C {lab_pin.sym} 920 2230 0 0 {name=l91 lab=clears}
C {lab_pin.sym} 920 2200 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2200 0 0 {name=MNib L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2170 0 0 {name=l93 lab=clears}
C {lab_pin.sym} 1330 2200 0 0 {name=l94 lab=ob}
C {lab_pin.sym} 1370 2230 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 1370 2200 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2460 0 0 {name=MPq1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} -20 2460 0 0 {name=l98 lab=sets}
C {lab_pin.sym} 20 2490 0 0 {name=l99 lab=stackq}
C {lab_pin.sym} 20 2460 0 0 {name=l100 lab=vdda}
T {NOR pair, holds while both are low} -40 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 2460 0 0 {name=MPq2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2430 0 0 {name=l101 lab=stackq}
C {lab_pin.sym} 430 2460 0 0 {name=l102 lab=hold}
C {lab_pin.sym} 470 2490 0 0 {name=l103 lab=holdb}
C {lab_pin.sym} 470 2460 0 0 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 2460 0 0 {name=MNq1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2430 0 0 {name=l105 lab=holdb}
C {lab_pin.sym} 880 2460 0 0 {name=l106 lab=sets}
C {lab_pin.sym} 920 2490 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 920 2460 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2460 0 0 {name=MNq2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2430 0 0 {name=l109 lab=holdb}
C {lab_pin.sym} 1330 2460 0 0 {name=l110 lab=hold}
C {lab_pin.sym} 1370 2490 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 1370 2460 0 0 {name=l112 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MPqb1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2690 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} -20 2720 0 0 {name=l114 lab=clears}
C {lab_pin.sym} 20 2750 0 0 {name=l115 lab=stackqb}
C {lab_pin.sym} 20 2720 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 450 2720 0 0 {name=MPqb2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2690 0 0 {name=l117 lab=stackqb}
C {lab_pin.sym} 430 2720 0 0 {name=l118 lab=holdb}
C {lab_pin.sym} 470 2750 0 0 {name=l119 lab=hold}
C {lab_pin.sym} 470 2720 0 0 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 2720 0 0 {name=MNqb1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2690 0 0 {name=l121 lab=hold}
C {lab_pin.sym} 880 2720 0 0 {name=l122 lab=clears}
C {lab_pin.sym} 920 2750 0 0 {name=l123 lab=vssa}
C {lab_pin.sym} 920 2720 0 0 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2720 0 0 {name=MNqb2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2690 0 0 {name=l125 lab=hold}
C {lab_pin.sym} 1330 2720 0 0 {name=l126 lab=holdb}
C {lab_pin.sym} 1370 2750 0 0 {name=l127 lab=vssa}
C {lab_pin.sym} 1370 2720 0 0 {name=l128 lab=vssa}
T {OUTPUT BUFFERS} 0 3080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3280 0 0 {name=MPo L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3250 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} -20 3280 0 0 {name=l130 lab=holdb}
C {lab_pin.sym} 20 3310 0 0 {name=l131 lab=q}
C {lab_pin.sym} 20 3280 0 0 {name=l132 lab=vdda}
T {drives decode, logic and wire} -40 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 3280 0 0 {name=MNo L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 3250 0 0 {name=l133 lab=q}
C {lab_pin.sym} 430 3280 0 0 {name=l134 lab=holdb}
C {lab_pin.sym} 470 3310 0 0 {name=l135 lab=vssa}
C {lab_pin.sym} 470 3280 0 0 {name=l136 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 3280 0 0 {name=MPob L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3250 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 880 3280 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 920 3310 0 0 {name=l139 lab=qb}
C {lab_pin.sym} 920 3280 0 0 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3280 0 0 {name=MNob L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 3250 0 0 {name=l141 lab=qb}
C {lab_pin.sym} 1330 3280 0 0 {name=l142 lab=hold}
C {lab_pin.sym} 1370 3310 0 0 {name=l143 lab=vssa}
C {lab_pin.sym} 1370 3280 0 0 {name=l144 lab=vssa}
