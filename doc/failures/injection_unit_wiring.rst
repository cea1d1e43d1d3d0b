===========================================
Drawn injection unit in the whole canceller
===========================================

With the injection unit drawn and extracted (capacitance only), and the kit
buffers taken from the kit's layout, the whole canceller gave the figures
below (wake and turnon benches, `signoff sim` with no mismatch, outside CI).
They are set against the last whole signoff run, where the unit and the
buffers were schematics.

================================= ======= ============== ==========
Figure                            Corner  Unit schematic Unit drawn
================================= ======= ============== ==========
First-droop ratio                 tt      0.291          0.311
First-droop ratio                 ss_cold 0.449          0.475
First-droop ratio                 ff_hot  0.442          0.409
On-time current (mA)              tt      49.4           50.4
On-time current (mA)              ss_cold 39.9           40.2
On-time current (mA)              ff_hot  57.4           56.4
Wake edge to 50% injection (ns)   tt      0.676          0.756
Wake edge to 50% injection (ns)   ss_cold 0.879          0.958
================================= ======= ============== ==========

The first-droop ratio at ss_cold now misses its bound of 0.45, by far more
than the 0.002 that the wake bench's time step can move it. The drawn unit
adds 8.9 fF of wiring to pg in each unit (3.3 fF to out, 4.7 fF to vddh and
0.9 fF to the substrate), which is 0.53 pF over the 60 units. At a
source-gate voltage of 1.47 V (tt) the gate of one unit takes 81 fF against
72 fF for the schematic, so the driver has 13% more to pull down at the
wake edge.

The cause was separated on the decks of the ss_cold runs at their trimmed
code 12, run alone in ngspice with one part of the netlist changed at a
time. The table below gives the results.

============================================= =========== ======
Netlist                                       Edge to 50% Ratio
============================================= =========== ======
Unit and buffers extracted                    0.958 ns    0.4755
Unit without its wiring capacitors            0.884 ns    0.4484
Unit schematic, buffers extracted             0.882 ns    0.4512
Unit extracted, kit's plain buffer netlists   0.955 ns
============================================= =========== ======

The unit's wiring alone costs 74 ps of turn-on and 0.027 of ratio at
ss_cold, and the extracted buffers cost 3 ps. The drawn fingers, eight
separate devices of 7 um, carry 1.45% more current than the schematic's
single device with nf = 8 at the same bias, so the trim at tt now lands on
code 11, not 12. That also matches the array to the replica, which the gate
driver already draws from units of the same kind.

Most of the wiring lies in the fingers themselves. A gate bus of 0.23 um in
place of 1 um saves 0.97 fF a unit, and leaving out the met3 source strap
0.31 fF. The bus keeps 1 um, so that the 7.5 ohm of the array's gate bus
estimate holds.

The slower turn-on and the lower on-time current help ff_hot, where the
ratio falls from 0.442 to 0.409. At code 0 the array
current 9 ns after the edge rises to 1.1025 of its held value at ff_hot
(turnon bench, whole run of the level shifter's configuration), against a
bound of 1.1.

Not mended. The turn-on must absorb 0.53 pF more on pg, which takes a
deeper or longer kick from the gate driver. ff_hot now has room for one, but
the kick also sets the code 0 overshoot (first droop at ss_cold with the
drawn driver note). No change of the driver has been tried yet.
