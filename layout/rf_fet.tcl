# RF transistor pair

puts "rf_fet: drawing M1 and M2"
cellname rename (UNNAMED) rf_fet
snap internal

# Paint a layer over a rectangle given in microns
proc paint_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a column of via1 with its metal over a rectangle given in microns
proc via1_rect {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via1_draw
}

# Draw one nfet from the kit generator and move it to x y
# The generator always draws about the origin, so the paint is selected and moved after.
proc draw_nfet {x y w nf extra} {
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $w l 0.15 nf $nf m 1 guard 1] $extra]
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
    box -3um -8um 3um 8um
    select area
    move e ${x}um
    move n ${y}um
    select clear
}

# Placement
# The finger pitch is 0.48 um and each guard ring sits 0.785 um outside the diffusion
# above and below, 1.53 um from the centre on either side.
set pitch 0.48
set m1_w 12.0
set m2_w 6.0
set m2_x 3.06
set m2_y 3.0
set half_ring_x 1.53

# M2, cascode, drawn first because its move takes everything at the origin
# Its source stripes carry met1 on the lower half only and its drain stripes on the upper
# half only, because full-length met1 side by side couples the drain back to the cascode
# node and costs stability margin.
draw_nfet $m2_x $m2_y $m2_w 4 {viadrn +45 viasrc -45}

# M1, common source, ring vias on the side shared with M2
draw_nfet 0 0 $m1_w 4 {viagr 100}

# Stripe centres, sources on the three outer and middle stripes, drains on the other two
proc stripes {x} {
    global pitch
    set centres {}
    foreach i {-2 -1 0 1 2} {lappend centres [expr {$x + $i * $pitch}]}
    return [list [lmap i {0 2 4} {lindex $centres $i}] [lmap i {1 3} {lindex $centres $i}]]
}
lassign [stripes 0] m1_sources m1_drains
lassign [stripes $m2_x] m2_sources m2_drains

# Gates contacted at both ends
# The generator contacts fingers of 0.15 um at alternate ends only, so a poly bar across
# each end joins every finger to both rows of contacts, and a met1 loop joins the rows.
# The bars reach the outer pads and clear the diffusion by 0.11 um.
proc gate_straps {x y w side} {
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    paint_rect poly [expr {$x - 0.885}] [expr {$top + 0.11}] [expr {$x + 0.885}] [expr {$top + 0.44}]
    paint_rect poly [expr {$x - 0.885}] [expr {$bottom - 0.44}] [expr {$x + 0.885}] [expr {$bottom - 0.11}]
    if {$side eq "left"} {
        set outer [expr {$x - 1.60}]
        set inner [expr {$x - 1.30}]
        set far [expr {$x + 0.865}]
        paint_rect m1 $outer [expr {$top + 0.16}] $far [expr {$top + 0.39}]
        paint_rect m1 $outer [expr {$bottom - 0.39}] $far [expr {$bottom - 0.16}]
        paint_rect m1 $outer [expr {$bottom - 0.39}] $inner [expr {$top + 0.39}]
    } else {
        set outer [expr {$x + 1.60}]
        set inner [expr {$x + 1.30}]
        set far [expr {$x - 0.865}]
        paint_rect m1 $far [expr {$top + 0.16}] $outer [expr {$top + 0.39}]
        paint_rect m1 $far [expr {$bottom - 0.39}] $outer [expr {$bottom - 0.16}]
        paint_rect m1 $inner [expr {$bottom - 0.39}] $outer [expr {$top + 0.39}]
    }
}
gate_straps 0 0 $m1_w left
gate_straps $m2_x $m2_y $m2_w right

# Source of M1 to vss on met2, lower half of the fingers
set vss_bottom -5.9
set vss_top -0.5
foreach x [concat $m1_sources $half_ring_x] {
    via1_rect [expr {$x - 0.13}] $vss_bottom [expr {$x + 0.13}] $vss_top
}
paint_rect m2 [expr {[lindex $m1_sources 0] - 0.13}] [expr {$vss_bottom - 0.05}] [expr {$half_ring_x + 0.13}] [expr {$vss_top + 0.05}]

# Drain of M1 to source of M2 on met2
set s2_m1_bottom 0.5
set s2_m1_top 5.9
set s2_m2_bottom 0.1
set s2_m2_top 2.8
foreach x $m1_drains {
    via1_rect [expr {$x - 0.13}] $s2_m1_bottom [expr {$x + 0.13}] $s2_m1_top
}
foreach x $m2_sources {
    via1_rect [expr {$x - 0.13}] $s2_m2_bottom [expr {$x + 0.13}] $s2_m2_top
}
set s2_left [expr {[lindex $m1_drains 0] - 0.13}]
paint_rect m2 $s2_left [expr {$s2_m1_bottom - 0.05}] [expr {[lindex $m1_drains 1] + 0.13}] [expr {$s2_m1_top + 0.05}]
paint_rect m2 $s2_left [expr {$s2_m2_bottom - 0.05}] [expr {[lindex $m2_sources 2] + 0.13}] [expr {$s2_m2_top + 0.05}]

# Drain of M2 on met2, upper half of the fingers
set d_bottom 3.2
set d_top 5.9
foreach x $m2_drains {
    via1_rect [expr {$x - 0.13}] $d_bottom [expr {$x + 0.13}] $d_top
}
paint_rect m2 [expr {[lindex $m2_drains 0] - 0.13}] [expr {$d_bottom - 0.05}] [expr {[lindex $m2_drains 1] + 0.13}] [expr {$d_top + 0.05}]

# Isolated p-well
# M1 and M2 sit in a p-well over a deep n-well, so that their taps and bodies (vss, which is
# vss_rf in rf_stage) are a net apart from the p-substrate that the rest of the macro taps to
# its own vss. The deep n-well reaches 1.53 um past the outer edge of both guard rings: the
# kit's n-well ring covers its edge 1.03 um inside, and 0.5 um of p-well is left between that
# ring and the guard rings' p+ taps.
set tap_left -1.615
set tap_right 4.675
set tap_half 6.87
set ring_gap 1.53
set dnw_left [expr {$tap_left - $ring_gap}]
set dnw_right [expr {$tap_right + $ring_gap}]
set dnw_bottom [expr {-$tap_half - $ring_gap}]
set dnw_top [expr {$tap_half + $ring_gap}]
box ${dnw_left}um ${dnw_bottom}um ${dnw_right}um ${dnw_top}um
sky130::deep_nwell_draw
puts "rf_fet: deep n-well [expr {$dnw_right - $dnw_left}] x [expr {$dnw_top - $dnw_bottom}] um"

# The n-well ring's taps to met1 along its lower side, where the ring's li runs 0.03 um
# outside the deep n-well's edge
set ring_y [expr {$dnw_bottom - 0.03}]
box [expr {$dnw_left + 0.5}]um [expr {$ring_y - 0.085}]um [expr {$dnw_right - 0.5}]um [expr {$ring_y + 0.085}]um
sky130::mcon_draw

# Ports, in the schematic's order
proc port_label {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}
port_label d m2 $m2_x [expr {($d_bottom + $d_top) / 2.0}] 1
port_label g m1 -1.45 0 2
port_label cg m1 [expr {$m2_x + 1.45}] $m2_y 3
port_label vss m2 [expr {[lindex $m1_sources 0] + $pitch / 2.0}] [expr {($vss_bottom + $vss_top) / 2.0}] 4
port_label dnw m1 [expr {($dnw_left + $dnw_right) / 2.0}] $ring_y 5

# Write the layout
puts "rf_fet: writing build/layout/rf_fet.gds"
select top cell
drc check
drc catchup
puts "rf_fet: Magic DRC count [drc list count total]"
gds write build/layout/rf_fet.gds
quit -noprompt
