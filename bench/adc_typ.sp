adc_typ: conversions at typical after reset, the last one judged

.include $ROOT/bench/converter_fixture.inc
.param vin_level=0.30

* Frames to convert
* The operating point holds the logic's reset state, and the first frame's stop
* lies within 0.1 ns of the second's (make settle), so one frame is enough.
* Only the last frame is judged.
.param frames=1
.csparam frames={frames}

vsource vsource 0 {vin_level}
vtest test 0 0
vtin tin_src 0 0

* Relax the tolerance of the run
* reltol 1e-3 halves the run time of the whole converter, and the stop times
* it measures stay well inside a fine step. It follows the configuration's
* options in the run's deck, so it takes effect. xtrtol=7 and trap each cut
* the run time further but stopped runs on 'timestep too small', so neither
* is set.
.options reltol=1e-3

.control
set num_threads=1

* Run to the end of the last frame
* Reset lands in slot 195, so the first frame starts 55 periods after it.
let first_start = 555n
let frame = 2.5u
let tstop = first_start + frames*frame + 5n
save v(vdda) v(ph0) v(stop) v(rst_l) v(valid) v(hit) v(bubble) i(vdda)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(coarse7) v(coarse6) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0)
+ v(fine2) v(fine1) v(fine0)
+ i(v.xadc.vshare_sampler) i(v.xadc.vshare_ramp) i(v.xadc.vshare_comparator)
+ i(v.xadc.vshare_schmitt) i(v.xadc.vshare_phase_sampler) i(v.xadc.vshare_control_buffers)
tran 0.2n $&tstop

* Decode the logic outputs
let supply = mean(v(vdda))
let vh = supply/2
let code = (512*v(code9)+256*v(code8)+128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/supply
let coarse = (128*v(coarse7)+64*v(coarse6)+32*v(coarse5)+16*v(coarse4)+8*v(coarse3)+4*v(coarse2)+2*v(coarse1)+v(coarse0))/supply
let fine = (4*v(fine2)+2*v(fine1)+v(fine0))/supply
let hitbit = v(hit)/supply
let bubblebit = v(bubble)/supply

* Write the event table, a frame at a time
meas tran clock_rise when v(ph0)=$&vh rise=1
echo "clock $&clock_rise" > events.txt
let index = 1
while index <= frames
  * Skip the reset glitch of the model's power-up state
  meas tran reset_fall when v(rst_l)=$&vh fall=$&index td=50n
  echo "ramp_start $&reset_fall" >> events.txt
  meas tran valid_rise when v(valid)=$&vh rise=$&index

  * Take the stop that rises between the ramp start and the result
  * A stop already high at the ramp start reads 0. At 0 V the ramp's reset
  * level lies above the held input, so the stop can be high from the start.
  meas tran stop_start find v(stop) at=$&reset_fall
  meas tran stop_top max v(stop) from=$&reset_fall to=$&valid_rise
  if stop_start > vh
    let stop_early = reset_fall - 1n
    echo "stop $&stop_early" >> events.txt
  else
    if stop_top > vh
      meas tran stop_rise when v(stop)=$&vh rise=1 td=$&reset_fall
      echo "stop $&stop_rise" >> events.txt
    else
      echo "no_stop $&reset_fall" >> events.txt
    end
  end

  let strobe = valid_rise + 2n
  meas tran code_out find code at=$&strobe
  meas tran coarse_out find coarse at=$&strobe
  meas tran fine_out find fine at=$&strobe
  meas tran hit_out find hitbit at=$&strobe
  meas tran bubble_out find bubblebit at=$&strobe
  echo "result $&valid_rise $&code_out $&coarse_out $&fine_out $&hit_out $&bubble_out" >> events.txt
  let index = index + 1
end

* Supply power over the last whole frame, and each block's share of it
let frame_start = reset_fall - 10n
let frame_end = frame_start + frame
meas tran supply_current avg i(vdda) from=$&frame_start to=$&frame_end
let analog_uw = -supply_current*supply*1e6
echo "analog_power_uw $&analog_uw" >> events.txt
foreach block sampler ramp comparator schmitt phase_sampler control_buffers
  meas tran share_current avg i(v.xadc.vshare_$block) from=$&frame_start to=$&frame_end
  let share_uw = share_current*supply*1e6
  echo "share_uw $block $&share_uw" >> events.txt
end
.endc

.end
