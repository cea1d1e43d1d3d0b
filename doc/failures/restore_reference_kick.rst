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
The driver keeps its restore as it is. The refire rows stay open until the
summed sink bias provides such an output.
