* cascode unit
.subckt cascode_unit base cb col gnd
XQlower1 mid base gnd gnd npn13G2 Nx=2 $ own instance, so its mismatch draw averages
XQlower2 mid base gnd gnd npn13G2 Nx=2 $ own instance, so its mismatch draw averages
XQlower3 mid base gnd gnd npn13G2 Nx=2 $ own instance, so its mismatch draw averages
XQupper col cb mid gnd npn13G2 Nx=6 $ same density as the lower devices
.ends cascode_unit
