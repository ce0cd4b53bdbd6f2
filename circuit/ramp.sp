* Ramp current source

.subckt ramp vdd vss iref ibias trim4 trim3 trim2 trim1 trim0 rst vramp

* reference diode, cascoded so that its drain sits where the outputs sit
* Every mirror finger is 0.15u x 22u at 62.5 nA (four trim steps), gm/ID 4.8
* from the gm/ID table for noise. The diode supplies the gate current of the
* whole mirror, so fingers are kept short, and all have one size because mixed
* sizes drift apart with temperature.
* Cascode fingers are 0.15u x 1u on each mirror finger, gm/ID about 16. Their
* drain junctions leak into vramp in proportion to width, so W is kept small.
xm1 nd1 iref vdd vdd sg13_lv_pmos w=4.8u l=22u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
xm1c iref vcasc nd1 vdd sg13_lv_pmos w=4.8u l=1u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u

* base, 113 steps
* Code 16 adds 16 steps, so the ramp runs at 129/128 of the reference (2.015 uA).
xm2 nd2 iref vdd vdd sg13_lv_pmos w=4.2u l=22u ng=28 as=0.843p ad=0.798p ps=15.74u pd=14.84u
xm2c vramp vcasc nd2 vdd sg13_lv_pmos w=4.2u l=1u ng=28 as=0.843p ad=0.798p ps=15.74u pd=14.84u

* one finger split four ways: one step to the base, three to legs 0 and 1
* The split cascodes are 0.3u x 8u each, large for matching of the split.
xm3 nsplit iref vdd vdd sg13_lv_pmos w=0.15u l=22u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3c vramp vcasc nsplit vdd sg13_lv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xleg0 vdd vss vcasc trim0 nsplit vramp ramp_leg fingers=1 width=0.3 length=8
xleg1 vdd vss vcasc trim1 nsplit vramp ramp_leg fingers=2 width=0.3 length=8

* legs 2 to 4 on their own fingers
xm4 nleg2 iref vdd vdd sg13_lv_pmos w=0.15u l=22u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleg2 vdd vss vcasc trim2 nleg2 vramp ramp_leg fingers=1 width=0.15 length=1
xm5 nleg3 iref vdd vdd sg13_lv_pmos w=0.3u l=22u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xleg3 vdd vss vcasc trim3 nleg3 vramp ramp_leg fingers=2 width=0.15 length=1
xm6 nleg4 iref vdd vdd sg13_lv_pmos w=0.6u l=22u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xleg4 vdd vss vcasc trim4 nleg4 vramp ramp_leg fingers=4 width=0.15 length=1

* nmos bias, 8 fingers (0.5 uA)
xm7 nbias iref vdd vdd sg13_lv_pmos w=1.2u l=22u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xm8 nbias nbias vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* comparator bias sink, four times the diode
xm9 ibias nbias vss vss sg13_lv_nmos w=2u l=8u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u

* cascode bias
* The long pmos diode at 0.5 uA sits about 0.5 V deeper than a cascode finger,
* which leaves the mirror that much drain voltage.
xm10 vcasc nbias vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11 vcasc vcasc vdd vdd sg13_lv_pmos w=0.4u l=20u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* reset switch
* Minimum L has the highest threshold here (halo), so it leaks least for its
* on-resistance: about 1.7 kOhm at ss_cold and 1.2 nA at ff_hot for 0.5u.
xm12 vramp rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ramp capacitor in two plates
* 10.23 pF plus about 90 fF of loads (60 fF of it the comparator input) gives
* 195.3 mV/us at 2.015 uA.
xc1 vramp vss cap_cmim w=58.33u l=58.33u
xc2 vramp vss cap_cmim w=58.33u l=58.33u

* wire loads
xcp1 vramp vss cparasitic c=20f
xcp2 iref vss cparasitic c=20f
xcp3 vcasc vss cparasitic c=15f
xcp4 nd1 vss cparasitic c=5f
xcp5 nd2 vss cparasitic c=5f
xcp6 nsplit vss cparasitic c=3f
xcp7 nleg2 vss cparasitic c=2f
xcp8 nleg3 vss cparasitic c=2f
xcp9 nleg4 vss cparasitic c=3f
xcp10 nbias vss cparasitic c=5f
.ends ramp

* Trim leg steered at its cascode

.subckt ramp_leg vdd vss vcasc trim source vramp fingers=1 width=0.15 length=1

* junction areas for the finger count, in um
.param wleg={fingers*width}
.param aleg={fingers == 1 ? width*0.34 : width*(0.68+(fingers-2)/2*0.38)}
.param dleg={fingers == 1 ? width*0.34 : width*0.19*fingers}
.param psleg={fingers == 1 ? 2*(width+0.34) : 2*(width*(2+(fingers-2)/2)+0.68+(fingers-2)/2*0.38)}
.param pdleg={fingers == 1 ? 2*(width+0.34) : (width+0.38)*fingers}

* cascode pair, dump into vss
xm1 vramp gon source vdd sg13_lv_pmos w={wleg*1e-6} l={length*1e-6} ng={fingers} as={aleg*1e-12} ad={dleg*1e-12} ps={psleg*1e-6} pd={pdleg*1e-6}
xm2 vss goff source vdd sg13_lv_pmos w={wleg*1e-6} l={length*1e-6} ng={fingers} as={aleg*1e-12} ad={dleg*1e-12} ps={psleg*1e-6} pd={pdleg*1e-6}

* gon to vcasc while trim is high, else to vdd
xm3 gon trim vcasc vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm4 gon trimb vcasc vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5 gon trim vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* goff the other way round
xm6 goff trimb vcasc vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7 goff trim vcasc vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8 goff trimb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* local inverter
xm9 trimb trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm10 trimb trim vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
xcp1 gon vss cparasitic c=2f
xcp2 goff vss cparasitic c=2f
.ends ramp_leg
