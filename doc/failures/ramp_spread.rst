=========================================
Turn-off ramp at the passive crossings
=========================================

At ss_cold_rc_low two of twelve fixed-seed samples of the 80 ns ramp gave
58.7 ns, and at ff_hot_rc_high one gave 110.75 ns (ramp bench, schematic). The
nominal parts gave 65.9 and 102.7 ns, so the spread between the two passive
crossings fits the 60 to 110 ns window, and mismatch of about 5% sigma pushed
samples out.

A ramp set by a kit resistor times a MIM capacitor and a ratio of currents was
weighed first. The kit's own corners leave it no room. res_high_po moves by
-14.7% and +13.8% between its low and high corners, and the MIM capacitor by
-11.8% and +12.6%, in the same direction. With the resistor's temperature
coefficient (-2.7% at -40 C, +3.2% at 85 C) the product spans 0.732 to 1.322
of its typical value over the five corners, a ratio of 1.807, against 1.833
for 60 to 110 ns. The typical ramp would have to sit between 82.0 and 83.2 ns,
with no margin for mismatch. The n+ diffusion resistor spreads less over its
corners (plus and minus 10%) but moves 17% over temperature, which makes the
product 1.865. Figures from a kit deck of one resistor and one capacitor at
each corner and temperature, outside CI.

The ramp time of the driver, the sink-gate charge over the ramp current,
keeps its transistor terms, which partly cancel the passive spread. The fix
therefore removes the mismatch and centres the ramp:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_cold_rc_low, 12 samples (ns)
     - ff_hot_rc_high, 12 samples (ns)
   * - 1
     - Design as reviewed
     - 58.7 to 70.5
     - 91.6 to 110.75
   * - 2
     - Reference core units 4/4 (were 1/1) and mirror units at four times
       the area, ramp mirror MRD and MRM at L 8 (were L 2), dynamic ramp state
     - not run (operating point failed, see the ramp state note)
     - 100.3 to 108.8
   * - 3
     - Attempt 2 with MRM 5% wider than MRD
     - 60.3 to 69.9
     - 95.2 to 105.3
   * - 4
     - MRM 3% wider, the geometric centre of attempt 3, then the sink diode
       cascoded (on-time current note), which slowed the ramp
     - 72.2 to 82.3
     - 98.6 to 104.9
   * - 5
     - MRM 8.5% wider than MRD, kept (last whole signoff run)
     - 68.9 to 79.0
     - 91.5 to 99.0

The reference mismatch was the main term, because the ramp current is a copy
of the reference current, while the trim removes the same mismatch from the
injection current.
