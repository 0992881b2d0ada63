// stage_ctrl for d_cosim through verilator, whose shim takes the ports of the top
// module in its own order, so they are gathered into one vector each way

module stage_ctrl_cosim (
    input  logic [8:0] inputs,
    output logic [5:0] outputs
);

    stage_ctrl control (
        .clk(inputs[8]),
        .rst_n(inputs[7]),
        .mode(inputs[6]),
        .latched(inputs[5:0]),
        .code(outputs[5:3]),
        .img(outputs[2]),
        .preset(outputs[1]),
        .ready(outputs[0])
    );

endmodule
