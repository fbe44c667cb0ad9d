anglefeed bias loop step response
.include spice/anglefeed.spice

* supplies through bump and pad
Vvcc vdd_vcc 0 {vdd}
Lvcc vdd_vcc vcc_bump 0.5n
Rvcc vcc_bump vcc 0.3
Vvccb vdd_vccb 0 {vdd}
Lvccb vdd_vccb vccb_bump 0.5n
Rvccb vccb_bump vccb 0.3

* reference current, 100 kohm source resistance
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 200u
Rref vdd_ref iref 100k

* quiet 50 ohm ports and pad estimates
Rin rfin 0 50
Cpad_in rfin 0 35f
Rout rfout 0 50
Cpad_out rfout 0 35f

* 2% step of the reference current at 2 ns, 10 ps edge
Istep 0 xpa.ref dc 0 pulse(0 36u 2n 10p 10p 1 2)

Xpa rfin rfout vcc vccb iref 0 anglefeed

.save v(xpa.xbias.bias)

.control
tran 1p 3.2n 0 1p
meas tran before avg v(xpa.xbias.bias) from=1.5n to=2n
* The loop crosses over near 1 to 2 GHz, so its response is over 1 ns
* after the step, while the reference devices' self-heating still drifts for
* another 5 ns. The settled value is taken at 3 ns.
meas tran after find v(xpa.xbias.bias) at=3n
meas tran highest max v(xpa.xbias.bias) from=2n to=3n
let bias_step_mv = 1e3*(after - before)
let bias_overshoot_pct = 100*(highest - after)/(after - before)
echo "bias_step_mv = $&bias_step_mv"
echo "bias_overshoot_pct = $&bias_overshoot_pct"
.endc
.end
