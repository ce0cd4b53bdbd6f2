// Register clocked only when its value changes

module gated_register #(
    parameter int          WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] next,
    output logic [WIDTH-1:0] value,
    output logic             changes
);

    logic gated;

    assign changes = |(next ^ value);

    clock_gate gate (.clock(clock), .enable(changes), .gated(gated));

    always_ff @(posedge gated or negedge reset_n) begin
        if (!reset_n) value <= RESET_VALUE;
        else          value <= next;
    end

endmodule
