adc_corners, test mode: 16 tester edges across a coarse boundary

.include $ROOT/bench/converter_fixture.inc

* Inputs
* Test mode is requested from reset. The logic takes it at the first frame
* boundary and discards frame 1, and frame 2 takes 16 tester edges 5 slots
* apart, each 1.25 ns later in its slot than the one before.
vsource vsource 0 0.30
vtest test 0 {vdd}
vtin tin_src 0 pwl(0 0
+ 3785.30n 0 3785.35n {vdd} 3805.30n {vdd} 3805.35n 0
+ 3836.55n 0 3836.60n {vdd} 3856.55n {vdd} 3856.60n 0
+ 3887.80n 0 3887.85n {vdd} 3907.80n {vdd} 3907.85n 0
+ 3939.05n 0 3939.10n {vdd} 3959.05n {vdd} 3959.10n 0
+ 3990.30n 0 3990.35n {vdd} 4010.30n {vdd} 4010.35n 0
+ 4041.55n 0 4041.60n {vdd} 4061.55n {vdd} 4061.60n 0
+ 4092.80n 0 4092.85n {vdd} 4112.80n {vdd} 4112.85n 0
+ 4144.05n 0 4144.10n {vdd} 4164.05n {vdd} 4164.10n 0
+ 4195.30n 0 4195.35n {vdd} 4215.30n {vdd} 4215.35n 0
+ 4246.55n 0 4246.60n {vdd} 4266.55n {vdd} 4266.60n 0
+ 4297.80n 0 4297.85n {vdd} 4317.80n {vdd} 4317.85n 0
+ 4349.05n 0 4349.10n {vdd} 4369.05n {vdd} 4369.10n 0
+ 4400.30n 0 4400.35n {vdd} 4420.30n {vdd} 4420.35n 0
+ 4451.55n 0 4451.60n {vdd} 4471.55n {vdd} 4471.60n 0
+ 4502.80n 0 4502.85n {vdd} 4522.80n {vdd} 4522.85n 0
+ 4554.05n 0 4554.10n {vdd} 4574.05n {vdd} 4574.10n 0)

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

* Run to just past the decision on the last tester edge
tran 0.2n 4.7u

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
  let index = index + 1
end

* A result from the discarded frame would come before the second ramp start,
* and bench/adc_corners.py refuses it.
let index = 1
while index <= 16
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
