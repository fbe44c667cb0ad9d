* output pad clamp
.subckt esd_clamp pad vcc gnd
XDup vcc pad gnd diodevdd_2kv
.ends esd_clamp
