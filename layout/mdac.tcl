# The array sits at the origin with its axis on x = 0, the amplifier on the same axis above it, and
# the CMFB, mirrored, to the left of the amplifier. Coordinates are in um.

set out build/layout/mdac.gds

drc off
snap internal
gds unique yes
foreach leaf {mdac_array ota cmfb} {gds read build/layout/$leaf.gds}
cellname create mdac
load mdac

# DRAWING HELPERS
source layout/draw.tcl

# Metal4 drop from a wire down to a metal1 strip or a metal2 track
proc drop {x y bottom} {
    if {$bottom eq "m1"} {via1 $x $y}
    via2 $x $y
    via3 $x $y
}

# Metal2 from (x1, y1) to a metal3 column, down it, and metal2 on to (x2, y2)
proc jog {x1 y1 column x2 y2} {
    hwire m2 $x1 $column $y1 0.3
    via2 $column $y1
    vwire m3 $column $y1 $y2 0.4
    via2 $column $y2
    hwire m2 $column $x2 $y2 0.3
}

# Port label on a small pad of its own metal
proc pad_pin {name layer x y} {
    square $layer $x $y 0.1
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# PLACEMENT
# The amplifier's lowest shapes sit 1.3 um above the array's n-well. The CMFB is mirrored so that its
# outp half faces the amplifier.
set ota_y 102.2
set cmfb_x -63.65
set cmfb_y [expr {$ota_y + 24.0}]
box values 0 0 0 0
getcell mdac_array child 0 0 parent 0 0
getcell ota child 0 0 parent 0um ${ota_y}um
getcell cmfb h child 0 0 parent ${cmfb_x}um ${cmfb_y}um

# Leaf points in core coordinates. CMFB points are given in its unmirrored frame.
proc amp {x y} {
    global ota_y
    list $x [expr {$ota_y + $y}]
}
proc cm {x y} {
    global cmfb_x cmfb_y
    list [expr {$cmfb_x - $x}] [expr {$cmfb_y + $y}]
}

# ARRAY LEVELS
set vdda_y 96.6
set vssa_y 66.7
set vcm_y 55.0
set sum_y 63.4
set out_y 64.0

# VSSA
# The amplifier's rail drops on the axis to the array's substrate strip, between the summing nodes.
lassign [amp 0 -1.4] x y
drop $x $y m2
vwire m4 0 $vssa_y $y 0.8
drop 0 $vssa_y m1

# The CMFB's substrate strip is extended on its outer side to a gap between the array's switch columns.
lassign [cm 6.4 -2.6] x1 y
lassign [cm 8.5 -2.6] x2
hwire m1 $x1 $x2 $y 0.6
lassign [cm 8.25 -2.6] x y
drop $x $y m1
vwire m4 $x $vssa_y $y 0.8
drop $x $vssa_y m1

# VDDA
# The amplifier's deep n-well trunks continue on metal4 to the array's n-well strip.
foreach sign {-1 1} {
    set x [expr {$sign * 12.21}]
    lassign [amp $x 12.0] x y
    via3 $x $y
    vwire m4 $x $vdda_y $y 0.8
    drop $x $vdda_y m1
}
lassign [cm 6.4 7.6] x1 y
lassign [cm 10.05 7.6] x2
hwire m1 $x1 $x2 $y 0.6
lassign [cm 9.8 7.6] x y
drop $x $y m1
vwire m4 $x $vdda_y $y 0.8
drop $x $vdda_y m1

# SUMMING NODES
# Each half's x track is carried from its inner end towards the axis and rises on metal4 straight
# into the input pair's gate bus, so neither summing node runs beside a clock track.
# xp drives the inverting input (inn) for outp.
foreach net {xp xn} sign {-1 1} gate_y {7.225 12.775} {
    set x [expr {$sign * 3.0}]
    hwire m2 $x [expr {$sign * 14.0}] $sum_y 0.3
    drop $x $sum_y m2
    lassign [amp $x $gate_y] x y
    vwire m4 $x $sum_y $y 0.4
    drop $x $y m2
}

# RESIDUE
# Each output leaves its Miller capacitor's bottom-plate strip below the CMFB and drops onto the
# array's out track at the same distance from the axis on both sides.
set strip_x 43.17
set drop_x 64.0
foreach sign {-1 1} {
    lassign [amp [expr {$sign * $strip_x}] 17.5] x y
    hwire m4 $x [expr {$sign * $drop_x}] $y 0.5
    vwire m4 [expr {$sign * $drop_x}] $out_y $y 0.5
    drop [expr {$sign * $drop_x}] $out_y m2
}

# outp reaches its sense capacitor's lead under the refresh capacitor. outn crosses above the
# amplifier and lands on its sense capacitor's top plate from above.
lassign [amp -$strip_x 31.5] x y
lassign [cm -5.0 7.5] xl
hwire m4 $x $xl $y 0.5
lassign [amp $strip_x 39.3] x y1
lassign [amp $strip_x 41.0] x y2
vwire m4 $x $y1 $y2 0.5
lassign [cm 5.0 15.5] xl yl
hwire m4 $x $xl $y2 0.5
vwire m4 $xl $yl $y2 0.5

# CMC AND VBN
# Both run on metal3 down the gap between the amplifier and the CMFB and enter the amplifier
# under its Miller capacitor.
set cmc_x -45.0
set vbn_x -45.8
lassign [amp -19.5 1.775] x y1
lassign [cm -1.1 0.9] xc y2
jog $x $y1 $cmc_x $xc $y2

lassign [amp -5.655 -2.775] x y1
lassign [cm -6.4 2.1] xc y2
jog $x $y1 $vbn_x $xc $y2

# VCM
# The array's vcm track is carried past its outer end and up the array's edge to the CMFB's track.
set edge_x -97.6
lassign [cm 6.4 3.9] xc y
hwire m2 -93.75 $edge_x $vcm_y 0.3
via2 $edge_x $vcm_y
vwire m3 $edge_x $vcm_y $y 0.4
via2 $edge_x $y
hwire m2 $edge_x $xc $y 0.3

# PORTS
# Every port is labelled on the leaf pin that carries it.
set array_pins {
    vdda m1 0.0 96.6  vssa m1 0.0 66.7
    vinp m2 -57.68 64.6  vinn m2 45.3 64.6  vrefp m2 -53.62 65.2  vrefn m2 -55.88 65.8
    vcm m2 -93.4 55.0  outp m2 -71.6 64.0  outn m2 49.16 64.0
}
set amp_pins {vbn -2.775 vbcn 1.775 vbp 30.02 vbcp 28.52}
set trim_pins {
    trim0 -22.57 83.85  trim1 -27.69 85.05  trim2 -32.41 86.25  trim3 -37.13 87.45
    trim4 -41.85 88.65
}
set cmfb_pins {c1 -1.1 c1b 6.3 c2 -1.7 c2b 6.9}
set phase_pins {
    p1a -9.21 73.05  p1ab -9.91 73.65  p2a -77.99 74.25  p2ab -78.69 74.85
    p1d -83.77 76.65  p1db -84.47 77.25  ptd -80.55 75.45  ptdb -81.25 76.05
    pta -17.15 82.65  ptab -17.85 83.25  pcv -72.65 77.85  pcvb -73.35 78.45
    dacp 56.68 81.45  dacpb -54.49 82.05  dacn -56.28 80.25  dacnb 54.41 80.85
    dacz -51.19 79.05  daczb -52.15 79.65
}
foreach {name layer x y} $array_pins {pad_pin $name $layer $x $y}
foreach {name y} $amp_pins {
    lassign [amp 0 $y] x y
    pad_pin $name m2 $x $y
}
foreach {name x y} $trim_pins {pad_pin $name m2 $x $y}
foreach {name y} $cmfb_pins {
    lassign [cm 0 $y] x y
    pad_pin $name m2 $x $y
}
foreach {name x y} $phase_pins {pad_pin $name m2 $x $y}

# OUTPUT
select top cell
property generated_by "layout/mdac.tcl in Magic batch mode"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
