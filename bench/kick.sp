anglefeed collector ring-down after a current kick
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
Vin rfin 0 dc 0 portnum 1 z0 50
Cpad_in rfin 0 35f
Vout rfout 0 dc 0 portnum 2 z0 50
Cpad_out rfout 0 35f

* 1 ps, 10 mA kick into the collector at 0.2 ns
Ikick 0 xpa.col dc 0 pulse(0 10m 0.2n 0.2p 0.2p 0.8p 1)

Xpa rfin rfout vcc vccb iref 0 anglefeed

.option method=trap reltol=1e-4

.control
save v(xpa.col)
tran 0.1p 1.3n 0 0.2p
meas tran early pp v(xpa.col) from=0.2n to=0.3n
meas tran late pp v(xpa.col) from=1.1n to=1.2n
let ring_decay_db = 20*log10(early/late)
echo "ring_decay_db = $&ring_decay_db"
.endc
.end
