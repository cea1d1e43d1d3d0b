* ==============================================================================
* network.spice: canceller on the package network, with its reference twin
* ==============================================================================

* ------------------------------------------------------------------------------
* Board supplies and package
* ------------------------------------------------------------------------------

vboard_vdd    board_vdd   0  {supply_vdd}
vboard_vss    board_vss   0  0
vboard_vddh   board_vddh  0  {supply_vddh}
xpackage      board_vdd board_vss board_vddh vdd vss vddh  package_network

* ------------------------------------------------------------------------------
* Canceller, out into vdd through a zero-volt source
* ------------------------------------------------------------------------------

vout_sense    vdd  out  0
xdut          vddh vdd vss out inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
+             droop_canceller

vtoff1        toff1      vss  {t1 * supply_vdd}
vtoff0        toff0      vss  {t0 * supply_vdd}
vstrength4    strength4  vss  {s4 * supply_vdd}
vstrength3    strength3  vss  {s3 * supply_vdd}
vstrength2    strength2  vss  {s2 * supply_vdd}
vstrength1    strength1  vss  {s1 * supply_vdd}
vstrength0    strength0  vss  {s0 * supply_vdd}

* ------------------------------------------------------------------------------
* Baseband load
* ------------------------------------------------------------------------------
* 60 mA rising linearly over 1.25 ns (1 ns from 10% to 90%) once load_enable
* crosses half of vdd. The capacitor integrates a fixed current from that
* crossing and the load follows its voltage up to 1 V. The current grows
* linearly as load_enable goes from 45% to 55% of vdd, so the ramp starts at
* the 50% crossing wherever the time points fall. load_scale = 0 leaves the
* load out of an operating point.

bload_ramp    0 load_ramp  i = {0.8m * load_scale}
+             * max(min((v(load_enable, vss) - {0.45 * supply_vdd}) / {0.1 * supply_vdd}, 1), 0)
+             * (v(load_ramp) < 1.05 ? 1 : 0)
cload_ramp    load_ramp  0  1p
rload_ramp    load_ramp  0  1g
bload         vdd vss  i = 60m * min(max(v(load_ramp), 0), 1)

* ------------------------------------------------------------------------------
* The same network and load without a canceller
* ------------------------------------------------------------------------------

xpackage_ref  board_vdd board_vss board_vddh vdd_ref vss_ref vddh_ref  package_network
bload_ref     vdd_ref vss_ref  i = 60m * min(max(v(load_ramp), 0), 1)
