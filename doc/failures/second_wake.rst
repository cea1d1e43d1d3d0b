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

Second wake at ss_cold on the drawn driver
------------------------------------------

On the final drawn driver the refire bench gives 0.932 of the first peak at
ss_cold and a ratio of 0.492 (whole signoff run, extracted core); the other
corners give 0.958 to 1.004. The refire deck of that run was repeated at
ss_cold with the driver's inner nodes saved (outside CI). At the second edge:

- The sink gate sg is at 0.8513 V against 0.8583 V at the first edge. The
  ramp leaves it at 0.618 V and the one-finger sink diode restores it with a
  tail of some 90 ns.
- The reservoir held 0.8567 V apart from sg, and restore is still at 1.08 V,
  so the reservoir rejoins only at the edge, and res_on takes about 3 ns to
  rise there.
- vddh less kick_ref is 2.714 V against 2.800 V at DC. The kick reference's
  sink (MKRM) copies the sink diode from ibias, which the hold gate joins to
  sg after the ramp, so it nearly stops while sg is low, and kick_ref then
  returns through 2 pF at about 0.7 mV/ns. The kick stops shallower: vddh
  less pg is 1.49 V 1.5 ns after the edge against 1.57 V at the first.

The same deck with the second fire 955 ns after inject falls gave 0.976 and
a ratio of 0.414, so the miss is the restore tail and not an offset. A
longer block was not taken: the architecture's block after a fire is 63
cycles, and the 127 cycles already exceed it.

Attempt: MKRM's gate moved from ibias to the reservoir node, which holds
its bias while apart from sg (edited in the extracted netlist of that deck,
outside CI). kick_ref is then 2.780 V at the second edge, but the kick still
stops shallower, since pg starts 0.57 V below vddh rather than at it and
moves less, and sg is still 7 mV low. The deck gave 0.934 and a ratio of
0.460 against 0.932 and 0.492. It is not in the design: it leaves both rows
missed, and it would need the layout and every bench run again.

Attempt: the same deck with MKRM on the reservoir and res_on driven four
times as hard (four copies of the nand2_1's pull-up on inject_b and of the
res_on_b inverter, outside CI). res_on then reaches 1.29 V 1.5 ns after the
second edge against 0.62 V, but the deck gave 0.934 and 0.460 again. sg
stays some 6 mV below its level at the first wake through the on-time
(0.846 against 0.852 V 4 ns after the edge), the 7 mV it lacked before the
edge, so the speed of the reservoir's join does not set the miss. Not
adopted.

Three attempts are recorded. The miss is the restore of sg through the
one-finger sink diode after the ramp, and the next step is an active
restore of sg, as the design review asks; it is not built.
