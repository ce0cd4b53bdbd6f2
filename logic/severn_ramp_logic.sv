// Converter control logic

module severn_ramp_logic (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       test_mode,
    input  logic [8:0] offset,
    input  logic       stop,
    input  logic [3:0] phases,
    output logic       track,
    output logic       ramp_reset,
    output logic       enable,
    output logic       tester_select,
    output logic [9:0] code,
    output logic [7:0] coarse,
    output logic [2:0] fine,
    output logic       valid,
    output logic       hit,
    output logic       bubble
);

    logic [7:0] slot;
    logic       frame_ok;
    logic [5:0] delay;
    logic [7:0] window_start;
    logic [7:0] result_slot;
    logic       decide;
    logic       seen_rise, seen_fall;
    logic [7:0] rise_slot, fall_slot;
    logic [2:0] fine_read;
    logic       bubble_read;
    logic       chosen_seen;
    logic [7:0] chosen_slot;
    logic signed [9:0]  count;
    logic signed [12:0] raw;
    logic signed [12:0] trimmed;
    logic [9:0] code_read;
    logic       hit_read;
    logic       settled;

    assign delay        = offset[8:3];
    assign window_start = {2'b00, delay};
    assign result_slot  = window_start + 8'd135;

    frame_sequencer sequencer (
        .clock        (clock),
        .reset_n      (reset_n),
        .delay        (delay),
        .test_request (test_mode),
        .slot         (slot),
        .track        (track),
        .ramp_reset   (ramp_reset),
        .enable       (enable),
        .tester_select(tester_select),
        .frame_ok     (frame_ok)
    );

    // Normal mode takes one stop a frame, test mode every stop until the
    // frame's end, so its capture windows run past the counting window.
    stop_capture capture (
        .clock         (clock),
        .reset_n       (reset_n),
        .stop          (stop),
        .slot          (slot),
        .last_rise_slot(tester_select ? 8'd240 : window_start + 8'd129),
        .last_fall_slot(tester_select ? 8'd240 : window_start + 8'd130),
        .rearm         (tester_select),
        .decide        (decide),
        .seen_rise     (seen_rise),
        .seen_fall     (seen_fall),
        .rise_slot     (rise_slot),
        .fall_slot     (fall_slot)
    );

    fine_encoder encoder (
        .phases(phases),
        .fine  (fine_read),
        .bubble(bubble_read)
    );

    // Choose the counting edge
    // q2 high (fine 2 to 5) takes the rising edge after the stop, q2 low the
    // falling edge, one slot back for fines 6 and 7. The chosen edge then lies
    // at least a quarter period from the stop.
    always_comb begin
        if (phases[2]) begin
            chosen_seen = seen_rise;
            chosen_slot = rise_slot;
        end else begin
            chosen_seen = seen_fall;
            chosen_slot = fall_slot - {7'd0, fine_read[2] & fine_read[1]};
        end
    end

    // Signed count and saturated code
    assign count   = $signed({2'b00, chosen_slot}) - $signed({4'b0000, delay}) - 10'sd1;
    assign raw     = $signed({count, 3'b000}) + $signed({10'd0, fine_read});
    assign trimmed = raw - $signed({10'd0, offset[2:0]});
    assign settled = chosen_seen && count >= 0 && count <= 10'sd128;

    always_comb begin
        if (!chosen_seen) begin
            code_read = 10'd1023;
        end else if (trimmed < 0) begin
            code_read = 10'd0;
        end else if (trimmed > 13'sd1023) begin
            code_read = 10'd1023;
        end else begin
            code_read = trimmed[9:0];
        end
    end

    assign hit_read = settled && !bubble_read;

    // Output registers
    // Normal mode strobes valid once a frame, two slots after the last
    // possible decision. Test mode strobes it for every decided stop.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            code   <= 10'd0;
            coarse <= 8'd0;
            fine   <= 3'd0;
            valid  <= 1'b0;
            hit    <= 1'b0;
            bubble <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (decide) begin
                code   <= code_read;
                coarse <= count[7:0];
                fine   <= fine_read;
                hit    <= hit_read;
                bubble <= bubble_read;
                valid  <= tester_select && frame_ok;
            end

            if (!tester_select && slot == result_slot) begin
                valid <= frame_ok;
            end

            if (!tester_select && slot == 8'd0) begin
                code   <= 10'd1023;
                coarse <= 8'd0;
                fine   <= 3'd0;
                hit    <= 1'b0;
                bubble <= 1'b0;
            end
        end
    end

endmodule
