* base bias generator
.subckt bias_gen iref vccb base gnd

* reference stack
* The ratio is set by emitter count, one in XQdiode2 against the 24 lower
* emitters, so the quiescent current follows neither temperature nor the
* rppd corner the way a resistive ratio would.
* XRbase repeats the drop of the lower base current across XRfeed, so the
* quiescent current does not follow beta.
XQdiode1 iref iref stack gnd npn13G2 Nx=2 $ matches follower density
XQdiode2 stack diode_base ballast gnd npn13G2 Nx=1 $ one emitter against 24
XRbase stack diode_base gnd rppd w=1e-6 l=5.4e-6 $ base current compensation
XRballast ballast gnd gnd rppd w=20e-6 l=0.5e-6 $ 10 ohm, 2 mV, about 8% on the ratio

* follower
XQfollower vccb iref follower gnd npn13G2 Nx=3 $ 0.1 mA per emitter
XRstanding follower gnd gnd rppd w=2e-6 l=17.0e-6 $ 0.3 mA standing current at slow_hot
XCbypass follower gnd cap_cmim w=30e-6 l=30e-6 $ 4 ohm at 28 GHz
XRfeed follower base gnd rppd w=4e-6 l=1.3e-6 $ 100 ohm, stiff against class-AB droop
.ends bias_gen
