* base bias generator
.subckt bias_gen iref vccb base gnd

* reference stack
* The 24 emitters of the lower devices against two in XQdiode2 give 12:1, and
* the drop across XRballast lifts that to about 23 (4.8 mA from 208 uA).
* XRballast is rppd rather than rsil. Its fixed drop raises the ratio when
* cold, which cancels the follower Vbe rising with its standing current.
* XRbase repeats the drop of the lower base current across XRfeed, so the
* quiescent current does not follow beta.
XQdiode1 iref iref stack gnd npn13G2 Nx=2 $ matches follower density
XQdiode2 stack diode_base ballast gnd npn13G2 Nx=2 $ two emitters against 24
XRbase stack diode_base gnd rppd w=1e-6 l=5.4e-6 $ base current compensation
XRballast ballast gnd gnd rppd w=5e-6 l=1.45e-6 $ 82 ohm ballast

* follower
XQfollower vccb iref follower gnd npn13G2 Nx=3 $ 0.1 mA per emitter
XRstanding follower gnd gnd rppd w=2e-6 l=17.0e-6 $ 0.3 mA standing current at slow_hot
XCbypass follower gnd cap_cmim w=30e-6 l=30e-6 $ 4 ohm at 28 GHz
XRfeed follower base gnd rppd w=4e-6 l=1.3e-6 $ 93 ohm, stiff against class-AB droop
.ends bias_gen
