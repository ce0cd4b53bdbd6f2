* Input sampler

.subckt sampler vdd vss vin vhold track

* local inverter for the pmos gate
xm1 trackb track vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2 trackb track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* transmission gate
* The nmos carries the whole 0 V to 0.35 V range. Minimum L leaks least for its
* on-resistance (halo). At 1u it has 4.9 kOhm at 0.35 V at ss_cold, so the loop
* with the 10 kOhm source stays under 19 kOhm and a full-scale step settles in
* the 540 ns of the shortest track. Its charge injection is a pedestal of up to
* 0.5 mV at ff_hot, which the offset trim takes.
* The pmos helps only near the top of the range, and its drain junction leaks
* into vhold at ff_hot, so it is kept at 0.3u.
xm3 vin track vhold vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 vin trackb vhold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold capacitor, 3.30 pF, bottom plate to vss
xc1 vhold vss cap_cmim w=46.85u l=46.85u

* wire loads
xcp1 vhold vss cparasitic c=10f
xcp2 trackb vss cparasitic c=2f
.ends sampler
