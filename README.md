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
`spice/`. The lattice and the subtractor are also drawn in Magic by `layout/residue_path.tcl`
(`make layout`, picture in `doc/layout.png`). Benches are plain ngspice decks or Tcl command
benches in `benches/`, and the sine fit, the tester procedure, the replay of the residue
path and the trim-code table are Tcl in `tcl/`. The model, the logic and the datasheet
are not built yet (see signoff/pending).

Results
-------

Every figure below is from a transistor-level simulation of the schematic netlists in
ngspice. The rows come from the clean-clone run of `.ci/run` on commit f7072b1 (`signoff
run signoff/stage.toml`), except the drawn-cell rows, which come from `signoff run
signoff/residue_path.toml` in the same run and read as on commit 084575b. Corners are tt
(1.2 V, 27 C), slow (ss, 1.14 V, -40 C, worst-case R and C) and fast (ff, 1.26 V, 85 C,
best-case R and C); the noise row is judged at 85 C at every corner. No figure of the
stage comes from an extracted layout yet.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, function: decoded tone error at 127/4096 fs | +-0.5 dB | +0.233 | +0.267 | +0.082 | met |
| power, both supplies | 17 mW | 10.27 | | | met |
| leakage, whole stage at the corner, codes held (dly/gain) | -28 dBFS | -50.4 (31/2) | -38.3 (21/0) | -22.3 (31/6) | pending |
| leakage_mismatch at tt, samples 1, 2, 3 | -28 dBFS | -54.4, -46.0, -48.7 | | | met |
| leakage_stretch at tt | -36 dBFS | -50.4 | | | met |
| inter_stage_gain at 1 MHz | 8.73 to 9.27 V/V | 9.008 | 8.995 | 8.926 | met |
| inter_stage_gain_mismatch, 3 samples | 8.73 to 9.27 V/V | 9.012 to 9.059 | | | met |
| integrator_phase_margin, integrator_cm_phase_margin | 50, 45 deg | 61.4, 56.8 | 64.5, 80.3 | 58.7, 50.0 | met |
| summer_phase_margin, summer_cm_phase_margin | 45, 45 deg | 49.1, 63.6 | 49.3, 89.3 | 48.9, 56.3 | met |
| subtractor_phase_margin, subtractor_cm_phase_margin | 45, 45 deg | 79.9, 57.2 | 80.8, 60.4 | 80.6, 55.8 | met |
| bias_phase_margin | 45 deg | 88.7 | 98.4 | 80.3 | met |
| noise, .noise estimate at 85 C | 55 uVrms | 53.0 | 58.4 | 48.7 | pending |
| startup, settling after a 100 ns supply ramp | 1000 ns | 169 | 286 | 220 | met |
| residue_path lattice_gain at 6.2 MHz, codes 16/16 (extracted) | -3.99 to -2.33 dB | -3.245 | -3.160 | -3.295 | pending (bias not drawn) |
| residue_path lattice_phase at 6.2 MHz, codes 16/16 (extracted) | -38.9 to -20.9 deg | -31.9 | -37.5 | -26.8 | pending (bias not drawn) |
| model_agreement, procedure_*, dynamic_range, logic_*, flow_* | | | | | not built |

The lattice rows' bounds are the reach of the trim banks around the schematic's typical
figure (-3.16 dB, -29.9 deg). The codes come from the committed table
(`benches/trim_codes.tsv`, made by `make trim` on commit 6c67b51's netlists), where the
tester procedure found them at each process's trim point (27 C, 1.2 V) by replay: tt
-51.9, slow -53.2, fast -24.3 dBFS, and the samples -53.6, -46.9 and -66.2 dBFS (the
last two under the fit floor). In CI the replay matched the whole stage at the held
codes to 63 to 69 dB under the tone. Samples 1 and 3 lost their time step on the supply
ramp and were rerun with a 10 uV voltage tolerance.

Other figures (the function, noise and trim figures from the same run):

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| stage-level k_q (decoded v against y, 64 clocks, standard error 0.012 to 0.013) | 1.492 | 1.526 | 1.478 | f7072b1 |
| quantizer bench k_q, worst threshold error (LSB), k_q drift from the trim point (%) | 1.517, 0.007, 0.00 | 1.514, 0.035, +1.00 | time step lost on vcm at 1.195 us | b0015b2 tt, 4e61e3c |
| quantizer power (mW) | 1.17 | 0.78 | | b0015b2 tt, 4e61e3c |
| residue peak over the fit, whole stage at the held codes (V) | 0.436 | 0.404 | 0.811 | f7072b1 |
| ELD latch hold margin (ps) | 206 | 295 | 165 | f7072b1 |
| whole-stage CPU seconds per simulated us, with the other CI runs sharing 8 cores | 332 | 378 | 335 | f7072b1 |
| I_u x R_in against vref/9 (%), dac bench | +0.02 | -0.50 | +0.75 | d7f4519 |
| noise groups R_in / integrator OTA / main DAC / summer and ELD DAC / residue path (uV) | 22.2 / 18.0 / 29.2 / 27.0 / 18.6 | 23.3 / 21.2 / 30.7 / 32.6 / 18.9 | 21.1 / 16.3 / 27.5 / 22.6 / 17.9 | 4e61e3c |

The quantizer bench and the dac bench are not run by CI; their run column names the
commit of the netlists they used (d7f4519 is the DAC repair before it was merged, and
b0015b2 the quantizer before the DAC and summer repairs).

The comparator slices now have preamplifiers, and the stage-level quantizer gain sits
within 3% of 1.5 at every corner. The tester procedure, run by replay (`make trim`),
ends on the last delay code at tt and fast and on the first gain code at slow: the
leakage optimum has moved about 13 delay codes up and 9% down in gain from the centre
of the banks, which were set on the first cut's loop, so at fast the delay bank runs
out and the leakage stays at -24.3 dBFS at its trim point and -22.3 dBFS at the corner (doc/failures.rst, Trim optimum at the end of
the banks). Every replay matched its whole-stage run at codes 16 and 16 to 57 dB or
more under the tone.

The drawn lattice (148,700 um^2) and subtractor (51,191 um^2) pass the kit's KLayout DRC
with no error and match their schematics in netgen, and the planted layout fault (two
R_L fingers swapped between the p and n arrays) is caught by LVS.

### Crossed corners

`make crossed` ran each block bench on commit c8a4072 at the crossings of process,
passives, supply and temperature in `signoff/crossed/crossed.toml` (outside CI). Since
then the dac bench meets its rules at all four crossings (commit d7f4519) and the
summer's output common mode sits within 13 mV of vcm at the three that missed (commit
58ff6b4); the other misses are listed in signoff/pending.

| figure | ff, bcs, 1.14 V, 85 C | ss, wcs, 1.14 V, 85 C | ss, bcs, 1.14 V, -40 C | ff, wcs, 1.26 V, 85 C |
|---|---|---|---|---|
| integrator PM / CM PM (deg) | 58.5 / 70.6 | 65.6 / 96.7 | 57.5 / 66.7 | 64.6 / 56.3 |
| integrator GBW (MHz), output CM offset (mV) | 328, 5.4 | 226, 27.2 | 435, 31.8 | 273, -30.4 |
| summer PM / CM PM (deg), output CM offset (mV) | 54.3 / 66.2, 34.5 | 58.8 / 125.4, 46.5 | 48.5 / 112.7, 40.0 | 53.2 / 55.5, 13.6 |
| subtractor PM / CM PM (deg) | 81.5 / 58.4 | 82.1 / 72.9 | 81.6 / 59.4 | 79.9 / 62.0 |
| bias loop PM (deg) | 78.0 | 83.9 | 87.7 | 89.7 |
| I_u x R_in (%), ELD, residue, ladder ratios (%) | -0.28, +0.50, +0.75, -0.39 | -1.73, +1.27, +1.57, +0.34 | -1.24, +0.42, +0.66, +0.42 | +1.10, -0.21, -0.05, -0.42 |
| lattice drift from its trim point, real against ideal switches (%) | 0.07 to 0.23 | 0.12 to 0.30 | 0.10 to 0.21 | 0.12 to 0.33 |
| quantizer bench (first-cut comparators), outer thresholds (mV, nominal +-311) | time step lost on clk | +-354.7 | +-349.6 | +-369.9 |

`.ci/run` on a clean clone of commit f7072b1 beside a copy of shared/, with an empty HOME,
ended green: both configurations end SIGNOFF OPEN with every open item on
signoff/pending, both planted faults are caught, and the rows read as in the first table
above. It took 2,030 s of wall time on 8 cores and 12,644 s of user CPU (32 s of system)
over every process of the check, six 2.9 us whole-stage trim runs included, two of them
run twice.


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
Magic, netgen and KLayout) where they are missing. The IHP SG13G2 kit is expected under
`$PDK_ROOT`.

Longer runs are make targets whose results are recorded in this README and in
doc/failures.rst: `make trim` (the tester procedure on transistors by replay at each
process corner and mismatch sample, which writes `benches/trim_codes.tsv`), `make duty`
(the leakage at typical with the clock at 48% and 52% duty, which needs that table) and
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
