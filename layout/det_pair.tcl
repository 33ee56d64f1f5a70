# Detector pair layout

# Fingers are placed dummy, MD, MR, MR, MD, dummy, each on its own diffusion, so MD and MR
# share one centroid. Every other finger is mirrored, which gives each device one drain on
# each side and keeps the d_rf strips beside the dummies only.
set roles {dummy md mr mr md dummy}
set mirrored {0 0 1 0 1 0}

# Finger size, the bias diode's, and a pitch that leaves 0.42 um between diffusions
set finger_width 7.2
set finger_length 1.8
set pitch [expr {$finger_length + 1.0}]

# Straps run on metal 2 over the fingers, one track per net, every track the same length.
# The drains are kept on the outer tracks, so d_rf lies farthest from d_ref.
set track_y {d_rf 1.5 det 0.5 ref -0.5 d_ref -1.5}
set drain_of {md d_rf mr d_ref}
set source_of {md det mr ref}

# Offsets inside one finger, from its centre (um), as the kit's generator draws it
set strip_x [expr {$finger_length / 2 + 0.145}]
set strip_edge [expr {$strip_x + 0.115}]
set pad_half [expr {$finger_length / 2 - 0.02}]
set pad_inner [expr {$finger_width / 2 + 0.16}]
set pad_outer [expr {$finger_width / 2 + 0.39}]
set ring_x [expr {$finger_length / 2 + 1.0}]
set ring_y [expr {$finger_width / 2 + 1.0}]

proc um {value} {return "${value}um"}

proc fill {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1_at {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc port_label {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# Draw one finger from the kit's generator
puts "det_pair: drawing the finger"
load det_pair_finger
set finger [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
    [list w $finger_width l $finger_length nf 1 guard 0]]
sky130::sky130_fd_pr__nfet_01v8_lvt_draw $finger

# Place the row
puts "det_pair: placing [llength $roles] fingers"
load det_pair
box values 0 0 0 0
set last [expr {[llength $roles] - 1}]
for {set index 0} {$index <= $last} {incr index} {
    set x [expr {$index * $pitch}]
    if {[lindex $mirrored $index]} {
        getcell det_pair_finger h child 0 0 parent [um $x] 0
    } else {
        getcell det_pair_finger child 0 0 parent [um $x] 0
    }
}
set left [expr {-$ring_x}]
set right [expr {$last * $pitch + $ring_x}]
set centre [expr {$last * $pitch / 2.0}]

# Draw the substrate ring on vss
puts "det_pair: drawing the substrate ring"
set ring [dict merge $sky130::ruleset $finger \
    {plus_diff_type psd plus_contact_type psc sub_type psub \
     viagl 100 viagr 100}]
box [um $centre] 0 [um $centre] 0
sky130::guard_ring [expr {$right - $left}] [expr {2 * $ring_y}] $ring

# Short each dummy to the ring
foreach index [list 0 $last] edge [list $left $right] {
    set x [expr {$index * $pitch}]
    if {$index == 0} {
        fill metal1 $edge -$pad_outer [expr {$x + $strip_edge}] $pad_outer
    } else {
        fill metal1 [expr {$x - $strip_edge}] -$pad_outer $edge $pad_outer
    }
}

# Join the gates above and below the row
set first_x [expr {$pitch - $pad_half}]
set last_x [expr {($last - 1) * $pitch + $pad_half}]
fill metal1 $first_x $pad_inner $last_x $pad_outer
fill metal1 $first_x -$pad_outer $last_x -$pad_inner

# Lay the tracks and drop a via from each strip
puts "det_pair: strapping drains and sources"
set track_left [expr {$pitch - $strip_x - 0.2}]
set track_right [expr {($last - 1) * $pitch + $strip_x + 0.2}]
dict for {net y} $track_y {
    fill metal2 $track_left [expr {$y - 0.2}] $track_right [expr {$y + 0.2}]
}
for {set index 1} {$index < $last} {incr index} {
    set role [lindex $roles $index]
    set x [expr {$index * $pitch}]
    set drain_side [expr {[lindex $mirrored $index] ? 1 : -1}]
    via1_at [expr {$x + $drain_side * $strip_x}] [dict get $track_y [dict get $drain_of $role]]
    via1_at [expr {$x - $drain_side * $strip_x}] [dict get $track_y [dict get $source_of $role]]
}

# Label the ports in the schematic's order
set label_x $centre
port_label d_rf metal2 $label_x [dict get $track_y d_rf] 1
port_label d_ref metal2 $label_x [dict get $track_y d_ref] 2
port_label det metal2 $label_x [dict get $track_y det] 3
port_label ref metal2 $label_x [dict get $track_y ref] 4
port_label gate metal1 $label_x [expr {($pad_inner + $pad_outer) / 2}] 5
port_label vss metal1 [expr {$left + 0.5}] 0 6

# Write the GDS
file mkdir build/layout
gds write build/layout/det_pair.gds
puts "det_pair: wrote build/layout/det_pair.gds"
quit -noprompt
