Design notes
============

These are the failures met while designing and drawing anglefeed, each with
its cause and the fix. Figures come from ``signoff sim`` on the netlist that
is named (the schematic, or the extracted core once it was drawn), with the
bench and corner given. A scratch run is a copy of a project deck run by hand
with one thing changed, and says so.

Core and matching
-----------------

Unstable cascode
   The first core had 65 ohm at each upper base and no stabilising network.
   Rollett K fell to -0.65 near 28 GHz (sparam, tt) and S22 was above 0 dB.
   More upper base resistance raises the feedback through the upper Cbc, so
   the resistors went to 10 ohm rsil, and a 60 ohm rsil shunt with a 1.9 pF
   MIM was put at the base. K was then above 3.6 at every corner on the
   schematic, and it is 2.08 at slow_cold on the extracted core.

Collector load too low
   With four Nx = 4 units the collector saw 40 + j29 ohm (sparam, tt), not
   the 60 to 65 ohm the transformer was sized for. The units bring about
   40 fF, and the transformer assumes about 100 fF at the collector. The
   units went to Nx = 6 and a 40 fF MIM was added at col, which gives 61 ohm.

Current peak above ikf
   At the OP1dB drive each Nx = 4 unit peaked at 9.7 mA against an ikf of
   9 mA (power, slow_hot, from a probe of the unit's collector current). Nx = 6
   raises ikf to 13.5 mA and the peak is now about 8 mA.

Soft compression from the base feed
   With a 294 ohm feed resistor the base fell by 7 mV at the OP1dB drive and
   the gain compressed smoothly from -18 dBm on, reaching 0.82 dB at the OP1dB
   drive (power, slow_hot, drive sweep in a scratch copy of the deck). A
   100 ohm feed keeps the base stiff, so the class-AB stage expands
   instead, and OP1dB at slow_hot moved from 7.18 to 8.3 dBm.

Quiescent current after resizing
   Going to 24 emitters raised Icq to 7.1 mA with the old mirror. XQdiode2
   went to two emitters and its ballast to 82 ohm, which brings Icq back to
   4.7 to 5.2 mA over the corners.

Quiescent current set by a resistor
   With two emitters in XQdiode2 over an 89 ohm rppd ballast, the ballast's
   17 mV drop multiplied the mirror ratio by exp(I R / VT). The quiescent
   current then fell from cold to hot and rose with rppd's sheet resistance,
   so it spread from 3.37 to 5.36 mA over the crossed corners (quiescent
   bench, extracted core). The hot corners with little current expanded the
   most: at fast_hot (ff, 2.3 V, 85 C) the gain at the OP1dB drive was
   3.8 dB above the small-signal gain, and the model's EVM was -23.2 dB
   against the -25 dB limit (model bench, ``make crossed``). A longer
   ballast raised the current at every corner but pushed the fast corners
   with slow passives toward the 17 dB gain bound. XQdiode2 now has one
   emitter against the core's 24, so the ratio comes from emitter count,
   and the ballast is 10 ohm. The current spreads from 4.02 to 5.94 mA over
   the locked and crossed corners (``make crossed``), and the EVM is
   -27.7 dB at fast_hot and -28.1 dB at fast_cold (model bench, extracted
   core).

Input match
   The first L-section was a guess and S11 sat near 0 dB. The base impedance
   with the stabilising shunt is close to 20 - j24 ohm, so the match is
   mostly the shunt inductor at the pad. A grid over the shunt and series
   inductors at tt, slow_hot and fast_cold gave 155 pH and 15 pH, with S11
   at -13.8 dB or better over the corners.

Output transformer
------------------

No trap in the first cut
   All the RF loss sat in a resistor across an uncoupled section, with a loss
   that rose steeply towards 56 GHz. Winding loss maps into the L12 branch
   with a Q of only about 2, so the trap vanished (4.2 dB isolation at
   56 GHz). Flat series loss plus a DC-blocked shunt branch brings it back
   (9.6 dB).

Q of 9.6 instead of 12
   The shunt branches were first sized for each winding alone, but the open
   winding's branch reflects back through the coupling. They are now sized
   with the other winding open and the bench checks both windings.

Bias
----

Bias current
   The first bias cut drew 1.27 mA with a cb ratio of 0.66. The 1 kohm
   divider that followed (ratio 0.695) brought follower, divider and
   reference to 1.023 mA at tt, 2% over the 1.0 mA budget. The divider was
   later stiffened for ruggedness (below), and the three now draw 1.61 mA at
   tt, which supersedes that budget. It costs about 0.9 points of PAE at the
   OP1dB drive, and PAE is still above 20% at the slow corners.

Beta compensation
   A 9 kohm base resistor with an rsil ballast overcompensated beta (Icq of
   5.0 mA at slow_hot against 4.2 mA at fast_cold). An rppd ballast and a
   scaled base resistor flatten it.

Follower standing current
   The standing current was 0.26 mA at slow_hot and 0.295 mA at slow_cold,
   below the 0.3 mA target, because rppd is 10% high at wcs. XRstanding went
   from 20.8 um to 17.0 um, which gives 0.309 mA at slow_hot and 0.36 mA at
   tt (quiescent bench, schematic). Icq fell from about 4.7 to 4.16 mA at tt,
   still inside the 4 to 5 mA target, and the gain fell by about 0.9 dB.

Bias over mismatch
   The kit gives every npn13G2 instance one area factor with a 10% sigma,
   whatever its Nx, so the old emitter-count mirror (one reference emitter
   against the core's four lower devices, and a diode against the follower
   whose Vbe sat in the same loop) spread the quiescent current by about
   16%. Over 30 samples at fast_cold the EVM ran from -36.8 to -21.2 dB.
   The bias is now a beta-helper mirror. Eight Nx = 1 reference instances
   run at the core's emitter density, and the core's lower devices are split
   into 12 Nx = 2 instances (see the layout notes), so the ratio is 3 by
   emitter count and its spread is about 10% x sqrt(1/12 + 1/8) = 4.6%. The
   helper's Vbe is outside the ratio. The reference needs 1.67 mA, which an
   nmos and pmos multiplier (current_multiplier) makes from iref at a ratio
   of 31/4. Its hv devices have 80 to 160 um2 of gate a unit, and its ratio
   spreads by 0.54% over 30 samples at tt (multiplier bench, schematic).

   The attempts, all with the split core on the schematic unless stated
   (quiescent bench at tt, model bench at fast_cold):

   .. list-table::
      :header-rows: 1

      * - Multiplier
        - Icq at tt
        - Quiescent power
        - EVM at fast_cold
      * - x34/2, pmos diode at 108 uA
        - 5.55 mA
        - 21.4 mW
        - not run
      * - x31/4 (landed)
        - 5.03 mA
        - 19.6 mW
        - -29.1 dB, -31.4 dB extracted
      * - x35/4
        - 5.69 mA
        - 21.7 mW
        - -32.1 dB
      * - x39/4
        - 6.34 mA
        - 23.8 mW
        - -35.1 dB

   The first cut spent 108 uA on the pmos diode and gave more current than
   the 20 mW budget allows. The landed ratio keeps the quiescent power at
   19.6 mW and raises the quiescent current at fast_cold from 4.44 to
   5.01 mA (quiescent bench, extracted core). Over 30 samples the
   quiescent current at tt spreads by 3.9% (sigma over mean, 4.73 to
   5.51 mA), and the EVM at fast_cold runs from -33.5 to -30.5 dB with the
   agreement at most 0.20 dB (model bench, extracted core, T/200, the
   even-power model). With the cascode below, 30 samples read
   5.03% in the CI run, against the 5% target, and 100 samples read 4.72%
   (signoff sim), close to the 4.6% of the instance count. With the bias
   blocks drawn, the same seed draws other samples, because the netlist's
   devices changed: 30 samples read 4.53% and 100 read 4.41% at tt
   (quiescent bench, extracted core and bias blocks, signoff sim). A sigma
   from 100 samples is good to about 7%, so 4.41% and the earlier 4.72% do
   not differ, and neither does the design. The spread sits between 4.4%
   and 4.7%, under the 5% target, and the row is met on the signed draw. A
   longer base
   feed is no lever at fast_cold, where beta is high: 63, 150 and 300 ohm in
   XRiso gave -29.1, -29.2 and -29.2 dB.

   The bias current rose from 1.61 to 3.14 mA at tt, which costs about
   1.5 points of PAE at the OP1dB drive. PAE was 17.7% at slow_hot and 17.5%
   at slow_cold (power bench, extracted core, T/200), against 19.3% and
   19.6% before.

Reference above the Vce rating
   In that first cut the reference transistors sat at two Vbe, 1.62 V at tt
   and 1.72 V at slow_cold, above the kit's 1.6 V Vce rating, and the helper
   reached 1.65 V at fast_cold (design review B2). The reference is now
   cascoded by one Nx = 8 transistor on the core's cb, which holds it near
   the lower devices' 1.0 V (1.05 V at tt, 0.93 V at slow_cold), and
   1.5 kohm in the helper's collector holds the helper near 1.4 V at
   fast_cold. Without the Vce difference the reference no longer gains on
   the core through the Early effect, so the quiescent current rose by 6%,
   to 5.34 mA at tt, and the multiplier went from 31 to 29 units. That
   gives 4.98 mA and 19.2 mW at tt (quiescent bench, extracted core). The
   cascode lowered the loop's margin from 72 to 67 degrees at tt (opened at
   XRcomp as above).

Bias loop
   The reference transconductance, the helper and XRcomp form a loop with
   about 51 dB of gain at DC. We opened it in scratch copies with 1 kH and
   1 F between the helper's emitter and XRcomp (bias_loop deck, tt,
   schematic). With the 1.4 pF XCcomp alone it crossed over at 1.26 GHz with
   62 degrees of phase margin, and without XCcomp at 2.9 GHz with 63
   degrees, because the pole of XRcomp and the reference inputs (near
   3 GHz) sets the margin. A 0.6 pF MIM across XRcomp gave 72 degrees at
   1.37 GHz, and four times XCcomp gave only 68 degrees at 0.52 GHz, where
   the RF bypass behind XRiso adds its lag. The landed loop has XCcomp and
   the MIM across XRcomp.

   The bench cannot open the loop inside the block. Its first cut stepped
   the reference current by 2% and read the overshoot of the helper's
   emitter between 2 and 3 ns. A closed-loop estimate of the loop gain from
   the same node read 74 degrees where the opened loop gave 62, because the
   reference's Cbc couples the injected current straight into its bases,
   and the 1 ns window passed a loop slowed to a 218 MHz crossover with
   24 degrees of margin (design review B1). The bench now draws a 20 uA
   load step out of the helper's emitter and watches the recovery for
   40 ns. The reference current stays put, so self-heating does not drift
   the node. With the loop opened at XRcomp in scratch copies (tt,
   schematic) the bench read 5.1% overshoot at 67 degrees of margin, 13% at
   55 degrees (XRiso at 20 ohm), 42% at 25 degrees and 56% at 16 degrees
   (the standing load raised to 30 and 60 kohm with 2.4 and 6 pF on the
   helper's emitter). The row allows 25%.

Reference fed into the pin
   The benches fed iref from 200 uA in parallel with 100 kohm to the supply,
   so about 215 uA flowed into the pin (design review T6). They now feed
   exactly 200 uA from an ideal source, the lower end of the stated
   reference and the harder one for the expansion and the EVM. The table
   compares the two CI runs (``signoff run signoff/anglefeed.toml``,
   extracted core, worst over the row's corners). Every locked and project
   row holds at 200 uA. The EVM lost 1.6 to 1.8 dB, as the review found,
   and the model's agreement over mismatch came to within 3 mdB of its
   0.5 dB row at slow_cold (sample 15). The output power and PAE at the
   OP1dB drive rose, because the lower gain calls for a larger drive.

   .. list-table::
      :header-rows: 1

      * - Figure
        - About 215 uA into iref
        - 200 uA into iref
      * - Quiescent current at tt
        - 4.98 mA
        - 4.63 mA
      * - Quiescent power at tt
        - 19.2 mW
        - 18.1 mW
      * - Quiescent current spread, 30 samples
        - 5.03%
        - 5.04%
      * - OP1dB, worst corner (slow_cold)
        - 8.05 dBm
        - 8.30 dBm
      * - OP1dB over 30 samples, slow corners
        - 7.72 dBm
        - 7.91 dBm
      * - PAE, worst corner (slow_cold)
        - 17.6%
        - 18.5%
      * - PAE over 30 samples, slow corners
        - 16.6%
        - 17.3%
      * - PAE 6 dB below the OP1dB drive (stretch)
        - 6.25%
        - 6.58%
      * - Gain, 26 to 30 GHz, least and most
        - 11.97 and 15.11 dB
        - 11.47 and 14.54 dB
      * - Rollett K and K over 30 samples
        - 1.76 and 1.28
        - 1.91 and 1.39
      * - Peak Vcb and lower Vce, vswr bench
        - 3.02 and 1.30 V
        - 3.05 and 1.31 V
      * - cb shift, vswr bench
        - 29.4 mV
        - 32.7 mV
      * - Model agreement, and over 30 samples
        - 0.43 and 0.44 dB
        - 0.45 and 0.497 dB
      * - EVM at fast_cold, and over 30 samples
        - -32.0 and -31.1 dB
        - -30.2 and -29.5 dB
      * - Bias loop overshoot
        - 5.1%
        - 5.2%

Ruggedness
----------

Step-dependent base current in saturation
   The vswr bench's peak Vcb at fast_cold, phase 0, moved from 3.03 V at T/100
   to 3.21 V at T/300 (T is the 28 GHz period), and runs at T/400 and near
   phase 315 stopped with 'timestep too small'. No solver option helped:
   gear or trapezoidal integration, reltol from 1e-3 to 1e-5, itl4, gmin,
   chgtol, KLU and maxord=1 all stalled, most at the same time point, and
   so did runs with self-heating off. One npn13G2 driven into saturation
   showed the cause (scratch run). Its mean base current read 0.719, 0.660,
   0.540, 0.333 and 0.019 mA at T/100 to T/1600 with the kit's epi charge
   qco of 1e-18 C, and 0.7930, 0.7931 and 0.7916 mA with qco = 0. A
   Gummel-Poon transistor in the same circuit held within 0.1%. The false
   current flows only in deep saturation and grows as ngspice cuts the step.

   The power and vswr decks now set qco = 0 on every npn13G2 model after each
   reset, read it back, and stop if the number of models differs from the
   number of instances in ngspice's listing. The kit's 1e-18 C carries at
   most about 13 uA of real current per device. Where no device saturates
   the figures are bit-identical with and without the change. The other
   benches keep the kit's model as it is. A bench that drives the stage into
   saturation later (the model's +3 dB drive) needs the same treatment.

Step dependence left with qco at zero
   With qco at zero the settled vswr bench still moved with the step. At
   fast_cold, phase 280, OP1dB drive and 840 periods, the upper base current
   read 47 uA at T/200 and 89 uA at T/800, and the peak Vcb rose from 3.137 V
   to 3.188 V with the larger cb sag. We first looked for a second model term
   that misbehaves like qco.

   ``make saturation-step`` (tools/saturation_step.py, runs/saturation-step.csv)
   runs one cascode unit with its collector and lower base forced by the
   waveforms of the bench (the first five harmonics of the last period) and
   its upper base fed through 10 ohm from a fixed cb. The fast_cold case
   comes from the run above at T/200, and the fast_hot_3db case from a
   40-period run at 2.5 V, 85 C, 3 dB above the OP1dB drive and phase 292.5.
   The upper base-collector junction is forward-biased by up to 1 V for
   almost half of each period. Each variant zeroes some terms of the upper
   device only, with qco at zero on both devices, and runs 840 periods. The
   table gives the mean upper base current of the unit over the last ten
   periods in uA.

   .. list-table::
      :header-rows: 1

      * - Variant (fast_cold)
        - T/100
        - T/200
        - T/400
        - T/800
        - T/1600
      * - kit's terms, qco zero
        - 33.4
        - 23.9
        - 19.8
        - 19.0
        - 19.1
      * - qco at the kit's 1e-18 C
        - 100.5
        - 152.6
        - 258.8
        - 438.1
        - 692.5
      * - tr = 0
        - 69.7
        - 72.3
        - 55.5
        - 54.8
        - 58.2
      * - cjc = 0
        - 32.9
        - 25.7
        - 20.5
        - 18.8
        - 18.6
      * - cjep = 0 (extrinsic base-collector)
        - 29.3
        - 22.5
        - 19.4
        - 18.5
        - 18.6
      * - cbco = 0
        - 32.2
        - 23.4
        - 19.6
        - 18.7
        - 18.9
      * - cjcp = 0
        - 33.7
        - 24.2
        - 20.1
        - 19.2
        - 19.2
      * - qtf = 0
        - 33.4
        - 23.9
        - 19.8
        - 19.0
        - 19.1
      * - self-heating off (rth = 0)
        - 32.1
        - 22.7
        - 18.7
        - 17.8
        - 17.9
      * - avalanche off (avc1 = avc2 = 0)
        - 34.6
        - 25.1
        - 21.1
        - 20.2
        - 20.3
      * - all base-collector charges off
        - 65.4
        - 73.4
        - 75.6
        - 72.4
        - 98.0

   With the kit's terms the current converges with the square of the step,
   and T/800 and T/1600 agree within 0.5%. At the overdrive it reads 181.6,
   172.6, 167.3, 162.8 and 164.0 uA (fast_hot_3db, same steps). There every
   variant but tr converges alike, with T/800 and T/1600 within 1%, and the
   converged current moves by at most 8% (151 uA with self-heating off,
   168 uA with avalanche off). Zeroing cjc, cjep,
   cbco, cjcp, qtf, self-heating or avalanche leaves the same convergence
   and moves the converged current by at most 6%, so none of them carries a
   step-dependent current. qco at the kit's value still grows sevenfold over
   the same steps. The reverse transit time is the exception: with tr at
   zero the current triples and wanders by 20% with the step, and with every
   base-collector charge zeroed it is worse. The diffusion charge is real
   and smooths the exit from saturation, so it stays. No term is zeroed
   beyond qco.

   The base current is no narrow pulse at the collector trough. It peaks at
   8 mA with about 11 ps above half its peak, a third of the period. Forcing
   time points at T/1600 within an eighth of a period of each trough, with
   T/200 elsewhere, gives 23.85 uA, the same as T/200 alone. The error at
   coarse steps comes from the exit from saturation, where the current
   swings from +8 mA to -20 mA in a few picoseconds.

   Forced with fixed waveforms the unit converges, so what moves in the
   bench is the circuit's own waveform. In scratch copies of the bench deck
   (40 periods, fast_cold, phase 280) the upper base current read 31.0,
   29.8, 61.2 and 63.5 uA at T/200, T/400, T/800 and T/1600. With tr or rth
   zeroed on every npn13G2 of the amplifier the jump from T/400 to T/800 went
   away (90.4 and 86.3 uA, and 19.4 and 16.7 uA, at T/200 and T/800), and
   with avalanche off it stayed (32.3 and 61.8 uA). At 3 dB above the
   OP1dB drive at fast_hot, phase 292.5, 40 periods is no settled state (cb
   still moves by 2 mV a period), and the peak Vcb read 3.426, 3.470,
   3.508, 3.535 and 3.490 V from T/200 to T/3200. There zeroing rth left
   the jump (483 and 623 uA at T/200 and T/800), and the unit forced with
   that run's waveforms converged as above. The saturating benches
   therefore run at T/800 (see the step of the saturating benches under
   Benches), and the overdrive record checks its own step.

Most of the cb sag was the same artefact
   The 267 mV settled sag and the settled peaks of 3.42 V (phase 0) and
   3.76 V (phase 315) found at fast_cold before came from that false base
   current, which read up to 1.1 mA. With qco = 0 the old 1 kohm divider
   at a ratio of 0.697 sagged by 47 mV settled at phase 315 (300 periods,
   T/400, schematic with the wire estimates, scratch run). The 600 ohm and
   300 ohm dividers tried earlier had been judged under the artefact.

Peak Vcb set by the cb ratio
   With the artefact gone the old divider still gave 3.46 V settled at
   phase 315, because the collector reaches about 5.2 V while cb sat at
   1.74 V. The ratio is the lever, not the Thevenin resistance. Raising it
   lowers the upper Vcb peak and raises the lower device's Vce peak about
   one for one. The attempts below are settled figures at fast_cold (300
   periods, T/400, schematic with the wire estimates, scratch runs of the
   vswr deck).

   .. list-table::
      :header-rows: 1

      * - Divider
        - Peak Vcb
        - cb sag
        - Lower Vce
        - PAE, slow_cold and slow_hot
      * - 1 kohm at 0.697 (first design)
        - 3.46 V at 315
        - 47 mV
        - 1.03 V
        - 19.3% and 20.4%
      * - 500 ohm at 0.80, phase 315 only
        - 2.98 V
        - 49 mV
        - 1.33 V
        - not run
      * - 300 ohm at 0.82, phase 315 only
        - 2.84 V
        - 31 mV
        - 1.39 V
        - not run
      * - 400 ohm at 0.77
        - 3.22 V at 292.5
        - 42 mV
        - 1.26 V
        - not run
      * - 250 ohm at 0.78
        - 3.16 V at 292.5
        - 28 mV
        - 1.30 V
        - 19.3% and 20.3%
      * - 400 ohm at 0.78 (landed)
        - 3.19 V at 292.5
        - 40 mV
        - 1.29 V
        - 20.0% and 21.1%

   The landed divider is 514 ohm over 1.82 kohm of rppd. The plan aims at
   3.2 V for the peak Vcb and 1.3 V for the lower Vce, and the ratio cannot
   meet both, because at 3.24 V and 1.29 V their sum is already 0.03 V over.
   The ratio holds the 3.2 V aim at T/400, and the peak drifts to 3.24 V at
   T/3200. The 250 ohm divider holds the sag better but lowers the PAE 6 dB
   below the OP1dB drive (a stretch row) from 7.65% to 7.19% at slow_cold,
   so it was not taken. A lower collector peak, through a smaller
   second-harmonic alpha in the transformer, would relieve both aims and
   was not tried.

Worst load phase between the bench's phases
   The peak Vcb rises steeply between phases 270 and 292.5 and is worst near
   292.5 at fast_cold (settled, scratch runs: 3.18 V at 285, 3.19 V at
   292.5, 3.18 V at 300 and 3.09 V at 315). A 45-degree sweep read about
   0.1 V low there. The vswr bench now steps by 22.5 degrees, and
   ``make rugged-long`` refines to 5 degrees from 275 to 310.

Inductance at the cb bypass
   Capacitance-only extraction shows no inductance, and the cascode is
   sensitive to it at the upper bases. In schematic scratch runs with the
   extracted collector and base wiring added as capacitors, 25 pH in series
   with the single 4 pF bypass took Rollett K from 3.78 to 1.52 at
   slow_cold, 50 pH took it to -0.02, and 200 pH made the collector ring
   grow after a kick at fast_cold. A shared bypass at the end of a 100 um
   bus is of that order. With one 1 pF MIM at each unit, 10 pH of local
   connection and 50 pH of bus between units kept K at 3.78. The bypass is
   now four 1 pF MIMs, each drawn at the cb end of its unit's resistor.
   Each MIM's cb plate reaches its resistor's contact through a TopMetal1
   strap and an 8 um wide stack, and its gnd plate reaches the plane through
   a via stack in that unit's plane finger. A hand estimate from the kit's
   layer heights (loop area over width, good to a factor of two) puts the
   whole local loop at 2 to 2.5 pH a unit, well under the 10 pH of the
   study. Note that the study started from K = 3.78 on the schematic, while
   the extracted core gives 2.08 at slow_cold (sparam, extracted) with
   either bypass, because the drawn wiring couples the collector to the
   base and mid nodes. The margin to inductance on the drawn core is
   therefore smaller than the study shows, and it was not simulated, because
   the extracted netlist carries no inductance.

Upper base resistor current
   At slow_hot (85 C), phases 300 and 315, each upper base resistor carries
   6.6 mA rms, 13.9 mA peak and 0.1 mA mean (scratch run). The process
   specification limits rsil's current through its contacts, at 0.3 mA a
   contact (maximum current densities, 105 C). The rsil PCell draws one
   contact bar of w - 0.14 um, counted here as one contact per 0.34 um,
   which gives 23 contacts and 6.9 mA at w = 8 um. The 2 um resistor it
   replaces allowed 1.5 mA. Taking the rms current against a DC figure is
   conservative, because electromigration follows the mean current. The
   Metal1 link from each resistor to its upper base and the PCell's base
   strip carry the same RF current and were not judged against the process
   specification.

Resistor model warnings
   The kit's model files set neither vmax nor jmax, so r3_cmc's defaults
   apply (vmax 9.9e9 V, jmax 100 A/um), and no solution can reach them. At
   85 C every vmax warning comes in the first Newton attempt of an operating
   point, before ngspice starts dynamic gmin stepping, and never in a
   transient. They come from wild intermediate iterations and were left
   alone. No jmax warning appeared in any run with qco = 0. The ones seen
   at the high-impedance phase came with the false base current.

Settled figures
   ``make rugged-long`` (runs/rugged-long.csv, extracted core, 840 periods
   at T/800, with the cascoded beta-helper bias) runs a 45-degree load
   sweep refined at 280, 285, 292.5 and 300 degrees. The 22.5-degree sweep
   with 5-degree refinement of the T/200 record is over six CPU-hours at
   T/800, so the record was cut to 12 phases a corner.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Peak Vcb
        - Peak lower Vce
        - Largest cb sag
      * - tt
        - 2.86 V at 292.5
        - 1.23 V at 0
        - 77 mV at 315
      * - slow_hot
        - 2.66 V at 292.5
        - 1.18 V at 0
        - 119 mV at 300
      * - fast_cold
        - 3.10 V at 292.5
        - 1.29 V at 0
        - 48.6 mV at 315

   The peak Vcb and the lower Vce meet the plan's 3.2 V and 1.3 V aims at
   fast_cold. The cb sag meets the 50 mV aim only at fast_cold, as before,
   and is larger than in the T/200 record (60 and 97 mV at tt and
   slow_hot), because T/800 resolves the saturated upper devices' base
   current that T/200 read at half its size. The settled power runs at
   slow_hot and fast_cold were stopped by signoff's 30-minute run limit,
   because three long jobs shared the machine, so the record holds tt alone
   (9.22 dBm and 19.7% PAE settled, against 8.98 dBm and 19.1% in the
   40-period bench).

Overdrive record
   The first ``make overdrive`` searched every 22.5-degree phase for
   300 periods and refined the worst ones over 840 periods, 160 coarse and
   about 100 refined runs, 11 to 14 CPU-hours at T/800. It was never run in
   full. Its reduced runs showed that 60 periods settle nothing and that
   the peak at 3 dB above the OP1dB drive at fast_hot still wandered by
   70 mV from T/200 to T/3200 (3.60 to 3.76 V, phase 292.5).

   The record now starts from the worst phases of the rugged-long record at
   fast_cold (292.5 degrees for the peak Vcb and 0 for the lower Vce) and
   runs 282.5 to 302.5 degrees in 5-degree steps and 0 degrees, at fast_cold
   and fast_hot (ff, bcs, 2.5 V, 85 C, defined in tools/overdrive.toml),
   from 0.5 to 3 dB above the OP1dB drive in 0.5 dB steps, each for 840
   periods at T/800: 72 runs. A point is settled when both peaks moved by
   less than 5 mV over its last 140 periods. The rating is the largest drive
   for which it and every smaller drive keep the settled peak Vcb within
   3.5 V and the lower Vce within 1.5 V at both corners. The worst point of
   each corner at the rated drive, and the worst point of the next drive
   up, then run again at T/1600 and T/3200, and a drive whose point moves by
   20 mV or more in a halving, or crosses a limit at a finer step, cannot be
   the rating. The planned cost was 72 runs of about 7 CPU-minutes on 7
   workers, 72 minutes, and 30 minutes for the finer runs.

   The first sweep ran on KLU, and 56 of its runs failed (see KLU dropped
   from the vswr deck under Benches). Its 16 finished runs are kept, and the
   tool ran the other 56 again on the default solver, one signoff sim call
   a point on eight workers (``--reuse-sweep --rerun-failed``), so that no
   worker waited. Those 56 runs took 98 minutes, about 13 CPU-minutes a
   run with eight runs sharing the machine, against the 7 minutes of a run
   alone that the plan assumed. With the finer runs the record took over
   two hours, twice the hour it was planned for.

   Every one of the 72 points settled (the peaks moved by at most 1.8 mV
   over the last 140 periods). fast_hot sets the rating. Its peak Vcb
   reads 3.270, 3.365, 3.467, 3.575, 3.690 and 3.778 V from +0.5 to +3 dB,
   so it crosses 3.5 V between +1.5 and +2 dB, while fast_cold stays within
   3.5 V up to +3 dB (3.496 V). The lower Vce peaks at 1.401 V (fast_hot,
   +0.5 dB, phase 0) and never binds. Note that the worst peak Vcb falls at
   282.5 or 287.5 degrees at every drive, the low edge of the swept window,
   while at the OP1dB drive the rugged-long record put it at 292.5. The
   worst phase moves down as the drive rises, so a phase below 282.5 could
   read higher than the record shows.

   The sweep passes +1.5 dB at both corners and fails +2 dB at fast_hot
   (3.575 V at 287.5). The finer-step runs of the bracket (the worst point
   of each corner at +1.5 dB, 282.5 degrees, and fast_hot at +2 dB, 287.5
   degrees, each at T/1600 and T/3200) were started and then stopped
   unfinished, because the six runs take about 35 minutes and the CI run
   had to have the machine alone in the time left. The record was then
   written from the runs made, with ``--skip-converge``, and rates no drive.
   The datasheet gives +1.5 dB as a rating at T/800. The convergence table
   at the OP1dB drive moved the peak Vcb by 14 mV a halving at fast_cold,
   less than half of the 33 mV margin at fast_hot, but fast_hot above the
   OP1dB drive was not shown, and the earlier scratch runs there wandered
   by 70 mV.

   The record was then finished from the runs already made. Phase 277.5 was
   added at both corners and every drive (``--widen``), and at fast_cold it
   read higher than 282.5 at four drives, so 272.5 was added too: 24 runs,
   33 minutes for 277.5 and 35 minutes for 272.5, each beside other jobs. At fast_hot the peak Vcb is highest at 282.5 or 287.5 at every
   drive up to +2.5 dB, with 277.5 and 272.5 below it, so the window holds
   its maximum there. At fast_cold +1.5 and +2 dB peak at 272.5 (3.330 and
   3.379 V), still rising by about 12 mV each 5 degrees, 120 mV or more
   below 3.5 V. Reading the 140 run folders took 7 s each on one core, so
   the tool now reads them in parallel.

   The finer-step runs of the bracket gave:

   .. list-table::
      :header-rows: 1

      * - Point
        - T/800
        - T/1600
        - T/3200
      * - fast_cold, +1.5 dB, 272.5 degrees
        - 3.330 V, 57.5 mV
        - 3.308 V, 48.8 mV
        - 3.293 V, 42.8 mV
      * - fast_hot, +1.5 dB, 282.5 degrees
        - 3.467 V, 158.8 mV
        - 3.471 V, 161.0 mV
        - stopped at 80.9 ps
      * - fast_hot, +2 dB, 287.5 degrees
        - 3.575 V, 194.0 mV
        - 3.586 V, 199.6 mV
        - stopped at 81.1 ps

   Each cell gives the settled peak Vcb and the cb shift (runs/overdrive.csv,
   extracted core). The fast_cold point moves down by 22.0 mV in its first
   halving, more than the 20 mV allowed, though in the safe direction. The
   fast_hot runs at T/3200 stop with 'timestep too small' on a lower
   device's emitter node (``q.xpa.xcore.x28.qnpn13g2#emitter``) in the
   second period, the failure of design review T1 that vntol=1e-5 cured at
   fast_cold. By the record's rule +1.5 dB is not shown converged, and the
   rating falls to +1 dB, whose worst points were not run at finer steps.
   The finer runs took 44 minutes, set by the one T/3200 run that finished.

   A scratch copy of the fast_hot T/3200 deck cut to 5 periods stops at
   80.9 ps as the record did, and runs through with vntol=1e-4. That is the
   next step, but it changes the Newton test of every vswr run, so the
   convergence table and the sweep would have to be made again on it.

Drive sweep
-----------

``make sweep`` drives the whole amplifier from -25 dBm to 6 dB above the
OP1dB drive in 1 dB steps at tt, slow_hot, slow_cold and fast_cold, with
one 40-period transient at T/200 for each drive from the model bench's deck
writer, and writes every point to runs/sweep.csv. All figures here come
from that record on the extracted core.

No true compression at tt and fast_cold
   The OP1dB drive assumes that the gain has fallen 1 dB below the
   small-signal gain (S21 at 28 GHz) at 7 dBm out, but the stage expands
   there instead. The expansion peaks at 1.12 dB at tt and 2.15 dB at
   fast_cold, 1 dB above the OP1dB drive. Past the peak the gain falls, but
   within the sweep it reaches 1 dB below the small-signal gain only at the
   slow corners, so the sweep gives no true compression point at tt and
   fast_cold. The true OP1dB in the table is interpolated between the two
   grid points that bracket the first 1 dB fall. The figures are those of
   the emitter-count mirror (the first record, with the resistive mirror,
   expanded by 1.78 dB at tt and 2.59 dB at fast_cold).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Small-signal gain
        - OP1dB drive
        - Expansion peak
        - True OP1dB
        - Largest Pout
        - Peak PAE
      * - tt
        - 13.76 dB
        - -5.76 dBm
        - 1.12 dB at +1 dB
        - not reached
        - 13.37 dBm
        - 29.5% at +5 dB
      * - slow_hot
        - 12.86 dB
        - -4.86 dBm
        - 0.22 dB at 0 dB
        - 12.10 dBm (0.25 dBm in)
        - 12.56 dBm
        - 28.3% at +6 dB
      * - slow_cold
        - 14.30 dB
        - -6.30 dBm
        - 0.18 dB at +1 dB
        - 12.23 dBm (-1.07 dBm in)
        - 12.60 dBm
        - 29.6% at +6 dB
      * - fast_cold
        - 14.12 dB
        - -6.12 dBm
        - 2.15 dB at +1 dB
        - not reached
        - 14.14 dBm
        - 30.4% at +4 dB

   Drives are given relative to the OP1dB drive. The largest output power
   of every corner falls at the last drive of the sweep, so it is the
   largest within the sweep and not the saturated power, which is at least
   that high. PAE at the slow corners is also still rising at the last
   drive.

   The op1db and pae rows judge the output at the OP1dB drive, where the
   gain at tt and fast_cold is near its expansion peak. Where the sweep
   finds a true OP1dB it lies more than 5 dB above the specification's
   7 dBm.

Collector load and the 56 GHz trap
   ``make sweep`` also injects an AC current into xpa.col from 20 to 60 GHz,
   with the input port's source off, once as designed and once with C12 of
   the transformer (xpa.xout.c12) altered to 1e-21 F, and writes
   runs/collector-load.csv. At 56 GHz C12 leaves the collector an almost
   reactive load (5.0 to 6.1 ohm real and about -80 degrees over the four
   corners, 5.4 - j30.7 ohm at tt), against 18.5 to 22.2 ohm real and -32 to
   -37 degrees without it (20.3 - j14.4 ohm at tt). The magnitude does not
   dip at 56 GHz, so the trap shows in the real part and the phase, not as a
   short. At 28 GHz C12 moves the load at tt from 55.0 + j4.0 ohm to
   59.6 + j5.7 ohm.

Behavioural model
-----------------

Agreement at the slow corners
   At slow_cold the gain is 0.08 dB below S21 at -6 dB, 0.31 dB above it at
   the OP1dB drive and back near S21 at +3 dB (a scratch run of the model
   bench's deck at five drives, extracted core, resistive mirror). A
   polynomial in x^2 fixed at S21 and at -6 and +3 dB cannot rise and fall
   again between its fit points, so it reads 0.49 dB low at the OP1dB drive.
   With the emitter-count mirror the agreement is 0.46 dB at slow_cold and
   0.43 dB at slow_hot (CI run), inside the 0.5 dB row and outside the
   plan's 0.3 dB aim. A longer base feed resistor (about 160 and 215 ohm,
   scratch copies) moved it the wrong way, to 0.52 and 0.54 dB. The fit
   points are the specification's, and no two-term basis fitted at them
   reaches the aim (see the choice of basis below), so the aim stays open.

EVM and the mirror
   With the resistive mirror the EVM was -26.1 dB at fast_cold, where the
   stage expanded by 2.5 dB at the OP1dB drive, and -23.2 dB at the crossed
   corner fast_hot. The emitter-count mirror (see the core notes) gives
   -28.1 dB at fast_cold (CI run) and -27.7 dB at fast_hot (``make
   crossed``), both on the extracted core.

A fault that trips the support rule is no catch
   The first planted model fault gave XQdiode2 two emitters, which halves
   the quiescent current. At tt and fast_cold the EVM run then put samples
   beyond the fitted output peak, so the bench stopped with an error, and
   signoff counted the EVM row as not measured rather than failed (CI run),
   even though slow_hot and slow_cold read -21.1 and -21.9 dB. The second
   try typed the base feed resistor ten times long. It failed the agreement
   row at slow_cold (0.61 dB, CI run), but only 0.15 dB beyond the
   unfaulted figure, so the catch rested on how well the polynomial fits.
   The next fault gave XQdiode1 three emitters, as many as the follower.
   The quiescent current fell by about 30%, and the EVM row failed with a
   figure at every corner, by 3.4 dB at fast_cold (-21.6 dB, scratch copy,
   model bench, extracted core).

   The beta-helper bias has no XQdiode1, so the fault moved to the
   multiplier. Six units in the iref sink XMn1 where four are meant cut the
   quiescent current by a third and failed the row at fast_cold and tt
   (-22.1 and -24.2 dB, schematic, before the reference was cascoded). With
   the cascode and the |x|^2, |x|^3 basis the same slip read only -24.7 dB
   at fast_cold, 0.3 dB past the limit (scratch copy, extracted core,
   T/200). Eight units tripped the support rule at slow_hot. The fault now
   planted draws seven units, which cuts the current by 43% (2.81 mA at
   tt), and read -23.1, -22.7, -26.2 and -22.6 dB at tt, slow_hot,
   slow_cold and fast_cold in the same scratch copy.

Choice of basis
~~~~~~~~~~~~~~~

The model is ``G(x) = G0 (1 + c1 |x|^p + c2 |x|^q)``. G0 is S21 at 28 GHz,
and c1 and c2 still come from one 2 x 2 complex solve at the drives 6 dB
below and 3 dB above the OP1dB drive, so only the powers p and q are a
design choice. ``make model-basis`` fits every pair of whole powers from 1
to 6 at each corner of runs/sweep.csv (``make sweep``, extracted core, one
40-period transient at T/800 a drive, with the cascoded beta-helper bias).
It compares each fit with the recorded gain and phase at every drive up to
+3 dB, and runs the model bench's EVM through each fit and through a lookup
table of the sweep. It writes runs/model-basis.csv. The curve error below
is ``20 log10(1 + r)``, where r is the RMS of ``|G/Gt - 1|`` over those
drives and Gt is the transistors' gain, and the table gives its worst
corner.

.. list-table::
   :header-rows: 1

   * - Powers p, q
     - Agreement at the OP1dB drive, tt / slow_hot / slow_cold / fast_cold
     - Curve error
     - Phase error at the OP1dB drive
     - EVM against the lookup table
   * - 2, 3 (landed)
     - -0.34 / -0.43 / -0.39 / -0.29 dB
     - 0.256 dB
     - up to -4.2 degrees
     - -9.0 to +5.6 dB
   * - 2, 4
     - -0.25 / -0.41 / -0.45 / -0.14 dB
     - 0.246 dB
     - up to -3.4 degrees
     - -11.9 to +6.2 dB
   * - 2, 5
     - -0.17 / -0.39 / -0.51 / -0.01 dB
     - 0.260 dB
     - up to -2.8 degrees
     - -13.0 to +6.7 dB
   * - 1, 3
     - -0.50 / -0.46 / -0.29 / -0.57 dB
     - 0.337 dB
     - up to -4.4 degrees
     - -6.5 to +3.0 dB
   * - 1, 6
     - -0.46 / -0.43 / -0.33 / -0.52 dB
     - 0.235 dB
     - up to -1.8 degrees
     - -16.0 to +1.1 dB

A negative agreement means the model reads low, and a positive EVM
difference means the model is pessimistic. The pairs with p of 3 or more
read the OP1dB drive 0.66 dB off or worse, and (4, 6) and (5, 6) put EVM
samples beyond their fitted output peak, so the support rule refuses them.

The tool takes the least worst-corner curve error among the bases that the
support rule never refuses and that agree within the specification's
0.5 dB at every corner, less 0.06 dB kept for mismatch. The agreement rows
also run over 30 mismatch samples at slow_cold, and there the worst sample
read 0.441 dB for (2, 3) and 0.504 dB for (2, 4), 0.056 and 0.055 dB above
their nominal figures (model bench, slow_cold, 30 samples, extracted core,
T/800, both bases fitted to the same runs). (2, 4) has the smaller curve
error by 0.01 dB but would fail the row over mismatch, so the choice is
(2, 3). At T/200, before the step was settled, the tool chose (2, 3) on
curve error alone. (1, 6) follows the curve best but reads the OP1dB drive
0.52 dB low at fast_cold.

No basis meets the plan's 0.3 dB aim, and the fit points are the reason.
For any basis the fit sets the model's excess ``E = G/G0 - 1`` at the
OP1dB drive to ``a E(-6 dB) + b E(+3 dB)``, where the real weights a and b
depend on the basis alone and are the same at every corner. The tool
searches a and b directly. The best pair that keeps the phase at the OP1dB
drive within 10 degrees still reads 0.399 dB off at its worst corner. At
the slow corners the gain is within 0.05 dB of S21 at both fit points and
0.5 dB above it at the OP1dB drive (slow_hot: S21 12.49 dB, and 12.53,
12.98 and 12.52 dB at -6 dB, the OP1dB drive and +3 dB in the T/800
sweep), and no fixed mix of the two fit points can rise between them. Meeting the aim would take a third coefficient or another fit point.

``make model-basis`` exits with an error when its choice differs from the
basis in the model, so it must be rerun whenever runs/sweep.csv is
re-recorded.

Model against the lookup table and the transistor two-tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make linearity`` writes both comparisons to runs/model-linearity.csv.
The lookup table interpolates the recorded gain in dB and the unwrapped
phase linearly against the drive in dB. It goes through the model bench's
EVM chain with the same symbols and seed, and with its average output 6 dB
below its own output at the OP1dB drive. The figures below are from the
T/800 sweep with the final bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model EVM
     - Lookup-table EVM
     - Model minus table
   * - tt
     - -36.42 dB
     - -34.62 dB
     - -1.80 dB
   * - slow_hot
     - -47.57 dB
     - -38.59 dB
     - -8.99 dB
   * - slow_cold
     - -41.76 dB
     - -47.36 dB
     - +5.60 dB
   * - fast_cold
     - -31.96 dB
     - -31.48 dB
     - -0.48 dB

The 1 dB aim is met at fast_cold, the corner of largest AM-PM where the EVM
row is tightest, and missed at the other three. At slow_hot the model is
9 dB optimistic, because it misses the 0.4 dB hump at the OP1dB drive that
dominates the table's EVM there, and at slow_cold it is 5.6 dB
pessimistic. Both tables stay more than 13 dB inside the specification's
-25 dB at those corners.

For the two-tone, the same make target runs the model bench through
``signoff sim`` at tt and fast_cold (extracted core, the other blocks as
schematics) and then one transient a corner on that bench's header and
netlist. A second sine source in series with the input port adds the
second tone, because ``alter @Vin[am]`` gives a constant in ngspice 45.
The tones are at 27.8 and 28.2 GHz. Each run lasts 30 ns (twelve beats)
at the power bench's step (T/800 of 28 GHz, gear, reltol 1e-4, qco zeroed
after the reset), and an exact-period DFT over the last 10 ns reads the
tones and the products at 27.4 and 28.6 GHz. The tone level comes from the
model fitted in the same bench run, for a total output 6 dB below the
transistors' output at the OP1dB drive. The model and the lookup table are
then set to the back-off that the transistors actually reached. IM3 is the
larger product against the mean tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Back-off reached
     - Transistors
     - Model
     - Lookup table
     - Model minus transistors
   * - tt
     - 6.16 dB
     - -35.88 dBc
     - -37.24 dBc
     - -35.03 dBc
     - -1.36 dB
   * - fast_cold
     - 6.07 dB
     - -33.03 dBc
     - -32.31 dBc
     - -31.49 dBc
     - +0.72 dB

The runs have settled, since a window ending 5 ns earlier reads within
0.02 dB. The two runs took 17.7 minutes of wall time together on a loaded
machine. At fast_cold the lookup table of the single-tone sweep is 1.5 dB
more pessimistic than the transistors, so part of the difference is not
the basis. We take it to be the bias and self-heating following the
400 MHz envelope, which a memoryless model cannot show, but this was not
traced further.

Benches
-------

Upper base current read low
   The VBIC instance's own ``ib`` did not match the current through the
   upper base resistors (6 uA against 42 uA per unit in a 3 ns run at the
   high-impedance phase, and a wrong sign at the operating point), so the
   benches take the upper base current from the drops across those
   resistors. The drop was first divided by a nominal 10 ohm, while one of
   these rsil resistors reads about 7.4 ohm at fast_cold (res_bcs, -20 C),
   so the figure read about 26% low there. The power and vswr benches now
   feed a copy of the resistor (rsil, 8 um by 10.1 um) with 1 mA and divide
   by its value at the corner. The copy draws its own mismatch sample, so
   in a mismatch run the figure can be off by the resistors' spread, about
   1%. No row judges the figure.

Clamp current included the junction capacitance
   ngspice's diode ``id`` carries the capacitive current, which read 2.5 mA
   at 28 GHz. The benches take ``id - capcur``, the conduction current.

S-parameters lost to ``.save``
   A ``.save`` line also drops the .sp vectors. The power and vswr decks save
   in the control block, after the .sp run.

Second transient stalled
   The back-off transient stopped at its first time point. A ``reset``
   before it and trapezoidal integration with reltol 1e-4 fixed it.

Runs below T/800 stopped on the split core
   Once each lower device was split into three Nx = 2 instances, the vswr
   bench at fast_cold stopped with 'timestep too small' at T/1600 and
   T/3200 near the worst phases, about 0.13 ns into the run (phase 292.5,
   10 periods, extracted core, scratch copies of the deck that signoff sim
   wrote). The node named was the internal emitter of one lower instance,
   and the waveforms up to that point were smooth: the lower devices were
   turning off, with the base falling through 0.77 V. Every run stopped at
   the same time point whatever the solver setting, with gear or
   trapezoidal integration, itl4 at 100, gmin at 1e-10, chgtol at 1e-16,
   maxord at 2, abstol at 1e-10, qco at 1e-22 or a drive started at the
   operating point, so it was no start-up transient. It ran with the kit's
   qco or with self-heating off (rth at 0), and it ran with vntol at 1e-5.

   The internal emitter sits a few millivolts above ground, where Newton's
   test is the absolute vntol (1 uV by default) rather than reltol times
   the node voltage. With qco at zero and self-heating on, the iterations of
   a device that is turning off did not settle to 1 uV at any step. The
   saturating decks (power, vswr and the model bench's drives) now set vntol
   to 1e-5. At every node above about 0.1 V reltol (1e-4) is still the
   looser test. Against the default vntol at T/800 and fast_cold, the power
   bench moved by 0.009 dB of output power, 0.02 points of PAE and 0.2 mV
   of cb shift, and a 20-period vswr run at phase 292.5 by 0.7 mV of peak
   Vcb (scratch copies of the decks). The circuit is unchanged.

KLU dropped from the vswr deck
   KLU took 13.3 s of CPU against 18.5 s for ngspice's default solver in a
   20-period vswr run at T/800 (fast_cold, phase 292.5), with the waveforms
   within 3 uV of each other, so the vswr deck was moved to it. In the first
   overdrive sweep, 53 of the 72 840-period runs then stopped with
   'timestep too small' about 4 ns in, most on the supply bump node
   vccb_bump, and three more were stopped with them. A 160-period copy of a
   failing run finished on either solver, and seven failing runs went past
   8 ns on the default solver without a stop. The vswr deck is back on the
   default solver, and the overdrive record kept the 16 runs that had
   finished on KLU and ran the other 56 again.

Step and tolerance of the saturating benches
   The power and vswr transients and the model bench's drives run at a fixed
   step of T/800 with gear integration, reltol 1e-4 (reltol 1e-3 moved the
   peaks by up to 40 mV) and vntol 1e-5. A bench counts as converged where
   each of two successive halvings of its step moves the peaks and the cb
   shift by less than 20 mV, at fast_cold at the worst phase. One halving is
   not enough: T/200 and T/400 agree within 3 mV on the earlier core, yet
   both read the settled peak Vcb about 50 mV low (see the step dependence
   left with qco at zero, under Ruggedness).

   ``make convergence`` (tools/convergence.py, runs/convergence.csv)
   repeats the table on today's core with 200 uA into iref: the vswr bench
   at fast_cold, phase 292.5 (the worst peak-Vcb phase of the rugged-long
   record) and the OP1dB drive, settled over 840 periods, and the power
   bench at its own 40 periods, extracted core. The upper base current is
   the total of the four units. The wall times are those of the eight runs
   sharing the machine, without KLU.

   .. list-table::
      :header-rows: 1

      * - Step
        - Peak Vcb (V)
        - Peak lower Vce (V)
        - cb shift (mV)
        - Upper base current (uA)
        - Wall time
        - Power bench cb shift (mV)
      * - T/400
        - 3.070
        - 1.297
        - 24.8
        - 69.9
        - 6.0 min
        - 1.18
      * - T/800
        - 3.125
        - 1.268
        - 48.3
        - 135.2
        - 9.6 min
        - 0.63
      * - T/1600
        - 3.111
        - 1.276
        - 42.0
        - 117.9
        - 19.7 min
        - 0.29
      * - T/3200
        - 3.097
        - 1.283
        - 36.2
        - 101.8
        - 35.4 min
        - 0.28

   From T/800 to T/1600 the peak Vcb moves by 13.9 mV, the lower Vce by
   8.1 mV and the cb shift by 6.3 mV, and from T/1600 to T/3200 by 14.0,
   7.1 and 5.9 mV, so T/800 is the coarsest converged step and the benches
   stay there. T/400 to T/800 moved the peak Vcb by 55.6 mV, so T/400 is
   not. Note that the moves below T/800 do not shrink: the peak Vcb falls by
   about 14 mV a halving and the lower Vce rises by 7 to 8 mV. The finer
   steps read a smaller upper base current and a smaller cb sag. The
   T/800 figures therefore overstate the converged peak Vcb by a few tens of
   millivolts at most and understate the lower Vce by a similar amount, both
   far inside the 3.5 V and 1.5 V limits. The power bench into 50 ohm
   barely saturates the upper devices. Its output power moves by at most
   0.012 dB and its PAE by 0.03 points from T/800 to T/3200 (9.840,
   9.840 and 9.829 dBm, 21.03, 21.03 and 21.00%), and T/400 already reads
   within 0.033 dB.

   With the 100 kohm feed of the earlier benches (about 215 uA into iref),
   the same vswr case read 3.0945 V and 41.9 mV at T/800 and 3.0866 V and
   38.0 mV at T/1200, so the exact 200 uA raises the settled peak Vcb at
   T/800 by about 31 mV, because the lower gain calls for a larger drive.

   The earlier table below is the vswr bench at fast_cold, phase 280,
   settled over 840 periods, on the earlier bias and core (one Nx = 6 lower
   device a unit), where T/1600 and T/3200 still ran (``signoff sim
   signoff/anglefeed.toml vswr --corner fast_cold --at phase=280 --at
   periods=840 --at steps=N``, extracted core).

   .. list-table::
      :header-rows: 1

      * - Step
        - Peak Vcb (V)
        - Peak lower Vce (V)
        - cb shift (mV)
        - Upper base current (uA)
        - CPU time
      * - T/200
        - 3.137
        - 1.283
        - 21.2
        - 47.0
        - 1.4 min
      * - T/400
        - 3.140
        - 1.281
        - 21.7
        - 45.7
        - 2.3 min
      * - T/800
        - 3.188
        - 1.251
        - 42.7
        - 89.0
        - 4.1 min
      * - T/1600
        - 3.190
        - 1.250
        - 43.5
        - 90.8
        - 7.1 min
      * - T/3200
        - 3.186
        - 1.253
        - 42.0
        - 87.6
        - 13.7 min

   From T/800 to T/1600 and on to T/3200 the peaks move by at most 4.1 mV
   and the cb shift by 1.6 mV, so T/800 is converged. The 40-period bench as
   signed off behaves alike at phase 280: 3.073, 3.075, 3.087 and 3.092 V of
   peak Vcb and 12.2, 12.3, 18.4 and 20.1 mV of cb shift from T/200 to
   T/1600 (scratch copies of the deck that signoff sim wrote, with only the
   step changed). Its sweep of 16 phases at T/800 gives 3.079 V at 292.5,
   1.323 V of lower Vce and 33.5 mV of cb shift at 315, and takes 3.3 min of
   CPU, so the vswr bench at fast_cold stays well inside the 20 minutes of a
   sign-off run.

   The power bench into 50 ohm barely saturates the upper devices (3 to
   5 uA of base current), and it is converged at every step. The table is
   fast_cold at the OP1dB drive (``signoff sim signoff/anglefeed.toml power
   --corner fast_cold --at steps=200,400,800,1600``, extracted core). The
   peaks come from a scratch copy of the deck that also saved the collector
   and the lower collectors.

   .. list-table::
      :header-rows: 1

      * - Step
        - Output power (dBm)
        - PAE (%)
        - PAE 6 dB below (%)
        - Peak Vcb (V)
        - Peak lower Vce (V)
        - cb shift (mV)
        - Upper base current (uA)
      * - T/200
        - 10.096
        - 23.43
        - 7.77
        - 1.914
        - 1.193
        - 1.6
        - 4.9
      * - T/400
        - 10.100
        - 23.44
        - 7.79
        - 1.915
        - 1.193
        - 1.3
        - 3.8
      * - T/800
        - 10.127
        - 23.51
        - 7.80
        - 1.919
        - 1.194
        - 1.0
        - 2.6
      * - T/1600
        - 10.131
        - 23.51
        - 7.79
        - 1.920
        - 1.193
        - 1.4
        - 4.4

   One power run (both transients) takes about 21 s of CPU at T/800, against
   7 s at T/200. The sign-off's 64 power runs (four corners, and 30
   mismatch samples at slow_cold and at slow_hot) take about 22 minutes of
   CPU, or under 3 minutes on 8 cores.

A run that stops early looks complete
   After a stall, ngspice pads the vectors to the stop time, so the written
   waveform looked whole and the measurement accepted it. The decks now
   compare the last time point with the stop time and quit with an error
   when it falls short.

``ac lin 2`` gives one point
   This ngspice returns one row for two linear points, so the collector
   impedance at 28 and 56 GHz is taken from a 29-point sweep.

Planted fault that was not caught
   The cb bypass MIM left at the PCell's default 7 um x 7 um only lowered K
   to 1.45 (sparam, fast_cold), so it cannot stand as a stability fault. The
   planted fault is the upper base resistors drawn in rppd, which takes K to
   -0.37.

Circuit fault lost on the extracted core
   Once every row was simulated on the extracted core, a patch to the
   schematic alone no longer reached the simulated netlist. The rppd fault
   now changes both the schematic and the layout script, is rebuilt with
   ``make layout extract``, passes DRC and LVS as a designer's slip would,
   and takes K to 0.24 (tt), 0.71 (slow_hot), 0.23 (slow_cold) and -0.10
   (fast_cold) on the extracted core (``signoff run --only faults``, before
   the bypass was split).

Layout and extraction
---------------------

Off-grid vias
   The first DRC run failed V1.a to V4.a and the off-grid rules, because via
   arrays centred on their metal fell off the 5 nm grid. Every coordinate
   is now snapped to 5 nm.

Emitters that Magic leaves open
   Magic leaves each npn13G2 emitter as an unconnected node and reports one
   emitter with le and we swapped. The extraction step labels each emitter
   window on Metal1, finds the emitter's net through Magic's aliases, and
   writes one npn13G2 per drawn base with Nx equal to its windows. It
   leaves le and we out, because the kit's model scales with Nx alone. An
   emitter label could then win a net's name, so drawn labels take
   precedence.

Resistor bodies as floating nodes
   Magic makes each rsil body a node of its own, with capacitance and no DC
   path. Those capacitors (about 10 fF) are dropped, because the kit's rsil
   model already carries its body capacitance to bn. Every other capacitor
   of Magic's is copied unchanged.

Probes lost on the extracted core
   The benches probe ``xpa.xcore.xunit1.mid`` and the clamp diode as
   ``@d.xpa.xcore.xclamp.xdup...``. signoff renames inner nets only for a
   drawn cell that the deck instantiates itself, and pa_core sits inside
   anglefeed. The extracted netlist therefore keeps the schematic's dotted
   inner names (labelled in the layout) and the diode line
   ``Xclamp.XDup``, so one deck serves the schematic and the extracted core.

Collector and base wiring above the estimate
   The first drawing had 45.8 fF on col and 21.5 fF on base, against the
   15 fF and 10 fF that the schematic estimated. Combs fed at the centre
   replaced H-trees, the stacks were narrowed, and a full-width collector
   Metal2 strip 0.25 um from the mid plate was removed, which halved the
   collector-to-mid coupling. That left 24.8 fF on col and 16.5 fF on base.
   The collector trim MIM went from 25 fF to 12 fF (2.8 um square), which
   puts the collector at 59.4 + j5.7 ohm at tt (sparam, extracted) against
   60.8 + j6.1 ohm on the schematic with the estimates.

Wider upper base resistors
   The 8 um by 10.1 um resistors no longer fit between the lower and upper
   device. They stand beside each upper device, which moved up by 8.5 um.
   The longer mid strap then counted as wide metal under M2.f and needed
   0.6 um to the emitter strip, so it has a slot down its middle. The new
   Metal3/Metal4 cb bus via array overlapped the riser stack at the bypass
   (V3.a), so the bus stack stops 3 um short of it.

Local bypass over the base comb
   The four 20 um by 34 um MIMs hang below each resistor's cb end, over the
   lower device and the Metal3 base comb. Their Metal5 bottom plates add
   6.2 fF on the base, which went from 16.6 to 22.8 fF, and S11 at
   slow_cold moved from -12.75 to -12.21 dB (sparam, extracted). K and the
   gain did not move (2.08 and 13.57 dB at slow_cold). Crossing the comb
   with a TopMetal1 strap alone would save about 3 fF and was not tried.
   Two DRC slips on the way: a head stack extended to Metal4 drew a second
   Via3 array over the bus's own (V3.a, V3.b), and the last landing's Via4
   ran past the end of the Metal4 bus (V4.c1).

Lower device split in three
   The kit gives every npn13G2 instance one area factor with a 10% sigma,
   whatever its Nx, so the quiescent current that is mirrored into the lower
   devices spreads with one over the square root of their number. Each
   unit's lower device is now three Nx = 2 instances (XQlower1 to
   XQlower3), twelve in all with the same 24 emitters, so the emitter ratio
   of the bias mirror is unchanged. The upper device is still one Nx = 6
   instance.

   The three lower PCells stand in a row at a 9.05 um pitch with a 3.25 um
   plane finger between neighbours, and the upper device is centred over
   the middle one. A Metal2 bar joins the three collectors and carries the
   slotted riser to the upper emitter, the emitter strap runs across the row
   into every finger, and each lower base has its own 2 um drop to the
   Metal3 comb. The row is wider than the upper device with its resistor,
   so the unit pitch went from 25 um to 30 um. The first DRC run failed
   pSD.b at the substrate taps between units, which are now 2.6 um wide to
   keep 0.31 um to both rows. In ``signoff run signoff/pa_core.toml`` LVS
   matches 31 devices and 6 ports, and the core went from 183.3 um by
   181.7 um (33,299 um2) to 206.1 um by 181.7 um (37,451 um2).

   Magic's wiring (``make extract``) went from 273.1 fF to 299.8 fF. The
   nets that matter:

   .. list-table::
      :header-rows: 1

      * - Net
        - Before (fF)
        - After (fF)
      * - base
        - 22.8
        - 27.5
      * - each mid node
        - 13.9 to 14.3
        - 16.8 to 17.2
      * - col
        - 24.1
        - 25.6
      * - cb
        - 62.5
        - 69.4

   The collector trim MIM went from 2.8 um to 2.6 um square (12 fF to
   11 fF), which holds the collector total. The collector then sits at
   59.8 + j5.5 ohm at tt against 59.6 + j5.7 ohm before. The figures below
   come from ``signoff sim signoff/anglefeed.toml sparam power --corner C``
   on the extracted core, before and after the split, with the present
   bias generator:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gain (dB)
        - K
        - mu
        - S11 (dB)
        - Output power (dBm)
        - PAE (%)
      * - tt
        - 13.35 to 13.29
        - 2.12 to 2.07
        - 1.026 to 1.026
        - -14.73 to -14.01
        - 9.09 to 9.11
        - 21.3 to 21.3
      * - slow_hot
        - 12.37 to 12.24
        - 1.73 to 1.69
        - 1.026 to 1.026
        - -11.85 to -11.37
        - 8.22 to 8.25
        - 19.3 to 19.3
      * - slow_cold
        - 13.92 to 13.81
        - 1.99 to 1.93
        - 1.026 to 1.026
        - -12.05 to -11.53
        - 8.11 to 8.12
        - 19.6 to 19.7
      * - fast_cold
        - 13.57 to 13.50
        - 2.96 to 2.90
        - 1.026 to 1.026
        - -17.45 to -16.60
        - 10.10 to 10.12
        - 23.4 to 23.5

   Gain is the lowest from 26 to 30 GHz, K and mu the lowest from 1 to 60
   GHz, S11 the highest from 26 to 30 GHz, and output power and PAE are
   taken at the OP1dB drive. The gain fell by 0.06 to 0.13 dB and K by 0.04
   to 0.06, S11 rose by 0.5 to 0.85 dB, and output power and PAE held.
   Scratch runs at tt and slow_hot took the added wiring back out of the
   extracted netlist with negative capacitors. Without the 4.6 fF added on
   the base, S11 at slow_hot is -11.76 dB, so the base wiring accounts for
   most of the S11 change. Without the 2.9 fF added on each mid node, K at
   slow_hot is 1.71, so the mid wiring accounts for about half of the K
   change. Each gives back 0.03 to 0.04 dB of gain at slow_hot. On the
   schematic, which carries no wiring, the split and the smaller trim MIM
   lower the gain by 0.1 dB at tt and slow_hot (11.92 dB to 11.83 dB at
   slow_hot, ``signoff sim --schematic``).

   Over the power bench's 8 mismatch samples the spread did not narrow
   (output power sigma 0.41 dB before and 0.43 dB after at tt). The
   mirror's reference side is still one instance (XQdiode2), which the
   split does not touch. The worst sample's OP1dB went from 7.68 dBm to
   7.72 dBm (slow_cold, sample 4). With the rppd fault applied to this
   layout, K falls to -0.20 at fast_cold and below 1 at every corner
   (sparam, extracted).

   Two other drawings were extracted and not kept. With 3 um base drops
   and the inner fingers' Metal1 up to the plane top, the base had
   28.6 fF and each mid node 17.7 to 18.0 fF. Joining the three bases on
   Metal1 with one stack per unit gave 30.6 fF on the base, probably
   through the link's coupling to the plane fingers 0.235 um away.

Drawn bias blocks
-----------------

The three bias blocks are drawn by their own scripts, ``layout/bias_gen.py``,
``layout/current_multiplier.py`` and ``layout/cascode_bias.py``, from the
kit's PCells in the manner of the core. Each has its own configuration of
kind analog with one row at the four corners, and the amplifier's
configuration simulates all four drawn blocks. Every figure below is from
``signoff run`` on the block's configuration (extracted layout) with the
first drawings and the x29 multiplier, unless another run is named. The
README gives the figures of the CI run with the x31 multiplier.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Devices matched by LVS
     - Wiring (Magic)
     - Row, extracted, tt / slow_hot / slow_cold / fast_cold
   * - bias_gen
     - 107.0 um by 54.6 um (5,842 um2)
     - 26, and 4 shorted dummies dropped
     - 115.2 fF
     - quiescent collector current 4.626 / 4.609 / 4.590 / 4.652 mA
   * - current_multiplier
     - 190.1 um by 51.2 um (9,735 um2)
     - 4 (140 fingers), and 24 shorted dummy fingers dropped
     - 572.5 fF
     - ratio 7.287 / 7.261 / 7.241 / 7.318
   * - cascode_bias
     - 24.4 um by 11.6 um (284 um2)
     - 11 (9 units), and 2 shorted dummies dropped
     - 20.4 fF
     - cb ratio 0.7763 / 0.7739 / 0.7759 / 0.7772

Reference row
   The eight Nx = 1 references stand in one row of ten at a 7.2 um pitch,
   all the same way up, with a dummy npn13G2 at each end whose collector,
   base and emitter are strapped to gnd. Each column, dummies included, has
   the same 2 um by 1.4 um rsil ballast under its emitter, reached by a
   Metal2 strap, so every reference sees the same neighbours and the same
   emitter path. The Nx = 8 cascode stands at the row's end and takes
   refmid from a Metal2 bar over the reference collectors. The helper, its
   resistors and the three MIMs sit to the right and above, out of the row.
   Signoff accepted the shorted dummy npn and rsil and dropped them in LVS.
   The first drawing passed DRC and LVS, with the ballasts 0.31 um below the
   row's pSD and 0.5 um between the PCells' pSD edges.

   The inner nets (bias, refbase, refmid, helper, rfgnd) are labelled in
   the layout, so the benches' probes such as ``xpa.xbias.bias`` keep
   working on the extraction. The kit's rsil PCell gives 9.38 ohm for the
   2 um by 1.4 um ballast, where the schematic's comment said 9 ohm.

Placement of the bias against the core
   The references and the core's lower devices set the quiescent current
   by their ratio, so a gradient that moves one side must move the other.
   The reference row is meant to stand beside the core's row of lower
   devices, at the core's emitter density, with its long axis along the
   core's row and within about 100 um of it, and away from the output
   transformer's hot end. No top-level layout has been drawn yet, so this
   placement is not checked by any run.

Multiplier pairs
   The nmos row reads dummy XMn1 XMn1 XMn2 XMn1 XMn1 dummy, with the single
   unit amid its multiples. The pmos mirror takes two rows, a dummy, seven
   XMp2, XMp1, seven XMp2 and a dummy below, and a dummy, fifteen XMp2 and a
   dummy above. Every unit has the same orientation, and the dummies are
   shorted to their rail. XMp1 sits about 9 um below the centroid of XMp2,
   because two rows balance a gradient along the row only. The unit counts
   are constants at the top of the script, so the planted sink-units fault
   draws seven units in the layout as it does in the schematic.

   The first run failed TGO.e in 12 places. The row-wide ThickGateOx box
   reached 0.27 um past the nmos Activ, while the nmosHV PCell draws its own
   0.52 um out, which left notches 0.66 um wide and 0.25 um deep between
   the units. The row box now reaches 0.52 um past the nmos Activ and
   0.62 um around the pmos row, as the PCells draw them.

Merged multiplier fingers
   Magic writes each of the multiplier's 164 fingers as a device, 24 of them
   dummies. With that netlist in the amplifier, a nominal quiescent run took
   14.7 s against 2.6 s with the schematic (a scratch copy of signoff's deck
   with only the multiplier swapped), and the quiescent bench with 30
   samples went from 1 min 18 s to 7 min 15 s at tt. That would have put a
   whole CI run well past an hour. The multiplier is therefore simulated
   from a netlist of our own, ``build/layout/current_multiplier.extracted.spice``,
   which ``layout/merge_fingers.py`` makes from Magic's netlist (``signoff
   extract -D merged=``). Fingers with the same nets, model and size become
   one device with m equal to their count and the mean junction areas, and
   dummies whose four terminals share one net are dropped. Magic's wiring
   capacitance is kept whole. LVS matches the merged netlist against the
   schematic (4 devices), and the ratio is unchanged to five digits. The kit
   divides the threshold and mobility mismatch by the square root of m w l,
   but draws the width and length mismatch once an instance, so a merged
   device spreads somewhat more than its fingers would (design review L3).
   The mismatch rows are then judged on the harder case.

Divider from one unit
   The divider is now nine equal rppd units of 2 um by 1.725 um (about
   258 ohm), two above cb and seven below, in one row D B B T B B B T B B D
   with a shorted dummy at each end. The two top units at positions 3 and 7
   give both resistors the same centroid. Two over seven is the only split
   of nine units or fewer that keeps the ratio within 0.5% of 0.78. It gives
   516 ohm over 1,806 ohm, 401 ohm Thevenin and a ratio of 7/9 = 0.778,
   against 514 ohm over 1,820 ohm before. The unit divider holds 0.7778
   unloaded at every corner, where the earlier pair moved from 0.7785 to
   0.7812, because its two resistors had different shares of contact
   resistance, whose temperature coefficient differs from the body's. In
   the amplifier the cb ratio fell by 0.0007 to 0.0034 against the earlier
   divider, cb at tt from 1.8682 V to 1.8631 V, and at fast_cold the
   settled VSWR peak Vcb rose by 4.4 mV to 3.055 V while the lower Vce gave
   back 1.9 mV (vswr bench, fast_cold, schematic divider against drawn).
   The first drawing passed DRC, LVS and extraction. Magic gives each rppd
   body a floating node of about 0.34 fF, counted twice with the kit's own
   body capacitance, which is negligible here.

Agreement over mismatch on the drawn bias
   With the three bias blocks drawn, the same seed draws other samples,
   because the netlist's devices changed. On that draw the model's agreement
   over 30 samples at slow_cold reached 0.514 dB (sample 27), and two
   samples missed the 0.5 dB row, which the schematic's draw had met by
   3 mdB (model bench, slow_cold and fast_cold, 30 samples, extracted core
   and bias, signoff sim). The nominal figure did not move (0.444 dB), and
   the EVM over the samples at fast_cold was -28.5 dB, so the draw only
   showed how thin the margin was.

   The agreement misses at the slow corners because the gain at the OP1dB
   drive sits 0.5 dB above the straight line through the two fit points, a
   class-AB expansion that shrinks with more quiescent current. Driving iref
   at 180, 200, 220 and 240 uA in the same configuration gave 0.503, 0.444,
   0.367 and 0.291 dB at slow_cold (nominal). The multiplier now has 31
   pmos units in XMp2 where it had 29, 7% more reference current for the
   same 200 uA into the pin. Run as 213.8 uA into the x29 multiplier, which
   gives the same reference current, the agreement over the 30 samples was
   at most 0.479 dB (sample 27), 21 mdB inside the row. The quiescent
   current at tt rose from 4.63 to 4.96 mA and the quiescent power from
   18.1 to 19.1 mW (quiescent bench, extracted core and bias), inside the
   20 mW target. Two more units would take the agreement near 0.45 dB over
   the samples, but the quiescent power to about 19.7 mW and the PAE at
   slow_cold near its 17% target, so 31 was kept.

   The lower pmos row keeps XMp1 amid 14 units of XMp2 and the upper row
   takes the other 17, two more than before. The first drawing of that
   failed LVS twice: the longer row's ends left the shorter row's out bus
   and vccb rail short of the joining bars at the block's ends, so the
   lower row's drains were open and its sources reached vccb only through
   the well. Both now run out to the longer row's ends. The block grew to
   10,864 um2 with 604.2 fF of wiring, and its ratio reads 7.82 at worst
   against 31/4 = 7.75 (``signoff run signoff/current_multiplier.toml``,
   row window now 7.52 to 7.98).

What the drawn bias moved
   The table sets the CI run on the schematics (commit 8cf7dc9, x29
   multiplier) against the drawn blocks, first with the same x29 multiplier
   (signoff sim on the merged blocks, this round) and then as signed with
   x31 (fresh-clone CI run). Mismatch figures are over the 30 locked
   samples, which the drawn netlist draws differently.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Schematics, x29
        - Drawn, x29
        - Drawn, x31 (signed)
      * - Quiescent current at tt
        - 4.63 mA
        - 4.63 mA
        - 4.96 mA
      * - Its spread, sigma over mean
        - 5.04%
        - 4.53% (4.41% over 100)
        - 4.51%
      * - Bias loop overshoot, worst corner
        - 5.2%
        - 5.9% (bias_gen alone drawn, tt)
        - 6.3%
      * - EVM over mismatch, fast_cold
        - -29.5 dB
        - -28.5 dB
        - -29.9 dB
      * - Agreement over mismatch, worst
        - 0.497 dB
        - 0.514 dB (missed)
        - 0.478 dB
      * - Quiescent power at tt
        - 18.1 mW
        - 18.1 mW
        - 19.1 mW

   The drawn blocks leave every DC figure within a few parts in 10^4,
   because the extraction adds capacitance only. The cb ratio fell from
   0.778 to 0.776 at tt with the unit divider. The overshoot grew by about
   one point with the reference row's wiring capacitance. The mismatch
   figures moved with the new draw, not with the layout, and the agreement
   row's miss on that draw is what moved the multiplier to 31 units.

Crossed corners
---------------

The locked corners move the transistors and the passives together (ss with
wcs, ff with bcs) and give each one supply and temperature. ``make crossed``
runs the short benches once at the corners that cross them inside the
specification's ranges (2.3 to 2.5 V, -20 to 85 C). It uses
tools/crossed_corners.toml, which includes signoff/anglefeed.toml whole and
adds five corners, so the rows are the same as in sign-off. The file sits
outside signoff/ to keep these runs out of CI, and the sign-off corners are
unchanged. Every figure of every run goes to runs/crossed-corners.csv with
its ngspice status and the verdict of the rows that name it, and signoff's
own line for each row is kept as a comment above the table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Transistors (process, hbt)
     - res and cap
     - Supply
     - Temperature
   * - slow and cold
     - slow_cold (locked), not run again
     - ss, wcs
     - wcs
     - 2.3 V
     - -20 C
   * - fast and hot at the low supply
     - fast_hot
     - ff, bcs
     - bcs
     - 2.3 V
     - 85 C
   * - slow transistors, fast passives
     - slow_hot_fast_rc
     - ss, wcs
     - bcs
     - 2.3 V
     - 85 C
   * - fast transistors, slow passives
     - fast_cold_slow_rc
     - ff, bcs
     - wcs
     - 2.5 V
     - -20 C
   * - fast transistors, slow passives, hot
     - fast_hot_slow_rc
     - ff, bcs
     - wcs
     - 2.5 V
     - 85 C
   * - slow transistors, fast passives, cold
     - slow_cold_fast_rc
     - ss, wcs
     - bcs
     - 2.3 V
     - -20 C

The benches are sparam, quiescent, startup, kick, power and the model
bench. They drive the whole amplifier, so each run covers every block, with
the core as its extracted netlist and the other blocks as schematics. The
transformer is lumped R, L, K and C with no kit model and no temperature
coefficient, so no corner reaches it and its bench was not run. The vswr
bench was not run, because its rows are specified at fast_cold alone, and
``--samples 0`` leaves out the mismatch row.

The supply and temperature of each passive crossing were picked from a
scratch sweep of the four pairs (signoff sim of the five transistor
benches, resistive mirror, extracted core). Slow transistors lose the most
gain at 2.3 V and 85 C. Fast transistors have the largest gain at 2.5 V and
-20 C and the lowest K at 2.5 V and 85 C, so both are run. With the
emitter-count mirror the quiescent current is lowest for slow transistors
with fast passives at 2.3 V and -20 C, so that corner was added too.

Results
   The first run, with the resistive mirror, missed the EVM row at fast_hot
   (-23.2 dB), where the stage expanded by 3.8 dB at the OP1dB drive. The
   mirror now takes its ratio from emitter count (see the core notes), and
   the run of ``make crossed`` on that design meets every row that gates at
   every crossed corner. The quiescent collector current spreads from
   4.02 mA (slow_cold_fast_rc) to 5.94 mA (fast_hot_slow_rc). The table
   gives the worst figure of each row over the five crossed corners
   (runs/crossed-corners.csv, extracted core). The quiescent and
   function_tt rows are specified at tt alone, so their figures here only
   show the spread.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - Worst, crossed
        - Corner
        - Status
      * - op1db, function_tt
        - at least 7 dBm
        - 8.97 dBm
        - slow_cold_fast_rc
        - met
      * - pae
        - at least 15%
        - 20.4%
        - fast_hot_slow_rc
        - met
      * - gain
        - at least 7 dB
        - 10.42 dB
        - slow_hot_fast_rc
        - met
      * - gain_spread
        - at most 17 dB
        - 16.55 dB
        - fast_cold_slow_rc
        - met
      * - stability (K)
        - above 1
        - 1.23
        - fast_hot_slow_rc
        - met
      * - stability_mu
        - at least 1
        - 1.021
        - fast_hot_slow_rc
        - met
      * - startup
        - at most 5%
        - 0%
        - every corner
        - met
      * - quiescent (tt)
        - at most 30 mW
        - 18.6 mW
        - fast_hot_slow_rc
        - met
      * - iref_headroom
        - at least 0.35 V
        - 0.59 V
        - slow_cold_fast_rc
        - met
      * - clamp_current
        - at most 1 uA
        - 3.4 pA
        - fast_hot_slow_rc
        - met
      * - base_droop
        - at most 20 mV
        - 7.5 mV
        - slow_hot_fast_rc
        - met
      * - ring_down
        - at least 20 dB
        - 64.0 dB
        - slow_cold_fast_rc
        - met
      * - model_agreement
        - at most 0.5 dB
        - 0.42 dB
        - slow_cold_fast_rc
        - met
      * - evm
        - at most -25 dB
        - -27.7 dB
        - fast_hot
        - met
      * - s11 (stretch)
        - at most -10 dB
        - -13.0 dB
        - slow_cold_fast_rc
        - met
      * - pae_backoff (stretch)
        - at least 8%
        - 6.82%
        - fast_hot_slow_rc
        - missed

PAE backed off at the crossings with slow passives
   The power bench sets its drive from the small-signal gain, so a corner
   with more quiescent current and more gain is driven less hard and
   expands less. At fast_hot_slow_rc (5.94 mA) the stage gives 2.34 dBm
   6 dB below the OP1dB drive, for 6.82%, while fast_hot (4.77 mA) gives
   2.85 dBm for 8.36% (power bench, ``make crossed``). The stretch row
   gates nothing.

Results on today's bias
   ``make crossed`` was run again on the beta-helper bias with the current
   multiplier and 200 uA into iref (runs/crossed-corners.csv, extracted
   core, eight benches at five corners, 4.4 minutes on five workers, alone
   on the machine). Every row that gates is met at every crossed corner, so
   nothing needed mending. The only miss is the stretch row for PAE 6 dB
   below the OP1dB drive, at every crossing, as at the sign-off corners. The
   quiescent collector current now spans 4.55 mA (slow_cold_fast_rc) to
   4.69 mA (fast_hot_slow_rc), against 4.02 to 5.94 mA with the
   emitter-count mirror, and the worst EVM is -28.3 dB at fast_hot
   (2.3 V, 85 C), where it was -27.7 dB. The table gives the worst figure of
   each row over the five crossed corners.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - Worst, crossed
        - Corner
        - Status
      * - op1db
        - at least 7 dBm
        - 8.46 dBm
        - slow_cold_fast_rc
        - met
      * - pae
        - at least 15%
        - 18.4%
        - slow_cold_fast_rc
        - met
      * - gain
        - at least 7 dB
        - 10.62 dB
        - slow_hot_fast_rc
        - met
      * - gain_spread
        - at most 17 dB
        - 15.65 dB
        - fast_cold_slow_rc
        - met
      * - stability
        - at least 1
        - 1.55
        - fast_hot_slow_rc
        - met
      * - stability_mu
        - at least 1
        - 1.026
        - fast_cold_slow_rc
        - met
      * - startup
        - at most 5%
        - 0%
        - every corner
        - met
      * - quiescent
        - at most 30 mW
        - 18.9 mW
        - fast_cold_slow_rc
        - met
      * - quiescent_target
        - at most 20 mW
        - 18.9 mW
        - fast_cold_slow_rc
        - met
      * - iref_headroom
        - at least 0.35 V
        - 1.32 V
        - slow_cold_fast_rc
        - met
      * - multiplier_headroom
        - at least 0.45 V
        - 0.58 V
        - slow_cold_fast_rc
        - met
      * - bias_overshoot
        - at most 25%
        - 6.1%
        - fast_hot
        - met
      * - clamp_current
        - at most 1 uA
        - 3.5 pA
        - fast_hot_slow_rc
        - met
      * - base_droop
        - at most 20 mV
        - 5.9 mV
        - slow_hot_fast_rc
        - met
      * - ring_down
        - at least 20 dB
        - 64.0 dB
        - slow_cold_fast_rc
        - met
      * - model_agreement
        - at most 0.5 dB
        - 0.43 dB
        - slow_cold_fast_rc
        - met
      * - evm
        - at most -25 dB
        - -28.3 dB
        - fast_hot
        - met
      * - s11 (stretch)
        - at most -10 dB
        - -12.2 dB
        - slow_cold_fast_rc
        - met
      * - pae_backoff (stretch)
        - at least 8%
        - 6.42%
        - slow_cold_fast_rc
        - missed


