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
   +-------------+-----------------------------+
   |             |                             |
   |   bias_reference --ibias,iramp--+         |
   |   (constant gm, start-up)       |         |
   |                                 v         |
   |   level_shifter --kgate--> gate_driver ---pg---> injection_array --out--> vdd
   |        ^  (releases keeper)   ^   ^  ^    |       (60 units,            (synthesizer
   |        |                      |   |  |    |        5 V PMOS)             node)
   +--------|----------------------|---|--|----+
            sw_en            inject  toff  strength
                               ^
   wake_sequencer (200 MHz) ---+--- pwr_en --> baseband power switch
```

## Results

The table below gives the main figures at the five signed-off corners. The
signed figure (left of the slash) is from the last whole `signoff run` of
signoff/droop_canceller.toml, which simulates the drawn reference and level
shifter extracted and the gate driver and array as schematics. The
drawn-core figure (right of the slash) has the drawn gate driver extracted
too (`signoff sim` on a copy of that configuration, or the driver's own
analog configuration for the ramp, outside CI). Each corner repeats the
strength trim at 27 C first.

| Figure | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high | Limit | Bench |
|---|---|---|---|---|---|---|---|
| First-droop ratio | 0.285 / 0.295 | 0.435 / 0.474 | 0.431 / 0.559 | 0.334 / not run | 0.323 / not run | at most 0.45 | wake |
| Second droop (mV) | 24.5 / 22.6 | 33.1 / 30.9 | 22.2 / 33.0 | 27.3 / not run | 26.1 / not run | at most 40 | wake |
| Charge from vddh per wake (nC) | 2.46 / 3.05 | | | | | at most 6 at tt | wake |
| On-time current (mA) | 48.7 / 49.5 | 39.0 / 38.6 | 57.8 / 64.3 | 42.9 / not run | 52.8 / not run | 42 to 54 (project) | wake |
| Wake edge to 50% injection (ns) | 0.704 / 0.731 | 0.843 / 0.880 | 0.655 / 0.670 | 0.759 / 0.816 | 0.760 / 0.730 | at most 1.1 | turnon |
| Turn-off, 80 ns setting (ns) | 79.2 / 100.1 | 78.3 / 95.4 | 80.6 / 107.7 | 72.6 / 89.8 | 95.6 / 124.5 | 60 to 110 | ramp |
| Turn-off, 12 mismatch samples (ns) | 76.8 to 81.5 | 74.2 to 81.5 | 77.8 to 83.8 | 68.9 to 79.0 | 91.5 to 99.0 | 60 to 110 | ramp |
| Reference start-up after the ramp (us) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | at most 2 | powerup |
| Idle current, both rails (uA) | 22.0 | | | | | at most 40 at tt | powerup |
| Peak reference loop gain (dB) | -8.15 | -8.01 | -8.27 | -7.76 | -8.52 | at most -1 | loop |
| Model first droop against transistors (%) | - / 5.23 | | | | | at most 10 at tt | model |

Every locked row of the specification is met in the signed configuration,
but that configuration still simulates the gate driver's schematic. With
the drawn driver the kick into its sink gate grows, the first-droop ratio
reaches 0.474 at ss_cold and 0.559 at ff_hot, and its ramp 124.5 ns at
ff_hot_rc_high, so the drawn
driver does not yet enter the signed configuration. The on-time current of
a trimmed part, the current 5 ns after the edge at the end strength codes,
and the ratio at ss -40 C with vdd 1.98 V and vddh 3.0 V miss the project's
rows. The model is not built yet, and the sequencer's signoff bench drives
it, so that bench fails for the missing model and its two rows stay
pending. The sequencer goes through the stock OpenROAD flow on sky130hd with
no routing violation, 0.527 ns of setup slack at the slow corner and
0.099 ns of hold slack at the fast corner (flow bench, `signoff sim` of
signoff/droop_canceller.toml). The verdict of droop_canceller is therefore SIGNOFF OPEN, and
signoff/pending lists each item with its figure. The datasheet in
doc/datasheet.rst gives every row, the crossings, the layouts and the runs
outside CI.

![Wake at tt](doc/plots/wake_tt.png)

The plot shows vdd minus vss at the synthesizer node with and without the
canceller, and the current out of the out port (wake bench, tt, signed
configuration).
It is made by tools/plot_wake.py from the wake run (`make wake`).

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
