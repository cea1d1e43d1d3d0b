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
extracted figure (right of the slash, or alone) is from the last whole
`signoff run` of signoff/droop_canceller.toml, which simulates the drawn
reference, level shifter and gate driver from their extracted layouts
(capacitance) and the array as a schematic. The schematic figure (left of the
slash) is from `signoff sim --schematic` of the same bench, without mismatch,
outside CI, on the same design. Each corner repeats the strength trim at
27 C first.

| Figure | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high | Limit | Bench |
|---|---|---|---|---|---|---|---|
| First-droop ratio | 0.277 / 0.291 | 0.408 / 0.449 | 0.399 / 0.442 | 0.318 / 0.377 | 0.321 / 0.337 | at most 0.45 | wake |
| Second droop (mV) | 25.0 / 21.0 | 32.8 / 26.2 | 21.6 / 22.7 | 24.9 / 36.1 | 28.0 / 23.2 | at most 40 | wake |
| Charge from vddh per wake (nC) | 1.88 / 2.32 | 1.61 / 1.95 | 2.10 / 2.79 | 1.81 / 2.21 | 2.31 / 3.13 | at most 6 at tt | wake |
| On-time current (mA) | 48.9 / 49.4 | 40.0 / 39.9 | 55.7 / 57.4 | 43.2 / 44.0 | 53.4 / 53.9 | 42 to 54 (project) | wake |
| Wake edge to 50% injection (ns) | 0.659 / 0.676 | 0.813 / 0.879 | 0.596 / 0.591 | 0.764 / 0.829 | 0.709 / 0.652 | at most 1.1 | turnon |
| Current at 5 ns over held value | 1.017 / 1.021 | 0.928 / 0.929 | 1.024 / 1.062 | 0.978 / 1.009 | 0.980 / 0.999 | 0.9 to 1.1 (project) | turnon |
| Turn-off, 80 ns setting (ns) | 60.3 / 75.8 | 60.5 / 72.5 | 59.6 / 77.3 | 54.4 / 69.0 | 71.6 / 93.0 | 60 to 110 | ramp |
| Second wake over first, peak current | 0.983 / 0.985 | op failed / 0.932 | 0.992 / 1.004 | op failed / 0.958 | 0.980 / 0.984 | 0.95 to 1.05 (project) | refire |
| Reference start-up after the ramp (us) | 0 | 0 | 0 | 0 | 0 | at most 2 | powerup |
| Idle current, both rails (uA) | 22.0 | 18.6 | 25.3 | 23.1 | 20.8 | at most 40 at tt | powerup |
| Peak reference loop gain (dB) | -8.15 | -8.01 | -8.27 | -7.76 | -8.52 | at most -1 | loop |
| Turn-off, 12 mismatch samples (ns) | 70.1 to 78.5 | 67.9 to 78.1 | 73.8 to 80.1 | 65.4 to 71.3 | 87.9 to 98.0 | 60 to 110 | ramp |

On the schematic the refire deck's operating point fails at ss_cold and
ss_cold_rc_low ("op failed"), and the ramp runs shorter because the ramp
mirror is set for the drawn sink gate's wiring.

Every locked row of the specification is met on the extracted core at the
five corners, with little margin on the first-droop ratio at ss_cold and
ff_hot. The model's agreement row is met at tt with a droop error of 1.78%
(model bench, `signoff sim` at tt outside CI), once the model's testbench
starts the load by the lead that the transistor wake measures (model
agreement note). The on-time current of a trimmed part still leaves the
project's 42 to 54 mA window at ss_cold and ff_hot, a part trimmed half a
step high holds 54.03 mA at ff_hot, and code 0 overshoots 1.1 of its held
current 5 ns after the edge at tt and ff_hot. These stand in signoff/pending
after three recorded attempts each, with their figures. A second wake at the
shortest gap injects 0.932 of the first at ss_cold, with five attempts
recorded: a sink gate precharge meets both second-wake rows at the five
corners but costs the first-droop ratio at ss_cold 0.002 to 0.008 (forms
compared at the same time step), and that row's margin (0.4485 at the
bench's 25 ps step, 0.4503 at 16 ps, wake deck at ss_cold outside CI) lies
inside the time step's error there (second wake and first droop at ss_cold
notes). Two crossings miss rows (ss at 85 C; ss at -40 C with vddh
3.6 V), so the verdict of droop_canceller is SIGNOFF OPEN. The sequencer's
bench around the model reports no failure and no unknown output after
reset, and its OpenROAD flow routes with no violation and positive slack at
the slow and fast corners. The datasheet in doc/datasheet.rst gives every
row, the crossings, the layouts, the model and its sweeps, and plots of the
turn-on and the ramp at the five corners.

![Wake at tt](doc/plots/wake_tt.png)

The plot shows vdd minus vss at the synthesizer node with and without the
canceller, and the current out of the out port (wake bench, tt, models
configuration with the control core extracted, last whole signoff run). It is
made by tools/plot_wake.py from that run's wake record, as `make wake` makes
build/wake_tt.png.

## Use

Two commands do all the set-up and work on a fresh machine with the tools
below. The first runs one wake at the typical corner, prints its droop figures
and writes build/wake_tt.png. The second runs the tests, exactly as CI does.

```
make wake
bash .ci/run
```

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
| layout/ | One Magic Tcl script for each drawn cell: bias_reference, level_shifter, gate_driver |
