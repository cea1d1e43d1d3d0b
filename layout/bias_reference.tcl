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

set nets        {vddh ibias iramp loop_in loop_out ncas start sense ndrain ngate vres vss}
set ports       {vddh vss ibias iramp loop_out loop_in}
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
# Upper row: 5 V PMOS mirror and start-up pull-up
# ------------------------------------------------------------------------------

set dummy_p {vddh vddh vddh}
set out_b   {vddh loop_out ibias}
set out_r   {vddh loop_out iramp}
set diode   {vddh loop_out loop_out}
set mp2     {vddh loop_in ncas}

# Common centroid of the eight ibias and four iramp units, with MP1 and MP2
# on either side of the centre.
set mirror [list $dummy_p $out_b $out_r $out_b $out_b $diode $out_r $out_b \
    $out_b $out_r $mp2 $out_b $out_b $out_r $out_b $dummy_p]

set x [row pfet_g5v0d10v5 4 8 $mirror 0 0 1 left]
set x [row pfet_g5v0d10v5 0.42 20 [list {vddh ncas start}] $x 0 1 left]

# ------------------------------------------------------------------------------
# Lower row: resistor
# ------------------------------------------------------------------------------
# The 387 um resistor is drawn as an even number of segments in series at a
# pitch of 0.8 um, joined in met1 at alternate ends, so that both free ends
# face the bundle. netgen merges them back into one device.

set segments 36
set length   [expr {387.0 / $segments}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_nd \
    w 0.5 l $length nx $segments guard 1]
lassign [place $cell 0 $lower_top -1] x y ring_left ring_right

set pad [expr {$length / 2.0 + 0.27}]
for {set index 0} {$index < $segments - 1} {incr index} {
    set xs [expr {$x + ($index - ($segments - 1) / 2.0) * 0.8}]
    set end [expr {$index % 2 ? $y + $pad : $y - $pad}]
    rect metal1 [expr {$xs - 0.25}] [expr {$end - 0.2}] [expr {$xs + 1.05}] [expr {$end + 0.2}]
}
set first [expr {$x - ($segments - 1) * 0.4}]
set last  [expr {$x + ($segments - 1) * 0.4}]
drop vss  $first [expr {$y + $pad}]
drop vres $last  [expr {$y + $pad}]
set contact [expr {$y + $length / 2.0 + 0.37}]
rect locali $ring_left [expr {$contact - 0.085}] $first [expr {$contact + 0.085}]
set x [expr {$ring_right + $cell_gap}]

# ------------------------------------------------------------------------------
# Lower row: core, start-up sense and cascodes
# ------------------------------------------------------------------------------

set dummy_n {vss vss vss}
set mn2     {vres ngate ndrain}
set mn1     {vss ngate ngate}

# MN1 at the centre of the eight MN2 units
set core [list $dummy_n $mn2 $mn2 $mn2 $mn2 $mn1 $mn2 $mn2 $mn2 $mn2 $dummy_n]

set x [row nfet_01v8 4 4 $core $x $lower_top -1 left]
set x [row nfet_01v8 4 4 [list {vss ngate sense}] $x $lower_top -1 left]
set x [row nfet_g5v0d10v5 2 1 [list $dummy_n {ngate ncas ncas} {ndrain ncas loop_out} $dummy_n] \
    $x $lower_top -1 left]

# The pair is moved 0.5 um right so that the loop_out drop of MS3 clears the
# loop_out gate drop of the mirror unit above it. Both run past the loop_out
# track, and side by side they would break met1.2.
set x [expr {$x + 0.5}]
set x [row nfet_g5v0d10v5 0.42 1 [list {sense ncas start} {loop_out start vss}] \
    $x $lower_top -1 right]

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

# The benches probe vres, so it carries a label, though not a port, to stay
# reachable in a copy whose layout a planted fault has changed.
set xs [lsort -real [dict get $spans vres]]
set yt [dict get $track_y vres]
rect metal2 [lindex $xs 0] [expr {$yt - 0.15}] [expr {[lindex $xs 0] + 0.3}] [expr {$yt + 0.15}]
label vres c metal2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write bias_reference.gds
quit -noprompt
