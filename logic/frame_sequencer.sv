// Frame sequencer

module frame_sequencer
    import slot_code::*;
(
    input  logic       event_clock,
    input  logic       reset_n,
    input  code_t      counter,
    input  logic [8:0] offset,
    input  logic       test_request,
    output logic [8:0] trim,
    output logic       track,
    output logic       ramp_reset,
    output logic       enable,
    output logic       tester_select,
    output logic       frame_ok,
    output logic       sampling,
    output logic       fall_armed,
    output logic       rise_armed,
    output logic       fall_first,
    output logic       rise_first,
    output logic       alarm,
    output logic [3:0] stage,
    output logic       changes
);

    logic       request_due, request_clock, request;
    logic [5:0] delay;
    logic [2:0] delay_tens;
    logic [3:0] delay_units;
    logic       test_next;
    logic       use_delay;
    logic [4:0] step_tens;
    logic [3:0] step_units;
    logic [4:0] units_sum;
    logic [5:0] tens_sum;
    logic [4:0] alarm_tens;
    logic [3:0] alarm_units;
    code_t      alarm_code;
    logic [3:0] stage_next;
    logic [1:0] line_next, line;
    logic [5:0] window_next, window;
    logic [1:0] mode_next, mode;
    logic       stage_changes, line_changes, window_changes, mode_changes;

    // Sample the test request and the offset trim
    // The tester drives the request without regard to ph0, and the trim may
    // be written at any time. Both are sampled at the start of slot 248 by
    // registers whose clock gate opens on the alarm alone, so neither reaches
    // a gate's enable, the request has 20 ns to resolve before the frame's
    // start takes it, and a new trim takes effect with a whole frame.
    assign request_due = alarm && stage == 4'd9;

    clock_gate request_gate (.clock(event_clock), .enable(request_due), .gated(request_clock));

    always_ff @(posedge request_clock or negedge reset_n) begin
        if (!reset_n) begin
            request <= 1'b0;
            trim    <= 9'd0;
        end else begin
            request <= test_request;
            trim    <= offset;
        end
    end

    assign delay = trim[8:3];

    // Split the delay into tens and units of slots
    // The held trim changes once a frame at most, so this logic does not
    // switch while converting.
    assign delay_tens  = 3'(delay / 6'd10);
    assign delay_units = 4'(delay % 6'd10);

    // Place the next event
    // Each stage's event changes the control lines at the start of slot X.
    // The alarm fires in slot X - 1 (modulo 250), from the counter's own
    // code, so only a nine-bit equality sees every edge of ph0.
    //
    //   stage  normal    test
    //   0      0         0        track low, test select taken
    //   1      1         1        ramp released
    //   2      D - 1     2        samplers started (normal)
    //   3      D         3        en high, capture armed (normal)
    //   4      D + 130   D        samplers stopped (normal), en high (test)
    //   5      D + 131   D + 131  en low, capture disarmed (normal)
    //   6      D + 133   D + 133  track and ramp reset high
    //   7      D + 136   241      valid and result (normal)
    //   8      D + 137   242      valid low (normal)
    //   9      248       248      test request sampled
    always_comb begin
        use_delay  = 1'b1;
        step_tens  = 5'd0;
        step_units = 4'd0;
        unique case ({tester_select, stage})
            5'h00, 5'h10: begin use_delay = 1'b0; step_tens = 5'd24; step_units = 4'd9; end
            5'h01, 5'h11: begin use_delay = 1'b0; end
            5'h02:        begin step_tens = 5'd24; step_units = 4'd8; end
            5'h03:        begin step_tens = 5'd24; step_units = 4'd9; end
            5'h04:        begin step_tens = 5'd12; step_units = 4'd9; end
            5'h05:        begin step_tens = 5'd13; end
            5'h06, 5'h16: begin step_tens = 5'd13; step_units = 4'd2; end
            5'h07:        begin step_tens = 5'd13; step_units = 4'd5; end
            5'h08:        begin step_tens = 5'd13; step_units = 4'd6; end
            5'h12:        begin use_delay = 1'b0; step_units = 4'd1; end
            5'h13:        begin use_delay = 1'b0; step_units = 4'd2; end
            5'h14:        begin step_tens = 5'd24; step_units = 4'd9; end
            5'h15:        begin step_tens = 5'd13; end
            5'h17:        begin use_delay = 1'b0; step_tens = 5'd24; end
            5'h09, 5'h19: begin use_delay = 1'b0; step_tens = 5'd24; step_units = 4'd7; end
            default:      begin use_delay = 1'b0; step_tens = 5'd24; step_units = 4'd1; end
        endcase
    end

    // Add in tens and units, modulo 250
    assign units_sum = (use_delay ? {1'b0, delay_units} : 5'd0) + {1'b0, step_units};
    assign tens_sum  = (use_delay ? {3'd0, delay_tens} : 6'd0) + {1'b0, step_tens} + {5'd0, units_sum >= 5'd10};
    assign alarm_units = units_sum >= 5'd10 ? 4'(units_sum - 5'd10) : units_sum[3:0];
    assign alarm_tens  = tens_sum >= 6'd25 ? 5'(tens_sum - 6'd25) : tens_sum[4:0];
    assign alarm_code  = code_of(alarm_tens, alarm_units);

    // Compare the slow digits first
    // The half digit switches on every edge, so it meets the match in one gate,
    // and the logic behind the alarm switches only in the two slots of a match.
    (* keep *) logic coarse_match;
    assign coarse_match = counter.tens == alarm_code.tens && counter.pair == alarm_code.pair;
    assign alarm = coarse_match && counter.half == alarm_code.half;

    // Step to the next stage
    // A stage whose slot coincides with an earlier one is skipped, and its
    // lines are set with the earlier stage's.
    always_comb begin
        stage_next = stage;
        if (alarm) begin
            if (stage == 4'd9)                                         stage_next = 4'd0;
            else if (!tester_select && stage == 4'd1 && delay <= 6'd1) stage_next = 4'd4;
            else if (!tester_select && stage == 4'd1 && delay == 6'd2) stage_next = 4'd3;
            else if (tester_select && stage == 4'd3 && delay <= 6'd3)  stage_next = 4'd5;
            else                                                       stage_next = stage + 4'd1;
        end
    end

    // Take the test request at the frame's start
    // tsel changes while the ramp is still in reset, and the frame after a
    // change is discarded.
    always_comb begin
        mode_next = mode;
        if (alarm && stage == 4'd0) mode_next = {request, request == tester_select};
    end

    assign test_next = mode_next[1];

    // Set the lines at each event
    // Reset lands in the tracking part of a frame, so the hold capacitor and
    // the ramp start from a known state before the first conversion.
    always_comb begin
        line_next   = line;
        window_next = window;
        if (alarm) begin
            unique case ({test_next, stage})
                5'h00: begin line_next = 2'b01; window_next = {delay == 6'd0, delay <= 6'd1, 4'b0000}; end
                5'h01: begin line_next = 2'b00; window_next = {delay <= 6'd1, delay <= 6'd2, {2{delay <= 6'd1}}, 2'b00}; end
                5'h02: window_next[4] = 1'b1;
                5'h03: window_next = 6'b111100;
                5'h04: window_next[4] = 1'b0;
                5'h05: window_next = {1'b0, window[4], 2'b00, window[1:0]};
                5'h06, 5'h16: line_next = 2'b11;
                5'h10: begin line_next = 2'b01; window_next = {delay == 6'd0, 1'b1, 4'b0000}; end
                5'h11: begin line_next = 2'b00; window_next = {delay <= 6'd1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0}; end
                5'h12: window_next = {delay <= 6'd2, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1};
                5'h13: window_next = {delay <= 6'd3, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};
                5'h14: window_next[5] = 1'b1;
                5'h15: window_next[5] = 1'b0;
                5'h17: window_next[4:3] = 2'b00;
                5'h18: window_next[2] = 1'b0;
                default: ;
            endcase
        end
    end

    // Reset lands in slot 195, so the first event is the request's sample
    gated_register #(.WIDTH(4), .RESET_VALUE(4'd9)) stage_register (
        .clock(event_clock), .reset_n(reset_n), .next(stage_next), .value(stage), .changes(stage_changes));

    gated_register #(.WIDTH(2), .RESET_VALUE(2'b11)) line_register (
        .clock(event_clock), .reset_n(reset_n), .next(line_next), .value(line), .changes(line_changes));

    gated_register #(.WIDTH(6)) window_register (
        .clock(event_clock), .reset_n(reset_n), .next(window_next), .value(window), .changes(window_changes));

    gated_register #(.WIDTH(2)) mode_register (
        .clock(event_clock), .reset_n(reset_n), .next(mode_next), .value(mode), .changes(mode_changes));

    assign {track, ramp_reset} = line;
    assign {enable, sampling, fall_armed, rise_armed, fall_first, rise_first} = window;
    assign {tester_select, frame_ok} = mode;
    assign changes = stage_changes | line_changes | window_changes | mode_changes;

endmodule
