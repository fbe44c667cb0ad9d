* reference current multiplier
.subckt current_multiplier iref vccb out gnd

* iref sink, a quarter of it to the pmos side
* Each unit is 160 um2 of gate, so one unit's threshold spreads by 0.55 mV
* and the pair's ratio by about 0.5%.
XMn1 iref iref gnd gnd sg13_hv_nmos w=40u l=4u ng=4 m=4 $ 50 uA a unit
XMn2 pgate iref gnd gnd sg13_hv_nmos w=40u l=4u ng=4 m=1 $ 50 uA to the pmos diode

* pmos mirror
* XMp2 keeps 0.58 V across it at slow_cold, where the reference node sits at
* 1.72 V below a 2.3 V supply.
XMp1 pgate pgate vccb vccb sg13_hv_pmos w=40u l=2u ng=4 m=1 $ 50 uA
* x31 rather than x29: with 200 uA into iref the slow corners expanded 0.5 dB
* at the OP1dB drive, which left the model's agreement at 0.51 dB in some
* mismatch samples. 7% more reference current brings it to about 0.39 dB.
XMp2 out pgate vccb vccb sg13_hv_pmos w=40u l=2u ng=4 m=31 $ 1.55 mA into the reference, x31
.ends current_multiplier
