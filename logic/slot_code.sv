// Slot number and counter code

package slot_code;

    typedef struct packed {
        logic [4:0] tens;
        logic [2:0] pair;
        logic       half;
    } code_t;

    // Return the slot that a counter code stands for
    function automatic logic [7:0] slot_of(code_t code);
        logic [2:0] pair_value;
        unique case (code.pair)
            3'b110:  pair_value = 3'd0;
            3'b010:  pair_value = 3'd1;
            3'b000:  pair_value = 3'd2;
            3'b001:  pair_value = 3'd3;
            default: pair_value = 3'd4;
        endcase
        return {3'd0, code.tens} * 8'd10 + {4'd0, pair_value, 1'b0} + {7'd0, ~code.half};
    endfunction

    // Return the counter code of tens * 10 + units
    function automatic code_t code_of(logic [4:0] tens, logic [3:0] units);
        code_t code;
        code.tens = tens;
        unique case (units[3:1])
            3'd0:    code.pair = 3'b110;
            3'd1:    code.pair = 3'b010;
            3'd2:    code.pair = 3'b000;
            3'd3:    code.pair = 3'b001;
            default: code.pair = 3'b011;
        endcase
        code.half = ~units[0];
        return code;
    endfunction

endpackage
