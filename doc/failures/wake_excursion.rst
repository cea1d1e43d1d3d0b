..
   ============================================================================
   wake_excursion.rst: the rail rings past the first-droop window
   ============================================================================

The rail rings past the first-droop window
==========================================

1. Failure
----------

The wake bench's stretch row on the largest rail excursion from the wake
edge to the end of the ramp (until the out current is below 2% of its peak)
asks for 0.40 of the uncancelled first droop at most. The extracted core
gave 0.349 at tt and 0.500 at ss_cold_rc_low (wake, `signoff sim` at tt and
ss_cold_rc_low, extracted core of the design before the summed sink bias),
and with the summed sink bias, the cascode bias and the restore it gives
0.350 at tt, 0.417 at ss_cold, 0.354 at ff_hot, 0.489 at ss_cold_rc_low and
0.428 at ff_hot_rc_high (whole CI run of commit 0aa4919).
The largest excursion is a rise of 33.7 mV at tt and 51.2 mV at
ss_cold_rc_low, 15 ns after the edge, against first droops of 30.7 and
43.3 mV inside the 12 ns window.

2. Cause
--------

The rail with the canceller rings with a period of about 20 ns, which is
the vddh package tank (7.5 nH on 1 nF, Q near 11), not the vdd tank
(3 nH on 1 nF, about 11 ns). The array draws its 50 mA from the local
vddh decap, so the vddh package current rises to 112 to 120 mA at 9 to
10 ns and falls back to 4 mA by 19 ns. That current returns through the
1.5 nH vss package, which the rail shares, and its fall of about
100 mA in 6 ns lifts vss and pulls the rail down and up again, in phase
with the rise at 15 ns. The out current itself stays within 50.0 to
51.9 mA through the on-time at tt.

The cause was shown, on the design before the summed sink bias, by one run
of the tt wake deck with a series 2.7 ohm
and 4 nF damper across vddh and vss (outside CI, an element of the
experiment and not of the design). The vddh current then settled near
55 mA without a swing, the largest excursion fell to 29.3 mV, which is the
first droop itself (0.297 of the uncancelled droop), and the first-droop
ratio fell from 0.311 to 0.297.

3. Fix
------

None in the IP. Damping the vddh tank takes a resistor near its
characteristic impedance (2.7 ohm) in series with a capacitor of the
order of the 1 nF decap, which is about 0.5 mm2 of MIM, far larger than the
canceller. The vddh decap and package belong to the chip, so the datasheet
gives the ring and its cause to the chip's supply design. The stretch row
stays printed and unmet.
