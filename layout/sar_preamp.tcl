# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_preamp.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout sar_preamp.gds]

# a wire of a given width between two points on one axis
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# metal 1 overhangs the cut further along the wire below (v along y, h along x)
proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set long 0.17
    set short 0.13
    if {$along eq "v"} {
        rect m1 [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    } else {
        rect m1 [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# metal 1 up to metal 3
proc via12 {x y {along v}} {
    via1 $x $y $along
    via2 $x $y
}
# metal 3 is stretched along x to its minimum area
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# tap strips: diffusion, contact, local interconnect and metal 1 along x or y
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect li [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
        rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    }
}

proc generate {name device args} {
    select clear
    box 0 0 0 0
    eval [list magic::gencell sky130::$device $name] $args guard 0
    set cell [instance list celldef $name]
    delete
    return $cell
}

# the generated devices are drawn about their own origin, which lands on x y
proc place {name cell x y {orient 0}} {
    select clear
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

cellname rename (UNNAMED) sar_preamp
load sar_preamp
drc off
snap internal

# devices
# Each half of an input device is two fingers of 30 um with the drain between them, so that the
# drain area of a device is the schematic's. With one row of gate contacts the generator moves the
# device 0.18 um (pfet) or 0.155 um (nfet) away from the contacts, and the offsets below include it.
set pair [generate pair sky130_fd_pr__pfet_01v8_lvt w 30 l 2.5 nf 2 topc 1 botc 0]
set dummy [generate dummy sky130_fd_pr__pfet_01v8_lvt w 30 l 2.5 nf 1 topc 1 botc 0]
set tail [generate tail sky130_fd_pr__pfet_01v8 w 12 l 2 nf 10 topc 1 botc 0]
set reference [generate reference sky130_fd_pr__pfet_01v8 w 12 l 4 nf 1 topc 1 botc 0]
set pullup [generate pullup sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0]
set inverter_p [generate inverter_p sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0]
set sink [generate sink sky130_fd_pr__nfet_01v8 w 2 l 8 nf 1 topc 1 botc 0]
set clamp [generate clamp sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.5 nf 1 topc 1 botc 0]
set small_n [generate small_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0]
set cascode [generate cascode sky130_fd_pr__pfet_01v8_lvt w 4.5 l 0.5 nf 1 topc 1 botc 0]
set segment [generate segment sky130_fd_pr__res_high_po_0p35 l 15.75 nx 1]

# input quad: A (inp, drain n1) B (inn, drain n2) over B A, sources at the outer regions
set quad_x 4.2
set quad_y 16.2
set finger 2.79
set half_w 15.0
set dummy_x 9.675
set ring_x 12.6
set ring_bottom -35.4
set ring_top 61.0
place xa_top $pair -$quad_x $quad_y
place xb_top $pair $quad_x $quad_y
place xb_bottom $pair -$quad_x -$quad_y v
place xa_bottom $pair $quad_x -$quad_y v
foreach side {-1 1} {
    place xdummy_top_$side $dummy [expr {$side * $dummy_x}] $quad_y
    place xdummy_bottom_$side $dummy [expr {$side * $dummy_x}] -$quad_y v
}

# cascodes in a row under the quad, gate contacts towards the axis, xc2 the mirror image of xc1
set cascode_y -34.1
set cascode_pitch 5.4
foreach {name side orient} {xc2 -1 90 xc1 1 90h} {
    set x [expr {$side * ($quad_x - 0.18)}]
    place $name $cascode $x $cascode_y $orient
    place xdummy_cascode_$side $cascode [expr {$x + $side * $cascode_pitch}] $cascode_y $orient
}

# tail row of five units of two fingers, and the bias reference beside the power-down devices above it
set tail_y 40.0
place xtail $tail 0 $tail_y
place xref $reference 5.0 53.5 v
place xlift $reference 0 53.5 v
place xoff $pullup -4.0 49.0 90
place xpdp $inverter_p -8.0 49.0 90

# sinks in two rows about the channel that holds the output buses, A B A D B A B over A B A B A B,
# with A the outn sinks, B the outp sinks and D their diode
set sink_top -42.3
set sink_bottom -53.4
set sink_pitch 3.0
set outn_bus -47.4
set outp_bus -48.4
set upper_sinks {-3 outn -2 outp -1 outn 0 nb 1 outp 2 outn 3 outp}
set lower_sinks {-3 outn -2 outp -1 outn 0 outp 1 outn 2 outp}
foreach {slot net} $upper_sinks {
    place xsink_u$slot $sink [expr {$slot * $sink_pitch}] $sink_top 90
}
foreach {slot net} $lower_sinks {
    place xsink_l$slot $sink [expr {($slot + 0.5) * $sink_pitch}] $sink_bottom 90
}
set clamp_x 10.4
place xcl1 $clamp $clamp_x -47.8
place xcl2 $clamp -$clamp_x -47.8
place xnoff $small_n -13.0 -41.0 v
place xpdn $small_n -13.0 -51.0

# loads: four segments each, D A B B A B A A B D, A the outn load and B the outp load
set load_pitch 1.68
set load_y -70.0
set head 8.9
for {set p 0} {$p < 10} {incr p} {
    place xload_$p $segment [expr {($p - 4.5) * $load_pitch}] $load_y
}

# cascode gate chain above the n-well, on the load pitch with a dummy at each end
set chain_y 73.0
for {set p 0} {$p < 10} {incr p} {
    place xchain_$p $segment [expr {($p - 4.5) * $load_pitch}] $chain_y
}
select clear

# n-well and its tap ring at VDD
rect nwell [expr {-$ring_x - 0.7}] [expr {$ring_bottom - 0.6}] [expr {$ring_x + 0.7}] [expr {$ring_top + 0.6}]
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    tap n [expr {$x - 0.3}] [expr {$ring_bottom - 0.3}] [expr {$x + 0.3}] [expr {$ring_top + 0.3}]
}
foreach y [list $ring_bottom $ring_top] {
    tap n [expr {-$ring_x - 0.3}] [expr {$y - 0.3}] [expr {$ring_x + 0.3}] [expr {$y + 0.3}]
}

# dummies: gate, source and drain on VDD through one plate of metal 1
foreach side {-1 1} {
    set x1 [expr {$side * ($dummy_x - 1.51)}]
    set x2 [expr {$side * $ring_x}]
    rect m1 $x1 [expr {$quad_y - $half_w}] $x2 [expr {$quad_y + $half_w + 0.435}]
    rect m1 $x1 [expr {-$quad_y + $half_w}] $x2 [expr {-$quad_y - $half_w - 0.435}]
    set x1 [expr {$side * ($quad_x + $cascode_pitch - 2.685)}]
    rect m1 $x1 [expr {$cascode_y - 0.51}] $x2 [expr {$cascode_y + 0.51}]
}

# gate strips of the quad, on the outer side of each row
set gate_y [expr {$quad_y + $half_w + 0.14}]
foreach side {-1 1} {
    set x [expr {$side * $quad_x}]
    foreach y [list $gate_y -$gate_y] {
        hwire m1 [expr {$x - 2.625}] [expr {$x + 2.625}] $y 0.23
    }
}

# sources of the quad to the tail on metal 3 along the axis
set source_y 29.5
foreach y [list $source_y -$source_y] {
    hwire m2 [expr {-$quad_x - $finger - 0.16}] [expr {$quad_x + $finger + 0.16}] $y 0.2
    foreach x [list [expr {-$quad_x - $finger}] [expr {-$quad_x + $finger}] [expr {$quad_x - $finger}] [expr {$quad_x + $finger}]] {
        via1 $x $y
    }
    via2 0 $y
}
set tail_drain_y [expr {$tail_y - 4.0}]
set tail_source_y [expr {$tail_y + 4.0}]
vwire m3 0 -$source_y $tail_drain_y 0.4
via2 0 $tail_drain_y

# tail row: drains on the odd regions, sources on the even ones
hwire m2 -9.32 9.32 $tail_drain_y 0.2
hwire m2 -$ring_x $ring_x $tail_source_y 0.2
for {set i 0} {$i <= 10} {incr i} {
    set x [expr {($i - 5) * 2.29}]
    via1 $x [expr {$i % 2 ? $tail_drain_y : $tail_source_y}]
}
foreach side {-1 1} { via1 [expr {$side * $ring_x}] $tail_source_y }
set vbp_y [expr {$tail_y + 6.14}]
hwire m1 -11.285 11.285 $vbp_y 0.23

# bias reference: gate from the vbp strip, drain (nb) out to the right, source to the ring
vwire m1 5.0 $vbp_y [expr {53.5 - 6.2}] 0.23
rect m1 7.03 55.8 $ring_x 56.2
via1 2.855 57.0
hwire m2 2.855 16.0 57.0 0.2
via2 16.0 57.0

# xlift: gate from the vbp strip, source up to the ring
vwire m1 0 $vbp_y [expr {53.5 - 6.2}] 0.23
vwire m1 2.145 59.0 $ring_top 0.23

# power-down pull-up of vbp and the pd inverter's pfet
vwire m1 -4.2 $vbp_y 48.8 0.23
vwire m1 -4.0 49.2 $ring_top 0.23
vwire m1 -8.18 49.2 $ring_top 0.23
via1 -8.18 48.78 h
vwire m2 -8.18 47.8 48.78 0.2
hwire m2 -17.0 -3.36 47.8 0.2
vwire m2 -3.36 47.8 49.0 0.2
via1 -3.36 49.0
via2 -17.0 47.8
via1 -7.65 49.0
vwire m2 -7.65 49.0 50.4 0.2
hwire m2 -16.0 -7.65 50.4 0.2
via2 -16.0 50.4

# inputs: inp to A top left and A bottom right, inn to B top right and B bottom left, each
# down its own side of the quad from the array edge
set input_x 14.2
set input_top 32.4
set inp_bottom -32.4
set inn_bottom -33.2
set contact_x [expr {$quad_x + 1.4}]
foreach {net side bottom} [list inp -1 $inp_bottom inn 1 $inn_bottom] {
    set x [expr {$side * $contact_x}]
    via1 $x $gate_y h
    vwire m2 $x $gate_y $input_top 0.2
    hwire m2 $x [expr {$side * $input_x}] $input_top 0.2
    via2 [expr {$side * $input_x}] $input_top
    via2 [expr {$side * $input_x}] $bottom
    vwire m3 [expr {$side * $input_x}] $bottom [expr {$ring_top + 1.2}] 0.4
    hwire m2 [expr {$side * $input_x}] [expr {-$side * $contact_x}] $bottom 0.2
}
via1 $contact_x -$gate_y h
vwire m2 $contact_x $inp_bottom -$gate_y 0.2
via2 -$contact_x $inn_bottom
vwire m3 -$contact_x $inn_bottom -$gate_y 0.4
via12 -$contact_x -$gate_y h

# drains cross between the rows: n1 on metal 1, n2 on metal 2
set edge [expr {$quad_y - $half_w}]
rect m1 [expr {-$quad_x - 0.115}] 0.25 [expr {-$quad_x + 0.115}] [expr {$edge + 0.1}]
rect m1 [expr {-$quad_x - 0.115}] 0.25 [expr {$quad_x + 0.115}] 0.48
rect m1 [expr {$quad_x - 0.115}] -[expr {$edge + 0.1}] [expr {$quad_x + 0.115}] 0.48
via1 $quad_x [expr {$edge + 0.25}]
vwire m2 $quad_x -0.55 [expr {$edge + 0.25}] 0.2
hwire m2 -$quad_x $quad_x -0.45 0.2
vwire m2 -$quad_x -[expr {$edge + 0.25}] -0.35 0.2
via1 -$quad_x -[expr {$edge + 0.25}]

# n1 and n2 from the bottom row's drains to the cascode sources, over the input buses
set exit_y [expr {-$quad_y - $half_w + 0.3}]
set cascode_source [expr {$cascode_y + 0.395}]
set cascode_drain [expr {$cascode_y - 0.395}]
foreach side {-1 1} {
    set x [expr {$side * $quad_x}]
    via12 $x $exit_y
    vwire m3 $x $cascode_source $exit_y 0.3
    via12 $x $cascode_source h
}

# cascode gates joined across the axis
hwire m1 -1.745 1.745 $cascode_y 0.23
via1 0 $cascode_y h

# output trunks from the cascode drains down past the sinks to the loads
set head_top [expr {$load_y + $head}]
foreach {net side bus} [list outn 1 $outn_bus outp -1 $outp_bus] {
    set x [expr {$side * $quad_x}]
    via12 $x $cascode_drain h
    vwire m3 $x $head_top $cascode_drain 0.3
    via2 $x $bus
    via12 $x $head_top
}

# output buses, with the clamps at their ends
hwire m2 [expr {-$clamp_x - 0.395}] [expr {$clamp_x - 0.395}] $outn_bus 0.2
hwire m2 [expr {-$clamp_x + 0.395}] [expr {$clamp_x + 0.395}] $outp_bus 0.2
foreach {slot net} $upper_sinks {
    set x [expr {$slot * $sink_pitch}]
    set drain [expr {$sink_top - 4.145}]
    if {$net eq "nb"} {
        via1 0.3 $drain h
        vwire m2 0.3 $drain $sink_top 0.2
    } else {
        set bus [expr {$net eq "outn" ? $outn_bus : $outp_bus}]
        vwire m1 $x $bus $drain 0.23
        via1 $x $bus
    }
    vwire m1 $x [expr {$sink_top + 4.145}] -37.0 0.23
    via1 [expr {$x + 1.135}] $sink_top
}
foreach {slot net} $lower_sinks {
    set x [expr {($slot + 0.5) * $sink_pitch}]
    set drain [expr {$sink_bottom + 4.145}]
    set bus [expr {$net eq "outn" ? $outn_bus : $outp_bus}]
    vwire m1 $x $drain $bus 0.23
    via1 $x $bus
    vwire m1 $x [expr {$sink_bottom - 4.145}] -58.6 0.23
    via1 [expr {$x + 1.135}] $sink_bottom
}
foreach {side source drain} {1 outn outp -1 outp outn} {
    set x [expr {$side * $clamp_x}]
    set s [expr {$x - $side * 0.395}]
    set d [expr {$x + $side * 0.395}]
    via1 $s -47.955
    vwire m2 $s -47.955 [expr {$source eq "outn" ? $outn_bus : $outp_bus}] 0.2
    via1 $d -47.955
    vwire m2 $d -47.955 [expr {$drain eq "outn" ? $outn_bus : $outp_bus}] 0.2
    rect m1 $x -47.9 [expr {$d + $side * 0.115}] -47.45
}

# nb: gate buses of both sink rows, the diode, the reference and the power-down pull-down
hwire m2 -11.6 16.0 $sink_top 0.2
hwire m2 -11.6 [expr {2.5 * $sink_pitch + 1.295}] $sink_bottom 0.2
vwire m2 -11.6 $sink_bottom -40.845 0.2
via2 16.0 $sink_top
vwire m3 16.0 $sink_top 57.0 0.4

# power-down nfets: nb pull-down and the pd inverter
via1 -12.78 -40.845
hwire m2 -12.78 -11.6 -40.845 0.2
vwire m1 -13.22 -40.845 -37.0 0.23
via1 -13.0 -41.33 h
hwire m2 -16.0 -13.0 -41.33 0.2
via2 -16.0 -41.33
vwire m1 -13.22 -51.155 -58.6 0.23
via1 -13.0 -50.67 h
hwire m2 -16.0 -13.0 -50.67 0.2
via2 -16.0 -50.67
via1 -12.78 -51.155
hwire m2 -17.0 -12.78 -51.155 0.2
via2 -17.0 -51.155
vwire m3 -16.0 -50.67 50.4 0.4
vwire m3 -17.0 -51.155 47.8 0.4

# substrate taps at VSS
foreach y {-37.0 -58.6 -82.0} {
    tap p -14.5 [expr {$y - 0.3}] 14.5 [expr {$y + 0.3}]
}
foreach side {-1 1} {
    tap p [expr {$side * 14.5 - 0.3}] -82.3 [expr {$side * 14.5 + 0.3}] -36.7
}

# loads: series links at the heads, dummies and the VSS ends to the taps
proc load_x {p} { return [expr {($p - 4.5) * $::load_pitch}] }
set head_bottom [expr {$load_y - $head}]
foreach {a b y} [list 4 6 [expr {$head_top + 0.5}] 3 5 [expr {$head_top - 0.5}] 1 4 $head_bottom 5 8 $head_bottom] {
    via1 [load_x $a] $y
    via1 [load_x $b] $y
    hwire m2 [load_x $a] [load_x $b] $y 0.2
}
foreach {a b} {6 7 2 3} {
    hwire m1 [load_x $a] [load_x $b] [expr {$head_bottom - 0.6}] 0.25
}
foreach p {0 1 8 9} {
    vwire m1 [load_x $p] $head_top -58.6 0.25
}
foreach p {0 9} {
    vwire m1 [load_x $p] $head_bottom -82.0 0.25
}

# cascode gate chain, cg at the foot of the first segment
# The last segment's foot reaches VSS on metal 1 laid over the dummy beside it. Without that wire
# the dummy would be a ninth segment in series.
set chain_top [expr {$chain_y + $head}]
set chain_bottom [expr {$chain_y - $head}]
set chain_tap [expr {$chain_y + 11.4}]
foreach {a b} {1 2 3 4 5 6 7 8} {
    hwire m1 [load_x $a] [load_x $b] [expr {$chain_top + 0.6}] 0.25
}
foreach {a b} {2 3 4 5 6 7 8 9} {
    hwire m1 [load_x $a] [load_x $b] [expr {$chain_bottom - 0.6}] 0.25
}
foreach p {0 9} {
    vwire m1 [load_x $p] $chain_bottom $chain_tap 0.25
}
tap p -9.0 [expr {$chain_tap - 0.3}] 9.0 [expr {$chain_tap + 0.3}]

# cg from the chain and xlift down the axis on metal 4 to the cascode gates
# On the axis it crosses the inp and inn buses alike and passes no output.
set cg_y 59.2
via1 [load_x 1] $chain_bottom
vwire m2 [load_x 1] $cg_y $chain_bottom 0.2
hwire m2 [expr {[load_x 1] - 0.1}] 0 $cg_y 0.2
via1 -2.145 $cg_y
foreach y [list $cg_y $cascode_y] {
    via2 0 $y
    via3 0 $y
}
vwire m4 0 $cascode_y $cg_y 0.3

# The cascode gates lie nearer the inn crossing than the inp one. This stub beside the inp
# crossing evens out the coupling of cg to the two inputs.
set balance_y -31.9
via2 0 $balance_y
via3 0 $balance_y
hwire m2 -0.5 0.5 $balance_y 0.2

# VSS up the right side to the chain's tap
set vss_x 17.0
set vss_bottom -40.0
hwire m1 8.5 $vss_x $chain_tap 0.4
via12 $vss_x $chain_tap
vwire m3 $vss_x $vss_bottom $chain_tap 0.4
via12 $vss_x $vss_bottom
hwire m1 14.5 $vss_x $vss_bottom 0.4

# ports, in the order of the schematic
pin inp m3 -$input_x [expr {$ring_top + 1.0}] 1
pin inn m3 $input_x [expr {$ring_top + 1.0}] 2
pin outp m3 -$quad_x [expr {$head_top + 1.0}] 3
pin outn m3 $quad_x [expr {$head_top + 1.0}] 4
pin vbp m1 -10.5 $vbp_y 5
pin pd m3 -16.0 0 6
pin VDD m1 0 [expr {$ring_top + 0.15}] 7
pin VSS m1 0 -81.85 8

file mkdir [file dirname $out]
gds write $out
quit -noprompt
