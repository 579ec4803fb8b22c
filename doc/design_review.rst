Design review
=============

The plan was read against the specification by reviewers who had no part in it, who worked concrete
cases through it and kept only faults they could show. Each row gives the failing case, its severity,
the fix now in the design or the reason for none, and the test or run that covers it. A later reading
of the plan added the rows S1 and S2, and a reading of the first cut the rows T1 to T3.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ladder of ±Vref/4 between vrefp and vrefn drew 10 uA through the 200 Ω reference pins, so
       Vref fell 0.5% and the code at -0.781 V came out 2.5 LSB off. The trim scales the DAC and the
       thresholds together and cannot remove it.
     - high
     - The threshold ladder runs from vdda with taps at vdda/2 ± vdda/18. The reference pins carry only
       switched charge, at most 0.5 uA DC, and 0.15 LSB of the DC budget is booked for their drop.
     - dc_error at -0.781 and +0.779 V; adc_tt prints the DC current of each reference pin.
   * - R2
     - Slew and bandwidth were booked at typical. At ss, -40 C, resistors high, the bias falls to 0.59 of
       its current, and a full-scale step took 112 ns.
     - high
     - The amplifier is sized for ss: at least 27 V/us a side and 45 MHz.
     - residue_settle at every corner; power at tt.
   * - R3
     - Output headroom was checked at the corner with the least current. At ff, 105 C, 1.62 V the PMOS
       load needed most of its 0.32 V, so the gain at +0.8 V collapsed while three corners stayed green.
     - high
     - A fourth corner, ff_1v62. The second-stage PMOS loads run from their own diode at 0.4 of the
       unit current density, so their saturation voltage stays under 0.2 V there.
     - amp_gain and dc_error at ff_1v62.
   * - R4
     - Compensated for the amplification phase, the hold phase (β 0.9, 2.45 pF) had 40 to 46°.
     - medium
     - The hold phase is the compensation case.
     - amp_pm_hold at every corner.
   * - R5
     - The 2 LSB DC budget held only analog terms. Ten 1.5-bit digits read up to 0.75 LSB from a code
       centre, and 0.075% of gain drift gave 0.7 LSB more.
     - medium
     - Decode fixed as floor(S/2) + 512; the budget books 0.75 LSB for quantization; gain target 76 dB
       at every corner.
     - dc_error; the known-answer tests of the ideal digit arithmetic (0.75 LSB from centre, zero DNL).
   * - R6
     - One voltage injection at the outputs drives C3, C2, the CMFB and the comparators from an ideal
       source, so a 50° loop read 65°. With the switches frozen, the summing nodes and cmc had no DC
       path and the amplifier railed in the operating point.
     - medium
     - Tian's two injections at the amplifier outputs, differential and common mode, in each phase, with
       every load in place. The DC paths are 10 MΩ rather than 1 TΩ, because at 105 C the open
       switches leak about 35 pA and the simulator's gmin alone is 1 TΩ, so the amplifier railed with
       1 TΩ. Their corners lie under 20 kHz, far below every crossover.
     - ota_stb; the known-answer tests of the margin script on a two-pole loop.
   * - R7
     - ΔVout/ΔVin between levels 0.2 V apart is a chord, which read 75.3 dB on a curve that falls to
       69.5 dB at 0.8 V.
     - medium
     - Local gain from ±10 mV steps at nine levels, end levels at exactly ±0.8 V, reltol 1e-6 and vntol 1 nV.
     - amp_gain; the known-answer tests of the gain script on a synthetic 1/A curve.
   * - R8
     - The series-bridge node of the trim touches only capacitor plates, so the operating point is
       singular and ngspice falls back to a transient operating point, leaving latches and the CMFB in
       arbitrary states while figures still print.
     - medium
     - A reset switch to vcm during tracking on every node that touches only capacitor plates. Every
       bench fails on a transient operating point.
     - The log check after every bench, and its test with a log that shows the fallback.
   * - R9
     - At the planned per-run times, CI needed 183 to 267 CPU-minutes.
     - medium
     - Run times are capped per bench and recorded.
     - Bench times in the README.
   * - R10
     - The sub-DAC decode was gated by Φ2 alone. In cycle 1, still tracking, an old D10 = +1 tied C1 to
       vrefp and vin together.
     - low
     - The decode is gated by the amplification phase and the conversion enable en2, and both
       conversion phases stay low while tracking.
     - clkgen_phases, adc_dc and adc_tt.
   * - R11
     - valid pulsed only when dout changed, so with a DC input a reader waiting for it stalled.
     - low
     - valid is high for one cycle after every frame, from the third frame after reset.
     - adc_dc and adc_tt read one valid pulse for each frame.
   * - R12
     - The 4 fF trim unit is under the 2 um minimum of Magic's MIM generator.
     - low
     - Such units are drawn directly in the layout.
     - DRC of mdac_array in Magic and KLayout (``signoff run signoff/mdac.toml``), whose trim units are
       drawn as capm and via3 layers.
   * - S1
     - While tracking, an amplifier with its outputs clamped to vcm has no feedback. A 3 mV input offset
       saturates the first stage and draws up to 0.4 mA from the vcm pin, against the 0.5 uA that the
       pin allows, and the conversion does not start from vcm.
     - high
     - Each amplifier output is tied to its own summing node while tracking (unity-gain reset), with
       the CMFB clocked, so the outputs settle at vcm plus the offset and draw no DC from vcm.
     - ``make amp-offset`` (16 mismatch samples at tt): the vcm pin draws 0.015 to 0.017 uA whatever the
       offset. The same run shows that the offset is not stored by the reset and enters the first residue
       at about twice its size (sigma 5.7 mV), which stays on the pending list.
   * - S2
     - With both conversion phases low in reset, the CMFB refresh capacitors never switch, cmc drifts,
       and the first frame after reset converts with a wrong common mode but is flagged valid.
     - medium
     - The CMFB phases c1 and c2 run in every cycle, in reset and while tracking too, and valid stays
       low for the first frame after reset, whose input is sampled in reset. The second frame samples
       from cycle 11 of the first on, 2.75 us after the first edge.
     - ``make cmc-start`` (tt, vin = 0.2 V): with cmc started at vssa and at vdda, cmc is within 10 mV of
       its level in 0.38 and 0.63 us, and the first valid code is 640 against 640.00 in both. At ss
       (``signoff sim signoff/adc10.toml adc_dc --corner ss --at vin=0.2 --at cmc_start=0,1.62``, with
       two settling frames) cmc comes within 10 mV in 0.40 and 0.63 us, so one frame is enough.
   * - T1
     - The switch between the top plates and the amplifier input closes in the amplification phase, so
       it sits inside the loop. At ss, 1.62 V and -40 C both of its devices have little overdrive at
       vcm, and its resistance with the input pair's gate capacitance makes a pole near the loop's
       unity-gain frequency.
     - medium
     - The switch was measured in the frozen amplification phase with every load in place, and its
       sizes stay (NMOS 4/0.15 um, PMOS 12/0.35 um with three fingers, both sides). Its resistance is
       500 Ω at tt, 1905 Ω at ss, 296 Ω at ff and 660 Ω at ff_1v62, so it stays within the 2 kΩ
       allowed at ss. Its pole lies at 1047, 294, 1712 and 799 MHz, and it costs 2.9, 6.5, 2.5 and
       3.7° of phase at the crossover. In the first run, on the array's schematic, the summing node
       held 264 to 290 fF, of which 227 to 250 fF is the amplifier input. ota_stb keeps the switch in
       the loop.
     - switch_pole and its row switch_pole (at least 3) at every corner, in the whole run of
       signoff/adc10.toml with the array, ota, cmfb and bias extracted (clean-clone ``.ci/run`` of
       revision 53c51da): unity-gain frequency 52.7, 33.8, 74.2 and 51.3 MHz and ratio 19.9, 8.69,
       23.1 and 15.6 at tt, ss, ff and ff_1v62. In the first run the crossover matched the "phi2 dm"
       line of ``signoff sim signoff/adc10.toml ota_stb --corner C`` within 0.1% at every corner.
   * - T2
     - The trim steps were measured by hand at tt only, so a step that turns negative at another corner
       or after extraction would go unseen, and the model needs the steps.
     - low
     - A bench of its own measures C1 against C2 at all 32 codes on both sides. On the first drawn
       array the steps were not monotonic after extraction, because trim wires coupled past the
       bridge and the residue wire coupled to the summing node; the array's channel was reordered
       and shielded (see Design failures, Layout).
     - trim_steps and its row trim_monotonic at every corner, on the extracted array: see the README's
       results for the figures of the whole run.
   * - T3
     - The C3 feedback switch (XMNc3xp and XMPc3xp, and their copies on the n side) closes in the hold
       phase between C3's plate and the summing node, so it sits inside the hold loop, whose crossover
       is about twice that of the amplification phase. It has the sizes of the top-plate switch, and by
       hand its pole lay only about 3.8 times above the hold crossover at ss. amp_pm_hold includes its
       lag but does not show it.
     - medium
     - The switch was measured in the frozen hold phase with every load in place, and its sizes stay.
       Its resistance is 498 Ω at tt, 1898 Ω at ss, 295 Ω at ff and 658 Ω at ff_1v62. In the loop it
       drives the summing node in series with C3 and its plate (212 to 218 fF in the first run), so
       its pole lies at 1346, 362, 2281 and 1049 MHz. The estimate by hand took the summing node alone
       and the schematic amplifier's crossover. At the hold crossover the switch costs 3.9, 10.1, 3.0
       and 4.6°. The switch from C3's other plate to the output has the same sizes and is on in both
       phases, so it is in series in the same path and costs 5.3, 12.8, 4.0 and 6.2° more. Both lags
       are inside the hold margins of ota_stb (amp_pm_hold 68.45° worst, at ff). At ss the ratio
       would fall to 3 only at about 3.5 kΩ.
     - switch_pole_hold and its row hold_switch_pole (at least 3) at every corner, in the same whole
       run: hold crossover 92.4, 64.8, 118.7 and 85.0 MHz and ratio 14.6, 5.58, 19.2 and 12.3 at tt,
       ss, ff and ff_1v62. In the first run the crossover matched the "hold dm" line of ``signoff sim
       signoff/adc10.toml ota_stb --corner C`` within 0.05% at every corner.
   * - L1
     - The comparator strobe rose 0.23 to 0.71 ns after p1d crossed mid-rail, so the comparators
       decided while p1d pulled the residue by about kappa (D Vref - r). In a copy of mdac_settle
       with the real clock generator and sub-ADC at tt the residue was kicked by -0.25 V and the
       upper comparator decided 0 on 0.2547 V against its 0.2 V threshold.
     - high
     - The strobe now comes late in the hold phase. The clock generator's strobe delay (R21, C21)
       is about 50 ns, a pull-up restores its node in every high half, and ld ends the strobe with
       the hold phase. In ``signoff sim signoff/adc10.toml clkgen_phases --corner tt`` the latches
       evaluate 49.5 ns after p1d closes and 71.2 ns before it opens.
     - strobe_after_hold, strobe_after_amplify and strobe_lead in clkgen_phases at every corner, and
       kick_decisions (wrong decisions at most 0) at every corner: residues 30 mV either side of the upper
       comparator's own threshold, after a first digit of each sign, with the real clock
       generator, array, amplifier and sub-ADC, started with the CMFB settled. It counts no wrong
       decision at any corner in ``signoff sim``; the earlier miss at ff_1v62 came from the bench's
       first case, judged while the residue's common mode still stood 133 mV above vcm.
   * - L2
     - The tracking decode took first and the delayed clock ckbd into one NAND. first rose at the
       cycle 1 edge while ckbd still stood high, so ptd and ptdb glitched for 0.9 ns during tracking.
     - medium
     - The tracking NANDs now take firstd, whose delay is longer than that of ckbd. pcv, which
       held C2's bottom plate on the output as the OR of the two delayed conversion phases and so
       dipped in every non-overlap gap (17 times a frame at tt), is now the NOR of the two tracking
       lines and stays closed through every conversion cycle.
     - phase_glitches (clkgen_frame.glitches at most 0) at every corner: every phase line over
       reset, a whole frame and the first edge of the next, with the array and sub-ADC as loads.
   * - L3
     - CI took 45.5 minutes on 8 cores and about 240 CPU-minutes for signoff/adc10.toml alone, and
       every converter run simulated a frame after reset that it threw away.
     - high
     - The lock lists main_typical and power first, so adc_tt starts at once. Reset holds the
       sequencer in tracking with the CMFB clocked, and the first frame after reset is valid. An
       adc_dc run at tt took 365 CPU-seconds in place of 565 on the same loaded machine.
     - CI time and its CPU total in the README, from the clean-clone run; ci_time stays listed
       while either is over its aim.
   * - D1
     - Settling, DNL and DC-error figures read as the macro's own, beyond their conditions.
     - low
     - Notes after the tables, in the curve texts and README rows name the step, the model and the inputs.
     - No run, documents only.
