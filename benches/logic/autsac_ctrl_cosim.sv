// d_cosim wrapper of autsac_ctrl: one input vector and one output vector, so the port order is fixed.
// d_cosim maps the first net of an instance list to the top bit, so both lists read left to right.

`timescale 1ns/1ps

module autsac_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [15:0] outputs
);

    logic       az, samp, en, ramp_run, half, valid;
    logic [9:0] code;

    autsac_ctrl ctrl (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .start    (inputs[1]),
        .dout     (inputs[0]),
        .az       (az),
        .samp     (samp),
        .en       (en),
        .ramp_run (ramp_run),
        .code     (code),
        .half     (half),
        .valid    (valid)
    );

    assign outputs = {az, samp, en, ramp_run, valid, half, code};

endmodule
