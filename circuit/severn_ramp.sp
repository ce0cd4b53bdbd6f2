* severn-ramp analog top

.subckt severn_ramp vdd vss vin iref ph0 ph1 ph2 ph3 tin
+ trim4 trim3 trim2 trim1 trim0 track_in rst_in en_in tsel_in sleep_in stop q3 q2 q1 q0

* Control buffers from the logic
* One kit buffer each, sized for the ramp reset gate and the four NAND inputs.
xbtrack track track_in vdd vss sg13g2_buf_1
xbrst rst rst_in vdd vss sg13g2_buf_2
xben en en_in vdd vss sg13g2_buf_2
xbtsel tsel tsel_in vdd vss sg13g2_buf_1
xbsleep sleep sleep_in vdd vss sg13g2_buf_1

* Analog chain
xsampler vdd vss vin vhold track sampler
xramp vdd vss iref ibias trim4 trim3 trim2 trim1 trim0 rst vramp ramp
xcomparator vdd vss vhold vramp ibias sleep cmp comparator
xschmitt vdd vss cmp tin tsel stop schmitt
xphases vdd vss ph0 ph1 ph2 ph3 en stop q0 q1 q2 q3 phase_sampler

* Logic input pins and routing to the logic
xcpstop stop vss cparasitic c=8f
xcpq3 q3 vss cparasitic c=5f
xcpq2 q2 vss cparasitic c=5f
xcpq1 q1 vss cparasitic c=5f
xcpq0 q0 vss cparasitic c=5f
xcpen en vss cparasitic c=10f
xcprst rst vss cparasitic c=5f
xcptrack track vss cparasitic c=5f
xcpsleep sleep vss cparasitic c=5f

.ends severn_ramp
