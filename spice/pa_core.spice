* anglefeed cascode array
.subckt pa_core base cb col rfout vcc gnd

* four units, each its own instance for mismatch
Xunit1 base cb1 col gnd cascode_unit
Xunit2 base cb2 col gnd cascode_unit
Xunit3 base cb3 col gnd cascode_unit
Xunit4 base cb4 col gnd cascode_unit

* upper base resistors
* Kept near 10 ohm because more base resistance raises the feedback through
* the upper Cbc and took Rollett K below 1 at 65 ohm.
XRcb1 cb cb1 gnd rsil w=2e-6 l=1.6e-6
XRcb2 cb cb2 gnd rsil w=2e-6 l=1.6e-6
XRcb3 cb cb3 gnd rsil w=2e-6 l=1.6e-6
XRcb4 cb cb4 gnd rsil w=2e-6 l=1.6e-6

* cb bypass
XCcb cb gnd cap_cmim w=52e-6 l=52e-6

* base stabilising shunt
* 60 ohm sets the gain near 12 dB at tt and holds K above 1.7 at every corner
XRst base bst gnd rsil w=2e-6 l=16e-6
XCst bst gnd cap_cmim w=36e-6 l=36e-6

* vcc decoupling
XCdec vcc gnd cap_cmim w=50e-6 l=50e-6
XCdmp vcc dmp cap_cmim w=70e-6 l=70e-6
XRdmp dmp gnd gnd rsil w=4e-6 l=4e-6

Xclamp rfout vcc gnd esd_clamp
.ends pa_core
