.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the plan review and their coverage
.. ----------------------------------------------------------------------------

==========================
CIRMO design review record
==========================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through it at the
worst corner and recomputing its budgets. Each finding below is restated with its failing
case, its severity, the fix taken into the design and the bench or run that covers it. A
finding whose covering run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the window centred on the I edge, 40 ps of select delay at ss opens sel after
       the ring's own edge has passed, so nothing is replaced and the loop settles as a
       bang-bang PLL near -16 dBc while a period-based error looks small.
     - blocks lock
     - The window is timed from the feedback edge half a period before the replaced edge,
       with a select delay of 45 to 85 ps and both sel edges at least T/8 from any feedback
       edge. The injected-edge error is taken against a straight-line prediction.
     - sel_gen bench at 2.8 and 4.4 GHz at every corner, held by the configuration's own
       rows select_delay_floor, select_delay_ceiling, window_margin and the two miss-flag
       rows; the injected-edge error in ``cirmo.measure`` and its tests.
   * - R2
     - The band search can end a whole band step plus a count away (over 4% at 2.8 GHz),
       far beyond the 1/64 that injection pulls in; the output then slips a cycle every 5
       to 10 references with balanced decisions and a count within 128 +- 2.
     - blocks lock, false lock
     - Final comparison with the neighbouring code, a fine step on the count until it
       reads exactly 128 with injection off, a window-miss flag, lock only after 32
       cycles without a miss.
     - Model bench cases residual_175_fast, residual_175_slow, residual_275_fast and
       residual_275_slow (±0.77% after the longest search) and false_lock_250 (2.5%, no
       cycle flagged beyond the pull-in), in ``tests/cases/model_cases.toml``. The
       window-miss flag is in sel_gen and its bench. Logic bench cases residual_175_ss_fast,
       residual_175_ff_slow, residual_275_ss_slow and residual_275_ff_fast (±0.77%) and
       false_lock_250, in ``tests/cases/logic_cases.toml``.
   * - R3
     - A comparator clocked through the mux's reference replica, with a trim on shorted
       inputs, leaves its aperture and the replica skew (about 15 ps at ss) untrimmed.
     - misses rows
     - Clock and data each pass a replica of their own mux path, and calibration feeds
       the reference through the data replica, so the trim nulls offset, aperture and
       skew in time.
     - pd bench at every corner (offset before and after the trim search), held by the
       own rows detector_residual (1.0 ps) and detector_trim_end; static_phase_error at
       ss in the loop bench.
   * - R4
     - A trim that shorts the ring's feedback nodes either stops the ring or lets the
       comparator read the ring's phase, so the trim lands on an arbitrary code.
     - misses a row
     - Series switches isolate the comparator from the ring in calibration, and the ring
       sees the same load in both modes.
     - pd bench (fb_load_change_pct, the input load change between calibration and run);
       the loop bench finds its band on the whole core with the detector attached.
   * - R5
     - Stage 2 drives the detector and the real mux while stage 1 drives only stage 2,
       about 6% more load and 1.2 to 3 ps of spacing error before mismatch.
     - misses a row
     - A dummy mux sits ahead of stage 2 and stage 1 carries a dummy of the detector's
       replica; the budget is 0.3 ps systematic plus 1.5 ps random.
     - Systematic part in the ring bench (iq_systematic_ps). Not yet built: the mismatch
       bench ring_mismatch for iq_spacing.
   * - R6
     - A 0.25 ps tracking step with 0.6 ps of detector jitter gives 16 MHz of bandwidth at
       250 MHz and up to 36 MHz at 175 MHz, since the step grows as T squared.
     - misses a row
     - Tracking step of 0.10 ps at 4.0 GHz with a fixed pump charge, 8x acquisition gear,
       bandwidth reported as the worst over 175 to 275 MHz.
     - loop_bandwidth in the model bench, worst of 175, 250 and 275 MHz at every corner,
       from the packets that the model bench measures in both gears.
   * - R7
     - One 12 mV offset per unit gives a 3-sigma step error of 1.42 steps at the 15 to 16
       carry, so a fine span of 2 steps leaves a gap between bands.
     - blocks lock on some parts
     - Fine span of at least 3 steps and repeated unit instances with overdrive for a
       3-sigma carry DNL of at most 1.7 steps.
     - Fine span in the ring bench (fine_span_steps). Not yet built: least overlap over the
       seeds of ring_mismatch.
   * - R8
     - The search runs at mid fine but the range was budgeted at the fine ends, so at a
       fast corner code 0 at mid fine is already above 2.8 GHz.
     - blocks lock at range ends
     - Range budgeted at mid fine; the search always counts its final code; search_fail
       only when no code and fine setting reaches 128.
     - Ring bench prints the mid-fine curve at every corner. lock_time in the model bench
       from cold starts at 175, 250 and 275 MHz at every corner, and its case
       cannot_land_120 (search_fail set, nothing flagged). The logic bench's cold starts at
       175, 250 and 275 MHz on the parameters of each corner, the residual cases at the
       range ends and its case cannot_land_120 (search_fail set, the bus still answering).
   * - R9
     - About 400 BSIM-CMG instances at a 1 ps step for 436 ns cost 32 to 40 minutes a
       corner, and ten fallback cycles cannot give 16 locked cycles or 32-cycle averages.
     - misses rows
     - Cost of a time point measured on the first loop deck; settling starts 15 to 20 ps
       from lock; lean block benches; a fallback transistor run of at least 40 cycles.
     - Loop bench prints time_points, loop_cpu_s and point_cost_ms at every corner.
   * - R10
     - A fixed watchdog count flags after 7.1 to 9.7 periods, and without a reference at
       power-on the ring never started, so no flag could come.
     - misses a row
     - The ring starts from reset, alignment never stops the ring, and the watchdog limit
       is 5/8 of the count over the previous 8 reference periods.
     - reference_loss in the model bench, from the cases loss_in_lock_250,
       loss_in_search_175, loss_in_search_275 and loss_at_power_on, and the logic bench's
       cases of the same names (logic_reference_loss).

2 Cases of the second review
============================

A second reading of the plan raised five more cases. The table gives each one and where
it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The fine step counts the ring while the detector's data switches are open, so the
       ring loses a load when calibration ends and its frequency drops by more than the
       1/64 pull-in.
     - blocks lock
     - The detector switches fb onto an equal dummy load during calibration, so the ring
       sees one load in both modes (a change of 0.34% at tt and 1.19% at ff in the pd
       bench).
     - pd bench, fb_load_change_pct. The logic runs the trim during the fine step, after
       the band is chosen, because the reference's shaping copies run on the band code.
   * - S2
     - With 45 ps of select delay at 175 MHz, pull-in falls to 1/128, and a residual of
       0.7% can leave the loop one ring period off with balanced decisions and a miss
       every cycle.
     - blocks lock
     - While miss is set, the logic takes the pump direction from the reference level in
       the window. The model's lock run sweeps the starting phase and the select delay.
     - Not built: the logic takes the detector's decision on a miss as the model does,
       since the core has no port for the reference level in the window. Listed in the
       pending list (logic-miss-direction). A related hazard was
       found in the loop bench: a window that opens on an early reference stalls the
       ring (see the design-failure note on the window stall), also listed.
   * - S3
     - Two identical stages have common-mode gain around the loop, and at power-up the
       ring can latch with one stage high and the other low, so every count is 0.
     - blocks lock
     - The latch pull-ups of the delay cell are stronger than the inverter pull-ups, which
       gives each stage negative common-mode feedback. A forced common-mode state
       recovered at tt, ss and ff at codes 0 and 31 in runs outside the bench.
     - ring bench at every corner, every run started from power-up with no initial
       condition; a run that does not oscillate fails the bench.
   * - S4
     - The transistor loop settled in the acquisition gear only, so a net error of two
       tracking packets a cycle would pass every row and then lose lock when boost drops.
     - misses a row
     - The loop bench drops boost at a stated reference cycle and takes locked_refs,
       static error and spur only from cycles after the drop.
     - loop bench. It held lock after the drop at ss; at tt lock was lost after the drop,
       by an alternating injected-edge error that is still open.
   * - S5
     - The detector trim was never run with the mismatch that it must remove; a trim range
       of the skew plus 1 ps leaves 1.5 ps after trim at 3 sigma.
     - misses a row
     - Trim range sized for the systematic offset plus the 3-sigma random offset, and the
       search flags an end code.
     - pd bench at every corner, held by the own row detector_trim_end. Not yet built: a
       seeded mismatch run of detector, mux and replicas at ss.

3 Findings of the first transistor loop
=======================================

The first closed transistor loop locked at ss, over-corrected at tt after the gear change
and stopped on its time step at ff. Its circuits, benches and figures were read again,
and the seven findings below were raised. The table gives each one with its failing case,
its severity, the fix taken into the design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Both sel edges come a fixed select delay after a feedback edge, and at tt that
       delay (61 to 62 ps) equals the quarter period, so both edges land on a stage-1
       crossing. The closing edge is timed from the ring while the injected crossing is
       timed from the reference, so its disturbance moves with the error and every
       injection over-corrects. A fixed delay of 45 to 85 ps meets the quarter period
       (57 to 89 ps) somewhere over 2.8 to 4.4 GHz at every corner.
     - blocks lock
     - The window now follows stage 1. Each sel edge comes a tap and driver delay
       after a stage-1 crossing, inside the quarter period ahead of the next feedback
       crossing, so the opening sits between the stage-1 crossing and the replaced
       edge. The closing edge follows the stage-1 crossing of the injected edge, so it
       is timed from the reference, and it mends the stall on an early reference. A
       timer closes a window that a stopped reference holds open. sel and selb come
       from identical pass-gate legs on the taps of p1 and n1.
     - sel_gen bench at 2.8 and 4.4 GHz, every corner (own rows select_margin and
       window_margin); the loop bench's open-loop sweep at 175, 250 and 275 MHz, every
       corner (own row injection_transfer); loop bench (lock_tt, lock). The runs are in the
       design-failure note on the stage-1 taps.
   * - R12
     - While sel is high the feedback leg is off, so the feedback nodes lose the
       stage-1 input load and the replaced edge arrives early. The loop nulls an edge
       that the ring never makes outside the window.
     - misses rows
     - A load dummy of the injecting mux, with sel and selb swapped, takes the
       feedback nodes into a copy of stage 1 while the window is open, and the
       reference while it is closed.
     - the loop bench's open-loop sweep, every corner (own row window_load_shift);
       loop bench (ref_spur). The row is not met (section 4, R19).
   * - R13
     - The comparator's clock was refp through a replica gate into the trim bank, so
       refp carried more load than refn and every trim step moved the injected edge.
     - misses a row
     - The detector's clock has its own reference leg, and refp and refn carry equal
       loads.
     - the loop bench's open-loop sweep, every corner (own row
       trim_injection_shift); pd bench.
   * - R14
     - The loop's trim came from the stand-alone detector deck, so the static error
       was not the error after a calibration of the core.
     - misses a row
     - The loop bench calibrates the trim in the core deck with cal_en high, by the
       search that the logic runs.
     - loop bench, figures trim_code and static_error_ps at every corner.
   * - R15
     - Single tail instances move the quadrant spacing by an estimated 4 to 6 ps at 3
       sigma, and the core loads Q more than I.
     - misses a row
     - Tails of unit instances; div16, sel_gen and the prescaler tap the ring through
       buffers of their own.
     - Not yet built: the mismatch bench ring_mismatch and the I/Q figures of the core
       deck, both listed in the pending list.
   * - R16
     - Every bench started as many ngspice runs as the machine has cores, at three
       corners at once, and a whole CI run took 91 minutes and 7.5 hours of CPU and
       failed on its bench time limits.
     - blocks landing
     - A bench runs no more ngspice processes at once than OMP_NUM_THREADS. The ring
       bench steps its code inside one run a fine level, the pump bench runs at a 5 ps
       step, and the loop bench finds its band on the ring's own deck and starts 15 to
       20 ps from lock.
     - the recorded wall and CPU time of a whole CI run, in the README.
   * - R17
     - The spur was taken on I alone, while Q carries the window's load change
       directly.
     - misses a row
     - The spur and the locked figures take the worse of I and Q.
     - loop bench (figures on I and Q, the worse standing) and the tests of
       ``cirmo.measure.phase_figures`` and ``worse_of_phases``.

4 Findings of the clean-injection review
========================================

The clean-injection work landed the injection bench, the select generator timed from
stage 1, the detector's private clock leg and the calibration in the core; the loop held
at ss and not at tt or ff. Its netlists, benches and figures were read again and the five
findings below were raised. R20 to R22 are fixed in the benches and the tests. R18 and R19
need circuit changes; the third attempt at them was run locally and did not land
(design-failure note on the third attempt), so their rows stay in the pending list with
the figures of the loop bench. The figures below come from local ``signoff sim`` runs of
the loop bench at tt, ss and ff on commit e3b2c22, one corner a run folder, and the CI run
of commit 7e2a2e7 printed the same figures to every digit. Those runs took a crossing
ahead of the window moved by up to 0.5 ps. The bench now rejects a run above 0.1 ps, as
it did before: runs that differ only in their stop time agree to 0.0001 ps, and at
250 MHz at tt and ff the window's enable alone moved a stage-1 crossing by 0.16 and
0.08 ps (design-failure note on the disturbance ahead of the window). Of the figures below, the
tt figures at 250 and 275 MHz come from runs that the bench now rejects.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - ref_buf drives the muxes with sharp rail-to-rail edges, and stage 1 answers them
       sooner than a ring node's slow edge. The earlier bench placed its offset 0 on the
       replaced edge as the window had already moved it, so its 10 to 18 ps at tt held
       the window's shift (R19) as well as the edge's shape. Measured against the
       window-closed edge, where the detector's decisions turn, the injected edge comes
       20.2 ps ahead of the ring's own at 250 MHz at tt and 18.4 ps at ff; at ss every
       decision of the grid is early, so the null lies outside ±T/8.
     - blocks lock
     - Not taken. A copy of the ring stage ahead of the muxes on a mirror of the ring's
       bias was run locally; it moved the pd bench's residual to 2.62 ps, lost the miss
       flag 0.3 T early at tt and still left +8.6 ps in the core, so it did not land
       (design-failure note on the third attempt).
     - loop bench, ``null_error_ps`` at every corner (row null_error); static_phase_error,
       lock_tt, lock and ref_spur. All but static_phase_error are in the pending list.
   * - R19
     - Opening the window moves the replaced feedback edge: the load dummy's idle input
       sits at the reference's rail level and meets n2 in its transition, and the
       injecting mux swaps two pass gates on a node in transition. The loop bench reads
       7.72 ps at 175 MHz, 4.14 ps at 250 MHz and 3.81 ps at 275 MHz at tt, and up to
       9.38 ps at ff.
     - misses a row
     - Not taken. The split between the dummy and the injecting mux, an idle input that
       follows the node, and five muxes of gates only are in the design-failure note on
       the window's load shift; no pass-gate mux meets 0.5 ps, and the muxes of gates lost
       the range. A stage with two input pairs behind select devices met it at 4.0 and
       4.4 GHz (0.03 and 0.11 ps) but not at 2.8 GHz at tt (-0.62 ps), and lost the ring's
       restart and the window margin at ss, so it did not land (note on the third attempt).
     - loop bench, ``window_load_shift_ps`` on the core at every corner (row
       window_load_shift, pending).
   * - R20
     - The injection bench's error at offset 0 was not the detector's null: it saved no
       decision, ran at trim code 0, fitted its slope to points beyond ±15 ps and had
       none between +3 and +15 ps, and accepted a runt window.
     - figures undecided
     - Taken. The loop bench's open-loop sweep (``cirmo/sweep.py``) runs one transient a
       frequency at the calibrated trim, placing the reference against the window-closed
       edge at ±T/8, ±15, ±6, ±2, ±1 and 0 ps at 250 MHz and at ±15, ±6 and 0 ps at 175
       and 275 MHz; it saves each decision and interpolates the null where they turn,
       fits the slope to points within ±15 ps and prints the others. A runt window, or a
       crossing ahead of the window moved by more than 0.1 ps, fails the frequency's run;
       a point whose window holds two feedback edges, or whose cycle ahead does not hold
       16 output periods, is no injection and gives no figure. ``make sweep`` runs the full grid at 175 and 275 MHz.
     - tests ``tests/test_sweep.py`` (placement, null in both orders, garbled input,
       slope, runt, disturbance) and the loop bench's injection figures.
   * - R21
     - A whole sign-off run took 14,200 s of CPU on a machine that ran nothing else,
       about 118 minutes on two cores against CI's 120; the injection bench repeated the
       loop bench's band search, bias settling and placement.
     - blocks landing
     - Taken. The injection bench left the configuration, and the loop bench makes the
       calibration and the sweep once. The closed run starts 10 to 20 ps from lock and
       runs until 16 cycles have followed the gear change, which the lock detector's logic
       makes inside the deck through d_cosim, at most 64 reference edges. The largest step is 1.5 ps, chosen on a recorded
       comparison with 1 ps (design-failure note on the loop's largest step). The ring
       bench holds each code for three periods at a floor frequency, and the divider
       counts three periods after one settling cycle. The CI runs of commits 7e2a2e7 and
       0d074df still took 11,567 and 12,769 s of CPU (3.21 and 3.55 hours) and the loop
       bench 2,426 to 3,041 s a corner, so
       the budget is not met and stands in the pending list; the two-run fallback needs
       the loop model.
     - the recorded wall and CPU time of a whole CI run, in the README.
   * - R22
     - The power was printed whether or not the loop locked, the edge lists were sorted
       rather than checked, and no test reached the benches' placement, reference
       indices or lock windows.
     - misses honesty
     - Taken. Power comes from locked cycles only, and none is printed without them; an
       edge list that is not strictly increasing raises an error; synthetic tests reach
       the plan of reference edges, the lock windows and the spur's cycles.
     - tests ``tests/test_loop_plan.py`` and ``tests/test_sweep.py``.

5 Findings of the model, logic and third-attempt review
=======================================================

The loop model, the control logic and the third attempt at clean injection landed, and
with the logic's lock detector in the deck the closed transistor loop held at no corner.
Their code, pending list and notes were read again, three short transistor studies were
made with the pump frozen (the core deck at tt and ff, the ring deck at tt), and the model
was run with the injection's offset and a calibration by skipped injections added. The
six findings below came out of that review. R24 to R28 are taken in the benches, the
model and the logic; R23 needs new circuits and logic, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The injected edge lands ahead of the ring's own in two parts. s, the ring's 16
       periods less the reference period, moves the ring's phase; a skipped injection
       reads it (within 0.03 to 1.4 ps for s from -20 to +7 ps at tt). φ, about 13.8 ps
       at tt and 15.2 ps at ff, is the injected I edge's lead on the line of the I edges
       after it, because the window closes about 67 ps after the reference crossing, while
       the next feedback transition is under way. The error on I is -(s + φ), and the
       loop holds near s = +12 ps at tt, hence about -26 ps on I.
     - blocks lock
     - Not built. The window is to close about 30 ps after the later of the reference
       and the replaced feedback crossing, timed by a replica stage, with a backstop from
       the ring, and the logic is to calibrate the detector's timing trim by skipped
       injections over a 7-bit range.
     - To be covered by injection_step from the sweep at every corner and 175 to
       275 MHz, the static error and spur of the transistor run at the calibrated code,
       two skip runs either side of it, and the cold starts of the model and the logic
       bench with the calibration.
   * - R24
     - The sweep voided a whole run when a stage-1 crossing ahead of the window moved by
       more than 0.1 ps, and the window's enable alone moves one by 0.16 ps at tt, so
       five rows printed no figure at tt and ss; a runt window anywhere voided the run.
     - figures missing
     - Taken. A run is voided only when a crossing that a figure reads (the feedback
       crossings that place the points, the I edges, the reference crossings at the mux)
       moves ahead of the lead window by more than its limit, which is stated with the
       figure that it protects; each move is printed as ``moved_ahead_<crossing>_<f>_ps``,
       the stage-1 move too. A runt window voids the point after it, and the bench says
       where its edges fell; a runt lead window voids the run.
     - tests ``tests/test_sweep.py`` (a read crossing moved, a stage-1 crossing moved, a
       runt point, a runt lead); null_error, window_load_shift, injection_transfer and
       trim_injection_shift in the loop bench at every corner.
   * - R25
     - The model's lock time and the logic bench's counted a cycle as locked at any error,
       while the loop bench's lock window is 10 ps; the same lock detector flags lock on
       transistors at tt with the error near -26 ps.
     - misses a row
     - Taken. A cycle counts as locked only with the mean error of its own and the 15
       cycles before it within 10 ps, in the model and through it in the logic bench. The
       model's injection is still ideal, which the pending list states.
     - model tests of a loop settled 20 ps off (not locked) and 0 and 6 ps off (locked);
       lock_time in the model bench and logic_lock_time in the logic bench.
   * - R26
     - miss comes from a flop clocked as the window closes, and early changes 30 to 90 ps
       after the reference edge, yet the logic registered both on the rising edge of
       ref_clk, next to their change.
     - misses a row in silicon
     - Taken. cirmo_capture registers both on the falling edge of ref_clk before any use;
       the rising edge after it uses the same reference edge's decision as before. Where
       the window is far from the reference, that flop and the rising-edge flops behind it
       form a two-stage synchroniser with half a reference period to resolve.
     - own row logic_input_margin (at least 50 ps from a falling ref_clk) in the loop
       bench's settling and transistor runs at every corner; the logic bench's cases and
       the capture testbench.
   * - R27
     - The closed transistor run with the logic took 2,109 to 2,495 s of CPU a corner,
       over the 30 minutes at which the specification's two-run fallback applies, and a
       whole CI run took 18,177 s of CPU against 3 hours.
     - blocks landing
     - Taken. The loop bench makes the settling run on a behavioural ring stage and
       dividers fitted at the corner, with every other block in transistors and the
       logic's lock detector in the deck, and a transistor run of the whole core started
       where it ended, in its gear, for 20 measured cycles. The closed transistor run
       from 10 to 20 ps is the make target loop-closed. The CPU budget is not met: the two
       runs cost about as much as the closed run, and the loop bench took 4,192 to 4,475 s
       a corner and the whole CI run of commit e45bce1 17,213 s (pending ci-cpu).
     - the loop bench at every corner; the recorded CPU of a whole CI run, in the README.
   * - R28
     - Sixteen equal decisions in a row ended lock falsely: the model's cold start at ss,
       275 MHz, seed 13 lost lock at cycle 796, and 200,000-cycle locked runs at 275 MHz
       lost it twice at tt and twice at ss.
     - breaks operation
     - Taken. The run length comes from the model's statistics of the locked loop (make
       lock-statistics): 29 equal decisions, below one false loss in 10^9 cycles on the
       fitted tail at the worst corner and frequency (ss, 275 MHz), in the model and in
       cirmo_lock alike. The other loss checks keep their speed.
     - the model cases locked_175 and locked_275 (10^6 locked cycles, no loss) at every
       corner; the logic bench's relock cases.

6 Finding of the cold-start check
=================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The fine step's bursts ran with cp_en low, so the pump made no packet and vfine
       never moved.
     - blocks lock
     - Taken. cp_en follows each burst; fup or fdn sets the direction.
     - cp row fine_request_packet; model and logic cold starts.
