* cascode base divider
.subckt cascode_bias vccb cb gnd

* The ratio trades the upper Vcb peak against the lower Vce peak at the worst
* VSWR phase. The saturated upper devices draw about 0.1 mA of base current
* there at fast_cold, which sags cb by 40 mV through 400 ohm.
*
* Both resistors are made of one 258 ohm rppd unit (2 um wide, the narrowest
* that the process specification recommends for precision rppd), two units
* on top and seven below, so the ratio is 7/9 = 0.778 at every corner and
* temperature. That is 516 and 1806 ohm, 401 ohm Thevenin. Nine units is the
* fewest that bring the ratio within 0.5% of 0.78.
XRtop1 vccb mid gnd rppd w=2e-6 l=1.725e-6
XRtop2 mid cb gnd rppd w=2e-6 l=1.725e-6
XRbottom1 cb n1 gnd rppd w=2e-6 l=1.725e-6
XRbottom2 n1 n2 gnd rppd w=2e-6 l=1.725e-6
XRbottom3 n2 n3 gnd rppd w=2e-6 l=1.725e-6
XRbottom4 n3 n4 gnd rppd w=2e-6 l=1.725e-6
XRbottom5 n4 n5 gnd rppd w=2e-6 l=1.725e-6
XRbottom6 n5 n6 gnd rppd w=2e-6 l=1.725e-6
XRbottom7 n6 gnd gnd rppd w=2e-6 l=1.725e-6

* row end dummies, shorted to gnd
XRdummy1 gnd gnd gnd rppd w=2e-6 l=1.725e-6
XRdummy2 gnd gnd gnd rppd w=2e-6 l=1.725e-6
.ends cascode_bias
