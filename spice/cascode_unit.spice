* cascode unit
.subckt cascode_unit base cb col gnd
XQlower mid base gnd gnd npn13G2 Nx=6 $ peak 8 mA at OP1dB, ikf 13.5 mA
XQupper col cb mid gnd npn13G2 Nx=6 $ same density as the lower device
.ends cascode_unit
