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

RESULTS-TABLE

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
