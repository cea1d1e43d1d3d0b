===========================================================
Active latch at its metastable point in the operating point
===========================================================

One ff_hot mismatch sample of the turn-off ramp (seed 6) gave a peak injection
current of 19.1 mA and a turn-off time of 50.5 ns, below the 60 ns floor, while
the other samples of that corner peaked between 54 and 71 mA. The operating
point had put the cross-coupled NOR latch of the gate driver at its metastable
point, with active at 0.84 V and active_b at 0.82 V (vdd 1.98 V). ramping then
sat at 0.84 V, the hold gate was half open and the ramp mirror pulled sg to
0.61 V before the wake edge, against 0.80 V with the latch reset. The sink was
set by that low sg for the whole on-time, and the ramp began from a current
that had never reached the mirror value.

The ramp benches now give a nodeset of active at 0 V and active_b at vdd,
which is the state that the end of every ramp leaves. The same sample then gave
62.9 mA and 85.6 ns. The latch itself still has no reset. On silicon it can
power up set, which enables the sink and fires the array at power-up until the
ramp and the done detector clear it. A reset of the latch from the vdd domain
is needed in the gate driver, and benches that start from an operating point
without a nodeset can meet the same state.

The same nodeset in the network of the wake and turnon benches made their
first time step fail at tt and ss_cold, so those benches run without it. Their
trim currents and peak currents at every corner show the latch reset at the
operating point there.

Fix
---

The cross-coupled latch is replaced by a dynamic node, active, with no
positive feedback. MSET charges it from vdd while inject is high, MRESET
clears it when the done detector trips, and MLEAK bleeds about 0.4 uA from it
on a copy of the sink diode, so that its only DC state is low. CACTIVE
(0.5 pF) holds it through the longest ramp. The operating point of every bench
now finds the ramp state idle without a nodeset, and the ramp benches no
longer carry one.

A bleed of W 0.42 L 20 made the operating point of the ramp deck fail at
ss_cold_rc_low with every source and gmin step. L 8 converged only after
dynamic gmin stepping failed, and L 4 converges at every corner, so L 4 is
kept.
