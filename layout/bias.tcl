# Coordinates are in um. From the bottom: R1 on its side, the source channel, the NMOS row, two
# gate and drain channels, the PMOS row and the vdda rail, with CDN and CDP to the right.

set out build/layout/bias.gds

drc off
snap internal
cellname create bias
load bias

# DRAWING HELPERS
source layout/draw.tcl

proc place {cell x y {orient 0}} {
    load bias
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# DEVICES
# Each transistor is one kit cell with its own guard ring, placed with its centre at (x, y).
# Contact i and finger j sit at x + (i - nf/2) p and x + (j + 1/2 - nf/2) p, with p = l + 0.29.
proc mos {name device w l nf x y} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf guard 1 \
        viagl 100 viagr 100]
    place $cell $x $y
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

# Contact i to the metal1 bus at y, by a via and a metal2 stub
proc drop {name i y} {
    set x [cx $name $i]
    set y0 [field $name y]
    via1 $x $y0
    vwire m2 $x $y0 $y 0.32
    via1 $x $y
}

# Gate contact of finger j on the side given to the metal1 bus at y
proc gate {name j side y} {
    set x [gx $name $j]
    set y0 [pady $name $side]
    via1 $x $y0
    vwire m2 $x $y0 $y 0.32
    via1 $x $y
}

# Both metal1 sides of the guard ring carried on to the rail at y
proc tie {name y} {
    set x [field $name x]
    set y0 [field $name y]
    set side [expr {[field $name ringy] - 0.25}]
    set end [expr {$y > $y0 ? $y0 + $side : $y0 - $side}]
    foreach sign {-1 1} {
        vwire m1 [expr {$x + $sign * [field $name ringx]}] $end $y 0.23
    }
}

# PLACEMENT
# The vbn mirrors (MN1, the four fingers of MN2, MN4) and the vbp mirrors (MP1, MP2, MP3) each
# sit side by side in one orientation, with the drain on the right of every finger pair.
set nmos_y 0.0
set pmos_y 12.82
mos mns3 nfet_01v8 0.42 1 1 0.0 $nmos_y
mos mns2 nfet_01v8 1 1 1 3.36 $nmos_y
mos mn1 nfet_01v8 2 1 1 6.72 $nmos_y
mos mn2 nfet_01v8 2 1 4 12.015 $nmos_y
mos mn4 nfet_01v8 2 1 1 17.31 $nmos_y
mos mn3 nfet_01v8 0.6 1.5 1 20.92 $nmos_y
mos mps1 pfet_01v8 0.42 8 1 3.5 $pmos_y
mos mp1 pfet_01v8 6 1 1 10.36 $pmos_y
mos mp2 pfet_01v8 6 1 1 13.72 $pmos_y
mos mp3 pfet_01v8 6 1 1 17.08 $pmos_y
mos mp4 pfet_01v8 1.5 1.5 1 20.69 $pmos_y

# One n-well under every PMOS, because the gaps between the device wells are under the 1.27 um rule
rect nwell -1.48 8.7 22.42 16.94

# R1 lies on its side under the source channel, its upper guard ring side on the vssa rail
set res_x 7.0
set res_y -3.75
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 8 guard 1 \
    viagl 100 viagr 100]
place $rcell $res_x $res_y 90

# CDN next to the transistors, CDP beyond it
set cap_y 6.35
set cdn_x 38.53
set cdp_x [expr {$cdn_x + 2 * 11.93 + 1.6}]
set ccell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
place $ccell $cdn_x $cap_y
place $ccell $cdp_x $cap_y

# CHANNELS (metal1 buses, y)
array set lower {vbn 2.5 vbp 3.1 start 3.7 vbcp 4.3 vbcn 4.9}
array set upper {vssa 5.5 start 6.1 vbn 6.7 vbp 7.3 vbcn 7.9 vbcp 8.5}
set nr_y -2.4
set vssa_y -3.0
set vdda_y 17.2

# Each net that both channels carry rises on its own metal2 column right of the rows
array set column {start 23.0 vbcn 23.6 vbcp 24.2 vbn 24.8 vbp 25.4}
set vssa_column -2.2

# NMOS ROW
# Sources drop to the rails below, drains and gates rise to the lower channel.
drop mns3 0 $vssa_y
drop mns3 1 $lower(vbp)
gate mns3 0 top $lower(start)

drop mns2 0 $vssa_y
drop mns2 1 $lower(start)
gate mns2 0 top $lower(vbn)

drop mn1 0 $vssa_y
drop mn1 1 $lower(vbn)
gate mn1 0 top $lower(vbn)

foreach i {0 2 4} {drop mn2 $i $nr_y}
foreach i {1 3} {drop mn2 $i $lower(vbp)}
set y [pady mn2 top]
rect m1 [expr {[gx mn2 0] - 0.23}] [expr {$y - 0.115}] [expr {[gx mn2 3] + 0.23}] [expr {$y + 0.115}]
gate mn2 1 top $lower(vbn)

drop mn4 0 $vssa_y
drop mn4 1 $lower(vbcp)
gate mn4 0 top $lower(vbn)

drop mn3 0 $vssa_y
drop mn3 1 $lower(vbcn)
gate mn3 0 top $lower(vbcn)

foreach name {mns3 mns2 mn1 mn2 mn4 mn3} {tie $name $vssa_y}

# R1 between nr and vssa
foreach {net x} [list vssa [cx mns2 0] nr [cx mn2 2]] {
    set end [expr {$x < $res_x ? $res_x - 5.0 : $res_x + 5.0}]
    rect m1 [expr {$end - 1.05}] [expr {$res_y - 0.13}] [expr {$end + 1.05}] [expr {$res_y + 0.13}]
    square via1 $x $res_y 0.13
    vwire m2 $x $res_y [expr {$net eq "nr" ? $nr_y : $vssa_y}] 0.32
}

# PMOS ROW
# Sources rise to vdda, drains and gates drop to the upper channel.
drop mps1 1 $upper(start)
gate mps1 0 bot $upper(vssa)
drop mps1 0 $vdda_y

drop mp1 1 $upper(vbn)
gate mp1 0 bot $upper(vbp)
drop mp1 0 $vdda_y

drop mp2 1 $upper(vbp)
gate mp2 0 bot $upper(vbp)
drop mp2 0 $vdda_y

drop mp3 1 $upper(vbcn)
gate mp3 0 bot $upper(vbp)
drop mp3 0 $vdda_y

drop mp4 1 $upper(vbcp)
gate mp4 0 bot $upper(vbcp)
drop mp4 0 $vdda_y

foreach name {mps1 mp1 mp2 mp3 mp4} {tie $name $vdda_y}

# BUSES
set reach [dict create \
    lower.vbn [list [gx mns2 0] $column(vbn)] \
    lower.vbp [list [cx mns3 1] $column(vbp)] \
    lower.start [list [gx mns3 0] $column(start)] \
    lower.vbcp [list [cx mn4 1] $column(vbcp)] \
    lower.vbcn [list [gx mn3 0] $column(vbcn)] \
    upper.vssa [list $vssa_column [gx mps1 0]] \
    upper.start [list [cx mps1 1] $column(start)] \
    upper.vbn [list [cx mp1 1] $column(vbn)] \
    upper.vbp [list [gx mp1 0] $column(vbp)] \
    upper.vbcn [list [cx mp3 1] $column(vbcn)] \
    upper.vbcp [list [gx mp4 0] $column(vbcp)]]
dict for {key span} $reach {
    lassign [split $key .] channel net
    set y [set ${channel}($net)]
    hwire m1 {*}$span $y 0.3
}
hwire m1 [cx mn2 0] [cx mn2 4] $nr_y 0.3
hwire m1 $vssa_column [expr {$cdn_x + 11.0}] $vssa_y 0.3
hwire m1 -1.48 24.0 $vdda_y 0.3

# COLUMNS between the channels
foreach net {start vbcn vbcp vbn vbp} {
    set x $column($net)
    via1 $x $lower($net)
    via1 $x $upper($net)
    vwire m2 $x $lower($net) $upper($net) 0.32
}
via1 $vssa_column $vssa_y
via1 $vssa_column $upper(vssa)
vwire m2 $vssa_column $vssa_y $upper(vssa) 0.32

# DECOUPLING CAPACITORS
# CDN top plate (vbn) on metal4 from a via stack on the vbn column. Every metal3 landing keeps
# 1.2 um from the bottom plates, because unrelated metal3 may come no closer to a MIM bottom plate.
set land_y 5.8
via2 $column(vbn) $land_y
via3 $column(vbn) $land_y
hwire m4 $column(vbn) [expr {$cdn_x - 10.5}] $land_y 0.6

# CDN bottom plate (vssa) by a via2 in its contact strip, from the vssa rail
set strip [expr {$cdn_x + 11.0}]
via1 [expr {$strip - 0.6}] $vssa_y
hwire m2 [expr {$strip - 0.6}] $strip $vssa_y 0.32
via2 $strip $vssa_y

# CDP top plate (vdda) on metal4 over the top of CDN
set over_y 18.6
set stack_x 24.0
via1 $stack_x $vdda_y
via2 $stack_x $vdda_y
via3 $stack_x $vdda_y
vwire m4 $stack_x $vdda_y $over_y 0.6
hwire m4 $stack_x [expr {$cdp_x - 5.0}] $over_y 0.6
vwire m4 [expr {$cdp_x - 5.0}] $over_y [expr {$cap_y + 9.0}] 0.6

# CDP bottom plate (vbp) by metal2 under CDN to a via2 in its contact strip
set vbp_y 7.0
hwire m2 $column(vbp) [expr {$cdp_x + 11.0}] $vbp_y 0.32
via2 [expr {$cdp_x + 11.0}] $vbp_y

# PORTS
pin vdda m1 18.75 $vdda_y
pin vssa m1 -1.7 $vssa_y
foreach net {vbn vbcn vbp vbcp} {
    pin $net m1 22.7 $lower($net)
}

# Inner nets named for the start-up bench's probes
foreach {net x y} [list nr 11.37 $nr_y start 22.7 $lower(start)] {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c m1
}

# OUTPUT
select top cell
property generated_by "layout/bias.tcl in Magic batch mode"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
