Comparator alone: input-referred noise at the trip point

.param vhold=0.225
.param vmid={vdd/2}
.param slope=195.3e3

* frame timing of the delay instance
* It sleeps 20 ns into the run, as after the decision of a previous frame. Its ramp leaves
* vss at slot 1 and it wakes at the start of slot D - 25, as in a frame.
.param slot=10n edge=50p dslot=57 wake_lead=25 tenter=20n
.param tramp=0.1u twake={tramp+(dslot-wake_lead-1)*slot}

* supply and bias
vdd vdd 0 {vdd}
ibn ibn 0 2u
ibd ibd 0 2u

* sleep pins through kit buffers
* The noise instance stays awake at its operating point.
vsleepn sleepnp 0 pwl(0 0 1 0)
xbsleepn sleepn sleepnp vdd 0 sg13g2_buf_1
vsleepd sleepdp 0 pwl(0 0 {tenter} 0 {tenter+edge} {vdd} {twake} {vdd} {twake+edge} 0)
xbsleepd sleepd sleepdp vdd 0 sg13g2_buf_1

* held input
vhold hold 0 {vhold}

* servo around the noise instance
* The 1 Gohm, 1 mF filter has its corner far below 100 Hz, so the comparator runs open loop
* across the band while the loop holds out at vdd/2.
vsig sig 0 dc 0 ac 1
rservo outn servo 1g
cservo servo 0 1m
eservo rampn sig vol='vhold - (v(servo) - vmid)'
xcmpn vdd 0 hold rampn ibn sleepn outn comparator

* delay instance on a nominal ramp
vramp rampd 0 pwl(0 0 {tramp} 0 {tramp+2u} {2u*slope})
xcmpd vdd 0 hold rampd ibd sleepd outd comparator

* Schmitt trigger inputs
* A 3.3u x 3.3u MIM (16 fF) stands for the trigger input, which reads 15 fF to 17 fF at tt.
xcln outn 0 cap_cmim w=3.3u l=3.3u
xcld outd 0 cap_cmim w=3.3u l=3.3u

.control
set num_threads=1
save v(outd) v(rampd) v(outn) v(rampn) v(hold) v(vdd)

* check the servo operating point
op
let vout = v(outn)
let vtrip = v(rampn)
let vheld = v(hold)
let vmid = v(vdd) / 2
echo "servo output $&vout V at ramp input $&vtrip V"
set heldlevel = $&vheld
set midlevel = $&vmid

* measure the delay from the ramp crossing to out at vdd/2
tran 0.2n 1.6u
meas tran tcross when v(rampd)=$heldlevel rise=1
meas tran tout when v(outd)=$midlevel rise=1
let td = tout - tcross
let td_ns = td * 1e9
set delayns = $&td_ns

* integrate the input-referred density from 100 Hz to 1/(2 td)
* The comparator is clocked by the ramp and ngspice has no periodic noise, so this is an estimate.
if td > 5e-9 & td < 500e-9
  let fstop = 1 / (2 * td)
  delete all
  noise v(outn) vsig dec 40 100 $&fstop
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
