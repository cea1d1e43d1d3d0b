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

The load's integrator in the bench network, and in the ramp, ramp_codes and
refire decks, now takes a current that grows linearly as its enable goes
from 45% to 55% of vdd, in place of a switch at half of vdd. The charge it
has gathered by the end of that band is that of a switch at the 50%
crossing, wherever the time points fall, so the load starts at the crossing
and not up to a step after it. The benches also stopped using a fixed time
step for their whole span (CI time, design review R28), which made the old
form's error larger and different at every point.

Measured with the new form, each at the corner's own supplies on the
extracted core:

- wake, tt, fixed 20 ps: every figure the same to five digits as with the
  old form.
- refire, tt: second-wake ratio 0.29216 with the old form at a fixed
  20 ps, 0.29503 with the new one at 20 ps and 0.29439 at 10 ps.
- refire, ss_cold_rc_low: 0.32682 with the old form at 20 ps, 0.33586 with
  the new one at 20 ps and 0.33767 at 10 ps.

The first-droop ratio at ss_cold in the whole CI run on a clean clone of
commit 2105b52, with the new form and steps of up to 100 ps, was 0.47597,
against 0.47647 in that of commit 1ec1ce9.
