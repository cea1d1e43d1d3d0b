..
   ============================================================================
   kick_stop_code.rst: kick stop level against the strength code
   ============================================================================

=========================================
Kick stop level against the strength code
=========================================

1. Failure
----------

Two crossings of the specification's ranges missed, each at a corner whose
resistors and capacitors lie opposite to its transistors (wake and turnon
benches, extracted core, part trimmed at 27 C, before the change):

- ss, low resistors and capacitors, -40 C, vdd 1.62 V, vddh 3.6 V: a
  first-droop ratio of 0.523 against 0.45, with a peak of 60.0 mA against
  a held current of 49.9 mA. The trim lands on code 5 there.
- ff, high resistors and capacitors, 85 C, vdd 1.62 V, vddh 3.0 V:
  1.253 ns from the wake edge to half the held current against 1.1 ns. The
  trim lands on code 26 there.

Neither point was a row. The locked corners with crossed passives run one
supply point each, and the crossing rows at ss, -40 C, vddh 3.6 V and at
ff, 85 C, vdd 1.62 V ran on passives where the trim lands near code 14.

2. Cause
--------

The kick stops where the follower MKF meets kick_ref, which sits below
vddh by the gate voltages of the stop diodes MKD1 and MKD2. MKD1 carried
one fixed copy of the sink diode, while the array's current density
follows the code, since the sink adds fingers with each bit (248 fingers
at code 0, 481 at code 31). The stop therefore lay near the held gate
level at the middle codes only. At code 5 the array runs lighter than
MKD1, the stop lies below the held level and the kick overshoots. At code
26 the array runs denser, the kick lets go early and the sink pulls the
gate the rest of the way, slowly at vdd 1.62 V and 85 C. MKD1's width
moves the two points in opposite directions, and no width held both.

3. Attempts
-----------

Each attempt was run on the turnon and wake benches with the gate
driver's extracted netlist edited (the added devices carry no wiring
capacitance), the part trimmed at 27 C, outside CI. The first point is
ss, low R and C, -40 C, 1.62 V, 3.6 V, and the second ff, high R and C,
85 C, 1.62 V, 3.0 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - The whole stop current split below kick_ref: MKRM of 1.2 um into 60
       units of 1/2 um, 31 into kick_ref with their gates on vdd and 1, 2,
       4, 7 and 15 switched by the bits between kick_ref and vdd; MKD1
       0.42, 0.45 and 0.48 um
     - Ratio 0.430 and 0.412 at the first point (0.45 and 0.48 um), edge
       0.99 to 1.06 ns at the second. But the units' common source sits a
       gate voltage below vdd, and where the two diodes need more than
       vddh it held kick_ref at 0.45 V, against 0.15 V before (ss,
       -40 C, vddh 3.0 V). The edge there went from 0.98 to 1.55 ns, and
       at ss at 85 C with vdd 1.62 V from 1.01 to 1.25 ns. Not kept
   * - 2
     - Attempt 1 with the wells of MKD2 and MKF on their sources, which
       takes MKD2's body effect out of the stack
     - kick_ref still rested within 20 mV of the units' common source at
       ss, -40 C, vddh 3.0 V, and at vdd 1.98 V (operating point only).
       Not carried further
   * - 3
     - The base copy MKRM (0.6 um) through both diodes as before, and a
       copy of the bit sinks MKRB (0.56 um) split into 29 units of 1/1 um
       that feed kick_diode or vdd by their bits; MKD1 0.42, 0.44 and
       0.46 um
     - kick_diode stays 1.49 V or more above vss and the units' source at
       0.99 V or less, so the units stay saturated at every corner, and
       kick_ref keeps its floor. Edge at the second point 0.96, 0.99 and
       1.02 ns. With the drawn 0.44 um driver the ratio at the first point
       was 0.400, but 0.446 at ss at 85 C with vdd 1.62 V and vddh 3.0 V
       (0.442 before). At 0.42 um these gave 0.410 and 0.437

4. Fix
------

The gate driver takes attempt 3 with MKD1 at 0.42 um: MKRM copies the
base sink, and MKRB's bit copy is split by the units MKSO0 to MKSO4
(to kick_diode) and MKSD0 to MKSD4 (to vdd), 1, 2, 4, 7 and 15 units for
strength0 to strength4 against the sink's 8, 15, 30, 60 and 120 fingers.
MKD1 then runs at a fixed fraction of the array's density at every code.
The units stand in the ramp state row beside the two sinks, each bit's two
halves side by side. The drawn gate driver is 88082 um2, against 84473.

5. Result
---------

The clean-clone CI run of the commit that holds the fix (extracted core)
gave a first-droop ratio of 0.412 at ss, low R and C, -40 C, vdd 1.62 V,
vddh 3.6 V, 0.344 there with vdd 1.98 V, and 0.945 and 0.859 ns to half
current at ff, high R and C, 85 C, vdd 1.62 V, with vddh 3.0 and 3.6 V. The
four rows of these points are met. Over the six corners the ratio is 0.302
to 0.434 (0.333 at tt, 0.374 at ss_cold_rc_typ, 0.416 at ss_cold_rc_low,
where it was 0.403) and the edge 0.684 to 0.967 ns. Code 0 gives 0.969 to
1.033 of held at 5 ns, against up to 1.095 before. At ss at 85 C with
vdd 1.62 V and vddh 3.0 V the ratio is 0.438 and the edge 0.988 ns; eight
trimmed mismatch samples there give 0.904 to 1.106 ns, one of them above
1.1 ns (`signoff sim` with 8 samples, outside CI), against 0.934 to
1.118 ns before. The idle current at tt rose from 36.1 to 37.8 uA, since
the two copies draw 1.16 times the one they replace.
