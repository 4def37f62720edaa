# ============================================================================
# preamp.tcl   Magic layout of the two-stage preamplifier
# ============================================================================

units microns
drc off
snap internal

set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build
cd $root/build

# Start from an empty cell, never from the copy that the last run saved.
file delete -force preamp.mag
load preamp

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

# Channels of metal2 tracks, bottom to top: NMOS source and drain (D), NMOS
# gates (C), PMOS gates (B), PMOS source and drain (A).  The capacitors sit
# below channel D, next to the gate and clamp tracks that most of them serve.
set pitch       0.7
set track_width 0.38
set gap         0.6
set ring_space  0.6
set cap_gap     2.0

# Depth 0 is the track nearest the row.  A supply track separates the two
# outputs of a stage, which would otherwise load each other twice over in
# differential settling.  An entry "X|Y" is one track cut at the axis, X on
# the left and Y on the right, for two nets that never cross it.
set channel(A) {VDD D1A VDD D1B VDD D2A VDD D2B VDD REF THRH|THRL VL1|VL2 VBN IN}
set channel(B) {VBP THR THRB}
set channel(C) {VSS G1A G1B VSS G2A G2B VSS VBN AZ1 AZ2 THR THRB VL1|VL2}
set channel(D) {VSS D1A VSS D1B VSS D2A VSS D2B VSS S1 S2 G1A|G1B G2A|G2B OUTN|OUTP
                VL1 VL2 VCM REF THRH|THRL VBN IN}
set shields    {VDD VSS}

# IN has no device, but its riser starts in channel A as that of REF does, so
# that CIN and CREF see the same riser beside their top plate risers.

# The tracks of these pairs change depth at the axis, so that each net runs
# half its length on either track.
set twisted    {D1A D1B D2A D2B G1A G1B G2A G2B}

# Pairs whose tracks are drawn to one length
set pairs      {D1A D1B D2A D2B G1A G1B G2A G2B}

# Extra room before a device: the axis crossings, and the thick-oxide clamps
set room       {ML1B2 1.4  MN1B2 1.4  MZ1A 0.8  MZOB 0.8  MZOA 0.4  MLN2 0.8}

# ----------------------------------------------------------------------------
# Devices, left to right
# ----------------------------------------------------------------------------

# The diode loads are split into two 0.5 um units a side for the ABBA rows,
# and LVS merges each pair of units back into the schematic's 1 / 2 um load.
# name  model  w  l  stripe nets (left to right)  gate net
set pmos_row {
    MBP      pfet_01v8      1    4     {VDD VBN}    VBP
    MLP1     pfet_01v8      1    4     {VDD VL1}    VBP
    MTHP     pfet_01v8_lvt  2    0.35  {THRH REF}   THRB
    DPL      pfet_01v8_lvt  0.5  2     {VDD VDD}    VDD
    ML2A1    pfet_01v8_lvt  0.5  2     {VDD D2A}    D2A
    ML2B1    pfet_01v8_lvt  0.5  2     {VDD D2B}    D2B
    ML1A1    pfet_01v8_lvt  0.5  2     {VDD D1A}    D1A
    ML1B1    pfet_01v8_lvt  0.5  2     {VDD D1B}    D1B
    ML1B2    pfet_01v8_lvt  0.5  2     {D1B VDD}    D1B
    ML1A2    pfet_01v8_lvt  0.5  2     {D1A VDD}    D1A
    ML2B2    pfet_01v8_lvt  0.5  2     {D2B VDD}    D2B
    ML2A2    pfet_01v8_lvt  0.5  2     {D2A VDD}    D2A
    DPR      pfet_01v8_lvt  0.5  2     {VDD VDD}    VDD
    MTLP     pfet_01v8_lvt  2    0.35  {REF THRL}   THR
    MLP2     pfet_01v8      1    4     {VL2 VDD}    VBP
}

set nmos_row {
    MLN1     nfet_01v8_lvt  0.42 4     {VSS VL1}    VL1
    MZ1A     nfet_03v3_nvt  0.42 0.5   {VL1 G1A}    AZ1
    MZ2A     nfet_03v3_nvt  0.42 0.5   {VL2 G2A}    AZ2
    MZOB     nfet_01v8_lvt  0.42 0.15  {VCM OUTN}   AZ2
    MTHN     nfet_01v8_lvt  1    0.15  {THRH REF}   THR
    MT1A     nfet_01v8      4    1     {VSS S1}     VBN
    MT2A     nfet_01v8      4    1     {VSS S2}     VBN
    MT1B     nfet_01v8      4    1     {VSS S1}     VBN
    MT2B     nfet_01v8      4    1     {VSS S2}     VBN
    DNL      nfet_01v8_lvt  2    0.5   {VSS VSS}    VSS
    MN2A1    nfet_01v8_lvt  2    0.5   {S2 D2A}     G2A
    MN2B1    nfet_01v8_lvt  2    0.5   {S2 D2B}     G2B
    MN1A1    nfet_01v8_lvt  4    0.5   {S1 D1A}     G1A
    MN1B1    nfet_01v8_lvt  4    0.5   {S1 D1B}     G1B
    MN1B2    nfet_01v8_lvt  4    0.5   {D1B S1}     G1B
    MN1A2    nfet_01v8_lvt  4    0.5   {D1A S1}     G1A
    MN2B2    nfet_01v8_lvt  2    0.5   {D2B S2}     G2B
    MN2A2    nfet_01v8_lvt  2    0.5   {D2A S2}     G2A
    DNR      nfet_01v8_lvt  2    0.5   {VSS VSS}    VSS
    MT2C     nfet_01v8      4    1     {S2 VSS}     VBN
    MT1C     nfet_01v8      4    1     {S1 VSS}     VBN
    MT2D     nfet_01v8      4    1     {S2 VSS}     VBN
    MBN      nfet_01v8      2    1     {VBN VSS}    VBN
    MTLN     nfet_01v8_lvt  1    0.15  {REF THRL}   THRB
    MZOA     nfet_01v8_lvt  0.42 0.15  {OUTP VCM}   AZ2
    MZ2B     nfet_03v3_nvt  0.42 0.5   {G2B VL2}    AZ2
    MZ1B     nfet_03v3_nvt  0.42 0.5   {G1B VL1}    AZ1
    MLN2     nfet_01v8_lvt  0.42 4     {VL2 VSS}    VL2
}

# Capacitors in pairs about the axis, from the rows outwards: name w (= l)
# top plate, bottom plate, for the left and then the right side.  Each pair
# of the centre stack is wider than the one before it, so that its plate
# risers pass outside that pair.
set stack {
    CC1A 7  G2A  D1A    CC1B 7  G2B  D1B
    CC2A 8  OUTN D2A    CC2B 8  OUTP D2B
    CIN  11 G1A  IN     CREF 11 G1B  REF
}
set sides {
    CBN  10 VBN  VSS    {}   0  {}   {}
    CL1  20 VL1  VSS    CL2  20 VL2  VSS
}

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

source $root/layout/common.tcl

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc on_grid {value} {
    return [expr {round($value / 0.01) * 0.01}]
}

# Places one generated device with its left side at x and its gate edge on
# the line y = edge.  PMOS gates face down and NMOS gates face up, so that
# gates and diffusions never share a channel.
proc place {name model w l x edge} {
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 0 botc 1]]
    box -500um -500um -500um -500um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select cell $name
    if {[string match nfet* $model]} {
        upsidedown
        lassign [box values] x0 y0 x1 y1
        move to ${x}um [expr {$edge - ($y1 - $y0)}]um
    } else {
        move to ${x}um ${edge}um
    }
    return [lindex [bounds $name] 2]
}

proc place_row {row edge start} {
    global gap room
    set x $start
    foreach {name model w l stripes gate} $row {
        if {[dict exists $room $name]} {
            set x [expr {$x + [dict get $room $name]}]
        }
        set x [expr {[place $name $model $w $l $x $edge] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc shift_row {row dx dy} {
    foreach {name model w l stripes gate} $row {
        lassign [bounds $name] x0 y0 x1 y1
        move to [on_grid [expr {$x0 + $dx}]]um [on_grid [expr {$y0 + $dy}]]um
    }
}

# Straps the gate contact and records the terminals
proc connect {name model l stripes gate} {
    lassign [bounds $name] x0 y0 x1 y1
    set pmos   [string match pfet* $model]
    set middle [expr {($x0 + $x1) / 2.0}]
    set finger [expr {$l + 0.29}]

    foreach i {0 1} {
        set x [expr {$middle + ($i - 0.5) * $finger}]
        if {$pmos} {
            terminal A [lindex $stripes $i] $x [expr {$y1 - 0.41}]
        } else {
            terminal D [lindex $stripes $i] $x [expr {$y0 + 0.23}]
        }
    }

    # A diode-connected PMOS joins its gate to its drain in place, which keeps
    # the load nodes out of channel B.
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set drain [lsearch -exact $stripes $gate]
    if {$pmos} {
        set bottom [expr {$y0 + 0.065}]
        rect metal1 [expr {$middle - $half}] $bottom [expr {$middle + $half}] [expr {$bottom + 0.23}]
        if {$drain < 0} {
            terminal B $gate $middle [expr {$bottom + 0.23}]
        } else {
            set x [expr {$middle + ($drain - 0.5) * $finger}]
            rect metal1 [expr {min($x, $middle) - 0.115}] $bottom [expr {max($x, $middle) + 0.115}] [expr {$bottom + 0.23}]
            rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$y0 + 0.6}]
        }
    } else {
        set top [expr {$y1 - 0.05}]
        rect metal1 [expr {$middle - $half}] [expr {$top - 0.23}] [expr {$middle + $half}] $top
        terminal C $gate $middle [expr {$top - 0.23}]
    }
}

# Places a MIM capacitor with the lower left corner of its bottom plate at
# (x, y).  The generator draws the bottom plate's via3 strip on the right;
# a capacitor left of the axis keeps it, one right of it is mirrored, so
# that both strips face the axis.
proc capacitor {name w x y mirror} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    box -500um -500um -500um -500um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    if {$mirror} {
        sideways
    }
    move to ${x}um ${y}um
}

# ----------------------------------------------------------------------------
# Rows and rings
# ----------------------------------------------------------------------------

set terminals {}

# Both rows are placed on a provisional line, measured, and then moved to
# their channels.
place_row $pmos_row 0.0 0.0
place_row $nmos_row 0.0 0.0
foreach {row key} [list $pmos_row pmos $nmos_row nmos] {
    set height($key) 0.0
    foreach {name model w l stripes gate} $row {
        lassign [bounds $name] x0 y0 x1 y1
        set height($key) [expr {max($height($key), $y1 - $y0)}]
    }
}

# the axis runs between the two inner units of each row
set paxis [expr {([lindex [bounds ML1B1] 2] + [lindex [bounds ML1B2] 0]) / 2.0}]
set naxis [expr {([lindex [bounds MN1B1] 2] + [lindex [bounds MN1B2] 0]) / 2.0}]

set depth(D) [llength $channel(D)]
set depth(C) [llength $channel(C)]
set depth(B) [llength $channel(B)]
set depth(A) [llength $channel(A)]
set base(D) 0.0
set nring_bottom [expr {($depth(D) - 1) * $pitch + 0.8}]
set nedge [on_grid [expr {$nring_bottom + 0.17 + $ring_space + $height(nmos)}]]
set nring_top [expr {$nedge + $ring_space}]
set base(C) [expr {$nring_top + 0.17 + 0.8}]
set base(B) [expr {$base(C) + $depth(C) * $pitch}]
set pring_bottom [expr {$base(B) + ($depth(B) - 1) * $pitch + 0.8}]
set pedge [on_grid [expr {$pring_bottom + 0.17 + $ring_space}]]
set pring_top [expr {$pedge + $height(pmos) + $ring_space}]
set base(A) [expr {$pring_top + 0.17 + 0.8}]

# Both rows share the axis x = 0.
shift_row $pmos_row [expr {-$paxis}] $pedge
shift_row $nmos_row [expr {-$naxis}] $nedge
set axis 0.0

foreach {name model w l stripes gate} [concat $pmos_row $nmos_row] {
    connect $name $model $l $stripes $gate
}

set pleft  [lindex [bounds MBP] 0]
set pright [lindex [bounds MLP2] 2]
set nleft  [lindex [bounds MLN1] 0]
set nright [lindex [bounds MLN2] 2]

ring psubdiff psubdiffcont [expr {$nleft - $ring_space - 0.17}] $nring_bottom \
    [expr {$nright + $ring_space + 0.17}] [expr {$nring_top + 0.17}]
terminal D VSS [expr {$nleft - $ring_space - 0.085}] [expr {$nring_bottom + 0.6}]
terminal D VSS [expr {$nright + $ring_space + 0.085}] [expr {$nring_bottom + 0.6}]

ring nsubdiff nsubdiffcont [expr {$pleft - $ring_space - 0.17}] $pring_bottom \
    [expr {$pright + $ring_space + 0.17}] [expr {$pring_top + 0.17}]
rect nwell [expr {$pleft - $ring_space - 0.35}] [expr {$pring_bottom - 0.18}] \
    [expr {$pright + $ring_space + 0.35}] [expr {$pring_top + 0.35}]
terminal A VDD [expr {$pleft - $ring_space - 0.085}] [expr {$pring_top - 0.43}]
terminal A VDD [expr {$pright + $ring_space + 0.085}] [expr {$pring_top - 0.43}]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Each plate is reached from the channels by a metal3 riser: a bottom plate
# by the riser itself, a top plate through via3 and a metal4 stub.  Unrelated
# metal3 must keep 1.2 um from a bottom plate (capm.2b), so a top plate riser
# stops 1.25 um short of its own capacitor.  The first pair's bottom plate
# riser stands inside the first stage's input quad, so that its tracks stay
# clear of the second stage.  Beyond the first pair, the bottom plate riser
# stands 1.45 um outside the pair before it and the top plate riser 1 um
# further out, so that a gate riser never runs beside the riser of a later
# stage's output.
set y [expr {$base(D) - $cap_gap}]
set outer 0.0
foreach {left w top bottom right w2 top2 bottom2} $stack {
    set plate [expr {$w + 1.86}]
    if {$outer == 0.0} {
        set edge [expr {0.7 + $plate}]
        set top_at [expr {-0.7 - 0.35 * $plate}]
        set bottom_at -1.8
    } else {
        set edge [expr {max($outer + 3.1, 0.7 + $plate)}]
        set bottom_at [expr {-$outer - 1.45}]
        set top_at [expr {$bottom_at - 1.0}]
    }
    capacitor $left $w [expr {-$edge}] [expr {$y - $w - 0.4}] 0
    capacitor $right $w [expr {$edge - $plate}] [expr {$y - $w - 0.4}] 1
    foreach {net x} [list $top $top_at $bottom $bottom_at \
                          $top2 [expr {-$top_at}] $bottom2 [expr {-$bottom_at}]] {
        lappend riser($net) $x
    }
    set plates($top)     [list top $y -1]
    set plates($top2)    [list top $y -1]
    set plates($bottom)  [list bottom $y -1]
    set plates($bottom2) [list bottom $y -1]
    set outer $edge
    set y [expr {$y - $w - 0.4 - $cap_gap}]
}

# The side capacitors stand beyond the stack, the larger ones further out.
set y [expr {$base(D) - $cap_gap}]
set inner [expr {$outer + 2.0}]
set below 0.0
foreach {left w top bottom right w2 top2 bottom2} $sides {
    set plate [expr {$w + 1.86}]
    if {$below == 0.0} {
        set top_at [expr {-$inner - 0.5 * $plate}]
        set bottom_at [expr {$top_at - 1.0}]
    } else {
        set top_at [expr {-$inner - $below - 1.45}]
        set bottom_at [expr {$top_at - 1.0}]
    }
    capacitor $left $w [expr {-$inner - $plate}] [expr {$y - $w - 0.4}] 0
    lappend riser($top) $top_at
    lappend riser($bottom) $bottom_at
    set plates($top) [list top $y -1]
    lappend vss_plates $bottom_at $y
    if {$right ne ""} {
        capacitor $right $w2 $inner [expr {$y - $w - 0.4}] 1
        lappend riser($top2) [expr {-$top_at}]
        lappend riser($bottom2) [expr {-$bottom_at}]
        set plates($top2) [list top $y -1]
        lappend vss_plates [expr {-$bottom_at}] $y
    }
    set below $plate
    set y [expr {$y - $w - 0.4 - $cap_gap}]
}

# ----------------------------------------------------------------------------
# Risers of nets that end in the channels
# ----------------------------------------------------------------------------

lappend riser(VDD)  [center DPL] [center DPR]
lappend riser(VSS)  [center DNL] [center DNR]
lappend riser(THRH) [expr {[center MTHP] - 0.5}]
lappend riser(THRL) [expr {[center MTLP] + 0.5}]
lappend riser(THR)  [expr {[center MTHN] + 0.5}]
lappend riser(THRB) [expr {[center MTLN] - 0.5}]

# ----------------------------------------------------------------------------
# Tracks, stubs and risers
# ----------------------------------------------------------------------------

# Depths of the tracks of a net in a channel
proc indices {channel net} {
    upvar #0 channel($channel) nets
    set found {}
    set index 0
    foreach entry $nets {
        if {$net in [split $entry |]} {
            lappend found $index
        }
        incr index
    }
    return $found
}

proc track_y {channel net {index -1}} {
    global base pitch depth
    if {$index < 0} {
        set index [lindex [indices $channel $net] 0]
    }
    if {$channel in {A C}} {
        return [expr {$base($channel) + $index * $pitch}]
    }
    return [expr {$base($channel) + ($depth($channel) - 1 - $index) * $pitch}]
}

proc is_twisted {channel net} {
    upvar #0 channel($channel) nets
    set other [partner $net]
    return [expr {$other ne "" && $other in $nets && $net in $nets}]
}

# Track of a net at x: a twisted net takes its partner's track right of the
# axis.
proc track_at {channel net x} {
    global axis
    if {[is_twisted $channel $net] && $x > $axis} {
        return [track_y $channel [partner $net]]
    }
    return [track_y $channel $net]
}

foreach term $terminals {
    lassign $term ch net x y
    set ty [track_at $ch $net $x]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
    via1_at $x $ty
    lappend span($ch,$net) $x
}

# every track of a net with a riser reaches it
foreach ch {A B C D} {
    foreach net [array names riser] {
        if {[llength [indices $ch $net]] > 0} {
            foreach x $riser($net) {
                lappend span($ch,$net) $x
            }
        }
    }
}

# both nets of a pair get tracks of the same length
foreach {first second} $pairs {
    foreach ch {A B C D} {
        if {[is_twisted $ch $first] && [info exists span($ch,$first)] \
                && [info exists span($ch,$second)]} {
            set both [concat $span($ch,$first) $span($ch,$second)]
            set extent($ch,$first)  $both
            set extent($ch,$second) $both
        }
    }
}

# supply tracks span every pair of their channel
foreach ch {A B C D} {
    foreach net $shields {
        if {![info exists span($ch,$net)]} {
            continue
        }
        set cover $span($ch,$net)
        foreach {first second} $pairs {
            if {[info exists extent($ch,$first)]} {
                set cover [concat $cover $extent($ch,$first)]
            }
        }
        set extent($ch,$net) $cover
    }
}

set placed {}
foreach net [lsort [array names riser]] {
    foreach x $riser($net) {
        foreach other $placed {
            if {abs($x - [lindex $other 1]) < 0.79} {
                error "riser $net at $x is within 0.8 um of [lindex $other 0]"
            }
        }
        lappend placed [list $net $x]
    }
}

foreach key [lsort [array names span]] {
    lassign [split $key ,] ch net
    set xs $span($key)
    if {[info exists extent($key)]} {
        set xs $extent($key)
    }
    set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set reach($key) [list $low $high]
    if {[is_twisted $ch $net]} {
        twist $ch $net $low $high
    } else {
        foreach index [indices $ch $net] {
            track [track_y $ch $net $index] $low $high
        }
    }
    if {![info exists riser($net)]} {
        continue
    }
    foreach x $riser($net) {
        if {[is_twisted $ch $net]} {
            set levels_here [list [track_at $ch $net $x]]
        } else {
            set levels_here {}
            foreach index [indices $ch $net] {
                lappend levels_here [track_y $ch $net $index]
            }
        }
        foreach ty $levels_here {
            via2_at $x $ty
            lappend levels($net,$x) $ty
        }
    }
}

# A shared track must stay on its own side of the axis.
foreach ch {A B C D} {
    foreach entry $channel($ch) {
        lassign [split $entry |] left right
        if {$right eq ""} {
            continue
        }
        if {[lindex $reach($ch,$left) 1] > -0.2 || [lindex $reach($ch,$right) 0] < 0.2} {
            error "shared track $entry of channel $ch crosses the axis"
        }
    }
}

# Risers, with their plate connections
foreach net [array names riser] {
    foreach x $riser($net) {
        set ys $levels($net,$x)
        set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.22}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
        set plate ""
        if {[info exists plates($net)]} {
            set plate $plates($net)
        }
        if {$net eq "VSS"} {
            foreach {vx vy} $vss_plates {
                if {abs($vx - $x) < 0.01} {
                    set plate [list bottom $vy -1]
                }
            }
        }
        # A plate at y faces its riser, which comes from above (direction
        # -1) or from below (+1).
        if {$plate ne ""} {
            lassign $plate side py direction
            if {$side eq "bottom"} {
                set end [expr {$py + 0.5 * $direction}]
            } else {
                set end [expr {$py - 1.25 * $direction}]
                via3_at $x [expr {$py - 1.5 * $direction}]
                set far [expr {$py - 1.75 * $direction}]
                set near [expr {$py + 1.2 * $direction}]
                rect metal4 [expr {$x - 0.25}] [expr {min($far, $near)}] [expr {$x + 0.25}] [expr {max($far, $near)}]
            }
            set low  [expr {min($low, $end)}]
            set high [expr {max($high, $end)}]
        }
        rect metal3 [expr {$x - 0.22}] $low [expr {$x + 0.22}] $high
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

# Ports in the order of the schematic, then the internal nets that benches
# probe, each on its own metal2 track.
set index 0
foreach {net ch use} {VDD A power  VSS D ground  IN D signal  THRH A signal
                      THRL A signal  AZ1 C signal  AZ2 C signal  THR B signal
                      THRB B signal  OUTP D signal  OUTN D signal  VBP B signal
                      VCM D signal} {
    incr index
    set x [expr {[lindex $reach($ch,$net) 0] + 0.2}]
    set y [track_y $ch $net]
    box ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net center metal2
    port make $index
    port use $use
    port class inout
}

foreach {net ch} {G1A C  G1B C  G2A C  G2B C  D1A D  D1B D  D2A D  D2B D
                  REF A  VL1 D  VL2 D  S1 D  S2 D  VBN C} {
    set x [expr {[lindex $reach($ch,$net) 0] + 0.2}]
    set y [track_at $ch $net $x]
    box ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net center metal2
}

select top cell
writeall force
quit -noprompt
