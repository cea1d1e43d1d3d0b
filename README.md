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
clean clone of commit 3ba3db6, which simulates the drawn reference, level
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
| First-droop ratio | 0.265 / 0.333 | 0.348 / 0.434 | 0.350 / 0.302 | 0.330 / 0.416 | 0.293 / 0.323 | 0.335 / 0.374 | 0.45 max | wake |
| Second droop (mV) | 28.6 / 20.9 | 31.1 / 26.9 | 29.9 / 20.9 | 25.5 / 31.9 | 29.2 / 25.3 | 21.9 / 27.1 | 40 max | wake |
| Largest excursion to ramp end over uncancelled droop | 0.350 / 0.333 | 0.398 / 0.434 | 0.350 / 0.302 | 0.359 / 0.496 | 0.377 / 0.336 | 0.337 / 0.460 | 0.40 max, stretch | wake |
| Charge from vddh per wake (nC) | 1.94 / 2.35 | 2.10 / 2.47 | 1.93 / 2.37 | 1.94 / 2.27 | 2.07 / 2.72 | 2.13 / 2.52 | 6 max at tt | wake |
| On-time current (mA) | 48.9 / 49.0 | 48.6 / 48.3 | 50.3 / 49.4 | 50.9 / 50.4 | 48.3 / 48.6 | 51.3 / 51.7 | 42 to 54 | wake |
| Wake edge to 50% injection (ns) | 0.620 / 0.754 | 0.844 / 0.967 | 0.538 / 0.684 | 0.815 / 0.926 | 0.575 / 0.735 | 0.732 / 0.856 | 1.1 max | turnon |
| Out current with inject held (mA) | 47.6 / 47.5 | 48.6 / 48.3 | 48.3 / 48.0 | 49.6 / 49.1 | 48.6 / 48.5 | 49.9 / 49.3 |  | turnon |
| Half step low, held (mA) | 47.33 / 47.33 | 48.30 / 47.89 | 48.03 / 47.78 | 48.22 / 47.79 | 48.40 / 48.05 | 49.14 / 48.97 | 42 min | turnon |
| Half step high, held (mA) | 48.27 / 48.26 | 49.45 / 48.83 | 49.06 / 48.72 | 49.65 / 49.14 | 49.10 / 48.80 | 50.44 / 50.20 | 54 max | turnon |
| Current at 5 ns over held value | 1.019 / 1.020 | 0.990 / 0.989 | 1.036 / 1.015 | 1.010 / 1.009 | 0.988 / 0.994 | 1.020 / 1.045 | 0.9 to 1.1 | turnon |
| Current at 9 ns over held value | 1.037 / 1.042 | 1.012 / 1.015 | 1.046 / 1.043 | 1.042 / 1.047 | 0.996 / 1.011 | 1.032 / 1.049 | 0.9 to 1.1 | turnon |
| Code 0, current at 5 ns over held | 1.019 / 1.014 | 0.993 / 0.997 | 1.016 / 0.999 | 1.007 / 1.015 | 0.989 / 0.969 | 1.018 / 1.033 | 0.9 to 1.1 | turnon |
| Code 0, current at 9 ns over held | 1.049 / 1.059 | 1.020 / 1.036 | 1.043 / 1.050 | 1.041 / 1.058 | 1.008 / 1.011 | 1.032 / 1.052 | 0.9 to 1.1 | turnon |
| Top code, current at 5 ns over held | 1.012 / 1.017 | 0.972 / 0.992 | 1.043 / 1.027 | 0.995 / 1.007 | 0.990 / 0.993 | 1.043 / 1.065 | 0.9 to 1.1 | turnon |
| Top code, current at 9 ns over held | 1.033 / 1.036 | 1.003 / 1.013 | 1.048 / 1.043 | 1.048 / 1.051 | 0.998 / 1.003 | 1.042 / 1.053 | 0.9 to 1.1 | turnon |
| Turn-off, code 00 (ns) | 66.6 / 83.4 | 70.2 / 84.2 | 64.1 / 83.5 | 59.1 / 71.8 | 79.7 / 102.6 | 66.3 / 79.4 | 60 to 110 | ramp |
| Reference start-up after the ramp (us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 2 max | powerup |
| Idle current, both rails (uA) | 37.8 | 35.3 | 40.5 | 43.2 | 33.2 | 40.8 | 40 max at tt | powerup |
| Array current, ramp state started set (uA) | 1.22 | 0.67 | 1.73 | 0.84 | 1.51 | 1.22 | 5 max | powerup |
| Peak reference loop gain (dB) | -8.15 | -8.01 | -8.27 | -7.76 | -8.52 | -7.95 | -1 max | loop |
| Array current, vdd absent (uA) | 1.40 | 1.26 | 2.04 | 1.29 | 2.05 | 1.52 | 5 max | powerorder |
| Second wake at 635 ns, ratio | 0.304 | 0.355 | 0.289 | 0.323 | 0.289 | 0.319 | 0.45 max | refire |
| Second wake over first, peak current | 0.991 | 0.992 | 0.995 | 0.976 | 1.016 | 0.987 | 0.95 to 1.05 | refire |
| Turn-off, 12 mismatch samples (ns) | 79.3 to 86.9 | 77.5 to 85.7 | 79.0 to 85.6 | 63.9 to 72.8 | 94.3 to 104.4 | 73.8 to 87.6 | 60 to 110 | ramp |

On the schematic the ramp runs shorter (59.1 to 79.7 ns) because the ramp
mirror is set for the drawn sink gate's wiring, and the schematic figures of
the second wake, the power-up, the loop and the power order were not run on
this design.

The sink bias is the sum of the constant-gm current and a branch that falls
with temperature, and the sink cascodes take their gates from a bias made on
vddh, so a part trimmed at 27 C holds 47.5 to 49.3 mA with inject held at
the six corners and 45.2 to 51.1 mA at the crossings of the supply and
temperature ranges, which run as rows in CI. The array drains sit at vdd and
the replica's drain at the array gate, so the array would carry more than
its share as vddh rises; a pair on the gate and vdd returns a current
proportional to their difference into the gate beside the replica, and the
held current no longer rises with vddh. A restore of the sink gate after the
ramp, fed from copies of the sink bias, lets a second wake at the shortest
gap inject 0.976 to 1.016 of the first. The kick that carries the
array gate through the PMOS dead zone stops on a diode whose current follows
the strength code as the sink's does, so it runs at a fixed fraction of the
array's current density whatever the trim, and a native follower then
charges the kick follower's drain from vddh, so the kick lets go of the
gate instead of drawing from it for some 15 ns. Every locked row holds at
the six corners on the extracted core, where the first-droop ratio is
0.302 to 0.434, and every crossing row holds. At ss with low resistors and
capacitors, -40 C and vddh 3.6 V, where the trim lands on code 5, the
ratio is 0.412 (0.523 before the stop followed the code), and at ff with
high resistors and capacitors, 85 C and vdd 1.62 V, where it lands on
code 26, the wake edge is 0.945 ns (1.253 ns before). The model agrees
with the extracted core within 9.2% of the first droop at tt, against a 10%
row (model bench, the CI run above). Still open, in signoff/pending with its
figures and cause: the stretch row on the rail's ring after the window,
whose cause is the vddh package tank. The first-droop ratio is above the
design's budget of 0.40 at ss_cold (0.434) and ss_cold_rc_low (0.416), and
0.438 at ss at 85 C with vdd 1.62 V and vddh 3.0 V, though within the
0.45 row. At that crossing one of eight trimmed mismatch samples takes
1.106 ns from the wake edge to half current, above the 1.1 ns of the edge
row, which judges the part without mismatch (`signoff sim` at that point,
outside CI). The idle current at tt is 37.8 uA against its 40 uA row.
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
array units extracted, the wake record of the CI run above).
tools/plot_wake.py draws it, and `make wake` makes the same plot from a run
of its own as build/wake_tt.png.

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
commit 3ba3db6, with the crossing rows and the sixth corner, took 51 minutes
(3035 s) on 8 cores with other runs beside it for its first 20 minutes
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
