// Co-simulation wrapper

module severn_ramp_cosim (
    input  logic [16:0] in_vector,
    output logic [28:0] out_vector
);

    logic       ph0, reset_n, test_mode, stop;
    logic [3:0] phases;
    logic [8:0] offset;

    assign {ph0, reset_n, test_mode, stop, phases, offset} = in_vector;

    severn_ramp_logic logic_core (
        .clock        (ph0),
        .reset_n      (reset_n),
        .test_mode    (test_mode),
        .offset       (offset),
        .stop         (stop),
        .phases       (phases),
        .sleep        (out_vector[28]),
        .track        (out_vector[27]),
        .ramp_reset   (out_vector[26]),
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
