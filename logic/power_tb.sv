// Activity testbench for the synthesised logic

`timescale 1ns / 1ps

module power_tb;

    logic       clock = 1'b0;
    logic       reset_n = 1'b1;
    logic       stop = 1'b0;
    logic [3:0] phases = 4'b0000;
    logic [8:0] offset;
    real        stop_ns;
    int         fine_code;
    logic [3:0] sequence_rom [8] = '{4'b0001, 4'b0011, 4'b0111, 4'b1111,
                                    4'b1110, 4'b1100, 4'b1000, 4'b0000};

    wire       track, ramp_reset, enable, tester_select, valid, hit, bubble;
    wire [9:0] code;
    wire [7:0] coarse;
    wire [2:0] fine;

    severn_ramp_logic dut (
        .clock(clock), .reset_n(reset_n), .test_mode(1'b0), .offset(offset),
        .stop(stop), .phases(phases), .track(track), .ramp_reset(ramp_reset),
        .enable(enable), .tester_select(tester_select), .code(code),
        .coarse(coarse), .fine(fine), .valid(valid), .hit(hit), .bubble(bubble)
    );

    always #5 clock = ~clock;

    // Read the conversion to replay
    // stop_ns counts from the clock edge that starts the ramp.
    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "stop_ns missing");
        if (!$value$plusargs("offset=%d", offset)) $fatal(1, "offset missing");
        fine_code = int'($floor(stop_ns / 1.25)) % 8;
    end

    // Run one frame after reset, then record a whole frame
    // After reset the frame counter starts at slot 195, so slot 1 of the
    // first frame begins at the 56th rising edge.
    initial begin
        #1 reset_n = 1'b0;
        #2 reset_n = 1'b1;
        repeat (56) @(posedge clock);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        fork
            begin
                #(stop_ns);
                stop = 1'b1;
                #2 phases = sequence_rom[fine_code];
            end
        join_none
        repeat (249) @(posedge clock);
        $display("activity: valid %0d code %0d", valid, code);
        $finish;
    end

    always @(posedge clock) if (ramp_reset) stop <= 1'b0;

endmodule
