..
   ============================================================================
   drawn_sink_held_current.rst: held current of the drawn sink
   ============================================================================

Held current of the drawn sink
==============================

1. Failure
----------

With the drawn driver the code 0 rows of the turnon bench miss at tt:
1.126 of the held current 5 ns after the edge and 1.107 at 9 ns, against
1.100 and 1.064 with the driver's schematic (turnon at tt with vdd 1.8 V
and vddh 3.3 V, every cell extracted, and the same bench with
`--schematic`). The bound is 1.1.

The current 5 ns after the edge is nearly the same for both netlists. The
held current is not. On the turnon deck at ss_cold, run alone in ngspice
with the driver's netlist exchanged and every other cell extracted, the
held operating point gives the figures below.

============================================== ========== ===========
Driver netlist                                 Code 0     Code 14
============================================== ========== ===========
Schematic                                      35.98 mA   50.34 mA
Drawn                                          33.43 mA   46.67 mA
Drawn, MSB as the schematic's nf = 248 device  35.47 mA
Drawn, replica as the schematic's nf = 24      33.65 mA
============================================== ========== ===========

sg and icascode stand within 1 mV and 3 mV of each other in both
netlists. The kit model gives one device of nf = 248 some 6% more current
than 248 separate fingers at the same bias, and the drawn sink is 248
separate 1/0.5 fingers like its one-finger diode. The drawn ratio is
therefore the exact one, and the schematic's sink runs about 6% high.

2. Status
---------

Not mended. The tester trim absorbs the held value (code 14 at ss_cold
against 12 on the schematic, 46.7 against 47.8 mA held there). The code 0
ratios are counted against the lower held current, so they rise by the
same 6 to 7%. The schematic's sink bits could be written as repeated
single-finger devices to agree with the layout.
