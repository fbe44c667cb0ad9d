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

The core (the four units with their upper base resistors, one cb bypass MIM
at each unit, the base stabilising network, the collector trim, the vcc
decoupling and the clamp) is drawn from the kit's PCells by
`layout/pa_core.py` and signed on its extracted netlist. The other blocks are
schematics: the transformer and the inductors are lumped models, because the
kit has no inductor.

![The drawn core](doc/pa_core_layout.png)

The picture is drawn by `make layout-png`
(`python3 layout/render_core.py build/layout/pa_core.gds doc/pa_core_layout.png`).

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

All figures below come from the CI run, `signoff run` on both configurations
in `signoff/`, with the core (pa_core: the four cascode units, their bias
resistors and bypass, the decoupling and the clamp) simulated as its own
extracted netlist and the other blocks as schematics. The corners are tt
(2.4 V, 27 C), slow_hot (ss, 2.3 V, 85 C), slow_cold (ss, 2.3 V, -20 C) and
fast_cold (ff, 2.5 V, -20 C), and each figure is the worst over the corners
that its row names. The last line of the run of `signoff/anglefeed.toml` is
`SIGNOFF OPEN`, and that of `signoff/pa_core.toml` is `SIGNOFF PASS`.
The two rows that judge the behavioural model are not built yet and stand in
`signoff/pending`, so the amplifier is not signed off. signoff's table marks
every row of the amplifier "on the schematic" because the blocks other than
the core are schematics, and its netlist log shows the core as the project's
extraction.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output power at the OP1dB drive, tt (function_tt) | at least 7 dBm | 9.78 dBm | tt | met |
| OP1dB at 28 GHz | at least 7 dBm | 8.31 dBm | slow_cold | met |
| OP1dB over mismatch, 8 samples | at least 7 dBm | 9.09 dBm | tt, sample 4 | met |
| PAE at the OP1dB drive | at least 15% | 20.2% | slow_cold | met |
| Small-signal gain, 26 to 30 GHz | at least 7 dB | 11.0 dB | slow_hot | met |
| Rollett K, 1 to 60 GHz | above 1 | 2.08 | slow_cold | met |
| Start-up, collector current error 2 us after the ramp | at most 5% | 0.0% | every corner | met |
| Peak Vcb, 3.6:1 VSWR, 16 load phases | at most 3.5 V | 3.08 V | fast_cold | met |
| Peak lower Vce, 3.6:1 VSWR, 16 load phases | at most 1.5 V | 1.35 V | fast_cold | met |
| Quiescent power | at most 30 mW | 13.8 mW | tt | met |
| Model against transistors | at most 0.5 dB | none | | pending, model not built |
| 64-QAM EVM (model) | at most -25 dB | none | | pending, model not built |
| S11, 26 to 30 GHz (stretch) | at most -10 dB | -12.2 dB | slow_cold | met |
| PAE 6 dB below the OP1dB drive (stretch) | at least 8% | 7.61% | slow_cold | missed |

The project's own rows, from the design review, in the same run:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Clamp conduction current, OP1dB drive into 50 ohm | at most 1 uA | 3.5 pA | fast_cold |
| Clamp conduction current, 3.6:1 VSWR | at most 1 uA | 4.2 pA | fast_cold |
| Base bias droop at the OP1dB drive | at most 20 mV | 7.9 mV | slow_hot |
| cb shift over the last ten periods, 3.6:1 VSWR | at most 50 mV | 24.3 mV | fast_cold |
| Collector ring-down 1 ns after a 1 ps kick | at least 20 dB | 64.6 dB | fast_cold |
| Edwards-Sinsky mu, 1 to 60 GHz | at least 1 | 1.026 | every corner |
| Largest small-signal gain, 26 to 30 GHz | at most 17 dB | 14.0 dB | slow_cold |
| iref headroom | at least 0.35 V | 0.59 V | slow_cold |
| Transformer dissipative loss at 28 GHz | at most 1.5 dB | 1.36 dB | every corner |

The drawn core, in `signoff run signoff/pa_core.toml`:

| Item | Result |
|---|---|
| DRC, the kit's deck | no violation |
| LVS, the kit's KLayout deck (it extracts the ESD diode) | 23 devices and 6 ports match |
| Extraction (the project's netlist, `make extract`) | 273.1 fF of wiring, accepted |
| Area | 33,299 um2 (183.3 um by 181.7 um) |
| OP1dB on the extracted core (core_op1db) | 8.31 dBm at slow_cold, at least 7 dBm, met |
| Planted faults | one unit's emitter strap left off the plane, and the clamp's vcc via stack left out, both caught by LVS |

The planted circuit fault of the amplifier (the upper base resistors drawn in
rppd, in the schematic and the layout) is caught by the stability row, with K
at -0.11 at fast_cold.

The 40-period benches do not reach the steady state of the cb node and of
self-heating. `make rugged-long` repeats the OP1dB drive for 30 ns at tt,
slow_hot and fast_cold, and the VSWR load for 30 ns at the same corners in
22.5-degree steps, refined to 5 degrees from 275 to 310, on the extracted
core, and writes every figure with the status of ngspice and of the
measurement to `runs/rugged-long.csv`.

| Corner | Peak Vcb | Worst phase | Peak lower Vce | cb sag at that phase | OP1dB drive into 50 ohm |
|---|---|---|---|---|---|
| tt | 2.93 V | 280 degrees | 1.25 V | 56 mV (74 mV at 310 degrees) | 10.04 dBm, 24.0% PAE |
| slow_hot | 2.71 V | 285 degrees | 1.20 V | 109 mV (124 mV at 305 degrees) | 9.10 dBm, 21.6% PAE |
| fast_cold | 3.19 V | 275 degrees | 1.34 V | 24 mV (41 mV at 300 degrees) | 11.02 dBm, 26.1% PAE |

The plan aims at 3.2 V for the peak Vcb, 1.3 V for the lower Vce and 50 mV
for the cb sag. The peak Vcb meets its aim, the lower Vce misses it by
40 mV at fast_cold, and the cb sag misses it at tt and slow_hot, where the
peak Vcb is lowest. All three stay inside the specification's limits (3.5 V
and 1.5 V), and the sag has no limit of its own. The design notes give the
reason and the attempts.

## Running it

| Command | What it does |
|---|---|
| `make test` | the test command: measurement tests (pytest), then the drawn core and its netlist, then `signoff run` on every configuration in `signoff/` |
| `make signoff` | `signoff run` on every configuration |
| `make layout` | draws the core, `build/layout/pa_core.gds` |
| `make extract` | the core's netlist, `build/layout/pa_core.extracted.spice`: Magic's capacitance-only extraction plus the clamp diode, which Magic does not extract |
| `make layout-png` | redraws `doc/pa_core_layout.png` |
| `make sim BENCH=power CORNER=slow_hot` | one bench at one corner while designing |
| `make rugged-long` | 30 ns runs at the OP1dB drive and over the VSWR load phase, tt, slow_hot and fast_cold, written to `runs/rugged-long.csv` (about 20 minutes on six cores) |
| `make linearity` | the model's IM3 and ACPR over output power at every corner of `runs/sweep.csv`, written to `runs/model-linearity.csv` (about 3 s a corner) |

CI runs `.ci/run`, which installs the Python packages, prints
`signoff/pending` and calls `make test`.

The project needs these tools:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, with the kit's PCells (`KLAYOUT_PATH` is set by the Makefile),
  and Magic, for the drawn core.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and klayout.
  All six were served by PyPI. The measurement code uses numpy only so far,
  the extraction step uses klayout, and scipy and scikit-rf are for the
  behavioural model.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file; `anglefeed.spice` holds the top cell only |
| `bench/` | ngspice testbenches, one a bench |
| `measure/` | waveform measurements run after the power and vswr decks |
| `layout/` | the KLayout script that draws the core, the extraction step and the picture |
| `tools/` | the 30 ns steady-state record and the model's linearity record |
| `signoff/` | the two sign-off configurations, the locked limits (unchanged copies) and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the layout picture |
| `runs/` | recorded results of make targets too long for CI |

## Benches

Every bench feeds the supplies through 0.5 nH and 0.3 ohm, drives rfin from
a 50 ohm port, puts 35 fF of pad capacitance on rfin and rfout, and feeds iref
with 200 uA from a source of 100 kohm output resistance tied to the supply.
The OP1dB drive is the available input power that gives 7 dBm at 1 dB below
the corner's small-signal gain at 28 GHz. Large-signal figures come from
40-period transients started at the operating point, at a fixed step of a
two-hundredth of the period with gear integration, with the fundamental
taken over the last ten periods and its phase against the source's
open-circuit voltage.

| Bench | Figures |
|---|---|
| sparam | gain 26 to 30 GHz, S11, Rollett K and mu from 1 to 60 GHz, collector impedance at 28 GHz and its phase at 56 GHz from a current injection |
| transformer | loss at 28 GHz, trap frequency, isolation at 56 GHz, winding Q and DC resistance |
| power | output power and PAE at the OP1dB drive and 6 dB below it, compression, cb shift, base droop, upper base current, clamp current |
| vswr | peak Vcb of every device and Vce of every lower device into 180 ohm behind a 50 ohm line, at the OP1dB drive found into 50 ohm, over 16 load phases in 22.5-degree steps (the specification's four among them) |
| kick | collector ring-down 1 ns after a 1 ps current kick |
| startup | collector current 2 us after a 1 us supply ramp, against its value at 10 us |
| quiescent | quiescent power, collector current and iref headroom |

The VSWR load line is 180 degrees longer than the nominal 0 to 168.75
degrees. That presents the same load at every harmonic of 28 GHz and avoids
a zero-length line.

In ngspice 45 the npn13G2's epi charge (model parameter qco) adds a false
base current in deep saturation that grows as the time step shrinks, so the
power and vswr benches set qco to zero on every npn13G2 after each reset.
The kit's value is 1e-18 C, which carries at most about 13 uA of real
current, and where no device saturates the figures are bit-identical with
and without the change. The design notes show the evidence.

## Model linearity

`make linearity` fits the behavioural model at each corner of the drive-sweep
record `runs/sweep.csv` (G0 from S21 at 28 GHz, the complex gains at -6 and
+3 dB of the OP1dB drive) and writes two memoryless-model estimates to
`runs/model-linearity.csv`, for tt, slow_hot, slow_cold and fast_cold where
the record holds them.

| Record | Stimulus | value_dbc | pout_dbm |
|---|---|---|---|
| im3 | two equal tones 400 MHz apart | the larger of the products at 2 f1 - f2 and 2 f2 - f1, against a tone | per tone |
| acpr | the EVM's 64-QAM envelope (seed 1, roll-off 0.35) at 400 Msym/s | the larger adjacent channel against the main channel, channels 540 MHz wide and 600 MHz apart | average |

Each sweep starts 20 dB below the model's output at the OP1dB drive and rises
in 1 dB steps. It stops at the first output power that would put a sample
beyond the fitted output peak or the +3 dB drive, where the polynomial has no
support, and that power is written with the refusal as its status. The rates
only label the frequencies, because a memoryless model gives the same IM3 at
any tone spacing and the same ACPR against the channel bandwidth at any symbol
rate. The 60 MHz guard between the channels keeps out the skirt of the EVM's
transmit filter, which is cut at 12 symbols each side. The envelope alone
gives -68.0 dBc in these channels (model, in the run of `tools/linearity.py`
on `tests/cases/linearity/sweep.csv`, which writes it into its header).

No `runs/model-linearity.csv` is recorded yet, because `runs/sweep.csv` does
not exist. The tool has been run on the generated case in
`tests/cases/linearity/` only.
