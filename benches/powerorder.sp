droop canceller power-up, vddh first
* ==============================================================================
* powerorder.sp: vddh up with vdd held off
* ==============================================================================

.include $ROOT/spice/injection_array.spice
.include $ROOT/spice/droop_canceller.spice
.include $ROOT/spice/package_network.spice

.param    t_vddh_ramp = 10u
.param    t_vdd_start = 30u
.param    t_vdd_ramp  = 1m
.param    t_stop      = {t_vdd_start + t_vdd_ramp + 10u}
.csparam  run_end     = {t_stop}

* ------------------------------------------------------------------------------
* Board supplies and package
* ------------------------------------------------------------------------------
* vdd stays at 0 V for 20 us after vddh has settled.

vboard_vdd   board_vdd   0  pwl(0 0 {t_vdd_start} 0 {t_vdd_start + t_vdd_ramp} {vdd})
vboard_vss   board_vss   0  0
vboard_vddh  board_vddh  0  pwl(0 0 {t_vddh_ramp} {vddh})
xpackage     board_vdd board_vss board_vddh vdd vss vddh  package_network

* Step clamp, unconnected to the canceller. Its edges put a breakpoint every
* 1 ns up to 12 us, so the reference start-up pulse drawn from vddh during
* its ramp (about 50 ns wide) is not stepped over while the 1 ms vdd ramp
* runs at up to 100 ns a step. The peak still reads about 7% below a run at
* 1 ns steps.
vstep_clamp  step_clamp  0  pulse(0 1 0 1n 1n 0 2n 6000)
rstep_clamp  step_clamp  0  1k

* ------------------------------------------------------------------------------
* Canceller with its supply pins sensed
* ------------------------------------------------------------------------------
* The currents are taken at the canceller pins, so the package decap charging
* is left out. The static pins tie to the sensed side of vdd.

vvdd_sense   vdd   vdd_pin   0
vvddh_sense  vddh  vddh_pin  0
vout_sense   vdd   out       0
xdut         vddh_pin vdd_pin vss out inject vss vss vdd_pin vss vss vss vss  droop_canceller

* ------------------------------------------------------------------------------
* Inject held low through kit buffers
* ------------------------------------------------------------------------------

vfire        fire_source  vss  0
rfire        fire_source  fire  200
xfire        fire vss vss vdd vdd inject_pre  sky130_fd_sc_hd__buf_2
xinject      inject_pre vss vss vdd vdd inject  sky130_fd_sc_hd__buf_8

.option method=gear

.control
save i(vvdd_sense) i(vvddh_sense) i(vout_sense)

tran 10n $&run_end 0 100n

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

let array_current = abs(i(vout_sense))
let vdd_current = i(vvdd_sense) + i(vout_sense)
let vddh_current = i(vvddh_sense)

meas tran array_peak max array_current
meas tran vdd_peak max vdd_current
meas tran vddh_peak max vddh_current
meas tran vddh_vdd_off avg vddh_current from=20u to=30u

* ngspice keeps going after a failed measure, so the run stops here. A
* missing vector makes length() fail, which only the else branch catches.
foreach measured array_peak vdd_peak vddh_peak vddh_vdd_off
  if length($measured) > 0
  else
    echo $measured not measured
    quit 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let array_peak_ua = array_peak * 1e6
let vdd_peak_ua = vdd_peak * 1e6
let vddh_peak_ua = vddh_peak * 1e6
let vddh_vdd_off_ua = vddh_vdd_off * 1e6
print array_peak_ua vdd_peak_ua vddh_peak_ua vddh_vdd_off_ua
.endc

.end
