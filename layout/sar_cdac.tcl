# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_cdac.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout sar_cdac.gds]

# the bridge size is read from the schematic, which scripts/gen_cdac.py writes
set netlist [open [file join $root spice sar_cdac.spice]]
set text [read $netlist]
close $netlist
if {![regexp -line {^xcb top x \S+ w=([0-9.]+) l=([0-9.]+)} $text -> bridge_w bridge_l]} {
    error "no bridge line in spice/sar_cdac.spice"
}

# floorplan, top row first: D dummy, B bridge, digits the bit of the sub-array in that half
# MSB sub-array in rows 1 to 4 and LSB sub-array in rows 5 to 8, every group point-symmetric
# about the centre of its half but bl1, whose place goes to bl0 and the bridge. The bridge sits
# at the far end of row 5 from the LSB bars, so that no bottom-plate track runs under its x plate.
set floorplan {
    "DDDDDDDDDD"
    "D34441431D"
    "D43422434D"
    "D43422434D"
    "DB3404443D"
    "D34422443D"
    "D43401434D"
    "D4341e434D"
    "D34422443D"
    "DDDDDDDDDD"
}
set msb_nets {4 bm4 3 bm3 2 bm2 1 bm1 0 bm0 e be}
set lsb_nets {4 bl4 3 bl3 2 bl2 1 bl1 0 bl0}

# Tracks under each row, one per unit, from the row centre outwards: -0.25 +0.25 -0.75 +0.75 ... um.
# Every track runs the whole row, so each plate collects the same stray for each unit it owns.
# VSS marks a spare place.
set tracks {
    1 {bm3 bm3 bm2 bm2 bm4 bm4 bm4 bm4}
    2 {bm1 be bm3 bm3 bm4 bm4 bm4 bm4}
    3 {bm4 bm4 bm4 bm4 bm3 bm3 bm0 bm1}
    4 {bm4 bm4 bm4 bm4 bm2 bm2 bm3 bm3}
    5 {bl4 bl4 bl4 bl4 bl0 VSS bl3 bl3}
    6 {bl4 bl4 bl4 bl4 bl3 bl3 bl2 bl2}
    7 {bl2 bl2 bl3 bl3 bl4 bl4 bl4 bl4}
    8 {bl3 bl3 bl1 bl1 bl4 bl4 bl4 bl4}
}

# grid and kit unit geometry in um, from the origin of an unmirrored unit
set pitch_x 12.0
set pitch_y 12.6
set plate_half_w 4.93
set plate_half_h 4.2
set fixed_left 3.47
set top_centre -0.73
set top_half_h 3.805
set strip_x1 4.43
set strip_x2 4.91
set via2_x1 3.45
set via2_x2 3.73
set slot_width 0.4
set side_wing 0.3

# row gaps, measured up from the lower plate edge: bus, VSS strip, bus
set bus_lo {0.5 1.3}
set shield {1.7 2.5}
set bus_hi {2.9 3.7}
set shield_m3 {1.2 3.0}
set strap_half 0.5
set strap_reach 1.0
set track_pitch 0.5
set track_half 0.15
set bar_half 0.4
set bar_pitch 1.4
set bar_clear 2.2
set edge 1.8
set tap_y 0.8

# odd columns are mirrored, so that top electrodes face top electrodes and strips face strips
proc mirrored {column} { return [expr {$column % 2}] }
proc side {column} { return [expr {[mirrored $column] ? -1 : 1}] }
proc col_x {column} { return [expr {$column * $::pitch_x}] }
proc row_y {row} { return [expr {$row * $::pitch_y}] }
proc gap_y {row offset} { return [expr {[row_y $row] + $::plate_half_h + $offset}] }
proc top_x {column} { return [expr {[col_x $column] + [side $column] * $::top_centre}] }
proc span {column a b} {
    set x [col_x $column]
    set s [side $column]
    return [lsort -real [list [expr {$x + $s * $a}] [expr {$x + $s * $b}]]]
}

proc place {name cell column row half_h} {
    if {[mirrored $column]} {
        set left [expr {[col_x $column] - $::fixed_left}]
        set orient h
    } else {
        set left [expr {[col_x $column] - $::plate_half_w}]
        set orient 0
    }
    set y [expr {[row_y $row] - $half_h}]
    select clear
    box [um $left] [um $y] [um $left] [um $y]
    getcell $cell $orient
    identify $name
}

proc generate {name width length} {
    select clear
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length
    set cell [instance list celldef $name]
    delete
    return $cell
}

proc via2_at {column y} {
    lassign [span $column $::via2_x1 $::via2_x2] x1 x2
    rect via2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

cellname rename (UNNAMED) sar_cdac
load sar_cdac
drc off

# units
set unit [generate unit 8 8]
set bridge [generate bridge $bridge_w $bridge_l]
set bridge_half_h [expr {$bridge_l / 2.0 + 0.2}]
for {set row 0} {$row < 10} {incr row} {
    set line [lindex $floorplan [expr {9 - $row}]]
    for {set column 0} {$column < 10} {incr column} {
        set code [string index $line $column]
        set slot($column,$row) $code
        switch -- $code {
            B {
                place cb $bridge $column $row $bridge_half_h
                set bridge_column $column
                set bridge_row $row
            }
            D { place d_${column}_$row $unit $column $row $plate_half_h }
            default { place c_${column}_$row $unit $column $row $plate_half_h }
        }
    }
}
select clear
if {$bridge_column != 1} { error "the gap below the bridge is drawn for a bridge in column 1" }

# Plates are widened into the column gaps, leaving a 0.4 um slot, so that the bottom-plate tracks
# cross the gaps under metal 3. The bridge, which no track passes, is left as drawn, and its
# neighbour gets a 0.3 um wing only: a full one took 0.05 fF to top from the bridge electrode.
for {set row 1} {$row <= 8} {incr row} {
    for {set column 0} {$column < 9} {incr column} {
        set right [expr {$column + 1}]
        set y1 [expr {[row_y $row] - $plate_half_h}]
        set y2 [expr {[row_y $row] + $plate_half_h}]
        set x1 [expr {[col_x $column] + $plate_half_w}]
        set x2 [expr {[col_x $right] - $plate_half_w}]
        set wing [expr {($x2 - $x1 - $slot_width) / 2}]
        if {$slot($column,$row) eq "B" || $slot($right,$row) eq "B"} {
            if {$slot($column,$row) ne "B" && $slot($column,$row) ne "D"} { rect m3 $x1 $y1 [expr {$x1 + $side_wing}] $y2 }
            if {$slot($right,$row) ne "B" && $slot($right,$row) ne "D"} { rect m3 [expr {$x2 - $side_wing}] $y1 $x2 $y2 }
            continue
        }
        rect m3 $x1 $y1 [expr {$x1 + $wing}] $y2
        rect m3 [expr {$x2 - $wing}] $y1 $x2 $y2
    }
}

# row gaps
set ring_x1 [expr {[top_x 0] - $strap_half}]
set ring_x2 [expr {[top_x 9] + $strap_half}]
set bus_x1 [expr {[col_x 0] + 6.0}]
set bus_x2 [expr {[col_x 9] - 6.0}]
set exit_x [expr {([col_x 4] + [col_x 5]) / 2}]
set bridge_x [top_x $bridge_column]
set bottom_y [expr {[row_y 0] - $plate_half_h - $edge}]
set top_y [expr {[row_y 9] + $plate_half_h + $edge}]

# Every MSB gap is drawn alike (top buses beside both rows, VSS strips on metal 3 and metal 4
# between them, the buses joined at the ends), so that each MSB unit sees the same wiring.
# The gap between the halves keeps the VSS strips between top and x.
for {set row 0} {$row <= $bridge_row - 1} {incr row} {
    set cuts {}
    set hi_pieces [list $bus_x1 $bus_x2]
    if {$row == $bridge_row - 1} {
        lappend cuts $bridge_x
        set hi_pieces [list [expr {$bridge_x + $strap_half + 0.5}] $bus_x2]
    } else {
        lappend cuts [expr {$bus_x1 + $strap_half}] [expr {$bus_x2 - $strap_half}]
    }
    if {$row == 0} { lappend cuts $exit_x }
    rect m4 $bus_x1 [gap_y $row [lindex $bus_lo 0]] $bus_x2 [gap_y $row [lindex $bus_lo 1]]
    foreach {x1 x2} $hi_pieces {
        rect m4 $x1 [gap_y $row [lindex $bus_hi 0]] $x2 [gap_y $row [lindex $bus_hi 1]]
    }
    rect m3 $ring_x1 [gap_y $row [lindex $shield_m3 0]] $ring_x2 [gap_y $row [lindex $shield_m3 1]]
    set x1 $ring_x1
    foreach cut [lsort -real $cuts] {
        rect m4 $x1 [gap_y $row [lindex $shield 0]] [expr {$cut - $strap_half - 0.5}] [gap_y $row [lindex $shield 1]]
        set x1 [expr {$cut + $strap_half + 0.5}]
        if {$cut != $bridge_x} {
            rect m4 [expr {$cut - $strap_half}] [gap_y $row [lindex $bus_lo 0]] [expr {$cut + $strap_half}] [gap_y $row [lindex $bus_hi 1]]
        }
    }
    rect m4 $x1 [gap_y $row [lindex $shield 0]] $ring_x2 [gap_y $row [lindex $shield 1]]

    # every piece of the metal 4 strip is tied to the metal 3 strip below
    for {set column 0} {$column < 10} {incr column} {
        if {$row == $bridge_row - 1 && $column == $bridge_column} continue
        set x [top_x $column]
        rect via3 [expr {$x - 0.16}] [gap_y $row 1.94] [expr {$x + 0.16}] [gap_y $row 2.26]
    }
}

# LSB gaps hold the same two buses, joined at the ends, and no VSS, which keeps x light
for {set row $bridge_row} {$row < 9} {incr row} {
    foreach bus [list $bus_lo $bus_hi] {
        rect m4 $bus_x1 [gap_y $row [lindex $bus 0]] $bus_x2 [gap_y $row [lindex $bus 1]]
    }
    foreach x [list $bus_x1 [expr {$bus_x2 - 2 * $strap_half}]] {
        rect m4 $x [gap_y $row [lindex $bus_lo 0]] [expr {$x + 2 * $strap_half}] [gap_y $row [lindex $bus_hi 1]]
    }
}

# straps from every top electrode into the nearest bus above and below
for {set row 1} {$row <= 8} {incr row} {
    for {set column 1} {$column <= 8} {incr column} {
        if {$slot($column,$row) eq "B"} continue
        set x1 [expr {[top_x $column] - $strap_half}]
        set x2 [expr {[top_x $column] + $strap_half}]
        set y [row_y $row]
        rect m4 $x1 [expr {$y - $plate_half_h - $strap_reach}] $x2 [expr {$y - $top_half_h}]
        rect m4 $x1 [expr {$y + $top_half_h}] $x2 [expr {$y + $plate_half_h + $strap_reach}]
    }
}

# bridge: top electrode down to the top bus, bottom plate (x) up to the x bus through its own strip
set y [row_y $bridge_row]
set below [expr {$bridge_row - 1}]
rect m4 [expr {$bridge_x - $strap_half}] [gap_y $below [expr {[lindex $bus_lo 1] - 0.4}]] \
    [expr {$bridge_x + $strap_half}] [expr {$y - $bridge_l / 2.0 + 0.195}]
lassign [span $bridge_column $strip_x1 $strip_x2] x1 x2
rect m4 $x1 [expr {$y + $bridge_half_h - 0.3}] $x2 [gap_y $bridge_row $strap_reach]

# top leaves at the bottom edge and x at the top edge, each between two dummies
rect m4 [expr {$exit_x - $strap_half}] $bottom_y [expr {$exit_x + $strap_half}] [gap_y 0 [expr {[lindex $bus_hi 0] + 0.4}]]
rect m4 [expr {$exit_x - $strap_half}] [gap_y 8 [expr {[lindex $bus_lo 1] - 0.4}]] [expr {$exit_x + $strap_half}] $top_y

# dummy ring on VSS: bars over the dummies, metal 2 under the end rows, substrate tap below
foreach row {0 9} {
    set y [row_y $row]
    rect m4 $ring_x1 [expr {$y - 0.5}] [expr {$exit_x - $strap_half - 0.5}] [expr {$y + 0.5}]
    rect m4 [expr {$exit_x + $strap_half + 0.5}] [expr {$y - 0.5}] $ring_x2 [expr {$y + 0.5}]
    rect m2 [expr {[col_x 0] - 4.0}] [expr {$y - 0.5}] [expr {[col_x 9] + 4.0}] [expr {$y + 0.5}]
    for {set column 0} {$column < 10} {incr column} {
        via2_at $column $y
    }
}
foreach column {0 9} {
    set x [top_x $column]
    rect m4 [expr {$x - $strap_half}] [row_y 0] [expr {$x + $strap_half}] [row_y 9]
    lassign [lsort -real [list $x [lindex [span $column $strip_x2 $strip_x2] 0]]] x1 x2
    for {set row 1} {$row <= 8} {incr row} {
        set y [row_y $row]
        rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    }
}
set y [expr {[row_y 0] - $plate_half_h - $tap_y}]
set x1 [expr {[col_x 0] - 4.0}]
set x2 [expr {[col_x 9] + 4.0}]
rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
rect psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
for {set column 0} {$column < 10} {incr column} {
    set x [col_x $column]
    rect m2 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [row_y 0]
}

# bottom plates: bars on metal 3 beside the array, MSB on the left down to the bottom edge,
# LSB on the right up to the top edge
set index 0
foreach {code net} $msb_nets {
    set bar_x($net) [expr {[col_x 0] - $plate_half_w - $bar_clear - $index * $bar_pitch}]
    set bar_end($net) $bottom_y
    set track_end($net) [col_x 9]
    incr index
}
set index 0
foreach {code net} $lsb_nets {
    set bar_x($net) [expr {[col_x 9] + $plate_half_w + $bar_clear + $index * $bar_pitch}]
    set bar_end($net) $top_y
    set track_end($net) [col_x 0]
    incr index
}

# each unit on a metal 2 track of its own that runs from its bar under the whole row;
# VSS tracks tied to the dummies at both ends fill a spare place and guard the outermost
# tracks, which took several times the stray of the inner ones
foreach {row nets} $tracks {
    set codes [expr {$row < $bridge_row ? $msb_nets : $lsb_nets}]
    set offsets {}
    foreach net [concat $nets VSS VSS] {
        set level [expr {[llength $offsets] / 2}]
        set sign [expr {[llength $offsets] % 2 ? 1 : -1}]
        lappend offsets [expr {$sign * ($level + 0.5) * $track_pitch}]
    }
    foreach {code net} [concat $codes {V VSS}] {
        set columns {}
        for {set column 1} {$column <= 8} {incr column} {
            if {$slot($column,$row) eq $code} { lappend columns $column }
        }
        set mine [lsearch -all [concat $nets VSS VSS] $net]
        if {$net ne "VSS" && [llength $mine] != [llength $columns]} {
            error "row $row: [llength $columns] units of $net but [llength $mine] tracks"
        }
        foreach track $mine {
            set y [expr {[row_y $row] + [lindex $offsets $track]}]
            if {$net eq "VSS"} {
                set x1 [expr {$row == $bridge_row ? [col_x [expr {$bridge_column + 1}]] : [col_x 0]}]
                rect m2 $x1 [expr {$y - $track_half}] [col_x 9] [expr {$y + $track_half}]
                if {$row != $bridge_row} { via2_at 0 $y }
                via2_at 9 $y
                continue
            }
            set column [lindex $columns [lsearch $mine $track]]
            via2_at $column $y
            set x $bar_x($net)
            square via2 $x $y 0.14
            set end $track_end($net)
            if {$row == $bridge_row} { set end [expr {[col_x [expr {$bridge_column + 1}]] - 3.0}] }
            lassign [lsort -real [list [expr {$x - $bar_half}] [expr {$x + $bar_half}] $end]] x1 _ x2
            rect m2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
            if {$row < $bridge_row} {
                set bar_end($net) [expr {max($bar_end($net), $y + 0.3)}]
            } else {
                set bar_end($net) [expr {min($bar_end($net), $y - 0.3)}]
            }
        }
    }
}
foreach {code net} [concat $msb_nets $lsb_nets] {
    set y [expr {[string match bm* $net] || $net eq "be" ? $bottom_y : $top_y}]
    lassign [lsort -real [list $y $bar_end($net)]] y1 y2
    rect m3 [expr {$bar_x($net) - $bar_half}] $y1 [expr {$bar_x($net) + $bar_half}] $y2
}

# ports, in the order of the schematic
pin top m4 $exit_x [expr {$bottom_y + 0.5}] 1
pin x m4 $exit_x [expr {$top_y - 0.5}] 2
set index 3
foreach {code net} $msb_nets {
    pin $net m3 $bar_x($net) [expr {$bottom_y + 0.5}] $index
    incr index
}
foreach {code net} $lsb_nets {
    pin $net m3 $bar_x($net) [expr {$top_y - 0.5}] $index
    incr index
}
pin VSS m4 [top_x 0] [row_y 0] $index

file mkdir [file dirname $out]
gds write $out
quit -noprompt
