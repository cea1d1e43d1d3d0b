===================================
Hold gate off at ss_cold_rc_low
===================================

With the summed sink bias, isink sits at 0.874 V at ss_cold_rc_low, the
highest of the five corners. The low-Vt hold NMOS, its gate at vdd (1.62 V)
and its source at isink, then had well under 0.1 V of overdrive at -40 C
with its body effect, and the PMOS half, its well on vdd and its gate at
0 V, was off. The wake edge kicked sg up by 18 mV, because the anti-kick
caps are MIM and low at this corner while the sinks' own gate-drain
capacitance is not, and sg was still 14 mV above isink 5 ns later. The
trimmed part gave 1.118 at 5 ns and 1.135 at 9 ns, and the top code 1.141
at 9 ns (turnon, schematic). The other four corners recover sg within
about 2 ns.

The attempts are listed below (turnon decks at ss_cold_rc_low rerun with
the one change, trimmed code, schematic, outside CI).

================================================ ====== ====== ===============
Hold NMOS                                        5 ns   9 ns   sg above isink
                                                               at 5 ns (mV)
================================================ ====== ====== ===============
nfet_01v8_lvt 16/0.15, as drawn                  1.118  1.135  14.4
nfet_01v8_lvt 64/0.15                            1.066  1.066  6.4
as drawn, PMOS well on isink                     1.109  1.118  12.9
nfet_03v3_nvt 16/0.5                             1.019  1.038  0.0
nfet_05v0_nvt 4/0.9                              1.077  1.071  7.8
nfet_05v0_nvt 8/0.9                              1.047  1.047  3.2
nfet_05v0_nvt 16/0.9                             1.026  1.039  0.5
================================================ ====== ====== ===============

Fix: MHOLDN is a native 5 V NMOS of 16/0.9 um, the device of MKC, so the
cell needs no new layer. With hold low its gate is at 0 V and both its
terminals are above 0.5 V, so it stays off through the ramp. Its channel
charge at the start of the ramp makes the first step of sg larger and the
ramp 2 to 3 ns shorter, which the ramp mirror takes back (sink gate
rejoined at done note). The turnon bench then gives 1.027 and 1.041 for the
trimmed part at ss_cold_rc_low and 1.046 for the top code at 9 ns.
