# Fan-out mirror array

puts "fanout_array: drawing"
file mkdir build/layout
load fanout_array -silent

source layout/paint.tcl

# Set the sizes
# Every coordinate below follows from these, so a new size is drawn by changing them alone.
set finger_width 10
set finger_length 20
set reference_length 20
set strip_height 0.29
set rows 4
set dummy_width 2
set end_gap 1.5
set tap_gap 2.5
set band_gap 1.5
set cascode_width 5
set cascode_length 0.5
set buses {VSS XR X1 X2 X3 X4 VSS}
set bus_pitch 1.0
set bus_width 0.4
set margin 5.0
set ring_inset 0.5
set ring_width 0.5
set strap_height 1.5

# Map the columns to nets
# Each mirror column holds one output's bottom pair of fingers and its mirror twin's top pair,
# so every device has one finger at each position along the diffusion. The bottom pair drains
# into the first drain strip and the top pair into the last, each through its own track.
#   column   1      2      3      4      5
#   rows 2-3 M4 X4  M3 X3  MR XR  M2 X2  M1 X1
#   rows 0-1 M1 X1  M2 X2  MR XR  M3 X3  M4 X4
# The cascode above each column is the output of its bottom pair.
set columns {
    1 {X1 X4 G1 OUT1}
    2 {X2 X3 G2 OUT2}
    3 {XR XR GR DR}
    4 {X3 X2 G3 OUT3}
    5 {X4 X1 G4 OUT4}
}
set devices {XR MR X1 M1 X2 M2 X3 M3 X4 M4}
set drain_strips [list 1 [expr {$rows - 1}]]
set drain_shares {0.25 0.75}

# Derive the horizontal plan
set lefts [list $margin [expr {$margin + $dummy_width + $end_gap}]]
for {set column 2} {$column <= 5} {incr column} {
    lappend lefts [expr {[lindex $lefts end] + $finger_width + $tap_gap}]
}
lappend lefts [expr {[lindex $lefts end] + $finger_width + $end_gap}]
set width [expr {[lindex $lefts end] + $dummy_width + $margin}]
proc left {column} { return [lindex $::lefts $column] }
proc right {column} {
    set size [expr {$column == 0 || $column == 6 ? $::dummy_width : $::finger_width}]
    return [expr {[lindex $::lefts $column] + $size}]
}
proc centre {column} { return [expr {([left $column] + [right $column]) / 2.0}] }
set ring_x1 $ring_inset
set ring_x2 [expr {$width - $ring_inset}]

# Derive the vertical plan
set step [expr {$finger_length + $strip_height}]
set mirror_bottom $margin
set mirror_top [expr {$mirror_bottom + $rows * $step + $strip_height}]
set bus_bottom [expr {$mirror_top + $band_gap}]
set bus_top [expr {$bus_bottom + [llength $buses] * $bus_pitch}]
set cascode_bottom [expr {$bus_top + $band_gap}]
set cascode_top [expr {$cascode_bottom + 3 * $strip_height + 2 * $cascode_length}]
set height [expr {$cascode_top + $margin}]
set ring_y1 $ring_inset
set ring_y2 [expr {$height - $ring_inset}]
set vgn_bar [expr {($ring_y1 + $ring_width + $mirror_bottom) / 2.0}]
proc strip_y {index} { return [expr {$::mirror_bottom + $index * $::step}] }
proc bus_y {net} { return [expr {$::bus_bottom + [lsearch $::buses $net] * $::bus_pitch + $::bus_pitch / 2.0}] }

# Place each mirror finger's gate, the reference column at its own length
proc gate_span {column row} {
    set inset [expr {$column == 3 ? ($::finger_length - $::reference_length) / 2.0 : 0}]
    set y [expr {[strip_y $row] + $::strip_height + $inset}]
    return [list $y [expr {$y + $::finger_length - 2 * $inset}]]
}

# Draw the p-tap ring on VSS
puts "fanout_array: substrate ring"
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# Draw the VSS strap along the bottom edge, stacked down to the ring away from the VGN pin
set ring_middle [expr {$ring_y1 + $ring_width / 2.0}]
rect metal3 0 $ring_y1 $width [expr {$ring_y1 + $strap_height}]
foreach column {0 1 2 4 5 6} {
    via_stack [centre $column] $ring_middle
}

# Draw the mirror columns, sources on the outer and middle strips, drains on the others
# Each drain strip has first metal only over the half that holds its own via, so the bottom
# pair's track crosses the top pair's strip on local interconnect alone. In every column but
# the reference one that strip is another X net.
puts "fanout_array: mirror row"
for {set column 0} {$column <= 6} {incr column} {
    set x1 [left $column]
    set x2 [right $column]
    rect ndiff $x1 $mirror_bottom $x2 $mirror_top
    for {set row 0} {$row < $rows} {incr row} {
        lassign [gate_span $column $row] y1 y2
        rect poly $x1 $y1 $x2 $y2
    }
    for {set index 0} {$index <= $rows} {incr index} {
        set metal [list $x1 $x2]
        if {$index in $drain_strips && $column >= 1 && $column <= 5} {
            set half [expr {($x1 + $x2) / 2.0}]
            set metal [expr {$index == [lindex $drain_strips 0] ? [list $x1 $half] : [list $half $x2]}]
        }
        strip ndiffc $x1 $x2 [strip_y $index] {*}$metal
    }
}

# Join the sources to VSS across the whole row
for {set index 0} {$index <= $rows} {incr index 2} {
    set y [strip_y $index]
    rect metal1 [expr {$ring_x1 + 0.05}] [expr {$y - 0.055}] [expr {$ring_x2 - 0.05}] [expr {$y + 0.345}]
}

# Contact every mirror gate at both ends and join each row on first metal
# Each finger's poly stops in the gap beside it, so no poly crosses a tap stripe.
set vgn_tracks [list [expr {[left 1] - $end_gap / 2.0}] [expr {[right 5] + $end_gap / 2.0}]]
for {set column 1} {$column <= 5} {incr column} {
    set contact_left [expr {$column == 1 ? [lindex $vgn_tracks 0] : [left $column] - 0.45}]
    set contact_right [expr {$column == 5 ? [lindex $vgn_tracks 1] : [right $column] + 0.45}]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [gate_span $column $row] y1 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        rect poly [expr {$contact_left - 0.25}] $y1 [expr {$contact_right + 0.25}] $y2
        gate_contact $contact_left $middle 0.5 0.2 0.6
        gate_contact $contact_right $middle 0.5 0.2 0.6
    }
}
for {set row 0} {$row < $rows} {incr row} {
    lassign [gate_span 1 $row] y1 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect metal1 [lindex $vgn_tracks 0] [expr {$middle - 0.6}] [lindex $vgn_tracks 1] [expr {$middle + 0.6}]
    foreach x $vgn_tracks {
        via via1 $x $middle
    }
}

# Bring VGN down to a bar and out at the bottom edge
set top_gate [expr {[lindex [gate_span 1 [expr {$rows - 1}]] 0] + $finger_length / 2.0}]
foreach x $vgn_tracks {
    track $x [expr {$vgn_bar - 0.15}] [expr {$top_gate + 0.2}]
}
rect metal2 [expr {[lindex $vgn_tracks 0] - 0.15}] [expr {$vgn_bar - 0.15}] [expr {[lindex $vgn_tracks 1] + 0.15}] [expr {$vgn_bar + 0.15}]
set vgn_pin [centre 3]
track $vgn_pin 0 [expr {$vgn_bar + 0.15}]

# Draw a p-tap stripe in every gap between mirror columns, tied to the VSS source bars
# The ring alone leaves the middle columns far more than 15 um from a tap (LU.2).
for {set column 1} {$column < 5} {incr column} {
    set x [expr {([right $column] + [left [expr {$column + 1}]]) / 2.0}]
    rect psubdiff [expr {$x - 0.25}] $mirror_bottom [expr {$x + 0.25}] $mirror_top
    rect locali [expr {$x - 0.085}] [expr {$mirror_bottom + 0.04}] [expr {$x + 0.085}] [expr {$mirror_top - 0.04}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {$mirror_bottom + 0.12}] [expr {$x + 0.085}] [expr {$mirror_top - 0.12}]
    for {set index 0} {$index <= $rows} {incr index 2} {
        set y [strip_y $index]
        rect viali [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + 0.23}]
    }
}

# Tie the dummy columns to VSS, gates contacted on their outer side
foreach column {0 6} side {-1 1} {
    set x1 [left $column]
    set x2 [right $column]
    set contact_x [expr {$side < 0 ? $x1 - 0.75 : $x2 + 0.75}]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [gate_span $column $row] y1 y2
        rect poly [expr {min($x1, $contact_x) - 0.25}] $y1 [expr {max($x2, $contact_x) + 0.25}] $y2
        gate_contact $contact_x [expr {($y1 + $y2) / 2.0}] 0.5 0.2 0.6
    }
    set plate_x1 [expr {$side < 0 ? $ring_x1 + 0.05 : $x1}]
    set plate_x2 [expr {$side < 0 ? $x2 : $ring_x2 - 0.05}]
    rect metal1 $plate_x1 [expr {$mirror_bottom - 0.055}] $plate_x2 [expr {$mirror_top + 0.055}]
}

# Take each drain strip up on second metal through the whole bus band
# Every X net gets one bottom-pair and one top-pair drain strip, each with a track that ends at
# the top of the band, and one cascode source track that starts at its bottom. The five nets so
# carry the same junction area, wire length and via count.
puts "fanout_array: drain tracks and X buses"
foreach {column nets} $columns {
    lassign $nets bottom_net top_net
    foreach net [list $bottom_net $top_net] index $drain_strips share $drain_shares {
        set x [expr {[left $column] + $share * $finger_width}]
        set y [expr {[strip_y $index] + $strip_height / 2.0}]
        track $x [expr {$y - 0.2}] $bus_top
        via via1 $x $y
        via via2 $x [bus_y $net]
    }
}

# Lay the bus lines on third metal, the X lines all of one length between VSS shields
set bus_left [expr {[left 1] + [lindex $drain_shares 0] * $finger_width - 0.5}]
set bus_right [expr {[left 5] + [lindex $drain_shares 1] * $finger_width + 0.5}]
foreach net $buses index [lsearch -all $buses *] {
    set y [expr {$bus_bottom + $index * $bus_pitch + ($bus_pitch - $bus_width) / 2.0}]
    if {$net eq "VSS"} {
        rect metal3 $ring_x1 $y $ring_x2 [expr {$y + $bus_width}]
        via_stack [expr {$ring_x1 + $ring_width / 2.0}] [expr {$y + $bus_width / 2.0}]
        via_stack [expr {$ring_x2 - $ring_width / 2.0}] [expr {$y + $bus_width / 2.0}]
    } else {
        rect metal3 $bus_left $y $bus_right [expr {$y + $bus_width}]
    }
}

# Draw the thick-oxide cascode row above, dummies at the ends tied to VSS
puts "fanout_array: cascode row"
set gate_y [list [expr {$cascode_bottom + $strip_height}] [expr {$cascode_bottom + 2 * $strip_height + $cascode_length}]]
proc cascode_span {column} {
    set size [expr {$column == 0 || $column == 6 ? $::dummy_width : $::cascode_width}]
    return [list [expr {[centre $column] - $size / 2.0}] [expr {[centre $column] + $size / 2.0}]]
}
for {set column 0} {$column <= 6} {incr column} {
    lassign [cascode_span $column] x1 x2
    rect mvndiff $x1 $cascode_bottom $x2 $cascode_top
    foreach y $gate_y {
        rect poly [expr {$x1 - 1.0}] $y [expr {$x2 + 0.13}] [expr {$y + $cascode_length}]
        gate_contact [expr {$x1 - 0.75}] [expr {$y + $cascode_length / 2.0}] 0.085 0.2 0.15
    }
    foreach index {0 1 2} {
        strip mvndiffc $x1 $x2 [expr {$cascode_bottom + $index * ($strip_height + $cascode_length)}]
    }
}
foreach {x1 x2} [list [expr {$ring_x1 + 0.05}] [lindex [cascode_span 0] 1] [expr {[lindex [cascode_span 6] 0] - 0.95}] [expr {$ring_x2 - 0.05}]] {
    rect metal1 $x1 [expr {$cascode_bottom - 0.055}] $x2 [expr {$cascode_top + 0.055}]
}

# Strap each cascode's two gates together
set strap_y1 [expr {[lindex $gate_y 0] + $cascode_length / 2.0}]
set strap_y2 [expr {[lindex $gate_y 1] + $cascode_length / 2.0}]
foreach {column nets} $columns {
    set x [expr {[lindex [cascode_span $column] 0] - 0.75}]
    rect metal1 [expr {$x - 0.2}] $strap_y1 [expr {$x + 0.2}] $strap_y2
}

# Take the cascode gate, drain and source up to the top edge
set pins {}
foreach {column nets} $columns {
    lassign $nets source top_net gate drain
    set gate_x [expr {[lindex [cascode_span $column] 0] - 0.75}]
    set source_x [centre $column]
    set drain_x [expr {$source_x + $cascode_width / 4.0}]
    set drain_y [expr {$cascode_bottom + $strip_height + $cascode_length + $strip_height / 2.0}]
    track $source_x $bus_bottom $height
    via via2 $source_x [bus_y $source]
    via via1 $source_x [expr {$cascode_bottom + $strip_height / 2.0}]
    via via1 $source_x [expr {$cascode_top - $strip_height / 2.0}]
    track $drain_x [expr {$drain_y - 0.2}] $height
    via via1 $drain_x $drain_y
    track $gate_x [expr {$strap_y2 - 0.2}] $height
    via via1 $gate_x $strap_y2
    lappend pins $gate $gate_x $drain $drain_x $source $source_x
}

# Make the ports, in the schematic's order, with their class and use
puts "fanout_array: ports"
set order {VSS VGN DR OUT1 OUT2 OUT3 OUT4 XR X1 X2 X3 X4 GR G1 G2 G3 G4}
foreach {name x} $pins {
    set class [expr {[string match X* $name] ? "output" : [string match G* $name] ? "input" : "bidirectional"}]
    pin $name metal2 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height [expr {[lsearch $order $name] + 1}] $class analog
}
pin VGN metal2 [expr {$vgn_pin - 0.15}] 0 [expr {$vgn_pin + 0.15}] 0.3 [expr {[lsearch $order VGN] + 1}] input analog
pin VSS metal3 0 $ring_y1 $width [expr {$ring_y1 + $strap_height}] [expr {[lsearch $order VSS] + 1}] bidirectional ground

# Fix the boundary
# The property is read in the current units, which are set first: under Magic's default units
# it is read in lambda while box values answers in internal units, so the boundary came out twice
# the cell's size.
units microns
property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]

# Write the drawn mirror fingers for the stress bench
# Magic's extraction carries no SA or SB, so the fingers are written from this placement instead.
puts "fanout_array: writing build/layout/fanout_array_fingers.spice"

# Measure the diffusion between two gates, shared by both, or between a gate and the end
proc region {column lower upper} {
    set low [expr {$lower < 0 ? $::mirror_bottom : [lindex [gate_span $column $lower] 1]}]
    set high [expr {$upper >= $::rows ? $::mirror_top : [lindex [gate_span $column $upper] 0]}]
    set share [expr {$lower < 0 || $upper >= $::rows ? 1 : 2}]
    set size [expr {$high - $low}]
    return [list [expr {$::finger_width * $size / $share}] [expr {2 * ($::finger_width + $size) / $share}]]
}

# List each finger with its junctions and its distances to the diffusion ends
set fingers {}
foreach {column nets} $columns {
    for {set row 0} {$row < $rows} {incr row} {
        set net [lindex $nets [expr {$row < $rows / 2 ? 0 : 1}]]
        lassign [gate_span $column $row] y1 y2
        lassign [region $column [expr {$row - 1}] $row] below_area below_perimeter
        lassign [region $column $row [expr {$row + 1}]] above_area above_perimeter
        if {$row % 2 == 0} {
            lassign [list $above_area $above_perimeter $below_area $below_perimeter] ad pd as ps
        } else {
            lassign [list $below_area $below_perimeter $above_area $above_perimeter] ad pd as ps
        }
        lappend fingers [format "X%s_c%dr%d %s VGN VSS VSS sky130_fd_pr__nfet_01v8 w=%.6g l=%.6g nf=1 ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $devices $net] $column $row $net $finger_width [expr {$y2 - $y1}] $ad $as $pd $ps] \
            [expr {$y1 - $mirror_bottom}] [expr {$mirror_top - $y2}]
    }
}

# Write the fingers as drawn, and again without SA and SB
set file [open build/layout/fanout_array_fingers.spice w]
puts $file "* Written by layout/fanout_array.tcl from its placement of the mirror fingers. Do not edit."
foreach {suffix flat} {drawn 0 flat 1} {
    puts $file ""
    puts $file ".subckt fanout_array_fingers_$suffix VSS VGN XR X1 X2 X3 X4"
    foreach {line sa sb} $fingers {
        if {$flat} {
            puts $file "$line sa=0 sb=0"
        } else {
            puts $file [format "%s sa=%.6g sb=%.6g" $line $sa $sb]
        }
    }
    puts $file ".ends"
}
close $file

# Write the GDS
puts [format "fanout_array: %.2f um by %.2f um, writing build/layout/fanout_array.gds" $width $height]
gds write build/layout/fanout_array.gds
quit -noprompt
