droop canceller sink bias and ramp current
* ==============================================================================
* sink_bias.sp: reference output currents at the corner
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vsupply_h  vddh  0  {vddh}
vsupply    vdd   0  {vdd}
xref       vddh  0  isink_out icascode_out irestore_out iramp_out loop loop  bias_reference

* ------------------------------------------------------------------------------
* Next stage, the idle gate driver and its keeper release
* ------------------------------------------------------------------------------
* Each output reaches the driver through a zero-volt source of the bench, so
* the source's current is the output's own. inject is low, so irestore's
* switch is open and its source reads the switch's leakage.

visink     isink_out     isink     0
vicascode  icascode_out  icascode  0
virestore  irestore_out  irestore  0
viramp     iramp_out     iramp     0
xshifter   vddh vdd 0 sw_en kgate  level_shifter
xdriver    vddh vdd 0 0 0 0 vdd 0 0 0 0 isink icascode irestore iramp kgate pg sw_en  gate_driver

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* A self-biased reference also has a zero-current solution, so a sink bias
* far below its range fails the run rather than giving a figure.

.control
op
let isink_ua = 1e6 * i(visink)
let icascode_ua = 1e6 * i(vicascode)
let iramp_ua = 1e6 * i(viramp)
if isink_ua > 2 & isink_ua < 20
  print isink_ua icascode_ua iramp_ua
else
  echo sink bias out of its range, reference not conducting
  quit 1
end
.endc

.end
