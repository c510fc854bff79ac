Design review
=============

The plan was reviewed before any design work, by reading it against the specification, working concrete
cases by hand and from the kit's model files. The table keeps each finding, what was done about it and the
test or run that covers it now. A second reading of the plan added the case at the end.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With the photocurrent taken from the 27 C curve, the 1.0 V target sits at 1.14 V at ff_hot and the 0.8 V
       target at 0.73 V at ss_cold, so calibration and the efficiency row see the wrong Vin. At 70 C the stack
       was also soft (14 kOhm at 0.6 V).
     - serious
     - The photocurrent is solved inside each deck at the run's own temperature for the draw of the forced
       setting. IS is 1.36 uA and held flat, so the diode carries at least 40 uA at 0.6 V and 70 C. A run whose
       average Vin misses its target by more than 25 mV prints an error and is void. Steady runs precharge Vin,
       the flying capacitors and both rails.
     - ``vin_avg_v`` in every function and steady run, the void check in each deck and in the steady command,
       and ``tests/test_photovoltaic.py`` (hand-solved photocurrent, and the stack in ngspice at 0 C and 70 C).
   * - 2
     - At ss, 0 C and 1.62 V the switch thresholds with body effect add up to about the whole gate swing, so a
       plain transmission gate has a dead zone near 0.8 to 1.0 V, where Vin sits.
     - serious
     - bin's PMOS well sits on vin. Widths come from the switch-conductance tables (``make gmid``) at each
       switch's worst node. The tin and bin NMOS gates are bootstrapped to about vin + 0.85 vdd while on,
       and tout1's PMOS is 16 um.
     - The switch bench and the project's own row ``switch_resistance`` at every corner.
   * - 3
     - After the 24 us Normal timeout at Vin 0.6 V the first 1 MHz decision came too early, so the logic
       stayed at High 2 MHz while the steady bench picked High 0.5 MHz.
     - serious
     - In High the logic waits at 2 MHz for eight consecutive above decisions (timeout 40 us), and each
       frequency step waits 6 us before its eight decisions.
     - ``make picks`` (startup against steady at Vin 0.6, 0.8 and 1.0 V, tt, ss_cold and ff_hot), recorded in
       ``doc/calibration_picks.md``, and the logic bench's slow-rise case (``logic_bench``).
   * - 4
     - After done the strobe stops and the SR latch holds above = 1. A later enable pulse at Vin 0.6 V reads
       the stale 1 and keeps Normal, which leaves Vout1 below its window.
     - serious
     - The latch is cleared to 0 while its clock is stopped, the first decision after reset is ignored, and
       Normal needs eight consecutive above decisions.
     - ``above_after_stop_v`` of the offset bench, and the logic bench's stale-above case, which holds above
       high through reset with the model at Vin 0.6 V (``logic_bench``).
   * - 5
     - The slow-switching drop was half the true value.
     - minor
     - The budget and the model use (3 I1 + I2)/(16 f C) and (I1 + 3 I2)/(16 f C) plus the feed and charge
       paths.
     - ``tests/test_model.py`` and ``tests/test_converter.py`` against the hand-solved charge balance, and
       ``model_agreement`` at every corner.
   * - 6
     - The digital-supply budget was low by 1.5 to 2 times, and plain inverter chains for the dead time would
       cost 17.6 uW.
     - minor
     - A budget of 8 uW at 2 MHz, delay cells of at most 60 fJ an edge and our own low-power flip-flops.
     - ``digital_power``, and the function bench's ``pclock_uw`` and ``pdriver_uw``.
   * - 7
     - The offset budget left out the latch, and 0.35 um divider units were too narrow.
     - minor
     - The latch term is in the budget and the divider units are 0.69 um wide.
     - ``comparator_offset``.
   * - 8
     - The strobe had no gate, so the comparator would run after done.
     - minor
     - The clock generator takes sense_enable and gates the strobe with it.
     - ``strobe_after_done_v`` of the startup bench, and ``digital_power``.
   * - 9
     - Forced High above Vin 0.8 V puts 2 Vin on the top plates.
     - minor
     - None in the circuit, because the force pins must be able to override the calibration. The datasheet
       limits High to Vin 0.8 V and no bench forces High above it.
     - The operating limits in ``doc/datasheet.md``.
   * - 10
     - The CPU budget was low.
     - minor
     - The plan expects 20 to 30 minutes for a whole CI run on eight cores.
     - The CI time in each closing note.
   * - 11
     - No binding row needed the real comparator to report below at slow and cold, so a comparator stuck
       at 1 or tripping at 0.75 V on Vout1 at ss_cold would pass every row while the chip kept Normal at
       Vin 0.6 V.
     - serious
     - The steady bench takes every decision from the core's own transistor comparator, strobed at 2 MHz, at
       all nine corner and Vin points, and measures the pick only after the strobe has stopped.
     - The steady bench's rows at every corner and Vin (``vout1_low`` fails if Normal is kept at 0.6 V).
   * - 12
     - Inside the core at ff_hot, Normal 0.5 MHz, Vin 0.8 V, the input counter ran B at 358 to 375 ns instead of
       500 ns, every decision read below and the rule picked 1 MHz. Both transmission gates of its first
       flip-flop conducted together on the slow edges of the input inverter, a race that the integration
       step decided.
     - serious
     - Every counter and ring flip-flop runs on two clocks that never overlap, and the counter is a Johnson
       counter on the same two phases. Decks that hang on a count or a decision run at reltol 1e-4.
     - The project's row ``clock_count`` (function bench, worst period error of ph0 and the logic clock) at every
       corner, the steady bench's pick at ff_hot, and the runs at both reltols in ``doc/blocks/clock_generator.md``.
   * - 13
     - reltol 1e-4 doubled the whole-core run time, and CI must fit a 2-core machine in 120 minutes.
     - serious
     - KLU and a 20 ns largest step in the transient decks; a steady bench that runs only the settings its
       answers leave open (one run at a Normal pick, two at a High pick); a startup run that stops 6 us after
       done; xtrtol=7 in the decks that hold the logic, where ngspice otherwise tightens its truncation
       tolerance seven times.
     - ``doc/simulation.md`` (settings against a ten times tighter reltol, xtrtol 1 against 7, the shorter
       runs) and the CI time in each closing note.
   * - 14
     - Calibration runs once, so a chip that picked High at Vin 0.65 V keeps High when the light rises to 1.0 V.
       Vout1 then heads toward 1.9 V and the top plates toward 2.0 V.
     - serious
     - No circuit fix yet. The operating limit (recalibrate by pulsing enable when Vin rises past 0.8 V in
       High) is stated in the README, and a tracking mode is for later work.
     - ``make light-rise`` (the light rise bench at tt), recorded in ``doc/light_rise.md``. The logic kept
       High, Vout1 settled at 1.96 V and the top plates reached 1.98 V.
   * - 15
     - startup_time took the last upward crossing of 0.95 V, so a final fall below 0.95 V without a new rise
       passed.
     - minor
     - The figure becomes the whole run when Vout1 or done falls back after the ready time.
     - The startup bench at every corner (``vout1_after_min_v``, ``done_after_min_v``).
   * - 16
     - The offset and comparator benches drove the reference through 3.0 pF while the core has 5.5 pF, so the
       kickback was not the core's.
     - minor
     - Both benches use the core's network, 10 kOhm and three 30 um MIM units, one network for each comparator.
     - ``comparator_offset`` and ``comparator_trip``.
   * - 17
     - The steady bench read a decision as above or below vdd/2 and accepted mid-rail values.
     - minor
     - It reads every decision with the level reader that refuses values within 20% of vdd/2.
     - ``tests/test_picks.py`` (the level reader) and the steady bench at every corner and Vin.
   * - 18
     - An overlap of tin and tout1 shorts Vin to Vout1, and of bin and bgnd Vin to ground, and the phase cells'
       dead time has 8 to 9% sigma.
     - serious
     - None needed so far: the smallest gap stays above 3 ns.
     - The project's row ``nonoverlap`` (smallest gap at the power-switch gates, 20 fixed-seed samples at
       every corner).
   * - 19
     - The comparator bench took the first rising edge of above as the trip. With a 20 ns step a slow decision
       at ss and 0 C let the latch flip for a few ns while its inputs were idle, so the trip read 25 mV low.
     - minor
     - The comparator bench runs at a 1 ns step, and both trip benches read above just before the next strobe
       edge, as the logic does.
     - ``comparator_trip`` at every corner and the crossings in ``doc/crossings.md``, ``comparator_offset``.
   * - 20
     - With force_en floating, the mode and freq outputs of a gate netlist read X during reset, because the
       override multiplexer selects on an unknown.
     - minor
     - The override is gated by rst_n, so the outputs show the reset setting during reset whatever the force
       pins do. force_en must still be driven once enable is high, and the datasheet says so.
     - ``logic_reset`` (the Icarus reset test, every input held at 0, 1 and X).
   * - 21
     - Start-up from discharged outputs at Vin 1.0 V, ff_hot: the tin and bin bootstraps hold their gates at
       vin + 0.85 vdd while the inrush holds the plate far below vin, 2.30 V gate to plate on bin 3. A capacitor
       in role 1 is charged backwards while Vout1 is still below Vin, and in role 2 its grounded bottom plate puts
       its top plate below ground.
     - serious
     - Each bootstrap follows its own plate instead of vin. tout2 waits for bgnd's gate, and in High tin waits for
       it too. While enable is low every tin and tout1 closes, so Vout1 starts from Vin.
       bgnd is 10 um. Met at tt (1.948 V) and ss_cold (1.746 V), missed at ff_hot (2.125 V), where the gates sit at
       the limit and the bottom plates dip below ground in every cycle. The row is on the pending list.
     - The project's row ``oxide_stress`` (restart 0, every corner), and the planted fault
       ``bootstrap_reference_vin``, aimed at ``oxide_stress_typical``, the same figure at tt, where the row
       holds.
   * - 22
     - Re-enable after a High pick at Vin 0.65 V, ff_hot: every capacitor holds about Vin and the ring restarts
       in a Normal phase whose series pair sees twice Vin across Vin, so a bottom plate is driven to -0.18 V and the
       off ser and bin PMOS see 2.16 V.
     - serious
     - While enable is low every ser closes, once the phase switches have opened, so each pair of capacitors
       empties around its own loop. bgnd stays open, because a loop grounded through it pulled a bottom plate to
       -0.25 V. The datasheet asks for at least 1 us of enable low. Met at tt (1.867 V) and ss_cold (1.697 V),
       missed at ff_hot (2.042 V).
     - ``oxide_stress`` (restart 1, every corner).
   * - 23
     - Normal had no upper Vin limit in the datasheet, but its top plates pass vdd at 1.62 V near Vin 1.08 V and
       Vout1 reaches 1.60 V near 1.09 V.
     - minor
     - The datasheet gives Vin 1.08 V as the limit for Normal.
     - The datasheet's operating range (hand estimate, not simulated).
   * - 24
     - The stage's layout script and block document gave the wrong reason for the bottom plate facing the
       substrate. t_i and b_i move together, because the capacitor's voltage hardly changes within a phase, so the
       plate's 0.7 pF costs the same on either plate.
     - minor
     - The reason is corrected in both. The choice stays.
     - Reading only.
   * - 25
     - The stage's vdd and vss were labelled only at the top of its spine, so the lower quadrants reached them
       through about 330 um of narrow metal3 (16 to 32 Ohm), which capacitance-only extraction hides.
     - minor
     - Both supplies are labelled and strapped at both ends of the spine, and the spine's metal was widened
       (estimated 8.9 Ohm on vdd and 3.2 Ohm on vss from end to end, from sheet resistance).
     - ``drc``, ``lvs`` and ``pex`` of ``signoff/power_stage.toml``.
   * - 26
     - The flow took the minimum input delay on above from a 10 mV decision at ff_hot (2.0 ns), not from the
       fastest decision the comparator can make, and the hold slack was 0.21 ns.
     - minor
     - The minimum is 1.2 ns, under the fastest decision measured: 1.335 ns from clk_logic to above, above
       falling with inp 500 mV under inn, ff, 1.98 V, 0 C (schematic). The flow's worst hold slack stays 0.213 ns
       on another path, and the above path's hold slack is 1.26 ns at the fast corner.
     - ``flow_slack_fast``, and the comparator's fastest decision in ``tools/records.toml``.
   * - 27
     - On a fresh clone ``make sim``, the README's first command, failed, because the stage's layout was built
       only by ``.ci/run``.
     - minor
     - ``make sim`` and ``make test`` build the layout and the co-simulation library themselves, and ``.ci/run``
       calls ``make test`` alone.
     - CI on a clean clone.
   * - G1
     - ser's NMOS closed onto a bottom plate below ground: at the edge from role 3 to role 0 its gate rose to vdd
       while b_i sat 26 mV (every cycle) to 0.14 V (first dump) below ground, 2.01 to 2.12 V at ff_hot.
     - serious
     - ser's NMOS gate is driven by an inverter with a weak pull-up (0.42/0.6 um), so it reaches vdd about 2 ns
       after tin has lifted the floating plate. ser is on only in Normal's role 0, so the late edge applies to that
       role alone.
     - ``oxide_stress``, cases 0 and 1.
   * - G2
     - In High, tin's bootstrap could close onto a top plate still near 2 Vin, and an interlock reading bgnd's
       gate at vgate would leave both its devices partly on.
     - serious
     - tin's NMOS waits in High for a vdd-level copy of bgnd's command, made by an inverter with a weak pull-up so
       that it rises about as late as the loaded gate. tout2 waits for the same copy.
     - ``oxide_stress``, cases 1 and 2.
   * - G3
     - A rail taken from Vout1 is missing at start-up, and the enable-low state was the only time the capacitors
       were emptied and Vout1 brought to Vin.
     - serious
     - bgnd's and gb_ser's levels come from vgate, a diode-connected nfet_01v8_lvt rail with a 3.6 pF reservoir
       that exists whenever vdd does. The clock generator holds the ring for three more B periods after enable
       (run, 1.75 us after enable), and the driver runs its emptying sequence while run is low.
     - ``startup_time`` from Vout1 at 0 V at the enable edge, ``oxide_stress`` case 0, and the vgate deck in
       ``tools/records.toml``.
   * - G4
     - Pull-ups on a low rail have almost no drive at Vin 0.6 V and ss_cold if their n-well sits on vdd.
     - serious
     - Each last inverter on vgate or vin has its PMOS source and n-well on that rail (drv_inv_low, drv_inv_bgnd,
       drv_inv_vin), and bin's PMOS pull-up is 2 um.
     - ``switch_resistance`` at ss_cold and ``nonoverlap``.
   * - G5
     - A rail on Vout1 would follow a fixed setting's overshoot.
     - minor
     - vgate does not follow Vout1. The High limit of Vin 0.8 V stays in the datasheet.
     - The datasheet's operating limits.
   * - G6
     - High near Vin 0.8 V was never simulated for stress, and there the bin bootstrap's turn-on signal at vdd faces
       a base kicked below a bottom plate that is itself below ground.
     - serious
     - The stress bench has a third case, High forced at Vin 0.8 V and 2 MHz from precharged plates. Moving the
       bootstrap's turn-on devices to a copy of on at vgate, with the turn-on ordered inside the cell, was tried
       in twelve attempts (``doc/failures.md``). The best brought ff_hot from 2.120 to 2.082 V for about 0.6 uW of
       digital power, so it was not kept, and oxide_stress stays open at ff_hot.
     - ``oxide_stress`` case 2 (met at tt and ss_cold, missed at ff_hot).
   * - G7
     - After a short enable-low pulse, run returns with enable: clkgen_dffr's reset forces only gate outputs.
       Enable high at power-up leaves the logic unreset.
     - serious
     - Datasheet: enable low at power-up; minimum low time unmeasured.
     - No bench.
