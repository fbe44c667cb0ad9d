* input L-section
.subckt input_match rfin base gnd

* shunt inductor at the pad, Q = 15 at 28 GHz
* It also returns the pad to ground for discharge.
Lshunt rfin shunt_q 190p
Rshunt shunt_q gnd 2.23

* DC block
XCblock rfin series cap_cmim w=18.3e-6 l=18.3e-6

* series inductor, Q = 15 at 28 GHz
Lseries series series_q 50p
Rseries series_q base 0.59
.ends input_match
