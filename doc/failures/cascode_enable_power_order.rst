==========================================
Cascode enables while vdd rises
==========================================

The first cascode enables were 5 V inverters on the cascode bias, with their
gates on enable_fast_b from the vdd-level nor2_4. The power-order deck at
ss_cold (vddh up, vdd held at 0 V for 20 us and then ramped over 1 ms,
schematic) gave an array current of 80.3 mA against 5 uA. The clamp holds
the cascode bias at vss only while vdd is below the detector's trip point,
near 0.8 V there. From that point the bias stands at about 2.2 V, while a
high enable_fast_b is no higher than vdd, so the 5 V pull-ups saw more than
their threshold and turned every cascode on, with the sink gate at the
diode's bias.

Fix: enable_fast_b is made by a 5 V nor of inject and active on the cascode
bias itself. While vdd is too low to turn its NMOS on, its series PMOS hold
enable_fast_b at the bias and the enables low. The same deck then gives
0.67 uA at ss_cold.
