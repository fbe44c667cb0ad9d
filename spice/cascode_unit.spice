* cascode unit
.subckt cascode_unit base cb col gnd
* lower device
XQlower mid base gnd gnd npn13G2 Nx=4
* upper device
XQupper col cb mid gnd npn13G2 Nx=4
.ends cascode_unit
