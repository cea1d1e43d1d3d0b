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
the share of the two lowest bits. A sink gate of low impedance during the
on-time is needed, and the end-code rows stand in the pending list until it
is built.
