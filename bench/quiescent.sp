anglefeed quiescent power and bias
.include spice/anglefeed.spice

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

Xpa rfin rfout vcc vccb iref 0 anglefeed

.save v(xpa.base) v(xpa.cb) v(iref) v(vdd_ref) i(Vvcc) i(Vvccb) i(Vref)

.control
tran 10p 20n
meas tran icc avg i(Vvcc) from=18n to=20n
meas tran iccb avg i(Vvccb) from=18n to=20n
meas tran iiref avg i(Vref) from=18n to=20n
meas tran vref_pin avg v(iref) from=18n to=20n
meas tran vbase avg v(xpa.base) from=18n to=20n
meas tran vcb avg v(xpa.cb) from=18n to=20n
meas tran vsup avg v(vdd_ref) from=18n to=20n
let pdc_mw = -1e3*vsup*(icc + iccb + iiref)
let icq_ma = -1e3*icc
let ibias_ma = -1e3*(iccb + iiref)
let iref_headroom_v = vsup - vref_pin
let cb_ratio = vcb/vsup
echo "pdc_mw = $&pdc_mw"
echo "icq_ma = $&icq_ma"
echo "ibias_ma = $&ibias_ma"
echo "iref_headroom_v = $&iref_headroom_v"
echo "vbase_v = $&vbase"
echo "cb_ratio = $&cb_ratio"
.endc
.end
