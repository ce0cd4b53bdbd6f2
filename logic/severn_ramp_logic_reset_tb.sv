// Reset test of the control logic

`timescale 1ns / 1ps

module severn_ramp_logic_reset_tb;

    logic       clock = 1'b0;
    logic       reset_n;
    logic       stop = 1'b0;
    logic [3:0] phases = 4'b0000;

    wire       track, ramp_reset, enable, tester_select, sleep, valid, hit, bubble;
    wire [9:0] code;
    wire [7:0] coarse;
    wire [2:0] fine;
    wire [28:0] outputs = {track, ramp_reset, enable, tester_select, sleep, valid, hit, bubble, code, coarse, fine};

    int unknown = 0;
    int unknown_inside = 0;
    int checks = 0;

    severn_ramp_logic dut (
        .clock(clock), .reset_n(reset_n), .test_mode(1'b0), .offset(9'd432),
        .stop(stop), .phases(phases), .track(track), .ramp_reset(ramp_reset),
        .enable(enable), .tester_select(tester_select), .sleep(sleep), .code(code),
        .coarse(coarse), .fine(fine), .valid(valid), .hit(hit), .bubble(bubble)
    );

    always #5 clock = ~clock;

    // Watch the divided and gated clocks and the gated registers too
    // An unknown here can stay hidden behind a gate for a frame before it
    // reaches an output.
    wire [63:0] internal = {
        dut.counter_chain.half, dut.counter_chain.half_clock, dut.counter_chain.pair,
        dut.counter_chain.tenth_clock, dut.counter_chain.tens,
        dut.window_clock, dut.event_clock, dut.sequencer.stage_clock, dut.sequencer.stage, dut.sequencer.request,
        dut.sampling, dut.fall_armed, dut.rise_armed, dut.fall_first, dut.rise_first, dut.frame_ok,
        dut.decide, dut.done, dut.seen_rise, dut.seen_fall, dut.rise_mark, dut.fall_mark,
        dut.capture.rise_sample, dut.capture.fall_sample, dut.capture.rise_previous,
        dut.capture.fall_previous, dut.capture.pending, dut.capture.waited, dut.trim, dut.sequencer.line_clock, dut.sequencer.sleep_clock};

    // Count unknown output bits on every edge after reset
    always @(clock) begin
        if (reset_n && $time > 0) begin
            checks++;
            for (int bit_index = 0; bit_index < 29; bit_index++) begin
                if ($isunknown(outputs[bit_index])) unknown++;
            end
            for (int bit_index = 0; bit_index < 64; bit_index++) begin
                if ($isunknown(internal[bit_index])) unknown_inside++;
            end
        end
    end

    // Hold reset from power-up, release it, and run two frames
    initial begin
        reset_n = 1'b0;
        #1;
        for (int bit_index = 0; bit_index < 29; bit_index++) begin
            if ($isunknown(outputs[bit_index])) unknown++;
        end
        #12 reset_n = 1'b1;
        #6000;
        $display("reset test: %0d checks of the outputs and the clocks and registers inside", checks);
        $display("unknown_inside = %0d", unknown_inside);
        $display("unknown_outputs = %0d", unknown + unknown_inside);
        $finish;
    end

endmodule
