`timescale 1ns / 1ps

// vlnggen reorders separate ports, so d_cosim sees one vector each way
module sequencer_cosim (
    input  wire [2:0] inputs,
    output wire [3:0] outputs
);

    sequencer core (
        .clk      (inputs[1]),
        .test     (inputs[0]),
        .in_window(inputs[2]),
        .tmode    (outputs[0]),
        .tdata    (outputs[1]),
        .pass     (outputs[2]),
        .done     (outputs[3])
    );

endmodule
