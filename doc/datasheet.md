# anglefeed: 26 to 30 GHz class-AB power amplifier, IHP SG13G2

anglefeed is the output stage of one transmit channel of a SATCOM
phased-array beamformer. Four npn13G2 cascode units drive a lumped 1:1
non-inverting transformer into the antenna element. The transformer's
inter-winding capacitance C12 and its leakage inductance form a trap at
56 GHz, so the collector sees a 60 ohm load at 28 GHz and a nearly reactive
load at the second harmonic that the antenna cannot disturb. It delivers
8.0 dBm or more at the OP1dB drive with 17.6% PAE or more, and it holds its
device voltages into a 3.6:1 VSWR. A beta-helper mirror with a current
multiplier sets the quiescent current to about 5.0 mA at every corner with
200 uA into the reference pin, and the rows hold over 30 mismatch samples. A behavioural AM-AM and AM-PM model, fitted
at each corner, gives the 64-QAM EVM.

Every figure below names its source:

- **extracted**: transistor simulation in ngspice with the drawn core
  (pa_core: the four cascode units, their upper base resistors and bypass,
  the base stabilising network, the collector trim, the vcc decoupling and
  the output clamp) and the three drawn bias blocks as their extracted
  netlists. The transformer and the inductors are lumped models, because
  the kit has no inductor. The records in `runs/`, made outside CI before
  the bias blocks were drawn, have the bias blocks as schematics and the
  earlier x29 current multiplier, so their figures (the ruggedness records,
  the maximum input power, the drive sweep, the crossed corners and the
  reference-current table) describe a reference current 7% lower than
  today's x31 multiplier gives (4.63 against 4.96 mA of quiescent current
  at tt). The figures of the CI run are today's.
- **model**: the behavioural model, fitted at that corner on the extracted
  netlists.

The electrical table comes from the CI run of `signoff run` on every
configuration in `signoff/` (the amplifier, the core and each bias block),
each of which ends in `SIGNOFF PASS`. The other tables name the make target
that made them.

## Block diagram

```
 rfin ──[input_match]──┬── base ──[pa_core: 4 cascode units]── col ──[out_transformer]── rfout
                       │                 │ cb                      │ vcc      │ (secondary to gnd)
 iref ──[current_multiplier]── ref ──[bias_gen]   vccb ──[cascode_bias]──┘   [diode clamp rfout to vcc, in pa_core]
```

| Block | Content |
|---|---|
| input_match | L-section, shunt inductor at the pad (DC path to gnd) and series inductor, Q of 15 |
| current_multiplier | hv nmos sink at the iref pin and hv pmos mirror, 31/4 of the current into the pin (1.56 mA at tt) into the reference |
| bias_gen | beta-helper mirror: eight Nx = 1 reference instances cascoded on cb against the core's 12 lower instances (ratio 3 by emitter count), helper follower with a 0.16 mA standing current, 63 ohm to the RF bypass and 100 ohm feed to the base |
| cascode_bias | rppd divider, 400 ohm Thevenin, ratio 0.78 |
| pa_core | four cascode units, each a lower device split into three Nx = 2 instances under an Nx = 6 upper device, 10 ohm upper base resistors, one 1 pF cb bypass at each unit, diodevdd_2kv clamp from rfout to vcc |
| out_transformer | one-turn stacked TopMetal2 over TopMetal1, L = 215 pH, k = 0.80, C12 = 88 fF, Q = 12 |

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC grounded through the shunt inductor |
| rfout | output | RF output, 50 ohm, DC grounded through the secondary |
| vcc | supply | core supply, 2.3 to 2.5 V |
| vccb | supply | bias supply, same rail |
| iref | input | 200 uA reference current from the beamformer |
| gnd | ground | ground |

## Operating conditions

| Parameter | Range |
|---|---|
| Frequency | 26 to 30 GHz |
| Supply (vcc and vccb) | 2.3 to 2.5 V |
| Temperature | -20 to 85 C |
| Reference current | 200 uA into the iref pin |
| Source and load | 50 ohm, load VSWR up to 3.6:1 |
| Input power into a 3.6:1 load | at most 1 dB above the OP1dB drive (-5.46 dBm at fast_cold, -3.41 dBm at fast_hot, see Ruggedness) |

The sign-off corners are tt (2.4 V, 27 C), slow_hot (ss, resistors,
capacitors and bipolars wcs, 2.3 V, 85 C), slow_cold (the same at -20 C)
and fast_cold (ff, bcs, 2.5 V, -20 C). The benches feed each supply through
0.5 nH and 0.3 ohm, put 35 fF of pad capacitance on rfin and rfout, and
feed exactly 200 uA into iref from an ideal source. The
OP1dB drive is the available input power that gives 7 dBm at 1 dB below the
corner's small-signal gain at 28 GHz, and large-signal figures come from
40-period transients at a step of T/800, measured over the last ten
periods. The design has no
trim, so every figure is untrimmed.

## Electrical characteristics

Worst over the corners that each row names, from the CI run. Mismatch rows
give their worst of 30 fixed-seed samples (8 for the typical-corner OP1dB
row).

| Parameter | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Output power at the OP1dB drive, 28 GHz, typical | at least 7 dBm | 9.01 dBm | tt | extracted |
| OP1dB at 28 GHz (output power at the OP1dB drive) | at least 7 dBm | 8.05 dBm | slow_cold | extracted |
| OP1dB over mismatch, 8 samples | at least 7 dBm | 8.90 dBm | tt, sample 2 | extracted |
| OP1dB over mismatch, slow corners, 30 samples | at least 7 dBm | 7.82 dBm | slow_cold, sample 25 | extracted |
| PAE at the OP1dB drive, transformer loss and bias included | at least 15% | 17.6% | slow_cold | extracted |
| PAE over mismatch, slow corners, 30 samples | at least 15% | 16.9% | slow_cold, sample 25 | extracted |
| Small-signal gain, 26 to 30 GHz | at least 7 dB | 11.97 dB | slow_hot | extracted |
| Largest small-signal gain, 26 to 30 GHz | at most 17 dB | 15.03 dB | fast_cold | extracted |
| Rollett K, 1 to 60 GHz | above 1 | 1.76 | slow_hot | extracted |
| Rollett K over mismatch, 30 samples | above 1 | 1.37 | slow_hot, sample 9 | extracted |
| Edwards-Sinsky mu, 1 to 60 GHz | at least 1 | 1.026 | every corner | extracted |
| Collector ring-down 1 ns after a 1 ps kick | at least 20 dB | 64.6 dB | fast_cold | extracted |
| Start-up, collector current 2 us after a 1 us ramp | within 5% | 0.0% | every corner | extracted |
| Peak Vcb of every device, 3.6:1 VSWR, 16 load phases | at most 3.5 V | 3.03 V | fast_cold | extracted |
| Peak Vce of every lower device, same case | at most 1.5 V | 1.30 V | fast_cold | extracted |
| cb shift over the last ten periods, same case | at most 50 mV | 30.0 mV | fast_cold | extracted |
| Clamp current, OP1dB drive into 50 ohm | at most 1 uA | 3.4 pA | fast_cold | extracted |
| Clamp current, 3.6:1 VSWR | at most 1 uA | 4.2 pA | fast_cold | extracted |
| Base bias droop at the OP1dB drive | at most 20 mV | 5.5 mV | slow_hot | extracted |
| Quiescent power, bias included | at most 30 mW | 19.1 mW | tt | extracted |
| Quiescent current spread over 30 samples (project target) | at most 5% | 4.51% | tt | extracted |
| Current multiplier ratio spread over 30 samples | at most 1% | 0.60% | tt | extracted |
| Multiplier headroom (supply less the reference node) | at least 0.45 V | 0.58 V | slow_cold | extracted |
| Bias loop overshoot after a 20 uA load step | at most 25% | 6.3% | tt | extracted |
| iref headroom (supply less the iref pin) | at least 0.35 V | 1.32 V | slow_cold | extracted |
| Transformer dissipative loss at 28 GHz | at most 1.5 dB | 1.36 dB | every corner | lumped model |
| Model against transistors, output power at the OP1dB drive | at most 0.5 dB | 0.44 dB | slow_hot | model and extracted |
| Model against transistors over mismatch, 30 samples | at most 0.5 dB | 0.478 dB | slow_cold, sample 27 | model and extracted |
| 64-QAM EVM, RRC 0.35, 6 dB below the output at the OP1dB drive | at most -25 dB | -31.7 dB | fast_cold | model |
| 64-QAM EVM over mismatch, 30 samples | at most -25 dB | -29.9 dB | fast_cold, sample 27 | model |
| S11, 26 to 30 GHz (stretch) | at most -10 dB | -11.27 dB | slow_cold | extracted |
| PAE 6 dB below the OP1dB drive (stretch, missed) | at least 8% | 6.32% | fast_cold | extracted |

The core alone, in `signoff run signoff/pa_core.toml`: the kit's DRC deck
finds no violation, the kit's KLayout LVS deck matches 31 devices and
6 ports, the extracted wiring is 299.8 fF, the output power at the OP1dB
drive is 8.05 dBm at slow_cold, and the core measures 206.1 um by 181.7 um
(37,451 um2).

| Corner | Gain at 28 GHz | Quiescent current | Output power | PAE | PAE 6 dB back | K | S11 (26 to 30 GHz) |
|---|---|---|---|---|---|---|---|
| tt | 13.92 dB | 4.96 mA | 9.01 dBm | 19.3% | 6.39% | 2.00 | -13.7 dB |
| slow_hot | 12.49 dB | 4.94 mA | 8.51 dBm | 18.2% | 6.34% | 1.76 | -11.3 dB |
| slow_cold | 14.45 dB | 4.92 mA | 8.05 dBm | 17.6% | 6.32% | 1.87 | -11.3 dB |
| fast_cold | 14.95 dB | 4.99 mA | 9.52 dBm | 19.9% | 6.32% | 2.62 | -16.0 dB |

Gain at 28 GHz is the power bench's small-signal gain, the rest from the
quiescent, power and sparam benches, all in the CI run (extracted).

## Reference current

The rows are signed with exactly 200 uA into the iref pin. More current
raises the quiescent current and the gain, which lowers the expansion and
improves the EVM, but it also lowers the output power and PAE at the OP1dB
drive, so each row has its own hard end. `make reference` runs the
quiescent, sparam, power and model benches at 150, 200 and 250 uA at every
sign-off corner, and the quiescent bench with iref at zero
(`runs/reference-current.csv`, extracted core, model for the EVM). The
record was made with the earlier x29 multiplier and the bias blocks as
schematics. Today's x31 multiplier gives the reference the current that
the x29 one gave at 7% more current into the pin, so its 200 uA rows sit
near the table's 214 uA.

| Corner | iref | Quiescent current | Quiescent power | Gain at 28 GHz | Output power at the OP1dB drive | PAE | EVM |
|---|---|---|---|---|---|---|---|
| tt | 150 uA | 3.44 mA | 14.2 mW | 11.14 dB | 10.77 dBm | 25.0% | -26.7 dB |
| tt | 200 uA | 4.63 mA | 18.1 mW | 13.42 dB | 9.31 dBm | 20.3% | -34.3 dB |
| tt | 250 uA | 5.83 mA | 22.0 mW | 15.05 dB | 8.41 dBm | 17.1% | -40.0 dB |
| slow_hot | 150 uA | 3.43 mA | 13.2 mW | 9.60 dB | 10.26 dBm | 23.4% | -27.5 dB |
| slow_hot | 200 uA | 4.61 mA | 16.9 mW | 11.98 dB | 8.79 dBm | 19.1% | -43.1 dB |
| slow_hot | 250 uA | 5.80 mA | 20.7 mW | 13.67 dB | 7.91 dBm | 16.3% | -40.9 dB |
| slow_cold | 150 uA | 3.42 mA | 13.2 mW | 11.92 dB | 9.68 dBm | 23.1% | -32.8 dB |
| slow_cold | 200 uA | 4.59 mA | 16.9 mW | 14.00 dB | 8.30 dBm | 18.5% | -44.9 dB |
| slow_cold | 250 uA | 5.78 mA | 20.6 mW | 15.46 dB | 7.60 dBm | 16.0% | -38.1 dB |
| fast_cold | 150 uA | 3.46 mA | 15.3 mW | 12.24 dB | 11.35 dBm | 26.1% | -25.0 dB |
| fast_cold | 200 uA | 4.65 mA | 19.4 mW | 14.46 dB | 9.84 dBm | 21.0% | -30.2 dB |
| fast_cold | 250 uA | 5.87 mA | 23.5 mW | 16.07 dB | 8.86 dBm | 17.4% | -35.6 dB |

The gain, output power, PAE, quiescent power and EVM rows hold from 150 to
250 uA at every corner without mismatch, two of them near their limits. At
150 uA the EVM at fast_cold reads -25.0 dB against -25 dB, and at 250 uA
the PAE at slow_cold reads 16.0% against 15%. The other rows and the
mismatch rows were run at 200 uA only. With the reference off the cascode divider alone still
draws 0.97 to 1.33 mA from vccb (2.2 to 3.3 mW), and the core draws under
1 uA.

## Crossed corners

`make crossed` runs the short benches and the model bench once at five
corners that cross the transistors against the passives, the supply and the
temperature (runs/crossed-corners.csv, extracted, 200 uA into iref). Every
row that gates is met at all five. The worst figures are 8.46 dBm and
18.4% PAE at the OP1dB drive (slow_cold_fast_rc), 10.62 to 15.65 dB of
gain, K of 1.55 (fast_hot_slow_rc) and an EVM of -28.3 dB (fast_hot, ff,
2.3 V, 85 C). The quiescent current spans 4.55 to 4.69 mA.

## Drive sweep

`make sweep` drives the amplifier from -25 dBm to 6 dB above the OP1dB drive
in 1 dB steps at each corner and records every point in `runs/sweep.csv`
(extracted, one 40-period transient at T/800 a drive). It was recorded with
the earlier feed of about 215 uA into iref and was not run again with
200 uA, so its drives and powers are those of the earlier bias point. The stage expands before it compresses, most at fast_cold, so
at the OP1dB drive it sits near its expansion peak. The true 1 dB
compression point lies 4 dB or more above the specification's 7 dBm at the
slow corners, and tt and fast_cold do not reach it within the sweep.

| Corner | OP1dB drive | Expansion peak | True OP1dB | Largest Pout in the sweep | Peak PAE |
|---|---|---|---|---|---|
| tt | -5.95 dBm | 1.02 dB at +1 dB | not reached by +6 dB | 13.44 dBm | 28.9% at +6 dB |
| slow_hot | -4.49 dBm | 0.50 dB at 0 dB | 12.65 dBm (1.16 dBm in) | 12.82 dBm | 27.4% at +6 dB |
| slow_cold | -6.43 dBm | 0.11 dB at +1 dB | 12.26 dBm (-1.17 dBm in) | 12.64 dBm | 28.5% at +6 dB |
| fast_cold | -7.03 dBm | 1.57 dB at +1 dB | not reached by +6 dB | 13.98 dBm | 29.6% at +6 dB |

Drives are relative to the OP1dB drive. The largest output power falls at
the last drive at every corner, so the saturated power is at least that
high.

## Behavioural model

The model is a memoryless complex gain G(x) = G0 (1 + c1 |x|^2 + c2 |x|^3),
with x the input amplitude relative to the OP1dB drive, so AM-AM is |G(x)| x
and AM-PM is arg G(x). G0 is S21 at 28 GHz, and c1 and c2 come from one
2 x 2 complex solve on the transistors' output phasors at -6 dB and +3 dB
of the OP1dB drive. The powers 2 and 3 were chosen on the whole drive sweep
by `make model-basis` (runs/model-basis.csv). The model bench (`model` in
`signoff/anglefeed.toml`) runs the S-parameter analysis and the three
transients at each corner, at the power bench's step and with the same
treatment of the npn13G2 epi charge. It then compares the model with the
transistors at the OP1dB drive, which is not a fit point, and runs the EVM:
64-QAM, root-raised-cosine roll-off 0.35, 16384 symbols with a fixed seed,
average output 6 dB below the model's output at the OP1dB drive, matched
filter, and one best-fit complex gain removed. The bench stops with an
error if any EVM sample lies beyond the fitted output peak or the +3 dB
drive, where the fit has no support.

| Corner | c1 | c2 | AM-AM at the OP1dB drive, model | Agreement | AM-PM, model | AM-PM, transistors | Largest EVM sample | EVM |
|---|---|---|---|---|---|---|---|---|
| tt | 0.191 + j0.022 | -0.115 - j0.099 | +0.66 dB | 0.35 dB | -4.1 deg | -0.7 deg | +0.64 dB | -36.3 dB |
| slow_hot | 0.030 + j0.069 | -0.022 - j0.098 | +0.07 dB | 0.44 dB | -1.7 deg | +0.4 deg | +0.39 dB | -47.8 dB |
| slow_cold | -0.107 - j0.024 | 0.068 - j0.017 | -0.34 dB | 0.39 dB | -2.5 deg | +0.3 deg | +0.23 dB | -41.8 dB |
| fast_cold | 0.349 + j0.012 | -0.206 - j0.128 | +1.20 dB | 0.32 dB | -5.8 deg | -1.6 deg | +0.84 dB | -31.7 dB |

All from the model bench in the CI run (model fitted on the extracted core).
The corner of largest AM-PM is fast_cold, which also has the worst EVM, and
the fitted output rises over the whole support at every corner. Over 30
mismatch samples the EVM at fast_cold runs from -33.5 to -29.9 dB, and the
agreement reaches 0.478 dB at slow_cold, 22 mdB inside the 0.5 dB row. At
the slow corners the gain is
within 0.05 dB of S21 at both fit points and about 0.5 dB above it at the
OP1dB drive, which no two-term form fitted at those points can follow, so
the agreement stays near 0.4 dB there. The model also overstates AM-PM at
the OP1dB drive by 2 to 4 degrees, because AM-PM grows steeply between the
OP1dB drive and the +3 dB fit point.

### Against the transistors' own curve

`make linearity` runs the model's EVM chain through a lookup table of the
transistors' gain and phase from `runs/sweep.csv`, and compares the model's
IM3 with a transistor two-tone at 27.8 and 28.2 GHz, 6 dB below the output
at the OP1dB drive (30 ns at T/800, an exact-period DFT over the last
10 ns). Both are in `runs/model-linearity.csv` (extracted and model).

| Corner | EVM, model | EVM, lookup table | IM3, transistors | IM3, model |
|---|---|---|---|---|
| tt | -36.4 dB | -34.6 dB | -35.9 dBc | -37.2 dBc |
| slow_hot | -47.6 dB | -38.6 dB | not run | not run |
| slow_cold | -41.8 dB | -47.4 dB | not run | not run |
| fast_cold | -32.0 dB | -31.5 dB | -33.0 dBc | -32.3 dBc |

At fast_cold, the corner that sets the EVM row, the model is within 0.5 dB
of the lookup table and within 0.7 dB of the transistors' IM3. At the slow
corners it misses the hump at the OP1dB drive, which makes it 9 dB
optimistic at slow_hot and 5.6 dB pessimistic at slow_cold, more than 13 dB
inside the -25 dB row in both readings.

### Linearity estimates

`make linearity` also writes the model's two-tone IM3 and 64-QAM ACPR over
output power to `runs/model-linearity.csv`. Both are memoryless-model
estimates. They leave out memory effects such as bias modulation and
self-heating, so the two IM3 products come out equal. The tones are
400 MHz apart. The 64-QAM signal is the EVM's at 400 Msym/s, in channels
540 MHz wide and 600 MHz apart, where the transmit filter alone gives
-68 dBc.

| Corner | IM3 at about 0 dBm per tone | ACPR at about 2.8 dBm average |
|---|---|---|
| tt | -37.0 dBc at -0.36 dBm | -43.1 dBc at 2.64 dBm |
| slow_hot | -48.0 dBc at 0.07 dBm | -49.5 dBc at 3.07 dBm |
| slow_cold | -40.4 dBc at -0.34 dBm | -46.9 dBc at 2.66 dBm |
| fast_cold | -32.2 dBc at 0.16 dBm | -38.6 dBc at 3.16 dBm |

## Ruggedness

Into 180 ohm behind a 50 ohm line swept over 16 phases in 22.5-degree steps
(3.6:1), at the OP1dB drive found into 50 ohm, the vswr bench reads 3.05 V
peak Vcb and 1.31 V peak lower Vce at fast_cold (CI run, extracted, T/800).
The 40-period runs do not reach the steady state of the cb node and of
self-heating, so `make rugged-long` repeats the case for 30 ns at tt,
slow_hot and fast_cold over a 45-degree sweep refined at 280 to 300
degrees, and records every figure in `runs/rugged-long.csv` (extracted,
T/800, with the earlier feed of about 215 uA into iref). With exactly
200 uA the settled peak Vcb at fast_cold, 292.5 degrees, reads 3.125 V at
T/800 and 3.097 V at T/3200 (`make convergence`).

| Corner | Peak Vcb, settled | Worst phase | Peak lower Vce, settled | Largest cb sag |
|---|---|---|---|---|
| tt | 2.86 V | 292.5 degrees | 1.23 V | 77 mV |
| slow_hot | 2.66 V | 292.5 degrees | 1.18 V | 119 mV |
| fast_cold | 3.10 V | 292.5 degrees | 1.29 V | 48.6 mV |

### Maximum input power at 3.6:1

`make overdrive` drives the 3.6:1 load from 0.5 to 3 dB above each corner's
OP1dB drive at fast_cold and at fast_hot (ff, bcs, 2.5 V, 85 C), over the
load phases 272.5 to 302.5 degrees in 5-degree steps and 0 degrees, for 840
periods at T/800, and records the settled peaks in `runs/overdrive.csv`
(extracted core, bias blocks as schematics). Every one of the 96 points
settled within 5 mV.

| Drive above the OP1dB drive | fast_cold input | fast_cold peak Vcb | fast_cold lower Vce | fast_hot input | fast_hot peak Vcb | fast_hot lower Vce |
|---|---|---|---|---|---|---|
| +0.5 dB | -5.96 dBm | 3.207 V (282.5) | 1.297 V | -3.91 dBm | 3.270 V (282.5) | 1.401 V |
| +1.0 dB | -5.46 dBm | 3.273 V (277.5) | 1.306 V | -3.41 dBm | 3.365 V (287.5) | 1.384 V |
| +1.5 dB | -4.96 dBm | 3.330 V (272.5) | 1.314 V | -2.91 dBm | 3.467 V (282.5) | 1.381 V |
| +2.0 dB | -4.46 dBm | 3.379 V (272.5) | 1.322 V | -2.41 dBm | 3.575 V (287.5) | 1.384 V |
| +2.5 dB | -3.96 dBm | 3.457 V (277.5) | 1.337 V | -1.91 dBm | 3.690 V (287.5) | 1.388 V |
| +3.0 dB | -3.46 dBm | 3.533 V (277.5) | 1.348 V | -1.41 dBm | 3.804 V (277.5) | 1.400 V |

Inputs are available power, and the phase of each peak Vcb is given in
degrees. At T/800 the peak Vcb crosses 3.5 V between +1.5 and +2.0 dB at
fast_hot, while the lower Vce stays below 1.41 V at every drive.

The worst points of +1.5 and +2 dB were run again at T/1600 and T/3200:

| Point | T/800 | T/1600 | T/3200 |
|---|---|---|---|
| fast_cold, +1.5 dB, 272.5 degrees | 3.330 V | 3.308 V | 3.293 V |
| fast_hot, +1.5 dB, 282.5 degrees | 3.467 V | 3.471 V | stopped at 81 ps |
| fast_hot, +2.0 dB, 287.5 degrees | 3.575 V | 3.586 V | stopped at 81 ps |

At fast_cold the first halving lowers the peak by 22 mV, more than the
20 mV that the record allows, so T/800 reads high there. At fast_hot the
T/3200 runs stop with 'timestep too small' in the second period, on a lower
device's emitter node, so +1.5 dB is not shown converged. By the record's
rule the maximum input power at 3.6:1 is therefore 1 dB above each corner's
OP1dB drive: **-5.46 dBm of available power at fast_cold and -3.41 dBm at
fast_hot**, with 135 mV of margin to 3.5 V at fast_hot at T/800. The +1 dB
points themselves were not run at finer steps. At +1.5 dB every finished
run stays within the limits, with 29 mV of margin at fast_hot at T/1600,
so the rating is likely to rise once T/3200 runs there (see the open
items).

## Curves

![Small-signal gain, S11 and S22, K and mu](small_signal.png)

Gain, S11 and S22 from 20 to 40 GHz, and Rollett K and mu from 1 to 60 GHz,
at the four corners. From the model bench's S-parameter runs in
`make sweep` (extracted).

![Output power, gain and PAE against input power](power_sweep.png)

Output power, gain and PAE against available input power at 28 GHz, with
each corner's OP1dB drive marked. From `runs/sweep.csv` (`make sweep`,
extracted).

![AM-AM and AM-PM, transistors and model](am_am_am_pm.png)

AM-AM and AM-PM at fast_cold, the corner of largest AM-PM: the transistors'
points from `runs/sweep.csv` against the model fitted at -6 and +3 dB
(`make sweep`, extracted, and the model).

![Collector load with and without C12](collector_load.png)

Collector impedance at tt from 20 to 60 GHz, from a current injected into
the collector with no port loading it, with C12 as designed and with C12
removed. With C12 the load is 59.8 + j5.5 ohm at 28 GHz and 5.3 - j30.6 ohm
(about -80 degrees) at 56 GHz. Without it the second harmonic sees
20.3 - j14.5 ohm. From `runs/collector-load.csv` (`make sweep`, extracted).

![The drawn core](pa_core_layout.png)

The drawn core, 206.1 um by 181.7 um (`make layout-png`).

![The drawn bias blocks](bias_layout.png)

The drawn bias blocks, left to right bias_gen, current_multiplier and
cascode_bias (`make layout-png`).

| Block | Area | Devices | Wiring |
|---|---|---|---|
| pa_core | 37,451 um2 | 31 | 299.8 fF |
| bias_gen | 5,842 um2 | 26 | 115.2 fF |
| current_multiplier | 10,864 um2 | 4 (148 fingers) | 604.2 fF |
| cascode_bias | 284 um2 | 11 | 20.4 fF |

Devices are those that LVS matches, shorted dummies left out. Wiring is
Magic's capacitance-only extraction. Every figure is from `signoff run` on
the block's own configuration (extracted).

Every picture above is redrawn by `make plots` from the records in `runs/`
and the S-parameter files that `make sweep` leaves in `build/sweep/`.

## Open items

These stay on the pending list with their reasons:

- Every record in `runs/` was made before the bias blocks were drawn and
  before the multiplier went to 31 units, so the ruggedness records, the
  maximum input power, the drive sweep and its curves, the crossed corners
  and the reference-current table describe 7% less reference current than
  the signed design.
- PAE 6 dB below the OP1dB drive is a stretch row and is missed at every
  corner (6.32% at fast_cold against 8%).
- The plan's aim of 0.3 dB for the model's agreement is missed (0.44 dB at
  slow_hot), and the model's EVM is within 1 dB of the lookup table only
  at fast_cold. The settled cb sag misses the plan's 50 mV aim at tt and
  slow_hot in the earlier record.
- The maximum input power of +1 dB follows the record's rule: +1.5 dB
  passes at T/800 but was not shown converged, because at fast_hot its
  T/3200 run stops in the second period, and +1 dB was not run at finer
  steps. At fast_cold the worst phase at +1.5 and +2 dB is 272.5 degrees,
  the low edge of the widened window, 120 mV or more below 3.5 V.
- The settled power run of `make rugged-long` at tt is missing, because one
  840-period power run takes longer than signoff's 30-minute run limit, and
  the convergence table covers one load phase.
- No check reads the bias blocks' placement from their layouts (design
  review L1 and L2).
