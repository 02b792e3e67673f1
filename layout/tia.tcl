# TIA core: main amplifier and its matched dummy, drawn for SKY130 in Magic.
# make layout runs it; TIA_GDS names the GDS it writes.

if {[info exists env(TIA_GDS)]} {set gds_out $env(TIA_GDS)} else {set gds_out build/layout/tia.gds}
drc off

# Painting and via stacks, in microns

proc rect {layer x1 y1 x2 y2} {
    set ax [expr {min($x1, $x2)}]; set bx [expr {max($x1, $x2)}]
    set ay [expr {min($y1, $y2)}]; set by [expr {max($y1, $y2)}]
    box [format %.3fum $ax] [format %.3fum $ay] [format %.3fum $bx] [format %.3fum $by]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# Tap strips: only vss taps the substrate, and every n-well is tied to vdd
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.07}] [expr {$y - 0.17}] [expr {$x2 - 0.07}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.07}] [expr {$y - 0.2}] [expr {$x2 - 0.07}] [expr {$y + 0.2}]
}

# Kit devices. Each is drawn once by the kit's own procedure and placed by its centre.
# Drawing one leaves the new cell in edit, so we go back to the cell being built.
set madecells [dict create]
proc kitcell {device args} {
    global madecells
    set key [list $device {*}$args]
    if {![dict exists $madecells $key]} {
        set building [cellname list window]
        dict set madecells $key [magic::gencell_makecell sky130::$device {*}$args]
        load $building
        box 0 0 0 0
    }
    return [dict get $madecells $key]
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Channel: one m2 track a net, m1 drops from the transistor row below, m3 drops from the
# resistor row above. Crossings of different layers never connect. The input keeps ten
# tracks from ta, and no stage's input track lies beside its output track.
set track_y0 14.0
set track_pitch 0.9
set tracks {vss g_low g_low_b nb in fs ng c2 u1 x1 s2 x2 d2 vdd ta}
proc track {net} {
    global track_y0 track_pitch tracks
    return [expr {$track_y0 + $track_pitch * [lsearch -exact $tracks $net]}]
}
set reach [dict create]
proc land {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

# from below: m1 from a pin at (x, y) up to the net's track
proc up1 {net x y} {
    set ty [track $net]
    vwire m1 $x $y $ty
    via1 $x $ty
    land $net $x
}

# from above: m3 from a pin at (x, y) down to the net's track
proc down3 {net x y} {
    set ty [track $net]
    vwire m3 $x $ty $y
    via2 $x $ty
    land $net $x
}

# Transistors. The kit's procedure gives vertical m1 strips and gate pads top and bottom;
# we strap drains and sources in m2 and bring every terminal out in m1. Drain m1 covers
# only the upper 40 % of each finger and source m1 the lower 40 %, so that drain and
# source strips and straps never run side by side (M1 alone has 160 um of them). With
# several fingers the odd strips are the drain, so that it has no outer strip and the
# area the schematic gives it.
set rail_vss 0.5
# finger pitch of the kit's cells; it stretches short gates of several fingers to 0.48 um
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {return 0.48}
    return [expr {$l + 0.29}]
}

# the kit's drain is its even strips, which we use as the source when nf > 1
proc mos_parameters {w l nf} {
    if {$nf == 1} {set coverage {viadrn -40 viasrc +40}} else {set coverage {viadrn +40 viasrc -40}}
    return [list w $w l $l nf $nf guard 0 {*}$coverage]
}

proc mos {device w l nf x y drain gate source {pad_offset 0.16}} {
    global rail_vss
    set cell [kitcell $device {*}[mos_parameters $w $l $nf]]
    place $cell $x $y
    set p [pitch $l $nf]
    set first [expr {$x - $nf * $p / 2.0}]
    set last [expr {$x + $nf * $p / 2.0}]
    set yd [expr {$y + $w / 4.0}]
    set ys [expr {$y - $w / 4.0}]
    set top [expr {$y + $w / 2.0 + $pad_offset}]
    set bottom [expr {$y - $w / 2.0 - $pad_offset}]

    if {$nf == 1} {
        # drain out to the left, source to the right, gate up from its top pad
        via1 $first $yd
        set xd [expr {$first - 0.6}]
        hwire m2 $yd $xd $first 0.32
        via1 $xd $yd
        up1 $drain $xd $yd
        via1 $last $ys
        set xs [expr {$last + 0.6}]
        hwire m2 $ys $last $xs 0.32
        via1 $xs $ys
        if {$source eq "vss"} {vwire m1 $xs $rail_vss $ys} else {up1 $source $xs $ys}
        up1 $gate $x $top
        # the unused bottom pad is grown to the minimum m1 area
        rect m1 [expr {$x - 0.145}] [expr {$bottom - 0.45}] [expr {$x + 0.145}] $bottom
        return
    }

    # drain and source straps
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$first + $k * $p}]
        if {$k % 2 == 0} {via1 $xk $ys} else {via1 $xk $yd}
    }
    set xr [expr {$last + 0.55}]
    hwire m2 $yd [expr {$first + $p}] $xr 0.32
    via1 $xr $yd
    up1 $drain $xr $yd
    set xl [expr {$first - 1.0}]
    if {$source eq "vss"} {
        hwire m2 $ys $first $xr 0.32
        via1 $xr $ys
        vwire m1 $xr $rail_vss $ys
    } else {
        hwire m2 $ys $xl $last 0.32
        via1 $xl $ys
        up1 $source $xl $ys
    }

    # interleaved gate pads: bottom pads on even fingers, top pads on odd ones, joined
    # by bars and a column on the left
    set xg [expr {$first - 0.45}]
    set pad_right [expr {$last - $p / 2.0 + 0.145}]
    rect m1 [expr {$xg - 0.115}] $top $pad_right [expr {$top + 0.23}]
    rect m1 [expr {$xg - 0.115}] [expr {$bottom - 0.23}] $pad_right $bottom
    vwire m1 $xg [expr {$bottom - 0.23}] [expr {$top + 0.23}] 0.23
    up1 $gate $xg $top
}

# Resistors stand on the row above the channel with their bottoms at row_y. A pin that
# goes down drops in m3 from a via stack on its head, bottom head left of centre and top
# head right of centre so that the two drops never meet.
set row_y 27.6
set rail_vdd 58.4
proc head_offset {w} {
    if {$w < 2} {return 0.35}
    return 0.5
}

proc res {w l x bottom_net top_net} {
    global row_y rail_vdd
    set cell [kitcell sky130_fd_pr__res_high_po_0p69 w $w l $l guard 0]
    set y [expr {$row_y + $l / 2.0 + 2.28}]
    place $cell $x $y
    set dx [head_offset $w]
    set yb [expr {$y - $l / 2.0 - 1.0}]
    set yt [expr {$y + $l / 2.0 + 1.0}]
    if {$bottom_net ne ""} {
        via1 [expr {$x - $dx}] $yb
        via2 [expr {$x - $dx}] $yb
        down3 $bottom_net [expr {$x - $dx}] $yb
    }
    if {$top_net eq "vdd"} {
        vwire m1 $x $yt $rail_vdd 0.5
    } elseif {$top_net ne ""} {
        via1 [expr {$x + $dx}] $yt
        via2 [expr {$x + $dx}] $yt
        down3 $top_net [expr {$x + $dx}] $yt
    }
    return [list $yb $yt]
}

# Short wide resistors lie on their side, heads left and right
proc res_side {w l x left_net right_net} {
    global row_y
    set cell [kitcell sky130_fd_pr__res_high_po_0p69 w $w l $l guard 0]
    set y [expr {$row_y + $w / 2.0 + 0.2}]
    place $cell $x $y 90
    set xh [expr {$l / 2.0 + 1.0}]
    set yp [expr {$row_y + 0.8}]
    foreach net [list $left_net $right_net] xp [list [expr {$x - $xh}] [expr {$x + $xh}]] {
        via1 $xp $yp
        via2 $xp $yp
        down3 $net $xp $yp
    }
}

# MIM: the kit's procedure puts the top plate on m4 and brings the bottom plate out on the
# right. The bottom plate drops in m3 at xb; the top plate leaves on m4 below the bottom
# plate and drops in m3 at xt. Unrelated m3 keeps 1.2 um from the bottom plate (capm.2b).
proc mim {w l x y bottom_net xb top_net xt} {
    set cell [kitcell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    place $cell $x $y
    set plate_bottom [expr {$y - $l / 2.0 - 0.2}]
    set yv [expr {$plate_bottom - 1.6}]
    vwire m3 $xb [expr {$plate_bottom + 0.5}] $plate_bottom
    down3 $bottom_net $xb [expr {$plate_bottom + 0.5}]
    vwire m4 $xt $yv [expr {$y - $l / 2.0 + 1.0}] 0.4
    via3 $xt $yv
    down3 $top_net $xt $yv
}

# One amplifier. Its outer edge is x = 0, where the input enters; the output and the gain
# controls meet the twin at the axis, x = half_width. Every device of the input node sits
# at the outer end and the output stage next to the axis.
set half_width 51.5
set device_y 7.4

cellname create tia_half
load tia_half
box 0 0 0 0

# substrate ties under the vss rail
rect m1 0 0 $half_width 1.0
rect m2 0 0 $half_width 1.0
rect via1 0.2 0.37 [expr {$half_width - 0.2}] 0.63
tap p 0.3 [expr {$half_width - 0.3}] $rail_vss

# transistor row, input devices first
set y $device_y
mos sky130_fd_pr__nfet_01v8 4 0.15 1 1.5 $y nb g_low vss
mos sky130_fd_pr__nfet_01v8_lvt 10 0.15 4 5.0 $y fs g_low in
mos sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 8.0 $y in ng ta
mos sky130_fd_pr__nfet_01v8 10 0.2 16 14.2 $y x1 in vss

# the three p-channel switches share one n-well, tied to vdd along its bottom
rect nwell 19.9 1.75 29.7 12.45
tap n 20.3 29.3 2.35
mos sky130_fd_pr__pfet_01v8_lvt 8 0.35 1 21.5 $y fs g_low_b in 0.205
mos sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 24.0 $y ng g_low_b x2 0.205
mos sky130_fd_pr__pfet_01v8 5 0.15 4 27.5 $y u1 g_low_b vdd 0.205
vwire m1 [expr {27.5 - 4 * 0.48 / 2 - 1.0}] 2.35 [expr {$y - 5 / 4.0}]

mos sky130_fd_pr__nfet_01v8 1 0.15 1 31.8 $y ng g_low_b vss
mos sky130_fd_pr__nfet_01v8 3.5 0.15 1 34.0 $y c2 g_low vss
mos sky130_fd_pr__nfet_01v8_lvt 7 0.15 2 37.5 $y x2 x1 s2
mos sky130_fd_pr__nfet_01v8_lvt 7.5 0.15 4 41.5 $y d2 g_low_b vss
mos sky130_fd_pr__nfet_01v8_lvt 7 0.15 4 45.5 $y ta x2 vss

# resistor row. The bleed RBH is folded in four, joined head to head in m1.
set heads [res 1 25 1.0 in ""]
res 1 25 3.0 "" ""
res 1 25 5.0 "" ""
res 1 25 7.0 vss ""
lassign $heads head_bottom head_top
hwire m1 $head_top 1.0 3.0 0.9
hwire m1 $head_bottom 3.0 5.0 0.9
hwire m1 $head_top 5.0 7.0 0.9
res 1 3.8 9.0 in nb
res 1 8.06 11.2 in ta
res 2 2.0 13.9 fs ta
res 4 1.27 18.1 x1 u1
res 4.4 3.5 23.5 x1 vdd
res 1 25 27.4 x1 x2
res 2 2.5 29.9 x2 vdd
res_side 10 0.65 34.5 s2 d2
res_side 16 1.76 41.1 d2 vss
res 1 12.7 45.8 x2 ta
res 2 3.0 48.3 ta vdd

# CSW sits over RSW, which it bridges, and drops onto RSW's own columns; CL2 sits over the
# degeneration resistors
mim 9.3 9.3 14.9 47.0 fs 13.4 ta 14.4
mim 12 12 37.5 52.0 c2 32.0 x2 37.5

# supply rail along the top, fed to the channel's vdd track at the axis end
rect m1 0 [expr {$rail_vdd - 0.6}] $half_width [expr {$rail_vdd + 0.6}]
rect m2 0 [expr {$rail_vdd - 0.6}] $half_width [expr {$rail_vdd + 0.6}]
rect via1 0.2 [expr {$rail_vdd - 0.13}] [expr {$half_width - 0.2}] [expr {$rail_vdd + 0.13}]
set x_riser [expr {$half_width - 1.0}]
via2 $x_riser $rail_vdd
down3 vdd $x_riser $rail_vdd
set x_tie [expr {$half_width - 0.6}]
vwire m1 $x_tie $rail_vss [track vss] 0.4
via1 $x_tie [track vss]
land vss $x_tie

# tracks: the gain controls and vss run to the axis to meet the twin, the input to the
# outer edge
dict for {net span} $reach {
    lassign $span low high
    if {$net in {g_low g_low_b}} {set high $half_width}
    if {$net eq "in"} {set low 0.185}
    hwire m2 [track $net] [expr {$low - 0.185}] [expr {$high + 0.185}]
}

# Top cell: main on the left, the dummy mirrored on the right, then the dummy's copy of
# the pad (Rd and the MIM for photodiode and pad) beside the dummy's input
cellname create tia
load tia
box 0 0 0 0
place tia_half 0 0
place tia_half [expr {2 * $half_width}] 0 h
set width [expr {2 * $half_width}]

set pad_res [kitcell sky130_fd_pr__res_generic_po w 5 l 1.0 guard 0]
set pad_cap [kitcell sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]
set y_in [track in]
set x_rdd [expr {$width + 3.7}]
place $pad_res $x_rdd $y_in 90
hwire m2 $y_in [expr {$width - 0.2}] [expr {$x_rdd - 1.58}]
via1 [expr {$x_rdd - 1.58}] $y_in
set x_dpad [expr {$x_rdd + 1.58}]
via1 $x_dpad $y_in
via2 $x_dpad $y_in
via3 $x_dpad $y_in
set x_cdd [expr {$x_rdd + 15.5}]
set y_cdd 13.6
place $pad_cap $x_cdd $y_cdd
hwire m4 $y_in $x_dpad [expr {$x_cdd - 9.0}] 0.6
rect m1 $width 0 [expr {$x_cdd + 12.5}] 1.0
rect m2 $width 0 [expr {$x_cdd + 12.5}] 1.0
rect via1 $width 0.37 [expr {$x_cdd + 12.3}] 0.63
rect m3 [expr {$x_cdd - 8}] 0.2 [expr {$x_cdd + 8}] [expr {$y_cdd - 10}]
rect via2 [expr {$x_cdd - 7.8}] 0.36 [expr {$x_cdd + 7.8}] 0.64

# ports, on metal in the top cell
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
set ta_x [lindex [dict get $reach ta] 1]
port_label in m2 0 [expr {$y_in - 0.2}] 0.6 [expr {$y_in + 0.2}]
port_label ta m2 [expr {$ta_x - 0.3}] [expr {[track ta] - 0.2}] $ta_x [expr {[track ta] + 0.2}]
port_label td m2 [expr {$width - $ta_x}] [expr {[track ta] - 0.2}] [expr {$width - $ta_x + 0.3}] [expr {[track ta] + 0.2}]
port_label g_low m2 [expr {$half_width - 0.3}] [expr {[track g_low] - 0.2}] [expr {$half_width + 0.3}] [expr {[track g_low] + 0.2}]
port_label g_low_b m2 [expr {$half_width - 0.3}] [expr {[track g_low_b] - 0.2}] [expr {$half_width + 0.3}] [expr {[track g_low_b] + 0.2}]
port_label vdd m2 [expr {$half_width - 0.5}] [expr {$rail_vdd - 0.5}] [expr {$half_width + 0.5}] [expr {$rail_vdd + 0.5}]
port_label vss m2 [expr {$half_width - 0.5}] 0.1 [expr {$half_width + 0.5}] 0.9

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
