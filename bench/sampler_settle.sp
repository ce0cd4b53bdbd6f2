Sampler settling in the shortest tracking time

* frame timing
* Track runs from slot D + 133 to slot 0 of the next 250-slot frame, so it is
* shortest at D = 63, the top of the 6-bit offset field: 54 slots of 10 ns.
* The ramp reset is released one slot after track falls and rises with track.
.param slot=10n edge=50p dslot=63
.param tshort={(250-dslot-133)*slot} tlong=4u thold={(dslot+133)*slot}
.param t0=0.5u
.param r1={t0+thold} f1={r1+tshort}
.param r2={f1+thold} f2={r2+tlong}
.param r3={f2+thold} f3={r3+tshort}
.param r4={f3+thold} f4={r4+tlong}

* comparator sleep
* It is awake while the sampler tracks and wakes as track rises. It sleeps when its result
* loads, but not before slot D + 100: in slot D + 100 of a 0.1 V hold, and at en's fall
* (D + 131) of a 0.35 V hold.
.param low={(dslot+100)*slot} high={(dslot+131)*slot}

vdd vdd 0 {vdd}

* input through 10 kOhm
* The input moves to the other end of the range while the previous level is held.
vsrc src 0 pwl(0 0.1 {t0+100n} 0.1 {t0+101n} 0.35 {f2+100n} 0.35 {f2+101n} 0.1)
rsrc src vin 10k

* track and ramp reset through kit buffers, as in the analog top
* Frames 1 and 3 track for the shortest time, and frames 2 and 4 long enough to settle.
vtrack trackin 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0
+ {r1} 0 {r1+edge} {vdd} {f1} {vdd} {f1+edge} 0
+ {r2} 0 {r2+edge} {vdd} {f2} {vdd} {f2+edge} 0
+ {r3} 0 {r3+edge} {vdd} {f3} {vdd} {f3+edge} 0
+ {r4} 0 {r4+edge} {vdd} {f4} {vdd} {f4+edge} 0)
vrst rstin 0 pwl(0 {vdd} {t0+slot} {vdd} {t0+slot+edge} 0
+ {r1} 0 {r1+edge} {vdd} {f1+slot} {vdd} {f1+slot+edge} 0
+ {r2} 0 {r2+edge} {vdd} {f2+slot} {vdd} {f2+slot+edge} 0
+ {r3} 0 {r3+edge} {vdd} {f3+slot} {vdd} {f3+slot+edge} 0
+ {r4} 0 {r4+edge} {vdd} {f4+slot} {vdd} {f4+slot+edge} 0)
vsleep sleepin 0 pwl(0 0 {t0+low} 0 {t0+low+edge} {vdd} {r1} {vdd} {r1+edge} 0
+ {f1+high} 0 {f1+high+edge} {vdd} {r2} {vdd} {r2+edge} 0
+ {f2+high} 0 {f2+high+edge} {vdd} {r3} {vdd} {r3+edge} 0
+ {f3+low} 0 {f3+low+edge} {vdd} {r4} {vdd} {r4+edge} 0)
xbtrack track trackin vdd 0 sg13g2_buf_1
xbrst rst rstin vdd 0 sg13g2_buf_2
xbsleep sleep sleepin vdd 0 sg13g2_buf_1
xcptrack track 0 cparasitic c=5f
xcprst rst 0 cparasitic c=5f
xcpsleep sleep 0 cparasitic c=5f

* default gain trim, code 16
iref iref 0 2u
vtrimhigh trimhigh 0 {vdd}

* sampler with its load in the converter
* The ramp runs during the hold, so the comparator crosses and sleeps as in a conversion,
* and its wake lands on the hold node while the sampler tracks.
xdut vdd 0 vin vhold track sampler
xramp vdd 0 iref ibias trimhigh 0 0 0 0 rst vramp ramp
xcomparator vdd 0 vhold vramp ibias sleep cmp comparator
xschmitt vdd 0 cmp 0 0 stop schmitt

.control
set num_threads=1
save v(vdd) v(track) v(vhold) v(vin)
tran 1n 17.5u

let supply = v(vdd)[0]
let half = supply/2
let lsb = 0.25/1024

* Read the held level 30 ns after each track fall
* The short and the long frame of each step are read the same way, so the
* pedestal and the droop drop out of their difference.
let levels = vector(4)
let times = vector(4)
let index = 1
while index <= 4
  let rise = -1
  let fall = -1
  let held = -1
  meas tran rise when v(track)=$&half rise=$&index > /dev/null
  let next = index + 1
  meas tran fall when v(track)=$&half fall=$&next > /dev/null
  let read = fall + 30n
  meas tran held find v(vhold) at=$&read > /dev/null
  let levels[index-1] = held
  let times[index-1] = (fall - rise)*1e9
  let index = index + 1
end

* Compare each short frame with its settled frame
let short_up = levels[0]
let long_up = levels[1]
let short_down = levels[2]
let long_down = levels[3]
let track_up = times[0]
let track_down = times[2]
let rising = (short_up - long_up)/lsb
let falling = (short_down - long_down)/lsb
echo "rising step: held $&short_up V after tracking $&track_up ns, $&long_up V settled, $&rising LSB"
echo "falling step: held $&short_down V after tracking $&track_down ns, $&long_down V settled, $&falling LSB"

* Refuse a run whose track edges were not found
if track_up < 500 or track_up > 545 or track_down < 500 or track_down > 545
  echo sampler_settle: the short tracking time is out of range
  quit 1
end

let worst = abs(rising)
if abs(falling) > worst
  let worst = abs(falling)
end
echo settle_error_lsb = $&worst
.endc

.end
