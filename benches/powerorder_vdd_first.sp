droop canceller power-up, vdd first
* ==============================================================================
* powerorder_vdd_first.sp: vdd up with vddh held off
* ==============================================================================

.include $ROOT/spice/injection_array.spice
.include $ROOT/spice/droop_canceller.spice
.include $ROOT/spice/package_network.spice

.param    t_vdd_ramp    = 10u
.param    t_vddh_start  = 30u
.param    t_vddh_ramp   = 10u
.param    t_stop        = {t_vddh_start + t_vddh_ramp + 10u}
.param    vddh_floating = 0
.csparam  run_end       = {t_stop}

* ------------------------------------------------------------------------------
* Board supplies and package
* ------------------------------------------------------------------------------
* vddh stays at 0 V for 20 us after vdd has settled. This order is outside
* the sequencing rule of the datasheet. With vddh_floating = 1 the vddh supply
* can only source current, like a regulator that is switched off, so the
* array junctions can pull the rail up. The dc values serve the operating
* point with both rails up.

vboard_vdd   board_vdd   0  dc {vdd}   pwl(0 0 {t_vdd_ramp} {vdd})
vboard_vss   board_vss   0  0
vboard_vddh  supply_vddh 0  dc {vddh}  pwl(0 0 {t_vddh_start} 0 {t_vddh_start + t_vddh_ramp} {vddh})
dsupply      supply_vddh board_vddh  supply_diode
rsupply      supply_vddh board_vddh  {vddh_floating > 0.5 ? 1g : 1m}

* The supply diode drops about 20 mV at 50 mA and has no temperature
* scaling. A sharper diode (n = 0.01) stopped the transient at ss_cold and
* the operating point at ff_hot.
.model supply_diode d(is=1n n=0.05 rs=10m xti=0 eg=0.1)

xpackage     board_vdd board_vss board_vddh vdd vss vddh  package_network

* ------------------------------------------------------------------------------
* Canceller with its supply pins sensed
* ------------------------------------------------------------------------------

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
save i(vvdd_sense) i(vvddh_sense) i(vout_sense) v(vddh) v(vss) v(xdut.xreference.vres)

* ------------------------------------------------------------------------------
* Reference with both rails up
* ------------------------------------------------------------------------------
* The reference must be back at its operating point once vddh has come up,
* whichever way vddh was held while unpowered.

op
let reference_op_mv = 1000 * v(xdut.xreference.vres)
if reference_op_mv > 50 & reference_op_mv < 150
else
  echo reference not in its conducting state at the operating point
  quit 1
end
set reference_op_mv = $&reference_op_mv

* ------------------------------------------------------------------------------
* vddh held at 0 V
* ------------------------------------------------------------------------------

tran 10n $&run_end 0 100n

let vdd_current = i(vvdd_sense) + i(vout_sense)
let vddh_reverse = -i(vvddh_sense)
let vddh_level = v(vddh) - v(vss)

meas tran vdd_held avg vdd_current from=20u to=30u
meas tran vddh_held avg vddh_reverse from=20u to=30u
meas tran vdd_held_peak max vdd_current
meas tran vddh_held_level max vddh_level from=0 to=30u
meas tran reference_held find v(xdut.xreference.vres) at=$&run_end

* ngspice keeps going after a failed measure, so the run stops here. A
* missing vector makes length() fail, which only the else branch catches.
foreach measured vdd_held vddh_held vdd_held_peak vddh_held_level reference_held
  if length($measured) > 0
  else
    echo $measured not measured
    quit 1
  end
end

let vdd_held_ma = vdd_held * 1e3
let vddh_held_ma = vddh_held * 1e3
let vdd_peak_ma = vdd_held_peak * 1e3
let vddh_held_v = vddh_held_level
let reference_held_mv = reference_held * 1e3
let recovery_held_pct = 100 * abs(reference_held_mv - $reference_op_mv) / $reference_op_mv
set recovery_held_pct = $&recovery_held_pct
print vdd_held_ma vddh_held_ma vdd_peak_ma vddh_held_v recovery_held_pct

* ------------------------------------------------------------------------------
* vddh supply switched off
* ------------------------------------------------------------------------------

alterparam vddh_floating = 1
reset
tran 10n $&run_end 0 100n

let vdd_current = i(vvdd_sense) + i(vout_sense)
let vddh_reverse = -i(vvddh_sense)
let vddh_level = v(vddh) - v(vss)

meas tran vdd_floating avg vdd_current from=20u to=30u
meas tran vdd_floating_peak max vdd_current
meas tran vddh_floating_level max vddh_level from=0 to=30u
meas tran reference_floating find v(xdut.xreference.vres) at=$&run_end

foreach measured vdd_floating vdd_floating_peak vddh_floating_level reference_floating
  if length($measured) > 0
  else
    echo $measured not measured
    quit 1
  end
end

let vdd_floating_ua = vdd_floating * 1e6
let vdd_floating_peak_ua = vdd_floating_peak * 1e6
let vddh_unpowered_v = vddh_floating_level
let reference_floating_mv = reference_floating * 1e3
let recovery_floating_pct = 100 * abs(reference_floating_mv - $reference_op_mv) / $reference_op_mv
print vdd_floating_ua vdd_floating_peak_ua vddh_unpowered_v recovery_floating_pct

let recovery_error_pct = recovery_floating_pct
if $recovery_held_pct > recovery_floating_pct
  let recovery_error_pct = $recovery_held_pct
end
print recovery_error_pct
.endc

.end
