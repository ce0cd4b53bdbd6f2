// Divided clock buffer

module clock_buffer (
    input  logic source,
    output logic buffered
);

// The divided clocks are defined on this cell's output, never on the
// divider register itself, because the clock tree builder stops on a clock
// that starts at a register's own output.
`ifdef SYNTHESIS
    sg13g2_buf_1 kit_buffer (.A(source), .X(buffered));
`else
    assign buffered = source;
`endif

endmodule
