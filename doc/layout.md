# Layout of the MDAC core

The core is drawn leaf by leaf, each by a short Magic Tcl script in layout/ that places and wires its own devices from the kit's generators (`make layouts` builds them under build/layout/). The amplifier and the common-mode feedback are drawn; the capacitor array and the placement of the three (mdac.tcl) are not yet, and stand on signoff/pending. `signoff run signoff/mdac.toml` checks DRC in Magic and KLayout and LVS for every drawn leaf.

## Amplifier

The amplifier is drawn by layout/ota.tcl, which Magic runs in batch (`make -f layout/ota.mk build/layout/ota.gds`). Every transistor, resistor and capacitor is a kit device cell (sky130::*_draw through `magic::gencell_makecell`) with its own guard ring. The wiring is drawn as rectangles in the top cell, which runs horizontal buses on metal 2 and vertical trunks on metal 3. The cell measures 87 × 54 um (4707 um², ota.area_um2 from the drc and lvs run below).

The p half lies at x < 0 and the n half is its mirror image about x = 0. The rows, from the bottom, are:

| Row | Devices |
|---|---|
| bias and CM | MNcm, MNlb |
| NMOS | MNdr, cascode and sink in one shared diffusion (MNcas, MNsink), MNtail |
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

Antenna rules are not run, because signoff does not run them. The planted layout fault (tests/faults/ota_missing_tail_via.patch) leaves out the via that joins the input pair's tail to the tail source, and LVS of signoff/mdac.toml catches it.
