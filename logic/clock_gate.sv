// Clock gate

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    // Hold the enable while the clock is high
    always_latch begin
        if (!clock) enable_latched = enable;
    end

    assign gated = clock & enable_latched;
`endif

endmodule
