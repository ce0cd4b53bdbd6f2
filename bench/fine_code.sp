Fine code sweep of the Schmitt trigger and the gated phase sampler

.param period=10n
.param step=78.125p
.param edge=50p
.param start=20n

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

* window open and tester pin selected for the whole run
ven en 0 {vdd}
vtsel tsel 0 {vdd}

* tester pin, one rise every quarter period plus one step, so 128 stops cover one clock period
vtin tinsrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/10} {period/4+step})
xbtin tin tinsrc vdd 0 sg13g2_buf_1

* comparator output idle
vcmp cmp 0 0

xtrig vdd 0 cmp tin tsel stop schmitt
xdut vdd 0 ph0 ph1 ph2 ph3 en stop q0 q1 q2 q3 phase_sampler

* logic inputs as loads
xlq0 lq0 q0 vdd 0 sg13g2_inv_1
xlq1 lq1 q1 vdd 0 sg13g2_inv_1
xlq2 lq2 q2 vdd 0 sg13g2_inv_1
xlq3 lq3 q3 vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(stop) v(ph0) v(q0) v(q1) v(q2) v(q3)
tran 100p 358n

* threshold at half the supply
let supply = -1
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2

* write one row per stop
echo "vdd $&supply" > fine_code.txt
let i = 1
while i <= 128

  * stop edge and the ph0 rise within half a period of it
  let tstop = -1
  meas tran tstop when v(stop)=$&half rise=$&i > /dev/null
  let tfrom = tstop - 15n
  let tphlast = -1
  meas tran tphlast when v(ph0)=$&half rise=1 td=$&tfrom > /dev/null
  let tph = -1
  meas tran tph when v(ph0)=$&half rise=2 td=$&tfrom > /dev/null
  let delay = tstop - tph
  let clockperiod = tph - tphlast

  * Read q at the earliest chosen count edge (2.5 ns) less a flip-flop setup, which is
  * also before the next stop.
  foreach level q0level q1level q2level q3level
    let $level = -1
  end
  let tread = tstop + 2.3n
  meas tran q0level find v(q0) at=$&tread > /dev/null
  meas tran q1level find v(q1) at=$&tread > /dev/null
  meas tran q2level find v(q2) at=$&tread > /dev/null
  meas tran q3level find v(q3) at=$&tread > /dev/null

  echo "stop $&i $&tstop $&delay $&clockperiod $&q0level $&q1level $&q2level $&q3level" >> fine_code.txt
  let i = i + 1
end
echo "end" >> fine_code.txt
.endc

.end
