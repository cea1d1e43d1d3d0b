============================================
First droop at ss_cold with the drawn driver
============================================

With the sink gate reservoir in place and all three control cells extracted,
the first whole signoff run of the models configuration gave a first-droop
ratio of 0.474 at ss_cold against 0.435 for the same benches with the
driver's schematic (wake bench, outside CI). The on-time current was the
same (39.2 mA), so the loss was in the turn-on. A transient with the array
gate probed showed the extracted pg about 0.1 ns behind at 0.4 to 0.6 ns
after the edge, and sw_en 170 ps late (573 ps against 403 ps), because the
or2_4 and the and2_4 stages of the strength bits are slower extracted than
as the kit's plain netlists. The bits carry a quarter of the sink at the
trimmed code, so they joined the base late.

Attempts, each a wake and a turn-on run at ss_cold and ff_hot with the drawn
driver extracted, outside CI:

1. Bit enables as nor2 gates of enable_fast_b and the inverted bits, two
   stages from inject like the base. The added load on enable_fast_b slowed
   the base enable, and the edge to half injection went from 0.890 to
   0.939 ns at ss_cold. Reverted.
2. Bit cascode gates joined to enable_base by static pass gates, with a
   pull-down for an unused bit. Every bit now switches with the base, and the
   top code at ss_cold rose from 0.894 to 0.911 of its held current at 5 ns,
   but the one inv_16 then drove twice the cascode gate, the edge to half
   injection reached 0.972 ns and the ratio 0.494.
3. The pass gates fed from a second inv_16 (enable_bits) beside the base
   enable, and the kick let go deeper by narrower stop diodes MKD1 and MKD2.
   The ratio at ss_cold and ff_hot for each width is listed below.

============================ ======= =======
Stop diodes                  ss_cold ff_hot
============================ ======= =======
2.0 um                       0.413   0.533
2.0 um, one delay gate       0.417   0.517
2.6 um                       0.443   0.459
2.8 um                       0.449   0.442
3.0 um                       0.458   0.427
2.6 um, bits on and2 gates   0.439   0.452
2.2 um, bits on and2 gates   0.419   0.497
============================ ======= =======

A deeper kick helps ss_cold, where the array turns on late, and hurts
ff_hot, where the array already carries 57 mA during the on-time and the
rail sags most some 7 ns after the edge, at the half period of the vddh
package and decap. The ff_hot figure follows the on-time current, so the
trade ends in the spread of the held current over the corners (the
on-time current note). The driver keeps 2.8 um, the only width tried that
meets 0.45 at both, with 0.001 of margin at ss_cold and 0.008 at ff_hot.
A cut of the kick timeout to one delay gate did not relieve ff_hot, because
the sag comes after the kick.

Time step of the wake bench
---------------------------

The wake bench tries its transient at 20 ps first and falls back to 25,
16 and 30 ps when a run stops at its first time point. At ss_cold the
final driver's 20 ps run stops there, and the row is read from the 25 ps
run: 0.4485. The same deck at 16 ps gives 0.4503 (outside CI: the deck of
a `signoff sim` wake run at ss_cold, holding this driver's extracted
netlist, run at each step with nothing else changed). So the 0.001 of
margin that this row shows is inside the error that the time step gives
at ss_cold, and the row is met at the step that the bench reaches, not
with a margin. The other corners keep 0.008 or more. The
drivers tried for the second wake (second wake note) gave 0.4501 to 0.4565
at ss_cold, whichever step was taken.
