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
pin. The reference, the level shifter, the gate driver and the injection
unit are drawn in Magic (section 7) and signed off from their extracted
layouts. The array is the hand SPICE of 60 extracted units with estimated
strap resistance.

2. Pins
-------

The canceller pins are listed below. Every logic input is a 1.8 V CMOS level
referred to vss, drives only MOS gates and draws no DC current. The loads are
the input capacitance at 1 MHz with the canceller idle, toff 00 and strength
01100 (pins bench, tt, control core extracted, `signoff sim
signoff/droop_canceller.toml pins --corner tt`, outside CI).

============= ========= ====== ============== ========== ==========================================
Pin           Direction Domain Level          Load (fF)  Function
============= ========= ====== ============== ========== ==========================================
vddh          supply    vddh   3.0 to 3.6 V              Must not fall more than 0.3 V below vdd
vdd           supply    vdd    1.62 to 1.98 V            Shared rail and logic supply
vss           supply           0 V                       Shared ground
out           output    vdd    vdd                       Array drains, tied to vdd at the
                                                         synthesizer node
inject        input     vdd    1.8 V CMOS     137        Rising edge is the wake edge, falling
                                                         edge starts the ramp
toff1, toff0  input     vdd    1.8 V CMOS     10.4, 9.3  Turn-off time, static (section 3.2)
strength4..0  input     vdd    1.8 V CMOS     64 to 71   Injection strength, static, trimmed at
                                                         test (section 3.3)
============= ========= ====== ============== ========== ==========================================

The sequencer pins are listed below. The sequencer runs on vdd from the kit's
sky130_fd_sc_hd cells, and every input drives one buffer that the flow
inserts. The loads are the buffer's pin and the routed wire, read with
OpenSTA from the flow bench's routed netlist and parasitics with the typical
Liberty corner, outside CI.

================ ========= ============ ========== ==============================================
Pin              Direction Level        Load (fF)  Function
================ ========= ============ ========== ==============================================
clk              input     1.8 V CMOS   10.7       200 MHz clock
rst_n            input     1.8 V CMOS   3.3        Asynchronous active-low reset, released
                                                   synchronously
wake_req         input     1.8 V CMOS   3.5        Level request, synchronized inside
test_hold        input     1.8 V CMOS   3.4        Static test input, holds inject and pwr_en high
on_cycles[3:0]   input     1.8 V CMOS   4.0 to 4.8 Injection hold in cycles, 2 gives 10 ns, 0
                                                   counts as 1
ramp_cycles[5:0] input     1.8 V CMOS   3.6 to 4.7 Cycles after inject falls before awake, 0
                                                   counts as 1
pwr_en           output    1.8 V CMOS              Baseband power-switch enable
inject           output    1.8 V CMOS              Canceller fire, on the same edge as pwr_en
awake            output    1.8 V CMOS              Handback complete, a sleep request waits for it
================ ========= ============ ========== ==============================================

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

The strength bits' cascodes take their gate from enable_bits, a twin of the
base enable, through static pass gates set by the code, so every bit turns
on with the base. A 10.9 pF MIM reservoir sits on the diode node and joins
the sink gate through the hold gate outside the ramp. The sinks give up part
of their channel charge to the gate when they saturate at the edge, and the
reservoir holds the gate within a fifth of the swing that the gate alone
would take. A second switch keeps the reservoir apart from the diode node
from the start of the ramp until about 0.5 us after it ends, or until the
next inject, so that the diode first restores the discharged sink gate and
the two then rejoin with no charge to share.

The sequencer raises pwr_en and inject on the third rising clock edge after
wake_req rises, once its block has cleared, and their pins follow that edge
by about 0.3 ns. A fire is blocked for 127 cycles (635 ns) after inject
falls, so that a new wake never meets a ramp in progress and finds the sink
gate back at its bias. Reset clears inject at once and loads the same block,
because inject falls with a reset that comes during injection or the ramp.
The first fire after reset therefore comes no sooner than the 129th rising
clock edge after rst_n rises. The shortest gap between two fires is
635 ns after a fire ended by its count or by test_hold, and more than
640 ns when a reset comes during injection, during the ramp or while idle.
A block of 63 cycles after a reset from idle would need a flag that
survives the reset, and with no power-on reset that flag would power up
unknown (sequencer reset block note).

3.2 Turn-off codes
~~~~~~~~~~~~~~~~~~

The turn-off time is counted from 90% to 10% of the peak injection current.
The codes are listed below with the least ramp_cycles that covers the whole
ramp, counted from the fall of inject to the point where the out current
falls below 1 mA. That is the slowest ramp end over the five corners, over
the 60 mismatch samples too for code 00 (155.6 ns), and 5% more for
mismatch for the other codes (178.3, 208.6 and 236.7 ns at ff_hot_rc_high),
in cycles of 5 ns.

============ ========== =========== ============= ============= =================
toff1, toff0 Nominal    At tt (ns)  Fastest (ns)  Slowest (ns)  Least ramp_cycles
============ ========== =========== ============= ============= =================
00           80 ns      76.5        64.8          97.5          32
01           100 ns     93.2        84.2          117.7         38
10           120 ns     110.7       98.3          142.3         44
11           140 ns     127.4       110.6         165.3         50
============ ========== =========== ============= ============= =================

The turn-off figures are from the ramp and ramp_codes benches of the CI run
of section 5 (core and array units extracted). The fastest and slowest of
code 00 are over its 60 mismatch samples, and those of the other codes over
the five corners, at ss_cold_rc_low and ff_hot_rc_high. Code 00 is the
fastest and the only one signed off against 60 to 110 ns. No code is faster
than 2L/R at any corner run.

3.3 Trim at test
~~~~~~~~~~~~~~~~

The reference current spreads wider than the injection window over process
and resistor corners, so the strength code is trimmed at test at 27 C and
nominal supplies. The tester holds test_hold high, so that inject and pwr_en
stay high, and sets the code for a vddh supply current of 50.4 mA above idle,
which is 48 mA at out plus the replica's share (1 + 1/20). The vdd supply or
its load must absorb the injected current while test_hold is high. The code
has five bits, and one step is about 1.0 mA of vddh current at tt (0.79 to
1.44 mA over the five corners, turnon bench).

3.4 Supply sequencing
~~~~~~~~~~~~~~~~~~~~~

vddh must stay at or above vdd minus 0.3 V through power-up, power-down and
brown-out, because the array drains sit on vdd and its n-well on vddh. With
vddh up and vdd absent the sink cannot be enabled and the keeper holds the
gate at vddh, so the array stays off. The order with vdd first is outside
this rule. Section 4 gives its currents.

3.5 Test conditions
~~~~~~~~~~~~~~~~~~~

Every table in this datasheet comes from the benches in benches/ on the
package network of the specification, which is the same in each. The
network and stimulus are listed below.

====================== =========================================================
Item                   Condition
====================== =========================================================
vdd and vss package    1.5 nH and 50 mohm in each, from ideal board supplies
vdd decap              1 nF of kit MIM from vdd to vss at the synthesizer node
vddh package           7.5 nH and 250 mohm
vddh decap             1 nF of kit MIM from vddh to vss on chip
Baseband load          60 mA from vdd to vss, rising linearly with 1 ns from
                       10% to 90%, from the 50% crossing of pwr_en (wake) or
                       of inject (other benches)
inject drive           Kit buf_2 and buf_8 behind 200 ohm, or the sequencer
                       with kit buf_1, buf_2 and buf_8 on each output (wake)
On-time                10 ns (on_cycles 2 at 200 MHz)
Turn-off code          00, and 11 in the refire bench
Strength code          Trimmed at 27 C and nominal supplies (wake, turnon,
                       model), 10000 (ramp, ramp_codes), 01100 (refire)
Corners                tt, ss_cold, ff_hot, ss_cold_rc_low, ff_hot_rc_high
                       (section 4)
Mismatch               12 fixed-seed samples at every corner (ramp, turnon)
====================== =========================================================

3.6 Integration
~~~~~~~~~~~~~~~

The strength target is set by the load step. In a linear calculation of
this network with ideal current sources, an injection of 0.6, 0.7, 0.8, 0.9
and 1.0 of the load step, delayed 0.3 ns behind it, gives first-droop ratios
of 0.45, 0.36, 0.28, 0.35 and 0.47, because the injected current returns
through the vss package that the load shares. For another load, trim the
vddh current above idle to about 0.8 of the load step times 1.05, within the
range of the strength code. The held out current runs from 31.9 to 42.4 mA
at code 0 and from 59.5 to 78.1 mA at code 31 over the five corners, 36.5
to 67.4 mA at tt (turnon bench, CI run of section 5). The charge from vddh
per wake scales with the current.

The turn-off code is chosen for the package. Its 90% to 10% turn-off at the
fastest corner and sample must be at least 2L/R of the vdd package, and the
table in section 3.2 gives the fastest of each code. For this package,
2L/R is 60 ns and every code qualifies, code 00 with the least charge.
ramp_cycles must then cover the whole ramp of that code at its slowest
corner, so that awake means that the package has taken the load back.

on_cycles and ramp_cycles are read on every clock edge, so they must not
change from the rise of inject until awake rises. They may change while the
sequencer is idle or awake.

4. Characteristics
------------------

The figures below are from the whole CI run on a clean clone of this design
(section 5), which simulates the drawn reference, level shifter, gate driver
and the 60 injection units from their extracted layouts (capacitance only),
and the kit buffers of the benches from the kit's layout. tt is 1.8 V and
3.3 V at 27 C, ss_cold 1.62 V and 3.0 V at -40 C with high resistance and
capacitance, ff_hot 1.98 V and 3.6 V at 85 C with low resistance and
capacitance, and the two rc corners repeat the extremes with resistors and
capacitors at the opposite end. Each corner repeats the trim at 27 C first.
Where a second figure is given, the first is from the same bench on the
schematics (`signoff sim signoff/droop_canceller.toml wake turnon ramp
--schematic --samples 0` at each corner with its own supplies, no mismatch,
outside CI, on the same design and benches). On the schematic the ramp is
shorter (55.9 to 71.3 ns) because the ramp mirror is set for the drawn sink
gate's wiring.

The characteristics are listed below.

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
     - 0.277 / 0.311
     - 0.408 / 0.476
     - 0.400 / 0.409
     - 0.318 / 0.414
     - 0.321 / 0.347
     - 0.45 max
     - wake
   * - Second droop (mV)
     - 25.2 / 22.7
     - 33.7 / 26.8
     - 22.7 / 17.7
     - 24.3 / 40.6
     - 29.2 / 25.8
     - 40 max
     - wake
   * - Charge from vddh per wake (nC)
     - 1.85 / 2.33
     - 1.60 / 1.93
     - 2.05 / 2.64
     - 1.80 / 2.21
     - 2.25 / 3.06
     - 6 max at tt
     - wake
   * - On-time current (mA)
     - 48.9 / 50.4
     - 40.0 / 40.3
     - 55.7 / 56.4
     - 43.2 / 44.6
     - 53.4 / 54.7
     - 42 to 54
     - wake
   * - Wake edge to 50% injection (ns)
     - 0.659 / 0.755
     - 0.810 / 0.952
     - 0.595 / 0.646
     - 0.763 / 0.892
     - 0.708 / 0.738
     - 1.1 max
     - turnon
   * - Out current with inject held (mA)
     - 47.8 / 47.8
     - 42.6 / 42.8
     - 53.9 / 53.2
     - 43.8 / 43.6
     - 54.0 / 53.6
     - 
     - turnon
   * - Half step low, held (mA)
     - 47.37 / 47.38
     - 42.31 / 42.09
     - 53.18 / 52.89
     - 42.55 / 42.94
     - 53.51 / 53.10
     - 42 min
     - turnon
   * - Half step high, held (mA)
     - 48.45 / 48.45
     - 43.31 / 42.93
     - 54.34 / 53.96
     - 43.84 / 44.20
     - 54.44 / 54.08
     - 54 max
     - turnon
   * - Current at 5 ns over held value
     - 1.018 / 1.044
     - 0.928 / 0.926
     - 1.024 / 1.048
     - 0.979 / 1.012
     - 0.980 / 1.010
     - 0.9 to 1.1
     - turnon
   * - Current at 9 ns over held value
     - 1.032 / 1.066
     - 0.950 / 0.952
     - 1.046 / 1.076
     - 0.983 / 1.017
     - 1.003 / 1.040
     - 0.9 to 1.1
     - turnon
   * - Code 0, current at 5 ns over held
     - 1.090 / 1.110
     - 0.991 / 1.046
     - 1.102 / 1.109
     - 0.979 / 1.013
     - 1.087 / 1.095
     - 0.9 to 1.1
     - turnon
   * - Code 0, current at 9 ns over held
     - 1.022 / 1.083
     - 0.960 / 1.027
     - 1.042 / 1.103
     - 0.983 / 1.012
     - 1.072 / 1.090
     - 0.9 to 1.1
     - turnon
   * - Top code, current at 5 ns over held
     - 0.970 / 0.995
     - 0.851 / 0.907
     - 0.998 / 1.027
     - 0.941 / 0.964
     - 0.972 / 1.005
     - 0.9 to 1.1
     - turnon
   * - Top code, current at 9 ns over held
     - 0.996 / 1.026
     - 0.884 / 0.948
     - 1.032 / 1.067
     - 0.869 / 0.923
     - 0.995 / 1.037
     - 0.9 to 1.1
     - turnon
   * - Turn-off, code 00 (ns)
     - 60.9 / 76.5
     - 61.9 / 73.1
     - 59.6 / 77.1
     - 55.9 / 69.9
     - 71.3 / 92.9
     - 60 to 110
     - ramp
   * - Reference start-up after the ramp (us)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 2 max
     - powerup
   * - Idle current, both rails (uA)
     - 22.0
     - 18.6
     - 25.3
     - 23.1
     - 20.8
     - 40 max at tt
     - powerup
   * - Array current, ramp state started set (uA)
     - 4.39
     - 1.28
     - 1.39
     - 1.57
     - 1.07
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
     - 1.39
     - 1.26
     - 2.48
     - 1.29
     - 2.50
     - 5 max
     - powerorder
   * - Second wake at 635 ns, ratio
     - 0.294
     - 0.520
     - 0.394
     - 0.341
     - 0.345
     - 0.45 max
     - refire
   * - Second wake over first, peak current
     - 0.984
     - 0.938
     - 1.004
     - 0.963
     - 0.984
     - 0.95 to 1.05
     - refire

The half-step rows scale the held current of the trimmed part to a part whose
trim lands half a step off its target. The reference reaches 90% of its solved
value before the supply ramp ends, so its start-up time counts as zero.

The turn-off ramp and the current 5 and 9 ns after the edge over 12
fixed-seed mismatch samples are listed below (ramp and turnon benches, same
run). Each turn-on sample is trimmed as on a tester.

============== ==================== ====================== ======================
Corner         Turn-off, 12 samples Current at 5 ns, 12    Current at 9 ns, 12
               (ns)                 trimmed samples        trimmed samples
============== ==================== ====================== ======================
tt             73.7 to 79.0         1.011 to 1.055         1.040 to 1.071
ss_cold        70.3 to 78.3         0.936 to 0.984         0.956 to 1.015
ff_hot         75.4 to 79.8         1.026 to 1.078         1.064 to 1.103
ss_cold_rc_low 64.8 to 77.0         0.986 to 1.021         0.986 to 1.035
ff_hot_rc_high 90.2 to 97.5         0.985 to 1.022         1.017 to 1.051
============== ==================== ====================== ======================

The plots below are made from the records of the same whole run: the wake
at tt by tools/plot_wake.py (`make wake` makes it from its own run), and
the turn-on of the trimmed part and the ramp of the wake bench at the five
corners by tools/plot_curves.py (`make curves`).

.. image:: plots/wake_tt.png

.. image:: plots/turnon_corners.png

.. image:: plots/ramp_corners.png

With vdd first and vddh held at 0 V, outside the sequencing rule, the array
drain junctions carry about 0.46 A from vdd into vddh at tt
(powerorder_vdd_first bench). The reference recovers once vddh is applied.

5. Verification
---------------

CI runs every configuration in signoff/ whole at the five corners:
droop_canceller.toml (kind models, every row of the specification and the
project's rows, the model, the sequencer and its flow) and the analog
configurations of the three drawn cells of the control core (section 7).
The models configuration runs on all cores but one, and beside it the
three analog ones run one after another on that one. The last whole run,
`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit
4075b5c with the locked files beside it and the machine otherwise idle,
took 1370 s (23 minutes) on 8 cores, against 2707 s for the CI that
landed commit 69480f6. The 47 unit tests passed. The analog configurations
ended in SIGNOFF PASS after 436 s (bias_reference), 136 s (gate_driver)
and 239 s (level_shifter, its fault caught). The models configuration took
1360 s, of which about 1060 s in its rows and 298 s in its three faults,
all caught, and ended in SIGNOFF OPEN: every row that missed is in the
pending list (section 9). Its figures equal, to the last digit printed,
those of the run of commit 0076c03 (1624 s, before the longest rows were
moved to the front), from which sections 3, 4 and 8 and the plots are
made.

The runs were made shorter without dropping a row, corner, crossing row or
sample:

- The trim at test runs its operating points in one ngspice session.
- The wake bench clocks the sequencer's reset block at 2 GHz, so that its
  edge comes at 90 ns with the same 257.5 ns after it.
- The turn-on, ramp and model runs end at the last time their rows read.
- The wake, refire and turn-on transients let the step follow ngspice's
  truncation error up to 100 ps, where they took a fixed step of 20, 20
  and 12 ps for their whole span. Up to 1 ns read the wake's first-droop
  ratio 0.006 low and the second wake at ff_hot 0.018 low, so 100 ps it
  is (time step note). The model's block run and the ramp and power decks
  keep their fixed steps: larger ones moved the model's rise time by 1.25%,
  read the peak array current of the power-order deck a third low at
  ff_hot, and took no less time in the ramp deck.
- The load of every bench starts at the 50% crossing of its enable wherever
  the time points fall (load start note), which the variable step needs.
- The wake, turn-on, model, trim and ramp decks use KLU. It lost refire's
  operating point at ff_hot and ran the power-order deck more slowly.
- The rows whose runs take longest come first, so that short runs fill
  the end.

At tt every figure of the changed benches stayed within 0.2% of its value
before and each ratio within 0.002, except the model's droop error, a
difference of two droops, which went from 0.11% to 0.02%. The largest
ratio change was the second wake's, from 0.2922 to 0.2937, most of it the
load's start (0.2950 with the new load start at the old fixed 20 ps,
0.2944 at 10 ps).
At the other corners the second-wake ratio moved by up to 0.014: from
0.3268 to 0.3410 at ss_cold_rc_low (0.3377 at a fixed 10 ps with the new
load start), from 0.5141 to 0.5196 at ss_cold, and from 0.3976 to 0.3943
at ff_hot (0.3939 at a fixed 20 ps with the new load start). Every other
figure of the results table moved by less than 1%, the most the second
droop at ss_cold_rc_low (40.40 to 40.64 mV) and the turn-on delay at
ss_cold (0.958 to 0.952 ns). These are the CI runs of commits 1ec1ce9 and
0076c03, whose figures the run of 4075b5c repeats; the fixed-step runs
are `signoff sim` of the refire bench at the corner, outside CI.

The time of each run in the CI run of 4075b5c, with the machine shared by
every run, is listed below. Outside CI, beside one to four other runs, the
wake at tt took 132 s, a turn-on sample 21 s and a ramp 24 s.

========================= ===============================================
Bench                     Time of one run in the CI run
========================= ===============================================
wake                      121 to 266 s a corner (trim and one wake)
turnon                    34 to 42 s a corner, 15 to 30 s a sample
ramp                      21 to 25 s a corner, 18 to 30 s a sample
ramp_codes                85 to 94 s a corner (three codes)
refire                    156 to 180 s a corner
powerup                   77 to 90 s
powerorder                189 to 203 s
powerorder_vdd_first      41 to 81 s
loop                      2 s
model                     250 s at tt alone (trim, block run, both wakes)
sequencer                 16 s, once, synthesis included
flow                      64 s, once
========================= ===============================================

The sequencer bench runs the sequencer's RTL against the real-number
canceller model in Icarus, with the model stepped at 50 ps. A reference model
of the sequencer predicts pwr_en, inject and awake on every cycle, and
monitors check each rule of section 3.1: one edge for pwr_en and inject, the
on-time and ramp counts with 0 counted as 1, inject low for 127 cycles
after every fall, resets included, no fire before the 129th rising edge
after reset, the deferred sleep, test_hold and requests during the ramp.
Its directed cases assert reset from idle, under test_hold, during
injection (held over clock edges and as a pulse between two samples), in
the ramp and while awake. Twelve rounds of random requests follow from a
fixed seed, with resets at random phases, half of them aimed at a ramp. The model's out current must exceed half its held
value once the model's delay and rise have passed, and stay within 5% of
zero from the model's delay and two turn-off times after inject falls. The
same bench synthesises the sequencer with the flow's own configuration and
runs the reset test on the RTL and on that kit-cell netlist, with the kit's
cell models. Every output must be known at every sample after reset is
first asserted, while the inputs are driven to 0, 1, x and z during reset.
It gave 0 failures and 0 unknown outputs (sequencer bench, CI run of this
section).

The flow bench runs the kit's stock OpenROAD flow on sky130hd at 200 MHz,
with a 5% early and late derate, and repairs at the slow (ss_100C_1v60) and
fast (ff_n40C_1v95) Liberty corners with 0.1 ns of hold margin. The slack is
read again from the final database with its extracted parasitics at both
corners. The flow bench of the CI run of this section printed 0 route
violations, a worst setup slack of 0.223 ns and a worst hold slack of
0.106 ns. The die, the cells and the slacks of each corner below are from
a flow run of the same RTL outside CI.

========================= ========================================
Figure                    Value
========================= ========================================
Die area                  80 um by 80 um (6400 um2), core 3416 um2
Cells                     228 with 46 tap cells, fill not counted
Cell area                 1854 um2, 54% of the core
Route violations          0
Setup slack, slow         0.223 ns
Setup slack, fast         2.826 ns
Hold slack, slow          0.532 ns
Hold slack, fast          0.106 ns
========================= ========================================

Four planted faults are listed in the configurations, each a patch that
signoff applies to a copy. One leaves the start-up device MS3 out of the
reference schematic and layout, which the powerup row startup_time must
catch. One leaves out the via from the shared drain of XMP2 and XMN2 to the
out track of the level shifter, which LVS must catch. One draws the ramp
mirror MRM of the gate driver at half its width in the schematic and the
layout, so the ramp runs about twice as long, which the model bench's
model_turnoff row must catch. One ends the sequencer's on state one cycle
early for on_cycles of 2 and above, which the sequencer bench must catch
(173 failures on a copy, against 0 without it).

6. Crossings
------------

Each block's benches were run once outside CI at the crossings of the supply
and temperature ranges, with `signoff sim` on the signed configuration, a base
corner with changed supplies or temperature, and no mismatch. The resistor and
capacitor corners against the opposite transistor corner are locked corners
and run in CI. The wake, ramp and refire benches were run at the crossings on
the final design, with the control core extracted (`signoff sim
signoff/droop_canceller.toml wake ramp refire --corner C --at ... --samples
0`), before the injection unit was drawn and the driver's matching was
added. They were not repeated on this design. A fourth crossing, ff at 85 C
with vdd 1.62 V and vddh 3.6 V on the ff_hot corner's resistors and
capacitors, where the replica's drain term is estimated to give about
56 mA held, is not run yet and stands in the pending list. The results are
listed below.

============================== ====== ====== ======== ======= ====== =============
Crossing                       Ratio  Second Turn-off On-time Charge Second wake,
                                      (mV)   (ns)     (mA)    (nC)   current/ratio
============================== ====== ====== ======== ======= ====== =============
ss at 85 C, 1.62 V and 3.0 V   0.528  58.2   110.5    58.4    6.20   0.860 / 0.568
ss at 85 C, 1.98 V and 3.0 V   0.360  26.3            45.8    2.42
ff at 85 C, 1.62 V and 3.0 V   0.376  26.3   79.9     53.5    2.81   0.986 / 0.289
ss at -40 C, 1.62 V and 3.6 V  0.352  25.7   73.2     47.0    2.22   0.873 / 0.397
ss at -40 C, 1.98 V and 3.6 V  0.287  18.6            45.4    1.94
============================== ====== ====== ======== ======= ====== =============

The rows with vdd 1.98 V come from the wake bench's cold-headroom row,
which runs at vdd 1.98 V beside each crossing; the same case at -40 C with
vddh 3.0 V is a row of the configuration and runs in CI. ss at 85 C and
resistors and capacitors high misses most rows at vdd 1.62 V: the trimmed
part holds 58.4 mA during the on-time there against 45.8 mA at 1.98 V. The
rail then sags most 9.6 ns after the edge, in the later sag that the vddh
current sets through the shared vss inductance (model agreement note), and
the longer ramp from that current carries the charge past 6 nC. ff at 85 C with low supplies meets every row of those benches,
with the on-time current at 53.5 mA inside the project's window. ss at -40 C
with vddh 3.6 V meets every row but the second wake's current, 0.873 of the
first, the restore tail of the sink gate that sets the second-wake rows at
ss_cold (second wake note). The two misses stand in the pending list.

The turnon, ramp_codes, powerup, powerorder, powerorder_vdd_first and loop
benches were then run at three of the crossings on the same design (`signoff
sim` as above). ff at 85 C with 1.62 V and 3.0 V and ss at -40 C with vddh
3.6 V meet every row of those benches but code 0's current at 5 ns at the
latter (1.117, the out-of-reach row of R18): edge to half 0.760 and
0.833 ns, held current 51.8 and 47.5 mA, toff 11 ramps 128.6 and 127.2 ns,
idle current 23.9 and 20.0 uA, array current at power-up 0.79 and 0.74 uA,
loop gain -8.23 and -8.07 dB. At ss at 85 C the power-up, power-order and
loop rows are met (idle 28.7 uA, array at power-up 2.68 uA) and the edge to
half is 0.864 ns, but the held current is 59.8 mA (half step high 60.5 mA),
and the ramp_codes deck finds no 10% crossing of the toff 11 ramp in its
window, so its rows give no value there. These belong to the listed ss at
85 C item. At ss -40 C with 1.98 V and 3.0 V, run with ramp and refire
too, the edge to half is 0.640 ns, the ramp 69.4 ns, the toff 11 ramp
120.9 ns and the power-up, power-order and loop rows are met (idle 20.4 uA,
array at power-up 1.70 uA, loop gain -8.01 dB), but the held current is
38.5 mA, so a part half a step low holds 38.2 mA against the 42 mA of
half_step_low_current (the cause of R15), and the refire deck stops at its
first time point ("timestep too small", node vss), so the second-wake rows
give no value there. Both stand in the pending list.

7. Layout
---------

The three cells of the control core and the injection unit are drawn by one
Magic Tcl script each (layout/), with the kit's device generators and
hand-placed wires. Each cell of the core has an analog configuration that
runs DRC in the kit's KLayout deck and in Magic's full rules, LVS with
netgen and a capacitance extraction of all four drawn cells, and its one
row on the extracted cells at five corners. Every configuration simulates
the kit buffers of its benches from the kit's layout, extracted. The cells
are listed below, with the last line and row figures of each analog
configuration in the CI run of section 5.

============== ========== ===== ===== ================================================
Cell           Area (um2) DRC   LVS   Row on the extracted cells, five corners
============== ========== ===== ===== ================================================
bias_reference 4726       clean match startup_time 0 us, SIGNOFF PASS
level_shifter  286        clean match edge_to_half 0.646 to 0.958 ns, SIGNOFF PASS
gate_driver    65415      clean match turnoff_ramp 69.9 to 92.9 ns, SIGNOFF PASS
injection_unit 115        clean match held through the array current rows
============== ========== ===== ===== ================================================

The reference has a common-centroid mirror row and its K = 8 core with MN1
at the centre and dummies at both ends. In the driver the sink base and the
strength bits are unit fingers on common sg straps, each bit spread along
the rows, and the sink diode stands in the middle of the sink array, with
the sg strap crossing it in met3. The ramp mirror is seven 1/8 units, three
of MRD and four of MRM, interdigitated between two dummies. CRAMP, CT0 and
CT1 are one, two and four 11.07 um MIM units in one common-centroid row
with a dummy at each end. The replica is three array units, and the six
reservoir units stand in one row below the driver, with their bottom plates
on vss. The drawn driver's sink gate carries about 0.40 pF of wiring, so
its ramp mirror is set for the extracted gate (section 3.2), and the
reservoir takes the charge coupled from the sink drains.

The injection unit is one pfet_g5v0d10v5 of eight 7/0.5 um fingers in its
own n+ ring tied to vddh, on a 12 x 9.62 um tile with the met1 gate bus,
the met2 drain strap and the met3 source strap running edge to edge, so
ten units abut into each 120 um row of the array's floor plan. Its wiring
adds 8.9 fF to the array gate in each unit, 0.53 pF over the array, which
slows the turn-on at ss_cold by 74 ps and is the cause of the first-droop
miss there (section 9, injection unit wiring note).

.. image:: plots/gate_driver_layout.png

.. image:: plots/bias_reference_layout.png

.. image:: plots/level_shifter_layout.png

.. image:: plots/injection_unit_layout.png

8. Real-number model
--------------------

The model (model/droop_canceller_model.sv) serves the chip's simulations of a
wake. It holds the canceller as a current into vdd drawn from vddh, the
baseband load of the testbench, and the package network of the bench as state
equations stepped at a fixed 1 ps in Icarus (`iverilog -g2012`).

8.1 Equations
~~~~~~~~~~~~~

The out current rises linearly over 1.25 times the rise time, centred on the
delay after the inject edge, and holds the held current while inject is high.
When inject falls it starts, after the ramp delay, a linear ramp to zero
over 1.25 times the turn-off time. Both times are 10% to 90% figures. The vddh
current is the out current times 1 + 1/20, because the replica's share returns
through vss, plus the idle current. The load rises linearly from zero to
60 mA over 1.25 ns once pwr_en rises, and stays on.

Each rail has a series R and L from the board to the die, with decap from vdd
and from vddh to vss on the die. The die has no capacitance to the board, so
the vss package carries the sum of the vdd and vddh package currents and the
two loops share its inductance. Each step first updates the package currents
from the loop voltages and then the decap voltages from the new currents
(semi-implicit Euler), which keeps the lossless loop from gaining energy. A
second network with the same load and no canceller gives the uncancelled
droop, as in the wake bench.

8.2 Interface
~~~~~~~~~~~~~

The ports of droop_canceller_model are listed below.

========= ============ ==== =================================================
Port      Type         Unit Function
========= ============ ==== =================================================
inject    input logic       Rising edge fires the canceller, falling edge
                            starts the ramp
pwr_en    input logic       Rising edge starts the baseband load
rail_v    output real  V    vdd minus vss at the synthesizer node
out_a     output real  A    Current out of the out pin into vdd
vddh_a    output real  A    Current drawn from the vddh pin
========= ============ ==== =================================================

The parameters are listed below. The defaults are typical figures, and the
model bench sets every one of them at its corner.

================= ======= ==== ==============================================
Parameter         Default Unit Source in the model bench
================= ======= ==== ==============================================
DELAY_NS          0.73    ns   Block run, inject edge to 50% of held current
RISE_NS           0.5     ns   Block run, 10% to 90% of held current
HELD_MA           48      mA   Block run, mean from 3 ns after the edge to
                               the fall of inject
TURNOFF_NS        80      ns   Block run, 90% to 10% of peak at toff 00, the
                               last falls, as in the ramp bench
RAMP_DELAY_NS     0       ns   Block run, fall of inject to the start of a
                               linear ramp through the 90% point, at least 0
REPLICA_RATIO     20           Replica ratio K of the gate driver
IDLE_VDDH_UA      0       uA   Block run, vddh current before the edge
LOAD_MA           60      mA   Load of the bench network
LOAD_RISE_NS      1.25    ns   Load of the bench network
VDD_V             1.8     V    Corner supply of vdd
VDDH_V            3.3     V    Corner supply of vddh
VDD_PACKAGE_OHM   0.05    ohm  Package network
VDD_PACKAGE_NH    1.5     nH   Package network
VSS_PACKAGE_OHM   0.05    ohm  Package network
VSS_PACKAGE_NH    1.5     nH   Package network
VDDH_PACKAGE_OHM  0.25    ohm  Package network
VDDH_PACKAGE_NH   7.5     nH   Package network
DECAP_VDD_NF      1.001   nF   AC run of the vdd decap instances of the
                               package network at the corner
DECAP_VDDH_NF     1.001   nF   AC run of the vddh decap instances
STEP_NS           0.001   ns   Fixed time step
================= ======= ==== ==============================================

The testbench, droop_canceller_tb, adds the stimulus: EDGE_NS, the inject
edge; ON_TIME_NS, the on-time of the transistor wake; LOAD_LEAD_NS, the time
by which the load of the transistor wake starts before the inject pin's
edge, from the crossing of load_enable to that of inject at half of vdd; and
STOP_NS. These are figures of the bench, not of the canceller.

Note that the delay is taken to half of the held current and not of the
peak, unlike the turnon bench, because that is what the model means by it.
The transistor ramp leaves 90% of its peak sooner than a linear ramp from the
fall of inject would (5.3 ns sooner at tt). The model cannot ramp before
inject falls, so the ramp delay is then set to zero.

8.3 Model bench
~~~~~~~~~~~~~~~

The model bench (benches/model.py) runs at tt alone. It reads the package
values and the load from their SPICE sources, simulates the decap instances
in an AC run at the corner, and trims the strength code at test as the wake
bench does. It then runs one 10 ns turn-on and ramp of the trimmed part at
toff 00 through the signoff header and netlist (reference, level shifter,
gate driver and array units extracted), and takes the model parameters from
it. Then it runs the transistor wake with the same code, and last the
model with those parameters, the on-time of the transistor wake and the
lead of its load. The bench
fails, with its reason, on a missing tool or file, an unread line, a failed
measure, a crash or a time-out.

The figures of the model bench below come from the whole CI run of section 5
(tt, models configuration, core and array units extracted). The parameters
were trim code 11, delay 0.748 ns, rise 0.794 ns, held current 50.37 mA,
turn-off 75.69 ns, on-time 10.02 ns, load lead 0.176 ns, decap 1.000 nF on
each rail, and idle currents of 1.4 uA on vdd and 20.6 uA on vddh.

============================== ======= =========== ======================
Figure                         Model   Transistors Row
============================== ======= =========== ======================
First droop (mV)               30.74   30.73
Uncancelled first droop (mV)   98.70   98.68
First-droop ratio              0.311   0.311
Second droop (mV)              20.5    22.7
Charge from vddh per wake (nC) 2.99    2.33
Droop error (%)                0.02                10 max, met
Power overhead (%)             0.523               1 max, stretch, met
Turn-off, model parameter (ns) 75.69               60 to 110 (project)
============================== ======= =========== ======================

The sequencer raises pwr_en and inject on one clock edge through equal kit
buffer chains, but inject's buffer drives the canceller's input and
pwr_en's drives only the load's enable, so in the transistor wake the load
starts 0.176 ns before the inject pin's edge. The model's testbench takes
that lead (LOAD_LEAD_NS, a figure of the bench and not of the canceller)
from the transistor wake of the same run. Without it the bench gave 23.96%
on an earlier design (model 35.64 mV), because the first droop is set by the later sag
from the vddh current through the shared vss inductance, whose depth
depends on how much the early dip has already driven into the vdd package
(model agreement note). The uncancelled droops agree within 0.01 mV, so
the network equations hold for the load alone. The power overhead is the
charge from vddh per wake times vddh at 50k wake-ups per second, plus the
idle power of both rails, over 60 mA times vdd. The model's charge is 28%
above the transistors', because its linear ramp holds more current early
in the ramp than the transistor ramp does, so the overhead is a bound from
above.

8.4 On-time sweep
~~~~~~~~~~~~~~~~~

`make sweep_on_time` runs the model at on-times of 1 to 15 sequencer cycles
(5 to 75 ns), with every other parameter from the model bench run of
section 8.3, and writes build/sweeps/on_time.csv and its plot. It was run with
MODEL_RUN set to that run's model folder. The results are listed below.

============ ================ ================= =========== =============
On-time (ns) First droop (mV) Second droop (mV) Charge (nC) Limits missed
============ ================ ================= =========== =============
5            32.86            26.9              2.73        none
10           30.74            20.5              2.99        none
20           30.74            21.5              3.52        none
40           30.74            20.2              4.58        none
70           30.74            11.7              6.16        charge
75           30.74            12.8              6.43        charge
============ ================ ================= =========== =============

The first droop does not depend on the on-time once inject stays high past
the droop's peak, about 3 ns after the edge. The second droop falls with a
longer on-time, with a ripple at the LC period of the vdd loop, because the
ramp then starts later in the ringing of the first droop. The charge
exceeds 6 nC from 70 ns, where the charge row, which holds at a 10 ns
on-time, does not apply. No point misses the first or second droop limit.

.. image:: plots/model_sweep_on_time.png

The plot is build/sweeps/on_time.png of that run, copied here (model, tt,
parameters from the model bench).

8.5 Turn-off sweep
~~~~~~~~~~~~~~~~~~

`make sweep_turnoff` runs the model at turn-off times of 10 to 200 ns in
10 ns steps, which covers the four toff codes (80, 100, 120 and 140 ns
nominal), with every other parameter from the same model bench run, and
writes build/sweeps/turnoff.csv and its plot. It was run with MODEL_RUN set
to that run's model folder. The results are listed below.

============= ================ ================= =========== =============
Turn-off (ns) First droop (mV) Second droop (mV) Charge (nC) Limits missed
============= ================ ================= =========== =============
10            30.74            25.1              0.82        none
40            30.74            20.7              1.81        none
80            30.74            20.3              3.13        none
140           30.74            20.4              5.12        none
170           30.74            20.4              6.11        charge
200           30.74            20.4              7.10        charge
============= ================ ================= =========== =============

The first droop peaks before inject falls, so the turn-off does not move it.
The second droop grows as the ramp shortens, but stays below 40 mV even at
10 ns, because the first droop's ringing sets most of it in this network.
The charge per wake exceeds 6 nC from 170 ns, beyond the slowest code.
Code 11, 140 ns nominal, gives 5.12 nC in the model.

.. image:: plots/model_sweep_turnoff.png

The plot is build/sweeps/turnoff.png of that run, copied here (model, tt,
parameters from the model bench).

9. Open items
-------------

With the injection unit drawn and extracted, every locked row holds at the
five corners but the first-droop ratio at ss_cold (0.476) and the second
droop at ss_cold_rc_low (40.6 mV). The unit's gate wiring, 0.53 pF over the
array, slows the turn-on at ss_cold by 74 ps (drawn injection unit note),
and the driver was not retuned for it. The project rows on the on-time
current, a part half a step high, code 0 at 5 ns and the second wake at
ss_cold stay out of reach after their recorded attempts (design review,
R15, R17 and R18), and code 0 at 9 ns and the current at 9 ns under
mismatch at ff_hot have missed since the unit was drawn. The revision of
the injected current over temperature and supply, with the restore of the
sink gate (design review, R21 to R23 and R30 to R34), is what takes these
up. Four crossings and the stretch row on the rail after the window (R27)
are listed too. The pending list of the signoff configurations holds each
of these with its figure. The benches' loads now start at the 50%
crossing of their enable wherever the time points fall, and no longer at
the first time point after it (load start note).
