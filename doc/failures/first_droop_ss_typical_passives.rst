..
   ============================================================================
   first_droop_ss_typical_passives.rst: over-injection at slow transistors
   with typical passives, -40 C and vddh 3.6 V
   ============================================================================

============================================================
Over-injection at ss, typical passives, -40 C and vddh 3.6 V
============================================================

1. Failure
----------

The locked corner ss_cold_rc_typ (ss transistors, typical resistors and
capacitors, vdd 1.62 V, -40 C, vddh 3.6 V) gave a first-droop ratio of
0.499 against 0.45, an on-time current of 58.0 mA against 54 mA, a current
at 9 ns of 1.103 of the held value against 1.1, and a second-wake ratio of
0.4625 (`signoff sim signoff/droop_canceller.toml` with every bench at that
corner, extracted core, no mismatch, before the change). The part is
trimmed at 27 C to code 10 there, holds 52.6 mA with inject high and
reaches 60.2 mA at its peak. With vdd 1.98 V the ratio was 0.428.

2. Cause
--------

Three terms add up. They were separated on the turn-on deck of that point,
run alone in ngspice on the extracted netlists with the on-time stretched
to 60 and 200 ns.

- The drain term of design review R31. The array drains sit at vdd and the
  replica drain at pg, so the array carries 1 + lambda (pg - vdd) of its
  share. The trimmed part held 52.6 mA with vddh 3.6 V and 47.4 mA with
  vddh 3.0 V at the same vdd.
- The kick follower MKF keeps drawing from pg after the stop. When MKS
  opens, kick_top and kick_mid are near vss, and kick_ref is still some
  0.2 V below its rest level, pulled down by MKF's gate as pg fell. MKF
  then charges kick_top, and through MKC kick_mid with MKC's gate
  capacitance, from pg: kick_top rose from 0.12 V at 5 ns to 0.83 V at
  11 ns and reached pg only at 20 ns. Over that time the array's
  source-gate voltage stood 25 to 45 mV above its held value. An ideal
  source that holds kick_top at pg after the stop (a test element, not a
  design, added to the circuit of attempt 2 below) took the current at
  9 ns from 1.145 to 1.075 of held there, and code 0 at tt from 1.17 and
  1.17 to 1.03 and 1.06 at 5 and 9 ns.
- The stop diode MKD1 runs the sink diode's copy at the array's density at
  the middle code. Here the trim lands on code 9 or 10, where the array
  runs some 14% lighter, so the stop sits below the held gate level and
  the kick overshoots.

3. Attempts
-----------

Each attempt was run on the turnon and wake benches at this point and at
ss at 85 C with vdd 1.62 V and vddh 3.0 V, tt, ff_hot, ff_hot_rc_high and
ss_cold_rc_low, with the gate driver's extracted netlist edited (the added
devices carry no wiring capacitance), the part trimmed at 27 C, outside CI.
Ratio is the first-droop ratio, 5 ns the current 5 ns after the edge over
the held value, and edge the wake edge to half the held current.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Drain term pair: an NMOS pair on pg and vdd with a PMOS mirror on
       vddh returns about 0.5 mS times (pg - vdd) into pg, its tail 24
       fingers of the sink on sg behind a cascode on enable_base
     - Held current 46.7 mA at vddh 3.6 V and 47.7 mA at 3.0 V, so the
       drain term is gone. Ratio 0.464 and on-time 54.5 mA, both still
       missed. 5 ns 1.18 here, and code 0 at tt 1.19 and 1.18 at 5 and 9 ns,
       because the stop level stays where the uncorrected gate would be
   * - 2
     - Attempt 1 with the tail weighted by the strength bits and a second,
       microamp pair that shifts the stop diode by the same term
     - 5 ns 1.09 to 1.16 here, but the edge at ff_hot_rc_high went from
       0.94 to between 1.07 and 1.24 ns: the trim lands on code 26 there, where the
       stop diode is already lighter than the array, and the second pair
       raised the stop further. Not kept
   * - 3
     - Attempt 1 with a tail of 15 fingers, a native follower MKRF from
       vddh to kick_top with its gate on kick_diode, and MKD1 at 0.53,
       0.545, 0.56 and 0.58 um
     - Kept at 0.545 um, drawn as 0.55 um. Ratio 0.412 here and 0.438 at
       ss at 85 C (0.400 and 0.445 at 0.56 um, 0.425 and 0.433 at
       0.53 um). 5 ns 1.084 and
       9 ns 1.056 here; code 0 at tt 1.105 and 1.073; edge 0.994 ns at
       ss at 85 C and 0.991 ns at ff_hot_rc_high

Two more changes were measured and left. MKC's gate on kick_stop_b, so
that kick_mid is cut off at the stop, took code 0 at tt to 1.11 at 5 ns
but the edge at ss at 85 C to 1.25 to 1.27 ns, since the inverter then drives MKC's
gate while the kick couples into it. A stop reference sink weighted by the
strength bits, with units of 0.42 um at lengths of 0.64 to 2.6 um, ran 33
to 92% above the currents its lengths stand for, and with units of 20 um
length the operating point failed at ss; a weighting within 10% needs
units of one length, which the 8 uA of the stop reference leaves too small.

4. Fix
------

The gate driver takes the pair of attempt 3 (MDTN1, MDTN2, MDTP1, MDTP2,
MDTC and MDTS, whose 15 fingers sit in the sink array's sequence), the
kick_top restore MKRF of 2 x 6/0.9 um, and MKD1 of 0.55 um. The follower
stops a native threshold below kick_diode, so it never lifts kick_top
above pg, and it rests off with kick_top at vddh. The figures of the
drawn and extracted driver are in the datasheet's sections 4 and 6.

5. Result
---------

The clean-clone CI run of the commit that holds the fix (extracted core)
gave, at ss_cold_rc_typ, a first-droop ratio of 0.415, an on-time current
of 52.4 mA, 1.069 and 1.047 of held at 5 and 9 ns, 1.028 to 1.078 and
1.035 to 1.058 over 12 trimmed mismatch samples, and a second-wake ratio of
0.357. The same run met code 0 at every corner (1.095 and 1.065 at tt) and
the on-time rows at -40 C, vdd 1.62 V and vddh 3.6 V (53.2 mA at ff and
51.3 mA at ss). The price is a slower edge where the stop diode now runs
lighter than the array: 0.781 against 0.736 ns at tt, 1.006 against
0.948 ns at ss at 85 C with vdd 1.62 V and vddh 3.0 V, where the ratio is
0.442 against 0.421, and the tt ratio went from 0.323 to 0.346. At that
85 C crossing one of eight trimmed mismatch samples (code 16) takes
1.118 ns to half current (`signoff sim` with 8 samples, outside CI), over
the 1.1 ns that the edge row holds without mismatch. The stop reference
now follows the code through one copy of the bit sinks split into units of
one size, and MKD1 is 0.42 um (kick stop code note).

