gm/ID table of sg13_lv_nmos and sg13_lv_pmos

* Run with ngspice -b beside the kit's .spiceinit (PDK=ihp-sg13g2), then
* read the files with python3 bench/gmid_table.py in the same folder.
.lib cornerMOSlv.lib mos_tt
.temp 27

* bias sources
vgn gn 0 0
vgp gp 0 0
vdn dn 0 0.6
vdp dp 0 -0.6

* nmos at five lengths, 1 um wide
xn013 dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn050 dn gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn100 dn gn 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn200 dn gn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn400 dn gn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos at five lengths, source at 0 and gate swept negative
xp013 dp gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp050 dp gp 0 0 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp100 dp gp 0 0 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp200 dp gp 0 0 sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp400 dp gp 0 0 sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* save operating-point figures
save @n.xn013.nsg13_lv_nmos[ids] @n.xn013.nsg13_lv_nmos[gm] @n.xn013.nsg13_lv_nmos[gds] @n.xn013.nsg13_lv_nmos[cgg] @n.xn013.nsg13_lv_nmos[cgsol] @n.xn013.nsg13_lv_nmos[cgdol]
save @n.xn050.nsg13_lv_nmos[ids] @n.xn050.nsg13_lv_nmos[gm] @n.xn050.nsg13_lv_nmos[gds] @n.xn050.nsg13_lv_nmos[cgg] @n.xn050.nsg13_lv_nmos[cgsol] @n.xn050.nsg13_lv_nmos[cgdol]
save @n.xn100.nsg13_lv_nmos[ids] @n.xn100.nsg13_lv_nmos[gm] @n.xn100.nsg13_lv_nmos[gds] @n.xn100.nsg13_lv_nmos[cgg] @n.xn100.nsg13_lv_nmos[cgsol] @n.xn100.nsg13_lv_nmos[cgdol]
save @n.xn200.nsg13_lv_nmos[ids] @n.xn200.nsg13_lv_nmos[gm] @n.xn200.nsg13_lv_nmos[gds] @n.xn200.nsg13_lv_nmos[cgg] @n.xn200.nsg13_lv_nmos[cgsol] @n.xn200.nsg13_lv_nmos[cgdol]
save @n.xn400.nsg13_lv_nmos[ids] @n.xn400.nsg13_lv_nmos[gm] @n.xn400.nsg13_lv_nmos[gds] @n.xn400.nsg13_lv_nmos[cgg] @n.xn400.nsg13_lv_nmos[cgsol] @n.xn400.nsg13_lv_nmos[cgdol]
save @n.xp013.nsg13_lv_pmos[ids] @n.xp013.nsg13_lv_pmos[gm] @n.xp013.nsg13_lv_pmos[gds] @n.xp013.nsg13_lv_pmos[cgg] @n.xp013.nsg13_lv_pmos[cgsol] @n.xp013.nsg13_lv_pmos[cgdol]
save @n.xp050.nsg13_lv_pmos[ids] @n.xp050.nsg13_lv_pmos[gm] @n.xp050.nsg13_lv_pmos[gds] @n.xp050.nsg13_lv_pmos[cgg] @n.xp050.nsg13_lv_pmos[cgsol] @n.xp050.nsg13_lv_pmos[cgdol]
save @n.xp100.nsg13_lv_pmos[ids] @n.xp100.nsg13_lv_pmos[gm] @n.xp100.nsg13_lv_pmos[gds] @n.xp100.nsg13_lv_pmos[cgg] @n.xp100.nsg13_lv_pmos[cgsol] @n.xp100.nsg13_lv_pmos[cgdol]
save @n.xp200.nsg13_lv_pmos[ids] @n.xp200.nsg13_lv_pmos[gm] @n.xp200.nsg13_lv_pmos[gds] @n.xp200.nsg13_lv_pmos[cgg] @n.xp200.nsg13_lv_pmos[cgsol] @n.xp200.nsg13_lv_pmos[cgdol]
save @n.xp400.nsg13_lv_pmos[ids] @n.xp400.nsg13_lv_pmos[gm] @n.xp400.nsg13_lv_pmos[gds] @n.xp400.nsg13_lv_pmos[cgg] @n.xp400.nsg13_lv_pmos[cgsol] @n.xp400.nsg13_lv_pmos[cgdol]

* sweep nmos gate
dc vgn 0 1.2 0.01
wrdata gmid_n013.dat @n.xn013.nsg13_lv_nmos[ids] @n.xn013.nsg13_lv_nmos[gm] @n.xn013.nsg13_lv_nmos[gds] @n.xn013.nsg13_lv_nmos[cgg] @n.xn013.nsg13_lv_nmos[cgsol] @n.xn013.nsg13_lv_nmos[cgdol]
wrdata gmid_n050.dat @n.xn050.nsg13_lv_nmos[ids] @n.xn050.nsg13_lv_nmos[gm] @n.xn050.nsg13_lv_nmos[gds] @n.xn050.nsg13_lv_nmos[cgg] @n.xn050.nsg13_lv_nmos[cgsol] @n.xn050.nsg13_lv_nmos[cgdol]
wrdata gmid_n100.dat @n.xn100.nsg13_lv_nmos[ids] @n.xn100.nsg13_lv_nmos[gm] @n.xn100.nsg13_lv_nmos[gds] @n.xn100.nsg13_lv_nmos[cgg] @n.xn100.nsg13_lv_nmos[cgsol] @n.xn100.nsg13_lv_nmos[cgdol]
wrdata gmid_n200.dat @n.xn200.nsg13_lv_nmos[ids] @n.xn200.nsg13_lv_nmos[gm] @n.xn200.nsg13_lv_nmos[gds] @n.xn200.nsg13_lv_nmos[cgg] @n.xn200.nsg13_lv_nmos[cgsol] @n.xn200.nsg13_lv_nmos[cgdol]
wrdata gmid_n400.dat @n.xn400.nsg13_lv_nmos[ids] @n.xn400.nsg13_lv_nmos[gm] @n.xn400.nsg13_lv_nmos[gds] @n.xn400.nsg13_lv_nmos[cgg] @n.xn400.nsg13_lv_nmos[cgsol] @n.xn400.nsg13_lv_nmos[cgdol]

* sweep pmos gate
dc vgp 0 -1.2 -0.01
wrdata gmid_p013.dat @n.xp013.nsg13_lv_pmos[ids] @n.xp013.nsg13_lv_pmos[gm] @n.xp013.nsg13_lv_pmos[gds] @n.xp013.nsg13_lv_pmos[cgg] @n.xp013.nsg13_lv_pmos[cgsol] @n.xp013.nsg13_lv_pmos[cgdol]
wrdata gmid_p050.dat @n.xp050.nsg13_lv_pmos[ids] @n.xp050.nsg13_lv_pmos[gm] @n.xp050.nsg13_lv_pmos[gds] @n.xp050.nsg13_lv_pmos[cgg] @n.xp050.nsg13_lv_pmos[cgsol] @n.xp050.nsg13_lv_pmos[cgdol]
wrdata gmid_p100.dat @n.xp100.nsg13_lv_pmos[ids] @n.xp100.nsg13_lv_pmos[gm] @n.xp100.nsg13_lv_pmos[gds] @n.xp100.nsg13_lv_pmos[cgg] @n.xp100.nsg13_lv_pmos[cgsol] @n.xp100.nsg13_lv_pmos[cgdol]
wrdata gmid_p200.dat @n.xp200.nsg13_lv_pmos[ids] @n.xp200.nsg13_lv_pmos[gm] @n.xp200.nsg13_lv_pmos[gds] @n.xp200.nsg13_lv_pmos[cgg] @n.xp200.nsg13_lv_pmos[cgsol] @n.xp200.nsg13_lv_pmos[cgdol]
wrdata gmid_p400.dat @n.xp400.nsg13_lv_pmos[ids] @n.xp400.nsg13_lv_pmos[gm] @n.xp400.nsg13_lv_pmos[gds] @n.xp400.nsg13_lv_pmos[cgg] @n.xp400.nsg13_lv_pmos[cgsol] @n.xp400.nsg13_lv_pmos[cgdol]
.endc
.end
