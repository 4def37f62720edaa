# ============================================================================
# common.tcl   Drawing procedures shared by the layout scripts
# ============================================================================

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Metal1 to metal2 via with the metal1 pad that Magic wants around via1
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Records a terminal: a metal1 stub from (x, y) to the track of its net
proc terminal {channel net x y} {
    global terminals
    lappend terminals [list $channel $net $x $y]
}

proc bounds {name} {
    select cell $name
    return [box values]
}

proc center {name} {
    lassign [bounds $name] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# Tap ring on li1 with mcon and metal1 on its two sides.  Contacts stop short
# of the corners, as in the kit's own guard rings.
proc ring {diffusion contact x0 y0 x1 y1} {
    set t   0.17
    set end 0.48
    foreach layer [list $diffusion locali] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $t}]
        rect $layer $x0 [expr {$y1 - $t}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $t}] $y1
        rect $layer [expr {$x1 - $t}] $y0 $x1 $y1
    }
    rect $contact [expr {$x0 + $end}] $y0 [expr {$x1 - $end}] [expr {$y0 + $t}]
    rect $contact [expr {$x0 + $end}] [expr {$y1 - $t}] [expr {$x1 - $end}] $y1
    rect $contact $x0 [expr {$y0 + $end}] [expr {$x0 + $t}] [expr {$y1 - $end}]
    rect $contact [expr {$x1 - $t}] [expr {$y0 + $end}] $x1 [expr {$y1 - $end}]
    foreach side [list $x0 [expr {$x1 - $t}]] {
        rect viali  $side [expr {$y0 + $end}] [expr {$side + $t}] [expr {$y1 - $end}]
        rect metal1 [expr {$side - 0.03}] [expr {$y0 + $end - 0.06}] [expr {$side + $t + 0.03}] [expr {$y1 - $end + 0.06}]
    }
}

# Partner of a twisted net, or nothing
proc partner {net} {
    global twisted
    set at [lsearch -exact $twisted $net]
    if {$at < 0} {
        return ""
    }
    return [lindex $twisted [expr {$at ^ 1}]]
}

proc track {y low high} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect metal2 $low [expr {$y - $half}] $high [expr {$y + $half}]
}

# A twisted pair crosses at the axis: one net jogs on metal3 at the axis,
# its partner on metal1 around it.  The net that takes metal3 alternates
# between channels.
proc twist {ch net low high} {
    global axis
    set other  [partner $net]
    set left   [track_y $ch $net]
    set right  [track_y $ch $other]
    set first  [expr {[lsearch -exact $::twisted $net] % 2 == 0}]
    set upper  [expr {$ch in {A C} ? $first : !$first}]
    if {$upper} {
        track $left $low [expr {$axis + 0.24}]
        track $right [expr {$axis - 0.24}] $high
        via2_at $axis $left
        via2_at $axis $right
        rect metal3 [expr {$axis - 0.22}] [expr {min($left, $right) - 0.22}] \
            [expr {$axis + 0.22}] [expr {max($left, $right) + 0.22}]
    } else {
        set before [expr {$axis - 0.6}]
        set after  [expr {$axis + 0.6}]
        track $left $low [expr {$before + 0.19}]
        track $right [expr {$after - 0.19}] $high
        via1_at $before $left
        via1_at $after $right
        rect metal1 [expr {$before - 0.115}] [expr {min($left, $right)}] \
            [expr {$before + 0.115}] [expr {max($left, $right)}]
        rect metal1 [expr {$before - 0.115}] [expr {$right - 0.115}] \
            [expr {$after + 0.115}] [expr {$right + 0.115}]
    }
}
