// Frame slot counter

module slot_counter (
    input  logic       clock,
    input  logic       reset_n,
    output logic [4:0] tens,
    output logic [2:0] pair,
    output logic       half
);

    logic half_clock;
    logic tenth_clock;

    // Halve ph0 on its falling edge
    // half is the inverse of the slot's least significant bit, so it rises
    // exactly when the pair count must advance. The whole count changes half
    // a period after the edge that starts its slot, so every register on the
    // rising edge sees it settled from half a period before to half a period
    // after its edge, and no path from the counter needs a hold buffer.
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) half <= 1'b0;
        else          half <= ~half;
    end

    clock_buffer half_buffer (.source(half), .buffered(half_clock));

    // Count pairs of slots, five a tenth
    // The code runs 110, 010, 000, 001, 011 for pairs 0 to 4. Its top bit
    // rises only on the wrap from pair 4 to pair 0 and clocks the tens, the
    // reset state (pair 2) is all zeros, and each next bit is a single AND,
    // OR or NOR of the others, so no register needs an inverter behind it.
    // The three gates are kit cells, because synthesis would otherwise build
    // them from inverters that switch with the count.
    logic [2:0] pair_next;

`ifdef SYNTHESIS
    sg13g2_and2_1 pair_top    (.A(pair[1]), .B(pair[0]), .X(pair_next[2]));
    sg13g2_or2_1  pair_middle (.A(pair[2]), .B(pair[0]), .X(pair_next[1]));
    sg13g2_nor2_1 pair_bottom (.A(pair[2]), .B(pair[1]), .Y(pair_next[0]));
`else
    assign pair_next = {pair[1] & pair[0], pair[2] | pair[0], ~(pair[2] | pair[1])};
`endif

    always_ff @(posedge half_clock or negedge reset_n) begin
        if (!reset_n) pair <= 3'b000;
        else          pair <= pair_next;
    end

    clock_buffer tenth_buffer (.source(pair[2]), .buffered(tenth_clock));

    // Count tens of slots, 25 a frame
    // Reset lands in slot 195 (tens 19, pair 2, half low).
    always_ff @(posedge tenth_clock or negedge reset_n) begin
        if (!reset_n)           tens <= 5'd19;
        else if (tens == 5'd24) tens <= 5'd0;
        else                    tens <= tens + 5'd1;
    end

endmodule
