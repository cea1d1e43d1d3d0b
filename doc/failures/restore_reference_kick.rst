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

The runs are listed below (refire, schematic, toff 11, strength 01100).

============================================ ====== ============= =============
Restore window                               Corner Current ratio First-droop
                                                                  ratio
============================================ ====== ============= =============
From the fall of inject, 0.5 us bleed        tt     0.940         0.338
From the end of the ramp, 1 us bleed         tt     1.265         0.465
From the end of the ramp, 1 us bleed         ss     1.234         0.314
Same, irestore without load on loop_out      tt     0.995         0.308
Same, irestore without load on loop_out      ss     0.965         0.393
============================================ ====== ============= =============

The ss rows are ss_cold at vdd 1.62 V and vddh 3.0 V. The last two rows
replace the 32 units in the run's netlist by one unit and a current source
of 32 times its current, which does not load loop_out (outside CI). They
show that the driver restores the sink gate, and that the rows are missed
through the reference.

The fix belongs to the output of irestore, which must be switched without
reaching the core's mirror gate, for example from a mirror gate of its own.
The driver keeps its restore as it is. The refire rows stay open until the
summed sink bias provides such an output.
