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

3. Remaining gap on the cascode bias
------------------------------------

With the bias reference of constant-gm and falling-with-temperature units,
the drawn driver gives 0.840 ns from the wake edge to half the out current
at tt against 0.697 ns with every cell from its schematic, and 1.125 ns at
ss, 85 C, vdd 1.62 V and vddh 3.0 V, where the 1.1 ns bound is missed
(turnon, extracted and with `--schematic`, no extra supply points).

The gap was split on the extracted turnon deck at tt and code 14, run alone
in ngspice. The table below gives the 50% points in the deck in ns, with
the injection taken at half of the 47.8 mA mirror current. Only the
driver's netlist or its wiring changes from row to row unless the row says
otherwise.

=================================== ====== ============= =========== ===========
Driver netlist                      inject enable_fast_b enable_base injection
=================================== ====== ============= =========== ===========
Drawn, extracted                    2.379  2.593         2.870       3.193
Drawn, no wiring                    2.353  2.497         2.668       3.103
Schematic                           2.335  2.484         2.649       3.110
Schematic, every cell               2.303  2.456         2.596       3.012
No wiring on inject                 2.337  2.554         2.792       3.172
No wiring on enable_fast_b          2.379  2.527         2.733       3.171
No wiring on enable_base, _bits     2.379  2.559         2.727       3.174
No wiring on enable_0 to enable_4   2.379  2.594         2.843       3.133
No wiring on pg                     2.379  2.588         2.821       3.156
No wiring on the drains             2.379  2.593         2.837       3.267
=================================== ====== ============= =========== ===========

The driver's devices match its schematic, so its 83 ps are all wiring. The
largest single part is on the five pass gate outputs enable_0 to enable_4
(60 ps). Each carries 71 to 80 fF, mostly coupling to the static strength,
strength_b and res_on tracks that run beside it in the bundle, and all of
it is charged from enable_bits through the bit pass gates. The wiring on
the drains speeds the edge, because it draws charge from pg. The other
100 ps between the two schematic rows lie in the bias reference and the
level shifter, outside the driver.

Larger devices give back little. The table below gives the injection time
with devices added in parallel to the extracted driver.

================================================ =========
Devices added                                    injection
================================================ =========
None                                             3.193
Second nor2_4 on enable_fast_b                   3.174
1.8 V pull-down of 2.6 um on enable_fast_b only  3.154
Bit pass gates doubled                           3.184
MEBP and MEBITP doubled                          3.179
Pass gates, pull-ups and pull-down together      3.129
================================================ =========

None of these was carried into the driver. Placing each pass gate beside
its cascode in the cascode row would take enable_0 to enable_4 out of the
bundle and leave enable_bits alone on its length. That layout has not been
drawn.

4. After the kick stop change
-----------------------------

The kick stop at the array's density (kick stop level note) shortened the
turn-on everywhere, and at ss, 85 C, vdd 1.62 V and vddh 3.0 V the drawn
driver now gives 0.948 ns from the wake edge to half the out current,
against 0.793 ns with every cell from its schematic (turnon, signoff sim
at that point on ss_cold's passives, extracted and with `--schematic`).
Eight mismatch samples there, each trimmed at 27 C, give 0.898 to
0.973 ns (the same bench with `--samples 8`). The crossing is a row of the
turnon bench, edge_to_half_injection_ss_85c, and holds.

The wiring of enable_0 to enable_4 still carries 72 to 80 fF a net, most
of it to the strength, strength_b and drain spines beside it. Its whole
cost was bounded by deleting every extracted capacitor on those five nets
from the driver's netlist, with every other cell extracted, on the turn-on
deck of section 3 with the part trimmed at 27 C (edge from the fire
source, peak over the held value) and on the wake deck of the signoff run
at each point, each run alone in ngspice. The table below gives the figures, before and after the deletion.

============================ ============= ============= ============= =============
Point                        Edge (ns)     Peak          Wake ratio    On-time (mA)
============================ ============= ============= ============= =============
ss, 85 C, 1.62 V, 3.0 V      1.517 / 1.436 1.043 / 1.049 0.421 / 0.374 47.19 / 47.37
tt                           1.126 / 1.085 1.053 / 1.060
ff, -40 C, 1.98 V, 3.6 V     0.855 / 0.854 1.067 / 1.077 0.325 / 0.362 51.76 / 52.21
ff, -40 C, 1.62 V, 3.6 V     1.080 / 1.055 1.076 / 1.100 0.393 / 0.413 55.41 / 55.84
ss, -40 C, 1.62 V, 3.6 V                                 0.414 / 0.402 54.64 / 54.86
============================ ============= ============= ============= =============

With no wiring at all on the five nets the edge at ss, 85 C would come
81 ps earlier, but the kick would then overshoot more at ff and -40 C:
the first-droop ratio rises by 0.037 and 0.020 there, and the two on-time
currents that already miss at vdd 1.62 V and vddh 3.6 V rise by 0.43 and
0.22 mA. Code 0 does not move (1.140 at 5 ns at tt either way), since its
five bit cascodes stay off. Placing the pass gates beside their cascodes
would remove part of that wiring, so it would move these figures the same
way by less. That layout was not drawn: the turn-on holds its row with 0.15 ns to spare at its
slowest crossing, and a faster enable would spend the margin of the
first-droop rows at ff and -40 C.
