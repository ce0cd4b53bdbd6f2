// Stop capture on both clock edges

module stop_capture
    import slot_code::*;
(
    input  logic  window_clock,
    input  logic  event_clock,
    input  logic  reset_n,
    input  logic  stop,
    input  code_t counter,
    input  logic  frame_clear,
    input  logic  sampling,
    input  logic  fall_armed,
    input  logic  rise_armed,
    input  logic  fall_first,
    input  logic  rise_first,
    input  logic  rearm,
    output logic  sample_enable,
    output logic  active,
    output logic  decide,
    output logic  done,
    output logic  seen_rise,
    output logic  seen_fall,
    output code_t rise_mark,
    output code_t fall_mark
);

    logic  rise_sample, rise_previous;
    logic  fall_sample, fall_previous;
    logic  rise_event, fall_event;
    logic  pending, waited;
    logic  pending_next, waited_next, done_next, decide_next;
    logic  seen_rise_next, seen_fall_next;
    code_t rise_mark_next, fall_mark_next;
    logic  rise_previous_next, fall_previous_next;
    logic  state_clock;
    logic  rise_load, fall_load, rise_clock, fall_clock;

    // Stop samplers
    // They run only while the window is open. The rising sample is used one
    // period later and the falling one half a period later, which gives each
    // sampler that long to resolve.
    always_ff @(posedge window_clock or negedge reset_n) begin
        if (!reset_n) rise_sample <= 1'b0;
        else          rise_sample <= stop;
    end

    always_ff @(negedge window_clock or negedge reset_n) begin
        if (!reset_n) fall_sample <= 1'b0;
        else          fall_sample <= stop;
    end

    // Detect stops in the armed windows
    // A rising sample taken at edge n belongs to slot n - 1, a falling one
    // taken half a period after edge n to slot n. In test mode a flag that
    // is already high when its window opens counts as an edge at the
    // window's first slot.
    assign rise_event = rise_armed && rise_sample && (!rearm || !rise_previous || rise_first);
    assign fall_event = fall_armed && fall_sample && (!rearm || !fall_previous || fall_first);

    // Capture and decide
    // The result is taken two edges after the first sample saw the stop. By
    // then the chosen sample has been recorded and the fine latches have had
    // more than a period to settle. The marks hold the counter at the edge
    // that saw the stop. Normal mode keeps the flags until the frame's
    // result is out.
    always_comb begin
        pending_next   = pending;
        waited_next    = waited;
        done_next      = done;
        decide_next    = 1'b0;
        seen_rise_next = seen_rise;
        seen_fall_next = seen_fall;
        rise_load      = 1'b0;
        fall_load      = 1'b0;

        if (frame_clear) begin
            pending_next   = 1'b0;
            waited_next    = 1'b0;
            done_next      = 1'b0;
            seen_rise_next = 1'b0;
            seen_fall_next = 1'b0;
        end else if (pending) begin
            if (rise_event && !seen_rise) begin
                seen_rise_next = 1'b1;
                rise_load      = 1'b1;
            end
            if (fall_event && !seen_fall) begin
                seen_fall_next = 1'b1;
                fall_load      = 1'b1;
            end
            waited_next = 1'b1;
            if (waited) begin
                pending_next = 1'b0;
                waited_next  = 1'b0;
                decide_next  = 1'b1;
                done_next    = !rearm;
            end
        end else if (decide && rearm) begin
            seen_rise_next = 1'b0;
            seen_fall_next = 1'b0;
        end else if (!done && (rise_event || fall_event)) begin
            pending_next   = 1'b1;
            seen_rise_next = rise_event;
            seen_fall_next = fall_event;
            rise_load      = rise_event;
            fall_load      = fall_event;
        end
    end

    // Keep the previous samples in test mode only
    // Normal mode takes one stop a frame, so a level is enough there, and
    // these two then never change. In test mode the event clock runs whenever
    // a sample changes. A register clocked at edge n holds the rising sample
    // of edge n - 1 and the falling sample of the half period before edge n,
    // as a register on the sampler's own edge would.
    assign rise_previous_next = rearm ? rise_sample : rise_previous;
    assign fall_previous_next = rearm ? fall_sample : fall_previous;

    // Clock the state when it can change
    // The gate opens in the slot that clears the flags, which the alarm of
    // the ramp's release already marks for the event clock, and whenever a
    // stop is pending, decided or first seen, or a sample changes in test
    // mode. Those terms leave the clearing out, so the alarm reaches no clock
    // gate's enable through this logic.
    assign active = pending || decide || (!done && (rise_event || fall_event))
                    || (rearm && (rise_sample != rise_previous || fall_sample != fall_previous));

    clock_gate state_gate (.clock(event_clock), .enable(frame_clear || active), .gated(state_clock));

    always_ff @(posedge state_clock or negedge reset_n) begin
        if (!reset_n) begin
            {pending, waited, done, decide, seen_rise, seen_fall, rise_previous, fall_previous} <= 8'd0;
        end else begin
            {pending, waited, done, decide, seen_rise, seen_fall, rise_previous, fall_previous} <=
                {pending_next, waited_next, done_next, decide_next, seen_rise_next, seen_fall_next,
                 rise_previous_next, fall_previous_next};
        end
    end

    // Load the marks on their events alone
    // The counter switches on every edge, so it reaches the marks only through
    // their hold multiplexers and never a clock gate's enable. The
    // multiplexers are kit cells, because synthesis would otherwise build
    // them from the inverted count, which then switches too.
`ifdef SYNTHESIS
    sg13g2_mux2_1 rise_hold[8:0] (.A0(rise_mark), .A1(counter), .S(rise_load), .X(rise_mark_next));
    sg13g2_mux2_1 fall_hold[8:0] (.A0(fall_mark), .A1(counter), .S(fall_load), .X(fall_mark_next));
`else
    assign rise_mark_next = rise_load ? counter : rise_mark;
    assign fall_mark_next = fall_load ? counter : fall_mark;
`endif

    clock_gate rise_gate (.clock(event_clock), .enable(rise_load), .gated(rise_clock));
    clock_gate fall_gate (.clock(event_clock), .enable(fall_load), .gated(fall_clock));

    always_ff @(posedge rise_clock or negedge reset_n) begin
        if (!reset_n) rise_mark <= '0;
        else          rise_mark <= rise_mark_next;
    end

    always_ff @(posedge fall_clock or negedge reset_n) begin
        if (!reset_n) fall_mark <= '0;
        else          fall_mark <= fall_mark_next;
    end

    // Stop the samplers once a normal-mode stop is taken
    // The frame's clearing slot lets them run, since done is cleared only at
    // its end.
    assign sample_enable = sampling && !(done && !frame_clear) && !(pending && waited && !rearm);

endmodule
