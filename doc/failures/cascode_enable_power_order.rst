==========================================
Cascode enables while vdd rises
==========================================

The cascode enables are 5 V inverters on the cascode bias, with their gates
on enable_fast_b from the vdd-level nor2_4. The power-order deck at ss_cold
(vddh up, vdd held at 0 V for 20 us and then ramped over 1 ms, schematic)
gave an array current of 80.3 mA against 5 uA. The clamp holds the cascode
bias at vss only while vdd is below the detector's trip point, and at vdd
0.72 V the detector's output had already fallen to 0.95 V and the bias stood
at 1.92 V. A high enable_fast_b is no higher than vdd, so the 5 V pull-ups
saw more than their threshold and turned every cascode on, with the sink
gate at the diode's bias.

Attempt: enable_fast_b from a 5 V nor of inject and active on the cascode
bias, whose series PMOS hold the enables low until vdd turns its NMOS on.
The deck then gave 0.67 uA, but the 5 V nor slowed the turn-on at ss_cold
from 0.849 to 0.869 ns (turnon, edge to half injection) and the first-droop
ratio there went from 0.376 to 0.408 (wake, vdd 1.62 V, vddh 3.0 V,
schematic). Not kept.

Fix: enable_fast_b stays on the nor2_4. A replica of the pull-ups (MUNSAFE,
2/0.5, source on the bias and gate on vdd) drives enable_unsafe against a
long pull-down whose gate is on vdd, and enable_unsafe clamps both enables
low. While vdd is below the bias less a PMOS threshold the replica wins.
Once vdd is up its source-gate voltage is at most 0.62 V (bias 2.24 V at ss,
85 C and vdd 1.62 V, held operating point). The deck gives 0.67 uA at
ss_cold.
