Energy a clock cycle of the kit's register, clock gate and NAND cells at 100 MHz

* supplies, one for each case and one for each helper cell
vidle idle_vdd 0 {vdd}
vidlegate idle_gate_vdd 0 {vdd}
vhalve halve_vdd 0 {vdd}
vhalveinv halve_inv_vdd 0 {vdd}
vclosed closed_vdd 0 {vdd}
vopen open_vdd 0 {vdd}
vnand nand_vdd 0 {vdd}

* ph0 at 100 MHz with 50 ps edges (0 to 100%), rising at 2.5 ns
vclock clock 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
vhigh high 0 {vdd}
vlow low 0 0

* Reset the registers over the first rising edge, so no latch starts from a
* metastable operating point.
vreset reset_n 0 pwl(0 0 6n 0 6.05n {vdd})

* idle register with D low behind an open clock gate, as the gated registers are
xidlegate idle_clock clock high idle_gate_vdd 0 sg13g2_lgcp_1
xidle idle_q idle_clock low reset_n idle_vdd 0 sg13g2_dfrbpq_1

* halving register through an inverter, 3 fF on Q
xhalve halve_q clock halve_d reset_n halve_vdd 0 sg13g2_dfrbpq_1
xhalveinv halve_d halve_q halve_inv_vdd 0 sg13g2_inv_1
chalve halve_q 0 3f

* clock gate closed and open, 3 fF on GCLK
xclosed closed_gclk clock low closed_vdd 0 sg13g2_lgcp_1
cclosed closed_gclk 0 3f
xopen open_gclk clock high open_vdd 0 sg13g2_lgcp_1
copen open_gclk 0 3f

* NAND with A on the clock and B high, 3 fF on Y
xnand nand_y clock high nand_vdd 0 sg13g2_nand2_1
cnand nand_y 0 3f

* Integrate with trap at a 20 ps step limit. The five charges then stay within
* 1% of a run at a 2 ps limit, where gear at 20 ps read up to 2.3% low.
.options method=trap

.control
set num_threads=1
save i(vidle) i(vidlegate) i(vhalve) i(vhalveinv) i(vclosed) i(vopen) i(vnand)
tran 1p 100n 0 20p

* integrate each supply over eight whole periods, after the first two
let period = 10e-9
let window_start = 20e-9
let window_stop = 100e-9
meas tran charge_idle_register integ i(vidle) from=$&window_start to=$&window_stop
meas tran charge_halving_register integ i(vhalve) from=$&window_start to=$&window_stop
meas tran charge_closed_gate integ i(vclosed) from=$&window_start to=$&window_stop
meas tran charge_open_gate integ i(vopen) from=$&window_start to=$&window_stop
meas tran charge_nand integ i(vnand) from=$&window_start to=$&window_stop
meas tran charge_idle_gate integ i(vidlegate) from=$&window_start to=$&window_stop
meas tran charge_halving_inverter integ i(vhalveinv) from=$&window_start to=$&window_stop

echo "cell_energy: period $&period"
echo "cell_energy: window $&window_start $&window_stop"
let supply = @vidle[dc]
echo "cell_energy: supply $&supply"
echo "cell_energy: charge idle_register $&charge_idle_register"
echo "cell_energy: charge halving_register $&charge_halving_register"
echo "cell_energy: charge closed_gate $&charge_closed_gate"
echo "cell_energy: charge open_gate $&charge_open_gate"
echo "cell_energy: charge nand $&charge_nand"
echo "cell_energy: charge idle_gate $&charge_idle_gate"
echo "cell_energy: charge halving_inverter $&charge_halving_inverter"
.endc

.end
