============================================
Restore switching kicks the bias reference
============================================

The active restore opens irestore into the sink diode node after the ramp
and closes it when restore bleeds off or inject rises. While it is open the
stand-in output of irestore, 32 PMOS units of the reference on its own
mirror gate (loop_out), is out of saturation with its drain near vddh. When
the switch closes the units enter saturation, and the change of their
channel charge lands on loop_out, which the reference's loop restores only
over microseconds. The refire deck at tt shows loop falling from 1.977 V to
1.889 V and the reference's core voltage rising from 82.6 to 107 mV (all
copies about 30% high) when the window opens. The sink gate is then
restored to the wrong level, and the reference is still 9% high at the
second edge.

The runs are listed below (refire, schematic, toff 11, strength 01100, the
supplies of each corner). The first window is that of an earlier form of
the restore. The columns with the plain stand-in use the reference as it is
in the design. The columns without load replace the 32 units in the run's
netlist by one unit and a current source of 32 times its current, which
does not load loop_out (outside CI).

================= ====================== ============= ============ ============= ============
Corner            Restore window         Current ratio First-droop  Current ratio First-droop
                                         stand-in      ratio        without load  ratio
                                                       stand-in                   without load
================= ====================== ============= ============ ============= ============
tt                fall of inject, 0.5 us 0.940         0.338
tt                end of ramp, 1 us      1.265         0.466        0.995         0.307
ss_cold           end of ramp, 1 us      1.234         0.314        0.965         0.393
ff_hot            end of ramp, 1 us      1.101         0.471        1.009         0.364
ss_cold_rc_low    end of ramp, 1 us      1.126         0.531        0.974         0.425
ff_hot_rc_high    end of ramp, 1 us      1.364         0.398        1.028         0.375
ss_cold, vddh 3.6 end of ramp, 1 us      1.222         0.467
================= ====================== ============= ============ ============= ============

Without the load on loop_out every row of the second wake holds at the five
corners (0.95 to 1.05 and at most 0.45), which shows that the driver
restores the sink gate and that the rows are missed through the reference.

The fix belongs to the output of irestore, which must be switched without
reaching the core's mirror gate, for example from a mirror gate of its own.
The driver keeps its restore as it is.

Fix
---

irestore now comes from restore_bias, a gate line of its own fed by one
core and one branch unit through an NMOS mirror into four diode units
(bias reference note, section 6). The kick lands on restore_bias, which
settles within 1 mV some 250 to 380 ns after the switch closes, while vddh
less loop moves by no more than 1.1 mV and vres by no more than 1.0 mV.

The rows before and after are listed below (refire, schematic, toff 11,
strength 01100, the supplies of each corner unless given). The runs before
use the stand-in on loop_out and ctat_gate as merged, and the runs after
the restore chain. Both use the refire deck whose integrator stops taper
(failure note Refire deck stops at the load integrator's lower stop), which
moved the figures before by less than 0.0003 at tt and ff_hot_rc_high.

========================== ============ ============ ============ ============
Corner                     Current      First-droop  Current      First-droop
                           ratio before ratio before ratio after  ratio after
========================== ============ ============ ============ ============
tt                         1.102        0.297        0.992        0.317
ss_cold                    1.062        0.278        0.959        0.346
ff_hot                     1.038        0.314        1.022        0.291
ss_cold_rc_low             0.997        0.498        0.964        0.452
ff_hot_rc_high             1.185        0.346        1.032        0.431
ss_cold, vddh 3.6 V        1.055        0.401        0.956        0.298
ss_cold, 1.98 V and 3.0 V  1.049        0.329        0.959        0.386
========================== ============ ============ ============ ============

Every current row now lies within 0.95 to 1.05. The first-droop ratio at
ss_cold_rc_low stays 0.002 above its limit of 0.45.

Remaining error
---------------

The chain copies the summed bias within -0.04% to +1.95% over the five
corners. What remains comes from the driver's restore fingers. MRF (W = 4 um
in four fingers) and the sink diode MDIODE (W = 1 um in one finger) carry a
ratio of 4.23 at ss and -40 C, 4.00 at tt and 27 C, and 3.87 at ff and 85 C
at equal bias (operating point of the two devices alone, outside CI). The
kit's models do not give four fingers exactly four times the current of one
finger at the outer corners.
The sink gate therefore settles 3.7 mV low at ss_cold_rc_low and 7.6 mV
high at ff_hot_rc_high.

With MRF redrawn as four single-finger devices in the netlists of those two
runs (outside CI), the current ratios became 0.996 and 0.998, but the
first-droop ratios rose to 0.486 and 0.450. A restore of the exact bias
thus leaves the first-droop ratio at ss_cold_rc_low further above its
limit, so that row is not a matter of the restore alone. Note that the
columns without load above copied one unit 32 times, and a core or a branch
unit alone differs from the mean of the two by about 10% at the cold and
hot corners.
