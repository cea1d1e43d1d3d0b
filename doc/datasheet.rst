..
   ============================================================================
   datasheet.rst: twin-rail droop canceller datasheet
   ============================================================================

Twin-rail droop canceller
=========================

1. Description
--------------

The canceller holds up the shared 1.8 V rail (vdd) of a transceiver when its
power-gated baseband wakes. At the wake edge a PMOS array, biased as a current
mirror of a replica in the gate driver, carries a trimmed current of about
48 mA from the 3.3 V rail (vddh) into vdd. After the on-time the array current
ramps to zero under a current-starved integrator, no faster than 2L/R of the
vdd package (60 ns). No comparator senses the rail. The wake sequencer fires
the canceller and the baseband power switch on the same clock edge.

The design has four analog blocks. A constant-gm reference on vddh sets the
sink and ramp currents. A level shifter releases the array-gate keeper. The
gate driver holds the replica, a kick through the PMOS dead zone, the switched
and trimmed sink and the ramp integrator. The array has 60 units of
g5v0d10v5 PMOS, 3.36 mm in all at L = 0.5 um, with its drains on their own
pin. The reference, the level shifter and the gate driver are drawn in Magic
(section 7). The array stays a schematic with estimated routing resistance.

2. Pins
-------

The canceller pins are listed below. Every logic input is a 1.8 V CMOS level
referred to vss.

=================== ========= ===================================================
Pin                 Direction Function
=================== ========= ===================================================
vddh                supply    3.0 to 3.6 V. Must not fall more than 0.3 V below vdd
vdd                 supply    1.62 to 1.98 V, shared rail and logic supply
vss                 supply    Shared ground
out                 output    Array drains, tied to vdd at the synthesizer node
inject              input     Rising edge is the wake edge, falling edge starts the ramp
toff1, toff0        input     Turn-off time, static (section 3.2)
strength4..0        input     Injection strength, static, trimmed at test (section 3.3)
=================== ========= ===================================================

The sequencer pins are listed below.

=================== ========= ===================================================
Pin                 Direction Function
=================== ========= ===================================================
clk                 input     200 MHz clock
rst_n               input     Asynchronous active-low reset, released synchronously
wake_req            input     Level request, synchronized inside
test_hold           input     Static test input, holds inject and pwr_en high
on_cycles[3:0]      input     Injection hold in cycles, 2 gives 10 ns, 0 counts as 1
ramp_cycles[5:0]    input     Cycles after inject falls before awake, 0 counts as 1
pwr_en              output    Baseband power-switch enable
inject              output    Canceller fire, on the same edge as pwr_en
awake               output    Handback complete, a sleep request waits for it
=================== ========= ===================================================

3. Operation
------------

3.1 Wake
~~~~~~~~

On a synchronized wake request the sequencer raises pwr_en and inject on one
clock edge, holds inject for on_cycles and then releases it. While idle, a
weak keeper holds the array gate at vddh. At the wake edge the sink turns on
into the replica, and a kick pulls the gate through a PMOS follower whose
gate sits two PMOS gate voltages below vddh, so the kick lets go near the
array threshold at every corner. The replica then sets the gate. When inject
falls, the sink gate discharges at a rate set by the reference and a kit
resistor, the array current follows it to zero, and the keeper closes once a
detector sees the sink gate low. A dynamic node (active) keeps the sink
enabled through the ramp. It is set while inject is high, cleared by the
detector and bled by a copy of the sink diode, so its only DC state is clear
and the driver cannot power up in the ramp state.

A fire is blocked for 127 cycles (635 ns) after inject falls, so that a new
wake never meets a ramp in progress and finds the sink gate back at its bias,
and for 63 cycles (315 ns) after reset.

3.2 Turn-off codes
~~~~~~~~~~~~~~~~~~

The turn-off time is counted from 90% to 10% of the peak injection current.
The codes are listed below, with the least ramp_cycles that covers the full
ramp. That figure is the full ramp of an earlier driver at tt and code 00
(124 ns from the fall of inject to 1% of peak, 79.5 ns code-00 turn-off),
scaled by the code's slowest turn-off over the five corners and by 1.05 for
mismatch.

============ ========== ========================= ============= =================
toff1, toff0 Nominal    Turn-off at tt (ns)       Slowest (ns)  Least ramp_cycles
============ ========== ========================= ============= =================
00           80 ns      79.2                      95.6          32
01           100 ns     99.1                      123.4         41
10           120 ns     119.4                     150.0         50
11           140 ns     140.1                     178.7         59
============ ========== ========================= ============= =================

The turn-off figures are from the ramp and ramp_codes benches of the last
whole signoff run (reference and level shifter extracted, gate driver
schematic), and the slowest corner is ff_hot_rc_high for every code. Code 00
is the fastest and the only one signed off against 60 to 110 ns. No code is
faster than 2L/R at any corner run.

3.3 Trim at test
~~~~~~~~~~~~~~~~

The reference current spreads wider than the injection window over process
and resistor corners, so the strength code is trimmed at test at 27 C and
nominal supplies. The tester holds test_hold high, so that inject and pwr_en
stay high, and sets the code for a vddh supply current of 50.4 mA above idle,
which is 48 mA at out plus the replica's share (1 + 1/20). The vdd supply or
its load must absorb the injected current while test_hold is high. The code
has five bits, and one step is about 1.1 mA of vddh current at tt (0.86 to
1.51 mA over the five corners, turnon bench).

3.4 Supply sequencing
~~~~~~~~~~~~~~~~~~~~~

vddh must stay at or above vdd minus 0.3 V through power-up, power-down and
brown-out, because the array drains sit on vdd and its n-well on vddh. With
vddh up and vdd absent the sink cannot be enabled and the keeper holds the
gate at vddh, so the array stays off. The order with vdd first is outside
this rule. Section 4 gives its currents.

4. Characteristics
------------------

The figures below come from two runs. The signed figure (left of the slash)
is from the last whole `signoff run` of signoff/droop_canceller.toml, which
simulates the drawn reference and level shifter from their extracted
netlists (capacitance only) and the gate driver and the array from their
schematics. The drawn-core figure (right of the slash) is from the same
benches with the gate driver extracted too, by `signoff sim` on a copy of
that configuration with the driver's layout key, at each corner without
mismatch and outside CI. tt is 1.8 V and 3.3 V at 27 C, ss_cold 1.62 V and
3.0 V at -40 C with high resistance and capacitance, ff_hot 1.98 V and 3.6 V
at 85 C with low resistance and capacitance, and the two rc corners repeat
the extremes with resistors and capacitors at the opposite end. Each corner
repeats the trim at 27 C first.

The characteristics are listed below. A single figure is from the signed
run alone. The drawn-core ramp is from the ramp bench of
signoff/gate_driver.toml and the drawn-core start-up from the powerup bench
of signoff/bias_reference.toml, both with the three cells extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Limit
     - Bench
   * - First-droop ratio
     - 0.285 / 0.295
     - 0.435 / 0.474
     - 0.431 / 0.559
     - 0.334 / not run
     - 0.323 / not run
     - 0.45 max
     - wake
   * - Second droop (mV)
     - 24.5 / 22.6
     - 33.1 / 30.9
     - 22.2 / 33.0
     - 27.3 / not run
     - 26.1 / not run
     - 40 max
     - wake
   * - Charge from vddh per wake (nC)
     - 2.46 / 3.05
     - 1.97 / 2.34
     - 2.92 / 4.28
     - 2.27 / not run
     - 2.97 / not run
     - 6 max at tt
     - wake
   * - On-time current (mA)
     - 48.7 / 49.5
     - 39.0 / 38.6
     - 57.8 / 64.3
     - 42.9 / not run
     - 52.8 / not run
     - 42 to 54
     - wake
   * - Wake edge to 50% injection (ns)
     - 0.704 / 0.731
     - 0.843 / 0.880
     - 0.655 / 0.670
     - 0.759 / 0.816
     - 0.760 / 0.730
     - 1.1 max
     - turnon
   * - Out current with inject held (mA)
     - 47.8 / 48.1
     - 42.6 / 42.4
     - 53.9 / 53.5
     - 43.8 / 43.2
     - 54.0 / 53.5
     - 
     - turnon
   * - Current at 5 ns over held value
     - 1.010 / 1.019
     - 0.905 / 0.898
     - 1.062 / 1.196
     - 0.965 / 0.989
     - 0.969 / 1.069
     - 0.9 to 1.1
     - turnon
   * - Turn-off, code 00 (ns)
     - 79.2 / 100.1
     - 78.3 / 95.4
     - 80.6 / 107.7
     - 72.6 / 89.8
     - 95.6 / 124.5
     - 60 to 110
     - ramp
   * - Reference start-up after the ramp (us)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 2 max
     - powerup
   * - Idle current, both rails (uA)
     - 22.0
     - 18.8
     - 25.2
     - 23.8
     - 20.8
     - 40 max at tt
     - powerup
   * - Array current, ramp state started set (uA)
     - 1.47
     - 1.64
     - 1.43
     - 1.93
     - 1.20
     - 5 max
     - powerup
   * - Peak reference loop gain (dB)
     - -8.15
     - -8.01
     - -8.27
     - -7.76
     - -8.52
     - -1 max
     - loop
   * - Array current, vdd absent (uA)
     - 0.75
     - 0.67
     - 0.92
     - 0.67
     - 0.91
     - 5 max
     - powerorder
   * - Second wake at 635 ns, ratio
     - 0.311
     - 0.432
     - 0.367
     - 0.312
     - 0.405
     - 0.45 max
     - refire
   * - Second wake over first, peak current
     - 0.987
     - 0.961
     - 0.992
     - 0.953
     - 0.985
     - 0.95 to 1.05
     - refire

The half-step rows scale the held current of the trimmed part to a part whose
trim lands half a step off its target. The reference reaches 90% of its solved
value before the supply ramp ends, at 5.9 us of the 10 us ramp at tt, 7.3 us
at ss_cold and 4.8 us at ff_hot, so its start-up time counts as zero.

The ramp over 12 fixed-seed mismatch samples (ramp bench, signed
configuration) is listed below.

============== ==================== ======================
Corner         Turn-off, 12 samples Current at 5 ns, 12
               (ns)                 trimmed samples
============== ==================== ======================
tt             76.8 to 81.5         0.959 to 1.003
ss_cold        74.2 to 81.5         0.865 to 0.911
ff_hot         77.8 to 83.8         1.050 to 1.095
ss_cold_rc_low 68.9 to 79.0         0.952 to 0.980
ff_hot_rc_high 91.5 to 99.0         0.943 to 0.986
============== ==================== ======================

With vdd first and vddh held at 0 V, outside the sequencing rule, the array
drain junctions carry about 0.46 A from vdd into vddh at tt
(powerorder_vdd_first bench, signed configuration). The reference recovers
once vddh is applied.

5. Verification
---------------

CI runs every configuration in signoff/ whole at the five corners:
droop_canceller.toml (kind models, every row of the specification and the
project's rows) and the analog configurations of the three drawn cells
(section 7). The last whole run of droop_canceller.toml took 17.5 minutes on
8 cores (105 CPU minutes). The bench times of one corner are listed below.

========================= ===============================================
Bench                     Time of one corner
========================= ===============================================
wake                      4 to 6 min (five or six trim runs and two wakes)
turnon                    40 s a run, 13 runs a corner
ramp                      30 s a sample, 13 runs a corner
ramp_codes                50 s
refire                    1 to 2 min
powerup                   10 s
powerorder                17 s
powerorder_vdd_first      5 to 8 s
loop                      under 5 s
sequencer                 10 s with a stand-in model, synthesis included
flow                      80 s, once, on 2 cores
========================= ===============================================

The sequencer bench runs the sequencer's RTL against the real-number
canceller model in Icarus. A reference model of the sequencer predicts
pwr_en, inject and awake on every cycle, and monitors check each rule of
section 3.1: one edge for pwr_en and inject, the on-time and ramp counts
with 0 counted as 1, the blocks of 127 cycles after inject falls and 63
after reset, the deferred sleep, test_hold, requests during the ramp and
reset during injection. Twelve rounds of random requests follow from a fixed
seed. The model's out current must exceed half its held value once the
model's delay and rise have passed, and stay within 5% of zero from the
model's delay and two turn-off times after inject falls. The same bench synthesises the sequencer
with the flow's own configuration and runs the reset test on the RTL and on
that kit-cell netlist, with the kit's cell models. Every output must be
known at every sample after reset is first asserted, while the inputs are
driven to 0, 1, x and z during reset. The model is not in the project yet,
so this bench has not run in signoff and fails for the missing model file.
With a stand-in model kept outside the project it gave 0 failures and 0
unknown outputs, which are not signed figures.

The flow bench runs the kit's stock OpenROAD flow on sky130hd at 200 MHz,
with a 5% early and late derate, and repairs at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with 0.1 ns of hold
margin. The slack is read again from the final database with its extracted
parasitics at both corners. The results of `signoff sim` on the flow bench
are listed below.

========================= ========================================
Figure                    Value
========================= ========================================
Die area                  80 um by 80 um (6400 um2), core 3416 um2
Cells                     229 with 46 tap cells, fill not counted
Cell area                 1834 um2, 54% of the core
Route violations          0
Setup slack, slow         0.527 ns
Setup slack, fast         2.981 ns
Hold slack, slow          0.559 ns
Hold slack, fast          0.099 ns
========================= ========================================

Three planted faults are listed in the configurations. One leaves the
start-up device MS3 out of the reference schematic and layout, which the
powerup row startup_time catches. Another leaves out the via from the shared
drain of XMP2 and XMN2 to the out track of the level shifter, which LVS
catches. The third ends the sequencer's on state one cycle early for
on_cycles of 2 and above. Applied to a copy with the stand-in model, it gave
755 failures in the sequencer bench against 0 without it. In signoff it
needs the model, like the bench itself.

6. Crossings
------------

Each block's benches were run once outside CI at the crossings of the supply
and temperature ranges, with `signoff sim` on the signed configuration, a base
corner with changed supplies or temperature, and no mismatch. The resistor and
capacitor corners against the opposite transistor corner are locked corners
and run in CI. The results of the current design are listed below.

============================== ====== ====== ===== ======== ======== =======
Crossing                       Ratio  Second 50%   Turn-off On-time  Second
                                      (mV)   (ns)  (ns)     (mA)     wake
============================== ====== ====== ===== ======== ======== =======
ss at 85 C, 1.62 V and 3.0 V   0.429  44.6   0.79  111.4    54.8     0.334
ff at 85 C, 1.62 V and 3.0 V   0.357  27.2   0.77  84.5     54.1     0.269
ss at -40 C, 1.98 V and 3.0 V  0.461  33.1   0.67  73.9     35.4     0.456
ss at -40 C, 1.62 V and 3.6 V  0.335  25.9   0.80  78.9     45.3     failed
============================== ====== ====== ===== ======== ======== =======

The columns come from the wake, turnon, ramp and refire benches. The misses
are kept in the pending list: at ss and 85 C the ramp (111.4 ns), the second
droop, the charge from vddh (6.48 nC) and the toff 10 measure, at ss -40 C with
vdd 1.98 V the ratio, which is also a row of the configuration, and with vddh
3.6 V the operating point of the refire deck. The powerup, powerorder and
loop benches were run at the same crossings before the last two changes of
the driver (the two-stage base enable and the ramp mirror) and before the
power-up row with the ramp state started set. They held every row they had
then, and they do not exercise the enable or the ramp.

7. Layout
---------

The three cells of the control core are drawn by one Magic Tcl script each
(layout/), with the kit's device generators and hand-placed wires. Each has
an analog configuration that runs DRC in the kit's KLayout deck and in
Magic's full rules, LVS with netgen and a capacitance extraction, and its one
row on the extracted cell at five corners.

============== ========== ===== === ======================================
Cell           Area (um2) DRC   LVS Row on the extracted cell
============== ========== ===== === ======================================
bias_reference 4726       clean match startup_time 0 us, five corners
level_shifter  286        clean match edge_to_half 0.67 to 0.88 ns
gate_driver    41839      clean match turnoff_ramp 89.8 to 124.5 ns, missed
============== ========== ===== === ======================================

The reference has a common-centroid mirror row and its K = 8 core with MN1 at
the centre and dummies at both ends. The driver's sink base and strength bits
are unit fingers on common sg straps, each bit spread along the rows, with the
sink diode in the same rows, and its replica is three array units. The rows
on the extracted cells are read by signoff as met on the schematic, because
the injection unit is schematic in the array. The drawn driver's sink gate
carries about 0.37 pF of wiring, which slows its ramp by about a quarter, and
about 80 fF of it couples sg to the sink drains. That coupling moves the
current 5 ns after the edge to 0.898 of its held value at ss_cold and 1.196
at ff_hot, and the first-droop ratio to 0.474 and 0.559, so the signed
configuration still simulates the driver's schematic.

.. image:: plots/gate_driver_layout.png

.. image:: plots/bias_reference_layout.png

.. image:: plots/level_shifter_layout.png

8. Open items
--------------

The real-number model and its bench and the model fault are not built yet,
and the sequencer bench and its fault wait for the model. The on-time current of a trimmed part leaves the 42 to 54 mA
window at ss_cold and ff_hot, the current 5 ns after the edge depends on the
code and the corner, the first-droop ratio misses at ss -40 C with vdd 1.98 V
and vddh 3.0 V, and the drawn driver is not yet in the signed configuration.
The pending list of the signoff configurations holds each of these with its
figure.
