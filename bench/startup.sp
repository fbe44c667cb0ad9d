anglefeed start-up after a supply ramp
.include spice/anglefeed.spice

* supplies ramped over 1 us through bump and pad
Vvcc vdd_vcc 0 pwl(0 0 1u {vdd})
Lvcc vdd_vcc vcc_bump 0.5n
Rvcc vcc_bump vcc 0.3
Vvccb vdd_vccb 0 pwl(0 0 1u {vdd})
Lvccb vdd_vccb vccb_bump 0.5n
Rvccb vccb_bump vccb 0.3

* reference current into the pin, ramped with the supplies
.param iref_ua=200
Vref vdd_ref 0 pwl(0 0 1u {vdd})
Iref vdd_ref iref pwl(0 0 1u {iref_ua*1e-6})

* quiet 50 ohm ports and pad estimates
Rin rfin 0 50
Cpad_in rfin 0 35f
Rout rfout 0 50
Cpad_out rfout 0 35f

Xpa rfin rfout vcc vccb iref 0 anglefeed

.save i(Vvcc)

.control
tran 1n 10u 0 1n
meas tran icc_early find i(Vvcc) at=3u
meas tran icc_final find i(Vvcc) at=10u
let settle_error_pct = 100*abs(icc_early - icc_final)/abs(icc_final)
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
