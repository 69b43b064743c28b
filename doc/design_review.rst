Design review
=============

The plan of the converter was reviewed before design work by reviewers who had no part in it and who
were given only the requirements and the plan. Each finding below was worked by hand on the plan, was
accepted, and changed the plan before the first circuit was drawn. A second reading of the plan added
case S1. No requirement was eased by any fix.

The status column says what the first cut of the circuit shows today. "Run" names the bench whose
figure covers the case; the figures themselves are in the README's results table, which names the run
that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A few decisions per frame have only microvolts of overdrive and resolve after the dump phase
       has begun, so a packet is delivered but not counted, or counted but not delivered.
     - breaks function
     - A flip-flop captures the comparator's answer into DEC after the decision time at 10 uV. DEC
       alone drives the plate-B switches and is the bit the counter samples.
     - comparator (decision at 1 mV, 10 uV and 1 uV); frame128 and dark128 dump_count_diff, held to
       0 by a project row
     - Built. dump_count_diff is 0 in every dark128 run (three corners, ten mismatch samples). frame128 stopped before its figures (see S2).
   * - R2
     - With the output window centred on the input device's VGS (about 0.25 V at ff, 70 C) the NMOS
       cascode leaves saturation at the window bottom, the loop gain falls below one and the phase
       margin cannot be measured.
     - misses a locked row
     - C_f is reset to VTH - V_IN with the OTA in unity gain and C_f's output plate on VTH, so the
       window is VTH +- 120 mV near mid-supply.
     - integrator_loop at both window ends, every corner
     - Built. integrator_loop meets the phase margin at both window ends at every corner and crossing; A beta is 14.6 dB at the ff, 70 C, 1.08 V crossing against the 15 dB budget.
   * - R3
     - The packet is C_cup (VREF - (V_IN - V_CM)). A plain diode replica for V_CM is about 5 mV off
       the cascoded input device and moves the packet by 1.6%.
     - misses a locked row
     - V_CM comes from a cascoded replica at the input device's current density and drain voltage,
       budgeted to +-2 mV.
     - packet vin_vcm_mv, held to +-2 mV by a project row; frame128 vin_vcm_mv
     - Built. vin_vcm_mv of the packet bench was 0.15 mV (tt), 0.31 mV (ss_cold) and 0.04 mV (ff_hot) in the block runs; see the README for the sign-off run.
   * - R4
     - A 3.6 fC packet fills 96.1% at 31 nA at the fast capacitor corner, one count inside the 97% row.
     - misses a locked row
     - A 3.7 fC packet at tt, with VREF chosen once from the packet bench at tt and used at every corner.
     - frame128 fill_pct at every corner
     - Built (VREF 0.31 V gives 3.71 fC at tt). fill_pct not yet measured, because frame128 stops before its last frame (S2).
   * - R5
     - The reset opens at T/2 of period 0 and the last counted decision is at (N - 1) T, so charge is
       integrated over (N - 1.5) T. A model on (N - 1) T counts one high at full scale.
     - erodes margin
     - Budgets and the model use (N - 1.5) T. Since the frame start detaches C_f rather than
       resetting it (E1), the photocharge of period 0 is kept and the window is (N - 1) T.
     - model_agreement and a known-answer model test whose count differs by one between the two
       windows (tests/test_model.py)
     - Fixed. The test and the model use (N - 1) T.
   * - R6
     - With the comparator referenced to V_CM, its kickback pulls V_CM down just as plate B leaves it,
       so every packet is about 3% short.
     - misses a locked row
     - The comparator has its own threshold line, VTH. V_CM serves only the cup.
     - packet, with the comparator clocked as at top level
     - Built. The comparison of the packet with and without the comparator was not run.
   * - R7
     - At 100 nA every decision fires and IN sinks about 0.5 V, which a slew-limited reset cannot
       restore in one half period, so the next frame reads far too high.
     - breaks function
     - IN is shorted to PDB at the start of period 0, and OVER flags a frame that fired on every
       counted decision. The first cut makes the short only after a frame that set OVER (see the
       design notes: a short in every frame added the IN-to-PDB offset times 5 pF to each frame).
     - overload recovery_counts (at most 1) and the OVER flags, project rows
     - Built, but open. OVER is set after the 100 nA frames at tt and ss_cold. The first 10 nA frame
       after them reads 39 against a steady 34 at tt (row missed) and 30 against 31 at ss_cold; the
       ff_hot run stops before that frame (S2).
   * - R8
     - Counts are whole numbers, so quantisation alone gives 0.5 to 0.97 count of endpoint error at
       the five test inputs, and the plan allotted nothing to non-linear error.
     - erodes margin
     - Non-linear charge error at most 0.3 count at tt. Each count and VINT at each frame end are
       printed, so the quantisation term can be computed from the measured packet.
     - frame128 (each count, vint_end per frame)
     - Built. Counts are not yet measured (S2).
   * - R9
     - The settling time constant is about 31 ns at ss_cold with real loads, the packet step is
       reduced by the finite loop gain, and the photodiode returned to PDB raises the loop crossover.
     - erodes margin
     - gm1 of at least 0.5 mS at the slow resistor corner, PDB decoupled, and the phase margin measured
       with the photodiode on the real PDB.
     - integrator_loop (crossover, A beta, pm_deg); packet (step and residue)
     - Built. gm1 is 0.43 mS at ss_cold (budget 0.5 mS) and the residue is 2.7% to 2.9% (plan under 1%); phase margin is above 100 degrees.
   * - R10
     - The noise row read the rms of an integer count, which measures where the input sits on the
       code rather than noise.
     - erodes margin (stretch)
     - Count noise is the rms of the unquantised charge error over Q_pkt, labelled an estimate from
       .noise.
     - model_sweep noise_counts_rms and its short test (model not built yet)
     - open, model not built
   * - R11
     - A packet sized for 95% fill at tt fills 105% at the fast capacitor corner and overloads.
     - breaks function
     - The packet is sized for about 84% fill at tt. The rows bound the fill to 78% to 92% at tt and
       70% to 97% at every corner.
     - frame128 fill_pct
     - Built. fill_pct not yet measured (S2).
   * - S1
     - A beta multiplier stuck in its zero-current state passes a start-up row that compares the
       current 20 us after the ramp with the final current of the same transient.
     - misses a locked row
     - The final current comes from a second bias instance held in its on state in the same deck,
       and the ramped instance's current must lie within 2 uA to 5 uA (project row).
     - bias_startup settle_err_pct and iref_ua
     - Fixed. settle_err_pct is taken against a second instance held on, and iref_ua (2.69 uA to 4.84 uA over the corners) is held to 2 uA to 5 uA by a project row.
   * - S2
     - Found in the first cut: the whole-circuit transients stop with 'timestep too small' within 2 ns
       after a rising clock edge, tens of microseconds into frame128, so its rows are not measured.
     - breaks verification
     - Not fixed yet. The design notes list what was tried.
     - frame128, overload, packet
     - Open, listed in signoff/pending. Carried on as C1 below.

First cut
---------

The first cut was read again as a design review, with two benches rerun. Its findings are below, in the
same form. "Run" names where the status was seen.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - No whole-circuit transient completes. frame128 at ff_hot stops 0.85 ns after a rising clock
       edge at 5.0 us, and packet at tt stops 0.1 ns into a clock edge at 21.8 us after its operating
       point had failed.
     - breaks verification
     - Cause found (design notes): a gate or latch that switches inside a long step makes Newton
       diverge until the kit's PSP model returns NaN, and ngspice retries every shorter step from that
       NaN iterate, because compiled (OSDI) models start from the last iterate and PSP has no voltage
       limiting. The remedy of the cause is in the tools. The decks step onto a grid of points repeated
       every clock period (benches/common/step_control.spice, included once from
       benches/common/simulator_options.spice), so every latch regenerates inside steps of at most
       about half its time constant. The packet bench starts its frame with a reset, so its operating
       point converges.
     - frame128, dark128, overload, packet at every corner; runs/diagnosis-2026-12-23-c1
     - Open as a 'tool:' item in signoff/pending, because the cause is in ngspice. With the grid every
       whole-circuit run of run signoff-2026-12-24-ci1 finished at the three corners and in the ten
       mismatch samples, overload at tt included, and so did three steady-input frames at tt
       (runs/steady-2026-12-24).
   * - C2
     - The long-L delay stages of pc_phases push their outputs up to 0.44 V above the supply at each
       clock edge, and the comparator's int_a and int_b reach 1.485 V at ff_hot.
     - erodes margin
     - Delay stages at L = 0.5 um, each timed by a MIM load; the phases and comparator benches print the
       worst excursion above VDD and below VSS of their nodes.
     - phases above_vdd_mv, below_vss_mv; comparator
       above_vdd_mv, below_vss_mv
     - Partly fixed. pc_phases, rebuilt with its own flip-flop, keeps its nodes within 115 mV of the
       rails at the three corners (phases bench, run signoff-2026-12-24-ci1); the internal stack nodes
       of the kit's NAND and AND gates reach about 0.16 V below VSS. The comparator's
       preamplifier outputs (amp_n, amp_p) are kicked 116 mV (tt) and 294 mV (ff_hot) above VDD when
       its second stage resets: open, listed in signoff/pending.
   * - C3
     - The dark count rests on the sign of the PDB-to-IN offset, which mismatch can flip (sample 1
       counts 2).
     - misses a locked row
     - Hold the sign with margin or cancel the offset, print PDB - IN in dark128, state the remaining
       offset current. A count is 3.7 fC over 12.65 us, 0.29 nA (not pA), so 1 mV across the 500 Mohm
       shunt is 2 pA, 0.007 count: the shunt current's sign cannot make a count. A change of PDB - IN
       during the frame moves 5.1 pF times that change onto the summing node, 1.4 mV per count.
     - dark128 pdb_in_early_mv, pdb_in_late_mv, mismatch run
     - Open. dark128 prints PDB - IN early and late in its frame and starts as the README's start-up
       paragraph says. In the same runs the mismatch samples count 0 above +0.8 mV of PDB - IN, 1 from
       -1.7 mV to +0.3 mV and 2 at -1.9 mV (sample 1), while PDB - IN changes by only about 0.1 mV
       over the frame. Cause found (runs/diagnosis-2026-12-23-c3, copies of the sample 1 deck): the decks
       release RST_N after 120 ns, before the integrator has once closed in unity gain (FRST rises at
       the first falling clock edge, RUG is FRST and CLK), so IN steps by about 5 mV in period 0; the
       photodiode couples the step onto PDB, and PDB's return over several hundred nanoseconds after
       period 0 moves about 1.5 packets of counted charge, in proportion to the replica offset. With
       RST_N held for 5.02 us the same sample counts 0 at the same -2 mV offset. Fixed (D2): the
       counter holds the integrator in reset for 8 clocks after RST_N, and all ten samples count 0 in
       run signoff-2026-12-24-ci1 (extracted core), sample 1 at -2.0 mV of PDB - IN included. The
       remaining input offset current (the shunt's 2 pA per mV of PDB - IN) is not stated in a
       datasheet yet.
   * - C4
     - The first 10 nA frame after overload reads 39 against a steady 34 at tt.
     - breaks function
     - The start switch (4 um) had a time constant of about 2 ns with the 5.1 pF photodiode, and the
       start pulse lasted about 10 ns, so e^-5 of the overload charge (about 0.5 V on 5.1 pF, 2.5 pC)
       stayed on the photodiode, about 5 packets. This cause is worked out from the figures, not seen in
       a waveform. The switch is now 8 um (about 1 ns) and the pulse 13 ns to 28 ns over the corners,
       inside the 50 ns reset.
     - overload recovery_counts
     - Open. In run signoff-2026-12-24-ci1 (extracted core) the first 10 nA frame after overload reads
       32 against a steady 30 at ss_cold (2 counts, against at most 1), 34 against 33 at tt and 34
       against 33 at ff_hot. The overload bench no longer stops at tt.
   * - C5
     - frame128 takes about 30 minutes on one core with its 0.2 ns step cap, against 15.
     - erodes the CI budget
     - Let the step grow once C1 is fixed, and check the counts against a tight run.
     - frame128 run time
     - Partly met (see D4). The decks step onto a grid that is fine only where the circuit switches,
       and pc_phases and the counter outputs have fewer devices. frame128 takes 17.9 to 18.7 minutes of
       one core alone and 22.7 to 23.5 minutes in run signoff-2026-12-24-ci1, whose whole .ci/run took
       34 minutes on 8 cores. The counts of one 16 nA frame agree with a run at the 0.1 ns cap.
   * - C6
     - doc/block_figures.md gave 0.0 minutes for every run, from file dates that do not span a run.
     - false figure
     - Every deck prints ngspice's own analysis time (rusage), and the table is read from that line.
     - scripts/readme_results.py, the Run times table
     - Fixed. Run signoff-2026-12-23-ci4 gives every run's analysis time in doc/block_figures.md
       (frame128 58.4 to 59.8 minutes, overload 44.2 to 46.9, packet 17.2 to 19.2).
   * - C7
     - packet's control section called min() with three arguments, so its ss_cold run was void.
     - breaks verification
     - Two nested calls.
     - packet
     - Fixed in the deck. packet completed at the three corners in signoff sim runs before CI (packet
       charge 3.99 fC tt, 4.19 fC ss_cold, 3.36 fC ff_hot).
   * - C8
     - gm1 is 0.43 mS at ss_cold against 0.5 mS, and the packet residue is 2.7% to 2.9% against 1% (3.0% to 3.8% in the runs of
       this commit before CI).
     - erodes margin
     - Meet the budget, or show with the model that the residue delays charge but loses none.
     - integrator_loop, packet, the model
     - Open.


Drawn core
----------

The drawn core and the whole circuit were read again as a design review once pc_core was drawn (commit
dc84658). Its findings are below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The extraction put 11.55 fF of wiring between the cup's plates, in parallel with the 12.05 fF
       cup, and 8.74 fF from pb to x, so the packet grew from 3.6 fC to 6.7 fC at tt and the fill at
       31 nA would fall to about half. No row saw it.
     - breaks function
     - The four cup switches sit in a row of their own above the cup with short straps and one lead
       to each plate, a VSS line between the leads and a dummy unit on each side of the cup. pa to pb
       is 0.33 fF (doc/core_wiring.md). The loads on x and VINT were cut from 67 fF and 83 fF to
       15 fF and 29 fF in the same pass.
     - pc_core.toml packet_charge_extracted (core_packet, 3.2 fC to 4.4 fC); every whole-circuit row,
       which now simulates the extracted core
     - Fixed. The packet on the extracted core alone is 3.91 fC at tt, 4.27 fC at ss_cold and 3.47 fC at ff_hot (signoff run signoff/pc_core.toml in run signoff-2026-12-24-ci1); in the converter the fill at 31 nA is 80.31 % at tt and 73.23 % to 85.83 % over the corners (run signoff-2026-12-24-ci1, extracted core).
   * - D2
     - The counter loaded FRAME_SEL only when a frame closed, so the first frame after reset was 128
       clocks whatever FRAME_SEL said. The same first frame counted 2 in the dark in mismatch sample 1
       (C3), because the integrator had not closed once before it began.
     - breaks function
     - A frame takes its length from FRAME_SEL at its own start. After RST_N rises the counter holds
       FRST for 8 clocks, so the integrator closes in unity gain several times before the first
       frame, and reports no frame until the first whole one ends.
     - tests/test_frame_counter.py (both lengths after reset, no unknown output); dark128 and its
       ten mismatch samples
     - Fixed. The counter test fails on the old counter and passes on the new one. dark128 counts 0 at the three corners and in all ten mismatch samples, sample 1 included (run signoff-2026-12-24-ci1, extracted core).
   * - D3
     - dump_count_match and dark_dump_count_match counted rising edges of DMP, which comes from the
       same flip-flop that the counter counts, so both rows passed with the dump switch open.
     - erodes verification
     - A pulse of DMP counts as a packet only where the cup's plate voltage difference changed by
       more than half of VREF during it, which is the charge that passed through the dump switch.
     - frame128 and dark128 dump_count_diff; a scratch copy with the dump switch's gate on VSS
     - Fixed. A scratch copy of frame128 at tt (schematic) with the dump switch's gate on VSS counted 117 in its first frame while the reader found 0 packets (every DMP pulse moved 0.205 packet), so dump_count_diff was 117 against at most 0; the DMP-edge figure would have read 0. With the switch working each pulse reads 0.96 to 0.98 packet. Not a CI fault, because frame128 is too long to rerun at every corner.
   * - D4
     - frame128 with a steady 8 nA input stopped with 'timestep too small' at 4.00114 us at tt, and
       one sign-off run's simulations took about 530 core-minutes (frame128 about an hour a corner).
     - breaks verification
     - pc_phases from 146 to 92 transistors, the counter's COUNT and DONE pins driven by their bridges,
       and a periodic grid of source corners (benches/common/step_control.spice) in place of the
       0.1 ns cap, with short steps only where the circuit switches.
     - frame128, dark128, overload and three steady-input runs at tt (runs/steady-2026-12-24); the
       run times of the sign-off run
     - Partly met. No deck stopped: frame128, dark128, overload and the steady 0.27, 8 and 31 nA frames ran to the end at tt (runs/steady-2026-12-24, schematic), and every run of run signoff-2026-12-24-ci1, extracted core finished. frame128 takes 17.9 to 18.7 minutes of one core alone and 22.7 to 23.5 in the sign-off run with eight runs sharing the cores, and the sign-off run's simulations add up to 210 core-minutes against 200: open in signoff/pending. The cause stays in ngspice (C1).
   * - D5
     - pc_core.toml's one row held pc_bias and pc_comparator, which are not drawn, so signoff did not
       count it, and it could not see the packet.
     - erodes verification
     - Two rows on pc_core alone, with the bias lines, the comparator's input load and the switch
       phases made in the bench from kit devices: the loop's phase margin (core_loop) and the packet
       per dump (core_packet).
     - signoff/pc_core.toml
     - Fixed. signoff run signoff/pc_core.toml ends SIGNOFF PASS: phase margin 107.0 deg at tt, 101.2 at ss_cold and 112.4 at ff_hot, packet 3.47 fC to 4.27 fC against 3.2 fC to 4.4 fC (run signoff-2026-12-24-ci1), with DRC, LVS and the planted layout fault.
   * - D6
     - Found while the core was redrawn: VINT does not start a frame at VTH. The unity-gain reset parks
       VINT at IN's level (0.21 V at ff_hot), and when FB closes the input stack opens up and takes
       charge from C_f, so VINT starts about 240 mV under VTH at ff_hot and 25 mV under it at tt.
       The model's frame_start deck, which reads VINT - VTH 5 ns before the first counted decision
       in the dark after the counter's 8 reset periods, gives 71 mV at tt, 39 mV at ss_cold and
       290 mV at ff_hot (model_sweep, extracted core), about four packets at ff_hot.
     - erodes margin
     - Superseded by E1 below, which repairs it.
     - frame_start bench and its rows
     - Fixed (E1).


Loop model and logic
--------------------

Findings made while the loop model, the frame counter's benches and the 1024-clock frames were built,
in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - The packet bench reads the packet 6 % high (4.06 fC at tt against the 3.81 fC that the frame
       counts need, extracted core). A model fed 4.06 fC counts 96 at 31 nA against the transistors' 102.
     - erodes verification
     - The cause is the truncation tolerance, which XSPICE holds at 1 in the whole-converter decks and
       ngspice left at 7 in the block decks. At 1 the packet bench reads 3.82 fC and the converter's
       modulator netlist 3.81 fC. Every transient bench now runs at trtol = 1, and the model's packet
       deck takes the charge balance in the converter's modulator netlist (benches/model/packet.sp).
     - model_agreement (count_diff at tt), packet bench
     - Fixed (the run named in the README).
   * - M2
     - model_agreement's first run read every transistor count as 0, because the counter's image was
       not found, and printed a count difference of 102 rather than failing.
     - erodes verification
     - The bench inlines the frame deck's includes, runs the image from its own folder, and refuses a
       count that the delivered packets of the same frame do not bear out.
     - model_agreement
     - Fixed (the run named in the README).
   * - M3
     - C8's residue (3.8 % to 4.7 % against 1 %) was not carried anywhere.
     - erodes margin
     - The model takes the measured residue from its packet deck at each corner.
     - model_sweep inl_counts at every corner
     - The budget is still missed, and listed in signoff/pending; the model's 1024-clock INL is 0.75
       to 0.85 count over the corners with it (run signoff-2026-12-24-ci5).
   * - M4
     - The model's packet deck ran the whole converter with its counter's image not found (ngspice
       lower-cased its path), so FRST and OVER sat at the bridge's undefined level. In the project's CI
       the model_sweep command did not end within 60 minutes at two corners, and the row went
       unmeasured.
     - breaks function (sign-off)
     - The deck holds the converter's modulator netlist alone, with FRST and OVER driven by sources,
       and loads no co-simulation.
     - model_sweep at every corner
     - Fixed (the run named in the README).


Bottom of the range
-------------------

The extracted converter (commit b95d5e0) was read again as a design review. Its findings E1 to E7 are
below in the same form, with two found while they were repaired (E12, E13). E8 to E11 concern the
comparator, the bias and the phases, and go with the drawing of those cells. "Run" names where the
status was seen; the sign-off figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - Each frame started up to four packets under VTH at ff_hot (290 mV, 71 mV at tt), because the
       unity-gain reset left IN at a level that the integrating loop then moved, and 5 pF times that
       move went onto C_f. Every input under about 0.7 nA read as dark at ff_hot, and 1 nA read 1
       instead of about 3.7. No row saw it.
     - misses the bottom of the range
     - At each frame start C_f's input plate is detached from IN and cleared to V_CM - VTHR while RTH
       holds VINT on VTHR, half a packet's step under VTH (a tap of the VTH divider), so the OTA never
       leaves its integrate bias and the loop holds IN where it was. The unity-gain reset is kept for
       restore periods after reset and after an overload, each followed by two clears and uncounted
       periods. pc_core's layout, DRC and LVS follow.
     - frame_start bench: frame_start_level (0.25 to 0.75 packet, every corner) and
       frame_start_level_mismatch (ten samples at tt); zero_input_offset (frame128 offset_counts,
       at most 1 count); phases gap_y_ns and gap_detach_rth_ns
     - Fixed. On the core of commit b95d5e0 both start rows failed: -1.07 packets at tt and -4.4 at
       ff_hot. Now 0.42 (tt), 0.37 (ss_cold) and 0.54 (ff_hot) packet, 0.37 to 0.51 in the ten
       samples (run signoff-2026-12-25-ci2, extracted core), and 0.476, 0.387 and 0.491 packet at the
       crossings (run crossings-2026-12-25). The offset at zero input was -2.6 counts at ff_hot (run
       signoff-2026-12-24-ci6); it is +0.57 (tt), -0.17 (ss_cold) and +0.20 (ff_hot) count, and
       +0.20, +0.23 and -0.13 at the crossings.
   * - E2
     - The fill at 31 nA was 80.31 % at tt, 2.3 points inside the 78 % floor, and about 71 % at ff_wcs.
     - erodes margin
     - VREF 0.298 V (was 0.31 V), and the (N - 1) T window of E1, put the typical fill near the middle
       of 83 % to 86 %.
     - frame128 fill_pct at every corner and at the crossings (doc/crossings.md)
     - Fixed. 84.25 % (tt), 77.17 % (ss_cold) and 92.91 % (ff_hot) (run signoff-2026-12-25-ci2,
       extracted core); 92.91 %, 92.13 % and 76.38 % at the crossings ff_hot_lowv, ss_bcs and ff_wcs
       (run crossings-2026-12-25, extracted core): all inside 74 % to 93 %, the least margin 0.09
       point at ff_hot and ff_hot_lowv.
   * - E3
     - The first 10 nA frame after two 100 nA frames read 2 counts high at ss_cold, cause not traced.
     - misses a project row
     - Traced (design notes, Overload recovery): PDB was still returning from the IN-to-PDB short when
       the reset opened, and pushed 7.8 fC through the photodiode into the frame. After an OVER frame
       the counter now holds 8 recovery clocks, and the next frame starts with E1's clear of C_f.
     - overload recovery_counts at every corner and crossing
     - Fixed. 0 counts at tt, ss_cold and ff_hot (run signoff-2026-12-25-ci2, extracted core); 0, 0
       and 1 count at the crossings ff_hot_lowv, ss_bcs and ff_wcs (run crossings-2026-12-25,
       extracted core).
   * - E4
     - The packet residue (3.7 % to 4.1 %) was put down to gm1, but it is largest where gm1 is largest.
     - erodes margin
     - None. Cause shown (design notes, Packet residue): with PDB held stiff the residue rose to
       4.3 %, because the full 5 pF then slows the loop; in the converter 73 % of it is the photodiode's
       charge that PDB's replica returns over several periods. It delays charge and loses none, and the
       model carries it.
     - packet residue_pct; model_sweep
     - Open as a missed plan budget (1 %), restated in signoff/pending.
   * - E5
     - The datasheet said a one-point dark calibration removes the offset, and that PDB's offset keeps
       the dark count at 0. A negative offset reads 0 in the dark, and the dark count came from the
       negative frame start.
     - false statement
     - The datasheet gives the offset at zero input at each corner, a two-point calibration, and the
       input offset current measured in the dark with its sign (dark128 offset_current_pa).
     - doc/datasheet.md, Input offset
     - Fixed (the run named in the datasheet).
   * - E6
     - scripts/readme_results.py dropped figures with an upper-case exponent without an error.
     - false figure
     - Both exponent forms are read, and a figure line that does not parse stops the script.
     - tests/test_readme_results.py
     - Fixed.
   * - E7
     - The crossings had not been run on the present circuit.
     - erodes verification
     - benches/long/crossings.toml and `make crossings` run nine benches at the three crossings, one
       thread a run, and dark128's ten samples at one crossing.
     - Crossings of the ranges (doc/crossings.md)
     - Fixed. Every figure with an every-corner limit meets it at the three crossings, extracted core
       (run crossings-2026-12-25). In dark128's ten samples at ss_bcs, eight count 0 and samples 2 and
       9 find no operating point, a listed miss (crossing_dark_mismatch_op in signoff/pending).
   * - E12
     - Found while E1 was built: with 8 settling clocks the first frame after reset started up to
       17 mV higher than later frames in the mismatch run, because PDB and VTHR were still returning
       from the restore periods.
     - erodes margin
     - 20 settling clocks: 4 restore, 2 clears of C_f and 14 uncounted periods of the running loop.
     - frame_start (first frame after reset), its mismatch row
     - Fixed. The first frame starts within 3 mV of the second in ten samples at tt (scratch copies
       with two frames, extracted core).
   * - E13
     - Found while E4 was traced: P2 falls about 0.1 ns before DMP opens, so the charge that MA2's
       channel leaves on plate A (about 0.27 fC, 7 % of a packet) reaches IN through the dump switch.
     - erodes margin
     - None yet. The charge is the same in every dump and is inside the measured packet; the order of
       P2 and DMP goes with the redesign of pc_phases.
     - packet qpkt_fc
     - Open, listed in signoff/pending.

