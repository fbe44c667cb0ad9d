anglefeed reference current multiplier in the amplifier
* The blocks are wired as in the top cell, with a sense source between the
* multiplier and the reference so that its output current can be read.

* supplies through bump and pad
Vvcc vdd_vcc 0 {vdd}
Lvcc vdd_vcc vcc_bump 0.5n
Rvcc vcc_bump vcc 0.3
Vvccb vdd_vccb 0 {vdd}
Lvccb vdd_vccb vccb_bump 0.5n
Rvccb vccb_bump vccb 0.3

* reference current into the pin
* An ideal source, because a real one tied to the supply adds current and the
* lower current is the harder case for the rows (expansion, EVM).
.param iref_ua=200
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref {iref_ua*1e-6}

* quiet 50 ohm ports and pad estimates
Rin rfin 0 50
Cpad_in rfin 0 35f
Rout rfout 0 50
Cpad_out rfout 0 35f

* amplifier with the multiplier output sensed
Xinput rfin base 0 input_match
Xmult iref vccb mult_out 0 current_multiplier
Vsense mult_out ref 0
Xbias ref vccb cb base 0 bias_gen
Xcbias vccb cb 0 cascode_bias
Xcore base cb col rfout vcc 0 pa_core
Xout col vcc rfout 0 out_transformer

.save i(Vsense) i(Vref) v(ref) v(iref) v(vdd_vccb)

.control
tran 10p 20n
meas tran iout avg i(Vsense) from=18n to=20n
meas tran iin avg i(Vref) from=18n to=20n
meas tran vout avg v(ref) from=18n to=20n
meas tran vsup avg v(vdd_vccb) from=18n to=20n
let mult_out_ma = 1e3*iout
let mult_ratio = -iout/iin
let mult_headroom_v = vsup - vout
echo "mult_out_ma = $&mult_out_ma"
echo "mult_ratio = $&mult_ratio"
echo "mult_headroom_v = $&mult_headroom_v"
.endc
.end
