# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_latch.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout sar_latch.gds]

# device rows and the channels of their source/drain and gate stubs
set rows {
    2 {y 27.0 sd 23 gate 02}
    3 {y 16.0 sd 23 gate 34}
    4 {y 6.9 sd 45 gate 34}
}
set models {
    pfet sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    pfet_hvt sky130_fd_pr__pfet_01v8_hvt
    nfet sky130_fd_pr__nfet_01v8
}

# input pair A B B A, name model w l nf x row gate {source/drain nets from the left}
# the dummy on the axis gives every input device one dummy and one device of the other side as
# neighbours, so that each half is symmetric about its own centre with d1 and d2 exchanged
set input_row {
    xdl pfet_lvt 2.5 1 1 -6.0 2 VDD {VDD VDD}
    xal pfet_lvt 2.5 1 1 -4.0 2 inp {tail d1}
    xbl pfet_lvt 2.5 1 1 -2.0 2 inn {d2 tail}
    xdc pfet_lvt 2.5 1 1 0 2 VDD {VDD VDD}
    xbr pfet_lvt 2.5 1 1 2.0 2 inn {tail d2}
    xar pfet_lvt 2.5 1 1 4.0 2 inp {d1 tail}
    xdr pfet_lvt 2.5 1 1 6.0 2 VDD {VDD VDD}
}

# tail on the axis, side 1 (o1, d1, a1, qni, q) on the left with the name of its mirror image
set centre {
    xtail pfet_hvt 1 0.3 4 0 3 clkb {tail VDD tail VDD tail}
}
set side {
    xcp_left xcp_right pfet 1 0.3 1 -2.2 3 clk {clkb VDD}
    xcp1 xcp2 pfet 1 0.3 1 -5.0 3 o2 {d1 o1}
    xi1p xi2p pfet 1 0.3 1 -6.3 3 o1 {VDD a1}
    xs4p xs2p pfet 1 0.3 1 -7.6 3 a1 {VDD qni}
    xs3p xs1p pfet 1 0.3 1 -8.9 3 qi {VDD qni}
    xbqp xbbp pfet 1 0.3 2 -10.5 3 qni {VDD q VDD}
    xr3 xr4 nfet 0.42 0.3 1 -0.65 4 clkb {d1 VSS}
    xcn_left xcn_right nfet 0.5 0.3 1 -2.2 4 clk {clkb VSS}
    xr1 xr2 nfet 0.42 0.3 1 -3.5 4 clkb {o1 VSS}
    xcn1 xcn2 nfet 0.5 0.3 1 -5.0 4 o2 {VSS o1}
    xi1n xi2n nfet 0.42 0.3 1 -6.3 4 o1 {VSS a1}
    xs4n xs2n nfet 1 0.3 1 -7.6 4 a1 {s2 qni}
    xs3n xs1n nfet 1 0.3 1 -8.9 4 qi {VSS s2}
    xbqn xbbn nfet 0.5 0.3 2 -10.5 4 qni {VSS q VSS}
}
array set mirror {
    d1 d2 d2 d1 o1 o2 o2 o1 a1 a2 a2 a1 qni qi qi qni s2 s1 s1 s2 q qb qb q inp inn inn inp
}

# metal 3 tracks: channel y nets span, span "auto" reaching the vias on the track
set tracks {
    02 29.4 VDD {-12.5 12.5}
    02 30.2 inn {-4.4 4.4}
    02 31.0 inp {-4.4 4.4}
    02 31.8 VDD {-12.5 12.5}
    02 32.6 VDD {-12.5 12.5}
    23 17.2 clkb auto
    23 18.0 {q qb} auto
    23 18.8 {qni qi} auto
    23 19.6 {a1 a2} auto
    23 20.4 {o1 o2} auto
    23 21.2 tail auto
    23 22.0 VDD {-12.5 12.5}
    23 22.8 VDD {-12.5 12.5}
    23 23.6 d2 {-5.5 5.5}
    23 24.4 d1 {-5.5 5.5}
    23 25.2 VDD {-12.5 12.5}
    34 8.4 {a1 clk a2} auto
    34 9.2 clkb auto
    34 10.0 VSS {-11.8 11.8}
    34 10.8 o2 {-6.5 6.5}
    34 11.6 o1 {-6.5 6.5}
    34 12.4 VSS {-11.8 11.8}
    34 13.2 qi {-10.7 10.7}
    34 14.0 qni {-10.7 10.7}
    34 14.8 VSS {-11.8 11.8}
    45 0.0 VSS {-11.8 11.8}
    45 0.8 {q qb} auto
    45 1.6 {qni qi} auto
    45 2.4 {s2 s1} auto
    45 3.2 {a1 a2} auto
    45 4.0 {o1 o2} auto
    45 4.8 {d1 d2} auto
    45 5.6 clkb auto
}

# One aF more on d1 than on d2 moves the latch offset by about 0.1 mV, and the extractor couples
# shapes up to 8 um apart. Nets that cross the axis therefore run on adjacent tracks between two
# shields that nothing lands on, and every wire that lands on either track spans both shields.
set pairs {
    02 {inp inn} {29.4 31.8}
    23 {d1 d2} {22.8 25.2}
    34 {o1 o2} {10.0 12.4}
    34 {qni qi} {12.4 14.8}
}

# gate stubs between the logic rows all full height
set columns {34 {7.27 15.34}}

# metal 4 risers on side 1 and on the axis: net x, channels or edges at the ends
set bottom_edge -0.6
set top_edge 33.4
set side_risers {
    d1 -0.945 23 45
    clkb -2.495 23 45
    inp -3.0 02 top
    o1 -4.3 23 45
    a1 -6.005 23 45
    qni -7.95 23 45
    q -10.5 23 bottom
    VSS -11.6 34 bottom
    VDD -12.3 top well
}
set axis_risers {
    clk 0 34 bottom
}

# taps, the one over the logic row for the latch-up rule
set tap_low 0.0
set tap_high 32.6
set tap_well 17.1
set guard_top 31.8

# VDD bars under the ends of the d1 and d2 stubs hide the logic row from them
set stub_floors {{2.345 3.655 22.0}}

# wire sizes
set stub_half 0.14
set track_half 0.2
set riser_half 0.2
set via2_reach 0.19
set pad_half 0.16
set gate_offset 0.3

proc mirror_net {net} {
    if {[info exists ::mirror($net)]} { return $::mirror($net) }
    return $net
}

# One kit cell for each parameter set, placed by the centre of its diffusion. Gates are
# contacted at one end only, because an unwired contact couples to the next row across the channel.
proc device {name model w l nf x y gate_side} {
    set key "$model $w $l $nf $gate_side"
    if {![info exists ::generated($key)]} {
        set top [expr {$gate_side eq "up"}]
        select clear
        box 0 0 0 0
        magic::gencell sky130::[dict get $::models $model] probe w $w l $l nf $nf guard 0 \
            topc $top botc [expr {!$top}]
        set cell [instance list celldef probe]
        select cell probe
        delete
        load $cell
        select top cell
        lassign [box values] left bottom
        select clear
        select area [expr {[string match n* $model] ? "ndiff" : "pdiff"}]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load sar_latch
        set ::generated($key) [list $cell [expr {($x1 + $x2) / 2.0 - $left}] [expr {($y1 + $y2) / 2.0 - $bottom}]]
    }
    lassign $::generated($key) cell offset_x offset_y
    set before [cellname list instances]
    select clear
    box [um [expr {$x - $offset_x}]] [um [expr {$y - $offset_y}]] [um [expr {$x - $offset_x}]] [um [expr {$y - $offset_y}]]
    getcell $cell
    foreach instance [cellname list instances] {
        if {[lsearch -exact $before $instance] < 0} {
            select cell $instance
            identify $name
        }
    }
}

proc via1_at {x y} {
    square m1 $x $y $::pad_half
    square m2 $x $y $::pad_half
    square via1 $x $y 0.13
}

cellname rename (UNNAMED) sar_latch
load sar_latch
drc off
units microns

# side 2
set all $input_row
append all " " $centre
foreach {name twin model w l nf x row gate nets} $side {
    lappend all $name $model $w $l $nf $x $row $gate $nets
    set twin_nets {}
    foreach net [lreverse $nets] { lappend twin_nets [mirror_net $net] }
    lappend all $twin $model $w $l $nf [expr {-$x}] $row [mirror_net $gate] $twin_nets
}

# track lookup
foreach {channel y nets span} $tracks {
    foreach net $nets {
        lappend track_y($channel,$net) $y
        set landings($channel,$net,$y) {}
    }
}
foreach {channel nets band} $pairs {
    foreach net $nets { set bands($channel,$net) $band }
}

# nearest track of a net in a channel, seen from y
proc track_for {channel net y} {
    set best {}
    foreach candidate $::track_y($channel,$net) {
        if {$best eq {} || abs($candidate - $y) < abs($best - $y)} { set best $candidate }
    }
    return $best
}

# y span that a wire landing on a track covers
proc landing_span {channel net y} {
    if {[info exists ::bands($channel,$net)]} { return $::bands($channel,$net) }
    return [list $y $y]
}

proc stub {channel net x from} {
    set y [track_for $channel $net $from]
    lassign [landing_span $channel $net $y] low high
    if {[dict exists $::columns $channel]} {
        lassign [dict get $::columns $channel] low high
        rect m2 [expr {$x - $::stub_half}] $low [expr {$x + $::stub_half}] $high
    } elseif {$from > $y} {
        rect m2 [expr {$x - $::stub_half}] $from [expr {$x + $::stub_half}] [expr {$low - $::via2_reach}]
    } else {
        rect m2 [expr {$x - $::stub_half}] $from [expr {$x + $::stub_half}] [expr {$high + $::via2_reach}]
    }
    square via2 $x $y 0.14
    lappend ::landings($channel,$net,$y) $x
}

# devices, terminal vias and stubs
foreach {name model w l nf x row gate nets} $all {
    set y [dict get $rows $row y]
    set up [expr {($row == 2 && $gate ne "VDD") || $row == 4}]
    device $name $model $w $l $nf $x $y [expr {$up ? "up" : "down"}]
    set pitch [expr {$l + 0.29}]
    set gate_y [expr {$up ? $y + $w / 2.0 + $gate_offset : $y - $w / 2.0 - $gate_offset}]

    # dummies: tied below, VDD stub above beside the gate stubs of the pair
    if {$gate eq "VDD"} {
        set reach [expr {$nf * $pitch / 2.0 + 0.115}]
        rect m1 [expr {$x - $reach}] [expr {$y - $w / 2.0 - 0.435}] [expr {$x + $reach}] [expr {$y - $w / 2.0}]
        set upper [expr {$y + $w / 2.0 + $gate_offset}]
        rect m1 [expr {$x - $reach}] [expr {$y + $w / 2.0}] [expr {$x + $reach}] [expr {$upper + $pad_half}]
        via1_at $x $upper
        rect m2 [expr {$x - $stub_half}] $upper [expr {$x + $stub_half}] [expr {$guard_top + $via2_reach}]
        square via2 $x $guard_top 0.14
        continue
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set terminal_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
        via1_at $terminal_x $y
        stub [dict get $rows $row sd] [lindex $nets $k] $terminal_x $y
    }

    # gate contacts of all fingers joined in metal 1
    if {$nf > 1} {
        set edge [expr {$up ? $y + $w / 2.0 : $y - $w / 2.0}]
        set sign [expr {$up ? 1 : -1}]
        set reach [expr {($nf - 1) * $pitch / 2.0 + 0.145}]
        rect m1 [expr {$x - $reach}] [expr {$edge + $sign * 0.21}] [expr {$x + $reach}] [expr {$edge + $sign * 0.43}]
    }
    via1_at $x $gate_y
    stub [dict get $rows $row gate] $gate $x $gate_y
}

foreach floor $stub_floors {
    lassign $floor x1 x2 y
    foreach sign {-1 1} {
        rect m2 [expr {$sign * $x1}] [expr {$y - $stub_half}] [expr {$sign * $x2}] [expr {$y + $stub_half}]
        square via2 [expr {$sign * ($x1 + $x2) / 2.0}] $y 0.14
    }
}

# risers, with a via onto every track of their net
set risers $axis_risers
foreach {net x from to} $side_risers {
    lappend risers $net $x $from $to [mirror_net $net] [expr {-$x}] $from $to
}
foreach {net x from to} $risers {
    set ys {}
    foreach end [list $from $to] {
        switch -- $end {
            top { lappend ys $top_edge }
            bottom { lappend ys $bottom_edge }
            well { lappend ys $tap_well }
            default { lappend ys {*}$track_y($end,$net) }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set first [expr {$low - $riser_half}]
    set last [expr {$high + $riser_half}]
    foreach key [array names track_y] {
        lassign [split $key ,] channel track_net
        if {$track_net ne $net} continue
        foreach y $track_y($key) {
            if {$y < $low - 0.01 || $y > $high + 0.01} continue
            square via3 $x $y 0.16
            lappend landings($channel,$net,$y) $x
            lassign [landing_span $channel $net $y] span_low span_high
            set first [expr {min($first, $span_low - $riser_half)}]
            set last [expr {max($last, $span_high + $riser_half)}]
        }
    }
    if {$low == $bottom_edge} { set first $bottom_edge }
    if {$high == $top_edge} { set last $top_edge }
    rect m4 [expr {$x - $riser_half}] $first [expr {$x + $riser_half}] $last
}

# tracks, at least 0.6 um long for the metal 3 area rule
foreach {channel y nets span} $tracks {
    foreach net $nets {
        if {$span ne "auto"} {
            lassign $span x1 x2
            rect m3 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
            continue
        }
        set xs $landings($channel,$net,$y)
        if {$xs eq {}} { error "track $net at $y in channel $channel has no via" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$x2 - $x1 < 0.6} {
            set middle [expr {($x1 + $x2) / 2}]
            set x1 [expr {$middle - 0.3}]
            set x2 [expr {$middle + 0.3}]
        }
        rect m3 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
    }
}

# tap strips
proc tap {diffusion contact y x1 x2 top_layer} {
    set c1 [expr {$x1 + 0.15}]
    set c2 [expr {$x2 - 0.15}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact $c1 [expr {$y - 0.085}] $c2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect mcon $c1 [expr {$y - 0.085}] $c2 [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    if {$top_layer eq "m1"} return
    rect via1 $c1 [expr {$y - 0.13}] $c2 [expr {$y + 0.13}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect via2 $c1 [expr {$y - 0.14}] $c2 [expr {$y + 0.14}]
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
tap psd psc $tap_low -11.8 11.8 m3
tap nsd nsc $tap_high -12.5 12.5 m3
tap nsd nsc $tap_well -12.5 12.5 m1
foreach x {-12.3 12.3} {
    via1_at $x $tap_well
    square m2 $x $tap_well 0.2
    square via2 $x $tap_well 0.14
    rect m3 [expr {$x - 0.2}] [expr {$tap_well - 0.3}] [expr {$x + 0.2}] [expr {$tap_well + 0.3}]
    square via3 $x $tap_well 0.16
}
rect nwell -12.9 [expr {[dict get $rows 3 y] - 1.1}] 12.9 [expr {$tap_high + 0.45}]

# ports, in the order of the schematic
pin inp m4 -3.0 [expr {$top_edge - 0.2}] 1
pin inn m4 3.0 [expr {$top_edge - 0.2}] 2
pin clk m4 0 [expr {$bottom_edge + 0.2}] 3
pin q m4 -10.5 [expr {$bottom_edge + 0.2}] 4
pin qb m4 10.5 [expr {$bottom_edge + 0.2}] 5
pin VDD m4 -12.3 [expr {$top_edge - 0.2}] 6
pin VSS m4 -11.6 [expr {$bottom_edge + 0.2}] 7

file mkdir [file dirname $out]
gds write $out
quit -noprompt
