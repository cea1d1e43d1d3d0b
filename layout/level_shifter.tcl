# ==============================================================================
# level_shifter.tcl: Magic layout of the keeper release shifter
# ==============================================================================

load level_shifter -silent

# ------------------------------------------------------------------------------
# Drawing helpers, in microns
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 square, which carries its own metal1 and metal2
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1, 0.3 um wide
proc riser {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# metal2, 0.3 um high
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# p+ bar with a contact stripe down its middle
proc tap_bar {x1 y1 x2 y2} {
    rect mvpsd $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect locali [expr {$x1 + 0.085}] [expr {$ym - 0.165}] [expr {$x2 - 0.085}] [expr {$ym + 0.165}]
        rect mvpsc [expr {$x1 + 0.165}] [expr {$ym - 0.085}] [expr {$x2 - 0.165}] [expr {$ym + 0.085}]
    } else {
        rect locali [expr {$xm - 0.165}] [expr {$y1 + 0.085}] [expr {$xm + 0.165}] [expr {$y2 - 0.085}]
        rect mvpsc [expr {$xm - 0.085}] [expr {$y1 + 0.165}] [expr {$xm + 0.085}] [expr {$y2 - 0.165}]
    }
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# pfets hang from the top rails and nfets stand on the vss rail, with the
# routing channel between them. The vdd column sits left of the divider.

set top_ring    10.78
set column(vdd) 0.0
set column(0)   5.6
set column(1)   9.0
set column(2)   12.4
set column(3)   15.8
set divider     2.2
set edge_left   -2.6
set edge_right  18.6
set edge_bottom -0.8
set edge_top    12.1

set y(inb)    4.25
set y(in)     4.85
set y(outb)   5.45
set y(out)    6.05
set y(absent) 6.65
set y(vdd)    7.25
set y(drop)   7.85

# ------------------------------------------------------------------------------
# Devices from the PDK generator
# ------------------------------------------------------------------------------
# Each device keeps the generator's own tap ring. Its gate is contacted on
# the channel side only, so the source runs straight out to the rail. half is
# the ring's half height as the generator draws it for that size.

#   name  model  w     l    half   column
set devices {
    xmpi  pfet   1     0.5  1.48   vdd
    xmni  nfet   0.5   0.5  1.205  vdd
    xmpd  pfet   0.42  1    1.19   0
    xmpg  pfet   0.42  1    1.19   1
    xmp1  pfet   0.42  1    1.19   2
    xmp2  pfet   0.42  1    1.19   3
    xmnd  nfet   1     0.5  1.455  0
    xmn3  nfet   0.42  0.5  1.165  1
    xmn1  nfet   2     0.5  1.955  2
    xmn2  nfet   2     0.5  1.955  3
}

foreach {name model w l half place} $devices {
    set x0($name) $column($place)
    set strip($name) [expr {$l / 2.0 + 0.145}]
    if {$model eq "pfet"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
                      w $w l $l nf 1 topc 0 botc 1 viagt 100]
        set centre [expr {$top_ring - $half}]
        set top($name) [expr {$top_ring - 0.80}]
        set bottom($name) [expr {$top($name) - $w}]
        set gate($name) [expr {$bottom($name) - 0.32}]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                      w $w l $l nf 1 topc 1 botc 0 viagb 100]
        set centre $half
        set bottom($name) 0.80
        set top($name) [expr {0.80 + $w}]
        set gate($name) [expr {$top($name) + 0.275}]
    }
    set mid($name) [expr {($top($name) + $bottom($name)) / 2.0}]
    getcell $cell child 0 0 parent $x0($name)um ${centre}um
    identify $name
}

# ------------------------------------------------------------------------------
# Terminal wiring
# ------------------------------------------------------------------------------

proc side_x {name side offset} {
    global x0
    return [expr {$x0($name) + ($side eq "left" ? -$offset : $offset)}]
}

# source strip up to the ring rail of a pfet, or down to that of an nfet
proc source {name side} {
    global strip top bottom top_ring
    set x [side_x $name $side $strip($name)]
    if {[string match xmp* $name]} {
        rect metal1 [expr {$x - 0.115}] $top($name) [expr {$x + 0.115}] [expr {$top_ring - 0.2}]
    } else {
        rect metal1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] $bottom($name)
    }
}

# drain strip out to its riser, 1.12 um off the gate centre
proc jog {name side} {
    global strip mid
    set x_strip [side_x $name $side $strip($name)]
    set x_riser [side_x $name $side 1.12]
    rect metal1 [expr {min($x_strip, $x_riser)}] [expr {$mid($name) - 0.1}] \
                [expr {max($x_strip, $x_riser)}] [expr {$mid($name) + 0.1}]
    return $x_riser
}

# riser from a terminal to its track, 0.2 um past the via centre
proc reach {x from net} {
    global y
    set stop [expr {$from > $y($net) ? $y($net) - 0.2 : $y($net) + 0.2}]
    riser $x $from $stop
    via $x $y($net)
}

proc drain {name side net} {
    global mid
    reach [jog $name $side] $mid($name) $net
}

proc gate {name net} {
    global gate x0
    reach $x0($name) $gate($name) $net
}

# pfet and nfet drains of one column on one riser
proc shared_drain {upper lower side net} {
    global mid y
    set x [jog $upper $side]
    jog $lower $side
    riser $x $mid($lower) $mid($upper)
    via $x $y($net)
    return $x
}

# ------------------------------------------------------------------------------
# Input inverter, vdd domain
# ------------------------------------------------------------------------------

source xmpi left
source xmni left
set x_inb [shared_drain xmpi xmni right inb]
riser 0 $gate(xmni) $gate(xmpi)
via 0 $y(in)

# vdd rail over the ring of xmpi
rect metal1 -2.0 [expr {$top_ring - 0.33}] 1.04 [expr {$top_ring + 0.07}]
reach -1.75 [expr {$top_ring - 0.33}] vdd

# ------------------------------------------------------------------------------
# vdd-absent detector
# ------------------------------------------------------------------------------
# drop stays in metal1, on a strap above the tracks

set strap [expr {$y(drop) - 0.15}]
source xmpd left
riser [jog xmpd right] $strap $mid(xmpd)
riser $x0(xmpd) $strap $gate(xmpd)
set x_drop [jog xmpg left]
riser $x_drop $strap $mid(xmpg)
rect metal1 [expr {$x0(xmpd) - 0.15}] $strap [expr {$x_drop + 0.15}] [expr {$strap + 0.3}]

drain xmpg right absent
gate  xmpg vdd
source xmnd left
drain xmnd right absent
gate  xmnd vdd

# ------------------------------------------------------------------------------
# Pull-down on out without vdd
# ------------------------------------------------------------------------------

source xmn3 left
drain xmn3 right out
gate  xmn3 absent

# ------------------------------------------------------------------------------
# Cross-coupled pair and pull-downs
# ------------------------------------------------------------------------------

source xmp1 right
source xmp2 left
source xmn1 right
source xmn2 left
set x_outb [shared_drain xmp1 xmn1 left outb]
shared_drain xmp2 xmn2 right out
gate xmp1 out
gate xmp2 outb
gate xmn1 in
gate xmn2 inb

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

track $y(inb)    [expr {$x_inb - 0.25}] [expr {$column(3) + 0.25}]
track $y(in)     $edge_left [expr {$column(2) + 0.25}]
track $y(outb)   [expr {$x_outb - 0.25}] [expr {$column(3) + 0.25}]
track $y(out)    [expr {$column(1) + 0.87}] $edge_right
track $y(absent) [expr {$column(0) + 0.87}] [expr {$column(1) + 1.37}]
track $y(vdd)    -2.0 [expr {$column(1) + 0.25}]

# ------------------------------------------------------------------------------
# Wells, rails and guard rings
# ------------------------------------------------------------------------------
# The vddh pfets share one well. It stays 2 um or more from the vdd well of
# xmpi, as the rule for HV wells on different nets needs. A p+ ring tied to
# vss encloses each domain, and the two rings share the divider bar.

rect nwell [expr {$column(0) - 1.79}] [expr {$top_ring - 2.71}] \
           [expr {$column(3) + 1.79}] [expr {$top_ring + 0.33}]
rect metal1 [expr {$column(0) - 1.29}] [expr {$top_ring - 0.33}] \
            [expr {$column(3) + 1.29}] [expr {$top_ring + 0.07}]

rect metal1 $edge_left $edge_bottom $edge_right 0.26
rect mcon [expr {$edge_left + 0.3}] -0.635 [expr {$edge_right - 0.3}] -0.465

tap_bar $edge_left $edge_bottom $edge_right [expr {$edge_bottom + 0.5}]
tap_bar $edge_left [expr {$edge_top - 0.5}] $edge_right $edge_top
tap_bar $edge_left $edge_bottom [expr {$edge_left + 0.5}] $edge_top
tap_bar [expr {$edge_right - 0.5}] $edge_bottom $edge_right $edge_top
tap_bar $divider $edge_bottom [expr {$divider + 0.5}] $edge_top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

pin vddh metal1 [expr {$column(3) - 0.5}] [expr {$top_ring - 0.3}] [expr {$column(3) + 0.5}] $top_ring
pin vdd  metal1 -1.9 [expr {$top_ring - 0.3}] -1.0 $top_ring
pin vss  metal1 0 -0.7 1.0 0
pin in   metal2 $edge_left [expr {$y(in) - 0.15}] [expr {$edge_left + 0.5}] [expr {$y(in) + 0.15}]
pin out  metal2 [expr {$edge_right - 0.5}] [expr {$y(out) - 0.15}] $edge_right [expr {$y(out) + 0.15}]

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

select top cell
gds write level_shifter
quit -noprompt
