# twinrail_droop_canceller

A wake-up droop canceller for the shared 1.8 V rail of a 2.4 GHz transceiver on
SKY130. When the power-gated baseband wakes, a PMOS array biased as a current
mirror carries about 48 mA from the 3.3 V rail (vddh) into the 1.8 V rail
(vdd), so the vdd package inductance sees only part of the 60 mA load step.
After a programmed on-time the array current ramps off no faster than 2L/R
and the package takes the load back. No comparator senses the rail. The
sequencer fires the canceller on the same clock edge as the baseband power
switch.

The technique is the one of "An On-Chip Noise Canceller with High Voltage
Supply Lines for Nanosecond-Range Power Supply Noise" (journal and symposium
versions): current injected from a higher supply at the wake edge (section 2,
Basic Concept of the Noise Canceller), turned off no faster than 2L/R
(section 4.2, Turn-Off Control). This design adds a mirror-biased array with
a trimmed current and a slew-controlled ramp.

## Block diagram

```
              vddh (3.3 V)
                 |
   +-------------+------------------------------------+
   |             |                                    |
   |   bias_reference                                 |
   |   (constant gm plus a branch that falls with     |
   |    temperature, start-up)                        |
   |        |  isink, icascode, irestore, iramp       |
   |        +------------------------+                |
   |                                 v                |
   |   level_shifter --kgate--> gate_driver ---pg---> injection_array --out--> vdd
   |   (releases keeper) <--sw_en--   ^  ^  ^         |  (60 units,          (synthesizer
   |                                  |  |  |         |   5 V PMOS)           node)
   +----------------------------------|--|--|---------+
                                 inject toff strength
                                      ^
   wake_sequencer (200 MHz) ----------+--- pwr_en --> baseband power switch
```

## Results

The table below gives the main figures at the six signed-off corners. The
extracted figure (right of the slash, or alone) is from the whole CI run on a
clean clone of commit 21d5c9c, which simulates the drawn reference, level
shifter, gate driver and the 60 injection units from their extracted layouts
(capacitance), and the kit buffers of the benches from the kit's layout. The
schematic figure (left of the slash) is from benches/wake.py and
benches/turnon.py run directly on the schematic netlists that `signoff sim
--schematic` configures (the benches' kit buffers extracted), at each
corner's own supplies, and from
`signoff sim signoff/droop_canceller.toml ramp --schematic --samples 0` at
each corner, outside CI. Each corner repeats the strength trim at 27 C first.
ss_cold_rc_typ is ss transistors with typical resistors and capacitors at
1.62 V, -40 C and vddh 3.6 V.

| Figure | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high | ss_cold_rc_typ | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| First-droop ratio | 0.278 / 0.346 | 0.346 / 0.435 | 0.278 / 0.334 | 0.326 / 0.403 | 0.337 / 0.412 | 0.395 / 0.415 | 0.45 max | wake |
| Second droop (mV) | 29.0 / 23.7 | 30.9 / 27.0 | 29.2 / 26.0 | 24.1 / 30.3 | 35.8 / 33.5 | 18.8 / 27.9 | 40 max | wake |
| Largest excursion to ramp end over uncancelled droop | 0.354 / 0.346 | 0.396 / 0.435 | 0.336 / 0.334 | 0.348 / 0.488 | 0.448 / 0.440 | 0.395 / 0.500 | 0.40 max, stretch | wake |
| Charge from vddh per wake (nC) | 1.93 / 2.36 | 2.10 / 2.49 | 1.92 / 2.38 | 1.94 / 2.28 | 2.05 / 2.72 | 2.14 / 2.54 | 6 max at tt | wake |
| On-time current (mA) | 48.6 / 49.0 | 48.6 / 48.4 | 49.6 / 49.2 | 51.0 / 50.7 | 47.4 / 48.1 | 51.5 / 52.4 | 42 to 54 | wake |
| Wake edge to 50% injection (ns) | 0.640 / 0.781 | 0.839 / 0.984 | 0.597 / 0.740 | 0.787 / 0.912 | 0.775 / 0.997 | 0.709 / 0.838 | 1.1 max | turnon |
| Out current with inject held (mA) | 47.6 / 47.5 | 48.6 / 48.3 | 48.3 / 48.0 | 49.6 / 49.1 | 48.6 / 48.5 | 49.9 / 49.3 |  | turnon |
| Half step low, held (mA) | 47.33 / 47.33 | 48.30 / 47.89 | 48.04 / 47.78 | 48.22 / 47.79 | 48.40 / 48.05 | 49.14 / 48.97 | 42 min | turnon |
| Half step high, held (mA) | 48.27 / 48.27 | 49.45 / 48.83 | 49.06 / 48.73 | 49.65 / 49.14 | 49.10 / 48.80 | 50.44 / 50.20 | 54 max | turnon |
| Current at 5 ns over held value | 1.013 / 1.018 | 0.990 / 0.991 | 1.017 / 1.008 | 1.012 / 1.015 | 0.964 / 0.980 | 1.033 / 1.069 | 0.9 to 1.1 | turnon |
| Current at 9 ns over held value | 1.034 / 1.045 | 1.012 / 1.019 | 1.042 / 1.044 | 1.043 / 1.054 | 0.989 / 1.010 | 1.026 / 1.047 | 0.9 to 1.1 | turnon |
| Code 0, current at 5 ns over held | 1.080 / 1.095 | 1.010 / 1.031 | 1.050 / 1.059 | 1.015 / 1.032 | 1.029 / 1.016 | 1.016 / 1.079 | 0.9 to 1.1 | turnon |
| Code 0, current at 9 ns over held | 1.038 / 1.065 | 1.030 / 1.058 | 1.033 / 1.054 | 1.044 / 1.070 | 1.000 / 1.032 | 1.025 / 1.043 | 0.9 to 1.1 | turnon |
| Top code, current at 5 ns over held | 0.999 / 1.007 | 0.971 / 0.994 | 1.018 / 1.009 | 0.994 / 1.009 | 0.966 / 0.976 | 1.035 / 1.056 | 0.9 to 1.1 | turnon |
| Top code, current at 9 ns over held | 1.025 / 1.036 | 1.003 / 1.018 | 1.040 / 1.044 | 1.048 / 1.057 | 0.991 / 1.002 | 1.036 / 1.051 | 0.9 to 1.1 | turnon |
| Turn-off, code 00 (ns) | 66.7 / 83.8 | 70.2 / 84.5 | 64.2 / 84.1 | 59.1 / 72.0 | 79.8 / 103.0 | 66.3 / 79.7 | 60 to 110 | ramp |
| Reference start-up after the ramp (us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 2 max | powerup |
| Idle current, both rails (uA) | 36.1 | 34.0 | 38.1 | 41.3 | 31.1 | 39.7 | 40 max at tt | powerup |
| Array current, ramp state started set (uA) | 1.21 | 0.73 | 1.65 | 0.65 | 0.76 | 1.22 | 5 max | powerup |
| Peak reference loop gain (dB) | -8.15 | -8.01 | -8.27 | -7.76 | -8.52 | -7.95 | -1 max | loop |
| Array current, vdd absent (uA) | 1.40 | 1.26 | 2.00 | 1.29 | 2.00 | 1.52 | 5 max | powerorder |
| Second wake at 635 ns, ratio | 0.315 | 0.360 | 0.309 | 0.311 | 0.363 | 0.357 | 0.45 max | refire |
| Second wake over first, peak current | 0.993 | 0.993 | 0.995 | 0.975 | 1.018 | 0.959 | 0.95 to 1.05 | refire |
| Turn-off, 12 mismatch samples (ns) | 82.2 to 86.7 | 82.4 to 87.6 | 81.9 to 88.8 | 70.2 to 73.9 | 100.5 to 106.6 | 78.1 to 82.3 | 60 to 110 | ramp |

On the schematic the ramp runs shorter (59.1 to 79.8 ns) because the ramp
mirror is set for the drawn sink gate's wiring, and the schematic figures of
the second wake, the power-up, the loop and the power order were not run on
this design.

The sink bias is the sum of the constant-gm current and a branch that falls
with temperature, and the sink cascodes take their gates from a bias made on
vddh, so a part trimmed at 27 C holds 47.5 to 49.3 mA with inject held at
the six corners and 45.2 to 50.4 mA at the crossings of the supply and
temperature ranges, which run as rows in CI. The array drains sit at vdd and
the replica's drain at the array gate, so the array would carry more than
its share as vddh rises; a pair on the gate and vdd returns a current
proportional to their difference into the gate beside the replica, and the
held current no longer rises with vddh. A restore of the sink gate after the
ramp, fed from copies of the sink bias, lets a second wake at the shortest
gap inject 0.959 to 1.018 of the first. The kick that carries the
array gate through the PMOS dead zone stops on a diode near the array's
current density, and a native follower then charges the kick follower's
drain from vddh, so the kick lets go of the gate instead of drawing from it
for some 15 ns. Every locked row holds at the six corners on the extracted
core, where the first-droop ratio is 0.334 to 0.435 (0.415 at ss_cold_rc_typ,
0.499 before this change), and every crossing row holds. The model agrees
with the extracted core within 9.6% of the first droop at tt, against a 10%
row (model bench, the CI run above). Still open, in signoff/pending with its
figures and cause: the stretch row on the rail's ring after the window,
whose cause is the vddh package tank. The first-droop ratio is above the
design's budget of 0.40 at ss_cold (0.435) and three other corners, and
0.442 at ss at 85 C with vdd 1.62 V and vddh 3.0 V, though within the
0.45 row. At that crossing one of eight trimmed mismatch samples takes
1.118 ns from the wake edge to half current, above the 1.1 ns of the edge
row, which judges the part without mismatch (`signoff sim` at that point,
outside CI).
The analog configurations of the reference, the level shifter and the gate
driver end in SIGNOFF PASS. The sequencer's bench around the model reports
no failure and no unknown output after reset, and its OpenROAD flow routes
with no violation and positive slack at the slow and fast corners. The
datasheet in doc/datasheet.rst gives every row, the crossings, the layouts,
the model and its sweeps, the current over temperature, the integrator's
information and plots of the turn-on and the ramp at the six corners.

![Wake at tt](doc/plots/wake_tt.png)

The plot shows vdd minus vss at the synthesizer node with and without the
canceller, with the first droop of each inside the 12 ns window, and the
current out of the out port (wake bench, tt at its own supplies, core and
array units extracted, `make wake` on this design, outside CI). tools/plot_wake.py
makes it from that run's wake record as build/wake_tt.png.

## Use

Two commands do all the set-up and work on a fresh machine with the tools
below. The first runs one wake at the typical corner, prints its droop figures
and writes build/wake_tt.png. The second runs the tests, exactly as CI does.

```
make wake
bash .ci/run
```

On a fresh clone of commit 0076c03 with an empty HOME, `make wake` took
125 s on an otherwise idle machine, and the CI run of a clean clone of
commit 21d5c9c, with the crossing rows and the sixth corner, took 44 minutes
(2623 s) on 8 cores with other runs beside it for part of that time
(datasheet, section 5). `make temperature` plots the sink bias and the
trimmed held current from -40 to 85 C.

The model sweeps run with `make sweep_on_time` and `make sweep_turnoff`. Each
takes its parameters from a model bench run at tt, which it makes first
unless MODEL_RUN names the folder of one, and writes a CSV and a plot under
build/sweeps/.

## Required tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that every failing item stands in
  signoff/pending.
- ngspice 45 with XSPICE, d_cosim and its ivlng library, Icarus Verilog 13,
  xschem, Yosys with read_slang, Magic, Netgen, KLayout, make and Python 3.
- OpenROAD and OpenROAD-flow-scripts, with `$FLOW_HOME` at its flow folder.
  The flow bench passes `NUM_CORES` (default 2) to it.
- The sky130A PDK under `$PDK_ROOT`.
- matplotlib for the plot, installed by `make wake` into build/venv from PyPI.

## Contents

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, the sources of the leaf cells |
| spice/ | Hand SPICE above the leaves: array, top level, package network, sequencer wrapper |
| rtl/, tb/ | Sequencer RTL and its Icarus benches |
| model/ | Real-number model of the canceller and package network, and its Icarus testbench |
| benches/ | ngspice decks and the command benches with their measurement module |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Datasheet, design review, block notes and design failure notes |
| tests/ | Tests of the measurement module and their inputs, and the planted faults (tests/faults) |
| flow/ | OpenROAD flow configuration, constraints and script of the sequencer |
| layout/ | One Magic Tcl script for each drawn cell: bias_reference, level_shifter, gate_driver, injection_unit |
