# Power-down sequencing cell

puts "fanout_pd: drawing"
file mkdir build/layout
load fanout_pd -silent

source layout/paint.tcl

# Set the sizes
# Every coordinate below follows from these and from the plan of rows and plates.
set pitch 0.6
set wire 0.3
set reach 0.145
set gate_rise 0.4
set node_gap 0.3
set diffusion_gap 0.4
set well_gap 0.6
set well_margin 0.4
set tap_width 0.5
set tap_gap 0.3
set ring_inset 0.2
set ring_width 0.5
set row_left 1.2
set strap_height 1.0
set plate_margin 0.5
set plate_bottom 1.0
set plate_inset 0.195
set cap_size 64
set cap_gap 1.0
set tab_width 0.3
set tab_space 0.3
set plate_space 0.4
set island_size 0.5
set island_clearance 1.4
set track_pitch 0.8

# Plan the plates
# CA covers the five lower rows and the strip above it the top row. CF sits over CX at the
# left end of the strip and CB at its right end, above the islands. The other top plates
# reach their islands on metal4 lines in the gap between CA and the strip. An island is
# third metal of another net, so it keeps 1.34 um from every plate (capm.11).
set column {CX XK 8 8 CF ENM 6 6}
set strip {CW WK 32 16 CZ RZ 16 16 CB ENR 10 10}
set gap_tabs {XK ENM WK RZ}
set islands {CA XK ENM WK RZ ENR}

# Plan the rows, bottom to top
# Each row holds its NMOS on the left and its PMOS on the right, in an n-well of its own.
# A diffusion is {model W terminal {gate L} terminal ...}, where "-" is a node without a
# contact. The channel above a row holds one second-metal line per net, in the order given.
# The room left in the top row keeps its diffusions out from under the gap beside CX. The
# switches keep the schematic's finger widths, so the extraction uses the same model bins: with
# the tie, the VGN clamp and the aid switches split into 4 um fingers, the DC sweeps lost their
# way to the running state at the fast corners.
proc fingers {count outer gate length inner} {
    set items [list $outer]
    for {set index 0} {$index < $count} {incr index} {
        lappend items [list $gate $length] [expr {$index % 2 ? $outer : $inner}]
    }
    return $items
}
set rows [subst {
    outputs {G1 G2 G3 G4 GR VGN TIE AM CA ENB ENV RUN ENS PD ENSE VGC RG VBN VBC VBP} {
        {n 2 G1 {ENB 0.5} VSS {ENB 0.5} G2}
        {n 2 G3 {ENB 0.5} VSS {ENB 0.5} G4}
        {n 10 [fingers 4 VSS ENV 0.5 VGN]}
        {n 8 [fingers 2 TIE RUN 0.5 VGN]}
        {nlvt 4 VGC {RUN 0.5} VGN {ENS 0.5} - {RUN 0.5} CA}
        {n 1 RG {ENB 0.5} VSS {ENB 0.5} VBN}
        {n 1 VBC {ENB 0.5} VSS}
    } {
        {p 8 [fingers 2 TIE PD 0.5 VGN]}
        {p 8 AM {ENSE 0.5} VDD}
        {plvt 8 CA {ENS 0.5} AM}
        {p 1 GR {ENS 0.5} VDD {ENS 0.5} VBP}
    }
    run {ENX RA RUN PD ENR ENS ENB ENSE} {
        {n 0.5 VSS {ENX 0.5} RUN {RA 0.5} VSS}
        {n 0.5 PD {RUN 1} VSS}
        {n 0.42 ENR {RUN 8} VSS}
        {n 0.5 ENS {ENR 1} VSS {ENS 1} ENB}
        {n 0.42 ENSE {ENR 8} VSS}
    } {
        {p 1 VDD {ENX 0.5} - {RA 0.5} RUN}
        {p 1 PD {RUN 1} VDD {RUN 0.15} ENR}
        {p 1 ENS {ENR 1} VDD {ENS 1} ENB}
        {p 2 ENSE {ENR 1} VDD}
    }
    xk {ENS ENV ENK XK} {
        {n 1 ENV {ENS 0.15} VSS}
        {n 0.5 ENK {ENV 1} VSS}
        {n 0.42 XK {ENK 8} - {ENK 8} VSS}
    } {
        {p 0.42 ENV {ENS 4} VDD}
        {p 1 ENK {ENV 1} VDD {ENK 0.15} XK}
    }
    blank {ENS WK RZ} {
        {n 0.42 WK {ENS 8} - {ENS 8} - {ENS 8} - {ENS 8} VSS}
        {n 1 RZ {WK 0.5} - {ENS 0.5} VSS}
    } {
        {p 1 WK {ENS 0.5} VDD}
    }
    filter {ENM ENF ENX ENI US UM TIE ENB} {
        {n 0.42 ENM {ENF 4} VSS}
        {n 0.5 ENX {ENM 1} VSS {ENF 1} ENI}
        {n 1 US {ENI 0.5} VSS}
        {n 0.42 UM {UM 8} US}
        {n 0.42 TIE {ENI 1} - {ENB 1} - {UM 8} VSS}
    } {
        {p 1.26 ENM {ENF 4} VDD}
        {p 1 ENX {ENM 1} VDD {ENF 1} ENI}
        {plvt 0.42 UM {UM 8} VDD}
    }
    hold {EN ENF TIE RQ RQB RZ RZB RA} {
        {n 0.5 ENF {EN 1} VSS}
        {n 3 RQ {TIE 1} VSS}
        {n 0.42 RQ {ENF 1} VSS}
        {n 1 RZ {RQB 0.5} VSS}
        0.8
        {n 0.5 RQB {RQ 1} VSS {RZ 1} RZB}
        {n 0.5 RA {RZB 1} VSS}
    } {
        {p 1 ENF {EN 1} VDD}
        {p 0.42 RQ {ENF 8} VDD}
        {p 1 RQB {RQ 1} VDD {RZ 1} RZB}
        {p 0.42 RZ {RQB 8} VDD}
        {p 1 RA {RZB 1} VDD}
    }
}]

# Name the pins and the vertical tracks
# Lines of a net in several rows meet on a first-metal track right of the rows, VDD first.
set left_pins {G1 G2 G3 G4 GR VGN TIE}
set right_pins {VGC RG VBN VBC VBP XK EN}
set spine {VDD ENB ENV RUN ENS PD ENSE ENX RA TIE ENF}
set order {VDD VSS EN TIE VGN GR G1 G2 G3 G4 VBN VBC VBP RG XK VGC}

# Derive the plan of plates and tracks
set ca_right [expr {$plate_margin + $cap_size}]
set ca_top [expr {$plate_bottom + $cap_size}]
set tabs [llength $gap_tabs]
set strip_gap [expr {2 * $plate_space + ($tabs - 1) * $tab_space + $tabs * $tab_width - 2 * $plate_inset}]
set strip_y [expr {$ca_top + $strip_gap}]
set strip_height 0
foreach {name net w h} [concat $column $strip] {
    set strip_height [expr {max($strip_height, $h)}]
}
proc track_x {net} {
    global ca_right island_clearance island_size track_pitch islands
    return [expr {$ca_right + $island_clearance + $island_size / 2.0 + [lsearch $islands $net] * $track_pitch}]
}
set width [expr {[track_x [lindex $islands end]] + $wire / 2.0 + 0.2 + $ring_inset + $ring_width}]
set height [expr {$strip_y + $strip_height + $plate_margin}]
proc spine_x {net} {
    global ca_right pitch spine
    return [expr {$ca_right - 0.5 - ([llength $spine] - 1 - [lsearch $spine $net]) * $pitch}]
}
set vdd_x [spine_x VDD]
set row_right [expr {$vdd_x - $wire / 2.0 - 0.5}]
set ring_x1 $ring_inset
set ring_x2 [expr {$width - $ring_inset}]
set ring_y1 $ring_inset
set ring_y2 [expr {$height - $ring_inset}]
set vdd_y [expr {$ring_y2 - $ring_width - 0.3 - $strap_height / 2.0}]
puts [format "fanout_pd: %.2f x %.2f um, rows from %.2f to %.2f" $width $height $row_left $row_right]

# Space a wired terminal one pitch from its gate, a supply contact as close as allowed
# A short gate's contact pad is wider than the gate, and keeps its poly spacing from the
# next gate across a supply contact.
proc clearance {net gate_length} {
    if {$net in {VDD VSS}} {
        return [expr {$::reach + max(0, 0.165 - $gate_length / 2.0)}]
    }
    return [expr {max($::reach, $::pitch - $gate_length / 2.0)}]
}

# Place one diffusion's contacts and gates from its left edge
proc place {x0 items} {
    set edge [expr {$x0 + $::reach}]
    set found [list [list contact [lindex $items 0] $edge]]
    set last contact
    set last_net [lindex $items 0]
    set length 0
    foreach item [lrange $items 1 end] {
        if {[llength $item] == 2} {
            lassign $item net gate_length
            if {$last eq "contact"} {
                set left [expr {$edge + [clearance $last_net $gate_length]}]
            } else {
                set left [expr {$edge + max($::node_gap, $::pitch - ($length + $gate_length) / 2.0)}]
            }
            lappend found [list gate $net [expr {$left + $gate_length / 2.0}] $gate_length]
            set edge [expr {$left + $gate_length}]
            set length $gate_length
            set last gate
        } elseif {$item eq "-"} {
            set last node
        } else {
            set edge [expr {$edge + [clearance $item $length]}]
            lappend found [list contact $item $edge]
            set last contact
            set last_net $item
        }
    }
    return [list [expr {$edge + $::reach}] $found]
}

# Draw one diffusion with its gates and contacts: {right edge, wired terminals}
# A supply contact runs down on local interconnect to the row's tap strip. Every other
# terminal is left for a strap up to its line: {net x y}.
proc diffusion {model x0 bottom width items} {
    lassign [place $x0 $items] right found
    set top [expr {$bottom + $width}]
    set kind [string index $model 0]
    rect ${kind}diff $x0 $bottom $right $top
    set ends {}
    foreach entry $found {
        lassign $entry what net x length
        if {$what eq "gate"} {
            set y [expr {$top + $::gate_rise}]
            rect poly [expr {$x - $length / 2.0}] [expr {$bottom - 0.13}] [expr {$x + $length / 2.0}] [expr {$y + 0.165}]
            rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            if {[string match *lvt $model]} {
                rect ${kind}fetlvt [expr {$x - $length / 2.0}] $bottom [expr {$x + $length / 2.0}] $top
            }
            gate_contact $x $y 0.085 0.15 0.15
            lappend ends [list $net $x [expr {$y - 0.15}]]
        } elseif {$net in {VDD VSS}} {
            rect locali [expr {$x - 0.085}] [expr {$bottom - $::tap_gap - $::tap_width / 2.0}] [expr {$x + 0.085}] [expr {$top + 0.02}]
            rect ${kind}diffc [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        } else {
            rect locali [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
            rect ${kind}diffc [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
            rect viali [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
            lappend ends [list $net $x [expr {$bottom - 0.005}]]
        }
    }
    return [list $right $ends]
}

# Draw a list of diffusions from x: {right edge, tallest width, wired terminals}
# A bare number in the list leaves that much more room.
proc diffusions {list x bottom} {
    set tallest 0
    set ends {}
    foreach entry $list {
        if {[llength $entry] == 1} {
            set x [expr {$x + $entry}]
            continue
        }
        lassign $entry model width
        lassign [diffusion $model $x $bottom $width [lrange $entry 2 end]] right found
        lappend ends {*}$found
        set tallest [expr {max($tallest, $width)}]
        set x [expr {$right + $::diffusion_gap}]
    }
    return [list [expr {$x - $::diffusion_gap}] $tallest $ends]
}

# Measure each row and spread the lower rows over the height of CA
# The top row's diffusions start just inside the strip.
set natural {}
foreach {name channel n_list p_list} $rows {
    set widest 0
    foreach entry [concat $n_list $p_list] {
        if {[llength $entry] > 1} {
            set widest [expr {max($widest, [lindex $entry 1])}]
        }
    }
    lappend natural [expr {$tap_width + $tap_gap + $widest + $gate_rise + $pitch / 2.0 + ([llength $channel] - 1) * $pitch + 0.5}]
}
set top_base [expr {$strip_y + 0.1 - $tap_width - $tap_gap}]
set lower [lrange $natural 0 end-1]
set spare [expr {floor(100 * ($top_base - $plate_bottom - 0.2 - [tcl::mathop::+ 0 {*}$lower]) / [llength $lower]) / 100.0}]
set bases {}
set base [expr {$plate_bottom + 0.2}]
foreach size $lower {
    lappend bases $base
    set base [expr {$base + $size + $spare}]
}
lappend bases $top_base

# Draw the p-tap ring on VSS
puts "fanout_pd: substrate ring"
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# Draw the rows and their channels
set pin_y {}
set spine_y {}
set island_y {}
set channel_top {}
foreach {name channel n_list p_list} $rows base $bases {
    set bottom [expr {$base + $tap_width + $tap_gap}]
    lassign [diffusions $n_list $row_left $bottom] n_right n_tallest n_ends
    tap p $ring_x1 $base $n_right [expr {$base + $tap_width}]
    set well_left [expr {$n_right + $well_gap}]
    lassign [diffusions $p_list [expr {$well_left + $well_margin}] $bottom] p_right p_tallest p_ends
    set well_right [expr {$p_right + $well_margin}]
    if {$p_right > $row_right} {
        error "row $name ends at $p_right, past $row_right"
    }
    rect nwell $well_left [expr {$base - 0.2}] $well_right [expr {$bottom + $p_tallest + 0.2}]
    tap n [expr {$well_left + 0.2}] $base [expr {$well_right - 0.2}] [expr {$base + $tap_width}]
    rect metal1 [expr {$well_right - 0.25}] [expr {$base + 0.05}] [expr {$vdd_x + $wire / 2.0}] [expr {$base + $tap_width - 0.05}]
    puts [format "fanout_pd: row %s from %.2f to %.2f, NMOS to %.2f" $name $row_left $p_right $n_right]

    # Lay one line per net and strap each terminal up to it
    set ends [concat $n_ends $p_ends]
    foreach end $ends {
        if {[lindex $end 0] ni $channel} {
            error "row $name has no line for [lindex $end 0]"
        }
    }
    set first [expr {$bottom + max($n_tallest, $p_tallest) + $gate_rise + $pitch / 2.0}]
    foreach net $channel {
        set y [expr {$first + [lsearch $channel $net] * $pitch}]
        set xs {}
        foreach end $ends {
            lassign $end end_net x y_start
            if {$end_net eq $net} {
                lappend xs $x
                rect metal1 [expr {$x - $wire / 2.0}] $y_start [expr {$x + $wire / 2.0}] [expr {$y + 0.2}]
                via via1 $x $y
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {![dict exists $pin_y $net] && ($net in $left_pins || $net in $right_pins)} {
            dict set pin_y $net $y
            set x1 [expr {$net in $left_pins ? 0 : $x1}]
            set x2 [expr {$net in $right_pins ? $width : $x2}]
        }
        if {$net in $spine} {
            set x2 [expr {max($x2, [spine_x $net] + 0.2)}]
            dict lappend spine_y $net $y
        }
        if {$net in $islands} {
            set x2 [expr {max($x2, [track_x $net] + $island_size / 2.0)}]
            dict lappend island_y $net $y
        }
        rect metal2 $x1 [expr {$y - $wire / 2.0}] $x2 [expr {$y + $wire / 2.0}]
    }
    dict set channel_top $name [expr {$first + ([llength $channel] - 1) * $pitch + 0.2}]
}

# Keep each channel clear of the row above and of the VDD strap
set limits [concat [lrange $bases 1 end] [expr {$vdd_y - $strap_height / 2.0}]]
foreach {name channel n_list p_list} $rows limit $limits {
    if {[dict get $channel_top $name] > $limit - 0.3} {
        error "the channel of row $name runs into the one above"
    }
}

# Join the lines of each net on its track
puts "fanout_pd: tracks"
dict for {net ys} $spine_y {
    set x [spine_x $net]
    rect metal1 [expr {$x - $wire / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + $wire / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $ys {
        via via1 $x $y
    }
}
dict for {net ys} $island_y {
    if {[llength $ys] > 1} {
        set x [track_x $net]
        rect metal1 [expr {$x - $wire / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + $wire / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach y $ys {
            via via1 $x $y
        }
    }
}

# Run VDD up its track to the strap below the top of the ring
rect metal1 [expr {$vdd_x - $wire / 2.0}] [expr {[lindex $bases 0] + 0.05}] [expr {$vdd_x + $wire / 2.0}] [expr {$vdd_y + 0.2}]
via via1 $vdd_x $vdd_y
rect metal2 0 [expr {$vdd_y - $strap_height / 2.0}] $width [expr {$vdd_y + $strap_height / 2.0}]

# Lay the VSS plate on third metal, open where the islands stand
puts "fanout_pd: plates"
rect metal3 0 0 $width $height
box values [format %.3fum [expr {$ca_right + 0.6}]] [format %.3fum $strap_height] [format %.3fum $width] [format %.3fum [expr {$strip_y - 0.6}]]
erase metal3
for {set x 2.0} {$x < $width - 1.5} {set x [expr {$x + 6.0}]} {
    via_stack $x [expr {$ring_y1 + $ring_width / 2.0}]
}

# Draw one plate, its top plate inset on fourth metal
proc plate {x y w h} {
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $h}]
    rect metal4 [expr {$x + $::plate_inset}] [expr {$y + $::plate_inset}] [expr {$x + $w - $::plate_inset}] [expr {$y + $h - $::plate_inset}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $h - 0.2}]
}

# Stack an island from a second-metal line up to fourth metal
proc island {x y} {
    set half [expr {$::island_size / 2.0}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    via via2 $x $y
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place the plates
plate $plate_margin $plate_bottom $cap_size $cap_size
lassign $column cx_name cx_net cx_w cx_h cf_name cf_net cf_w cf_h
set column_right [expr {$plate_margin + max($cx_w, $cf_w)}]
plate $plate_margin $strip_y $cx_w $cx_h
set cf_x [expr {$column_right - $cf_w}]
set cf_y [expr {$strip_y + $cx_h + $cap_gap}]
plate $cf_x $cf_y $cf_w $cf_h
set tab_x [dict create $cx_net [expr {$plate_margin + $cx_w / 2.0}] $cf_net [expr {$column_right + $cap_gap / 2.0}]]
set x [expr {$column_right + $cap_gap}]
foreach {name net w h} [lrange $strip 0 end-4] {
    plate $x $strip_y $w $h
    dict set tab_x $net [expr {$x + $w / 2.0}]
    set x [expr {$x + $w + $cap_gap}]
}
lassign [lrange $strip end-3 end] cb_name cb_net cb_w cb_h
set cb_x [expr {$width - $plate_margin - $cb_w}]
if {$cb_x < $x} {
    error "the strip is wider than the cell"
}
plate $cb_x $strip_y $cb_w $cb_h

# Stand each island on the lowest line of its net
foreach net $islands {
    set y [tcl::mathfunc::min {*}[dict get $island_y $net]]
    if {$net ne "CA" && $y > $strip_y - $island_clearance - $island_size / 2.0} {
        error "the island of $net at $y is too close to the strip"
    }
    dict set island_at $net $y
    island [track_x $net] $y
}

# Join CA's top plate to its island
set y [dict get $island_at CA]
rect metal4 [expr {$ca_right - $plate_inset - 0.5}] [expr {$y - $tab_width / 2.0}] [track_x CA] [expr {$y + $tab_width / 2.0}]

# Bring the other top plates down through the gap, the leftmost lowest
# A lower line turns down at a track left of those of the lines above it, so none crosses another.
set tab_top [expr {$strip_y + $plate_inset + 0.5}]
foreach net $gap_tabs {
    set y [expr {$ca_top - $plate_inset + $plate_space + $tab_width / 2.0 + [lsearch $gap_tabs $net] * ($tab_width + $tab_space)}]
    set x [dict get $tab_x $net]
    set x_track [track_x $net]
    set start $tab_top
    if {$net eq $cf_net} {
        set start [expr {$cf_y + $cf_h / 2.0}]
        rect metal4 [expr {$column_right - $plate_inset - 0.5}] [expr {$start - $tab_width / 2.0}] [expr {$x + $tab_width / 2.0}] [expr {$start + $tab_width / 2.0}]
    }
    rect metal4 [expr {$x - $tab_width / 2.0}] [expr {$y - $tab_width / 2.0}] [expr {$x + $tab_width / 2.0}] $start
    rect metal4 [expr {$x - $tab_width / 2.0}] [expr {$y - $tab_width / 2.0}] [expr {$x_track + $tab_width / 2.0}] [expr {$y + $tab_width / 2.0}]
    rect metal4 [expr {$x_track - $tab_width / 2.0}] [dict get $island_at $net] [expr {$x_track + $tab_width / 2.0}] [expr {$y + $tab_width / 2.0}]
}
set x_track [track_x $cb_net]
rect metal4 [expr {$x_track - $tab_width / 2.0}] [dict get $island_at $cb_net] [expr {$x_track + $tab_width / 2.0}] $tab_top

# Make the ports, in the schematic's order, with their class and use
puts "fanout_pd: ports"
dict for {net y} $pin_y {
    set class [expr {$net eq "EN" ? "input" : $net eq "XK" ? "output" : "bidirectional"}]
    set use [expr {$net eq "EN" ? "signal" : "analog"}]
    set x1 [expr {$net in $left_pins ? 0 : $width - $wire}]
    pin $net metal2 $x1 [expr {$y - $wire / 2.0}] [expr {$x1 + $wire}] [expr {$y + $wire / 2.0}] [expr {[lsearch $order $net] + 1}] $class $use
}
pin VDD metal2 0 [expr {$vdd_y - $strap_height / 2.0}] $width [expr {$vdd_y + $strap_height / 2.0}] [expr {[lsearch $order VDD] + 1}] bidirectional power
pin VSS metal3 0 0 $width $strap_height [expr {[lsearch $order VSS] + 1}] bidirectional ground

# Fix the boundary and write the layout
units microns
property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
puts "fanout_pd: writing build/layout/fanout_pd.gds"
gds write build/layout/fanout_pd.gds
