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
generator, the comparators and the sub-ADC front end are not drawn, so signoff labels the rows whose
benches hold them as met on the schematic. The extracted column comes from the whole runs `signoff
run` of signoff/adc10.toml, signoff/mdac.toml and signoff/core.toml in a clean-clone `.ci/run` of
revision 53c51da (58.5 minutes, exit 0), whose circuits, logic and CI benches are those of this
revision. The schematic column comes from `signoff sim signoff/adc10.toml BENCH --corner C
--schematic` of the same circuits at the four corners. Each figure is the worst over the four
corners, with its corner.

| Row | Limit | Schematic, worst | Extracted, worst | Bench |
|---|---|---|---|---|
| amp_gain, least local gain over ±0.8 V out | ≥ 72 dB | 90.48 (ff_1v62) | 90.28 (ff_1v62) | ota_dc |
| amp_pm_dm, amplification phase | ≥ 55° | 93.01 (ff) | 89.21 (ff) | ota_stb |
| amp_pm_cm, amplification phase | ≥ 45° | 71.51 (ff) | 68.09 (ff) | ota_stb |
| amp_pm_hold, least of both in hold | ≥ 45° | 72.96 (ff) | 68.45 (ff) | ota_stb |
| residue_settle, 1.6 V step to 0.78 mV | ≤ 100 ns | 71.56 (ss) | 72.72 (ss) | mdac_settle |
| core_settle (signoff/mdac.toml), core and bias alone | ≤ 100 ns | | 72.49 (ss) | benches/core_settle.sp |
| placed_settle (signoff/core.toml), placed core | ≤ 100 ns | | 71.30 (ss) | benches/core_settle.sp |
| bias_startup, worst of 1 us and 100 us ramps | ≤ 5 us | 0.135 (ss) | 0.200 (ss) | bias_startup |
| comp_threshold, 16 mismatch samples at tt | ≤ 100 mV | 16.25 (sample 4) | not drawn | comp_offset |
| comp_threshold_corners (project row), 16 samples at ss, ff, ff_1v62 | ≤ 100 mV | 29.25 (ss, sample 4) | not drawn | comp_offset |
| dc_error, eight inputs, trim code 17 | ≤ 2 LSB | not run | 2.0 (ff_1v62, 0.2 V) | adc_dc |
| main_typical, logic as kit-cell transistors | ≤ 2 LSB | not run | 0 (tt) | adc_tt |
| power, all pins, logic as transistors | ≤ 1.5 mW | not run | 0.977 (tt) | adc_tt |
| phase_gap (project row), least non-overlap | ≥ 2 ns | 2.04 (ff) | not drawn | clkgen_phases |
| phase_gap_max (project row), largest non-overlap | ≤ 5 ns | 3.76 (ss) | not drawn | clkgen_phases |
| phase_lead (project row), top plate before bottom plate | ≥ 0.1 ns | 1.22 (ff) | not drawn | clkgen_phases |
| strobe_after_hold (project row), latch evaluating after p1d closes | ≥ 25 ns | 36.24 (ff_1v62) | not drawn | clkgen_phases |
| strobe_after_amplify (project row), latch evaluating after amplification ends | ≥ 25 ns | 41.30 (ff_1v62) | not drawn | clkgen_phases |
| strobe_lead (project row), latch evaluating before p1d opens | ≥ 30 ns | 52.44 (ss) | not drawn | clkgen_phases |
| trim_monotonic (project row), least trim step | ≥ 0 % | 0.0417 (ff) | 0.0306 (ff_1v62) | trim_steps |
| switch_pole (project row), top-plate switch pole over crossover | ≥ 3 | 8.84 (ss) | 8.69 (ss) | switch_pole |
| hold_switch_pole (project row), C3 switch pole over hold crossover | ≥ 3 | 4.99 (ss) | 5.58 (ss) | switch_pole_hold |
| logic_bench and logic_reset | 0 | 0 and 0 (RTL, no corners) | | logic_sim |

The rows of the undrawn blocks (comparators, clock generator) come from the whole run, on their
schematics. The converter rows were not run on the whole schematic at this revision; they run only
in CI with the drawn leaves extracted. main_typical reads codes 128, 544 and 928 for -0.6, 0.05 and
0.65 V (ideal 128.0, 544.0 and 928.0). Over the dc_error inputs the vrefp and vrefn pins draw at most
0.47 uA DC and vcm at most 0.07 uA. dc_error holds, but at its limit at ff_1v62 with 0.2 V (code 642
against 640), and at 1.24 LSB with 0.509 V at tt, ff and ff_1v62, so the 1 LSB of margin that the
design aims for is not there at every corner (signoff/pending). comp_offset's nominal corners are
2.75, 16.25, 14.75 and 7.25 mV at tt, ss, ff and ff_1v62 (`signoff sim` of the same bench). 
The comparator strobe now comes late in the hold phase, once the hold loop has recovered from C1
and C2 closing onto the output, and the tracking decode no longer glitches at the edge that starts
cycle 1. The first frame after reset is valid: reset holds the sequencer in tracking while the
clock generator keeps clocking the CMFB, so rst_n must be held low with clk running for at least
1 us. The three strobe rows above come from the clean-clone `.ci/run` of revision 6767478 (63.5
minutes, 480 CPU-minutes, exit 0), whose whole run also read dc_error at 1.00 LSB worst and
main_typical at codes 128, 544 and 928; the other converter rows in the table come from the run of 53c51da, before these
changes. At this revision `signoff sim signoff/adc10.toml adc_dc --corner tt --at vin=0.2` reads
code 640 (ideal 640.0), and make cmc-start reads 640 from either rail on the first frame after
reset (doc/cmc_start.md). Still
open: model_agreement and dnl_trimmed (no model yet), the logic's flow rows, and the rest of
signoff/pending.

The production trim code 17 is the code at which trim_steps puts C1 nearest C2 on the extracted
array at tt, averaged over both halves (-0.010%). On the extracted array the trim steps are 0.031%
to 0.068% over the four corners, monotonic at each, and C1 is 0.08 to 0.10% below C2 at code 16
(`signoff sim signoff/adc10.toml trim_steps --corner C`; doc/layout.md has the table). On the
schematic they are 0.042% to 0.067%, with C1 within 0.001% of C2 at code 16 at tt. The crossing corners
are recorded in doc/crossings.md (`make crossings`, drawn leaves extracted); all 33 figures meet
their rows there.

## Layout

![Drawn leaves of the MDAC core (ota, cmfb, mdac_array) and the core mdac](doc/core_layout.png)

bias (78 × 24 um), ota (87 × 47 um), cmfb (34 × 19 um) and mdac_array (194 × 97 um) are each
drawn by a Magic Tcl script in layout/, and layout/mdac.tcl places ota, cmfb and mdac_array as the
core mdac (194.8 × 144.8 um). All five pass DRC in Magic and KLayout and LVS (`signoff run
signoff/mdac.toml` and `signoff run signoff/core.toml`). doc/layout.md describes the floorplans and
their matching; the picture is made by `make layout-png` from the built GDS.

## Commands

```
make          # netlists, logic views, and one conversion at typical (VIN=0.2 by default), printing the code
make check    # the test command: unit tests, then signoff run on every configuration, then signoff/pending
```

`make check` is what CI runs (`.ci/run`). Other targets: `make test` (unit tests alone),
`make -f logic.mk logic-sim` (the logic's Icarus bench), `make layouts` (the drawn leaves under
build/layout/), `make crossings` (block benches at the crossing corners, outside CI, written to
doc/crossings.md), `make subadc-load` (the sub-ADC's load on the residue and input nets, which
benches/core_settle.sp puts in its place), `make ota-dc-clocked CORNER=ss` (ota_dc with the
CMFB clocked, one corner), `make clkgen-frame CORNER=tt` (glitch count over a frame).

## What it needs

- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that every failure stands on signoff/pending.
- ngspice 45 with d_cosim and Icarus Verilog (the logic under ngspice), xschem (leaf netlists), Yosys
  with read_slang (the logic's kit-cell view), Magic, netgen and KLayout (layout, its checks and its
  picture, with the klayout Python module in `$PYTHON_EXE`), and the sky130A PDK in `$PDK_ROOT`.
- Python 3 with numpy and pytest (requirements.txt).

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: bias, ota, cmfb, mdac_array, comp, subadc_front, clkgen |
| spice/ | upper levels mdac, subadc, adc10, and the d_cosim wrapper of the logic |
| layout/ | Magic Tcl scripts of the drawn leaves and of the core's placement |
| rtl/ | adc10_ctrl, adc10_correct, adc10_logic |
| benches/ | ngspice testbenches |
| adc10/ | measurement code (settling, gain, phase margin, code error) and the conversion bench |
| scripts/ | Yosys script, the translator of the gate-level logic into kit-cell SPICE, the writer of the crossing record |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | design review, design failures, layout notes and picture, review records, crossing record |
| tests/ | unit tests, their cases, and planted faults |

## Bench run times

Single-run CPU time at tt, one ngspice thread, measured with `signoff sim` on this machine unless
the row names the whole run:

| Bench | CPU time | Budget |
|---|---|---|
| bias_startup | 3 s | 1 min |
| clkgen_phases | 207 s (with the sub-ADC as load) | 1 min (missed) |
| ota_dc | 149 s (30 s at ff, 157 s at ss) | 1 min (missed) |
| ota_stb | 4 s | 1 min |
| switch_pole | 5 s | 1 min |
| switch_pole_hold | 8 s | 1 min |
| mdac_settle | about 1 min (largest of the four corners in the whole run) | 1 min |
| mdac_settle of signoff/mdac.toml (benches/core_settle.sp) | 44 s | 1 min |
| comp_offset | 10 s nominal, 9 s a mismatch sample | 15 s a sample |
| trim_steps | 40 s (32 codes) | 1 min |
| adc_dc | 6.1 min an input (365 s user time of `signoff sim` at vin = 0.2 V on a loaded machine, where the same run of the previous revision took 565 s) | 2 min an input (missed) |
| adc_tt | three runs of one input each, in parallel, about 31 min each (whole run of 53c51da, before the settling frame was dropped) | 12 min (missed) |
| logic_sim | 1 s | 1 min |

Outside CI: `make logic-check` takes about 20 CPU-minutes a corner (both logic views agreed at tt
with one settling frame before that frame was dropped; it was not rerun since), `make amp-offset`
16 CPU-minutes, `make cmc-start` 12.8 CPU-minutes for its two runs, `make subadc-load` 5 s, `make
ota-dc-clocked` about 20 CPU-seconds a corner, `make crossings` 8 CPU-minutes (18 runs, two at a
time), and `make clkgen-frame CORNER=tt` (every phase line over reset and a whole frame, glitches
counted) about 8 CPU-minutes. The converter runs are slow because every clock edge moves the clock
generator, the comparators and the logic. On this machine the CPU times above were read while other
runs loaded it, and the same adc_dc run took about twice the time recorded for it in the previous
revision.
