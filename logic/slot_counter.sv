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

    // Halve ph0
    // half is the inverse of the slot's least significant bit, so it rises
    // exactly when the pair count must advance.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) half <= 1'b0;
        else          half <= ~half;
    end

    clock_buffer half_buffer (.source(half), .buffered(half_clock));

    // Count pairs of slots, five a tenth
    // The code runs 100, 000, 001, 011, 010 for pairs 0 to 4, so its top
    // bit rises only on the wrap from pair 4 to pair 0 and clocks the tens.
    always_ff @(posedge half_clock or negedge reset_n) begin
        if (!reset_n) begin
            pair <= 3'b001;
        end else begin
            unique case (pair)
                3'b100:  pair <= 3'b000;
                3'b000:  pair <= 3'b001;
                3'b001:  pair <= 3'b011;
                3'b011:  pair <= 3'b010;
                default: pair <= 3'b100;
            endcase
        end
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
