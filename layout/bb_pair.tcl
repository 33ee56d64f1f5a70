# Baseband pair layout

# Two rows of eight fingers, ABBAABBA over BAABBAAB between dummies, at a 1.6 um pitch.
# A is the inp side and B the inn side. Every other finger is mirrored, so neighbours face
# each other on tail or on a drain of the same side.
set pitch 1.6
set rows {
    top {dummy a b b a a b b a dummy}
    bottom {dummy b a a b b a a b dummy}
}
set mirrored {0 0 1 0 1 0 1 0 1 0}
set net_of {
    a {gate inp drain outn}
    b {gate inn drain outp}
}

# Rows face each other across a 5.2 um channel, from the diffusion edges (um).
set finger_width 144.0
set half_gap 2.6
set row_y [dict create top [expr {$half_gap + $finger_width / 2}] \
    bottom [expr {-$half_gap - $finger_width / 2}]]

# Offsets inside one finger, from its centre (um)
set strip_x 0.395
set pad_near 0.205
set pad_far 0.435
set dummy_x 0.51
set ring_x 1.5
set ring_y [expr {$half_gap + $finger_width + 3.0}]

# Metal 2 rails over each row near the channel, mirrored so outn and outp swap places
set rail_y {
    top {tail 3.2 outn 4.2 outp 5.2}
    bottom {tail -3.2 outp -4.2 outn -5.2}
}

# Metal 2 gate tracks in the channel, one per row and side, and the metal 3 columns
# that join each net across the channel
set track_y {
    top {inp 1.6 inn 0.6}
    bottom {inp -0.6 inn -1.6}
}
set centre [expr {4.5 * $pitch}]

# Metal 2 gate tracks beyond each row's far end, so every gate is strapped at both ends.
# The gate columns run on over the row to reach them.
set far_edge [expr {$half_gap + $finger_width}]
set far_track_y [dict create \
    top [dict create inp [expr {$far_edge + 1.2}] inn [expr {$far_edge + 2.2}]] \
    bottom [dict create inp [expr {-$far_edge - 2.2}] inn [expr {-$far_edge - 1.2}]]]
set column_x [dict create \
    inp [expr {$centre - $pitch}] \
    outn [expr {$centre - $pitch / 2}] \
    tail $centre \
    outp [expr {$centre + $pitch / 2}] \
    inn [expr {$centre + $pitch}]]

proc um {value} {return "${value}um"}

proc fill {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1_at {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2_at {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc port_label {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# Draw one finger from the kit's generator
puts "bb_pair: drawing the finger"
load bb_pair_finger
set finger [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    [list w $finger_width l 0.5 nf 1 guard 0]]
sky130::sky130_fd_pr__pfet_01v8_draw $finger

# Place both rows
puts "bb_pair: placing two rows of eight fingers"
load bb_pair
box values 0 0 0 0
dict for {row roles} $rows {
    set y [dict get $row_y $row]
    for {set index 0} {$index < [llength $roles]} {incr index} {
        set x [um [expr {$index * $pitch}]]
        if {[lindex $mirrored $index]} {
            getcell bb_pair_finger h child 0 0 parent $x [um $y]
        } else {
            getcell bb_pair_finger child 0 0 parent $x [um $y]
        }
    }
}
set last [expr {[llength [dict get $rows top]] - 1}]
set left [expr {-$ring_x}]
set right [expr {$last * $pitch + $ring_x}]

# Draw the well ring on well
puts "bb_pair: drawing the well ring"
set ring [dict merge $sky130::ruleset $finger \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell \
     viagl 100 viagr 100}]
box [um $centre] 0 [um $centre] 0
sky130::guard_ring [expr {$right - $left}] [expr {2 * $ring_y}] $ring

# Short each dummy to the ring
set pad_edge [expr {$finger_width / 2 + $pad_far}]
dict for {row roles} $rows {
    set y [dict get $row_y $row]
    set low [expr {$y - $pad_edge}]
    set high [expr {$y + $pad_edge}]
    fill metal1 $left $low $dummy_x $high
    fill metal1 [expr {$last * $pitch - $dummy_x}] $low $right $high
}

# Lay the rails, the gate tracks and the columns
puts "bb_pair: strapping drains, sources and gates"
set span_left [expr {$pitch - $strip_x - 0.25}]
set span_right [expr {($last - 1) * $pitch + $strip_x + 0.25}]
foreach row {top bottom} {
    dict for {net y} [dict get $rail_y $row] {
        fill metal2 $span_left [expr {$y - 0.25}] $span_right [expr {$y + 0.25}]
    }
    dict for {net y} [dict get $track_y $row] {
        fill metal2 $span_left [expr {$y - 0.2}] $span_right [expr {$y + 0.2}]
    }
    dict for {net y} [dict get $far_track_y $row] {
        fill metal2 $span_left [expr {$y - 0.2}] $span_right [expr {$y + 0.2}]
    }
}
dict for {net x} $column_x {
    set ends {}
    foreach row {top bottom} {
        if {[dict exists $rail_y $row $net]} {
            lappend ends [dict get $rail_y $row $net]
        } else {
            lappend ends [dict get $track_y $row $net]
        }
    }
    foreach row {top bottom} {
        if {[dict exists $far_track_y $row $net]} {
            lappend ends [dict get $far_track_y $row $net]
        }
    }
    set low [expr {min(0, [tcl::mathfunc::min {*}$ends]) - 0.2}]
    set high [expr {max(0, [tcl::mathfunc::max {*}$ends]) + 0.2}]
    fill metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    foreach y $ends {
        via2_at $x $y
    }
}

# Drop a via from each strip to its rail and run each gate to its track
foreach row {top bottom} {
    set roles [dict get $rows $row]
    set sign [expr {$row eq "top" ? 1 : -1}]
    set pad_y [expr {$sign * ($half_gap - $pad_near)}]
    for {set index 1} {$index < $last} {incr index} {
        set side [lindex $roles $index]
        set x [expr {$index * $pitch}]
        set drain_side [expr {[lindex $mirrored $index] ? 1 : -1}]
        via1_at [expr {$x + $drain_side * $strip_x}] [dict get $rail_y $row [dict get $net_of $side drain]]
        via1_at [expr {$x - $drain_side * $strip_x}] [dict get $rail_y $row tail]
        set gate_y [dict get $track_y $row [dict get $net_of $side gate]]
        set stub_end [expr {$gate_y - $sign * 0.13}]
        fill metal1 [expr {$x - 0.15}] [expr {min($pad_y, $stub_end)}] \
            [expr {$x + 0.15}] [expr {max($pad_y, $stub_end)}]
        via1_at $x $gate_y

        # strap the far end of the gate too
        set far_pad_y [expr {$sign * ($far_edge + $pad_near)}]
        set far_y [dict get $far_track_y $row [dict get $net_of $side gate]]
        set far_end [expr {$far_y + $sign * 0.13}]
        fill metal1 [expr {$x - 0.15}] [expr {min($far_pad_y, $far_end)}] \
            [expr {$x + 0.15}] [expr {max($far_pad_y, $far_end)}]
        via1_at $x $far_y
    }
}

# Label the ports in the schematic's order
port_label inp metal2 $centre [dict get $track_y top inp] 1
port_label inn metal2 $centre [dict get $track_y top inn] 2
port_label outp metal2 $pitch [dict get $rail_y top outp] 3
port_label outn metal2 $pitch [dict get $rail_y top outn] 4
port_label tail metal2 $pitch [dict get $rail_y top tail] 5
port_label well metal1 [expr {$left + 0.5}] [dict get $row_y top] 6

# Write the GDS
file mkdir build/layout
gds write build/layout/bb_pair.gds
puts "bb_pair: wrote build/layout/bb_pair.gds"
quit -noprompt
