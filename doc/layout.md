# Layout of the MDAC core

The core is drawn leaf by leaf, each by a short Magic Tcl script in layout/ that places and wires its own devices from the kit's generators (`make layouts` builds them under build/layout/). The bias, the amplifier, the common-mode feedback and the capacitor array are drawn, and layout/mdac.tcl places the last three as the core `mdac`. `signoff run signoff/mdac.toml` checks DRC in Magic and KLayout and LVS for every drawn leaf, and `signoff run signoff/core.toml` for the placed core.

## Core

The core measures 194.8 × 145.4 um (mdac.area_um2 = 28316 from `signoff run signoff/core.toml --only drc,lvs`), inside the 200 × 150 um that the architecture allows. layout/mdac.tcl reads the three leaves' GDS from build/layout, places them and wires them with rectangles in the top cell. The array and the amplifier share one axis (x = 0), and their p halves lie at x < 0.

| Leaf | Origin (um) | Extent (um) |
|---|---|---|
| mdac_array | (0, 0) | x -96.95 to 96.95, y 0 to 97.2 |
| ota | (0, 102.2) | x -43.4 to 43.4, y 98.5 to 145.4 |
| cmfb, mirrored | (-63.65, 126.2) | x -80.9 to -46.4, y 123.2 to 142.6 |

The amplifier's NMOS row faces the array's PMOS row and n-well strip, and the amplifier's lowest shapes sit 1.3 um above that n-well. The CMFB is mirrored so that its outp half faces the amplifier.

The wiring is drawn as follows:

- **Summing nodes.** Each half's x track is carried on metal2 from its inner end to 3 um from the axis, and rises on metal4 straight into the input pair's gate bus (xp to inn, xn to inp). The two risers run over the array's trim inverters and gate channel, which they cross at right angles two metal levels up, and never run beside a clock or DAC control track. Between them the amplifier's vssa drops on the axis to the array's substrate strip, which shields one from the other.
- **Residue.** Each output leaves its Miller capacitor's bottom-plate strip at the amplifier's side on metal4, runs out below the CMFB and drops onto the array's out track 64 um from the axis, on both sides alike. outp reaches the CMFB's sense capacitor at the near side. outn crosses above the amplifier to the far sense capacitor, which is the one asymmetric path of the core (about 8 fF more on outn than on outp).
- **cmc and vbn** run on metal3 down the 3 um gap between the amplifier and the CMFB, and enter the amplifier under its Miller capacitor.
- **vcm** is carried from the outer end of the array's vcm track up the array's left edge to the CMFB.
- **Supplies.** The amplifier's deep n-well trunks (vdda) continue on metal4 to the array's n-well strip, and the CMFB's two tap strips reach the array's strips on metal4 beside it.

Every port of `mdac` is labelled in the top cell on the leaf pin that carries it. The array's ports stay where the array puts them, so a change inside the array must keep its outline and pin positions.

Wiring capacitance added by the core, from `signoff extract signoff/mdac.toml mdac` against each leaf extracted alone, is about 6 fF on xp, 7 fF on xn, 9 fF on outp, 17 fF on outn and 9 fF on cmc (the schematic's former estimates were 5, 5, 15, 15 and 5 fF). On the extracted core, with the bias, clock generator and sub-ADC still schematic, mdac_settle gives settle_ns = 37.1 at tt, 61.1 at ss, 25.0 at ff and 31.0 at ff_1v62 against 100 ns (`signoff sim` of the full mdac_settle bench with mdac listed as a drawn cell, before signoff/core.toml).

## Bias

The bias is drawn by layout/bias.tcl (`make build/layout/bias.gds`). Every transistor, the poly resistor and both MIM capacitors are kit device cells from `magic::gencell_makecell`, each transistor with its own guard ring. The wiring is drawn in the top cell. Metal1 buses run in channels between the rows, and metal2 stubs rise or drop to them from the contacts and gate pads. The cell measures 78.3 × 23.8 um (bias.area_um2 = 1859, bias.wiring_fF = 184 from `signoff run signoff/mdac.toml --only drc,lvs,pex`).

From the bottom, the cell holds:

| Band | Contents |
|---|---|
| R1 | on its side, with its upper guard ring side on the vssa rail |
| source channel | nr bus and vssa rail |
| NMOS row | MNS3, MNS2, MN1, MN2 (four fingers), MN4, MN3 |
| lower channel | vbn, vbp, start, vbcp, vbcn from the NMOS drains and gates |
| upper channel | vssa, start, vbn, vbp, vbcn, vbcp from the PMOS drains and gates |
| PMOS row | MPS1, MP1, MP2, MP3, MP4 in one n-well |
| vdda rail | sources and n-tap rings |
| right of the rows | CDN, then CDP (22 × 22 um each) |

The vbn mirrors (MN1, the four fingers of MN2, MN4) and the vbp mirrors (MP1, MP2, MP3) sit side by side in one orientation, with the drain on the right of every gate. Each net that both channels carry joins them on its own metal2 column right of the rows. The top plate of CDN (vbn) is reached on metal4 from a via stack on the vbn column, and the top plate of CDP (vdda) on metal4 over the top of CDN. Both bottom plates take a via2 in their contact strips, vssa from the rail and vbp on metal2 under CDN. Every metal3 landing keeps at least 1.2 um from the bottom plates.

The inner nets nr and start are labelled, so bias_startup probes them on the extracted cell too. With the layout key in signoff/adc10.toml, `signoff sim signoff/adc10.toml bias_startup` reads 0 us at tt and 0.200 us at ss (0 us and 0.135 us on the schematic, limit 5 us). v(nr) settles at 90.9 mV at tt and 66.0 mV at ss against 91.3 mV and 68.4 mV on the schematic. Most of that 3.4% at ss comes from MN2, which the extraction gives as four single-finger devices where the schematic has one device with nf = 4. The schematic's ss run of `signoff sim signoff/adc10.toml bias_startup --corner ss --schematic`, rerun in ngspice with MN2 written as four such devices, reads 66.3 mV.

## Amplifier

The amplifier is drawn by layout/ota.tcl, which Magic runs in batch (`make layouts`). Every transistor, resistor and capacitor is a kit device cell (sky130::*_draw through `magic::gencell_makecell`) with its own guard ring. The wiring is drawn as rectangles in the top cell, which runs horizontal buses on metal 2 and vertical trunks on metal 3. The cell measures 86.9 × 46.9 um (4073 um², ota.area_um2 from `signoff run signoff/mdac.toml --only drc,lvs`).

The p half lies at x < 0 and the n half is its mirror image about x = 0. The rows, from the bottom, are:

| Row | Devices |
|---|---|
| NMOS | MNdr, cascode and sink in one shared diffusion (MNcas, MNsink), MNtail, with MNcm and MNlb at the ends |
| deep n-well | MNinp and MNinn in one row of 26 fingers, with an n-tap ring on vdda and a p-tap ring on tail |
| PMOS loads | MPcas, MPfix, MPctl for both halves |
| second stage | MPld, MPlb, MPcmd |
| sides | Rz next to Cc (23 × 23 um MIM) |

Matching is drawn as follows:

- The input pair's drain contacts read A B B A A B B A A B B A, so each device has six drain contacts and twelve fingers, and both have the same centroid. The outer fingers are dummies, with their gate, source and drain tied to tail.
- MPctl (the folded loads that the CM loop controls) is drawn the same way, with its drains reading A B B A and a dummy finger on vdda at each end.
- MPfix has one finger per device, so it can't be split without changing nf. Each half is drawn with a dummy finger on vdda at its outer side, and the two halves are mirrored about the axis.

## Common-mode feedback

The CMFB is drawn by layout/cmfb.tcl. The outp side lies at x < 0 and the outn side is its mirror image about x = 0. The two 7 x 7 um sense capacitors abut at the axis and share their bottom plate (cmc), and the 5 x 5 um refresh capacitors sit mirrored outside them. The lvt switches form two rows under the capacitors, NMOS below PMOS, with metal2 tracks for the clock phases and metal3 and metal4 risers to the capacitor plates. The cell measures 34.4 x 19.4 um (cmfb.area_um2 = 669 from `signoff run signoff/mdac.toml --only drc,lvs`).

## Capacitor array

The array is drawn by layout/mdac_array.tcl, which Magic runs in batch (`make layouts`). The MIM units of both sizes are drawn as layers (capm, its via3 field and metal4 on a metal3 plate), so the 11.03 um units and the 1.265 um trim units are contacted the same way. Every transistor is a kit cell from `magic::gencell_makecell`. The cell measures 193.9 × 96.6 um (18731 um², mdac_array.area_um2).

The p half lies at x < 0 and the n half is its mirror image about x = 0. From the bottom, the cell holds:

| Band | Contents |
|---|---|
| MIM array | one ring of 24 dummy units around both C1/C2 cores, C3 (2 × 2 on one plate) and the trim rows outside the ring |
| source/drain channel | 18 metal2 tracks, one for each switched net, split at the axis where the halves differ |
| NMOS row | with a substrate tap strip (vssa) below |
| gate channel | 28 metal2 tracks, one for each switch phase and trim line |
| PMOS row | in one n-well, with an n-tap strip (vdda) above |

Matching is drawn as follows:

- Each core has two rows of four units, reading A B B A and B A A B (A = C1, B = C2), so C1 and C2 share their centroid. Both cores sit inside one ring of dummy units whose plates are shorted by a via3 and tied to vssa by a metal1 ring, so LVS drops them.
- The trim row and its copy are identical in geometry and unit order (bits 2, 1, 0 behind the bridge capacitor, the bridge capacitor, bits 4 and 3), with the units of one bit on one plate. Only their wiring differs.
- Bottom plates are reached by via2 in a tab above each capm, and top plates by metal4. Every net leaves the array on a metal4 riser and drops to its source/drain track. The switch columns stand at fixed distances from the axis, and the script stops with an error where a column's metal3 vertical would meet a riser's landing.
- The trim row's top plate has no riser of its own. It runs on at metal4 to the copy's top-plate riser at the array's edge, and a vcm riser stands between that riser and the bit 3 riser. A second vcm riser stands between bit 0's riser and the bridge node's link, and bit 0's via sits 0.35 um in from the centre of its tab. That riser is joined to the neighbouring vcm vertical at the vcm track.
- Every column puts its net a on the outer vertical on both halves, except the two c3b/vcm columns of the n half, where the mirrored verticals would meet the landings of bit 0 and of the bridge. The summing node then meets the same neighbours on each half.

### Source/drain channel

The channel is where the wiring could bypass the bridge. A metal3 vertical that crosses a metal2 track couples about 0.1 fF to it, and two adjacent tracks couple about 0.09 fF per um, while the finest trim step is 0.5 fF. The tracks are therefore ordered by what each net does while C1 steps in the amplification phase. The top plate and the summing node take the charge, the bridge nodes float, and bot1, bot2, out, c3a and the trim lines are driven. vcm and c3b stay still.

| Slot (from y = 55.0, 0.6 um pitch) | Net |
|---|---|
| 0 | vcm |
| 1 | top |
| 2 | vcm screen, from the outer end to 50 um from the axis |
| 3 | bridge |
| 4 | bridgec |
| 5 | vcm shield |
| 6 to 10 | bot2, tb3, tb1, tb4, tb0 |
| 11 | tb2 inside, c3a outside |
| 12 | bot1 inside (carried on to 75.7 um from the axis), c3b outside |
| 13 | vcm guard, over x's whole length |
| 14 | x (port track), over x's metal1 run a vcm shield 0.5 um wide beside the out track |
| 15 to 18 | out, vin, vrefp, vrefn (port tracks) |

A vertical comes down from the devices to its own track, so it crosses only the tracks above it. The floating and charge-taking nets therefore sit low in the channel, and the driven nets above them. The shield and the screen are tied to every vcm vertical that crosses them. The summing node x is forced to slot 14 by its port, and every trim vertical reaches past it. Under the trim switches x therefore runs on metal1 for 24 um, and bot1 fills slot 12 as far as the C3 columns, so that no trim track faces x. The guard in slot 13 keeps bot1 off x. In the hold phase x is the summing node of the hold loop, and bot1 then steps from the sub-DAC level to the output, so a capacitance between them leaves part of that step in the held residue (2.19 fF a side gave 0.2% of it, doc/failures.md, Layout). The guard moved every track above it 0.6 um up, and layout/mdac.tcl places the amplifier and the port pads 0.6 um higher to match.

The out track must not face x either. Any capacitance from out straight to x bypasses C2. The trim sees it as part of C2, because its C2 step moves the outputs, but it holds no charge at sampling, so it lowers the input gain by Cox/(2·C2) and leaves the DAC gain alone. x therefore stays on metal1 out to 75 um from the axis. Beside the out track it runs 0.3 um below slot 13, with a vcm line on metal1 between it and the out track and the slot-13 vcm shield above it. In the reset switch's column x lands above the out track (at the vin slot, which is empty there) and drops to its run on metal1, a vcm shield on metal3 stands between the out and x verticals, and the two devices carry metal1 only on the half of each contact that its bus leaves from (`viadrn`/`viasrc` at 40%). The dummy ring is tied to the substrate strip on the axis, because x now crosses the ring's former ties.

| Coupling, each side | Before | After | With the guard |
|---|---|---|---|
| out to x (Cox) | 4.88 fF | 0.60 fF | 0.60 fF |
| bot1 to x | 4.0 fF | 2.2 fF | 0.42 fF |
| bot2 to x | 2.6 fF | 2.4 fF | 2.29 fF |
| bit 0 to the bridge node | 0.78 fF | 0.48 fF | |

The first two columns are the Cw elements of build/extracted/mdac_array.spice from `signoff extract signoff/adc10.toml mdac_array`, and the last is build/signoff/mdac/netlists/mdac_array.spice from `signoff run signoff/mdac.toml --only pex`. Of the 0.60 fF, about 0.47 fF lies in the reset switch's own contacts, and the rest in the metal1 run and the drop under the out track. x and out each gain about 7 fF to vcm.

The bridge track is about 66 um long and carries about 20 fF of wiring to vcm, bridgec and the substrate, which would shrink the bridged bits to about 0.037% a step. The screen between the top plate and the bridge node therefore stops 50 um from the axis. Over the last 35 um the bridge track faces the top plate across the empty screen slot, which adds about 1.5 fF in parallel with the bridge capacitor and brings the bridged step back to about 0.05% (bridgep to topp 1.9 fF of wiring in all, from `signoff extract signoff/adc10.toml mdac_array`). The screen's end is the one tuning value. Each 5 um moves the bridged step by about 0.001%.

The port labels stay where layout/mdac.tcl expects them. The column positions are fixed for the same reason, because the core drops onto the out track at 64 um from the axis and onto the vssa strip at -71.9 um, between two columns.

### Trim after extraction

With the extracted array in a scratch copy of signoff/adc10.toml (an added `[[cell]]` with `name = "mdac_array"` and `layout = "build/layout/mdac_array.gds"`, here signoff/adc10.toml), `signoff sim signoff/adc10.toml trim_steps --corner CORNER` gives:

| Corner | step_min_pct | step_max_pct | span_low_pct | span_high_pct | c1_c2_code16_pct |
|---|---|---|---|---|---|
| tt | 0.0371 | 0.0639 | -0.921 | 0.731 | -0.090 |
| ss | 0.0438 | 0.0678 | -1.002 | 0.805 | -0.085 |
| ff | 0.0307 | 0.0609 | -0.852 | 0.654 | -0.102 |
| ff_1v62 | 0.0306 | 0.0608 | -0.849 | 0.645 | -0.099 |

The schematic gives 0.0475 to 0.0614% a step. At tt the two halves agree within 0.002% on every step. Bits 1 and 2 weigh 0.102% and 0.203%, so the bridged section steps by about 0.051%. Bit 0 weighs 0.063%. Its riser and via no longer face the bridge node's link (0.48 fF from bit 0 to the bridge node, 0.78 fF before), but x on metal1 beside the ends of the trim tracks couples 0.135 fF straight from bit 0 to x, which the bridge does not divide. Every odd code therefore steps 0.063%, and the narrowest step, from code 3 to 4, is 0.037%. The handover to bit 3 (code 7 to 8) is 0.052%. At ff the MIM units are 11% smaller while the extracted wiring stays the same, so the steps are smallest there.

With the out-to-x coupling gone, C1 is 0.09 to 0.10% below C2 at code 16. What remains is mostly the x vertical of the reset switch beside the bot2 vertical of the neighbouring bot2/out column (2.4 fF), which adds to C2 only. The trim averaged over both sides is nearest zero at code 17 at tt (-0.010%, p 0.007% and n -0.027%), and trim/production_code holds 17. With that code, `signoff sim signoff/adc10.toml adc_dc --corner tt --at vin=-0.781,0.779 -j 2` reads codes 12 and 1010 (error 0.16 and 0.56 LSB, ideal 12.16 and 1010.56), as the array's schematic does at code 16. At code 23 with the former wiring the same run read 13 and 1009, a gain 0.24% low. The guard in slot 13 took 1.8 fF of bot1 to x away, which had counted as part of C1, and trim_steps at tt then reads C1 nearest C2 at code 21 (+0.022%, p 0.039% and n 0.006%; code 20 gives -0.037%), (`signoff sim signoff/adc10.toml trim_steps --corner tt`). make trim on the guarded array picked 25. The four codes more make up for the output side's coupling straight into x (bot2 to x 2.29 fF and out to x 0.60 fF a side), which trim_steps counts as part of C2 but which held no charge at sampling.

Transmission gates are drawn as columns, the NMOS below and the PMOS above, with both devices' sources and drains on metal2 buses joined by metal3 verticals. At L = 0.15 um the kit puts the gate contacts of alternate fingers at opposite ends, so a poly bar joins all fingers at the end that is wired. The five trim inverters sit on the axis and are shared by both halves.

Antenna rules are not run, because signoff does not run them. The planted layout fault (tests/faults/ota_missing_tail_via.patch) leaves out the via that joins the input pair's tail to the tail source, and LVS of signoff/mdac.toml catches it.
