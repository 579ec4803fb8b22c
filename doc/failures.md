# Design failures

Each entry gives what failed, the cause and the fix. Figures name the bench and corner that showed them.

## Bias

- **No start at ss.** The first start-up branch injected current from vbp into vbn. At ss, -40 C and 1.62 V the core's working point has vbp below vbn, so the injector held both at 0.565 V and the core never started (bias_startup at ss, v(nr) of 1.8 mV). The start-up device now pulls vbp towards vssa, which turns the PMOS mirror on, and it is released once vbn turns on the sense device.
- **Model bin fault.** A 0.42/20 um start-up pull-up fell into a PMOS bin whose parameters are invalid at ss (Pclm negative) and stopped the simulator. It is now 0.42/8 um.
- **Start-up fault no longer reached the simulation.** Once the bias had its layout key in signoff/adc10.toml, bias_startup ran on the extracted bias, so the planted start-up fault, a patch to the schematic alone, left the row met. The fault's patch now makes the same slip in layout/bias.tcl too, as a layout that follows a wrong schematic would, and its build remakes both. With it bias_startup reads 119 us at every corner (`signoff sim signoff/adc10.toml bias_startup` on a patched copy).

## Clock generator

- **Phase glitches from the enables.** An enable that changes at a clock edge, gated with a phase that is still falling from that edge, gave short pulses on p2a, p1a and p1d (seen in the first clkgen check at tt). Every enable now passes three delay cells, so it changes after the phases it gates have fallen.
- **Non-overlap under 2 ns at ff.** Two and then four delay cells in the feedback gave 0.9 ns and 1.7 ns at ff. Seven cells give 2.25 ns at ff and 3.4 ns at most over the four corners (clkgen_phases).
- **Converter runs too slow for sign-off.** Built from the kit's standard cells, the clock generator had 548 transistors, 63% of the converter's analog and clock devices, because the kit netlists every finger and every delay cell separately. One conversion with two settling frames took 11 CPU-minutes (adc_dc at tt, first run timed out at 10 minutes). The generator is now drawn from kit transistors with multi-finger drivers, and each delay is an inverter driving a res_high_po resistor into a MIM capacitor: 252 devices, and 3.8 CPU-minutes for the same run.
- **Delay stage inverted.** The first RC delay stage had three inversions, so the delayed trk was its complement and tracking never started (clkgen_phases at tt found no pta edge). Each stage is now an inverter, the RC and one inverter.
- **Top-plate lead of 0.09 ns at ss.** The hold-phase top-plate path has one gate more than its bottom-plate path. Two delay cells now separate the advanced and delayed phases, for a lead of 0.35 ns or more (clkgen_phases).
- **Strobe inside the hold-phase kick.** The strobe followed p1d by 0.2 to 0.7 ns, so the comparators decided while p1d pulled the residue towards D·Vref (0.25 V at tt in a copy of mdac_settle with the real sub-ADC). A 14 um resistor into a 5 um MIM square gave only a few ns. The delay is now 100 um of res_high_po into an 18 um square, about 50 ns at tt, and a pull-up restores its node in every high half, because otherwise the node starts each low half short of the rail and the delay shrinks from cycle to cycle. ld ends the strobe with the hold phase (clkgen_phases at tt: 49.5 ns after p1d, 71.2 ns before it opens).
- **Tracking decode glitch.** The NANDs that end tracking took first and the delayed clock ckbd. first rose at the cycle 1 edge while ckbd still stood high from the previous low half, so ptd and ptdb fell for 0.9 ns during tracking. They now take firstd, whose RC is longer than that of ckbd (make clkgen-frame at tt: no glitch on ptd).
- **C2's bottom plate opened in every non-overlap gap.** pcv, which holds C2's bottom plate on the output in both conversion phases, was the OR of the delayed amplification phase and the delayed hold phase, so it fell in each gap between them: 17 dips on pcv and on pcvb over a frame at tt (clkgen_frame on the revision before the fix, 34 glitches). The charge on the summing node was kept, because the top plates had opened first, but a switch line must not move between phases. pcv is now the NOR of the two tracking lines (tra, trd), so it closes once after the bottom-plate sampling edge and opens before tracking starts again, and the same bench counts no glitch on any line. The NOR's series PMOS are 4 um, because it now drives the pcvb driver directly.
- **Settling bench lost its step.** mdac_settle forced the output to -0.8 V after sampling and released it at a fixed time, 5 ns before p2a rose. Since pcv became the NOR of the tracking lines, C2's bottom plate is on the output from the end of tracking, so the open-loop amplifier pulled the output back in that gap. At ff and ff_1v62 the residue then moved only 0.418 and 0.469 V and the settling script found no full-scale step (clean-clone runs of 42484d8 and 944dee4), and at tt the output had already gone from -0.756 V to +0.20 V before p2a rose, so the 35.85 ns recorded there came from a step of about 0.6 V. The force is now released by p2a itself, through a small gate of kit devices that lags it by a fraction of a ns, and its switches are three times wider. The output then holds -0.728 to -0.793 V until p2a rises, and the bench reads 24.67 (tt), 64.99 (ss), 24.96 (ff) and 31.15 ns (ff_1v62) (`signoff sim signoff/adc10.toml mdac_settle`). The settling script now interpolates the start and the last exit from the band between time points.
- **Settling figure depends on the time step (open).** The residue overshoots its final value by about 1 mV against the 0.78 mV band, and with other step settings that overshoot came out between 0.61 and 2.74 mV, so the figure moved between the first entry into the band (about 20 ns) and the exit after the overshoot (25 to 27 ns at tt, ff). reltol 1e-4 gave 26.75 ns at tt against 24.67 ns, so the bench's 0.2 ns steps read to about ±3 ns. A 5 ns step limit (121 CPU-seconds in place of 330) is therefore not used. The twelve warm-up cycles cannot be cut either, because the output common mode is still 1.25 V after four of them at ff (0.914 V after twelve).
- **Glitch bench too slow for CI.** clkgen_frame with a 0.1 ns step limit took 8 CPU-minutes a corner. With 0.5 ns it takes about 3, and on the revision before the pcv fix it counts the same 17 dips on pcv and on pcvb as the finer run did, so the coarser step still resolves them.
- **Phase benches over their CPU budget (open).** clkgen_phases takes its 0.02 ns output step as its step limit, about 320 CPU-seconds a corner. With a 1 ns limit it took 41 s, but the least gap moved from 2.619 to 2.579 ns at tt and the largest from 4.022 to 3.735 ns at ss, and with trtol=1 added (64 to 68 s) the figures still moved by up to 0.06 ns, where the least gap at ff (2.097 ns) stands 0.1 ns from its 2 ns limit. clkgen_frame with a 2 ns limit still counted no glitch at tt and ss, but moved phase edges by up to 0.64 ns against races of about 1 ns. Neither is used.

## Amplifier and common-mode feedback

- **Common-mode latch in the operating point.** With most of the fold current fixed, the outputs sat at 0 V with the input pair cut off and the CM loop could not pull the stage back. Most of the fold current now comes from the CM-controlled source, and the fixed part stays below the sink current.
- **Tail node 0.20 to 0.28 V at ss.** Body effect of the lvt input pair. The pair's body is tied to the tail (deep n-well) and the pair is 60/0.5 um.
- **1 TΩ DC paths railed the amplifier at 105 C in ota_stb.** The open switches leak tens of pA at 105 C, and gmin alone is 1 TΩ. The DC paths are 10 MΩ, with their corners under 20 kHz.
- **Output common mode 22 to 36 mV above vcm with the CMFB clocked.** The CM mirror ratio needed cmc above vbn. The CM-controlled fold source was widened from 16 to 19 um.
- **ota_dc took 84 s of CPU as one DC sweep,** because every point fell into gmin stepping. It runs 27 single-point sweeps in 13 s.
- **Output common mode at the supply after the operating point.** cmc touches only capacitors and gates, so the operating point leaves it arbitrary; with the outputs tied to their summing nodes while tracking, the amplifier then sat with its outputs and inputs at vdda. The switched-capacitor loop pulls it back within 3 to 5 us (the first mdac_settle runs at tt showed a residue of 0.33 V in place of 0.8 V). Benches that start from an operating point now run at least 2 us of clocked tracking first, and the converter keeps valid low after reset: for two frames at first, and for one since the CMFB phases run in reset too (Design review, row S2), which brings cmc within 10 mV in 0.63 us from either rail at tt and ss.

## Sub-ADC

- **Kickback on the comparator inputs.** The first comparator tripped above 390 mV, because the signal nets lost about 27% of their differential at the decision through a 1 kΩ source and a small select gate. The select gates are four times wider and the input devices smaller.
- **Latch state loading the decision.** The trip moved a few mV with the SR latch's held state. Inverters now isolate the SR latch.
- **Threshold of the StrongARM moves with the supply's common mode.** The signal pair sits at 0.9 V and the threshold pair at vdda/2 (0.81 V or 0.99 V), and with the tail limiting the current the two pairs have different transconductance. Trips came out at ±55 mV at ss and ±371 mV at ff, against ±200 mV. A triode-input dynamic latch, whose input conductance is linear in the gate voltage, gave 0.75 to 23.75 mV over the corners (comp_offset) and stood in for a while. The StrongARM now has a tail device for each of its four inputs. Each tail works as a resistor that holds back its own input device, so the signal and threshold pairs keep nearly equal gain across the ±90 mV common-mode difference: 2.75 to 16.25 mV nominal over the corners, 16.25 mV worst of 16 mismatch samples at tt (comp_offset).
- **Shared tails and tail size.** One tail per pair reproduced the failure (30 to 88 mV). Tails of 0.5/1 um matched poorly (61 to 78 mV worst of 16 samples), and tails of 2/4 um corrected too little (35 to 37 mV at ss and ff_1v62). The tails are 1/2 um.
- **Strobe edge.** The trips moved about 6 mV with the strobe's edge rate. The comparator buffers its strobe inside the cell.
- **Simulator time step.** With the default trtol the latch resolved the wrong way at up to 100 mV of overdrive. comp_offset sets trtol=1.
- **Decision held by the last input.** kick_decisions at ff, 1.62 V, 105 C decided 0 on a residue 30 mV above the upper comparator's own threshold (224.4 mV against 194.2 mV) after a first digit of +1, while the same residue after a first digit of -1 gave +1. We first took the cause to be the input devices' source nodes, which float while the tails are off, and gave each a bleeder to vssa. At 0.42/20 um the miss went, but every bench that holds the comparator lost its operating point at ss, -40 C (the clean-clone run of 42484d8), and at 0.42/8 um the miss was back. The comparator's nodes 1 ns before the strobe then showed no memory of the previous decision: the reset was complete and the ladder taps had recovered. The residue's common mode differed instead, 1.032 V in the failing case against 0.924 V in the passing one, because the bench ran only 750 ns of tracking from an operating point that leaves the outputs near vdda, and the CMFB was still pulling them down. The trip rises with the signal common mode (194.25 mV at 0.90 V and 245.25 mV at 1.033 V at ff_1v62, from the static threshold deck), so deciding 0 there was right, and with the cases reordered the miss followed the first case and not the digit. The bench now starts the outputs at vcm and cmc at vbn, read from a first operating point, fails when cmc does not start there or when the common mode spreads over 10 mV across the cases, and counts no wrong decision at tt, ss, ff and ff_1v62 (`signoff sim signoff/adc10.toml kick_decisions`, common mode 902.6 to 918.5 mV). The 0.42/8 um bleeders stay, because without them the upper and lower thresholds split by 2.5 to 3 mV (+195.75 and -192.75 mV at ff_1v62).

## Settling bench

- **Settling time read as the whole window.** The residue starts to move as p2a's gate falls, before the phase line crosses mid-rail, so the last samples of the window left the 0.78 mV band. The settling script now ends the window 1 ns before the phase line falls.
- **Core settling bench released its force early.** The core settling bench of signoff/mdac.toml and signoff/core.toml drove its ideal phases with the pcv timing from before pcv became the NOR of the tracking lines, and released its force on the output at a fixed time, 5 ns before p2a rose. In that gap the open-loop amplifier pulled the output from -0.80 V to -0.22 to -0.32 V, so the residue stepped by 1.0 to 1.1 V in place of 1.6 V, and the 72.40 ns (signoff/mdac.toml) and 71.11 ns (signoff/core.toml) at ss came from that smaller step (clean-clone run of 076242e). The phases are now read again from a copy of mdac_settle at tt with the phase lines saved, in which pcv closes once after sampling and ptd no longer dips, and the force is released by p2a through the same gate of kit devices as in mdac_settle. The output then holds -0.73 to -0.79 V until p2a rises and steps by 1.51 to 1.57 V. The bench reads 26.04 (tt), 64.86 (ss), 24.85 (ff) and 31.25 ns (ff_1v62) on signoff/mdac.toml, and 30.29, 64.27, 25.42 and 32.05 ns on signoff/core.toml (`signoff sim` of mdac_settle at each corner). The placed core overshoots by 6.8 mV at tt against 1.7 mV with the leaves extracted one by one, so it leaves the band later there.

## Switch pole bench

- **Device parameters of the amplifier not found.** The first switch_pole read the input pair's gate capacitance from the operating point as `@m.xamp.xmninn...[cgg]`, and ngspice stopped at ss because the rows simulate the extracted ota, whose devices are renumbered. The bench now reads the amplifier input from the current of a 0 V source in each input lead, and reads nothing from device names.
- **Resistance from the device conductance read low.** The gds of the two devices at the operating point gave 1854 Ω at ss, against 1926 Ω from the AC run, because gds leaves out the diffusion resistance that the model puts outside the channel (rsh times nrs and nrd). The bench takes the resistance from the shift in the switch's time constant when 100 fF is added to each summing node, which also works on an extracted array.
- **Vectors of an earlier ac run not found.** `ac1.voltage_return` named no plot, because the first ac run after the two operating points is named ac2. The bench keeps the name of each plot from `$curplot`.
- **Summing-node capacitance read at the pole.** The 45° point of the top plate to summing node transfer lay at 385 MHz at ss, which with 1854 Ω means 223 fF, less than the 227 fF of the amplifier input alone. The Miller part of the input pair fades with frequency, so the capacitance is now read at the loop's crossover, which gives 264 fF and 313 MHz (switch_pole at ss).
- **Run folder rerun by hand.** ngspice started by hand on the run.sp of a `signoff sim` folder does not get the start-up settings that signoff gives it (its log shows no compatibility mode in place of hs a), so switch_pole_hold at tt read a ratio of 14.02 against 13.73. Figures are taken from `signoff sim` runs only.

## Gain bench

The clocked variant of ota_dc is benches/ota_dc_clocked.sp, run one corner at a time by `make ota-dc-clocked CORNER=...`. Its figures below come from that target unless a line says otherwise.

- **Output steps too slow to read.** With the DC network of 0.9 MΩ kit resistors, each output step settles with a time constant of about 1 us. The input reads vout/A plus dvout/dt over the unity-gain frequency, so a point needed about 8 us to come within 1 nV, and a first 24 us trial of three points, with the time step capped at 1 ns, took 117 s of CPU at tt. The clocked bench drives 5 kΩ feedback resistors from ideal copies of the outputs. The amplifier then carries no resistive load, and a step settles within one clock cycle.
- **Readings taken inside the phase ripple.** Readings interpolated between time points 50 ns before the end of c1, while the input was still moving after the c1 edge, scattered the local gains by 0.1 to 0.5 dB from level to level, and only reltol=1e-6 looked steady. Each point is now read 1 ns before the falling clock edge, at a corner of the level source so that a time point falls on it. At tt, reltol from 1e-3 to 1e-6 then agrees within 0.01 dB, and the bench sets reltol=1e-4 and vntol=1e-9. A time step of up to 50 ns in place of 5 ns moved the reading by 0.08 dB, because the ripple inside a phase is then integrated coarsely.
- **Seven digits from meas.** meas returns seven significant digits, which is coarse for a 0.8 V output. The readings are taken from the vectors.
- **Common mode still settling at the first levels.** The DC equivalent leaves the output common mode below the clocked one, because the CMFB switches inject charge (0.9046 V against 0.9103 V at tt, by hand from the waveforms). The first levels read after the operating point then moved by up to 0.04 dB. The run now starts its first point at 1.41 us and takes the levels from the centre outwards. A 1 V step back to the negative side slewed and upset the common mode for longer than a cycle (-0.2 V read 0.13 dB below +0.2 V), so that return is ramped over two cycles.
- **Clocked reading not settled at ss (open).** At tt, ff and ff_1v62 the clocked bench reads 104.46, 99.74 and 90.43 dB, which is 0.27 dB, 0.20 dB and 0.18 dB above the old DC bench (104.10, 99.42 and 90.28 dB, `signoff sim signoff/adc10.toml ota_dc --corner ...`) for the removed 0.9 MΩ load. A DC sweep of the new network with the CMFB frozen (by hand) reads 104.37, 99.62 and 90.46 dB, so the clocked CMFB itself moves the figure by 0.12 dB or less there. At ss the clocked bench reads 104.51 dB least, at the centre, and 106.83 and 106.94 dB at -0.8 and +0.8 V, where the DC bench reads 102.63 dB and the unloaded DC sweep 102.97 dB. At ±0.8 V the CMFB switches kick the output common mode at the c2 to c1 edge, so that it spans 0.9063 to 0.9215 V within c1 (1.5 mV at the centre), and it is still moving when c1 ends. The input follows it, and the ends read 107.31 and 107.81 dB (at -0.8 V) when taken 5 and 10 ns before the edge (by hand from the saved waveforms). Six more cycles at every level, and a feedback network that carries only the differential output, moved the ends by about 1 dB, but not towards the DC value. At ss the clocked figure is a transient of the common-mode loop rather than a DC gain, so ota_dc keeps the DC equivalent of the CMFB.

- **Local gain 8 dB high at ±0.6 V at ff (ota_dc).** The summing nodes sat at 0.9 V, where reltol 1e-6 resolves a node only to 0.9 µV, while a 10 mV output step moves the input by about 90 nV, so the reading depended on where Newton stopped (108.72 dB against 100.3 dB either side). A fine sweep showed a false 386 nV input step near -0.622 V, and vin at reltol 1e-6 and 1e-7 differed by 272 nV. The bench now refers every source to vssa, which sits at -0.9 V against the simulator's ground, so the summing nodes solve near 0 V and reltol 1e-6 and 1e-7 agree within 1 pV. ff now reads 99.42 to 101.15 dB across the nine levels and the least gain is unchanged at every corner (`signoff sim signoff/adc10.toml ota_dc --corner C`). The reference costs true gmin stepping at tt, ss and ff_1v62, 128 to 157 CPU-seconds a run.

## Model

- **Gain sweep too slow.** A DC sweep of the ota_dc loop fell back to gmin stepping at every point, about 5 s a point, so 41 points took 236 s. The model reads the amplifier's input at three output levels (-0.82, 0 and +0.82 V) at reltol 1e-4 and fits a quadratic, with the CMFB's offset given by a behavioural source in place of a first operating point.
- **Sampled noise read 395 uV instead of about 60 uV.** The noise was read from the top plate to the input pin, so the pin's wideband noise was integrated. It is now read across the capacitors, top plate against the C1 and C2 bottom plates.
- **Header rewrite for the trim at tt.** The pattern for the resistor and capacitor corner file also matched its `__lin` companion. The pattern is tighter, and each one must match exactly once.
- **Trim slips that the trim absorbs.** A trim bit wired to the wrong number of units, or C2's copy wired at another code, moves C1/C2 by at most 0.8%, and the model's trim brings the peak DNL back within about 0.16 LSB, so neither can fail a DNL row. The planted array fault is a slip of the common-centroid pattern instead (B A B B for B A A B), which puts one C1 unit on C2 on each side.

## Converter runs

- **Converter runs over their CPU budget (open).** An adc_dc conversion took 430 CPU-seconds at tt under load (0.509 V, gear at reltol 1e-3 and a 1 ns step limit): 16810 time points, 4144 of them rejected, and 59090 Newton iterations, of which device loading took 60% and factoring 23%. The step limit was not the cause (2 ns: 409 s, 5 ns: 408 s), and trtol=7 gave exactly the same time points, because ngspice holds trtol at 1 while XSPICE devices are present. Trapezoidal steps took 352 s and reltol=2e-3 with gear 380 s, each with the same code and digits there, and both together 280 s. With a 5 ns step limit added as well (242 s) the same input kept its code but changed its second and third digits, because its first residue lies 18 mV from a threshold. Trapezoidal steps at reltol=2e-3 then gave the same codes and digits as the clean-clone run of 944dee4 at all eight inputs at tt and ff_1v62, but at ss the last digit changed at -0.2, 0.2 and 0.779 V and with it the code (384, 640 and 1011 in place of 383, 641 and 1010; `signoff sim signoff/adc10.toml adc_dc --corner ss`). Those inputs leave their last residue within a few mV of a threshold, so any change of integration moves them, and the settings are not used: the converter decks keep gear at reltol 1e-3.
- **Trim search taken to misread the codes.** make trim on the unguarded array picked code 28 from a carry step of +0.64 LSB (radix 1.9938 at code 16). Its code was not used, because the converter's codes also jumped by about 0.9 LSB between neighbouring inputs, not all of them at first-digit carries (0.188 to 0.190, 0.215 to 0.217 and -0.217 to -0.219 V), and code 17 from trim_steps stood in. The residue trace later put the radix at 1.9939 at code 17, so the search had read the radix right: the hold error from C1's bottom-plate coupling into the summing node lowered the radix, and the jumps were the code steps that this error makes at lower-digit carries. With the guard in place make trim read +0.45 LSB (radix 1.9955 at code 16) and picked 25, which trim/production_code now holds, and the residue trace puts the radix at code 25 at 1.9998 (tt) and 2.0015 (ss).
- **Where the converter's time steps go (open).** A profile of one adc_dc run at tt (0.2 V: 12435 accepted and 4023 rejected points, 57619 Newton iterations) put 61% of the accepted points, 88% of the rejections and 72% of the CPU in the 20 ns around the two clock edges, where the clock generator's gates switch in about six bursts an edge, with steps of 16 to 17 ps. Every rejection was a truncation rejection. The clock generator run alone with its inputs replayed took 12524 accepted and 4221 rejected points, so it sets the number of points, while the analog blocks with the array's 1212 wiring capacitors make about 77% of the cost of each point. `.option chgtol=1e-13` cut the iterations by about 40% (34776) and kept the code and all ten digits at tt (0.2, -0.023 V) and ss (0.2, -0.2, 0.779 V), but it moved the tenth residue at ss, 0.779 V by 5 mV (-184.32 against -189.37 mV), the strobe edge by up to 0.74 ns and the reference currents by up to 2.4%, and chgtol=1e-12 changed a digit. A tighter chgtol of 1e-15 moved the same residue 5 mV the other way (-194.51 mV), so inputs within about 0.01 LSB of a transition depend on the step control whatever the setting. chgtol is not changed. ngspice 45 lowers trtol to 1 with XSPICE devices present only while `xtrtol` is unset, so the deck's own `.option trtol=1` is what holds it, and the kit-cell flip-flops need it (Logic). All of these are hand runs of the convert.sp of `signoff sim signoff/adc10.toml adc_dc` folders.

## Logic

- **Transistor view of the logic double-counted at ff.** With the 2 ns clock edges at ff, 105 C and 1.98 V, the counter's first bit toggled at 250, 500 and 626 ns (make logic-check at ff, KLU and 2 ns steps). A clock buffer put in by synthesis (clkbufmap) hid it at ff, but at tt the flip-flops on the falling edge then took their clock late, so the buffer went out again. The cause was the simulator and not the cells: with 0.5 ns steps and the default solver the same bench reads codes 0, 1023, 511 and 592 in both views at ff, with valid within 1 ns of the RTL's (make logic-check CORNER=ff). The bench now runs that way.
- **d_cosim image not found.** ngspice lowers the case of sim_args, so a project path with capitals cannot name the Icarus image. The conversion bench links the image into its run folder and names it there.
- **Unknown edges at the input bridge.** A band between the bridge's two thresholds gives x, and Verilog counts 0 to x to 1 as two clock edges. Both thresholds are at 0.8 V.
- **Whole macro with the kit-cell logic read wrong codes.** adc_tt at tt gave 32, 63 and 799 for inputs whose ideal codes are 128.0, 544.0 and 928.0, while the RTL under d_cosim in the same macro met dc_error. With the bench's nodes saved, the counter's first bit rose at 251.00 ns while the clock was still at 0.89 V, and the second bit then took the new value in the same edge, so the count went 0, 1, 3 and valid came six cycles early. ngspice had crossed the clock edge in 0.3 ns steps with its default trtol of 7, and the flip-flops' latches converged to the wrong state. The d_cosim runs never showed it because ngspice sets trtol to 1 by itself when XSPICE devices are present. The conversion bench now sets trtol=1 for both logic views, and `signoff sim signoff/adc10.toml adc_tt --corner tt` reads 128, 544 and 927 (within 1 LSB), at about 33 CPU-minutes a run against 21 before. A clock buffer in front of the logic, tried first with trtol at 7, made it worse (flip-flops toggled on falling edges).

## Layout

- **N-well spacing (nwell.2a, and hvi.5 in Magic).** Each PMOS device cell has its own n-well, and the gaps between adjacent wells were 0.3 to 1 um, which is less than the 1.27 um rule. We fixed this by drawing one n-well over every PMOS. It ends 4.7 um above the deep n-well, which needs 4.5 um.
- **Metal 1 notch at the MPlb diode tie (met1.2).** The strap from the drain to the gate contact was 0.23 um tall, while the via 1 landing beside it was 0.26 um tall. The 0.015 um step left a 0.12 um notch. We fixed it by making the strap as tall as the landing.
- **Top-plate risers too close to the MIM bottom plates.** The metal3 risers that carry outp, outn, rap and ran up to the capacitors first ended 0.55 um below the bottom plates, with their via3 and metal4 lead there. Magic reported capm.11 (unrelated metal3 within 1.34 um of capm) and KLayout reported capm.2b_a (metal3 within 1.2 um of a bottom plate), four places each. Each riser now ends 1.25 um below its bottom plate and continues on metal4 into the top plate, and both decks find nothing.
- **Generator call form.** `magic::gencell` takes the device parameters as separate key and value words, and stops with "wrong # args" when they are given as one list. The script calls `magic::gencell_makecell`, which returns the generated cell's name, and places every instance with `getcell` at the gate or capacitor centre, so both halves can be mirrored by coordinates alone.
- **Metal1 area at the gate contacts (met1.6 in Magic, m1.6 in KLayout).** The kit cells carry a metal1 pad of 0.29 × 0.23 um on every gate contact, which is under the 0.083 um² minimum when no wire lands on it. Only one gate contact of each device is wired, so 672 (Magic) and 224 (KLayout) places failed. We lengthened every pad outwards to 0.29 × 0.31 um, which keeps 0.16 um from the source/drain metal.
- **Port labels on vias.** Labels placed at the first connection of a track were moved by Magic from metal2 to via2. Every track now runs 1 um past its last connection, and its label sits there on plain metal2.
- **Extracted array moved the interstage gain.** With the array's layout key in signoff/adc10.toml, `signoff sim signoff/adc10.toml adc_dc --corner tt` read codes 14, 519 and 1009 for -0.781, 0.012 and 0.779 V (1.84, 0.68 and 1.56 LSB) at trim code 16, against 0.76 LSB worst on the schematic. Two causes were found in the extracted netlist: trim wires coupled past the bridge, so C1 sat 0.41 to 0.47% under C2 at code 16 and the trim was not monotonic, and the residue wire coupled 4.9 fF straight into the summing node, outside C2, which takes the input's gain 0.24% low whatever the trim (each has its own entry in this section). With both mended and trim code 17 the same run reads 12 and 1010 at the two end inputs, as the schematic does. mdac_settle on the extracted core also held the output at -0.776 V in place of -0.803 V before the step in that first run, which was not traced.
- **Trim-step bench on the extracted array.** The operating point of trim_steps failed over to a transient one with the extracted array, with dynamic and true gmin stepping and source stepping all failing. Its ideal virtual grounds had a gain of 1e8, and the wiring capacitors of the extracted netlist reorder the sparse solver's pivots, so the nearly singular matrix failed to factor. A gain of 1e6 (2.3 ppm of each charge left on the summing node) converges directly, and gives the schematic's figures unchanged.
- **Bias n-well notches (nwell.2a, and hvi.5 in Magic).** The common n-well of the bias PMOS row was first drawn to the 7.84 um height of a 6/1 um device cell with gate contacts on one side only. With contacts on both sides the cell's own well is 8.19 um tall, so the device wells stood 0.175 um out of the common one at both ends, and the 0.4 um gaps between neighbours gave four notches in KLayout and Magic (`signoff run signoff/mdac.toml --only drc,lvs,pex`). The common n-well now spans 8.7 to 16.94 um and covers every device well.
- **Trim not monotonic after extraction.** On the extracted array, trim_steps at tt read bit 0 as 0.093% (p) and 0.117% (n), bit 1 as barely more than bit 0, and bit 2 as less than bits 0 and 1 together, so the step from code 3 to 4 was -0.026% and -0.016%. The handover to bit 3 jumped 0.17%, and C1 sat 0.41% and 0.47% below C2 at code 16. The extracted netlist showed the causes. The bit 0 track ran beside the copy's bridge track (5.2 fF, which reaches the top plate through the copy's bridge capacitor), every trim vertical crossed the summing node's track (about 0.2 fF a bit), and the bridge track carried 26 fF of wiring, which shrank the bridged bits by a third. The n half's columns also put x and the bridge on adjacent verticals (2.4 fF). The channel was reordered with the floating nets low and vcm shields between them and the driven nets, x runs on metal1 under the trim switches, a partial screen lets the bridge track face the top plate for a set length to make up for its wiring, and the n half's verticals were mirrored. trim_steps now reads 0.024 to 0.070% a step over the four corners (doc/layout.md has the table).
- **Columns moved with the track order.** The array's placement used to move a switch column outwards wherever its vertical met a riser's landing, so the new track order moved the out, vin and x ports and six phase ports by up to 2.8 um, which layout/mdac.tcl does not follow. The columns now stand at their former distances from the axis, and the script stops with an error when a vertical meets a landing. The C1 riser moved onto the vertical of its own input switch to clear the trim columns.
- **Mirrored verticals moved the n ports.** With net a on the outer vertical, the n half's x, out and vin tracks reach up to 2.2 um further in, and the port labels, placed at each track's inner end, followed them. The labels are now placed at their former points, which still lie on the tracks.
- **Bridge over-compensated without the screen.** With the bridge track facing the top plate over its whole length, the charge model of the extracted netlist gave 0.061% a bridged step and -0.059% from code 15 to 16. The screen stops 50 um from the axis, which gives about 0.049%.
- **Output coupled straight into the summing node.** On the extracted array the out track and the x track ran on adjacent metal2 slots for 28 um, and the reset switch between them put the out and x verticals 0.96 um apart for 29 um, which gave 4.88 fF from out to x on each side (`signoff extract signoff/adc10.toml mdac_array`). That capacitance bypasses C2, so the trim set C1 against C2 plus it, and the input gain came out about 0.24% low (adc_dc at tt). Beside the out track x now runs on metal1 under a vcm shield, with a vcm line on metal1 between it and the out track. In the reset switch's column x lands above the out track and drops on metal1, a vcm shield on metal3 runs between the two verticals, and each device carries metal1 only on the half of a contact that its bus leaves from. This gives 0.60 fF a side, and most of the rest lies in the switch's own contacts. A metal2 shield alone took off only 0.4 fF, because Magic's fringe from a metal1 edge to a metal2 track is not blocked by metal2 between them. A metal1 line between them is.
- **C1's bottom-plate track beside the summing node.** The converter's codes ran up to 1.24 LSB from the ideal (dc_error at ff, 0.509 V) where the model, with the same capacitor ratio, gain and thresholds, read the ideal code. A residue trace (`make residue-trace`, the converter with its residue read at the end of every amplification and every hold) showed the held residue off its amplified value by 0.2% of the step that C1's bottom plate takes when p1d puts it back on the output: a fit over the cycles gave a hold gain of 0.9982 and 1.72 mV a digit at tt, 0.9979 and 1.68 mV at ss, and 0.9976 and 2.13 mV at ff_1v62. A 500 ns clock gave the same residues within 10 uV, so it was not settling. The extracted array put 2.19 fF from bot1 to x on each side (slot 12 beside slot 13 for 57 um), against C3 of 1 pF, and in the hold phase x is the hold loop's summing node. The schematic array, with no wiring, read a hold gain of 1.0006 and -0.25 mV a digit. A vcm guard slot on metal2 now runs between the bot1/c3b slot and x for x's whole length, and the tracks above it sit 0.6 um higher (layout/mdac.tcl follows). bot1 to x is 0.42 fF, and the same trace at tt reads a hold gain of 0.9999 and 0.34 mV a digit, so the whole cycle's radix at code 17 rose from 1.9939 to 1.9957 (`make residue-trace CORNER=tt` on four inputs, before and after). trim_steps at tt then puts C1 nearest C2 at code 21 in place of 17, because the 1.8 fF that left x had counted as part of C1.
- **Dummy ring ties in the way of x.** The dummy ring was tied to the substrate strip by metal1 at ±52.2 um, across the path that x now takes on metal1. The ring is tied on the axis instead.
- **Shield ordering shorted vcm to x.** The first metal2 shield over x was drawn as pairs of ends taken in the wrong order, so it ran across the gap left for x's via and LVS reported vcm shorted to xp and xn. The shield is now unbroken, because x reaches its metal1 run from above the out track.
- **Via coverage lost its sign.** The reset switch's devices are made with `viadrn -40 viasrc +40` (metal1 on the top or the bottom 40% of a contact). Written through `expr`, "+40" became 40, which centres the metal1, and the PMOS x contact was left open in LVS. The values are now written as a literal list.
- **Notches at the new joins (met1.2, m1.2, met2.2, m2.2).** The step of x at the end of its metal1 run was 0.3 um wide under a 0.32 um via1 pad, and the vcm riser between bit 0 and the bridge link was joined to the neighbouring vcm vertical on metal3 only, which left 0.09 um gaps between the two metal2 via pads. The step is 0.32 um wide and the join is drawn on metal2 and metal3 (`signoff run signoff/mdac.toml --only drc,lvs` clean).
- **Bit 0 via moved too far.** Bit 0's via moved 0.5 um in on its tab made its riser land 0.66 um from the vertical of the n half's c3a/vcm column, and the script stopped with "columns meet riser landings: n c3a vcm". The via moves 0.35 um.
- **Bit 0 still heavy (open).** With the vcm riser and the moved via, bit 0 couples 0.48 fF to the bridge node in place of 0.78 fF, yet trim_steps at tt still reads every odd step at 0.063% (0.061% before), against 0.051% for the bridged section as a whole. The same change put x on metal1 beside the ends of the trim tracks, and bit 0's coupling straight to x grew from 0.082 fF to 0.135 fF. A direct 0.05 fF is worth about 0.005%, as much as the 0.3 fF taken off at the bridge node, which the bridge divides by about eight. The trim stays monotonic (smallest step 0.037% at tt).
