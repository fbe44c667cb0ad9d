* stacked one-turn 1:1 output transformer
.subckt out_transformer p_hot p_cold s_hot s_cold

* primary, TopMetal2 turn
Rpdc p_hot pa 0.4 $ turn and vias at DC
Lpx pa pb 40p $ uncoupled leakage section
Rpx pa pb 1.94 $ conductor loss, Q = 12 with Rpsh
Lp pb p_cold 213p $ 215 pH at the terminals
Rpsh p_hot psh 2.48k $ substrate loss, other winding open
Cpsh psh p_cold 200f $ keeps the shunt off at DC

* secondary, TopMetal1 turn
Rsdc s_hot sa 0.6 $ thinner TopMetal1 turn
Lsx sa sb 40p $ uncoupled leakage section
Rsx sa sb 1.70 $ conductor loss, Q = 12 with Rssh
Ls sb s_cold 213p $ 215 pH at the terminals
Rssh s_hot ssh 2.48k $ substrate loss, other winding open
Cssh ssh s_cold 200f $ keeps the shunt off at DC

* Each winding keeps only its turn resistance at DC. About 70% of its RF
* loss sits in the shunted 40 pH section (conductor loss above a few GHz)
* and the rest in the blocked shunt branch (substrate loss). Loss placed
* only in series flattens the 56 GHz trap.
Kps Lp Ls 0.81 $ k = 0.80 at the terminals

* inter-winding capacitance, 56 GHz trap
C12 p_hot s_hot 88f $ trims the loaded trap to 56.0 GHz

* Substrate capacitance returns to s_cold because the design grounds the
* secondary there.
C11 p_hot s_cold 15f $ primary shielded by the lower turn
C22 s_hot s_cold 12f $ TopMetal1 turn over the substrate
.ends out_transformer
