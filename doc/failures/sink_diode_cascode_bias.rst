==========================================
Sink diode cascode under the cascode bias
==========================================

With the cascode gates on the level made from icascode, the sink diode kept
its cascode MCD (0.42/1, gate on the same level). At the held operating
point of the turn-on trim (tt, code 01100, schematic) the sink drains sat at
0.66 V and the diode's drain at 0.485 V. MCD saw only 0.32 V between the
diode's gate node (0.81 V) and its source, so it ran in triode, and the
diode's drain moved with the cascode bias wherever that level moved.

The level does move. Each enable edge draws the cascode gates' charge from
its hold capacitor, 50 to 80 mV at tt, and while the restore disturbs the
reference (restore reference kick note) the level stands up to 80 mV above
its rest value. In the refire deck at tt the diode's drain fell from 0.485 V
to 0.19 V when the restore window opened, and it was still 16 mV high at the
second edge, so the sink gate was 5.7 mV low there (refire, tt, schematic,
stand-in reference).

Fix: the sink diode is diode-connected with no cascode. Its drain sits at
its gate, 0.76 to 0.85 V, 0.12 to 0.16 V above the sink drains at every
corner, an offset that the trim at 27 C takes out. The sinks themselves are
cascoded and do not see the level's steps.
