* cascode base divider
.subckt cascode_bias vccb cb gnd
XRtop vccb cb gnd rppd w=2e-6 l=10.8e-6 $ 1.44 kohm, 1 kohm Thevenin
XRbottom cb gnd gnd rppd w=2e-6 l=25.2e-6 $ 3.30 kohm, ratio 0.697
.ends cascode_bias
