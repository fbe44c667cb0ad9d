# anglefeed

anglefeed is a 26 to 30 GHz class-AB power amplifier in IHP SG13G2 for the
transmit channel of a SATCOM phased-array beamformer. Four npn13G2 cascode
units drive a lumped 1:1 non-inverting transformer. The transformer's
inter-winding capacitance and leakage inductance form a trap at 56 GHz, so the
collector sees a 61 ohm fundamental load and a capacitive second-harmonic load
that the antenna cannot disturb. An L-section input match, a mirrored bias
generator with an emitter follower, a resistive cascode base divider and a
diode clamp from the output pad to vcc complete it. The secondary is grounded,
so the output pad sits at 0 V and discharges of either sign go to ground
through the winding.

```
 rfin ──[input_match]──┬── base ──[pa_core: 4 cascode units]── col ──[out_transformer]── rfout
                       │                 │ cb                      │ vcc      │ (secondary to gnd)
 iref ──[bias_gen]─────┘  vccb ──[cascode_bias]──┘                 vcc      [diode clamp rfout to vcc, in pa_core]
```

| Port | Function |
|---|---|
| rfin | RF input, 50 ohm, DC grounded through the shunt inductor |
| rfout | RF output, 50 ohm, DC grounded through the secondary |
| vcc | core supply, 2.3 to 2.5 V |
| vccb | bias supply, same rail |
| iref | 200 uA reference current from the beamformer |
| gnd | ground |

## Results

All figures below come from the schematic (no layout is extracted yet) in
`signoff run signoff/anglefeed.toml`, the run that CI makes, over the corners
tt (2.4 V, 27 C), slow_hot (ss, 2.3 V, 85 C), slow_cold (ss, 2.3 V, -20 C) and
fast_cold (ff, 2.5 V, -20 C). Each is the worst over the corners that the row
names. The last line of that run is `SIGNOFF OPEN`: the rows that judge the
behavioural model are not built yet and stand in `signoff/pending`, so the
design is not signed off.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output power at the OP1dB drive, tt (function_tt) | at least 7 dBm | 8.96 dBm | tt | met |
| OP1dB at 28 GHz | at least 7 dBm | 7.75 dBm | slow_cold | met |
| OP1dB over mismatch, 8 samples | at least 7 dBm | 8.67 dBm | tt, sample 8 | met |
| PAE at the OP1dB drive | at least 15% | 19.3% | slow_cold | met |
| Small-signal gain, 26 to 30 GHz | at least 7 dB | 12.2 dB | slow_hot | met |
| Rollett K, 1 to 60 GHz | above 1 | 3.54 | slow_hot | met |
| Start-up, collector current error 2 us after the ramp | at most 5% | 0.0% | every corner | met |
| Peak Vcb, 3.6:1 VSWR, four phases | at most 3.5 V | 3.03 V | fast_cold | met |
| Peak lower Vce, 3.6:1 VSWR, four phases | at most 1.5 V | 0.99 V | fast_cold | met |
| Quiescent power | at most 30 mW | 14.1 mW | tt | met |
| Model against transistors | at most 0.5 dB | none | | pending, model not built |
| 64-QAM EVM (model) | at most -25 dB | none | | pending, model not built |
| S11, 26 to 30 GHz (stretch) | at most -10 dB | -12.8 dB | slow_cold | met |
| PAE 6 dB below the OP1dB drive (stretch) | at least 8% | 7.6% | slow_cold | missed |

The project's own rows, from the design review, in the same run:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Clamp conduction current, OP1dB drive into 50 ohm | at most 1 uA | 3.5 pA | fast_cold |
| Clamp conduction current, 3.6:1 VSWR | at most 1 uA | 4.4 pA | fast_cold |
| Base bias droop at the OP1dB drive | at most 20 mV | 6.9 mV | slow_hot |
| cb shift over the last ten periods, 3.6:1 VSWR | at most 50 mV | 46.6 mV | fast_cold |
| Collector ring-down 1 ns after a 1 ps kick | at least 20 dB | 64.7 dB | fast_cold |
| Edwards-Sinsky mu, 1 to 60 GHz | at least 1 | 1.026 | every corner |
| Largest small-signal gain, 26 to 30 GHz | at most 17 dB | 14.9 dB | slow_cold |
| iref headroom | at least 0.35 V | 0.59 V | slow_cold |
| Transformer dissipative loss at 28 GHz | at most 1.5 dB | 1.36 dB | every corner |

The 1.4 ns transients do not reach the steady state of the cb node and of
self-heating. `make rugged-long` repeats the OP1dB drive and the four VSWR
loads for 30 ns at tt and fast_cold on the schematic and records every
figure in `runs/rugged-long.csv`. In that steady state the peak Vcb at
fast_cold rises to 3.24 V and the lower Vce stays at 1.0 V, inside the
specification's limits. The cb node sags by 156 mV at fast_cold and 205 mV at
tt at the high-impedance phase, because the saturated upper devices draw about
0.15 to 0.2 mA through the 1 kohm divider. That is above the plan's 50 mV
target, which the short run only just meets, and it is the reason the peak
Vcb lies 40 mV above its 3.2 V design target in the steady state. At the OP1dB
drive into 50 ohm the steady state gives 9.16 dBm and 22.3% PAE at tt.

## Running it

| Command | What it does |
|---|---|
| `make test` | the test command: measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make signoff` | `signoff run` on every configuration |
| `make sim BENCH=power CORNER=slow_hot` | one bench at one corner while designing |
| `make rugged-long` | 30 ns runs at the OP1dB drive and the four VSWR loads, tt and fast_cold, written to `runs/rugged-long.csv` |

CI runs `.ci/run`, which installs the Python packages, prints
`signoff/pending` and calls `make test`.

The project needs these tools:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest. All five
  were served by PyPI. The measurement code uses numpy only so far; scipy and
  scikit-rf are for the behavioural model.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file; `anglefeed.spice` holds the top cell only |
| `bench/` | ngspice testbenches, one a bench |
| `measure/` | waveform measurements run after the power and vswr decks |
| `tools/` | the 30 ns steady-state record |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the design review table |
| `runs/` | recorded results of make targets too long for CI |

## Benches

Every bench feeds the supplies through 0.5 nH and 0.3 ohm, drives rfin from
a 50 ohm port, puts 35 fF of pad capacitance on rfin and rfout, and feeds iref
with 200 uA from a source of 100 kohm output resistance tied to the supply.
The OP1dB drive is the available input power that gives 7 dBm at 1 dB below
the corner's small-signal gain at 28 GHz. Large-signal figures come from
40-period transients started at the operating point, with the fundamental
taken over the last ten periods and its phase against the source's
open-circuit voltage.

| Bench | Figures |
|---|---|
| sparam | gain 26 to 30 GHz, S11, Rollett K and mu from 1 to 60 GHz, collector impedance at 28 GHz and its phase at 56 GHz from a current injection |
| transformer | loss at 28 GHz, trap frequency, isolation at 56 GHz, winding Q and DC resistance |
| power | output power and PAE at the OP1dB drive and 6 dB below it, compression, cb shift, base droop, upper base current, clamp current |
| vswr | peak Vcb of every device and Vce of every lower device into 180 ohm behind a 50 ohm line at four load phases, at the OP1dB drive found into 50 ohm |
| kick | collector ring-down 1 ns after a 1 ps current kick |
| startup | collector current 2 us after a 1 us supply ramp, against its value at 10 us |
| quiescent | quiescent power, collector current and iref headroom |

The VSWR load line is 180 degrees longer than the nominal 0 to 135 degrees.
That presents the same load at every harmonic of 28 GHz and avoids a
zero-length line.
