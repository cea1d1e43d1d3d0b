..
   ============================================================================
   restore_chain_settling.rst: restore_bias too slow on its first units
   ============================================================================

Restore chain settling too slowly
=================================

1. Failure
----------

The first form of the restore chain used output units of the mirror's own
size (W = 4 um, L = 8 um) on a diode of two such units. The kick of the
restore switch moved restore_bias by 110 mV at tt, and the line settled
with a time constant of about 180 ns, because 34 large gates hang on a
diode of 1.8 uA. restore_bias was still 10 mV short of its bias at the
second edge, and the refire deck at tt gave a current ratio of 1.051
(refire, tt, schematic).

Units of W = 1 um, L = 8 um on the same two-unit diode cut the capacitance
by four. They met both rows at tt (1.001), but ff_hot_rc_high gave 1.052,
with restore_bias still 6 mV short at the second edge. Units of W = 1 um,
L = 4 um settled within 100 ns but gave 1.099 there, through the
channel-length modulation between the diode and the outputs, whose drains
lie some 1.5 V apart (refire at ff_hot_rc_high with the netlist edited,
outside CI).

2. Fix
------

The output and diode units are 1 um wide at L = 8 um, and the diode has four
units, fed through an NMOS mirror of two units, so its transconductance
doubles for 1.8 uA more standing current. ff_hot_rc_high then gave 1.032
and restore_bias settles within 1 mV in 250 to 380 ns at the five corners.
