# ==============================================================================
# bias_reference.tcl: Magic layout of the constant-gm reference
# ==============================================================================

load bias_reference

proc um {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# ------------------------------------------------------------------------------
# Track bundle
# ------------------------------------------------------------------------------
# Every terminal drops straight in met1 to the met2 track of its net, in one
# bundle between the rows. The upper row has its gate contacts on top and
# drops down, the lower row has them at the bottom and drops up, so no drop
# passes a contact of another net.

# Nets of the upper row lie above those of the lower row. Of the nets that
# both rows reach, the two gate lines that most upper units drop to lie
# highest, so those drops stop short of the other tracks. The chain's nets
# lie lowest of the shared ones, because the lower row ends under the first
# units of the irestore row, whose long restore_bias drops then pass only
# drops of vss and of the chain's own nets.
set nets        {vddh isink icascode irestore iramp loop_in ctat_gate loop_out ncas start lift
                 restore_bias restore_feed sense ndrain ngate vgs vctat vres vss}
set ports       {vddh vss isink icascode irestore iramp loop_out loop_in}
set track_top   -3.9
set track_pitch 0.6

# Rings stand 3 um apart, which keeps the two 5 V n-wells of the upper row
# the 2 um apart that nwell.8 asks for.
set cell_gap 3.0

set track_y [dict create]
set spans   [dict create]
foreach net $nets {
    dict set track_y $net [expr {$track_top - [lsearch $nets $net] * $track_pitch}]
}
set lower_top [expr {$track_top - [llength $nets] * $track_pitch - 0.5}]

# A via1 must have 0.03 um of met1 past it on two opposite sides, so the drop
# runs 0.05 um beyond the via at the track.
proc drop {net x y} {
    global track_y spans
    set track [dict get $track_y $net]
    if {$y > $track} {
        rect metal1 [expr {$x - 0.13}] [expr {$track - 0.18}] [expr {$x + 0.13}] $y
    } else {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$track + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
    dict lappend spans $net $x
}

# ------------------------------------------------------------------------------
# Generator placement
# ------------------------------------------------------------------------------
# FIXED_BBOX of a generated cell is the centre line of its guard ring.

proc place {cell x_left y_edge side} {
    set ring [cellname list property $cell FIXED_BBOX]
    set x [expr {$x_left - [lindex $ring 0] / 200.0}]
    if {$side > 0} {
        set y $y_edge
    } else {
        set y [expr {$y_edge - [lindex $ring 3] / 200.0}]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    return [list $x $y [expr {$x + [lindex $ring 0] / 200.0}] \
        [expr {$x + [lindex $ring 2] / 200.0}]]
}

# Fingers with doverlap 0 are separate devices at a pitch of L plus this gap.
# A contact centre lies 0.145 um out from the gate edge, and the gate contact
# centre about 0.12 um past the diffusion.
set finger_gap {nfet_01v8 0.86 nfet_g5v0d10v5 0.89 pfet_g5v0d10v5 0.89}

# One row of single-finger units. Each unit is {left gate right}, side is +1
# for the upper row and -1 for the lower one, and tie joins the outer contact
# of the first or last unit to the guard ring in li.
proc row {device w l units x_left y_edge side tie} {
    global finger_gap cell_gap
    set nf [llength $units]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $w l $l nf $nf doverlap 0 guard 1 \
        topc [expr {$side > 0}] botc [expr {$side < 0}]]
    lassign [place $cell $x_left $y_edge $side] x y ring_left ring_right

    set pitch  [expr {$l + [dict get $finger_gap $device]}]
    set offset [expr {$l / 2.0 + 0.145}]
    set pad    [expr {$y + $side * ($w / 2.0 + 0.12)}]
    set index  0
    foreach unit $units {
        lassign $unit left gate right
        set xg [expr {$x + ($index - ($nf - 1) / 2.0) * $pitch}]
        drop $left  [expr {$xg - $offset}] $y
        drop $gate  $xg $pad
        drop $right [expr {$xg + $offset}] $y
        if {$index == 0} {set first [expr {$xg - $offset}]}
        set last [expr {$xg + $offset}]
        incr index
    }

    set yt [expr {$y - $side * 0.165}]
    if {$tie eq "left"} {
        rect locali $ring_left [expr {$yt - 0.085}] $first [expr {$yt + 0.085}]
    } else {
        rect locali $last [expr {$yt - 0.085}] $ring_right [expr {$yt + 0.085}]
    }
    return [expr {$ring_right + $cell_gap}]
}

# ------------------------------------------------------------------------------
# Upper row: 5 V PMOS mirror, start-up pull-up and irestore
# ------------------------------------------------------------------------------

set dummy_p {vddh vddh vddh}
set diode   {vddh loop_out loop_out}
set mp2     {vddh loop_in ncas}
set feed    {vddh loop_out lift}
set branch  {vddh ctat_gate ctat_gate}

proc unit {gate drain} {return [list vddh $gate $drain]}

# Each output takes as many core units as branch units, side by side. The
# half row runs from the centre outwards and is mirrored, so every group of
# like units has its centroid at MP1. The feed of the restore chain, one
# unit of each kind, flanks the centre.
set half [list $branch \
    [unit loop_out isink] [unit ctat_gate isink] [unit loop_out iramp] \
    [unit loop_out icascode] [unit ctat_gate icascode] \
    [unit loop_out isink] [unit ctat_gate isink] [unit loop_out iramp] \
    [unit loop_out icascode] [unit ctat_gate icascode]]

set centre [list [unit loop_out restore_feed] $mp2 $diode $feed [unit ctat_gate restore_feed]]
set mirror [concat [list $dummy_p] [lreverse $half] $centre $half [list $dummy_p]]

set x [row pfet_g5v0d10v5 4 8 $mirror 0 0 1 left]
set x [row pfet_g5v0d10v5 0.42 20 [list {vddh ncas start}] $x 0 1 left]

# irestore row on restore_bias, its four diode units at the centre
set restore [list $dummy_p]
for {set index 0} {$index < 16} {incr index} {lappend restore [unit restore_bias irestore]}
for {set index 0} {$index < 4} {incr index} {lappend restore [unit restore_bias restore_bias]}
for {set index 0} {$index < 16} {incr index} {lappend restore [unit restore_bias irestore]}
lappend restore $dummy_p

set x [row pfet_g5v0d10v5 1 8 $restore $x 0 1 left]

# ------------------------------------------------------------------------------
# Lower row: resistors
# ------------------------------------------------------------------------------
# Each resistor is drawn as an even number of 10.75 um segments in series at
# a pitch of 0.8 um, joined in met1 at alternate ends, so that both free ends
# face the bundle. R1 has 36 and R2 144, so their ratio is one of segments.
# netgen merges each back into one device.

proc resistor {segments top bottom x_left} {
    global lower_top cell_gap
    set length 10.75
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_nd \
        w 0.5 l $length nx $segments guard 1]
    lassign [place $cell $x_left $lower_top -1] x y ring_left ring_right

    set pad [expr {$length / 2.0 + 0.27}]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set xs [expr {$x + ($index - ($segments - 1) / 2.0) * 0.8}]
        set end [expr {$index % 2 ? $y + $pad : $y - $pad}]
        rect metal1 [expr {$xs - 0.25}] [expr {$end - 0.2}] [expr {$xs + 1.05}] [expr {$end + 0.2}]
    }
    set first [expr {$x - ($segments - 1) * 0.4}]
    set last  [expr {$x + ($segments - 1) * 0.4}]
    drop $bottom $first [expr {$y + $pad}]
    drop $top    $last  [expr {$y + $pad}]
    set contact [expr {$y + $length / 2.0 + 0.37}]
    rect locali $ring_left [expr {$contact - 0.085}] $first [expr {$contact + 0.085}]
    return [expr {$ring_right + $cell_gap}]
}

set x [resistor 36 vres vss 0]
set x [resistor 144 vctat vss $x]

# ------------------------------------------------------------------------------
# Lower row: core, start-up sense, cascodes and restore chain
# ------------------------------------------------------------------------------

set dummy_n {vss vss vss}
set mn2     {vres ngate ndrain}
set mn1     {vss ngate ngate}

# MN1 at the centre of the eight MN2 units
set core [list $dummy_n $mn2 $mn2 $mn2 $mn2 $mn1 $mn2 $mn2 $mn2 $mn2 $dummy_n]

set x [row nfet_01v8 4 4 $core $x $lower_top -1 left]
set x [row nfet_01v8 4 4 [list {vss ngate sense} {vss vgs vgs}] $x $lower_top -1 left]

# Follower pair of the branch, MD2 between the two units of MF
set follower {vctat lift ctat_gate}
set x [row nfet_g5v0d10v5 2 2 [list $dummy_n $follower {vgs lift lift} $follower $dummy_n] \
    $x $lower_top -1 left]
set x [row nfet_g5v0d10v5 2 1 [list $dummy_n {ngate ncas ncas} {ndrain ncas loop_out} $dummy_n] \
    $x $lower_top -1 left]

# The pair is moved 0.5 um right so that the loop_out drop of MS3 clears the
# loop_out gate drop of the mirror unit above it. Both run past the loop_out
# track, and side by side they would break met1.2.
set x [expr {$x + 0.5}]
set x [row nfet_g5v0d10v5 0.42 1 [list {sense ncas start} {loop_out start vss}] \
    $x $lower_top -1 right]

# Restore chain mirror, its diode between the two output units
set x [row nfet_g5v0d10v5 4 8 [list $dummy_n {vss restore_feed restore_bias} \
    {vss restore_feed restore_feed} {vss restore_feed restore_bias} $dummy_n] \
    $x $lower_top -1 left]

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------
# Port tracks run to the left edge of the cell.

set edge -1.0
foreach net $nets {
    set xs [lsort -real [dict get $spans $net]]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    if {$net in $ports} {set x1 $edge}
    set yt [dict get $track_y $net]
    rect metal2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
}

set index 1
foreach net $ports {
    set yt [dict get $track_y $net]
    rect metal2 $edge [expr {$yt - 0.15}] [expr {$edge + 0.3}] [expr {$yt + 0.15}]
    label $net c metal2
    port make $index
    incr index
}

# The benches probe vres and vctat, so each carries a label, though not a
# port, to stay reachable in a copy whose layout a planted fault has changed.
foreach net {vres vctat} {
    set xs [lsort -real [dict get $spans $net]]
    set yt [dict get $track_y $net]
    rect metal2 [lindex $xs 0] [expr {$yt - 0.15}] [expr {[lindex $xs 0] + 0.3}] [expr {$yt + 0.15}]
    label $net c metal2
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write bias_reference.gds
quit -noprompt
