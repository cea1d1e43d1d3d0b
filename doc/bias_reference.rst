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
mirror (W = 4 um, L = 8 um a unit) feeds the core and gives the outputs, eight
units for ibias and four for iramp, so both outputs follow the core current
with one ratio. The nfet_g5v0d10v5 cascodes MC1 and MC2 hold the nfet_01v8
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
ibias    output    About 8 uA sourced into the sink diode of the driver
iramp    output    About 4 uA sourced into the ramp diode of the driver
loop_out output    Gate line of the mirror diode
loop_in  input     Gate of MP2, tied to loop_out at the top level
======== ========= ==================================================

The inter-block nets ibias and iramp carry DC only. Their wire load is not
modelled, because a few femtofarads on a mirror gate or a diode node does not
move a DC current.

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

5. Open items
-------------

- ibias is about 8 uA and iramp about 4 uA, because 10 and 5 uA alone would
  use the whole 15 uA budget for idle current.
- The start-up pull-up draws up to 0.33 uA at 3.6 V and 85 C.
- The drift of the 4/4 core adds to the on-time current spread of a trimmed
  part. A core of four parallel 1/1 units for MN1 and thirty-two for MN2 with
  a quarter of the resistor would keep the 1/1 drift. It is not built.
