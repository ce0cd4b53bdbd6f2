adc_corners, normal mode: 0.15 V and 0.30 V

.include $ROOT/bench/converter_fixture.inc

* Inputs
* Frame 1 converts 0.15 V and frame 2 0.30 V.
vsource vsource 0 pwl(0 0.15 2700n 0.15 2710n 0.30)
vtest test 0 0
vtin tin_src 0 0

* Relax the tolerance of the run
* reltol 1e-3 halves the run time of the whole converter, and the stop times
* it measures stay well inside a fine step. It follows the configuration's
* options in the run's deck, so it takes effect. xtrtol=7 restores the
* truncation tolerance that the XSPICE devices lower to 1, which takes a
* further third off. Both decks at ss_cold gave the same 18 codes with it,
* and stop times within 0.04 ns. It moves the phase sampler's supply energy
* by 5% in adc_typ, so that bench, which reads the power, keeps trtol at 1.
* trap still stops runs on 'timestep too small'.
.options reltol=1e-3 xtrtol=7

.control
set num_threads=1
save v(vdda) v(ph0) v(stop) v(rst_l) v(valid) v(hit) v(bubble)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(coarse7) v(coarse6) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0)
+ v(fine2) v(fine1) v(fine0)

* Run to just past the result strobe of frame 2
tran 0.2n 5.0u

* Decode the logic outputs
let supply = mean(v(vdda))
let vh = supply/2
let code = (512*v(code9)+256*v(code8)+128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/supply
let coarse = (128*v(coarse7)+64*v(coarse6)+32*v(coarse5)+16*v(coarse4)+8*v(coarse3)+4*v(coarse2)+2*v(coarse1)+v(coarse0))/supply
let fine = (4*v(fine2)+2*v(fine1)+v(fine0))/supply
let hitbit = v(hit)/supply
let bubblebit = v(bubble)/supply

* Write the event table
meas tran clock_rise when v(ph0)=$&vh rise=1
echo "clock $&clock_rise" > events.txt

let index = 1
while index <= 2
  meas tran reset_fall when v(rst_l)=$&vh fall=$&index td=50n
  echo "ramp_start $&reset_fall" >> events.txt
  meas tran stop_rise when v(stop)=$&vh rise=$&index
  echo "stop $&stop_rise" >> events.txt
  meas tran valid_rise when v(valid)=$&vh rise=$&index
  let strobe = valid_rise + 2n
  meas tran code_out find code at=$&strobe
  meas tran coarse_out find coarse at=$&strobe
  meas tran fine_out find fine at=$&strobe
  meas tran hit_out find hitbit at=$&strobe
  meas tran bubble_out find bubblebit at=$&strobe
  echo "result $&valid_rise $&code_out $&coarse_out $&fine_out $&hit_out $&bubble_out" >> events.txt
  let index = index + 1
end
.endc

.end
