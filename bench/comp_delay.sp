Comparator and Schmitt delay against the held level

.param vlevel=0.1

* supply and references
vdd vdd 0 {vdd}
iref iref 0 2u
vtrim4 trim4 0 {vdd}
vtrim0 trim0 0 0

* input through 10 kOhm
vin vin 0 {vlevel}
rin vin vins 10k

* track until 0.4 us, ramp reset until 0.5 us
vtrackp trackp 0 pwl(0 {vdd} 0.4u {vdd} 0.40005u 0)
vrstp rstp 0 pwl(0 {vdd} 0.5u {vdd} 0.50005u 0)
xbtrack track trackp vdd 0 sg13g2_buf_1
xbrst rst rstp vdd 0 sg13g2_buf_2

* one chain, run at both levels
* Both levels go through the same instances, so that a mismatch sample keeps one offset
* and the difference holds only what depends on the level.
xsampler vdd 0 vins hold track sampler
xramp vdd 0 iref ibias trim4 trim0 trim0 trim0 trim0 rst vramp ramp
xcmp vdd 0 hold vramp ibias cmp comparator
xsmt vdd 0 cmp 0 0 stop schmitt
xphases vdd 0 0 0 0 0 0 stop q0 q1 q2 q3 phase_sampler

.control
set num_threads=1
save v(vdd) v(hold) v(vramp) v(stop)

* run at the low level
tran 0.2n 1.4u
let vmid = v(vdd)[0] / 2
set midlevel = $&vmid

* take the held level just before the ramp starts
meas tran heldl find v(hold) at=0.49u

* crossing and stop times
* The crossing is taken at the level held before the ramp starts, as the converter sees it.
* Any charge that the comparator draws from the hold node while the ramp runs moves the
* held level, and that shift is part of the delay; it is also printed apart as hold_kick.
meas tran crossl when v(vramp)=$&heldl rise=1
meas tran stopl when v(stop)=$midlevel rise=1
meas tran kickl find v(hold) at=stopl
let delay_low = (stopl - crossl) * 1e9
let kick_low = (kickl - heldl) * 1e3
set delaylow = $&delay_low
set kicklow = $&kick_low

* run at the high level
* The measures take new names so that a failed one cannot reuse a value of the first run.
alterparam vlevel=0.35
reset
tran 0.2n 2.8u
meas tran heldh find v(hold) at=0.49u
meas tran crossh when v(vramp)=$&heldh rise=1
meas tran stoph when v(stop)=$midlevel rise=1
meas tran kickh find v(hold) at=stoph
let delay_high = (stoph - crossh) * 1e9
let kick_high = (kickh - heldh) * 1e3

* print the delays and their difference
let delay_low = $delaylow
let spread = delay_high - delay_low
if delay_low > 5 & delay_low < 200 & delay_high > 5 & delay_high < 200
  echo "delay_low_ns = $delaylow"
  echo "delay_high_ns = $&delay_high"
  echo "delay_diff_ns = $&spread"
  echo "hold_kick_low_mv = $kicklow"
  echo "hold_kick_high_mv = $&kick_high"
else
  echo "delay out of range: $delaylow ns and $&delay_high ns"
end
.endc

.end
