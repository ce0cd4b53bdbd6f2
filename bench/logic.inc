* Logic co-simulation and its bridges

* Bridge and logic delays
* Every deck that runs the logic takes these from here, so the delays from
* the clock to the control buffers are the same in every run.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model logic_out_inverted dac_bridge out_low={vdd} out_high=0 t_rise=80p t_fall=80p
.model logic_core d_cosim simulation="$ROOT/build/logic/severn_ramp_logic.so" delay=100p

.subckt control_logic vdd vss ph0 reset_n test ofs8 ofs7 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ stop q3 q2 q1 q0 track rst en tsel sleep valid hit bubble
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine2 fine1 fine0

abridge_in [ph0 reset_n test stop q3 q2 q1 q0 ofs8 ofs7 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0]
+ [d_ph0 d_reset_n d_test d_stop d_q3 d_q2 d_q1 d_q0 d_ofs8 d_ofs7 d_ofs6 d_ofs5 d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0]
+ logic_in

* Vectors run high bit first
acore [d_ph0 d_reset_n d_test d_stop d_q3 d_q2 d_q1 d_q0 d_ofs8 d_ofs7 d_ofs6 d_ofs5 d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0]
+ [d_sleep d_track d_rst d_en d_tsel d_valid d_hit d_bubble
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine2 d_fine1 d_fine0]
+ logic_core

* track and rst leave the wrapper inverted
abridge_inverted [d_track d_rst] [track rst] logic_out_inverted

abridge_out [d_en d_tsel d_sleep d_valid d_hit d_bubble
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine2 d_fine1 d_fine0]
+ [en tsel sleep valid hit bubble code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine2 fine1 fine0]
+ logic_out

.ends control_logic
