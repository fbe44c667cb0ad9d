* anglefeed cascode array
.subckt pa_core base cb col rfout vcc gnd

* four units, each its own instance for mismatch
Xunit1 base cb1 col gnd cascode_unit
Xunit2 base cb2 col gnd cascode_unit
Xunit3 base cb3 col gnd cascode_unit
Xunit4 base cb4 col gnd cascode_unit

* upper base resistors
* Kept near 10 ohm because more base resistance raises the feedback through
* the upper Cbc, and 65 ohm took Rollett K below 1. Each carries up to 7 mA rms
* at the worst VSWR phase at 85 C, so the width is set by the contact bars at
* its ends.
XRcb1 cb cb1 gnd rsil w=8e-6 l=10.1e-6 $ 10 ohm, 8 um for the RF current
XRcb2 cb cb2 gnd rsil w=8e-6 l=10.1e-6 $ 10 ohm, 8 um for the RF current
XRcb3 cb cb3 gnd rsil w=8e-6 l=10.1e-6 $ 10 ohm, 8 um for the RF current
XRcb4 cb cb4 gnd rsil w=8e-6 l=10.1e-6 $ 10 ohm, 8 um for the RF current

* cb bypass, one MIM at each unit
* Each MIM is drawn at the cb end of its unit's upper base resistor, because
* 25 pH in series with one shared bypass took Rollett K from 3.8 to 1.5 at
* slow_cold, and 50 pH took it below 1.
XCcb1 cb gnd cap_cmim w=20e-6 l=34e-6 $ 1 pF
XCcb2 cb gnd cap_cmim w=20e-6 l=34e-6 $ 1 pF
XCcb3 cb gnd cap_cmim w=20e-6 l=34e-6 $ 1 pF
XCcb4 cb gnd cap_cmim w=20e-6 l=34e-6 $ 1 pF

* base stabilising shunt
XRst base bst gnd rsil w=2e-6 l=16e-6 $ 60 ohm sets gain and K
XCst bst gnd cap_cmim w=36e-6 l=36e-6 $ 1.9 pF, 3 ohm at 28 GHz

* collector trim
* The transformer is sized for about 100 fF at the collector and the four
* units bring only 60 fF. The drawn collector comb adds 26 fF, so this MIM
* makes up the rest. Resize it with any change to the collector wiring.
XCcol col gnd cap_cmim w=2.6e-6 l=2.6e-6 $ 11 fF

* vcc decoupling
XCdec vcc gnd cap_cmim w=50e-6 l=50e-6 $ 3.8 pF RF return
XCdmp vcc dmp cap_cmim w=70e-6 l=70e-6 $ 7.4 pF damped
XRdmp dmp gnd gnd rsil w=4e-6 l=4e-6 $ 9 ohm, damps the bump at 3 GHz

Xclamp rfout vcc gnd esd_clamp
.ends pa_core
