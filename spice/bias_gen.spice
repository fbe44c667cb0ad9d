* base bias generator
.subckt bias_gen ref vccb base gnd

* reference, eight instances at the core's emitter density
* The core's 12 lower instances against these 8 set the ratio, 3 by emitter
* count, and the kit draws one area factor an instance, so the spread of the
* quiescent current falls with the number of instances on each side.
XQref1 ref refbase e1 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XQref2 ref refbase e2 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XQref3 ref refbase e3 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XQref4 ref refbase e4 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XQref5 ref refbase e5 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XQref6 ref refbase e6 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XQref7 ref refbase e7 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XQref8 ref refbase e8 gnd npn13G2 Nx=1 $ 0.21 mA, as a core emitter
XRe1 e1 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe2 e2 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe3 e3 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe4 e4 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe5 e5 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe6 e6 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe7 e7 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe8 e8 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV

* base current compensation
* The reference's base current drops across XRcomp as three times as much
* core base current drops across XRiso and XRfeed, so the mirror does not
* follow beta. The MIM across it keeps its pole out of the loop.
XRcomp bias refbase gnd rppd w=2e-6 l=3.5e-6 $ 490 ohm, 3 x (XRiso + XRfeed)
XCrcomp bias refbase cap_cmim w=20e-6 l=20e-6 $ 0.6 pF, lifts PM by 10 degrees

* beta helper
* It closes the loop from the reference collectors to their bases, so only
* the reference and the core are in the ratio. The loop crosses over near
* 1.3 GHz.
XQhelper vccb ref bias gnd npn13G2 Nx=1 $ outside the ratio
XRstanding bias gnd gnd rppd w=2e-6 l=40e-6 $ 5.2 kohm, 0.16 mA standing
XCcomp ref gnd cap_cmim w=30e-6 l=30e-6 $ 1.4 pF, dominant pole

* feed
* XRiso keeps the RF bypass off the loop's output node.
XRiso bias rfgnd gnd rppd w=4e-6 l=0.7e-6 $ 63 ohm
XCbypass rfgnd gnd cap_cmim w=30e-6 l=30e-6 $ 4 ohm at 28 GHz
XRfeed rfgnd base gnd rppd w=4e-6 l=1.3e-6 $ 100 ohm, stiff against class-AB droop
.ends bias_gen
