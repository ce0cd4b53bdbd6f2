// Cells of the energy cross-check, wired as in bench/cell_energy.sp
module cell_energy (clock, low, high, reset_n, idle_q, halve_q, closed_gclk, open_gclk, nand_y);
  input clock, low, high, reset_n;
  output idle_q, halve_q, closed_gclk, open_gclk, nand_y;
  wire idle_clock, halve_d;

  sg13g2_lgcp_1 idle_gate (.CLK(clock), .GATE(high), .GCLK(idle_clock));
  sg13g2_dfrbpq_1 idle_register (.CLK(idle_clock), .D(low), .RESET_B(reset_n), .Q(idle_q));

  sg13g2_dfrbpq_1 halving_register (.CLK(clock), .D(halve_d), .RESET_B(reset_n), .Q(halve_q));
  sg13g2_inv_1 halving_inverter (.A(halve_q), .Y(halve_d));

  sg13g2_lgcp_1 closed_gate (.CLK(clock), .GATE(low), .GCLK(closed_gclk));
  sg13g2_lgcp_1 open_gate (.CLK(clock), .GATE(high), .GCLK(open_gclk));

  sg13g2_nand2_1 nand_gate (.A(clock), .B(high), .Y(nand_y));
endmodule
