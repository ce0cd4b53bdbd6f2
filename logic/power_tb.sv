// Activity testbench for the gate-level logic

`timescale 1ns / 1ps

module power_tb;

    logic       clock = 1'b0;
    logic       reset_n = 1'b1;
    logic       stop = 1'b0;
    logic [3:0] phases = 4'b0000;
    logic [8:0] offset;
    real        stop_ns;
    realtime    last_rise = 0.0;
    realtime    ramp_edge = -1.0;
    int         fine_step;
    string      vcd_name;
    logic [3:0] sequence_rom [8] = '{4'b0001, 4'b0011, 4'b0111, 4'b1111,
                                    4'b1110, 4'b1100, 4'b1000, 4'b0000};

    wire       track, ramp_reset, enable, tester_select, sleep, valid, hit, bubble;
    wire [9:0] code;
    wire [7:0] coarse;
    wire [2:0] fine;

    severn_ramp_logic dut (
        .clock(clock), .reset_n(reset_n), .test_mode(1'b0), .offset(offset),
        .stop(stop), .phases(phases), .track(track), .ramp_reset(ramp_reset),
        .enable(enable), .tester_select(tester_select), .sleep(sleep), .code(code),
        .coarse(coarse), .fine(fine), .valid(valid), .hit(hit), .bubble(bubble)
    );

`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, dut);
`endif

    // ph0 and the power-on reset of the converter decks
    always #5 clock = ~clock;
    always @(posedge clock) last_rise = $realtime;

    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "stop_ns missing");
        if (!$value$plusargs("offset=%d", offset)) $fatal(1, "offset missing");
        if (!$value$plusargs("vcd=%s", vcd_name)) vcd_name = "activity.vcd";
        fine_step = ((int'($floor(stop_ns / 1.25)) % 8) + 8) % 8;
        $dumpfile(vcd_name);
        $dumpvars(0, dut);
        #1 reset_n = 1'b0;
        #2 reset_n = 1'b1;
    end

    // Start the stop timer at the edge that ends the ramp reset
    // The edge is taken from the clock rather than from ramp_reset itself, so
    // that the output delay of a timed netlist does not move the stop. A stop
    // due before the reset's end (an input below the ramp's start) rises at
    // once, because a negative delay would never end.
    always @(negedge ramp_reset) begin
        if (reset_n && ramp_edge < 0.0) begin
            ramp_edge = last_rise;
            $display("activity: ramp_edge_ns %0.3f", ramp_edge);
            if (ramp_edge + stop_ns > $realtime) #(ramp_edge + stop_ns - $realtime);
            stop = 1'b1;
            #0.2 phases = sequence_rom[fine_step];
        end
    end

    // Let the comparator fall once the ramp is back in reset
    always @(posedge ramp_reset) if (stop) stop <= #2 1'b0;

    // Read the result at the strobe
    always @(posedge valid) begin
        #1;
        $display("activity: strobe_ns %0.3f code %0d coarse %0d fine %0d hit %0d bubble %0d",
                 $realtime - 1.0, code, coarse, fine, hit, bubble);
    end

    // Stop one frame after the ramp edge with some margin
    initial begin
        wait (ramp_edge >= 0.0);
        #(2520.0);
        $display("activity: end_ns %0.3f", $realtime);
        $finish;
    end

endmodule
