..
   ============================================================================
   bias_reference_track_order.rst: short between ncas and ctat_gate
   ============================================================================

Short between ncas and ctat_gate in the redrawn reference
=========================================================

1. Failure
----------

The first layout of the reference with the temperature branch was DRC clean
in both decks, but LVS merged ncas and ctat_gate into one net (signoff run
of the bias_reference configuration, drc and lvs only). The track order put
the two gate lines that most PMOS units drop to, loop_out and ctat_gate,
lowest of the nets that both rows reach, so the long gate drops of the upper
row ran down past the ncas track. The ncas drops of the lower row (MC1, MC2
and MS2) rise to that track, and one of them met the ctat_gate gate drop of
a PMOS unit above it in met1.

2. Fix
------

ctat_gate and loop_out now lie highest among the shared nets, directly
under the nets of the upper row alone. The gate drops of the output units
then stop short of the ncas, start and lift tracks, and only a few drops
of the upper row (the drains of MP2 and MT1 and the terminals of MS1) still
reach below them. LVS then matched and DRC stayed clean.
