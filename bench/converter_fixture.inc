* Whole-converter fixture

.include $ROOT/circuit/severn_ramp.sp
.include $ROOT/bench/logic.inc

* Converter settings
.param ofs=459 trim=16
.param period=10n fine_lsb=1.25n

* Supplies
* The IP and its control buffers run from vdda. The tester pin driver of the
* bench runs from vddb, so it stays out of the power figure.
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* Reference current sink
iref iref 0 2u

* Input through the source impedance
rsource vsource vin 10k

* Clock phases from pulse sources
* A 300 Ohm source stands for the clock driver. Kit buffers here doubled the
* run time of the whole converter, and 100 ps edges take a further quarter off.
vph0 ph0_src 0 pulse(0 {vdd} {5n} 100p 100p {period/2-100p} {period})
vph1 ph1_src 0 pulse(0 {vdd} {5n+fine_lsb} 100p 100p {period/2-100p} {period})
vph2 ph2_src 0 pulse(0 {vdd} {5n+2*fine_lsb} 100p 100p {period/2-100p} {period})
vph3 ph3_src 0 pulse(0 {vdd} {5n+3*fine_lsb} 100p 100p {period/2-100p} {period})
rph0 ph0_src ph0 300
rph1 ph1_src ph1 300
rph2 ph2_src ph2 300
rph3 ph3_src ph3 300
xcpph0 ph0 0 cparasitic c=20f
xcpph1 ph1 0 cparasitic c=20f
xcpph2 ph2 0 cparasitic c=20f
xcpph3 ph3 0 cparasitic c=20f

* Tester pin through a kit buffer
xbtin tin tin_src vddb 0 sg13g2_buf_1

* Power-on reset of the logic
* The operating point already has the reset levels on the control lines.
* reset_n falls at once, because the model drives its power-up state, with
* track and rst low, until the reset reaches it. That glitch lasts about
* 0.2 ns and lifts the ramp's reset level by 25 uV.
vreset reset_n 0 pwl(0 {vdd} 10p {vdd} 20p 0 3n 0 3.05n {vdd})

* Static trim pins
vofs8 ofs8 0 {vdd*(floor(ofs/256)-2*floor(ofs/512))}
vofs7 ofs7 0 {vdd*(floor(ofs/128)-2*floor(ofs/256))}
vofs6 ofs6 0 {vdd*(floor(ofs/64)-2*floor(ofs/128))}
vofs5 ofs5 0 {vdd*(floor(ofs/32)-2*floor(ofs/64))}
vofs4 ofs4 0 {vdd*(floor(ofs/16)-2*floor(ofs/32))}
vofs3 ofs3 0 {vdd*(floor(ofs/8)-2*floor(ofs/16))}
vofs2 ofs2 0 {vdd*(floor(ofs/4)-2*floor(ofs/8))}
vofs1 ofs1 0 {vdd*(floor(ofs/2)-2*floor(ofs/4))}
vofs0 ofs0 0 {vdd*(ofs-2*floor(ofs/2))}
vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* Converter and its logic
xadc vdda 0 vin iref ph0 ph1 ph2 ph3 tin trim4 trim3 trim2 trim1 trim0
+ track_l rst_l en_l tsel_l sleep_l stop q3 q2 q1 q0 severn_ramp
xlogic vdda 0 ph0 reset_n test ofs8 ofs7 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ stop q3 q2 q1 q0 track_l rst_l en_l tsel_l sleep_l valid hit bubble
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine2 fine1 fine0
+ control_logic
