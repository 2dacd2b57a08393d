.. ----------------------------------------------------------------------------
.. datasheet.rst : CIRMO clock multiplier, schematic datasheet
.. ----------------------------------------------------------------------------

=====================
CIRMO clock multiplier
=====================

1 Description
=============

CIRMO multiplies a 175 to 275 MHz reference by 16 and delivers 2.8 to 4.4 GHz in
quadrature, 4.0 GHz from 250 MHz. It is a multiplying DLL: once every reference cycle the
injection mux ahead of the first ring stage passes the reference edge in place of the
ring's own edge, and a bang-bang loop trims the ring's fine tail current until the
replaced edge lands where the ring's own edge would have been. Every figure in this sheet
comes from the schematic on the kit's predictive models, with 0.15 fF of wire load on
every local net, and names the bench and corner that made it. Nothing is drawn.

2 Core ports
============

The analog core ``cirmo_core`` has the ports below. The control logic (section 5) drives
its control inputs. The block benches hold them, and in the loop bench's closed run the
logic's lock detector drives ``cp_en`` and ``boost``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - Reference clock, 175 to 275 MHz
   * - cb0..cb4
     - in
     - Coarse band code of the ring
   * - trim0..trim4
     - in
     - Detector trim code
   * - ring_en
     - in
     - Bias and ring enable
   * - inj_en, align
     - in
     - Injection enable; divider alignment (held in reset while high)
   * - cp_en, boost, fup, fdn, vf_preset
     - in
     - Pump enable, which every packet needs; acquisition gear; direction of a requested
       packet, which overrides the detector; fine preset to mid span
   * - cal_en
     - in
     - Detector calibration (reference on both inputs)
   * - pre_rstb
     - in
     - Prescaler reset, active low
   * - i, ib, q, qb
     - out
     - Quadrature outputs, each driving 10 fF
   * - pre_clk, ref_clk
     - out
     - Output divided by 8; buffered reference for the logic
   * - early, late, miss
     - out
     - Detector decision and window miss, valid from the falling reference edge
   * - vfine
     - inout
     - Fine control voltage on the loop filter, 0.20 to 0.50 V
   * - vdd, vss
     - supply
     - 0.7 V plus or minus 5%

3 Blocks
========

Each block is one subcircuit in ``cells/``. The table gives its device count and the
property that sets its size.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - What sets the size
   * - delay_cell
     - 50
     - Stage delay of T/4 with the coarse bank, MOS load capacitors and a latch stronger
       than the inverters' pull-ups against a common-mode lock
   * - inj_mux
     - 8
     - Two transmission-gate legs of equal size, so the reference and feedback paths match
   * - bias
     - 24
     - Self-biased reference, 1.8 uA coarse unit at tt, fine V-to-I over 0.20 to 0.50 V
   * - out_buf
     - 4
     - Two inverters into 10 fF
   * - ref_buf
     - 24
     - Matched complementary reference for three muxes and the detector replica
   * - div16
     - 54
     - Ripple of four TSPC toggle stages with a reset that leaves no node floating
   * - prescaler
     - 43
     - Three TSPC toggle stages
   * - sel_gen
     - 242
     - Sel edges 15 ps to T/8 after a stage-1 crossing, through threshold taps on the
       ring and identical pass-gate legs, with a timer for a stopped reference
   * - pd
     - 76
     - StrongARM with two mux replicas, 5-bit trim on the clock node, slowed
       calibration switch
   * - cp
     - 98
     - Packet charge set by a ramp capacitor, 8x acquisition gear, stacked legs
   * - lpf
     - 0
     - 2.2 pF and 0.22 pF with 500 ohm, for about 0.05 ps of edge error a tracking packet

The whole core holds 775 transistor instances: 182 in the ring assembly (two cells, four
muxes and the copy of stage 1 behind the injecting mux's load dummy) and the rest in the
blocks above with their four output buffers.

4 Characteristics
=================

The figures below are on the transistor schematic at the three corners of the locked
limits: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20%) and ff (0.735 V, -40 C, R and
C -20%). Each section names the run that made its figures; the loop's (sections 4.1 and
4.5) and the README's table come from the whole CI run (``.ci/run``, which runs ``signoff
run signoff/cirmo.toml``) on a clean clone of commit e45bce1. Section 4.7 holds the loop
model's figures, which come from the model fitted to the blocks at each corner and say
where they are estimates.

4.1 Closed loop
---------------

A closed transistor run of the whole core with the logic's lock detector costs more than
the 30 minutes a corner at which the specification's two-run fallback applies (2,109 to
2,495 s of CPU in the CI run of commit 92c4d83, and the records below), so the loop bench
makes the two runs of the fallback in its place, one after the other, each figure naming
its run by its prefix.

The bench finds the band and fine voltage on the ring's own deck, calibrates the
detector's trim in the whole core with cal_en high, and makes the open-loop sweep of
section 4.5. It then fits the behavioural ring stage and dividers
(``benches/behavioural/``) at the corner to lean transistor runs of its own: the ring at
the band code and two fine voltages for the stage's base and fine gains, with the edge
times that the muxes and the detector see (the feedback's rise and fall over 60% of its
swing), and div16 and the prescaler at 4.0 GHz for their delays, ramps and input loads.
The fitted stage keeps the transistor stage's switching devices, latch and loads, with its
tail bank as a current sink on vbn and vfn.

- **Settling run** (prefix ``settling_``): the fitted ring stage and dividers, every other
  block in transistors, and the logic's lock detector (``rtl/cirmo_lock.sv``) in the deck
  through XSPICE ``d_cosim`` with Icarus (section 5.5). It starts 10 to 20 ps of edge error
  a cycle from lock and runs until the logic changes the gear, after 32 cycles without a
  miss and with 8 to 24 early decisions, and 16 tracking cycles follow, or to its cap of
  64 reference edges.
- **Transistor run** (no prefix): the whole core in transistors, started where the settling
  run ended: the fine voltage at which the transistor ring has the behavioural ring's last
  period (from the core's period and the fine gain of the band search), the reference as
  late against the ring's own edge as over the settling run's last 4 cycles, and its gear
  (tracking after a gear change, acquisition where the settling run reached its cap without
  one). It runs 21 injections after the alignment edge, and the bench checks that each of
  the 20 measured cycles holds 16 output periods and no miss, and that each decision's sign follows the reference's lateness against the ring's own edge and moves
  the ring's period its own way. ``locked_refs``, ``static_error_ps``, ``spur_dbc`` and
  ``power_mw`` come from this run, the power over its locked cycles alone.

The model (section 4.7) runs from both starts with no noise, its ring at the run's own
period with the fine gain of the band search, its packets from a lean pump run at the
start voltage, and its injection fitted to the bench's own 250 MHz sweep: the transfer
slope from a straight line through the injections within 15 ps, the detector's turn from
the sweep's decisions, and the injection's own offset so that the model's error at that
turn equals the sweep's null. From the settling run's start it changes gear where the
logic did, and the agreement is the difference of the cycles at which each error stays
within 10% of its distance from its end value (the mean of its last 4 cycles), against the
settling run's cycles, from reference 2 (the first injection is the lead, as in the
sweep). From the transistor run's start it gives the mean error over the last 16 cycles
and the rms gap to the transistors.

The table gives the loop bench's figures at each corner in the CI run of commit e45bce1.
The lock window is 10 ps; the locked figures come from the tracking cycles of the settling
run and from every measured cycle of the transistor run, on I and on Q, and the worse of
the two stands.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band code, trim code
     - 14, 21
     - 23, 25
     - 8, 19
   * - Fitted stage: base and fine gain; frequency error at two fine voltages (%)
     - 1.164, 1.594; 0.032, -0.018
     - 1.234, 1.631; -0.056, -0.059
     - 1.154, 1.442; -0.016, -0.028
   * - Settling run: start error a cycle (ps), gear change, reference edges
     - 13.0, edge 41, 57
     - 13.0, none within the cap, 64
     - 11.0, edge 32, 48
   * - Settling run: locked cycles I and Q, static error I and Q (ps)
     - 0 and 16, 15.16 and 7.11
     - none, no tracking cycle
     - 0 and 16, 12.89 and 3.04
   * - Settling run: error a cycle at the end, reference against the ring's own edge (ps)
     - -6.61, +0.30
     - -11.07, -1.85
     - -0.74, -1.90
   * - Transistor run: fine voltage (V), gear, error a cycle at its start (ps)
     - 0.398, tracking, -6.66
     - 0.328, acquisition, -15.20
     - 0.408, tracking, -2.15
   * - Transistor run: cycles of 16 output periods, misses (of 20)
     - 20, 0
     - 20, 0
     - 20, 0
   * - Transistor run: early decisions, decisions against the lateness, corrections the right way
     - 20 of 21, 0, 19 of 20
     - 20 of 21, 0, 20 of 20
     - 20 of 21, 0, 18 of 20
   * - ``locked_refs``, I and Q (at least 16)
     - 0, 0
     - 0, 0
     - 0, 19
   * - ``static_error_ps``, I and Q (at most 3.5 at ss)
     - 19.43, 11.75
     - 24.14, 23.98
     - 14.78, 4.34
   * - ``spur_dbc``, I and Q (at most -35)
     - -28.04, -30.57
     - -23.42, -23.49
     - -27.97, -30.73
   * - ``power_mw`` over locked cycles (at most 20 at tt); ``transistor_power_mw`` over all 20 cycles (mW)
     - none, no locked cycle; 0.311
     - none, no locked cycle; 0.258
     - none, no locked cycle; 0.395
   * - ``logic_input_margin_ps``, settling and transistor runs (at least 50)
     - 1,940.3 and 1,076.9
     - 1,098.8 and 1,939.0
     - 1,957.8 and 1,062.3
   * - Model from the settling run's start: settled at reference (model, transistors), ``agreement_pct`` (at most 20)
     - 29 and 40, 28.9
     - none, the 250 MHz sweep gave no null to fit the model's injection to
     - none, the settling run's last 8 errors spread 1.22 ps, wider than its 0.98 ps band
   * - Model from the transistor run's start: mean error of the last 16 cycles (model, transistors), rms gap (ps)
     - -19.46 and -19.43, 0.22
     - none, no model fit
     - -19.59 and -14.78, 4.69
   * - Time points and CPU (s): settling part with its start runs (the settling run alone), transistor part with its start runs, whole bench
     - 162,030 points, 1,740 s (the run itself 1,669 s); 58,425 points, 972 s; 4,435 s
     - 180,888 points, 1,907 s (1,781 s); 58,492 points, 934 s; 4,475 s
     - 135,872 points, 1,503 s (1,433 s); 58,191 points, 972 s; 4,192 s

No corner locks. In every transistor run each cycle held 16 output periods without a
miss, and the decisions followed the reference's lateness against the ring's own edge
(no decision on the wrong side of the split), but 20 of the 21 were early: the injected
I edge stands 15 to 24 ps ahead of the ring's own where the loop holds, the injection's
offset of design review R23, outside the 10 ps lock window. The settling run changed the
gear at tt and ff, where Q locked and I did not; at ss every decision was early and the
logic never changed the gear within the 64 reference edges while the error still moved
(-11.1 ps a cycle at the end), so the transistor run started there in the acquisition
gear. Over all 20 cycles of the transistor runs the core drew 0.26 to 0.40 mW; the row
``power`` takes locked cycles alone, so it has no figure. The plots ``doc/plots/settling_CORNER.png`` and ``transistor_CORNER.png`` (the
settling and transistor runs) and ``agreement_tt.png`` and ``agreement_ff.png`` (the model
against the settling run, at ff without ``agreement_pct``, since that run had not settled)
were drawn by ``cirmo/plots.py`` in the loop bench, in the same
CI run.

The closed transistor run from 10 to 20 ps of error with the logic's lock detector, which
the two runs stand in for, is the make target ``loop-closed``, outside CI. Its records are
local runs of commit a705ae8 (``make loop-closed CORNER=tt``, ``ss`` and ``ff``, one folder
a corner, on a machine that ran up to six other simulations), whose circuits are those of
the CI run; the figures of tt and ff equal, to the last digit, those of the closed runs in
the CI run of commit 92c4d83.

.. list-table::
   :header-rows: 1

   * - Closed run
     - tt
     - ss
     - ff
   * - Start error a cycle, first injected error (ps)
     - 12.5, -15.8
     - 11.7, none
     - 12.0, -15.1
   * - Gear change by the logic, reference edges run
     - edge 47, 63 edges
     - none within 64 edges
     - edge 32, 48 edges
   * - Locked cycles, I and Q
     - 0, 0
     - none, no tracking cycle
     - 0, 0
   * - Static phase error, I and Q (ps)
     - 25.83, 18.77
     - none, no tracking cycle
     - 20.53, 10.26
   * - Reference spur, I and Q (dBc)
     - -24.37, -25.61
     - none, no tracking cycle
     - -26.18, -29.05
   * - Least distance of a change of early or miss from a falling ref_clk (ps)
     - 1,076.5
     - not printed, the run ended before it
     - 1,062.2
   * - Time points, CPU of the closed run and of the whole target (s)
     - 170,986; 2,826; 3,612
     - 173,650; 2,704; 3,473
     - 130,587; 2,246; 3,148

The plots ``doc/plots/closed_tt.png`` and ``closed_ff.png`` come from those runs; at ss the
run ends before its plot when no tracking cycle follows.


4.2 Ring
--------

The ring bench steps every code at fine inputs of 0.20, 0.35 and 0.50 V from power-up, one
run a level and the lowest level first, and runs the quadrature apart at 4.0 GHz. Each code
settles for 0.6 ns and then holds 2.25 periods of a bound on its period, which is a floor
frequency below every corner at 0.20 V and the period measured at the level below at 0.35
and 0.50 V. Its period is the mean over the whole periods, after the settling, of whichever
of the four phases has the first edge, and edges are placed on the cubic through four
samples. The sweep runs at a largest step of 2.2 ps and the quadrature at 2.8 ps. The table
gives the figures of ``signoff sim signoff/cirmo.toml ring`` at each corner on commit
b7e4a3f, from transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code 0, fine 0.20 V (GHz, at most 2.8)
     - 2.098
     - 1.922
     - 2.400
   * - Code 31, fine 0.50 V (GHz, at least 4.4)
     - 5.531
     - 4.589
     - 6.589
   * - Least band overlap (%, at least 10)
     - 76.4
     - 75.3
     - 75.6
   * - Largest band step at mid fine (%)
     - 4.82
     - 4.31
     - 5.15
   * - Least fine span (band steps)
     - 4.17
     - 3.98
     - 4.05
   * - Code and fine voltage for 4.0 GHz
     - 15, 0.344 V
     - 23, 0.348 V
     - 9, 0.344 V
   * - Fine gain at 4.0 GHz (MHz/V)
     - 1621
     - 970
     - 2179
   * - Systematic I/Q spacing error (ps)
     - 0.55
     - 0.51
     - 0.72
   * - Ring power, ring assembly only (mW)
     - 0.072
     - 0.064
     - 0.082

At ff the least fine span is 4.05 steps and the largest band step 5.15%, against 4.10 and
5.13% from the bench of commit e3e7c96. That bench placed edges on straight lines between
samples 2 ps apart, and its band frequencies at ff lay up to 2.6e-4 from those of a local
run of the same sweep at a 1 ps step with 2.5 ns a code, which gives 4.045 steps and 5.149%
(design-failure note on the ring bench's CPU time).

The top of the band at ss is 4.59 GHz, above the 4.4 GHz row, since the select generator
taps the ring through steered taps and the load capacitors are 7 fins (design-failure note
on the ring's top band at ss). The injecting mux's load dummy sits on the feedback nodes
alone, which puts 0.5 to 0.7 ps of systematic error into the I/Q spacing. The band step at
ff is 5.1% against a budget of 3%, which costs margin on the least overlap with mismatch
but keeps the range. The ring draws about a tenth of its power budget, so its jitter must
be checked when the noise estimates are built.

4.3 Timing path and detector
----------------------------

The sel_gen bench runs the window at 2.8 and 4.4 GHz with ring nodes shaped like the
ring's (fast rise, slow fall, crossing near 0.6 of the supply), one reference train a
frequency (two edges on the replaced edge, one 0.3 T late and one 0.3 T early of the
window); the rows take the windows of the aligned edges. A reference edge off the window
kicks the feedback node through the muxes, and those windows' margins are printed apart.
A calibration run a frequency places the train on the ring and gives the window centre.
Every run starts without an operating point, releases the divider 0.3 ns in, rounded up to
whole ring periods, and stops one ring period after its last reading, at a largest step of
2 ps. The ring sources are B sources, which set no breakpoints, and a source on its own node
puts a breakpoint at every ring corner through the calibration and from three ring periods
ahead of to two after each train edge that a window follows. The windows are therefore read
on the steps that pulse sources on the ring gave, and a window outside those spans fails the
bench. The local runs of commit 925df7b on the schematic (``signoff sim signoff/cirmo.toml
sel_gen`` at each corner) printed the figures of the table with two thirds of the time points
of commit e3e7c96 (design-failure note on the sel_gen bench's CPU time).

The pd bench runs the calibration search and finds the run-mode offset at codes 16, 0, 31
and the calibrated code on the grid of a bisection over 60 ps in 256 steps. Each search
starts from a bracket around a guess (the unshifted feedback edge, the turn of code 16, the
line through the turns of codes 0 and 31) and widens it until its ends decide early and
late, so a decision that turns once gives the figure of the full bisection. The divider
bench finds the highest input that both dividers divide exactly.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Delay from the stage-1 crossing to a sel edge (ps)
     - 19.7 to 21.7
     - 20.2 to 27.7
     - 17.6 to 18.1
   * - Least sel edge distance from a stage-1 or feedback crossing (ps, at least 15)
     - 19.7
     - 20.2
     - 17.6
   * - Least sel edge distance from a feedback crossing (T, at least 0.125)
     - 0.149
     - 0.147
     - 0.159
   * - The same with the reference 0.3 T off the window (T, no row)
     - 0.105
     - 0.079
     - 0.140
   * - Miss with the reference 0.3 T early and late / aligned
     - 1 / 0
     - 1 / 0
     - 1 / 0
   * - Detector offset at code 16 (ps)
     - 0.26
     - -0.86
     - 1.12
   * - Calibration code and run-mode offset left (ps)
     - 15, 0.025
     - 18, -0.354
     - 13, 0.688
   * - Trim step (ps)
     - 0.20
     - 0.21
     - 0.17
   * - Feedback load change between calibration and run (%)
     - 0.34
     - -0.13
     - 1.19
   * - Divider maximum input (GHz, at least 4.4)
     - 20
     - 20
     - 20

The divider figure is the top of its sweep. The bench bisects the 0.2 GHz grid from 2.8 GHz
and assumes that a divider which works at one input also works at every lower one, so only
2.8, 4.4 and 20 GHz and the bisection points were simulated. At each input the dividers
leave reset together, and each must divide exactly over three output periods counted from 8
input periods after the release, which leaves out the first output period after the
release. A run holds one output period more than it counts, at a largest step of a 60th of
the input period. The figures of the pd and divider rows come from ``signoff sim
signoff/cirmo.toml pd --corner CORNER`` on commit d69dff1 and ``signoff sim
signoff/cirmo.toml divider --corner CORNER`` on commit 7a16668, at tt, ss and ff
(transistors) and equal those of commit e3e7c96.

4.4 Charge pump
---------------

The cp bench runs the pump, the filter of 2.2 pF and 0.22 pF and the bias from vfine 0.20,
0.35 and 0.50 V through the packets of both gears, at a fixed step of 5 ps, and presets
vfine for 60 reference cycles from 0.20 V in a run whose step the truncation error sets
(``chgtol`` of 10 aC, at most 20 ps). Its requests run takes the pump controls that the
shipped sequencer, trim search and lock detector drive in Icarus through a fine step whose
counts read 127, then 143 and 128 (``benches/fine_controls_tb.sv``), and plays the two
cycles ahead of the first up burst and the first down burst and their first four cycles
onto the pump from vfine 0.35 V, with the detector deciding against each request. Its one
row, ``fine_request_packet``, holds the mean step of a request cycle, in the requested
direction, to at least half the acquisition packet of the same run, since the fine step's
bursts are sized in acquisition packets. Below 0 C the decks run gear, because trap stops
on its time step there at the first acquisition packet (node ``xbias.enb``); at tt gear
read packets up to 1.6% off trap. The table gives the figures of ``signoff sim -j 2
signoff/cirmo.toml cp --corner tt,ss,ff`` on commit 9d34a26 (transistors, 568 s of CPU
for the three corners); those at tt and ss equal those of commit ec8c6da, and the whole
CI run of commit e259cbf printed the same request figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Acquisition packet on the filter (mV)
     - 0.463
     - 0.413
     - 0.548
   * - Tracking packet on the filter (mV)
     - 0.0583
     - 0.0525
     - 0.0726
   * - Gear ratio
     - 7.94
     - 7.87
     - 7.55
   * - Worst up/down mismatch (%)
     - 7.4
     - 8.7
     - 9.1
   * - Packet spread over fine 0.20 to 0.50 V (%)
     - 3.0
     - 5.3
     - 3.3
   * - Preset voltage (V)
     - 0.348
     - 0.324
     - 0.367
   * - Drift with the pump off (uV a reference cycle)
     - 0.08
     - 9.0
     - 2.1
   * - Request step against the acquisition packet, lesser of up and down (row at least
       0.5)
     - 1.018
     - 1.010
     - 1.018
   * - Largest step between the bursts with the preset off (uV)
     - 11.5
     - 6.8
     - 12.0

The requests move vfine by 0.469 to 0.480 mV up and 0.451 to 0.474 mV down a cycle at tt,
0.419 to 0.422 and 0.410 to 0.420 mV at ss, and 0.556 to 0.574 and 0.534 to 0.566 mV at
ff. At 5 ps each packet lies 0.7 to 2.5% below the same deck run at a fixed 1 ps at tt and
within 0.35% of it at ss, and the worst mismatch of the 1 ps runs is 6.3% at tt and 8.4% at
ss (local runs of the decks of commit e3e7c96, transistors). A step set by the truncation
error moved the spread or the tracking packet farther from the 1 ps runs, unless it cost
about as much (design-failure note on the charge pump bench's CPU time, section 3).

4.5 Injection
-------------

The loop bench makes the open-loop sweep once a corner, in the whole core at the
calibrated trim with the fine input held and the pump off, at 175, 250 and 275 MHz of
reference, each ring on the band and fine voltage that the ring's own deck gives. A run
with the window held closed gives the ring's own edge; one transient a frequency then
places the reference against that edge at ±T/8, ±15, ±6, ±2, ±1 and 0 ps at 250 MHz and
at ±15, ±6 and 0 ps at 175 and 275 MHz, saves the detector's decision at each point and
interpolates the null where the decisions turn. The slope is fitted to points within
±15 ps. The window's shift is the move of the replaced feedback edge against the
window-closed run; the trim shift is the injected edge's move between trim codes 0 and
31 at 250 MHz. The points at -T/8 and +T/8 come last in the train, because each pulse is
placed from the ring that the injection before it re-timed (design-failure note on the
runt at ss).

A run is voided only for a move of a crossing that its figures read, between the
alignment edge and the opening of the lead window, against the run with the window held
closed: the feedback crossings that place the points and give the window's shift, the I
edges and the reference crossings at the mux that give the points' errors. Each may move
by 0.1 ps (``MOVE_LIMITS`` in ``cirmo/sweep.py``): the window's shift reads the open
feedback edge against the closed run's one for one, so its crossings take a fifth of that
row's 0.5 ps, and the null's 2 ps is the tightest limit that reads the I edges and the
reference crossings, which keep the same 0.1 ps. Each move is printed beside the figures
as ``moved_ahead_<crossing>_<f>_ps``. A stage-1 crossing enters no figure, so its move is
printed and voids nothing. A runt window voids the point after it, and the bench prints
which window it was and where its edges fell; a runt lead window voids the run. A point
whose window holds two feedback edges, whose reference falls in no window, or whose cycle
ahead does not hold 16 output periods is no injection.

The numerical floor of those comparisons comes from ``make sweep-floor`` (local run at tt
of commit ea90863, 615 s of CPU): the 250 MHz run with the window held closed again, with
an unconnected source whose corners force time steps of their own and nothing else. With
two corners just after the alignment edge, as a deck with one more pulse has, the feedback
crossings moved by 0.004 ps, the I edges by 0.032 ps, the reference crossings by 0.006 ps
and the stage-1 crossings by 0.005 ps. With one corner every 37.3 ps over the run, the
ring's crossings moved by 1.22 to 1.25 ps and the reference's by 0.004 ps, so runs that are
compared must share their steps ahead of the window, as the sweep's runs do. The stage-1
moves of 0.05 to 0.19 ps in the table are ten to forty times the two-corner floor: the window's
enable moves that crossing (design-failure note on the disturbance ahead of the window).

The table gives the figures of the loop bench's sweep in the CI run of commit e45bce1
(the local ``make loop`` runs of commit 30dec66 at tt and ff and of commit ea90863 at ss
printed the same figures).

.. list-table::
   :header-rows: 1

   * - Figure (175, 250 and 275 MHz)
     - tt
     - ss
     - ff
   * - Transfer, largest slope within 15 ps (ps/ps, at most 0.3)
     - -0.527, -0.156, -0.067
     - -0.134, 0.090, 0.108
     - none, -0.763, -0.596
   * - Error at the detector's null (ps, row at 250 MHz: at most 2)
     - -27.9, -22.6, -21.0
     - outside, outside, outside
     - none, -19.9, -18.1
   * - Replaced edge moved by the window (ps, at most 0.5)
     - 7.72, 4.14, 3.81
     - 6.02, 4.91, 5.06
     - 9.38, 5.67, 4.73
   * - Injected edge moved over trim codes 0 to 31 at 250 MHz (ps, at most 0.3)
     - 0.0027
     - 0.0022
     - none, both leads voided
   * - Largest move of a read crossing ahead of the window (ps, at most 0.1)
     - 0.032, 0.021, 0.019
     - 0.022, 0.012, 0.011
     - 0.011, 0.007, 0.007
   * - Move of a stage-1 crossing ahead of the window (ps, printed only)
     - 0.066, 0.162, 0.147
     - 0.187, 0.138, 0.109
     - 0.046, 0.077, 0.100

The rows' worst figures are therefore: transfer 0.527 ps/ps at tt and 0.134 at ss, and
none at ff; the window's shift 7.72 ps at tt, 6.02 at ss and 9.38 at ff; the null 22.6 ps
at tt and 19.9 at ff, and none at ss; the trim shift 0.0027 ps at tt and 0.0022 at ss,
and none at ff. Where a figure is missing, the reason is the circuit's:

- ss, null: every injection from -15 to +15 ps at each frequency was early (errors -18.6
  to +9.7 ps at 250 MHz), and the point at -T/8, whose window held two feedback edges,
  read late at -40.8 ps, so the decisions turn where the injected edge is between 18.6
  and 40.8 ps ahead of the ring's own: the injection's offset (design review R23).
- ff, transfer at 175 MHz: the points at -15, -6, 0, +6 and +15 ps found 17 output periods
  in the cycle ahead of them, so the injections before them gained a ring period; not
  traced further.
- ff, trim shift: the window's enable moved a feedback crossing ahead of the lead window by
  0.132 ps in the lead at trim code 0 and an I crossing by 0.100 ps at code 31, both
  above their 0.1 ps, which is the enable's disturbance of the ring ahead of the window.

At 250 MHz the injected-edge errors and decisions were, from -15 to +15 ps and then at
-T/8 and +T/8 (ps; E early, L late):

.. list-table::
   :header-rows: 1

   * - Offset (ps)
     - tt
     - ss
     - ff
   * - -15
     - -26.7 L
     - -18.6 E
     - -26.0 L
   * - -6
     - -18.6 E
     - -10.5 E
     - -22.5 L
   * - -2
     - -13.6 E
     - -7.5 E
     - -17.3 E
   * - -1
     - -12.4 E
     - -6.9 E
     - -14.2 E
   * - 0
     - -11.4 E
     - -5.9 E
     - -12.6 E
   * - +1
     - -10.4 E
     - -4.9 E
     - -11.4 E
   * - +2
     - -9.4 E
     - -3.9 E
     - -10.2 E
   * - +6
     - -5.4 E
     - +0.3 E
     - -6.8 E
   * - +15
     - +4.0 E
     - +9.7 E
     - +2.3 E
   * - -T/8
     - -36.4 L (two feedback edges)
     - -40.8 L (two feedback edges)
     - -29.0 L
   * - +T/8
     - +9.6 E
     - -1.7 E (no window)
     - +3.1 E

The decisions turn between -15 and -6 ps at tt and between -6 and -2 ps at ff, where the
injected edge is 20 to 23 ps ahead of the ring's own: the two parts of the injection's
offset of design review R23, s and the injected edge's lead on the line of the I edges
after it, which the planned calibration of the detector's trim by skipped injections
removes (pending, third attempt).

4.6 Full injection grid at 175 and 275 MHz
------------------------------------------

``make sweep`` runs the 250 MHz grid of section 4.5 at 175 and 275 MHz, outside CI. The
table gives the local runs at tt, ss and ff on commit e3b2c22 (``make sweep CORNER=tt``,
``ss`` and ``ff``, one run a folder; the circuits are those of the CI run), which took
1,529, 1,408 and 1,527 s of CPU. Each cell is the injected-edge error in ps and the
decision (E early, L late); a point that the bench rejected is marked. Those runs took a
crossing ahead of the window moved by up to 0.5 ps, before the sweep judged the moves of
the crossings that its figures read apart from the stage-1 crossing (section 4.5), and
they injected the point at -T/8 first; they were not run again.

.. list-table::
   :header-rows: 1

   * - Offset (ps)
     - 175 MHz tt
     - 175 MHz ss
     - 175 MHz ff
     - 275 MHz tt
     - 275 MHz ff
   * - -T/8
     - -119.2 L
     - -54.5 L
     - -159.7 L, 17 periods ahead
     - -35.0 L, two feedback edges
     - -31.2 L
   * - -15
     - -40.3 L, 17 periods ahead
     - -42.0 L
     - -139.4 L, 17 periods ahead
     - -30.8 L
     - -30.4 L
   * - -6
     - -30.4 L
     - -28.5 E
     - -121.8 L, 17 periods ahead
     - -23.1 E
     - -25.5 L
   * - -2
     - -21.9 E
     - -18.5 E
     - -109.3 L, 17 periods ahead
     - -12.5 E
     - -18.0 E
   * - -1
     - -17.9 E
     - -16.5 E
     - -109.9 L, 17 periods ahead
     - -11.2 E
     - -12.7 E
   * - 0
     - -15.9 E
     - -15.3 E
     - -105.7 L, 17 periods ahead
     - -10.2 E
     - -10.9 E
   * - +1
     - -14.6 E
     - -14.3 E
     - -101.7 L, 17 periods ahead
     - -9.2 E
     - -9.7 E
   * - +2
     - -13.5 E
     - -13.3 E
     - -98.0 L, 17 periods ahead
     - -8.2 E
     - -8.7 E
   * - +6
     - -10.0 E
     - -9.4 E
     - -91.3 L, 17 periods ahead
     - -4.1 E
     - -4.9 E
   * - +15
     - -1.5 E
     - -0.4 E
     - -9.8 E, 17 periods ahead
     - +5.3 E
     - +4.3 E
   * - +T/8
     - +29.2 E
     - +30.8 E
     - +15.1 E
     - +19.7 E
     - +18.8 E
   * - Slope within 15 ps (ps/ps)
     - none
     - -0.198
     - none
     - -0.212
     - -1.334
   * - Null (ps)
     - -26.2
     - -35.2
     - none
     - -27.0
     - -21.7
   * - Window's shift (ps)
     - 7.72
     - 6.02
     - 9.38
     - 3.81
     - 4.73
   * - Largest move of a crossing ahead of the window (ps)
     - 0.066
     - 0.187
     - 0.046
     - 0.147
     - 0.100

At ss the 275 MHz run failed on a window that held no feedback edge, so it has no column.
At tt and 175 MHz the point at -T/8 moved the ring so far that the cycle ahead of the
-15 ps point held 17 output periods, and at ff and 175 MHz every point but +T/8 found 17
periods ahead of it, so those points are no injections. Why the ring in the core fits a
seventeenth period into a reference cycle at ff and 175 MHz, on the band and fine voltage
that the ring's deck gives for 2.8 GHz, has not been run down. The steep slope at ff and
275 MHz comes from the points at -2 and -1 ps, between which the injected edge moved by
5.3 ps.

4.7 Loop model
--------------

The loop model (``cirmo/model.py``) runs the core edge by edge, one reference cycle after
another, with the blocks reduced to the figures that the model bench fits at each corner.
The model bench measures the ring on a few codes and fine voltages, the pump's packets in
both gears, the detector's offset after its trim search, and the noise of the ring, the
detector, the reference path and the fine input, all on the blocks' own transistor decks.
Its injection is ideal (no transfer slope, no own offset and no window shift), because
those figures need the whole core, which only the loop bench runs. The detector's offset is
bisected on the pd bench's grid of feedback shifts from a bracket of one sixteenth of the
bench's, which moves by its own width at most twice before the whole bracket is used, so it
ends on the same pair of shifts as the pd bench's bisection. The loop bench fits the
same model to its own sweep and closed run for the agreement figure. The equations are
listed below beside the function that computes each of them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
     - Function
   * - Ring frequency
     - f = a0(c) + a1(c) u + a2(c) u², u = v - 0.35 V, v held to 0.20 to 0.50 V
     - ``ring_table``, ``frequency``
   * - Filter between packets
     - τ = R C1 C2 / (C1 + C2); v2(t) = v̄ + C1 (v2 - v1) e^(-t/τ) / (C1 + C2), v̄ the
       charge-weighted mean of both capacitors
     - ``filter_step``
   * - Packet
     - v2 += Q / C2, with Q = ΔV (C1 + C2) from the pump's settled step ΔV
     - ``Parameters.charges``, ``advance``
   * - Ring period
     - T = 1 / f(c, v̄ + v_n) + δT, v̄ the filter node's mean over the period, v_n the fine
       input's noise, δT the ring's own (white σ_T and 1/f)
     - ``advance``, ``noise_arrays``
   * - Window and injection
     - y = t_own - r with t_own = t_free + w; for |y| ≤ T/4 the ring continues from
       r + s y and the injected edge reads c0 later, otherwise from the window's edge
       t_own ∓ T/4, with miss set
     - ``advance``
   * - Detector
     - late when y + offset + n > 0, n Gaussian with the detector's timing noise
     - ``advance``
   * - Pump timing
     - packet of the gear and decision at max(t_own, r) + 0.5 ns; a request of the logic
       gives an acquisition packet in its direction at r + 0.5 ns instead; no packet
       without cp_en
     - ``advance``
   * - Prescaler and monitor
     - a pre_clk edge every 8 ring edges; the count is the pre_clk edges in 64 cycles
     - ``advance``, ``Controller.count``
   * - Watchdog
     - flag when the pre_clk cycles since the last synchronised reference edge pass
       5/8 of their sum over the previous 8 reference periods (16 at reset)
     - ``watchdog``
   * - Locked cycle
     - flag set, 16 periods, no miss and |ē_k| ≤ 10 ps, ē_k the mean error e of
       cycles k - 15 to k, each with an injected edge
     - ``mean_error``, ``locked_cycles``
   * - Loss of lock in tracking
     - a miss, 29 equal decisions in a row, or a 64-cycle count outside 128 ± 2
     - ``Controller.track``, ``losses``
   * - Run-length tail
     - P(n | n ≥ n0) = (1 - q) q^(n - n0); false-loss rate at length L is
       (runs of n0 or more a cycle) q^(L - n0)
     - ``run_lengths.fit_tail``, ``run_lengths.false_loss_rate``
   * - Jitter
     - x_n = t_n less its straight-line fit; S_x by Welch; σ² = ∫ S_x df from 10 kHz to
       125 MHz; L(f) = 10 log10((2π f0)² S_x / 2)
     - ``time_deviation``, ``jitter_spectrum``, ``integrate``
   * - Bandwidth
     - |H| = |Σ (P_k - P̄) e^(-jω r_k)| / |Σ (R_k - R̄) e^(-jω r_k)|, with the ring's 16
       periods P_k = y_(k+1) - s y_k - w + R_k and the reference periods R_k
     - ``ring_sums``, ``tracking_gain``, ``bandwidth``

The start-up sequence is the reference that the logic will follow. Every count waits 4
settling cycles. The table gives its steps.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Action
   * - Start
     - 8
     - Ring at code 16 with the fine input preset to 0.35 V, injection off
   * - Coarse search
     - 3 x 20, 2 x 68
     - Successive approximation on the count, keeping a bit while the count is at or
       below 2 per cycle (16-cycle windows, then 64)
   * - Neighbour
     - 68
     - Count of the code or its upper neighbour, the nearer to 128 kept
   * - Fine step
     - 68 a count, plus the pulses
     - Acquisition packets after each count until it reads exactly 128, 24 pulses a count
       of error first, then as many as the last burst moved a count, with the pump
       enabled for the burst alone; at least 80 cycles for the detector trim; search_fail
       after 8 counts or with the fine input at an end
   * - Alignment
     - 7
     - Divider held, released by a reference edge, then injection and pump on
   * - Acquisition
     - until lock
     - Acquisition gear until 32 cycles without a miss hold 8 to 24 early decisions
   * - Tracking
     - from lock
     - Tracking gear; loss of lock on a miss, 29 equal decisions or a count outside 128 ± 2

A cycle counts as locked when the lock detector's flag is set, the cycle holds exactly 16
ring periods and no miss, and the mean injected-edge error of the cycle and the 15 cycles
before it lies within 10 ps, the lock window of the loop bench. The loop bench holds each
cycle's own error to the window in its noiseless run, but in the model that error carries
the ring's jitter accumulated over 16 periods, several ps rms at 2.8 GHz, so the mean is
held to it. A cycle is not locked while one of those 16 cycles has no injected edge. A
loop settled 20 ps off (a detector offset of 20 ps) is therefore not locked, and one
settled 6 ps off is, as the model's tests check. The injection stays ideal here, so the
error follows the detector's offset and the loop alone.

The run of equal decisions that means loss of lock comes from the locked model with every
noise source on and the parameter files of the three corners (``make lock-statistics``,
``cirmo/run_lengths.py``), an estimate like the model's other figures. At each corner and
at 175, 250 and 275 MHz, two runs (seeds 101 and 102) start at the right code and fine
voltage, acquire until the lock flag is set, settle for 2,000 tracking cycles and then
record 10^6 tracking cycles each. Runs of equal decisions cut by a record's ends are left
out. The decisions are close to a fair coin, because the detector sees the ring's
accumulated jitter, several times the tracking step, so the count of runs falls by about
half for each cycle of length. The ratio shrinks slowly as the runs grow, since every
equal decision moves the loop toward the other side. A geometric tail is fitted by maximum
likelihood from the shortest length n0 at which a chi-square test of the tail accepts it
at the 5% level, and its ratio q is read at its 95% upper bound (profile likelihood).
The table gives the fit at each point in the run of commit 72a71f4, with the rate that the
fit gives to 16 equal decisions and the shortest length whose rate lies below 10^-9 a
reference cycle.

.. list-table::
   :header-rows: 1

   * - Corner, reference
     - Span of the fit (cycles)
     - Runs in the span
     - q, upper bound
     - Chi-square p
     - Rate of 16 a cycle
     - Length for 10^-9
   * - tt, 175 MHz
     - 7 to 20
     - 10,538
     - 0.418, 0.426
     - 0.10
     - 2.4 × 10^-6
     - 26
   * - tt, 250 MHz
     - 7 to 21
     - 12,334
     - 0.444, 0.451
     - 0.12
     - 4.7 × 10^-6
     - 27
   * - tt, 275 MHz
     - 7 to 21
     - 12,958
     - 0.453, 0.459
     - 0.08
     - 5.8 × 10^-6
     - 28
   * - ss, 175 MHz
     - 7 to 21
     - 11,718
     - 0.442, 0.449
     - 0.05
     - 4.3 × 10^-6
     - 27
   * - ss, 250 MHz
     - 7 to 18
     - 13,262
     - 0.464, 0.470
     - 0.13
     - 7.5 × 10^-6
     - 28
   * - ss, 275 MHz
     - 5 to 21
     - 59,099
     - 0.480, 0.483
     - 0.44
     - 9.8 × 10^-6
     - 29
   * - ff, 175 MHz
     - 9 to 15
     - 1,410
     - 0.346, 0.367
     - 0.15
     - 6.3 × 10^-7
     - 23
   * - ff, 250 MHz
     - 8 to 19
     - 4,597
     - 0.404, 0.415
     - 0.11
     - 2.0 × 10^-6
     - 25
   * - ff, 275 MHz
     - 10 to 17
     - 920
     - 0.370, 0.395
     - 0.28
     - 1.7 × 10^-6
     - 25

The worst point is ss at 275 MHz, where 29 equal decisions give a false-loss rate of
7.5 × 10^-10 a cycle (6.5 × 10^-10 on the fitted ratio) and 28 give 1.6 × 10^-9. The model
(``EQUAL_LIMIT``) and the lock detector (``rtl/cirmo_lock.sv``, whose 5-bit counter holds
29) therefore lose lock on 29 equal decisions. In the same runs 16 or more equal decisions
came 0 to 14 times in 2 × 10^6 cycles a point, and the longest run was 21. The earlier run
of commit a04ff05, whose noise was drawn at another length and so differs sample by sample,
also gave 29 at ss and 275 MHz. The model has no skipped injections yet, so the trim steps
of the calibration by skipped injections are not in these statistics, and the study must be
run again once they are. The study took 66 s of CPU (7 to 8 s a point).

The model bench's fitted figures are given below for each corner, from the CI run of
commit 92c4d83, which printed the same figures to every digit as the CI run of commit
0800bf0, the local ``signoff sim`` runs of the same code and the local runs of commits
72a71f4 and 18b3d87. Every noise figure is an
estimate from simulated sensitivities and device noise, because ngspice has no periodic
noise analysis and its devices are silent in transient. The ring's period jitter comes
from the impulse sensitivity of p1, n1, p2 and n2, read from 24 charge kicks of 40 aC in
one transient against a run without kicks, and from ``.noise`` of the ring's devices held
at 12 bias points of one period (``cirmo/ring_noise.py``). The detector's timing noise
comes from ``.noise`` of its input pair at the middle of its integration window, referred
to time by the slope at its gates; the reference path's from each ref_buf stage at its
crossing; the fine input's from the pump, filter and bias at the locked fine voltage,
with the bias's own noise at vfn referred back to vfine (``cirmo/block_noise.py``). The
noise of vbn (base and coarse tails) and of the ring's loads is left out of the estimate,
and the detector's slope comes from the pd deck's stand-in feedback, which is slower than
the ring at ss and faster at ff.

.. list-table::
   :header-rows: 1

   * - Fitted figure (model bench)
     - tt
     - ss
     - ff
   * - Ring law probes, largest error of the law at them (%)
     - 8, 0.14
     - 8, 0.10
     - 8, 0.18
   * - Code and fine voltage for 4.0 GHz, fine gain (MHz/V)
     - 15, 0.334 V, 1624
     - 23, 0.350 V, 979
     - 9, 0.342 V, 2176
   * - Packet on the filter, acquisition and tracking (mV)
     - 0.469, 0.0587
     - 0.414, 0.0524
     - 0.555, 0.0727
   * - Trim code, detector offset after trim (ps)
     - 15, 0.025
     - 19, -0.353
     - 13, 0.688
   * - Detector timing noise, estimate (ps rms)
     - 0.192
     - 0.403
     - 0.100
   * - Reference path jitter a edge, estimate (ps rms)
     - 0.134
     - 0.232
     - 0.086
   * - Ring period jitter, white, estimate (fs rms a period)
     - 550
     - 539
     - 524
   * - Fine input noise referred to vfine, estimate (nV/√Hz, flicker corner kHz)
     - 79, 31
     - 100, 37
     - 66, 28

The model's rows follow. Random jitter is an estimate, integrated from 10 kHz to 125 MHz
over 100,000 reference cycles at 250 MHz in lock, with every source and with each source
alone; the noiseless run's jitter is the bang-bang dither and is not random jitter. The
bandwidth is the -3 dB point of the ring's period tracking under reference phase
modulation. Lock time, monitor and watchdog are the worst of the named cases in
``tests/cases/model_cases.toml``: cold starts at 175, 250 and 275 MHz with the search, starts at
the fine step's worst residual (±0.77%) at 175 and 275 MHz after the longest search of the
cold starts, a residual of 2.5% above the pull-in that must not be flagged as lock, the
reference lost in lock, during the search and absent from power-on (in periods of 275
MHz), a 120 MHz reference that the search cannot land, and 10^6 tracking cycles at 175
and 275 MHz from a locked start (``locked_175`` and ``locked_275``), which fail on any
loss of lock. The locked cases keep no edges and take no spectrum, and their monitor
readings join those of the cold and residual cases. The table gives the rows in the local
``signoff sim`` run of commit 93cd879 at tt, ss and ff, which equal those of the local runs
of commit 72a71f4.

.. list-table::
   :header-rows: 1

   * - Row (model bench)
     - Limit
     - tt
     - ss
     - ff
   * - Random jitter, every source, estimate (ps rms)
     - 4 (stretch 3)
     - 1.35
     - 1.24
     - 1.39
   * - Ring, fine input, detector, reference path alone, estimate (ps rms)
     -
     - 1.14, 0.73, 0.05, 0.14
     - 1.11, 0.51, 0.05, 0.22
     - 1.09, 0.88, 0.06, 0.11
   * - Dither of the noiseless model, not random jitter (ps rms)
     -
     - 0.028
     - 0.018
     - 0.034
   * - Loop bandwidth at 175, 250 and 275 MHz, model (MHz)
     - 12
     - 1.27, 1.14, 1.10
     - 0.86, 0.61, 0.52
     - 1.82, 2.24, 2.04
   * - Lock time from cold start, worst case, model (us)
     - 5
     - 3.24
     - 3.32
     - 2.26
   * - Monitor reading against 128 in lock, model (counts)
     - 1
     - 0
     - 0
     - 0
   * - Reference periods to the loss flag, worst case, model
     - 8
     - 6.53
     - 6.86
     - 6.34
   * - Longest run of equal decisions in 10^6 locked cycles at 175 and 275 MHz, model
     - below 29
     - 16, 16
     - 16, 19
     - 13, 17
   * - Cases missed
     -
     - 0 of 15
     - 0 of 15
     - 0 of 15

Every row and fitted figure but one is the same as in the CI run of commit 92c4d83 and
in the local runs of commit e3e7c96. The worst lock time at ss was 4.34 us there, because
the cold start at 275 MHz lost lock on 16 equal decisions and relocked, and the residual
cases took its second search. With 29 it holds lock, and the worst case at ss is the
residual start at 275 MHz and +0.77%, 3.32 us.

The ring's own noise dominates the jitter. Its period jitter of about 0.55 ps a period
adds up to about 2.2 ps over the 16 periods between injections, far above the 0.8 ps of
the plan's budget, because the ring runs on about a tenth of its power budget (section
4.2). The fine input adds 0.5 to 0.9 ps against 0.3 ps of budget, mostly the bias's noise
at vfn. The same noise at the detector sets the bang-bang gain, so the bandwidth lies
well below 12 MHz. The monitor reads exactly 128 in lock because the prescaled edges keep
a fixed phase to the reference, a quarter period from the cycle's boundary, so jitter of
a few ps cannot move one across it. The phase noise by source at tt is
``doc/plots/phase_noise_tt.png``, drawn by ``cirmo/plots.py``, which the model bench
calls (``make model`` copies it).

One run of 100,000 reference cycles (1.63 million ring edges) took 2.2 s of CPU on this
machine once numba had compiled the kernel, and the same run with its spectrum 4.4 s,
while a CI run of the project was using the machine. Each locked case of 10^6 cycles runs
16.0 million ring edges and took 3.3 to 4.9 s of CPU in the runs of commit 72a71f4, with
its noise drawn at a length with small factors (16,384,000 edges). The whole model bench
took 240, 217 and 242 s of CPU at tt, ss and ff with at most 1.43 GB resident, against
274, 203 and 235 s and 1.22 GB before these changes (commit e3e7c96), on a machine that
other work shared.

5 Control logic
===============

The control logic ``cirmo_ctrl`` (``rtl/``, one module a file) runs the start-up sequence,
the band search, the fine step, the detector trim, the lock detector, loss of lock, the
frequency monitor, the watchdog and the register block. It has three clock domains: the
reference ``ref_clk`` (the core's sharp ``refc``), the prescaled output ``pre_clk`` and the
bus clock ``pclk``. The ring runs from reset at code 16 with the fine input preset, so
``pre_clk``, the watchdog and the registers work with no reference at all.

5.1 Sequence
------------

The sequencer runs in the reference domain and follows the loop model's start-up sequence
(section 4.7). Its states and their exits are shown below; the state code is the one that
``STATUS`` reads.

.. code-block:: text

   preset_n released
        │
        ▼
   START (0)     8 cycles at code 16, fine preset
        │ manual 0                                    │ manual 1
        ▼                                             ▼
   SEARCH (1)    5 counts over 16, 16, 16, 64, 64    MANUAL (9)   band and trim from registers
        ▼                                             │
   COMPARE (2)   the code or its neighbour            │
        ▼                                             │
   FINE (3)      bursts and 64-cycle counts,          │
                 trim search beside it ──► FAIL (8)   │  after 8 counts without 128
        │ count reads 128, trim done                  │
        ▼                                             │
   ALIGN (4)     6 cycles ◄───────────────────────────┘
        ▼
   ACQUIRE (5)   until 32 clean cycles with 8 to 24 early (512 cycles at most)
        ▼
   TRACK (6)     locked, tracking gear
        │ miss, 29 equal decisions, count outside 128 ± 2, ref_lost
        ▼
   LOST (7)      to SEARCH with auto_relock, to ALIGN in manual mode, else wait for restart

A count is taken over 16 or 64 reference cycles after 4 cycles of settling. Its window is
marked by two toggles from the reference domain, counted in the ``pre_clk`` domain and
handed back by a toggle handshake, which adds about 4 reference cycles a count. The band
search keeps a bit when the count is at most twice its window, and the comparison counts
whichever of the last code and its neighbour the search has not counted over 64 cycles.
The fine step's first burst is 24 pulses a count of error, and each later burst uses the
counts that the previous one moved, rounded half to even; a burst is at most 255 pulses,
one a reference cycle. ``cp_en`` is set for the cycles of a burst alone, and ``fup`` or
``fdn`` then sets the pump's direction, so the calibration decisions that the detector
makes beside the fine step never reach the filter. The trim search is a successive
approximation from code 0 that keeps a bit while fewer than 8 of the 16 decisions are
early. A loss of lock restarts the search
when ``auto_relock`` is set and otherwise waits in LOST, with injection and pump off, for a
restart.

The watchdog runs in the ``pre_clk`` domain. A toggle flop that flips on every reference
edge is synchronised into it, and the watchdog counts ``pre_clk`` cycles since the last
change. It sets ``ref_lost`` when that count passes 5/8 of the counts of the previous 8
reference periods, and clears it after 8 reference periods within the limit. ``ref_lost``
drops ``inj_en`` and ``cp_en`` through a gate after the reference domain's flops, so the
ring holds its frequency without a reference clock.

5.2 Ports
---------

The logic's ports are listed below. Every output but ``inj_en`` and ``cp_en`` comes from a
flop.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Reset
     - Function
   * - ref_clk, pre_clk
     - in
     -
     - Reference clock from the core (175 to 275 MHz); prescaled output (fout/8)
   * - early, miss
     - in
     -
     - Detector decision and window miss of the last reference edge, taken on the falling
       edge of ``ref_clk``
   * - coarse[4:0], trim[4:0]
     - out
     - 16, 16
     - Band code; detector trim
   * - ring_en, inj_en, align
     - out
     - 1, 0, 1
     - Ring enable; injection enable; divider alignment
   * - cp_en, boost, fup, fdn, vf_preset, cal_en
     - out
     - 0, 1, 0, 0, 1, 0
     - Pump enable, in acquisition, tracking and the fine step's bursts; acquisition gear;
       direction of the fine step's pulses; fine preset; detector calibration
   * - pclk, preset_n
     - in
     -
     - Bus clock; reset, active low, asynchronous for every domain
   * - paddr[3:0], pwdata[7:0], psel, penable, pwrite
     - in
     -
     - APB request
   * - prdata[7:0], pready
     - out
     - 0, 1
     - APB read data; ready (no wait states)
   * - locked, ref_lost, search_fail
     - out
     - 0, 0, 0
     - Status, also in ``STATUS``

The detector's decision settles 30 to 90 ps after the rising edge of ``ref_clk``, and
``miss`` comes from a flop of the select generator clocked as the window closes, in lock
about as soon. Both are taken by a flop pair on the falling edge of ``ref_clk``
(``cirmo_capture``), where they are steady, and the trim search and the lock detector
read them on the next rising edge. That edge therefore uses the decision of the reference
edge before it, as it did when the rising edge took them, and every count of the sequence
is unchanged. The loop bench times ``early`` and ``miss`` against every falling edge of
``ref_clk`` after the divider's release, in the settling run and in the transistor run,
and the smaller of the two least distances is the own row ``logic_input_margin`` (at least
50 ps: the kit's DFFHQNx1 at the slow Liberty corner needs at most 24 ps of setup and
29 ps of hold for ramps up to 80 ps, and each bridge of the loop deck adds 14 ps). Its
figures are in section 4.1.

Every signal that passes from one clock domain to another crosses as the table below
shows.

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - Crossing
   * - early, miss
     - core, ``ref_clk``
     - Flop on the falling edge, then the rising-edge flops of the trim search and the lock
       detector. Where the window sits far from the reference (a miss while the frequency
       is wrong), ``miss`` can change near the falling edge, and the two stages form a
       synchroniser with half a reference period to resolve
   * - preset_n
     - pin, every domain
     - Asserted at once, released through two flops of each domain
   * - Reference edges
     - ``ref_clk``, ``pre_clk``
     - A toggle on every edge, through a two-flop synchroniser, for the watchdog
   * - Count window marks
     - ``ref_clk``, ``pre_clk``
     - A toggle at each mark, through a two-flop synchroniser
   * - Count
     - ``pre_clk``, ``ref_clk``
     - Toggle handshake that holds its data, tagged with the window it belongs to
   * - ref_lost
     - ``pre_clk``, ``ref_clk`` and ``pclk``
     - Two-flop synchroniser into each; it gates ``inj_en`` and ``cp_en`` directly
   * - Configuration fields
     - ``pclk``, ``ref_clk``
     - Two-flop synchroniser a bit, written before ``manual`` or ``restart``
   * - restart
     - ``pclk``, ``ref_clk``
     - A toggle through a two-flop synchroniser
   * - Status and read-only values
     - ``ref_clk``, ``pclk``
     - Toggle handshake that holds its data until it is acknowledged

5.3 Register map
----------------

The registers are 8 bits wide on the APB and are read and written on ``pclk``, with or
without a reference. The table gives each field.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field (bits)
     - Reset
     - Access
     - Function
   * - 0x0
     - CTRL
     - auto_relock (0)
     - 1
     - rw
     - Restart the search after a loss of lock
   * - 0x0
     - CTRL
     - manual (1)
     - 0
     - rw
     - Band, trim and gear from the registers, without search or trim
   * - 0x0
     - CTRL
     - restart (2)
     - 0
     - w1, reads 0
     - Restart the sequence
   * - 0x0
     - CTRL
     - gear (5:4)
     - 0
     - rw
     - Manual mode: 0 or 3 from the lock detector, 1 acquisition held, 2 tracking held
   * - 0x1
     - BAND
     - band (4:0)
     - 16
     - rw
     - Band code of manual mode
   * - 0x2
     - TRIM
     - trim (4:0)
     - 16
     - rw
     - Trim code of manual mode
   * - 0x3
     - STATUS
     - locked (0), ref_lost (1), search_fail (2), state (7:4)
     - 0
     - ro
     - Status and sequencer state (section 5.1)
   * - 0x4
     - CODE
     - coarse (4:0)
     - 16
     - ro
     - Band code in use
   * - 0x5
     - TRIMMED
     - trim (4:0)
     - 16
     - ro
     - Trim code in use
   * - 0x6
     - MONITOR
     - count (7:0)
     - 0
     - ro
     - Last monitor count over 64 reference cycles, saturating at 255
   * - 0x7
     - LOSSES
     - count (7:0)
     - 0
     - ro
     - Losses of lock since reset, saturating at 255

Other addresses read 0. The configuration fields cross into the reference domain through
two-flop synchronisers, one a bit, and must be written before ``manual`` or ``restart``;
``restart`` crosses as a toggle. Status and the read-only values cross into ``pclk`` by a
toggle handshake that holds its data until it is acknowledged.

5.4 Verification
----------------

Yosys (``read_slang``, ``synth``, ``check -assert``) maps the logic to 2,961 generic cells,
514 of them flops, with no problem reported, and Verilator's lint with ``-Wall`` gives no
warning (local ``make logic`` run of commit a04ff05). Both run in the logic bench, which
fails on any message. The reset test (``logic_reset``) runs 11 orders of reset and the
three clocks in Icarus (each clock first, each absent during reset, the reference absent
throughout, a 0.3 ns reset pulse, resets in lock and during a bus read, a reset with the
reference stopped) and checks every output for an unknown bit from 1 ps after each reset
edge and on every clock edge after it. A directed Icarus test of ``cirmo_capture`` among
the project's tests checks that a change 60 ps after the rising edge is taken at the
falling edge and held through the next rising edge, and that a change 1 ps after the
falling edge waits for the next one.

The logic bench (``logic``) drives ``cirmo_ctrl`` in Icarus through cocotb, with the analog
core played by the loop model (``cirmo/logic_core.py``) on the parameter files that the
model bench's fit wrote at tt, ss and ff (``tests/cases/model_CORNER.toml``, generated by
``make model-parameters``, which says so in their first line). Each reference cycle the
model takes the logic's outputs as its controls and returns the reference, ``pre_clk``,
``early`` and ``miss`` edges of that cycle. ``early`` and ``miss`` change 90 ps after the
reference edge, the latest that the detector settles, so that the falling-edge flops take
them steady as they take the transistors' signals. The model plays the calibrating
detector with a raw offset set by each case and a trim step of 0.3 ps. Lock counts as in
the model (section 4.7), from the cycle on which the logic's flag stays set and every
cycle has 16 periods, no miss and a mean error over 16 cycles within 10 ps. Each case
compares the logic with the model's own sequence on the same parameters, seed and
reference: the band code, and the lock time within the model's plus 40 reference cycles
and, for each count more than the model's, its settling, its window and the longest burst
(design-failure note ``doc/failures/logic-count-boundary.md``). The 23 cases are in
``tests/cases/logic_cases.toml``, and the table below gives their results in the CI run
of commit 92c4d83. The local ``make logic`` runs of commit 311dbfb, of commit e3e7c96 and of
commit a04ff05 (the falling-edge flops, the lock window and 29 equal decisions) printed
the same figures for every case, and so did the local ``signoff sim`` run of commit
93cd879, in which the model's pump makes a packet only with ``cp_en``.

.. list-table::
   :header-rows: 1

   * - Case
     - What it runs
     - Result (logic; model)
   * - cold_{tt,ss,ff}_{175,250,275}
     - Cold start at each frequency on each parameter set, raw detector offsets of -4 to 4 ps
     - All 9 locked with the model's band code and a trim residual of 0.1 to 0.3 ps; worst
       lock 3.32 us (ss, 175 MHz; model 3.12 us); monitor 128 in lock
   * - cannot_land_120
     - 120 MHz, below the range
     - search_fail after 8 bursts at 24.2 us, the bus still answering
   * - residual_{175,275}_{ss,ff}_{fast,slow}
     - Manual start at the search's worst residual (1/128) at the range ends (R2, R8)
     - Locked in 0.22 to 0.44 us (model 0.21 to 0.43 us)
   * - false_lock_250
     - Manual start on a band 2.5% off
     - 502 misses, never flagged locked
   * - loss_in_lock_250, loss_in_search_{175,275}, loss_at_power_on
     - Reference lost in lock, during the search, and absent from power-on (R10)
     - ref_lost after 6.90, 7.18, 7.68 and 6.95 reference periods (model 6.40, 6.69, 7.11,
       5.88), with inj_en and cp_en dropped
   * - reset_in_search_250
     - Reset in the middle of the search
     - Locked 1.45 us after the reset (model 1.34 us)
   * - registers_250
     - Every register read and written in every state, with and without a reference,
       restart and manual mode
     - Passed; locked at 1.77 us with one band trial more than the model (model 1.35 us)
   * - relock_250, no_relock_250
     - A 0.3 UI reference phase jump in lock, with and without auto-relock
     - Relocked 1.99 us after the loss (the model's own relock 1.32 us); without auto-relock
       it stayed in LOST until a restart, then locked

The bench printed ``failures`` 0, ``lock_time_us`` 3.3152 (worst cold start), 
``monitor_error_counts`` 0 and ``watchdog_refs`` 7.6793, and the reset test
``unknown_outputs`` 0, in the same run. The logic bench took 17.9 s of CPU in Icarus and
the checks, and the reset test 3.2 s. The local runs of commit a04ff05 printed the same
figures and took 22.7 s and 2.6 s of CPU, against 25.7 s and 3.4 s for commit e3e7c96 on
the same machine while other work shared it.

The planted logic fault ``faults/search_keeps_farther_code.patch`` turns the band
comparison's test round, so it keeps the farther code. On a local patched copy the logic
bench failed 11 cases, the cold starts on their band code, and the CI run's fault check
passed for it. With the patch applied to the tree of commit 72a71f4 the local logic bench
failed 11 cases (the nine cold starts, the reset in the search and the register case),
and the patch applies unchanged.

5.5 In the transistor loop
--------------------------

The part of the logic that acts while the loop runs, the lock detector with its gear change
and loss-of-lock detection (``cirmo_lock``), runs inside the loop bench's ngspice deck
through XSPICE ``d_cosim`` with Icarus (``simulation="ivlng"``), under a small top of its
own (``core/lock_cosim.sv``). That top stands in for the sequencer as manual mode would run
it, with the band and trim that the bench found: it starts the detector at the first
alignment release, holds ``cp_en`` while no loss has been seen, and marks the end of the
run 16 tracking cycles after the gear change. ``early`` and ``miss`` pass through the same
falling-edge flops (``cirmo_capture``) as in ``cirmo_ctrl``. ``ref_clk``, ``align``,
``early`` and ``miss`` reach it through an ``adc_bridge`` at half the supply, and
``boost``, ``cp_en`` and ``locked`` come back through a ``dac_bridge``. The bridges and the
logic take the delay of the kit's smallest inverter at tt driving a copy of itself and 2 fF
(14 ps), and the output ramps are its 10 to 90% times (26 ps rising, 20 ps falling) over
0.8. ngspice lowers ``trtol`` from 7 to 1 once an XSPICE device is in the circuit, so the
deck sets ``xtrtol`` back to 7 to keep the time steps of the runs without the logic.

6 Simulation time
=================

The core holds 775 transistor instances. In the closed runs of the CI run of commit
92c4d83 one time point of its transient cost 13.6 to 15.1 ms of CPU (130,587 to 173,650
time points at a largest step of 1.5 ps, 35 to 44 s a reference edge), so a closed run of
48 to 64 reference edges took 2,109 to 2,495 s a corner, above the 30 minutes at which the
specification's two-run fallback applies. The loop bench now makes the fallback's two runs
(section 4.1). In the CI run of commit e45bce1 the settling run, with 205 of the 775
instances in behavioural models, cost 9.8 to 10.5 ms a time point (1,433 to 1,781 s for 48
to 64 reference edges), and the transistor part 934 to 972 s for 21 reference edges of the
whole core with its start runs.

The loop bench took 4,435, 4,475 and 4,192 s of CPU at tt, ss and ff in that run, against
the plan's 2,400 s a corner:

.. list-table::
   :header-rows: 1

   * - Part of the loop bench (s of CPU)
     - tt
     - ss
     - ff
   * - Band search, bias and the detector's trim in the core
     - 344
     - 339
     - 344
   * - Open-loop sweep (full grid at 250 MHz, five points at 175 and 275 MHz, trim leads)
     - 1,209
     - 1,168
     - 1,223
   * - Fits of the behavioural ring stage and dividers
     - 141
     - 127
     - 119
   * - Settling part (bias, start, settling run)
     - 1,740
     - 1,907
     - 1,503
   * - Transistor part (start, 21 reference edges)
     - 972
     - 934
     - 972
   * - Model from both starts
     - 28
     - 0 (no fit)
     - 31
   * - Whole bench
     - 4,435
     - 4,475
     - 4,192

The fallback does not bring the bench under its budget: the settling run needs as many
cycles as the closed run (the logic changes the gear after 32 clean cycles, and 16 tracking
cycles follow), at about 70% of the whole core's cost a time point, since the select
generator, the pump, the detector, the reference buffer, the bias, the muxes and the output
buffers stay in transistors, and the transistor run adds 21 reference edges of the whole
core. The parts that the plan asks for come to about 4,100 s a corner at these costs, even
where the settling run ends at the fewest edges (48 at ff); 2,400 s would need every run
about 40% cheaper. The model bench took 178, 181 and 177 s a corner, and the 854 tests of
the measurement code 23 s of wall time.
The whole run took 5,038 s of wall time and 17,213 s (4.78 hours) of CPU on 8 cores,
above the plan's 3 hours (``ci-cpu`` in the pending list); the README gives the split, and
the design-failure note ``doc/failures/loop-fallback-cost.md`` the cause. The whole CI
run of commit e259cbf, the same benches with the cp bench's requests run added, took
5,377 s of wall time and 19,997 s (5.55 hours) of CPU on a machine of the same kind, the
loop bench 4,778, 4,815 and 4,618 s at tt, ss and ff and the model bench 220 to 225 s.

7 Open items
============

The pending list ``signoff/pending`` holds every row that is not met and every part of
the specification that is not built, with its reason. Of the loop's rows, lock_tt, lock,
static_phase_error, ref_spur and power (no locked cycle in any transistor run) are not met
after three attempts, and injection_transfer (0.527 ps/ps at tt, none at ff),
window_load_shift, null_error (none at ss) and trim_injection_shift (met at tt and ss,
none at ff) after two or three; model_agreement is 28.9% at tt and has no figure at ss
and ff. Their common cause is the injection's offset (design review R23), which the
window that closes behind the injected edge and the calibration of the detector's trim by
skipped injections are planned to remove. The own row logic_input_margin is met at every
corner, and so is fine_request_packet, the cp bench's row on the fine step's requests.
The block rows, the model's rows (random jitter, loop bandwidth, lock time,
monitor and watchdog) and the logic's rows (bench, lock time, monitor, reference loss and
reset) are met. The model bench takes the injection as ideal, so its lock time leaves out
the slew to the transistors' null, and its jitter estimate leaves out the noise of vbn and
of the ring's loads. The logic does not take the pump direction from the reference level
on a miss (second design review, S2). The CPU of a whole CI run is above the 3 hours of
the plan, and the loop bench above its 2,400 s a corner, with the two-run fallback built
(section 6). The logic's flow, the mismatch bench, the layout fault, the runs at the
crossings of the specification's ranges and the run with doubled wire loads are not
built yet.
