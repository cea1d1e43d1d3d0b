==============================================
Sink gate rejoined before the cascodes at done
==============================================

With the cascode bias on icascode and the summed sink bias, the turn-off at
toff 00 read 83.4 ns at tt (ramp, schematic), although the array current
had passed 10% of its peak 59.1 ns after the 90% point. When done tripped,
active fell and reached the hold gate through XACTB, XRAMP and XHOLD about
0.8 ns before MEBN had pulled enable_base down. For that time sg was back
at the diode's level with the cascodes still on, and the array current rose
again to 6.4 mA (12.4% of its peak). The measure reads the last crossing of
10%, so it took the end of that pulse.

The table below gives both crossings and the pulse at each corner (ramp
deck rerun with more saved nodes, schematic, outside CI).

=============== ============= ============== ============ ===============
Corner          Last 10% (ns) First 10% (ns) Done (% of   Pulse (% of
                                             peak)        peak)
=============== ============= ============== ============ ===============
tt              83.4          59.1           3.7          12.4
ss_cold         63.5          63.5           1.6          8.1
ff_hot          68.5          57.0           6.0          10.2
ss_cold_rc_low  54.9          54.9           1.2          5.3
ff_hot_rc_high  77.0          68.4           7.7          12.8
=============== ============= ============== ============ ===============

Fix: XRAMP takes enable_fast_b in place of active_b. While inject is low
both are the complement of active, so the logic is unchanged, but the hold
gate now closes two gate delays after the nor that drives the cascode
enables has switched, and the current after done never rises above its
value at done. XACTB is removed. The ramp itself was then 54.9 to 68.4 ns,
too fast for the 60 ns floor. MRM was set to four fingers of 0.825 um
against three of 1 um in MRD, which slows the ramp by about a fifth, and
MDN was widened from 4 to 6 um, so that done trips at 0.7 to 5.5% of peak
and stays clear of the 10% point under mismatch.

After the fix the ramp bench gives 65.0 ns at ss_cold_rc_low, 73.2 ns at
tt and 85.4 ns at ff_hot_rc_high, and 12 mismatch samples give 61.9 to
67.6 ns and 81.6 to 87.6 ns at the two passive corners (schematic). The
toff 01, 10 and 11 ramps are 80.2, 95.4 and 111.0 ns at ss_cold_rc_low and
111.2, 137.3 and 164.6 ns at ff_hot_rc_high (ramp_codes, schematic).
