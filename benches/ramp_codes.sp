droop canceller turn-off codes
* ==============================================================================
* ramp_codes.sp: turn-off ramp time of codes 01, 10 and 11
* ==============================================================================

.include $ROOT/spice/injection_array.spice
.include $ROOT/spice/droop_canceller.spice
.include $ROOT/spice/package_network.spice

.param  t_edge = 2n  t_on = 10n
.param  toff_code = 1
.csparam half_vdd = {0.5 * vdd}
.csparam ramp_from = {t_edge + t_on}

* ------------------------------------------------------------------------------
* Board supplies and package
* ------------------------------------------------------------------------------

vboard_vdd   board_vdd   0  {vdd}
vboard_vss   board_vss   0  0
vboard_vddh  board_vddh  0  {vddh}
xpackage     board_vdd board_vss board_vddh vdd vss vddh  package_network

* ------------------------------------------------------------------------------
* Canceller, out through a zero-volt source
* ------------------------------------------------------------------------------
* Strength 10000, untrimmed. toff_code holds toff1 and toff0 as one number.

vout_sense   vdd  out  0
xdut         vddh vdd vss out inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
+            droop_canceller

vtoff1       toff1      vss  {floor(toff_code / 2) * vdd}
vtoff0       toff0      vss  {(toff_code - 2 * floor(toff_code / 2)) * vdd}
vstrength4   strength4  vss  {vdd}
vstrength3   strength3  vss  0
vstrength2   strength2  vss  0
vstrength1   strength1  vss  0
vstrength0   strength0  vss  0

* ------------------------------------------------------------------------------
* Inject from a kit buffer
* ------------------------------------------------------------------------------

vfire        fire_source  vss  pulse(0 {vdd} {t_edge - 0.1n} 0.2n 0.2n {t_on} 1)
rfire        fire_source  fire  200
xfire        fire vss vss vdd vdd inject_pre  sky130_fd_sc_hd__buf_2
xinject      inject_pre vss vss vdd vdd inject  sky130_fd_sc_hd__buf_8

* ------------------------------------------------------------------------------
* Baseband load
* ------------------------------------------------------------------------------
* 60 mA rising linearly over 1.25 ns (1 ns from 10% to 90%) from the 50%
* crossing of inject, held while the ramp runs.

bload_ramp   0 load_ramp  i = 0.8m * (v(inject, vss) > {0.5 * vdd} ? 1 : 0) * (v(load_ramp) < 1.05 ? 1 : 0)
cload_ramp   load_ramp  0  1p
rload_ramp   load_ramp  0  1g
bload        vdd vss      i = 60m * min(max(v(load_ramp), 0), 1)

* The tighter absolute tolerances clear a timestep failure at the first
* transient point that some toff codes hit with the default values. KLU
* ran the ramp deck at tt in two thirds of the time of the default solver,
* with the same turn-off to 1 ps and the same peak to 1 uA.
.option klu method=gear abstol=1e-11 vntol=1e-5

.control
save i(vout_sense) v(inject) v(vss)
* The run ends once the out current is below 1 mA after inject falls,
* well past the 10% point of any ramp, which is the last that the
* figures read, and ngspice reports that stop as 'Too many iterations
* without convergence'. A ramp that never gets there runs on to 350 ns,
* which leaves room for the toff 11 ramp at ff_hot_rc_high and its tail.
* A step of 100 ps gave the 80 ns ramp within 0.01 ns of a 20 ps step at tt.
stop when time > $&ramp_from when i(vout_sense) > -1m

* ------------------------------------------------------------------------------
* One transient per code
* ------------------------------------------------------------------------------
* Each measure starts from a negative value, because a failed measure keeps
* the old one.

foreach code 1 2 3
  alterparam toff_code = $code
  reset
  tran 100p 350n

  let iout = -i(vout_sense)
  let inject_level = v(inject) - v(vss)

  let t_rise = -1
  let t_fall = -1
  let ipeak  = -1
  let t90    = -1
  let t10    = -1
  let t_end  = -1

  meas tran t_rise when inject_level=$&half_vdd rise=1
  meas tran t_fall when inject_level=$&half_vdd fall=1
  meas tran ipeak  max iout from=$&t_rise to=$&t_fall

  let i90 = 0.9 * ipeak
  let i10 = 0.1 * ipeak
  meas tran t90 when iout=$&i90 fall=last
  meas tran t10 when iout=$&i10 fall=last
  meas tran t_end when iout=1m fall=last

  if t_rise > 0 & t_fall > t_rise & ipeak > 0 & t90 > t_rise & t10 > t90 & t_end > t10
    let turnoff = 1e9 * (t10 - t90)
    let ramp_end = 1e9 * (t_end - t_fall)
  else
    echo ramp measure failed at toff code $code
    quit 1
  end

  if $code = 1
    echo turnoff_01_ns = $&turnoff
    echo ramp_end_01_ns = $&ramp_end
  end
  if $code = 2
    echo turnoff_10_ns = $&turnoff
    echo ramp_end_10_ns = $&ramp_end
  end
  if $code = 3
    echo turnoff_11_ns = $&turnoff
    echo ramp_end_11_ns = $&ramp_end
  end
end
.endc

.end
