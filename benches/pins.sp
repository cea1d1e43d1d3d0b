droop canceller input pin loads
* ==============================================================================
* pins.sp: capacitance and leakage of each logic input
* ==============================================================================

.include $ROOT/spice/injection_array.spice
.include $ROOT/spice/droop_canceller.spice
.include $ROOT/spice/package_network.spice

* ------------------------------------------------------------------------------
* Board supplies and package
* ------------------------------------------------------------------------------

vboard_vdd   board_vdd   0  {vdd}
vboard_vss   board_vss   0  0
vboard_vddh  board_vddh  0  {vddh}
xpackage     board_vdd board_vss board_vddh vdd vss vddh  package_network

* ------------------------------------------------------------------------------
* Canceller idle, toff 00, strength 01100
* ------------------------------------------------------------------------------
* Each input is driven straight from its source, so the source's AC current
* is the pin's own. A pin at 0 V is measured low, one at vdd high.

vout_sense   vdd  out  0
xdut         vddh vdd vss out inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
+            droop_canceller

vinject      inject     vss  0
vtoff1       toff1      vss  0
vtoff0       toff0      vss  0
vstrength4   strength4  vss  0
vstrength3   strength3  vss  {vdd}
vstrength2   strength2  vss  {vdd}
vstrength1   strength1  vss  0
vstrength0   strength0  vss  0

.control
op
foreach pin inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
  let leak_na = 1e9 * abs(i(v$pin))
  echo {$pin}_leakage_na = $&leak_na
end

* ------------------------------------------------------------------------------
* Capacitance at 1 MHz, one pin at a time
* ------------------------------------------------------------------------------

foreach pin inject toff1 toff0 strength4 strength3 strength2 strength1 strength0
  alter @v{$pin}[acmag] = 1
  ac lin 1 1meg 1meg
  let load_ff = 1e15 * abs(imag(i(v$pin))) / (2 * pi * 1e6)
  echo {$pin}_load_ff = $&load_ff
  alter @v{$pin}[acmag] = 0
end
.endc

.end
