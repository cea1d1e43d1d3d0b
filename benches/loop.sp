bias_reference positive-feedback loop gain
* ==============================================================================
* loop.sp: open-loop AC gain of the bias reference
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsupply_h  vddh  0  {vddh}
vsupply    vdd   0  {vdd}
xref       vddh  0  isink icascode irestore iramp loop_out loop_in bias_reference

* ------------------------------------------------------------------------------
* Next stage, the idle gate driver and its keeper release
* ------------------------------------------------------------------------------
* isink, icascode, irestore and iramp load the driver's sink diode, cascode
* bias, restore switch and ramp mirror, as at the top level. inject is low,
* so the hold gate joins the sink gates to isink.
xshifter   vddh vdd 0 sw_en kgate  level_shifter
xdriver    vddh vdd 0 0 0 0 vdd 0 0 0 0 isink icascode irestore iramp kgate pg sw_en  gate_driver

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The inductor closes the loop for the operating point and opens it above
* 1 Hz. The test signal enters loop_in through the capacitor, so the
* ratio v(loop_out)/v(loop_in) is the gain once around the loop.
lbreak   loop_out  loop_in  1e9
cinject  loop_in   test     1
vtest    test      0        dc 0 ac 1

* ------------------------------------------------------------------------------
* Sweep and peak
* ------------------------------------------------------------------------------
.control
ac dec 20 1 10e9
let loop_gain_db = vdb(loop_out) - vdb(loop_in)
meas ac peak_loop_gain_db max loop_gain_db

* ngspice keeps going after a failed measure, so the run is ended here
* with a nonzero exit instead.
if length(peak_loop_gain_db) > 0
  echo loop bench done
else
  quit 1
end
.endc

.end
