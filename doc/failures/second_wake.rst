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

The miss is the restore of sg through the one-finger sink diode after the
ramp, so an active restore of sg was tried next, as the design review asks.

Attempt: sink gate precharge
----------------------------

The refire deck of the extracted ss_cold run, with sg probed, shows why the
one diode finger is slow: the ramp ends only some 270 ns after the edge,
when sg has fallen to 0.55 to 0.60 V, and the diode then refills it with
its reference current, 1.4 mV/ns at first and a tail of some 86 ns, so
that 370 ns later sg is still 7 mV low. A precharge was therefore added to
the driver (schematic and layout, DRC and LVS clean): a MIM capacitor CPRE,
charged to vdd through a 2 um PMOS while the ramp runs, and joined by a
4 um transmission gate, driven as the hold gate, when the ramp ends, so
that its charge lands sg near its bias at once and the diode only takes
off the rest. Each variant below was run with `signoff sim` on the
extracted core (refire at the five corners, wake at ss_cold), outside CI.

- CPRE of 35 um (2.5 pF) on sg, as a patch of the extracted netlist: the
  gate sat 31 mV high at the second edge, 1.206 of the first peak at
  ss_cold.
- CPRE of 27.4 um (1.5 pF) on sg: 1.0035, 0.992 and 1.010 of the first
  peak at ss_cold, tt and ff_hot_rc_high, ratios 0.421, 0.303 and 0.346,
  and sg 2.4 mV above its bias at the second edge at ss_cold. The wake at
  ss_cold then gave a first-droop ratio of 0.4508.
- The same, kept apart from sg while inject is high by a nor2 of ramping
  and inject and an inverter: first-droop ratio 0.4552 at ss_cold. The
  rail there is 0.5 to 0.7 mV lower than without the precharge from
  0.25 ns after the edge, where the two added logic gates switch and draw
  their charge from vdd. With the transmission gate taken out of the
  extracted netlist and the logic gates left in, the ratio stayed at
  0.4562 (25 ps step), and with a 1 um transmission gate it was 0.4556.
- CPRE on the diode node instead of sg, gated by hold and ramping: every
  refire row met at the five corners (0.979 to 1.009 of the first peak,
  ratio at most 0.4455 at ff_hot), but the wake at ss_cold gave 0.4515
  (20 ps step) and 0.4501 (25 ps step), against 0.4485 for the driver
  without it at 25 ps.
- That with a second gate on res_on, so that CPRE is apart from the diode
  node but from the end of the ramp until the reservoir rejoins: 1.054 of
  the first peak at ss_cold, and a first-droop ratio of 0.4526 at ss_cold
  (0.4521 at a 16 ps step, 0.4528 at 25 ps).

With the precharge the kick reference is back at its bias at the second
edge, so the second wake at ff_hot now repeats the first (ratio 0.445
against 0.429 without it, while the first wake's ratio there is 0.442).

Another attempt, a done detector tripping higher (MDN at 1 um, so the
ramp ends earlier and the diode has longer), gave 0.966 of the first peak
and a ratio of 0.451 at ss_cold (extracted netlist patch).

Five attempts are recorded in all (the reservoir restore switch, the two
above, the higher done threshold and the precharge), and none is in the
design. The precharge mends the second wake, but the forms of it compared
at the same time step cost the first wake at ss_cold 0.002 to 0.008 of
ratio, and that row has less margin than the time step's error there
(first droop at ss_cold note). The second-wake rows stay open after these
attempts, with the driver's figures of 0.932 and 0.492.
