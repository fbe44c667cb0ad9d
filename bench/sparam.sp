anglefeed small-signal S-parameters and collector impedance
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

* ports and pad estimates
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Cpad_in rfin 0 35f
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Cpad_out rfout 0 35f

* collector injection, off during .sp
Iinj 0 xpa.col dc 0 ac 0

Xpa rfin rfout vcc vccb iref 0 anglefeed

.control
sp lin 119 1e9 60e9
let s21db = db(s_2_1)
let s11db = db(s_1_1)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let kf = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let muf = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp gain_min_db min s21db from=26e9 to=30e9
meas sp gain_max_db max s21db from=26e9 to=30e9
meas sp s11_max_db max s11db from=26e9 to=30e9
let k_min = vecmin(kf)
let mu_min = vecmin(muf)
echo "k_min = $&k_min"
echo "mu_min = $&mu_min"

alter @Vin[acmag] = 0
alter @Iinj[acmag] = 1
ac lin 29 28e9 56e9
let zcol = v(xpa.col)
let zcol_re_ohm = real(zcol[0])
let zcol_im_ohm = imag(zcol[0])
let z2_deg = 180/pi*cph(zcol)[28]
echo "zcol_re_ohm = $&zcol_re_ohm"
echo "zcol_im_ohm = $&zcol_im_ohm"
echo "z2_deg = $&z2_deg"
.endc
.end
