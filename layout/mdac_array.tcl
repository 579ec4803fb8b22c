# The p half lies at x < 0 and the n half is its mirror image about x = 0.
# Coordinates are in um. From the bottom: the MIM array, the source/drain channel, the NMOS
# row, the gate channel and the PMOS row.

set out build/layout/mdac_array.gds

drc off
snap internal
cellname create mdac_array
load mdac_array

# DRAWING HELPERS
source layout/draw.tcl

# MIM UNIT
# capm with its via3 field and metal4 on a metal3 plate. The plate carries a tab above the
# capm for the bottom-plate via, so every unit is contacted the same way.
proc mim {x y size tab} {
    set h [expr {$size / 2.0}]
    set c [expr {$h - 0.2}]
    rect m3 [expr {$x - $h - 0.14}] [expr {$y - $h - 0.14}] [expr {$x + $h + 0.14}] [expr {$y + $h + $tab}]
    square m4 $x $y [expr {$c + 0.005}]
    square mimcap $x $y $h
    square mimcc $x $y $c
}

# NET NAMES
proc net {name side} {
    if {$name in {vcm vrefp vrefn vdda vssa}} {return $name}
    if {[string match p* $side]} {return ${name}p} else {return ${name}n}
}

# ARRAY GEOMETRY
set unit 11.03
set px 12.6
set py 13.0
set big_tab 0.6
set row_y {5.655 18.655 31.655 44.655}
set big_via [expr {$unit / 2.0 + 0.32}]

# Landing points of the risers: net, x on the p side, y where the riser starts
set landings {}

# DUMMY RING
# Rows 0 and 3 and the outer columns. Each dummy has its plates shorted by a via3 on the tab,
# and every dummy is tied to vssa by a metal1 ring under the array.
set dummy_offset 4.5
foreach col {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {($col - 4.5) * $px}]
    set s [expr {$x < 0 ? -1 : 1}]
    foreach row {0 1 2 3} {
        if {$row in {1 2} && $col ni {0 9}} continue
        set y [lindex $row_y $row]
        mim $x $y $unit $big_tab
        set xs [expr {$x + $s * $dummy_offset}]
        set xt [expr {$x - $s * $dummy_offset}]
        via3 $xs [expr {$y + $big_via}]
        vwire m4 $xs [expr {$y + 5.0}] [expr {$y + $big_via}] 0.5
        via2 $xt [expr {$y + $big_via}]
        via1 $xt [expr {$y + $big_via}]
    }
}
set ring_x [expr {4.5 * $px - $dummy_offset}]
set ring_lo [expr {[lindex $row_y 0] + $big_via}]
set ring_hi [expr {[lindex $row_y 3] + $big_via}]
hwire m1 -$ring_x $ring_x $ring_lo 0.3
hwire m1 -$ring_x $ring_x $ring_hi 0.3
vwire m1 -$ring_x $ring_lo $ring_hi 0.3
vwire m1 $ring_x $ring_lo $ring_hi 0.3

# SWITCH BAND LEVELS
# Nets that share a slot have spans that do not overlap. The shield and screen slots carry vcm.
# The guard keeps C1's bottom-plate track off the summing node. Beside it, their 2.2 fF carried 0.2% of
# C1's step at p1d into the held residue, a per-digit error that the trim cannot remove.
set sd_tracks {vcm top screen bridge bridgec shield bot2 tb3 tb1 tb4 tb0 {tb2 c3a} {bot1 c3b}
    guard x out vin vrefp vrefn}
set gate_tracks {p1a p1ab p2a p2ab ptd ptdb p1d p1db pcv pcvb dacz daczb dacn dacnb dacp dacpb
    pta ptab trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b}
set pitch 0.6
set sd_y0 55.0
set i 0
set shield_y {}
set shield_kind {}
foreach slot $sd_tracks {
    foreach name $slot {
        if {$name in {shield screen guard}} {
            lappend shield_y [expr {$sd_y0 + $i * $pitch}]
            lappend shield_kind $name
        } else {
            set track($name) [expr {$sd_y0 + $i * $pitch}]
        }
    }
    incr i
}
set ptap_y [expr {$sd_y0 + [llength $sd_tracks] * $pitch + 0.3}]
set nrow_y [expr {$ptap_y + 3.3}]
set gate_y0 [expr {$nrow_y + 3.05}]
set i 0
foreach name $gate_tracks {
    set track($name) [expr {$gate_y0 + $i * $pitch}]
    incr i
}
set gate_top [expr {$gate_y0 + ([llength $gate_tracks] - 1) * $pitch}]
set prow_y [expr {$gate_top + 3.75}]
set ntap_y [expr {$prow_y + 3.6}]

# C1 AND C2
# Rows 1 and 2 of each half read A B B A and B A A B from the outer column (A = C1, B = C2).
# Each core column has a C1 line outside and a C2 line inside on metal2 under the units.
set bar1_y 52.2
set bar2_y 53.1
foreach side {p n} s {-1 1} {
    set lines1 {}
    set lines2 {}
    foreach k {0 1 2 3} {
        set x [expr {$s * (0.5 + $k) * $px}]
        set x1 [expr {$x + $s * 2.5}]
        set x2 [expr {$x - $s * 2.5}]
        lappend lines1 $x1
        lappend lines2 $x2
        foreach row {1 2} pattern {{A B B A} {B A A B}} {
            set y [lindex $row_y $row]
            mim $x $y $unit $big_tab
            if {[lindex $pattern [expr {3 - $k}]] eq "A"} {set xl $x1} else {set xl $x2}
            via2 $xl [expr {$y + $big_via}]
        }
        vwire m2 $x1 [expr {[lindex $row_y 1] + $big_via}] $bar1_y 0.3
        vwire m2 $x2 [expr {[lindex $row_y 1] + $big_via}] $bar2_y 0.3
        via2 $x1 $bar1_y
    }
    hwire m3 [lindex $lines1 0] [lindex $lines1 3] $bar1_y 0.4
    hwire m2 [lindex $lines2 0] [lindex $lines2 3] $bar2_y 0.3

    # top plates
    foreach row {1 2} {
        hwire m4 [expr {$s * 0.5 * $px}] [expr {$s * 3.5 * $px}] [lindex $row_y $row] 0.8
    }
    set xtop [expr {$s * 2 * $px}]
    vwire m4 $xtop [lindex $row_y 1] [lindex $row_y 2] 0.6
    lappend landings [list top $side $xtop [lindex $row_y 2] 0.6]

    # C1 rises onto the vertical of its input switch, clear of the trim columns
    set xr [expr {$side eq "p" ? -44.1 : 44.52}]
    hwire m3 [lindex $lines1 3] $xr $bar1_y 0.4
    via3 $xr $bar1_y
    lappend landings [list bot1 $side $xr $bar1_y 0.4]
    set xr [expr {$s * 12.0}]
    via2 $xr $bar2_y
    via3 $xr $bar2_y
    lappend landings [list bot2 $side $xr $bar2_y 0.4]
}

# C3
# Four units on one plate beside the ring, rows 0 and 1. Their two nets rise at the outer edge.
set edge {top 91.8 vcm 92.6 bot2 93.4 bridgec 94.2 c3b 95.0 c3a 95.8}
foreach side {p n} s {-1 1} {
    foreach col {69.3 81.9} {
        foreach row {0 1} {mim [expr {$s * $col}] [lindex $row_y $row] $unit $big_tab}
        vwire m4 [expr {$s * $col}] [lindex $row_y 0] [lindex $row_y 1] 0.8
    }
    rect m3 [expr {$s * 63.645}] 0 [expr {$s * 87.555}] [expr {[lindex $row_y 1] + $unit / 2.0 + $big_tab}]
    foreach row {0 1} {hwire m4 [expr {$s * 69.3}] [expr {$s * 81.9}] [lindex $row_y $row] 0.8}

    set xb [expr {$s * [dict get $edge c3b]}]
    hwire m4 [expr {$s * 81.9}] $xb [lindex $row_y 1] 0.6
    lappend landings [list c3b $side $xb [lindex $row_y 1] 0.4]
    set xa [expr {$s * [dict get $edge c3a]}]
    hwire m3 [expr {$s * 87.0}] $xa [lindex $row_y 0] 0.6
    via3 $xa [lindex $row_y 0]
    lappend landings [list c3a $side $xa [lindex $row_y 0] 0.4]
}

# TRIM ARRAY AND ITS COPY
# One row each, in the same order from the ring outwards: bits 2, 1, 0 behind the bridge
# capacitor, then the bridge capacitor, bit 4 and bit 3. Units of one bit share a plate.
set trim 1.265
set trim_tab 0.8
set trim_via [expr {$trim / 2.0 + 0.4}]
set groups {tb2 4 tb1 2 tb0 1 bridge 1 tb4 2 tb3 1}
set trim_y 46.0
set copy_y 40.0
set copy_lines {vcm 38.4 bot2 37.8 bridgec 37.2}
set copy_nets {tb2 vcm tb1 vcm tb0 vcm bridge bridgec tb4 bot2 tb3 vcm}

foreach side {p n} s {-1 1} {
    foreach y [list $trim_y $copy_y] {
        set x [expr {63.645 + 0.14 + $trim / 2.0}]
        set first {}
        foreach {name count} $groups {
            set units {}
            for {set i 0} {$i < $count} {incr i} {
                lappend units $x
                set x [expr {$x + $trim + 0.84}]
            }
            set x [expr {$x - 0.84 + 1.6}]
            foreach u $units {mim [expr {$s * $u}] $y $trim $trim_tab}
            hwire m3 [expr {$s * [lindex $units 0]}] [expr {$s * [lindex $units end]}] $y [expr {$trim + 0.28}]
            dict set first $name [lindex $units 0]
            dict set last $name [lindex $units end]
        }
        set x_bridge [dict get $first bridge]
        set x_zero [dict get $first tb0]

        # top plates: the bridge node under bits 0 to 2, the summing node from the bridge capacitor out
        hwire m4 [expr {$s * [dict get $first tb2]}] [expr {$s * $x_zero}] $y 0.6
        set xlink [expr {$x_bridge - 1.4325}]
        hwire m4 [expr {$s * $x_zero}] [expr {$s * $xlink}] $y 0.4
        vwire m4 [expr {$s * $xlink}] $y [expr {$y + $trim_via}] 0.4
        hwire m4 [expr {$s * $xlink}] [expr {$s * $x_bridge}] [expr {$y + $trim_via}] 0.5
        via3 [expr {$s * $x_bridge}] [expr {$y + $trim_via}]

        if {$y == $trim_y} {
            # no riser of its own: the top plate runs on to the copy's top riser at the edge
            hwire m4 [expr {$s * $x_bridge}] [expr {$s * [dict get $edge top]}] $y 0.6

            # vcm risers between the bit 3 and top-plate risers, and between bit 0 and the bridge link.
            # Bit 0 takes its via 0.35 um in from the centre of its tab, as far as the n half's
            # c3a/vcm column allows, to keep its riser off the bridge node.
            set xs [expr {$s * ([dict get $first tb3] + [dict get $edge top]) / 2.0}]
            lappend landings [list vcm $side $xs [expr {$y + 0.9}] 0.4]
            set x_bit0 [expr {$x_zero - 0.35}]
            lappend landings [list vcm $side [expr {$s * ($x_bit0 + $xlink) / 2.0}] [expr {$y + 1.0}] 0.4]
            foreach {name count} $groups {
                set xu [expr {$s * ($name eq "tb0" ? $x_bit0 : [dict get $first $name])}]
                if {$name ne "bridge"} {via3 $xu [expr {$y + $trim_via}]}
                lappend landings [list $name $side $xu [expr {$y + $trim_via}] 0.4]
            }
        } else {
            set xe [expr {$s * [dict get $edge top]}]
            hwire m4 [expr {$s * $x_bridge}] $xe $y 0.6
            lappend landings [list top $side $xe $y 0.4]
            foreach {name count} $groups {
                set target [dict get $copy_nets $name]
                set xu [expr {$s * [dict get $first $name]}]
                set yl [dict get $copy_lines $target]
                via2 $xu [expr {$y + $trim_via}]
                vwire m2 $xu [expr {$y + $trim_via}] $yl 0.3
                via1 $xu $yl
            }
            foreach {target yl} $copy_lines {
                set xe [expr {$s * [dict get $edge $target]}]
                hwire m1 [expr {$s * 64.0}] $xe $yl 0.3
                via1 $xe $yl
                via2 $xe $yl
                via3 $xe $yl
                lappend landings [list $target $side $xe $yl 0.4]
            }
        }
    }
}

# TRANSISTORS
# Every device is a kit cell placed at its centre, with gate contacts at both ends. Source and
# drain contacts sit at (i - nf/2) times the finger pitch from the centre.
array set finger_pitch {nfet_01v8_lvt 0.48 nfet_01v8 0.48 pfet_01v8 0.48 pfet_01v8_lvt 0.64}
set cells {}

proc device {type w l nf x y args} {
    global cells
    set key "$type $w $l $nf $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf guard 0 topc 1 botc 1 {*}$args]
        load mdac_array
    }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell [dict get $cells $key] child 0 0 parent [grid $x]um [grid $y]um
}

proc is_pmos {spec} {string match pfet* [lindex $spec 0]}

proc contact_x {spec i} {
    global finger_pitch
    lassign $spec type w l nf
    expr {($i - $nf / 2.0) * $finger_pitch($type)}
}

proc finger_x {spec j} {
    global finger_pitch
    lassign $spec type w l nf
    expr {($j + 0.5 - $nf / 2.0) * $finger_pitch($type)}
}

# The NMOS gate is taken at its top end and the PMOS gate at its bottom end. At 0.15 um the kit
# alternates the gate contacts between the ends, so a poly bar joins every finger at that end.
proc gate_pad {spec} {
    lassign $spec type w l nf
    if {[is_pmos $spec]} {
        return [list [finger_x $spec 0] [expr {-($w / 2.0 + 0.32)}]]
    }
    set j [expr {$nf == 1 ? 0 : 1}]
    return [list [finger_x $spec $j] [expr {$w / 2.0 + 0.275}]]
}

proc gate_bar {spec x y} {
    lassign $spec type w l nf
    if {$nf == 1} return
    set head [expr {$l > 0.2 ? 0.175 : 0.165}]
    set x1 [expr {$x + [finger_x $spec 0] - $head}]
    set x2 [expr {$x + [finger_x $spec [expr {$nf - 1}]] + $head}]
    if {[is_pmos $spec]} {
        set inner [expr {$l > 0.2 ? 0.2 : 0.1}]
        rect poly $x1 [expr {$y - $w / 2.0 - 0.485}] $x2 [expr {$y - $w / 2.0 - $inner}]
    } else {
        rect poly $x1 [expr {$y + $w / 2.0 + 0.1}] $x2 [expr {$y + $w / 2.0 + 0.44}]
    }
}

# The kit's metal1 on a gate contact is under the minimum area, so each one is lengthened outwards
proc gate_pads {spec x y} {
    lassign $spec type w l nf
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + [finger_x $spec $j]}]
        foreach end {1 -1} {
            if {$l < 0.2 && $nf > 1 && ($j % 2 == 1) != ($end == 1)} continue
            set near [expr {$y + $end * ($w / 2.0 + 0.16)}]
            set far [expr {$y + $end * ($w / 2.0 + 0.47)}]
            rect m1 [expr {$gx - 0.145}] $near [expr {$gx + 0.145}] $far
        }
    }
}

proc half_width {spec} {
    global finger_pitch
    lassign $spec type w l nf
    expr {$nf * $finger_pitch($type) / 2.0 + ([is_pmos $spec] ? 0.35 : 0.15)}
}

# Track extents, grown as connections are made
set spans {}
proc reach {name x} {
    global spans
    if {[dict exists $spans $name]} {
        lassign [dict get $spans $name] lo hi
        dict set spans $name [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $name [list $x $x]
    }
}

proc track_key {name side} {
    if {$name in {vcm vrefp vrefn}} {return $name}
    return "$name $side"
}

# Column extents relative to the NMOS centre: left, right, PMOS offset
proc column_shape {nspec pspec} {
    set shift 0.0
    if {$nspec ne "" && $pspec ne ""} {
        set padn [lindex [gate_pad $nspec] 0]
        set padp [lindex [gate_pad $pspec] 0]
        set shift [expr {min(0.0, $padn - $padp - 0.7)}]
    }
    set left 1e9
    set right -1e9
    if {$nspec ne ""} {
        set h [half_width $nspec]
        set left [expr {-$h}]
        set right $h
    }
    if {$pspec ne ""} {
        set h [half_width $pspec]
        set left [expr {min($left, $shift - $h)}]
        set right [expr {max($right, $shift + $h)}]
    }
    if {$right - $left < 1.2} {
        set grow [expr {(1.2 - ($right - $left)) / 2.0}]
        set left [expr {$left - $grow}]
        set right [expr {$right + $grow}]
    }
    return [list $left $right $shift]
}

# A source/drain vertical at x for a net whose track is at y collides with a riser landing
# of another net at the same x when the landing lies above that track.
proc collides {side x name} {
    global landings track
    foreach landing $landings {
        lassign $landing lname lside lx
        if {$lside ne $side || $lname eq $name} continue
        if {abs($x - $lx) < 0.8 && $track($lname) > $track($name) - 0.8} {return 1}
    }
    return 0
}

# Draws one column: NMOS below, PMOS above, nets a (even contacts) and b (odd contacts).
# Net a "rail" ties contact 0 to the supply rails, for the trim inverters. A mirrored column
# counts its contacts from the right and puts net a on the right vertical.
proc column {side x nspec pspec neta netb {mirror 0} {landing {}} {split 0}} {
    global nrow_y prow_y track ptap_y ntap_y vcm_verticals
    lassign [column_shape $nspec $pspec] left right shift
    set xa [expr {$mirror ? $x + $right - 0.2 : $x + $left + 0.2}]
    set xb [expr {$mirror ? $x + $left + 0.2 : $x + $right - 0.2}]
    foreach which {a b} {
        set top($which) -1e9
        set bottom($which) 1e9
    }
    foreach spec [list $nspec $pspec] y [list $nrow_y $prow_y] dx [list 0.0 $shift] {
        if {$spec eq ""} continue
        lassign $spec type w l nf gate
        set xd [expr {$x + $dx}]
        if {$split} {
            # metal1 only over the half of each contact that its bus leaves from
            if {$mirror} {set anchors {viadrn +40 viasrc -40}} else {set anchors {viadrn -40 viasrc +40}}
            device $type $w $l $nf $xd $y {*}$anchors
        } else {
            device $type $w $l $nf $xd $y
        }
        gate_bar $spec $xd $y
        gate_pads $spec $xd $y

        # gate to its track
        lassign [gate_pad $spec] gx gy
        set gx [expr {$xd + $gx}]
        vwire m1 $gx [expr {$y + $gy}] $track($gate) 0.26
        via1 $gx $track($gate)
        reach $gate $gx

        # contacts to the buses
        if {$w < 1} {
            set ybus(a) $y
            set ybus(b) $y
        } else {
            set ybus(a) [expr {$y + $w / 4.0}]
            set ybus(b) [expr {$y - $w / 4.0}]
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {$xd + [contact_x $spec $i]}]
            set which [expr {($mirror ? $nf - $i : $i) % 2 ? "b" : "a"}]
            if {$which eq "a" && $neta eq "rail"} {
                set xr [expr {$xd - 0.75}]
                hwire m1 $cx $xr $y 0.23
                if {[is_pmos $spec]} {set yr $ntap_y} else {set yr $ptap_y}
                vwire m1 $xr $y $yr 0.26
                continue
            }
            via1 $cx $ybus($which)
            set xv [set x$which]
            hwire m2 $cx $xv $ybus($which) 0.3
        }
        foreach which {a b} {
            if {$which eq "a" && $neta eq "rail"} continue
            via2 [set x$which] $ybus($which)
            set top($which) [expr {max($top($which), $ybus($which))}]
            set bottom($which) [expr {min($bottom($which), $ybus($which))}]
        }
    }
    foreach which {a b} name [list $neta $netb] {
        if {$name eq "rail"} continue
        set xv [set x$which]
        set yl $track($name)
        if {[dict exists $landing $name]} {set yl [dict get $landing $name]}
        vwire m3 $xv [expr {min($yl, $bottom($which))}] [expr {max($yl, $top($which))}] 0.4
        via2 $xv $yl
        if {$name eq "vcm"} {lappend vcm_verticals [list $side $xv]}
        if {$name in {trim0b trim1b trim2b trim3b trim4b}} {
            reach $name $xv
        } else {
            reach [track_key $name $side] $xv
        }
    }
}

# Column list of one half from the axis outwards: nets a and b, NMOS and PMOS as
# {device w_finger l nf gate}. Gates named with a slash differ between the p and n halves.
set columns {
    {top vcm      {nfet_01v8_lvt 2 0.15 1 p1a}   {pfet_01v8_lvt 4 0.35 2 p1ab}}
    {top x        {nfet_01v8_lvt 4 0.15 1 p2a}   {pfet_01v8_lvt 4 0.35 3 p2ab}}
    {bridge vcm   {nfet_01v8_lvt 1 0.15 1 pta}   {pfet_01v8_lvt 1 0.35 1 ptab}}
    {bridgec vcm  {nfet_01v8_lvt 1 0.15 1 pta}   {pfet_01v8_lvt 1 0.35 1 ptab}}
    {tb0 bot1     {nfet_01v8_lvt 1 0.15 1 trim0}  {pfet_01v8_lvt 2 0.35 1 trim0b}}
    {tb0 vcm      {nfet_01v8_lvt 1 0.15 1 trim0b} {pfet_01v8_lvt 2 0.35 1 trim0}}
    {tb1 bot1     {nfet_01v8_lvt 1 0.15 1 trim1}  {pfet_01v8_lvt 2 0.35 1 trim1b}}
    {tb1 vcm      {nfet_01v8_lvt 1 0.15 1 trim1b} {pfet_01v8_lvt 2 0.35 1 trim1}}
    {tb2 bot1     {nfet_01v8_lvt 1 0.15 1 trim2}  {pfet_01v8_lvt 2 0.35 1 trim2b}}
    {tb2 vcm      {nfet_01v8_lvt 1 0.15 1 trim2b} {pfet_01v8_lvt 2 0.35 1 trim2}}
    {tb3 bot1     {nfet_01v8_lvt 1 0.15 1 trim3}  {pfet_01v8_lvt 2 0.35 1 trim3b}}
    {tb3 vcm      {nfet_01v8_lvt 1 0.15 1 trim3b} {pfet_01v8_lvt 2 0.35 1 trim3}}
    {tb4 bot1     {nfet_01v8_lvt 1 0.15 1 trim4}  {pfet_01v8_lvt 2 0.35 1 trim4b}}
    {tb4 vcm      {nfet_01v8_lvt 1 0.15 1 trim4b} {pfet_01v8_lvt 2 0.35 1 trim4}}
    {bot1 vin     {nfet_01v8_lvt 4 0.15 1 ptd}   {pfet_01v8_lvt 4 0.35 2 ptdb}}
    {bot1 out     {nfet_01v8_lvt 4 0.15 2 p1d}   {pfet_01v8_lvt 4 0.35 4 p1db}}
    {bot1 vcm     {nfet_01v8_lvt 4 0.15 1 dacz}  {pfet_01v8_lvt 4 0.35 4 daczb}}
    {bot1 vrefp   {}                             {pfet_01v8 5 0.15 2 dacpb/dacnb}}
    {bot1 vrefn   {nfet_01v8_lvt 4 0.15 1 dacn/dacp} {}}
    {bot2 vin     {nfet_01v8_lvt 4 0.15 1 ptd}   {pfet_01v8_lvt 4 0.35 2 ptdb}}
    {bot2 out     {nfet_01v8_lvt 4 0.15 3 pcv}   {pfet_01v8_lvt 4 0.35 12 pcvb}}
    {out x        {nfet_01v8_lvt 2 0.15 1 ptd}   {pfet_01v8_lvt 4 0.35 1 ptdb}}
    {c3a out      {nfet_01v8_lvt 4 0.15 1 pcv}   {pfet_01v8_lvt 4 0.35 3 pcvb}}
    {c3a vcm      {nfet_01v8_lvt 2 0.15 1 ptd}   {pfet_01v8_lvt 4 0.35 1 ptdb}}
    {c3b vcm      {nfet_01v8_lvt 2 0.15 1 p2a}   {pfet_01v8_lvt 4 0.35 2 p2ab}}
    {c3b vcm      {nfet_01v8_lvt 2 0.15 1 ptd}   {pfet_01v8_lvt 4 0.35 1 ptdb}}
    {c3b x        {nfet_01v8_lvt 4 0.15 1 p1d}   {pfet_01v8_lvt 4 0.35 3 p1db}}
}

# TRIM INVERTERS on the axis, shared by both halves
set inverter_pitch 3.1
foreach k {0 1 2 3 4} {
    set x [expr {($k - 2) * $inverter_pitch}]
    column p $x [list nfet_01v8 0.5 0.15 1 trim$k] [list pfet_01v8 1 0.15 1 trim$k] rail trim${k}b
}

# SWITCH COLUMNS
# Distance of each column's inner edge from the axis. The positions are fixed, because layout/mdac.tcl
# lands on the port tracks at their present ends and drops between the columns.
set column_at(p) {7.8 10.38 13.6 15.96 18.32 20.68 23.04 25.8 28.16 30.52 32.88 35.24 37.6 39.96
    42.32 44.9 48.76 52.62 54.88 56.68 59.26 68.24 70.6 74.22 76.58 79.36 81.72}
set column_at(n) {7.8 10.38 13.6 15.96 18.32 20.68 24.44 26.8 29.16 31.52 33.88 37.24 39.6 41.96
    44.32 46.9 50.76 54.62 56.88 58.68 61.26 70.24 72.6 75.82 78.18 80.76 83.12}
set band_edge 0.0
set vcm_verticals {}
set clashes {}
foreach side {p n} s {-1 1} {
    foreach column $columns distance $column_at($side) {
        lassign $column neta netb nspec pspec
        foreach var {nspec pspec} {
            set spec [set $var]
            if {$spec eq ""} continue
            set gate [lindex $spec 4]
            if {[string match */* $gate]} {
                set gate [lindex [split $gate /] [expr {$side eq "p" ? 0 : 1}]]
            }
            set $var [lreplace $spec 4 4 $gate]
        }
        lassign [column_shape $nspec $pspec] left right shift
        if {$s < 0} {set x [expr {-$distance - $right}]} else {set x [expr {$distance - $left}]}

        # Net a takes the outer vertical on both halves where the landings allow it, so that
        # the summing node meets the same neighbours on each half.
        set xl [expr {$x + $left + 0.2}]
        set xr [expr {$x + $right - 0.2}]
        set mirror [expr {$s > 0 && ![collides $side $xr $neta] && ![collides $side $xl $netb]}]
        if {!$mirror && ([collides $side $xl $neta] || [collides $side $xr $netb])} {
            lappend clashes "$side $neta $netb"
        }

        # The reset switch between out and x: x lands above the out track and reaches its own
        # track on metal1 beneath it, and a vcm shield on metal3 runs between the two verticals.
        if {$neta eq "out" && $netb eq "x"} {
            column $side $x $nspec $pspec $neta $netb $mirror [dict create x $track(vin)] 1
            set xv [expr {$mirror ? $xl : $xr}]
            via1 $xv $track(vin)
            vwire m1 $xv $track(vin) [expr {$track(x) - 0.3}] 0.3
            lappend x_drops($side) $xv
            # The shield and its via take metal3 0.33 um wide, which leaves 0.3 um to either vertical.
            set xs [expr {($xl + $xr) / 2.0}]
            vwire m3 $xs $track(x) [expr {$prow_y + 2.0}] 0.33
            square m2 $xs $track(x) 0.2
            square m3 $xs $track(x) 0.165
            square via2 $xs $track(x) 0.14
        } else {
            column $side $x $nspec $pspec $neta $netb $mirror
        }
        if {[string match tb* $neta]} {
            lappend trim_columns($side) [expr {$x + $left}] [expr {$x + $right}]
        }
        set band_edge [expr {max($band_edge, $distance + $right - $left + 0.6)}]
    }
}
if {[llength $clashes]} {error "columns meet riser landings: [join $clashes {, }]"}

# RISERS
# Every riser reaches its source/drain track on metal4, so it never meets a switch vertical.
# A vcm riser that lands beside a vcm vertical is joined to it.
foreach landing $landings {
    lassign $landing name side x y width
    vwire m4 $x $y $track($name) $width
    via3 $x $track($name)
    via2 $x $track($name)
    reach [track_key $name $side] $x
    if {$name ne "vcm"} continue
    foreach vertical $vcm_verticals {
        lassign $vertical vside xv
        if {$vside eq $side && abs($xv - $x) < 0.8} {
            hwire m2 $x $xv $track(vcm) 0.4
            hwire m3 $x $xv $track(vcm) 0.4
        }
    }
}

# TRACKS
# The C1 bottom-plate track runs on beside the summing node up to the C3 columns, so that no trim
# line faces x there.
foreach side {p n} s {-1 1} {reach "bot1 $side" [expr {$s * 75.7}]}

dict for {key span} $spans {
    if {[lindex $key 0] eq "x"} continue
    lassign $span lo hi
    hwire m2 [expr {$lo - 1.0}] [expr {$hi + 1.0}] $track([lindex $key 0]) 0.3
}

# SUMMING NODE
# Under the trim switches x drops to metal1, so the trim verticals on metal3 do not cross it directly.
# A crossing there adds about 0.1 fF to a bit, a fifth of the finest step.
# Beside the out track x stays on metal1, one step lower, with a vcm line on metal1 between the two
# and a vcm shield on metal2 above it. The out track would otherwise couple straight into the summing
# node past C2, which lowers the gain for the input but not for the DAC.
set x_metal1_end 75.0
set x_low [expr {$track(x) - 0.3}]
set x_line [expr {$track(x) + 0.15}]
foreach side {p n} s {-1 1} {
    lassign [dict get $spans "x $side"] lo hi
    set near [expr {$s < 0 ? $hi + 1.0 : $lo - 1.0}]
    set far [expr {$s < 0 ? $lo - 1.0 : $hi + 1.0}]
    set edges [lsort -real $trim_columns($side)]
    set inner [expr {$s < 0 ? [lindex $edges end] + 0.3 : [lindex $edges 0] - 0.3}]
    lassign [dict get $spans "out $side"] lo hi
    set beside [expr {$s < 0 ? $hi + 1.0 : $lo - 1.0}]
    set step [expr {$beside - $s * 0.5}]
    set end [expr {$s * $x_metal1_end}]

    hwire m2 $near $inner $track(x) 0.3
    hwire m2 $end $far $track(x) 0.3
    via1 $inner $track(x)
    via1 $end $track(x)
    hwire m1 $inner $step $track(x) 0.3
    hwire m1 $step $end $x_low 0.2
    foreach xe [list $step $end] {vwire m1 $xe $x_low $track(x) 0.32}

    # vcm line, open where x rises to its reset switch
    set shield_end [expr {$end - $s * 0.65}]
    set cuts [list $beside]
    foreach xd [lsort -real $x_drops($side)] {lappend cuts [expr {$xd - 0.45}] [expr {$xd + 0.45}]}
    lappend cuts $shield_end
    foreach {a b} [lsort -real $cuts] {
        hwire m1 $a $b $x_line 0.2
        foreach xt [list [expr {$a + 0.3}] [expr {$b - 0.3}]] {via1 $xt [expr {$track(x) + 0.12}]}
    }

    hwire m2 $beside $shield_end $track(x) 0.5
    foreach vertical $vcm_verticals {
        lassign $vertical vside xv
        if {$vside eq $side && $xv > min($beside, $shield_end) + 0.2 && $xv < max($beside, $shield_end) - 0.2} {
            via2 $xv $track(x)
        }
    }
}

# Shields on vcm, over the floating bridge nodes and the top plate, tied at every vcm vertical.
# The screen between the top plate and the bridge node stops short of the axis. Beyond it the bridge
# track faces the top plate, which makes up for the wiring load on the bridge node. The guard runs
# the length of the summing node.
set screen_end 50.0
foreach side {p n} s {-1 1} {
    set lo 1e9
    set hi -1e9
    foreach name {top bridge bridgec} {
        lassign [dict get $spans "$name $side"] a b
        set lo [expr {min($lo, $a)}]
        set hi [expr {max($hi, $b)}]
    }
    foreach y $shield_y kind $shield_kind {
        set a [expr {$lo - 1.0}]
        set b [expr {$hi + 1.0}]
        if {$kind eq "guard"} {
            lassign [dict get $spans "x $side"] a b
            set a [expr {$a - 1.0}]
            set b [expr {$b + 1.0}]
        }
        if {$kind eq "screen"} {
            if {$s < 0} {set b [expr {-$screen_end}]} else {set a $screen_end}
        }
        hwire m2 $a $b $y 0.3
        foreach vertical $vcm_verticals {
            lassign $vertical vside xv
            if {$vside eq $side && $xv > $a + 0.2 && $xv < $b - 0.2} {via2 $xv $y}
        }
    }
}

# BODY TIES
proc tap_strip {diff contact y x} {
    rect $diff -$x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    rect locali [expr {-$x + 0.05}] [expr {$y - 0.2}] [expr {$x - 0.05}] [expr {$y + 0.2}]
    rect $contact [expr {-$x + 0.15}] [expr {$y - 0.085}] [expr {$x - 0.15}] [expr {$y + 0.085}]
    rect viali [expr {-$x + 0.15}] [expr {$y - 0.085}] [expr {$x - 0.15}] [expr {$y + 0.085}]
    rect metal1 -$x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
}
set band_x [expr {$band_edge + 0.5}]
tap_strip psd psc $ptap_y $band_x
rect nwell [expr {-$band_x - 0.4}] [expr {$prow_y - 3.3}] [expr {$band_x + 0.4}] [expr {$ntap_y + 0.6}]
tap_strip nsd nsc $ntap_y $band_x

# dummy ring to vssa, on the axis, because x runs on metal1 across the ring's former ties
vwire m1 0 $ring_hi $ptap_y 0.3

# PORTS
pin vdda metal1 0 $ntap_y
pin vssa metal1 0 $ptap_y
foreach name {vcm vrefp vrefn} {
    pin $name metal2 [expr {[lindex [dict get $spans $name] 0] - 0.8}] $track($name)
}

# The n half's tracks reach further in since its columns are mirrored. The labels stay where
# layout/mdac.tcl expects them.
set channel_pins {vinp -57.68 vinn 45.3 xp -82.72 xn 12.0 outp -71.6 outn 49.16}
foreach name {vin x out} {
    foreach side {p n} {
        set port [net $name $side]
        set xp [dict get $channel_pins $port]
        lassign [dict get $spans "$name $side"] lo hi
        if {$xp < $lo - 0.85 || $xp > $hi + 0.85} {error "port $port at $xp is off its track"}
        pin $port metal2 $xp $track($name)
    }
}
foreach name {trim0 trim1 trim2 trim3 trim4 p1a p1ab p2a p2ab p1d p1db ptd ptdb pta ptab pcv pcvb
        dacp dacpb dacn dacnb dacz daczb} {
    pin $name metal2 [expr {[lindex [dict get $spans $name] 0] - 0.8}] $track($name)
}

# OUTPUT
select top cell
property generated_by "layout/mdac_array.tcl in Magic batch mode"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
