adc_corners: two conversions and a test-mode frame

.include $ROOT/bench/converter_fixture.inc

* Inputs
* Frame 1 converts 0.15 V and frame 2 0.30 V. Test mode is requested during
* frame 2, frame 3 is discarded after the switch, and frame 4 takes 16 tester
* edges 5 slots apart, each 1.25 ns later in its slot than the one before.
vsource vsource 0 pwl(0 0.15 2700n 0.15 2710n 0.30)
vtest test 0 pwl(0 0 4000n 0 4000.1n {vdd})
vtin tin_src 0 pwl(0 0
+ 8785.30n 0 8785.35n {vdd} 8805.30n {vdd} 8805.35n 0
+ 8836.55n 0 8836.60n {vdd} 8856.55n {vdd} 8856.60n 0
+ 8887.80n 0 8887.85n {vdd} 8907.80n {vdd} 8907.85n 0
+ 8939.05n 0 8939.10n {vdd} 8959.05n {vdd} 8959.10n 0
+ 8990.30n 0 8990.35n {vdd} 9010.30n {vdd} 9010.35n 0
+ 9041.55n 0 9041.60n {vdd} 9061.55n {vdd} 9061.60n 0
+ 9092.80n 0 9092.85n {vdd} 9112.80n {vdd} 9112.85n 0
+ 9144.05n 0 9144.10n {vdd} 9164.05n {vdd} 9164.10n 0
+ 9195.30n 0 9195.35n {vdd} 9215.30n {vdd} 9215.35n 0
+ 9246.55n 0 9246.60n {vdd} 9266.55n {vdd} 9266.60n 0
+ 9297.80n 0 9297.85n {vdd} 9317.80n {vdd} 9317.85n 0
+ 9349.05n 0 9349.10n {vdd} 9369.05n {vdd} 9369.10n 0
+ 9400.30n 0 9400.35n {vdd} 9420.30n {vdd} 9420.35n 0
+ 9451.55n 0 9451.60n {vdd} 9471.55n {vdd} 9471.60n 0
+ 9502.80n 0 9502.85n {vdd} 9522.80n {vdd} 9522.85n 0
+ 9554.05n 0 9554.10n {vdd} 9574.05n {vdd} 9574.10n 0)

* Relax the tolerance of the run
* reltol 1e-3 halves the run time of the whole converter, and the stop times
* it measures stay well inside a fine step.
.options reltol=1e-3

.control
set num_threads=1
save v(vdda) v(ph0) v(stop) v(rst_l) v(valid) v(hit) v(bubble)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(coarse7) v(coarse6) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0)
+ v(fine2) v(fine1) v(fine0)
tran 0.2n 9.7u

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
while index <= 4
  meas tran reset_fall when v(rst_l)=$&vh fall=$&index
  echo "ramp_start $&reset_fall" >> events.txt
  let index = index + 1
end

let index = 1
while index <= 18
  meas tran stop_rise when v(stop)=$&vh rise=$&index
  echo "stop $&stop_rise" >> events.txt
  let index = index + 1
end

let index = 1
while index <= 18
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
