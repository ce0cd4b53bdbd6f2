* Ramp comparator

.subckt comparator vdd vss hold ramp ibias sleep out

* bias diode, 2 uA from the ramp block
* 0.5 uA a 2u x 12u finger, the unit of every pmos mirror below
xmb ibias ibias vdd vdd sg13_lv_pmos w=8u l=12u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* follower sources, 7 uA each
* Narrow and long for a low gm, because their noise reaches the input through the follower.
xmsh fh ibias vdd vdd sg13_lv_pmos w=28u l=12u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xmsr fr ibias vdd vdd sg13_lv_pmos w=28u l=12u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u

* input followers, wells on their own sources
* The hold-side device keeps its current and every terminal voltage while the ramp runs,
* so it takes no charge from the hold capacitor. 80u x 0.5u has the gate area of 40u x 1u,
* which holds sampler_noise, and sits deeper in weak inversion for more gm.
xmfh vss hold fh fh sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmfr vss ramp fr fr sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* nmos bias, 1 uA
xmnb nbias ibias vdd vdd sg13_lv_pmos w=4u l=12u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmnd nbias nbias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* second-stage tail, 7 uA, cascoded
* The tail node follows the held level over 0.22 V. Every nA the tail gains there moves the
* balance current of the load diodes by half as much, and the delay with it.
xmt tailx nbias vss vss sg13_lv_nmos w=56u l=4u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u
xmc tail cbias tailx vss sg13_lv_nmos w=28u l=2u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u

* tail cascode bias, 1 uA
xmcp cbias ibias vdd vdd sg13_lv_pmos w=4u l=12u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmcd cbias cbias vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second-stage pair on the follower outputs
* The hold side takes the whole tail before the crossing, so the tail stays put while the ramp runs.
xm1 fa fh tail vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xm2 fb fr tail vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* output stage wake delay
* The output stage wakes about 100 ns after the folding stage, once lb stands above la, so
* that its pair cannot split the tail towards the pull-up while both loads start from vss.
* ready charges through rhigh into cap_cmim, so the delay follows the ramp capacitor's
* corner, and it is reset at once when sleep rises.
xmrp rtop sleep vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdelay rtop ready vss rhigh w=0.5e-6 l=224e-6
xcdelay ready vss cap_cmim w=11.5u l=11.5u
xmrn ready sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi3p sleepo ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi3n sleepo ready vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* folding sources, 8 uA each
* 1 uA above the nominal tail, so the cascode on the side that takes the whole tail stays on.
* The tail mirror runs 7.6 uA at ff_hot; at 7.5 uA the hold-side drain fell to the tail node
* there with a 0.35 V input and the ramp in reset. Long for a low gm: they are the largest
* noise source after the followers.
xmph nfa ibias pfa vdd sg13_lv_pmos w=32u l=12u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xmpr nfb ibias pfb vdd sg13_lv_pmos w=32u l=12u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* folding source sleep switches
* Each folding source is cut at its source and its drain, so that its channel keeps its charge
* while asleep. Cut at the drain alone, the channel filled to Vds = 0 and drew 0.9 pC from ibias
* at each wake, a 48 mV dip that the 2 uA diode takes a microsecond to restore. The source
* switches are wide, because their drop comes off the folding current.
xmqsa pfa sleep vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.44p ad=6.08p ps=42.72u pd=38.08u
xmqsb pfb sleep vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.44p ad=6.08p ps=42.72u pd=38.08u
xmqda fa sleep nfa vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xmqdb fb sleep nfb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u

* folding cascodes
xmqa la pcas fa vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmqb lb pcas fb vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* folding cascode bias, 0.5 uA
xmqn pcas nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqd pcas pcas vdd vdd sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink bias, 0.5 uA
xmkp kbias ibias vdd vdd sg13_lv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkd kbias kbias vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks, 4 uA each
* They leave 0.5 uA to each load diode at balance, which gives the stage its gain. The side
* that takes the whole folded current is clamped by its diode whatever the input level.
xmka la kbias vss vss sg13_lv_nmos w=8u l=8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xmkb lb kbias vss vss sg13_lv_nmos w=8u l=8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* load diodes, 0.25 uA a finger at balance
* Same current density as the sinks, so la and lb sit near kbias at balance and the sinks stay
* saturated at ff_hot. With sparser diodes the sinks ran near triode there, the stage gain fell
* with the common level, and the delay spread reached 2.6 ns at ss_hot.
xmda la la vss vss sg13_lv_nmos w=1u l=8u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmdb lb lb vss vss sg13_lv_nmos w=1u l=8u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* output stage tail, 1 uA
xmot not ibias pot vdd sg13_lv_pmos w=4u l=12u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmqso pot sleepo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqdo otail sleepo not vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output pair on the load diodes
xm5a na la otail otail sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm5b nb lb otail otail sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* output mirror bleeds, about 11 nA each
* They hold na and nb on a defined level when their side is off. Without them nb kept the
* charge of the last wake or decision for microseconds, and the next delay moved by 1.2 ns.
xmbna na ibias vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbnb nb ibias vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output mirrors
* The pair drains are mirrored to both rails, so out swings rail to rail although la and lb
* stay below 0.7 V.
xm6a na na vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6b nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7a out na vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7b pg nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8a pg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8b pup pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output sleep switches
* The pull-up is cut and out is held low, the level of a ramp below hold. The cut drain is
* held at vss too, so that the leakage of xm8b cannot charge it and dump it onto out at the wake.
xmqup out sleepo pup vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqur pup sleepo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqlo out sleepo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output integration cap, 42 fF
* Sets the delay between 82 ns and 95 ns over the corners, which narrows the noise band.
xcout out vss cap_cmim w=5.3u l=5.3u

.ends comparator
