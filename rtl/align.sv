`timescale 1ns / 1ps

module align (
    input  logic       clk,
    input  logic       reset,
    input  logic [8:1] high,
    input  logic [8:1] low,
    input  logic [2:0] flash,
    output logic [9:0] code
);

    localparam int STAGES = 8;

    logic [2:0] flash_taken;
    logic [9:0] partial [0:STAGES];

    // every bit is taken on the rising edge of clk, when no stage output is moving. stage k is
    // taken k/2 edges (rounded down) after stage 1, and the flash with stage 8, so stage k waits
    // 4 - k/2 edges more
    always_ff @(posedge clk) begin
        if (reset)
            flash_taken <= 3'b000;
        else
            flash_taken <= flash;
    end

    assign partial[0] = {9'b0, flash_taken[2]} + {9'b0, flash_taken[1]} + {9'b0, flash_taken[0]};

    // overlap-add: stage k's digit h + l weighs 2^(9 - k)
    for (genvar k = 1; k <= STAGES; k++) begin : stage
        localparam int DEPTH = 5 - k / 2;

        logic [1:0] line [DEPTH];
        logic [1:0] digit;

        always_ff @(posedge clk) begin
            if (reset) begin
                for (int j = 0; j < DEPTH; j++)
                    line[j] <= 2'b00;
            end else begin
                line[0] <= {high[k], low[k]};
                for (int j = 1; j < DEPTH; j++)
                    line[j] <= line[j - 1];
            end
        end

        assign digit = {line[DEPTH - 1][1] & line[DEPTH - 1][0], line[DEPTH - 1][1] ^ line[DEPTH - 1][0]};
        assign partial[k] = partial[k - 1] + ({8'b0, digit} << (9 - k));
    end

    always_ff @(posedge clk) begin
        if (reset)
            code <= 10'd0;
        else
            code <= partial[STAGES];
    end

endmodule
