# Fan-out booster

puts "fanout_boost: drawing"
file mkdir build/layout
load fanout_boost -silent

source layout/paint.tcl

# Set the sizes
# Every coordinate below follows from these, so a new size is drawn by changing them alone.
set width 12.5
set strip_height 0.29
set input_width 2
set input_length 2
set load_width 4
set load_length 2
set sink_width 2
set sink_length 4
set fold_width 2
set fold_length 1
set clamp_width 1
set clamp_length 0.5
set gate_clamp_width 2
set gate_clamp_length 1
set cap_size 9
set ring_inset 0.2
set ring_width 0.5
set tap_width 0.5
set contact_reach 0.45
set device_gap 0.6
set island_gap 0.3
set track_pitch 0.6
set line_width 0.4
set line_pitch 0.8
set strap_width 0.8
set well_overlap 0.18

# Keep every other net's metal3 this far from the capacitor (capm.11 asks 1.34 um)
set cap_clearance 1.4

# Place X and B under the array's X and cascode gate pins, at the column centre and 3.25 um left of it
set x_track [expr {$width / 2.0}]
set b_track [expr {$x_track - 3.25}]
set vgc_track [expr {$x_track + $track_pitch}]
set f_track [expr {$x_track + 2 * $track_pitch}]

# Derive the horizontal plan
set ring_left [expr {$ring_inset + $ring_width}]
set ring_right [expr {$width - $ring_left}]
set input_span [expr {4 * $input_length + 5 * $strip_height}]
set input_left [expr {$x_track - $input_span / 2.0}]
set input_right [expr {$input_left + $input_span}]
set load_well_left [expr {$ring_left + 0.15}]
set load_tap_left [expr {$load_well_left + $well_overlap}]
set load_tap_right [expr {$load_tap_left + $tap_width}]
set load_left [expr {$load_tap_right + 0.32 + $contact_reach}]
set load_right [expr {$load_left + $load_width}]
set sink_right [expr {$ring_right - 0.8}]
set sink_left [expr {$sink_right - $sink_width}]
set fold_left [expr {$b_track - $fold_width / 2.0}]
set fold_right [expr {$fold_left + $fold_width}]
set clamp_left [expr {$x_track - $clamp_width / 2.0}]
set clamp_right [expr {$clamp_left + $clamp_width}]
set gate_clamp_left [expr {$x_track - $gate_clamp_width / 2.0}]
set gate_clamp_right [expr {$gate_clamp_left + $gate_clamp_width}]

# Derive the vertical plan
set ring_bottom [expr {$ring_inset + $ring_width}]
set input_contact_y [expr {$ring_bottom + 0.35}]
set input_bottom [expr {$input_contact_y + 0.4}]
set input_top [expr {$input_bottom + $input_width}]
set input_tap_bottom [expr {$input_top + 0.3}]
set input_tap_top [expr {$input_tap_bottom + $tap_width}]
set input_well_top [expr {$input_tap_top + $well_overlap}]
set sink_bottom [expr {$input_well_top + 0.42}]
set sink_top [expr {$sink_bottom + 4 * $sink_length + 5 * $strip_height}]
set clamp_bottom $sink_bottom
set gate_clamp_bottom [expr {$clamp_bottom + $clamp_length + 2 * $strip_height + $device_gap}]
set fold_bottom [expr {$gate_clamp_bottom + $gate_clamp_length + 2 * $strip_height + $device_gap}]
set load_top $sink_top
set load_bottom [expr {$load_top - 3 * ($load_length + 2 * $strip_height) - 2 * $island_gap}]
set ring_top [expr {$sink_top + 0.35}]
set height [expr {$ring_top + $ring_width + $ring_inset}]

# Place the lower lines over the input device, VS on its n-well tap
set lines [dict create]
set y [expr {($input_tap_bottom + $input_tap_top) / 2.0}]
foreach net {VS VGC XK VBC} {
    dict set lines $net $y
    set y [expr {$y - $line_pitch}]
}

# Place the capacitor above them, past the landing that takes B up to its top plate
set landing_bottom [expr {[dict get $lines VS] + $line_width / 2.0 + 0.3}]
set landing_top [expr {$landing_bottom + 1.0}]
set cap_bottom [expr {$landing_top + $cap_clearance}]
set cap_top [expr {$cap_bottom + $cap_size}]
set cap_left [expr {$x_track - $cap_size / 2.0}]
set cap_right [expr {$cap_left + $cap_size}]
set strap_bottom [expr {$cap_bottom - 0.2}]
set strap_top [expr {$cap_top + 0.2}]

# Place the upper lines above the capacitor, the VDD strap last
set y [expr {$cap_top + $cap_clearance + $line_width / 2.0}]
foreach net {VBN VBP} {
    dict set lines $net $y
    set y [expr {$y + $line_pitch}]
}
dict set lines VDD [expr {$y - $line_width / 2.0 + $strap_width / 2.0}]
proc line_y {net} { return [dict get $::lines $net] }
proc line_half {net} { return [expr {($net eq "VDD" ? $::strap_width : $::line_width) / 2.0}] }

# Find the middle of the strip above a gate
proc strip_middle {span} { return [expr {[lindex $span 1] + $::strip_height / 2.0}] }

# Draw the p-tap ring on VSS
puts "fanout_boost: substrate ring"
set ring_x1 $ring_inset
set ring_x2 [expr {$width - $ring_inset}]
set ring_y1 $ring_inset
set ring_y2 [expr {$height - $ring_inset}]
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# Draw the input device MI as two fingers with a dummy at each end, gates running in y
# Each finger is W=2 L=2 in the shape of the bias generator's replica MIR1 and MIR2, and each has
# a gate on both sides, so the booster's offset is only the random mismatch that the schematic
# samples. The dummies are low-threshold too, because a standard gate must stay 0.415 um from the
# LVTN implant along the diffusion (lvtn.3b).
puts "fanout_boost: input device"
rect pdiff $input_left $input_bottom $input_right $input_top
set input_strips {}
for {set index 0} {$index <= 4} {incr index} {
    set x [expr {$input_left + $index * ($input_length + $strip_height)}]
    lappend input_strips $x
    rect locali [expr {$x + 0.06}] [expr {$input_bottom - 0.02}] [expr {$x + 0.23}] [expr {$input_top + 0.02}]
    rect metal1 [expr {$x - 0.055}] $input_bottom [expr {$x + 0.345}] $input_top
    rect pdiffc [expr {$x + 0.06}] [expr {$input_bottom + 0.06}] [expr {$x + 0.23}] [expr {$input_top - 0.06}]
    rect viali [expr {$x + 0.06}] [expr {$input_bottom + 0.06}] [expr {$x + 0.23}] [expr {$input_top - 0.06}]
}
set input_gates {}
for {set index 0} {$index < 4} {incr index} {
    set x [expr {[lindex $input_strips $index] + $strip_height}]
    lappend input_gates $x
    rect poly $x [expr {$input_contact_y - 0.165}] [expr {$x + $input_length}] [expr {$input_top + 0.13}]
    rect pfetlvt $x $input_bottom [expr {$x + $input_length}] $input_top
}
rect poly [lindex $input_gates 1] [expr {$input_contact_y - 0.165}] [expr {[lindex $input_gates 2] + $input_length}] [expr {$input_contact_y + 0.165}]
gate_contact $x_track $input_contact_y 0.085 0.2 0.2

# Tie the input dummies and sources to VS, and the n-well to VS through its own tap
tap n $input_left $input_tap_bottom $input_right $input_tap_top
foreach gate {0 3} {
    set x [expr {[lindex $input_gates $gate] + $input_length / 2.0}]
    gate_contact $x $input_contact_y 0.085 0.2 0.2
}
foreach {first last} {0 1 3 4} {
    set x1 [expr {[lindex $input_strips $first] - 0.055}]
    set x2 [expr {[lindex $input_strips $last] + 0.345}]
    rect metal1 $x1 [expr {$input_contact_y - 0.2}] $x2 [expr {$input_contact_y + 0.2}]
    foreach index [list $first $last] {
        set x [lindex $input_strips $index]
        rect metal1 [expr {$x - 0.055}] [expr {$input_contact_y - 0.2}] [expr {$x + 0.345}] [expr {$input_tap_top - 0.05}]
    }
}
rect nwell [expr {$input_left - $well_overlap}] [expr {$input_bottom - $well_overlap}] [expr {$input_right + $well_overlap}] $input_well_top
via_stack [expr {$input_right - 1.0}] [line_y VS]

# Take the input drain F aside to its own track
set f_strip [lindex $input_strips 2]
rect metal1 [expr {$f_strip - 0.055}] [expr {$input_top - 0.4}] [expr {$f_track + 0.2}] $input_top
via via1 $f_track [expr {$input_top - 0.2}]

# Draw the fold sink MS1 and MS2 on one diffusion, a dummy at each end
# The halves share the middle drain and each has a dummy beyond its source, so both see the same
# poly and diffusion around them and the sink's offset stays what the schematic samples.
puts "fanout_boost: fold sink and load"
set sink_spans [stack ndiff ndiffc $sink_left $sink_right $sink_bottom [lrepeat 4 $sink_length]]
foreach span [lrange $sink_spans 1 2] {
    set vbn_x [side_contact $sink_left -1 $span]
}
foreach span [list [lindex $sink_spans 0] [lindex $sink_spans 3]] {
    side_contact $sink_right 1 $span
}

# Tie the sink dummies and sources to the ring through a first-metal plate
set plate_left [expr {$sink_right + 0.25}]
rect metal1 $plate_left [expr {$sink_bottom - 0.055}] [expr {$ring_right + 0.1}] [expr {$sink_top + 0.055}]
foreach index {0 1 3 4} {
    set y [expr {$sink_bottom + $index * ($sink_length + $strip_height)}]
    rect metal1 $sink_right [expr {$y - 0.055}] $plate_left [expr {$y + 0.345}]
}

# Join the sink gates and take VBN up to its line
set vbn_bottom [expr {[middle [lindex $sink_spans 1]] - 0.6}]
rect metal1 [expr {$vbn_x - 0.2}] $vbn_bottom [expr {$vbn_x + 0.2}] [expr {[line_y VBN] + 0.25}]
via_stack $vbn_x [line_y VBN]

# Draw the load ML as one finger between two dummies, each dummy on its own diffusion
# ML keeps the schematic's single W=4 finger, because two W=2 fingers fall in another model bin and
# cost the booster 5 dB of gain at ss_cold. Separate diffusions keep the dummies off the drain B,
# and they stand at the same distance on both sides of the gate.
set load_spans {}
set y $load_bottom
foreach part {dummy load dummy} {
    lappend load_spans [lindex [stack pdiff pdiffc $load_left $load_right $y [list $load_length]] 0]
    set y [expr {$y + $load_length + 2 * $strip_height + $island_gap}]
}
lassign $load_spans lower_dummy load_gate upper_dummy
set vbp_x [side_contact $load_right 1 $load_gate]
foreach span [list $lower_dummy $upper_dummy] {
    side_contact $load_left -1 $span
}
tap n $load_tap_left $load_bottom $load_tap_right $load_top
rect nwell $load_well_left [expr {$load_bottom - $well_overlap}] [expr {$load_right + $well_overlap}] [expr {$load_top + $well_overlap}]

# Tie the load dummies and source to the tap through a first-metal plate
set plate_right [expr {$load_left - 0.25}]
rect metal1 [expr {$load_tap_left + 0.05}] [expr {$load_bottom - 0.055}] $plate_right [expr {$load_top + 0.055}]
set vdd_strips [list [expr {[lindex $load_gate 0] - $strip_height}]]
foreach span [list $lower_dummy $upper_dummy] {
    lappend vdd_strips [expr {[lindex $span 0] - $strip_height}] [lindex $span 1]
}
foreach y $vdd_strips {
    rect metal1 $plate_right [expr {$y - 0.055}] $load_left [expr {$y + 0.345}]
}
via_stack [expr {($load_tap_left + $load_tap_right) / 2.0}] [line_y VDD]

# Take VBP up to its line
set vbp_y [middle $load_gate]
rect metal1 [expr {$vbp_x - 0.2}] [expr {min($vbp_y, [line_y VBP]) - 0.25}] [expr {$vbp_x + 0.2}] [expr {max($vbp_y, [line_y VBP]) + 0.25}]
via_stack $vbp_x [line_y VBP]

# Draw the drain clamp MK, its source on the sink's bottom VSS strip
puts "fanout_boost: clamps and fold cascode"
set clamp_spans [stack ndiff ndiffc $clamp_left $clamp_right $clamp_bottom [list $clamp_length]]
rect metal1 $clamp_right [expr {$clamp_bottom - 0.055}] $sink_left [expr {$clamp_bottom + 0.345}]
set xk_x [side_contact $clamp_left -1 [lindex $clamp_spans 0]]
set xk_y [middle [lindex $clamp_spans 0]]
via via1 $xk_x $xk_y
track $xk_x [expr {[line_y XK] - 0.2}] [expr {$xk_y + 0.2}]
via via2 $xk_x [line_y XK]

# Draw the gate clamp MC, its gate joined to its drain X
set gate_clamp_spans [stack ndiff ndiffc $gate_clamp_left $gate_clamp_right $gate_clamp_bottom [list $gate_clamp_length]]
set gate_clamp_gate [lindex $gate_clamp_spans 0]
rect nfetlvt $gate_clamp_left [lindex $gate_clamp_gate 0] $gate_clamp_right [lindex $gate_clamp_gate 1]
set mc_x [side_contact $gate_clamp_left -1 $gate_clamp_gate]
rect metal1 [expr {$mc_x - 0.2}] [expr {$gate_clamp_bottom - 0.055}] $gate_clamp_left [expr {$gate_clamp_bottom + 0.345}]
rect metal1 [expr {$mc_x - 0.2}] [expr {$gate_clamp_bottom - 0.055}] [expr {$mc_x + 0.2}] [expr {[middle $gate_clamp_gate] + 0.2}]
set vgc_y [expr {[lindex $gate_clamp_gate 1] + $strip_height / 2.0}]
via via1 $vgc_track $vgc_y
track $vgc_track [expr {[line_y VGC] - 0.2}] [expr {$vgc_y + 0.2}]
via via2 $vgc_track [line_y VGC]

# Draw the fold cascode MF under the B track, its source joined to the F track
set fold_spans [stack ndiff ndiffc $fold_left $fold_right $fold_bottom [list $fold_length]]
set fold_gate [lindex $fold_spans 0]
rect metal1 $fold_right [expr {$fold_bottom - 0.055}] [expr {$f_track + 0.2}] [expr {$fold_bottom + 0.345}]
via via1 $f_track [expr {$fold_bottom + $strip_height / 2.0}]
set vbc_x [side_contact $fold_left -1 $fold_gate]
via via1 $vbc_x [middle $fold_gate]
track $vbc_x [expr {[line_y VBC] - 0.2}] [expr {[middle $fold_gate] + 0.2}]
via via2 $vbc_x [line_y VBC]

# Run X up from the bottom edge to the input gates and both clamp drains
puts "fanout_boost: tracks and lines"
set x_top [expr {$gate_clamp_bottom + $strip_height / 2.0}]
track $x_track 0 [expr {$x_top + 0.2}]
via via1 $x_track $input_contact_y
via via1 $x_track [strip_middle [lindex $clamp_spans 0]]
via via1 $x_track $x_top

# Run B up from the bottom edge to the fold cascode and load drains
set b_top [strip_middle $load_gate]
track $b_track 0 [expr {$b_top + 0.2}]
via via1 $b_track [strip_middle $fold_gate]
via via1 $b_track $b_top

# Run F from the input drain past the fold cascode to the sink drain
set f_y [strip_middle [lindex $sink_spans 1]]
set f_x [expr {($sink_left + $sink_right) / 2.0}]
track $f_track [expr {$input_top - 0.4}] [expr {$f_y + 0.15}]
rect metal2 [expr {$f_track - 0.15}] [expr {$f_y - 0.15}] [expr {$f_x + 0.2}] [expr {$f_y + 0.15}]
via via1 $f_x $f_y

# Lay the lines across the whole width on third metal
foreach {net y} $lines {
    rect metal3 0 [expr {$y - [line_half $net]}] $width [expr {$y + [line_half $net]}]
}

# Lay the VSS strap across the whole width, stacked down to the ring at both sides
# The strap is also the capacitor's bottom plate, so no other net's metal3 comes near that plate.
set strap_middle [expr {($strap_bottom + $strap_top) / 2.0}]
rect metal3 0 $strap_bottom $width $strap_top
foreach x [list [expr {$ring_x1 + $ring_width / 2.0}] [expr {$ring_x2 - $ring_width / 2.0}]] {
    via_stack $x $strap_middle
}

# Draw the compensation capacitor CC over the devices, its top plate taken down to the B track
# Nothing else depends on this block, so the cell without it still passes DRC.
puts "fanout_boost: compensation capacitor"
rect mimcap $cap_left $cap_bottom $cap_right $cap_top
rect mimcc [expr {$cap_left + 0.2}] [expr {$cap_bottom + 0.2}] [expr {$cap_right - 0.2}] [expr {$cap_top - 0.2}]
rect metal4 [expr {$cap_left + 0.195}] [expr {$cap_bottom + 0.195}] [expr {$cap_right - 0.195}] [expr {$cap_top - 0.195}]
rect metal4 [expr {$b_track - 0.25}] $landing_bottom [expr {$b_track + 0.25}] [expr {$cap_bottom + 0.5}]
rect metal3 [expr {$b_track - 0.3}] $landing_bottom [expr {$b_track + 0.3}] $landing_top
via via2 $b_track [expr {$landing_bottom + 0.2}]
rect via3 [expr {$b_track - 0.16}] [expr {$landing_top - 0.46}] [expr {$b_track + 0.16}] [expr {$landing_top - 0.14}]

# Make the ports, in the schematic's order, with their class and use
puts "fanout_boost: ports"
set order {VDD VSS VS X B VBN VBC VBP XK VGC}
set uses {VDD power VS analog VBN analog VBC analog VBP analog XK signal VGC analog}
foreach {net y} $lines {
    set class [expr {$net in {VDD VS} ? "bidirectional" : "input"}]
    pin $net metal3 0 [expr {$y - [line_half $net]}] $width [expr {$y + [line_half $net]}] [expr {[lsearch $order $net] + 1}] $class [dict get $uses $net]
}
pin VSS metal3 0 $strap_bottom $width $strap_top [expr {[lsearch $order VSS] + 1}] bidirectional ground
pin X metal2 [expr {$x_track - 0.15}] 0 [expr {$x_track + 0.15}] 0.3 [expr {[lsearch $order X] + 1}] input analog
pin B metal2 [expr {$b_track - 0.15}] 0 [expr {$b_track + 0.15}] 0.3 [expr {[lsearch $order B] + 1}] output analog

# Label the internal net F for the testbench probes
# The label is made after the ports, because port make refuses a box that holds two labels and
# the VSS strap's box holds this one.
box values [format %.3fum [expr {$f_track - 0.15}]] [format %.3fum [expr {$f_y - 1.0}]] [format %.3fum [expr {$f_track + 0.15}]] [format %.3fum [expr {$f_y - 0.7}]]
label F c metal2

# Fix the boundary, in microns
units microns
property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]

# Write the GDS
puts [format "fanout_boost: %.2f um by %.2f um, writing build/layout/fanout_boost.gds" $width $height]
gds write build/layout/fanout_boost.gds
quit -noprompt
