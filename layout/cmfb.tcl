# The left half carries the outp side and the right half the outn side, mirrored about x = 0.
# Coordinates are in um, and Magic's internal grid is 5 nm.

set out build/layout/cmfb.gds

drc off
units internal
load cmfb -silent

proc grid {v} {return [expr {int(round($v * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# square contact of the given size, centred
proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# DEVICES
set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1]
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 1 l 0.35 nf 1 guard 0 topc 1 botc 0]
set csense [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7 l 7]
set crefresh [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
load cmfb

# Terminal offsets from the gate centre
set nmos_sd 0.22
set pmos_sd 0.32

# ROWS AND TRACKS (y)
set nmos_y 0.0
set pmos_y 5.0
set cap_y 12.7
array set track {
    c2 -1.7  c1 -1.1
    cmc 0.9  rb 1.5  vbn 2.1  ra 2.7  out 3.3  vcm 3.9
    c1b 6.3  c2b 6.9
}

# Columns of the left half as distance from the axis. Each entry: column, inner net, outer net,
# gate net of the NMOS, gate net of the PMOS ("" for an NMOS alone).
set columns {
    {1.0 cmc rb  c2 ""}
    {2.6 rb  vbn c1 ""}
    {4.2 out ra  c2 c2b}
    {5.8 ra  vcm c1 c1b}
}

# TRANSISTORS AND STUBS
# S/D stubs run on metal1 to horizontal metal2 tracks, with one via1 at their own track.
foreach side {-1 1} {
    foreach column $columns {
        lassign $column distance inner outer ngate pgate
        set x [expr {$side * $distance}]
        place $nmos $x $nmos_y
        if {$pgate ne ""} {place $pmos $x $pmos_y}

        foreach {netname direction} [list $inner -1 $outer 1] {
            set xn [expr {$x + $side * $direction * $nmos_sd}]
            set xp [expr {$x + $side * $direction * $pmos_sd}]
            set ty $track($netname)
            if {$pgate ne ""} {
                rect metal1 [expr {$xn - 0.13}] $nmos_y [expr {$xn + 0.13}] $pmos_y
                rect metal1 [expr {$xp - 0.13}] $nmos_y [expr {$xp + 0.13}] $pmos_y
            } else {
                rect metal1 [expr {$xn - 0.13}] $nmos_y [expr {$xn + 0.13}] [expr {$ty + 0.2}]
            }
            via via1 $xn $ty 0.26
        }

        # gates
        set ty $track($ngate)
        rect metal1 [expr {$x - 0.13}] [expr {$nmos_y - 0.3}] [expr {$x + 0.13}] [expr {$ty - 0.2}]
        via via1 $x $ty 0.26
        if {$pgate ne ""} {
            set ty $track($pgate)
            rect metal1 [expr {$x - 0.13}] [expr {$pmos_y + 0.6}] [expr {$x + 0.13}] [expr {$ty + 0.2}]
            via via1 $x $ty 0.26
        }
    }
}

# CAPACITORS
# Sense caps abut at the axis so their bottom plates (cmc) join; refresh caps sit outside them.
set sense_half 4.43
set refresh_half 3.43
set cap_gap 1.5
set refresh_x [expr {2 * $sense_half + $cap_gap + $refresh_half}]
place $csense [expr {-$sense_half}] $cap_y
place $csense $sense_half $cap_y h
place $crefresh [expr {-$refresh_x}] $cap_y
place $crefresh $refresh_x $cap_y h

# The two bottom-plate straps of the sense caps meet at the axis
rect metal4 -0.5 [expr {$cap_y - 3.64}] 0.5 [expr {$cap_y + 3.64}]

# TRACKS (metal2)
set half_width 6.4
foreach name {c1 c2 vbn vcm c1b c2b} {
    rect metal2 -$half_width [expr {$track($name) - 0.15}] $half_width [expr {$track($name) + 0.15}]
}
rect metal2 -1.1 [expr {$track(cmc) - 0.15}] 1.1 [expr {$track(cmc) + 0.15}]

# Split tracks, inner and outer end of the left half
set rb_riser [expr {$refresh_x - $refresh_half + 0.6}]
set ra_riser [expr {$refresh_x + 0.7}]
set out_riser 5.0
set split {
    rb  0.9  rb_riser
    ra  4.1  ra_riser
    out 3.7  out_riser
}
foreach side {-1 1} {
    foreach {name inner_end riser_name} $split {
        set riser [set $riser_name]
        set y $track($name)
        rect metal2 [expr {$side * $inner_end}] [expr {$y - 0.15}] [expr {$side * ($riser + 0.3)}] [expr {$y + 0.15}]
    }
}

# RISERS (metal3) to the capacitor plates
# Bottom plates are reached on metal3 directly. A top-plate riser ends 1.25 um below the bottom
# plate, because unrelated metal3 must keep 1.2 um from a bottom plate and 1.34 um from capm,
# and continues on metal4 from there.
proc riser {x y_from y_to} {
    rect metal3 [expr {$x - 0.2}] [expr {$y_from - 0.25}] [expr {$x + 0.2}] $y_to
    via via2 $x $y_from 0.28
}
proc top_lead {x y_track y_via y_plate} {
    riser $x $y_track [expr {$y_via + 0.25}]
    via via3 $x $y_via 0.32
    rect metal4 [expr {$x - 0.25}] [expr {$y_via - 0.25}] [expr {$x + 0.25}] $y_plate
}

set sense_bottom [expr {$cap_y - 3.7}]
set refresh_bottom [expr {$cap_y - 2.7}]
riser 0 $track(cmc) [expr {$sense_bottom + 0.3}]
foreach side {-1 1} {
    riser [expr {$side * $rb_riser}] $track(rb) [expr {$refresh_bottom + 0.3}]
    top_lead [expr {$side * $ra_riser}] $track(ra) [expr {$refresh_bottom - 1.5}] [expr {$refresh_bottom + 0.7}]
    top_lead [expr {$side * $out_riser}] $track(out) [expr {$sense_bottom - 1.5}] [expr {$sense_bottom + 0.7}]
}

# BODY TIES
# Substrate tap strip under the gate tracks, n-well tap strip above the PMOS gate tracks
proc tap_strip {diff contact y x} {
    rect $diff -$x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    rect locali [expr {-$x + 0.05}] [expr {$y - 0.2}] [expr {$x - 0.05}] [expr {$y + 0.2}]
    rect $contact [expr {-$x + 0.15}] [expr {$y - 0.085}] [expr {$x - 0.15}] [expr {$y + 0.085}]
    rect viali [expr {-$x + 0.15}] [expr {$y - 0.085}] [expr {$x - 0.15}] [expr {$y + 0.085}]
    rect metal1 -$x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
}
set ptap_y -2.6
set ntap_y 7.6
tap_strip psd psc $ptap_y $half_width
rect nwell [expr {-$half_width - 0.4}] [expr {$pmos_y - 1.0}] [expr {$half_width + 0.4}] [expr {$ntap_y + 0.6}]
tap_strip nsd nsc $ntap_y $half_width

# PORTS
pin vdda metal1 -1 [expr {$ntap_y - 0.3}] 1 [expr {$ntap_y + 0.3}]
pin vssa metal1 -1 [expr {$ptap_y - 0.3}] 1 [expr {$ptap_y + 0.3}]
foreach name {c1 c2 vbn vcm c1b c2b cmc} {
    pin $name metal2 -0.5 [expr {$track($name) - 0.15}] 0.5 [expr {$track($name) + 0.15}]
}
pin outp metal2 -3.9 [expr {$track(out) - 0.15}] -3.8 [expr {$track(out) + 0.15}]
pin outn metal2 3.8 [expr {$track(out) - 0.15}] 3.9 [expr {$track(out) + 0.15}]

# OUTPUT
select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
