* cascode unit
.subckt cascode_unit base cb col gnd
XQlower1 mid base gnd gnd npn13G2 Nx=2 $ own instance for mismatch, peak 2.7 mA at OP1dB, ikf 4.5 mA
XQlower2 mid base gnd gnd npn13G2 Nx=2 $ own instance for mismatch, peak 2.7 mA at OP1dB, ikf 4.5 mA
XQlower3 mid base gnd gnd npn13G2 Nx=2 $ own instance for mismatch, peak 2.7 mA at OP1dB, ikf 4.5 mA
XQupper col cb mid gnd npn13G2 Nx=6 $ same density as the lower devices
.ends cascode_unit
