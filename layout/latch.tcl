# ============================================================================
# latch.tcl   Magic layout of the StrongARM latch
# ============================================================================

units microns
drc off
snap internal

set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build
cd $root/build

# Start from an empty cell, never from the copy that the last run saved.
file delete -force latch.mag
load latch

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

# Channels of metal2 tracks, bottom to top: NMOS source and drain (D), NMOS
# gates (C), PMOS gates (B), PMOS source and drain (A).
set pitch       0.7
set track_width 0.38
set gap         0.6
set ring_space  0.6

# tallest generated device of each row, rounded up
set pmos_height 4.81
set nmos_height 1.6

# Each pair runs on two neighbouring tracks between two tracks of a supply,
# so that both nets see the same neighbours.  Depth 0 is the track nearest
# the row, and the order within a pair alternates from channel to channel.
set channel(A) {TAIL VDD XP XN VDD OP ON VDD CLKB OPB ONB Q QB}
set channel(B) {VDD INP INN VDD ON OP VDD CLKB CLK OPB ONB Q QB}
set channel(C) {VSS OP ON VSS CLKB CLK OPB ONB Q QB}
set channel(D) {VSS ON OP VSS XN XP VSS QM QBM CLKB OPB ONB Q QB}
set shields    {VDD VSS}

# The tracks of these pairs change depth at the axis, so that each net runs
# half its length on either track.
set twisted    {XP XN OP ON INP INN}

# Extra room before a device, at the axis for the track crossings
set room       {MRPN2 1.4  MRNN2 1.4}

# Pairs whose tracks are drawn to one length
set pairs      {XP XN OP ON INP INN OPB ONB Q QB}

# Nets that reach more than one channel are joined by a metal3 riser each,
# over the device named beside it.  The risers of the pairs stand outside
# the core at a mirrored distance from the axis (negative: left of the
# core, positive: right of it), where no other wire ends between the two
# tracks of a pair.
set pair_risers {XP -1.2  OP -2.0  XN 1.2  ON 2.0}
set logic_room  3.0
set risers {
    VDD   MTAIL2
    OPB   MBOPN
    ONB   MBONN
    CLK   MCN
    CLKB  MSQ3
    VSS   MSQ4
    Q     MSQB3
    QB    MSQB4
}

# ----------------------------------------------------------------------------
# Devices, left to right
# ----------------------------------------------------------------------------

# name  model  w  l  nf  stripe nets (left to right)  gate net
set pmos_row {
    MTAIL1   pfet_01v8      4    0.15  1  {VDD TAIL}               CLKB
    MDIN1    pfet_01v8_lvt  4    0.5   1  {VDD VDD}                VDD
    MINP1    pfet_01v8_lvt  4    0.5   4  {TAIL XP TAIL XP TAIL}   INP
    MINN1    pfet_01v8_lvt  4    0.5   4  {TAIL XN TAIL XN TAIL}   INN
    MDRP1    pfet_01v8      2    0.3   1  {VDD VDD}                VDD
    MRPP1    pfet_01v8      2    0.3   2  {XP OP XP}               ON
    MRPN1    pfet_01v8      2    0.3   2  {XN ON XN}               OP
    MRPN2    pfet_01v8      2    0.3   2  {XN ON XN}               OP
    MRPP2    pfet_01v8      2    0.3   2  {XP OP XP}               ON
    MDRP2    pfet_01v8      2    0.3   1  {VDD VDD}                VDD
    MINN2    pfet_01v8_lvt  4    0.5   4  {TAIL XN TAIL XN TAIL}   INN
    MINP2    pfet_01v8_lvt  4    0.5   4  {TAIL XP TAIL XP TAIL}   INP
    MDIN2    pfet_01v8_lvt  4    0.5   1  {VDD VDD}                VDD
    MTAIL2   pfet_01v8      4    0.15  1  {TAIL VDD}               CLKB
    MBOPP    pfet_01v8      0.84 0.15  1  {VDD OPB}                OP
    MBONP    pfet_01v8      0.84 0.15  1  {ONB VDD}                ON
    MCP      pfet_01v8      1    0.15  1  {VDD CLKB}               CLK
    MSQ1     pfet_01v8      0.84 0.15  1  {VDD Q}                  ONB
    MSQ2     pfet_01v8      0.84 0.15  1  {Q VDD}                  QB
    MSQB1    pfet_01v8      0.84 0.15  1  {VDD QB}                 OPB
    MSQB2    pfet_01v8      0.84 0.15  1  {QB VDD}                 Q
}

set nmos_row {
    MRXP     nfet_01v8      0.42 0.15  1  {VSS XP}                 CLKB
    MROP     nfet_01v8      0.42 0.15  1  {VSS OP}                 CLKB
    MDRN1    nfet_01v8      1    0.3   1  {VSS VSS}                VSS
    MRNP1    nfet_01v8      1    0.3   2  {VSS OP VSS}             ON
    MRNN1    nfet_01v8      1    0.3   2  {VSS ON VSS}             OP
    MRNN2    nfet_01v8      1    0.3   2  {VSS ON VSS}             OP
    MRNP2    nfet_01v8      1    0.3   2  {VSS OP VSS}             ON
    MDRN2    nfet_01v8      1    0.3   1  {VSS VSS}                VSS
    MRON     nfet_01v8      0.42 0.15  1  {ON VSS}                 CLKB
    MRXN     nfet_01v8      0.42 0.15  1  {XN VSS}                 CLKB
    MBOPN    nfet_01v8      0.42 0.15  1  {VSS OPB}                OP
    MBONN    nfet_01v8      0.42 0.15  1  {ONB VSS}                ON
    MCN      nfet_01v8      0.5  0.15  1  {VSS CLKB}               CLK
    MSQ3     nfet_01v8      0.84 0.15  1  {QM Q}                   ONB
    MSQ4     nfet_01v8      0.84 0.15  1  {VSS QM}                 QB
    MSQB3    nfet_01v8      0.84 0.15  1  {QBM QB}                 OPB
    MSQB4    nfet_01v8      0.84 0.15  1  {VSS QBM}                Q
}

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

source $root/layout/common.tcl

# Places one generated device at x with its gate edge on the line y = edge.
# PMOS gates face down and NMOS gates face up, so that gates and diffusions
# never share a channel.
proc place {name model w l nf x edge} {
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 0 botc 1]]
    box 0 0 0 0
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
    foreach {name model w l nf stripes gate} $row {
        if {[dict exists $room $name]} {
            set x [expr {$x + [dict get $room $name]}]
        }
        set x [expr {[place $name $model $w $l $nf $x $edge] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Straps the gate contacts of every finger and records the terminals
proc connect {name model l nf stripes gate} {
    lassign [bounds $name] x0 y0 x1 y1
    set pmos   [string match pfet* $model]
    set middle [expr {($x0 + $x1) / 2.0}]
    set finger [expr {$l + 0.29}]

    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$middle + ($i - $nf / 2.0) * $finger}]
        if {$pmos} {
            terminal A [lindex $stripes $i] $x [expr {$y1 - 0.41}]
        } else {
            terminal D [lindex $stripes $i] $x [expr {$y0 + 0.23}]
        }
    }

    set half  [expr {max($l / 2.0 - 0.02, 0.145)}]
    set left  [expr {$middle - ($nf - 1) / 2.0 * $finger - $half}]
    set right [expr {$middle + ($nf - 1) / 2.0 * $finger + $half}]
    if {$pmos} {
        set bottom [expr {$y0 + 0.065}]
        rect metal1 $left $bottom $right [expr {$bottom + 0.23}]
        terminal B $gate $middle [expr {$bottom + 0.23}]
    } else {
        set top [expr {$y1 - 0.05}]
        rect metal1 $left [expr {$top - 0.23}] $right $top
        terminal C $gate $middle [expr {$top - 0.23}]
    }
}

# ----------------------------------------------------------------------------
# Rows and rings
# ----------------------------------------------------------------------------

set terminals {}
set base(D) 0.0
set nring_bottom [expr {([llength $channel(D)] - 1) * $pitch + 0.8}]
set nedge [expr {$nring_bottom + 0.17 + $ring_space + $nmos_height}]
set nring_top [expr {$nedge + $ring_space}]
set base(C) [expr {$nring_top + 0.17 + 0.8}]
set base(B) [expr {$base(C) + [llength $channel(C)] * $pitch}]
set pring_bottom [expr {$base(B) + ([llength $channel(B)] - 1) * $pitch + 0.8}]
set pedge [expr {$pring_bottom + 0.17 + $ring_space}]
set pring_top [expr {$pedge + $pmos_height + $ring_space}]
set base(A) [expr {$pring_top + 0.17 + 0.8}]

# The regeneration quads nest inside the input quad, and the NMOS row is
# shifted so that all three share one axis.
place_row $pmos_row $pedge 0.0
set axis [expr {([lindex [bounds MRPN1] 2] + [lindex [bounds MRPN2] 0]) / 2.0}]
place_row $nmos_row $nedge 0.0
set shift [expr {$axis - ([lindex [bounds MRNN1] 2] + [lindex [bounds MRNN2] 0]) / 2.0}]
set shift [expr {round($shift / 0.01) * 0.01}]
foreach {name model w l nf stripes gate} $nmos_row {
    lassign [bounds $name] x0 y0 x1 y1
    move to [expr {$x0 + $shift}]um ${y0}um
}

# The logic of both rows starts beyond the right riser zone.
set logic_start [expr {round((2 * $axis + $logic_room) / 0.01) * 0.01}]
foreach {row first} [list $pmos_row MBOPP $nmos_row MBOPN] {
    set move [expr {$logic_start - [lindex [bounds $first] 0]}]
    set moving 0
    foreach {name model w l nf stripes gate} $row {
        if {$name eq $first} {
            set moving 1
        }
        if {$moving} {
            lassign [bounds $name] x0 y0 x1 y1
            move to [expr {$x0 + $move}]um ${y0}um
        }
    }
}
set pright [lindex [bounds [lindex $pmos_row end-6]] 2]

set nleft  [expr {[lindex [bounds [lindex $nmos_row 0]] 0]}]
set nright [expr {[lindex [bounds [lindex $nmos_row end-6]] 2]}]

foreach {name model w l nf stripes gate} [concat $pmos_row $nmos_row] {
    connect $name $model $l $nf $stripes $gate
}

ring psubdiff psubdiffcont [expr {$nleft - $ring_space - 0.17}] $nring_bottom \
    [expr {$nright + $ring_space + 0.17}] [expr {$nring_top + 0.17}]
terminal D VSS [expr {$nleft - $ring_space - 0.085}] [expr {$nring_bottom + 0.6}]

ring nsubdiff nsubdiffcont [expr {-$ring_space - 0.17}] $pring_bottom \
    [expr {$pright + $ring_space + 0.17}] [expr {$pring_top + 0.17}]
rect nwell [expr {-$ring_space - 0.35}] [expr {$pring_bottom - 0.18}] \
    [expr {$pright + $ring_space + 0.35}] [expr {$pring_top + 0.35}]
terminal A VDD [expr {-$ring_space - 0.085}] [expr {$pring_top - 0.43}]

# ----------------------------------------------------------------------------
# Tracks, stubs and risers
# ----------------------------------------------------------------------------

# Each riser runs on metal3 over the device it is named after.
foreach {net anchor} $risers {
    set riser($net) [center $anchor]
}
foreach {net offset} $pair_risers {
    if {$offset < 0} {
        set riser($net) [expr {$offset}]
    } else {
        set riser($net) [expr {2 * $axis + $offset}]
    }
    lappend risers $net ""
}

proc track_y {channel net {index -1}} {
    global base pitch
    upvar #0 channel($channel) nets
    if {$index < 0} {
        set index [lsearch -exact $nets $net]
    }
    if {$channel in {A C}} {
        return [expr {$base($channel) + $index * $pitch}]
    }
    return [expr {$base($channel) + ([llength $nets] - 1 - $index) * $pitch}]
}

# Track of a net at x: a twisted net takes its partner's track right of the
# axis.
proc track_at {channel net x} {
    global axis
    upvar #0 channel($channel) nets
    set other [partner $net]
    if {$other ne "" && $other in $nets && $x > $axis} {
        return [track_y $channel $other]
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

# both nets of a pair get tracks of the same length
foreach {first second} $pairs {
    foreach ch {A B C D} {
        if {[info exists span($ch,$first)] && [info exists span($ch,$second)]} {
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
foreach {net anchor} $risers {
    foreach other $placed {
        if {abs($riser($net) - $other) < 0.79} {
            error "riser $net at $riser($net) is within 0.8 um of another"
        }
    }
    lappend placed $riser($net)
}

foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs $span($key)
    if {[info exists extent($key)]} {
        set xs $extent($key)
    }
    if {[info exists riser($net)]} {
        lappend xs $riser($net)
    }
    set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set other [partner $net]
    if {$other ne "" && $other in $channel($ch)} {
        twist $ch $net $low $high
    } else {
        foreach index [lsearch -all -exact $channel($ch) $net] {
            track [track_y $ch $net $index] $low $high
        }
    }
    if {[info exists riser($net)]} {
        set indices [lsearch -all -exact $channel($ch) $net]
        if {$other ne "" && $other in $channel($ch)} {
            set levels_here [list [track_at $ch $net $riser($net)]]
        } else {
            set levels_here {}
            foreach index $indices {
                lappend levels_here [track_y $ch $net $index]
            }
        }
        foreach ty $levels_here {
            via2_at $riser($net) $ty
            lappend levels($net) $ty
        }
    }
}

foreach {net anchor} $risers {
    set ys $levels($net)
    set x $riser($net)
    rect metal3 [expr {$x - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {$x + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
}

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

set index 0
foreach {net ch use} {VDD A power  VSS D ground  INP B signal  INN B signal
                      CLK B signal  Q A signal  QB A signal} {
    incr index
    set x [expr {[tcl::mathfunc::min {*}$span($ch,$net)] - 0.1}]
    set y [track_y $ch $net]
    box ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net center metal2
    port make $index
    port use $use
    port class inout
}

select top cell
writeall force
quit -noprompt
