* Ramp comparator

.subckt comparator vdd vss hold ramp ibias out

* bias diode, 2 uA from the ramp block
* long channel for the 7:1 tail ratio, 0.5 uA a finger
xmb ibias ibias vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* tail, 14 uA
* wide fingers keep it saturated with 0.29 V left at 0.35 V input, 1.08 V, -40 C
xmt tail ibias vdd vdd sg13_lv_pmos w=112u l=4u ng=28 as=22.48p ad=21.28p ps=131.24u pd=122.64u

* replica half for the sink bias
* The 1 uA replica sees the tail's own drain voltage through a copy of the input device on hold,
* so the sinks follow the tail current as the input level moves. Without it the diode current
* moved 14% between 0.1 V and 0.35 V at ss_cold and the delay with it.
xmrt rtail ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmri nbias hold rtail rtail sg13_lv_pmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xmbn nbias nbias vss vss sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, weak inversion for gm/ID near 23
* Short and only 20 um2 a side: the gate charge of the hold-side device comes off the
* hold capacitor as it turns on, and that charge grows with L squared and with W.
* Both wells sit on the replica source, which follows hold and equals the tail at balance.
* With the wells on the tail, the tail dragged the 3.3 pF hold node along with the ramp
* through the gate-well capacitance (9 mV at 0.1 V, 22 mV at 0.35 V).
xm1 n1 hold tail rtail sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xm2 n2 ramp tail rtail sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* current sinks, 6 uA each
* long and narrow to keep their noise low, saturated down to 0.2 V
xms1 n1 nbias vss vss sg13_lv_nmos w=12u l=6u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xms2 n2 nbias vss vss sg13_lv_nmos w=12u l=6u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* diode loads, 1 uA each at balance
* L = 2u lifts n1 and n2 to 0.2 V at ff_hot, which keeps the sinks saturated there.
* Diodes rather than a mirror: the side that takes the whole tail is clamped near 0.35 V
* whatever the input level, so the recovery before each crossing does not depend on it.
xmd1 n1 n1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd2 n2 n2 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, twice the diode current at the diode geometry
* The sources sit on vss with no tail, so the two currents match at n1 = n2 for any common level.
xm5a pgate n1 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm5b out n2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm6a pgate pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm6b out pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* output integration cap, 28 fF
* Lengthens the delay by about 10 ns, which narrows the noise bandwidth at ff_hot.
xcout out vss cap_cmim w=4.3u l=4.3u

* wire estimates
xcptail tail vss cparasitic c=5f
xcpn1 n1 vss cparasitic c=3f
xcpn2 n2 vss cparasitic c=3f
xcpout out vss cparasitic c=3f

.ends comparator
