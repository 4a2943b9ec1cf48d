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
resistor segments merged (`layout/merge_fingers.py`). The stage configuration still
simulates their schematics, because its trim-code table has not been made on the
extraction (see signoff/pending). Benches are plain ngspice decks or Tcl command benches
in `benches/`, and the sine fit, the tester procedure, the replay of the residue path,
the trim-code table and the noise integration are Tcl in `tcl/`. The logic (thermometer
encoder, cal sequence generator and the digital cancellation with its LMS) is
SystemVerilog in `rtl/`, with its Icarus bench in `benches/` and its OpenROAD flow script
in `flow/`. The cal pin, the model and the datasheet are not built yet (see
signoff/pending).

Results
-------

Every figure below is from a transistor-level simulation of the schematic netlists in
ngspice. The rows come from the clean-clone run of `.ci/run` on commit aae781c (`signoff
run signoff/stage.toml`), except the drawn-cell rows, which come from `signoff run
signoff/residue_path.toml` in the same run. Corners are tt (1.2 V, 27 C), slow (ss,
1.14 V, -40 C, worst-case R and C) and fast (ff, 1.26 V, 85 C, best-case R and C); the
noise row is judged at 85 C at every corner. No row of the stage is judged on the
extracted layout yet: the stage ran on the extracted lattice and subtractor (commit
140112d), but a replay of the trim search on them costs about three times as long, so
this session's code table was made on the schematics (signoff/pending, extracted_stage).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, function: decoded tone error at 127/4096 fs | +-0.5 dB | +0.238 | +0.267 | +0.082 | met |
| power, both supplies | 17 mW | 10.27 | | | met |
| leakage, whole stage at the corner, codes held (dly/gain) | -28 dBFS | -50.4 (16/16) | -37.3 (8/16) | -36.5 (27/20) | met |
| leakage_mismatch at tt, samples 1, 2, 3 (codes 16/18, 17/13, 16/17) | -28 dBFS | -53.3, -66.1, -50.8 | | | met |
| leakage_stretch at tt | -36 dBFS | -50.4 | | | met |
| inter_stage_gain at 1 MHz | 8.73 to 9.27 V/V | 9.020 | 9.006 | 8.944 | met |
| inter_stage_gain_mismatch, 3 samples | 8.73 to 9.27 V/V | 9.024 to 9.071 | | | met |
| integrator_phase_margin, integrator_cm_phase_margin | 50, 45 deg | 61.0, 64.8 | 63.9, 76.5 | 58.8, 62.3 | met |
| summer_phase_margin, summer_cm_phase_margin | 45, 45 deg | 49.6, 63.6 | 49.7, 89.4 | 49.5, 56.4 | met |
| subtractor_phase_margin, subtractor_cm_phase_margin | 45, 45 deg | 79.2, 57.3 | 80.2, 60.5 | 79.7, 55.8 | met |
| bias_phase_margin | 45 deg | 88.7 | 98.4 | 80.3 | met |
| noise, .noise estimate at 85 C | 55 uVrms | 53.0 | 58.4 | 48.7 | pending |
| startup, settling after a 100 ns supply ramp | 1000 ns | 175 | 295 | 220 | met |
| residue_path lattice_gain at 6.2 MHz, codes 16/16 (extracted) | -3.59 to -1.93 dB | -2.871 | -2.762 | -2.946 | pending (bias not drawn) |
| residue_path lattice_phase at 6.2 MHz, codes 16/16 (extracted) | -49.4 to -26.6 deg | -40.2 | -46.9 | -33.8 | pending (bias not drawn) |
| model_agreement, procedure_*, dynamic_range, logic_*, flow_* | | | | | not built |

The lattice rows' bounds are the reach of the trim banks around the schematic's typical
figure (-2.76 dB, -38.0 deg). The banks were re-centred this session on the band-edge
leakage optimum at typical, which had moved 13 delay codes up and 9% down in gain from
the first cut's centre, because the continuous y that the lattice carries leads its own
samples by 9 degrees at the band edge (doc/failures.rst, Trim optimum at the end of the
banks). The codes come from the committed table (`benches/trim_codes.tsv`, made by `make
trim` on commit 939fe46's netlists), where the tester procedure found them at each
process's trim point (27 C, 1.2 V) by replay in 7 to 13 measurements: tt -50.6, slow
-49.2, fast -59.5 dBFS, and the samples -53.3, -58.0 and -50.1 dBFS. Every code is off
the ends of its bank, and every replay matched its whole-stage record at codes 16/16 to
60 dB or more under the tone; in CI the replay matched the whole stage at the held codes
to 62 to 70 dB under the tone, and no whole-stage run needed a rerun.

With the typical codes held, `make duty` (commit cfe1c5b) read the leakage at typical as
-39.2 dBFS at 48% clock duty and -36.3 dBFS at 52%, against -50.4 dBFS at 50%. The clk
pin is specified at 50 +- 2%, so the leakage row holds over that range, but the duty term
alone is above the -42 dB that the leakage budget gives it (signoff/pending, clock_duty).

Other figures (the function and trim figures from the same CI run):

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| stage-level k_q (decoded v against y, 64 clocks, standard error 0.012 to 0.013) | 1.500 | 1.519 | 1.477 | aae781c |
| quantizer bench k_q, worst threshold error (LSB), k_q drift from the trim point (%) | 1.495, 0.012, 0 | 1.514, 0.035, +0.64 | 1.485, 0.022, -0.37 | 207a16f, 7fbaf29, 207a16f |
| residue peak over the fit, whole stage at the held codes (V) | 0.449 | 0.383 | 0.447 | aae781c |
| ELD latch hold margin (ps) | 206 | 295 | 165 | aae781c |
| whole-stage CPU seconds per simulated us, with the other CI runs sharing 8 cores | 408 | 409 | 393 | aae781c |
| I_u x R_in against vref/9 (%), dac bench | +0.02 | -0.50 | +0.75 | d7f4519 |
| noise groups R_in / integrator OTA / main DAC / summer and ELD DAC / residue path (uV) | 22.2 / 18.0 / 29.2 / 27.0 / 18.6 | 23.3 / 21.2 / 30.7 / 32.6 / 18.9 | 21.1 / 16.3 / 27.5 / 22.6 / 17.9 | 4e61e3c |

The quantizer bench and the dac bench are not run by CI; their run column names the
commit of the netlists they used. The quantizer bench's fast figures come from a run with
abstol 1e-10 in both of its passes and bent supply ramps, because the committed deck
loses its time step on vcm at fast (doc/failures.rst, Quantizer bench time step on vcm);
its tt figures are from the corner pass alone, as tt is its own trim point.

The drawn lattice (158,640 um^2 with the re-centred banks) and subtractor (51,191 um^2)
pass the kit's KLayout DRC with no error and match their schematics in netgen, and the
planted layout fault (two R_L fingers swapped between the p and n arrays) is caught by
LVS. `make extracted` writes their Magic extraction with parallel fingers and capacitor units
merged into m-multiplied instances (`layout/merge_fingers.py`, the same circuit as the
unmerged extraction to nine digits in the lattice AC bench), which the stage can simulate
in place of the schematics; `make check` does not use it yet.

### Crossed corners

`make crossed` ran each block bench on commit c8a4072 at the crossings of process,
passives, supply and temperature in `signoff/crossed/crossed.toml` (outside CI). Since
then the dac bench meets its rules at all four crossings (commit d7f4519), the summer's
output common mode sits within 13 mV of vcm at the three that missed (commit 58ff6b4),
and the integrator's within 16 mV at all four (integrator_loop bench, commit b18b582,
rows marked). The integrator GBW at ss, 85 C, 1.14 V and the quantizer bench on the
preamplified slices at the crossings are listed in signoff/pending.

| figure | ff, bcs, 1.14 V, 85 C | ss, wcs, 1.14 V, 85 C | ss, bcs, 1.14 V, -40 C | ff, wcs, 1.26 V, 85 C |
|---|---|---|---|---|
| integrator PM / CM PM (deg), commit b18b582 | 58.4 / 79.1 | 65.1 / 91.6 | 57.0 / 72.8 | 64.8 / 68.9 |
| integrator GBW (MHz), output CM offset (mV), commit b18b582 | 330, 0.2 | 230, 12.3 | 442, 15.8 | 275, -12.2 |
| summer PM / CM PM (deg), output CM offset (mV) | 54.3 / 66.2, 34.5 | 58.8 / 125.4, 46.5 | 48.5 / 112.7, 40.0 | 53.2 / 55.5, 13.6 |
| subtractor PM / CM PM (deg) | 81.5 / 58.4 | 82.1 / 72.9 | 81.6 / 59.4 | 79.9 / 62.0 |
| bias loop PM (deg) | 78.0 | 83.9 | 87.7 | 89.7 |
| I_u x R_in (%), ELD, residue, ladder ratios (%) | -0.28, +0.50, +0.75, -0.39 | -1.73, +1.27, +1.57, +0.34 | -1.24, +0.42, +0.66, +0.42 | +1.10, -0.21, -0.05, -0.42 |
| lattice drift from its trim point, real against ideal switches (%) | 0.07 to 0.23 | 0.12 to 0.30 | 0.10 to 0.21 | 0.12 to 0.33 |
| quantizer bench (first-cut comparators), outer thresholds (mV, nominal +-311) | time step lost on clk | +-354.7 | +-349.6 | +-369.9 |

`.ci/run` on a clean clone of commit aae781c beside a copy of shared/, with an empty
HOME, gave the rows above and failed on two items that the next commits mend: the
leakage row, still on signoff/pending, no longer failed, and the planted integrator fault
no longer applied to the repaired sheet (doc/failures.rst, Planted integrator fault no
longer caught). That run used 10,910 s of user CPU over every process of the check; it
printed no wall time, because the check stopped on the failure.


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
