`timescale 1ns / 1ps

module align_reset_tb;

    localparam int UNKNOWN_CYCLES = 3;
    localparam int RESET_CYCLES = 4;
    localparam int DRIVEN_CYCLES = 64;
    localparam real PERIOD = 100.0;
    localparam real SKEW = 2.5;

    logic       clk = 1'bx;
    logic       reset = 1'bx;
    logic [8:1] high = 'x;
    logic [8:1] low = 'x;
    logic [2:0] flash = 'x;
    logic [9:0] code;

    int         seed = 7;
    int         checks = 0;
    logic [9:0] unknown = '0;

    align dut (.clk, .reset, .high, .low, .flash, .code);

    // each bit 0, 1, x or z
    function automatic logic [7:0] wild();
        logic [7:0] value;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            case ($random(seed) & 3)
                0: value[bit_index] = 1'b0;
                1: value[bit_index] = 1'b1;
                2: value[bit_index] = 1'bx;
                default: value[bit_index] = 1'bz;
            endcase
        return value;
    endfunction

    task automatic drive(logic known);
        if (known) begin
            high = $random(seed);
            low = $random(seed);
            flash = $random(seed);
        end else begin
            high = wild();
            low = wild();
            flash = wild();
        end
    endtask

    task automatic check();
        checks++;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if ($isunknown(code[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        // clock, reset and data unknown at first
        #(PERIOD / 4);
        clk = 1'b0;

        for (int cycle = 0; cycle < UNKNOWN_CYCLES + RESET_CYCLES + DRIVEN_CYCLES; cycle++) begin
            clk = 1'b1;
            #1;
            if (cycle >= UNKNOWN_CYCLES + RESET_CYCLES - 1)
                check();
            #(SKEW - 1);
            drive(cycle >= UNKNOWN_CYCLES + RESET_CYCLES);

            #(PERIOD / 2 - SKEW);
            clk = 1'b0;
            #SKEW;
            if (cycle == UNKNOWN_CYCLES - 1)
                reset = 1'b1;
            if (cycle == UNKNOWN_CYCLES + RESET_CYCLES - 1)
                reset = 1'b0;
            drive(cycle >= UNKNOWN_CYCLES + RESET_CYCLES - 1);

            #(PERIOD / 2 - SKEW - 1);
            if (cycle >= UNKNOWN_CYCLES + RESET_CYCLES - 1)
                check();
            #1;
        end

        // an output never checked counts as unknown
        if (checks == 0)
            unknown = '1;
        $display("%0d checks of the code after reset, bits unknown: %b", checks, unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
