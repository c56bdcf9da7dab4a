# Fan-out bias generator

puts "fanout_bias: drawing"
file mkdir build/layout
load fanout_bias -silent

source layout/paint.tcl

# Set the sizes
# Every coordinate below follows from these, so a new size is drawn by changing them alone.
set compensation_size 24
set decoupling_size 22
set strip_height 0.29
set copy_width 4
set copy_length 2
set sink_width 2
set sink_length 4
set input_width 2
set input_length 2
set shunt_width 8
set shunt_length 1
set bias_width 4
set bias_length 10
set fold_bias_width 0.42
set fold_bias_length 6
set follower_width 8
set replica_width 1.2
set follower_length 20
set fold_width 2
set fold_length 1
set dummy_width 2
set unit_gap 0.6
set end_gap 1.5
set contact_reach 0.75
set ring_inset 0.5
set ring_width 0.5
set strap_height 1.2
set tap_width 0.5
set well_overlap 0.18
set well_spacing 1.3
set island_width 0.6
set plate_margin 0.2
set line_width 0.3
set line_pitch 0.65

# Keep every other net's metal3 this far from a capacitor (capm.11 asks 1.34 um)
set cap_clearance 1.4

# Place the capacitors side by side, CE on the left past the RA landing, CV on the right
# CV is the shorter, so the tab that joins CE's bottom plate to CV's top plate lies above it.
set ring_inner [expr {$ring_inset + $ring_width}]
set island_x1 $ring_inset
set island_x2 [expr {$island_x1 + $island_width}]
set ce_x1 [expr {$island_x2 + $cap_clearance}]
set ce_x2 [expr {$ce_x1 + $compensation_size}]
set cv_x1 [expr {$ce_x2 + $plate_margin + $cap_clearance}]
set cv_x2 [expr {$cv_x1 + $decoupling_size}]
set width [expr {$cv_x2 + $plate_margin + $ring_inset}]
set cap_y1 [expr {$ring_inset + $strap_height + $cap_clearance}]
set ce_y2 [expr {$cap_y1 + $compensation_size}]
set cv_y2 [expr {$cap_y1 + $decoupling_size}]
set height [expr {$ce_y2 + $cap_clearance + $strap_height + $ring_inset}]
set ring_x2 [expr {$width - $ring_inset}]
set ring_y2 [expr {$height - $ring_inset}]

# Derive the vertical plan, from the VDD well under the top ring down to the bottom row
set vdd_well_top [expr {$ring_y2 - $ring_width - 0.3}]
set vdd_tap_top [expr {$vdd_well_top - $well_overlap}]
set vdd_tap_bottom [expr {$vdd_tap_top - $tap_width}]
set copy_source_y [expr {$vdd_tap_bottom - 0.3 - $strip_height}]
set copy_drain_y [expr {$copy_source_y - $copy_length - $strip_height}]
set vdd_well_bottom [expr {$copy_drain_y - 0.27}]
set vs_well_top [expr {$vdd_well_bottom - $well_spacing}]
set vs_tap_top [expr {$vs_well_top - $well_overlap}]
set vs_tap_bottom [expr {$vs_tap_top - $tap_width}]
set input_top [expr {$vs_tap_bottom - 0.3}]
set input_bottom [expr {$input_top - $input_width}]
set vs_well_bottom [expr {$input_bottom - $well_overlap}]
set input_contact_y [expr {$input_bottom - 0.4}]
set vxt_line_y [expr {$input_contact_y - $line_pitch}]
set fr_line_y [expr {$vxt_line_y - $line_pitch}]
set sink_drain_y [expr {$fr_line_y - $line_width / 2.0 - 0.155 - 0.345}]
set sink_source_y [expr {$sink_drain_y - $sink_length - $strip_height}]
set row_tap_top [expr {$sink_source_y - 0.31}]
set row_tap_bottom [expr {$row_tap_top - $tap_width}]
set bottom_y [expr {$cap_y1 + 0.1}]
set xd_line_y [expr {$vs_tap_top + 0.4}]
set ra_line_y [expr {$xd_line_y + $line_pitch}]

# Derive the horizontal plan: the shunt and the VBP copies along the top, left to right
set vdd_well_x1 [expr {$ring_inner + 0.5}]
set shunt_x1 [expr {$vdd_well_x1 + 1.25}]
set shunt_x2 [expr {$shunt_x1 + $shunt_width}]
set rg_x [expr {$shunt_x1 - $contact_reach}]
set copy_lefts [list [expr {$shunt_x2 + $end_gap}]]
lappend copy_lefts [expr {[lindex $copy_lefts 0] + $dummy_width + $end_gap}]
for {set column 2} {$column <= 6} {incr column} {
    lappend copy_lefts [expr {[lindex $copy_lefts end] + $copy_width + $unit_gap}]
}
lappend copy_lefts [expr {[lindex $copy_lefts end] + $copy_width + $end_gap}]
proc copy_left {column} { return [lindex $::copy_lefts $column] }
proc copy_right {column} {
    set size [expr {$column == 0 || $column == 7 ? $::dummy_width : $::copy_width}]
    return [expr {[copy_left $column] + $size}]
}
proc copy_centre {column} { return [expr {([copy_left $column] + [copy_right $column]) / 2.0}] }
set vdd_well_x2 [expr {[copy_right 7] + 0.4}]

# Order the VBP copies and the VBN sinks
# Each row's diode (MPD, MND) sits next to the row's centre with every single copy within two unit
# pitches of it, and the replica's units are split over both ends with their centroid at the
# centre, so a gradient along the row moves each bias current only a little against its diode.
# Every unit is one finger of the schematic's size, and the dummies give the end units a neighbour.
set copies {1 MLR1 RA 2 MPN VBN 3 MPD VBP 4 MPX XD 5 MPC VBC 6 MLR2 RA}
set sinks {1 MSR1 FR 2 MSR2 FR 3 MND VBN 4 MXS VXT 5 MSR3 FR 6 MSR4 FR}

# Place the sinks under the tracks from the copies' drains, MND on the VBN track
set vbn_x [copy_centre 2]
set vbp_x [copy_centre 3]
set xd_x [copy_centre 4]
set vbc_x [copy_centre 5]
set vs_x [expr {([copy_right 3] + [copy_left 4]) / 2.0}]
set sink_pitch [expr {$sink_width + $unit_gap}]
set sink_first [expr {$vbn_x - $sink_width / 2.0 - 2 * $sink_pitch}]
proc sink_left {column} {
    if {$column == 0} {
        return [expr {$::sink_first - $::end_gap - $::dummy_width}]
    } elseif {$column == 7} {
        return [expr {[sink_right 6] + $::end_gap}]
    }
    return [expr {$::sink_first + ($column - 1) * $::sink_pitch}]
}
proc sink_right {column} {
    set size [expr {$column == 0 || $column == 7 ? $::dummy_width : $::sink_width}]
    return [expr {[sink_left $column] + $size}]
}
proc sink_centre {column} { return [expr {([sink_left $column] + [sink_right $column]) / 2.0}] }
set vxt_x [sink_centre 4]

# Place MIR1 and MIR2 over their sinks, the first FR strip midway between the VBN and VXT tracks
set input_pitch [expr {$input_length + $strip_height}]
set input_left [expr {($vbn_x + $vxt_x) / 2.0 - 2 * $input_pitch - $strip_height / 2.0}]
set input_right [expr {$input_left + 6 * $input_pitch + $strip_height}]
proc input_strip {index} { return [expr {$::input_left + $index * $::input_pitch}] }

# Place the follower MXF and the mirror replica MXD against the ring's right side
set follower_x2 [expr {$ring_x2 - $ring_width - 0.6}]
set follower_x1 [expr {$follower_x2 - $follower_width}]
set replica_x2 [expr {$follower_x1 - $unit_gap}]
set replica_x1 [expr {$replica_x2 - $replica_width}]
set follower_vxt_x [expr {$follower_x1 + 0.8}]
set follower_vdd_x [expr {$follower_x2 - 1.2}]
set xd_contact_x [expr {$replica_x1 - 0.6}]

# Place the fold cascode replica beside the sinks on the VBC track
set fold_x1 [expr {$vbc_x + 0.5}]
set fold_x2 [expr {$fold_x1 + $fold_width}]
set ra_down_x [expr {$fold_x1 + 0.6}]
set fold_fr_x [expr {$fold_x2 - 0.5}]

# Place the bias device's drain strip under the VBP track and the fold-cascode bias under the VBC track
set bias_x2 [expr {$vbp_x + $strip_height / 2.0}]
set bias_x1 [expr {$bias_x2 - $bias_length - 2 * $strip_height}]
set vgn_x [expr {($bias_x1 + $bias_x2) / 2.0}]
set fold_bias_x1 [expr {$vbc_x - $fold_bias_width / 2.0}]
set fold_bias_x2 [expr {$fold_bias_x1 + $fold_bias_width}]

# Find the strips beside a gate
proc above {span} { return [expr {[lindex $span 1] + $::strip_height / 2.0}] }
proc below {span} { return [expr {[lindex $span 0] - $::strip_height / 2.0}] }

# Draw a row of eight one-finger units, their six inner gates joined and contacted at both ends
proc unit_row {diffusion contact columns y length} {
    for {set column 0} {$column <= 7} {incr column} {
        set spans [stack $diffusion $contact [${columns}_left $column] [${columns}_right $column] $y [list $length]]
    }
    set gate [lindex $spans 0]
    set gate_middle [middle $gate]
    set left [expr {[${columns}_left 1] - $::contact_reach}]
    set right [expr {[${columns}_right 6] + $::contact_reach}]
    rect poly [expr {$left - 0.25}] [lindex $gate 0] [expr {$right + 0.25}] [lindex $gate 1]
    foreach x [list $left $right] {
        gate_contact $x $gate_middle 0.5 0.2 0.6
    }
    rect metal1 [expr {$left - 0.2}] [expr {$gate_middle - 0.6}] [expr {$right + 0.2}] [expr {$gate_middle + 0.6}]
    return $gate
}

# Run a horizontal line of first metal
proc line {y x1 x2} {
    rect metal1 $x1 [expr {$y - $::line_width / 2.0}] $x2 [expr {$y + $::line_width / 2.0}]
}

# Spread a number of points evenly between two others
proc spread {left right count} {
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend points [expr {$left + $index * ($right - $left) / ($count + 1.0)}]
    }
    return $points
}

# Draw the p-tap ring on VSS
puts "fanout_bias: substrate ring and straps"
ring $ring_inset $ring_inset $ring_x2 $ring_y2 $ring_width

# Lay the VSS strap along the bottom edge and the VDD strap along the top edge
set ring_middle [expr {$ring_inset + $ring_width / 2.0}]
set vdd_strap_y1 [expr {$ring_y2 - $strap_height}]
rect metal3 0 $ring_inset $width [expr {$ring_inset + $strap_height}]
rect metal3 0 $vdd_strap_y1 $width $ring_y2
# Stack the ring up to the VSS strap between the bottom pins
foreach x [concat [spread $rg_x $vgn_x 2] [spread $vgn_x $follower_vxt_x 2] [spread $follower_vxt_x [expr {$ring_x2 - $ring_width}] 1]] {
    via_stack $x $ring_middle
}

# Draw the VDD well along the top, its tap under the top ring and its first-metal bar over the tap
# The bar reaches down over the copies' source strips and is stacked up to the VDD strap.
puts "fanout_bias: shunt and VBP copies"
rect nwell $vdd_well_x1 $vdd_well_bottom $vdd_well_x2 $vdd_well_top
tap n [expr {$vdd_well_x1 + 0.3}] $vdd_tap_bottom [expr {$vdd_well_x2 - 0.3}] $vdd_tap_top
set vdd_bar_y1 [expr {$copy_source_y - 0.055}]
set vdd_bar_x1 [expr {$vdd_well_x1 + 0.35}]
set vdd_bar_x2 [expr {$vdd_well_x2 - 0.35}]
rect metal1 $vdd_bar_x1 $vdd_bar_y1 $vdd_bar_x2 [expr {$vdd_well_top + 0.1}]

# Stack the bar up to the VDD strap between the top pins
set stack_y [expr {$vdd_strap_y1 + 0.25}]
foreach x [concat [spread $vdd_bar_x1 $vbn_x 3] [spread $vs_x $vbc_x 1] [spread $vbc_x $vdd_bar_x2 2]] {
    via_stack $x $stack_y
}

# Draw the rail shunt MSH, low-threshold, its gate contacted on the left for RG
set shunt_spans [stack pdiff pdiffc $shunt_x1 $shunt_x2 $copy_drain_y [list $shunt_length]]
set shunt_gate [lindex $shunt_spans 0]
rect pfetlvt $shunt_x1 [lindex $shunt_gate 0] $shunt_x2 [lindex $shunt_gate 1]
side_contact $shunt_x1 -1 $shunt_gate
rect metal1 $shunt_x1 [above $shunt_gate] $shunt_x2 $vdd_bar_y1
set shunt_vs_x [expr {($shunt_x1 + $shunt_x2) / 2.0}]

# Draw the VBP copies, one finger each with the drain strip below, dummies at the ends
# The copies set every bias current of the cell from one gate, so they share one diffusion
# height, one gate poly and one source bar, and each has a neighbour on both sides.
set copy_gate [unit_row pdiff pdiffc copy $copy_drain_y $copy_length]
set copy_middle [middle $copy_gate]

# Tie the copy dummies to VDD, gates contacted on their outer side
foreach column {0 7} side {-1 1} {
    set edge [expr {$side < 0 ? [copy_left $column] : [copy_right $column]}]
    set x [side_contact $edge $side $copy_gate]
    set x1 [expr {min($x - 0.2, [copy_left $column])}]
    set x2 [expr {max($x + 0.2, [copy_right $column])}]
    rect metal1 $x1 [expr {$copy_drain_y - 0.055}] $x2 $vdd_bar_y1
}

# Draw the replica of the booster input, MIR1 and MIR2, in its own well on VS
# Each finger is W=2 L=2 with its gate running in y and a gate on both sides, drawn as the booster
# draws MI, so the replica's VGS tracks the boosters'. The dummies are low-threshold as well, since
# a standard-threshold gate must keep 0.415 um from the LVTN implant along the diffusion (lvtn.3b).
puts "fanout_bias: follower replica"
rect pdiff $input_left $input_bottom $input_right $input_top
for {set index 0} {$index <= 6} {incr index} {
    set x [input_strip $index]
    rect locali [expr {$x + 0.06}] [expr {$input_bottom - 0.02}] [expr {$x + 0.23}] [expr {$input_top + 0.02}]
    rect metal1 [expr {$x - 0.055}] $input_bottom [expr {$x + 0.345}] $input_top
    rect pdiffc [expr {$x + 0.06}] [expr {$input_bottom + 0.06}] [expr {$x + 0.23}] [expr {$input_top - 0.06}]
    rect viali [expr {$x + 0.06}] [expr {$input_bottom + 0.06}] [expr {$x + 0.23}] [expr {$input_top - 0.06}]
}
for {set index 0} {$index < 6} {incr index} {
    set x [expr {[input_strip $index] + $strip_height}]
    rect poly $x [expr {$input_contact_y - 0.165}] [expr {$x + $input_length}] [expr {$input_top + 0.13}]
    rect pfetlvt $x $input_bottom [expr {$x + $input_length}] $input_top
}
set input_bar_x1 [expr {[input_strip 1] + $strip_height}]
rect poly $input_bar_x1 [expr {$input_contact_y - 0.165}] [input_strip 5] [expr {$input_contact_y + 0.165}]
set input_contact_x [expr {[input_strip 3] + $strip_height / 2.0}]
gate_contact $input_contact_x $input_contact_y 0.085 0.2 0.2

# Tie the replica's dummies and sources to VS, and the n-well to VS through its own tap
tap n $input_left $vs_tap_bottom $input_right $vs_tap_top
foreach gate {0 5} {
    set x [expr {[input_strip $gate] + $strip_height + $input_length / 2.0}]
    gate_contact $x $input_contact_y 0.085 0.2 0.2
}
foreach {first last} {0 1 5 6} {
    set x1 [expr {[input_strip $first] - 0.055}]
    set x2 [expr {[input_strip $last] + 0.345}]
    rect metal1 $x1 [expr {$input_contact_y - 0.2}] $x2 [expr {$input_contact_y + 0.2}]
    foreach index [list $first $last] {
        set x [input_strip $index]
        rect metal1 [expr {$x - 0.055}] [expr {$input_contact_y - 0.2}] [expr {$x + 0.345}] [expr {$vs_tap_top - 0.05}]
    }
}
set x [input_strip 3]
rect metal1 [expr {$x - 0.055}] $input_bottom [expr {$x + 0.345}] [expr {$vs_tap_top - 0.05}]
rect nwell [expr {$input_left - $well_overlap}] $vs_well_bottom [expr {$input_right + $well_overlap}] $vs_well_top

# Take the replica's gate bar down to the VXT line
rect metal1 [expr {$input_contact_x - 0.2}] [expr {$vxt_line_y - $line_width / 2.0}] [expr {$input_contact_x + 0.2}] $input_contact_y

# Draw the VBN sinks, one finger each with the drain strip on top, dummies at the ends
puts "fanout_bias: VBN sinks"
set sink_gate [unit_row ndiff ndiffc sink $sink_source_y $sink_length]
set sink_middle [middle $sink_gate]

# Join the sink sources over a p-tap stripe, and tie the dummies to it
# The ring alone leaves the sinks' drain strips more than 15 um from a tap (LU.2).
set sink_bar_y1 [expr {$row_tap_bottom + 0.05}]
tap p [sink_left 0] $row_tap_bottom [sink_right 7] $row_tap_top
rect metal1 [sink_left 0] $sink_bar_y1 [sink_right 7] [expr {$sink_source_y + 0.345}]
foreach column {0 7} side {-1 1} {
    set edge [expr {$side < 0 ? [sink_left $column] : [sink_right $column]}]
    set x [side_contact $edge $side $sink_gate]
    set x1 [expr {min($x - 0.2, [sink_left $column])}]
    set x2 [expr {max($x + 0.2, [sink_right $column])}]
    rect metal1 $x1 $sink_bar_y1 $x2 [expr {$sink_drain_y + 0.345}]
}

# Take the stripe down to the ring on a first-metal leg
rect metal1 [sink_left 0] [expr {$ring_inner - 0.05}] [expr {[sink_left 0] + 1.0}] [expr {$sink_bar_y1 + 0.1}]

# Join the replica sinks' drains straight up into the FR line
foreach {column name net} $sinks {
    if {$net eq "FR"} {
        rect metal1 [sink_left $column] [expr {$sink_drain_y - 0.055}] [sink_right $column] [expr {$fr_line_y + $line_width / 2.0}]
    }
}

# Draw the fold cascode replica MFR1 and MFR2 as two fingers round a shared RA strip
puts "fanout_bias: fold cascode replica, bias device and diodes"
set fold_y [expr {$sink_drain_y - 2 * $fold_length - 2 * $strip_height}]
set fold_spans [stack ndiff ndiffc $fold_x1 $fold_x2 $fold_y [list $fold_length $fold_length]]
foreach span $fold_spans {
    set contact_x [side_contact $fold_x1 -1 $span 0.5]
}
rect metal1 [expr {$contact_x - 0.2}] [middle [lindex $fold_spans 0]] [expr {$contact_x + 0.2}] [middle [lindex $fold_spans 1]]
rect metal1 $fold_x1 [expr {$sink_drain_y - 0.055}] $fold_x2 [expr {$fr_line_y + $line_width / 2.0}]
set fold_ra_y [above [lindex $fold_spans 0]]
set fold_bottom_y [below [lindex $fold_spans 0]]
track $fold_fr_x [expr {$fold_bottom_y - 0.2}] [expr {$sink_drain_y + $strip_height / 2.0 + 0.2}]
via via1 $fold_fr_x $fold_bottom_y
via via1 $fold_fr_x [expr {$sink_drain_y + $strip_height / 2.0}]

# Draw the bias mirror device MB with its gate running in y, contacted below for VGN
# Turned this way it fits under CE between the bottom ring's clearance and the sinks' tap stripe.
set bias_top [expr {$bottom_y + $bias_width}]
set bias_contact_y [expr {$bottom_y - 0.45}]
rect ndiff $bias_x1 $bottom_y $bias_x2 $bias_top
foreach x [list $bias_x1 [expr {$bias_x2 - $strip_height}]] {
    rect locali [expr {$x + 0.06}] [expr {$bottom_y - 0.02}] [expr {$x + 0.23}] [expr {$bias_top + 0.02}]
    rect metal1 [expr {$x - 0.055}] $bottom_y [expr {$x + 0.345}] $bias_top
    rect ndiffc [expr {$x + 0.06}] [expr {$bottom_y + 0.06}] [expr {$x + 0.23}] [expr {$bias_top - 0.06}]
    rect viali [expr {$x + 0.06}] [expr {$bottom_y + 0.06}] [expr {$x + 0.23}] [expr {$bias_top - 0.06}]
}
rect poly [expr {$bias_x1 + $strip_height}] [expr {$bias_contact_y - 0.165}] [expr {$bias_x2 - $strip_height}] [expr {$bias_top + 0.13}]
gate_contact $vgn_x $bias_contact_y 0.085 0.2 0.2
rect metal1 [expr {$bias_x1 - 0.055}] [expr {$ring_inner - 0.05}] [expr {$bias_x1 + 0.345}] $bottom_y

# Draw the fold-cascode bias diode MCD under the VBC track
set fold_bias_spans [stack ndiff ndiffc $fold_bias_x1 $fold_bias_x2 $bottom_y [list $fold_bias_length]]
set fold_bias_gate [lindex $fold_bias_spans 0]
set contact_x [side_contact $fold_bias_x1 -1 $fold_bias_gate 0.5]
set fold_bias_top [above $fold_bias_gate]
rect metal1 [expr {$contact_x - 0.2}] [middle $fold_bias_gate] [expr {$contact_x + 0.2}] [expr {$fold_bias_top + 0.2}]
rect metal1 [expr {$contact_x - 0.2}] [expr {$fold_bias_top - 0.2}] $fold_bias_x2 [expr {$fold_bias_top + 0.2}]
rect metal1 $fold_bias_x1 [expr {$ring_inner - 0.05}] $fold_bias_x2 [expr {$bottom_y + 0.345}]

# Draw the X target follower MXF with the mirror replica MXD beside it, under one gate poly
# MXD's drain and gate join the XD line on first metal.
# VXT is MXD's VGS less MXF's, so the two lie side by side at the same length and diffusion height
# to keep a threshold gradient out of the X target. MXF's source strip is on top, by the VXT line.
puts "fanout_bias: X target follower"
set follower_spans [stack ndiff ndiffc $follower_x1 $follower_x2 $bottom_y [list $follower_length]]
stack ndiff ndiffc $replica_x1 $replica_x2 $bottom_y [list $follower_length]
set follower_gate [lindex $follower_spans 0]
set follower_top [above $follower_gate]
rect poly [expr {$replica_x1 - 0.13}] [lindex $follower_gate 0] [expr {$follower_x2 + 0.13}] [lindex $follower_gate 1]
set xd_contact_y [expr {[lindex $follower_gate 1] - 0.5}]
rect poly [expr {$xd_contact_x - 0.25}] [expr {$xd_contact_y - 0.4}] $replica_x1 [lindex $follower_gate 1]
gate_contact $xd_contact_x $xd_contact_y 0.085 0.2 0.3
rect metal1 [expr {$xd_contact_x - 0.2}] $xd_contact_y [expr {$replica_x1 + 0.2}] [expr {$xd_line_y + $line_width / 2.0}]
rect metal1 $replica_x1 [expr {$ring_inner - 0.05}] $replica_x2 [expr {$bottom_y + 0.345}]

# Lay the first-metal lines between the rows
# RA and XD run under the VDD well, VS on the replica's well tap and out to the shunt, FR over the
# sinks' drains and VXT under the replica's gate bar.
puts "fanout_bias: lines and tracks"
line $ra_line_y [expr {$ring_inner + 0.1}] [expr {[copy_centre 6] + 0.2}]
line $xd_line_y [expr {$xd_x - 0.2}] [expr {$xd_contact_x + 0.2}]
rect metal1 [expr {$shunt_vs_x - 0.2}] [expr {$vs_tap_bottom + 0.05}] [expr {$input_left + 0.3}] [expr {$vs_tap_top - 0.05}]
line $fr_line_y [sink_left 1] $fold_x2
line $vxt_line_y [expr {$vxt_x - 0.2}] [expr {$follower_vxt_x + 0.2}]

# Take the copies' drains to their tracks
# VBN, VBP and VBC run from the top edge down through every row, XD and RA stop at their lines.
set copy_drain_middle [expr {$copy_drain_y + $strip_height / 2.0}]
set vs_tap_middle [expr {($vs_tap_bottom + $vs_tap_top) / 2.0}]
foreach {column name net} $copies {
    via via1 [copy_centre $column] $copy_drain_middle
}
foreach column {1 6} {
    track [copy_centre $column] [expr {$ra_line_y - 0.2}] [expr {$copy_drain_middle + 0.2}]
    via via1 [copy_centre $column] $ra_line_y
}
track $xd_x [expr {$xd_line_y - 0.2}] [expr {$copy_drain_middle + 0.2}]
via via1 $xd_x $xd_line_y
track $vbn_x [expr {$sink_middle - 0.2}] $height
via via1 $vbn_x $sink_middle
via via1 $vbn_x [expr {$sink_drain_y + $strip_height / 2.0}]
track $vbp_x [expr {$bias_top - 0.5}] $height
via via1 $vbp_x $copy_middle
via via1 $vbp_x [expr {$bias_top - 0.3}]
track $vbc_x [expr {$fold_bias_top - 0.2}] $height
via via1 $vbc_x [middle [lindex $fold_spans 1]]
via via1 $vbc_x $fold_bias_top

# Take the shunt's drain down to the VS line and its gate down to the RG pin
set shunt_drain [below $shunt_gate]
track $shunt_vs_x [expr {$vs_tap_middle - 0.2}] [expr {$shunt_drain + 0.2}]
via via1 $shunt_vs_x $shunt_drain
via via1 $shunt_vs_x $vs_tap_middle
track $rg_x 0 [expr {[middle $shunt_gate] + 0.2}]
via via1 $rg_x [middle $shunt_gate]

# Take the replica's drains down to the FR line and VXT from its sink up to the VXT line
foreach index {2 4} {
    set x [expr {[input_strip $index] + $strip_height / 2.0}]
    track $x [expr {$fr_line_y - 0.2}] [expr {$input_bottom + 0.7}]
    via via1 $x $fr_line_y
    via via1 $x [expr {$input_bottom + 0.5}]
}
track $vxt_x [expr {$sink_drain_y + $strip_height / 2.0 - 0.2}] [expr {$vxt_line_y + 0.2}]
via via1 $vxt_x [expr {$sink_drain_y + $strip_height / 2.0}]
via via1 $vxt_x $vxt_line_y

# Take VXT to the follower's source and down to the bottom edge, VDD up from its drain
track $follower_vxt_x 0 [expr {$follower_top + 0.2}]
via via1 $follower_vxt_x $vxt_line_y
via via1 $follower_vxt_x $follower_top
set follower_bottom [below $follower_gate]
track $follower_vdd_x [expr {$follower_bottom - 0.2}] [expr {$stack_y + 0.25}]
via via1 $follower_vdd_x $follower_bottom
via via2 $follower_vdd_x $stack_y

# Take RA down to the fold cascode's middle strip
track $ra_down_x [expr {$fold_ra_y - 0.2}] [expr {$ra_line_y + 0.2}]
via via1 $ra_down_x $fold_ra_y
via via1 $ra_down_x $ra_line_y

# Take VGN from the bias device's gate down to the bottom edge
track $vgn_x 0 [expr {$bias_contact_y + 0.2}]
via via1 $vgn_x $bias_contact_y

# Draw the capacitors over the devices, top plates on metal4
puts "fanout_bias: capacitors"
proc capacitor {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - $::plate_margin}] [expr {$y1 - $::plate_margin}] [expr {$x2 + $::plate_margin}] [expr {$y2 + $::plate_margin}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
capacitor $ce_x1 $cap_y1 $ce_x2 $ce_y2
capacitor $cv_x1 $cap_y1 $cv_x2 $cv_y2

# Join CV's bottom plate down into the VSS strap
rect metal3 [expr {$cv_x1 - $plate_margin}] $ring_inset [expr {$cv_x2 + $plate_margin}] $cap_y1

# Join CE's bottom plate to CV's top plate through a tab above CV, and take VS down from it
set tab_y1 [expr {$cv_y2 + $cap_clearance}]
set tab_y2 [expr {$ce_y2 + $plate_margin}]
set tab_middle [expr {($tab_y1 + $tab_y2) / 2.0}]
set tab_via3_x [expr {$ce_x2 + 0.7}]
rect metal3 $ce_x2 $tab_y1 [expr {$vs_x + 0.25}] $tab_y2
rect via3 [expr {$tab_via3_x - 0.16}] [expr {$tab_middle - 0.16}] [expr {$tab_via3_x + 0.16}] [expr {$tab_middle + 0.16}]
rect metal4 [expr {$tab_via3_x - 0.2}] [expr {$cv_y2 - 0.5}] [expr {$cv_x1 + 0.7}] $tab_y2
via via2 $vs_x $tab_middle
track $vs_x [expr {$vs_tap_middle - 0.2}] $height
via via1 $vs_x $vs_tap_middle

# Take CE's top plate out to the RA landing at the left edge, and down to the RA pin
set landing_via2_y $ra_line_y
set landing_via3_y [expr {$ra_line_y + 0.5}]
set island_x [expr {($island_x1 + $island_x2) / 2.0}]
set link_x [expr {$ring_inner + 0.3}]
rect metal3 $island_x1 [expr {$landing_via2_y - 0.3}] $island_x2 [expr {$landing_via3_y + 0.3}]
rect via3 [expr {$island_x - 0.16}] [expr {$landing_via3_y - 0.16}] [expr {$island_x + 0.16}] [expr {$landing_via3_y + 0.16}]
rect metal4 $island_x1 [expr {$landing_via3_y - 0.3}] [expr {$ce_x1 + 0.5}] [expr {$landing_via3_y + 0.3}]
via via2 $island_x $landing_via2_y
rect metal2 [expr {$island_x - 0.25}] [expr {$landing_via2_y - 0.15}] [expr {$link_x + 0.2}] [expr {$landing_via2_y + 0.15}]
via via1 $link_x $landing_via2_y
track $island_x 0 [expr {$landing_via2_y + 0.15}]

# Make the ports, in the schematic's order, with their class and use
puts "fanout_bias: ports"
set order {VDD VSS VGN VBP VBN VBC VXT VS RA RG}
proc port_index {name} { return [expr {[lsearch $::order $name] + 1}] }
pin VDD metal3 0 $vdd_strap_y1 $width $ring_y2 [port_index VDD] bidirectional power
pin VSS metal3 0 $ring_inset $width [expr {$ring_inset + $strap_height}] [port_index VSS] bidirectional ground
foreach {name x} [list VBP $vbp_x VBN $vbn_x VBC $vbc_x VS $vs_x] {
    pin $name metal2 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height [port_index $name] output analog
}
foreach {name x class} [list VGN $vgn_x input VXT $follower_vxt_x output RA $island_x output RG $rg_x input] {
    pin $name metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3 [port_index $name] $class analog
}

# Label the internal nets XD and FR for the testbench probes
foreach {name x y} [list XD [expr {$xd_x + 1.0}] $xd_line_y FR [expr {[sink_centre 1] + 1.5}] $fr_line_y] {
    box values [format %.3fum $x] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.3}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c metal1
}

# Fix the boundary, in microns
units microns
property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]

# Write the GDS
puts [format "fanout_bias: %.2f um by %.2f um, writing build/layout/fanout_bias.gds" $width $height]
gds write build/layout/fanout_bias.gds
quit -noprompt
