small top for the supply split
.subckt severn_ramp vdd vss vin iref stop
+ track_in
xbtrack track track_in vdd vss sg13g2_buf_1
xsampler vdd vss vin vhold track sampler
xcomparator vdd vss vhold vramp
+ ibias cmp comparator
xcpstop stop vss cparasitic c=8f
rload vdd stop 1meg
.ends severn_ramp
vdda vdda 0 1.2
xadc vdda 0 vin iref stop track_in severn_ramp
.end
