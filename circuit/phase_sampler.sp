* Gated four-phase sampler

.subckt phase_sampler vdd vss ph0 ph1 ph2 ph3 en stop q0 q1 q2 q3

* Buffer the stop once for all four latches, so that its delay and its mismatch are
* common to every transition and fall into the offset.
xmcbn clkb stop vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmcbp clkb stop vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmckn clk clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmckp clk clkb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* one slice a phase
xs0 vdd vss ph0 en clk clkb q0 phase_slice
xs1 vdd vss ph1 en clk clkb q1 phase_slice
xs2 vdd vss ph2 en clk clkb q2 phase_slice
xs3 vdd vss ph3 en clk clkb q3 phase_slice
.ends phase_sampler

.subckt phase_slice vdd vss ph en clk clkb q

* NAND2 gate, phase on the NMOS next to the output
* equal widths: the two-high NMOS stack falls about as fast as one PMOS rises
xmgpa gated ph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgpb gated en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgna gated ph gstack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgnb gstack en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master, transparent while stop is low
xmmtn gated clkb master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmtp gated clk master vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmmin masterb master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmip masterb master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master keeper, clocked off while the master is open, so minimum size does
xmmkn1 mkn masterb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmkn2 master clk mkn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmkp2 master clkb mkp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmkp1 mkp masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while stop is high
xmstn masterb clk slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstp masterb clkb slave vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmsin slaveb slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsip slaveb slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slave keeper
xmskn1 skn slaveb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmskn2 slave clkb skn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmskp2 slave clk skp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmskp1 skp slaveb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Take q from the inverting side: slaveb holds the NAND level, so q equals the phase.
* inv_1 size, to drive the logic input and its wire
xmqn q slaveb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmqp q slaveb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
.ends phase_slice
