// Thermometer ROM encoder

module fine_encoder (
    input  logic [3:0] phases,
    output logic [2:0] fine,
    output logic       bubble
);

    always_comb begin
        bubble = 1'b0;
        unique case (phases)
            4'b0001: fine = 3'd0;
            4'b0011: fine = 3'd1;
            4'b0111: fine = 3'd2;
            4'b1111: fine = 3'd3;
            4'b1110: fine = 3'd4;
            4'b1100: fine = 3'd5;
            4'b1000: fine = 3'd6;
            4'b0000: fine = 3'd7;
            default: begin
                fine   = 3'd0;
                bubble = 1'b1;
            end
        endcase
    end

endmodule
