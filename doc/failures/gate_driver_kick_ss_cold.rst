..
   ============================================================================
   gate_driver_kick_ss_cold.rst: timed kick too short at ss_cold
   ============================================================================

Timed kick too short at ss_cold
===============================

1. Failure
----------

The kick was timed by a pulse of two dlygate4sd3 cells through nor2_1 and
buf_4. The delay cells are faster at -40 C than at 27 C, while the dead zone
of the 5 V PMOS is widest at ss_cold, so the kick left pg at about 2.2 V with
the array still off. The sink finished the fall alone. The turn-on deck
(schematic, 16 ns, strength 0101) gave the wake edge to half current in
2.97 ns and a first-droop ratio of 0.90 at ss_cold, against 0.93 ns and 0.34
at tt. A longer or stronger timed pulse overshoots at tt and ff_hot instead.

2. Fix
------

The kick now ends on a level. It pulls pg through MKF, a PMOS follower whose
gate kick_ref sits two PMOS Vgs below vddh (MKD1 and MKD2 on a copy of the
sink diode current), so it lets go of pg near the array threshold at every
corner. MKT switches on straight from inject, which removes three gate delays
from the start of the kick, and the two delay gates only bound it through MKS.
The same deck then gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Edge to half (ns)
     - First-droop ratio
   * - tt
     - 0101
     - 0.79
     - 0.29
   * - ss_cold
     - 0101
     - 0.92
     - 0.43
   * - ff_hot
     - 0110
     - 0.75
     - 0.39
