// Wake-up sequencer for d_cosim

`timescale 1ns/1ps

module wake_sequencer_cosim (
    input  logic [2:0] inputs,
    output logic [2:0] outputs
);

    wake_sequencer sequencer (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .en(inputs[2]),
        .bias_en(outputs[0]),
        .fast(outputs[1]),
        .ready(outputs[2])
    );

endmodule
