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

The bias, the amplifier (ota) and the common-mode feedback (cmfb) are drawn, and every row of
signoff/adc10.toml simulates their extracted netlists; the capacitor array is drawn and checked in
signoff/mdac.toml but stays schematic in the converter rows (see signoff/pending). Every figure comes
from the whole run `signoff run signoff/adc10.toml` in a clean-clone `.ci/run` whose circuits, logic
and benches are those of this revision (bench and corner named in the row), except that the run was
made before the bias had its layout key. On the extracted bias, bias_startup reads 0 us at tt and
0.200 us at ss (`signoff sim signoff/adc10.toml bias_startup --corner tt`, and `--corner ss`); the
other rows are not rerun on it yet.

| Row | Limit | tt | ss | ff | ff_1v62 | Bench |
|---|---|---|---|---|---|---|
| amp_gain, least local gain over ±0.8 V out | ≥ 72 dB | 104.14 | 102.47 | 99.56 | 90.59 | ota_dc |
| amp_pm_dm, amplification phase | ≥ 55° | 95.44 | 101.43 | 91.16 | 92.73 | ota_stb |
| amp_pm_cm, amplification phase | ≥ 45° | 73.51 | 81.80 | 69.05 | 74.13 | ota_stb |
| amp_pm_hold, least of both in hold | ≥ 45° | 74.92 | 83.04 | 70.01 | 73.98 | ota_stb |
| residue_settle, 1.6 V step to 0.78 mV | ≤ 100 ns | 44.8 | 74.7 | 32.6 | 36.2 | mdac_settle |
| bias_startup, worst of 1 us and 100 us ramps | ≤ 5 us | 0 | 0.135 | 0 | 0.075 | bias_startup |
| comp_threshold, 16 mismatch samples at tt | ≤ 100 mV | 16.25 (worst sample) | | | | comp_offset |
| dc_error, eight inputs, trim code 16 | ≤ 2 LSB | 0.76 | 0.76 | 1.56 | 0.56 | adc_dc |
| main_typical, logic as kit-cell transistors | ≤ 2 LSB | 1 | | | | adc_tt |
| power, all pins, logic as transistors | ≤ 1.5 mW | 0.981 | | | | adc_tt |
| phase_gap (project row), least non-overlap | ≥ 2 ns | 2.56 | 3.69 | 2.06 | 2.33 | clkgen_phases |
| trim_monotonic (project row), least trim step | ≥ 0 % | 0.0470 | 0.0533 | 0.0415 | 0.0413 | trim_steps |
| phase_lead (project row), top plate before bottom plate | ≥ 0.1 ns | 1.53 | 2.27 | 1.21 | 1.30 | clkgen_phases |
| logic_bench and logic_reset | 0 | 0 and 0 | | | | logic_sim |

comp_offset's nominal corners are 2.75, 16.25, 14.75 and 7.25 mV at tt, ss, ff and ff_1v62
(`signoff sim` of the same bench). main_typical reads codes 128, 544 and 927 for -0.6, 0.05 and 0.65 V
(ideal 128.0, 544.0 and 928.0). Over the dc_error inputs the vrefp and vrefn pins draw at most 0.38 uA
DC and vcm at most 0.05 uA. On the extracted bias, ota, cmfb and mdac_array alone, with ideal phases
and the sub-ADC's load as capacitors (benches/core_settle.sp), core_settle in signoff/mdac.toml reads
37.5, 63.7, 25.9 and 31.4 ns at tt, ss, ff and ff_1v62 (`signoff run signoff/mdac.toml --only
pex,spec -v`). Still open: model_agreement and dnl_trimmed (no model yet), the
logic's flow rows, and the rest of signoff/pending.

Between neighbouring trim codes C1 moves by 0.047% to 0.061% at tt (0.048% in the bridged bits,
0.061% where the bridge hands over to the direct bits), over -0.795% to +0.734% of C2, and C1 is
within 0.001% of C2 at code 16 (trim_steps, schematic array). The crossing corners are recorded in
doc/crossings.md (`make crossings`); every block meets its rows there.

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
CMFB clocked, one corner).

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
| layout/ | Magic Tcl scripts of the drawn leaves and their make rules |
| rtl/ | adc10_ctrl, adc10_correct, adc10_logic |
| benches/ | ngspice testbenches |
| adc10/ | measurement code (settling, gain, phase margin, code error) and the conversion bench |
| scripts/ | Yosys script, the translator of the gate-level logic into kit-cell SPICE, the writer of the crossing record |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | design review, design failures, layout notes and picture, review records, crossing record |
| tests/ | unit tests, their cases, and planted faults |

## Bench run times

Single-run CPU time at tt, one ngspice thread, measured with `signoff sim` on this machine:

| Bench | CPU time | Budget |
|---|---|---|
| bias_startup | 3 s | 1 min |
| clkgen_phases | 52 s | 1 min |
| ota_dc | 13 s | 1 min |
| ota_stb | 4 s | 1 min |
| switch_pole | 5 s | 1 min |
| switch_pole_hold | 8 s | 1 min |
| mdac_settle | about 1 min (largest of the four corners in the whole run) | 1 min |
| mdac_settle of signoff/mdac.toml (benches/core_settle.sp) | 44 s | 1 min |
| comp_offset | 10 s nominal, 9 s a mismatch sample | 15 s a sample |
| trim_steps | 40 s (32 codes) | 1 min |
| adc_dc | 4.0 min an input (240 s user time of `signoff sim` at vin = 0.2 V) | 2 min an input (missed) |
| adc_tt | three runs of one input each, in parallel, about 25 min each | 12 min (missed) |
| logic_sim | 1 s | 1 min |

Outside CI: `make logic-check` takes about 20 CPU-minutes a corner (both logic views agree at tt
with one settling frame, and agreed at ff with two), `make amp-offset` 16 CPU-minutes, `make cmc-start` 8
CPU-minutes, `make subadc-load` 5 s, `make ota-dc-clocked`
about 20 CPU-seconds a corner, `make crossings` 8 CPU-minutes (18 runs, two at a time). The
converter runs are slow because every clock edge moves the clock generator, the comparators and the logic,
and the frame that the logic waits after reset comes before the measured one.
