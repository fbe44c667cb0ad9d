Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each row below is a case they worked through by
hand, the fix that went into the plan, and what covers it in this project now.
Rows R1 to R13 come from that review. Row M1 comes from a second reading of
the plan, where nothing was simulated.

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
       bench), at most 1 uA of conduction current. LVS of the drawn core
       comes with the layout.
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
       ``make rugged-long`` (runs/rugged-long.csv). The 30 ns record shows a
       156 mV sag at fast_cold, above the 50 mV target, with the peak Vcb
       at 3.24 V, inside its limit.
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
     - Not built yet. The rule is part of the model bench's description on
       the pending list.
