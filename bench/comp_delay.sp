Comparator and Schmitt delay against the held level

.param vlevel=0.1 vprevious=0.1

* frame timing
* Each run starts where the previous frame's comparator goes to sleep: the input held, the
* ramp above it and the comparator awake and decided. The comparator sleeps 20 ns in and wakes
* at slot D + 133 of that frame, as track and the ramp reset rise, 117 slots before en. The
* logic puts it to sleep no earlier than slot D + 100, which gives a low input the longest
* sleep, and a 0.35 V input at en's fall (D + 131) at the latest. The low run ends three slots
* after its latest stop over the corners, and the 0 V run a slot after en rises. The high run
* stays awake to three slots after its own latest stop, past D + 131, because at ss the
* default trim code 16 puts its stop there.
.param slot=10n edge=50p slope=195.3e3 dslot=57 tdecide=20n
.param late=0 asleep=1
.param result={late ? dslot+131 : dslot+100}
.param twake={tdecide+(dslot+133-result)*slot} tramp={twake+61*slot} ten={tramp+(dslot-1)*slot}
.param tlow={tramp+(dslot+10)*slot} thigh={tramp+214*slot}
.param vstart={((result-1)*slot-tdecide)*slope}
.csparam vprevious={vprevious} vstart={vstart} slot={slot} tdecide={tdecide} twake={twake} tramp={tramp} ten={ten} tlow={tlow} thigh={thigh}

* supplies and references
* The comparator has its own supply source, so that its idle currents can be read.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref iref 0 2u
vtrim4 trim4 0 {vdd}
vtrim0 trim0 0 0

* input through 10 kOhm
* It takes this frame's level as track rises.
vin vin 0 pwl(0 {vprevious} {twake} {vprevious} {twake+edge} {vlevel})
rin vin vins 10k

* track and ramp reset through kit buffers
* Track falls at slot 0 and the ramp leaves its reset at slot 1.
vtrackp trackp 0 pwl(0 0 {twake} 0 {twake+edge} {vdd} {tramp-slot} {vdd} {tramp-slot+edge} 0)
vrstp rstp 0 pwl(0 0 {twake} 0 {twake+edge} {vdd} {tramp} {vdd} {tramp+edge} 0)
xbtrack track trackp vdd 0 sg13g2_buf_1
xbrst rst rstp vdd 0 sg13g2_buf_2

* sleep from the logic through a kit buffer
vsleepp sleepp 0 pwl(0 0 {tdecide} 0 {tdecide+edge} {asleep*vdd} {twake} {asleep*vdd} {twake+edge} 0)
xbsleep sleep sleepp vdd 0 sg13g2_buf_1

* one chain, run at every level
* Every level goes through the same instances, so that a mismatch sample keeps one offset
* and the difference holds only what depends on the level.
xsampler vdd 0 vins hold track sampler
xramp vdd 0 iref ibias trim4 trim0 trim0 trim0 trim0 rst vramp ramp
xcmp vddc 0 hold vramp ibias sleep cmp comparator
xsmt vdd 0 cmp 0 0 stop schmitt
xphases vdd 0 0 0 0 0 0 stop q0 q1 q2 q3 phase_sampler

* previous frame's held input, ramp and decision
* Out is set high with them, because at ss_cold the operating point of a comparator 11 mV past
* its crossing failed, and the transient operating point that ngspice put in its place left the
* ramp at the rail. Each run refuses a start away from these levels.
.ic v(hold)={vprevious} v(vramp)={vstart} v(cmp)={vdd}

.control
set num_threads=1
save v(vdd) v(hold) v(vramp) v(stop) v(cmp) v(ibias) i(vddc)
set lowok = 0
set settledok = 0
set zerook = 0
set highok = 0

* run at the low level, woken at slot D + 133 of the previous frame
tran 0.2n $&tlow
let vmid = v(vdd)[0] / 2
set midlevel = $&vmid

* take the held level as the ramp starts
let heldl = -1
meas tran heldl find v(hold) at=$&tramp

* crossing and stop times
* The crossing is taken at the level held before the ramp starts, as the converter sees it.
* Any charge that the comparator draws from the hold node while the ramp runs moves the
* held level, and that shift is part of the delay; it is also printed apart as hold_kick.
* The asleep current is read on the previous frame's ramp, after the sleep has settled.
let crossl = -1
let stopl = -1
let kickl = -1
let asleepl = 1
let peakl = -1
let ibiasl = -1
let tasleep = tdecide + 150e-9
let tawake = twake - 20e-9
meas tran crossl when v(vramp)=$&heldl rise=1
meas tran stopl when v(stop)=$midlevel rise=1 td=$&twake
meas tran kickl find v(hold) at=stopl
meas tran asleepl avg i(vddc) from=$&tasleep to=$&tawake
meas tran peakl max v(cmp) from=$&twake to=$&crossl
meas tran ibiasl find v(ibias) at=crossl
let startl = abs(v(vramp)[0] - vstart) + abs(v(hold)[0] - vprevious)
if startl < 1e-3 & stopl > crossl & crossl > tramp & heldl > 0 & kickl > 0 & asleepl < 0 & peakl > -1 & ibiasl > 0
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
  echo "low run: start away from the previous frame, or no stop after the ramp start"
end

* run at the low level, awake throughout
* It starts at en's fall of the previous frame, two slots before track rises, so the ramp's
* reset lands as in the slept run. The measures take new names in every run so that a failed
* one cannot reuse a value of an earlier run.
alterparam asleep=0
alterparam late=1
reset
tran 0.2n $&tlow
let helds = -1
let crosss = -1
let stops = -1
let awakes = 1
let ibiass = -1
let tidle = tramp + 100e-9
let tidleend = tramp + 300e-9
meas tran helds find v(hold) at=$&tramp
meas tran crosss when v(vramp)=$&helds rise=1
meas tran stops when v(stop)=$midlevel rise=1 td=$&tramp
meas tran awakes avg i(vddc) from=$&tidle to=$&tidleend
meas tran ibiass find v(ibias) at=crosss
let starts = abs(v(vramp)[0] - vstart) + abs(v(hold)[0] - vprevious)
if starts < 1e-3 & stops > crosss & crosss > tramp & helds > 0 & awakes < 0 & ibiass > 0
  let delay_settled = (stops - crosss) * 1e9
  let idle_awake = -awakes * 1e6
  let ibias_error = ($ibiaslow - ibiass) * 1e3
  set delaysettled = $&delay_settled
  set idleawake = $&idle_awake
  set ibiaserror = $&ibias_error
  set settledok = 1
else
  echo "settled run: start away from the previous frame, or no stop"
end

* run at a 0 V input, which is above the ramp from its start
* stop must be low while the comparator sleeps and high from its last rise through en's rise.
* The run starts from the result of a 0.1 V frame, because at ss_cold no operating point was
* found with 0 V held and the ramp running.
alterparam asleep=1
alterparam late=0
alterparam vlevel=0
reset
let tzero = ten + slot
tran 0.2n $&tzero
let tquiet = tdecide + 80e-9
let lowz = -1
let stopz = -1
let atenz = -1
meas tran lowz max v(stop) from=$&tquiet to=$&twake
meas tran stopz when v(stop)=$midlevel rise=last from=$&twake to=$&ten
meas tran atenz find v(stop) at=$&ten
let startz = abs(v(vramp)[0] - vstart) + abs(v(hold)[0] - vprevious)
if startz < 1e-3 & stopz > twake & lowz > -1 & lowz < $midlevel & atenz > $midlevel
  let lead_zero = (ten - stopz) * 1e9
  set leadzero = $&lead_zero
  set zerook = 1
else
  echo "zero run: start away from the previous frame, stop high while asleep, or low at en"
end

* run at the high level
* It starts at en's fall of the previous frame, where a 0.35 V input's result loads at the latest.
alterparam vlevel=0.35
alterparam vprevious=0.35
alterparam late=1
reset
tran 0.2n $&thigh
let heldh = -1
let crossh = -1
let stoph = -1
let kickh = -1
meas tran heldh find v(hold) at=$&tramp
meas tran crossh when v(vramp)=$&heldh rise=1
meas tran stoph when v(stop)=$midlevel rise=1 td=$&tramp
meas tran kickh find v(hold) at=stoph
let starth = abs(v(vramp)[0] - vstart) + abs(v(hold)[0] - vprevious)
if starth < 1e-3 & stoph > crossh & crossh > tramp & heldh > 0 & kickh > 0
  let delay_high = (stoph - crossh) * 1e9
  let kick_high = (kickh - heldh) * 1e3
  set highok = 1
else
  echo "high run: start away from the previous frame, or no stop after the ramp start"
end

* print the figures only when every run found its events
if $lowok = 0 | $settledok = 0 | $zerook = 0 | $highok = 0
  echo "comp_delay: a run missed its events, no figures"
  quit 1
end
let delay_low = $delaylow
let spread = delay_high - delay_low
let shift = kick_high - $kicklow
let wake_error = delay_low - $delaysettled
if delay_low < 5 | delay_low > 200 | delay_high < 5 | delay_high > 200
  echo "comp_delay: delay out of range, $delaylow ns and $&delay_high ns"
  quit 1
end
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
.endc

.end
