Phase sampler bubbles over one clock period

.param period=10n
.param stops=64
.param step={period/stops}
.param edge=50p
.param start=6n

vdd vdd 0 {vdd}

* four clock phases, 45 degrees apart, each through its own buffer
vph0 ph0src 0 pulse(0 {vdd} {2n} {edge} {edge} {period/2-edge} {period})
vph1 ph1src 0 pulse(0 {vdd} {2n+period/8} {edge} {edge} {period/2-edge} {period})
vph2 ph2src 0 pulse(0 {vdd} {2n+period/4} {edge} {edge} {period/2-edge} {period})
vph3 ph3src 0 pulse(0 {vdd} {2n+3*period/8} {edge} {edge} {period/2-edge} {period})
xbph0 ph0 ph0src vdd 0 sg13g2_buf_1
xbph1 ph1 ph1src vdd 0 sg13g2_buf_1
xbph2 ph2 ph2src vdd 0 sg13g2_buf_1
xbph3 ph3 ph3src vdd 0 sg13g2_buf_1

ven en 0 {vdd}

* Stop rises every eighth of a period plus one step, so the 64 stops land on 64 different
* steps of the clock period in 90 ns.
vstop stopsrc 0 pulse(0 {vdd} {start} {edge} {edge} {0.5n} {period/8+step})
xbstop stop stopsrc vdd 0 sg13g2_buf_1

xdut vdd 0 ph0 ph1 ph2 ph3 en stop q0 q1 q2 q3 phase_sampler

* logic inputs as loads
xlq0 lq0 q0 vdd 0 sg13g2_inv_1
xlq1 lq1 q1 vdd 0 sg13g2_inv_1
xlq2 lq2 q2 vdd 0 sg13g2_inv_1
xlq3 lq3 q3 vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(stop) v(ph0) v(q0) v(q1) v(q2) v(q3)
tran 20p 98n

let T = 10n
let nstops = 64
let s = T/nstops
let supply = -1
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2

* first ph0 rise at the sampler pin, the reference of every stop
let tph = -1
meas tran tph when v(ph0)=$&half rise=1 > /dev/null

* Give the fine code plus one of each pattern q3 q2 q1 q0, zero for a bubble. Negative
* entries would be read as subtractions.
compose codeof values 8 1 0 2 0 0 0 3 7 0 0 0 6 0 5 4

* read each stop into the slot of its delay from ph0
let slots = vector(64)*0 - 2
let previous = vector(4)*0 - 1
let delaysum = 0
let changes = 0
let d0 = 0
let i = 1
while i <= nstops
  let tstop = -1
  meas tran tstop when v(stop)=$&half rise=$&i > /dev/null
  let since = tstop - tph
  let delay = since - T*floor(since/T)
  if i = 1
    let d0 = delay
  end

  * q after the stop has fallen and before the next one rises
  let tread = tstop + 1n
  let pattern = 0
  let weight = 1
  let n = 0
  foreach node q0 q1 q2 q3
    let level = -1
    meas tran level find v($node) at=$&tread > /dev/null
    let bit = 0
    if level > half
      let bit = 1
    end
    let pattern = pattern + weight*bit

    * time from stop to q where q changes
    if previous[n] >= 0 & bit <> previous[n]
      let tq = -1
      meas tran tq when v($node)=$&half cross=1 td=$&tstop > /dev/null
      let delaysum = delaysum + tq - tstop
      let changes = changes + 1
    end
    let previous[n] = bit
    let weight = weight*2
    let n = n + 1
  end

  let j = floor((delay - d0)/s + 0.5)
  let j = j - nstops*floor(j/nstops)
  let slots[j] = codeof[pattern] - 1
  let i = i + 1
end

* Count bubbles. An unfilled slot counts too, so a broken sweep cannot pass.
let bubbles = 0
let j = 0
while j < nstops
  if slots[j] < 0
    let bubbles = bubbles + 1
  end
  let j = j + 1
end

* Place each code change halfway between its two steps and compare it with a grid
* of one eighth of the period, after removing the common offset.
let errors = vector(8)*0
let seen = vector(8)*0
let count = 0
let j = 0
while j < nstops
  let k = j - 1 + nstops*(j = 0)
  if slots[j] >= 0 & slots[k] >= 0 & slots[j] <> slots[k]
    let code = slots[j]
    let e = d0 + (j - 0.5)*s - code*T/8
    let e = e - T*floor(e/T)
    let errors[code] = e
    let seen[code] = 1
    let at_ps = (d0 + (j - 0.5)*s)*1e12
    echo "code $&code from $&at_ps ps after ph0"
    let count = count + 1
  end
  let j = j + 1
end

* fold every offset next to the first one seen, then take their mean
let reference = -1
let total = 0
let c = 0
while c < 8
  if seen[c] = 1
    if reference < 0
      let reference = errors[c]
    end
    let e = errors[c]
    if e > reference + T/2
      let e = e - T
    end
    if e < reference - T/2
      let e = e + T
    end
    let errors[c] = e
    let total = total + e
  end
  let c = c + 1
end
let offset = total/(count + (count = 0))
let worst = 0
let c = 0
while c < 8
  if seen[c] = 1
    let e = abs(errors[c] - offset)
    if e > worst
      let worst = e
    end
  end
  let c = c + 1
end

* a sweep that misses a transition reads a full fine step of error
if count <> 8 & worst < T/8
  let worst = T/8
end

let transition_error_ps = floor(worst*1e13 + 0.5)/10
let clock_to_q_ps = delaysum/(changes + (changes = 0))*1e12
echo "transitions = $&count"
echo "bubbles = $&bubbles"
echo "transition_error_ps = $&transition_error_ps"
echo "clock_to_q_ps = $&clock_to_q_ps"
.endc

.end
