Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were
given only the requirements and the plan. Each finding below is a failing case worked
through by hand or with a behavioural loop model. A second review of the plan added
cases R1 to R3. The last column names the bench or run that covers the case in this
project, and says plainly where that bench does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A -2 dBFS tone at exactly fs/16 locks the first-order 4-bit loop into a period-16
       pattern whose quantization error has a component at the tone of -25 to -40 dBFS,
       as large as the trimmed leakage. Readings then depend on the window and on
       1% of RC drift.
     - blocks leakage, procedure and agreement rows
     - Test tone at 127/2048 fs (6.201 MHz), 32 clocks settled, 256-clock fit.
       Fit floor added to the leakage budget.
     - ``trim`` bench prints ``leakage_floor_dbfs`` (the same fit six bins either side
       of the tone) beside ``leakage_dbfs``. Sine-fit tests in ``tests/sinefit.test``.
   * - 2
     - Thresholds at odd multiples of 22.2 mV put every threshold half an LSB high and
       give the residue about -0.3 V of DC, -0.53 V peak against the second stage's
       +-0.5 V.
     - blocks DR (overload)
     - Thresholds (k - 8) x 44.4 mV for k = 1 to 15, taps at vcm +- (k - 8) x 22.2 mV.
     - ``quantizer`` bench prints all 15 thresholds and ``th_error_max_mv``.
       ``function`` bench prints ``residue_mean_v`` and ``residue_peak_v``.
   * - 3
     - With y a passive node the lattice's falling input impedance eats the ELD step.
       Only 47 to 82% of it reaches the next sample, NTF1 misses 1 - z^-1 by 8 to 53% at
       the band edge and noise leakage reaches -54 to -68 dBFS.
     - blocks DR
     - Active ELD summer (``ota_summer``) makes y stiff, with the ELD DAC into its
       virtual ground.
     - ``summer_loop`` bench prints ``eld_settled_pct`` and the summer phase margins.
   * - 4
     - Residue-path noise reaches the output at 1.5 times its value at y, shaped by
       NTF1. With R_lat + R_L of 22 to 110 kOhm it adds 25 to 56 uV.
     - blocks noise
     - R_lat + R_L is 5.3 kOhm per side (limit 10 kOhm). The noise bench weights the
       residue path.
     - ``noise`` bench prints ``residue_path_uv`` with the other groups.
   * - 5
     - The main DAC's noise against R_in is fixed by I x R_in = 0.25 V per side. With
       flicker at short L the total reaches 48 to 73 uV.
     - costs the margin, blocks noise at short L
     - R_in = 2.0 kOhm, C_int = 7.5 pF, DAC units and sinks at L = 4 um.
     - ``noise`` bench at 85 C prints ``main_dac_uv`` and ``rin_uv``.
   * - 6
     - Fixed bias currents against rppd R_in move the full scale by -0.74/+0.82 dB over
       corners, and the integrator RC moves the band-edge STF, so the decoded tone
       misses +-0.5 dB.
     - blocks function
     - Unit currents are vref over an rppd replica of R_in (the bias V-to-I). The
       function tone sits at 127/4096 fs.
     - ``function`` row at every corner; ``bias_loop`` bench.
   * - 7
     - The loaded lattice has t_PD = tau (2 + alpha)/(1 + alpha), so 0.71 Ts gives
       1.42 Ts only as alpha goes to 0, and the optimum left the delay bank at fast.
     - costs the margin
     - Delay code 16 placed on the optimum at typical, bank from 0.70 to 1.30 of it.
     - ``trim`` bench prints the codes used. The codes found at each corner are printed
       once the model runs the procedure (not built yet, listed in signoff/pending).
   * - 8
     - The subtractor OTA's finite gain scales both input currents, so it cancels in the
       leakage but is an error of the quantization-noise path. At 50 dB DC gain IG misses
       +-3%.
     - blocks DR and IG
     - Subtractor DC gain >= 60 dB at every corner. LMS calibration of the cancellation.
     - ``subtractor_loop`` bench prints ``dc_gain_db``. ``trim`` bench prints ``ig_vv``.
       The DR row needs the model (not built yet).
   * - 9
     - Cancellation coefficients indexed by the held delay code miss the code step,
       rppd drift, latch delay and OTA gain, so DR falls to 73.4 to 74.0 dB.
     - blocks DR with 8
     - Background LMS calibration of the second-path coefficients with dly-indexed
       starting values.
     - DR row and logic bench, both needing the model and logic (not built yet).
   * - 10
     - A whole-stage transient costs minutes per simulated microsecond, so a transistor
       trim search takes hours per corner.
     - blocks the CI time limit
     - One Tcl procedure everywhere. In CI it runs on the model, and the whole stage is
       simulated once per corner and sample at the codes found.
     - ``function`` bench prints ``cpu_s_per_us``. The README gives the CI wall time.
   * - 11
     - Read as: every configuration must include locked limits, which would bar a
       kind-analog configuration for the drawn cells.
     - not a fault
     - None. The lock check fails only a configuration of kind block without locked
       limits.
     - The drawn residue path and its configuration are not built yet.
   * - R1
     - The background LMS has no reference of its own. With a -2 dBFS tone at 6.2 MHz
       the regressor correlates with the leaked tone and the coefficients are pulled by
       up to 70%, where 1.8% is allowed.
     - blocks DR with a signal present
     - To be built with the logic: a pseudo-random sequence injected at the comparator
       thresholds with its own pin, the LMS correlated against it, and a DR run with a
       -2 dBFS band-edge tone present.
     - Not built yet (logic and model), listed in signoff/pending.
   * - R2
     - The ELD DAC switches on the falling clock edge, so clock duty moves the ELD step
       in y that the lattice sees. Trimming at 40% duty and running at 60% adds
       -25.6 dBFS of leakage.
     - blocks leakage
     - The clk pin is specified at 50 +- 2% duty, and the leakage budget carries a
       -42 dB duty term.
     - ``make duty`` runs the ``duty`` bench: the whole stage at typical with the trimmed
       codes (16/16) held and the clock at 48% and 52%. On the table of commit aae781c it
       read -39.2 and -36.3 dBFS (floors -43.9 and -40.7 dBFS; commit cfe1c5b), against
       -50.4 dBFS at 50% in the trim search's record. That is inside the leakage row's
       -28 dBFS, but the duty term alone (about -39.6 and -36.6 dBFS) is above the
       budget's -42 dB share.
   * - R3
     - Model and transistors are compared at the trimmed null, where both readings are
       mostly quantization error with different sequences, so a correct model can miss
       3 dB by chance.
     - blocks model agreement
     - The comparison replays the transistor run's q and y through the model's residue
       path, so both fits hold the same quantization error, at both comparison points.
     - Not built yet (model), listed in signoff/pending.

Review of the first cut
-----------------------

The first transistor-level cut was read as a designer would at a design review, with
block operating points, lattice sweeps, retimer transients and one whole-stage transient.
Each finding is a failing case seen in simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The quantizer gain in the stage is 0.90, not 1.5, so the lattice path carries
       1.67 times the DAC path's signal and the residue clips at 1.13 V.
     - blocks leakage and IG headroom
     - A resistively loaded preamplifier ahead of each StrongARM isolates y and the
       taps from the latch.
     - ``function`` bench prints the stage-level ``kq`` and ``kq_error`` (1.517, 1.549
       and 1.511 at tt, slow and fast on commit b0015b2, 1.492, 1.527 and 1.479 after
       the DAC and summer repairs, standard error 0.012 to 0.014); ``quantizer``
       bench prints the 15 thresholds, ``kq``, ``th_error_max_lsb`` and ``kq_drift_pct``
       on the real summer, bias block and clock buffer (1.495, 1.514 and 1.485, worst
       threshold 0.012 to 0.035 LSB, drift 0, +0.64 and -0.37% on commit 57aa2b4; stage
       ``kq`` 1.508, 1.545 and 1.477, function bench on commit 8ad3a81).
   * - F2
     - Every mirror from the V-to-I device to the DAC units runs at its own drain
       voltage, so I_u x R_in sits 4.3 to 10% low and the ELD-to-main ratio drifts 7.4%.
     - costs the function margin, moves k_e
     - Cascoded bias outputs, drain-equalised DAC replicas and ladder mirrors, and a
       two-stage error amplifier in the V-to-I loop.
     - ``dac`` bench on the real bias block prints ``iu_rin_error_pct`` and the ELD,
       residue and ladder ratio errors at the corner and at its trim point.
   * - F3
     - The inter-stage gain is divided by the nominal DAC level, so a unit-current error
       that cancels in the true IG reads as a gain error.
     - blocks IG
     - IG is the fitted 1 MHz fundamental of the residue over the main DAC level
       measured in the same run (Delta I_main x R_in), and R_f is re-centred.
     - ``trim`` bench prints ``ig_vv`` from ``benches/residue_gain.tcl``.
   * - F4
     - NMOS trim switches with 0.57 V of gate drive are 25% of their branch at slow.
     - blocks leakage at slow
     - Switches sized for the 2% rule at every corner, with their drift under 0.3%.
     - ``lattice`` bench prints the 6.2 MHz transfer with real switches against ideal
       ones at the corner and at its trim point.
   * - F5
     - The frozen-stage .noise needs an operating point of bistable latches.
     - blocks the noise row
     - .noise of each path with its real loads: the integrator, main and ELD DACs,
       summer and bias block read at x; summer and ELD DAC read at y; the residue path
       read at the residue pins. Noise at y and in the residue path is shaped by NTF1
       through a bench differentiator.
     - ``noise`` bench at 85 C, with each group printed and the DAC gate-line term at
       full-scale code.
   * - F6
     - A whole-stage microsecond costs 909 to 990 CPU seconds and CI took 55 minutes.
     - blocks CI
     - Retimers of two dynamic latches fed by both comparator outputs (16 devices from
       34), DAC cells without drivers (3 devices from 7), a 0.5 ns step cap.
     - ``function`` bench prints ``cpu_s_per_us``. ``.ci/run`` prints its wall time and
       the CPU time of every process of the check.
   * - F7
     - A transistor trim search costs a whole-stage run per measurement.
     - blocks the leakage rows
     - Replay: one whole-stage run at the trim point records y and the register outputs,
       and each measurement simulates the residue path alone. A generated code table
       carries a checksum of every netlist the codes depend on.
     - ``make trim`` (``trim_search`` bench) prints the mismatch-only figure of both decks
       and the replay's phasor error at codes 16 and 16. The ``trim`` bench refuses codes
       whose checksum differs and prints ``replay_error_db`` at the held codes.
   * - F8
     - The start-up transient lost its time step on vdda at tt.
     - blocks startup
     - The step was lost where all fifteen comparators resolve a near-zero input at once
       while the bias block starts; the start-up bench runs gear with reltol 1e-4 and
       judges each common mode as its mean over one clock period, because the comparator
       kicks at every edge otherwise set the reading by the end of the window.
     - ``startup`` row at every corner (169, 286 and 220 ns at tt, slow and fast on commit
       37efa19; 175, 295 and 220 ns in the clean-clone CI run of commit a4c01a5). The
       bench is now a command (``benches/startup.tcl``) that reruns a corner which still
       loses the step with the whole-stage decks' tighter settings, which ss, wcs,
       1.14 V, 85 C needed once (``make crossed``).
   * - F9
     - Three loop benches found their operating points only by the transient fallback.
     - misleads seven loop rows
     - A DC path and a converged operating point in every loop bench. The summer loop
       bench at slow (commit 140112d) still takes the fallback, whose state matched a
       supply-ramp transient within 0.5 uV when it was first found. The cause lies in the subtractor, not in the lattice
       (doc/failures.rst, Loop benches on the transient fallback), listed in
       signoff/pending.
     - Loop benches without signoff's fallback note.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - A cal sequence injected at y cancels in the residue and tells the LMS nothing.
     - blocks DR
     - The cal pin is to shift all 15 thresholds together by about a sixteenth of an LSB.
     - Not built yet (model and logic), listed in signoff/pending.
   * - V2
     - A replay or block deck with the same seed draws another die than the whole stage.
     - misleads leakage_mismatch
     - Bias, lattice, subtractor, residue DAC and quantizer are expanded first, in that
       order, in the stage and in every replay. Both decks print a figure of the draw
       alone (the rsh draws of the first three rppd devices of the lattice and of the
       subtractor, by their names in the extracted netlists), which must agree, and the
       replay is checked as a phasor.
     - ``trim_search`` and ``trim`` benches print ``mismatch_draw`` and
       ``replay_error_db``, and fail when the draws differ.
   * - V3
     - CI needs about 24 us of whole-stage transients.
     - blocks the CI limit on a small machine
     - CI budget as runs x us x rate, transients from a supply ramp with uic.
     - ``function`` bench ``cpu_s_per_us``; ``.ci/run`` CPU total.
   * - V4
     - k_q drift from the trim point enters the leakage one for one, and the ladder
       current was not held to the DAC units.
     - blocks leakage at slow and fast
     - Ladder string of R_in units, ladder mirrors drain-equalised, k_q drift held to
       +-0.7%.
     - ``quantizer`` bench prints ``kq_drift_pct``; ``dac`` bench prints
       ``ladder_ratio_error_pct``.
   * - V5
     - Noise on the DAC units' shared gate line multiplies the signal.
     - misleads noise and DR
     - Gate line filtered (4 kOhm and 2 pF into the units' gates).
     - ``noise`` bench prints ``dac_line_full_scale_uv`` against ``dac_unit_own_uv``. The
       tenth-of-a-unit target is not met (signoff/pending).

Review of the second cut
------------------------

The second cut was read from a clean-clone CI run, its netlists and its whole-stage
records, with a one-level ELD step, the clock buffer at 48, 50 and 52% duty, the
subtractor at full swing at slow and the noise listings integrated again from the device
densities.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - A one-level ELD step at y overshoots 18.9% and reads 101.4, 99.9 and 98.8% of its
       final value at 4.5, 4.7 and 4.9 ns, around the next sample, so the clock duty
       moves the leakage 1.7 times as fast as t_ELD alone. A 7.5-level step is
       slew-limited and hid it.
     - costs leakage margin over duty
     - The summer's Miller zero is to sit on the pole of its feedback network and
       virtual-ground capacitance (2 kOhm nulling resistors, 0.28 pF Miller capacitors,
       wider second stage). On its own bench that rework holds the step within +-0.5% of
       final at the sampling instant, with at most 0.22% between 0.2 ns before and after
       it, at tt, slow and fast. It is not in this tree yet: with it the trim optimum
       moved about eight delay codes, to the end of the delay bank at slow, so it lands
       with re-centred banks and a new code table (doc/failures.rst, signoff/pending).
     - A summer_loop bench that steps the real ELD DAC through a retimer and prints the
       fractions comes with that rework. ``make duty``.
   * - G2
     - The duty bench compared one record at 48% and one at 52% with a 50% reading of
       another run, all three with fit floors as large as the duty term.
     - misleads the clock-duty figure
     - 48, 50 and 52% in one bench, each the mean phasor of four consecutive 256-clock
       records (each starts at another phase of the tone), each reading with its floor,
       and the duty term printed as a vector change from 50% with its standard error.
     - ``make duty`` (``duty`` bench); mean phasor tested in ``tests/replay.test``.
   * - G3
     - The noise sweep stopped at 5.012 MHz and the groups were summed from ngspice's
       per-device totals, which do not add up for the kit's OSDI devices.
     - misleads the noise row and its repair
     - Grid from 990.6 Hz, which reaches 6.2503 MHz. Every group is integrated from its
       devices' densities over 1 kHz to 6.25 MHz (a power law between grid points), and
       the densities are checked against the circuit's own total. The summer and
       residue-path groups are split by block and device type.
     - ``noise`` bench; ``tests/noiseband.test`` (a 10 kOhm resistor, the same resistor
       through the NTF1 differentiator, a short grid, a missing and two garbled listings).
   * - G4
     - The residue path's rows used the undrawn bias block, so they were held on the
       schematic.
     - blocks the drawn block's sign-off
     - The bias block is drawn in the same script, its mirrors, input pair and R_in
       replica in common centroid with dummies.
     - ``signoff run signoff/residue_path.toml``, with the planted R_L swap still caught
       by LVS.
   * - G5
     - Every stage row ran on the schematic residue path, and Magic's flat extraction made
       a replay about three times slower.
     - blocks leakage, inter-stage gain and stretch as specified
     - Parallel fingers, capacitor units and series rppd segments merged
       (``layout/merge_fingers.py``), floating rppd body nets removed by an exact
       star-mesh step. The merged netlist matches the schematic in LVS and keeps 77 to 95%
       of Magic's capacitance, and a residue-path transient costs about 1.35 times the
       schematic's. The stage configuration takes it once a code table is made on it,
       which did not fit this cut (signoff/pending).
     - ``signoff run signoff/residue_path.toml`` signs off on the merged netlists.
       Stage rows still run on the schematic residue path (signoff/pending,
       extracted_stage).
   * - G6
     - The trim bench printed -50.4 dBFS at typical under a fit floor of -44.1 dBFS and
       the README quoted it as the leakage.
     - misleads the leakage and stretch figures
     - A leakage more than 3 dB under its own floor is quoted as under the floor.
     - ``trim`` bench prints ``leakage_floor_dbfs``; README.
   * - G7
     - CI took 14,061 CPU seconds, about 117 minutes on two cores before the logic and
       the flow.
     - blocks landing on a two-core machine
     - The replay at the held codes moved to ``make trim`` and the start-up bench runs at
       reltol 1e-3. ``.ci/run`` prints the CPU seconds of every bench, sampled from
       ``/proc`` while the check runs, and the total. The whole-stage decks and the summer
       loop bench run on the KLU solver. The clean-clone run of commit fedc2a8 took
       7,523 s and 1,308 s of wall time on 8 cores, and 7,081 s and 3,674 s with two
       cores visible (``taskset -c 0,1``); the run of commit a4c01a5 had taken 19,014 s
       on a more loaded machine (README, CI cost).
     - ``.ci/run``; README.

Review of the plan revised after the second cut
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - Halving the summer network's impedance leaves the summer OTA's own noise at y, so
       slow would still read 53 to 54 uV. The residue path had no remedy.
     - blocks the noise margin
     - Each group's split is read from its densities before a remedy is chosen. The
       remedy itself is not made yet.
     - ``noise`` bench prints every group and the split; the noise row stays on
       signoff/pending.
   * - H2
     - The plan's DR figures did not follow from their own terms.
     - misleads the DR margin
     - Figures recomputed in the plan.
     - Model DR row, not built yet (signoff/pending).
   * - H3
     - A +-0.5% window alone lets the ELD fraction move 1% between the 48% and 52%
       sampling instants, a duty term of -38.7 dB.
     - costs leakage margin over duty
     - The fractions at -0.2, 0 and +0.2 ns must also agree within 0.25%.
     - ``summer_loop`` bench ``eld_fraction_spread``; ``make duty``.
   * - H4
     - The model agreement needs a transistor reading four delay steps off, which CI did
       not make.
     - blocks the agreement row
     - One replay at dly + 4 driven by CI's typical trim record, with the model.
     - Not built yet (signoff/pending, model).
   * - H5
     - The plan still put gain code 16 at the nominal k_PD, 9% over the optimum.
     - would cost margin at a corner or sample
     - Both banks have code 16 on the typical optimum.
     - ``trim`` bench prints the codes; they stay off both ends of the banks.

Summer loop with the drawn residue path
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The drawn lattice's wiring, about 2 pF reaching y at the crossover, took the summer
       loop to 41.9, 42.4 and 41.7 deg.
     - blocks summer_phase_margin
     - Nulling resistors 5 um long, a zero ahead of the output pole.
     - ``summer_loop`` bench on the merged extraction.
