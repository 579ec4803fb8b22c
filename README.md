# adc10

adc10 is a 10-bit, 250 kS/s fully differential cyclic ADC hard macro on SkyWater sky130 for the
telemetry path of a power-management chip. It converts rail voltages, load-current sense outputs and
a temperature channel that arrive differential from the chip's input multiplexer. Full scale is
±0.8 V differential around a 0.9 V common mode (1.56 mV a code), from a 1.62 to 1.98 V supply over
-40 to 105 C. A 4 MHz clock gives sixteen cycles a conversion.

One MDAC with one two-stage amplifier resolves a 1.5-bit digit in every clock cycle. A holding
capacitor C3 keeps the residue while the sampling and feedback capacitors take it back, and C3 is
reset in every input-sample phase, so no charge carries into the next conversion. A 5-bit trim on
the sampling capacitor sets the interstage gain. Redundant-digit correction in SystemVerilog turns
the ten digits into the 10-bit code.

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

## Results

The bias, the amplifier (ota), the common-mode feedback (cmfb) and the capacitor array (mdac_array)
are drawn, and every row of signoff/adc10.toml simulates their extracted netlists. The clock
generator, the comparators and the sub-ADC front end are not drawn yet, so their rows run on the
schematic. The figures below are the worst over the four corners (tt, ss, ff, ff_1v62) from the
whole `signoff run` of each configuration in the clean-clone `.ci/run` of revision c29c015 (69.6
minutes, 520 CPU-minutes, exit 0), which ended SIGNOFF PASS for signoff/adc10.toml,
signoff/mdac.toml and signoff/core.toml. The datasheet (doc/datasheet.md, Electrical
characteristics) gives min, typ and max of every row from the same run.

| Row | Limit | Worst | At | Source | Bench |
|---|---|---|---|---|---|
| main_typical, logic as kit-cell transistors | ≤ 2 LSB | 1 (codes 129, 544, 928) | tt | extracted core | adc_tt |
| power, all pins, logic as transistors | ≤ 1.5 mW | 1.019 | tt | extracted core | adc_tt |
| amp_gain, least local gain over ±0.8 V out | ≥ 72 dB | 90.28 | ff_1v62 | extracted | ota_dc |
| amp_pm_dm, amplification phase | ≥ 55° | 89.16 | ff | extracted | ota_stb |
| amp_pm_cm, amplification phase | ≥ 45° | 68.08 | ff | extracted | ota_stb |
| amp_pm_hold, least of both in hold | ≥ 45° | 68.43 | ff | extracted | ota_stb |
| residue_settle, 1.6 V step released from a force, to 0.78 mV, real clock generator | ≤ 100 ns | 65.42 | ss | extracted core | mdac_settle |
| core_settle (signoff/mdac.toml), same step | ≤ 100 ns | 65.28 | ss | extracted | core settle bench |
| placed_settle (signoff/core.toml), same step | ≤ 100 ns | 64.65 | ss | extracted | core settle bench |
| bias_startup, worst of 1 us and 100 us ramps | ≤ 5 us | 0.2005 | ss | extracted | bias_startup |
| comp_threshold, 16 mismatch samples at tt | ≤ 100 mV | 13.25 | sample 14 | schematic | comp_offset |
| comp_threshold_corners (project row), 16 samples at ss, ff, ff_1v62 | ≤ 100 mV | 28.25 | ss, sample 16 | schematic | comp_offset |
| dc_error, the residue trace's eight inputs (-0.781 to 0.779 V), trim code 25 | ≤ 2 LSB | 1.00 | ff, -0.2 V | extracted core | adc_dc |
| model_agreement, eight inputs | ≤ 1 LSB | 1 | several | model and extracted core | adc_dc |
| dnl_trimmed, five samples, model without the corner drift of the residue gain that the residue trace shows | ≤ 0.5 LSB | 0.198 | ff_1v62, sample 2 | model | model |
| dnl_untrimmed (stretch), five samples, model, same drift left out | ≤ 1 LSB | 0.8287 | ff, sample 5 | model | model |
| sndr (stretch), five samples | ≥ 60 dB | 60.21 | ff_1v62, sample 4 | model | model |
| dnl_trimmed_typical (project row), nominal, model | ≤ 0.5 LSB | 0.0049 | tt | model | model |
| logic_bench and logic_reset | 0 | 0 and 0 | no corners | RTL in Icarus | logic_sim |
| logic_setup, logic_hold, logic_route | ≥ 0 ns, ≥ 0 ns, 0 | 44.64 ns, 0.28 ns, 0 | slow and fast Liberty | routed logic | logic_flow |
| phase_gap (project row), least non-overlap | ≥ 2 ns | 2.097 | ff | schematic | clkgen_phases |
| phase_gap_max (project row), largest non-overlap | ≤ 5 ns | 4.022 | ss | schematic | clkgen_phases |
| phase_lead (project row), top plate before bottom plate | ≥ 0.1 ns | 1.119 | ff | schematic | clkgen_phases |
| strobe_after_hold (project row) | ≥ 25 ns | 36.26 | ff_1v62 | schematic | clkgen_phases |
| strobe_after_amplify (project row) | ≥ 25 ns | 41.3 | ff_1v62 | schematic | clkgen_phases |
| strobe_lead (project row) | ≥ 30 ns | 52.42 | ss | schematic | clkgen_phases |
| kick_decisions (project row) | 0 | 0 | every corner | schematic, extracted core | kick_decisions |
| phase_glitches (project row) | 0 | 0 | every corner | schematic | clkgen_frame |
| trim_monotonic (project row), least trim step | ≥ 0 % | 0.0264 | ff | extracted | trim_steps |
| switch_pole (project row), top-plate switch pole over crossover | ≥ 3 | 8.65 | ss | extracted | switch_pole |
| hold_switch_pole (project row), C3 switch pole over hold crossover | ≥ 3 | 5.559 | ss | extracted | switch_pole_hold |

Near negative full scale the transfer error reaches +1.37 LSB at ff (residue trace of revision
f5cce78), so inputs there read up to 1.62 LSB from the code's centre. The datasheet's Electrical
characteristics give the conditions of the settling, DNL and dc_error rows after the tables.

The planted faults were caught in the same run: the bias start-up slip (bias_startup), the logic's
chain restart (logic_bench), the array's centroid slip (dnl_trimmed_typical) and the missing tail
via in the amplifier's layout (LVS of signoff/mdac.toml).

The rows of the undrawn blocks (comparators, clock generator) run on their schematics. The
comparator strobe comes late in the hold phase, once the hold loop has recovered from C1 and C2
closing onto the output. kick_decisions places residues 30 mV either side of the upper
comparator's own threshold after a first digit of either sign, with the CMFB started settled,
because the comparator's trip rises with the residue's common mode (doc/failures.md, Sub-ADC). The
tracking decode no longer glitches, and C2's bottom-plate line pcv, which used to open in every
non-overlap gap, is now the NOR of the two tracking lines, so clkgen_frame counts no glitch on any
phase line over reset, a frame and the next first edge. mdac_settle releases its force on the
output with p2a itself, so the residue takes a full-scale step at every corner. The first frame
after reset is valid: reset holds the sequencer in tracking while the clock generator keeps
clocking the CMFB, so rst_n must be held low with clk running for at least 1 us. With cmc started
at either rail, `signoff sim signoff/adc10.toml adc_dc --at vin=0.2 --at cmc_start=0,1.62` brought
cmc within 10 mV of its sampled level in 0.38 us at ff_1v62 and in 0.39 and 0.63 us at ss, and read
codes 641 and 640 for 0.2 V, which lies on the first comparator's threshold.

The model (adc10/model.py) takes C1/C2 at every trim code, the amplifier's static transfer, both
comparator thresholds and noise from block runs at the bench's own corner and mismatch sample,
and finds each sample's trim code on block runs at tt, 27 C and 1.8 V. adc_dc computes the model's
code for its input beside each transistor conversion (model_agreement). Noise is an estimate from
.noise, because ngspice has no periodic noise analysis, and it leaves the stretch row sndr about
1 dB above its 60 dB line. doc/dc_margin.md (`make dc-margin`) traces every adc_dc code to its
digits against the ideal stream and the model, and doc/residue_trace.md (`make residue-trace` at
each corner, then `make residue-doc`) splits every input's error into the terms of the
amplification and hold transfers.

The production trim code is 25, written by `make trim`: the tester's search (trim/search.py)
converts 32 DC inputs either side of both first-digit carries on transistors at tt at code 16,
read a carry step of +0.45 LSB (radix 1.9955) and picked 25. The model picks 25 or 26 for its
nominal run and mismatch samples at tt. trim_steps alone would put C1 nearest C2 at code 21,
because the wiring that couples the output side straight into the summing node (2.9 fF a side)
counts as part of C2 there but held no charge at sampling, so it takes about 0.29% off the
input's gain. The model reads that share from a block run of its own (0.00286 at tt). On the
extracted array the trim steps are 0.034% to 0.066% at tt, monotonic at each corner
(doc/layout.md). `make residue-trace` runs the converter with its residue saved and fits the
amplification and hold transfers cycle by cycle, which is how the summing-node coupling to C1's
bottom plate was found (doc/failures.md, Layout). The crossing corners are recorded in doc/crossings.md (`make crossings`).

The logic's self-checking bench (logic_sim) checks 9325 frames from the project's digit arithmetic,
releases reset at ten phases of the clock with no unknown output, and catches the planted
chain-restart fault. The stock OpenROAD flow (logic_flow, sky130hd, slow and fast corners, 5%
derate) routes with no violation, with 44.64 ns of setup slack and 0.28 ns of hold slack.

## Layout

![Drawn leaves of the MDAC core (ota, cmfb, mdac_array) and the core mdac](doc/core_layout.png)

bias (78 × 24 um), ota (87 × 47 um), cmfb (34 × 19 um) and mdac_array (194 × 97.2 um) are each
drawn by a Magic Tcl script in layout/, and layout/mdac.tcl places ota, cmfb and mdac_array as the
core mdac (194.8 × 145.4 um). All five pass DRC in Magic and KLayout and LVS (`signoff run
signoff/mdac.toml` and `signoff run signoff/core.toml`). doc/layout.md describes the floorplans and
their matching; the picture is made by `make layout-png` from the built GDS.

## Commands

```
make          # netlists, logic views, and one conversion at typical (VIN=0.2 by default), printing the code
make check    # the test command: unit tests, then signoff run on every configuration, then signoff/pending
```

`make check` is what CI runs (`.ci/run`). Other targets: `make test` (unit tests alone),
`make -f logic.mk logic-sim` (the logic's Icarus bench), `make -f logic.mk logic-flow` (the
logic's stock OpenROAD flow, work area in build/logic_flow), `make layouts` (the drawn leaves under
build/layout/), `make crossings` (block benches at the crossing corners, outside CI, written to
doc/crossings.md), `make subadc-load` (the sub-ADC's load on the residue and input nets, which
benches/core_settle.sp puts in its place), `make ota-dc-clocked CORNER=ss` (ota_dc with the
CMFB clocked, one corner), `make clkgen-frame CORNER=tt` (the glitch count of one corner),
`make trim` (the tester's trim search on transistors at tt, outside CI, which writes
trim/production_code), `make residue-trace CORNER=tt` (the converter's residues and the terms of
each cycle's transfer, outside CI) and `make datasheet DATASHEET_RUN="..."` (the datasheet's tables and curves
from the whole run left in build/signoff).

## What it needs

- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that every failure stands on signoff/pending.
- ngspice 45 with d_cosim and Icarus Verilog (the logic under ngspice), xschem (leaf netlists), Yosys
  with read_slang (the logic's kit-cell view), Magic, netgen and KLayout (layout, its checks and its
  picture, with the klayout Python module in `$PYTHON_EXE`), and the sky130A PDK in `$PDK_ROOT`.
- OpenROAD with its stock flow in `$FLOW_HOME` (the logic's flow bench, logic_flow).
- Python 3 with numpy, pytest and matplotlib (requirements.txt).

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: bias, ota, cmfb, mdac_array, comp, subadc_front, clkgen |
| spice/ | upper levels mdac, subadc, adc10, and the d_cosim wrapper of the logic |
| layout/ | Magic Tcl scripts of the drawn leaves and of the core's placement |
| rtl/ | adc10_ctrl, adc10_correct, adc10_logic |
| benches/ | ngspice testbenches |
| adc10/ | measurement code (settling, gain, phase margin, code error, glitches, histogram DNL), the conversion and kick benches, the model and its block runs |
| trim/ | the tester's trim search (`make trim`) and the production trim code |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow |
| scripts/ | Yosys script, the translator of the gate-level logic into kit-cell SPICE, the logic's vectors and flow script, the writers of the crossing record, the datasheet tables and its plots |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | datasheet and its curves, design review, design failures, layout notes and picture, review records, crossing record |
| tests/ | unit tests, their cases, and planted faults |

## Bench run times

Single-run CPU time at tt, one ngspice thread, from `time` of `signoff sim` on this machine while
other runs loaded it, unless the row says otherwise:

| Bench | CPU time | Budget |
|---|---|---|
| bias_startup | 6 s | 1 min |
| clkgen_phases | 305 to 337 s over the four corners (with the sub-ADC as load) | 1 min (missed) |
| clkgen_frame | 214 to 250 s over the four corners | 1 min (missed) |
| kick_decisions | 231 to 299 s over the four corners (threshold search and four cases) | 1 min (missed) |
| ota_dc | 142 s | 1 min (missed) |
| ota_stb | 24 s | 1 min |
| switch_pole | 16 s | 1 min |
| switch_pole_hold | 26 s | 1 min |
| mdac_settle | 326 to 335 s over the four corners | 1 min (missed) |
| mdac_settle of signoff/mdac.toml and signoff/core.toml | 129 s and 135 s | 1 min (missed) |
| comp_offset | 23 s nominal at ff_1v62, about 20 s a mismatch sample | 15 s a sample (missed) |
| trim_steps | 132 s (32 codes) | 1 min (missed) |
| model | 23 s a sample at tt, 38 to 40 s at ss and ff_1v62 (ngspice time of its decks) | 1 min a sample |
| adc_dc | 430 s for the conversion at tt and 0.509 V, and about 25 s for the model's block runs in a thread beside it | 2 min an input (missed) |
| adc_tt | three runs of one input each, in parallel, about 31 min each (whole run of 53c51da) | 12 min (missed) |
| logic_sim | 21 s | 1 min |
| logic_flow | 193 s (one thread, mostly the router's pin access) | none set |

Outside CI: `make trim` took 246 CPU-minutes (eight runs of four conversions at once, 42.5 minutes
of wall time), `make logic-check` about 20 CPU-minutes a corner (both logic views agreed at tt
with one settling frame before that frame was dropped; it was not rerun since), `make amp-offset`
16 CPU-minutes, `make cmc-start` 12.8 CPU-minutes for its two runs, `make subadc-load` 5 s, `make
ota-dc-clocked` about 20 CPU-seconds a corner and `make crossings` 8 CPU-minutes (18 runs, two at a
time). The converter runs are slow because every clock edge moves the clock generator, the
comparators and the logic. With the default solver an adc_dc run took 6.2 CPU-minutes at tt on the
idle machine, and more than 12.4 with KLU, which is therefore not used.

The whole of CI, a clean-clone `.ci/run` of revision c29c015 with an empty HOME, took 69.6 minutes
on 8 cores and 520 CPU-minutes of user time (from `/usr/bin/time`), of which the spec checks of
signoff/adc10.toml took 3784 s of wall time, with all three configurations at SIGNOFF PASS. That is
over the aims of 30 minutes and 150
CPU-minutes, and on a 2-core machine it would overrun the 120-minute limit, so ci_time stands on
signoff/pending with each attempt (doc/failures.md, Converter runs).
