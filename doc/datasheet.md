# adc10 datasheet

adc10 is a 10-bit, 250 kS/s fully differential cyclic ADC hard macro in SkyWater sky130 for the telemetry path of a power-management chip. It converts rail voltages, load-current sense outputs and a temperature channel that arrive differential from the chip's input multiplexer. Full scale is ±0.8 V differential around a 0.9 V common mode, so one LSB is 1.5625 mV. The macro runs from a 1.62 to 1.98 V supply over -40 to 105 C, and a 4 MHz clock gives sixteen cycles a conversion.

One MDAC with one two-stage amplifier resolves a 1.5-bit digit in every clock cycle. The input is bottom-plate sampled onto equal sampling and feedback capacitors (C1, C2). A holding capacitor C3 keeps the residue while C1 and C2 take it back, and C3 is reset in every input-sample phase, so no charge carries into the next conversion. A 1.5-bit sub-ADC of two StrongARM comparators at ±Vref/4 picks the digit, and redundant-digit correction in the logic turns the ten digits into the output code. A 5-bit trim on C1 sets the interstage gain.

## Block diagram

```
 vinp/vinn ─►┌──────────── mdac ─────────────┐
             │ mdac_array ◄─► ota ◄─► cmfb    ├─► residue (outp/outn)
 vrefp/vcm/  │ C1 C2 C3, trim, switches       │        │
 vrefn ─────►└──────────────▲─────────────────┘        ▼
                            │ switch phases     subadc: subadc_front (ladder, input select) + 2 × comp
 clk ─► adc10_logic ─► clkgen (non-overlap, drivers, sub-DAC decode) ◄── dp, dn ───┘
        │  ▲ digits                                                     │
        │  └────────────────────────────────────────────────────────────┘
        └─► dout[9:0], valid           bias ─► cascode bias lines to ota, cmfb
```

| Block | Contents | View in the tables |
|---|---|---|
| bias | beta multiplier with a poly resistor and a start-up branch, cascode bias lines | drawn, extracted |
| ota | folded-cascode first stage with an lvt NMOS input pair, common-source second stage, Miller compensation with nulling resistors | drawn, extracted |
| cmfb | switched-capacitor common-mode feedback | drawn, extracted |
| mdac_array | C1, C2, C3 (cap_mim_m3_1, 1.0 pF a side each), trim array with series bridge, MDAC switches | drawn, extracted |
| subadc_front, comp | resistor ladder for the thresholds at vdda/2 ± vdda/18, input select, two StrongARM comparators | schematic |
| clkgen | non-overlapping phases, switch drivers, sub-DAC decode, comparator strobe | schematic |
| adc10_logic | sequencer, digit correction, output register (SystemVerilog) | RTL, or its kit-cell netlist as transistors |

The comparator thresholds come from the supply, not from the reference. They move by ±20 mV over the supply range, well inside the ±200 mV that the redundancy absorbs, and the reference pins carry only switched-capacitor charge.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vddd, vssd | supply | clock generator and logic supply, 1.62 to 1.98 V |
| vinp, vinn | input | 0.9 V ± 0.4 V each, ±0.8 V differential full scale |
| vrefp, vrefn, vcm | input | 1.3 V, 0.5 V and 0.9 V from an outside reference, at most 0.5 uA DC each |
| clk | input | 4 MHz, 50% duty |
| rst_n | input | asynchronous, active low |
| trim[4:0] (trim4 to trim0) | input | static, binary, code 16 is mid-range |
| dout[9:0] | output | offset binary, updated once a frame |
| valid | output | high for one clk cycle after every frame, whether the code changed or not |

The logic forms S = Σ D_k·2^(10−k) over the ten digits and gives dout = floor(S/2) + 512, clipped to 0 to 1023. An ideal converter then has its code edges 0.25 LSB below k·1.5625 mV and reads at most 0.75 LSB from a code's centre. Every error figure below is read against the code's centre, vin / 1.5625 mV + 512.

## Timing

A frame has 16 clk cycles of 250 ns (4 us). The logic counts cycles from 0, and the rising edge after rst_n is released starts cycle 1. In the conversion cycles the amplification phase (Φ2) takes the clock-high half and the hold phase (Φ1i) the clock-low half. Non-overlap gaps are 2 to 5 ns.

```
cycle     0 (reset)       |   1   |   2   |   3   |  ...  |  10   |  11   |  12   |  13   |  ...  |  15   |   0   |   1
clk       ‾‾__‾‾__‾‾__‾‾__‾‾‾‾____‾‾‾‾____‾‾‾‾____ ...    ‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____ ...    ‾‾‾‾____‾‾‾‾____‾‾‾‾____
rst_n     __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
tracking  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
sample                        ^                                                                                       ^
phase                             Φ2  Φ1i Φ2  Φ1i   ...   Φ2  Φ1i
decisions                      D1      D2      D3   ...       D10
dout      ==== 0 =========================================================X new code======================================
valid     ________________________________________________________________/‾‾‾‾‾‾‾\_______________________________________
```

- **Sampling instant.** The falling clk edge in cycle 1 ends tracking, and the sampling switches open there. The comparators see vin through the input select and evaluate just after the switches open, which gives D1.
- **Decisions.** In cycles 2 to 10 the comparators evaluate late in Φ1i on the held residue, once the hold loop has recovered from C1 and C2 closing onto the output, and give D2 to D10.
- **Output.** The logic has all ten digits in cycle 11. dout and valid change on the rising edge that starts cycle 12, 2.625 us (10.5 cycles) after the sampling instant, and valid falls one cycle later. dout holds its code until the next frame.
- **Tracking.** The MDAC tracks from the falling edge in cycle 11 to the sampling instant of the next frame, and the amplifier outputs are held at vcm meanwhile.
- **Reset.** rst_n is asynchronous and holds the sequencer in tracking while the clock generator keeps clocking the CMFB. At power-up rst_n must be held low for at least 1 us with clk running, so that the common-mode loop settles. The first frame after reset is then valid. With the CMFB node started at either rail, make cmc-start read code 640 for 0.2 V on that first frame at tt (reset held 1.18 us). The same runs at ss and ff_1v62 (`signoff sim signoff/adc10.toml adc_dc --at vin=0.2 --at cmc_start=0,1.62`) brought cmc within 10 mV of its sampled level in 0.39 to 0.63 us and read 640 or 641, since 0.2 V lies on the first comparator's threshold.

## Electrical characteristics

The rows below are the specification's, with the project's own rows after them. Each row is judged at four corners, and the table gives the least, typical and greatest value over them.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss | slow | 1.62 V | -40 C | high |
| ff | fast | 1.98 V | 105 C | low |
| ff_1v62 | fast | 1.62 V | 105 C | low |

The source column says what each figure was simulated on. The drawn leaves (bias, ota, cmfb, mdac_array) are extracted from their layout wherever a bench holds them, and the comparators, the sub-ADC front end and the clock generator are still schematics. A row about a drawn block whose bench also holds the sub-ADC or the clock generator is marked as extracted with those schematics around it, and a row about an undrawn block the other way round. The converter rows hold both and are marked as extracted core with a schematic clock generator and sub-ADC.

The tables come from the whole sign-off run that a clean-clone `.ci/run` made (the run named below), over all four corners. `make datasheet DATASHEET_RUN="..."` writes them again after a whole run (make check), with rows that the run lacks printed as pending when signoff/pending lists them, and otherwise stops with an error.

<!-- BEGIN GENERATED TABLES -->

The tables below are generated by scripts/datasheet.py from the spec/values.csv files of clean-clone .ci/run of c29c015. Do not edit them by hand. Min and max are taken over every corner, input and sample that the row holds. Typ is the value at tt, or the worst at tt where the row has several inputs or samples. Worst at names the run of the value furthest toward the limit.

### Macro (signoff/adc10.toml)

| Row | Description | Limit | Min | Typ | Max | Unit | Worst at | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|
| main_typical | whole macro with the synthesised logic as kit-cell transistors, DC inputs against the ideal code | ≤ 2 | 0 | 1 | 1 | LSB | tt | extracted core, schematic clock generator and sub-ADC, logic as kit-cell transistors | adc_tt |
| power | all supplies and reference pins, all blocks and logic as transistors, converting at 250 kS/s | ≤ 1.5 | 1.018 | 1.019 | 1.019 | mW | tt | extracted core, schematic clock generator and sub-ADC, logic as kit-cell transistors | adc_tt |
| amp_gain | amplifier DC gain, least over the ±0.8 V differential output range, extracted | ≥ 72 | 90.28 | 104.1 | 104.1 | dB | ff_1v62 | extracted (schematic sub-ADC around it) | ota_dc |
| amp_pm_dm | differential loop phase margin in the amplification phase, extracted | ≥ 55 | 89.16 | 93.18 | 98.27 | deg | ff | extracted (schematic sub-ADC around it) | ota_stb |
| amp_pm_cm | common-mode loop phase margin in the amplification phase, extracted | ≥ 45 | 68.08 | 72.33 | 80.1 | deg | ff | extracted (schematic sub-ADC around it) | ota_stb |
| amp_pm_hold | least of the differential and common-mode phase margins in the hold phase, extracted | ≥ 45 | 68.43 | 73.1 | 80.64 | deg | ff | extracted (schematic sub-ADC around it) | ota_stb |
| residue_settle | residue within 0.5 LSB (0.78 mV) of its final value after a full-scale step, from the start of amplification, extracted | ≤ 100 | 20.65 | 20.65 | 65.42 | ns | ss | extracted (schematic clock generator and sub-ADC around it) | mdac_settle |
| bias_startup | reference current within 2% of its final value after the supply ramp ends, worst of a fast and a slow ramp | ≤ 5 | 0 | 0 | 0.2005 | us | ss | extracted | bias_startup |
| comp_threshold | largest comparator threshold error from ±Vref/4 with mismatch, against the ±200 mV that redundancy absorbs | ≤ 100 | 1.25 | 13.25 | 13.25 | mV | tt sample 14 | schematic | comp_offset |
| dc_error | eight DC inputs against the ideal code, offset included, production trim, nominal devices | ≤ 2 | 0 | 0.84 | 1 | LSB | ff vin=-0.2 | extracted core, schematic clock generator and sub-ADC | adc_dc |
| model_agreement | model codes against transistor codes on the eight DC inputs, same trim code, parameters from the same corner | ≤ 1 | 0 | 1 | 1 | LSB | tt vin=0.012 | extracted core, schematic clock generator and sub-ADC | adc_dc |
| dnl_trimmed | peak DNL after trim with fixed-seed capacitor mismatch, model with the corner's block parameters | ≤ 0.5 | 0.0127 | 0.0283 | 0.198 | LSB | ff_1v62 sample 2 | model | model |
| dnl_untrimmed (stretch) | peak DNL at mid-code trim with fixed-seed capacitor mismatch, model | ≤ 1 | 0.3378 | 0.6962 | 0.8287 | LSB | ff sample 5 | model | model |
| sndr (stretch) | SNDR of a near full-scale sine on the model, noise estimated from .noise | ≥ 60 | 60.21 | 60.92 | 60.96 | dB | ff_1v62 sample 4 | model | model |
| logic_bench | self-checking bench around the model: mismatched codes and protocol errors | ≤ 0 | 0 | 0 | 0 | count | tt | RTL in Icarus | logic_sim |
| logic_reset | reset test in Icarus: output bits unknown after reset | ≤ 0 | 0 | 0 | 0 | count | tt | RTL in Icarus | logic_sim |
| logic_setup | worst setup slack of the routed logic at its slow and fast corners with a 5% derate | ≥ 0 | 44.64 | 44.64 | 44.64 | ns | tt | routed logic | logic_flow |
| logic_hold | worst hold slack of the routed logic at its slow and fast corners with a 5% derate | ≥ 0 | 0.28 | 0.28 | 0.28 | ns | tt | routed logic | logic_flow |
| logic_route | violations left by the router in the logic's stock flow | ≤ 0 | 0 | 0 | 0 | count | tt | routed logic | logic_flow |
| phase_gap | least non-overlap between the amplification and hold phases at the switch gates | ≥ 2 | 2.097 | 2.619 | 3.782 | ns | ff | schematic (extracted mdac_array around it) | clkgen_phases |
| phase_gap_max | largest non-overlap between the amplification and hold phases at the switch gates | ≤ 5 | 2.251 | 2.795 | 4.022 | ns | ss | schematic (extracted mdac_array around it) | clkgen_phases |
| phase_lead | least lead of a top-plate switch opening over its bottom-plate switch | ≥ 0.1 | 1.119 | 1.428 | 2.137 | ns | ff | schematic (extracted mdac_array around it) | clkgen_phases |
| strobe_after_hold | comparator latch evaluating after p1d closes, so the hold loop has recovered from C1 and C2 closing onto the output | ≥ 25 | 36.26 | 49.56 | 66.12 | ns | ff_1v62 | schematic (extracted mdac_array around it) | clkgen_phases |
| strobe_after_amplify | comparator latch evaluating after the amplification phase ends | ≥ 25 | 41.3 | 55.37 | 74.86 | ns | ff_1v62 | schematic (extracted mdac_array around it) | clkgen_phases |
| strobe_lead | comparator latch evaluating before p1d opens, so its kickback settles while C1 and C2 still sample | ≥ 30 | 52.42 | 71.21 | 85.27 | ns | ss | schematic (extracted mdac_array around it) | clkgen_phases |
| kick_decisions | wrong decisions on residues 30 mV either side of the upper comparator's own threshold, after a first digit of each sign, with the hold-phase kick | ≤ 0 | 0 | 0 | 0 | count | tt | schematic (extracted core around it) | kick_decisions |
| phase_glitches | glitches on every phase line over reset, a whole frame and the first edge of the next | ≤ 0 | 0 | 0 | 0 | count | tt | schematic (extracted mdac_array around it) | clkgen_frame |
| dnl_trimmed_typical | peak DNL after trim on the model, nominal devices at tt | ≤ 0.5 | 0.0049 | 0.0049 | 0.0049 | LSB | tt | model | model |
| trim_monotonic | least step of C1 against C2 between neighbouring trim codes, both sides | ≥ 0 | 0.02639 | 0.03357 | 0.04084 | % | ff | extracted | trim_steps |
| switch_pole | pole of the top-plate switch against the loop's unity-gain frequency in the amplification phase | ≥ 3 | 8.651 | 19.81 | 23 |  | ss | extracted (schematic sub-ADC around it) | switch_pole |
| hold_switch_pole | pole of the C3 feedback switch against the loop's unity-gain frequency in the hold phase | ≥ 3 | 5.559 | 14.51 | 19.12 |  | ss | extracted (schematic sub-ADC around it) | switch_pole_hold |
| comp_threshold_corners | comparator threshold error with 16 fixed-seed mismatch samples at the other three corners | ≤ 100 | 4.75 | not at tt | 28.25 | mV | ss sample 16 | schematic | comp_offset |

### MDAC core, leaves extracted one by one (signoff/mdac.toml)

| Row | Description | Limit | Min | Typ | Max | Unit | Worst at | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|
| core_settle | residue within 0.5 LSB (0.78 mV) of its final value after a full-scale step, from the start of amplification, on the extracted core | ≤ 100 | 24.73 | 24.85 | 65.28 | ns | ss | extracted | mdac_settle |

### Placed MDAC core, extracted as one (signoff/core.toml)

| Row | Description | Limit | Min | Typ | Max | Unit | Worst at | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|
| placed_settle | residue within 0.5 LSB (0.78 mV) of its final value after a full-scale step, on the placed and extracted core | ≤ 100 | 25.29 | 30.02 | 64.65 | ns | ss | extracted | mdac_settle |

<!-- END GENERATED TABLES -->

Notes on the conditions of three groups of rows:

- residue_settle, core_settle and placed_settle are measured after the output is released from a -0.8 V force as amplification starts. The amplifier starts that step saturated, so it slews faster than a full-scale step driven through the sub-DAC from a settled output, which these rows do not cover.
- The DNL rows are model figures. The model's residue gain does not follow the drift that the residue trace shows with the production code held (1.99749 at ff, 2.00147 at ss), so the converter's own DNL at ss and ff is larger than these rows.
- dc_error is taken at the eight inputs of the residue trace (-0.781 to 0.779 V). Near negative full scale the transfer error reaches +1.37 LSB at ff (residue trace), so inputs there read up to 1.62 LSB from the code's centre.

The residue trace figures come from `make residue-trace` at each corner on revision f5cce78, with code 25 held.

## Trim

The interstage gain is set by a 5-bit binary trim on C1 (0.5 fF steps, 0.05% of C1, 0 to 15.5 fF), with the three finest bits through a series bridge. C2 carries a copy of the trim array wired to code 16, so code 16 is mid-range and the trim spans about ±0.8%. The trim pins are static and must not move while the macro converts.

The production code is 25 (trim/production_code). It was found once at tt, 27 C and 1.8 V by the tester's trim script (trim/search.py, `make trim`), and is held at every corner and temperature. The script converts DC inputs either side of both first-digit carries at code 16, computes the radix error from the code steps there and picks the code whose capacitor ratio brings the radix to 2. On transistors at tt it read a carry step of +0.45 LSB (radix 1.9955) and picked 25. The model, with its block runs at tt, picks 25 or 26. Every converter bench (adc_dc, adc_tt, kick_decisions) reads the production code, and the block benches, which see the trim only as a few fF of load, hold code 16.

The capacitor ratio alone would put the code at 21, where trim_steps finds C1 nearest C2. The other four codes make up for about 2.9 fF a side that couples the output side straight into the summing node. That capacitance sits in the feedback like C2 but held no charge at sampling, so it lowers the input's gain by about 0.29% and leaves the DAC step alone. The trim brings the radix back to 2 (1.9998 at tt in the residue trace), and what remains is a full-scale gain error of about 0.25%.

On the extracted array the trim steps are 0.031% to 0.068% over the four corners and monotonic at each (trim_monotonic below). doc/layout.md describes the trim array and its copy.

## Curves

Every curve below was made by scripts/plots.py from the run folders of the clean-clone `.ci/run` of c29c015 (`make datasheet`), at all four corners, and each figure's footer names its run and netlist.

![Residue settling after release from a -0.8 V force](residue_settling.png)

Residue settling (mdac_settle, extracted array, amplifier, CMFB and bias with the schematic clock generator and sub-ADC around them). The output is held near -0.8 V differential by a force that is released as the amplification phase starts, and is then amplified to +0.8 V. The amplifier starts that step saturated, so the curve is not the response to a full-scale step driven through the sub-DAC from a settled output. The right panel shows the distance from the final value against the 0.78 mV (0.5 LSB) band. The residue settles in 20.7 ns at tt and 65.4 ns at ss. The figure reads to about ±3 ns, because the residue overshoots its final value by about 1 mV and the overshoot depends on the simulator's step.

![Amplifier DC gain at nine output levels](amplifier_gain.png)

Amplifier DC gain at nine differential output levels from -0.8 to +0.8 V (ota_dc, extracted amplifier, CMFB, array and bias with the schematic sub-ADC as load). Each point is the local gain from ±10 mV steps about the level, computed from the table the bench writes (ota_dc.txt). The least is 90.28 dB at ff_1v62. The bench replaces the clocked CMFB by its DC equivalent (see Open items).

![Drawn leaves of the MDAC core](core_layout.png)

Layout of the drawn core mdac (194.8 × 145.4 um) with the amplifier, CMFB and capacitor array, drawn from the GDS that `make layouts` builds (`make layout-png`). It shows the layout itself, not a simulation.

![DNL of the model after trim](model_dnl.png)

DNL of the model after trim, every code, for the nominal run and the five fixed-seed mismatch samples at each corner (model bench, block parameters from each run's own corner and sample, histogram of a ramp with at least 64 hits a code). The peak is 0.198 LSB (ff_1v62, sample 2). The model's residue gain does not follow the drift that the residue trace shows with the production code held (1.99749 at ff, 2.00147 at ss), so the converter's own DNL at ss and ff is larger than this curve.

## Open items

The following items stand on signoff/pending at this revision, and no release is cut while one does:

- The model leaves out the offsets of the first sample and of each transfer, what remains of the hold transfer's error, the reference drop and the comparator trip's rise with the residue's common mode, and estimates the summing-node parasitic.
- The amplifier's offset is not stored by the tracking reset and enters every residue at about 2.07 times its size. Over 16 mismatch samples at tt the first residue moved by up to 11.9 mV (about 3.6 LSB at the input, sigma 5.7 mV), beyond the 0.5 LSB offset share of the DC error budget, which covers nominal devices only (doc/amp_offset.md).
- dc_error meets its 2 LSB limit, and doc/residue_trace.md splits each input's error by term. The codes one from the ideal come from the loss of input gain by the charge that bypasses C2, which the trim turns into a full-scale gain error of about 0.25%, from the first sample and from the offsets. The first sample's error is not yet split into its sources, and the bypass does not show at ss, which is not explained.
- ota_dc replaces the clocked CMFB by its DC equivalent. At ss the clocked bench leaves the output common mode settling at ±0.8 V and does not give a DC gain.
- CI takes 70 minutes and 520 CPU-minutes on 8 cores, against its aim of 30 minutes and 150 CPU-minutes, and adc_dc, adc_tt, kick_decisions, clkgen_frame, clkgen_phases, ota_dc, mdac_settle and trim_steps miss their CPU budgets.
