==========================================
Sink gate disturbed during the on-time
==========================================

The array current 5 ns after the wake edge over its held value depends on
the strength code and the corner (turnon bench, schematic, after the fifth
strength bit and the cascoded sink diode):

============== ====== ============ ========
Corner         code 0 trimmed code top code
============== ====== ============ ========
tt             1.057  1.020        0.980
ss_cold        0.962  0.907        0.831
ff_hot         1.115  1.076        1.115
============== ====== ============ ========

At ff_hot the sink gate rises 35 to 45 mV above its bias when the cascodes
turn on, because the sink drains jump to vdd less a cascode Vgs, about 0.6 V
there against 0.24 V at ss_cold, while the kickback capacitors from the enable
complements swing by vdd alone. At ss_cold with the top code the gate sits
16 mV low against vss, and a 150 ns hold shows the current creeping from 51.7
to 61.6 mA as the sink diode restores it. A stiff vddh did not change the
creep, so it does not come from the vddh package.

MIM compensation in proportion to each bit cannot follow a kick that scales
with vdd less a cascode Vgs, and the smallest MIM cell is already larger than
the share of the two lowest bits.

A boost was tried next. While inject is high, 15 more diode fingers joined sg
through a cascode switch, fed with 15 times the sink diode current from a
pfet_01v8 mirror on vdd (W 8 L 4 a copy), so that sg sat on 16 fingers with 16
times the current. The held current at tt fell so far that the trim chose
code 30, and 5 ns after the edge the array carried 2.08 times its held value
(turnon bench, tt, schematic, outside CI). The boost mirror diode needs 1.3 V
of source-gate voltage, which leaves its cascoded copy in triode and the
density of the boost fingers well off that of the sink diode, and the charge
of the boost output node dumps into sg when its switch closes. The boost was
reverted. A sink gate of low impedance during the on-time needs a buffer with
a matched input pair. The end-code rows stood in the pending list until the
sink gate reservoir and, for code 0, the kick_top restore of the
over-injection note met them; no such buffer is built.
