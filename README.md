# anglefeed

anglefeed is a 26 to 30 GHz class-AB power amplifier in IHP SG13G2 for the
transmit channel of a SATCOM phased-array beamformer. Four npn13G2 cascode
units drive a lumped 1:1 non-inverting transformer. The transformer's
inter-winding capacitance and leakage inductance form a trap at 56 GHz, so the
collector sees a 60 ohm fundamental load and a capacitive second-harmonic load
that the antenna cannot disturb. An L-section input match, a bias generator,
a resistive cascode base divider and a diode clamp from the output pad to vcc
complete it. The secondary is grounded, so the output pad sits at 0 V and
discharges of either sign go to ground through the winding.

The bias generator is a beta-helper mirror. Eight single-emitter reference
transistors, cascoded on the core's cb, run at the core's emitter density
against the core's 24 lower emitters, and a current multiplier (hv nmos and
pmos mirrors) turns the 200 uA into the iref pin into the 1.56 mA that they
need.
The kit gives every npn13G2 instance its own area spread, so the ratio
rests on many instances on both sides: each unit's lower device is three
separate Nx = 2 transistors. With 200 uA into iref the quiescent current is
about 4.6 mA at every corner, and it spreads by about 5% over mismatch.

The core (the four units with their upper base resistors, one cb bypass MIM
at each unit, the base stabilising network, the collector trim, the vcc
decoupling and the clamp) and the three bias blocks are drawn from the kit's
PCells, each by its own script in `layout/`, and the amplifier is signed on
their extracted netlists. The transformer and the inductors are lumped
models, because the kit has no inductor.

![The drawn core](doc/pa_core_layout.png)

![The drawn bias blocks: bias_gen, current_multiplier and cascode_bias](doc/bias_layout.png)

Both pictures are drawn by `make layout-png` (`layout/render.py`).

```
 rfin ──[input_match]──┬── base ──[pa_core: 4 cascode units]── col ──[out_transformer]── rfout
                       │                 │ cb                      │ vcc      │ (secondary to gnd)
 iref ──[current_multiplier]── ref ──[bias_gen]   vccb ──[cascode_bias]──┘   [diode clamp rfout to vcc, in pa_core]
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

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the curves, the
drive sweep, the behavioural model at each corner, the linearity records and
the settled ruggedness figures. The figures below come from the CI run,
`signoff run` on every configuration in `signoff/`, with the core and the
three bias blocks simulated as their extracted netlists and the input match
and the transformer as lumped models ("extracted" below), or from the
behavioural model fitted at each corner on that netlist ("model"). The corners are tt (2.4 V, 27 C), slow_hot (ss, 2.3 V, 85 C),
slow_cold (ss, 2.3 V, -20 C) and fast_cold (ff, 2.5 V, -20 C), and each
figure is the worst over the corners that its row names. Mismatch rows run
30 fixed-seed samples (8 for the typical-corner OP1dB row), and their worst
sample is given. Every bench feeds exactly 200 uA into iref. Every
configuration's run ends in `SIGNOFF PASS`. signoff's own table marks every
row of the amplifier "on the schematic" because the input match and the
transformer are schematics, and its netlist log shows the drawn blocks as
their extractions.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Output power at the OP1dB drive, tt (function_tt) | at least 7 dBm | 9.01 dBm | tt | extracted | met |
| OP1dB at 28 GHz | at least 7 dBm | 8.05 dBm | slow_cold | extracted | met |
| OP1dB over mismatch, tt, 8 samples | at least 7 dBm | 8.90 dBm | tt, sample 2 | extracted | met |
| OP1dB over mismatch, slow corners, 30 samples | at least 7 dBm | 7.82 dBm | slow_cold, sample 25 | extracted | met |
| PAE at the OP1dB drive | at least 15% | 17.6% | slow_cold | extracted | met |
| PAE over mismatch, slow corners, 30 samples | at least 15% | 16.9% | slow_cold, sample 25 | extracted | met |
| Small-signal gain, 26 to 30 GHz | at least 7 dB | 11.97 dB | slow_hot | extracted | met |
| Rollett K, 1 to 60 GHz | above 1 | 1.76 | slow_hot | extracted | met |
| Rollett K over mismatch, slow_hot, 30 samples | above 1 | 1.37 | sample 9 | extracted | met |
| Start-up, collector current error 2 us after the ramp | at most 5% | 0.0% | every corner | extracted | met |
| Peak Vcb, 3.6:1 VSWR, 16 load phases | at most 3.5 V | 3.03 V | fast_cold | extracted | met |
| Peak lower Vce, 3.6:1 VSWR, 16 load phases | at most 1.5 V | 1.30 V | fast_cold | extracted | met |
| Quiescent power | at most 30 mW | 19.1 mW | tt | extracted | met |
| Model against transistors at the OP1dB drive | at most 0.5 dB | 0.44 dB | slow_hot | model and extracted | met |
| Model against transistors over mismatch, 30 samples | at most 0.5 dB | 0.48 dB | slow_cold, sample 27 | model and extracted | met |
| 64-QAM EVM, 6 dB below the output at the OP1dB drive | at most -25 dB | -31.7 dB | fast_cold, the corner of largest AM-PM | model | met |
| 64-QAM EVM over mismatch, fast_cold, 30 samples | at most -25 dB | -29.9 dB | sample 27 | model | met |
| S11, 26 to 30 GHz (stretch) | at most -10 dB | -11.27 dB | slow_cold | extracted | met |
| PAE 6 dB below the OP1dB drive (stretch) | at least 8% | 6.32% | fast_cold | extracted | missed |

The project's own rows, from the design review and the plan's targets, in
the same run (extracted, except the transformer, which is a lumped model):

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Quiescent current spread, sigma over mean, 30 samples | at most 5% | 4.51% | tt | met |
| EVM over mismatch with margin, 30 samples | at most -27 dB | -29.9 dB | fast_cold, sample 27 | met |
| PAE at the OP1dB drive, design target | at least 17% | 17.6% | slow_cold | met |
| Quiescent power, design target | at most 20 mW | 19.1 mW | tt | met |
| Current multiplier ratio spread, sigma over mean, 30 samples | at most 1% | 0.60% | tt | met |
| Multiplier headroom (supply less the reference node) | at least 0.45 V | 0.58 V | slow_cold | met |
| Bias loop overshoot after a 20 uA load step | at most 25% | 6.3% | tt | met |
| Clamp conduction current, OP1dB drive into 50 ohm | at most 1 uA | 3.4 pA | fast_cold | met |
| Clamp conduction current, 3.6:1 VSWR | at most 1 uA | 4.2 pA | fast_cold | met |
| Base bias droop at the OP1dB drive | at most 20 mV | 5.5 mV | slow_hot | met |
| cb shift over the last ten periods, 3.6:1 VSWR | at most 50 mV | 30.0 mV | fast_cold | met |
| Collector ring-down 1 ns after a 1 ps kick | at least 20 dB | 64.6 dB | fast_cold | met |
| Edwards-Sinsky mu, 1 to 60 GHz | at least 1 | 1.026 | every corner | met |
| Largest small-signal gain, 26 to 30 GHz | at most 17 dB | 15.0 dB | fast_cold | met |
| iref headroom | at least 0.35 V | 1.32 V | slow_cold | met |
| Transformer dissipative loss at 28 GHz | at most 1.5 dB | 1.36 dB | every corner | met |

The quiescent current is 4.92 to 4.99 mA over the corners with 200 uA into
iref (quiescent bench). The multiplier went from 29 to 31 pmos units in this
round. With the bias blocks drawn, the same seed draws other mismatch
samples, and on that draw the model's agreement over mismatch at slow_cold
reached 0.514 dB with the x29 multiplier, past the 0.5 dB row that the
earlier draw had met by 3 mdB. The gain at the OP1dB drive of the slow
corners sits about 0.5 dB above the line through the model's fit points, an
expansion that shrinks with more quiescent current, so 7% more reference
current brings the agreement to 0.478 dB over the samples, at the cost of
0.25 dB of output power and 0.9 points of PAE at slow_cold and 1 mW of
quiescent power. The quiescent current's spread reads 4.51% over these 30
samples and 4.41% over 100 (signoff sim, x29 multiplier), against 4.72% over
100 on the schematic draw, so it sits under the 5% target whichever draw is
taken. The design notes record the attempts.

The drawn core, in `signoff run signoff/pa_core.toml`:

| Item | Result |
|---|---|
| DRC, the kit's deck | no violation |
| LVS, the kit's KLayout deck (it extracts the ESD diode) | 31 devices and 6 ports match |
| Extraction (the project's netlist, `make extract`) | 299.8 fF of wiring, accepted |
| Area | 37,451 um2 (206.1 um by 181.7 um) |
| OP1dB on the extracted core (core_op1db) | 8.05 dBm at slow_cold, at least 7 dBm, met |
| Planted faults | one unit's emitter strap left off the plane, and the clamp's vcc via stack left out, both caught by LVS |

The drawn bias blocks, each in `signoff run signoff/BLOCK.toml` with the
other blocks as schematics:

| Block | Area | Devices (LVS) | Wiring (Magic) | Row, extracted, at the four corners | DRC, LVS, extraction |
|---|---|---|---|---|---|
| bias_gen | 5,842 um2 (107.0 um by 54.6 um) | 26, and 4 shorted dummies | 115.2 fF | quiescent collector current 4.92 to 4.99 mA, within 4.2 to 5.1 mA | clean |
| current_multiplier | 10,864 um2 | 4 (148 fingers), and 24 shorted dummy fingers | 604.2 fF | ratio 7.74 to 7.82, within 7.52 to 7.98 | clean |
| cascode_bias | 284 um2 (24.4 um by 11.6 um) | 11 (nine units), and 2 shorted dummies | 20.4 fF | cb ratio 0.7736 to 0.7772, within 0.764 to 0.796 | clean |

The planted layout fault of the bias blocks, one reference emitter strap
left out in bias_gen, is caught by LVS. These rows are DC figures on a
capacitance-only extraction, so they read as the schematic does. They guard
the match of layout and schematic and the netlist that the amplifier
simulates, not the placement (design review L1).

The amplifier's two planted circuit faults are caught in the same run. With
the upper base resistors drawn in rppd (schematic and layout), the stability
row fails with K at -0.26 at fast_cold. With seven units in the current
multiplier's iref sink where four are meant, drawn in the schematic and in
the layout, the quiescent current falls by 44% and the EVM row fails at
three of the four corners, at worst -22.2 dB at fast_cold, with a figure at
every corner (-25.9 to -22.2 dB).

`make rugged-long` repeats the OP1dB drive and the VSWR case for 30 ns at
T/800, where the cb node and self-heating have settled. Its vswr part, made
with the earlier feed of about 215 uA into iref, gives a settled peak Vcb of
3.09 V and a lower Vce of 1.29 V at fast_cold (runs/rugged-long.csv,
extracted). With 200 uA into iref the settled peak at the worst phase
(292.5 degrees) is 3.125 V at T/800 (`make convergence`). Two of its three
settled power runs are still missing and stay on the pending list.

`make overdrive` (runs/overdrive.csv, extracted core, 840 periods at T/800,
phases 272.5 to 302.5 degrees and 0) rates the maximum input power at 3.6:1
at 1 dB above the OP1dB drive, -5.46 dBm at fast_cold and -3.41 dBm at
fast_hot (ff, 2.5 V, 85 C). At T/800 the settled peak Vcb stays within
3.5 V up to +1.5 dB at both corners (3.467 V at fast_hot) and crosses it at
+2 dB (3.575 V). The record's rule then needs the worst points of +1.5 dB to
converge over two halvings. At fast_cold the first halving lowers the peak
by 22 mV, and at fast_hot the T/3200 runs stop with 'timestep too small' in
the second period, so the rating falls to +1 dB, whose points were not run
at finer steps. The pending list keeps the record open.

`make crossed` (runs/crossed-corners.csv) meets every gating row at all five
crossed corners on today's bias, with the worst EVM -28.3 dB at fast_hot
(2.3 V, 85 C). `make reference` (runs/reference-current.csv) gives the main
figures at 150, 200 and 250 uA into iref at every corner, and the draw with
the reference off (0.97 to 1.33 mA, the cascode divider alone).

The model's agreement (0.43 dB) misses the plan's 0.3 dB aim, and no
two-term form fitted at -6 and +3 dB can do better than 0.40 dB on the
recorded sweep. Against a lookup table of the transistors' own sweep its EVM
is within 0.5 dB at fast_cold, the corner that sets the EVM row, and off by
up to 9 dB at the slow corners, far inside the row. `signoff/pending`
lists these with their reasons.

## Running it

| Command | What it does |
|---|---|
| `make test` | the test command: measurement tests (pytest), then the drawn blocks and their netlists, then `signoff run` on every configuration in `signoff/` |
| `make signoff` | `signoff run` on every configuration |
| `make layout` | draws the core, `build/layout/pa_core.gds` |
| `make layout-bias-gen`, `make layout-current-multiplier`, `make layout-cascode-bias` | draw each bias block into `build/layout/` |
| `make build/layout/current_multiplier.extracted.spice` | the multiplier's netlist that the amplifier simulates: Magic's (`signoff extract -D merged=`) with its parallel fingers merged by `layout/merge_fingers.py` |
| `make extract` | the core's netlist, `build/layout/pa_core.extracted.spice`: Magic's capacitance-only extraction plus the clamp diode, which Magic does not extract |
| `make layout-png` | redraws `doc/pa_core_layout.png` and `doc/bias_layout.png` |
| `make sim BENCH=power CORNER=slow_hot` | one bench at one corner while designing |
| `make rugged-long` | 30 ns runs at the OP1dB drive and over the VSWR load phase (45-degree sweep refined near the worst phase), tt, slow_hot and fast_cold, at T/800, written to `runs/rugged-long.csv`; `--benches power` reruns one bench and keeps the other's rows (about 290 CPU-minutes in full, 50 minutes on 7 workers) |
| `make overdrive` | settled peak Vcb and lower Vce at 3.6:1 at the worst phases of `runs/rugged-long.csv` (10 degrees either side of the worst Vcb phase in 5-degree steps, and the worst lower-Vce phase), 0.5 to 3 dB above the OP1dB drive at fast_cold and fast_hot (ff, 2.5 V, 85 C), 840 periods, with the worst point of the two drives that bracket the rating rerun at T/1600 and T/3200, written to `runs/overdrive.csv` with the maximum input power (72 runs and six finer ones, over two hours on 8 workers; `--widen` adds phases at every corner and drive, 12 runs each, and `--reuse-sweep`, `--rerun-failed`, `--reuse-widen` and `--skip-converge` finish a record from runs already made) |
| `make convergence` | the vswr bench settled at fast_cold at its worst phase and the power bench, each at T/400, T/800, T/1600 and T/3200, with the coarsest step that converges over two halvings, written to `runs/convergence.csv` (35 minutes, set by the T/3200 run) |
| `make reference` | quiescent current and power, gain at 28 GHz, output power and PAE at the OP1dB drive and EVM at 150, 200 and 250 uA into iref at tt and fast_cold, and the supply draw with iref at zero, written to `runs/reference-current.csv` (26 runs) |
| `make saturation-step` | one saturated cascode unit at five steps with one VBIC term of its upper device off at a time, written to `runs/saturation-step.csv` |
| `make sweep` | the drive sweep from -25 dBm to 6 dB above the OP1dB drive and the collector load with and without C12, at the four corners, written to `runs/sweep.csv` and `runs/collector-load.csv` (about 25 minutes on four cores at T/800) |
| `make model-basis` | fits every pair of powers of the model's basis to `runs/sweep.csv` and writes `runs/model-basis.csv`; it fails when its choice is not the basis in `model/amplifier.py` |
| `make linearity` | the model's IM3 and ACPR over output power at every corner of `runs/sweep.csv`, the model's EVM against a lookup table of the sweep, and the model's IM3 against a transistor two-tone at tt and fast_cold, written to `runs/model-linearity.csv` |
| `make crossed` | the short benches and the model bench once at five crossed corners, outside CI, written to `runs/crossed-corners.csv` |
| `make plots` | redraws the datasheet's pictures in `doc/` from `runs/` and from the S-parameter files that `make sweep` leaves in `build/sweep/` |

CI runs `.ci/run`, which installs the Python packages, prints
`signoff/pending` and calls `make test`.

The project needs these tools:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, with the kit's PCells (`KLAYOUT_PATH` is set by the Makefile),
  and Magic, for the drawn blocks.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and klayout.
  All six were served by PyPI. The behavioural model uses numpy, scipy and
  scikit-rf, the pictures matplotlib, and the extraction step klayout.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file; `anglefeed.spice` holds the top cell only |
| `bench/` | ngspice testbenches, one a bench |
| `measure/` | waveform measurements run after the power and vswr decks, and the reader of the drive sweep |
| `layout/` | one KLayout script a drawn block, the core's extraction step, the multiplier's finger merge and the pictures |
| `model/` | the behavioural model, its EVM and linearity estimates, and the model bench that characterises the transistors |
| `tools/` | the long records (30 ns runs, overdrive, convergence, drive sweep, crossed corners, reference current, model linearity) and the datasheet's pictures |
| `signoff/` | the sign-off configurations (the amplifier, the core and each bias block), the locked limits (unchanged copies) and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its pictures, the design notes and the design review table |
| `runs/` | recorded results of make targets too long for CI |

## Benches

Every bench feeds the supplies through 0.5 nH and 0.3 ohm, drives rfin from
a 50 ohm port, puts 35 fF of pad capacitance on rfin and rfout, and feeds
exactly 200 uA into the iref pin from an ideal source. A real source tied to
the supply adds current, and less current is the harder case for the rows.
The OP1dB drive is the available input power that gives 7 dBm at 1 dB below
the corner's small-signal gain at 28 GHz. Large-signal figures come from
40-period transients started at the operating point, at a fixed step of an
eight-hundredth of the period with gear integration, with the fundamental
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
| multiplier | the blocks wired as in the top cell with a sense source between the current multiplier and the reference: the multiplier's output current, its ratio to the current into the iref pin, and the headroom across its output device |
| bias_loop | the bias loop's recovery from a 20 uA load step at the helper's emitter, over 40 ns: dip, settled error and overshoot |
| model | a command (`python3 -m model.bench`) that writes its own decks around the same circuit: S-parameters, then transients at -6, 0 and +3 dB of the OP1dB drive; it fits the behavioural model and prints the agreement at the OP1dB drive, c1, c2, AM-AM and AM-PM and the 64-QAM EVM |

The VSWR load line is 180 degrees longer than the nominal 0 to 168.75
degrees. That presents the same load at every harmonic of 28 GHz and avoids
a zero-length line.

In ngspice 45 the npn13G2's epi charge (model parameter qco) adds a false
base current in deep saturation that grows as the time step shrinks, so the
power and vswr benches and the model bench set qco to zero on every npn13G2
after each reset.
The kit's value is 1e-18 C, which carries at most about 13 uA of real
current, and where no device saturates the figures are bit-identical with
and without the change. With qco at zero no other VBIC term carries a false
current (`make saturation-step`), but the saturated upper devices' exit
from saturation needs T/800 before the upper base current and the cb shift
stop moving. On today's core (`make convergence`, runs/convergence.csv,
fast_cold, phase 292.5, 840 periods) T/400 reads the settled peak Vcb 56 mV
below T/800, and each of the next two halvings moves the peaks by under
15 mV and the cb shift by under 7 mV. The same decks set vntol to 1e-5,
because at T/1600 and finer a lower device's internal emitter node, a few
millivolts above ground while the device turns off, missed the default 1 uV
test and stopped the run. The design notes show the evidence.
