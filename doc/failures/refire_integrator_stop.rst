..
   ============================================================================
   refire_integrator_stop.rst: timestep failure at the load's lower stop
   ============================================================================

Refire deck stops at the load integrator's lower stop
=====================================================

1. Failure
----------

With the restore chain in the reference, the refire deck stopped at tt and
at ff_hot with a timestep too small at 231.3 ns, trouble with node vdd
(refire, schematic). That is the moment the load integrator reaches 0 V
after the load is released at 230 ns. Its current source switched from
-0.8 mA to zero in one step at the stop, and the load current's slope
changed there too, so the solver could not step across the corner. Small
changes elsewhere in the circuit were enough to move a time point onto it.

2. Fix
------

Both stops of the integrator now taper over their last 10 mV, so the
current falls smoothly to zero with a time constant of about 12 ps. With
the stand-in reference the deck gave 0.2967 and 1.1022 at tt against
0.2965 and 1.1022 with the hard stop, and 0.3454 and 1.1853 against 0.3455
and 1.1852 at ff_hot_rc_high (refire, schematic, outside CI). Every corner
then ran.
