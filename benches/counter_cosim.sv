// ==============================================================
// counter_cosim.sv  Decimation counter for ngspice co-simulation
// ==============================================================
// d_cosim maps one input and one output vector, the first node of each
// list on the top bit: [clk por_n short_read bs] and [rst valid count12 .. count0]
`timescale 1ns / 1ps

module counter_cosim (
    input  logic [3:0]  inputs,
    output logic [14:0] outputs
);

    decim_counter counter (
        .clk        (inputs[3]),
        .por_n      (inputs[2]),
        .short_read (inputs[1]),
        .bs         (inputs[0]),
        .rst        (outputs[14]),
        .valid      (outputs[13]),
        .count      (outputs[12:0])
    );

endmodule
