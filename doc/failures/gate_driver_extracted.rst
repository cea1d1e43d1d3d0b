==========================================
Drawn gate driver in the whole canceller
==========================================

With the drawn gate driver extracted (capacitance only) beside the drawn
reference and level shifter, the benches gave the figures below against the
same benches with the driver's schematic (signoff sim, outside CI).

====================================== ============== ========= =========
Figure                                 Corner         Schematic Extracted
====================================== ============== ========= =========
Wake edge to 50% injection (ns)        ss_cold        0.91      1.106
First-droop ratio                      ss_cold        0.446     0.513
Turn-off, code 00 (ns)                 tt             83.6      107.2
Turn-off, code 00 (ns)                 ff_hot_rc_high 102.5     132.2
====================================== ============== ========= =========

The base enable came 0.3 ns late at ss_cold, because the extracted or2_4 and
buf_16 with their junctions and wiring are slower than the kit's plain
netlists. The base enable is now a nor2_4 from inject and active into an
inv_16, two stages instead of four, which gives 0.880 ns extracted and
0.843 ns on the schematic at ss_cold.

The sink gate carries about 0.37 pF of wiring in the drawn driver, mostly the
poly, contacts and straps of its 482 fingers, and about 80 fF of it couples
sg to the sink drains. The wiring slows the ramp by about a quarter, and the
coupling adds to the kick on sg when the drains jump at the wake edge, so the
drawn driver gives 1.196 of the held current 5 ns after the edge and a ratio
of 0.559 at ff_hot. A ramp mirror of 2.72 um (against 2.17 um for the
schematic) centred the drawn driver's ramp at 63.3 to 75.2 and 89.7 to
102.3 ns over 12 samples at the passive corners, but the signed configuration
still simulates the schematic, whose ramp that mirror would make too fast.
The drawn driver enters the signed configuration once its sink gate has a low
impedance during the on-time (sink gate note), and the ramp mirror is then
set for the extracted sink gate.

The reservoir of the sink gate reservoir note took the coupled charge, and
with it the drawn driver entered the signed configuration. The ramp mirror
is now 2.72 um, set for the extracted sink gate, which gives 65.4 to 71.3 and
87.9 to 98.0 ns over 12 samples at the passive corners (ramp bench, whole
signoff run). The schematic's ramp is faster with the same mirror, and only
the extracted one is signed. The first droop at ss_cold then needed the
changes of the first droop at ss_cold note.
