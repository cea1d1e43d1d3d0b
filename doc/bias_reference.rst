..
   ============================================================================
   bias_reference.rst: constant-gm bias reference on vddh
   ============================================================================

Bias reference
==============

1. Design
---------

The reference is a self-biased constant-gm cell on vddh. The core is an
nfet_01v8 pair (MN1 and eight units of MN2, each W = 4 um, L = 4 um) with an
n+ diffusion resistor (res_generic_nd, W = 0.5 um, L = 387 um, about 93 kohm)
in the source of MN2. The core runs at about 1 uA a branch. The pfet_g5v0d10v5
mirror (W = 4 um, L = 8 um a unit) feeds the core and gives the outputs.
iramp takes four core units and follows the core current alone. The sink
bias isink takes four core units and four units of a branch whose current
falls with temperature (section 5), and icascode is one further copy of
isink. irestore, four copies of isink, comes from a mirror gate of its own
(section 6). The nfet_g5v0d10v5 cascodes MC1 and MC2 hold the nfet_01v8
core below 1.8 V across the full vddh range.

The loop is broken at the gate of MP2. The top level ties loop_out (the gate
line of the mirror diode MP1) to loop_in, and the loop testbench opens it for
AC. The net vres carries the core current times the resistor.

The start-up circuit pulls loop_out low through MS3 while the start node is
high. The weak pull-up MS1 (W = 0.42 um, L = 20 um) raises the start node, and
MS4, a copy of MN1 cascoded by MS2, pulls it low once the core conducts, so
start-up cannot be released before the loop carries current.

The ports are listed below in the order of the subcircuit.

======== ========= ==================================================
Port     Direction Function
======== ========= ==================================================
vddh     supply    3.0 to 3.6 V rail
vss      supply    Ground
isink    output    About 7.2 uA sourced into the sink diode of the
                   driver, flat over temperature
icascode output    One copy of isink, for the sink cascode bias
irestore output    Four copies of isink from restore_bias, for the
                   restore of the sink gate
iramp    output    About 3.6 uA sourced into the ramp diode of the
                   driver
loop_out output    Gate line of the mirror diode
loop_in  input     Gate of MP2, tied to loop_out at the top level
======== ========= ==================================================

The inter-block nets carry DC only. Each has an estimated wire load of
18 fF at the top level. icascode and irestore draw no current until the
driver joins them, and their drains then rise towards vddh.

2. Resistor and inversion level
-------------------------------

The trimmed injection current is a fixed multiple of ibias, so only the spread
over temperature and supply counts. In strong inversion the constant-gm current
goes as one over mobility times R squared and rises with temperature. The
resistor must then have a positive temperature coefficient. The n+ diffusion
resistor has the largest one among the usable kit resistors (about
+1400 ppm/K, against +500 ppm/K for the res_high_po body).

With that resistor, the inversion level was swept at 1 uA a branch with
K = 4, 8 and 12. A long core (W = 1 um, L = 16 um, strong inversion) spread by
19 to 21% from -40 to 85 C. The spread fell to 5 to 6% with W = L = 1 um, which
is moderate inversion, and K = 8 was kept. Note that the result depends on the
model bin of nfet_01v8, so a change of L needs a new sweep.

The units were later enlarged to W = L = 4 um, and the mirror units to
W = 4 um, L = 8 um, to cut the mismatch of the reference current, which the
turn-off ramp sees untrimmed. That moved ibias at tt from -3.9% and +1.4%
around 27 C to -8.8% and +7.0% at -40 and 85 C (vres of the powerup operating
point over the n+ diffusion resistor, outside CI), because the L = 4 um bin
sits in another inversion regime. Section 3 keeps the figures of the 1/1
core.

3. Results
----------

The results below are from the schematic netlist of the earlier 1/1 core, with both driver diode loads
and the loop closed, by operating point, with the project's corner headers.

======================= ========== ========== ========== ==========================
Condition               ibias (uA) iramp (uA) vres (mV)  sqrt(ibias)/iramp (A^-0.5)
======================= ========== ========== ========== ==========================
tt, 27 C, 3.3 V         8.134      4.071      89.7       700.6
tt, -40 C, 3.3 V        7.815      3.911      78.3       714.7
tt, 85 C, 3.3 V         8.266      4.137      98.8       695.0
tt, 27 C, 3.0 V         8.071      4.039      89.4       703.3
tt, 27 C, 3.6 V         8.193      4.100      90.0       698.1
ss_cold                 7.711      3.860      78.6       719.5
ff_hot                  8.388      4.198      98.3       690.0
======================= ========== ========== ========== ==========================

The spread of ibias at tt is listed below.

=========================================== ========== =================
Range                                       Spread     Around 27 C, 3.3 V
=========================================== ========== =================
-40 to 85 C at 3.3 V                        5.5%       -3.9% to +1.6%
3.0 to 3.6 V at 27 C                        1.5%       -0.8% to +0.7%
-40 to 85 C and 3.0 to 3.6 V together       7.0%       -4.7% to +2.3%
=========================================== ========== =================

The other figures are listed below.

================================= =============== ==============================
Figure                            Value           Run
================================= =============== ==============================
Idle current from vddh, tt        14.34 uA        Operating point, 27 C, 3.3 V
Start-up current after start-up   0.14 uA         MS1, tt, 27 C, 3.3 V
Peak loop gain, tt                -7.9 dB         benches/loop.sp
Peak loop gain, ss_cold           -8.1 dB         benches/loop.sp
Peak loop gain, ff_hot            -7.9 dB         benches/loop.sp
Start-up, tt, ss_cold, ff_hot     settled before  10 us ramp of vddh, 30 us
                                  the ramp end    transient
================================= =============== ==============================

The settled current after power-up matches the operating point within 0.01%
at tt, ss_cold and ff_hot. The peak loop gain occurs at the lowest frequency
of the sweep.

4. Turn-off ramp
----------------

The ramp time of the driver goes as its capacitor times the overdrive of the
sink diode over iramp. With the output ratio fixed at two, that is inversely
proportional to the transconductance of the sink diode. Relative to tt at
27 C, that transconductance gives a ramp factor of 0.87 at -40 C, 1.10 at
85 C, 0.91 at ss_cold and 1.05 at ff_hot. This follows the n+ diffusion
resistor within about 3%, so the ramp tracks R times C.

The two aims conflict. A flat ibias needs a resistor whose temperature
coefficient offsets mobility, and the ramp then moves with that resistor. At
80 ns, temperature alone moves the ramp from about 70 to 88 ns, which uses
most of the 68 to 95 ns budget before process and mismatch. A flatter ramp
would need a resistor with a smaller temperature coefficient in the driver's
integrator, or a ramp capacitor that compensates.

5. Temperature branch
---------------------

The trimmed out current is a fixed multiple of the sink bias only at 27 C.
With ibias alone (eight core units, the former output) it fell to 0.90 of
its trimmed value at -40 C and rose to 1.09 at 85 C, because the core
current drifts by -8.5% and +6.9% and the driver adds its own drift. isink
therefore sums four core units with four units of a branch whose current
falls with temperature.

MT1, a core unit, feeds a stack of two diodes, MD1 (nfet_01v8, 4/4) on vss
and MD2 (nfet_g5v0d10v5, 2/2) above it. MF1 and MF2, two units of MD2,
follow the top of the stack and put the gate-source voltage of MD1 (vgs,
0.615 V at tt and 27 C) across R2, 144 segments of the n+ diffusion that
R1 is drawn from (four times R1). Because MF carries about the current
density of MD2 from the same source level, its gate-source voltage cancels
that of MD2. The follower current enters MK1 and MK2, two PMOS units, and
every branch unit of the outputs mirrors half of it. The branch has no loop
of its own. With the core dead, MT1 is off and every branch unit carries
below 0.1 nA (operating point of the canceller with loop forced to vddh, a
patched copy, tt, schematic, outside CI).

The share of the branch is set by unit counts alone, four of each kind in
isink, and its current by R2 against R1. The currents below are from
operating points of the canceller schematic at nominal supplies, inject low
and code 01100, outside CI.

======== ====== ============== ================ ========== =========== ==========
Corner   T (C)  Core unit (uA) Branch unit (uA) isink (uA) iramp (uA)  vgs (V)
======== ====== ============== ================ ========== =========== ==========
tt       -40    0.834          1.005            7.35       3.33        0.652
tt       27     0.912          0.876            7.15       3.64        0.615
tt       85     0.975          0.787            7.05       3.90        0.586
ss       -40    0.823          1.014            7.34       3.29        0.668
ss       85     0.962          0.795            7.03       3.85        0.602
ff       -40    0.848          0.998            7.38       3.39        0.636
ff       85     0.990          0.781            7.09       3.96        0.571
======== ====== ============== ================ ========== =========== ==========

isink falls by 1.4% from 27 to 85 C and rises by 2.8% at -40 C, which
cancels the driver's own drift. The branch draws about 2.6 uA of its own
(MT1 and the followers), and the idle current at tt rose from 22.0 to
24.3 uA (powerup, tt, schematic). iramp stays on the core alone.

The held out current of a part trimmed at 27 C is listed below (turnon,
supplies 1.8 and 3.3 V, schematic, `--at temp=-40,27,85`).

======== ============== ============== ============== ==============
Corner   Trim code      -40 C (mA)     27 C (mA)      85 C (mA)
======== ============== ============== ============== ==============
tt       12 (11 before) 48.08 (43.00)  47.80 (47.76)  48.10 (52.11)
ss_cold  10 (9 before)  48.76 (43.15)  48.22 (47.65)  48.69 (52.90)
ff_hot   14 (13 before) 47.33 (42.80)  47.51 (48.05)  48.04 (52.52)
======== ============== ============== ============== ==============

The figures in parentheses are those of ibias alone. The power-up rows
read the sink bias as isink times R1 (four times vres plus half of vctat),
so a branch that stays dead fails the start-up, settling and operating
window checks just as a dead core does. In sections 2 to 4, ibias is the
former output of eight core units.

The new outputs added seventeen core units to the gate line loop_out, so
the core started later within the supply ramp (5.6 us against 4.8 us at
ff_hot, powerup, extracted reference), still before the ramp ends. The
restore chain of section 6 has since taken fifteen of them off again. The sink gate
level moves with isink, and the turn-off at toff 00 moved from 60.9, 61.9
and 59.6 ns to 60.4, 64.5 and 57.7 ns at tt, ss_cold and ff_hot (ramp,
schematic).

6. Restore chain
----------------

The 32 output units of irestore sit on restore_bias, a gate line of their
own. While the driver's restore switch is open their drains stand at vddh,
and when it closes they enter saturation and move their channel charge onto
that gate. On loop_out and ctat_gate that charge upset the core for
microseconds (failure note Restore switching kicks the bias reference).
On restore_bias it settles on the line's own diode and never reaches the
core.

The chain copies the summed bias with one unit of each kind. MCF1 (on
loop_out) and MCF2 (on ctat_gate) feed the diode MCN1. MCN2 and MCN3 mirror
twice that current onto restore_bias, and the diode units MCP1 to MCP4 carry
it. Each output unit then carries the mean of a core unit and a branch unit,
so irestore keeps the weighting of isink. The devices are listed below.

=============== ============== ============== =====================================
Device          Type           W/L (um)       Function
=============== ============== ============== =====================================
MCF1, MCF2      pfet_g5v0d10v5 4/8            Feed, one core and one branch unit
MCN1            nfet_g5v0d10v5 4/8            Chain diode on restore_feed
MCN2, MCN3      nfet_g5v0d10v5 4/8            Mirror into restore_bias
MCP1 to MCP4    pfet_g5v0d10v5 1/8            Diode units on restore_bias
MW1 to MW32     pfet_g5v0d10v5 1/8            irestore output units
=============== ============== ============== =====================================

The units on restore_bias are 1 um wide to keep the line's capacitance low,
because the line settles as its capacitance over the diode's
transconductance. The length stays at 8 um, so the output units and their
diode follow the channel-length modulation of the isink units. Four diode
units in place of two double the transconductance for 1.8 uA more standing
current. The chain has no loop and no zero-current state of its own. It
conducts whenever the core and the branch do, which the power-up rows
already judge through vres and vctat.

In the layout the output units and their diode units form a row of their
own, with MCP1 to MCP4 at its centre and a dummy at each end. MCF1 and
MCF2 flank MP2, MP1 and MT1 at the centre of the mirror row, and MCN1 lies
between MCN2 and MCN3 in the lower row.

The figures below are from the refire deck of each corner with the chain's
nodes saved (schematic, toff 11, strength 01100, outside CI). The kick is
the largest change of vddh less restore_bias after the restore switch
closes, and the settling time runs from that closure to the last point
outside 1 mV. The ratio compares an output unit with the mean of a core and
a branch unit of isink 380 ns after the closure, and the vres excursion is
the largest change of the core voltage over the 400 ns after it.

=============== ============ ============ ================ ================
Corner          Kick (mV)    Settled (ns) Unit ratio error vres excursion
=============== ============ ============ ================ ================
tt              192          322          +0.92%           within 0.8 mV
ss_cold         163          270          +0.17%           within 0.7 mV
ff_hot          184          344          +1.54%           within 1.0 mV
ss_cold_rc_low  185          251          -0.04%           within 0.7 mV
ff_hot_rc_high  187          380          +1.95%           within 0.8 mV
=============== ============ ============ ================ ================

The standing current of the chain is 5.4 uA at tt. The idle current at tt
rose from 30.75 to 36.10 uA (powerup, tt, schematic), against a limit of
40 uA. The peak loop gain at tt stays at -8.15 dB (loop, schematic), and
the turnon bench at tt keeps trim code 14 and a held current of 47.81 mA
(schematic).

7. Open items
-------------

- iramp is about 3.6 uA and isink about 7.2 uA, because 10 and 5 uA alone
  would use the whole 15 uA budget for idle current.
- The start-up pull-up draws up to 0.33 uA at 3.6 V and 85 C.
- The branch sets the slope of isink at three points. The curvature left
  between them is below 1.5% of the out current from -40 to 85 C.
