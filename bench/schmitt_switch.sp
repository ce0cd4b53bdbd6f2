Schmitt trigger thresholds, hysteresis and delay

vdd vdd 0 {vdd}
vlow low 0 0

* thresholds: a 20 us ramp up and down through 10 kOhm
vramp ramp 0 pwl(0 0 10u {vdd} 20u 0)
rsource ramp in1 10k
xhys vdd 0 in1 low low out1 schmitt
xload1 out1 0 cap_cmim w=2.55u l=2.55u

* delay: 5 ns edges, as slow as the comparator output into its 42 fF
vedge in2 0 pwl(0 0 2u 0 2.005u {vdd} 4u {vdd} 4.005u 0)
xdelay vdd 0 in2 low low out2 schmitt
xload2 out2 0 cap_cmim w=2.55u l=2.55u

.control
set num_threads=1
save v(vdd) v(ramp) v(in1) v(out1) v(in2) v(out2)

* run both instances in one transient
echo "schmitt_switch: ramp and edges"
tran 0.1n 20u 0 5n
let vmid = v(vdd)[0] / 2
set midlevel = $&vmid

* take the ramp level where the output passes mid-supply
* The snap pulls charge from in through the source resistance and in dips at the crossing.
* The ramp gives the level that in held just before, because in draws no DC current.
meas tran rising find v(ramp) when v(out1)=$midlevel rise=1
meas tran falling find v(ramp) when v(out1)=$midlevel fall=1
let rise_mv = rising * 1e3
let fall_mv = falling * 1e3
let hysteresis = (rising - falling) * 1e3
echo threshold_rise_mv = $&rise_mv
echo threshold_fall_mv = $&fall_mv
echo hysteresis_mv = $&hysteresis

* largest dip or bump on in from the snap
let kick = vecmax(abs(v(ramp) - v(in1))) * 1e3
echo kick_mv = $&kick

* delay from in to out, both at mid-supply
meas tran in_rise when v(in2)=$midlevel rise=1
meas tran out_rise when v(out2)=$midlevel rise=1
meas tran in_fall when v(in2)=$midlevel fall=1
meas tran out_fall when v(out2)=$midlevel fall=1
let delay_rise = (out_rise - in_rise) * 1e9
let delay_fall = (out_fall - in_fall) * 1e9
echo delay_rise_ns = $&delay_rise
echo delay_fall_ns = $&delay_fall

.endc
.end
