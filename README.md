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

The table below gives the figures of the last whole `signoff run` of
signoff/droop_canceller.toml. Every figure is from the schematic netlist in
ngspice with estimated wire loads (no layout is drawn yet), and the bench
named is a bench of that configuration. Each corner repeats the strength trim
at 27 C first.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| First-droop ratio, with sequencer | 0.287 | 0.437 | 0.407 | at most 0.45 | wake |
| Second droop (mV) | 24.2 | 32.7 | 24.1 | at most 40 | wake |
| Charge from vddh per wake (nC) | 2.61 | 2.08 | 3.13 | at most 6 at tt | wake |
| Wake edge to 50% injection (ns) | 0.72 | 0.91 | 0.67 | at most 1.1 | turnon |
| Turn-off, 80 ns setting (ns) | 79.5 | 73.9 | 87.6 | 60 to 110 | ramp |
| Turn-off, 12 mismatch samples (ns) | 73.0 to 86.7 | 65.2 to 82.0 | 71.4 to 92.9 | 60 to 110 | ramp |
| Reference start-up after the ramp (us) | 0 | 0 | 0 | at most 2 | powerup |
| Idle current, both rails (uA) | 23.7 | 20.9 | 25.8 | at most 40 at tt | powerup |
| Peak reference loop gain (dB) | -7.9 | -8.1 | -7.9 | at most -1 | loop |

Every row of the table is met on the schematic. A part trimmed half a step
low misses the 42 mA floor at ss_cold (41.6 mA, turnon bench). The model, the
sequencer's signoff bench, the flow, the layouts and the planted faults are
not built yet. The verdict is therefore SIGNOFF OPEN, and signoff/pending
lists each item. The
datasheet in doc/datasheet.rst gives every row and the runs outside CI.

![Wake at tt](doc/plots/wake_tt.png)

The plot shows vdd minus vss at the synthesizer node with and without the
canceller, and the current out of the out port (wake bench, tt, schematic).
It is made by tools/plot_wake.py from the wake run.

## Use

Two commands do all the set-up and work on a fresh machine with the tools
below. The first runs one wake at the typical corner, prints its droop figures
and writes build/wake_tt.png. The second runs the tests, exactly as CI does.

```
make wake
bash .ci/run
```

## Required tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that every failing item stands in
  signoff/pending.
- ngspice 45 with XSPICE, d_cosim and its ivlng library, Icarus Verilog 13,
  xschem, Yosys, make and Python 3.
- The sky130A PDK under `$PDK_ROOT`.
- matplotlib for the plot, installed by `make wake` into build/venv from PyPI.

## Contents

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, the sources of the leaf cells |
| spice/ | Hand SPICE above the leaves: array, top level, package network, sequencer wrapper |
| rtl/, tb/ | Sequencer RTL and its Icarus benches |
| benches/ | ngspice decks and the command benches with their measurement module |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Datasheet, design review, block notes and design failure notes |
| tests/ | Tests of the measurement module and their inputs |
| flow/ | OpenROAD flow script of the sequencer (not yet run in signoff) |
