# Painting procedures for the drawn cells

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Contact one source or drain strip across a column, with its first-metal bar over part or all of it
proc strip {contact x1 x2 y {metal_x1 ""} {metal_x2 ""}} {
    if {$metal_x1 eq ""} {
        lassign [list $x1 $x2] metal_x1 metal_x2
    }
    rect locali [expr {$x1 - 0.02}] [expr {$y + 0.06}] [expr {$x2 + 0.02}] [expr {$y + 0.23}]
    rect metal1 $metal_x1 [expr {$y - 0.055}] $metal_x2 [expr {$y + 0.345}]
    rect $contact [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.23}]
    rect viali [expr {$metal_x1 + 0.06}] [expr {$y + 0.06}] [expr {$metal_x2 - 0.06}] [expr {$y + 0.23}]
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

# Stack vias from first to third metal on a landing pad of second metal
proc via_stack {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}

# Run a vertical track of second metal
proc track {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Make a labelled port on metal, in the schematic's pin order
proc pin {name layer x1 y1 x2 y2 index class use} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Paint a p-tap or n-tap with its contacts and first metal
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect ${kind}subdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# Draw the p-tap ring on VSS inside the given corners
proc ring {x1 y1 x2 y2 width} {
    foreach {left bottom right top} [list \
            $x1 $y1 $x2 [expr {$y1 + $width}] \
            $x1 [expr {$y2 - $width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $width}] $y2 \
            [expr {$x2 - $width}] $y1 $x2 $y2] {
        tap p $left $bottom $right $top
    }
}

# Stack gates running in x along one diffusion and return each gate's span in y
proc stack {diffusion contact x1 x2 y lengths} {
    set top [expr {$y + ([llength $lengths] + 1) * $::strip_height}]
    foreach length $lengths {
        set top [expr {$top + $length}]
    }
    rect $diffusion $x1 $y $x2 $top
    set spans {}
    foreach length $lengths {
        strip $contact $x1 $x2 $y
        set y [expr {$y + $::strip_height}]
        rect poly [expr {$x1 - 0.13}] $y [expr {$x2 + 0.13}] [expr {$y + $length}]
        lappend spans [list $y [expr {$y + $length}]]
        set y [expr {$y + $length}]
    }
    strip $contact $x1 $x2 $y
    return $spans
}

# Contact a gate beside its diffusion edge, on the left (-1) or the right (1)
proc side_contact {edge side span {reach ""}} {
    if {$reach eq ""} {
        set reach $::contact_reach
    }
    lassign $span y1 y2
    set x [expr {$edge + $side * $reach}]
    set half [expr {max(0.085, min(0.5, ($y2 - $y1) / 2.0 - 0.25))}]
    rect poly [expr {min($edge, $x - 0.25)}] $y1 [expr {max($edge, $x + 0.25)}] $y2
    gate_contact $x [expr {($y1 + $y2) / 2.0}] $half 0.2 [expr {max(0.2, $half + 0.1)}]
    return $x
}

# Find the middle of a gate
proc middle {span} { return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] }
