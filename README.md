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
clean clone of commit 50b77c5, which simulates the drawn reference, level
shifter, gate driver and the 60 injection units from their extracted layouts
(capacitance), and the kit buffers of the benches from the kit's layout. The
schematic figure (left of the slash) is from `signoff sim
signoff/droop_canceller.toml wake turnon ramp --schematic --samples 0` at each
corner on the same design and benches, outside CI. Each corner repeats the strength trim
at 27 C first.

| Figure | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high | Limit | Bench |
|---|---|---|---|---|---|---|---|
| First-droop ratio | 0.267 / 0.323 | 0.360 / 0.431 | 0.311 / 0.302 | 0.317 / 0.394 | 0.331 / 0.386 | 0.45 max | wake |
| Second droop (mV) | 28.1 / 25.1 | 31.0 / 24.6 | 33.9 / 23.3 | 26.6 / 27.9 | 34.3 / 31.2 | 40 max | wake |
| Largest excursion to ramp end over uncancelled droop | 0.346 / 0.323 | 0.401 / 0.431 | 0.381 / 0.315 | 0.338 / 0.463 | 0.433 / 0.421 | 0.40 max, stretch | wake |
| Charge from vddh per wake (nC) | 1.95 / 2.39 | 2.04 / 2.44 | 1.96 / 2.41 | 1.88 / 2.24 | 2.05 / 2.73 | 6 max at tt | wake |
| On-time current (mA) | 48.9 / 49.4 | 47.2 / 47.1 | 51.4 / 50.6 | 49.1 / 49.3 | 47.7 / 48.8 | 42 to 54 | wake |
| Wake edge to 50% injection (ns) | 0.619 / 0.736 | 0.822 / 0.936 | 0.585 / 0.701 | 0.766 / 0.877 | 0.752 / 0.946 | 1.1 max | turnon |
| Out current with inject held (mA) | 47.8 / 47.8 | 47.8 / 46.7 | 49.9 / 48.9 | 47.6 / 47.2 | 49.4 / 49.3 |  | turnon |
| Half step low, held (mA) | 47.47 / 47.47 | 47.13 / 46.73 | 49.00 / 48.73 | 46.83 / 46.45 | 49.11 / 48.80 | 42 min | turnon |
| Half step high, held (mA) | 48.35 / 48.35 | 48.08 / 47.59 | 50.00 / 49.78 | 48.13 / 47.69 | 49.90 / 49.63 | 54 max | turnon |
| Current at 5 ns over held value | 1.013 / 1.021 | 0.976 / 0.997 | 1.017 / 1.020 | 1.017 / 1.029 | 0.959 / 0.981 | 0.9 to 1.1 | turnon |
| Current at 9 ns over held value | 1.035 / 1.048 | 1.001 / 1.023 | 1.047 / 1.056 | 1.046 / 1.063 | 0.983 / 1.006 | 0.9 to 1.1 | turnon |
| Code 0, current at 5 ns over held | 1.122 / 1.135 | 1.031 / 1.066 | 1.129 / 1.117 | 1.026 / 1.055 | 1.088 / 1.077 | 0.9 to 1.1 | turnon |
| Code 0, current at 9 ns over held | 1.082 / 1.133 | 1.041 / 1.078 | 1.120 / 1.132 | 1.051 / 1.086 | 1.085 / 1.088 | 0.9 to 1.1 | turnon |
| Top code, current at 5 ns over held | 0.986 / 0.997 | 0.969 / 0.993 | 0.998 / 0.993 | 0.994 / 1.010 | 0.960 / 0.969 | 0.9 to 1.1 | turnon |
| Top code, current at 9 ns over held | 1.016 / 1.028 | 1.001 / 1.018 | 1.032 / 1.036 | 1.047 / 1.060 | 0.985 / 0.996 | 0.9 to 1.1 | turnon |
| Turn-off, code 00 (ns) | 65.3 / 82.2 | 69.7 / 84.3 | 62.2 / 81.1 | 58.7 / 71.7 | 75.8 / 99.6 | 60 to 110 | ramp |
| Reference start-up after the ramp (us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 2 max | powerup |
| Idle current, both rails (uA) | 36.1 | 33.8 | 38.1 | 41.1 | 31.1 | 40 max at tt | powerup |
| Array current, ramp state started set (uA) | 1.07 | 0.75 | 1.41 | 0.64 | 0.79 | 5 max | powerup |
| Peak reference loop gain (dB) | -8.15 | -8.01 | -8.27 | -7.76 | -8.52 | -1 max | loop |
| Array current, vdd absent (uA) | 1.40 | 1.27 | 2.21 | 1.29 | 2.22 | 5 max | powerorder |
| Second wake at 635 ns, ratio | 0.295 | 0.356 | 0.270 | 0.401 | 0.420 | 0.45 max | refire |
| Second wake over first, peak current | 0.985 | 0.987 | 0.992 | 0.975 | 1.010 | 0.95 to 1.05 | refire |
| Turn-off, 12 mismatch samples (ns) | 73.9 to 86.1 | 71.9 to 88.1 | 75.4 to 86.1 | 61.0 to 74.3 | 89.7 to 104.5 | 60 to 110 | ramp |

On the schematic the ramp runs shorter (58.7 to 75.8 ns) because the ramp
mirror is set for the drawn sink gate's wiring, and the schematic figures of
the second wake, the power-up, the loop and the power order were not run on
this design.

The sink bias is the sum of the constant-gm current and a branch that falls
with temperature, and the sink cascodes take their gates from a bias made on
vddh, so a part trimmed at 27 C holds 46.7 to 49.3 mA with inject held at
the five corners and 43.5 to 51.6 mA at the crossings of the supply and
temperature ranges, which run as rows in CI. Before this revision it held
42.8 to 53.9 mA at the corners and 38.5 to 59.8 mA at the crossings. A
restore of the sink gate after the ramp, fed from copies of the sink bias,
lets a second wake at the shortest gap inject 0.975 to 1.011 of the first.
The kick that carries the array gate through the PMOS dead zone stops on a
diode at the array's current density, so it lets go near the gate level that
the replica then holds. Every locked row holds at the five corners on the
extracted core, where the first-droop ratio is 0.302 to 0.431, and every
first-droop row of the crossings holds, 0.325 and 0.393 at ff, -40 C and
vddh 3.6 V among them. The model agrees with the extracted core within 9.7%
of the first droop at tt, against a 10% row (model bench, the CI run above).
Still open, each in signoff/pending with its figure and cause: code 0's
current at 5 and 9 ns (out of reach after four attempts), the on-time
current at -40 C with vdd 1.62 V and vddh 3.6 V (55.4 mA at ff and 54.6 mA
at ss, against 54 mA), where the replica's drain term stands after three
attempts at a servo, and the stretch row on the rail's ring after the
window, whose cause is the vddh package tank. The first-droop ratio at
ss_cold is above the design's budget of 0.40, though within the 0.45 row.
The analog configurations of the reference, the level shifter and the gate
driver end in SIGNOFF PASS. The sequencer's bench around the model reports
no failure and no unknown output after reset, and its OpenROAD flow routes
with no violation and positive slack at the slow and fast corners. The
datasheet in doc/datasheet.rst gives every row, the crossings, the layouts,
the model and its sweeps, the current over temperature, the integrator's
information and plots of the turn-on and the ramp at the five corners.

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
commit 50b77c5, with the crossing rows, took 33 minutes (1966 s) on 8 cores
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
