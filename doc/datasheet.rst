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
ramp current, and the sum of its current and a branch that falls with
temperature sets the sink current, so a part trimmed at 27 C holds its
injected current from -40 to 85 C. A level shifter releases the array-gate
keeper. The gate driver holds the replica, a kick through the PMOS dead
zone, the switched and trimmed sink under cascodes biased from vddh, the
ramp integrator and the restore of the sink gate after the ramp. The array has 60 units of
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
signoff/droop_canceller.toml pins --corner tt` on this design, outside CI).

============= ========= ====== ============== ========== ==========================================
Pin           Direction Domain Level          Load (fF)  Function
============= ========= ====== ============== ========== ==========================================
vddh          supply    vddh   3.0 to 3.6 V              Must not fall more than 0.3 V below vdd
vdd           supply    vdd    1.62 to 1.98 V            Shared rail and logic supply
vss           supply           0 V                       Shared ground
out           output    vdd    vdd                       Array drains, tied to vdd at the
                                                         synthesizer node
inject        input     vdd    1.8 V CMOS     121        Rising edge is the wake edge, falling
                                                         edge starts the ramp
toff1, toff0  input     vdd    1.8 V CMOS     9.9, 8.8   Turn-off time, static (section 3.2)
strength4..0  input     vdd    1.8 V CMOS     50 to 54   Injection strength, static, trimmed at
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
into the replica, and a kick pulls the gate through a PMOS follower. The
follower's gate sits below vddh by the gate voltage of a PMOS diode and
that of a diode matched to the follower. The first diode carries a copy of
the base sink and a copy of the bit sinks split into 29 equal units, of
which those whose strength bit is set feed it and the rest feed vdd, so it
runs at a fixed fraction of the array's current density at every code. The
kick therefore lets go near the gate voltage that the replica then holds,
whatever the trim, and 10.5 pF of MIM keep the follower's gate charge from
moving that level. Where the two
diodes need more than vddh (ss at -40 C with vddh 3.0 V), the follower's
gate rests on vss and the kick ends on its threshold above vss. Two delay
gates bound the kick in time. A native follower from vddh, its gate on the
stop diodes' upper node, then charges the follower's drain and the kick
switches' cascode from vddh to a native threshold below the stop level, so
the kick follower stops drawing from the array gate. The replica then sets
the gate. The array drains sit at vdd and the replica drain at the gate, so
the array would carry its share times 1 + lambda (pg - vdd); a pair on the
gate and vdd, on while the base sink is, returns about 0.45 mS times
(pg - vdd) into the gate beside the replica, so the held current does not
rise with vddh. When inject
falls, the sink gate discharges at a rate set by the reference and a kit
resistor, the array current follows it to zero, and the keeper closes once a
detector sees the sink gate low. A dynamic node (active) keeps the sink
enabled through the ramp. It is set while inject is high, cleared by the
detector and bled by a copy of the sink diode, so its only DC state is clear
and the driver cannot power up in the ramp state.

The sink bias isink is the sum of four units of the constant-gm current and
four units of a branch that carries the gate-source voltage of a diode onto
an n+ diffusion resistor through a matched follower. The branch has no loop
of its own, so it conducts exactly when the constant-gm core does, and its
weight is set by the count of like PMOS units. The ramp current iramp stays
on the constant-gm units alone, so the turn-off still tracks a kit resistor
times a MIM capacitor.

The sink cascodes take their gates from a bias made on vddh from icascode,
a copy of isink, in a replica of one cascode on a diode at the sinks'
density, held by 7.3 pF of MIM. 5 V inverters on that bias drive the base
and bit enables, and static 5 V pass gates set by the code join each bit, so
every bit turns on with the base and the sinks stay saturated from vdd
1.62 to 1.98 V. A detector on vddh clamps the bias and the enables to vss
while vdd is absent or still rising, so the array cannot fire into an
unpowered vdd. A 10.9 pF MIM reservoir sits on the sink diode node and
joins the sink gate through the hold gate outside the ramp, so a kick of
the sinks' channel charge at the edge moves the gate a fifth as far as it
would alone.

When the ramp ends, the restore joins four more diode fingers at the sink
diode's density to the diode node for about 1 us, fed by irestore, four
copies of isink taken from a gate line of their own (restore_bias), so the
sink gate settles on the diode's own bias within the sequencer's block and
the switching never reaches the reference core.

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
falls below 1 mA. That is the slowest ramp end over the six corners, over
the 72 mismatch samples too for code 00 (169.9 ns), and 5% more for
mismatch for the other codes (214.4, 251.2 and 285.7 ns at ff_hot_rc_high),
in cycles of 5 ns.

============ ========== =========== ============= ============= =================
toff1, toff0 Nominal    At tt (ns)  Fastest (ns)  Slowest (ns)  Least ramp_cycles
============ ========== =========== ============= ============= =================
00           80 ns      83.4        63.9          104.4         34
01           100 ns     102.6       84.4          127.9         43
10           120 ns     122.3       98.7          153.9         51
11           140 ns     141.0       112.1         179.7         58
============ ========== =========== ============= ============= =================

The turn-off figures are from the ramp and ramp_codes benches of the CI run
of section 5 (core and array units extracted). The fastest and slowest of
code 00 are over its 72 mismatch samples, and those of the other codes over
the six corners, at ss_cold_rc_low and ff_hot_rc_high. Code 00 is the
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
has five bits, and one step is about 0.99 mA of vddh current at tt (0.78 to
1.41 mA over the six corners, turnon bench).

3.4 Supply sequencing
~~~~~~~~~~~~~~~~~~~~~

vddh must stay at or above vdd minus 0.3 V through power-up, power-down and
brown-out, because the array drains sit on vdd and its n-well on vddh. With
vddh up and vdd absent or still rising, a detector on vddh holds the
cascode bias and the sink enables at vss and the keeper holds the gate at
vddh, so the array stays off. The order with vdd first is outside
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
                       refire, model), 10000 (ramp, ramp_codes)
Corners                tt, ss_cold, ff_hot, ss_cold_rc_low, ff_hot_rc_high,
                       ss_cold_rc_typ (section 4)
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
range of the strength code. The held out current runs from 27.7 to 43.0 mA
at code 0 and from 52.5 to 78.8 mA at code 31 over the six corners, 33.3
to 64.3 mA at tt (turnon bench, CI run of section 5). The charge from vddh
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

The figures below are from the whole CI run on a clean clone of commit
3ba3db6, which holds the circuits of this design (section 5), and which
simulates the drawn reference, level shifter, gate driver and the 60
injection units from their extracted layouts (capacitance only), and the
kit buffers of the benches from the kit's layout. tt is 1.8 V and 3.3 V at
27 C, ss_cold 1.62 V and 3.0 V at -40 C with high resistance and
capacitance, ff_hot 1.98 V and 3.6 V at 85 C with low resistance and
capacitance, the two rc corners repeat the extremes with resistors and
capacitors at the opposite end, and ss_cold_rc_typ is ss transistors with
typical resistors and capacitors at 1.62 V, -40 C and vddh 3.6 V. Each
corner repeats the trim at 27 C first. Where a second figure is given, the
first is from the same bench on the schematics (benches/wake.py and
benches/turnon.py run directly on the schematic netlists that `signoff sim
--schematic` configures, with the benches' kit buffers extracted, at each
corner's own supplies, and `signoff sim signoff/droop_canceller.toml ramp
--schematic --samples 0` at each corner, no mismatch, outside CI, on the
same design). On the
schematic the ramp is shorter (59.1 to 79.7 ns) because the ramp mirror is
set for the drawn sink gate's wiring.

The characteristics are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_cold_rc_typ
     - Limit
     - Bench
   * - First-droop ratio
     - 0.265 / 0.333
     - 0.348 / 0.434
     - 0.350 / 0.302
     - 0.330 / 0.416
     - 0.293 / 0.323
     - 0.335 / 0.374
     - 0.45 max
     - wake
   * - Second droop (mV)
     - 28.6 / 20.9
     - 31.1 / 26.9
     - 29.9 / 20.9
     - 25.5 / 31.9
     - 29.2 / 25.3
     - 21.9 / 27.1
     - 40 max
     - wake
   * - Largest excursion to ramp end over uncancelled droop
     - 0.350 / 0.333
     - 0.398 / 0.434
     - 0.350 / 0.302
     - 0.359 / 0.496
     - 0.377 / 0.336
     - 0.337 / 0.460
     - 0.40 max, stretch
     - wake
   * - Charge from vddh per wake (nC)
     - 1.94 / 2.35
     - 2.10 / 2.47
     - 1.93 / 2.37
     - 1.94 / 2.27
     - 2.07 / 2.72
     - 2.13 / 2.52
     - 6 max at tt
     - wake
   * - On-time current (mA)
     - 48.9 / 49.0
     - 48.6 / 48.3
     - 50.3 / 49.4
     - 50.9 / 50.4
     - 48.3 / 48.6
     - 51.3 / 51.7
     - 42 to 54
     - wake
   * - Wake edge to 50% injection (ns)
     - 0.620 / 0.754
     - 0.844 / 0.967
     - 0.538 / 0.684
     - 0.815 / 0.926
     - 0.575 / 0.735
     - 0.732 / 0.856
     - 1.1 max
     - turnon
   * - Out current with inject held (mA)
     - 47.6 / 47.5
     - 48.6 / 48.3
     - 48.3 / 48.0
     - 49.6 / 49.1
     - 48.6 / 48.5
     - 49.9 / 49.3
     - 
     - turnon
   * - Half step low, held (mA)
     - 47.33 / 47.33
     - 48.30 / 47.89
     - 48.03 / 47.78
     - 48.22 / 47.79
     - 48.40 / 48.05
     - 49.14 / 48.97
     - 42 min
     - turnon
   * - Half step high, held (mA)
     - 48.27 / 48.26
     - 49.45 / 48.83
     - 49.06 / 48.72
     - 49.65 / 49.14
     - 49.10 / 48.80
     - 50.44 / 50.20
     - 54 max
     - turnon
   * - Current at 5 ns over held value
     - 1.019 / 1.020
     - 0.990 / 0.989
     - 1.036 / 1.015
     - 1.010 / 1.009
     - 0.988 / 0.994
     - 1.020 / 1.045
     - 0.9 to 1.1
     - turnon
   * - Current at 9 ns over held value
     - 1.037 / 1.042
     - 1.012 / 1.015
     - 1.046 / 1.043
     - 1.042 / 1.047
     - 0.996 / 1.011
     - 1.032 / 1.049
     - 0.9 to 1.1
     - turnon
   * - Code 0, current at 5 ns over held
     - 1.019 / 1.014
     - 0.993 / 0.997
     - 1.016 / 0.999
     - 1.007 / 1.015
     - 0.989 / 0.969
     - 1.018 / 1.033
     - 0.9 to 1.1
     - turnon
   * - Code 0, current at 9 ns over held
     - 1.049 / 1.059
     - 1.020 / 1.036
     - 1.043 / 1.050
     - 1.041 / 1.058
     - 1.008 / 1.011
     - 1.032 / 1.052
     - 0.9 to 1.1
     - turnon
   * - Top code, current at 5 ns over held
     - 1.012 / 1.017
     - 0.972 / 0.992
     - 1.043 / 1.027
     - 0.995 / 1.007
     - 0.990 / 0.993
     - 1.043 / 1.065
     - 0.9 to 1.1
     - turnon
   * - Top code, current at 9 ns over held
     - 1.033 / 1.036
     - 1.003 / 1.013
     - 1.048 / 1.043
     - 1.048 / 1.051
     - 0.998 / 1.003
     - 1.042 / 1.053
     - 0.9 to 1.1
     - turnon
   * - Turn-off, code 00 (ns)
     - 66.6 / 83.4
     - 70.2 / 84.2
     - 64.1 / 83.5
     - 59.1 / 71.8
     - 79.7 / 102.6
     - 66.3 / 79.4
     - 60 to 110
     - ramp
   * - Reference start-up after the ramp (us)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 2 max
     - powerup
   * - Idle current, both rails (uA)
     - 37.8
     - 35.3
     - 40.5
     - 43.2
     - 33.2
     - 40.8
     - 40 max at tt
     - powerup
   * - Array current, ramp state started set (uA)
     - 1.22
     - 0.67
     - 1.73
     - 0.84
     - 1.51
     - 1.22
     - 5 max
     - powerup
   * - Peak reference loop gain (dB)
     - -8.15
     - -8.01
     - -8.27
     - -7.76
     - -8.52
     - -7.95
     - -1 max
     - loop
   * - Array current, vdd absent (uA)
     - 1.40
     - 1.26
     - 2.04
     - 1.29
     - 2.05
     - 1.52
     - 5 max
     - powerorder
   * - Second wake at 635 ns, ratio
     - 0.304
     - 0.355
     - 0.289
     - 0.323
     - 0.289
     - 0.319
     - 0.45 max
     - refire
   * - Second wake over first, peak current
     - 0.991
     - 0.992
     - 0.995
     - 0.976
     - 1.016
     - 0.987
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
tt             79.3 to 86.9         1.005 to 1.096         1.039 to 1.054
ss_cold        77.5 to 85.7         0.988 to 1.012         1.014 to 1.031
ff_hot         79.0 to 85.6         1.000 to 1.085         1.035 to 1.052
ss_cold_rc_low 63.9 to 72.8         1.008 to 1.035         1.047 to 1.065
ff_hot_rc_high 94.3 to 104.4        0.976 to 1.053         0.995 to 1.016
ss_cold_rc_typ 73.8 to 87.6         1.021 to 1.095         1.034 to 1.057
============== ==================== ====================== ======================

The plots below are made from the records of the CI run above: the wake
at tt by tools/plot_wake.py (`make wake` makes it from a run of its own),
and the turn-on of the trimmed part and the ramp of the wake bench at the
six corners by tools/plot_curves.py (`make curves` with SPEC_RUN set to
that run's spec folder).

.. image:: plots/wake_tt.png

.. image:: plots/turnon_corners.png

.. image:: plots/ramp_corners.png

The sink bias and the held out current of a part trimmed at 27 C are
plotted below from -40 to 85 C at tt, ss_cold and ff_hot with vdd 1.8 V
and vddh 3.3 V, so that temperature alone moves them (`make temperature`,
sink_bias and turnon benches, core and array units extracted, on this
design, outside CI). isink falls by 4.0 to 4.3% from -40 to 85 C, which
offsets the rise with temperature of the chain from the sink diode to the
array, and the held current stays within 47.1 to 49.0 mA, where the
constant-gm current alone gave 42.8 to 52.9 mA on the schematic of an
earlier design (turnon at the same points, before the summed sink bias).

.. image:: plots/temperature.png

With vdd first and vddh held at 0 V behind its package, outside the
sequencing rule, the array drain junctions carry 0.70 A from vdd into vddh
at tt (powerorder_vdd_first bench, CI run of section 5). The reference
recovers once vddh is applied.

5. Verification
---------------

CI runs every configuration in signoff/ whole: droop_canceller.toml (kind
models, every row of the specification and the project's rows at the six
locked corners, the model, the sequencer and its flow) and the analog
configurations of the three drawn cells of the control core at their five
corners (section 7). The models configuration runs on all cores but one,
and beside it the three analog ones run one after another on that one. The
crossing rows of section 6 run in it too. The figures of sections 3, 4, 6,
7 and 8 are from the whole run `CI=true HOME=$(mktemp -d) bash .ci/run` on
a clean clone of commit 3ba3db6 with the locked files beside it, which took
3035 s (51 minutes) on 8 cores, with two to six other ngspice runs beside it
for its first 20 minutes. The 55 unit tests passed. The analog
configurations ended in SIGNOFF PASS after 996 s (bias_reference), 254 s
(gate_driver) and 364 s (level_shifter, its fault caught). The models
configuration took 3020 s, of which 2554 s in its rows and 465 s in its
three faults, all caught, and all 66 of its spec items passed. The one row
that missed is the stretch row, printed and in the pending list
(section 9).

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

The crossings of the supply and temperature ranges where a bench missed on
an earlier design are rows of that bench in the models configuration, with
`at` giving the supplies and temperature at the locked corner whose
transistors and passives they need, so they run in every CI. The wake bench
runs at ss at 85 C and at ff at 85 C with vdd 1.62 V and vddh 3.6 V, at ff
at -40 C with vddh 3.6 V and vdd 1.98 and 1.62 V, at ss at -40 C with
vdd 1.62 V and vddh 3.6 V, at ss_cold_rc_typ with vdd 1.98 V, and at
ss_cold_rc_low with vddh 3.6 V and vdd 1.62 and 1.98 V. The turnon bench
runs at the two 85 C crossings of the wake bench, at ss at -40 C with vdd
1.98 V and vddh 3.0 V (its half-step rows, and at ss at 85 C its edge row
too), and at ff_hot_rc_high with vdd 1.62 V and vddh 3.0 and 3.6 V (its
edge row). The refire bench runs at ss at -40 C with vddh 3.6 V and with
vdd 1.98 V. The wake bench's cold-headroom row runs at ss at -40 C with vdd
1.98 V and vddh 3.0 V as before. Their figures in the CI run of section 5
(extracted core) are listed below. Ratio is the first-droop ratio, held the
trimmed part's out current with inject held, and edge the wake edge to half
the out current.

============================== ============== ====== ======= ====== =========== ====== =============
Crossing                       Passives of    Ratio  On-time Held   Half step   Edge   Second wake,
                                                     (mA)    (mA)   low / high  (ns)   current/ratio
============================== ============== ====== ======= ====== =========== ====== =============
ss at 85 C, 1.62 V and 3.0 V   ss_cold        0.438  47.5    46.6   46.3 / 47.2 0.988
ss at -40 C, 1.98 V and 3.0 V  ss_cold        0.390  44.1    45.2   44.9 / 45.8 0.754  0.979 / 0.370
ss at -40 C, 1.62 V and 3.6 V  ss_cold        0.366  51.1                              1.002 / 0.306
ff at 85 C, 1.62 V and 3.6 V   ff_hot         0.343  52.2    50.4   50.2 / 51.2 0.799
ff at -40 C, 1.98 V and 3.6 V  ff_hot         0.310  50.6
ff at -40 C, 1.62 V and 3.6 V  ff_hot         0.372  53.2
ss at -40 C, 1.98 V and 3.6 V  ss_cold_rc_typ 0.301  51.0
ss at -40 C, 1.62 V and 3.6 V  ss_cold_rc_low 0.412  52.8
ss at -40 C, 1.98 V and 3.6 V  ss_cold_rc_low 0.344  52.6
ff at 85 C, 1.62 V and 3.0 V   ff_hot_rc_high                46.9   46.4 / 47.2 0.945
ff at 85 C, 1.62 V and 3.6 V   ff_hot_rc_high                51.1   50.6 / 51.4 0.859
============================== ============== ====== ======= ====== =========== ====== =============

A part trimmed at 27 C holds 45.2 to 51.1 mA with inject held over the
crossings of the turnon bench, and every half-step row is met there. Every
row holds at the crossings. At ss_cold_rc_low the trim lands on code 5 and
at ff_hot_rc_high on code 26, and before the kick stop reference followed
the code the first gave a ratio of 0.523 at -40 C with vddh 3.6 V and the
second 1.253 ns to half current at 85 C with vdd 1.62 V and vddh 3.0 V
(R37, kick stop code note). The on-time current at -40 C with vdd 1.62 V
and vddh 3.6 V, 55.4 mA at ff and 54.6 mA at ss before the drain term pair
(R31, R36), is 53.2 and 51.1 mA. At ss at 85 C the wake edge to half
current is 0.988 ns (turnon), within the 1.1 ns of its row there, and
eight mismatch samples each trimmed at 27 C give 0.904 to 1.106 ns
(turnon, `signoff sim` at that point with 8 samples on this design, outside
CI). The sample trimmed to code 19 takes 1.106 ns and the next slowest
1.096 ns. The row judges the part without mismatch and holds; the spread
over the 1.1 ns is open (section 9).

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
bias_reference 20509      clean match startup_time 0 us, SIGNOFF PASS
level_shifter  286        clean match edge_to_half 0.684 to 0.967 ns, SIGNOFF PASS
gate_driver    88082      clean match turnoff_ramp 71.8 to 102.6 ns, SIGNOFF PASS
injection_unit 115        clean match held through the array current rows
============== ========== ===== ===== ================================================

The reference has its K = 8 core with MN1 at the centre and dummies at both
ends. Its output units stand in one mirrored PMOS row of 57 units and two
dummies, in which the constant-gm and branch units of every output
alternate, so each group's centroid is at the core's mirror device. The
branch's follower pair has its diode between the two followers, and its
resistor R2, 144 segments and four times R1, lies beside R1. irestore has a
row of its own, 32 units with the chain's four diode units at its centre,
and the chain's NMOS mirror a short row with dummies.

In the driver the sink base and the strength bits are unit fingers on
common sg straps, each bit spread along the rows, and the sink diode stands
in the middle of the sink array with the four restore fingers around it,
two on each side, the sg strap crossing them in met3. The cascode bias's
replica stands at the end of the cascode row and its low-Vt diode in a row
of its own beside the sink units. The PMOS on the cascode bias (the 5 V
enable inverters' pull-ups, the clamp replica and the bit pass gates) share
one row in its own ring, and the 5 V pull-downs and clamps the next row,
both between the vddh row and the standard cells. The ramp mirror is seven
single L = 8 fingers, three of 1 um in MRD and four of 0.9 um in MRM,
interdigitated between two dummies. CRAMP, CT0 and CT1 are one, two and
four 11.07 um MIM units in one common-centroid row with a dummy at each
end. The replica is three array units, and ten 30 um MIM units stand in two
rows below the driver, six for the reservoir on the sink diode node and
four for the cascode bias, and a last row holds the five 32 um units of
the kick stop's hold capacitor. The drain term pair's PMOS mirror stands at
the end of the vddh row, its NMOS pair and tail cascode close the cascode
row, its tail's 15 fingers take places in the sink array's sequence, and
the kick_top restore stands beside the native cascode. The kick stop
reference's two sinks and its 29 bit units stand in the ramp state row,
each bit's two halves side by side. The drawn driver's
sink gate carries about
0.41 pF of wiring, so its ramp mirror is set for the extracted gate
(section 3.2).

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

The out current rises as a first-order step after a dead time, because the
array gate settles on the replica with one time constant once the kick has
carried it past the threshold. The delay is the step's 50% point after the
inject edge and the rise its 10% to 90% time, which is the time constant
times ln 9. The current holds while inject is high. When inject falls it
starts, after the ramp delay, a linear ramp to zero over 1.25 times the
turn-off time, a 10% to 90% figure. A linear rise centred on the delay,
the model's earlier form, read 12.2% less first droop than the drawn core
at tt once the drawn driver's turn-on started later and ended in a
settling tail (CI run of commit 0aa4919). On this design the first-order
rise reads 9.2% less first droop than the drawn core at tt (section 8.3),
inside the 10% row but near it. The drawn current passes its held value by
about 2% before it settles (block run of section 8.3), which the model
leaves out. The vddh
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

The figures of the model bench below come from the whole CI run of
section 5, on commit 3ba3db6 (tt, models configuration, core and array units
extracted). The parameters
were trim code 14, delay 0.748 ns, rise 1.093 ns, held current 48.99 mA,
turn-off 82.60 ns, on-time 10.03 ns, load lead 0.162 ns, decap 1.000 nF on
each rail, and idle currents of 3.7 uA on vdd and 34.1 uA on vddh.

============================== ======= =========== ======================
Figure                         Model   Transistors Row
============================== ======= =========== ======================
First droop (mV)               29.83   32.85
Uncancelled first droop (mV)   98.70   98.66
First-droop ratio              0.302   0.333
Second droop (mV)              25.5    20.9
Charge from vddh per wake (nC) 3.12    2.35
Droop error (%)                9.19                10 max, met
Power overhead (%)             0.588               1 max, stretch, met
Turn-off, model parameter (ns) 82.60               60 to 110 (project)
============================== ======= =========== ======================

The sequencer raises pwr_en and inject on one clock edge through equal kit
buffer chains, but inject's buffer drives the canceller's input and
pwr_en's drives only the load's enable, so in the transistor wake the load
starts 0.162 ns before the inject pin's edge. The model's testbench takes
that lead (LOAD_LEAD_NS, a figure of the bench and not of the canceller)
from the transistor wake of the same run. Without it the bench gave 23.96%
on an earlier design (model 35.64 mV), because the first droop is set by the later sag
from the vddh current through the shared vss inductance, whose depth
depends on how much the early dip has already driven into the vdd package
(model agreement note). The uncancelled droops agree within 0.03 mV, so
the network equations hold for the load alone. The power overhead is the
charge from vddh per wake times vddh at 50k wake-ups per second, plus the
idle power of both rails, over 60 mA times vdd. The model's charge is 33%
above the transistors', because its linear ramp holds more current early
in the ramp than the transistor ramp does, so the overhead is a bound from
above.

8.4 On-time sweep
~~~~~~~~~~~~~~~~~

`make sweep_on_time` runs the model at on-times of 1 to 15 sequencer cycles
(5 to 75 ns), with every other parameter from the model bench run of
section 8.3, and writes build/sweeps/on_time.csv and its plot. It was run with
MODEL_RUN set to the model folder of the CI run of section 5. The results
are listed below.

============ ================ ================= =========== =============
On-time (ns) First droop (mV) Second droop (mV) Charge (nC) Limits missed
============ ================ ================= =========== =============
5            30.77            27.5              2.87        none
10           29.83            25.5              3.12        none
20           29.83            26.6              3.64        none
40           29.83            23.8              4.67        none
70           29.83            13.3              6.21        charge
75           29.83            13.7              6.47        charge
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
to the same model folder. The results are listed below.

============= ================ ================= =========== =============
Turn-off (ns) First droop (mV) Second droop (mV) Charge (nC) Limits missed
============= ================ ================= =========== =============
10            29.83            29.0              0.79        none
40            29.83            25.7              1.76        none
80            29.83            25.5              3.04        none
140           29.83            25.5              4.97        none
180           29.83            25.5              6.26        charge
200           29.83            25.5              6.90        charge
============= ================ ================= =========== =============

The first droop peaks before inject falls, so the turn-off does not move it.
The second droop grows as the ramp shortens, but stays below 40 mV even at
10 ns, because the first droop's ringing sets most of it in this network.
The charge per wake exceeds 6 nC from 180 ns, beyond the slowest code.
Code 11, 140 ns nominal, gives 4.97 nC in the model.

.. image:: plots/model_sweep_turnoff.png

The plot is build/sweeps/turnoff.png of that run, copied here (model, tt,
parameters from the model bench).

9. Open items
-------------

Every locked row holds at the six corners on the extracted core, and every
crossing row holds. The first-droop ratio is 0.302 to 0.434 over the six
corners: 0.333 at tt and 0.374 at ss with typical passives, -40 C and vddh
3.6 V. With the kick stop reference following the strength code (R37), it
is 0.412 at ss with low resistors and capacitors, -40 C and vddh 3.6 V,
where it was 0.523, and the wake edge at ff with high resistors and
capacitors, 85 C and vdd 1.62 V is 0.945 ns, where it was 1.253 ns. The
ratio stays above the design's budget of 0.40 at ss_cold (0.434) and
ss_cold_rc_low (0.416), and reaches 0.438 at ss at 85 C with vdd 1.62 V and
vddh 3.0 V, within the 0.45 row. There one of eight mismatch samples,
trimmed to code 19, takes 1.106 ns from the wake edge to half current,
above the 1.1 ns that the edge row holds without mismatch (section 6); no
row runs mismatch at that crossing. Over 12 trimmed mismatch samples the
current 5 ns after the edge reaches 1.096 of held at tt and 1.095 at
ss_cold_rc_typ, inside the 1.1 of the mismatch rows but near it. At ss_cold
the two kick stop diodes need more than vddh, so the kick ends on its
follower's threshold above vss, short of the held gate level, and the drawn
driver's enable path turns the array on 0.11 ns later than its schematic
(gate driver enable wiring and kick stop level notes). The idle current at
tt is 37.8 uA against the 40 uA row, 1.7 uA more than before, because the
stop reference's two copies of the sink diode draw 1.16 times the one they
replace.
The model's first droop is 9.2% below the drawn core's at tt, inside the
10% row but near it. The stretch row on the rail's excursion to the end of
the ramp is unmet at ss_cold, ss_cold_rc_low and ss_cold_rc_typ, and its
cause lies in the vddh package tank (R27). The pending list of the signoff
configurations holds it with its figures.
