# ==============================================================================
# injection_unit.tcl: Magic layout of one array unit
# ==============================================================================

load injection_unit -silent

# ------------------------------------------------------------------------------
# Drawing helpers, in microns
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with 0.085 um of both metals round the cut on every side
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square via2 $x $y 0.28
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
# The unit is drawn 12 x 9.62 um, the n-well's height, and tiles at a 12 um
# pitch in x, so ten units keep the 120 um rows of the array estimate. It is
# 0.62 um taller than the estimated 9 um, which the 14 um row pitch absorbs.
# Every strap runs from edge to edge and joins its neighbour's on abutment,
# and the wells of neighbours stand 3.39 um apart.

set width    12.0
set centre_x 6.0
set centre_y 4.81

# ------------------------------------------------------------------------------
# Device from the PDK generator
# ------------------------------------------------------------------------------
# Gate contacts on the top side only, so the source strips run straight down
# to the vddh bus. The generator puts its drain strips at both ends, so the
# five even strips are wired as source and the four odd ones as drain, which
# keeps the junction areas of the schematic.

set w     7
set l     0.5
set nf    8
set pitch [expr {$l + 0.29}]

set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
              w $w l $l nf $nf guard 1 topc 1 botc 0 viagate 100]
getcell $cell child 0 0 parent ${centre_x}um ${centre_y}um
identify xm1

# With no bottom contact the generator centres the diffusion 0.18 um below
# the cell origin, and its ring contacts lie 4.335 um below it.
set diffusion_mid    [expr {$centre_y - 0.18}]
set diffusion_bottom [expr {$diffusion_mid - $w / 2.0}]
set diffusion_top    [expr {$diffusion_mid + $w / 2.0}]
set ring_bottom      [expr {$centre_y - 4.335}]

proc strip_x {index} {
    global centre_x nf pitch
    return [expr {$centre_x + ($index - $nf / 2.0) * $pitch}]
}

# ------------------------------------------------------------------------------
# Gate bus
# ------------------------------------------------------------------------------
# met1, 1 um wide, over the gate pads and across the ring's li

set gate_bottom [expr {$diffusion_top + 0.205}]
set gate_top    [expr {$gate_bottom + 1.0}]
rect metal1 0 $gate_bottom $width $gate_top

# ------------------------------------------------------------------------------
# Source: vddh bus, ring tie and met3 strap
# ------------------------------------------------------------------------------

set bus_bottom 0.15
set bus_top    [expr {$diffusion_bottom - 0.14}]
rect metal1 0 $bus_bottom $width $bus_top
rect mcon [expr {$centre_x - 3.5}] [expr {$ring_bottom - 0.085}] \
          [expr {$centre_x + 3.5}] [expr {$ring_bottom + 0.085}]

for {set index 0} {$index <= $nf} {incr index 2} {
    set x [strip_x $index]
    rect metal1 [expr {$x - 0.115}] [expr {$bus_top - 0.1}] [expr {$x + 0.115}] [expr {$diffusion_bottom + 0.1}]
}

set tie_y [expr {($bus_bottom + $bus_top) / 2.0}]
rect metal2 0 [expr {$tie_y - 0.32}] $width [expr {$tie_y + 0.32}]
foreach x {1.0 3.0 5.0 7.0 9.0 11.0} {
    via1 $x $tie_y
}
foreach x {2.0 4.0 6.0 8.0 10.0} {
    via2 $x $tie_y
}

set strap_bottom $bus_bottom
set strap_top    [expr {$strap_bottom + 8.0}]
rect metal3 0 $strap_bottom $width $strap_top

# ------------------------------------------------------------------------------
# Drain: out strap
# ------------------------------------------------------------------------------

set drain_bottom [expr {$tie_y + 0.32 + 0.3}]
set drain_top    [expr {$diffusion_top - 0.2}]
rect metal2 0 $drain_bottom $width $drain_top

for {set index 1} {$index < $nf} {incr index 2} {
    set x [strip_x $index]
    for {set y [expr {$diffusion_bottom + 0.35}]} {$y < $drain_top - 0.15} {set y [expr {$y + 0.6}]} {
        via1 $x $y
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

pin vddh metal3 0 $strap_bottom 1.0 [expr {$strap_bottom + 1.0}]
pin pg   metal1 0 $gate_bottom 1.0 $gate_top
pin out  metal2 0 $drain_bottom 1.0 [expr {$drain_bottom + 1.0}]

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

select top cell
gds write injection_unit
quit -noprompt
