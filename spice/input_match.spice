* input L-section
.subckt input_match rfin base gnd

* shunt inductor at the pad, Q = 15 at 28 GHz
* It also returns the pad to ground for discharge.
Lshunt rfin shunt_q 155p $ tunes out the base susceptance
Rshunt shunt_q gnd 1.82 $ Q = 15

XCblock rfin series cap_cmim w=18.3e-6 l=18.3e-6 $ 0.5 pF DC block

* series inductor, Q = 15 at 28 GHz
Lseries series series_q 15p $ feed to the base
Rseries series_q base 0.18 $ Q = 15
.ends input_match
