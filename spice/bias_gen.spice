* base bias generator
.subckt bias_gen ref vccb cb base gnd

* reference, eight instances at the core's emitter density
* The core's 12 lower instances against these 8 set the ratio, 3 by emitter
* count, and the kit draws one area factor an instance, so the spread of the
* quiescent current falls with the number of instances on each side.
XQref1 refmid refbase e1 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XQref2 refmid refbase e2 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XQref3 refmid refbase e3 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XQref4 refmid refbase e4 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XQref5 refmid refbase e5 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XQref6 refmid refbase e6 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XQref7 refmid refbase e7 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XQref8 refmid refbase e8 gnd npn13G2 Nx=1 $ 0.2 mA, as a core emitter
XRe1 e1 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe2 e2 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe3 e3 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe4 e4 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe5 e5 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe6 e6 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe7 e7 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV
XRe8 e8 gnd gnd rsil w=2e-6 l=1.4e-6 $ 9 ohm ballast, 2 mV

* cascode
* Without it the reference sat at two Vbe, 1.62 to 1.72 V, above the kit's
* 1.6 V rating, and its Early effect pulled the ratio. On the core's cb it
* holds the reference near the lower devices' 1.0 V.
XQcascode ref cb refmid gnd npn13G2 Nx=8 $ 0.2 mA an emitter

* base current compensation
* The reference's base current drops across XRcomp as three times as much
* core base current drops across XRiso and XRfeed, so the mirror does not
* follow beta. The MIM across it keeps its pole out of the loop.
XRcomp bias refbase gnd rppd w=2e-6 l=3.5e-6 $ 490 ohm, 3 x (XRiso + XRfeed)
XCrcomp bias refbase cap_cmim w=20e-6 l=20e-6 $ 0.6 pF, 10 degrees more margin

* beta helper
* It closes the loop from the reference collectors to their bases, so only
* the reference and the core are in the ratio. Opened at XRcomp, the loop
* crosses over near 1.3 GHz with 67 degrees of margin at tt.
XQhelper helper ref bias gnd npn13G2 Nx=1 $ outside the ratio
XRhelper vccb helper gnd rppd w=2e-6 l=11e-6 $ 1.5 kohm, keeps Vce near 1.4 V at fast_cold
XRstanding bias gnd gnd rppd w=2e-6 l=40e-6 $ 5.2 kohm, 0.16 mA standing
XCcomp ref gnd cap_cmim w=30e-6 l=30e-6 $ 1.4 pF, dominant pole

* feed
* XRiso keeps the RF bypass off the loop's output node.
XRiso bias rfgnd gnd rppd w=4e-6 l=0.7e-6 $ 63 ohm
XCbypass rfgnd gnd cap_cmim w=30e-6 l=30e-6 $ 4 ohm at 28 GHz
XRfeed rfgnd base gnd rppd w=4e-6 l=1.3e-6 $ 100 ohm, stiff against class-AB droop
.ends bias_gen
