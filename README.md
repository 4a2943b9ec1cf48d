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
ngspice, made with `signoff sim signoff/stage.toml BENCH --corner CORNER` on the working
tree of commit 2e971a1 (function, inter-stage gain, loops, dac and fast noise) or of
commit 084575b, whose netlists the noise and start-up benches share with it (noise at tt
and slow, start-up), except the drawn-cell rows, which come from `signoff run
signoff/residue_path.toml` on commit 084575b. Corners are tt (1.2 V, 27 C), slow (ss,
1.14 V, -40 C, worst-case R and C) and fast (ff, 1.26 V, 85 C, best-case R and C); the
noise row is judged at 85 C at every corner. No figure of the stage comes from an
extracted layout yet.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, function: decoded tone error at 127/4096 fs | +-0.5 dB | -0.040 | -0.047 | -0.070 | met |
| power, both supplies | 17 mW | 9.46 | | | met |
| inter_stage_gain at 1 MHz | 8.73 to 9.27 V/V | 9.00 | 8.99 | 8.90 | met |
| inter_stage_gain_mismatch, 3 samples | 8.73 to 9.27 V/V | 8.94 to 9.03 | | | met |
| integrator_phase_margin | 50 deg | 61.3 | 64.4 | 58.5 | met |
| integrator_cm_phase_margin | 45 deg | 56.7 | 79.8 | 49.9 | met |
| summer_phase_margin | 45 deg | 50.4 | 51.3 | 50.1 | met |
| summer_cm_phase_margin | 45 deg | 63.9 | 106.8 | 51.7 | met |
| subtractor_phase_margin | 45 deg | 79.9 | 80.8 | 80.6 | met |
| subtractor_cm_phase_margin | 45 deg | 57.2 | 60.4 | 55.8 | met |
| bias_phase_margin | 45 deg | 88.9 | 98.5 | 80.4 | met |
| noise, .noise estimate at 85 C | 55 uVrms | 59.8 | 66.1 | 54.9 | pending |
| startup, settling after a supply ramp | 1000 ns | 597 | time step lost | not run | pending |
| leakage, leakage_mismatch | -28 dBFS | no codes | | | pending |
| residue_path lattice_gain at 6.2 MHz, codes 16/16 (extracted) | -3.99 to -2.33 dB | -3.245 | -3.160 | -3.295 | pending (bias not drawn) |
| residue_path lattice_phase at 6.2 MHz, codes 16/16 (extracted) | -38.9 to -20.9 deg | -31.9 | -37.5 | -26.8 | pending (bias not drawn) |
| model_agreement, procedure_*, dynamic_range, logic_*, flow_* | | | | | not built |

The lattice rows' bounds are the reach of the trim banks around the schematic's typical
figure (-3.16 dB, -29.9 deg).

Other figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| stage-level k_q (decoded v against y, 64 clocks), first-cut comparators | 1.20 +- 0.012 | 1.33 +- 0.012 | 1.18 +- 0.011 |
| residue peak with the codes at 16 and 16 (V) | 1.07 | 0.72 | 1.12 |
| ELD latch hold margin (ps) | 271 | 377 | 211 |
| whole-stage CPU seconds per simulated us, eight runs sharing 8 cores | 376 | 375 | 361 |
| I_u x R_in against vref/9 (%), dac bench | -0.08 | -0.80 | +0.84 |
| subtractor linearity, 3 levels (+-0.9 V), compression (%) | 0.47 | 0.57 | 0.66 |
| noise groups R_in / integrator OTA / main DAC / summer and ELD DAC / residue path (uV) | 22.3 / 17.8 / 38.4 / 28.8 / 18.9 | 23.3 / 20.5 / 40.5 / 36.2 / 19.3 | 21.1 / 16.3 / 36.1 / 23.9 / 18.2 |

The residue still clips near 1.1 V, because the stage keeps the first-cut comparators,
whose gain in the stage is 1.2 rather than 1.5. Comparator slices with preamplifiers are
designed and meet their own bench, but did not yet run in the whole stage (see
doc/failures.rst, Second cut). The trim search by replay (`make trim`) was run once, at
typical on the first cut: the replayed residue path matched the whole stage's residue
phasor at codes 16 and 16 to 63.4 dB under the tone. The code table
(`benches/trim_codes.tsv`) has not been made on the present netlists, so the trim bench
measures the inter-stage gain and prints no leakage.

The drawn lattice (148,700 um^2) and subtractor (51,191 um^2) pass the kit's KLayout DRC
with no error and match their schematics in netgen, and the planted layout fault (two
R_L fingers swapped between the p and n arrays) is caught by LVS.

### Crossed corners

`make crossed` ran each block bench on commit c8a4072 at the crossings of process,
passives, supply and temperature in `signoff/crossed/crossed.toml` (outside CI). The
misses are listed in signoff/pending and not mended yet.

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

`.ci/run` on a clean clone of commit c8a4072 beside a copy of shared/, with an empty HOME,
ended green: both configurations end SIGNOFF OPEN with every open item on signoff/pending,
both planted faults are caught, and the worst figure of every met row equals the one in
the table above. It took 653 s of wall time on 8 cores and 3,714 s of user CPU (19 s of
system) over every process of the check, because the trim bench runs no whole-stage
transient while it has no codes. With codes for three corners and three samples it adds
six 2.9 us whole-stage runs, about 1,100 CPU seconds each at the present cost.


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
