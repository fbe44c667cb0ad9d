* cascode base divider
.subckt cascode_bias vccb cb gnd

* The ratio trades the upper Vcb peak against the lower Vce peak at the worst
* VSWR phase. The saturated upper devices draw about 0.1 mA of base current
* there at fast_cold, which sags cb by 40 mV through 400 ohm.
XRtop vccb cb gnd rppd w=2e-6 l=3.7e-6 $ 514 ohm, 400 ohm Thevenin
XRbottom cb gnd gnd rppd w=2e-6 l=13.8e-6 $ 1.82 kohm, ratio 0.78
.ends cascode_bias
