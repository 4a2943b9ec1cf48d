pigeon-residue
==============

pigeon-residue is the first stage of a continuous-time 1-2 MASH delta-sigma ADC on IHP
SG13G2. A first-order active-RC modulator clocked at 100 MHz drives a 4-bit flash
quantizer. Its quantization-noise residue leaves through a delay-matched RC lattice and
an active-RC subtractor with an inter-stage gain of 9 to the second stage. The band-edge
signal leakage left in that residue is set at production test by two static trim codes
(delay and gain), which a Tcl tester procedure finds by sine fit. The stage is delivered
as a hard macro with that procedure, a real-number model and a datasheet.

```
            +------------+    x    +--------+  y   +-----------+  c[15]  +----------+  q[14:0]
 inp/inn -->| integrator |-------->| summer |--+-->| quantizer |-------->| retimers |---------->
            +------------+         +--------+  |   +-----------+         +----------+
                  ^ main DAC (Ts)      ^ ELD DAC (Ts/2)                    |    |    |
                  +--------------------+-----------------------------------+    |    |
                                               |                                |    |
                                               |   +---------+   +------------+ |    |
                                               +-->| lattice |-->| subtractor |<+ residue DAC
                                                   +---------+   +------------+
                                                    dly, gain          |
                                                                  resp/resn (x9)
```

Leaf cells are xschem schematics in `xschem/`, netlisted to `build/spice/` by `make`.
The levels above (integrator, summer, quantizer, DACs, stage) are hand-written SPICE in
`spice/`. The lattice, the subtractor and the bias block are also drawn in Magic by
`layout/residue_path.tcl` (`make layout`, picture in `doc/layout.png`) and signed off in
`signoff/residue_path.toml` on their extraction with fingers, capacitor units and series
resistor segments merged (`layout/merge_fingers.py`). The summer_loop bench loads the
summer with that extraction. The other benches of the stage configuration still simulate
their schematics, because its trim-code table has not been made on the extraction (see
signoff/pending). Benches are plain ngspice decks or Tcl command benches
in `benches/`, and the sine fit, the tester procedure, the replay of the residue path,
the trim-code table and the noise integration are Tcl in `tcl/`. The logic (thermometer
encoder, cal sequence generator and the digital cancellation with its LMS) is
SystemVerilog in `rtl/`, with its Icarus bench in `benches/` and its OpenROAD flow script
in `flow/`. The cal pin, the model and the datasheet are not built yet (see
signoff/pending).

Results
-------

Every stage figure below is from a transistor-level simulation of the schematic netlists
in ngspice; the residue-path rows, and the summer's loop, use the extracted layout of the
lattice, subtractor and bias block. The function, power, leakage, inter-stage gain, noise,
loop and start-up rows are from the clean-clone CI run of commit a4c01a5 (the function,
power, start-up, noise and loop figures were first read with `signoff sim` on the
netlists of commit 34894ca and that run read each of them to the printed digit). The
leakage rows are the trim bench's whole-stage records at each corner's own supply and
temperature with the codes of `benches/trim_codes.tsv` held. The logic, flow and
residue-path rows are from the run of commit 57b3f51, on sources that have not changed
since. Corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, worst-case R and
C) and fast (ff, 1.26 V, 85 C, best-case R and C); the noise row is judged at 85 C at
every corner. `signoff run signoff/residue_path.toml` ends SIGNOFF PASS, and `signoff run
signoff/stage.toml` ends SIGNOFF OPEN with every failing item on signoff/pending.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, function: decoded tone error at 127/4096 fs | +-0.5 dB | +0.227 | +0.275 | +0.073 | met |
| power, both supplies | 17 mW | 10.27 | | | met |
| leakage, whole stage at the corner with the found codes (dly/gain) held | -28 dBFS | under its -47.5 floor (16/17) | -43.2 (6/17) | -37.4 (27/20) | met |
| leakage_mismatch at tt, samples 1, 2, 3 (codes 15/18, 15/14, 15/19) | -28 dBFS | -50.1, -49.8 and under its -50.3 floor | | | met |
| leakage_stretch at tt | -36 dBFS | under its -47.5 floor | | | stretch, met |
| inter_stage_gain at 1 MHz | 8.73 to 9.27 V/V | 9.020 | 9.006 | 8.944 | met |
| inter_stage_gain_mismatch, 3 samples | 8.73 to 9.27 V/V | 9.024 to 9.071 | | | met |
| integrator_phase_margin, integrator_cm_phase_margin | 50, 45 deg | 61.1, 64.8 | 64.0, 76.5 | 58.9, 62.4 | met |
| summer_phase_margin, summer_cm_phase_margin (drawn lattice, subtractor and bias on y) | 45, 45 deg | 52.8, 72.2 | 54.8, 100.9 | 51.2, 62.9 | met |
| subtractor_phase_margin, subtractor_cm_phase_margin | 45, 45 deg | 79.2, 57.3 | 80.2, 60.5 | 79.7, 55.8 | met |
| bias_phase_margin | 45 deg | 88.7 | 98.4 | 80.3 | met |
| noise, .noise estimate at 85 C, integrated from the device densities | 55 uVrms | 52.69 | 55.67 | 49.99 | pending |
| startup, settling after a 100 ns supply ramp | 1000 ns | 175 | 295 | 220 | met |
| logic_bench, logic_reset (Icarus, no corner) | 0, 0 | 0, 0 | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack (slow and fast, 5% derate) | 0, 0 ns, 0 ns | 0, +2.456 ns (slow; fast +5.646), +0.094 ns (fast; slow +0.365) | | | met |
| residue_path lattice_gain at 6.2 MHz, codes 16/16 (extracted) | -3.59 to -1.93 dB | -2.871 | -2.763 | -2.946 | met |
| residue_path lattice_phase at 6.2 MHz, codes 16/16 (extracted) | -49.4 to -26.6 deg | -40.2 | -46.9 | -33.8 | met |
| model_agreement, procedure_*, dynamic_range | | | | | not built |

A leakage reading more than 3 dB under its own fit floor (the same fit six bins either
side of the tone) is not resolved and is quoted as under that floor. The codes come from
the committed table (`benches/trim_codes.tsv`, made by `make trim` on the netlists of
commit 34894ca), where the tester procedure found them at each process's trim point
(27 C, 1.2 V) by replay in 9 to 13 measurements, and every code is off the ends of its
bank. At the found codes and the trim point the whole stage read -51.31, -52.81 and
-52.12 dBFS for tt, slow and fast, against floors of -47.48, -48.45 and -44.64 dBFS, and
-50.14, -49.75 and -55.07 dBFS on the samples, against -50.29, -50.96 and -50.33 dBFS.
The replay matched the whole stage to 60.8 to 65.7 dB under the tone at codes 16/16 and
at the found codes. The trim bench then holds those codes at each corner's own supply and
temperature, and in the CI run of commit a4c01a5 read -51.31 dBFS at tt (floor -47.48),
-43.22 at slow and -37.41 at fast, and on the samples (which sit at the trim point) the
figures above. The fit floors of the slow and fast records were not kept from that run;
the trim bench with the KLU solver (`signoff sim` on commit 8ad3a81) read the same
leakage at slow and fast, with floors of -46.78 and -43.72 dBFS.

The lattice rows' bounds are the reach of the trim banks around the schematic's typical
figure (-2.76 dB, -38.0 deg). The drawn lattice (158,640 um^2), subtractor (51,191 um^2)
and bias block (64,507 um^2) pass the kit's KLayout DRC with no error and match their
schematics in netgen, and the planted layout fault (two R_L fingers swapped between the
p and n arrays) is caught by LVS. They sign off on Magic's extraction with parallel
fingers, capacitor units and series rppd segments merged, which keeps 77 to 95% of
Magic's wire capacitance, reads the lattice rows within 0.0005 dB and 0.03 deg of the
unmerged extraction, and costs about 1.35 times the schematic in a residue-path
transient.

The logic (5,846 cells after synthesis, core 228,614 um^2 at 30% utilization) routes
with no violation at 100 MHz; its bench checks the encoder on all 16 thermometer codes and
every code with one or two bubbles, the sequence generator against its polynomial
(x^23 + x^18 + 1), the cancellation output against a real-arithmetic reference, and the
LMS, which reached the known 3% path error within 1.8% of the first tap in 278,528 clocks
(16,384 at step 2^-12, then 262,144 at 2^-16) against a 5% bound, with the thresholds
shifted by a quarter step, four times the stage's cal weight. The clocks for a given bound
grow with the square of that ratio.

Other figures, from the same runs as the rows they go with unless a commit is named:

| figure | tt | slow | fast |
|---|---|---|---|
| stage-level k_q (decoded v against y, 64 clocks, standard error 0.012 to 0.013) | 1.508 | 1.545 | 1.477 |
| residue peak over the fit, whole stage at the held codes (V), trim bench on commit 8ad3a81 | 0.448 | 0.359 | 0.438 |
| ELD latch hold margin (ps) | 208 | 291 | 169 |
| whole-stage CPU seconds per simulated us, function bench with make trim's six runs sharing 8 cores | 689 | 553 | 492 |
| noise groups R_in / integrator OTA / main DAC / summer and ELD DAC / residue path / bias (uV) | 22.3 / 18.0 / 29.4 / 22.2 / 23.2 / 7.4 | 23.4 / 21.3 / 30.9 / 23.4 / 23.3 / 7.1 | 21.2 / 16.3 / 27.8 / 21.0 / 22.6 / 7.4 |
| summer group: summer MOS / summer rppd / ELD DAC MOS / ELD DAC rppd (uV) | 13.7 / 12.3 / 10.9 / 6.1 | 14.5 / 12.9 / 11.5 / 6.4 | 13.0 / 11.7 / 10.2 / 5.7 |
| residue path: lattice rppd / subtractor MOS / subtractor rppd / residue DAC MOS / residue DAC rppd (uV) | 6.4 / 6.5 / 9.3 / 17.2 / 8.4 | 6.4 / 6.4 / 9.4 / 17.3 / 8.5 | 6.3 / 6.5 / 9.1 / 16.8 / 8.1 |
| DAC gate line at full scale against one unit's own noise (uV) | 35.1 / 6.3 | 35.7 / 6.6 | 34.1 / 5.9 |
| quantizer bench k_q, worst threshold error (LSB), k_q drift from the trim point (%), commit 57aa2b4 | 1.495, 0.012, 0 | 1.514, 0.035, +0.64 | 1.485, 0.026, -0.37 |

The noise groups are now integrated from each device's density over 1 kHz to 6.25 MHz
(`tcl/noiseband.tcl`), where the second cut summed ngspice's per-device totals over a
sweep that stopped at 5.012 MHz; the row moved from 53.0, 58.4 and 48.7 uV to 52.70,
55.67 and 49.99 uV with no circuit change. The quantizer bench is not run by CI; it ran
at each corner with `signoff sim` on commit 57aa2b4.

### CI cost

`.ci/run` on a clean clone of commit 84963de beside a copy of shared/, with an empty HOME,
ended with `ci cpu total: 6933.593 s user and 48.584 s system over every process of make
check` and a wall time of 1,234 s on 8 cores, inside the 12,000 CPU seconds and 30
minutes that CI must keep. `.ci/cpu.tcl` samples `/proc` once a second while the check
runs and charges each process to the signoff run folder it works in, so a process shorter
than a sample can be missed; it charged 6,898 s of the total:

| bench (all corners and samples) | CPU seconds |
|---|---|
| trim (six whole-stage records of 2.91 us and the inter-stage gain runs) | 4,198 |
| flow (OpenROAD on two threads) | 735 |
| startup | 711 |
| function (three whole-stage runs of 0.99 us) | 662 |
| summer_loop | 309 |
| faults of the stage and the residue path | 75 |
| integrator_loop, subtractor_loop, bias_loop, noise, logic | 94 |
| residue_path configuration (DRC, cells, extraction, lattice_ac) | 34 |
| netlists, layout and tests | 79 |

The clean-clone run of commit a4c01a5, with the same netlists and the default solver in
every deck, took 19,014 s and 3,319 s of wall time (trim 11,596 s, function 1,933 s,
flow 1,767 s, startup 1,503 s and summer loop 1,423 s). Since then the whole-stage decks
(function, trim and the trim search's records) and the summer loop bench use ngspice's
KLU solver, which read every figure of those benches to the printed digit at tt, slow
and fast and on the samples for 14 to 38% less CPU at tt (doc/failures.rst, KLU solver
lost the start-up bench's time step). That accounts for a small part of the difference.
The rest is the machine's load: the flow and the start-up bench, whose simulations did not
change, took 2.4 and 2.1 times less CPU in the later run, so the total moves two to three
times with the machine's load. The clean-clone run of commit fedc2a8 took 7,523 s and
1,308 s on 8 cores, and a second clean-clone run of that commit under `taskset -c 0,1`,
where signoff saw two cores and ran two simulations at a time, passed with 7,081 s of user
CPU in 3,674 s of wall time, inside the 120 minutes that CI must keep on two cores. That
run emulates a machine of two cores on this one; no machine of two cores was used.

### Work not in this tree yet

A summer rework that holds the one-level ELD step flat through the sampling instant, the
cal pin and the stage on the merged extraction were built and run on their benches, but
with them the trim optimum moved about eight delay codes, to the end of the delay bank at
slow, so they wait for re-centred banks and a new code table (doc/failures.rst, Trim
optimum moved again; signoff/pending, eld_settling, cal_pin and extracted_stage). `make
duty` now reads 48, 50 and 52% duty as mean phasors of four records each, and was not run
on this table.

### Crossed corners

`make crossed` runs `signoff run signoff/crossed/crossed.toml` outside CI: each block's
bench, and the whole stage's function bench, at the four crossings of process, passives,
supply and temperature that the locked corners leave out, judged on rows that hold each
block to its budget. The configuration takes the lattice, subtractor and bias block as
their merged extraction, so the lattice, subtractor loop and bias loop rows are judged on
extracted cells, and every other bench simulates the schematics of its other cells with
those three extracted wherever it instantiates them. On commit 57aa2b4 it ended SIGNOFF
FAIL with 20 of its 25 rows met; the five it missed are listed in signoff/pending under `crossed:`, and the cases that
failed on earlier runs (the dac levels at ss, 85 C and 1.14 V, the summer's output common
mode at three crossings and the integrator's at two) are met there and keep their rows.
The integrator loop and lattice benches found their operating points at ss, bcs, 1.14 V,
-40 C only by ngspice's transient fallback, as signoff notes (signoff/pending,
operating_points). The start-up row was added after that run and read the figures in the
table with `signoff sim` at each crossing; at ss, wcs, 1.14 V, 85 C its bench lost the
time step once and read 309 ns on its rerun with tighter solver settings.

| figure | ff, bcs, 1.14 V, 85 C | ss, wcs, 1.14 V, 85 C | ss, bcs, 1.14 V, -40 C | ff, wcs, 1.26 V, 85 C |
|---|---|---|---|---|
| integrator PM / CM PM (deg), limits 50 / 45 | 58.5 / 79.2 | 65.2 / 91.7 | 57.0 / 72.9 | 64.9 / 69.0 |
| integrator GBW (MHz), budget 300 | 330 | 230, missed | 442 | 275, missed |
| integrator and summer output common mode (mV), +-30 | +0.3, -2.6 | +12.6, +7.9 | +15.8, +11.5 | -12.3, -13.0 |
| summer PM / CM PM (deg), drawn residue path on y | 52.3 / 72.2 | 59.3 / 102.4 | 48.4 / 103.7 | 57.3 / 69.0 |
| subtractor PM / CM PM (deg), DC gain (dB), budget 60 | 81.5 / 58.9, 60.8 | 82.5 / 74.0, 62.1 | 82.4 / 61.9, 62.5 | 80.1 / 62.4, 60.9 |
| bias loop PM (deg), drawn bias block | 75.8 | 81.9 | 84.9 | 87.2 |
| I_u x R_in (+-1.5%), ELD, residue and ladder ratios (+-1%) | +0.27, +0.33, +0.52, -0.85 | -0.58, +0.58, +0.78, -0.75 | -0.65, +0.34, +0.51, -0.15 | +0.88, +0.17, +0.32, -0.12 |
| lattice drift from its trim point at codes 16/16, 0/16, 31/16, 16/0, 16/31 (%), 0.3 | 0.07, 0.16, 0.19, 0.04, 0.15 | 0.20, 0.2995, 0.21, 0.12, 0.29 | 0.19, 0.25, 0.13, 0.16, 0.23 | 0.20, 0.27, 0.21, 0.10, 0.305 missed |
| quantizer bench k_q (1.455 to 1.545), worst threshold (0.25 LSB) | 1.507, 0.002 | 1.535, 0.061 | 1.527, 0.016 | 1.462, 0.296 missed |
| quantizer bench k_q drift from its trim point (+-0.7%) | +1.18, missed | +2.04, missed | +0.56 | -1.14, missed |
| whole stage tone error (+-0.5 dB), stage k_q (1.455 to 1.545) | +0.227, 1.516 | +0.478, 1.554 missed | +0.370, 1.542 | -0.197, 1.464 |
| whole stage ELD latch hold margin (ps) | 200 | 291 | 296 | 162 |
| start-up settling (ns), 1000 | 132 | 309 | 262 | 362 |

The integrator's GBW and the quantizer's drift at 85 C, with the stage k_q that follows
from them at ss, 85 C and 1.14 V, need changes to the stage netlist that the trim-code
table is checked against, so they wait for the next `make trim` (doc/failures.rst,
Crossed corners on the third cut).

Running it
----------

Two commands do all the set-up on a fresh machine of this project's kind and then run
the work. The first runs the main job, the whole stage at typical. The second runs what
CI runs: the netlists are built from source, the Tcl tests run, and `signoff run` runs on
each configuration in `signoff/`.

```
make setup stage
make setup check
```

`make setup` installs the Debian packages the build calls (make, Tcl, ngspice, xschem,
Magic, netgen, KLayout, Icarus Verilog and Yosys) where they are missing. The IHP SG13G2
kit is expected under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`, as
this machine kind has them.

Longer runs are make targets whose results are recorded in this README and in
doc/failures.rst: `make trim` (the tester procedure on transistors by replay at each
process corner and mismatch sample, which writes `benches/trim_codes.tsv`), `make duty`
(the leakage at typical with the clock at 48%, 50% and 52% duty, each the mean phasor of
four records, which needs that table) and
`make crossed` (each block's bench at the crossed corners of
`signoff/crossed/crossed.toml`). The clk pin is specified at 50 +- 2% duty.

Sign-off
--------

The project needs `signoff`, the sign-off tool installed on these machines. It judges
every row of the specification's limits, copied unchanged into
`signoff/stage.limits.toml`, on the project's own benches. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on
`signoff/pending`, which lists each unmet row with its best figure and each cell or fault
of the specification not yet built.
