# Layout notes: the MDAC core

Each entry gives what failed or blocked the core, the cause and the fix. The checks are `signoff run signoff/mdac.toml --only drc,lvs,pex` and `signoff extract signoff/mdac.toml mdac`.

- **Core 0.8 um too tall with the amplifier stacked on the array.** The amplifier's bias and CM devices (MNcm, MNlb) took a row of their own under the NMOS row, so the amplifier was 54.2 um tall and the stack 150.8 um before any gap. Both devices now sit at the ends of the NMOS row, under the Miller capacitors, with their drains carried on metal2 under the row to the vcp and vlp trunks. The amplifier is 46.9 um tall, and the core 144.8 um with 1.3 um between the amplifier and the array's n-well.
- **No free metal3 under the CMFB for its substrate drop.** The array's switch columns leave few gaps at its substrate strip (y = 66.1 um), and the first choice of x = -75.65 um lay on a column's metal3 vertical. The drop was moved to x = -71.9 um, in a gap found from the built GDS, and the CMFB's tap strip is extended to it.
- **The array's out vias are not mirror images.** Its switch columns are placed outwards until they clear the risers, so the out track's vias sit at different distances from the axis on the two halves (-45.1 um against 49.96 um). Both outputs therefore drop onto their tracks through vias of their own, 64 um from the axis, where neither half has metal3 or metal4.
- **Leaf pins can't be found by name in batch mode.** Magic's `findlabel` needs a layout window, which `magic -dnull` has not got. The pin positions of the leaves are written out in layout/mdac.tcl, which therefore relies on the array keeping its pin positions.
- **Same-named kit cells in two leaves.** Each leaf script names its kit cells with Magic's generated suffixes, so two leaves could carry different cells of the same name. The core reads the leaves with `gds unique yes`, which renames a repeated cell in place of overwriting it.

No DRC or LVS error was met in the core itself: the first full build passed DRC in Magic and KLayout and matched 223 devices and 40 ports.
