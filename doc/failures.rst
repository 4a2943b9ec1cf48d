Design failures
===============

Each entry is a failure met while the stage was designed, with its cause and the fix.
Limits missed after three recorded attempts are listed with their best figure in
signoff/pending until the whole specification is built. Every figure here comes from a
simulation of the schematic netlists, not of an extracted layout. In the first-cut
sections, figures marked "CI run" come from `.ci/run` on a clean clone of commit
145edc8. The others come from `signoff sim` runs of the block's own bench made while the
failure was being fixed, and those runs are not kept. The second-cut section says which
run each figure comes from.

Bias
----

V-to-I device too weak
   A 1 um / 4 um PMOS in the V-to-I converter carried only 7 uA with its gate at the
   amplifier's lowest output, so the unit current sat at 42% of I_u and the loop gain
   at -22 dB. The PMOS threshold of sg13_lv is near 0.5 V, higher than assumed. The
   device became 7 um / 2 um.

Amplifier out of range at fast
   At fast (ff, 85 C, 1.26 V) the V-to-I gate needed 0.75 V, above the error
   amplifier's output range, and the loop gain fell to 17.5 dB. The V-to-I device and
   its copies were lengthened to 7 um / 4 um, so their larger vsg pulls the gate down,
   and the amplifier pair was narrowed so its tail node sits higher. The loop gain is
   now 24 to 31 dB over the corners with 83 to 85 degrees of phase margin.

Amplifiers
----------

Integrator operating point in its loop bench
   With C_int as the only feedback the bench loop had no DC path, and gmin and source
   stepping failed. The loop bench puts 1 GOhm bench resistors across its copy of C_int
   (pole near 16 Hz).

Mirror ratios off with unequal finger widths
   Diodes with 2 um fingers against copies with 12 um fingers left a 27 mV common-mode
   offset and 0.7 mA of excess current, because the model's threshold depends on finger
   width. Every mirror now uses equal fingers (2 um NMOS, 10 um PMOS) and the offset
   fell to 2 to 15 mV.

Integrator common-mode margin 36 degrees
   A wide CMFB pair put the common-mode crossing near the sense and control-node poles.
   100 fF across each sense resistor and a narrower pair (4 um / 0.5 um) gave 53 degrees
   at typical.

Integrator bandwidth at slow
   At ss, -40 C and 1.14 V the cascode gate 0.3 V under vdda left the input pair with
   55 mV of vds, and GBW fell to 239 MHz. A 12 kOhm cascode bias (0.2 V under vdda) gives
   355 to 360 MHz at every corner.

Summer common-mode loop 26 to 28 degrees
   The 0.5 um first-stage loads put a pole near 300 MHz on the CMFB control node, just
   above the 144 MHz crossing. Shortening the loads and diode to 0.25 um at the same
   ratio moved it near 1 GHz, for 56 to 66 degrees. A fixed-bias part in the loads was
   tried first and dropped, because it gave the summer a second stable state with its
   outputs at 0 V.

Subtractor DC gain 49 to 53 dB
   The input pair sat in triode under a low cascode gate, and the 0.13 um second stage
   and 0.5 um sinks loaded the 2 kOhm output as much as the load itself. A 15 kOhm
   cascode bias, a 0.25 um second stage and 1 um sinks gave 60.5 to 62 dB.

Subtractor bandwidth capped near 350 MHz
   The output pole (gm2 over about 1.3 pF) set the crossing, so a smaller Miller
   capacitor only cost common-mode margin. A shorter second stage (180 um / 0.16 um, a
   fifth of the gate load on the first stage), PMOS cascodes on the first-stage loads to
   win back the gain, a 10 kOhm cascode bias and a 0.12 pF Miller capacitor raised GBW to
   600 to 730 MHz. The 1 GHz target of the plan is not reached within 3.5 mW with this
   topology; it is not a limit of the specification.

Subtractor output common mode 62 to 86 mV off
   The CMFB diode ran at 0.64 V of vds while the cascoded loads ran at 0.25 V, and at
   0.25 um that skewed the 1:3 mirror to 2.58. A cascode on the diode, a wider CMFB pair
   that keeps its tail out of triode, and loads split between the CMFB control and a
   fixed reference (which keeps the common-mode crossing at 166 MHz) brought the offset
   to -7 to +4 mV with 54 to 58 degrees of common-mode margin.

Quantizer and DACs
------------------

SR latch hysteresis
   NAND gates on the StrongARM outputs loaded them with a state-dependent gate
   capacitance, and comparator 8 needed 12 mV extra to flip. Inverters between the
   StrongARM and a NOR latch brought it within 1 mV.

Ladder step 21.75 mV
   The mirror output's drain voltage differed from the diode's. Mirrors at 2 um length
   and segments of 2.35 um give 22.18 to 22.22 mV.

Clock buffer skew
   The clkrb branch, one inverter shorter, ran 40 ps early. A smaller first inverter put
   it within 9 ps of clkr at every corner.

DAC sink ratio
   A 7.5:1 NMOS ratio set by total width alone (one 37.5 um finger against one 5 um
   finger) gave 181 uA instead of 125 uA. Diode and sinks now use identical 1 um fingers.

Quantizer thresholds 14% wide
   The outer thresholds come out at +-357 mV against +-311 mV, so the quantizer gain is
   about 1.31 instead of 1.5. When the clock rises, the input devices pull charge off y
   and the ladder taps by different amounts, and the taps recover more slowly, so their
   common level sits about 8 mV above y's at the decision. The input devices run with
   0.15 V of overdrive, so that common-level gap becomes a gain error. Clocked dummy
   devices did not help. A preamplifier or source follower in front of the StrongARM, or
   a stiffer ladder, was the next step: the preamplified slices of the second cut
   (below) bring the stage-level k_q to 1.51 to 1.55.

Main DAC falling steps 160 ps late
   Single-rail latches made mb one inverter later than m. Dual-rail latches with equal
   output buffers brought the difference under 10 ps.

Residue path and summer
-----------------------

Summer unable to drive the lattice
   With R_lat = 405 ohm and 19 pF cross arms (alpha = 0.5, R_L + R_lat = 1.33 kOhm)
   the lattice input fell to about 200 ohm per side at high frequency. The summer's
   loop crossed at only 111 MHz with 28 degrees of common-mode margin, and 78.5% of an
   ELD step reached the next sample. The residue path was scaled up four times in
   impedance (R_lat 1.62 kOhm, R_L 3.97 kOhm with trim legs, R_f 72 kOhm, residue DAC
   units at I_u/4) and the summer network two times (2.667 kOhm, ELD units at I_u/2).
   The main DAC keeps I_u, so the input full scale and IG are unchanged.

Lattice delay short of the DAC path
   At delay code 16 the loaded lattice gave t_PD = 14.1 ns, against about 15.3 ns
   (1.5 Ts for the NRZ hold plus latch delay). The unit capacitor was enlarged by
   8.5%, which put code 16 at 15.3 ns.

Subtractor netlist missing its amplifier
   xschem could not find ota_subtractor.sym, and the subtractor netlist came out
   without its amplifier, flagged only by a comment. The Makefile now adds xschem/ to
   the symbol search path, and every netlist is remade when any sheet changes, because
   a hierarchical leaf embeds its children.

Residue clipping (open)
   With the codes at 16 and 16 the residue of the band-edge tone reads -10.6 dBFS at tt
   and -10.2 dBFS at fast, and the same fit six bins off the tone reads -20.6 dBFS, so
   the residue is not a tone but a large broadband signal. It peaks near 1.1 V
   differential (function bench), which is the subtractor's output range. The lattice
   carries y, and y holds the ELD DAC's step (k_e times each change of v, half a clock
   before d moves), so each step reaches the residue at 13.5 V/V with no step of d to
   cancel it for half a clock. A quantizer gain 13% under k_PD adds to it. The residue
   path needs a smaller swing before any trim can be judged: the ELD term taken out of
   the lattice path, or a lower subtractor pole.

Inter-stage gain 4.5% low
   The first residue-path run gave IG = 8.59 at typical. The unit current sits 1.8% low
   (the bias amplifier's finite gain and the replica's heads) and the subtractor's finite
   gain takes about 1.5%. R_f was raised from 72 to 75.4 kOhm (C_f 0.211 pF for the same
   pole), which gave 9.04 at typical, 8.84 at slow and 9.07 at fast.

Whole stage
-----------

Operating point of the whole stage
   Once the summer and subtractor amplifiers were resized, gmin and source stepping
   failed and the transient operating point stopped on a time step. The whole-stage
   benches now ramp the supplies, references and codes over 20 ns and start from all
   nodes at zero (uic), as the part does. The residue-path run got the same ramp.

Time step in a residue-path mismatch sample
   One mismatch sample at slow stopped with a time step too small on the vcm node. A
   20 pF decoupling capacitor on vcm, as on the other benches, did not cure it. It is
   covered by the rerun described under the cold supply ramp, and the trim bench prints
   how many reruns it needed.

Whole-stage transient too slow
   The first whole-stage run took 41 minutes of CPU per simulated microsecond with
   reltol = 1e-4 and a 50 ps step cap. At reltol = 1e-3 (gear) a 100 ns window took
   126 s instead of 293 s, and with the step left to the truncation error (1 ns cap) 70 s.
   The looser tolerance only changes which comparator decisions a chaotic loop takes,
   not its statistics. The 1 ns cap lost the time step on some supply ramps (node vdda),
   so the whole-stage benches cap the step at 0.2 ns. A whole-stage microsecond still
   costs about 1,600 CPU seconds with the final amplifiers, which is why the CI run is
   far longer than planned. The retimers (34 transistors each, 510 in all) are the first
   place to save devices.

Noise bench operating point
   The stage frozen with the clock stopped has bistable latches and an integrator with
   no DC path. .nodeset did not survive the failed operating point (every comparator
   came out at one and the integrator at its rail), and a second .noise in the same deck
   lost its operating point altogether. The latches are now held by noiseless pulls that
   agree with their nodes, a noiseless 100 kOhm across each integrating capacitor holds
   the integrator, and each noise path runs in a deck of its own. The bench fails when
   the frozen code is not eight ones or the integrator sits more than 100 mV off.

Time step lost on the cold supply ramp
   At slow (-40 C) the whole stage lost its time step on node vdda near the top of the
   supply ramp (17.7 ns into a 20 ns ramp, 96 ns into a 100 ns one), at a 1 ns and a
   0.2 ns step cap alike. A later clock start, tighter abstol and chgtol, a larger gmin
   and a 60 ns ramp did not help, and reltol = 1e-4 got through at 2.3 times the run
   time. 1 GOhm from every node to ground (rshunt) got the trim bench through at full
   speed, so the command benches rerun a deck that lost its step once with it added.
   The start-up bench carries rshunt from the start, and in the CI run it still lost
   the step at tt, 67 ns into its 100 ns ramp, while slow and fast got through. Open.

Noise bench operating point at tt (open)
   In the CI run the frozen stage found its operating point for the explicit op at tt,
   and then lost it in the op that .noise repeats (the transient operating point ran
   out of time step). Each op of the frozen stage takes about 14 CPU minutes, so the two
   decks with two ops each also come close to the bench's 60 minutes.

Second cut
----------

Figures in this section come from ``signoff sim`` runs of the named bench on the
working tree of the commit that carries the fix, or from ngspice runs of copies of the
function deck where a solver setting was compared, as each entry says.

Retimer node renamed by a parameter
   The fifteen retimers were first gathered in one subcircuit with 109 ports. In its
   instance line ngspice replaced the node vddd by the parameter of the same name, so
   every retimer output stage had no supply, the register outputs sat near 0.4 V and the
   loop ran open (x swinging rail to rail). The listing showed the node as
   ``xstage.{vddd}``. The retimers are now instantiated one by one in the stage netlist,
   and no instance line carries more than about 70 nodes.

Trapezoidal integration lost the step
   A 450 ns copy of the function deck with method=trap stopped at 40 ns, in the supply
   ramp. Gear stays.

Step cap
   On 450 ns copies of the function deck at typical, a 0.5 ns step cap cost 19% less CPU
   than 0.2 ns and gave the same 42 decided codes; a 2 ns cap moved several codes. Over
   the whole function bench (990 ns, copies of the deck run outside signoff on commit
   c06e090) the 0.5 ns cap moved the tone error from 0.332 to 0.339 dB and the fitted
   k_q from 0.921 to 0.924, inside its 0.008 standard error, at 474 instead of 558 CPU
   seconds per simulated microsecond. The whole-stage decks use 0.5 ns.

Noise bench read the summer and residue path without shaping
   The first per-path noise bench multiplied each path's band-integrated noise by 0.227,
   the in-band rms of NTF1 for white noise, which overstates flicker-dominated sources
   (eld_summer read 37 uV at fast instead of 25). The bench now reads y and the residue
   through an ideal bench differentiator (``|H|`` = 2 pi f Ts, 0.6% over 2 sin(pi f/fs) at
   the band edge), so every device's spectrum is shaped before it is integrated.

Noise bench operating point by secant
   Balancing the held DAC code with a secant on the input dc left x railed at
   -1.15 V when the first step saturated the integrator. A bench servo (x through 1 GOhm
   into 1 F, back to the input) now holds x at zero with no effect in the analysis band.

Integrator OTA noise 30 uV
   The flicker noise of the first-stage PMOS loads set most of it. Lengthening the loads
   to 1.5 um at the same W/L moved their threshold and the CMFB could not hold the
   common mode (357 mV off). At 1 um and twice the width the CMFB control node slowed and
   the common-mode margin fell to 2 degrees. A larger input pair (80 um / 1 um) alone gave
   26.7 uV. With 1.5 kOhm source degeneration on the loads (4.5 kOhm on the CMFB diodes)
   it reads 16.4 uV at fast and 85 C, but the common-mode margin at typical fell to
   41.8 degrees with the original CMFB pair and to 49.8 degrees with a narrower one,
   which left 50 mV of output common-mode offset.

Trim search read levels edited during its run
   The first trim search (on the first-cut quantizer, at typical) included the levels
   above the leaf cells from the working tree. Its replay at codes 16 and 16 read
   -10.55 dBFS at the start of the search and -10.06 dBFS at its end, because the DAC
   levels had been reworked in the tree meanwhile; a rerun of the last deck gave -10.06
   again, so the replay itself is repeatable. The benches that write replay decks now copy
   the levels and the stage fixture into their run folder first, and the decks and the
   checksum read the copies. That search gave a replay error of -63.4 dB under the tone
   at codes 16 and 16 (the limit is -50 dB) and ended after 9 measurements; its codes
   belong to the first cut and are not kept.

Bias error amplifier gain 29 dB
   The single-stage V-to-I amplifier's NMOS loads had high gds, and with 29 dB of loop
   gain alone I_u x R_in sat 3.4% low. The amplifier is now two-stage with Miller
   compensation, every PMOS bias output is cascoded, and the NMOS outputs have
   low-voltage cascodes. The dac bench on the real bias block read I_u x R_in at
   -0.20, -0.81 and +0.63% (tt, slow, fast) on the commit that made the change, against
   -4.8, -7.0 and -3.3% for the first cut in the same bench.

DAC replicas and ladder at other drain voltages
   The DAC units' tails sit about 0.1 V above vcm behind their switches, while their
   replicas were diodes. A resistor under each replica diode (3.2 kOhm main, 0.9 kOhm ELD)
   brings its drain to the units' voltage, the ladder's PMOS diode got a 16 kOhm
   resistor for the same reason, and the ladder sink is cascoded. The ladder string is
   now made of R_in units (twelve in parallel per step), because the short 4 um segments
   of the first cut were 1.7 to 2.6% off R_in in ratio. The ELD, residue and ladder
   ratios read within 0.4% at every corner (dac bench, same commit).

DAC gate line settling
   With the 2.5 kOhm and 2 pF gate-line filter the roughly 10 pF gate line slewed on
   I_u for 1.3 to 1.6 us at start-up. The replicas now run at 4 I_u, so the line settles
   within 0.2% by 0.49 to 0.55 us after the ramp starts.

DAC gate-line noise (open)
   At full-scale code the gate line's noise adds over every unit. The noise bench reads
   it at 54.9 uV at fast against one unit's own 7.6 uV, where a tenth of the unit's is
   the target. A filter corner low enough to help (near 10 kHz) needs about 300 pF or
   MOhm resistors, which gate leakage and start-up rule out. Listed in signoff/pending.

Subtractor amplifier latched low
   At ss, -40 C with bcs passives Newton found a second state of the subtractor with
   both outputs at 0.02 V, where the whole CM tail ran in the reference diode. A 5:1
   split of the CMFB loads and a common-mode sense halved towards vcm removed it
   (subtractor_loop bench, commit 6b88704).

Lattice trim switches
   NMOS switches had about 101 kOhm um of on-resistance at slow. PMOS switches alone cut
   off at the low end of the y swing and gave -39 dB of third harmonic at full scale.
   The delay bank now uses transmission gates whose gates are fed through 200 kOhm, so
   they follow their side of y (without the resistors the gate capacitance took the
   summer's phase margin to 41.1 degrees), and the gain bank PMOS switches with their
   wells on the leg node. The off-gate junctions added about 2.4 units of capacitance at
   code 16, so the unit grew to 8.78 um and the fixed cross part shrank to 26 units.
   The lattice bench read the worst switch at 0.39% of its branch and its drift from the
   trim point at 0.20% at slow (commit 2e8c7a4).

Inter-stage gain re-centred twice
   Divided by the measured main DAC level, the first-cut residue path read IG = 9.44 at
   typical, and R_f was cut to 71.9 kOhm for 9.07. Once the bias block's residue-to-main
   ratio was corrected (from +3.0% to +0.3%), the same bench read 8.83, so R_f went to
   73.3 kOhm: 9.00, 8.99 and 8.90 at tt, slow and fast (residue_gain bench, commit
   794c9ce).

Integrator CMFB tail in triode
   The integrator's output common mode sat 50 mV off after the load degeneration,
   because the CMFB tail ran in triode at 0.10 to 0.125 V and gave 78 uA where balance
   needs 93 uA. A wider CMFB pair and tail brought the offset to -10, +16 and -22 mV
   with 56.7, 79.8 and 49.9 degrees of common-mode margin (integrator_loop bench,
   commit a2e0a1b). Matched or level-shifted CMFB pairs, tried first, peaked 8 to 28 dB
   in the common-mode response or moved the offset by 60 to 230 mV.

Loop benches on the transient fallback
   The lattice's delay capacitors behind off switches have no DC path, so the loop
   benches that carry the lattice found their operating points only by the transient
   fallback. rshunt = 1e11 and nodesets on the bias block fixed every corner but the
   summer loop at slow and the subtractor loop at slow, where the fallback state matches
   a supply-ramp transient of the same circuit within 0.5 uV. A pull to vcm on those
   nodes in the lattice was taken for the fix at the cause. It is not: in the summer
   loop deck at slow (extracted residue path, commit 140112d) the operating point
   converges at once with both subtractors replaced by resistors and the lattices kept,
   and still needs the fallback with the lattices replaced by resistors and the
   subtractors kept. Nodesets at the fallback's own voltages on every subtractor node
   did not help. The subtractor's operating point is open.

Quantizer with preamplifiers not in the stage
   Each slice now has a preamplifier (one pair compares yp with t_k, the other yn with
   t_(16-k), on shared rppd loads), which on its own bench with the first-cut ladder read
   thresholds within 0.2% of their line at tt. In the whole stage with the second-cut
   ladder it failed twice: with its ladder-centre follower the ladder and the preamplifier
   tails never started (taps at 0.04 V, because the ladder's cascode gates hang on the
   same centre pin), and with the centre on vcm the transient lost its time step on vdda.
   The third attempt found the cause in the function bench at slow: the 30 preamplifier
   tails (60u/2u each, about 29 pF of gate on one node) were fed by one 17 uA mirror of
   the bias block, which was itself still starting, so at 70 ns the tail node sat at
   0.05 V, both preamplifier outputs of every slice rested exactly at vdda and all 15
   latches went metastable on the same clock edge. An rppd start-up leg beside the mirror
   was too weak against that capacitance (the loss moved to 20.7 ns). The tails are now
   16u/0.5u (under 2 pF in all) on a diode fed from vdda through rppd, so they conduct
   with the supply; the ladder centre stays on vcm. The function bench then ran at tt,
   slow and fast (k_q 1.517, 1.549 and 1.511).

Time step lost at the top of the supply ramp at slow
   After the second-cut bias block and OTAs were merged, the function bench at slow lost
   its time step on vdda at 20.6 ns, where the 20 ns supply ramp ends, and the start-up
   bench at 105.7 ns, where its 100 ns ramp ends. On copies of the function deck at slow
   (stopped at 990 ns, so the solver's step limits match) a 0.2 ns step cap, rshunt =
   1e9 and a ramp that bends into its final value over its last 10 ns each ran through,
   and gmin = 1e-10 did not. The whole-stage fixture now bends its ramp, and the function
   bench then ran at tt, slow and fast (tone error -0.040, -0.047 and -0.070 dB). The
   same bend in the start-up bench ran through at slow but lost the step at tt, 76 ns
   into the ramp, where the plain ramp settles in 597 ns, so the start-up bench keeps its
   plain ramp and its slow corner is listed in signoff/pending. This is the third recorded
   attempt on the start-up time step, after the 1 ns and 0.2 ns step caps and rshunt of
   the first cut.
   The cause was found on a fourth attempt: the step was lost on the clock edge 5.7 ns
   after the top of the ramp, where the bias block and the ladder are still starting and
   all fifteen comparators resolve a near-zero input together. A copy of the slow deck
   with a finer print step ran past the same point at reltol 1e-3, so the loss depends on
   the step history. The start-up bench now runs gear with reltol 1e-4 on the plain ramp
   and runs through at tt, slow and fast (start-up bench, commit 8708467).

Start-up settling read at the end of its window
   The start-up bench judged each common mode sample by sample. The comparators kick y
   by 60 to 170 mV at every clock edge during start-up, so the last bad sample was always
   an edge near the end of the run: the 597 ns at tt was the edge at 695 ns of a 700 ns
   run. Each common mode and the bias are now judged as their mean over one clock period,
   which still fails a common mode that is off on average. On commit 8708467, before the
   summer's common-mode repair below, the bench read 169 ns at tt and 222 ns at fast, and
   at slow the summer's output common mode ended 31.2 mV from vcm.

Crossed corners
   ``make crossed`` on commit c8a4072 ran every block bench at the four crossings of
   signoff/crossed/crossed.toml. The loop margins and the lattice switch drifts hold at
   all four. At ss, 85 C and 1.14 V the dac bench reads I_u x R_in 1.73% low and the ELD
   and residue ratios 1.27% and 1.57% high, outside the +-1.5% and +-1% rules; the
   summer's output common mode sits 34 to 46 mV off vcm at three crossings and the
   integrator's 31.8 and -30.4 mV at two, beyond the start-up row's 30 mV; and the
   integrator GBW falls to 226 MHz at ss, 85 C. The quantizer bench, still on the
   first-cut comparators, reads the outer thresholds 12 to 19% wide at three crossings
   and lost its time step on clk at ff, 85 C, 1.14 V. None is mended yet; they are listed in
   signoff/pending. The README gives the figures.

Integrator CMFB at the crossed corners
   The CMFB tail had 3 um fingers against 2 um in its mirror and ran at 57 to 60 mV of
   vds at ss, bcs, -40 C, so it did not follow the main tail across the corners: the
   output common mode sat +31.7 mV off at ss, bcs, 1.14 V, -40 C and -30.5 mV off at
   ff, wcs, 1.26 V, 85 C. A tail of seven 2 um fingers (the main tail's geometry, 7/18 of
   its width) with a 6 um pair brought the offset to -12.2 to +15.8 mV over the three
   corners and four crossings, but left 38 to 43 degrees of common-mode margin at fast.
   1 pF across each load degeneration resistor gives the common-mode loop a lead near
   106 MHz, for 62.3 to 91.6 degrees. Those capacitors took about 1% of GBW at fast,
   which Miller capacitors trimmed to 0.59 pF won back (integrator_loop bench on commit
   b18b582: offset -7.2/+6.5/-10.9 mV, CM margin 64.8/76.5/62.3 degrees, GBW 344/341/357
   MHz at tt/slow/fast). The OTA's noise group read 16.34 against 16.33 uV at fast.

   Tried and dropped: one load finger of three moved from cmctl to cmref cut the
   common-mode loop gain to a third, tripled the offset's sensitivity to current errors
   (+25 mV at tt, +69 mV at fast), peaked the common-mode response 4 to 12 dB and left
   the outputs 198 mV off at fast after the supply ramp. A 20 um pair matched to the
   input pair's current density ran itself in triode at ff, 1.14 V, 85 C (38 mV of vds),
   because the degenerated diode leaves cmctl at 0.32 V, and gave +61 mV of offset.
   300 fF sense capacitors with an 8 um pair raised the margin at fast only from 43.1 to
   49.8 degrees and took 1.3 MHz of GBW.

Main DAC noise 38 uV
   The main DAC cells and their common-mode sinks read 38.4, 40.5 and 36.1 uV (tt, slow,
   fast, 85 C) against 31 uV. Each unit's PMOS source is now 48u/4u with a 9.5 kOhm rppd
   source resistor (I_u x R_S = 0.16 V), its replicas carry the same degeneration, and the
   main sinks are 30u/8u over 18 kOhm. The group reads 29.2, 30.7 and 27.5 uV (noise
   bench, commit d7f4519). On the way, the lower gate line pushed the bias block's
   sink cascode into triode at ss, 85 C (I_u 1.3 to 1.7% low), fixed by the wider source;
   the main sink diode sat above its cascode's compliance, fixed by removing that cascode
   from ibn_main, which only sets the common mode; and an 8 pF gate-line filter lost the
   start-up transient's step at 86 ns, so the filter is 4k into 2 pF. The same change
   brought the dac bench inside its rules at ss, 85 C, 1.14 V (I_u x R_in -0.64%, ELD and
   residue ratios +0.58% and +0.78%).

DAC gate-line noise with a passive filter (open)
   At full-scale code the gate line reads 36.7 to 38.6 uV against a unit's own 5.9 to
   6.5 uV (noise bench, commit d7f4519), six times a unit rather than a tenth. The
   filter resistor's own noise sets the line's floor, and a tenth of a unit needs about
   0.5 uV in band, which means nF of capacitance; the resistor is also held down by 8 nA
   of unit gate leakage at fast and by the start-up row.

Summer noise at y set by its network and the ELD DAC
   The group read 28.8 uV at tt: the OTA 16.7 uV, the four 2.667 kOhm resistors 16.5 uV
   and the ELD units with their sinks 16.7 uV. The resistors and units alone give 23.5 uV
   at tt and 28.5 uV at slow, against the 6 uV budgeted for ELD DAC, summer and bias, and
   R_f is fixed by the ELD gain with the ELD unit current. The OTA was cut to 14.5 uV at tt
   and 17.2 uV at slow with a 36u/0.3u input pair under a 12.5 kOhm cascode bias (0.21 V
   under vdda, which keeps the pair saturated at slow, 85 C) and 0.47 pF Miller
   capacitors for 49 degrees of margin. Meeting the budget needs R_f and the ELD unit
   current changed together.

Summer output common mode 33 to 49 mV off vcm at ss and 1.14 V
   The 2u/0.5u CMFB pair needed 0.48 V of vgs, which left its tail in triode at ss,
   85 C, 1.14 V, and the starved tail and the diode's higher vsd unbalanced the pair. A
   3 um pair, 0.4 um loads and a diode mirror gain of 4.35 give -12 to +13 mV at tt, slow,
   fast and the three crossed corners (summer_loop bench, commit 58ff6b4). A 4 to
   8 um pair cut the offset further but dropped the common-mode margin at fast to 28 to
   39 degrees, and a sense level-shifted toward vdda was dropped because the operating
   point fell into a state with both outputs at 0 V at ss, -40 C.


Trim optimum at the end of the banks
   With the preamplified quantizer and the DAC and summer repairs, ``make trim`` (commit
   4e61e3c) found the codes 31/2 at tt, 21/0 at slow and 31/6 at fast, where the plan
   puts tt at 16/16, slow near 7 and fast near 27. The optimum had moved about 13 delay
   steps up (+26% of the code-16 tau) and about 9% down in gain at every process corner,
   so at fast the delay bank ran out and the procedure stopped at -24.3 dBFS. The
   replayed residue matched the whole stage to 57 to 63 dB under the tone at codes 16
   and 16, so the shift was in the circuits, not the replay.

   Measured on the tt record of that search: the lattice path alone (AC, real subtractor
   and residue DAC) gives 13.59 V/V from y at 100 kHz, 1.509 times the inter-stage gain,
   so k_PD sat on its nominal. The quantizer is on its nominal too: the decoded code
   against y at the sampling instants has the same tone ratio as its least-squares slope
   (22.38 codes/V both) and 0.5 degrees of phase. The ELD latch fires 0.53 Ts after the
   sampling edge (comparator output 0.36 ns, ELD latch 0.27 ns after the falling edge),
   as planned. What moved is y between the samples: the tone of the continuous y that the
   lattice carries is 4.2% larger than, and leads by 9.25 degrees (4.1 ns at 6.2 MHz),
   the tone of y at the sampling instants, which is what the DAC path carries. The
   behavioural model of the plan has no such difference, so the banks were centred on a
   lattice delay 4 ns short.

   The banks were re-centred on the measured optimum. Matching the band-edge phasor of
   the lattice path (AC, 6.2 MHz) to the one at the old codes 30.7/1.8 gave 36 fixed
   units of 8.91 um (was 26 of 8.78 um, 52 units at code 16, 1.92% a code) and a main
   R_L of 17.55 um (was 15.09 um, k_PD at code 16 lowered 9%). Replayed on the same tt
   record with the new sizes put into a copy of its schematic netlist (runs outside the
   tree), codes 16/16 read -49.95 dBFS and the four neighbouring codes -37.6 to
   -44.1 dBFS, against -51.90 dBFS at the old codes 31/2 on the old banks.

Quantizer trim point at the corner's temperature
   The quantizer bench set ``option temp=27`` before ``reset``, and ``reset`` reloads
   the deck's own ``.temp``, so every trim-point pass ran at the corner's temperature and
   the k_q drift covered only the supply step (1.14 to 1.2 V). The option now follows
   the reset, and the logs show the trim pass at 27 C. At slow the drift is now +0.64%
   (k_q 1.5144 at the corner, 1.5047 at the trim point, worst threshold 0.035 LSB;
   quantizer bench as on commit 7fbaf29), inside the +-0.7% of the plan.

Quantizer bench time step on vcm
   Newton fails for good at one time point with node vcm named, and which solver setting
   fails moves with the corner: with reltol 1e-4 alone the slow corner pass runs and the
   slow trim pass (68.7 ns) and the fast corner pass (1.255 us) fail; with abstol 1e-10 in
   both passes and bent supply ramps, tt and fast run end to end and the slow corner pass
   fails at 237 ns; reltol 1e-3, and vntol 1e-5, failed at fast at 985 ns. The bench now
   takes abstol 1e-10 in its trim pass only, which runs slow end to end. At fast the
   figures come from the run with abstol 1e-10 in both passes and bent ramps: k_q 1.4850
   at the corner and 1.4905 at the trim point (drift -0.37%), worst threshold 0.022 LSB.
   The cause is not found; a rerun with another setting, as the whole-stage decks do,
   would need the bench as a Tcl command.
   A 0.5 ns step cap later carried every pass through (Crossed corners on the third cut,
   Quantizer bench time step at the fast trim point).

Whole stage lost its time step on the supply ramp in mismatch samples
   With the repairs merged, the trim search's whole-stage record lost its time step on
   vdda at 12 to 13 ns, on the bent supply ramp, for mismatch sample 3, and with 1 GOhm
   shunts on every node for sample 1 instead. Saving every node showed the comparators'
   SR latches, the retimers and the ELD drive resolving their power-up state together at
   about 0.85 V of supply. A 100 pA current tolerance (abstol) with the shunts carried
   every sample's record through, and the function bench then read the same figures as
   before to the printed digit at slow and fast (tone error +0.2671 and +0.0824 dB, k_q
   1.5264 and 1.4782 against 1.5267 and 1.4787; commits 37efa19 and 0066b26) and within
   0.005 dB and 0.010 in k_q at tt, inside the fit's standard error of 0.013. Sample 3 at
   its found codes still lost the step at 12.35 ns, so the trim bench reruns a deck that
   loses its step with a 10 uV voltage tolerance and then with reltol 1e-4; each carried
   that deck past the ramp. reltol 1e-4 from the start costs 2.4 times the CPU time.

Trim search on the extracted residue path too slow
   With signoff/stage.toml on the extracted lattice and subtractor (parallel fingers and
   capacitor units merged into m-multiplied instances, 1,414 lattice devices in 132
   instances), the whole stage ran the function bench at tt at 395 CPU seconds per us
   and read +0.289 dB and k_q 1.495 (commit 140112d). The replay of the residue path
   alone, which took about 3 minutes of one core on the schematic cells, had not
   finished after 8 minutes, and the trim search needs about 15 of them a corner, so the
   stage went back to the schematic residue path for this session's code table. The
   extraction's series rppd units (188 in the lattice, each with its own nodes) are the
   likely cost. Sample 1's whole-stage record on the extracted cells lost its time step
   at 12.35 ns at the first rerun too and went on at reltol 1e-4, which is why the search
   now reruns its record as the trim bench does.

Planted integrator fault no longer caught
   The circuit fault planted with the first circuit left out the 100 fF capacitors
   across the integrator OTA's common-mode sense resistors, which took the common-mode
   margin to 44.0 and 42.8 degrees at tt and fast. After the CMFB repair (commit
   b18b582) its patch no longer applied, and rebased on the repaired sheet it left 57.2
   degrees at fast (integrator_loop bench, commit aae781c with the patch), so the row
   no longer catches it: the repaired loop does not need those capacitors for its
   margin. The planted fault now leaves out the repair's two 1 pF lead capacitors
   instead, which takes the margin at fast to 37.5 degrees (same bench and commit).


Third cut
---------

Figures in this section come from `signoff sim` runs of the block's own bench made while
the failure was being fixed, on the netlists of the commit named, unless a CI run is
named. Those runs are not kept. The summer rework and the cal pin below were designed and
run on their benches but are not in this tree yet, for the reason given under "Trim
optimum moved again"; their commits (858a434 for the summer, c4f1a80 and its successor
for the cal pin) were not merged, and the sizes are given here so the work can be
repeated.

ELD step ringing at the sampling instant
   A one-level ELD step at y overshot by about 18% and was still ringing through the
   next sample (103.2, 101.5 and 100.2% of final at 0.2 ns before, at and 0.2 ns after
   it at tt, summer_loop bench with the real ELD DAC, before the fix). Most of the extra
   phase came from a pole near 270 MHz formed by R_in parallel R_f (1.33 kOhm) with the
   virtual-ground capacitance, and the nulling resistor sat near 1/gm2, where it
   cancelled nothing. The nulling resistors became 2 kOhm, which puts the Miller zero on
   that pole (2 um / 15.3 um rppd), the Miller capacitors 0.28 pF (13.5 um square
   cap_cmim) and the second-stage PMOS M13/M14 120 um at 0.13 um. The step then read 100.34/100.34/100.34% at tt, 100.31/100.32/100.33% at slow and
   99.86/99.98/100.08% at fast (commit 858a434). A smaller input pair (24 um) let the step
   creep through the window (0.19% spread at slow) and longer second-stage sinks drew
   1.3 mA from the same mirror; both were dropped. A tail of +0.3 to +0.6% that decays
   over about 7 ns remains at tt and slow. It leaves with the lattice and subtractor
   replaced by 1.6 kOhm to vcm and its cause is not found.

Sampling edge read as ringing
   In the first version of the one-level step bench the rising clock edge that samples
   the step kicked y by about 0.4% through the retimers, which read as ringing in the
   fraction after the sampling instant. The bench holds that edge off and takes the
   sampling instant one period after the previous edge.

Cal shift that followed the process
   The first cal current source was a 0.3 um / 0.5 um copy of the preamplifier tail
   diode. Its narrow-width threshold moved its share of the tail so much that the
   threshold shift read 2.95 mV at tt, 0.92 mV at slow and 5.88 mV at fast (one slice,
   DC, y swept, commit c4f1a80). A 1 um / 6 um device carries nearly the same 0.34 to
   0.36 uA at every corner while the preamplifier's gm follows its tail, and the shift
   reads 2.99, 3.42 and 2.86 mV (same bench, the following commit). The pin was made by
   steering that current between the two preamplifier loads of every slice (two 0.3 um
   switches driven by cal and a local inverter), so y and the ladder taps never see it.
   The function bench at tt with cal running pseudo-randomly, the reworked summer and the
   merged residue path read +0.199 dB, k_q 1.487 +- 0.012 and 10.28 mW.

Bias block as large as the lattice
   The first bias layout was 157,787 um^2, because one PMOS row was 466 um wide.
   Splitting the MB array into two rows, moving the input pair and its loads to the
   cascode rows and placing the resistors beside the capacitors brought it to
   64,507 um^2. A Metal3 spacing error (M3.b, three places) came from two same-net pads
   0.14 um apart; the router now bridges same-net pads closer than 0.5 um.

Series merge lost the resistor heads
   Merging series rppd segments by their summed length lost the head resistance of each
   inner junction (35e-6/w Ohm), 0.34% in the gain legs and gate resistors and 1.6% in
   the bias block's R_in replica, whose error raised the main DAC level to 67.77 mV from
   66.72 mV. Each inner junction now adds 0.269 um to the merged length, and a chain
   where that would exceed 0.8% (the replica alone) is left as drawn. Lumping a chain's
   capacitance at its two ends moved the lattice phase by 0.15 degrees, so chains of four
   or more segments are merged in two halves (0.03 degrees). The first merged netlist
   cost 1.52 times the schematic in a residue-path transient; removing the floating rppd
   body nets by an exact star-mesh step brought it to 1.35 times.

Merged extraction read back as Magic's
   Once the cells' extracted keys pointed at the merged netlists, `signoff extract` wrote
   the project's netlist where Magic's should be, and the merge ran on its own output.
   The Makefile now extracts with the merged path emptied (-D merged=).

Noise groups from per-device totals
   The noise bench summed ngspice's per-device totals, which do not add up for the
   kit's OSDI devices, over a sweep that stopped at 5.012 MHz. Integrated from the
   densities over 1 kHz to 6.25 MHz the second cut reads 52.70, 55.67 and 49.99 uV at tt,
   slow and fast against 53.0, 58.4 and 48.7 before (noise bench, commit b3cabb9). The
   summer group reads 22.2 uV at tt, not 27.0, and the residue path 23.2 uV, not 18.5;
   the residue DAC is its largest part (19.2 uV).

Trim optimum moved again
   `make trim` was started on the reworked summer, the cal pin (held low) and the merged
   extraction of the lattice, subtractor and bias. The whole stage at codes 16/16 at the
   trim point read -24.9 dBFS at tt, -19.1 at slow and -28.7 at fast, against about -50
   on the committed circuit, and the replays of the search at gain code 16 found the delay
   optimum near code 8 at tt (-29.6 dBFS at 8/16) and on the three samples (-30.8, -28.1
   and -30.2 dBFS at 8 or 9), near 20 at fast (-31.4 at 20/16) and at the bottom end of
   the bank at slow (-31.1 at 0/16). Every replay matched its whole-stage record at 16/16
   to 62 to 64 dB under the tone. The extracted lattice lags the schematic by 2.2 degrees
   at 6.2 MHz (lattice_ac bench), about three delay codes. The rest is likely the summer
   rework: the second cut's optimum was traced to the continuous y leading its own samples
   by 9 degrees while the old step rang through the sample, and the reworked step no
   longer does. The search was stopped before it finished, because a code
   at the end of the bank is not allowed and a new table would not have fitted the
   session. Next step: re-centre the delay bank (and the gain bank about its new optimum)
   on the reworked summer and the merged extraction, as was done for the second cut, and
   then run `make trim` once.


Residue path in place
---------------------

Figures in this section come from `signoff sim` runs of the summer_loop bench, or of its
AC analyses alone with signoff's corner headers, on the netlists of the commit named.

Summer loop margin with the drawn lattice on y
   With the lattice, subtractor and bias block as drawn (their merged extraction) the
   summer loop read 41.86, 42.42 and 41.65 deg at tt, slow and fast (commit fc80837),
   where the bench with the schematic lattice and an 80 fF estimate on y had read 49.6 deg.
   The loop crossover hardly moved (155 MHz at tt) while the OTA's own gain crossing fell
   from 235 to 201 MHz. The lattice's wiring was the cause: with every wire capacitor of
   the extracted lattice removed the loop read 50.1 deg at tt, with only those on inp and
   inn removed 44.6 deg, and with only those on outp and outn, on the delay-bank nodes or
   on the delay-bank gate lines removed 43.6, 44.0 and 43.7 deg. At the crossover the
   6.5 pF arms and the closed delay switches tie those nets to y, so about 2 pF of wiring
   loads the summer, and rerouting the lattice inputs alone could not reach 45 deg. The
   nulling resistors (0.89 um, near 1/gm of the second stage) cancelled nothing. Three
   compensations were tried on the drawn load at tt: a 0.6 pF Miller capacitor read
   49.2 deg with the crossover down to 129 MHz, nulling resistors of 8 um read 59.4 deg
   and of 15.3 um 67.3 deg. Resistors of 5 um (about 0.7 kOhm) put a left-half-plane zero
   ahead of the output pole for the smallest change to the ELD step: 52.76, 54.75 and
   51.22 deg at tt, slow and fast, and 72.2, 100.9 and 62.9 deg in the common-mode loop,
   which read 61.2 deg at tt and 54.1 at fast before (commit 34894ca with the bench's
   20 ps transient steps). With the new resistors `make trim` found 16/17, 6/17 and 27/20
   at tt, slow and fast and 15/18, 15/14 and 15/19 on the samples, against 16/16, 8/16,
   27/20, 16/18, 17/13 and 16/17 before.


Crossed corners on the third cut
--------------------------------

Figures in this section come from `signoff sim` runs of each bench of
signoff/crossed/crossed.toml at each of its four crossings and from `signoff run` of that
configuration (the recipe of `make crossed`) on commit 57aa2b4, on the netlists of commit
a4c01a5, which no later commit here changed. That configuration takes the lattice,
subtractor and bias block as their merged extraction and the other cells as schematics.

Integrator GBW under 300 MHz at 85 C (open)
   The integrator OTA reads 230 MHz at ss, wcs, 1.14 V, 85 C and 275 MHz at ff, wcs,
   1.26 V, 85 C, against the 300 MHz of its budget, with 65.2 and 64.9 deg of margin.
   The whole stage at the first of these crossings reads a tone error of +0.478 dB,
   inside the function row's +-0.5 dB, and k_q 1.554 +- 0.012 (function bench). The
   OTA's bias follows vref over an rppd replica, so its reference current is 15.0 uA at
   both wcs crossings against 18.4 and 18.6 uA at the bcs ones, and the GBW spans 230 to
   442 MHz. A bias for the OTAs that does not follow the resistors, or a smaller Miller
   capacitor with the margin at ss, bcs, -40 C (57.0 deg) checked, are the candidates.
   Either changes the stage netlist that the trim-code table is checked against, so the
   repair waits for the next `make trim`. Both cases are rows of the crossed
   configuration and are listed in signoff/pending.

Quantizer gain drift from the trim point at 85 C (open)
   The quantizer bench reads k_q 1.535 at ss, wcs, 1.14 V, 85 C against 1.504 at its
   trim point (ss at 27 C and 1.2 V), a drift of +2.04%, and 1.462 against 1.479 at ff,
   wcs, 1.26 V, 85 C (-1.14%), against +-0.7%. At ff, bcs, 1.14 V, 85 C, which the bench
   could read only once its step was capped (below), it is +1.18% (1.507 against 1.490),
   and at ss, bcs, -40 C +0.56%.
   The dac bench at the first crossing moves the ladder-to-main current ratio by -0.62%
   and I_u x R_in by -0.42% from the trim point, so the ladder step itself shrinks by
   about 1.0% and accounts for half of the drift. At the second it grows by about 0.47%
   (-0.06% and +0.52%), under half of it. The rest is in the slices. At ff, wcs, 1.26 V,
   85 C the lowest threshold sits at -333.9 mV, 0.296 LSB off the line through the
   other fourteen, against a quarter LSB. Both wait, as the integrator does, for a
   netlist change and the next `make trim`.

Start-up time step at ss, 85 C
   The start-up bench, added to the crossed configuration after its first run, lost its
   time step on vdda at 95.7 ns at ss, wcs, 1.14 V, 85 C, on the clock edge just before
   the top of the supply ramp. A 0.2 ns step cap lost it at 86.1 ns. reltol 1e-4 carried
   it through (309 ns) at twice the CPU time, and a 10 uV voltage tolerance carried it
   through (309 ns) and read tt, slow and fast as before (175, 296 and 220 ns) but lost
   the step at ss, bcs, 1.14 V, -40 C at 86.3 ns, which had run with the committed
   settings (262 ns). The bench is now a Tcl command that runs the deck with its own
   settings and reruns a corner that loses the step with the whole-stage decks' ladder
   (a 10 uV voltage tolerance, then reltol 1e-4). It read 175, 295 and 220 ns at tt,
   slow and fast with no rerun, and 132, 309, 262 and 362 ns at the four crossings, with
   one rerun at ss, wcs, 1.14 V, 85 C (`signoff sim`, working tree of commit 306296c).

Lattice drift at the end of the gain bank
   With real switches against ideal ones, the lattice's 6.2 MHz transfer moves 0.305%
   from its trim point at ff, wcs, 1.26 V, 85 C with the gain code at 31, against 0.3%.
   At the codes in use (gain 14 to 20) it moves 0.10 to 0.21% there, and 0.04 to 0.30% at
   every code and crossing read. The switches' own on-resistance moves at most 0.013% of
   their branch. The row is listed in signoff/pending with its figure.

Quantizer bench time step at the fast trim point
   At ff, bcs, 1.14 V, 85 C the corner pass ran through (k_q 1.507, worst threshold
   0.002 LSB), and the trim pass, which is the fast corner's trim point (ff at 27 C and
   1.2 V), lost its time step at 1.415 us with node vcm named, as the committed deck did
   at the locked fast corner. A copy with the KLU solver failed at the same instant, and
   at the fast corner's own pass at 0.995 us. A copy of the trim pass alone failed at
   1.415 us with the bench's 1 ns steps and ran through to 1.5 us with the step capped
   at 0.5 ns, as the whole-stage decks cap it. The bench now caps both passes at 0.5 ns
   and runs end to end at tt, slow and fast (commit 57aa2b4): k_q 1.4948, 1.5143 and
   1.4847, worst threshold 0.012, 0.035 and 0.026 LSB, drift from the trim point 0,
   +0.64 and -0.37%, and at the four crossings with no step lost. It is the fourth
   recorded attempt on this bench's time step and the first that runs every corner.


Simulation cost on the third cut
--------------------------------

KLU solver lost the start-up bench's time step
   ngspice's KLU solver was compared with its default on copies of the tt decks run one
   at a time beside other simulations (commit a4c01a5). The function bench read the same
   tone error, k_q and ELD hold margin (0.2265 dB, 1.5079 and 208.3 ps) in 218 instead
   of 270 s of analysis time, the trim bench's whole-stage record the same leakage, phase,
   floor and residue peak (-51.31 dBFS, -1.3023 rad, -47.48 dBFS and 0.448 V) in 688
   instead of 796 s, and the summer loop bench the same margins and ELD step in 106
   instead of 171 CPU seconds. With KLU in the decks, `signoff sim` then read the
   function bench at slow and fast, the trim bench at tt, slow and fast and on the three
   samples, and the summer loop bench at slow and fast to the printed digit of the
   figures before, with no rerun. The start-up bench with KLU lost its time step at tt on
   vdda at 95.5 ns, on the supply ramp, so it keeps the default solver.
