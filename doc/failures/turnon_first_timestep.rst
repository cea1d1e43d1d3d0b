Turn-on at code 0 stopped at the first time point
=================================================

In a CI run on a clean clone the level shifter's configuration gave no
edge-to-half figure at tt: the turn-on bench's code 0 transient stopped with
"Timestep too small" at 0.3 ps, with trouble at the reference's resistor
node, at each of its steps of 10, 12, 8 and 15 ps. That configuration
simulates the kit's buffer cells from their extracted layouts, while the
models configuration uses their SPICE netlists, where the same transient
runs at 12 ps. The operating point before it was sound, and the other four
corners ran, so the cause is numerical.

The same deck at 20 ps ran through, and so did the deck at 15 ps with
``abstol=1e-11 vntol=1e-5`` as in the ramp decks. The two gave 40.131 and
40.128 mA 5 ns after the edge, so the step does not move the figure. At
11 ps it stopped again at 0.1 ps.

Fix: the turn-on transients try 20 ps after the four steps that they tried
before. A configuration where an earlier step runs gives the same figures
as before.
