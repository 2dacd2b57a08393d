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

The analog core ``cirmo_core`` has the ports below. The logic that drives the control
inputs is not built yet, so the benches hold them.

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
     - Pump enable, acquisition gear, requested packets, fine preset to mid span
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

The whole core holds 759 transistor instances: 182 in the ring assembly (two cells, four
muxes and the copy of stage 1 behind the injecting mux's load dummy) and the rest in the
blocks above with their four output buffers.

4 Characteristics
=================

The figures below come from one whole CI run (``.ci/run``, which runs ``signoff run
signoff/cirmo.toml``) on a clean clone of commit cf0fa41, on the transistor schematic at
the three corners of the locked limits: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C
+20%) and ff (0.735 V, -40 C, R and C -20%). The loop figures come from the cycles after
the gear change to tracking, on I and on Q, and the worse of the two stands. Section 4.4
keeps the figures of the earlier run of commit 2b5b633.

4.1 Closed loop
---------------

The loop bench finds the band and fine voltage on the ring's own deck, calibrates the
detector's trim in the whole core with cal_en high, sets the fine input 15 to 20 ps of
edge error a cycle from lock, places the reference from the free-running ring's phase, and
runs 53 reference cycles (18 in the acquisition gear, 34 in tracking).

The table gives the figures of that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band code, trim code
     - 17, 21
     - 26, 25
     - 11, 19
   * - Start error a cycle, first injected error (ps)
     - 17.1, -5.4
     - 17.6, -0.6
     - 16.9, 247.5
   * - Locked cycles at the end, I and Q (at least 16)
     - 0, 32
     - 32, 32
     - 0, 0
   * - Static phase error, I and Q (ps, at most 3.5 at ss)
     - 11.49, 2.27
     - 1.88, 6.96
     - 21.01, 10.87
   * - Reference spur, I and Q (dBc, at most -35)
     - -30.03, -32.34
     - -26.54, -26.41
     - -26.50, -29.37
   * - Core power (mW, at most 20 at tt)
     - 0.261
     - 0.229
     - 0.316

At tt the loop held Q within 2.3 ps of the reference for every tracking cycle, while the
injected I edge stayed 11.5 ps from the ring's own I timing, outside the 10 ps lock window,
so the worse of I and Q shows no locked cycle. In that run the detector decided early in
every cycle from the third on and the error on I was still falling when the run ended. The
detector nulls the reference at the mux against the ring's own edge, and there the sharp
reference injects ahead of the ring's own edge (section 4.5): the loop's lock point lies
outside the lock window on I. At ss the loop locked on both phases, with 7 ps of static
error on Q. At ff the first injected error was 247 ps, and no tracking cycle came within
10 ps on either phase. The design-failure note on the reference's shape has the runs.

4.2 Ring
--------

The ring bench sweeps every code at fine inputs of 0.20, 0.35 and 0.50 V from power-up.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code 0, fine 0.20 V (GHz, at most 2.8)
     - 1.963
     - 1.806
     - 2.223
   * - Code 31, fine 0.50 V (GHz, at least 4.4)
     - 5.199
     - 4.331
     - 6.148
   * - Least band overlap (%, at least 10)
     - 76.6
     - 75.2
     - 76.0
   * - Largest band step at mid fine (%)
     - 4.82
     - 4.34
     - 5.15
   * - Least fine span (band steps)
     - 4.20
     - 3.97
     - 4.10
   * - Code and fine voltage for 4.0 GHz
     - 18, 0.326 V
     - 27, 0.341 V
     - 11, 0.375 V
   * - Fine gain at 4.0 GHz (MHz/V)
     - 1461
     - 856
     - 1967
   * - Systematic I/Q spacing error (ps)
     - 0.51
     - 0.48
     - 0.68
   * - Ring power, ring assembly only (mW)
     - 0.078
     - 0.070
     - 0.091

The top of the band at ss is 4.33 GHz, below the 4.4 GHz row, since the select
generator's taps and the injecting mux's load dummy were added to the ring's load. The
ring bench carries the same taps on its ring. The load dummy sits on the feedback nodes
alone, which puts 0.5 to 0.7 ps of systematic error into the I/Q spacing. The band step at ff is 5.2% against a budget of 3%, which costs margin on the least
overlap with mismatch but keeps the range. The ring draws about a tenth of its power
budget, so its jitter must be checked when the noise estimates are built.

4.3 Timing path and detector
----------------------------

The sel_gen bench runs the window at 2.8 and 4.4 GHz with ring nodes shaped like the
ring's (fast rise, slow fall, crossing near 0.6 of the supply), one reference train a
frequency (two edges on the replaced edge, one 0.3 T late and one 0.3 T early of the window);
the rows take the windows of the aligned edges. A reference edge off the window kicks the
feedback node through the muxes, and those windows' margins are printed apart. The pd bench runs the calibration search
and a bisection of the run-mode offset, and the divider bench the highest input that both
dividers divide exactly.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Delay from the stage-1 crossing to a sel edge (ps)
     - 23.7 to 26.5
     - 27.3 to 38.0
     - 19.5 to 20.0
   * - Least sel edge distance from a stage-1 or feedback crossing (ps, at least 15)
     - 23.7
     - 24.4
     - 19.5
   * - Least sel edge distance from a feedback crossing (T, at least 0.125)
     - 0.131
     - 0.107
     - 0.151
   * - The same with the reference 0.3 T off the window (T, no row)
     - 0.086
     - 0.040
     - 0.129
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
2.8, 4.4 and 20 GHz and the bisection points were simulated.

4.4 Charge pump
---------------

The cp bench is not part of the sign-off rows. It was run at tt alone on this commit
(``signoff sim signoff/cirmo.toml cp --corner tt``), with the filter of 2.2 pF and
0.22 pF. The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Acquisition packet on the filter (mV)
     - 0.469
   * - Tracking packet on the filter (mV)
     - 0.059
   * - Gear ratio
     - 7.90
   * - Worst up/down mismatch (%)
     - 6.4
   * - Packet spread over fine 0.20 to 0.50 V (%)
     - 3.0
   * - Preset voltage (V)
     - 0.348
   * - Drift with the pump off (uV a reference cycle)
     - 0.08

An earlier run of the same pump with a 1 pF filter gave a drift of 20 uV a reference cycle
at ss and 125 C, which is about a third of a tracking packet with the present filter.

4.5 Injection
-------------

The injection bench runs the whole core with the loop open (fine input held, pump off) at
175, 250 and 275 MHz of reference, each ring on the band and fine voltage that the ring's
own deck gives. A window run with the reference held low places the replaced edge and
measures the select generator's timer; a run with injection off gives the same edge without
the window; one transient a frequency then injects at nine offsets (-15 to +15 ps) from the
ring's own edge at the mux. The error at the detector's null is the injected edge's error
with the reference on the ring's own edge, where a loop held at the detector's null sits.
At ss the ring does not reach 4.4 GHz (section 4.2), so the bench stops there with a
failure and signoff takes none of its ss figures; the ss figures below are printed ones.

.. list-table::
   :header-rows: 1

   * - Figure (2.8, 4.0 and 4.4 GHz)
     - tt
     - ss
     - ff
   * - Transfer, largest slope within 15 ps (ps/ps, at most 0.3)
     - -0.34, -0.10, 0.08
     - -0.10, 0.10, none
     - none, -0.31, -0.31
   * - Error at the detector's null (ps)
     - -17.5, -12.8, -10.1
     - -17.2, -6.6, none
     - none, -11.3, -13.1
   * - Replaced edge moved by the window (ps, at most 0.5)
     - 11.5, 5.4, 4.8
     - 8.9, 6.2, none
     - 12.6, 7.8, 6.4
   * - Injected edge moved over trim codes 0 to 31 at 4.0 GHz (ps, at most 0.3)
     - 0.010
     - 0.007
     - 0.019
   * - Window closed by the timer, reference held low (ns)
     - 0.51, 0.51, 0.50
     - 0.69, 0.69, none
     - 0.34, 0.34, 0.34

With the reference held low the timer closed every window, and the ring ran again after
it (one to four feedback edges before each run ended). The error at the detector's null is
10 to 18 ps at tt and ff, which is the static error of a loop that holds there; the
design-failure note on the reference's shape traces it to the sharp reference edge at the
mux. The window still moves the replaced feedback edge by 5 to 13 ps. At ff the ring gave
17 output periods in the cycle ahead of the injection at -15 ps at 2.8 GHz, so that
frequency has no transfer there, and the bench failed at ff as well.

5 Simulation time
=================

The core holds 759 transistor instances, and one time point of its transient costs 16 to
28 ms of CPU. In the CI run of commit cf0fa41 the loop bench took 3,900 s of CPU at tt and
3,774 s at ss, of which the closed-loop transient took 2,983 s and 2,877 s for 106,670
time points, and the injection bench took 1,959 to 2,716 s a corner. The README records the
wall and CPU time of the whole run.

6 Open items
============

The pending list ``signoff/pending`` holds every row that is not met and every part of
the specification that is not built, with its reason. In short, the logic, the loop model,
the mismatch bench, three of the four planted faults, the runs at the crossings of the
specification's ranges and the run with doubled wire loads are not built yet.
