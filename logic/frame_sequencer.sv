// Frame sequencer

module frame_sequencer
    import slot_code::*;
(
    input  logic       event_clock,
    input  logic       reset_n,
    input  code_t      counter,
    input  logic [8:0] offset,
    input  logic       test_request,
    input  logic       decide,
    input  logic       decided,
    output logic [8:0] trim,
    output logic       track,
    output logic       ramp_reset,
    output logic       enable,
    output logic       tester_select,
    output logic       sleep,
    output logic       valid,
    output logic       frame_ok,
    output logic       sampling,
    output logic       fall_armed,
    output logic       rise_armed,
    output logic       fall_first,
    output logic       rise_first,
    output logic       alarm,
    output logic       frame_clear,
    output logic       result_due,
    output logic       result_end
);

    localparam logic [3:0] START = 4'd0, RELEASE = 4'd1, SAMPLERS_ON = 4'd2, ARM = 4'd3,
                           SLEEP_FROM = 4'd4, SAMPLERS_OFF = 4'd5, DISARM = 4'd6, TRACK = 4'd7,
                           RESULT = 4'd8, RESULT_END = 4'd9, REQUEST = 4'd10;

    logic       request_due, request_clock, request;
    logic       stage_clock, line_load, line_clock, sleep_load, sleep_clock;
    logic       tens_match, coarse_match, match_high, match_low_n, high_miss, low_miss;
    logic [2:0] pair_seen;
    logic [5:0] delay;
    logic [2:0] delay_tens;
    logic [3:0] delay_units;
    logic       use_delay;
    logic [4:0] step_tens;
    logic [3:0] step_units;
    logic [4:0] units_sum;
    logic [5:0] tens_sum;
    logic [4:0] alarm_tens;
    logic [3:0] alarm_units;
    code_t      alarm_code;
    logic [3:0] stage, stage_next;
    logic [1:0] line_next, line;
    logic [5:0] window_next, window;
    logic [1:0] mode_next, mode;
    logic       test_next;
    logic       sleep_next;
    logic       late_stage;
    logic       valid_next;

    // Sample the test request and the offset trim
    // The tester drives the request without regard to ph0, and the trim may
    // be written at any time. Both are sampled at the start of slot 248 by
    // registers whose clock gate opens on the alarm alone, so neither reaches
    // a gate's enable, the request has 20 ns to resolve before the frame's
    // start takes it, and a new trim takes effect with a whole frame.
    assign request_due = alarm && stage == REQUEST;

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
    // code, so only a nine-bit equality sees the counter.
    //
    //   stage          normal    test
    //   START          0         0        track low, test select taken
    //   RELEASE        1         1        ramp released
    //   SAMPLERS_ON    D - 1     2        samplers started (normal)
    //   ARM            D         3        en high, capture armed (normal)
    //   SLEEP_FROM     D + 100            comparator asleep if decided (normal)
    //   SAMPLERS_OFF   D + 130   D        samplers stopped (normal), en high (test)
    //   DISARM         D + 131   D + 131  en low, capture disarmed, comparator asleep (normal)
    //   TRACK          D + 133   D + 133  track and ramp reset high, comparator woken
    //   RESULT         D + 136   241      valid and result (normal)
    //   RESULT_END     D + 137   242      valid low (normal)
    //   REQUEST        248       248      test request and trim sampled
    always_comb begin
        use_delay  = 1'b1;
        step_tens  = 5'd0;
        step_units = 4'd0;
        unique case ({tester_select, stage})
            {1'b0, START}, {1'b1, START}:     begin use_delay = 1'b0; step_tens = 5'd24; step_units = 4'd9; end
            {1'b0, RELEASE}, {1'b1, RELEASE}: begin use_delay = 1'b0; end
            {1'b0, SAMPLERS_ON}:              begin step_tens = 5'd24; step_units = 4'd8; end
            {1'b0, ARM}:                      begin step_tens = 5'd24; step_units = 4'd9; end
            {1'b0, SLEEP_FROM}:               begin step_tens = 5'd9; step_units = 4'd9; end
            {1'b0, SAMPLERS_OFF}:             begin step_tens = 5'd12; step_units = 4'd9; end
            {1'b0, DISARM}, {1'b1, DISARM}:   begin step_tens = 5'd13; end
            {1'b0, TRACK}, {1'b1, TRACK}:     begin step_tens = 5'd13; step_units = 4'd2; end
            {1'b0, RESULT}:                   begin step_tens = 5'd13; step_units = 4'd5; end
            {1'b0, RESULT_END}:               begin step_tens = 5'd13; step_units = 4'd6; end
            {1'b1, SAMPLERS_ON}:              begin use_delay = 1'b0; step_units = 4'd1; end
            {1'b1, ARM}:                      begin use_delay = 1'b0; step_units = 4'd2; end
            {1'b1, SAMPLERS_OFF}:             begin step_tens = 5'd24; step_units = 4'd9; end
            {1'b1, RESULT}:                   begin use_delay = 1'b0; step_tens = 5'd24; end
            {1'b1, RESULT_END}:               begin use_delay = 1'b0; step_tens = 5'd24; step_units = 4'd1; end
            default:                          begin use_delay = 1'b0; step_tens = 5'd24; step_units = 4'd7; end
        endcase
    end

    // Add in tens and units, modulo 250
    assign units_sum = (use_delay ? {1'b0, delay_units} : 5'd0) + {1'b0, step_units};
    assign tens_sum  = (use_delay ? {3'd0, delay_tens} : 6'd0) + {1'b0, step_tens} + {5'd0, units_sum >= 5'd10};
    assign alarm_units = units_sum >= 5'd10 ? 4'(units_sum - 5'd10) : units_sum[3:0];
    assign alarm_tens  = tens_sum >= 6'd25 ? 5'(tens_sum - 6'd25) : tens_sum[4:0];
    assign alarm_code  = code_of(alarm_tens, alarm_units);

    // Compare the slow digits first
    // The pair digit reaches its comparison only while the tens match, and
    // the half digit, which switches on every edge of ph0, meets the match
    // only in a NAND and an OR gate whose outputs stay put outside the two
    // slots of a match. The gates are kit cells, because synthesis would
    // otherwise fold the half digit into an XNOR whose output switches on
    // every edge.
    assign tens_match = counter.tens == alarm_code.tens;

`ifdef SYNTHESIS
    sg13g2_and2_1 pair_gate[2:0] (.A(counter.pair), .B({3{tens_match}}), .X(pair_seen));
`else
    assign pair_seen = counter.pair & {3{tens_match}};
`endif

    assign coarse_match = tens_match && pair_seen == alarm_code.pair;
    assign match_high   = coarse_match && alarm_code.half;
    assign match_low_n  = !(coarse_match && !alarm_code.half);

`ifdef SYNTHESIS
    sg13g2_nand2_1 high_slot   (.A(match_high),  .B(counter.half), .Y(high_miss));
    sg13g2_or2_1   low_slot    (.A(match_low_n), .B(counter.half), .X(low_miss));
    sg13g2_nand2_1 slot_select (.A(high_miss),   .B(low_miss),     .Y(alarm));
`else
    assign alarm = (match_high && counter.half) || (!match_low_n && !counter.half);
`endif

    // Step to the next stage
    // Every register below is clocked only at its own events, so its next
    // value is the one that the event sets, and the alarm stays out of it.
    // A stage whose slot coincides with an earlier one is skipped, and its
    // lines are set with the earlier stage's.
    always_comb begin
        if (stage == REQUEST)                                               stage_next = START;
        else if (!tester_select && stage == RELEASE && delay <= 6'd1)       stage_next = SLEEP_FROM;
        else if (!tester_select && stage == RELEASE && delay == 6'd2)       stage_next = ARM;
        else if (stage == RELEASE)                                          stage_next = SAMPLERS_ON;
        else if (tester_select && stage == ARM && delay <= 6'd3)            stage_next = DISARM;
        else if (tester_select && stage == ARM)                             stage_next = SAMPLERS_OFF;
        else                                                                stage_next = stage + 4'd1;
    end

    // Take the test request at the frame's start
    // tsel changes while the ramp is still in reset, and the frame after a
    // change is discarded.
    assign mode_next = stage == START ? {request, request == tester_select} : mode;
    assign test_next = mode_next[1];

    // Set the lines at each event
    // Reset lands in the tracking part of a frame, so the hold capacitor and
    // the ramp start from a known state before the first conversion.
    always_comb begin
        line_next   = line;
        window_next = window;
        unique case ({test_next, stage})
            {1'b0, START}:        begin line_next = 2'b01; window_next = {delay == 6'd0, delay <= 6'd1, 4'b0000}; end
            {1'b0, RELEASE}:      begin line_next = 2'b00; window_next = {delay <= 6'd1, delay <= 6'd2, {2{delay <= 6'd1}}, 2'b00}; end
            {1'b0, SAMPLERS_ON}:  window_next[4] = 1'b1;
            {1'b0, ARM}:          window_next = 6'b111100;
            {1'b0, SAMPLERS_OFF}: window_next[4] = 1'b0;
            {1'b0, DISARM}:       window_next = {1'b0, window[4], 2'b00, window[1:0]};
            {1'b0, TRACK}, {1'b1, TRACK}: line_next = 2'b11;
            {1'b1, START}:        begin line_next = 2'b01; window_next = {delay == 6'd0, 1'b1, 4'b0000}; end
            {1'b1, RELEASE}:      begin line_next = 2'b00; window_next = {delay <= 6'd1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0}; end
            {1'b1, SAMPLERS_ON}:  window_next = {delay <= 6'd2, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1};
            {1'b1, ARM}:          window_next = {delay <= 6'd3, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};
            {1'b1, SAMPLERS_OFF}: window_next[5] = 1'b1;
            {1'b1, DISARM}:       window_next[5] = 1'b0;
            {1'b1, RESULT}:       window_next[4:3] = 2'b00;
            {1'b1, RESULT_END}:   window_next[2] = 1'b0;
            default: ;
        endcase
    end

    // Put the comparator's second stage to sleep
    // In a normal frame it sleeps from the decision, or from en's fall when no
    // stop comes, until track rises, but never before slot D + 100. Its bias
    // lines take about 117 slots to settle after a wake, so it is woken for
    // the next frame as tracking starts. At the fast hot corner its cut
    // folding sources drift by gate leakage while asleep, so the later the
    // sleep starts, the less a low input's next conversion remembers of it.
    // A stop in the window's last slot is decided up to a slot after track
    // rises, and such a late decision leaves it awake. Test frames keep it
    // awake, because a long sleep leaves its floating channels off their
    // levels for more than a frame after the wake.
    assign late_stage = stage == SAMPLERS_OFF || stage == DISARM || stage == TRACK;

    always_comb begin
        if (alarm && stage == TRACK)                                         sleep_next = 1'b0;
        else if (!tester_select && ((decide && late_stage) || (alarm && stage == SLEEP_FROM && decided)
                                    || (alarm && stage == DISARM)))          sleep_next = 1'b1;
        else                                                                 sleep_next = sleep;
    end

    // Step the stage and the window flags at every alarm
    // Reset lands in slot 195, so the first event is the request's sample.
    // The first-edge flags change only in test mode and ride with the lines,
    // so that this gate drives no more than eight registers and needs no
    // clock tree.
    clock_gate stage_gate (.clock(event_clock), .enable(alarm), .gated(stage_clock));

    always_ff @(posedge stage_clock or negedge reset_n) begin
        if (!reset_n) begin
            stage       <= REQUEST;
            window[5:2] <= 4'd0;
        end else begin
            stage       <= stage_next;
            window[5:2] <= window_next[5:2];
        end
    end

    // Load the lines, the mode and the first-edge flags at their events
    assign line_load = alarm && (stage == START || stage == RELEASE || stage == SAMPLERS_ON || stage == ARM
                                 || stage == TRACK);

    clock_gate line_gate (.clock(event_clock), .enable(line_load), .gated(line_clock));

    always_ff @(posedge line_clock or negedge reset_n) begin
        if (!reset_n) begin
            line        <= 2'b11;
            mode        <= 2'b00;
            window[1:0] <= 2'b00;
        end else begin
            line        <= line_next;
            mode        <= mode_next;
            window[1:0] <= window_next[1:0];
        end
    end

    // Strobe valid
    // Normal mode strobes it once a frame, two slots after the last possible
    // decision. Test mode strobes it for every decided stop.
    always_comb begin
        if (tester_select)   valid_next = decide && frame_ok;
        else if (result_due) valid_next = frame_ok;
        else if (result_end) valid_next = 1'b0;
        else                 valid_next = valid;
    end

    // Load the sleep line and valid on their events
    // In test mode valid rises at a decision and falls at the edge after it.
    assign sleep_load = (alarm && (stage == SLEEP_FROM || stage == TRACK || stage == DISARM || stage == RESULT
                                   || stage == RESULT_END))
                        || decide || valid;

    clock_gate sleep_gate (.clock(event_clock), .enable(sleep_load), .gated(sleep_clock));

    always_ff @(posedge sleep_clock or negedge reset_n) begin
        if (!reset_n) begin
            sleep <= 1'b0;
            valid <= 1'b0;
        end else begin
            sleep <= sleep_next;
            valid <= valid_next;
        end
    end

    assign {track, ramp_reset} = line;
    assign {enable, sampling, fall_armed, rise_armed, fall_first, rise_first} = window;
    assign {tester_select, frame_ok} = mode;

    // Clear the capture flags in slot 0, with the ramp still in reset and no
    // window armed, from the stage alone
    assign frame_clear = stage == RELEASE;
    assign result_due  = alarm && stage == RESULT && !tester_select;
    assign result_end  = alarm && stage == RESULT_END && !tester_select;

endmodule
