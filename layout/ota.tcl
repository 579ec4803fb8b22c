file mkdir build/layout
cd build/layout
drc off
snap internal
cellname create ota
load ota

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hbus {x1 x2 y} {
    set lo [expr {min($x1, $x2) - 0.2}]
    set hi [expr {max($x1, $x2) + 0.2}]
    rect m2 $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
}

proc trunk {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.2}]
    set hi [expr {max($y1, $y2) + 0.2}]
    rect m3 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# DEVICES
# Each device is one kit cell with its own guard ring, placed with its centre at (x, y).
# Contact i and finger j sit at x + (i - nf/2) p and x + (j + 1/2 - nf/2) p, with p = l + 0.29.
proc mos {name device w l nf x y} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf guard 1 \
        viagl 100 viagr 100]
    load ota
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    if {[string match *pfet* $device]} {set polygap 0.32} else {set polygap 0.275}
    set pitch [expr {$l + 0.29}]
    set corex [expr {($nf - 1) * $pitch + $l + 0.58}]
    set corey [expr {$w + 2 * ($polygap + 0.165)}]
    dict set dev $name [dict create x $x y $y w $w nf $nf pitch $pitch \
        ringx [expr {($corex + 0.85) / 2}] ringy [expr {($corey + 0.69) / 2}] \
        pad [expr {$w / 2.0 + $polygap}]]
}

proc field {name key} {
    global dev
    return [dict get $dev $name $key]
}

proc cx {name i} {
    expr {[field $name x] + ($i - [field $name nf] / 2.0) * [field $name pitch]}
}

proc gx {name j} {
    expr {[field $name x] + ($j + 0.5 - [field $name nf] / 2.0) * [field $name pitch]}
}

proc pady {name side} {
    if {$side eq "top"} {
        expr {[field $name y] + [field $name pad]}
    } else {
        expr {[field $name y] - [field $name pad]}
    }
}

# Contacts to an m2 bus at y
proc contacts {name list y} {
    foreach i $list {via1 [cx $name $i] $y}
}

# Guard ring sides to an m2 bus at y
proc ring {name y} {
    set x [field $name x]
    set half [field $name ringx]
    via1 [expr {$x - $half}] $y
    via1 [expr {$x + $half}] $y
}

# Gate contacts of a row of fingers to an m2 bus on that row
proc gates {name side list} {
    set y [pady $name $side]
    foreach j $list {via1 [gx $name $j] $y}
}

# Finger j's gate tied to contact i in metal 1 on the side given (dummies, diodes)
proc dummy {name j i side} {
    set y [pady $name $side]
    set sx [cx $name $i]
    set gxj [gx $name $j]
    set edge [expr {[field $name w] / 2.0 - 0.1}]
    if {$side eq "top"} {
        set ystrip [expr {[field $name y] + $edge}]
    } else {
        set ystrip [expr {[field $name y] - $edge}]
    }
    rect m1 [expr {min($sx, $gxj) - 0.115}] [expr {$y - 0.13}] \
        [expr {max($sx, $gxj) + 0.115}] [expr {$y + 0.13}]
    rect m1 [expr {$sx - 0.115}] [expr {min($y, $ystrip) - 0.115}] \
        [expr {$sx + 0.115}] [expr {max($y, $ystrip)}]
}

# Gate row of fingers first to last shorted in metal 1
proc gatebar {name side first last} {
    set y [pady $name $side]
    rect m1 [expr {[gx $name $first] - 0.23}] [expr {$y - 0.115}] \
        [expr {[gx $name $last] + 0.23}] [expr {$y + 0.115}]
}

# PLACEMENT
# Coordinates are in um. The p half lies at x < 0, and the n half is its mirror image about x = 0.
# Rows from the bottom are the NMOS row with the bias and CM devices at its ends, the input pair in
# deep n-well, the PMOS loads and cascodes, and the second-stage loads. The capacitors and nulling
# resistors sit at the sides.
foreach side {p n} sign {-1 1} {
    mos mcs$side nfet_01v8 4 1 2 [expr {$sign * 6.3}] -0.5
    mos mdr$side nfet_01v8 5 0.5 4 [expr {$sign * 11.3}] 0
    mos mfix$side pfet_01v8 9 1 2 [expr {$sign * 7.0}] 25.2
    mos mcas$side pfet_01v8 6 1 2 [expr {$sign * 11.5}] 25.2
    mos mld$side pfet_01v8 10 0.5 12 [expr {$sign * 8.5}] 37.1
}
mos mtail nfet_01v8 5 1 4 0 0
mos mcm nfet_01v8 4 1 1 -17 -0.5
mos mlb nfet_01v8 2 1 1 17 -1.5
mos pair nfet_01v8_lvt 5 0.5 26 0 10
mos mctl pfet_01v8 4.75 0.5 10 0 25.2
mos mplb pfet_01v8 8 0.5 1 -1.655 36.1
mos mcmd pfet_01v8 3 0.5 2 1.26 35.6

set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 2 guard 1 viagl 100 viagr 100]
set ccell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 23 l 23]
load ota
box values 0 0 0 0
getcell $rcell child 0 0 parent -16um 29um
getcell $rcell child 0 0 parent 16um 29um
getcell $ccell h child 0 0 parent -31um 28um
getcell $ccell child 0 0 parent 31um 28um

# One n-well under every PMOS, because the gaps between the device wells are under the 1.27 um rule
rect nwell -14.075 19.605 14.075 43.195

# DEEP N-WELL under the input pair
# The kit's ring procedure draws an n-tap ring on n-well and fills it with deep n-well.
set ringpar [dict merge $sky130::ruleset [dict create plus_diff_type nsd plus_contact_type nsc \
    sub_type dnwell guard_sub_type nwell guard_sub_surround 0.8 full_metal 1 \
    viagl 100 viagr 100 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100]]
tech unlock *
box values 0um 10um 0um 10um
sky130::guard_ring 24.42 9.31 $ringpar
tech revert

# NMOS ROW
set vssa_y -1.4
set mid_y 0.6
hbus -13.45 13.45 $vssa_y
foreach side {p n} sign {-1 1} {
    set mcs mcs$side
    set mdr mdr$side
    if {$sign < 0} {set outer 0; set inner 2} else {set outer 2; set inner 0}

    # o1 and sp share the cascode stack's diffusion
    contacts $mcs $inner $vssa_y
    ring $mcs $vssa_y
    set o1x [expr {$sign * 8.6}]
    via1 [cx $mcs $outer] $mid_y
    hbus [cx $mcs $outer] $o1x $mid_y
    via2 $o1x $mid_y

    contacts $mdr {0 2 4} $vssa_y
    ring $mdr $vssa_y
    contacts $mdr {1 3} $mid_y
    hbus [cx $mdr 1] [cx $mdr 3] $mid_y
    via2 [expr {$sign * 11.3}] $mid_y

    # second-stage gates on o1
    gates $mdr top {0 1 2 3}
    hbus [gx $mdr [expr {$sign < 0 ? 0 : 3}]] $o1x [pady $mdr top]
    via2 $o1x [pady $mdr top]
}
contacts mtail {0 2 4} $vssa_y
ring mtail $vssa_y
contacts mtail {1 3} $mid_y
hbus [cx mtail 1] [cx mtail 3] $mid_y
via2 0 $mid_y

# vbn on the bottom gate row, vbcn on the top one
gates mtail bot {0 1 2 3}
foreach side {p n} sign {-1 1} {
    if {$sign < 0} {set cas 0; set sink 1} else {set cas 1; set sink 0}
    gates mcs$side bot $sink
    gates mcs$side top $cas
}
hbus [gx mcsp 1] [gx mlb 0] [pady mtail bot]
hbus [gx mcsp 0] [gx mcsn 1] [pady mcsp top]

# BIAS AND CM DEVICES
# mcm and mlb sit at the ends of the NMOS row. Their drains run under the row on metal2 to the
# vcp and vlp trunks, and mlb's gate sits on the vbn bus.
set feed_y -3.5
set drain_y -2.2
contacts mcm 0 $vssa_y
ring mcm $vssa_y
contacts mlb 1 $vssa_y
ring mlb $vssa_y
hbus [expr {-17 - [field mcm ringx]}] [expr {17 + [field mlb ringx]}] $vssa_y
gates mcm top 0
hbus [gx mcm 0] -19.5 [pady mcm top]
gates mlb bot 0
foreach name {mcm mlb} contact {1 0} trunkx {-1.855 1.855} {
    set x [cx $name $contact]
    via1 $x $drain_y
    via2 $x $drain_y
    trunk $x $drain_y $feed_y
    via2 $x $feed_y
    hbus $x $trunkx $feed_y
    via2 $trunkx $feed_y
}

# INPUT PAIR
# Drain contacts 2, 4, ... 24 read A B B A A B B A A B B A (A = fp, B = fn), each between two
# fingers of its own device; fingers 0 and 25 are dummies tied to the tail.
set tail_y 8.4
set fp_y 10.0
set fn_y 11.6
set tails {0 26}
for {set i 1} {$i < 26} {incr i 2} {lappend tails $i}
contacts pair $tails $tail_y
ring pair $tail_y
hbus [expr {-[field pair ringx]}] [field pair ringx] $tail_y
trunk 0 $mid_y $tail_y
via2 0 $tail_y
set adrains {2 8 10 16 18 24}
set bdrains {4 6 12 14 20 22}
contacts pair $adrains $fp_y
contacts pair $bdrains $fn_y
hbus [cx pair 2] [cx pair 24] $fp_y
hbus [cx pair 4] [cx pair 22] $fn_y
foreach i $adrains {gates pair top [list [expr {$i - 1}] $i]}
foreach i $bdrains {gates pair bot [list [expr {$i - 1}] $i]}
hbus [gx pair 1] [gx pair 24] [pady pair top]
hbus [gx pair 3] [gx pair 22] [pady pair bot]
dummy pair 0 0 bot
dummy pair 25 26 bot

# deep n-well ring to vdda
foreach sign {-1 1} {
    set x [expr {$sign * 12.21}]
    via1 $x 12.0
    via2 $x 12.0
}

# FOLDED CASCODE LOADS
# mctl holds both halves: drain contacts 2 4 6 8 read A B B A, fingers 0 and 9 are dummies.
set vdd2_y 23.4
set fpx_y 24.6
set fnx_y 25.8
set o1_y 27.0
hbus [expr {-11.5 - [field mcasp ringx]}] [expr {11.5 + [field mcasn ringx]}] $vdd2_y
contacts mctl {0 1 3 5 7 9 10} $vdd2_y
ring mctl $vdd2_y
contacts mctl {2 8} $fpx_y
contacts mctl {4 6} $fnx_y
gatebar mctl top 1 8
dummy mctl 0 0 bot
dummy mctl 9 10 bot
via1 -1.855 [pady mctl top]
via2 -1.855 [pady mctl top]

foreach side {p n} sign {-1 1} {
    set mfix mfix$side
    set mcas mcas$side
    if {$sign < 0} {
        set vdd {0 1}; set drain 2; set gate 1; set dum 0; set far 0
        set fy $fpx_y
    } else {
        set vdd {1 2}; set drain 0; set gate 0; set dum 1; set far 2
        set fy $fnx_y
    }
    contacts $mfix $vdd $vdd2_y
    ring $mfix $vdd2_y
    contacts $mfix $drain $fy
    gates $mfix top $gate
    dummy $mfix $dum $far bot

    ring $mcas $vdd2_y
    contacts $mcas {0 2} $fy
    contacts $mcas 1 $o1_y
    gates $mcas top {0 1}

    set o1x [expr {$sign * 8.6}]
    set rx [expr {$sign * 16}]
    hbus $rx $o1x $o1_y
    via2 $o1x $o1_y
    trunk $o1x $mid_y $o1_y
    via1 $rx $o1_y

    set fx [expr {$sign * 4.5}]
    via2 $fx $fy
    trunk $fx $fy [expr {$sign < 0 ? $fp_y : $fn_y}]
    via2 $fx [expr {$sign < 0 ? $fp_y : $fn_y}]
}
hbus [cx mcasp 0] [cx mctl 8] $fpx_y
hbus [cx mctl 2] [cx mcasn 2] $fnx_y
hbus [gx mfixp 1] [gx mfixn 0] [pady mfixp top]
hbus [gx mcasp 0] [gx mcasn 1] [pady mcasp top]

# SECOND-STAGE LOADS AND BIAS DIODES
set vdd1_y 35.1
set out_y 36.7
set vlp_y [pady mldp bot]
hbus [expr {-8.5 - [field mldp ringx]}] [expr {8.5 + [field mldn ringx]}] $vdd1_y
foreach side {p n} sign {-1 1} {
    set mld mld$side
    contacts $mld {0 2 4 6 8 10 12} $vdd1_y
    ring $mld $vdd1_y
    contacts $mld {1 3 5 7 9 11} $out_y
    gates $mld bot {0 1 2 3 4 5 6 7 8 9 10 11}
    set capx [expr {$sign * 17.5}]
    hbus $capx [cx $mld [expr {$sign < 0 ? 11 : 1}]] $out_y
    via2 $capx $out_y
    rect m3 [expr {min($capx, $sign * 18.9)}] [expr {$out_y - 0.2}] \
        [expr {max($capx, $sign * 18.9)}] [expr {$out_y + 0.2}]

    set ox [expr {$sign * 11.3}]
    via2 $ox $out_y
    trunk $ox $mid_y $out_y

    set vx [expr {$sign * 12.21}]
    via2 $vx $vdd2_y
    via2 $vx $vdd1_y
    trunk $vx 12.0 $vdd1_y
}
hbus [gx mldp 0] [gx mldn 11] $vlp_y

contacts mplb 0 $vdd1_y
ring mplb $vdd1_y
dummy mplb 0 1 bot
gates mplb bot 0
via2 1.855 $vlp_y
trunk 1.855 $feed_y $vlp_y

contacts mcmd {0 2} $vdd1_y
ring mcmd $vdd1_y
gatebar mcmd bot 0 1
dummy mcmd 0 1 bot
set vcp_y [pady mcmd bot]
via1 [cx mcmd 1] $vcp_y
hbus -1.855 [cx mcmd 1] $vcp_y
via2 -1.855 $vcp_y
trunk -1.855 $feed_y $vcp_y

# MILLER CAPACITORS AND NULLING RESISTORS
# The top plate (zp, zn) is reached in metal 4 from a via stack on the resistor's upper end.
foreach sign {-1 1} {
    set rx [expr {$sign * 16}]
    via1 $rx 31.0
    via2 $rx 31.0
    via3 $rx 31.0
    rect m4 [expr {min($rx, $sign * 19.6)}] 30.8 [expr {max($rx, $sign * 19.6)}] 31.2
}

# PORTS
pin vdda m2 0 $vdd1_y
pin vssa m2 0 $vssa_y
pin inp m2 0 [pady pair top]
pin inn m2 0 [pady pair bot]
pin outp m3 -11.3 30.0
pin outn m3 11.3 30.0
pin cmc m2 -19.5 [pady mcm top]
pin vbn m2 0 [pady mtail bot]
pin vbcn m2 0 [pady mcsp top]
pin vbp m2 0 [pady mfixp top]
pin vbcp m2 0 [pady mcasp top]

# OUTPUT
select top cell
property generated_by "layout/ota.tcl in Magic batch mode"
writeall force
gds write ota.gds
quit -noprompt
