=============================================
Paired-Edge Entropy Source, Design Review
=============================================

The plan was reviewed before design by reviewers who had only the
requirements and the plan, and a second reading of the plan added R9 and R10.
Each finding is a failing case worked through by hand. The first cut was
reviewed again once it ran, which added R11 to R20, and the redesigned race
path was reviewed by hand and with the reviewer's own decks against the
requirements and the changed plan alone, which added R21 to R28. The faster
tail sources, the new restoring inverter and a trial reference at the tail
level added R29 to R36, of which R30 to R34 came from a reviewer's decks
against the requirements and the changed plan. The closing of the carry and
unit-ratio rows, the model stage and its CPU time added R37 to R40, found in
the runs named with them. A review of the netlists, benches, layout, model
and flow once the drawn core and the model ran in CI added R41 to R56 and
R65. R49 to R51 were then taken up in the layout. R66 came from a schematic run
of the trim deck at iref 7.6 uA outside the project's benches. Part of R49, the split
of the racing devices, and R54, on drift after the search, stand in
``signoff/pending``. R57 to R64 came from a review of the plan for a
tracking mode and health tests, which are not built. The table below gives the
case, its severity, the fix taken and the test or run that covers it. A row
of the project's own configuration is named as ``BENCH.FIGURE``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A series starving NMOS of 25 um2 sits in triode at 0 V and holds about
       190 fF of channel charge, which the starved node shares when the edge
       rises, so the trim moves D by a few ps at most.
     - blocks trim reach and every search row
     - Current-steered stage: the tail source stays saturated and a
       minimum-size switch pair steers its current from VDD to the starved
       node.
     - Row tail_swing (``trim.tail_swing_mv`` at most 50 mV) and the trim rows,
       at tt, ss_cold and ff_hot.
   * - R2
     - The span was taken with the base current alone, but each side carries
       the base current plus its share, which gives 39 ps at a 15% lower D0.
     - blocks trim_reach_low and trim_reach_high
     - Exact law in the budget, base current 14.4 uA, full scale 2.8 uA,
       LSB set from the simulated dD/dI.
     - ``trim`` bench at the three corners; ``make crossings`` ran it at
       five crossings, ff at 1.08 V and 105 C among them, on the earlier
       trim bench that read the second edge (design notes 7.1).
   * - R3
     - A strobe replica at the same current as A and B fires together with the
       latch reset, so the StrongARM evaluates while q and qb return high.
     - blocks function_typical and function_corners
     - Replica pull-up at twice the current, so the strobe leads the reset by
       half the pull-up delay.
     - Rows strobe_window (at least 2.1 ns) and strobe_lead (at least 0.1 ns)
       from the ``resolution`` bench at the three corners, and their rows
       strobe_window_mismatch and strobe_lead_mismatch over the 30 seeds at
       tt. ``make crossings`` runs the trim, bias, start-up, latch and
       StrongARM benches at the sf and fs crossings, not the
       ``resolution`` bench of these rows (design notes 7.1).
   * - R4
     - With the kit's mismatch the first plan's current sources, trip point
       and PMOS outputs gave about 12 ps of peak offset against the 10 ps row.
     - blocks peak_offset
     - D0 cut to 280 ps, one shared tail gate, tails of 50 um2, half of the
       node capacitance in the restoring gate.
     - 30-seed run of peak_offset on the ``resolution`` bench at tt. The
       first cut gave 12.08 ps on the schematic (design notes 2.11); after
       the redesign of the race path (design notes 2.13, 2.14, with the
       per-group mismatch run ``make mismatch-groups``) the row is met on
       the extracted core, 6.14 ps over the 30 seeds at tt (CI run at commit
       8e22361), with the clock edge at the pin's limit.
   * - R5
     - Per-side diodes put 0.5 pF on the bias gates and settled over 5 to
       12 ns, so a sweep changing code every 10 ns read the carry as a
       reversal.
     - blocks trim_monotonic and trim_step
     - DAC sinks add their current at the tail nodes, so no gate moves, and
       each trim code starts from its own operating point.
     - Row code_settling (``hold.hold_delta_max_ps`` at most 0.1 ps): D two
       cycles after the change against D of the new code from its own
       operating point, at 31 to 32, 63 to 64 and 95 to 96.
   * - R6
     - A 1:1515 ratio of a narrow unit against a wide reference drifts with the
       narrow-width term, giving 0.51 to 1.2 ps steps over corners.
     - blocks trim_step and trim_reach
     - Tail sources and DAC units from identical unit devices in whole-number
       ratios.
     - Row unit_ratio (``bias.unit_ratio_error_pct``) at the three corners.
   * - R7
     - 127 DAC cells with their own drivers put CI near 190 CPU minutes.
     - degrades the 30-minute aim
     - Seven binary sinks, one driver a bit, short runs per code.
     - CPU time of each bench at ss_cold in the design notes, and the wall
       time of a whole CI run.
   * - R8
     - The min-entropy assumed a residual of half a step, but the search can
       end a whole step from the peak, where it falls to 0.25 bit.
     - degrades min_entropy and noise_sigma
     - Report the worst over peak positions across one step and over seeds.
     - Row min_entropy, the worst of 100 model runs (20 seeds at five peak
       positions across one step) in the ``search`` bench at every corner
       (design notes 8.3).
   * - R9
     - A strobe formed by inverting stage S falls about 30 ps after the latch
       inputs rise, so the StrongARM precharges while the latch decides and its
       kick, which depends on the previous bit, couples into q and qb.
     - correlates successive bits, no locked row sees it
     - Strobe = NOR(stage S output, edge_s), with equal dummy NOR inputs on
       edge_a and edge_b, so precharge ends before the race.
     - Row precharge_lead (``resolution.precharge_lead_ns`` at least 0.15 ns)
       at the three corners and precharge_lead_mismatch over 30 seeds at tt,
       and row history (``latch.history_abs_ps``, peak after a 1 against
       after a 0) at the three corners without mismatch.
   * - R10
     - With 1% on the 64-unit sink the 63 to 64 carry step has a sigma of
       0.9 LSB, so about 38% of parts exceed 1.0 ps and 13% step backwards,
       while the trim bench runs without mismatch.
     - blocks trim_step and trim_monotonic on real parts
     - DAC units sized for a carry step sigma near 0.1 LSB.
     - Rows carry_step and carry_monotonic on the ``carry`` bench, 30 fixed
       seeds at tt and at ff_hot.
   * - R11
     - peak_offset sigma 12.08 ps over 30 seeds at tt on the first cut. The
       steering switches (8.16 ps) and the restoring inverters (7.72 ps) led.
       The common node rested at a level set by the dump threshold and
       raced at one set by the steering switch, the steering edge came
       through two minimum gates, and the ramp slowed to about 1 mV/ps at
       the trip.
     - blocks peak_offset
     - Race switch on the splitter edge, arm switch below it, dumps to a
       shared rest rail, tails at 28.8 uA, restoring inverter of 0.42 um2
       (design notes 2.13 to 2.15).
     - ``make mismatch-groups`` (design notes 2.14) and peak_offset, 30
       seeds at tt on the extracted layout.
   * - R12
     - ``make`` on a fresh clone ended in a make error although the search
       converged and streamed, because ``signoff sim`` exits 1 while the
       model rows of the ``search`` bench have no figure.
     - degrades the main job
     - The main target judges the run by the bench's own figures against
       the limits of search_residual, function_corners and
       function_typical, and fails on a missing or unparsed figure.
     - ``make`` on a fresh clone, and ``tests/test_judge_search.py``.
   * - R13
     - A clean-clone CI took 147 CPU-minutes on 8 cores, 14 of them for the
       trim bench at one corner and 7 for the search bench, before layout
       and extracted runs add theirs.
     - degrades the 30-minute aim, and can stop landing on 2 cores
     - Shorter transients with every check kept: fewer cycles from the
       operating point where the figure allows it, breakpoints only around
       the measured edge, an own-operating-point reference for the hold.
       Not enough: with both blocks extracted the CI run took 31.7 minutes
       and 233.7 CPU-minutes, listed in ``signoff/pending``.
     - CPU time of each bench at ss_cold, and of the whole CI run, in the
       design notes (5.5 and 5.6).
   * - R14
     - bias_dac of the first cut settles to 1% 20 us to 29 us after iref, while the
       search takes 0.63 us, so a search released at power-up finds no trim.
     - weakens search_residual and function from reset
     - trim_search waits 4096 cycles after reset before its first step,
       and the pins in the README state the wait.
     - Row bias_startup on the ``startup`` bench at the three corners, and
       the wait in the RTL and co-simulation tests.
   * - R15
     - The carry rows ran under mismatch at tt only, while the first cut's
       nominal step was largest at ff_hot (0.91 ps).
     - weakens trim_step and trim_monotonic on real parts
     - Carry rows under mismatch at a second corner. The redesign moved the
       largest step to ss_cold and made ff_hot the smallest, so the second
       corner is ss_cold.
     - carry_step and carry_monotonic, 30 seeds at tt and ss_cold.
   * - R16
     - strobe_lead, precharge_lead and history were said to hold under
       mismatch, but their rows judged one nominal run.
     - weakens the strobe and history claims
     - Sampled rows for the strobe figures, and design notes 1.2 states
       that history runs without mismatch.
     - strobe_window_mismatch, strobe_lead_mismatch and
       precharge_lead_mismatch, 30 seeds at tt.
   * - R17
     - bit_setup was taken against a strobe from a fixed source, which rises
       about 0.4 ns earlier than the core's strobe at ss_cold.
     - minor
     - bit_setup is measured from the clock edge in the whole circuit.
     - Row bit_setup on ``search.bit_setup_ns`` at the three corners.
   * - R18
     - The trim bench loaded q and qb with inverters in place of the
       StrongARM, whose kickback and load differ.
     - minor
     - The trim bench loads q and qb with strongarm_ff.
     - Trim rows at the three corners.
   * - R19
     - The noise estimate integrates from 1 MHz, so it holds flicker noise
       that no search follows, and it leaves out the latch's own noise.
     - weakens noise_sigma and min_entropy
     - The model's sigma is the starved stages' noise above 100 MHz with the
       kT/C noise of the node, and the part below is printed as
       model_drift_ps (design notes 8.2). The latch's own noise is not
       estimated yet and stands in ``signoff/pending``.
     - ``search`` bench at every corner, figures model_sigma_ps and
       model_drift_ps, and row min_entropy.
   * - R20
     - The kit draws its absolute width spread once per instance, so a
       multi-finger DAC bit or tail gets 1/sqrt(ng) of its width spread.
     - minor
     - Stated in the design notes beside the carry budget. The extracted
       layout draws each finger.
     - Carry rows, and peak_offset on the extracted layout.
   * - R21
     - In the reviewer's reconstruction of the redesign (ideal bias
       sources, no sense amplifier) the step at ss_cold was 1.06 ps, because
       the planned 0.97 ps had been scaled from an older run on paper.
     - blocks trim_step
     - Every DAC setting is now taken from the ``trim`` bench on the
       netlists with the StrongARM load and the extracted blocks.
     - Rows trim_step, trim_reach_low and trim_reach_high at the three
       corners.
   * - R22
     - The gain of D against the code varies by 1.63 from ss_cold to the
       ff 1.32 V -40 C crossing in the reconstruction, above the 1.59 that
       a fixed-ratio DAC can span between the step and reach rows.
     - blocks trim_step or trim_reach at a corner or crossing
     - The rest rail rises with the trip point at tt and ff_hot (narrow rest
       diodes), which cut the ratio of the three corners from 1.27 to 1.12
       on the schematic (design notes 2.15).
     - Trim rows at the three corners, and ``make crossings`` (design notes
       7.1).
   * - R23
     - The trip occurs after the starved node has merged with the common
       node, so the gain is set by how far the trip lies below the common
       node's rest level, and D is sensitive to the restoring PMOS threshold.
     - degrades peak_offset and the gain spread
     - Partly addressed by R22. The common node still follows the starved
       node near the trip, which is why the restoring inverters lead the
       group table.
     - ``make mismatch-groups``.
   * - R24
     - The tail units are at the edge of saturation at 0.21 V, so the tails
       carry 27.1 uA rather than 28.8 uA and the DAC-to-tail ratio is 6 to
       12% above its whole-number value over the corners.
     - degrades unit_ratio
     - Not fixed in the tails. Wider and shorter tail units restored
       saturation but raised the gain spread to 1.67 to 1.70 (design notes
       2.16). The DAC is now fed at the tail level (R38), which meets the
       row.
     - Row unit_ratio at the three corners: 2.02%, 2.59% and 2.14% at tt,
       ss_cold and ff_hot (``signoff sim`` of the ``bias`` bench, design
       notes 2.26).
   * - R25
     - The PMOS feeding the rest-rail diodes has 38 mV across it at ss_cold,
       so the rail follows VDD there rather than the diode stack.
     - minor
     - Kept, because the rail's rise with the trip point at the other
       corners narrows the gain spread (R22). Its feed is now about 1 uA.
     - Trim rows at ss_cold.
   * - R26
     - The starved node overshoots VDD when the edge rises, to 1.66 V at the
       ff 1.32 V -40 C crossing, above the kit's 1.6 V gate limit on the
       restoring NMOS for a few tens of ps.
     - minor
     - Not fixed in this version. The kick comes from the race switch and
       precharge switch overlap.
     - None yet; the overshoot is recorded in design notes 7.1.
   * - R27
     - The D-at-mid-code proxy leaves out the latch's own offset, and a
       60-seed sigma has a 95% upper bound 1.22 times its value.
     - minor, a risk for peak_offset
     - peak_offset is judged on the swept peak of the extracted layout.
     - peak_offset, 30 seeds at tt on the extracted layout.
   * - R28
     - Little power margin: the core without the sampler averaged 228 uW in
       the reconstruction.
     - minor, a risk for power
     - The cascode and rest-rail feeds were cut to about 1 uA and stage S
       to a quarter of the tail current.
     - Row power at tt on the extracted layout.
   * - R29
     - After a code change the tail nodes settle with a time constant of
       about 3 ns, since the channel of the 36 um by 15 um tail source loads
       them near the edge of saturation, and D two cycles later is 0.41 to
       0.80 ps from its settled value.
     - blocks code_settling
     - Tail sources of the same W/L at 21.6 um by 9 um (design notes 2.19).
     - Row code_settling (``hold.hold_delta_max_ps``) at tt, ss_cold and
       ff_hot.
   * - R30
     - With a reference at the tail level, unit_ratio still reaches 6.1% at
       ff_hot, because the DAC sinks work at the tail level while the DAC
       diode works at bias_dac, about 2% per 100 mV.
     - major for unit_ratio
     - The trial reference was not kept (R32); the DAC feed at the tail
       level of R38 meets the row.
     - Row unit_ratio at the three corners (R24).
   * - R31
     - The start-up bench fed iref from an ideal source with 10 Mohm across
       it, so the pin rose to 6.4 V during start-up and 70 nA flowed before
       the step.
     - minor
     - The bench feeds the pin from a PMOS mirror (design notes 4.9).
     - Row bias_startup at tt, ss_cold and ff_hot.
   * - R32
     - In the trial reference the cascode of the reference left saturation
       at ff_hot and its gate replica sat 17 mV from the pair's cascode gate.
     - minor
     - The trial reference was dropped, because its operating point did not
       converge at ss_cold (design notes 2.21).
     - Not applicable to the kept plain reference.
   * - R33
     - The power row had 1.8% margin with the trial reference.
     - minor
     - With the plain reference the extra 1 uA branch is gone.
     - Row power at tt on the extracted layout.
   * - R34
     - The A and B tail rows share a centroid but not their second moments,
       and stage S's tail has narrower fingers than the reference, so it
       carries a few percent off its share.
     - note
     - None needed: stage S only times the strobe, and a quadratic gradient
       leaves a residue far below the random spread.
     - Strobe rows at tt, ss_cold and ff_hot.
   * - R35
     - A 30-seed sample of the offset moves by half its value when the
       draws shift, since single seeds reach 20 to 28 ps where the starved
       node trips near its merge with the common node.
     - major for peak_offset
     - Restoring inverter of 3 um by 0.2 um PMOS and 0.4 um by 0.6 um NMOS,
       mid inverter and dump drive at 0.2 um, and the starved-node column
       kept clear of the dump drive (design notes 2.20 and 6.4).
     - Row peak_offset, 30 seeds at tt on the extracted layout, and
       ``make mismatch-groups``.
   * - R36
     - Device comments still gave the currents and finger widths of earlier
       versions.
     - note
     - Comments corrected with the device changes.
     - Read against the netlists.
   * - R37
     - The carry steps under mismatch follow the DAC's own static steps,
       and the binary 63 to 64 carry sets bit 6 against bits 0 to 5, a
       spread of sqrt(127) units of 1.65%, so carry_step reached 1.13 ps
       at ss_cold.
     - major for carry_step
     - A DAC of 15 segments met the row at 0.918 ps but cost about 70% of
       the CPU time of every bench that holds the DAC, beyond the CI
       budget, so it was not kept (design notes 2.24). The redrawn delay
       pair brought the nominal carry at ss_cold to 0.645 ps and the row to
       0.889 ps with the binary DAC (design notes 6.10).
     - Row carry_step, 30 seeds at tt and ss_cold.
   * - R38
     - The DAC diode took its current from the pull-up diode while the
       sinks work at the tail level, and the tail units near the edge of
       saturation carried 3% to 10% less than their share.
     - major for unit_ratio
     - The DAC is fed from four tail units held near the tail level by a
       self-cascode gated by bias_n, with no loop, and the DAC diode has
       44 units (design notes 2.23).
     - Row unit_ratio at the three corners and the five crossings, and the
       trim rows.
   * - R39
     - A planted fault of a model row reruns the ``search`` bench at every
       corner, and the model stage adds block decks to each run, which
       pushes CI past its CPU budget.
     - degrades the CI budget
     - The model's latch bisection has 8 steps, the model's trim path takes
       D at the second edge (design notes 8.5), and the block decks run
       beside the whole-circuit run. CI still took 183.6 CPU-minutes at
       commit d4883c8. The trim bench now reads settled D in one longer run
       (R43), and the carry and resolution decks set each code without a
       reset, 18% and 12% less CPU a run. CI took 189.6 CPU-minutes at
       commit 8e22361, 210.8 at 911e467 and 177.1 at 658f036, and 149.4 at
       7176de4 in 27.7 minutes, 145.8 at 8e6fff2, 151.9 at 3b6e819 and
       170.7 at bc4ecda in 33.4 minutes and 183.1 at 0f3127a in 33.6
       minutes with the same figures, so the machine's speed moved by up
       to 26% between runs; the CI time stands in ``signoff/pending``.
     - The CI run's closing times line (design notes 5.9 to 5.11).
   * - R40
     - With a fresh sigma of about three steps, the last decisions of the
       noisy search are close to a toss, so the model's search ends up to
       2 codes from the peak, at the limit of model_convergence.
     - minor for model_convergence, degrades min_entropy
     - None in the circuit: the search is fixed at 16 bits a step. A final
       choice between the code and its neighbour is a later mode.
     - Row model_convergence at every corner (design notes 8.3).
   * - R41
     - The power bench held code 64 with no noise, so the bit never changed
       and the StrongARM's slave and the bit's load never switched; a
       random stream adds about 2.1 uW, and the charge into the clock pin
       was stated nowhere.
     - blocks power
     - The bench holds code 64 with a seeded noise current (trrandom, seed
       7) sized from the fresh sigma of .noise, prints the fraction of
       cycles in which the bit changed (0.44), and prints the clock pin's
       charge apart. On that stream the core drew 253.3 uW at iref 8.4 uA;
       the pull-up bias feed was cut from 20 to 4 tail units, found from
       the supply current by block (design notes 2.25). The bit_setup miss
       that followed was answered in splitter chain S, not in the bias
       (design notes 2.27).
     - Row power (``power.total_uw``) at tt with iref at 8.4 uA;
       ``make power-split`` outside CI.
   * - R42
     - ``trim_search`` kept 38 flip-flops clocked at 200 MHz after done,
       about 190 to 270 uW by the kit's Liberty, an estimate.
     - degrades the IP's power in use
     - The search clocks every flop through the kit's clock-gating cell
       sg13g2_lgcp_1, enabled by the inverted done flop. The flow reports
       the logic's power at tt from the kit's typical Liberty, with
       activity from a VCD of the routed netlist around the model streaming
       after done.
     - Rows logic_power (``flow.logic_power_uw``, at most 10 uW),
       logic_bench and logic_reset.
   * - R43
     - The trim bench read D at the second edge after each code's operating
       point, while D still moved about 0.02 ps an edge, so the settled
       reach at ff_hot was about 41.0 ps, not 41.67 ps.
     - weakens trim_reach
     - One run: code 0 settles for 30 rises, a counter steps the code every
       two cycles, and each code is read at the second rise after its step,
       which ``make trim-settle`` shows within 0.006 ps of the sixth (design
       notes 4.11). A read at the first rise was tried first and was up to
       0.8 ps off. The DAC diode went from 44 to 42 units to keep the reach
       at ff_hot (design notes 2.26); the CI run at commit 8e22361 gave
       40.99 ps there, 0.99 ps of margin.
     - Trim rows at the three corners; ``trim.settle_ps`` printed;
       ``make trim-settle`` outside CI.
   * - R44
     - The model started from typed-in tt values and fell back on them
       silently when a plusarg was missing, so runs with no parameters
       passed every model row.
     - blocks model_code, model_peak, model_convergence
     - No parameter has a default: a missing or unparsed plusarg is a fatal
       error and the model prints every value it used. A row of the
       project's own compares the model's trim law with D of the
       whole-circuit sweep at its nine codes.
     - ``tests/test_model.py`` (a dropped or garbled plusarg must fail);
       row model_law (``search.model_law_error_steps`` at most 0.25) at the
       three corners.
   * - R45
     - model_convergence measured the residual against the model's own peak
       from the same law, so a law without its offset still passed.
     - blocks model_convergence
     - The peak of each offset run comes from the parameters by its own
       formula, 64 - (offset + d_mid - d_peak) / step with the cubic term,
       and must lie within codes 1 to 126.
     - ``tests/test_model.py`` (a law without the offset must fail) and
       ``tests/test_model_run.py``.
   * - R46
     - model_convergence ran one noise seed, and the logic bench's noisy
       cases ran at 1.0 ps against a simulated 2.09 ps.
     - blocks model_convergence, honestly measured
     - The row takes the worst over the 20 seeds of min_entropy at each of
       the four offsets, and the search bench prints the residual's
       distribution. The logic bench's noisy cases run at 1.0, 2.1 and
       3.0 ps.
     - Row model_convergence at the three corners; the logic bench.
   * - R47
     - The planted model fault moves only the transistors, and nothing
       plants a slip on the path from the block decks to the model.
     - minor
     - The tests of R44 cover that path. A slip in a block deck fails the
       law row or the model's own checks (a trim deck whose code does not
       move stopped the search bench with "the trim law does not rise",
       design notes 4.13), and ngspice error lines now fail the bench.
       The present fault moves model_code (design notes 8.4).
     - The R44 tests, ``tests/test_search.py``, and the fault
       latch_inputs_crossed in CI.
   * - R48
     - The flow constrained raw_bit 1.0 ns after the edge while bit_setup
       allows 4.0 ns, and at 4.0 ns the path to the code kept 0.005 ns.
     - weakens flow_setup on the real path
     - raw_bit passes through one flop before the tally, and the flow sets
       its input delay at 4.0 ns. The search waits three cycles after each
       code step, so every bit counted was still decided two rises after
       the step.
     - Rows flow_setup and flow_hold; the logic bench.
   * - R49
     - The delay stages are mirrored about the cell's axis, not
       common-centroid: A and B devices sit 8 to 39 um apart, and the tail
       rows give A and B unequal neighbours.
     - weakens peak_offset on silicon
     - In part. The tail array is ten rows of A B and B A fingers about
       stage S's pair, one centroid for all three tails, with a dummy at
       every row end. The racing devices stand beside the axis, 4 to 16 um
       apart, with dummies against every group. They stay whole and
       mirrored: three split drawings broke peak_near_zero, the trim span
       or the timing (design notes 6.8), so the split stands in
       ``signoff/pending`` (review_layout_centroid).
     - ``make layout-caps``; peak_offset, peak_near_zero and the strobe
       rows on the new extraction (design notes 6.9).
   * - R50
     - ``layout/rules.py`` misses a wide-metal violation beside a broken
       edge and counts untapped P+ islands as ties.
     - weakens the rule measurement
     - The facing pieces within a trial space are merged along the wide
       edge before the run test, and a tie is P+ Activ outside NWell and
       PWell.block that holds a contact.
     - pytest cases m1_padded_track, m2_staircase, untapped_island,
       tie_in_pwell_block and a case on each side of every limit.
   * - R51
     - The planted layout fault moves a tie by a jump no designer makes.
     - minor
     - Replaced by layout_ties_left_half, which gives every substrate tie
       rail of the delay pair half its width, so the rails end at the
       cell's axis and the right half of each NMOS row lies 27 um from a
       tie.
     - The faults check of ``signoff/delay_pair.toml``: the kit's LU.b and
       ``layout/rules.py``.
   * - R52
     - ``benches/judge_search.py`` judged the search figures against the
       limits, a second judge of what the sign-off checks.
     - minor
     - Removed. ``make`` runs ``signoff sim`` on the search bench at tt,
       prints its figures and takes its verdict from the exit status.
     - ``make`` on a fresh clone.
   * - R53
     - The strobe follows the falling clock edge, so the bit's arrival
       follows the duty cycle; the pins gave only 50%.
     - weakens bit_setup and the logic's setup in use
     - The pins give a duty cycle of 45 to 50%, and the benches alternate
       cycles at both ends, so bit_setup is the worse of the two. With R48
       the bit is registered before the search logic.
     - Row bit_setup (``search.bit_setup_ns``) at the three corners.
   * - R54
     - After the search the code holds while D drifts with temperature and
       supply under mismatch, by up to 2.9 ps, which biases the bits.
     - degrades the entropy in use; no row covers it
     - Not built yet: no tracking mode or health test; in
       ``signoff/pending`` (review_drift).
     - None yet.
   * - R55
     - Clock slew turns into offset through the splitter, and the pins gave
       no limit on the clock's transition.
     - weakens peak_offset in use
     - The pins allow at most 100 ps from 10 to 90%, and every bench drives
       clk from ``benches/lib/clock_drive.spice`` with that edge. With it
       the ``resolution`` transients first failed at their last point; they
       now end at 10.95 ns (design notes 4.12).
     - Row peak_offset over the 30 seeds at tt, extracted.
   * - R56
     - iref had no tolerance, and power follows it; entries of this table
       were out of date.
     - weakens power in use; minor for the table
     - iref is 8 uA +/-5% on the pins and the power bench runs at 8.4 uA.
       The entries R2, R3, R4, R24, R30 and R39 now say what is run and
       met.
     - Row power at 8.4 uA; this table.
   * - R57
     - Health-test cutoffs at alpha = 2^-20 fail a good source within seconds.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R58
     - A start-up test of 1024 samples before tracking judges the search's code.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R59
     - A tracking band of 48 counts leaves the code 0.7 step off too often.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R60
     - The tracking loop moves at most one step a window, slower than a fast drift.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R61
     - Health-test cutoffs off by one escape the listed checks.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R62
     - A biased stream is caught within one window in only about 95% of windows.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R63
     - XOR figures of the conditioning were wrong for an even count of bits.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R64
     - The min-entropy after a search 4 codes off was overstated.
     - on the tracking and health-test plan
     - None in this version: the tracking mode, health tests and
       conditioning are not built, and the specification leaves them to
       later work.
     - None yet.
   * - R65
     - A power bench with codes alternating across the flip point would
       flip all seven code bits and the slave every cycle, about 7 uW too
       much.
     - blocks an honest power row
     - Not done: the power bench holds one code and moves D with seeded
       noise (R41).
     - Row power; its toggle fraction.
   * - R66
     - iref 5% low gives 1.06 ps steps at ss, 1.08 V, 105 C (schematic);
       documents claimed +/-5% and 0.871 ps worst.
     - misstates trim_step in use
     - Datasheet section 3 and the iref pins state it; tables give 0.956 ps.
     - ``make crossings`` at 8 uA only.
