Design review findings
======================

The plan of the pixel front-end was reviewed before any circuit existed, and a
second reading of the plan and its requirements followed. Each finding below is
stated in the project's words, with the change it led to and the row or run
that now covers it. A finding whose part is not built yet is pending, and the
reason is given. Every row named here is in ``signoff/frontend.toml`` or its
included limits, and ``signoff/pending`` lists what is still open.
Severities of R1 to R28 are the review's own, and S1, S2 and P1 are graded by
the case that each describes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - id
     - severity
     - finding
     - change
     - covered by
   * - R1
     - high
     - Inverter 1 starved on both sides holds a fixed stack current, so in
       auto-zero it settles on its output conductance. The loop is slow, its
       level depends on mismatch, and a residual with the sign of the last bit
       survives to the next decision.
     - Inverter 1 is starved on the PMOS side only, with the NMOS source on
       vss. The auto-zero level is one NMOS Vgs and the loop uses its gm.
     - Rows az_residual (history bench, level at az off after a hit read
       against after an empty read, both modes, every corner),
       threshold_history (threshold after a 2 fC frame against after an empty
       frame) and threshold_sigma. The function bench runs frames of 2, 0,
       0.4, 0, 10 and 0 fC in that order in both modes.
   * - R2
     - high
     - ngspice puts gmin across every junction, and the default 1e-12 S drains
       the input node by 0.34 fC in 200 us, which would read as a hit or be
       tuned away with dvref.
     - Every deck that holds charge sets gmin to 1e-15.
     - Row hold_droop (frame bench, droop of in over a 200 us frame with zero
       charge, follower on at both ends, every corner) and no_hit. The droop at
       ff_hot is larger than at tt in the results table.
   * - R3
     - high
     - With no switch in series with the bias leg, the vref1-gated unit
       conducted between reads, 180 nW against the 100 nW limit.
     - A bias switch in series with each leg and a fol switch in series with
       each copy of the unit in the follower's current source.
     - Rows power_fast, power_slow and idle_current (average vdd current
       between reads, every corner, both modes).
   * - R4
     - high
     - One lat edge both enabled a full inverter 2 and bypassed inverter 1's
       starving device, so a drive race decided the bit and the trip point
       offset entered the threshold.
     - Inverter 2 is a starved copy of inverter 1 on the same vbp, enabled by
       lat. Both headers are bypassed by hold two half-slots later.
     - Rows threshold (every corner, both modes), threshold_sigma and latch.
   * - R5
     - high
     - disc_in floats from az off to lat on, and leakage of a disabled
       inverter 2 lowers the threshold, worst in slow mode at ff_hot.
     - Inverter 2's NMOS enable is a stack of two devices, and its PMOS enable
       and bypass are long devices.
     - Row disc_in_drift (drift bench: disc_in held at its trip point with az
       and lat off, every corner, both modes, bound 0.55 mV from the 0.01 fC
       budget line) and row threshold at ff_hot in slow mode.
   * - R6
     - medium
     - The sequencer sampled frame_start as a level, so a held frame_start
       re-armed a read that froze biased when the clock stopped. A missing
       clock left the bias on, and a reset in the middle of a read left the
       input at vref1.
     - A read starts on the first clock edge that sees a new frame_start, the
       read length comes from the speed registered at that edge, and reset
       forces idle with thr high. The first read after reset is a set-up
       read.
     - Row sequencer_rearm (frame_start held across clock windows in both
       modes, and held across two windows), row sequencer_bench (self-checking
       Icarus bench around a reference model of the phase table, with extra
       and missing clocks in each mode, frame_start one clock late, a speed
       flip inside a read and rst_n at each half-slot) and row
       sequencer_reset (no unknown output from the first reset through the
       first reads in both modes).
   * - R7
     - medium
     - The threshold budget added to more than the window, the droop only
       lowers the threshold, and a leakage bound was written in the wrong
       unit.
     - The nominal is aimed at 0.26 fC with a droop line of 0.03 fC.
     - Row threshold at ff_hot in both modes with 200 us frames. The model
       bench's droop term at ff_hot (8.4 mV per ms on in, 0.011 fC over a
       200 us frame) and the longest frame that keeps the threshold above
       0.15 fC there (0.93 ms fast, 1.11 ms slow), in the README.
   * - R8
     - medium
     - A chain of two mirrors charged two nodes in series from 40 nA at
       ss_cold, so the bias came up late in the read.
     - The follower's current source copies the vref1-gated unit directly,
       and only vbp has to settle.
     - Row startup_settle (startup bench: from idle with vbp at vdd, the
       follower's and inverter 1's currents at az off within 2% of their final
       values, every corner, both modes, either held bit), and rows latch and
       threshold at ss_cold in both modes.
   * - R9
     - low
     - The noise estimate lands at the 60 e- stretch row once the follower's
       gain is counted.
     - The model takes the gain from in to disc_in and every noise term from
       block runs of the extracted core.
     - Row noise (stretch, model bench at tt, every term printed): 79 e-
       rms, above 60 e-. See R15.
   * - R10
     - none
     - Running threshold_sigma at every corner would cost about an hour of
       CPU.
     - The 20 seeds run at tt in CI, and at ss_cold and ff_hot by a make
       target outside CI.
     - ``make mismatch`` (20 seeds at ss_cold and ff_hot in both modes),
       recorded in the README. CI time is in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - id
     - severity
     - finding
     - change
     - covered by
   * - S1
     - high
     - No bench runs the extracted core, so the hit and latch rows can pass
       on the schematic while extra layout capacitance on the input node moves
       the threshold past 0.4 fC.
     - Rule for the drawn core: fe_core gets a configuration of kind analog
       with DRC, LVS and extraction, and the frame, threshold and function
       decks simulate the extracted core inside fe_pixel.
     - ``signoff/fe_core.toml`` (DRC in both decks, LVS, extraction,
       core_area, az_stability on the extracted core). In
       ``signoff/frontend.toml`` fe_core has its layout, so frame, threshold,
       function, history, drift, startup and az_loop run on the extracted core.
   * - S2
     - high
     - With a gated clock, a frame_start that spans the whole read window is
       never seen low by a clock edge, so only the first read starts.
     - The sequencer's request flop is clocked by frame_start itself, so a
       low between windows re-arms it with no clock running.
     - Row sequencer_rearm. The frame and function benches also hold
       frame_start high across each whole window.

Review of the first cut
-----------------------

The first cut was read as netlists and decks, with its frame waveforms at tt
and ss_cold and block runs of noise, area and sensitivity. Every finding came
from the schematic netlists of that cut.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - id
     - severity
     - finding
     - change
     - covered by
   * - R11
     - high
     - The threshold and history benches drove the pixel with ideal 1 ns
       phases, while the matrix drives it through kit buffers and row lines,
       and the auto-zero dummies were trimmed on ideal edges. On the real drive
       the pixel switched 0.01 to 0.02 fC lower.
     - Both benches drive the row lines of the shared include
       ``bench/pixel.inc`` with the sequencer's own edges, as frame and
       function do.
     - Rows threshold, threshold_sigma and threshold_history on the row drive.
       A charge sweep of the frame bench at tt in fast mode switches between
       0.2105 and 0.2110 fC where the threshold bench brackets 0.2094 to
       0.2109 fC (schematic, before dvref was chosen again).
   * - R12
     - high
     - The search resolved 0.0094 fC, too coarse for threshold_history
       (0.01 fC) and model_agreement (0.03 fC), and its copies did not check
       each measure.
     - One search, ``bench/search.inc``, halves 0.05 to 0.45 fC eight times
       (0.0016 fC), checks every measure and prints its step beside each
       threshold. The decks run at reltol 1e-5 because the floating disc_in
       was 0.002 fC off at 1e-4.
     - Rows threshold and threshold_history, each with qthr_step_fc in the
       run log. threshold_history is met at every corner in both modes.
   * - R13
     - high
     - The threshold sat within 0.01 to 0.02 fC of its floor at the fast
       corner, and layout capacitance on in would raise it by 0.048 fC per fF.
     - The core keeps in short (0.50 fF extracted). dvref was chosen once on
       the extracted core with the row drive, 64.6 mV for 0.26 fC at tt in
       fast mode with 200 us frames, and is held everywhere else.
     - Row threshold on the extracted core at every corner in both modes, and
       ``make sweep`` over every supply and temperature at each process,
       recorded in the README.
   * - R14
     - medium
     - The follower's long current-source units took 60% of the core, which
       came to about 13 x 13 um.
     - The units sit in fe_bias and sink the follower's current through the
       tail port of fe_core.
     - Row core_area of ``signoff/fe_core.toml`` (at most 100 um2).
   * - R15
     - medium
     - The noise estimate was 65 e- against the 60 e- stretch row.
     - Each term comes from block runs of the extracted core in the model
       bench. The resets give 47 e- on 6.83 fF, the auto-zero sample 54 e-
       (0.72 mV on disc_in through a gain of 0.57) and the decision 34 e-,
       79 e- in all. The resets alone leave 37 e- for the rest, less than
       the auto-zero sample by itself, so the row stays unmet. Its levers are
       a larger MIM, less parasitic capacitance on disc_in or a follower in an
       isolated p-well, and a smaller C_in for the resets. The MIM and the
       sensor are set by the specification.
     - Row noise (stretch, model bench at tt), printed with its terms, and
       the README's model section.
   * - R16
     - medium
     - az_loop copied the insides of fe_core, so it could not run on the drawn
       core.
     - fb and disc_in are ports of fe_core, joined in fe_pixel, and az_loop
       instantiates fe_core with the loop open between them.
     - Row az_stability of both configurations, on the extracted core.
   * - R17
     - low
     - Four decks repeated the supplies, references, sensor, pixel and hit
       load, the search was written twice, the function bench spelt out 13
       windows, and every deck named the kit's path.
     - One shared include, one search, a function bench whose clock is built
       by a loop in its control section, and models from ``$PDK_ROOT``.
     - Every deck runs under ``signoff sim``. Decks without the co-simulated
       sequencer run by hand with ngspice from ``bench``, and
       ``make hand-DECK`` runs any deck by hand.
   * - R18
     - low
     - The xschem leaves placed each device with a label on every pin and no
       wires, and their junction areas were fixed numbers.
     - The leaves are drawn with wires, and each device's areas follow W.
     - ``make netlists`` gives the same devices, nets and sizes as before.
   * - R19
     - medium
     - A clock that stops within a read freezes the phases with bias and fol
       on, and a frame_start held over a second window gives no read and no
       flag.
     - frame_start low ends a read that is still running: bias and fol fall
       with it, with no clock, and every new rise of frame_start starts a
       fresh read. The output valid is high only for the bit of a read whose
       previous read ran through its thr pulse, so the read after one cut
       short is a set-up read. A frame_start held over a second window starts
       no read there, and hit and valid keep the first window's bit. Both
       rules are in the port table of fe_sequencer in the README.
     - Row sequencer_bench: the clock stopped after each of the 16 half-slots
       in both modes, frame_start held over windows, and frame_start held
       over a read that lost its clock.

Review of the column plan
-------------------------

The plan of the 24-pixel column and a bias leg shared by the column were read
against the specification and the built pixel, with cases worked by hand from
the pixel's measured figures. The leaner bias leg that R20, R23 and R25 lead to
is built after the column, so those three findings are covered by that work and
by the rows named here once it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - id
     - severity
     - finding
     - change
     - covered by
   * - R20
     - high
     - A bias leg shared by the column drives about 0.4 pF of vbp and vbn
       from 136 nA (fast) or 34 nA (slow) at ss_cold, so the lines settle
       after az off and the sink current still rising moves the threshold by
       about +0.4 fC. The 0.4 fC hit is missed at ss_cold.
     - The shared leg is dropped. The leg stays in each pixel, as built, and
       is made four times leaner with the leaner bias leg, which must settle
       vbp to 1% by az off at ss_cold in both modes.
     - Rows startup_settle (0.38% worst at ss_cold), hit_fast and hit_slow at
       ss_cold with the leg in the pixel. The leaner leg's own rows come with
       it.
   * - R21
     - high
     - One primed bit for the whole sequencer flags the first read of a
       column after reset as valid, and a column cut short after half-slot 8
       reads 24 hits flagged valid a frame later while its neighbour is
       flagged invalid. A pointer that moves per read taken shifts every later
       column after a window without clocks.
     - One primed bit per column, cleared by reset and by a cut-short read of
       that column and set when its read passes half-slot 14. The pointer
       moves on every rise of frame_start and goes out with the bits on
       dout_column. Reset parks every column.
     - Row sequencer_bench with six columns: the first pass after reset
       invalid in every column, a column cut after half-slot 8 invalid on its
       next read only and its neighbour valid, windows without clocks keeping
       pointer and data in step. Row sequencer_reset on every output.
   * - R22
     - high
     - in floats from thr off at half-slot 14, and a col that ends each
       readout at the last pixel's bit carries that bit onto every in that it
       couples to, 0.0016 fC per aF at 1.62 V, until the next auto-zero.
     - The column end parks col low after bit 23, so col has the same level at
       every thr release and auto-zero. col and sel stay off the in and
       disc_in wires.
     - Row column_victim (the column's victim case, bench column_victim, both
       modes, every corner). Row sequencer_bench checks that park rises after
       bit 23 and never with a sel, and row column_function reads the column
       with the park in place.
   * - R23
     - high
     - A shared vbp or vbn line running beside the phase lines picks up each
       phase edge, about +0.19 fC of threshold at ss_cold from 15 fF of rst.
     - Removed with the shared leg. vbp stays a node inside the pixel.
     - The victim case of row column_victim, and on couplings extracted from
       the drawn pixel tile once the pixel is drawn.
   * - R24
     - medium
     - vref1 and vref2 were ideal sources in every bench, while a column
       resets 24 pixels at once and draws up to 0.2 pC from vref1.
     - Every bench feeds vref1 and vref2 through 1 kOhm with 10 pF of
       decoupling at the column end and 600 um of line (``reference_line`` in
       ``bench/levels.inc``, and the column's own lines in fe_column).
     - Every single-pixel row and the column rows. The threshold at tt moved
       from 0.2602 to 0.2586 fC in fast mode (one search step) and stayed at
       0.2633 fC in slow mode, threshold_sigma moved from 0.0168 to
       0.0171 fC, and the frame rows did not move (threshold and frame
       benches at tt, extracted core).
   * - R25
     - medium
     - The pixel's power follows the bias units over process and
       temperature, 34 nW fast at 10 kHz at sf, 1.98 V and 70 C against
       11.3 nW at tt, and the datasheet gives power at tt only.
     - The datasheet gives power and bias currents at every corner, sf and fs
       at the hot end included, and the readout's power apart. This comes
       with the leaner bias leg, which changes these currents.
     - The leaner bias leg, which follows the column and is not built yet.
       Until then the datasheet gives the power at tt only.
   * - R26
     - low
     - The pending list said that the noise levers are fixed by the
       specification, which fixes only the 5 fF sensor and the 10 fF MIM.
     - The reason is corrected. The 1.8 fF of parasitics on in beyond the
       sensor, the 1.7 fF on disc_in and the follower's body effect (gain
       0.85) are design levers, and the row is unmet, not out of reach.
     - Row noise (stretch) in ``signoff/pending``.
   * - R27
     - medium
     - The threshold spans 0.191 to 0.331 fC over the specification's
       range, mostly from the reset pulse and latch term, so the mismatch
       tails pass the floor at ff_hot and the ceiling at ss_cold (about 2%
       of a large matrix below 0.15 fC at ff_hot in fast mode).
     - None yet. The term's dependence on process, supply and temperature is
       to be reduced in later work.
     - ``make mismatch`` (20 seeds at ss_cold and ff_hot in both modes) and
       ``make sweep``, recorded in the README.
   * - R28
     - low
     - CI took about 20 minutes on a clean clone before the column bench,
       which adds about 27 CPU-minutes.
     - CI stays within 30 minutes, aiming at 25. The column runs were cut
       from more than 10 to 5.5 to 7 minutes each (clock straight into the
       sequencer's bridge, victim case in its own deck).
     - Not met yet. A clean-clone CI run took 2599 s on 2026-12-23 with the
       column (README, Tools and commands), and the overrun stands in
       ``signoff/pending``.

Phase-line drive
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - id
     - severity
     - finding
     - change
     - covered by
   * - P1
     - high
     - Phase drivers stronger than buf_2 lower the threshold; buf_8 on az_n,
       rising before az falls, takes it below 0.15 fC (ff_hot, fast).
     - One buf_2 per phase line, az and az_n matched (README, datasheet).
     - Transient rows run on buf_2.
