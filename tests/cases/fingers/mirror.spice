* two-finger mirror with a shorted dummy, as Magic writes it
.subckt mirror in out vdd gnd
X0 in in gnd gnd sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=10u l=4u pre_layout=0
X1 gnd in in gnd sg13_hv_nmos ad=2p pd=6u as=2p ps=6u w=10u l=4u pre_layout=0
X2 out in gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=4u pre_layout=0
X3 gnd gnd gnd gnd sg13_hv_nmos ad=9p pd=90u as=9p ps=90u w=10u l=4u pre_layout=0
X4 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u
Cw0 in gnd 1.5e-14
.ends mirror
