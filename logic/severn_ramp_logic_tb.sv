// Self-checking testbench of the control logic

`timescale 1ps / 1ps

module severn_ramp_logic_tb;

    localparam int  PERIOD = 10000;
    localparam int  FINE = 1250;
    localparam int  SETTLE = 2400;

    logic       clock = 1'b0;
    logic       reset_n = 1'b1;
    logic       test_mode = 1'b0;
    logic [8:0] offset = 9'd432;
    logic       stop = 1'b0;
    logic [3:0] phases = 4'b1000;

    wire       track, ramp_reset, enable, tester_select, sleep, valid, hit, bubble;
    wire [9:0] code;
    wire [7:0] coarse;
    wire [2:0] fine;

    longint tester_start;
    longint tester_spacing;
    int     tester_count;
    event   tester_go;

    int edge_delays[8] = '{0, 1, 2, 3, 4, 61, 62, 63};

    int failures = 0;
    int listed_misses = 0;
    logic listing = 1'b0;
    int conversions = 0;
    int hits = 0;

    severn_ramp_logic dut (
        .clock(clock), .reset_n(reset_n), .test_mode(test_mode), .offset(offset),
        .stop(stop), .phases(phases), .track(track), .ramp_reset(ramp_reset),
        .enable(enable), .tester_select(tester_select), .sleep(sleep), .code(code),
        .coarse(coarse), .fine(fine), .valid(valid), .hit(hit), .bubble(bubble)
    );

    always #(PERIOD / 2) clock = ~clock;

    // Sleep line reference
    // A slot starts on a rising edge of ph0, and reset lands in slot 195 with
    // the comparator awake. The trim and the test request that a frame runs
    // with are those at the start of slot 248 of the frame before. A normal
    // frame puts the comparator to sleep when the result of its stop loads, but
    // not before slot D + 100 (for D of 2 or more), or at slot D + 131,
    // whichever comes first, and wakes it at slot D + 133. A test frame keeps
    // it awake.

    int     slot = -1;
    longint frame_edge_time;
    int     held_delay, frame_delay;
    logic   held_test, frame_test;
    logic   started = 1'b0;
    logic   stop_at_start;
    longint stop_time;
    int     sleep_checks = 0;
    int     sleep_failures = 0;
    int     sleep_frames[2];
    longint last_rise_time;

    function automatic longint edge_time(int at_slot);
        return frame_edge_time + longint'(at_slot) * PERIOD;
    endfunction

    // Return the slot whose start loads the result of a stop that rose at the
    // given time, or -1 when no sampler in the window sees it
    // A sampler edge sees a stop that rose before it, and at_edge gives the
    // answer for a stop that rose exactly on the edge. The state machine
    // first sees the sample at the next rising edge, no earlier than slot
    // D + 1, where the armed flags are first seen, and the result loads three
    // edges after that.
    // Locals sit at function scope, because Icarus crashes on locals declared
    // inside a loop of an automatic function.
    function automatic int load_slot(longint rose, logic at_edge);
        longint sample_edge;
        int     seen;
        for (int half_slot = 2 * frame_delay; half_slot <= 2 * (frame_delay + 130) + 1; half_slot++) begin
            sample_edge = edge_time(0) + longint'(half_slot) * (PERIOD / 2);
            if (rose < sample_edge || (rose == sample_edge && at_edge)) begin
                seen = half_slot / 2 + 1;
                if (seen < frame_delay + 1) seen = frame_delay + 1;
                return seen + 3;
            end
        end
        return -1;
    endfunction

    function automatic logic expected_sleep(int at_slot, logic at_edge);
        int rise_slot;
        int loaded;
        if (!started || frame_test) return 1'b0;
        if (at_slot >= frame_delay + 133) return 1'b0;
        rise_slot = frame_delay + 131;
        if (stop_at_start || stop_time >= 0) begin
            loaded = load_slot(stop_at_start ? edge_time(0) - PERIOD : stop_time, at_edge);
            if (loaded >= 0 && loaded < frame_delay + 100) loaded = frame_delay + 100;
            if (loaded >= 0 && loaded < rise_slot) rise_slot = loaded;
        end
        return at_slot >= rise_slot;
    endfunction

    // Step the reference slot and take the held trim and request
    always @(posedge clock) begin
        last_rise_time = $time;
        if (slot >= 0 && reset_n) begin
            slot = (slot + 1) % 250;
            if (slot == 248) begin
                held_delay = offset[8:3];
                held_test  = test_mode;
            end
            if (slot == 0) begin
                started         = 1'b1;
                frame_edge_time = $time;
                frame_delay     = held_delay;
                frame_test      = held_test;
                stop_at_start   = stop;
                stop_time       = -1;
                sleep_frames[frame_test]++;
            end
        end
    end

    always @(negedge reset_n) begin
        slot       = 195;
        started    = 1'b0;
        held_delay = 0;
        held_test  = 1'b0;
    end

    always @(posedge stop) begin
        if (slot >= 0 && !stop_at_start && stop_time < 0) stop_time = $time;
    end

    // Check the line in the middle of every slot
    // A stop exactly on a sampler's edge may be seen there or half a period
    // later, so both answers pass in the slot where they differ.
    always @(negedge clock) begin
        logic early, late;
        if (slot >= 0 && reset_n) begin
            early = expected_sleep(slot, 1'b1);
            late  = expected_sleep(slot, 1'b0);
            sleep_checks++;
            if (slot == 0 && track !== 1'b0 || slot == 249 && track !== 1'b1) begin
                sleep_failures++;
                $display("FAIL reference slot %0d out of step with track at %0t", slot, $time);
            end
            if (sleep !== early && sleep !== late) begin
                sleep_failures++;
                if (sleep_failures <= 20)
                    $display("FAIL sleep %b in slot %0d (D %0d, test %b) at %0t, expected %b",
                             sleep, slot, frame_delay, frame_test, $time, early);
            end
        end
    end

    // Check that the line changes only on a rising edge
    always @(sleep) begin
        if (reset_n && slot >= 0 && $time != last_rise_time) begin
            sleep_failures++;
            $display("FAIL sleep changed %0t after a rising edge of ph0", $time - last_rise_time);
        end
    end

    // Reference model
    // Fine k covers k to k + 1 fine steps after a rising ph0. A stop closer
    // than 2 ps to a step edge may read either neighbour.
    function automatic int expected_code(longint after_edge, int offset_code);
        longint raw = after_edge >= 0 ? after_edge / FINE : -1;
        int code_value = int'(raw) - offset_code;
        if (code_value < 0) return 0;
        if (code_value > 1023) return 1023;
        return code_value;
    endfunction

    function automatic logic [3:0] phase_pattern(longint time_now, logic gates_open);
        logic [3:0] pattern;
        longint in_period = time_now % PERIOD;
        for (int k = 0; k < 4; k++) begin
            longint shifted = (in_period - k * FINE + PERIOD) % PERIOD;
            pattern[k] = gates_open && shifted < PERIOD / 2;
        end
        return pattern;
    endfunction

    // Latch the phases at a stop, then let them settle late
    task automatic fire_stop(longint at_time);
        logic [3:0] pattern;
        if (at_time < $time) $fatal(1, "stop time %0d lies in the past", at_time);
        #(at_time - $time);
        stop = 1'b1;
        pattern = phase_pattern($time - PERIOD / 2, enable);
        #(SETTLE) phases = pattern;
    endtask

    // Tester pin

    always @(tester_go) begin
        for (int k = 0; k < tester_count; k++) begin
            fire_stop(tester_start + k * tester_spacing);
            #(tester_spacing / 2) stop = 1'b0;
        end
    end

    task automatic check(string what, int got, int want, int margin);
        if (got < want - margin || got > want + margin) begin
            if (listing) begin
                listed_misses++;
                $display("LISTED MISS %s: code %0d, expected %0d", what, got, want);
            end else begin
                failures++;
                $display("FAIL %s: code %0d, expected %0d", what, got, want);
            end
        end
    endtask

    // One normal-mode frame with a stop at after_edge ps from the ramp edge
    // The offset trim is written after the previous frame's valid has ended,
    // so the logic takes it at slot 248 for this frame. A stop later than two
    // slots before track rises is not fired, and the frame must then read
    // full scale.
    task automatic normal_frame(longint after_edge, int offset_code);
        longint frame_edge;
        longint last_stop;
        int want;
        int margin;
        offset = offset_code[8:0];
        @(negedge ramp_reset);
        frame_edge = $time - (($time - PERIOD / 2) % PERIOD);
        last_stop = longint'(offset_code / 8 + 131) * PERIOD;
        if (after_edge < last_stop) begin
            tester_start = frame_edge + after_edge;
            tester_count = 1;
            tester_spacing = 2 * (last_stop - after_edge) + 2 * PERIOD;
            -> tester_go;
        end
        // Read the result just after valid rises
        // valid and the result registers have clock gates of their own, so
        // the code is not yet settled in the delta cycle that raises valid.
        @(posedge valid) #1;
        want = after_edge < last_stop ? expected_code(after_edge, offset_code) : 1023;
        margin = (after_edge % FINE) < 2 || (after_edge % FINE) > FINE - 2 ? 1 : 0;
        conversions++;
        check($sformatf("normal stop %0d ps offset %0d", after_edge, offset_code), code, want, margin);
        stop = 1'b0;
        @(negedge valid);
    endtask

    // A stop pulse while the converter tracks
    task automatic tracking_stop(longint width);
        if (!track) @(posedge track);
        #(PERIOD) stop = 1'b1;
        #(width) stop = 1'b0;
    endtask

    // A normal-mode frame whose stop rose while tracking and stays high
    task automatic held_stop_frame(int offset_code);
        offset = offset_code[8:0];
        if (!track) @(posedge track);
        #(PERIOD) stop = 1'b1;
        phases = 4'b0000;
        @(negedge ramp_reset);
        @(posedge valid) #1;
        conversions++;
        check($sformatf("stop held from tracking, offset %0d", offset_code), code, 0, 0);
        stop = 1'b0;
        @(negedge valid);
    endtask

    // One test-mode frame of tester edges, spacing ps apart
    task automatic tester_frame(int offset_code, longint first, int count, longint spacing);
        longint frame_edge;
        longint after_edge;
        longint raw;
        int delay = offset_code / 8;
        offset = offset_code[8:0];
        @(negedge ramp_reset);
        frame_edge = $time - (($time - PERIOD / 2) % PERIOD);
        tester_start = frame_edge + first;
        tester_count = count;
        tester_spacing = spacing;
        -> tester_go;
        for (int k = 0; k < count; k++) begin
            after_edge = first + k * spacing;
            raw = after_edge / FINE - 8 * delay;
            @(posedge valid) #1;
            conversions++;
            check($sformatf("tester stop %0d ps offset %0d", after_edge, offset_code), code,
                  expected_code(after_edge, offset_code),
                  (after_edge % FINE) < 2 || (after_edge % FINE) > FINE - 2 ? 1 : 0);
            if (hit != (raw >= 0 && raw < 8 * 129)) begin
                if (listing) listed_misses++;
                else         failures++;
                $display("FAIL tester stop %0d ps offset %0d: hit %0d", after_edge, offset_code, hit);
            end
            hits += hit;
        end
    endtask

    initial begin
        longint step;
        int unused;
        int offset_code;
        int delay;
        int first_slot;

        // Reset into tracking
        #1000 reset_n = 1'b0;
        #2000 reset_n = 1'b1;

        // Every fine slot of the first, second, last and first-outside periods
        for (int period_index = 0; period_index < 4; period_index++) begin
            offset_code = 432 + period_index * 17;
            delay = offset_code / 8;
            first_slot = period_index == 0 ? -1 : period_index == 1 ? 0 : period_index == 2 ? 128 : 129;
            for (int slot_fine = 0; slot_fine < 8; slot_fine++) begin
                step = longint'(delay + 1 + first_slot) * PERIOD - PERIOD + slot_fine * FINE + 600;
                normal_frame(step, offset_code);
            end
        end

        // The same at the smallest and largest coarse offsets
        // Small offsets put the window's opening next to the ramp's start, large
        // ones its closing next to the start of tracking.
        foreach (edge_delays[delay_index]) begin
            delay = edge_delays[delay_index];
            offset_code = delay * 8 + delay % 8;
            for (int period_index = 0; period_index < 4; period_index++) begin
                first_slot = period_index == 0 ? -1 : period_index == 1 ? 0 : period_index == 2 ? 128 : 129;
                for (int slot_fine = 0; slot_fine < 8; slot_fine++) begin
                    step = longint'(delay + 1 + first_slot) * PERIOD - PERIOD + slot_fine * FINE + 600;
                    if (step >= 0) normal_frame(step, offset_code);
                end
            end
        end

        // Stops while tracking
        // A stop that falls again before the frame starts must not disturb the
        // next conversion, and one still high when the window opens reads 0.
        for (int trial = 0; trial < 8; trial++) begin
            tracking_stop(3 * PERIOD + trial * 1111);
            normal_frame(longint'(80 + trial * 9) * PERIOD + trial * 777, 300 + trial * 23);
        end
        for (int trial = 0; trial < 4; trial++) begin
            held_stop_frame(16 + trial * 120);
        end

        // Random stops over the whole range and beyond
        unused = 7;
        unused = $urandom(unused);
        for (int trial = 0; trial < 40; trial++) begin
            offset_code = $urandom % 504;
            step = longint'($urandom % 2100000);
            normal_frame(step, offset_code);
        end

        // No stop at all
        normal_frame(3000000, 432);

        // Stops exactly on phase edges
        for (int edge_index = 0; edge_index < 16; edge_index++) begin
            normal_frame(longint'(60) * PERIOD + edge_index * FINE, 432);
        end
        for (int edge_index = 0; edge_index < 16; edge_index++) begin
            normal_frame(longint'(6) * PERIOD + edge_index * FINE, 9);
        end

        // Mid-range offsets, between the small and large ones above
        for (int delay = 26; delay <= 28; delay++) begin
            normal_frame(longint'(delay + 20) * PERIOD + 700, delay * 8 + 3);
        end

        // Test mode, discarding the frame after the switch
        test_mode = 1'b1;
        @(posedge tester_select);
        @(posedge ramp_reset);
        for (int frame = 0; frame < 60; frame++) begin
            offset_code = 400 + frame;
            step = longint'(offset_code / 8 - 2) * PERIOD + (frame % 8) * 157 + 300;
            tester_frame(offset_code, step, 20, 7 * PERIOD + FINE + 13);
        end

        // Test mode at the smallest offsets, where the stages of the window's
        // opening share slots with the ramp's release
        for (int delay = 1; delay <= 4; delay++) begin
            tester_frame(delay * 8 + 5, longint'(delay) * PERIOD + 300, 12, 7 * PERIOD + FINE + 13);
        end

        // Tester edges from the ramp's start to past the window, and edges
        // five periods apart, the closest that the test procedure allows
        tester_frame(320, PERIOD + 300, 30, 7 * PERIOD + FINE + 13);
        tester_frame(440, longint'(50) * PERIOD + 300, 25, 5 * PERIOD + FINE + 13);

        // Single tester edges at every fine step of the last counted period and
        // the two after it, where en falls
        for (int count_index = 128; count_index <= 130; count_index++) begin
            for (int slot_fine = 0; slot_fine < 8; slot_fine++) begin
                tester_frame(400, longint'(50 + count_index) * PERIOD + slot_fine * FINE + 600, 1, 7 * PERIOD);
            end
        end

        // Tester edges four periods apart, a listed miss
        // An edge late in its slot is decided five edges after it, and the next
        // edge has by then latched its own fine code, so such codes read one
        // fine step high. These checks are counted apart from the failures.
        listing = 1'b1;
        tester_frame(440, longint'(50) * PERIOD + 300, 30, 4 * PERIOD + FINE + 13);
        listing = 1'b0;
        test_mode = 1'b0;

        $display("logic_bench: sleep line checked in %0d slots, normal frames %0d, test frames %0d",
                 sleep_checks, sleep_frames[0], sleep_frames[1]);
        failures += sleep_failures;
        $display("logic_bench: conversions %0d failures %0d tester hits %0d", conversions, failures, hits);
        $display("failures = %0d", failures);
        $display("listed_misses = %0d", listed_misses);
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
