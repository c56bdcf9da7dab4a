# Fan-out mirror array

puts "fanout_array: drawing"
file mkdir build/layout
load fanout_array -silent

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Contact one source or drain strip across a column, with its first-metal bar
proc strip {contact x1 x2 y} {
    rect locali [expr {$x1 - 0.02}] [expr {$y + 0.06}] [expr {$x2 + 0.02}] [expr {$y + 0.23}]
    rect metal1 $x1 [expr {$y - 0.055}] $x2 [expr {$y + 0.345}]
    rect $contact [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.23}]
    rect viali [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.23}]
}

# Contact a gate, poly to first metal, with a pad of the given half sizes
proc gate_contact {x y half_height pad_x pad_y} {
    rect locali [expr {$x - 0.085}] [expr {$y - $half_height - 0.08}] [expr {$x + 0.085}] [expr {$y + $half_height + 0.08}]
    rect metal1 [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    rect polycont [expr {$x - 0.085}] [expr {$y - $half_height}] [expr {$x + 0.085}] [expr {$y + $half_height}]
    rect viali [expr {$x - 0.085}] [expr {$y - $half_height}] [expr {$x + 0.085}] [expr {$y + $half_height}]
}

# Drop a via from second to first metal, or from third to second
proc via {type x y} {
    set half [expr {$type eq "via1" ? 0.13 : 0.14}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Run a vertical track of second metal
proc track {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Set the floor plan
# The gaps either side of the inner output columns are wider, to hold a p-tap stripe: without
# it the middle of the array lies over 15 um from a tap (LU.2).
set gaps {1.5 2.5 1.5 1.5 2.5 1.5}
set finger_width 6
set finger_length 8
set reference_length 8
set reference_inset [expr {($finger_length - $reference_length) / 2.0}]
set strip_height 0.29
set step [expr {$finger_length + $strip_height}]
set mirror_bottom 2.5
set mirror_top [expr {$mirror_bottom + 4 * $step + $strip_height}]
set bus_bottom 37.0
set cascode_bottom 42.5
set cascode_width 5
set cascode_length 0.5
set lefts [list 2.0]
foreach gap $gaps {
    lappend lefts [expr {[lindex $lefts end] + $finger_width + $gap}]
}
set ring_outer [list 0 0.5 [expr {[lindex $lefts end] + $finger_width + 2.0}] 46]
set top 46.5
proc left {column} { return [lindex $::lefts $column] }
proc right {column} { return [expr {[lindex $::lefts $column] + $::finger_width}] }

# Map columns to nets: inner rows, outer rows, cascode source, gate and drain
# Mirror fingers, with dummies D at the row ends:
#   row 4   D  M4 M3 MR M3 M4 D
#   row 3   D  M1 M2 MR M2 M1 D
#   row 2   D  M1 M2 MR M2 M1 D
#   row 1   D  M4 M3 MR M3 M4 D
# Each device's four fingers are symmetric about the centre in x and in y.
set columns {
    1 {X1 X4 X1 G1 OUT1}
    2 {X2 X3 X2 G2 OUT2}
    3 {XR XR XR GR DR}
    4 {X2 X3 X3 G3 OUT3}
    5 {X1 X4 X4 G4 OUT4}
}
set buses {XR X1 X2 X3 X4}

# Draw the p-tap ring on VSS
puts "fanout_array: substrate ring"
lassign $ring_outer ring_x1 ring_y1 ring_x2 ring_y2
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.5}] \
        $ring_x1 [expr {$ring_y2 - 0.5}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.5}] $ring_y2 \
        [expr {$ring_x2 - 0.5}] $ring_y1 $ring_x2 $ring_y2] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect psubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# Draw the mirror columns, four fingers each, with the sources on VSS across the row
puts "fanout_array: mirror row"
for {set column 0} {$column <= 6} {incr column} {
    set x1 [left $column]
    set x2 [right $column]
    rect ndiff $x1 $mirror_bottom $x2 $mirror_top
    set inset [expr {$column == 3 ? $reference_inset : 0}]
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$mirror_bottom + $strip_height + $row * $step}]
        rect poly $x1 [expr {$y + $inset}] $x2 [expr {$y + $finger_length - $inset}]
    }
    for {set index 0} {$index <= 4} {incr index} {
        strip ndiffc $x1 $x2 [expr {$mirror_bottom + $index * $step}]
    }
}
foreach index {1 3} {
    set y [expr {$mirror_bottom + $index * $step}]
    rect metal1 [expr {$ring_x1 + 0.05}] [expr {$y - 0.055}] [expr {$ring_x2 - 0.05}] [expr {$y + 0.345}]
}

# Join the mirror gates on VGN, in three pieces a row split at the tap stripes, each contacted at both ends
# The middle piece crosses the gaps beside the reference column at the reference length. Columns 2
# and 4 keep full-length poly 0.25 um past their diffusion there, so their gates keep an endcap.
set vgn_tracks [list [expr {[left 1] - 0.75}] [expr {[right 1] + 1.25}] [expr {[left 5] - 1.25}] [expr {[right 5] + 0.75}]]
set contacts [list [expr {[left 1] - 0.75}] [expr {[right 1] + 0.45}] [expr {[left 2] - 0.45}] \
    [expr {[right 4] + 0.45}] [expr {[left 5] - 0.45}] [expr {[right 5] + 0.75}]]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$mirror_bottom + $strip_height + $row * $step}]
    set centre [expr {$y + $finger_length / 2.0}]
    foreach {x1 x2} [linsert $contacts 3 [right 2] [left 4]] {
        rect poly [expr {$x1 - 0.25}] $y [expr {$x2 + 0.25}] [expr {$y + $finger_length}]
    }
    rect poly [right 2] [expr {$y + $reference_inset}] [left 4] [expr {$y + $finger_length - $reference_inset}]
    foreach x $contacts {
        gate_contact $x $centre 0.5 0.2 0.6
    }
    foreach {x1 x2} [lrange $contacts 1 4] {
        rect metal1 $x1 [expr {$centre - 0.6}] $x2 [expr {$centre + 0.6}]
    }
    foreach x $vgn_tracks {
        via via1 $x $centre
    }
}
set vgn_bar 1.5
foreach x $vgn_tracks {
    track $x $vgn_bar [expr {$mirror_bottom + $strip_height + 3 * $step + $finger_length / 2.0 + 0.2}]
}
rect metal2 [expr {[lindex $vgn_tracks 0] - 0.15}] $vgn_bar [expr {[lindex $vgn_tracks end] + 0.15}] [expr {$vgn_bar + 0.3}]
set vgn_pin [expr {[lindex $ring_outer 2] / 2.0}]
track $vgn_pin 0 [expr {$vgn_bar + 0.3}]

# Draw the p-tap stripes beside the inner output columns, joined to the VSS source bars
foreach x [lrange $vgn_tracks 1 2] {
    rect psubdiff [expr {$x - 0.25}] $mirror_bottom [expr {$x + 0.25}] $mirror_top
    rect locali [expr {$x - 0.085}] [expr {$mirror_bottom + 0.04}] [expr {$x + 0.085}] [expr {$mirror_top - 0.04}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {$mirror_bottom + 0.12}] [expr {$x + 0.085}] [expr {$mirror_top - 0.12}]
    foreach index {1 3} {
        set y [expr {$mirror_bottom + $index * $step}]
        rect viali [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + 0.23}]
    }
}

# Tie the dummy fingers to VSS, gates contacted between the ring and the row
foreach column {0 6} side {-1 1} {
    set x1 [left $column]
    set x2 [right $column]
    set contact_x [expr {$side < 0 ? $x1 - 0.75 : $x2 + 0.75}]
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$mirror_bottom + $strip_height + $row * $step}]
        rect poly [expr {min($x1, $contact_x) - 0.25}] $y [expr {max($x2, $contact_x) + 0.25}] [expr {$y + $finger_length}]
        gate_contact $contact_x [expr {$y + $finger_length / 2.0}] 0.5 0.2 0.6
    }
    set plate_x1 [expr {$side < 0 ? $ring_x1 + 0.05 : $x1}]
    set plate_x2 [expr {$side < 0 ? $x2 : $ring_x2 - 0.05}]
    rect metal1 $plate_x1 [expr {$mirror_bottom - 0.055}] $plate_x2 [expr {$mirror_top + 0.055}]
}

# Take every mirror drain up on second metal: inner rows at the column middle, outer rows to its left
# Every drain track runs through the whole bus band, whichever bus it lands on, so that the five X
# nets carry the same length of wire.
puts "fanout_array: drain tracks and X buses"
set bus_top [expr {$bus_bottom + [llength $buses] - 0.6}]
set bus_left [expr {[left 1] + 1.0}]
set bus_right [expr {[left 5] + 5.0}]
foreach {column nets} $columns {
    lassign $nets inner outer
    set x1 [left $column]
    set inner_x [expr {$x1 + 3.0}]
    set outer_x [expr {$x1 + 1.5}]
    set inner_bus [expr {$bus_bottom + [lsearch $buses $inner] + 0.2}]
    set outer_bus [expr {$bus_bottom + [lsearch $buses $outer] + 0.2}]
    track $inner_x [expr {$mirror_bottom - 0.055}] $bus_top
    track $outer_x [expr {$mirror_bottom - 0.055}] $bus_top
    via via1 $inner_x [expr {$mirror_bottom + 2 * $step + 0.145}]
    via via1 $outer_x [expr {$mirror_bottom + 0.145}]
    via via1 $outer_x [expr {$mirror_bottom + 4 * $step + 0.145}]
    via via2 $inner_x $inner_bus
    via via2 $outer_x $outer_bus
}

# Lay the five X buses on third metal, all of one length
foreach net $buses {
    set y [expr {$bus_bottom + [lsearch $buses $net]}]
    rect metal3 $bus_left $y $bus_right [expr {$y + 0.4}]
}

# Draw the thick-oxide cascode row, reference in the middle, dummies tied to VSS at the ends
puts "fanout_array: cascode row"
set gate_y [list [expr {$cascode_bottom + $strip_height}] [expr {$cascode_bottom + 2 * $strip_height + $cascode_length}]]
set cascode_top [expr {$cascode_bottom + 3 * $strip_height + 2 * $cascode_length}]
for {set column 0} {$column <= 6} {incr column} {
    set x1 [expr {[left $column] + 0.5}]
    set x2 [expr {$x1 + $cascode_width}]
    rect mvndiff $x1 $cascode_bottom $x2 $cascode_top
    foreach y $gate_y {
        rect poly [expr {$x1 - 1.0}] $y [expr {$x2 + 0.13}] [expr {$y + $cascode_length}]
        gate_contact [expr {$x1 - 0.75}] [expr {$y + $cascode_length / 2.0}] 0.085 0.2 0.15
    }
    foreach index {0 1 2} {
        strip mvndiffc $x1 $x2 [expr {$cascode_bottom + $index * ($strip_height + $cascode_length)}]
    }
}
foreach {x1 x2} [list [expr {$ring_x1 + 0.05}] [expr {[right 0] - 0.5}] [expr {[left 6] - 0.5}] [expr {$ring_x2 - 0.05}]] {
    rect metal1 $x1 [expr {$cascode_bottom - 0.055}] $x2 [expr {$cascode_top + 0.055}]
}

# Strap each cascode's two gates together
set strap_y1 [expr {[lindex $gate_y 0] + $cascode_length / 2.0}]
set strap_y2 [expr {[lindex $gate_y 1] + $cascode_length / 2.0}]
foreach {column nets} $columns {
    set x [expr {[left $column] - 0.25}]
    rect metal1 [expr {$x - 0.2}] $strap_y1 [expr {$x + 0.2}] $strap_y2
}

# Take the cascode source, gate and drain up to the top edge
set pins {}
foreach {column nets} $columns {
    lassign $nets inner outer source gate drain
    set x1 [left $column]
    set source_x [expr {$x1 + 4.5}]
    set drain_x [expr {$x1 + 3.0}]
    set gate_x [expr {$x1 - 0.25}]
    set source_bus [expr {$bus_bottom + [lsearch $buses $source] + 0.2}]
    set drain_y [expr {$cascode_bottom + $strip_height + $cascode_length + 0.145}]
    track $source_x $bus_bottom $top
    via via2 $source_x $source_bus
    via via1 $source_x [expr {$cascode_bottom + 0.145}]
    via via1 $source_x [expr {$cascode_top - 0.145}]
    track $drain_x [expr {$drain_y - 0.2}] $top
    via via1 $drain_x $drain_y
    track $gate_x [expr {$strap_y2 - 0.2}] $top
    via via1 $gate_x $strap_y2
    lappend pins $gate $gate_x $drain $drain_x $source $source_x
}

# Label the ports on metal
puts "fanout_array: ports"
foreach {name x} $pins {
    box values [format %.3fum [expr {$x - 0.15}]] [format %.3fum [expr {$top - 0.3}]] [format %.3fum [expr {$x + 0.15}]] [format %.3fum $top]
    label $name c metal2
}
box values [format %.3fum [expr {$vgn_pin - 0.15}]] 0um [format %.3fum [expr {$vgn_pin + 0.15}]] 0.3um
label VGN c metal2
box values 0.05um 0.55um 0.45um 0.95um
label VSS c metal1

# Write the GDS
puts "fanout_array: $ring_x2 um by $top um, writing build/layout/fanout_array.gds"
gds write build/layout/fanout_array.gds
quit -noprompt
