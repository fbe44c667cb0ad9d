anglefeed output power and PAE at the OP1dB drive and 6 dB below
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
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 28e9)
Cpad_in rfin 0 35f
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Cpad_out rfout 0 35f

Xpa rfin rfout vcc vccb iref 0 anglefeed

* copy of an upper base resistor, fed with 1 mA for its value at the corner
* It draws its own mismatch sample, about 1% off the core's in a mismatch run.
Iprobe 0 rprobe 1m
Xprobe rprobe 0 0 rsil w=8e-6 l=10.1e-6

* T/800, as in the vswr bench. From T/800 to T/1600 the output power moves
* by 0.004 dB, the PAE by 0.02 points and the peaks by 1 mV at fast_cold,
* where T/400 to T/800 moved them by 0.027 dB and 0.07 points.
.param periods=40 steps=800
.csparam periods={periods}
.csparam steps={steps}
* vntol=1e-5. At fast_cold a lower device's internal emitter node, a few mV
* above ground as the device turns off, missed the default 1 uV Newton test at
* T/1600 and finer and stopped the run ('timestep too small'). It runs with the
* kit's qco or without self-heating. Everywhere else reltol is the looser test.
.option method=gear reltol=1e-4 vntol=1e-5

.control
* drive from the small-signal gain
sp lin 1 28e9 28e9
let gain = db(mag(s_2_1))
let pin_dbm = 7 - (gain - 1)
let vpk = sqrt(8*50*1e-3*10^(pin_dbm/10))
let tstep = 1/(28e9*$&steps)
let tstop = $&periods/28e9
let vpk_backoff = vpk/2
set gain_db = $&gain
set vpk = $&vpk
set vpk_backoff = $&vpk_backoff
set tstep = $&tstep
set tstop = $&tstop
echo "f0_hz 28e9" > drive.txt
echo "gain_db $gain_db" >> drive.txt
echo "vpk $vpk" >> drive.txt
echo "vpk_backoff $vpk_backoff" >> drive.txt
echo "z0_ohm 50" >> drive.txt
echo "periods $&periods" >> drive.txt
echo "steps $&steps" >> drive.txt
echo "window 10" >> drive.txt

set wr_singlescale
set wr_vecnames
option numdgt=12

* In ngspice 45 the npn13G2 epi charge (qco) adds a false base current in
* deep saturation that grows as the step shrinks, and it stops such runs with
* 'timestep too small'. We zero qco on every npn13G2 model after each reset.
* The kit's 1e-18 C carries at most about 13 uA of real current. Models are
* found in the expanded listing because the extracted core renames devices,
* and ngspice gives each instance its own model.
listing e > listing.txt
set hbts = ( `grep -io '[^ ]*:npn13g2_nx_vbic' listing.txt | sort -u` )
set models = `grep -ic '^ *[0-9]* : \.model [^ ]*:npn13g2_nx_vbic' listing.txt`
set instances = `grep -ic '^ *[0-9]* : q[^ ]* .*:npn13g2_nx_vbic' listing.txt`
if $models = 0
  echo "Error: no npn13G2 model in listing.txt"
  quit 1
end
if $models <> $instances
  echo "Error: $models npn13G2 models for $instances instances in listing.txt"
  quit 1
end

* OP1dB drive, then 6 dB below
set runs = ( op1db backoff )
set amplitudes = ( $vpk $vpk_backoff )
foreach index 1 2
  set name = $runs[$index]
  set amplitude = $amplitudes[$index]
  reset
  foreach model $hbts
    altermod @{$model}[qco]=0
    let qco = @{$model}[qco]
    if qco <> 0
      echo "Error: qco of $model reads $&qco after altermod"
      quit 1
    end
  end
  save v(rfout) v(vdd_ref) v(rprobe) v(xpa.cb) v(xpa.xcore.cb1) v(xpa.xcore.cb2) v(xpa.xcore.cb3) v(xpa.xcore.cb4) v(xpa.base) i(Vvcc) i(Vvccb) i(Vref) @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[id] @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[capcur]
  alter @Vin[sin] = [ 0 $amplitude 28e9 ]
  tran $tstep $tstop 0 $tstep
  let last = time[length(time) - 1]
  if last < $tstop*(1 - 1e-6)
    echo "Error: $name transient stopped at $&last s"
    quit 1
  end
  let supply = v(vdd_ref)[0]
  set vdd_v = $&supply
  let vout = v(rfout)
  let ivcc = -i(Vvcc)
  let ivccb = -i(Vvccb)
  let iref = -i(Vref)
  let vcb = v(xpa.cb)
  let vbase = v(xpa.base)
  * Upper base current from the drop across the base resistors, because the
  * VBIC instance's own ib leaves out part of the terminal current. The
  * resistors read 7.4 ohm at fast_cold against 10 ohm at tt.
  let r_upper = mean(v(rprobe))/1e-3
  let ib_upper = (4*v(xpa.cb) - v(xpa.xcore.cb1) - v(xpa.xcore.cb2) - v(xpa.xcore.cb3) - v(xpa.xcore.cb4))/r_upper
  let iclamp = @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[id] - @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[capcur]
  linearize vout ivcc ivccb iref vcb vbase ib_upper iclamp
  wrdata {$name}.dat vout ivcc ivccb iref vcb vbase ib_upper iclamp
end
echo "vdd_v $vdd_v" >> drive.txt
.endc
.end
