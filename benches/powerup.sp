droop canceller power-up
* ==============================================================================
* powerup.sp: reference and sink bias start-up, idle current
* ==============================================================================

.include $ROOT/spice/injection_array.spice
.include $ROOT/spice/droop_canceller.spice
.include $ROOT/spice/package_network.spice

.param    t_ramp   = 10u
.csparam  ramp_end = {t_ramp}

* ------------------------------------------------------------------------------
* Board supplies and package
* ------------------------------------------------------------------------------
* The dc values serve the operating point with both rails up. The transient
* starts from the pwl value at zero, so both rails ramp from 0 V.

vboard_vdd   board_vdd   0  dc {vdd}   pwl(0 0 {t_ramp} {vdd})
vboard_vss   board_vss   0  0
vboard_vddh  board_vddh  0  dc {vddh}  pwl(0 0 {t_ramp} {vddh})
xpackage     board_vdd board_vss board_vddh vdd vss vddh  package_network

* ------------------------------------------------------------------------------
* Canceller, code 10000 and toff 00 tied to the rails
* ------------------------------------------------------------------------------

vout_sense   vdd  out  0
xdut         vddh vdd vss out inject vss vss vdd vss vss vss vss  droop_canceller

* ------------------------------------------------------------------------------
* Inject held low through kit buffers
* ------------------------------------------------------------------------------

vfire        fire_source  vss  0
rfire        fire_source  fire  200
xfire        fire vss vss vdd vdd inject_pre  sky130_fd_sc_hd__buf_2
xinject      inject_pre vss vss vdd vdd inject  sky130_fd_sc_hd__buf_8

* The ramp state of the driver starts set, as a node may power up, and must
* clear before the array can fire. The forced charge leaves through the
* node's junctions within the first few tens of nanoseconds, and the array
* drain junctions carry a few microamperes of it while vdd and vddh are still
* near 0 V, so the array current is judged from 1 us on, long before the
* reference starts near 5 us.
.ic v(xdut.xdriver.active)={vdd}

.option method=gear

.control
save v(xdut.xreference.vres) v(xdut.xreference.vctat) i(vboard_vdd) i(vboard_vddh) i(vout_sense)

* ------------------------------------------------------------------------------
* Conducting state by operating point
* ------------------------------------------------------------------------------
* A self-biased reference also has a zero-current solution, and a failed
* operating point falls back to a transient one. The core voltage is held to
* a window around the expected 80 to 100 mV so that neither passes as the
* reference value.

op
let reference_op_mv = 1000 * v(xdut.xreference.vres)
let sink_op_mv = 4000 * v(xdut.xreference.vres) + 500 * v(xdut.xreference.vctat)
print reference_op_mv sink_op_mv
if reference_op_mv > 50 & reference_op_mv < 150
else
  echo reference not in its conducting state at the operating point
  quit 1
end

* The sink bias is isink times R1: four core units of vres/R1 and four
* branch units of half vctat/R2, with R2 four times R1. A live core with a
* dead branch leaves 4 vres, below 400 mV, and fails the window.
if sink_op_mv > 450 & sink_op_mv < 900
else
  echo sink bias not in its conducting state at the operating point
  quit 1
end

* Vectors live in their plot, so the values are carried as variables.
let reference_op = v(xdut.xreference.vres)
set reference_op = $&reference_op
let sink_op = sink_op_mv / 1000
set sink_op = $&sink_op

* ------------------------------------------------------------------------------
* Ramp of both rails
* ------------------------------------------------------------------------------

tran 10n 40u 0 10n

let reference = v(xdut.xreference.vres)
let sink = 4 * v(xdut.xreference.vres) + 0.5 * v(xdut.xreference.vctat)
let supply_current = -i(vboard_vdd) - i(vboard_vddh)
let start_level = 0.9 * $reference_op
let sink_start_level = 0.9 * $sink_op

let t_start = -1
let t_sink = -1
meas tran t_start when reference=$&start_level rise=last
meas tran t_sink when sink=$&sink_start_level rise=last
meas tran reference_settled avg reference from=30u to=40u
meas tran sink_settled avg sink from=30u to=40u
meas tran idle_current avg supply_current from=30u to=40u
meas tran reference_end find reference at=40u
meas tran sink_end find sink at=40u
let array_current = abs(i(vout_sense))
meas tran array_peak max array_current from=1u to=40u

* ngspice keeps going after a failed measure, so the run stops here. A
* missing vector makes length() fail, which only the else branch catches.
foreach measured reference_settled sink_settled idle_current reference_end sink_end array_peak
  if length($measured) > 0
  else
    echo $measured not measured
    quit 1
  end
end

* A bias that never crosses 90%, or falls below it again, has not started
* within the run. Its start-up time is then given as the whole run after
* the ramp, a lower bound that fails the row.
if t_start > 0 & reference_end > start_level
else
  echo reference below 90% at the end of the run, start-up time is at least the run after the ramp
  let t_start = 40u
end
if t_sink > 0 & sink_end > sink_start_level
else
  echo sink bias below 90% at the end of the run, start-up time is at least the run after the ramp
  let t_sink = 40u
end

* The later of the two crossings
let reference_start = t_start
if t_sink > t_start
  let t_start = t_sink
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Start-up counts from the end of the ramp. A reference that holds 90% of
* its value before the ramp ends has a start-up time of zero.
let startup_us = (t_start - ramp_end) * 1e6
if startup_us < 0
  let startup_us = 0
end
let reached_us = t_start * 1e6
let idle_current_ua = idle_current * 1e6
let array_peak_ua = array_peak * 1e6
let reference_error_pct = 100 * abs(reference_settled - $reference_op) / $reference_op
let sink_error_pct = 100 * abs(sink_settled - $sink_op) / $sink_op
let settled_error_pct = reference_error_pct
if sink_error_pct > reference_error_pct
  let settled_error_pct = sink_error_pct
end
let reference_reached_us = reference_start * 1e6
let sink_reached_us = t_sink * 1e6
print startup_us reached_us reference_reached_us sink_reached_us idle_current_ua reference_error_pct sink_error_pct settled_error_pct array_peak_ua
.endc

.end
