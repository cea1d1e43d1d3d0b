..
   ============================================================================
   wake_load_start.rst: first droop at ss_cold follows the load's start
   ============================================================================

First droop at ss_cold follows the load's start
===============================================

1. Failure
----------

With the matched layout of the gate driver (ramp mirror units, MIM unit row,
sink diode in the middle of the sink array), the wake bench gave a
first-droop ratio of 0.4521 at ss_cold against 0.4485 before, so the row
of at most 0.45 was missed (`signoff sim` of the wake bench at ss_cold with
vdd 1.62 V and vddh 3.0 V, extracted core, both at the 25 ps step).

The driver's response did not change. Measured from the inject edge, the
injection current was 26.66 and 26.67 mA at 1 ns and 40.57 and 40.56 mA at
2 ns in the two runs. The rail without a canceller (rail_reference), which
no cell of the core touches, moved by as much as the rail, because the load
started 12 ps earlier against the inject edge. The table below gives, for
each run at this corner, the time from the inject edge to the point where
that reference rail has fallen to 1615 mV, and the ratio.

================================== ====== ============ =====
Driver                             Step   Load (ps)    Ratio
================================== ====== ============ =====
Before                             25 ps  234.8        0.4485
Matched, diode at the row end      20 ps  228.7        0.4507
Matched, sg strap split at diode   25 ps  224.4        0.4516
Matched, sg strap across the diode 25 ps  222.9        0.4521
================================== ====== ============ =====

The ratio follows the load's start at about 0.0003 per ps. The load
current source switches on a comparison of load_enable with half of vdd,
so the load starts at the first time point after that crossing, up to one
step late, and the time points fall differently for every netlist. The
same term may account for the difference between the 25 and 16 ps runs
recorded in the note on the first droop at ss_cold with the drawn driver.

2. Fix
------

Not mended here, because the cause lies in the bench and not in the driver.
A load that starts at a time set by the sequencer's clock, and not at the
first time point after a comparison, would take this term out of the row.
Until then a change of the first-droop ratio at ss_cold smaller than about
0.004 cannot be read as a change of the design.
