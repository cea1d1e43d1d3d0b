..
   ============================================================================
   replica_servo.rst: replica drain servo on the array gate
   ============================================================================

Replica drain servo on the array gate
=====================================

1. Failure
----------

The replica MREP is diode-connected, so its drain sits at pg while the array
drains sit at out, and the held current follows vddh minus vdd. The turn-on
bench gave 59.2 mA held at ff, 85 C, vdd 1.62 V and vddh 3.6 V and 39.0 mA at
ss, -40 C, vdd 1.98 V and vddh 3.0 V, against 53.9 and 42.6 mA at the
ff_hot and ss_cold corners' own supplies (schematic, part trimmed at 27 C).

A servo was tried that holds the replica drain at out. The sink cascodes
were moved from pg to the replica drain, and a five-transistor amplifier
of 5 V devices (NMOS pair on the replica drain and out, PMOS mirror on vddh,
tail mirrored from ibias and enabled with sw_en) drives pg. Because pg sits
above out at ff_hot and below it at ss_cold with vdd 1.98 V, the servo must
work in both directions, and no passive path can join the replica drain to
pg. The held current came out right, but the turn-on did not. The attempts
are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Amplifier tail about 0.1 mA. The replica drain is joined to pg by a
       5 V NMOS and a 5 V PMOS, each with its gate on out, so that the sink
       pulls pg while the replica is starved
     - The clamps let go only about 1 V from out. After the kick the
       replica drain rose to 2.7 V, the input device on it fell into triode
       and the amplifier settled with the wrong pg. At tt, code 0 gave 1.32
       of the held current at 5 ns and 1.34 at 9 ns
   * - 2
     - Amplifier tail about 0.4 mA with a wider PMOS mirror, so that the
       input stays saturated up to 3 V. The NMOS clamp became a native
       device whose gate is high only from the wake edge until the kick
       stops (nor2 of inject_b and delay_2)
     - Held current 54.6 mA at ff, 85 C, vdd 1.62 V and 43.0 mA at ss,
       -40 C, vdd 1.98 V, so the drain term is gone. Edge to half current
       0.900, 0.873 and 0.940 ns (0.659, 0.669 and 0.654 before), and code 0
       at 5 ns 1.115 at tt and 1.223 at ff, 85 C, vdd 1.62 V
   * - 3
     - Attempt 2 with a second base-sink cascode on pg during the same
       window, and separately with the amplifier held off in the window
     - Edge to half 0.902 and 0.921 ns at tt, code 0 at 5 ns 1.114 and
       1.111. No change

Every figure is from the turn-on bench on the schematic (``signoff sim
signoff/droop_canceller.toml turnon --schematic``), at tt with its own
supplies unless a crossing is named, outside CI.

2. Cause
--------

The kick carries pg past its final value, most at code 0. With the diode,
the replica's excess current flows straight into pg and brings it back
within about 1 ns, with several milliamperes to spend. With the servo that
current flows into the replica drain instead, and pg returns only through
the amplifier's output current. At 0.4 mA into some 5 pF of pg this took
about 4 ns, and the peak current rose from 1.04 to 1.12 of the held value
at tt, which also moves the 50% point later. An amplifier with milliamperes
of output on vddh would spoil the trim, which reads the vddh current.

3. Status
---------

Not adopted. The gate driver keeps the diode-connected replica, and the
drain term stood until a pair beside the replica took it out (over-injection
note). A design that keeps a bidirectional path of
low resistance between the replica drain and pg during the kick, and opens
it before the servo takes over, would need a 5 V switch of some hundreds of
micrometres at pg's 1.3 to 2.3 V. Its resistance with the capacitance of
pg alone is estimated at a few hundred picoseconds, before the switch's own
capacitance is counted, so it was not tried.
