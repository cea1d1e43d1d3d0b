..
   ============================================================================
   gate_driver_enable_wiring.rst: drawn cascode enables and the turn-on
   ============================================================================

Drawn cascode enables and the turn-on
=====================================

1. Failure
----------

The first layout of the driver with the cascode bias on icascode put the
5 V enable pull-downs, clamps and bit gates in a row below the reservoir,
and the kick switches MKS and MKT in the state row, as before. The turnon
bench then gave 1.050 ns from the wake edge to half injection at ss_cold
against 0.841 ns with the driver's schematic (turnon at ss_cold with vdd
1.62 V and vddh 3.0 V, every cell extracted, and the same bench with
`--schematic`). The row's bound is 1.1 ns.

The cause was separated on the turnon deck of that run at code 14, run
alone in ngspice with the driver's netlist exchanged and every other cell
extracted. The table below gives the times of the 50% points in the deck.

============================== ====== ============= =========== =========
Driver netlist                 inject enable_fast_b enable_base injection
============================== ====== ============= =========== =========
Schematic                      2.491  2.825         2.966       3.416
First layout                   2.587  3.085         3.365       3.633
First layout, no wiring        2.502  2.835         2.975       3.387
Enable rows moved              2.576  3.032         3.253       3.572
Kick switches moved            2.544  2.980         3.206       3.530
============================== ====== ============= =========== =========

Times are in ns. The devices alone match the schematic, so the whole delay
is wiring. Three nets carry it. inject had 53 fF, 13 fF of it to
kick_stop_b, because both ran the height of the cell beside each other to
the kick switches. enable_fast_b (83 fF) shared its spine run with
enable_base and enable_bits (82 and 103 fF), which swing the other way, so
their coupling counts twice. Removing the wiring of inject alone gave back
120 ps of the 217 ps at the injection. The enable nets also take their
charge from the cascode hold capacitor, which fell by 141 mV at the edge
against 50 mV on the schematic.

2. Fix
------

The pull-ups on icascode and the 5 V pull-downs, clamps and bit gates now
stand in two rows between the vddh row and the standard cells, so that
enable_fast_b, enable_base and enable_bits stay in the upper part of the
cell (46, 55 and 62 fF). The kick switches lead the cascode row, beside the
native cascode, and inject carries 27 fF. The four hold units moved to the
second MIM row, which keeps the pull-up row low and pg and kick_top short.

With the enable inverters of the retuned schematic (MEBP and MEBITP at
24 um, MEBN and MEBITN at 4 um), the drawn driver gives 0.966 ns at ss_cold
and 0.839 ns at tt, against 0.824 and 0.697 ns on the schematic (turnon at
the same supplies, extracted and with `--schematic`). The rest of the gap
is the nor2_4's own extracted wiring and the 5 V gate load that it drives.
