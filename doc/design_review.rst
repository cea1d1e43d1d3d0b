..
   ============================================================================
   design_review.rst: review findings and the runs that cover them
   ============================================================================

Design review
=============

1. Findings of the architecture review
--------------------------------------

The plan was reviewed against the specification before design work, by
working concrete cases through it. The table below keeps each finding, its
failing case, its severity, the fix and the test or run that covers it. Bench
names refer to signoff/droop_canceller.toml. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A replica biased from the idle budget moves 0.15 pC in 10 ns against
       the 11 pC the array gate needs, and a hold capacitor lands 0.15 V short
       (28 mA, ratio 0.57).
     - Critical
     - Mirror-mode driver. A replica of 3 array units (K = 20) takes a
       switched sink of about 2.4 mA only while injecting, and a kick crosses
       the dead zone.
     - turnon rows mirror_current_5ns and mirror_current_9ns (0.9 to 1.1 of
       the current with inject held), every corner
   * - R2
     - res_high_po alone spans 1.78 in 1/R squared, and the untrimmed current
       runs from 28 to 78 mA over corners.
     - Critical
     - Static strength code (four bits, five since R16), trimmed at 27 C and
       nominal supplies to
       48 mA (1 + 1/K) of vddh current above idle. Reference in moderate
       inversion on an n+ diffusion resistor.
     - wake repeats the trim through test_hold at each corner's process,
       resistor and capacitor settings. Reference alone over temperature in
       the bias reference note (5.5% at tt from -40 to 85 C).
   * - R3
     - vdd up with vddh at 0 V forward-biases the array drains into the
       n-well and pulls vddh to about 1.2 V.
     - Critical
     - Sequencing rule in the datasheet (vddh at or above vdd minus 0.3 V).
       A well selector is later work.
     - powerorder_vdd_first prints the rail currents of the order outside
       the rule, row reference_recovers_vdd_first
   * - R4
     - vddh up and vdd absent leaves the level shifter with no low output,
       and a driver reading it as inject would fire 48 mA into an unpowered
       vdd.
     - Critical
     - Sink enabled from the vdd domain only, keeper on by default, and the
       level shifter holds its output low while vdd is absent.
     - powerorder row injection_off_without_vdd (at most 5 uA), every corner
   * - R5
     - A gate slow enough for a 0.8 ns rise puts the 50% point near 3 ns.
     - Major
     - Rise budget dropped. A kick through a PMOS follower that lets go of pg
       near the array threshold sets the 50% point.
     - turnon row edge_to_half_injection, every corner, its crossing row
       edge_to_half_injection_ss_85c, and the crossings of the datasheet,
       section 6
   * - R6
     - Current and timing windows budgeted apart pass 58 mA with a fast edge
       (ratio 0.457) and 38 mA at a 1.1 ns 50% point.
     - Major
     - One joint window, 42 to 54 mA with the 50% point from 0.7 to 1.1 ns.
     - wake rows first_droop_ratio and function_typical. The model's sweeps
       are not built and are listed as pending.
   * - R7
     - Injection read at the vddh pin includes about 14 mA of gate charge.
     - Major
     - The array drains have their own port (out), read through a zero-volt
       source into vdd.
     - turnon, ramp and wake read vout_sense
   * - R8
     - With a flat current the ramp follows mobility, 63 ns at -40 C and
       95 ns at 85 C.
     - Major
     - The integrator current is the reference current, which is a voltage
       across the kit resistor, so the ramp tracks R times C.
     - ramp rows turnoff_ramp and turnoff_ramp_mismatch (12 samples a
       corner). Outside CI, code 00 at tt gave 71.6, 79.4 and 88.7 ns at -40,
       27 and 85 C on an earlier gate driver.
   * - R9
     - At ss, -40 C, vdd 1.62 V and vddh 3.6 V a shifter in the turn-on path
       slows to 0.75 to 1.75 ns.
     - Major
     - The shifter only releases the keeper and is out of the turn-on path.
     - turnon and wake at that crossing outside CI (datasheet, section 6):
       0.86 ns, ratio 0.345
   * - R10
     - The window opens while the first droop still rings, so the second
       droop reaches 34 to 37 mV. The 20 and 40 ns codes broke 2L/R.
     - Major
     - Second droop budgeted at 31 mV. Codes now 80, 100, 120 and 140 ns
       (case 5 below).
     - wake row second_droop, every corner
   * - R11
     - The array gate holds 4.3 pF in saturation, not 7 pF, so a starve
       current sized for 7 pF gives a 49 ns ramp.
     - Major
     - Ramp capacitors sized by simulation.
     - ramp rows
   * - R12
     - The uncancelled droop peaks at 3.3 ns, not 6 ns.
     - Minor
     - Corrected in the architecture.
     - wake prints uncancelled_droop_mv (98.7 mV at tt)
   * - R13
     - The plan gave no CPU budget.
     - Minor
     - Bench timings from signoff sim are recorded in the datasheet.
     - Datasheet section on verification

2. Cases from the second review
-------------------------------

A second reading of the plan and specification found the cases below. Each
was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Start-up time counted to 90% of the current the same run settles to
       passes a reference that stays in its zero-current state.
     - Start-up is counted to 90% of the conducting reference current, solved
       as a separate operating point at the same corner, and the settled
       current must agree with it within 10%.
     - powerup rows startup_time and startup_settles_to_op
   * - 2
     - A new wake 95 ns after inject falls meets 15 mA still flowing, and a
       reset during injection fires again within a few cycles.
     - The sequencer blocks a fire for 63 cycles (315 ns) after inject falls
       and after reset. R17 later raised the block after a fire to 127
       cycles, and R26 the block after reset. The datasheet gives the least
       ramp_cycles for each
       turn-off code.
     - Icarus bench and reset test of the sequencer (make sequencer). Its
       signoff bench is not built and is listed as pending.
   * - 3
     - A trim to 48 mA of vddh current leaves 45.7 mA at out, and half a
       step plus drift can leave the window.
     - The trim target is 48 mA (1 + 1/K), 50.4 mA above idle. The step is
       2.2 mA of vddh current at tt. The case held for the half-step part: at
       ss_cold it gets 41.6 mA, so it stays open and is listed as pending.
     - turnon rows half_step_low_current and half_step_high_current, every
       corner
   * - 4
     - The sequencer cannot hold inject longer than 15 cycles, so a part
       cannot be trimmed on the tester.
     - Static test_hold input that holds inject and pwr_en high until
       released. The vdd supply must absorb the injected current.
     - The wake and turnon benches trim on held operating points at 27 C,
       and the sequencer bench checks test_hold.
   * - 5
     - A 60 ns code is faster than 2L/R on a fast part.
     - Codes are 80 (fastest and signed off), 100, 120 and 140 ns.
     - ramp rows hold the fastest code to at least 60 ns over corners and
       mismatch. ramp_codes rows hold the others.

3. Findings on the first schematic
----------------------------------

The first whole schematic was reviewed again by simulation of the project's
benches at the locked corners, at the crossings of the specification's
ranges, at other strength codes and under mismatch. The table below keeps
each finding with its failing case as first run, the fix and the row or run
that now covers it. Figures are from the schematic unless a cell is named as
extracted, and the failure notes give the attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - With resistors and capacitors low at ss -40 C the ramp is 65.9 ns and
       2 of 12 samples give 58.7 ns. With them high at ff 85 C one sample
       gives 110.75 ns.
     - Critical
     - A ramp of a kit resistor times a MIM capacitor was weighed and left,
       because the kit's own spread of that product over the five corners
       (0.732 to 1.322) fills the window. The mismatch that pushed samples
       out is removed instead: the reference core and mirror units and the
       ramp mirror are enlarged, and the ramp mirror is set 36% above unity
       to centre the drawn driver's ramp, whose sink gate carries some
       0.4 pF of wiring, between the passive corners (65.4 to 71.3 and
       87.9 to 98.0 ns over 12 samples, extracted).
     - ramp rows turnoff_ramp (five corners) and
       turnoff_ramp_mismatch_corners (12 samples at each of the five
       corners). The locked mismatch row names no corners and runs at tt.
   * - R15
     - A part trimmed to 48 mA at 27 C injects 40.7 mA at ss_cold and
       57.1 mA at ff_hot during the on-time.
     - Critical
     - Still open after three attempts: the sink diode cascoded like the
       sink drains (kept), common-gate regulation of the replica drain
       (reverted) and the sink gate reservoir of R18 (kept). The held current
       falls 9.4% in the reference and 2.7% between array and replica from
       27 C to ss_cold, and during the on-time the array gate must follow a
       vddh sag of some 140 mV, so the extracted core gives 39.9 mA at
       ss_cold and 57.4 mA at ff_hot. A reference with a flat temperature
       drift and a replica drain servo remain.
     - wake row on_time_current (42 to 54 mA), every corner, pending
   * - R16
     - Code 4, a part half a step low, gives 0.453 at ss_cold, and 5 of 12
       trimmed samples fall below 0.9 of the held current at 5 ns.
     - Critical
     - Fifth strength bit of 8 fingers (strength0), so the step is about
       1 mA. Turnon runs 12 fixed-seed samples at every corner, each trimmed
       as on a tester.
     - turnon rows half_step_low_current, half_step_high_current,
       mirror_current_5ns_mismatch and mirror_current_9ns_mismatch, every
       corner
   * - R17
     - A second wake 315 ns after inject falls injects 0.72 of the first
       fire's current.
     - Major
     - The sequencer blocks a fire for 127 cycles (635 ns) after inject
       falls. The block after reset stayed at 63 cycles until R26. The
       sink gate reservoir of R18 stays apart from the gate for about 0.5 us
       after the ramp, so that it does not share its charge with the
       discharged gate. At 315 ns the second wake still injects 0.63 of the first at
       ss_cold (sink gate reservoir note). On the drawn driver with its
       deeper kick the second wake at 635 ns injects 0.932 of the first at
       ss_cold, with a ratio of 0.492: sg is still 7 mV low and kick_ref
       86 mV off its bias there. Moving the kick reference's sink mirror to
       the reservoir gave 0.934 and 0.460, and with the reservoir's switch
       driven four times as hard the same. Neither was adopted. An active
       restore was then tried: a 1.5 pF precharge capacitor, charged to vdd
       through the ramp and joined to sg or to the diode node when the ramp
       ends. It meets both refire rows at the five corners (0.979 to 1.009,
       ratio at most 0.4455), but the forms of it compared at the same
       time step take 0.002 to 0.008 from the first-droop ratio at
       ss_cold, whose margin is inside the time step's error there, and a
       higher done threshold gave 0.966 and 0.451. Not adopted. Open,
       with these attempts recorded (second wake note; first droop at
       ss_cold note).
     - refire rows second_wake_ratio and second_wake_current at toff 11,
       every corner, and the sequencer's Icarus bench
   * - R18
     - At ss_cold the current at 5 ns over its held value falls from 0.96 at
       code 0 to 0.82 at code 15.
     - Major
     - Fixed in part by the third attempt. A 10.9 pF MIM reservoir joins
       the sink gate through a native 5 V hold gate during the on-time, so
       a kick moves the gate a fifth as far, and the strength bits switch
       with the base through static pass gates. The top code holds at every
       corner. Code 0 stayed above 1.1 at tt and ff_hot until the kick_top
       restore of R36, and with the stop of R37 gives 1.014 and 1.059 at
       tt at 5 and 9 ns.
     - turnon rows at code 0 and the top code, every corner, met
   * - R19
     - The wake bench at ss -40 C, vdd 1.98 V and vddh 3.0 V stops at its
       initial point.
     - Major
     - The run completes at that crossing. The cause of the earlier stop
       was not isolated. With the sink gate reservoir and the deeper kick
       the ratio there is 0.390 (wake bench, extracted core, CI run of
       the datasheet's section 5).
     - wake row first_droop_ratio_cold_headroom, every corner
   * - R20
     - A latch that powers up set fires the array once, and the ramp benches
       hide it with a nodeset.
     - Major
     - The latch is replaced by a dynamic ramp-state node with a bleed, whose
       only DC state is clear. No bench gives it a nodeset.
     - powerup row injection_off_at_powerup with the node started set, and
       powerorder row injection_off_without_vdd, every corner

4. Findings on the drawn core
-----------------------------

The design with the reference, level shifter and gate driver drawn and
extracted was reviewed again by reading its sources and by short runs of the
project's benches on the extracted core at the locked corners and at
crossings, beside a newcomer's run of the README's commands and a whole CI
run on a clean clone. The table below keeps each finding with its failing
case, the fix and the row or run that covers it. R21 to R23 and R27 belong
to the revision of the injected current in the architecture's section 7,
now built. Figures are from the clean-clone CI run of commit 0aa4919
(extracted core) unless a schematic run is named, and those after the kick
stop change of R35 and the changes of R36 and R37 from the CI run of the
datasheet's section 5.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - At ss, 85 C, vdd 1.62 V and vddh 3.0 V a part trimmed at 27 C holds
       59.8 mA against 46.5 mA at vdd 1.98 V, because the sink cascodes take
       their gate from vdd and the sinks fall into triode. The wake there
       gives a ratio of 0.528.
     - Critical
     - Fixed. The cascode gates take a bias made on vddh from icascode, a
       copy of the sink bias, in a replica of one cascode on a diode at the
       sinks' density (2.00 to 2.24 V), through 5 V enable inverters and
       pass gates, and the sink diode lost its own cascode. At that
       crossing the trimmed part holds 45.9 mA against 43.5 mA at ss -40 C
       with vdd 1.98 V (turnon), and 46.5 mA during the on-time (wake).
       Its first-droop ratio was 0.481, with 1.125 ns to half current, and
       is 0.438 with 0.988 ns with the stop of R37.
     - Crossing rows first_droop_ratio_ss_85c, on_time_current_ss_85c
       and the half-step rows there and at ss -40 C with vdd 1.98 V
   * - R22
     - ibias drifts -8.5% and +6.9% from 27 C to -40 and 85 C, so a trimmed
       part holds 0.888 of its trim at ss_cold and 1.115 at ff_hot, and no
       kit resistor cancels it. The array-over-replica drain term adds
       17.0 to 19.4 over the vddh range.
     - Critical
     - Fixed for temperature. isink is four constant-gm units and four
       units of a branch that carries a diode's gate-source voltage onto an
       n+ diffusion resistor four times R1 through a matched follower, and
       iramp stays on the constant-gm units. A trimmed part holds 47.3 to
       48.8 mA from -40 to 85 C at tt, ss and ff (turnon, schematic, nominal
       supplies), and 46.7 to 49.3 mA at the five corners (turnon). The
       drain term is mended by the pair of R31.
     - Rows on_time_current (47.4 to 51.3 mA) and half_step_high_current,
       met; make temperature for the plot
   * - R23
     - A second wake 635 ns after inject falls injects 0.932 of the first at
       ss_cold (ratio 0.492), and the precharge that met both rows was
       turned down for want of first-droop margin.
     - Major
     - Fixed at the six corners. Four diode fingers at the sink diode's
       density join the diode node for about 1 us after the ramp, fed by
       irestore, four copies of the summed bias on a gate line of its own.
       The second wake injects 0.976 to 1.016 of the first with a ratio of
       0.289 to 0.355, and 1.002 at ss -40 C, vdd 1.62 V and vddh 3.6 V,
       where it was 0.941 before the kick stop change of R35.
     - Rows second_wake_ratio and second_wake_current, met; crossing rows
       at ss -40 C with vddh 3.6 V and with vdd 1.98 V, met
   * - R24
     - Each analog configuration listed the injection unit with no layout,
       so signoff judged every row on the schematic, and three 'tool:' rows
       stood in the pending list for it.
     - Major
     - The injection unit is drawn in Magic, one pfet_g5v0d10v5 of eight
       7/0.5 um fingers in its own n+ ring on a 12 x 9.62 um tile, and every
       configuration simulates it extracted, as it does the kit buffers of
       the benches. Its gate wiring adds 8.9 fF a unit, 0.53 pF over the
       array, which slows the turn-on by 74 ps at ss_cold and takes the
       first-droop ratio there to 0.475, listed (injection unit wiring
       note).
     - The three analog configurations end in SIGNOFF PASS on drawn cells
       alone, and every wake and turnon row of the models configuration is
       judged on extracted cells
   * - R25
     - The ramp mirror was one 2/8 and one 2.72/8 device side by side, the
       ramp capacitors single squares, and the sink diode one finger at a
       row end.
     - Major
     - The ramp mirror is seven single L = 8 fingers, three of 1 um in MRD
       and four of 0.9 um in MRM, interdigitated between dummies. CRAMP,
       CT0 and CT1 are one, two and four 11.07 um MIM units in one
       common-centroid row with end dummies. The sink diode stands in the
       middle of the sink array with the four restore fingers around it,
       and the sg strap crosses them in met3 (ramp mirror units note).
     - ramp rows turnoff_ramp and turnoff_ramp_mismatch_corners, and turnon
       rows mirror_current_5ns_mismatch and mirror_current_9ns_mismatch, on
       the extracted core at five corners
   * - R26
     - A reset during injection loaded the 63-cycle block, so a new fire
       could come about 330 ns after inject fell.
     - Major
     - Every reset loads the 127-cycle block, and the RAMP to ON branch,
       which the block made unreachable, is gone. A flag that kept 63
       cycles for a reset from idle would power up unknown, with no
       power-on reset to clear it (sequencer reset block note).
     - Sequencer bench: inject low for 635 ns after every fall, resets
       included, and no fire before the 129th rising edge after reset, with
       directed and random resets in injection and in the ramp; the reset
       test on RTL and netlist; flow rows
   * - R27
     - The rail rings past the 12 ns window to +32.8 mV at tt, +45.9 mV at
       ff_hot and +50.0 mV at ss_cold_rc_low, more than the in-window
       droop, and the held current drifts up about 3 mA through the
       on-time.
     - Minor
     - Cause found, no fix in the IP. The ring is the vddh package tank's
       (about 20 ns), whose current returns through the vss package that
       the rail shares. A series 2.7 ohm and 4 nF damper across vddh, run
       as an experiment, took the excursion at tt from 0.349 to 0.297, the
       first droop itself, but is far larger than the canceller (wake
       excursion note).
     - Stretch row wake_excursion_stretch, 0.302 to 0.496, listed
   * - R28
     - CI took 74 to 96 minutes against a 30-minute aim.
     - Critical
     - The trim runs its operating points in one ngspice session, the wake
       reaches its edge at 90 ns by clocking the sequencer's reset block at
       2 GHz, each transient ends at the last time its rows read, the wake,
       refire and turn-on steps follow the truncation error up to 100 ps,
       the loads start at their enable's crossing wherever the time points
       fall, the wake, turn-on, model, trim and ramp decks use KLU, the
       longest rows lead, and the configurations run beside each other with
       no more runs than cores. Every row, corner and sample is kept. A
       clean-clone run took 1370 s (23 minutes) on 8 cores.
     - CI time of a clean clone, the bench times and the figures before
       and after, datasheet section 5
   * - R29
     - make wake stopped on a fresh clone for want of the layouts.
     - Major
     - The target builds the layouts and runs tt's own supplies alone.
     - The README's two commands on a fresh clone with an empty HOME
       (outside CI, datasheet section 5)

5. Review of the changes after the drawn core
---------------------------------------------

The revision in the architecture's section 7 was reviewed by reading, with
operating points of single kit devices and of the gate driver's schematic.
Its findings belong to that revision, now built, and each row below gives
its outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - A cascode bias made on vddh and held at 1.9 V with vdd at 0 V lets
       19.0 mA at tt flow into the unpowered rail.
     - Critical
     - Fixed. A vdd detector on vddh clamps the cascode bias and both
       enables to vss while vdd is absent, and a replica of the 5 V
       pull-ups holds the enables low while vdd rises. The array carries
       1.26 to 2.54 uA with vdd absent and 0.68 to 1.43 uA at power-up.
     - Rows injection_off_without_vdd and injection_off_at_powerup, every
       corner
   * - R31
     - The replica's drain never sits below the array gate, which is above
       vdd at ff_hot and at vddh 3.6 V, so a passive change leaves the drain
       term (about 56 mA at ff, 85 C, vdd 1.62 V and vddh 3.6 V).
     - Critical
     - Fixed with R36. A servo on pg in place of the diode slowed the
       turn-on (replica servo note). The diode-connected replica stays, and
       a pair on pg and vdd returns about 0.45 mS times (pg - vdd) into pg.
       The trimmed part holds 50.4 mA there (turnon), and 53.2 and 51.1 mA
       during the on-time at -40 C, vdd 1.62 V, vddh 3.6 V at ff and ss.
     - Crossing rows on_time_current_ff_85c_vddh_3v6,
       on_time_current_ff_cold_1v62_vddh_3v6,
       on_time_current_ss_cold_vddh_3v6 and the half-step rows, met
   * - R32
     - The bench times of the drawn core gave 250 to 310 core-minutes
       against 240 in 30 minutes on eight cores.
     - Major
     - As R28. The models configuration's runs took 122 core-minutes in
       that clean-clone run, in 17.6 minutes on seven cores.
     - As R28
   * - R33
     - A temperature branch with a loop of its own can power up dead, and a
       part trimmed with it running would then inject 27 to 36 mA.
     - Major
     - Fixed. The branch is fed by a unit of the started core and has no
       loop of its own: with the core forced off, a branch unit carries
       58 pA. The power-up bench judges the sink bias as well as the core
       (start-up, settling and its operating window).
     - Rows startup_time, startup_settles_to_op and injection_off_at_powerup,
       every corner
   * - R34
     - A restore fed by copies of ibias alone settles the sink gate 15 to
       38 mV low.
     - Minor
     - Fixed. irestore is drawn from restore_bias, fed by one core and one
       branch unit through an NMOS mirror, within 2% of four copies of
       isink, and its switching moves the core by less than 1.1 mV
       (restore chain settling and restore kick notes).
     - Refire rows, every corner
   * - R35
     - At ff, -40 C and vddh 3.6 V the kick overshot (ratios 0.458 and
       0.532).
     - Critical
     - Stop diode at the array's density, 600 um follower, 10.5 pF hold
       (kick stop level note).
     - Rows first_droop_ratio_ff_cold_vddh_3v6 and _1v62_vddh_3v6, met
   * - R36
     - Slow transistors, typical passives, -40 C, vddh 3.6 V: ratio 0.499,
       on-time 58.0 mA.
     - Critical
     - Fixed: drain term pair, kick_top restore, lighter stop diode; 0.415
       and 52.4 mA (over-injection note). MKD1 is 0.42 um since R37.
     - Corner ss_cold_rc_typ, every row
   * - R37
     - Code 5 (ss, low RC, -40 C, 3.6 V): ratio 0.523. Code 26 (ff, high
       RC, 85 C, 1.62 V): edge 1.253 ns.
     - Critical
     - Fixed: stop current follows the code; 0.412, 0.945 ns (kick stop
       code note).
     - Four crossing rows
