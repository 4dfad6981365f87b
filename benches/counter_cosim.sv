// ==============================================================
// counter_cosim.sv  Decimation counter for ngspice co-simulation
// ==============================================================
// d_cosim maps one input and one output vector, the first node of each list
// on the top bit: [clk por_n start mode1 mode0 bs] and [en rst valid count14 .. count0]
`timescale 1ns / 1ps

module counter_cosim (
    input  logic [5:0]  inputs,
    output logic [17:0] outputs
);

    decim_counter counter (
        .clk   (inputs[5]),
        .por_n (inputs[4]),
        .start (inputs[3]),
        .mode  (inputs[2:1]),
        .bs    (inputs[0]),
        .en    (outputs[17]),
        .rst   (outputs[16]),
        .valid (outputs[15]),
        .count (outputs[14:0])
    );

endmodule
