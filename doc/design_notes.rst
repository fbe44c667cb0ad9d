Design notes
============

These are the failures met while designing the first schematic, each with
its cause and the fix. Figures come from ``signoff sim`` on the schematic
(bench and corner named) unless a line says otherwise.

Core and matching
-----------------

Unstable cascode
   The first core had 65 ohm at each upper base and no stabilising network.
   Rollett K fell to -0.65 near 28 GHz (sparam, tt) and S22 was above 0 dB.
   More upper base resistance raises the feedback through the upper Cbc, so
   the resistors went to 10 ohm rsil, and a 60 ohm rsil shunt with a 1.9 pF
   MIM was put at the base. K is now above 3.6 at every corner.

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
   93 ohm feed keeps the base stiff, so the class-AB stage expands slightly
   instead, and OP1dB at slow_hot moved from 7.18 to 8.3 dBm.

Quiescent current after resizing
   Going to 24 emitters raised Icq to 7.1 mA with the old mirror. XQdiode2
   went to two emitters and its ballast to 82 ohm, which brings Icq back to
   4.7 to 5.2 mA over the corners.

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
   The first bias cut drew 1.27 mA with a cb ratio of 0.66. A new divider
   (1.435 k over 3.30 k rppd) gives 0.695 at tt and about 1.0 kohm
   Thevenin. The total of 1.0 mA for follower, divider and reference is
   still missed by 2% at tt (1.023 mA), because the 1 kohm divider and the
   0.3 mA standing current together need that much.

Beta compensation
   A 9 kohm base resistor with an rsil ballast overcompensated beta (Icq of
   5.0 mA at slow_hot against 4.2 mA at fast_cold). An rppd ballast and a
   scaled base resistor flatten it.

Follower standing current
   The standing current is 0.26 mA at slow_hot and 0.295 mA at slow_cold, below
   the 0.3 mA target, because rppd is 10% high at wcs. Icq and droop still
   meet their targets, so the extra 45 uA at tt was not spent.

cb sag in the steady state
   The 30 ns record (make rugged-long, schematic) shows cb sagging by 156 mV
   at fast_cold and 205 mV at tt at the high-impedance VSWR phase, against a
   plan target of 50 mV. The saturated upper devices draw 0.15 to 0.2 mA of
   base current through the 1 kohm divider. A 600 ohm divider, tried in a
   scratch copy, cut the short-run shift only from 62 to 53 mV, because the
   1.4 ns run ends well inside the divider's time constant with the 4 pF
   bypass, and it costs 0.35 mA. The divider stays at 1 kohm. The peak Vcb
   in the steady state is 3.24 V at fast_cold, inside the 3.5 V limit.

Benches
-------

Upper base current read low
   The VBIC instance's own ``ib`` did not match the current through the
   10 ohm upper base resistors (6 uA against 42 uA per unit in a 3 ns run at
   the high-impedance phase, and a wrong sign at the operating point). The
   benches take the upper base current from those resistor drops instead.

Clamp current included the junction capacitance
   ngspice's diode ``id`` carries the capacitive current, which read 2.5 mA
   at 28 GHz. The benches take ``id - capcur``, the conduction current.

S-parameters lost to ``.save``
   A ``.save`` line also drops the .sp vectors. The power and vswr decks save
   in the control block, after the .sp run.

Second transient stalled
   The back-off transient stopped at its first time point. A ``reset``
   before it and trapezoidal integration with reltol 1e-4 fixed it.

VSWR transient stalled
   At the high-impedance phase the saturated upper devices stalled reltol
   1e-4 runs at slow_hot and fast_cold. The vswr deck runs at reltol 1e-3,
   which moves the peaks by less than 10 mV where both run.

``ac lin 2`` gives one point
   This ngspice returns one row for two linear points, so the collector
   impedance at 28 and 56 GHz is taken from a 29-point sweep.

Planted fault that was not caught
   The cb bypass MIM left at the PCell's default 7 um x 7 um only lowered K
   to 1.45 (sparam, fast_cold), so it cannot stand as a stability fault. The
   planted fault is the upper base resistors drawn in rppd, which takes K to
   -0.37.
