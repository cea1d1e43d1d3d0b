==========================================
On-time current of a trimmed part
==========================================

A part trimmed to 48 mA at 27 C and nominal supplies must inject 42 to 54 mA
during the on-time at every corner. The wake bench gave 39.2 mA at ss_cold and
58.5 mA at ff_hot (mean from 3 ns after the edge to the fall of inject,
schematic), so the on_time_current row is missed at both ends. Two terms were
measured:

- The array drain sits at vdd and the replica drain at its own gate, so the
  array sees vddh minus vdd while the replica sees its source-gate voltage.
  At ff_hot the held current (turnon bench, mirror op) is 53.9 mA with vddh
  3.6 V and 47.0 mA with vddh 3.0 V, 14.6% for 0.6 V.
- During the on-time the sink gate drifts from its bias and is restored by
  the sink diode with a time constant of 25 to 40 ns. The current at 5 ns is
  0.91 of the held value at ss_cold and 1.08 at ff_hot at the trimmed code,
  and the spread grows at the end codes (sink gate note).

The attempts are listed below, each run through the turnon bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Sink diode cascoded by MCD, gate on vdd, so its drain sits where the
       enabled sink drains do
     - Held current at ss_cold 41.2 to 42.6 mA. Kept
   * - 2
     - Replica drain held near vdd by a common-gate NMOS (MRG) biased a Vgs
       above vdd, with 3 of the 24 replica fingers left diode-connected to
       carry its bias
     - Held current at ff_hot 53.2 mA at vddh 3.6 V and 48.2 mA at 3.0 V,
       10% for 0.6 V. Where the array gate sits below vdd (vddh 3.0 V with
       vdd 1.98 V) the replica drain cannot rise above it and the match is
       lost. Reverted

The reference core itself drifts more since its units were enlarged for the
ramp's matching (ramp spread note). With 1/1 units ibias moved by -3.9% and
+1.4% from 27 C to -40 and 85 C at tt, and with 4/4 units by -8.8% and +7.0%
(vres of the powerup operating point over the n+ diffusion resistor, tt,
schematic, outside CI), because the nfet_01v8 bin at L 4 sits in another
inversion regime. A core of four parallel 1/1 units for MN1 and thirty-two
for MN2, with a quarter of the resistor, keeps the L 1 drift and halves the
1/1 mismatch, at 6 uA more idle current. It is not built yet.

A replica drain held at vdd in both directions needs a servo amplifier on the
array gate, with its own stability proof, and the sink gate needs a low
impedance during the on-time. Neither is built. The rows on_time_current,
half_step_high_current and first_droop_ratio_cold_headroom are met since the
summed sink bias, the sink gate reservoir and the drain term pair beside the
replica (design review R22, R18 and R36).
