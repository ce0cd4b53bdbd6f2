// Frame sequencer

module frame_sequencer (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [5:0] delay,
    input  logic       test_request,
    output logic [7:0] slot,
    output logic       track,
    output logic       ramp_reset,
    output logic       enable,
    output logic       tester_select,
    output logic       frame_ok
);

    localparam logic [7:0] LAST_SLOT = 8'd249;

    logic [7:0] next_slot;
    logic [7:0] window_start;
    logic [7:0] window_end;
    logic [7:0] reset_slot;

    assign next_slot    = (slot == LAST_SLOT) ? 8'd0 : slot + 8'd1;
    assign window_start = {2'b00, delay};
    assign window_end   = window_start + 8'd130;
    assign reset_slot  = window_start + 8'd133;

    // Slot counter and control outputs
    // Reset lands in the tracking part of a frame, so the hold capacitor and
    // the ramp start from a known state before the first conversion.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            slot       <= 8'd195;
            track      <= 1'b1;
            ramp_reset <= 1'b1;
            enable     <= 1'b0;
        end else begin
            slot       <= next_slot;
            track      <= next_slot >= reset_slot;
            ramp_reset <= next_slot >= reset_slot || next_slot == 8'd0;
            enable     <= next_slot >= window_start && next_slot < window_end;
        end
    end

    // Test select and frame qualification
    // tsel moves only at the frame boundary, while the ramp is still in reset,
    // and the frame after a change is discarded.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            tester_select <= 1'b0;
            frame_ok      <= 1'b0;
        end else if (next_slot == 8'd0) begin
            tester_select <= test_request;
            frame_ok      <= test_request == tester_select;
        end
    end

endmodule
