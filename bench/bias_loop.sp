anglefeed bias loop response to a load step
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

* 20 uA load step out of the helper's emitter at 2 ns, 10 ps edge
* The reference current stays put, so the reference devices do not heat up
* and the node settles back to where it was. A loop with little margin rings
* back above that level, and 40 ns is long enough for a crossover near
* 100 MHz.
Istep xpa.xbias.bias 0 dc 0 pulse(0 20u 2n 10p 10p 1 2)

Xpa rfin rfout vcc vccb iref 0 anglefeed

.save v(xpa.xbias.bias)

.control
tran 2p 42n 0 5p
meas tran before avg v(xpa.xbias.bias) from=1.5n to=2n
meas tran lowest min v(xpa.xbias.bias) from=2n to=42n
meas tran lowest_at min_at v(xpa.xbias.bias) from=2n to=42n
meas tran settled avg v(xpa.xbias.bias) from=37n to=42n
meas tran recovered max v(xpa.xbias.bias) from=lowest_at to=42n
let bias_dip_mv = 1e3*(before - lowest)
let bias_error_mv = 1e3*(before - settled)
let bias_overshoot_pct = 100*(recovered - settled)/(settled - lowest)
echo "bias_dip_mv = $&bias_dip_mv"
echo "bias_error_mv = $&bias_error_mv"
echo "bias_overshoot_pct = $&bias_overshoot_pct"
.endc
.end
