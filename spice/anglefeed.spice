* anglefeed: 26 to 30 GHz class-AB power amplifier, top level
.subckt anglefeed rfin rfout vcc vccb iref gnd
Xinput rfin base gnd input_match
Xmult iref vccb ref gnd current_multiplier
Xbias ref vccb cb base gnd bias_gen
Xcbias vccb cb gnd cascode_bias
Xcore base cb col rfout vcc gnd pa_core
Xout col vcc rfout gnd out_transformer
.ends anglefeed
