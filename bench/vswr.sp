anglefeed peak junction voltages into a 3.6:1 load over the load phase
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

* input port and pad estimates
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 28e9)
Cpad_in rfin 0 35f
Cpad_out rfout 0 35f

* mismatched load: 130 ohm plus the 50 ohm port behind a lossless 50 ohm line
* The line is 180 degrees longer than the nominal 0 to 168.75 degrees, so the
* deck needs no zero-length line; the load is the same at every harmonic of
* 28 GHz. rx is near zero for the 50 ohm drive search.
.param rx=1m line_delay=17.857p
Tline rfout 0 line_end 0 z0=50 td={line_delay}
Rx line_end port_node {rx}
Vout port_node 0 dc 0 ac 0 portnum 2 z0 50

Xpa rfin rfout vcc vccb iref 0 anglefeed

* copy of an upper base resistor, fed with 1 mA for its value at the corner
* It draws its own mismatch sample, about 1% off the core's in a mismatch run.
Iprobe 0 rprobe 1m
Xprobe rprobe 0 0 rsil w=8e-6 l=10.1e-6

* T/800. At fast_cold, phase 280, the saturated upper base current doubles
* from T/400 to T/800, and T/400 reads the settled peak Vcb 48 mV low. From
* T/800 to T/1600 and on to T/3200 the settled peaks and the cb shift move by
* under 5 mV. reltol=1e-3 moved them by up to 40 mV.
.param periods=40 steps=800 phase=-1 phase_step=22.5 drive_db=0
.csparam periods={periods}
.csparam steps={steps}
.csparam phase={phase}
.csparam phase_step={phase_step}
.csparam drive_db={drive_db}
* vntol=1e-5. At fast_cold a lower device's internal emitter node, a few mV
* above ground as the device turns off, missed the default 1 uV Newton test at
* T/1600 and finer and stopped the run ('timestep too small'). It runs with the
* kit's qco or without self-heating. Everywhere else reltol is the looser test.
.option method=gear reltol=1e-4 vntol=1e-5

.control
* drive from the small-signal gain into 50 ohm, drive_db above the OP1dB drive
sp lin 1 28e9 28e9
let gain = db(mag(s_2_1))
let pin_dbm = 7 - (gain - 1) + $&drive_db
let vpk = sqrt(8*50*1e-3*10^(pin_dbm/10))
let tstep = 1/(28e9*$&steps)
let tstop = $&periods/28e9
set gain_db = $&gain
set vpk = $&vpk
set tstep = $&tstep
set tstop = $&tstop
echo "f0_hz 28e9" > drive.txt
echo "gain_db $gain_db" >> drive.txt
echo "vpk $vpk" >> drive.txt
echo "z0_ohm 50" >> drive.txt
echo "periods $&periods" >> drive.txt
echo "steps $&steps" >> drive.txt
echo "phase $&phase" >> drive.txt
echo "phase_step $&phase_step" >> drive.txt
echo "drive_db $&drive_db" >> drive.txt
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

* load phase in steps of phase_step, 0 is the high-impedance one
* A phase of 0 or more, as in --at phase=292.5, runs that load alone.
if $&phase < 0
  set phases = ( )
  let phase_value = 0
  while phase_value < 360
    set phases = ( $phases $&phase_value )
    let phase_value = phase_value + phase_step
  end
else
  set phases = ( $&phase )
end
foreach phase $phases
  let delay = (180 + $phase/2)/(360*28e9)
  set delay = $&delay
  alterparam rx = 130
  alterparam line_delay = $delay
  reset
  foreach model $hbts
    altermod @{$model}[qco]=0
    let qco = @{$model}[qco]
    if qco <> 0
      echo "Error: qco of $model reads $&qco after altermod"
      quit 1
    end
  end
  alter @Vin[sin] = [ 0 $vpk 28e9 ]
  save v(rprobe) v(xpa.col) v(xpa.base) v(xpa.cb) v(xpa.xcore.cb1) v(xpa.xcore.cb2) v(xpa.xcore.cb3) v(xpa.xcore.cb4) v(xpa.xcore.xunit1.mid) v(xpa.xcore.xunit2.mid) v(xpa.xcore.xunit3.mid) v(xpa.xcore.xunit4.mid) @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[id] @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[capcur]
  tran $tstep $tstop 0 $tstep
  let last = time[length(time) - 1]
  if last < $tstop*(1 - 1e-6)
    echo "Error: transient at load $phase stopped at $&last s"
    quit 1
  end
  let vcb_upper1 = v(xpa.col) - v(xpa.xcore.cb1)
  let vcb_upper2 = v(xpa.col) - v(xpa.xcore.cb2)
  let vcb_upper3 = v(xpa.col) - v(xpa.xcore.cb3)
  let vcb_upper4 = v(xpa.col) - v(xpa.xcore.cb4)
  let vcb_lower1 = v(xpa.xcore.xunit1.mid) - v(xpa.base)
  let vcb_lower2 = v(xpa.xcore.xunit2.mid) - v(xpa.base)
  let vcb_lower3 = v(xpa.xcore.xunit3.mid) - v(xpa.base)
  let vcb_lower4 = v(xpa.xcore.xunit4.mid) - v(xpa.base)
  let vce_lower1 = v(xpa.xcore.xunit1.mid)
  let vce_lower2 = v(xpa.xcore.xunit2.mid)
  let vce_lower3 = v(xpa.xcore.xunit3.mid)
  let vce_lower4 = v(xpa.xcore.xunit4.mid)
  let vcb = v(xpa.cb)
  * Upper base current from the drop across the base resistors, because the
  * VBIC instance's own ib leaves out part of the terminal current. The
  * resistors read 7.4 ohm at fast_cold against 10 ohm at tt.
  let r_upper = mean(v(rprobe))/1e-3
  let ib_upper = (4*v(xpa.cb) - v(xpa.xcore.cb1) - v(xpa.xcore.cb2) - v(xpa.xcore.cb3) - v(xpa.xcore.cb4))/r_upper
  let iclamp = @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[id] - @d.xpa.xcore.xclamp.xdup.diodevdd_2kv[capcur]
  linearize vcb_upper1 vcb_upper2 vcb_upper3 vcb_upper4 vcb_lower1 vcb_lower2 vcb_lower3 vcb_lower4 vce_lower1 vce_lower2 vce_lower3 vce_lower4 vcb ib_upper iclamp
  wrdata load{$phase}.dat vcb_upper1 vcb_upper2 vcb_upper3 vcb_upper4 vcb_lower1 vcb_lower2 vcb_lower3 vcb_lower4 vce_lower1 vce_lower2 vce_lower3 vce_lower4 vcb ib_upper iclamp
end
.endc
.end
