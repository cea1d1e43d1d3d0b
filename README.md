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
   |   bias_reference --ibias,iramp--+                |
   |   (constant gm, start-up)       |                |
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
clean clone of commit 0076c03, which simulates the drawn reference, level
shifter, gate driver and the 60 injection units from their extracted layouts
(capacitance), and the kit buffers of the benches from the kit's layout. The
schematic figure (left of the slash) is from `signoff sim
signoff/droop_canceller.toml wake turnon ramp --schematic --samples 0` at each
corner on the same design and benches, outside CI. Each corner repeats the strength trim
at 27 C first.

| Figure | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high | Limit | Bench |
|---|---|---|---|---|---|---|---|
| First-droop ratio | 0.277 / 0.311 | 0.408 / 0.476 | 0.400 / 0.409 | 0.318 / 0.414 | 0.321 / 0.347 | 0.45 max | wake |
| Second droop (mV) | 25.2 / 22.7 | 33.7 / 26.8 | 22.7 / 17.7 | 24.3 / 40.6 | 29.2 / 25.8 | 40 max | wake |
| Charge from vddh per wake (nC) | 1.85 / 2.33 | 1.60 / 1.93 | 2.05 / 2.64 | 1.80 / 2.21 | 2.25 / 3.06 | 6 max at tt | wake |
| On-time current (mA) | 48.9 / 50.4 | 40.0 / 40.3 | 55.7 / 56.4 | 43.2 / 44.6 | 53.4 / 54.7 | 42 to 54 | wake |
| Wake edge to 50% injection (ns) | 0.659 / 0.755 | 0.810 / 0.952 | 0.595 / 0.646 | 0.763 / 0.892 | 0.708 / 0.738 | 1.1 max | turnon |
| Out current with inject held (mA) | 47.8 / 47.8 | 42.6 / 42.8 | 53.9 / 53.2 | 43.8 / 43.6 | 54.0 / 53.6 |  | turnon |
| Half step low, held (mA) | 47.37 / 47.38 | 42.31 / 42.09 | 53.18 / 52.89 | 42.55 / 42.94 | 53.51 / 53.10 | 42 min | turnon |
| Half step high, held (mA) | 48.45 / 48.45 | 43.31 / 42.93 | 54.34 / 53.96 | 43.84 / 44.20 | 54.44 / 54.08 | 54 max | turnon |
| Current at 5 ns over held value | 1.018 / 1.044 | 0.928 / 0.926 | 1.024 / 1.048 | 0.979 / 1.012 | 0.980 / 1.010 | 0.9 to 1.1 | turnon |
| Current at 9 ns over held value | 1.032 / 1.066 | 0.950 / 0.952 | 1.046 / 1.076 | 0.983 / 1.017 | 1.003 / 1.040 | 0.9 to 1.1 | turnon |
| Code 0, current at 5 ns over held | 1.090 / 1.110 | 0.991 / 1.046 | 1.102 / 1.109 | 0.979 / 1.013 | 1.087 / 1.095 | 0.9 to 1.1 | turnon |
| Code 0, current at 9 ns over held | 1.022 / 1.083 | 0.960 / 1.027 | 1.042 / 1.103 | 0.983 / 1.012 | 1.072 / 1.090 | 0.9 to 1.1 | turnon |
| Top code, current at 5 ns over held | 0.970 / 0.995 | 0.851 / 0.907 | 0.998 / 1.027 | 0.941 / 0.964 | 0.972 / 1.005 | 0.9 to 1.1 | turnon |
| Top code, current at 9 ns over held | 0.996 / 1.026 | 0.884 / 0.948 | 1.032 / 1.067 | 0.869 / 0.923 | 0.995 / 1.037 | 0.9 to 1.1 | turnon |
| Turn-off, code 00 (ns) | 60.9 / 76.5 | 61.9 / 73.1 | 59.6 / 77.1 | 55.9 / 69.9 | 71.3 / 92.9 | 60 to 110 | ramp |
| Reference start-up after the ramp (us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 2 max | powerup |
| Idle current, both rails (uA) | 22.0 | 18.6 | 25.3 | 23.1 | 20.8 | 40 max at tt | powerup |
| Array current, ramp state started set (uA) | 4.39 | 1.28 | 1.39 | 1.57 | 1.07 | 5 max | powerup |
| Peak reference loop gain (dB) | -8.15 | -8.01 | -8.27 | -7.76 | -8.52 | -1 max | loop |
| Array current, vdd absent (uA) | 1.39 | 1.26 | 2.48 | 1.29 | 2.50 | 5 max | powerorder |
| Second wake at 635 ns, ratio | 0.294 | 0.520 | 0.394 | 0.341 | 0.345 | 0.45 max | refire |
| Second wake over first, peak current | 0.984 | 0.938 | 1.004 | 0.963 | 0.984 | 0.95 to 1.05 | refire |
| Turn-off, 12 mismatch samples (ns) | 73.7 to 79.0 | 70.3 to 78.3 | 75.4 to 79.8 | 64.8 to 77.0 | 90.2 to 97.5 | 60 to 110 | ramp |

On the schematic the ramp runs shorter (55.9 to 71.3 ns) because the ramp
mirror is set for the drawn sink gate's wiring, and the schematic figures of
the second wake, the power-up, the loop and the power order were not run on
this design.

With the injection unit drawn and the gate driver's matching in place, every
locked row holds at the five corners but two: the first-droop ratio at
ss_cold (0.476 against 0.45) and the second droop at ss_cold_rc_low (40.6 mV
against 40 mV). Each drawn unit puts 8.9 fF of wiring on the array gate,
0.53 pF over the array, which slows the turn-on at ss_cold by 74 ps (drawn
injection unit note). The same run misses the project's rows on the on-time
current at ss_cold and ff_hot, a part half a step high at ff_hot_rc_high,
code 0 at 5 and 9 ns, the current at 9 ns under mismatch at ff_hot and the
second wake at ss_cold. Each of these stands in signoff/pending with its
figure and cause, so the verdict of droop_canceller is SIGNOFF OPEN, and the
revision of the injected current over temperature and supply is what takes
them up. The model agrees with the extracted core within 0.02% of the first
droop at tt (model bench, same run). The analog configurations of the
reference, the level shifter and the gate driver end in SIGNOFF PASS on drawn
cells alone. Four crossings stand in the pending list: ss at 85 C, ss at
-40 C with vddh 3.6 V and ss at -40 C with vdd 1.98 V and vddh 3.0 V, which
miss rows on the design before the unit was drawn, and ff at 85 C with vdd
1.62 V and vddh 3.6 V, which is not run yet. The sequencer's bench around the
model reports no failure and no unknown output after reset, and its
OpenROAD flow routes with no violation and positive slack at the slow and
fast corners. The datasheet in doc/datasheet.rst gives every row, the
crossings, the layouts, the model and its sweeps, the integrator's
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
commit 4075b5c, with the same benches, took 23 minutes (1370 s) on 8 cores
(datasheet, section 5).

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
