Comparator input-referred noise at the trip point

.param vhold=0.225
.param vmid={vdd/2}
.param slope=195.3e3

* frame timing of the delay instance
* It starts where the previous frame at its held level goes to sleep, in slot 157 (D + 100),
* the earliest slot that the logic allows, 29 slots after that frame's result: its ramp above
* the held level and the instance awake and decided. It sleeps 20 ns in and wakes at slot D + 133 as its ramp resets, and the ramp
* leaves vss again at slot 1 of the next frame, 117 slots after the wake. The reset takes
* 50 ns, about as long as the ramp block's own from 0.36 V at tt.
.param slot=10n edge=50p dslot=57 tdecide=20n result=157
.param twake={tdecide+(dslot+133-result)*slot} tramp={twake+61*slot} treset=50n
.param vstart={((result-1)*slot-tdecide)*slope} vtop={vstart+twake*slope}
.csparam tramp={tramp} slope={slope}

* supply and bias
vdd vdd 0 {vdd}
ibn ibn 0 2u
ibd ibd 0 2u

* sleep pins through kit buffers
* The noise instance stays awake at its operating point.
vsleepn sleepnp 0 pwl(0 0 1 0)
xbsleepn sleepn sleepnp vdd 0 sg13g2_buf_1
vsleepd sleepdp 0 pwl(0 0 {tdecide} 0 {tdecide+edge} {vdd} {twake} {vdd} {twake+edge} 0)
xbsleepd sleepd sleepdp vdd 0 sg13g2_buf_1

* held input
* An ideal source stands for the held input because the sampled kT/C noise is the sampler's own row.
vhold hold 0 {vhold}

* servo around the noise instance
* The loop holds the output at vdd/2 through a 1 Gohm, 1 mF filter, whose corner lies far below 100 Hz,
* so the comparator runs open loop across the band. The servo exists only in this testbench.
vsig sig 0 dc 0 ac 1
rservo cmpn servo 1g
cservo servo 0 1m
eservo rampn sig vol='vhold - (v(servo) - vmid)'

xcmpn vdd 0 hold rampn ibn sleepn cmpn comparator
xsmtn vdd 0 cmpn 0 0 stopn schmitt

* delay instance on a nominal ramp
vramp rampd 0 pwl(0 {vstart} {twake} {vtop} {twake+treset} 0 {tramp} 0 {tramp+2u} {2u*slope})
xcmpd vdd 0 hold rampd ibd sleepd cmpd comparator
xsmtd vdd 0 cmpd 0 0 stopd schmitt

* phase sampler loads, gates closed
xphn vdd 0 0 0 0 0 0 stopn qn0 qn1 qn2 qn3 phase_sampler
xphd vdd 0 0 0 0 0 0 stopd qd0 qd1 qd2 qd3 phase_sampler

.control
set num_threads=1
save v(stopd) v(rampd) v(cmpn) v(rampn) v(hold) v(vdd)

* check the servo operating point
op
let vout = v(cmpn)
let vtrip = v(rampn)
let vheld = v(hold)
let vmid = v(vdd) / 2
echo "servo output $&vout V at ramp input $&vtrip V"
set heldlevel = $&vheld
set midlevel = $&vmid

* measure the delay at the nominal slope
* The run ends 150 ns after the crossing, past the latest stop over the corners.
let tend = tramp + $heldlevel / slope + 150e-9
tran 0.2n $&tend
let tcross = -1
let tstop = -1
meas tran tcross when v(rampd)=$heldlevel rise=1 td=$&tramp
meas tran tstop when v(stopd)=$midlevel rise=1 td=$&tramp
if tcross < tramp | tstop < tcross
  echo "comp_noise: no crossing or no stop after the ramp start"
  quit 1
end
let td = tstop - tcross
let td_ns = td * 1e9
echo "comparator delay $&td_ns ns"
set delayns = $&td_ns

* integrate the input-referred density from 100 Hz to 1/(2 td)
* This is an estimate from .noise: the comparator is clocked by the ramp, and ngspice has no periodic noise.
if td > 5e-9 & td < 200e-9
  let fstop = 1 / (2 * td)
  delete all
  noise v(cmpn) vsig dec 40 100 $&fstop
  let vn_uv = inoise_total * 1e6
  if vn_uv > 0 & vn_uv < 10000
    echo "td_ns = $delayns"
    echo "vn_in_uv = $&vn_uv"
  else
    echo "noise integral out of range: $&vn_uv uV"
  end
else
  echo "delay out of range, no noise figure"
end
.endc

.end
