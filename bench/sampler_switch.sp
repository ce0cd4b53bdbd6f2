Hold leakage and on-resistance of the input sampler

vdd vdd 0 {vdd}

* sampler with its input and hold node forced
vtrack track 0 0
vin vin 0 0.1
vforce vhold 0 0.1
xdut vdd 0 vin vhold track sampler

* comparator on the hold node, biased from the ramp block in reset
* The hold-side follower's gate leakage flows into the same node, so it counts here.
iref iref 0 2u
vrst rst 0 {vdd}
xramp vdd 0 iref ibias 0 0 0 0 0 rst vramp ramp
vsleep sleepsrc 0 pwl(0 0 1 0)
xbsleep sleep sleepsrc vdd 0 sg13g2_buf_1
xcmp vdd 0 vhold vramp ibias sleep cmpout comparator

.control
set num_threads=1

* Keep the results in the constant plot, which every operating point sees
let worst = 0
let highest = 0

* Hold at three levels of the range with the input at the held level
* The current that the source takes from vhold is the leakage into it. The comparator is awake
* from the start of the hold until its decision and asleep after it, so both states are read.
op
let supply = v(vdd)
set supplylevel = $&supply
foreach state 0 1
  let sleeplevel = $state * $supplylevel
  alter @vsleep[pwl] = [ 0 $&sleeplevel 1 $&sleeplevel ]
  foreach level 0.1 0.225 0.35
    alter vin dc=$level
    alter vforce dc=$level
    op
    let leakage = i(vforce)*1e12
    echo "leakage into vhold at $level V, comparator sleep $state: $&leakage pA"
    if abs(leakage) > worst
      let worst = abs(leakage)
    end
  end
end
echo leakage_pa = $&worst

* Hold with the input at the other end of the range
* The channel then adds its subthreshold current, printed but not judged.
alter vforce dc=0.1
alter vin dc=0.35
op
let leakage = i(vforce)*1e12
echo "leakage into vhold at 0.1 V with the input at 0.35 V: $&leakage pA"
alter vforce dc=0.35
alter vin dc=0.1
op
let leakage = i(vforce)*1e12
echo "leakage into vhold at 0.35 V with the input at 0.1 V: $&leakage pA"

* Track with 1 mV across the switch at the same levels, comparator awake
alter @vsleep[pwl] = [ 0 0 1 0 ]
alter vtrack dc=$supplylevel
foreach level 0.1 0.225 0.35
  alter vin dc=$level
  let above = $level + 0.001
  alter vforce dc=$&above
  op
  let resistance = -0.001/i(vforce)
  echo "on-resistance at $level V: $&resistance Ohm"
  if resistance > highest
    let highest = resistance
  end
end
let highest = highest/1000
echo on_resistance_kohm = $&highest
.endc
.end
