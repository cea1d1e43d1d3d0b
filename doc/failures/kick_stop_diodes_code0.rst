=====================================
Code 0 at 5 ns against the kick depth
=====================================

At strength code 0 the array current 5 ns after the wake edge is 1.123 of
its held value at ff_hot and 1.103 at ff_hot_rc_high (turnon, schematic,
with the cascode bias, the native hold gate and the smaller enable
inverters). The kick carries pg below the level that the base sink alone
holds, and the replica, which carries the least current at code 0, pulls
pg back with a time constant near 7 ns.

A shallower kick was tried once more by widening the stop diodes MKD1 and
MKD2, which raises kick_ref and so the level where the follower stops. The
runs are listed below (turnon at the five corners, schematic).

========= ============= ============ =================== ==================
MKD1 and  Code 0, 5 ns  Code 0, 5 ns Edge to half,       Edge to half,
MKD2 (um) ff_hot        tt           ss_cold (ns)        ff_hot_rc_high (ns)
========= ============= ============ =================== ==================
2.8       1.123         1.100        0.824               0.804
3.0       1.111         1.091        0.833               0.821
3.1       0.975         1.066        0.840               1.251
3.2       1.062         1.075        0.844               0.898
========= ============= ============ =================== ==================

The stop level lies close to the array's threshold at the hot corners, so
the turn-on there is a steep and irregular function of the diode width. At
3.1 um the kick stopped short of the threshold at ff_hot_rc_high and the
edge to half injection took 1.25 ns. At 3.2 um every code 0 row holds, but
the turn-on at ff_hot_rc_high is 0.898 ns, which leaves no room for the
0.1 to 0.2 ns that extraction adds under the 1.1 ns row. The diodes stay
at 2.8 um, and the code 0 row at 5 ns stayed out of reach with this kick.
The kick_top restore of the over-injection note later met it.
