Sequencer bench crashed vvp
===========================

The first run of ``tb/wake_sequencer_tb.sv`` ended in a segmentation fault of
vvp 13 at time zero, before any output. The random case kept its seed in a
variable of an automatic task and passed it to ``$random``. The seed was moved to
module scope, and the bench then ran to its end.

The same run showed one wrong expectation. The block after a fire was then 63
cycles, so after a 63-cycle ramp it had already ended when ``awake`` rose, and a
new request fired at once. The case was changed to check the prompt fire. The
block has since grown to 127 cycles, which outlasts every ramp.
