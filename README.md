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

The table below gives the main figures at the five signed-off corners. The
extracted figure (right of the slash, or alone) is from the whole CI run on a
clean clone of commit 0aa4919, which simulates the drawn reference, level
shifter, gate driver and the 60 injection units from their extracted layouts
(capacitance), and the kit buffers of the benches from the kit's layout. The
schematic figure (left of the slash) is from `signoff sim
signoff/droop_canceller.toml wake turnon ramp --schematic --samples 0` at each
corner on the same design and benches, outside CI. Each corner repeats the strength trim
at 27 C first.

| Figure | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high | Limit | Bench |
|---|---|---|---|---|---|---|---|
| First-droop ratio | 0.273 / 0.343 | 0.341 / 0.417 | 0.330 / 0.338 | 0.344 / 0.384 | 0.330 / 0.380 | 0.45 max | wake |
| Second droop (mV) | 30.3 / 24.4 | 29.4 / 25.5 | 29.5 / 21.8 | 19.6 / 28.2 | 34.0 / 30.5 | 40 max | wake |
| Largest excursion to ramp end over uncancelled droop | 0.368 / 0.350 | 0.382 / 0.417 | 0.339 / 0.354 | 0.344 / 0.489 | 0.429 / 0.428 | 0.40 max, stretch | wake |
| Charge from vddh per wake (nC) | 1.93 / 2.38 | 2.04 / 2.43 | 1.94 / 2.39 | 1.87 / 2.23 | 2.04 / 2.71 | 6 max at tt | wake |
| On-time current (mA) | 48.8 / 49.6 | 47.3 / 47.4 | 51.7 / 51.3 | 49.3 / 49.8 | 48.0 / 49.2 | 42 to 54 | wake |
| Wake edge to 50% injection (ns) | 0.697 / 0.840 | 0.824 / 0.967 | 0.652 / 0.778 | 0.757 / 0.886 | 0.803 / 0.989 | 1.1 max | turnon |
| Out current with inject held (mA) | 47.8 / 47.8 | 47.8 / 46.7 | 49.9 / 48.9 | 47.6 / 47.2 | 49.4 / 49.3 |  | turnon |
| Half step low, held (mA) | 47.47 / 47.47 | 47.13 / 46.73 | 49.00 / 48.73 | 46.83 / 46.45 | 49.11 / 48.80 | 42 min | turnon |
| Half step high, held (mA) | 48.35 / 48.35 | 48.08 / 47.59 | 50.00 / 49.78 | 48.13 / 47.69 | 49.90 / 49.63 | 54 max | turnon |
| Current at 5 ns over held value | 1.012 / 1.027 | 0.981 / 1.006 | 1.025 / 1.038 | 1.027 / 1.045 | 0.963 / 0.990 | 0.9 to 1.1 | turnon |
| Current at 9 ns over held value | 1.030 / 1.048 | 0.999 / 1.022 | 1.049 / 1.063 | 1.041 / 1.058 | 0.986 / 1.013 | 0.9 to 1.1 | turnon |
| Code 0, current at 5 ns over held | 1.100 / 1.127 | 1.040 / 1.084 | 1.123 / 1.133 | 1.037 / 1.075 | 1.103 / 1.114 | 0.9 to 1.1 | turnon |
| Code 0, current at 9 ns over held | 1.064 / 1.108 | 1.029 / 1.065 | 1.055 / 1.119 | 1.041 / 1.073 | 1.080 / 1.099 | 0.9 to 1.1 | turnon |
| Top code, current at 5 ns over held | 0.985 / 0.998 | 0.969 / 0.994 | 1.000 / 0.996 | 0.994 / 1.011 | 0.964 / 0.975 | 0.9 to 1.1 | turnon |
| Top code, current at 9 ns over held | 1.016 / 1.028 | 1.001 / 1.018 | 1.034 / 1.039 | 1.046 / 1.059 | 0.988 / 0.999 | 0.9 to 1.1 | turnon |
| Turn-off, code 00 (ns) | 65.3 / 82.2 | 69.7 / 84.1 | 62.1 / 80.8 | 58.6 / 71.6 | 75.3 / 98.6 | 60 to 110 | ramp |
| Reference start-up after the ramp (us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 2 max | powerup |
| Idle current, both rails (uA) | 36.1 | 34.5 | 38.1 | 42.4 | 31.1 | 40 max at tt | powerup |
| Array current, ramp state started set (uA) | 1.16 | 0.68 | 1.43 | 1.13 | 0.82 | 5 max | powerup |
| Peak reference loop gain (dB) | -8.15 | -8.01 | -8.27 | -7.76 | -8.52 | -1 max | loop |
| Array current, vdd absent (uA) | 1.40 | 1.26 | 2.53 | 1.35 | 2.54 | 5 max | powerorder |
| Second wake at 635 ns, ratio | 0.331 | 0.380 | 0.278 | 0.419 | 0.421 | 0.45 max | refire |
| Second wake over first, peak current | 0.968 | 0.974 | 0.983 | 0.962 | 1.002 | 0.95 to 1.05 | refire |
| Turn-off, 12 mismatch samples (ns) | 79.1 to 86.7 | 79.0 to 89.5 | 78.0 to 86.7 | 64.8 to 75.0 | 92.5 to 105.1 | 60 to 110 | ramp |

On the schematic the ramp runs shorter (58.6 to 75.3 ns) because the ramp
mirror is set for the drawn sink gate's wiring, and the schematic figures of
the second wake, the power-up, the loop and the power order were not run on
this design.

The sink bias is the sum of the constant-gm current and a branch that falls
with temperature, and the sink cascodes take their gates from a bias made
on vddh, so a part trimmed at 27 C holds 46.7 to 49.3 mA with inject held at
the five corners and 43.5 to 51.6 mA at the crossings of the supply and
temperature ranges, which run as rows in CI. Before this revision it held
42.8 to 53.9 mA at the corners and 38.5 to 59.8 mA at the crossings. A
restore of the sink gate after the ramp, fed from copies of the sink bias,
lets a second wake at the shortest gap inject 0.975 to 1.011 of the first.
The kick that carries the array gate through the PMOS dead zone stops on
a diode at the array's current density, so it lets go near the gate level
that the replica then holds. Every locked row holds at the five corners on
the extracted core, where the first-droop ratio is 0.303 to 0.431, and
every crossing row holds, 0.325 and 0.393 at ff, -40 C and vddh 3.6 V
among them. The model agrees with the extracted core within 9.7% of the
first droop at tt, against a 10% row (model bench). Still open, each in
signoff/pending with its figure and cause: code 0's current at 5 and 9 ns
(out of reach after four attempts) and the stretch row on the rail's ring
after the window, whose cause is the vddh package tank. The first-droop
ratio at ss_cold is above the design's budget of 0.40, though within the
0.45 row. The analog configurations of the reference,
the level shifter and the gate driver end in SIGNOFF PASS. The sequencer's
bench around the model reports no failure and no unknown output after
reset, and its OpenROAD flow routes with no violation and positive slack at
the slow and fast corners. The datasheet in doc/datasheet.rst gives every
row, the crossings, the layouts, the model and its sweeps, the current over
temperature, the integrator's information and plots of the turn-on and the
ramp at the five corners.

![Wake at tt](doc/plots/wake_tt.png)

The plot shows vdd minus vss at the synthesizer node with and without the
canceller, with the first droop of each inside the 12 ns window, and the
current out of the out port (wake bench, tt, models configuration with the
core and array units extracted, the CI run above). It is made by
tools/plot_wake.py from that run's wake record, as `make wake` makes
build/wake_tt.png.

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
commit f3cb814, with the crossing rows, took 28 minutes (1658 s) on 8 cores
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
