anglefeed output transformer between collector load and 50 ohm
.include spice/out_transformer.spice

* collector port, referred to the collector load
Vcol col 0 dc 0 ac 1 portnum 1 z0 62
Xtr col 0 out 0 out_transformer

* 50 ohm port and pad estimate
Vout out 0 dc 0 ac 0 portnum 2 z0 50
Cpad out 0 35f

* winding copies, other winding open
Iprim 0 prim dc 1m ac 1
Xprim prim 0 prim_open 0 out_transformer
Isec 0 sec dc 1m ac 1
Xsec sec_open 0 sec 0 out_transformer

.control
set num_threads=1

* loss and input impedance at 28 GHz
sp lin 119 1e9 60e9
let loss = -10*log10(mag(s_2_1)^2/(1 - mag(s_1_1)^2))
let zin = 62*(1 + s_1_1)/(1 - s_1_1)
let zin_re = real(zin)
let zin_im = imag(zin)
meas sp loss_db find loss at=28e9
meas sp zin_re_ohm find zin_re at=28e9
meas sp zin_im_ohm find zin_im at=28e9

* trap, 10 MHz steps
sp lin 401 54e9 58e9
let s21mag = mag(s_2_1)
let index = 0
let best = 0
while index < length(s21mag)
  if s21mag[index] < s21mag[best]
    let best = index
  end
  let index = index + 1
end
let notch_ghz = frequency[best]/1e9
let isolation_2f0_db = -db(s_2_1[200])
echo "notch_ghz = $&notch_ghz"
echo "isolation_2f0_db = $&isolation_2f0_db"

* Remove the copies' capacitors so that Q and L are the winding's own.
alter c.xprim.c11 capacitance=0
alter c.xprim.c12 capacitance=0
alter c.xprim.c22 capacitance=0
alter c.xsec.c11 capacitance=0
alter c.xsec.c12 capacitance=0
alter c.xsec.c22 capacitance=0

* winding Q, inductance and coupling at 28 GHz
ac lin 1 28e9 28e9
let q_28ghz = imag(v(prim))/real(v(prim))
let q_secondary_28ghz = imag(v(sec))/real(v(sec))
let l_28ghz_ph = 1e12*imag(v(prim))/(2*pi*28e9)
let k_28ghz = imag(v(prim_open))/sqrt(imag(v(prim))*imag(v(sec)))
echo "q_28ghz = $&q_28ghz"
echo "q_secondary_28ghz = $&q_secondary_28ghz"
echo "l_28ghz_ph = $&l_28ghz_ph"
echo "k_28ghz = $&k_28ghz"

* DC resistance of the primary
op
let rdc_ohm = v(prim)/1e-3
echo "rdc_ohm = $&rdc_ohm"
.endc
.end
