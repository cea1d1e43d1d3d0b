droop canceller second wake at the shortest gap
* ==============================================================================
* refire.sp: second wake at the shortest gap, toff 11
* ==============================================================================

.include $ROOT/spice/injection_array.spice
.include $ROOT/spice/droop_canceller.spice
.include $ROOT/spice/package_network.spice

* The sequencer lets a new fire start 127 cycles of 5 ns after inject falls.
.param  t_edge = 2n  t_on = 10n  t_gap = 635n  t_sleep = 230n
.param  t_second = {t_edge + t_on + t_gap}
.csparam half_vdd = {0.5 * vdd}
.csparam second_edge = {t_second}
.csparam run_end = {t_second + 15n}

* ------------------------------------------------------------------------------
* Board supplies and package, with and without the canceller
* ------------------------------------------------------------------------------

vboard_vdd    board_vdd   0  {vdd}
vboard_vss    board_vss   0  0
vboard_vddh   board_vddh  0  {vddh}
xpackage      board_vdd board_vss board_vddh vdd vss vddh  package_network
xpackage_ref  board_vdd board_vss board_vddh vdd_ref vss_ref vddh_ref  package_network

* ------------------------------------------------------------------------------
* Canceller at toff 11 and the strength code of the trim
* ------------------------------------------------------------------------------
* refire.py trims the part at 27 C first, as on a tester, and sets s0 to s4
* from the code it finds.

vout_sense   vdd  out  0
xdut         vddh vdd vss out inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
+            droop_canceller

vtoff1       toff1      vss  {vdd}
vtoff0       toff0      vss  {vdd}
vstrength4   strength4  vss  {s4 * vdd}
vstrength3   strength3  vss  {s3 * vdd}
vstrength2   strength2  vss  {s2 * vdd}
vstrength1   strength1  vss  {s1 * vdd}
vstrength0   strength0  vss  {s0 * vdd}

* ------------------------------------------------------------------------------
* Two fires from a kit buffer
* ------------------------------------------------------------------------------

vfire        fire_source  vss  pulse(0 {vdd} {t_edge - 0.1n} 0.2n 0.2n {t_on} {t_second - t_edge})
rfire        fire_source  fire  200
xfire        fire vss vss vdd vdd inject_pre  sky130_fd_sc_hd__buf_2
xinject      inject_pre vss vss vdd vdd inject  sky130_fd_sc_hd__buf_8

* ------------------------------------------------------------------------------
* Baseband load
* ------------------------------------------------------------------------------
* 60 mA, 1 ns from 10% to 90%, from the 50% crossing of inject at each wake,
* held through the first ramp and off at t_sleep, so that the ringing of the
* load step has decayed before the second edge. The integrator's current
* goes from -0.8 mA to +0.8 mA as inject crosses from 45% to 55% of vdd, so
* the ramp starts at the 50% crossing wherever the time points fall.
* The integrator stops at 0 V on its way down. A stop below 0 V left the
* operating point without a solution, since its 1 Gohm then pulled the
* node back across the stop, and ngspice found one only by its transient
* fallback. Both stops taper over the last 10 mV, because a hard stop at
* 0 V ended some runs with a timestep too small as the node reached it.

bawake       awake 0 v = max(max(min((v(inject, vss) - {0.45 * vdd}) / {0.1 * vdd}, 1), 0),
+                            time > {t_second + 2n} ? 1 :
+                            time > {t_sleep} ? 0 :
+                            time > {t_edge + 2n} ? 1 : 0)
bload_ramp   0 load_ramp  i = 0.8m * (2 * v(awake) - 1)
+                         * (v(awake) > 0.5 ? min(max((1.05 - v(load_ramp)) / 10m, 0), 1)
+                                           : min(max(v(load_ramp) / 10m, 0), 1))
cload_ramp   load_ramp  0  1p
rload_ramp   load_ramp  0  1g
bload        vdd vss          i = 60m * min(max(v(load_ramp), 0), 1)
bload_ref    vdd_ref vss_ref  i = 60m * min(max(v(load_ramp), 0), 1)

* The tighter absolute tolerances clear a timestep failure at the first
* transient point at ss_cold_rc_low with the drawn injection unit. KLU took
* a quarter less time on this deck but lost its operating point at ff_hot.
.option method=gear abstol=1e-11 vntol=1e-5

.control
save i(vout_sense) v(inject) v(vdd) v(vss) v(vdd_ref) v(vss_ref)

* The figures read up to 12 ns after the second edge. The step follows the
* truncation error up to 100 ps: the second-wake ratio came within 0.0007
* of a run at a fixed 10 ps step at tt and within 0.0004 of one at 20 ps at
* ff_hot, in less than half the time. Up to 1 ns read it 0.018 low at
* ff_hot.
tran 20p $&run_end 0 100p

* ------------------------------------------------------------------------------
* Second wake edge and first droops
* ------------------------------------------------------------------------------
* Each measure starts from a negative value, because a failed measure keeps
* the old one.

let rail = v(vdd) - v(vss)
let rail_ref = v(vdd_ref) - v(vss_ref)
let inject_level = v(inject) - v(vss)
let iout = -i(vout_sense)

let t_rise1 = -1
let t_fall1 = -1
let t_rise2 = -1
let ipeak1  = -1
let ipeak2  = -1
meas tran t_rise1 when inject_level=$&half_vdd rise=1
meas tran t_fall1 when inject_level=$&half_vdd fall=1
meas tran t_rise2 when inject_level=$&half_vdd rise=2
meas tran ipeak1 max iout from=$&t_rise1 to=$&t_fall1
let window_end = t_rise2 + 10n
meas tran ipeak2 max iout from=$&t_rise2 to=$&window_end

let pre_start = t_rise2 - 40n
let droop_end = t_rise2 + 12n
meas tran level avg rail from=$&pre_start to=$&t_rise2
meas tran level_ref avg rail_ref from=$&pre_start to=$&t_rise2
meas tran high max rail from=$&t_rise2 to=$&droop_end
meas tran low min rail from=$&t_rise2 to=$&droop_end
meas tran high_ref max rail_ref from=$&t_rise2 to=$&droop_end
meas tran low_ref min rail_ref from=$&t_rise2 to=$&droop_end

foreach measured level level_ref high low high_ref low_ref
  if length($measured) > 0
  else
    echo $measured not measured
    quit 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let droop = max(abs(high - level), abs(level - low))
let droop_ref = max(abs(high_ref - level_ref), abs(level_ref - low_ref))
if t_rise1 > 0 & t_fall1 > t_rise1 & t_rise2 > t_fall1 & ipeak1 > 0 & ipeak2 > 0 & droop_ref > 0
  let second_ratio = droop / droop_ref
  let second_current_ratio = ipeak2 / ipeak1
  let second_edge_ns = 1e9 * t_rise2
  print second_ratio second_current_ratio second_edge_ns
else
  echo refire measure failed
  quit 1
end
.endc

.end
