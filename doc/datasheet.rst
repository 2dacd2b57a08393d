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
     - 214
     - Select delay of 45 to 85 ps at every corner, set mostly by a resistor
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

The whole core holds 673 transistor instances: 124 in the ring assembly (two cells and
three muxes) and the rest in the blocks above with their four output buffers.

4 Characteristics
=================

The figures below come from one whole CI run (``.ci/run``, which runs ``signoff run
signoff/cirmo.toml``) on a clean clone of commit 2f3e3f4, on the transistor schematic at
the three corners of the locked limits: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C
+20%) and ff (0.735 V, -40 C, R and C -20%). The loop figures come from the cycles after
the gear change to tracking, on I and on Q, and the worse of the two stands. Sections 4.2
to 4.4 keep the figures of the earlier run of commit 2b5b633 where this run did not change
them.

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
     - 14, 17
     - 22, 20
     - 9, 17
   * - Start error a cycle, first injected error (ps)
     - 16.9, 30.5
     - 17.4, 28.5
     - 18.1, -46.0
   * - Locked cycles at the end, worse of I and Q (at least 16)
     - 32
     - 32
     - no lock
   * - Static phase error, I and Q (ps, at most 3.5 at ss)
     - 5.05, 1.50
     - 3.50, 8.64
     - no value
   * - Reference spur, I and Q (dBc, at most -35)
     - -42.3, -34.97
     - -28.07, -28.10
     - no value
   * - Core power (mW, at most 20 at tt)
     - 0.227
     - 0.198
     - no value

At tt and ss the loop locked and held every tracking cycle. The injected edge settles a few
ps from its straight-line prediction, because the window still moves the replaced feedback
edge (by 4.7 to 6.0 ps in the injection bench), so the static error and the spur miss.
At ff the ring slipped and fell back every 14 cycles with misses, and the bench stopped
before its lock figures, because its spur measurement found the ring off frequency.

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
     - 2.097
     - 1.931
     - 2.365
   * - Code 31, fine 0.50 V (GHz, at least 4.4)
     - 5.523
     - 4.594
     - 6.524
   * - Least band overlap (%, at least 10)
     - 76.7
     - 75.3
     - 76.1
   * - Largest band step at mid fine (%)
     - 4.81
     - 4.30
     - 5.15
   * - Least fine span (band steps)
     - 4.22
     - 3.98
     - 4.12
   * - Code and fine voltage for 4.0 GHz
     - 15, 0.345 V
     - 23, 0.341 V
     - 9, 0.368 V
   * - Fine gain at 4.0 GHz (MHz/V)
     - 1613
     - 965
     - 2156
   * - Systematic I/Q spacing error (ps)
     - 0.066
     - 0.054
     - 0.107
   * - Ring power, ring assembly only (mW)
     - 0.072
     - 0.064
     - 0.084

The band step at ff is 5.2% against a budget of 3%, which costs margin on the least
overlap with mismatch but keeps the range. The ring draws about a tenth of its power
budget, so its jitter must be checked when the noise estimates are built.

4.3 Timing path and detector
----------------------------

The sel_gen bench runs the window at 2.8 and 4.4 GHz, the pd bench the calibration search
and a bisection of the run-mode offset, and the divider bench the highest input that both
dividers divide exactly.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Select delay (ps, 45 to 85)
     - 61.3 to 62.2
     - 77.4 to 79.6
     - 50.9 to 51.2
   * - Least sel edge distance from a feedback edge (T, at least 0.125)
     - 0.172
     - 0.136
     - 0.143
   * - Miss with the reference 0.3 T early and late / aligned
     - 1 / 0
     - 1 / 0
     - 1 / 0
   * - Detector offset at code 16 (ps)
     - 0.87
     - -0.29
     - 1.01
   * - Calibration code and run-mode offset left (ps)
     - 12, -0.23
     - 14, -0.75
     - 10, -0.58
   * - Trim step (ps)
     - 0.28
     - 0.42
     - 0.24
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

5 Simulation time
=================

The core holds 673 transistor instances, and one time point of its transient costs 16 to
23 ms of CPU. In the CI run of commit 2f3e3f4 the loop bench took 3,702 s of CPU at tt and
3,614 s at ss, of which the closed-loop transient took 2,476 s and 2,413 s for 106,670
time points. The README records the wall and CPU time of the whole run.

6 Open items
============

The pending list ``signoff/pending`` holds every row that is not met and every part of
the specification that is not built, with its reason. In short, the logic, the loop model,
the mismatch bench, the four planted faults, the runs at the crossings of the
specification's ranges and the run with doubled wire loads are not built yet.
