// Wake-up sequencer for d_cosim

`timescale 1ns/1ps

module wake_sequencer_cosim (
    input  logic [1:0] inputs,
    output logic [2:0] outputs
);

    wake_sequencer sequencer (
        .clk(inputs[0]),
        .en(inputs[1]),
        .bias_en(outputs[0]),
        .fast(outputs[1]),
        .ready(outputs[2])
    );

endmodule
