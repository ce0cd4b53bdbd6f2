// Stop capture on both clock edges

module stop_capture (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       stop,
    input  logic [7:0] slot,
    input  logic [7:0] last_rise_slot,
    input  logic [7:0] last_fall_slot,
    input  logic       rearm,
    output logic       decide,
    output logic       seen_rise,
    output logic       seen_fall,
    output logic [7:0] rise_slot,
    output logic [7:0] fall_slot
);

    logic rise_sample, rise_previous;
    logic fall_sample, fall_previous;
    logic rise_event, fall_event;
    logic rise_armed, fall_armed;
    logic pending, waited, done;

    // Stop samplers
    // These four run on every edge of ph0. The rising sample is used one
    // period later and the falling one half a period later, which gives each
    // sampler that long to resolve.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            rise_sample   <= 1'b0;
            rise_previous <= 1'b0;
        end else begin
            rise_sample   <= stop;
            rise_previous <= rise_sample;
        end
    end

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            fall_sample   <= 1'b0;
            fall_previous <= 1'b0;
        end else begin
            fall_sample   <= stop;
            fall_previous <= fall_sample;
        end
    end

    // Capture windows
    // A rising sample taken at edge n belongs to slot n - 1, a falling one
    // taken half a period after edge n to slot n. A flag that is already high
    // when its window opens counts as an edge at the window's first slot.
    assign rise_armed = slot >= 8'd2 && slot <= last_rise_slot + 8'd1;
    assign fall_armed = slot >= 8'd1 && slot <= last_fall_slot;
    assign rise_event = rise_armed && rise_sample && (!rise_previous || slot == 8'd2);
    assign fall_event = fall_armed && fall_sample && (!fall_previous || slot == 8'd1);

    // Capture and decide
    // The result is taken two edges after the first sample saw the stop. By
    // then the chosen sample has been recorded and the fine latches have had
    // more than a period to settle.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            pending   <= 1'b0;
            waited    <= 1'b0;
            done      <= 1'b0;
            decide    <= 1'b0;
            seen_rise <= 1'b0;
            seen_fall <= 1'b0;
            rise_slot <= 8'd0;
            fall_slot <= 8'd0;
        end else begin
            decide <= 1'b0;

            if (slot == 8'd0) begin
                pending   <= 1'b0;
                waited    <= 1'b0;
                done      <= 1'b0;
                seen_rise <= 1'b0;
                seen_fall <= 1'b0;
            end else if (pending) begin
                if (rise_event && !seen_rise) begin
                    seen_rise <= 1'b1;
                    rise_slot <= slot - 8'd1;
                end
                if (fall_event && !seen_fall) begin
                    seen_fall <= 1'b1;
                    fall_slot <= slot;
                end
                waited <= 1'b1;
                if (waited) begin
                    pending <= 1'b0;
                    waited  <= 1'b0;
                    decide  <= 1'b1;
                    done    <= !rearm;
                end
            end else if (decide) begin
                seen_rise <= 1'b0;
                seen_fall <= 1'b0;
            end else if (!done && (rise_event || fall_event)) begin
                pending   <= 1'b1;
                seen_rise <= rise_event;
                seen_fall <= fall_event;
                if (rise_event) rise_slot <= slot - 8'd1;
                if (fall_event) fall_slot <= slot;
            end
        end
    end

endmodule
