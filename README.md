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
ngspice, made with `signoff sim signoff/stage.toml BENCH --corner CORNER`, except the
drawn-cell rows, which come from `signoff run signoff/residue_path.toml` on commit
084575b. The run column names the commit whose netlists the run used: 4e61e3c is the
present stage (its whole-stage decks differ from 37efa19 only in solver tolerances),
37efa19 the same circuits with the earlier tolerances, d7f4519 and 58ff6b4 the DAC and
summer repairs before they were merged, and 2e971a1 the stage before the repairs of this
cut where a bench's circuit has not changed since. Corners are tt (1.2 V, 27 C), slow
(ss, 1.14 V, -40 C, worst-case R and C) and fast (ff, 1.26 V, 85 C, best-case R and C);
the noise row is judged at 85 C at every corner. No figure of the stage comes from an
extracted layout yet.

| row | limit | tt | slow | fast | status | run |
|---|---|---|---|---|---|---|
| function_typical, function: decoded tone error at 127/4096 fs | +-0.5 dB | +0.233 | +0.267 | +0.082 | met | 4e61e3c tt, 37efa19 |
| power, both supplies | 17 mW | 10.27 | | | met | 4e61e3c |
| inter_stage_gain at 1 MHz | 8.73 to 9.27 V/V | 9.01 | | | met at tt | 37efa19 |
| integrator_phase_margin, integrator_cm_phase_margin | 50, 45 deg | 61.3, 56.7 | 64.4, 79.8 | 58.5, 49.9 | met | 2e971a1 |
| summer_phase_margin, summer_cm_phase_margin | 45, 45 deg | 49.1, 63.6 | 49.3, 89.3 | 49.0, 56.3 | met | 58ff6b4 |
| subtractor_phase_margin, subtractor_cm_phase_margin | 45, 45 deg | 79.9, 57.2 | 80.8, 60.4 | 80.6, 55.8 | met | 2e971a1 |
| bias_phase_margin | 45 deg | 88.7 | 98.4 | | met | d7f4519 |
| noise, .noise estimate at 85 C | 55 uVrms | 53.0 | 58.4 | 48.7 | pending | 4e61e3c |
| startup, settling after a 100 ns supply ramp | 1000 ns | 169 | 286 | 220 | met | 37efa19 |
| leakage at the trim point, codes found by replay (dly/gain) | -28 dBFS | -51.9 (31/2) | -53.2 (21/0) | -24.3 (31/6) | pending | table 6c67b51 |
| leakage_mismatch at tt, samples 1, 2, 3 (dly/gain) | -28 dBFS | -53.6 (31/4), -46.9 (31/0), -66.2 (30/4) | | | met at the trim point | table 6c67b51 |
| residue_path lattice_gain at 6.2 MHz, codes 16/16 (extracted) | -3.99 to -2.33 dB | -3.245 | -3.160 | -3.295 | pending (bias not drawn) | 084575b |
| residue_path lattice_phase at 6.2 MHz, codes 16/16 (extracted) | -38.9 to -20.9 deg | -31.9 | -37.5 | -26.8 | pending (bias not drawn) | 084575b |
| model_agreement, procedure_*, dynamic_range, logic_*, flow_* | | | | | not built | |

The lattice rows' bounds are the reach of the trim banks around the schematic's typical
figure (-3.16 dB, -29.9 deg). The leakage row proper is measured by CI's trim bench on
the whole stage at each corner's own supply and temperature with the codes held; the
row above is what the tester procedure found at each process's trim point (27 C, 1.2 V)
by replay, on the netlists of the committed code table (`benches/trim_codes.tsv`).

Other figures:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| stage-level k_q (decoded v against y, 64 clocks, standard error 0.012 to 0.014) | 1.492 | 1.527 | 1.479 | 4e61e3c tt, 37efa19 |
| quantizer bench k_q, worst threshold error (LSB), k_q drift from the trim point (%) | 1.517, 0.007, 0.00 | 1.514, 0.035, +1.00 | time step lost on vcm at 1.195 us | b0015b2 tt, 4e61e3c |
| quantizer power (mW) | 1.17 | 0.78 | | b0015b2 tt, 4e61e3c |
| residue peak over the fit at the found codes, replay at the trim point (V) | 0.44 | 0.48 | 0.72 | 4e61e3c |
| ELD latch hold margin (ps) | 206 | 295 | 165 | 4e61e3c tt, 37efa19 |
| whole-stage CPU seconds per simulated us, about six runs sharing 8 cores | 347 | 557 | 490 | 4e61e3c tt, 37efa19 |
| I_u x R_in against vref/9 (%), dac bench | +0.02 | -0.50 | +0.75 | d7f4519 |
| noise groups R_in / integrator OTA / main DAC / summer and ELD DAC / residue path (uV) | 22.2 / 18.0 / 29.2 / 27.0 / 18.6 | 23.3 / 21.2 / 30.7 / 32.6 / 18.9 | 21.1 / 16.3 / 27.5 / 22.6 / 17.9 | 4e61e3c |

The comparator slices now have preamplifiers, and the stage-level quantizer gain sits
within 3% of 1.5 at every corner. The tester procedure, run by replay (`make trim`),
ends on the last delay code at tt and fast and on the first gain code at slow: the
leakage optimum has moved about 13 delay codes up and 9% down in gain from the centre
of the banks, which were set on the first cut's loop, so at fast the delay bank runs
out and the leakage stays at -24.3 dBFS (doc/failures.rst, Trim optimum at the end of
the banks). Every replay matched its whole-stage run at codes 16 and 16 to 57 dB or
more under the tone.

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
