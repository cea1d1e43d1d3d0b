..
   ============================================================================
   ramp_mirror_units.rst: ramp mirror units and the ramp time
   ============================================================================

Ramp mirror units and the ramp time
===================================

1. Failure
----------

The ramp mirror was first redrawn as seven 0.68/8 units, three in MRD and
four in MRM, in place of one 2/8 and one 2.72/8 device. The turn-off at toff
00 then rose by 2.9 to 6.6%, more than the 2% that a layout change of the
mirror may move it. Units of 1.36/8 ran it 0.3 to 2.7% fast once the sg
strap crossed the sink diode (end of this note). The table below gives
the ramp deck of the gate driver configuration on the extracted core at
each step.

============== ====== ====== ====== ============ ============
Corner         Before 0.68/8 1.36/8 1.36/8, strap 1/8, strap
============== ====== ====== ====== ============ ============
tt             75.8   78.3   74.6   73.7         76.3
ss_cold        72.5   77.3   71.6   71.0         73.7
ff_hot         77.3   79.6   76.0   75.5         77.2
ss_cold_rc_low 69.0   71.5   69.2   68.8         69.9
ff_hot_rc_high 93.0   96.6   91.0   90.5         92.7
============== ====== ====== ====== ============ ============

Figures are in ns. "Strap" marks the layout whose sg strap crosses the
diode in met3 with one riser for the row, which took 18 fF off sg.

Two terms set the ramp current. The old devices had different widths, so
their current ratio held a width term of the kit model beside the drawn
1.36. With 3.64 uA into the diode and the mirror drain at the sink gate's
level at half current (0.745 V at tt, 0.79 V at ss_cold), an operating
point of each pair alone gives 1.394 for the old devices against 1.330 for
the units at tt, and 1.416 against 1.332 at ss_cold. The units lose that
term at every size. The second term is dynamic. When MRS closes, the mirror
drain jumps from vss to sg and kicks the mirror gate iramp up by 74 to
87 mV, and iramp is still 26 to 40 mV high 25 ns later (ramp deck at tt
with iramp probed, outside CI). The kick speeds the first part of the ramp,
and it grows with the mirror's size. The current leaves 90% of its peak
5.4 ns after inject falls with the old devices, and 4.8, 4.2 and 3.6 ns
with units of 0.68/8, 1/8 and 1.36/8.

2. Fix
------

The units are 1/8, so MRD is 3 um and MRM 4 um at the ratio of four to
three. The turn-off at toff 00 is then within 1.7% of its old figure at the
five corners (table). The kit's mismatch model gives the old pair and the
units about the same ratio spread (0.59% for the old devices, 0.63% for
units of 1.36/8, 200 copies of each pair at tt), so the units change the
mismatch rows little in simulation. Their gain is against gradients and
edge effects on silicon, which the model does not hold.

The sink diode first stood in the middle of the second sink row with the
sg strap split at it. The second strap's riser carried the sg track of that
row along the drain tracks to the middle of the row, and sg gained 18 fF,
9 fF of it to diode_drain and 8 fF to drain_0. The strap now crosses the
diode in met3, and the row keeps one sg riser at its left end.
