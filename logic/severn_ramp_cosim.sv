// Co-simulation wrapper

module severn_ramp_cosim (
    input  logic [16:0] in_vector,
    output logic [28:0] out_vector
);

    logic       ph0, reset_n, test_mode, stop;
    logic [3:0] phases;
    logic [8:0] offset;
    logic       track, ramp_reset;

    assign {ph0, reset_n, test_mode, stop, phases, offset} = in_vector;

    // Send the lines that reset high inverted
    // d_cosim holds every output at 0 until the model first runs, so the
    // operating point sees these two at their reset level only if the
    // bridge turns them back.
    assign out_vector[27:26] = ~{track, ramp_reset};

    severn_ramp_logic logic_core (
        .clock        (ph0),
        .reset_n      (reset_n),
        .test_mode    (test_mode),
        .offset       (offset),
        .stop         (stop),
        .phases       (phases),
        .sleep        (out_vector[28]),
        .track        (track),
        .ramp_reset   (ramp_reset),
        .enable       (out_vector[25]),
        .tester_select(out_vector[24]),
        .valid        (out_vector[23]),
        .hit          (out_vector[22]),
        .bubble       (out_vector[21]),
        .code         (out_vector[20:11]),
        .coarse       (out_vector[10:3]),
        .fine         (out_vector[2:0])
    );

endmodule
