# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_sample.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout sar_sample.gds]

# x is in the frame of the array, so that the plate pins sit under the array's bars and the top
# pin under its top exit when the cell is placed below the array's bottom edge
set bar_x {bm4 -7.13 bm3 -8.53 bm2 -9.93 bm1 -11.33 bm0 -12.73 be -14.13}
set top_exit 54.0
set left_edge -16.0

# transmission gates, in the order of the plates: nmos width, pmos finger width and fingers
set gates {
    bm4 4    2.5  4
    bm3 2    2.5  2
    bm2 1    2.5  1
    bm1 0.5  1.25 1
    bm0 0.42 0.63 1
    be  0.42 0.63 1
}
set first_gate -5.0

# rows, measured up from the cell's lower edge
set vss_y 0.5
set nmos_bottom 1.6
set pmos_top 9.5
set vdd_y 10.6
set well_y {6.6 11.2}
set bar_y 6.15
set vin_low 1.81
set vin_high 9.2
set strap_y 2.38
set drop_y 6.2
set track_first 11.8
set track_pitch 0.8
set top_y 16.6

# kit device, drawn once: returns its cell, width and height in um
proc generate {device name args} {
    select clear
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args guard 0
    set cell [instance list celldef $name]
    select cell $name
    set saved [units]
    units microns
    set size [list [box width] [box height]]
    units {*}$saved
    delete
    return [concat $cell $size]
}

# Places a device by the centre of its diffusion in x and the lower diffusion edge in y.
# The generator puts 0.13 um of gate end (nmos) or 0.31 um of n-well (pmos) on the side
# without the gate contact, and the rest of the cell's height on the side with it.
proc device {name kind cx bottom} {
    lassign $kind cell width height w pmos pad
    set plain [expr {$pmos ? 0.31 : 0.13}]
    set below [expr {$pad eq "bottom" ? $height - $w - $plain : $plain}]
    select clear
    box [um [expr {$cx - $width / 2}]] [um [expr {$bottom - $below}]] [um [expr {$cx - $width / 2}]] [um [expr {$bottom - $below}]]
    getcell $cell
    identify $name
}

# source and drain strips of a device, left to right
proc strips {cx l fingers} {
    if {$fingers == 1} {
        set half [expr {$l < 0.3 ? 0.22 : 0.32}]
        return [list [expr {$cx - $half}] [expr {$cx + $half}]]
    }
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend result [expr {$cx + ($index - $fingers / 2.0) * $pitch}]
    }
    return $result
}

# a metal 1 strip of a device, carried on from y1 to y2
proc strip {x y1 y2} {
    lassign [lsort -real [list $y1 $y2]] y1 y2
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# via 1 with 0.085 um of both metals on two opposite sides, or on the sides along x alone
proc via1_at {x y {m1 square}} {
    square m2 $x $y 0.16
    if {$m1 eq "square"} {
        square m1 $x $y 0.16
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square via1 $x $y 0.13
}
proc via2_at {x y} { square via2 $x $y 0.14 }
proc via3_at {x y} { square via3 $x $y 0.16 }

# gate contact row of a device: metal 1 over the contact pads, pad side given
proc gate_row {kind bottom} {
    lassign $kind cell width height w pmos pad
    set gap [expr {$pmos ? 0.205 : 0.16}]
    if {$pad eq "bottom"} {
        return [list [expr {$bottom - $gap - 0.23}] [expr {$bottom - $gap}]]
    }
    set top [expr {$bottom + $w}]
    return [list [expr {$top + $gap}] [expr {$top + $gap + 0.23}]]
}

proc tap {x1 x2 y diffusion contact} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

cellname rename (UNNAMED) sar_sample
load sar_sample
drc off

# devices: cell, width and height, then the device width, pmos or not, and gate contact side
array set kinds {}
foreach {net wn wp fingers} $gates {
    set key n$wn
    if {![info exists kinds($key)]} {
        set kinds($key) [concat [generate sky130_fd_pr__nfet_01v8_lvt $key w $wn l 0.15 nf 1 topc 0 botc 1] $wn 0 bottom]
    }
    set key p$wp.$fingers
    if {![info exists kinds($key)]} {
        set kinds($key) [concat [generate sky130_fd_pr__pfet_01v8_lvt $key w $wp l 0.35 nf $fingers topc 1 botc 0] $wp 1 top]
    }
}
set kinds(reset_top) [concat [generate sky130_fd_pr__nfet_01v8 reset_top w 4 l 0.15 nf 1 topc 0 botc 1] 4 0 bottom]
set kinds(dummy_top) [concat [generate sky130_fd_pr__nfet_01v8 dummy_top w 2.04 l 0.15 nf 1 topc 1 botc 0] 2.04 0 top]
set kinds(reset_x) [concat [generate sky130_fd_pr__nfet_01v8 reset_x w 2 l 0.15 nf 1 topc 0 botc 1] 2 0 bottom]
set kinds(dummy_x) [concat [generate sky130_fd_pr__nfet_01v8 dummy_x w 1.02 l 0.15 nf 1 topc 1 botc 0] 1.02 0 top]
set kinds(inverter_n) [concat [generate sky130_fd_pr__nfet_01v8 inverter_n w 0.42 l 0.15 nf 1 topc 1 botc 0] 0.42 0 top]
set kinds(inverter_p) [concat [generate sky130_fd_pr__pfet_01v8 inverter_p w 0.84 l 0.15 nf 1 topc 0 botc 1] 0.84 1 bottom]

# taps and well along the whole cell
set right_edge [expr {$top_exit + 13.0}]
tap $left_edge $right_edge $vss_y psd psc
rect nwell $left_edge [lindex $well_y 0] $right_edge [lindex $well_y 1]
tap [expr {$left_edge + 0.3}] [expr {$right_edge - 0.3}] $vdd_y nsd nsc

# transmission gates
set cursor $first_gate
set track_y $track_first
foreach {net wn wp fingers} $gates {
    set nkind $kinds(n$wn)
    set pkind $kinds(p$wp.$fingers)
    set half [expr {max([lindex $nkind 1], [lindex $pkind 1]) / 2}]
    set riser [expr {$cursor + 0.3}]
    set cx [expr {$cursor + 0.9 + $half}]
    device xn_$net $nkind $cx $nmos_bottom
    device xp_$net $pkind $cx [expr {$pmos_top - $wp}]

    # nmos: vin on the left strip, plate on the right
    lassign [strips $cx 0.15 1] nvin nplate
    via1_at $nvin $vin_low
    strip $nplate [expr {$nmos_bottom + $wn}] [expr {$bar_y + 0.2}]

    # pmos: vin on the even strips, plate on the odd ones
    set pstrips [strips $cx 0.35 $fingers]
    set plates [list $nplate]
    set index 0
    foreach x $pstrips {
        if {$index % 2 == 0} {
            via1_at $x $vin_high
        } else {
            strip $x [expr {$pmos_top - $wp}] [expr {$bar_y - 0.2}]
            lappend plates $x
        }
        incr index
    }

    # plate bar, then up to its track on metal 3
    set plates [lsort -real $plates]
    set bar_end [expr {[lindex $plates end] + 0.5}]
    rect m1 [expr {[lindex $plates 0] - 0.115}] [expr {$bar_y - 0.2}] [expr {$bar_end + 0.2}] [expr {$bar_y + 0.2}]
    via1_at $bar_end $bar_y
    set up [expr {$bar_end + 0.5}]
    rect m2 [expr {$bar_end - 0.2}] [expr {$bar_y - 0.2}] [expr {$up + 0.2}] [expr {$bar_y + 0.2}]
    via2_at $up $bar_y
    rect m3 [expr {$up - 0.2}] [expr {$bar_y - 0.2}] [expr {$up + 0.2}] [expr {$track_y + 0.2}]
    via2_at $up $track_y

    # track over to the array's bar, then up to the pin
    set bx [dict get $bar_x $net]
    rect m2 [expr {$bx - 0.4}] [expr {$track_y - 0.2}] [expr {$up + 0.2}] [expr {$track_y + 0.2}]
    via2_at $bx $track_y
    rect m3 [expr {$bx - 0.4}] [expr {$track_y - 0.2}] [expr {$bx + 0.4}] $top_y

    # vin riser joins the two vin buses
    rect m2 [expr {$riser - 0.15}] [expr {$vin_low - 0.16}] [expr {$riser + 0.15}] [expr {$vin_high + 0.16}]

    set cursor [expr {$cx + $half + 1.4}]
    set track_y [expr {$track_y + $track_pitch}]
}
set gates_end $cursor

# vin buses, and the gate rows of both polarities
rect m2 $left_edge [expr {$vin_low - 0.16}] $gates_end [expr {$vin_low + 0.16}]
rect m2 $first_gate [expr {$vin_high - 0.16}] $gates_end [expr {$vin_high + 0.16}]
lassign [gate_row $kinds(n4) $nmos_bottom] y1 y2
rect m1 $left_edge $y1 $gates_end $y2
set smp_y [expr {($y1 + $y2) / 2}]
lassign [gate_row $kinds(p2.5.4) [expr {$pmos_top - 2.5}]] y1 y2
rect m1 $left_edge $y1 $gates_end $y2
set smp_b_y [expr {($y1 + $y2) / 2}]

# resets: the inverter, then each dummy beside its switch, top at the array's top exit.
# The x reset stands 10 um off, because at 5 um the cell held 0.26 fF from top to x, which
# acts in parallel with the bridge.
set inverter_x [expr {$top_exit - 2.4}]
set dummy_top_x [expr {$top_exit - 0.6}]
set reset_top_x [expr {$top_exit + 0.6}]
set reset_x_x [expr {$top_exit + 10.0}]
set dummy_x_x [expr {$top_exit + 11.2}]
set x_exit [expr {$top_exit + 10.6}]

device xirn $kinds(inverter_n) $inverter_x $nmos_bottom
device xirp $kinds(inverter_p) $inverter_x [expr {$pmos_top - 0.84}]
device xdt $kinds(dummy_top) $dummy_top_x $nmos_bottom
device xnt $kinds(reset_top) $reset_top_x $nmos_bottom
device xnx $kinds(reset_x) $reset_x_x $nmos_bottom
device xdx $kinds(dummy_x) $dummy_x_x $nmos_bottom

# inverter: sources to the taps, drains joined on metal 2, gates joined on metal 1
lassign [strips $inverter_x 0.15 1] source drain
strip $source $nmos_bottom $vss_y
strip $source $pmos_top $vdd_y
via1_at $drain $vin_low
via1_at $drain [expr {$pmos_top - 0.42}]
rect m2 [expr {$drain - 0.15}] [expr {$vin_low - 0.13}] [expr {$drain + 0.15}] [expr {$pmos_top - 0.29}]
lassign [gate_row $kinds(inverter_n) $nmos_bottom] low _
lassign [gate_row $kinds(inverter_p) [expr {$pmos_top - 0.84}]] _ high
rect m1 [expr {$inverter_x - 0.145}] $low [expr {$inverter_x + 0.145}] $high

# rst: gate row of both switches, up to the inverter gate on metal 2
set riser [expr {$inverter_x + 0.8}]
lassign [gate_row $kinds(reset_top) $nmos_bottom] y1 y2
set rst_y [expr {($y1 + $y2) / 2}]
rect m1 [expr {$riser - 0.16}] $y1 [expr {$reset_x_x + 0.145}] $y2
via1_at $riser $rst_y
set link_y 5.0
rect m2 [expr {$riser - 0.15}] [expr {$rst_y - 0.13}] [expr {$riser + 0.15}] [expr {$link_y + 0.13}]
via1_at $riser $link_y
rect m1 $inverter_x [expr {$link_y - 0.13}] $riser [expr {$link_y + 0.13}]

# rst_b: along above the devices and down to each dummy gate
rect m2 [expr {$drain - 0.15}] [expr {$drop_y - 0.16}] [expr {$dummy_x_x + 0.15}] [expr {$drop_y + 0.16}]
foreach {x kind} [list $dummy_top_x $kinds(dummy_top) $dummy_x_x $kinds(dummy_x)] {
    lassign [gate_row $kind $nmos_bottom] y1 y2
    set y [expr {($y1 + $y2) / 2}]
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via1_at $x $y along
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] $drop_y
}

# top and x: each switch's node strip and both strips of its dummy on one strap, then up on metal 4
lassign [strips $dummy_top_x 0.15 1] d1 d2
lassign [strips $reset_top_x 0.15 1] node vcm_top
set top_strips [list $d1 $d2 $node]
lassign [strips $reset_x_x 0.15 1] vcm_x node
lassign [strips $dummy_x_x 0.15 1] d1 d2
set x_strips [list $node $d1 $d2]
foreach {net strip_list exit} [list top $top_strips $top_exit x $x_strips $x_exit] {
    foreach x $strip_list {
        via1_at $x $strap_y
    }

    # the dummy's strips are 0.44 um apart, too close for two via pads, so they are joined on metal 1
    set dummy [expr {$net eq "top" ? [lrange $strip_list 0 1] : [lrange $strip_list 1 2]}]
    rect m1 [expr {[lindex $dummy 0] - 0.16}] [expr {$strap_y - 0.16}] [expr {[lindex $dummy 1] + 0.16}] [expr {$strap_y + 0.16}]
    rect m2 [expr {[lindex $strip_list 0] - 0.13}] [expr {$strap_y - 0.16}] [expr {[lindex $strip_list end] + 0.13}] [expr {$strap_y + 0.16}]
    rect m2 [expr {$exit - 0.23}] [expr {$strap_y - 0.23}] [expr {$exit + 0.23}] [expr {$strap_y + 0.23}]
    via2_at $exit $strap_y
    rect m3 [expr {$exit - 0.25}] [expr {$strap_y - 0.25}] [expr {$exit + 0.25}] [expr {$strap_y + 0.8}]
    via3_at $exit [expr {$strap_y + 0.55}]
    rect m4 [expr {$exit - 0.3}] [expr {$strap_y + 0.3}] [expr {$exit + 0.3}] $top_y
}

# vcm: strap between the two switches, on to the right edge
via1_at $vcm_top $vin_low
via1_at $vcm_x $vin_low
rect m2 [expr {$vcm_top - 0.13}] [expr {$vin_low - 0.16}] $right_edge [expr {$vin_low + 0.16}]

# ports, in the order of the schematic
pin VIN m2 [expr {$left_edge + 0.3}] $vin_low 1
pin VCM m2 [expr {$right_edge - 0.3}] $vin_low 2
set index 3
foreach {net x} $bar_x {
    pin $net m3 $x [expr {$top_y - 0.3}] $index
    incr index
}
pin top m4 $top_exit [expr {$top_y - 0.3}] 9
pin x m4 $x_exit [expr {$top_y - 0.3}] 10
pin smp m1 [expr {$left_edge + 0.3}] $smp_y 11
pin smp_b m1 [expr {$left_edge + 0.3}] $smp_b_y 12
pin rst m1 [expr {$reset_x_x - 1.0}] $rst_y 13
pin VDD m1 [expr {$left_edge + 0.6}] $vdd_y 14
pin VSS m1 [expr {$left_edge + 0.3}] $vss_y 15

file mkdir [file dirname $out]
gds write $out
quit -noprompt
