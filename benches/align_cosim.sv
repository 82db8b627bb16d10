`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, the first node of each at the top bit
module align_cosim (
    input  logic [20:0] bits,
    output logic [9:0]  code
);

    align alignment (
        .clk(bits[20]),
        .reset(bits[19]),
        .high(bits[18:11]),
        .low(bits[10:3]),
        .flash(bits[2:0]),
        .code
    );

endmodule
