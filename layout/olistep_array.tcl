set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out

# GRID AND TRACKS (um)
set unit_w 8.4
set unit_h 32.0
set track_y0 9.9
set bias_pitch 0.6
set gate_pitch 1.0
set track_w 0.24
set vss_track 0
set vbc_track 1
set shield_track 2
set swp_track 3
set swn_track 13
set last_track 22
set vbn_y 3.4
set low_vss_y 4.0
set top_vss_y 31.8
set vss_track_w 0.4
set rail_w 1.2
set strap_x 0.4
set strap_w 0.6
set source_x 4.4
set thermometer 15

# metal sheet resistance in ohm per square, typical, from the kit's ihp-sg13g2-extract.tech
set sheet(metal1) 0.110
set sheet(metal2) 0.088
set sheet(metal3) 0.088

# stub x inside a unit, where each terminal meets the tracks
array set stub {vbc 1.6 swp 2.6 outp 3.2 swn 4.4 outn 5.0 vbn 6.9}

# output lines over the switches (y range), and the y of the via1, via2 and via3 that join each drain to its line
array set output {outp {5.0 6.2} outn {7.6 8.8}}
array set drain_vias {outp {5.15 5.55 5.95} outn {8.6 8.2 7.8}}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a 0.2 um square via centred on (x, y)
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Tracks above the switches: VBC between two VSS tracks, then the gate tracks, spaced wider to cut
# their coupling. VBN and a VSS track run below the switches, so that VBN passes under no output line.
proc track_y {index} {
    global track_y0 bias_pitch gate_pitch shield_track
    if {$index <= $shield_track} { return [expr {$track_y0 + $bias_pitch * $index}] }
    return [expr {$track_y0 + $bias_pitch * $shield_track + $gate_pitch * ($index - $shield_track)}]
}

proc hline {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }

# the generator's cell is centred on its origin; place that origin at (x, y)
proc device {name w l nf x y half_w half_h} {
    set p [sg13g2::sg13_lv_nmos_defaults]
    foreach {key value} [list w $w l $l nf $nf botc 0 viasrc 0 viadrn 0 viagate 0 doports 0] {
        dict set p $key $value
    }
    box values [um [expr {$x - $half_w}]] [um [expr {$y - $half_h}]] [um [expr {$x - $half_w}]] [um [expr {$y - $half_h}]]
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$p
}

# SEGMENT MAP
set rows {}
set handle [open $root/array/segment_map.txt]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lappend rows $line
}
close $handle
if {[llength $rows] != 18} { error "segment map: expected 18 rows" }
foreach row $rows { if {[llength $row] != 18} { error "segment map: expected 18 tokens a row" } }

# the switch driver whose lines a unit's gates sit on, or "" for a dummy
proc driver_of {token} {
    global thermometer
    if {[regexp {^T(\d\d)$} $token -> k] && [scan $k %d] < $thermometer} { return [scan $k %d] }
    if {[regexp {^B([0-3])$} $token -> k]} { return [expr {$thermometer + $k}] }
    if {[regexp {^(P[0-3]|DU|RD)$} $token]} { return "" }
    error "segment map: unknown token $token"
}

# The driver whose track a unit's row carries. An output dummy (Pn, DU) keeps its binary line's track
# in its row with its gates on VSS, so the line keeps its wire.
proc track_of {token} {
    global thermometer
    if {[regexp {^P([0-3])$} $token -> k]} { return [expr {$thermometer + $k}] }
    if {$token eq "DU"} { return $thermometer }
    return [driver_of $token]
}

# UNIT CELL
load olistep_unit
box values 0 0 0 0
device mcs 1.8 1.1 4 4.4 2.7 3.11 1.175
device mcas 3 0.2 1 1.6 6.5 0.44 1.775
device msp 4 0.13 2 3.2 7.0 0.66 2.275
device msn 4 0.13 2 5.0 7.0 0.66 2.275

# VSS rail, substrate tie and strap
rect metal1 0 0 $unit_w $rail_w
rect psd 0 0.3 $unit_w 0.9
rect psc 0.9 0.42 [expr {$unit_w - 0.9}] 0.78
rect metal2 [expr {$strap_x - $strap_w / 2}] 0 [expr {$strap_x + $strap_w / 2}] $unit_h
rect via1 0.15 0.15 0.65 1.05
foreach x {1.44 4.4 7.36} { rect metal1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] 1.9 }

# current source: gates on VBN, drains to X
rect metal1 1.65 3.62 7.15 3.84
foreach x {2.92 5.88} { via via1 $x 2.6 }
rect metal2 1.16 2.45 6.03 2.75
rect metal2 1.16 2.45 1.46 5.35
via via1 1.31 5.2

# cascode and switch sources on CS
rect metal1 1.76 4.35 5.64 4.65
foreach x {1.89 2.69 3.71 4.49 5.51} { rect metal1 [expr {$x - 0.13}] 4.35 [expr {$x + 0.13}] 5.0 }

# gate bars and their stubs
rect metal1 1.35 8.02 1.85 8.23
rect metal1 2.45 9.02 3.585 9.23
rect metal1 4.25 9.02 5.385 9.23
set gate_top [expr {[track_y $last_track] + 0.2}]
foreach {name y top} [list vbc 8.125 [expr {[track_y $vbc_track] + 0.2}] swp 9.125 $gate_top swn 9.125 $gate_top \
                          vbn 3.73 [expr {$low_vss_y + 0.25}]] {
    via via1 $stub($name) $y
    set bottom [expr {$name eq "vbn" ? $vbn_y - 0.15 : $y - 0.15}]
    rect metal2 [expr {$stub($name) - 0.15}] $bottom [expr {$stub($name) + 0.15}] $top
}

# VSS shield between the VBC and SWP stubs. Alone beside SWP, VBC took 0.1 fF a unit from it and none
# from SWN, so each full-scale step kicked VBC by 6 mV with a 5 ns tail.
rect metal2 1.96 7.9 2.24 10.8
via via2 2.1 [track_y $vss_track]

# drain stubs, each with its via to the switch drain
foreach name {outp outn} {
    via via1 $stub($name) [lindex $drain_vias($name) 0]
    rect metal2 [expr {$stub($name) - 0.15}] [expr {$low_vss_y - 0.2}] [expr {$stub($name) + 0.15}] 8.8
}

# output lines over the switches, bias and VSS tracks
foreach name {outp outn} { rect metal4 0 [lindex $output($name) 0] $unit_w [lindex $output($name) 1] }
hline metal3 0 $unit_w $vbn_y $track_w
hline metal3 0 $unit_w $low_vss_y $vss_track_w
hline metal3 0 $unit_w [track_y $vss_track] $vss_track_w
hline metal3 0 $unit_w [track_y $vbc_track] $track_w
hline metal3 0 $unit_w [track_y $shield_track] $vss_track_w
via via2 $strap_x [track_y $vss_track]

# Metal4 VSS cover over VBN, kept 0.85 um from OUTP so that both outputs keep equal loads. Without it
# the OUTP line's edge coupled 28 fF into VBN against 9 fF from OUTN, so every full-scale step left a
# net charge on VBN.
rect metal4 0 [expr {$vbn_y - 0.3}] $unit_w [expr {$low_vss_y + 0.15}]
via via3 $strap_x $low_vss_y

# Top shield: without it the highest gate track of a row faces the VBN track of the row above across
# open Metal3 and couples about 1.7 fF a row into VBN.
hline metal3 0 $unit_w $top_vss_y $track_w
via via2 $strap_x $top_vss_y

# ARRAY
load olistep_array
set right [expr {18 * $unit_w}]
set top [expr {18 * $unit_h}]
for {set r 0} {$r < 18} {incr r} {
    for {set c 0} {$c < 18} {incr c} {
        box values [um [expr {$c * $unit_w}]] [um [expr {(17 - $r) * $unit_h}]] [um [expr {$c * $unit_w}]] [um [expr {(17 - $r) * $unit_h}]]
        getcell olistep_unit
    }
}

# switch-gate lines: in each row, thermometer lines first, then the binary lines, with the
# SWP tracks grouped below the SWN tracks so that no line runs beside its own complement
set bus_x0 -3.2
set bus_pitch 1.0
set bus_w 0.3
proc bus_x {driver side} {
    global bus_x0 bus_pitch
    return [expr {$bus_x0 - $bus_pitch * ($driver + 19 * ($side eq "n"))}]
}

for {set r 0} {$r < 18} {incr r} {
    set y0 [expr {(17 - $r) * $unit_h}]
    set tokens [lindex $rows $r]
    set drivers {}
    foreach token $tokens {
        set driver [track_of $token]
        if {$driver ne "" && [lsearch $drivers $driver] < 0} { lappend drivers $driver }
    }
    set drivers [lsort -integer $drivers]
    if {[llength $drivers] > 10} { error "row $r needs more than ten line pairs" }
    set slot [dict create]
    foreach driver $drivers {
        set index [dict size $slot]
        dict set slot $driver $index
        foreach side {p n} offset [list $swp_track $swn_track] {
            set y [expr {$y0 + [track_y [expr {$offset + $index}]]}]
            hline metal3 [expr {[bus_x $driver $side] - $bus_w / 2}] [expr {$right - 0.3}] $y $track_w
            via via2 [bus_x $driver $side] $y
        }
    }

    # personalisation: each unit's stubs onto its own lines
    for {set c 0} {$c < 18} {incr c} {
        set x0 [expr {$c * $unit_w}]
        set token [lindex $tokens $c]
        set driver [driver_of $token]
        set vss_y [expr {$y0 + [track_y $vss_track]}]
        set low_y [expr {$y0 + $low_vss_y}]
        # ring dummy, every terminal on VSS
        if {$token eq "RD"} {
            foreach name {swp swn vbc} { via via2 [expr {$x0 + $stub($name)}] $vss_y }
            foreach name {vbn outp outn} { via via2 [expr {$x0 + $stub($name)}] $low_y }
            continue
        }
        # output dummy, gates and bias on VSS, drains on the outputs
        if {$driver eq ""} {
            foreach name {swp swn vbc} { via via2 [expr {$x0 + $stub($name)}] $vss_y }
            via via2 [expr {$x0 + $stub(vbn)}] $low_y
        } else {
            set index [dict get $slot $driver]
            via via2 [expr {$x0 + $stub(swp)}] [expr {$y0 + [track_y [expr {$swp_track + $index}]]}]
            via via2 [expr {$x0 + $stub(swn)}] [expr {$y0 + [track_y [expr {$swn_track + $index}]]}]
            via via2 [expr {$x0 + $stub(vbn)}] [expr {$y0 + $vbn_y}]
            via via2 [expr {$x0 + $stub(vbc)}] [expr {$y0 + [track_y $vbc_track]}]
        }
        foreach name {outp outn} {
            set x [expr {$x0 + $stub($name)}]
            lassign $drain_vias($name) -> y2 y3
            set low [expr {min($y2, $y3) - 0.2}]
            set high [expr {max($y2, $y3) + 0.2}]
            rect metal3 [expr {$x - 0.2}] [expr {$y0 + $low}] [expr {$x + 0.2}] [expr {$y0 + $high}]
            via via2 $x [expr {$y0 + $y2}]
            via via3 $x [expr {$y0 + $y3}]
        }
    }
}

# bias lines joined at both ends
set bar_bottom 9.0
set bar_top [expr {$top - 0.2}]
# A VSS bar runs between the VBN and VBC bars, because side by side they coupled 0.17 pF.
set vbc_bar 0.4
set vss_bar 1.1
set vbn_bar 1.8
foreach {name offset bottom left right_x} [list vbc [track_y $vbc_track] $bar_bottom -$vbc_bar [expr {$right + $vbc_bar}] \
                                                 vbn $vbn_y [expr {$vbn_y - 1.0}] -$vbn_bar [expr {$right + $vbn_bar}]] {
    rect metal2 [expr {$left - 0.2}] $bottom [expr {$left + 0.2}] $bar_top
    rect metal2 [expr {$right_x - 0.2}] $bottom [expr {$right_x + 0.2}] $bar_top
    for {set r 0} {$r < 18} {incr r} {
        set y [expr {(17 - $r) * $unit_h + $offset}]
        hline metal3 [expr {$left - 0.2}] 0 $y $track_w
        hline metal3 $right [expr {$right_x + 0.2}] $y $track_w
        via via2 $left $y
        via via2 $right_x $y
    }
}

foreach x [list -$vss_bar [expr {$right + $vss_bar}]] {
    rect metal2 [expr {$x - 0.15}] $bar_bottom [expr {$x + 0.15}] $bar_top
    for {set r 0} {$r < 18} {incr r} { via via2 $x [expr {(17 - $r) * $unit_h + [track_y $vss_track]}] }
}

# switch-gate buses, kept apart from the bias bars by a VSS line
set bus_shield_x -2.6
rect metal2 [expr {$bus_shield_x - 0.15}] $bar_bottom [expr {$bus_shield_x + 0.15}] $bar_top
for {set r 0} {$r < 18} {incr r} { via via2 $bus_shield_x [expr {(17 - $r) * $unit_h + [track_y $vss_track]}] }
for {set driver 0} {$driver < 19} {incr driver} {
    foreach side {p n} {
        set x [bus_x $driver $side]
        rect metal2 [expr {$x - $bus_w / 2}] $bar_bottom [expr {$x + $bus_w / 2}] $bar_top
    }
}

# outputs joined at both ends in Metal5
set join_bottom 4.5
set join_top [expr {17 * $unit_h + 9.3}]
foreach {name left_x1 left_x2 right_x1 right_x2} [list outp -6.0 -4.0 [expr {$right + 2.0}] [expr {$right + 4.0}] \
                                                      outn -9.0 -7.0 [expr {$right + 5.0}] [expr {$right + 7.0}]] {
    lassign $output($name) y1 y2
    rect metal5 $left_x1 $join_bottom $left_x2 $join_top
    rect metal5 $right_x1 $join_bottom $right_x2 $join_top
    for {set r 0} {$r < 18} {incr r} {
        set y0 [expr {(17 - $r) * $unit_h}]
        rect metal4 $left_x1 [expr {$y0 + $y1}] 0 [expr {$y0 + $y2}]
        rect metal4 $right [expr {$y0 + $y1}] $right_x2 [expr {$y0 + $y2}]
        rect via4 [expr {$left_x1 + 0.2}] [expr {$y0 + $y1 + 0.2}] [expr {$left_x2 - 0.2}] [expr {$y0 + $y2 - 0.2}]
        rect via4 [expr {$right_x1 + 0.2}] [expr {$y0 + $y1 + 0.2}] [expr {$right_x2 - 0.2}] [expr {$y0 + $y2 - 0.2}]
    }
}

# VSS ring, Metal1 and Metal2, fed by the rails, the straps and the VSS tracks
set ring_left [expr {[bus_x 18 n] - 2.8}]
set edge_w 4.0
set ring_right [expr {$right + 8.0}]
set ring_bottom -1.0
set ring_top [expr {$top + 1.0}]
set ring_w 3.0
foreach layer {metal1 metal2} {
    rect $layer [expr {$ring_left - $ring_w}] [expr {$ring_bottom - $ring_w}] $ring_left [expr {$ring_top + $ring_w}]
    rect $layer $ring_right [expr {$ring_bottom - $ring_w}] [expr {$ring_right + $ring_w}] [expr {$ring_top + $ring_w}]
    rect $layer [expr {$ring_left - $ring_w}] [expr {$ring_bottom - $ring_w}] [expr {$ring_right + $ring_w}] $ring_bottom
    rect $layer [expr {$ring_left - $ring_w}] $ring_top [expr {$ring_right + $ring_w}] [expr {$ring_top + $ring_w}]
}
rect via1 [expr {$ring_left - 2.7}] [expr {$ring_bottom - 2.7}] [expr {$ring_left - 1.7}] [expr {$ring_top + 2.7}]
rect via1 [expr {$ring_right + 1.7}] [expr {$ring_bottom - 2.7}] [expr {$ring_right + 2.7}] [expr {$ring_top + 2.7}]
rect via1 [expr {$ring_left - 2.7}] [expr {$ring_bottom - 2.7}] [expr {$ring_right + 2.7}] [expr {$ring_bottom - 1.7}]
rect via1 [expr {$ring_left - 2.7}] [expr {$ring_top + 1.7}] [expr {$ring_right + 2.7}] [expr {$ring_top + 2.7}]
for {set r 0} {$r < 18} {incr r} {
    set y0 [expr {(17 - $r) * $unit_h}]
    rect metal1 [expr {$ring_left - 1.0}] $y0 0 [expr {$y0 + $edge_w}]
    rect metal1 $right $y0 [expr {$ring_right + 1.0}] [expr {$y0 + $edge_w}]
    set y [expr {$y0 + [track_y $vss_track]}]
    hline metal3 [expr {$ring_left - 1.0}] 0 $y $vss_track_w
    hline metal3 $right [expr {$ring_right + 1.0}] $y $vss_track_w
    set shields [list [expr {$y0 + $low_vss_y}] [expr {$y0 + [track_y $shield_track]}] [expr {$y0 + $top_vss_y}]]
    foreach shield_y $shields { hline metal3 [expr {$ring_left - 1.0}] [expr {$ring_right + 1.0}] $shield_y $vss_track_w }
    foreach y [list $y {*}$shields] {
        rect via2 [expr {$ring_left - 0.8}] [expr {$y - 0.15}] [expr {$ring_left - 0.2}] [expr {$y + 0.15}]
        rect via2 [expr {$ring_right + 0.2}] [expr {$y - 0.15}] [expr {$ring_right + 0.8}] [expr {$y + 0.15}]
    }
}
for {set c 0} {$c < 18} {incr c} {
    set x [expr {$c * $unit_w + $strap_x}]
    rect metal2 [expr {$x - $strap_w / 2}] [expr {$ring_bottom - 1.0}] [expr {$x + $strap_w / 2}] 0
    rect metal2 [expr {$x - $strap_w / 2}] $top [expr {$x + $strap_w / 2}] [expr {$ring_top + 1.0}]
}

# PORTS, in the order of spice/olistep_array.spice
set ports [list OUTP metal5 -5.0 100 OUTN metal5 -8.0 100]
# The switch-gate ports sit at the middle of their buses, so that no row is more than half the bus
# away from its driver.
set bus_middle [expr {($bar_bottom + $bar_top) / 2}]
for {set driver 0} {$driver < 19} {incr driver} { lappend ports SWP$driver metal2 [bus_x $driver p] $bus_middle }
for {set driver 0} {$driver < 19} {incr driver} { lappend ports SWN$driver metal2 [bus_x $driver n] $bus_middle }
lappend ports VBN metal2 -$vbn_bar [expr {$bar_top - 0.5}] VBC metal2 -$vbc_bar [expr {$bar_top - 0.5}] VSS metal1 [expr {$ring_left - 1.5}] 100
set number 0
foreach {name layer x y} $ports {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [incr number]
}

# PROBE LABELS
# Every unit's common-source node is named as its schematic net (xu_R_C/cs becomes xu_R_C_cs), so that
# benches can probe it on the extracted array. A patch of top-cell metal carries each label, because
# Magic drops a label that lies on a subcell's paint alone. These labels are not ports.
for {set r 0} {$r < 18} {incr r} {
    for {set c 0} {$c < 18} {incr c} {
        set x [expr {$c * $unit_w + 3.2}]
        set y [expr {(17 - $r) * $unit_h + 4.5}]
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        box values [um $x] [um $y] [um $x] [um $y]
        label xu_${r}_${c}_cs c metal1
    }
}

# VSS GRID RESISTANCE
# Nodes of each unit: a_ where its strap crosses its rail, b_ where the strap crosses the VSS track,
# and its source tie on the rail, s_ for an active unit and d_ for a dummy. e_ is the shield line at
# a row's VSS track. The ring is taken as the VSS node; the other two VSS tracks of a row touch the grid
# only there.
set lines {}
proc resistor {name node1 node2 layer squares} {
    global sheet lines
    lappend lines [format "R%s %s %s %.4f" $name $node1 $node2 [expr {$sheet($layer) * $squares}]]
}
set rail_y [expr {$rail_w / 2}]
set vss_y [track_y $vss_track]
for {set r 0} {$r < 18} {incr r} {
    for {set c 0} {$c < 18} {incr c} {
        set token [lindex [lindex $rows $r] $c]
        set tie [expr {[string index $token 0] in {T B} ? "s_${r}_${c}" : "d_${r}_${c}"}]
        resistor rail_a_${r}_${c} a_${r}_${c} $tie metal1 [expr {($source_x - $strap_x) / $rail_w}]
        if {$c < 17} {
            set next a_${r}_[expr {$c + 1}]
            resistor rail_b_${r}_${c} $tie $next metal1 [expr {($unit_w - $source_x + $strap_x) / $rail_w}]
            resistor track_${r}_${c} b_${r}_${c} b_${r}_[expr {$c + 1}] metal3 [expr {$unit_w / $vss_track_w}]
        } else {
            resistor rail_b_${r}_${c} $tie VSS metal1 [expr {($unit_w - $source_x) / $rail_w + ($ring_right - $right) / $edge_w}]
            resistor track_${r}_${c} b_${r}_${c} VSS metal3 [expr {($unit_w - $strap_x + $ring_right - $right) / $vss_track_w}]
        }
        resistor strap_a_${r}_${c} a_${r}_${c} b_${r}_${c} metal2 [expr {($vss_y - $rail_y) / $strap_w}]
        if {$r > 0} {
            resistor strap_b_${r}_${c} b_${r}_${c} a_[expr {$r - 1}]_${c} metal2 [expr {($unit_h - $vss_y + $rail_y) / $strap_w}]
        } else {
            resistor strap_b_${r}_${c} b_${r}_${c} VSS metal2 [expr {($unit_h - $vss_y + $ring_top - $top) / $strap_w}]
        }
    }
    resistor rail_edge_${r} a_${r}_0 VSS metal1 [expr {$strap_x / $rail_w - $ring_left / $edge_w}]
    resistor track_edge_${r} b_${r}_0 e_${r} metal3 [expr {($strap_x - $bus_shield_x) / $vss_track_w}]
    resistor track_ring_${r} e_${r} VSS metal3 [expr {($bus_shield_x - $ring_left) / $vss_track_w}]
    if {$r > 0} { resistor shield_${r} e_${r} e_[expr {$r - 1}] metal2 [expr {$unit_h / 0.3}] }
}
for {set c 0} {$c < 18} {incr c} {
    resistor strap_edge_${c} a_17_${c} VSS metal2 [expr {($rail_y - $ring_bottom) / $strap_w}]
}
set handle [open $out/olistep_array_vss.spice w]
puts $handle [join $lines \n]
close $handle

# GDS
select top cell
gds write $out/olistep_array.gds
quit -noprompt
