# ==============================================================================
# gate_driver.tcl: Magic layout of the slew-controlled gate driver
# ==============================================================================

load gate_driver -silent

# ------------------------------------------------------------------------------
# Deferred drawing, in microns
# ------------------------------------------------------------------------------
# Each slab (one row of devices and its track bundle) is recorded with its
# near row edge at y = 0 and painted once the slabs are stacked, so that no
# row needs its height before it is drawn.

set slab  top
set stack {}

proc um {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    global slab shapes
    dict lappend shapes $slab [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                                           [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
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

proc place {cell x y bottom top name} {
    global slab cells
    dict lappend cells $slab [list $cell $x $y $bottom $top $name]
}

# A terminal is joined to the track of its net by a met2 riser. Kind via
# puts a via1 on the met1 below it, and kind wire finds met2 there already.
proc terminal {net x y {kind via}} {
    global slab terminals
    dict lappend terminals $slab [list $net $x $y $kind]
}

proc new_slab {name side {margin 1.2}} {
    global slab slab_side slab_margin stack
    set slab $name
    set slab_side($name) $side
    set slab_margin($name) $margin
    lappend stack $name
}

proc side {} {
    global slab slab_side
    return $slab_side($slab)
}

proc extent {name} {
    global shapes cells
    set low 1e9
    set high -1e9
    foreach shape [dict get $shapes $name] {
        set low  [expr {min($low, [lindex $shape 2])}]
        set high [expr {max($high, [lindex $shape 4])}]
    }
    foreach cell [dict get $cells $name] {
        set low  [expr {min($low, [lindex $cell 3])}]
        set high [expr {max($high, [lindex $cell 4])}]
    }
    return [list $low $high]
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

# vss p+ ring round a row of wells, tied at its lower left corner
proc substrate_ring {right} {
    global slab
    set left  -2.6
    set right [expr {$right + 0.4}]
    set top   [expr {[lindex [extent $slab] 1] + 1.5}]
    tap_bar $left -2.4 $right -1.9
    tap_bar $left $top $right [expr {$top + 0.5}]
    tap_bar $left -2.4 [expr {$left + 0.5}] [expr {$top + 0.5}]
    tap_bar [expr {$right - 0.5}] -2.4 $right [expr {$top + 0.5}]
    square mcon [expr {$left + 0.25}] -2.15 0.17
    terminal vss [expr {$left + 0.25}] -2.15
}

# ------------------------------------------------------------------------------
# Transistors from the PDK generator
# ------------------------------------------------------------------------------
# Every device keeps the generator's guard ring, with gate contacts on both
# sides of the channel. The gate pads of each side are strapped in met1 and
# the straps meet in a joiner 0.5 um right of the ring, where the gate riser
# starts, because a riser between the strips of an L = 0.15 um finger would
# break met2 spacing. Below 0.3 um of length the generator alternates the
# gate contacts from finger to finger, and its strip pitch is wider. The
# strip vias of a single short finger are staggered, since 0.44 um is too
# close for two via pads side by side.

proc ring_of {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc device {name model w l nf source gate drain body x_left} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 1]
    lassign [ring_of $cell] half_x half_y
    set s  [side]
    set cx [expr {$x_left + $half_x}]
    set cy [expr {-$s * $half_y}]
    place $cell $cx $cy [expr {$cy - $half_y - 0.5}] [expr {$cy + $half_y + 0.5}] $name

    set alternate [expr {$nf > 1 && $l < 0.3}]
    set pitch [expr {$l + ($alternate ? 0.33 : 0.29)}]
    set stagger [expr {$pitch < 0.47 ? 0.25 : 0}]
    for {set index 0} {$index <= $nf} {incr index} {
        set x [expr {$cx + ($index - $nf / 2.0) * $pitch}]
        set y [expr {$cy + ($index % 2 ? $stagger : -$stagger)}]
        terminal [expr {$index % 2 ? $drain : $source}] $x $y
    }

    set gap   [expr {[string match p* $model] ? 0.205 : 0.16}]
    set inner [expr {$w / 2.0 + $gap}]
    set pad   [expr {max($l / 2.0 - 0.02, 0.145)}]
    set joint [expr {$cx + $half_x + 0.5}]
    set first [expr {$cx - ($nf - 1) * $pitch / 2.0}]
    foreach edge {-1 1} {
        set start [expr {$alternate && $edge > 0 ? $first + $pitch : $first}]
        rect metal1 [expr {$start - $pad}] [expr {$cy + $edge * $inner}] \
                    [expr {$joint + 0.115}] [expr {$cy + $edge * ($inner + 0.23)}]
    }
    set middle [expr {$inner + 0.115}]
    rect metal1 [expr {$joint - 0.115}] [expr {$cy - $middle}] [expr {$joint + 0.115}] [expr {$cy + $middle}]
    terminal $gate $joint [expr {$cy + $s * $middle}]

    # ring tie at the corner facing the bundle
    square mcon $x_left 0 0.17
    terminal $body $x_left 0
    return $joint
}

proc devices {list x_left gap} {
    foreach {name model w l nf source gate drain body} $list {
        set x_left [expr {[device $name $model $w $l $nf $source $gate $drain $body $x_left] + $gap}]
    }
    return $x_left
}

# ------------------------------------------------------------------------------
# Finger rows: sink array and ramp mirror
# ------------------------------------------------------------------------------
# Single nfet_01v8 fingers, each in its own diffusion, at a pitch of L plus
# 0.86 um, gate contacts on the bundle side. Sources drop to a met1 rail on
# the far side of the ring, drains rise to their tracks, and each run of
# fingers between dummies shares one met1 gate strap with a single riser at
# its left end. The sink diode and the restore fingers take their gates from
# isink, each by its own riser, and the strap crosses them in met3, because
# a second sg riser would carry the sg track along the drain tracks to the
# middle of the row.

proc finger_row {name w l gate tokens {x_left 0} {model nfet_01v8}} {
    set nf    [llength $tokens]
    set s     [side]
    set cell  [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
                   doverlap 0 guard 1 topc [expr {$s > 0}] botc [expr {$s < 0}]]
    lassign [ring_of $cell] half_x half_y
    set cx    [expr {$x_left + $half_x}]
    set cy    [expr {-$s * $half_y}]
    set yc    [expr {$cy - $s * 0.155}]
    set far   [expr {$cy - $s * $half_y}]
    set edge  [expr {$w / 2.0 - 0.155}]
    set pad   [expr {$cy + $s * ($edge + 0.355)}]
    set pitch [expr {$l + 0.86}]
    set reach [expr {$l / 2.0 + 0.145}]
    set flank [expr {$l / 2.0 - 0.02}]
    place $cell $cx $cy [expr {$cy - $half_y - 0.3}] [expr {$cy + $half_y + 0.3}] $name

    rect metal1 $x_left [expr {$far - 0.115}] [expr {$x_left + 2 * $half_x}] [expr {$far + 0.115}]
    rect mcon [expr {$x_left + 0.2}] [expr {$far - 0.085}] [expr {$x_left + 2 * $half_x - 0.2}] [expr {$far + 0.085}]
    terminal vss $x_left $far

    set strap  {}
    set riser  0
    set bridge {}
    set index  0
    foreach token [concat $tokens dummy] {
        set xg [expr {$cx + ($index - ($nf - 1) / 2.0) * $pitch}]
        incr index
        if {$token in {dummy diode restore} && [llength $strap]} {
            rect metal1 [expr {[lindex $strap 0] - $flank}] [expr {$cy + $s * ($edge + 0.16)}] \
                        [expr {[lindex $strap end] + $flank}] [expr {$cy + $s * ($edge + 0.39)}]
            if {!$riser} {
                terminal $gate [expr {[lindex $strap 0] - 0.25}] $pad
                set riser 1
            }
            if {$token in {diode restore}} {
                set bridge [expr {[lindex $strap end] - 0.25}]
            }
            set strap {}
        }
        if {$token eq "dummy"} {
            set riser  0
            set bridge {}
        }
        if {$index > $nf} break

        set xs [expr {$xg - $reach}]
        set xd [expr {$xg + $reach}]
        rect metal1 [expr {$xs - 0.115}] $yc [expr {$xs + 0.115}] $far
        switch $token {
            dummy {
                rect metal1 [expr {$xd - 0.115}] $yc [expr {$xd + 0.115}] $far
                rect locali [expr {$xg - 0.085}] [expr {$cy + $s * ($edge + 0.275)}] \
                            [expr {$xg + 0.085}] [expr {$cy + $s * $half_y}]
            }
            diode {
                terminal isink $xd $yc
                terminal isink [expr {$xg - 0.25}] $pad
            }
            restore {
                terminal restore_drain $xd $yc
                terminal isink [expr {$xg - 0.25}] $pad
            }
            default {
                terminal $token $xd $yc
                lappend strap $xg
                if {$bridge ne ""} {
                    set xb [expr {$xg - 0.25}]
                    foreach x [list $bridge $xb] {
                        via1 $x $pad
                        via2 $x $pad
                    }
                    rect metal3 [expr {$bridge - 0.2}] [expr {$pad - 0.2}] [expr {$xb + 0.2}] [expr {$pad + 0.2}]
                    set bridge {}
                }
            }
        }
    }
    return [expr {$x_left + 2 * $half_x}]
}

# ------------------------------------------------------------------------------
# Standard cell row
# ------------------------------------------------------------------------------
# Kit cells abut on their rails, with a tap cell at the start and then every
# 10 um or less. Each pin is reached by an mcon on its li at the point where
# the cell's own label sits, or at another point of the pin's li where the
# met1 pad clears the rails.

set pin_at {
    buf_1         {A {0.23 1.19}  X {1.14 1.87}}
    inv_16        {A {0.23 1.19}  Y {6.67 1.19}}
    nor2_4        {A {0.695 1.19}  B {2.995 1.19}  Y {3.91 1.53}}
    dlygate4sd3_1 {A {0.69 1.19}  X {3.47 1.19}}
    inv_1         {A {0.445 1.19}  Y {0.905 1.19}}
    inv_2         {A {0.23 1.19}  Y {0.69 1.19}}
    inv_8         {A {1.15 1.19}  Y {3.91 1.19}}
    nand2_1       {A {1.145 1.19}  B {0.225 1.19}  Y {0.685 1.19}}
    nand3_1       {A {1.615 1.19}  B {1.155 1.19}  C {0.235 1.19}  Y {0.68 2.0}}
    nor2_1        {A {1.15 1.19}  B {0.23 1.19}  Y {0.69 1.19}}
    or2_4         {A {1.155 1.19}  B {0.235 1.19}  X {2.07 0.82}}
}

proc kit_width {type} {
    set cell sky130_fd_sc_hd__$type
    if {[cellname list exists $cell] == 0} {
        load $cell -silent
        load gate_driver -silent
    }
    return [expr {[lindex [cellname list property $cell FIXED_BBOX] 2] / 200.0}]
}

proc kit_cell {type x name} {
    set y [row_bottom]
    place sky130_fd_sc_hd__$type $x $y [expr {$y - 0.24}] [expr {$y + 2.96}] $name
    return [expr {$x + [kit_width $type]}]
}

# the rail at y = 0 is the one beside the bundle
proc row_bottom {} {
    return [expr {[side] > 0 ? -2.72 : 0}]
}

proc standard_cells {list} {
    global pin_at
    set y    [row_bottom]
    set x    [kit_cell tapvpwrvgnd_1 0 tap0]
    set tap  0
    set taps 0
    foreach {name type pins} $list {
        if {$x + [kit_width $type] - $tap > 10} {
            set tap $x
            set x [kit_cell tapvpwrvgnd_1 $x tap[incr taps]]
        }
        foreach {pin net} $pins {
            lassign [dict get $pin_at $type $pin] px py
            square mcon [expr {$x + $px}] [expr {$y + $py}] 0.17
            terminal $net [expr {$x + $px}] [expr {$y + $py}]
        }
        set x [kit_cell $type $x $name]
    }
    set x [kit_cell tapvpwrvgnd_1 $x tap_end]

    # rails run on to the left, where the supply risers leave them
    rect metal1 -1.5 [expr {$y - 0.24}] 0 [expr {$y + 0.24}]
    rect metal1 -1.5 [expr {$y + 2.48}] 0 [expr {$y + 2.96}]
    terminal vss -1.2 $y
    terminal vdd -0.5 [expr {$y + 2.72}]
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# The bottom plate takes a via2 beside the capm. The top plate leaves on a
# met4 tab past the edge of the bottom plate and comes down through via3 and
# via2 to its riser. The met3 landing stands 1.3 um off the bottom plate,
# for capm.2b and capm.11.

proc capacitor {name w top bottom x_left} {
    set s    [side]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    set half [expr {$w / 2.0}]
    set cx   [expr {$x_left + $half + 0.93}]
    set cy   [expr {-$s * ($half + 2.6)}]
    place $cell $cx $cy [expr {$cy - $half - 2.6}] [expr {$cy + $half + 2.6}] $name

    set xt [expr {$cx - 0.73}]
    rect metal4 [expr {$xt - 0.5}] [expr {$cy + $s * ($half - 0.3)}] \
                [expr {$xt + 0.5}] [expr {$cy + $s * ($half + 2.45)}]
    rect metal3 [expr {$xt - 0.35}] [expr {$cy + $s * ($half + 1.5)}] \
                [expr {$xt + 0.35}] [expr {$cy + $s * ($half + 2.45)}]
    square via3 $xt [expr {$cy + $s * ($half + 2.2)}] 0.32
    via2 $xt [expr {$cy + $s * ($half + 1.75)}]
    terminal $top $xt [expr {$cy + $s * ($half + 1.75)}] wire

    set xb [expr {$cx + $half - 0.23}]
    via2 $xb [expr {$cy + $s * ($half - 0.3)}]
    terminal $bottom $xb [expr {$cy + $s * ($half - 0.3)}] wire
    return [expr {$x_left + $w + 1.86 + 1.5}]
}

proc capacitors {list x_left} {
    foreach {name w top bottom} $list {
        set x_left [capacitor $name $w $top $bottom $x_left]
    }
    return $x_left
}

# ------------------------------------------------------------------------------
# vddh domain: replica, keeper, kick follower, stop diodes, vdd detector,
# drain term mirror
# ------------------------------------------------------------------------------
# The replica is three units of the array's 8 x 7/0.5 PMOS. n-wells stand
# 3 um apart, clear of the 2 um that nwell.8 asks of 5 V wells. A vss p+
# ring round the whole row parts the vddh wells from the vdd domain.

new_slab vddh -1 3.2

#   name    model           w     l    nf  source      gate        drain       body
set replica_unit {pfet_g5v0d10v5 7 0.5 8 vddh pg pg vddh}
set right [devices [list \
    xmrep_a {*}$replica_unit \
    xmrep_b {*}$replica_unit \
    xmrep_c {*}$replica_unit \
    xmkeep  pfet_g5v0d10v5  0.42  4    1   vddh        kgate       pg          vddh \
    xmkf    pfet_g5v0d10v5  12.5  0.5  48  pg          kick_ref    kick_top    vddh \
    xmkd1   pfet_g5v0d10v5  0.42  0.5  1   vddh        kick_diode  kick_diode  vddh \
    xmkd2   pfet_g5v0d10v5  7     0.5  8   kick_diode  kick_ref    kick_ref    vddh \
    xmabd   pfet_g5v0d10v5  0.42  1    1   vddh        absent_drop absent_drop vddh \
    xmabg   pfet_g5v0d10v5  0.42  1    1   absent_drop vdd         vdd_absent  vddh \
    xmdtp1  pfet_g5v0d10v5  5     0.5  2   vddh        dt_mirror   dt_mirror   vddh \
    xmdtp2  pfet_g5v0d10v5  5     0.5  2   vddh        dt_mirror   pg          vddh \
] 0 2.6]
substrate_ring $right

# ------------------------------------------------------------------------------
# Cascode bias domain: enable pull-ups, bit pass gates, restore gate drive
# ------------------------------------------------------------------------------
# Every PMOS here has its well on icascode, which sits below vddh, so the
# row has its own vss p+ ring like the vddh row.

new_slab pullups -1 3.2

set right [devices {
    xmebp    pfet_g5v0d10v5  6     0.5  4  icascode  enable_fast_b  enable_base    icascode
    xmebitp  pfet_g5v0d10v5  6     0.5  4  icascode  enable_fast_b  enable_bits    icascode
    xmunsafe pfet_g5v0d10v5  2     0.5  1  icascode  vdd            enable_unsafe  icascode
    xmrgp    pfet_g5v0d10v5  1     0.5  1  icascode  res_on         restore_gate   icascode
    xmgp4    pfet_g5v0d10v5  5     0.5  4  enable_4  strength4_b    enable_bits    icascode
    xmgp3    pfet_g5v0d10v5  5     0.5  2  enable_3  strength3_b    enable_bits    icascode
    xmgp2    pfet_g5v0d10v5  5     0.5  1  enable_2  strength2_b    enable_bits    icascode
    xmgp1    pfet_g5v0d10v5  2.5   0.5  1  enable_1  strength1_b    enable_bits    icascode
    xmgp0    pfet_g5v0d10v5  1.5   0.5  1  enable_0  strength0_b    enable_bits    icascode
} 0 2.6]
substrate_ring $right

# ------------------------------------------------------------------------------
# 5 V NMOS: enable pull-downs and clamps, vdd detector, bit gates
# ------------------------------------------------------------------------------
# The enables swing in antiphase to enable_fast_b and charge from icascode,
# so this row and the pull-ups stand between the vddh row and the cascodes,
# which keeps all three nets short.

new_slab gates 1

devices {
    xmebn       nfet_g5v0d10v5  2     0.5  2  vss       enable_fast_b  enable_base    vss
    xmebitn     nfet_g5v0d10v5  2     0.5  2  vss       enable_fast_b  enable_bits    vss
    xmebsafe    nfet_g5v0d10v5  2     0.5  1  vss       enable_unsafe  enable_base    vss
    xmebitsafe  nfet_g5v0d10v5  2     0.5  1  vss       enable_unsafe  enable_bits    vss
    xmebclamp   nfet_g5v0d10v5  0.42  0.5  1  vss       vdd_absent     enable_base    vss
    xmebitclamp nfet_g5v0d10v5  0.42  0.5  1  vss       vdd_absent     enable_bits    vss
    xmcbclamp   nfet_g5v0d10v5  1     0.5  1  vss       vdd_absent     icascode       vss
    xmabn       nfet_g5v0d10v5  1     0.5  1  vss       vdd            vdd_absent     vss
    xmunsafen   nfet_g5v0d10v5  0.42  20   1  vss       vdd            enable_unsafe  vss
    xmrgn       nfet_g5v0d10v5  1     0.5  1  vss       res_on         restore_gate   vss
    xmgn4       nfet_g5v0d10v5  4     0.5  1  enable_4  strength4      enable_bits    vss
    xmgoff4     nfet_g5v0d10v5  1     0.5  1  vss       strength4_b    enable_4       vss
    xmgn3       nfet_g5v0d10v5  2     0.5  1  enable_3  strength3      enable_bits    vss
    xmgoff3     nfet_g5v0d10v5  1     0.5  1  vss       strength3_b    enable_3       vss
    xmgn2       nfet_g5v0d10v5  1     0.5  1  enable_2  strength2      enable_bits    vss
    xmgoff2     nfet_g5v0d10v5  1     0.5  1  vss       strength2_b    enable_2       vss
    xmgn1       nfet_g5v0d10v5  1     0.5  1  enable_1  strength1      enable_bits    vss
    xmgoff1     nfet_g5v0d10v5  1     0.5  1  vss       strength1_b    enable_1       vss
    xmgn0       nfet_g5v0d10v5  1     0.5  1  enable_0  strength0      enable_bits    vss
    xmgoff0     nfet_g5v0d10v5  1     0.5  1  vss       strength0_b    enable_0       vss
} 0 1.6

# ------------------------------------------------------------------------------
# Standard cells: kick delay, ramp state, enables
# ------------------------------------------------------------------------------

new_slab cells 1

standard_cells {
    xdly1   dlygate4sd3_1  {A inject      X delay_1}
    xdly2   dlygate4sd3_1  {A delay_1     X delay_2}
    xstop   inv_8          {A delay_2     Y kick_stop_b}
    xinjb   inv_1          {A inject      Y inject_b}
    xswen   or2_4          {A inject      B active  X sw_en}
    xramp   nor2_1         {A inject      B enable_fast_b  Y ramping}
    xhold   inv_1          {A ramping     Y hold}
    xdone   buf_1          {A done_sense  X done}
    xresn   nand3_1        {A restore     B inject_b  C hold  Y res_on}
    xenf    nor2_4         {A inject      B active  Y enable_fast_b}
    xenbn   inv_2          {A sw_en       Y enable_base_b}
    xsb0    inv_1          {A strength0   Y strength0_b}
    xsb1    inv_1          {A strength1   Y strength1_b}
    xenn1   nand2_1        {A sw_en       B strength1  Y enable_1_b}
    xsb2    inv_1          {A strength2   Y strength2_b}
    xenn2   nand2_1        {A sw_en       B strength2  Y enable_2_b}
    xsb3    inv_1          {A strength3   Y strength3_b}
    xenn3   nand2_1        {A sw_en       B strength3  Y enable_3_b}
    xsb4    inv_1          {A strength4   Y strength4_b}
    xenn4   nand2_1        {A sw_en       B strength4  Y enable_4_b}
}

# ------------------------------------------------------------------------------
# Kick switches and 5 V NMOS: kick cascode, switch cascodes, replica, restore
# ------------------------------------------------------------------------------
# The kick switches lead the row, beside the native cascode above them, so
# that inject and kick_mid stay short. Wiring on inject delays the turn-on
# directly. MCBR copies one sink finger's cascode, so it stands at the end
# of the cascodes, and the restore cascode and switch follow it. The
# kick_top restore MKRF stands beside the native cascode on the same net,
# and the drain term pair and its tail cascode close the row, on pg.

new_slab cascode -1

devices {
    xmkt   nfet_01v8       12    0.15 8   vss          inject       kick_low  vss
    xmks   nfet_01v8       12    0.15 8   kick_low     kick_stop_b  kick_mid  vss
    xmkc   nfet_05v0_nvt   15    0.9  20  kick_mid     vdd          kick_top  vss
    xmkrf  nfet_05v0_nvt   6     0.9  2   kick_top     kick_diode   vddh      vss
    xmkrc  nfet_g5v0d10v5  1     0.5  1   kick_sink    vdd          kick_ref  vss
    xmcb   nfet_g5v0d10v5  12.4  0.5  4   drain_base   enable_base  pg        vss
    xmc4   nfet_g5v0d10v5  12    0.5  2   drain_4      enable_4     pg        vss
    xmc3   nfet_g5v0d10v5  12    0.5  1   drain_3      enable_3     pg        vss
    xmc2   nfet_g5v0d10v5  6     0.5  1   drain_2      enable_2     pg        vss
    xmc1   nfet_g5v0d10v5  3     0.5  1   drain_1      enable_1     pg        vss
    xmc0   nfet_g5v0d10v5  1.6   0.5  1   drain_0      enable_0     pg        vss
    xmcbr  nfet_g5v0d10v5  0.42  1    1   cascode_foot icascode     icascode  vss
    xmcr   nfet_g5v0d10v5  4     0.5  2   restore_drain restore_gate irestore vss
    xmrsw  nfet_g5v0d10v5  2     0.5  1   isink        restore_gate irestore  vss
    xmdtn1 nfet_g5v0d10v5  8     0.5  1   dt_tail      pg           dt_mirror vss
    xmdtn2 nfet_g5v0d10v5  8     0.5  1   dt_tail      vdd          pg        vss
    xmdtc  nfet_g5v0d10v5  5     0.5  1   dt_sink      enable_base  dt_tail   vss
} 0 1.6

# ------------------------------------------------------------------------------
# Sink array
# ------------------------------------------------------------------------------
# Each bit takes its fingers at evenly spaced places along one sequence, so
# every bit spreads over the whole array with its centroid at the middle.
# The sequence is folded into rows with a dummy at each end. The diode
# finger stands in the middle of the second row, the nearest place to that
# centroid, between the four restore fingers, two on each side. The drain
# term pair's tail takes 15 fingers of the same sequence, so it tracks the
# base sink.
#
# MCBF's four low-Vt fingers form their own row of the same fingers at the
# right end of the diode's row, with a dummy at each end.

set bits {drain_base 248 drain_4 120 drain_3 60 drain_2 30 drain_1 15 drain_0 8 dt_sink 15}
set rows 4
set centre {restore restore diode restore restore}

set sequence {}
foreach {net count} $bits {
    for {set index 0} {$index < $count} {incr index} {
        lappend sequence [list [expr {($index + 0.5) / $count}] $net]
    }
}
set sequence [lmap item [lsort -real -index 0 $sequence] {lindex $item 1}]
set per_row  [expr {int(ceil(([llength $sequence] + [llength $centre]) / double($rows)))}]
set sequence [linsert $sequence [expr {$per_row + ($per_row - [llength $centre]) / 2}] {*}$centre]

for {set row 0} {$row < $rows} {incr row} {
    set fingers [lrange $sequence [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]]
    while {[llength $fingers] < $per_row} {lappend fingers dummy}
    new_slab sink$row [expr {$row % 2 ? -1 : 1}]
    set right [finger_row xsink$row 1 0.5 sg [concat dummy $fingers dummy]]
    if {$row == 1} {
        finger_row xmcbf 1 0.5 cascode_foot {
            dummy cascode_foot cascode_foot cascode_foot cascode_foot dummy
        } [expr {$right + 1.6}] nfet_01v8_lvt
    }
}

# ------------------------------------------------------------------------------
# Ramp: hold gates, kickback trims and ramp mirror
# ------------------------------------------------------------------------------
# The devices on sg stand in this row beside the sink array. The ramp mirror
# is seven L = 8 fingers, MRD's three of 1 um between MRM's four of
# 0.9 um, so the two share a centroid, with a dummy finger at each end.
# The widths differ, so each finger is its own generator cell in its own
# ring, and the rings stand 0.6 um apart.

new_slab ramp 1

set x [devices {
    xmholdn  nfet_05v0_nvt  4     0.9   4  sg           hold         isink        vss
    xmholdp  pfet_01v8      4     0.15  4  sg           ramping      isink        vdd
    xmdn     nfet_01v8      6     0.5   1  vss          sg           done_sense   vss
} 0 1.6]
set x [capacitors {
    xcqb     4.31   enable_base_b  sg
    xcq2     2.0    enable_2_b     sg
    xcq3     2.12   enable_3_b     sg
    xcq4     3.0    enable_4_b     sg
} $x]
set index 0
foreach {token w} {
    dummy 1  ramp_source 0.9  iramp 1  ramp_source 0.9  iramp 1
    ramp_source 0.9  iramp 1  ramp_source 0.9  dummy 1
} {
    set x [expr {[finger_row xmramp[incr index] $w 8 iramp [list $token] $x] + 0.6}]
}
devices {
    xmrs     nfet_01v8      1     0.15  1  ramp_source  ramping      sg           vss
} [expr {$x + 1.6}] 1.6

# ------------------------------------------------------------------------------
# Ramp capacitors
# ------------------------------------------------------------------------------
# CRAMP, CT0 and CT1 are one, two and four MIM units of 11.07 um in one row,
# each capacitor's units placed symmetrically about CRAMP in the middle, and
# a dummy unit with both plates on vss closes each end. Every unit sees the
# same neighbours across the row, the bundle on one side and the next slab
# on the other. The toff switches stand at the left end, so the two floating
# plates carry no more wire than the row's length.

new_slab ramp_caps 1

set x [devices {
    xmt0     nfet_01v8      2     0.15  1  vss          toff0        toff_cap_0   vss
    xmt1     nfet_01v8      2     0.15  1  vss          toff1        toff_cap_1   vss
} 0 1.6]

set units {}
set index 0
foreach plate {dummy toff_cap_1 toff_cap_0 toff_cap_1 vss toff_cap_1 toff_cap_0 toff_cap_1 dummy} {
    if {$plate eq "dummy"} {
        lappend units xcunit[incr index] 11.07 vss vss
    } else {
        lappend units xcunit[incr index] 11.07 sg $plate
    }
}
capacitors $units $x

# ------------------------------------------------------------------------------
# Ramp state, restore timer and stop reference sinks
# ------------------------------------------------------------------------------
# The stop reference's bit units follow its two sinks on isink, each bit's
# two halves side by side.

new_slab state 1

set x [devices {
    xmkrm    nfet_01v8      0.6   0.5   1  vss          isink        kick_sink    vss
    xmkrb    nfet_01v8      0.56  0.5   1  vss          isink        stop_split   vss
    xmreset  nfet_01v8      2     0.15  1  vss          done         active       vss
    xmleak   nfet_01v8      0.42  4     1  vss          isink        active       vss
    xmdp     pfet_01v8      0.42  8     1  vdd          vss          done_sense   vdd
    xmset    pfet_01v8      4     0.15  1  vdd          inject_b     active       vdd
    xmrset   pfet_01v8      1     0.15  1  vdd          hold         restore      vdd
    xmrbleed nfet_01v8      0.42  4     1  vss          isink        restore      vss
    xmkso4   nfet_g5v0d10v5 1     1    15  stop_split   strength4    kick_diode   vss
    xmksd4   nfet_g5v0d10v5 1     1    15  stop_split   strength4_b  vdd          vss
    xmkso3   nfet_g5v0d10v5 1     1     7  stop_split   strength3    kick_diode   vss
    xmksd3   nfet_g5v0d10v5 1     1     7  stop_split   strength3_b  vdd          vss
    xmkso2   nfet_g5v0d10v5 1     1     4  stop_split   strength2    kick_diode   vss
    xmksd2   nfet_g5v0d10v5 1     1     4  stop_split   strength2_b  vdd          vss
    xmkso1   nfet_g5v0d10v5 1     1     2  stop_split   strength1    kick_diode   vss
    xmksd1   nfet_g5v0d10v5 1     1     2  stop_split   strength1_b  vdd          vss
    xmkso0   nfet_g5v0d10v5 1     1     1  stop_split   strength0    kick_diode   vss
    xmksd0   nfet_g5v0d10v5 1     1     1  stop_split   strength0_b  vdd          vss
} 0 1.6]
capacitors {xcactive 16 active vss  xcrestore 15 restore vss} $x

# ------------------------------------------------------------------------------
# Sink gate reservoir and cascode bias hold
# ------------------------------------------------------------------------------
# Ten 30 um MIM units in two rows of five, six on isink and four on
# icascode, the bottom plates on vss.

new_slab reservoir 1

capacitors {
    xcres1 30 isink vss  xcres2 30 isink vss  xcres3 30 isink vss
    xcres4 30 isink vss  xcres5 30 isink vss
} 0

new_slab hold 1

capacitors {
    xcres6 30 isink vss  xccb1 30 icascode vss  xccb2 30 icascode vss
    xccb3 30 icascode vss  xccb4 30 icascode vss
} 0

# ------------------------------------------------------------------------------
# Kick stop reference hold
# ------------------------------------------------------------------------------
# CKREF, five 32 um MIM units from kick_ref to vddh, the bottom plates on
# vddh. The row stands last, so that it lengthens no other net's spine.

new_slab kick_hold 1

capacitors {
    xckref1 32 kick_ref vddh  xckref2 32 kick_ref vddh  xckref3 32 kick_ref vddh
    xckref4 32 kick_ref vddh  xckref5 32 kick_ref vddh
} 0

# ------------------------------------------------------------------------------
# Bundles
# ------------------------------------------------------------------------------
# Every terminal rises in met2 straight to the met1 track of its net in the
# bundle beside its own row.

set track_pitch 0.5
foreach name $stack {
    set slab $name
    set s $slab_side($name)
    set nets {}
    foreach item [dict get $terminals $name] {
        set net [lindex $item 0]
        if {$net ni $nets} {lappend nets $net}
    }
    foreach item [dict get $terminals $name] {
        lassign $item net x y kind
        set yt [expr {$s * ($slab_margin($name) + [lsearch $nets $net] * $track_pitch)}]
        if {$kind eq "via"} {via1 $x $y}
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
        via1 $x $yt
        dict lappend span($name) $net $x
        set track($name,$net) $yt
    }
}

# ------------------------------------------------------------------------------
# Stacking
# ------------------------------------------------------------------------------

set cursor 0
set spine_start 0
foreach name $stack {
    lassign [extent $name] low high
    set offset($name) [expr {$cursor - $high}]
    set cursor [expr {$offset($name) + $low - 3.0}]
    foreach shape [dict get $shapes $name] {
        set spine_start [expr {min($spine_start, [lindex $shape 1] - 2.0)}]
    }
}

# ------------------------------------------------------------------------------
# Spine
# ------------------------------------------------------------------------------
# Nets that reach more than one bundle, and every port, get a met2 spine
# left of the rows, where their tracks end. The rows start at the left, so
# this keeps the tracks short. sg is the ramp node, and every femtofarad on
# it slows the ramp, so its spine is the one nearest the rows, with the vss
# spine beside it to keep the drain spines off it.

set ports {vddh vdd vss inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
           isink icascode irestore iramp kgate pg sw_en}

set slab top
set spine_x $spine_start
foreach net {sg vss} {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x - 0.6}]
}
set reach [dict create]
foreach name $stack {
    foreach {net xs} $span($name) {
        dict lappend reach $net [expr {$offset($name) + $track($name,$net)}]
    }
}
foreach name $stack {
    foreach {net xs} $span($name) {
        set xs [lsort -real $xs]
        set yt [expr {$offset($name) + $track($name,$net)}]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        if {[llength [dict get $reach $net]] > 1 || $net in $ports} {
            if {![info exists spine($net)]} {
                set spine($net) $spine_x
                set spine_x [expr {$spine_x - 0.6}]
            }
            set x1 [expr {$spine($net) - 0.16}]
            via1 $spine($net) $yt
        }
        rect metal1 $x1 [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.15}]
    }
}
foreach net [dict keys $reach] {
    if {![info exists spine($net)]} continue
    set ys [lsort -real [dict get $reach $net]]
    rect metal2 [expr {$spine($net) - 0.15}] [expr {[lindex $ys 0] - 0.16}] \
                [expr {$spine($net) + 0.15}] [expr {[lindex $ys end] + 0.5}]
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc paint_slab {name dy} {
    global shapes cells
    foreach shape [dict get $shapes $name] {
        lassign $shape layer x1 y1 x2 y2
        box values [um $x1] [um [expr {$y1 + $dy}]] [um $x2] [um [expr {$y2 + $dy}]]
        paint $layer
    }
    if {![dict exists $cells $name]} return
    foreach cell [dict get $cells $name] {
        lassign $cell child x y bottom top instance
        box values [um $x] [um [expr {$y + $dy}]] [um $x] [um [expr {$y + $dy}]]
        getcell $child child 0 0
        identify $instance
    }
}

foreach name $stack {paint_slab $name $offset($name)}
paint_slab top 0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set top [lindex [lsort -real [dict get $reach $net]] end]
    box values [um [expr {$spine($net) - 0.15}]] [um $top] [um [expr {$spine($net) + 0.15}]] [um [expr {$top + 0.5}]]
    label $net c metal2
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

select top cell
gds write gate_driver
quit -noprompt
