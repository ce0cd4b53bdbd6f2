Comparator and Schmitt delay against the held level

.param vlevel=0.1

* frame timing
* The comparator decided the previous frame awake and goes to sleep 20 ns into the run,
* because the switches of a comparator that has never been awake hold no charge of their own.
* Slot 1 starts as rst falls at 0.5 us. The comparator wakes at the start of slot D - 25,
* en rises at slot D, and the comparator sleeps again three slots after the latest stop
* over the corners. At ss the default trim code 16 puts the 0.35 V stop past D + 131,
* where the logic would already have put it to sleep, so the high run sleeps later.
.param slot=10n edge=50p dslot=57 wake_lead=25 tenter=20n
.param tramp=0.5u twake={tramp+(dslot-wake_lead-1)*slot} ten={tramp+(dslot-1)*slot}
.param tsleep_low={tramp+(dslot+10)*slot} tsleep_high={tramp+214*slot}
.param high=0 asleep=1 tsleep={high ? tsleep_high : tsleep_low}
.csparam twake={twake} ten={ten} tsleep_low={tsleep_low} tsleep_high={tsleep_high}

* supplies and references
* The comparator has its own supply source, so that its idle currents can be read.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref iref 0 2u
vtrim4 trim4 0 {vdd}
vtrim0 trim0 0 0

* input through 10 kOhm
vin vin 0 {vlevel}
rin vin vins 10k

* track until 0.4 us, ramp reset until 0.5 us
vtrackp trackp 0 pwl(0 {vdd} 0.4u {vdd} 0.40005u 0)
vrstp rstp 0 pwl(0 {vdd} {tramp} {vdd} {tramp+edge} 0)
xbtrack track trackp vdd 0 sg13g2_buf_1
xbrst rst rstp vdd 0 sg13g2_buf_2

* sleep from the logic through a kit buffer
vsleepp sleepp 0 pwl(0 0 {tenter} 0 {tenter+edge} {asleep*vdd} {twake} {asleep*vdd} {twake+edge} 0
+ {tsleep} 0 {tsleep+edge} {vdd})
xbsleep sleep sleepp vdd 0 sg13g2_buf_1

* one chain, run at every level
* Every level goes through the same instances, so that a mismatch sample keeps one offset
* and the difference holds only what depends on the level.
xsampler vdd 0 vins hold track sampler
xramp vdd 0 iref ibias trim4 trim0 trim0 trim0 trim0 rst vramp ramp
xcmp vddc 0 hold vramp ibias sleep cmp comparator
xsmt vdd 0 cmp 0 0 stop schmitt
xphases vdd 0 0 0 0 0 0 stop q0 q1 q2 q3 phase_sampler

.control
set num_threads=1
save v(vdd) v(hold) v(vramp) v(stop) v(cmp) v(ibias) i(vddc)
set lowok = 0
set settledok = 0
set zerook = 0
set highok = 0

* run at the low level, awake from slot D - 25
tran 0.2n 1.4u
let vmid = v(vdd)[0] / 2
set midlevel = $&vmid

* take the held level just before the ramp starts
let heldl = -1
meas tran heldl find v(hold) at=0.49u

* crossing and stop times
* The crossing is taken at the level held before the ramp starts, as the converter sees it.
* Any charge that the comparator draws from the hold node while the ramp runs moves the
* held level, and that shift is part of the delay; it is also printed apart as hold_kick.
let crossl = -1
let stopl = -1
let kickl = -1
let asleepl = 1
meas tran crossl when v(vramp)=$&heldl rise=1
meas tran stopl when v(stop)=$midlevel rise=1
meas tran kickl find v(hold) at=stopl
meas tran asleepl avg i(vddc) from=0.6u to=0.8u
let peakl = -1
meas tran peakl max v(cmp) from=$&twake to=$&crossl
let ibiasl = -1
meas tran ibiasl find v(ibias) at=crossl
if stopl > crossl & stopl < tsleep_low & crossl > twake & asleepl < 0
  let delay_low = (stopl - crossl) * 1e9
  let kick_low = (kickl - heldl) * 1e3
  let idle_asleep = -asleepl * 1e6
  let peak_low = peakl * 1e3
  set delaylow = $&delay_low
  set kicklow = $&kick_low
  set idleasleep = $&idle_asleep
  set peaklow = $&peak_low
  set ibiaslow = $&ibiasl
  set lowok = 1
else
  echo "low run: no stop between waking and sleeping"
end

* run at the low level, awake throughout
* The measures take new names in every run so that a failed one cannot reuse a value of
* an earlier run.
alterparam asleep=0
reset
tran 0.2n 1.4u
let helds = -1
let crosss = -1
let stops = -1
let awakes = 1
let ibiass = -1
meas tran helds find v(hold) at=0.49u
meas tran crosss when v(vramp)=$&helds rise=1
meas tran stops when v(stop)=$midlevel rise=1
meas tran awakes avg i(vddc) from=0.6u to=0.8u
meas tran ibiass find v(ibias) at=crosss
if stops > crosss & stops < tsleep_low & crosss > 0.5u & awakes < 0
  let delay_settled = (stops - crosss) * 1e9
  let idle_awake = -awakes * 1e6
  let ibias_error = ($ibiaslow - ibiass) * 1e3
  set delaysettled = $&delay_settled
  set idleawake = $&idle_awake
  set ibiaserror = $&ibias_error
  set settledok = 1
else
  echo "settled run: no stop"
end

* run at a 0 V input, which is above the ramp from the start
alterparam asleep=1
alterparam vlevel=0
reset
tran 0.2n 1.2u
let stopz = -1
let lowz = -1
meas tran stopz when v(stop)=$midlevel rise=1
meas tran lowz max v(stop) from=100n to=$&twake
if stopz > twake & lowz < $midlevel & lowz > -1
  let lead_zero = (ten - stopz) * 1e9
  set leadzero = $&lead_zero
  set zerook = 1
else
  echo "zero run: stop high while asleep or never raised"
end

* run at the high level
alterparam vlevel=0.35
alterparam high=1
reset
tran 0.2n 2.8u
let heldh = -1
let crossh = -1
let stoph = -1
let kickh = -1
meas tran heldh find v(hold) at=0.49u
meas tran crossh when v(vramp)=$&heldh rise=1
meas tran stoph when v(stop)=$midlevel rise=1
meas tran kickh find v(hold) at=stoph
if stoph > crossh & stoph < tsleep_high & crossh > twake
  let delay_high = (stoph - crossh) * 1e9
  let kick_high = (kickh - heldh) * 1e3
  set highok = 1
else
  echo "high run: no stop between waking and sleeping"
end

* print the figures only when every run found its events
if $lowok = 1 & $settledok = 1 & $zerook = 1 & $highok = 1
  let delay_low = $delaylow
  let spread = delay_high - delay_low
  let shift = kick_high - $kicklow
  let wake_error = delay_low - $delaysettled
  if delay_low > 5 & delay_low < 200 & delay_high > 5 & delay_high < 200
    echo "delay_low_ns = $delaylow"
    echo "delay_high_ns = $&delay_high"
    echo "delay_diff_ns = $&spread"
    echo "hold_kick_low_mv = $kicklow"
    echo "hold_kick_high_mv = $&kick_high"
    echo "hold_shift_diff_mv = $&shift"
    echo "delay_settled_ns = $delaysettled"
    echo "wake_delay_error_ns = $&wake_error"
    echo "zero_stop_lead_ns = $leadzero"
    echo "idle_awake_ua = $idleawake"
    echo "idle_asleep_ua = $idleasleep"
    echo "ibias_wake_error_mv = $ibiaserror"
    echo "wake_out_peak_mv = $peaklow"
  else
    echo "delay out of range: $delaylow ns and $&delay_high ns"
  end
end
.endc

.end
