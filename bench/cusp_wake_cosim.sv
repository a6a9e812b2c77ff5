`timescale 1ns/1ps

module cusp_wake_cosim (
    input  logic [2:0] inputs,
    output logic [2:0] outputs
);

    // bit 2 is the first node of each bridge vector in the deck
    cusp_wake wake (
        .clk(inputs[2]),
        .rst_n(inputs[1]),
        .pd(inputs[0]),
        .en(outputs[2]),
        .hold(outputs[1]),
        .ready(outputs[0])
    );

endmodule
