==========================================
Sink gate reservoir and the second wake
==========================================

The sink gate (sg) takes charge at the wake edge: the sink drains rise, the
sinks leave triode for saturation and give up about a third of their channel
charge to the gate, some 0.2 pC over the 482 fingers at ss_cold, and the
drawn driver adds about 80 fF of wiring from sg to the sink drains. On the
2.6 pF of sg alone the one-finger sink diode takes some 30 ns to remove it.

A reservoir of MIM capacitance was put on the diode node (ibias), which the
hold gate joins to sg outside the ramp, and the hold gate was widened from
4 to 16 um so that the reservoir takes a kick within about 1 ns. With
9.8 pF, always joined, the turn-on bench gave 1.064 of the held current
5 ns after the edge at ff_hot with code 0 (1.106 before) and 0.873 at
ss_cold with the top code (0.826 before), and the wake bench a first-droop
ratio of 0.354 at ff_hot (0.431 before) and 0.431 at ss -40 C with vdd
1.98 V and vddh 3.0 V (0.461 before); schematic driver, outside CI.

It failed the second wake. When the ramp ends, sg stands near the done
threshold and shares its charge with the reservoir, so the diode node falls
by about 95 mV and the one diode finger refills 12.6 pF with a tail time
constant of some 230 ns at ss_cold. The refire bench gave 0.899 of the first
peak at ss_cold and 0.914 at ff_hot_rc_high (second_wake_current, 0.95 to
1.05). With 2.4 pF it gave 0.956, and with 5 pF 0.929, so a reservoir small
enough for the second wake is too small for the kick.

Fix: a second transmission gate (MRESN, MRESP) joins the reservoir to the
diode node, and opens while a dynamic node, restore, is high and inject is
low. restore is held high through the ramp by MRSET and falls about 0.5 us
after the ramp ends, through a 0.4 uA bleed into 0.2 pF. So after the ramp
the diode restores sg alone, as before, while the reservoir floats at the
bias it held, and the two rejoin with no charge to share once restore falls
or at the next inject, whichever comes first. Its DC state is joined, and
it powers up joined. With six 30 um units (10.9 pF) the refire bench gives
0.989 at ss_cold and 0.983 at ff_hot_rc_high, the turn-on bench keeps
1.062 (ff_hot, code 0) and 0.844 (ss_cold, top code), and the wake bench
0.352 at ff_hot and 0.435 at ss_cold (schematic driver, outside CI).

The same deck with the second fire 315 ns after inject falls, the 63-cycle
block of the architecture, gave 0.631 of the first peak at ss_cold: toff 11
gives the longest ramp, and the diode has not restored sg by then. The
sequencer therefore keeps its 127-cycle block after a fire.

The top code at ss_cold stays below 0.9 for another cause: vddh sags by
some 140 mV over the first 7 ns, the array gate must follow it, and the
charge for that comes out of the replica's share of the sink current
(turn-on bench probe of sg, pg and vddh, ss_cold, top code).
