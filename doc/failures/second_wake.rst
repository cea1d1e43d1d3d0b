========================================
Second wake at the shortest gap
========================================

A second fire 315 ns after inject falls, which the sequencer allowed, gave
0.70 of the first fire's peak current and a first-droop ratio of 0.617 at tt
with toff 11 (refire bench, schematic, strength 10000). After the ramp the sink
gate returns to its bias only through the reference current into the sink-gate
capacitance, and the toff capacitors add to that capacitance at toff 11.

The same deck with gaps of 600 and 1000 ns gave 0.995 and 0.990 of the first
peak, and ratios of 0.284 and 0.301, so the gate is back within about 1% some
450 ns after the ramp ends. A ready signal would need a comparator on the sink
gate with its own offset, while the sequencer already counts the block after
inject falls. The block after a fire is therefore 127 cycles (635 ns), and the
block after reset stays at 63 cycles. The refire bench now fires at 635 ns,
at strength 01100, which lies near the trimmed code at every corner.

The refire deck first used the tight absolute tolerances of the ramp deck and
its operating point failed at ss_cold. With the default tolerances it
converges at every corner.
