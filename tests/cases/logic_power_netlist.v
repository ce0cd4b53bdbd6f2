// Routed-style netlist written for the logic power tests

module severn_ramp_logic (clock,
    reset_n,
    stop,
    code);
 input clock;
 input reset_n;
 input stop;
 output [1:0] code;

 wire clknet_0_clock;
 wire \capture.window_clock ;
 wire \capture.window_clock_n ;
 wire \counter.half ;
 wire \counter.half_buffer.buffered ;
 wire _0004_;
 wire _0005_;
 wire net7;

 sg13g2_buf_8 clkbuf_0_clock (.A(clock),
    .X(clknet_0_clock));
 sg13g2_dfrbpq_1 \counter.half$_DFF_PN0_  (.RESET_B(reset_n),
    .D(_0005_),
    .Q(\counter.half ),
    .CLK(clknet_0_clock));
 sg13g2_inv_1 _0100_ (.A(\counter.half ),
    .Y(_0005_));
 sg13g2_buf_1 \counter.half_buffer.kit_buffer  (.A(\counter.half ),
    .X(\counter.half_buffer.buffered ));
 sg13g2_lgcp_1 \window_gate.kit_gate  (.GATE(stop),
    .CLK(clknet_0_clock),
    .GCLK(\capture.window_clock ));
 sg13g2_inv_1 _0101_ (.A(\capture.window_clock ),
    .Y(\capture.window_clock_n ));
 sg13g2_dfrbpq_1 _2036_ (.RESET_B(reset_n),
    .D(stop),
    .Q(_0004_),
    .CLK(\capture.window_clock_n ));
 sg13g2_inv_1 _0102_ (.A(_0004_),
    .Y(net7));
 sg13g2_buf_1 output1 (.A(net7),
    .X(code[0]));
 sg13g2_dfrbpq_1 _2037_ (.RESET_B(reset_n),
    .D(stop),
    .Q(code[1]),
    .CLK(\counter.half_buffer.buffered ));
 sg13g2_antennanp ANTENNA_1 (.A(stop));
endmodule
