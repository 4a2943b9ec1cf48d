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
The levels above (integrator, summer, quantizer, DAC, stage) are hand-written SPICE in
`spice/`. Benches are plain ngspice decks or Tcl command benches in `benches/`, and the
sine fit and tester procedure are Tcl in `tcl/`.

Results
-------

Every figure below comes from a transistor-level simulation of the schematic netlists in
ngspice (no layout is drawn yet), run with `signoff sim signoff/stage.toml BENCH --corner
CORNER` at commit 5977273, except where a row names the CI run, which is `.ci/run` on a
clean clone of commit 145edc8 with an empty HOME. The function figures of both agree to
the last digit. Corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, worst-case R and
C) and fast (ff, 1.26 V, 85 C, best-case R and C). The noise row is judged at 85 C at every corner.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_typical, function: decoded tone error at 127/4096 fs, whole stage | +-0.5 dB | 0.339 | 0.208 | 0.417 | met |
| power, whole stage, both supplies | 17 mW | 8.49 | | | met |
| inter_stage_gain, residue path at 1 MHz | 8.73 to 9.27 V/V | 9.04 | 8.84 | 9.06 | met |
| inter_stage_gain_mismatch, 3 samples at tt | 8.73 to 9.27 V/V | 8.92 to 9.23 | | | met |
| integrator_phase_margin | 50 deg | 76.2 | 79.1 | 74.1 | met |
| integrator_cm_phase_margin | 45 deg | 51.4 | 61.5 | 46.4 | met |
| summer_phase_margin | 45 deg | 53.1 | 54.6 | 53.7 | met |
| summer_cm_phase_margin | 45 deg | 59.7 | 65.7 | 56.5 | met |
| subtractor_phase_margin | 45 deg | 72.1 | 72.3 | 73.0 | met |
| subtractor_cm_phase_margin | 45 deg | 55.8 | 58.1 | 53.9 | met |
| bias_phase_margin | 45 deg | 84.9 | 84.1 | 86.1 | met |
| startup, settling after a supply ramp (CI run) | 1000 ns | no figure | 391 | 591 | pending |
| noise, input-referred, .noise estimate at 85 C (CI run) | 55 uVrms | no figure | no figure | 58.6 | pending |
| leakage, codes held at 16 and 16, untrimmed (CI run) | -28 dBFS | -10.6 | -11.4 | -10.2 | pending |
| model_agreement, procedure_*, dynamic_range | | | | | not built (model) |
| logic_bench, logic_reset, flow_* | | | | | not built (logic) |

Other figures of the same runs: the subtractor amplifier's DC gain is 63.5, 64.0 and
60.7 dB (tt, slow, fast) and its unity-gain bandwidth 650 to 730 MHz, under the 1 GHz of
the plan. The residue carries 17 mV of mean and 1.13 V of peak at tt with the codes at 16,
its staircase images included. A whole-stage transient costs 900 to 990 CPU seconds per
simulated microsecond in the CI run (function bench, eight simulations on eight cores).
At tt the start-up transient lost its time step during the supply ramp, and at tt and
slow the frozen stage of the noise bench lost its operating point, so those runs gave no
figure. At fast the noise splits into R_in 21.1, integrator OTA 30.4, main DAC 36.1, ELD
DAC, summer and bias 10.5, and residue path 25.7 uV.

The CI run's sign-off took 3,208 s for its simulations and 40 s for the planted fault,
about 55 minutes in all on 8 cores. It ended SIGNOFF FAIL only because the noise and
start-up rows were not yet on signoff/pending; both are listed now.

The signoff/pending file lists every row not met and every part of the specification not
built yet, with its reason.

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

`make setup` installs the Debian packages the build calls (make, Tcl, ngspice, xschem)
where they are missing. The IHP SG13G2 kit is expected under `$PDK_ROOT`.

Sign-off
--------

The project needs `signoff`, the sign-off tool installed on these machines. It judges
every row of the specification's limits, copied unchanged into
`signoff/stage.limits.toml`, on the project's own benches. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on
`signoff/pending`, which lists each unmet row with its best figure and each cell or fault
of the specification not yet built.
