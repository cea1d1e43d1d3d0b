=====================================================
Larger time steps read some benches wrong
=====================================================

To bring CI under 30 minutes, the transients that took a fixed step for their
whole span were let follow ngspice's truncation error, with a largest step
(the fourth argument of ``tran``). Three tries read figures wrong.

1. **Largest step 1 ns.** The wake at tt gave a first-droop ratio of 0.3053
   against 0.3118 at a fixed 20 ps and 0.3116 at 10 ps, and a second droop of
   24.0 mV against 22.8 mV. The inject edge moved by 50 ps against the
   sequencer's clock, so the step sets when the co-simulated sequencer's
   outputs are seen. The refire deck at ff_hot gave a second-wake ratio of
   0.376 against 0.394 at 20 ps: the overshoot at the end of the 12 ns window
   read 6 mV low. Fix: a largest step of 100 ps, with which the wake's ratio
   came within 0.0004 of the 20 ps run and the second wake's within 0.0004
   at ff_hot (`signoff sim` of each bench at the corner, extracted core).
2. **Largest step 1 us on the power-order deck**, whose vdd ramp lasts 1 ms.
   The peak array current with vdd absent, a row, read 1.67 uA against
   2.48 uA at ff_hot, because the peak lies in a pulse of the first 10 us
   that the larger steps pass over. Fix: none; the deck keeps its 100 ns.
   Breakpoints every 100 ns over the first 30 us, tried at tt alone, cut
   the time by only a third, since ngspice cuts the step after each
   breakpoint, and were not adopted.
3. **Largest step 100 ps on the model's block run** moved its rise time by
   1.25% (50 ps: 0.5%). Fix: none; the block run keeps its fixed step.

KLU, which runs the ramp deck in two thirds of the time, ran the power-order
deck for more than 11 minutes against 2.5 without it, and was stopped there.

Each bench that changed was run at tt before and after; the figures are in
the datasheet's section 5.
