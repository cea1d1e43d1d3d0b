..
   ============================================================================
   kick_stop_level.rst: kick stop level at fast, cold transistors
   ============================================================================

Kick stop level at fast, cold transistors
=========================================

1. Failure
----------

At ff transistors, -40 C and vddh 3.6 V the first-droop ratio was 0.458
with vdd 1.98 V and 0.532 with vdd 1.62 V (wake, extracted core, part
trimmed at 27 C, ff_hot's passives), against 0.45. The out current reached
58.1 mA at 1.7 ns after the edge and averaged 53.3 mA over the on-time with
vdd 1.98 V, where the part holds 49.5 mA with inject high. The on-time
current drives the ring of the vddh package, whose current returns through
the vss package that the rail shares, so the rail fell to 48 mV below its
level 7 ns after the edge.

The turn-on deck of the trimmed part, run alone in ngspice on the extracted
netlists with a 60 ns on-time, separated the cause. The array current at
5 and 9 ns was 1.078 and 1.072 of its held value and fell to 1.00 only
after 20 ns. The kick had carried the array gate 50 mV past its held level
and the follower MKF was still conducting when the timed stop opened MKS.

- The stop diodes MKD1 and MKD2 ran the 6.8 uA copy of the sink diode at
  2.4 uA/um, a sixth of the array's density at the trimmed current. The
  stop therefore sat a threshold plus a small overdrive below vddh, while
  the held gate sits a threshold plus the array's overdrive below it. At
  -40 C the mobility is highest and the array's overdrive least, so the
  stop fell below the held level.
- MKF's gate capacitance pulled kick_ref down by 0.36 V as pg fell, against
  2 pF of CKREF, which lowered the stop by as much at every corner.
- MKS opened at 1.5 ns at ff, -40 C, while MKF still pulled hard. Its drain
  node then took charge from pg for another 15 ns as it rose towards pg.

2. Attempts
-----------

Each attempt was first run on the turn-on deck above at eight points (the
five corners, ss at 85 C with vdd 1.62 V and vddh 3.0 V, and ff at -40 C
with vddh 3.6 V and vdd 1.98 and 1.62 V), with the driver's extracted
netlist edited and an ideal capacitor standing in for added CKREF, and the
promising ones on the wake deck of each point, outside CI. The two drawn
attempts were then each run in a whole signoff run of droop_canceller.toml,
which gives their wake ratios, and the turn-on deck took their extracted
netlists as they stood. Edge is the time from
the fire source's edge to half the held current in the turn-on deck, which
includes the inject buffers, and peak the largest current over the held
value at ff, -40 C and vdd 1.98 V. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Edge at ss, 85 C / ss_cold (ns)
     - Peak
     - Wake ratio at ss_cold / ff, -40 C, 1.98 V / 1.62 V
   * - Before
     - 1.649 / 1.553
     - 1.175
     - 0.417 / 0.458 / 0.532
   * - 11 pF of CKREF alone
     - 1.990 / 1.825
     - 1.043
     - not run
   * - 11 pF, MKD1 0.5 um at the array's density, MKD2 28 um, MKF 450 um
     - 1.499 / 1.557
     - 1.061
     - 0.449 / 0.305 / 0.389
   * - The same with 30 fF more of CQB
     - not run
     - not run
     - 0.467 / 0.278 / 0.332, and 41.6 mA on-time at ff, 85 C, 1.98 V,
       3.0 V
   * - 10.5 pF, MKD1 0.5 um, MKD2 56 um, MKF 600 um, drawn
     - 1.517 / 1.479
     - 1.067
     - 0.431 / 0.325 / 0.393
   * - The same with the wells of MKF and MKD2 on their sources, drawn
     - 1.480 / 1.462
     - 1.079
     - 0.383 / 0.342 / 0.412, and 0.457 at ss_cold_rc_low
   * - The last with MKRM split into a base and two units switched by
       strength4 and strength3
     - 1.486 / 1.454
     - 1.088
     - not run

The stiffer kick_ref alone slows the edge by 0.2 to 0.35 ns at every point,
because the dip of kick_ref had been part of the kick's drive. With the
stop diode at the array's density the stop tracks the held level, and a
wider follower gives back the speed. More anti-kick charge on the sink gate
(CQB) lowered the on-time current at vddh 3.0 V as well, where the
replica's drain term already leaves it low, so it was not kept.

At ss_cold the two stop diodes need more than vddh, so kick_ref rests on
vss and the stop is MKF's threshold above vss, raised by its body effect.
There the current from 1.25 to 3 ns after the edge came out lower than
before, and the ratio rose from 0.417 to 0.431. With MKF's well on pg and
MKD2's on its source, kick_ref no longer rests on vss and ss_cold gave
0.383. But the stop diode matches the array's density only at the middle
code. At ss_cold_rc_low the trim lands on code 5, the copy of the sink
diode then runs 23% denser than the array, and with no floor under
kick_ref the kick went to 1.19 of the held current. The whole run gave a
ratio of 0.457 there and a current at 5 ns of 1.117, so the wells went
back on vddh. Weighting MKRM's current with the top two strength bits
took the peak there to 1.098, but left the current at 9 ns at 1.089 of
held, too near the row's 1.1 before mismatch, and was not carried further.

3. Fix
------

MKD1 is 0.5 um and runs the sink diode's copy at the array's density at
the middle code (since the kick stop code note, 0.42 um on a copy that
follows the code), MKD2 is 56 um, MKF is 600 um, the wells of all three stay
on vddh, and CKREF is five 32 um MIM units (10.5 pF) in a row of their own
at the bottom of the cell. The whole signoff run of droop_canceller.toml on
the extracted core gives the figures below, before against after.

============================================= ============== ==============
Figure                                        Before         After
============================================= ============== ==============
Ratio at ff, -40 C, vddh 3.6 V, 1.98 / 1.62 V 0.458 / 0.532  0.325 / 0.393
On-time current there (mA)                    53.3 / 57.6    51.8 / 55.4
Ratio at ss, 85 C, 1.62 V and 3.0 V           0.481          0.421
Edge to half current there (ns)               1.125          0.948
Ratio at the five corners                     0.338 to 0.417 0.302 to 0.431
Edge to half current, five corners (ns)       0.778 to 0.989 0.701 to 0.946
On-time current, ff, 85 C, 1.62 V, 3.6 V (mA) 54.92          53.99
============================================= ============== ==============

The ratio at ss_cold rose from 0.417 to 0.431, inside the 0.45 row but
further above the design's 0.40 budget, because the kick ends on
kick_ref's floor there. The current of code 0 at 5 and 9 ns is 1.135 and
1.133 of held at tt, against 1.127 and 1.108 before. It stayed listed until
the kick_top restore of the over-injection note, which meets it.
