* a small extracted cell with three wire capacitors
.subckt cell a b vss
X0 a b vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.2u w=1u l=1u pre_layout=0
X1 a vss cap_cmim l=5.3u w=5.3u
Cw0 a b 1.5e-15
Cw1 a vss 2e-15
Cw2 b vss 0.5f
.ends cell
