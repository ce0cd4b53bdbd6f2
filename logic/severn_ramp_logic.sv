// Converter control logic

module severn_ramp_logic
    import slot_code::*;
(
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
    output logic       sleep,
    output logic [9:0] code,
    output logic [7:0] coarse,
    output logic [2:0] fine,
    output logic       valid,
    output logic       hit,
    output logic       bubble
);

    code_t      counter;
    logic       window_enable, window_clock;
    logic       event_enable, event_clock;
    logic       capture_active;
    logic       result_load, result_clock;
    logic       frame_ok;
    logic       sampling, fall_armed, rise_armed, fall_first, rise_first;
    logic       alarm;
    logic       frame_clear, result_due, result_end;
    logic [8:0] trim;
    logic [5:0] delay;
    logic       decide, done;
    logic       seen_rise, seen_fall;
    code_t      rise_mark, fall_mark;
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
    logic [22:0] result_next;

    assign delay = trim[8:3];

    // Count slots
    // Only the halving register and the two clock gates see every edge of
    // ph0. The rest of the frame timing runs on the divided clocks.
    slot_counter counter_chain (
        .clock      (clock),
        .reset_n    (reset_n),
        .tens       (counter.tens),
        .pair       (counter.pair),
        .half       (counter.half)
    );

    // Gate ph0
    // The window clock runs the stop samplers, the event clock every other
    // register, one pulse for each slot in which one of them changes.
    clock_gate window_gate (.clock(clock), .enable(window_enable), .gated(window_clock));
    clock_gate event_gate  (.clock(clock), .enable(event_enable),  .gated(event_clock));

    assign event_enable = alarm | capture_active | valid;

    frame_sequencer sequencer (
        .event_clock  (event_clock),
        .reset_n      (reset_n),
        .counter      (counter),
        .offset       (offset),
        .test_request (test_mode),
        .decide       (decide),
        .decided      (done),
        .trim         (trim),
        .track        (track),
        .ramp_reset   (ramp_reset),
        .enable       (enable),
        .tester_select(tester_select),
        .sleep        (sleep),
        .valid        (valid),
        .frame_ok     (frame_ok),
        .sampling     (sampling),
        .fall_armed   (fall_armed),
        .rise_armed   (rise_armed),
        .fall_first   (fall_first),
        .rise_first   (rise_first),
        .alarm        (alarm),
        .frame_clear  (frame_clear),
        .result_due   (result_due),
        .result_end   (result_end)
    );

    stop_capture capture (
        .window_clock (window_clock),
        .event_clock  (event_clock),
        .reset_n      (reset_n),
        .stop         (stop),
        .counter      (counter),
        .frame_clear  (frame_clear),
        .sampling     (sampling),
        .fall_armed   (fall_armed),
        .rise_armed   (rise_armed),
        .fall_first   (fall_first),
        .rise_first   (rise_first),
        .rearm        (tester_select),
        .sample_enable(window_enable),
        .active       (capture_active),
        .decide       (decide),
        .done         (done),
        .seen_rise    (seen_rise),
        .seen_fall    (seen_fall),
        .rise_mark    (rise_mark),
        .fall_mark    (fall_mark)
    );

    fine_encoder encoder (
        .phases(phases),
        .fine  (fine_read),
        .bubble(bubble_read)
    );

    // Choose the counting edge
    // q2 high (fine 2 to 5) takes the rising edge after the stop, q2 low the
    // falling edge, one slot back for fines 6 and 7. The chosen edge then lies
    // at least a quarter period from the stop. A rising mark is one slot past
    // the slot it counts.
    always_comb begin
        if (phases[2]) begin
            chosen_seen = seen_rise;
            chosen_slot = slot_of(rise_mark) - 8'd1;
        end else begin
            chosen_seen = seen_fall;
            chosen_slot = slot_of(fall_mark) - {7'd0, fine_read[2] & fine_read[1]};
        end
    end

    // Signed count and saturated code
    assign count   = $signed({2'b00, chosen_slot}) - $signed({4'b0000, delay}) - 10'sd1;
    assign raw     = $signed({count, 3'b000}) + $signed({10'd0, fine_read});
    assign trimmed = raw - $signed({10'd0, trim[2:0]});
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
    // The result is loaded at each decision, two edges after the stop, while
    // the fine latches still hold that stop's code, and in normal mode also
    // with valid when no stop was taken. Its clock gate opens on those events
    // alone, so the fine code never reaches a gate's enable.
    assign result_load = decide || (!tester_select && result_due && !done);
    assign result_next = decide ? {code_read, count[7:0], fine_read, hit_read, bubble_read}
                                : {10'd1023, 8'd0, 3'd0, 1'b0, 1'b0};

    clock_gate result_gate (.clock(event_clock), .enable(result_load), .gated(result_clock));

    always_ff @(posedge result_clock or negedge reset_n) begin
        if (!reset_n) {code, coarse, fine, hit, bubble} <= 23'd0;
        else          {code, coarse, fine, hit, bubble} <= result_next;
    end

endmodule
