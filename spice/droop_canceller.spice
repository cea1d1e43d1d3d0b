* ==============================================================================
* droop_canceller.spice: twin-rail droop canceller top level
* ==============================================================================

.subckt droop_canceller vddh vdd vss out inject toff1 toff0
+    strength4 strength3 strength2 strength1 strength0

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

xreference  vddh vss isink icascode irestore iramp loop loop  bias_reference

* ------------------------------------------------------------------------------
* Keeper release
* ------------------------------------------------------------------------------

xshifter    vddh vdd vss sw_en kgate  level_shifter

* ------------------------------------------------------------------------------
* Driver and array
* ------------------------------------------------------------------------------

xdriver     vddh vdd vss inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
+           isink icascode irestore iramp kgate pg_driver sw_en  gate_driver

* The driver sits at the port end of the array, 40 um of met2 away.
rgate_feed  pg_driver  pg  2.0  $ met2 2 x 40 um, 20 sq
xarray      vddh pg out  injection_array

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Kit MIM squares stand in for the routing capacitance to ground of each
* inter-block net, at about 0.1 fF per um of met1 or met2. Nets inside a drawn
* cell come from its extraction.

xwire_pg        pg_driver  vss  sky130_fd_pr__cap_mim_m3_1  w=4  l=4   $ 40 um feed, 30 fF
xwire_kgate     kgate      vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2   $ 60 um, 8 fF
xwire_sw_en     sw_en      vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2   $ 60 um, 8 fF
xwire_isink     isink      vss  sky130_fd_pr__cap_mim_m3_1  w=3  l=3   $ 150 um, 18 fF
xwire_icascode  icascode   vss  sky130_fd_pr__cap_mim_m3_1  w=3  l=3   $ 150 um, 18 fF
xwire_irestore  irestore   vss  sky130_fd_pr__cap_mim_m3_1  w=3  l=3   $ 150 um, 18 fF
xwire_iramp     iramp      vss  sky130_fd_pr__cap_mim_m3_1  w=3  l=3   $ 150 um, 18 fF

.ends droop_canceller
