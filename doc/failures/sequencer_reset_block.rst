====================================================
Sequencer fired early after a reset during injection
====================================================

A reset during injection cleared inject at once and loaded the block counter
with the 63-cycle block after reset, not the 127-cycle block after a fire.
The sequencer could then fire again 337.5 ns after inject fell (the
mended sequencer bench run on the earlier RTL, reset three cycles into a
15-cycle injection),
while the refire rows take 635 ns as the shortest gap. A reset during the
ramp gave the same early fire. The bench's reset case had expected it.

A flag that remembered a fire across rst_n would keep the 63-cycle block for
a reset from idle. The sequencer has no power-on reset, so that flag powers
up unknown, and the reset test on the kit-cell netlist would read the fire
as unknown. Every reset now loads the 127-cycle block, so the first fire
after reset comes on the 129th rising clock edge after rst_n rises, the two
synchroniser edges included. The RAMP to ON transition of the state machine
was removed, because the block loaded on entry to RAMP outlasts the longest
ramp of 63 cycles.

The sequencer bench now checks that inject stays low for 635 ns after every
fall, resets included, and that no fire comes before the 129th rising edge
after reset. Its directed cases assert reset from idle, under test_hold,
during injection (held over clock edges and as a pulse between two
samples), in the ramp and while awake, and the random rounds assert resets
at random phases, half of them aimed at a ramp.
