Model agreement and the load's lead
===================================

On the final gate driver the model bench gave a droop error of 23.96% at tt
(model 35.64 mV, transistors 28.75 mV; models configuration, extracted core,
last whole signoff run). The row allows 10%. The model's rail sagged most
6.3 ns after the edge, the transistors' at 8.6 ns.

Cause. The transistor wake was run again at tt with zero-volt sources in
the canceller's vddh, vdd and vss pins and the package inductor currents
saved (outside CI). The canceller's pins match the model's assumptions: the
vddh pin carries about 1.05 of the out current, and the vdd pin takes 3 pC at
the edge. The package currents obey the model's loop equations to 0.1 mV.
The model's network equations, driven with the transistors' own out
current, still gave 1.768 V at 7 ns against 1.775 V, so the difference was
in the stimulus, not in the canceller or the network.

The sequencer raises pwr_en and inject on one clock edge through equal kit
buffer chains, but inject's buf_8 drives the canceller's input and pwr_en's
drives only the load's enable, so in the transistor wake the load starts
0.176 ns before the inject pin crosses half of vdd. The model's testbench
started the load at the inject edge. The uncancelled rail of the model
shifted by 0.175 ns matches the transistors' within 0.14 mV over the first
4 ns, and with no shift it is up to 9.5 mV off. The first droop is
sensitive to that lead: an earlier dip at 1 to 2 ns drives more current
into the vdd package, which lifts the rail through the later sag set by the
vddh current through the shared vss inductance. With the model parameters
of that run, a lead of 0, 0.175 and -0.1 ns gave first droops of 35.6,
29.3 and 40.6 mV. The same bench gave 5.23% on the driver before its
deeper kick with the same buffers, when the transistors' first droop was
30.65 mV; the lead was not measured then.

Fix. The model's testbench takes LOAD_LEAD_NS, a figure of the bench and
not of the canceller, and the model bench reads it from its own transistor
wake as the time from the crossing of load_enable to that of inject, both
at half of vdd. The canceller's parameters still come from the block run.
`signoff sim signoff/droop_canceller.toml model --corner tt` (models
configuration, extracted core, outside CI) then gave a lead of 0.176 ns, a
model first droop of 29.27 mV against 28.75 mV on the transistors, and a
droop error of 1.78%. The uncancelled droops agree within 0.01 mV.
