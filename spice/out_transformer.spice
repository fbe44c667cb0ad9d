* stacked one-turn 1:1 output transformer
.subckt out_transformer p_hot p_cold s_hot s_cold

* primary, TopMetal2 turn
Rpdc p_hot pa 0.4
Lpx pa pb 40p
Rpx pa pb 1.94
Lp pb p_cold 213p
Rpsh p_hot psh 2.48k
Cpsh psh p_cold 200f

* secondary, TopMetal1 turn
Rsdc s_hot sa 0.6
Lsx sa sb 40p
Rsx sa sb 1.70
Ls sb s_cold 213p
Rssh s_hot ssh 2.48k
Cssh ssh s_cold 200f

* Each winding keeps only its turn resistance at DC. About 70% of its RF
* loss sits in the shunted 40 pH section (conductor loss above a few GHz)
* and the rest in the blocked shunt branch (substrate loss). Loss placed
* only in series flattens the 56 GHz trap.
Kps Lp Ls 0.81

* inter-winding capacitance, 56 GHz trap
C12 p_hot s_hot 88f

* Substrate capacitance returns to s_cold because the design grounds the
* secondary there.
C11 p_hot s_cold 15f
C22 s_hot s_cold 12f
.ends out_transformer
