Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each row below is a case they worked through by
hand, the fix that went into the plan, and what covers it in this project now.
Rows R1 to R13 come from that review. Row M1 comes from a second reading of
the plan, where nothing was simulated. Rows V1 to V4 come from a reading of
the landed circuit's waveforms, rerun with only the step, the run length, the
drive or the load phase changed. Rows C1 to C8 come from a review of the changed plan
(the stiffer cb divider, the bench method and the drawn core) by a reader who
had only the requirements and the changed plan. That reader worked by hand and
on a one-unit stand-in of the reader's own, not on this project's netlists, so
its figures show mechanisms rather than this design's values. Rows D1 to
D7 come from a review of the last changes (the mirror ratio set by emitter
count, the model bench, the model fault and the records outside CI) by a
reader who had only the requirements and a summary of those changes. That
reader rebuilt the bias generator from the kit's models, ran it at DC over
the corners and over 120 mismatch samples, and had no RF netlist. Rows S1 to
S4 come from a rerun of the design that first signed off, over 30 mismatch
samples, at finer steps and beyond the specification, with the landed
decks and only the samples, step, run length, drive or load changed. Rows B1
to B6 come from a review of the changed plan (the beta-helper bias with its
current multiplier, the split core, and the bias_loop and multiplier
benches) by a reader who had only the requirements and the changed plan.
That reader built a stand-in of its own from the kit's models, with an
untuned RF part, and opened the bias loop by double injection. Rows T1 to T6
come from a rerun of the mismatch-hardened design as it landed, with the
landed decks and only the step, drive, load phase, run length or seed
changed. Rows U1 to U7 come from a review of the changed measurement plan
(the reference fed into the pin, vntol, the resistor copy, the two-halving
rule and the overdrive rating) by a reader who had only the requirements
and the changed plan. That reader worked by hand and on a stand-in of its
own (four cascode units of npn13G2 and rsil at the bcs corners, with no
bias blocks or transformer), so its figures show how a rule behaves, not
this design's values.
Row P1 comes from the review of the plan for the drawn bias and the
EM-solved passives. Rows L1 to L5 come from a review of the drawn bias
blocks by a reader who had only the requirements, the changed plan and the
project's files (layouts, schematics, configurations and benches). That
reader built the layouts, read the drawn instances back from the GDS, and
ran the block configurations, scratch decks of the multiplier alone and the
patched multiplier in the amplifier at slow_cold and slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A diodevss_2kv stack from the output pad to gnd cannot be stacked
       (its anode is the substrate), and one junction at the 0 V pad conducts
       about 0.84 mA at a 0.75 V peak at 85 C, which costs OP1dB and PAE.
     - high
     - Only diodevdd_2kv from the pad to vcc, reverse-biased by 0.9 V or
       more. The grounded secondary carries discharge of either sign.
     - Rows ``clamp_current`` (power bench) and ``clamp_current_vswr`` (vswr
       bench), at most 1 uA of conduction current. LVS of the drawn core in
       signoff/pa_core.toml, which matches the diodevdd_2kv from rfout to
       vcc and catches the planted ``clamp_vcc_strap`` fault.
   * - R2
     - Coupled coils without C12 give 1.2 dB of loss. With Q = 12 and C12
       at the 56 GHz trap the loss is 1.5 to 1.8 dB at the planned loads, so
       the pad got 6.9 dBm at slow_hot.
     - high
     - Loss budget 1.3 to 1.5 dB, k 0.75 to 0.8, L 170 to 220 pH, C12 60 to
       95 fF, winding DC resistance at most 1 ohm.
     - transformer bench (``loss_db``, ``notch_ghz``), row
       ``transformer_loss``, and the op1db row at slow_hot.
   * - R3
     - A 70 to 100 ohm collector load cannot deliver the collector power from
       a 1.05 V swing (6.5 dBm at the pad at slow_hot for 85 ohm).
     - high
     - Collector load of 60 to 65 ohm real part, alpha 0.3 to 0.5.
     - sparam bench (``zcol_re_ohm``, ``zcol_im_ohm`` from a current
       injection at 28 GHz, ``z2_deg`` at 56 GHz) and the op1db row.
   * - R4
     - Rapp and Saleh fits have no solution for an expanding stage and put a
       pole in AM-PM near the OP1dB drive.
     - high
     - Complex polynomial gain G0 (1 + c1 x^2 + c2 x^4) from one linear
       solve.
     - Not built yet: the model and its tests with an expanding and a
       sign-changing synthetic amplifier come with the model bench, and the
       model rows are on the pending list.
   * - R5
     - Saturated upper devices draw up to 2 mA out of cb at the
       high-impedance phase and avalanche pushes current in at the reactive
       phases. A divider of several kohm lets cb move by 0.1 to 0.4 V in
       steady state, and the 1.4 ns run sees a quarter of it.
     - medium
     - Resistive divider of 1 kohm Thevenin or less, at least 4 pF at the
       upper bases. The benches print the cb shift and the signed upper base
       current, and a 30 ns run records the steady state.
     - vswr bench (``cb_shift_mv``, ``ib_upper_ua``), row ``cb_shift``, and
       ``make rugged-long`` (runs/rugged-long.csv). Most of the sag first
       seen was a simulator artefact (V1). The divider is now 400 ohm at a
       ratio of 0.78 (V2).
   * - R6
     - Near 56 GHz the trap hides the collector from both ports, so Rollett K
       can pass while the collector oscillates.
     - medium
     - A 1 ps current kick into col must decay by 20 dB within 1 ns at every
       corner.
     - kick bench (``ring_decay_db``), row ``ring_down``.
   * - R7
     - A follower that carries only the PA base current makes the quiescent
       current follow the square root of beta and droops 40 mV at the OP1dB
       drive.
     - medium
     - Standing current of at least 0.3 mA through rppd, droop counted with
       the follower's Vbe change.
     - quiescent bench (``icq_ma`` at every corner), power bench
       (``base_droop_mv``), row ``base_droop``.
   * - R8
     - The 19% PAE target assumed ideal waveforms. At 0.84 of the ideal
       efficiency the core draws 12 mA and PAE falls to 15 to 16.5%.
     - medium
     - Target 17% at slow_hot, core 12 mA, bias 1.0 mA, gain of at least
       10 dB at slow_hot.
     - pae row at every corner.
   * - R9
     - The bare cascode gives 21 to 27.5 dB over the corners, a spread too wide
       for the gain window and too much gain at fast_cold for K.
     - medium
     - Gain set by resistive stabilisation, at least 10 dB at slow_hot and at
       most 17 dB at fast_cold, K at least 1.2 with mu above 1 at fast_cold.
     - sparam bench at every corner, rows ``gain``, ``gain_spread``,
       ``stability`` and ``stability_mu``.
   * - R10
     - A third 50 ohm port used to read the collector impedance loads the
       collector and spoils gain, K and S11 in the same run.
     - low
     - A separate AC run with a current injected at col.
     - sparam bench.
   * - R11
     - A transient's phase taken against the port voltage differs from
       S21's reference by up to 18 degrees at -10 dB S11.
     - low
     - Phases against the source's open-circuit voltage.
     - ``measure.waveform.fundamental`` and its tests (a sine source reads
       -90 degrees), power bench ``gain_phase_deg``.
   * - R12
     - A start-up deck that inherits the RF time step needs about 10^7
       steps.
     - low
     - A start-up bench with its own step of at most 1 ns.
     - startup bench (1 ns step, about 6 s a corner).
   * - R13
     - The reason given for the cb ratio was reversed.
     - low
     - A higher ratio lowers the upper Vcb and raises the lower Vce.
     - vswr_vcb and vswr_vce rows.
   * - M1
     - The model's monotonicity check rejects a normally compressing
       amplifier. With no compression at the -6 dB point and 2.4 dB at the
       +3 dB point the fitted output peaks near +2.5 dB, so any compression
       above about 1.8 dB at +3 dB trips the check.
     - medium
     - The model bench must require a monotonic output only up to the largest
       sample in the EVM run, and fail if any sample lies beyond the fitted
       output peak or the +3 dB drive.
     - The model bench (``model.evm.check_support``) stops with an error
       when the largest EVM sample lies beyond the fitted output peak or the
       +3 dB drive. tests/test_model.py trips both limits.
   * - V1
     - The vswr bench's peak was not converged in time step: 3.03, 3.15 and
       3.21 V at T/100, T/200 and T/300 (fast_cold, phase 0), with runs at
       T/400 and near phase 315 stopping with 'timestep too small'. The cause
       is the npn13G2 epi charge (qco) in ngspice 45, which adds a false base
       current in deep saturation that grows as the step shrinks.
     - high
     - The power and vswr decks zero qco on every npn13G2 model after each
       reset (1e-18 C in the kit, at most about 13 uA of real current),
       read it back, and run at T/200 with gear and reltol 1e-4. A run whose
       transient ends early quits with an error.
     - Convergence table in doc/design_notes.rst (vswr bench, extracted
       core, fast_cold: every peak moves by at most 3.4 mV from T/200 to
       T/400); rows
       ``vswr_vcb``, ``vswr_vce`` and ``cb_shift``.
   * - V2
     - Settled at fast_cold, the peak Vcb was 3.42 V at phase 0 and 3.76 V
       at phase 315, with cb 267 mV low. With V1 fixed the old 1 kohm
       divider at 0.697 still reads 3.46 V at phase 315, because the
       collector reaches 5.2 V while cb sits at 1.74 V, and the worst phase
       (near 292.5 degrees) lies between the bench's four.
     - high
     - Divider of 400 ohm at a ratio of 0.78. The vswr bench sweeps the
       load in 22.5-degree steps, and the long runs refine to 5 degrees near
       the worst phase.
     - Rows ``vswr_vcb`` and ``vswr_vce`` (16 phases at fast_cold) and
       ``make rugged-long`` (runs/rugged-long.csv, 30 ns at tt, slow_hot and
       fast_cold, 24 phases). The settled peak Vcb on the extracted core
       is 3.14 V at 280 degrees at fast_cold and 2.85 V at tt.
   * - V3
     - Each 10 ohm upper base resistor (rsil, 2 um wide) carries about
       6.6 mA rms at the worst VSWR phase at 85 C, and the resistor model
       printed jmax warnings.
     - medium
     - rsil 8 um by 10.1 um, 23 contacts at 0.3 mA each from the process
       specification (6.9 mA). The jmax warnings came with the false base
       current of V1, and the vmax warnings come only from first Newton
       iterations of an operating point.
     - The sizing reason beside XRcb1 to XRcb4 in spice/pa_core.spice and the
       design notes (upper base resistor current, resistor model warnings).
   * - V4
     - The stage expands before it compresses. On the schematic, a drive
       sweep (40 periods, last ten) put the gain at the OP1dB drive 0.96 dB
       above the small-signal gain at tt and 1.67 dB above it at fast_cold,
       with only slow_cold compressed (0.25 dB), and the true 1 dB
       compression point 4 to 6 dB higher in output power. AM-PM at 3 dB
       above the OP1dB drive was -14 degrees at fast_cold. A model that
       assumes compression alone misfits, and AM-AM sets most of the EVM.
     - medium
     - The polynomial model of R4 with the support rule of M1, fitted at
       every corner on the extracted core, and a drive sweep to 6 dB above
       the OP1dB drive recorded for the datasheet.
     - Rows ``model_agreement`` and ``evm`` (model bench, every corner);
       ``make sweep`` (runs/sweep.csv, extracted core).
   * - C1
     - The plan's aims of 3.2 V for the peak Vcb and 1.3 V for the lower Vce
       cannot both be met by the cb ratio, because it trades one for the
       other and the settled figures at 0.78 are 3.19 to 3.24 V and 1.29 V.
       The lower Vce is 0.11 V under the process specification's least
       BVceo of 1.4 V.
     - medium
     - None in this phase: both stay inside the specification's 3.5 V and
       1.5 V. The ratio sweep is recorded in the design notes, and a lower
       second-harmonic alpha, which would lower the collector peak, was not
       tried.
     - Design notes (peak Vcb set by the cb ratio); rows ``vswr_vcb`` and
       ``vswr_vce``; runs/rugged-long.csv.
   * - C2
     - A sweep in 45-degree steps never runs the worst phase near 292.5
       degrees, where the peak Vcb rises steeply from 270. On the stand-in
       the 45-degree grid read 54 mV low and a 22.5-degree grid 20 mV low.
     - medium
     - The vswr bench steps by 22.5 degrees, and ``make rugged-long`` adds
       5-degree steps from 275 to 310.
     - Rows ``vswr_vcb`` and ``vswr_vce``; runs/rugged-long.csv.
   * - C3
     - A model bench that runs its own transients at 3 dB above the OP1dB
       drive saturates the devices, and with the kit's qco its output moved
       by 0.17 dB from T/100 to T/1600 on the stand-in, half of the 0.3 dB
       agreement aim.
     - medium
     - Every transient that can saturate zeroes qco in the same way, and the
       model bench must use the same settings as the power bench.
     - Not built yet: the model bench is on the pending list with this
       requirement.
   * - C4
     - Magic does not extract the clamp diode, and the extracted netlist
       adds the diode's line itself, so a clamp strap missing in the layout
       could pass the simulation.
     - medium
     - signoff's LVS of the core runs the kit's KLayout deck, which
       extracts diodevdd_2kv, so a missing strap fails LVS. A planted layout
       fault leaves out the clamp's vcc via stack.
     - Fault ``clamp_vcc_strap`` in signoff/pa_core.toml, caught by lvs.
   * - C5
     - Capacitance-only extraction shows no inductance. On the stand-in
       about 90 pH between the cb bypass and the upper base made the
       collector resistance negative near 60 GHz. In this design 25 pH in
       series with the single 4 pF bypass took K from 3.78 to 1.52 at
       slow_cold and 50 pH took it below 1 (schematic scratch runs).
     - high
     - The bypass is four 1 pF MIMs, one drawn at the cb end of each
       unit's resistor. With 10 pH local and 50 pH of bus between units, K
       stays at 3.78.
     - Design notes (inductance at the cb bypass), with the drawn
       connection's estimated inductance; rows ``stability`` and
       ``ring_down`` on the extracted core, which cannot see inductance.
   * - C6
     - The check that the project's netlist holds at least half of Magic's
       capacitance would pass a netlist that dropped the coupling
       capacitors.
     - low
     - The extraction step copies every capacitor of Magic's unchanged
       except those on rsil body nodes (about 10 fF, already in the kit's
       resistor model), and prints its total.
     - ``make extract`` (layout/extract_core.py); pex item of both
       configurations.
   * - C7
     - The plan's 50 mV cb sag is missed at tt (75 mV settled), and the
       sag grows as the supply falls, which no run measured.
     - low
     - Recorded as unmet at tt. ``make rugged-long`` runs slow_hot too.
     - runs/rugged-long.csv (``cb_shift_mv`` at tt, slow_hot and
       fast_cold). The settled sag on the extracted core is
       35 mV at fast_cold, 60 mV at tt and 97 mV at slow_hot.
   * - C8
     - A transient that aborts can still write a waveform that looks whole,
       and a qco guard that only fails when no model is found would pass a
       partial change.
     - low
     - The decks quit unless the last time point reaches the stop time,
       stop if the number of npn13G2 models differs from the number of
       instances, and read qco back after each change.
     - bench/power.sp and bench/vswr.sp; tools/rugged_long.py records
       ngspice's status on every row.
   * - D1
     - The bias reference is three single instances (XQdiode1, XQdiode2 and
       the follower), each with the kit's 10% area mismatch, against four
       core instances. Over 120 DC mismatch samples the quiescent current
       spreads with a sigma of 16% in its logarithm, so at fast_cold the
       2.5% point is 3.3 mA, below the current at which the old mirror
       failed the EVM at a crossed corner. The mismatch row runs OP1dB at
       tt only.
     - medium
     - Not fixed in this phase. More reference instances at the core's
       current density need more than the 200 uA that iref gives, so a
       current multiplier, which is a new block. The model bench was run
       over 8 mismatch samples at fast_cold: the EVM ranges from -31.8 to
       -25.1 dB, inside the row, and the gain at 28 GHz from 13.1 to
       15.5 dB. The item stays on the pending list.
     - ``signoff sim signoff/anglefeed.toml model --corner fast_cold
       --samples 8`` (scratch run, extracted core); pending row
       ``bias_mismatch``; row ``op1db_mismatch`` (8.50 dBm at tt).
   * - D2
     - With the emitter-count mirror the quiescent current rises from cold
       to hot and follows the rppd of XRstanding, so its lowest crossed
       corner is ss transistors with bcs passives at 2.3 V and -20 C
       (4.02 mA), which ``make crossed`` did not run.
     - medium
     - That corner (slow_cold_fast_rc) was added to ``make crossed``. Every
       row that gates is met there, with EVM -39.6 dB and agreement
       0.42 dB.
     - runs/crossed-corners.csv (extracted core).
   * - D3
     - The model fault then planted, the base feed resistor typed ten times
       long, failed the agreement row at slow_cold by 0.11 dB, only 0.15 dB
       beyond the unfaulted figure, so the catch rested on the fit rather
       than on the slip.
     - medium
     - The planted model fault is now XQdiode1 with three emitters where
       two are meant. The quiescent current falls by about 30%, and the
       EVM row fails with a figure at every corner, at -21.6 dB at
       fast_cold against -28.1 dB unfaulted and -25.1 dB for the worst of
       8 mismatch samples.
     - faults check of ``signoff run signoff/anglefeed.toml``
       (``reference_diode_emitters``).
   * - D4
     - XRbase (1.47 kohm) cancels only about 60% of the base-current error,
       which would need 24 times the feed resistor (2.45 kohm). The
       residual is -2% in quiescent current at slow_hot. The follower
       carries 0.37 mA at tt, not 0.3 mA.
     - low
     - No change. A 2% residual is small against the corner spread. The
       device comment gives the follower's 0.3 mA at slow_hot (0.31 mA),
       its lowest corner.
     - quiescent bench (``icq_ma`` at every corner).
   * - D5
     - The summary's values (215 pH, k = 0.80, 88 fF) put the transmission
       zero at 54.5 GHz, not 56 GHz.
     - low
     - No change. The summary left out the 40 pH uncoupled leakage
       sections and the collector's capacitance, and the transformer bench
       measures the loaded trap at 56.02 GHz.
     - transformer bench (``notch_ghz``, CI run).
   * - D6
     - Setting qco to zero changed a hard-driven common-emitter stage by
       0.0085 dB, so it seems to change the transistors for no gain, and
       the model bench's transistors would differ from the OP1dB bench's.
     - low
     - No change. The power bench zeroes qco the same way, so both benches
       simulate the same transistors and read 8.11 dBm at slow_cold in the
       CI run. The change is for deep saturation (V1), which a stage that
       does not saturate does not show.
     - rows ``op1db`` and ``model_agreement`` at every corner.
   * - D7
     - A memoryless model gives the same IM3 at any tone spacing, while the
       circuit's slow nodes (self-heating near 30 MHz, the cb node near
       100 MHz, the follower emitter near 1.7 GHz) put 400 MHz between
       them, where memory effects would show.
     - low
     - The datasheet states both records as memoryless-model estimates and
       names the slow nodes. A transistor two-tone at tt and fast_cold is
       now recorded by ``make linearity`` (S2).
     - doc/datasheet.md, linearity estimates.
   * - S1
     - Over 30 mismatch samples at fast_cold the EVM ran from -36.8 to
       -21.2 dB, 7 samples beyond -25 dB, with the gain at 28 GHz from 11.0
       to 16.3 dB. OP1dB fell to 7.34 dBm at slow_cold and PAE to 16.8% at
       slow_hot over 30 samples. The quiescent current rested on single
       instances and spread by about 16%, and the EVM moves by about 0.4 dB
       a percent of it.
     - high
     - A beta-helper mirror of eight reference instances at the core's
       emitter density, cascoded on cb, fed by an nmos and pmos current
       multiplier (a new block) from iref. The core's lower devices are
       split into 12 instances. The ratio is 3 by emitter count, and the
       quiescent current at fast_cold rose from 4.44 to about 5.0 mA.
     - Locked rows ``op1db_mismatch_slow``, ``pae_mismatch_slow``,
       ``stability_mismatch``, ``evm_mismatch`` and
       ``model_agreement_mismatch``; project rows ``icq_spread`` (sigma at
       most 5% of the mean at tt), ``evm_mismatch_margin`` (-27 dB in every
       sample at fast_cold) and ``multiplier_spread``, all over 30 samples.
   * - S2
     - The model was exact only at its fit points: against the EVM of a
       lookup table of the transistors' own sweep it was 1.0 dB optimistic
       at tt and 6.4 dB pessimistic at slow_cold, its IM3 was 1.8 dB
       pessimistic at fast_cold against a transistor two-tone, and its
       agreement reached 0.89 dB over 30 samples at fast_cold.
     - high
     - The basis is chosen on the whole drive sweep by ``make
       model-basis`` and is now ``|x|^2`` and ``|x|^3``, with the fit points
       and the support rule unchanged. No two-term basis fitted at -6 and
       +3 dB reaches the 0.3 dB aim, because at the slow corners both fit
       points sit near S21 while the stage expands between them. ``make
       linearity`` records the model against the lookup table and against
       a transistor two-tone.
     - Rows ``model_agreement`` and ``model_agreement_mismatch``;
       runs/model-basis.csv and runs/model-linearity.csv; the pending row
       ``model_agreement_aim``.
   * - S3
     - With qco zeroed the vswr figures still moved with the step: at
       fast_cold, phase 280, 840 periods, the peak Vcb read 3.137, 3.140,
       3.188 and 3.190 V from T/200 to T/1600, and the upper base current
       doubled from T/400 to T/800. At 3 dB overdrive at fast_hot it did not
       level.
     - high
     - ``make saturation-step`` ran one saturated cascode unit with each
       VBIC charge, self-heating and avalanche term of the upper device off
       in turn, from T/100 to T/1600. No term carries a false current, and
       the forced unit converges by T/800, so the error is the circuit's
       own exit from saturation being under-resolved. The power, vswr and
       model transients run at T/800, where each of the next two halvings
       moves every peak and the cb shift by under 5 mV at fast_cold.
     - runs/saturation-step.csv and the convergence tables in the design
       notes; rows ``vswr_vcb``, ``vswr_vce`` and ``cb_shift``; ``make
       rugged-long`` at T/800 (runs/rugged-long.csv).
   * - S4
     - Beyond the specification the settled peak Vcb reached 3.49 V at
       fast_cold and 3.60 V at fast_hot with the drive 3 dB above the OP1dB
       drive, and more at finer steps. The datasheet gave no maximum input
       power.
     - medium
     - ``make overdrive`` is built to record the settled peak Vcb and lower
       Vce at the worst load phase at 3.6:1 against drive at fast_cold and
       fast_hot (ff, 2.5 V, 85 C), and to print the largest drive that
       stays within 3.5 V and 1.5 V at both. The record itself was not
       completed, so no maximum input power is given yet.
     - tests/test_overdrive.py on generated cases; the pending row
       ``overdrive_record``.
   * - B1
     - The first bias_loop bench stepped the reference current by 2% and read
       the overshoot between 2 and 3 ns only. A loop slowed to a 218 MHz
       crossover with 24 degrees of margin (standing load 60 kohm and 6 pF
       on the helper's emitter, reader's stand-in) read -0.06% there while
       it overshot by about 60% over 12 ns.
     - medium
     - The bench now draws a 20 uA load step out of the helper's emitter
       and watches the recovery for 40 ns. The reference current stays put,
       so self-heating does not drift the node. In scratch copies opened at
       XRcomp (1 kH and 1 F, tt) the bench read 5.1% at 67 degrees of
       margin, 13% at 55, 42% at 25 and 56% at 16, and the row allows 25%.
     - bias_loop bench, row ``bias_overshoot`` at every corner; the
       opened-loop figures in the design notes (bias loop).
   * - B2
     - The reference devices sat at two Vbe, 1.62 V at tt, 1.72 V at
       slow_cold and 1.69 V at fast_cold, above the kit's 1.6 V Vce rating,
       and the helper at 1.65 V at fast_cold. The Vce difference against
       the core's lower devices (about 1.0 V) also shifted the ratio through
       the Early effect.
     - medium
     - A cascode XQcascode (Nx = 8) on cb holds the reference near 1.0 V,
       and 1.5 kohm in the helper's collector holds it near 1.4 V at
       fast_cold. The quiescent current rose by 6% with the cascode, and the
       multiplier went from 31 to 29 units to keep it near 5.0 mA.
     - quiescent bench (``icq_ma``, ``pdc_mw``); row ``quiescent_target``.
   * - B3
     - The plan did not say whether the PAE figure counts vccb. With the
       bias's 1.9 mA from vccb counted, a hand budget at 17% core
       efficiency gives 14.2%, below the 15% limit.
     - medium
     - No change. The power bench counts vcc, vccb and iref (it always
       has), and the measured PAE is given in the design notes with the
       bias included.
     - rows ``pae``, ``pae_mismatch_slow`` and ``pae_target``.
   * - B4
     - The iref headroom row guards a node that never binds (1.31 V at
       slow_cold). The node that binds is XMp2's drain at the reference,
       with 0.58 V across it against a saturation voltage of 0.27 V, and
       mult_headroom_v had no limit.
     - low
     - Row ``multiplier_headroom``, at least 0.45 V at every corner.
     - multiplier bench (``mult_headroom_v``).
   * - B5
     - The multiplier bench might take its ratio against the nominal
       200 uA, while the 100 kohm source gives 213 to 216 uA into the pin.
     - low
     - No change. The bench divides the sensed output current by the whole
       current of the reference source (i(Vref)), which carries both the
       200 uA source and the 100 kohm path.
     - multiplier bench (``mult_ratio`` near 7.28 at tt against 29/4).
   * - B6
     - The planted fault's catch was shown only at fast_cold and tt.
     - low
     - The locked EVM row runs at every corner, so the fault run must give
       a figure at each of them. Once the reference was cascoded, six units
       in XMn1 missed the row by only 0.3 dB (-24.7 dB at fast_cold), and
       eight tripped the support rule at slow_hot, which leaves the row
       unmeasured. The fault now draws seven units. In a scratch copy
       (extracted core, T/200) it read -23.1, -22.7, -26.2 and -22.6 dB at
       tt, slow_hot, slow_cold and fast_cold.
     - faults check of ``signoff run signoff/anglefeed.toml``
       (``multiplier_sink_units``).
   * - T1
     - On the split core the vswr bench at fast_cold stopped with
       'timestep too small' about 0.1 ns into the run at T/1600 and T/3200
       near the worst phases (280 and 292.5 degrees), on a lower device's
       internal emitter, so convergence over two halvings could not be shown
       on the design as signed.
     - high
     - The saturating decks set vntol to 1e-5. The stop came from Newton's
       absolute voltage test on an emitter node a few millivolts above
       ground while the device turned off, with qco at zero and
       self-heating on, and no other solver setting moved it (design notes,
       runs below T/800). The two-halving table was repeated on today's
       core. Above the OP1dB drive at fast_hot the same stop returns at
       T/3200 in the second period (overdrive record, +1.5 and +2 dB), so
       that corner's overdrive is not shown converged. A 5-period scratch
       run there goes through with vntol=1e-4, not yet adopted.
     - ``make convergence`` (runs/convergence.csv); the step table in the
       design notes; ``make overdrive`` (runs/overdrive.csv) for fast_hot.
   * - T2
     - The overdrive record as built needed 11 to 14 CPU-hours, so it was
       never run and the datasheet gave no maximum input power.
     - high
     - ``make overdrive`` now starts from the worst phases of the rugged-long
       record, steps the drive by 0.5 dB from 0.5 to 3 dB above the OP1dB
       drive at fast_cold and fast_hot, and reruns the worst point of the two
       drives that bracket the rating at two halvings of the step.
     - ``make overdrive`` (runs/overdrive.csv); the maximum input power in
       the datasheet.
   * - T3
     - The crossed-corner record held the earlier bias, and two settled power
       runs of the rugged-long record were missing.
     - medium
     - ``make crossed`` was rerun on today's bias with 200 uA into iref,
       alone on the machine, and meets every gating row at all five
       crossings. The rugged-long tool now runs its benches one after the
       other and can rerun the power bench alone, but the two settled power
       runs were not made again, for lack of machine time, and stay on the
       pending list.
     - ``make crossed`` (runs/crossed-corners.csv); pending row
       ``rugged_long_power``.
   * - T4
     - The bias and divider draw 3.0 mA, and the stretch PAE 6 dB below the
       OP1dB drive fell to 6.25%.
     - medium
     - No change. The stretch row stays missed and says why.
     - stretch row ``pae_backoff``.
   * - T5
     - The upper base current divided each resistor's drop by a nominal
       10 ohm, about 26% low at fast_cold.
     - low
     - The power and vswr benches feed a copy of the resistor with 1 mA and
       divide by its value at the corner.
     - power and vswr benches (``ib_upper_ua``).
   * - T6
     - The benches fed iref from 200 uA in parallel with 100 kohm to the
       supply, so about 215 uA flowed into the pin, and an ideal 200 uA
       source lowered the quiescent current by 7% and the EVM margin by
       1.7 dB.
     - medium
     - The reference is stated as the current into the pin, and every bench
       feeds exactly 200 uA from an ideal source, the harder end for the
       rows. The datasheet gives the main figures at 150, 200 and 250 uA and
       the draw with the reference off.
     - every row of ``signoff run signoff/anglefeed.toml``; ``make
       reference`` (runs/reference-current.csv).
   * - U1
     - The overdrive rating can rest on a drive that was never run at a
       finer step. When the bracket's passing drive fails at T/1600 or
       T/3200 the rating falls to the next drive, which is not rerun, and
       one rerun point cannot show both corners or both limits. In the
       stand-in two points 14 mV apart at T/800 swapped order by T/3200.
     - high
     - The rated drive now reruns the worst point of each corner at T/1600
       and T/3200, and the next drive up its worst point, so both corners
       are shown at the rating. A rating that falls to a drive that was not
       rerun is stated as such in the record and the datasheet. A fallback
       that reruns the lower drive in turn, and a rerun of the worst
       lower-Vce point apart from the worst Vcb point, were not built,
       because each adds a 35-minute T/3200 round.
     - ``make overdrive`` (runs/overdrive.csv, its bracket lines); the
       maximum input power in the datasheet. In the recorded run the
       fallback happened: +1.5 dB did not converge (22 mV at fast_cold, a
       stopped T/3200 run at fast_hot), so the rating is +1 dB, stated as
       not rerun, and stays on the pending list (``overdrive_record``).
   * - U2
     - The two-halving rule accepts moves that do not shrink. In the
       stand-in the cb shift grew by 10, 9 and 6 mV a halving, so T/800
       met a 50 mV aim that T/3200 missed.
     - medium
     - No change to the rule. On today's core the moves below T/800 carry
       the safe sign for the peak Vcb and the cb shift, which fall by about
       14 mV and 6 mV a halving, and the lower Vce, which rises by 7 to
       8 mV a halving, keeps over 200 mV of margin. The design notes give
       the table and say so.
     - ``make convergence`` (runs/convergence.csv); the step table in the
       design notes.
   * - U3
     - The convergence table covers the 292.5-degree phase only, while
       phase 0, where the step dependence was first seen, has the deepest
       upper-device saturation and the worst lower Vce.
     - medium
     - Not run. Phase 0 at fast_cold costs another 35-minute T/3200 run,
       and it stays on the pending list.
     - pending row ``convergence_phase_0``.
   * - U4
     - A maximum input power given as one number would sit below the
       OP1dB drive of another corner, because the OP1dB drives differ by
       the corners' gains.
     - low
     - The datasheet gives the rating in dB above each corner's OP1dB
       drive and in dBm at fast_cold and fast_hot.
     - ``make overdrive`` (its rating line); the datasheet.
   * - U5
     - Less reference current is the harder case for the EVM, but more
       current lowers the expansion and with it the output power and PAE
       at the OP1dB drive, which bind at the slow corners.
     - medium
     - The reference-current record runs at every sign-off corner, and the
       datasheet gives each row's figures at 150, 200 and 250 uA.
     - ``make reference`` (runs/reference-current.csv).
   * - U6
     - Figures taken at about 215 uA into the pin were left in the
       documents: the reference's 1.56 mA (1.45 mA at 200 uA), the bias
       budget and the 19.2 mW quiescent power.
     - low
     - The README and datasheet give them at 200 uA from the CI run, and
       the draw with iref at zero at each corner from the record.
     - quiescent bench; ``make reference``.
   * - U7
     - The overdrive record does not fit an hour of the machine: 72 runs
       in 11 rounds of 7 and a serial T/3200 tail.
     - low
     - No change to the sweep. Its cost is planned in the tool and its
       measured wall time is given in the design notes.
     - ``make overdrive``; the design notes (records and their cost).
   * - P1
     - The planted model fault multiplier_sink_units patched only the
       multiplier's schematic. Once the multiplier has a layout key the
       amplifier simulates its extraction, which keeps four sink units, so
       the fault would no longer move the EVM and the faults check would
       fail.
     - high
     - The patch draws seven units in ``layout/current_multiplier.py`` as
       well, and its build step rebuilds the layout and the merged netlist.
       In the patched copy the quiescent current falls from 4.63 to
       2.60 mA at tt and the EVM row fails.
     - faults check of ``signoff run signoff/anglefeed.toml``
       (multiplier_sink_units, fails spec:evm with a figure at every
       corner).
   * - L1
     - The rows of the three block configurations repeat the schematic.
       Extraction is capacitance only, so once LVS matches, a DC row cannot
       differ from the schematic's figure, and an LVS-clean but badly
       placed drawing passes them. bias_icq read 4.589 to 4.652 mA and
       cb_ratio 0.7739 to 0.7772 both extracted and with
       ``--schematic``, and the multiplier ratio 7.2866 at tt on the
       schematic, the merged netlist and Magic's full netlist alike.
     - medium
     - Not fixed. The rows guard LVS, DRC and the simulated extraction in
       the amplifier, and the placement rests on the scripts' comments and
       this review's reading. A placement measurement that reads each GDS
       for the centroids of the matched groups, with its own tests and a
       planted misplacement, stays on the pending list.
     - ``signoff/pending`` (bias_placement_check)
   * - L2
     - XMp1 is not on the centroid of XMp2. It sits in the middle of the
       lower pmos row, with 14 units of XMp2 beside it and 15 in the upper
       row, so the centroid of XMp2 is 8.79 um above it (instance boxes
       read from the GDS). A vertical threshold gradient of g mV/um
       offsets the mirror by about 8.8 g mV, which no simulation here can
       show, because the models carry no gradient.
     - low
     - Not fixed in this round. Drawing XMp1 as two ng = 2 halves, one in
       the middle of each row, would put its centroid 0.29 um from XMp2's,
       and LVS would merge the halves.
     - ``signoff/pending`` (bias_placement_check)
   * - L3
     - The merged multiplier netlist does not draw the same spread as its
       fingers. The kit divides the threshold and mobility mismatch by
       sqrt(m w l), but draws the 3 nm width and length mismatch once an
       instance whatever m, so one merged XMp2 takes a draw that 116
       fingers would average. One merged device's l raised by 3 nm moved
       the ratio by 0.166% (XMp2), 0.165% (XMp1), 0.071% (XMn1) and 0.072%
       (XMn2), 0.255% in quadrature against 0.093% for the fingers (DC deck
       of the multiplier alone, tt). Over 30 samples at tt the multiplier's
       ratio spread 0.597% merged against 0.463% on Magic's full netlist,
       which is within the sampling noise of 30 samples.
     - low
     - The error adds spread, so the mismatch rows are judged on the
       harder case. The design notes now say so in place of the claim that
       the merged device draws its fingers' spread.
     - ``multiplier_spread`` row, 30 samples at tt, on the merged netlist
   * - L4
     - ``layout/merge_fingers.py`` averaged the junction areas per line and
       ignored an m already on a line, and it would have grouped devices
       across subcircuits. Merging ad=1p with ad=2p m=3 gave 1.5p in place
       of 1.75p. Both were latent, because Magic writes one flat subckt
       with no m.
     - low
     - The mean is weighted by each line's m, and a second .subckt is
       refused.
     - ``tests/test_merge_fingers.py``
   * - L5
     - The bias generator's comment said every reference sees the same
       surroundings, but XRfeed stands over the first reference, XRiso over
       the third, and the refbase stack between the fourth and fifth
       (instance boxes read from the GDS).
     - low
     - The comment now says where the surroundings differ. Moving the two
       resistors off the row was not done in this round.
     - reading of ``layout/bias_gen.py``
