`timescale 1ns / 1ps

module align_tb;

    localparam int CONVERSIONS = 4096;
    localparam int STAGES = 8;
    // rising edges from stage 1's sampling to the code, 5.5 periods; the sample-and-hold samples half a period earlier
    localparam int LATENCY = 6;
    localparam int RESET_CYCLES = 3;
    localparam int FIRST = RESET_CYCLES + 2;
    localparam int CYCLES = FIRST + CONVERSIONS + LATENCY + 2;
    localparam real PERIOD = 100.0;
    localparam real SKEW = 2.5;

    logic       clk = 1'b0;
    logic       reset = 1'b1;
    logic [8:1] high = '0;
    logic [8:1] low = '0;
    logic [2:0] flash = '0;
    logic [9:0] code;

    logic [31:0] words [0:4 * CONVERSIONS - 1];
    logic        usable [0:CONVERSIONS - 1];
    logic [9:0]  early [0:CONVERSIONS - 1];

    string path;
    string line;
    string rest;
    int    file;
    int    lines = 0;
    int    fields;
    logic [31:0] value [4];
    int    seed = 1;
    int    differ = 0;
    int    checked = 0;
    int    surplus = 0;
    int    shown = 0;
    int    due;

    align dut (.clk, .reset, .high, .low, .flash, .code);

    // fields of one conversion: 0 high, 1 low, 2 flash, 3 code
    function automatic logic [31:0] field(int conversion, int which);
        if (conversion < 0 || conversion >= CONVERSIONS)
            return 'x;
        return words[4 * conversion + which];
    endfunction

    function automatic logic [7:0] filler();
        return $random(seed);
    endfunction

    // bits of conversion n that appear on cycle c, or random bits where no conversion is
    task automatic drive_stage(int k, int cycle);
        int conversion = cycle - FIRST - k / 2;
        if (conversion >= 0 && conversion < CONVERSIONS) begin
            high[k] = field(conversion, 0) >> (k - 1);
            low[k] = field(conversion, 1) >> (k - 1);
        end else begin
            high[k] = filler();
            low[k] = filler();
        end
    endtask

    task automatic drive_flash(int cycle);
        int conversion = cycle - FIRST - STAGES / 2;
        if (conversion >= 0 && conversion < CONVERSIONS)
            flash = field(conversion, 2);
        else
            flash = filler();
    endtask

    task automatic report(int conversion, string when, logic [9:0] seen);
        logic [9:0] expected = field(conversion, 3);
        differ++;
        if (shown < 10)
            $display("conversion %0d: code %h %s, expected %h", conversion, seen, when, expected);
        shown++;
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/align_vectors.txt";

        // one conversion a line, and a line that does not parse leaves its conversion unchecked
        for (int n = 0; n < 4 * CONVERSIONS; n++)
            words[n] = 'x;
        file = $fopen(path, "r");
        if (file == 0)
            $display("%s cannot be read", path);
        else begin
            while ($fgets(line, file)) begin
                if (line.substr(0, 1) == "//" || line == "\n")
                    continue;
                fields = $sscanf(line, "%h %h %h %h %s", value[0], value[1], value[2], value[3], rest);
                if (lines < CONVERSIONS && fields == 4)
                    for (int which = 0; which < 4; which++)
                        words[4 * lines + which] = value[which];
                lines++;
            end
            $fclose(file);
        end
        if (lines > CONVERSIONS) begin
            surplus = lines - CONVERSIONS;
            $display("%s holds %0d conversions, not %0d", path, lines, CONVERSIONS);
        end

        for (int n = 0; n < CONVERSIONS; n++)
            usable[n] = !$isunknown({field(n, 0), field(n, 1), field(n, 2), field(n, 3)})
                        && field(n, 0) < 256 && field(n, 1) < 256 && field(n, 2) < 8 && field(n, 3) < 1024;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            due = cycle - FIRST - LATENCY;

            // rising edge, then the even stages change
            clk = 1'b1;
            #1;
            if (due >= 0 && due < CONVERSIONS)
                early[due] = code;
            #(SKEW - 1);
            for (int k = 2; k <= STAGES; k += 2)
                drive_stage(k, cycle);

            // falling edge, then the odd stages and the flash change, and reset is released
            #(PERIOD / 2 - SKEW);
            clk = 1'b0;
            #SKEW;
            for (int k = 1; k <= STAGES; k += 2)
                drive_stage(k, cycle);
            drive_flash(cycle);
            if (cycle == RESET_CYCLES - 1)
                reset = 1'b0;

            // the code of a conversion, read just after the edge and again just before the next
            #(PERIOD / 2 - SKEW - 1);
            if (due >= 0 && due < CONVERSIONS && usable[due]) begin
                checked++;
                if (early[due] !== field(due, 3))
                    report(due, "after the edge", early[due]);
                else if (code !== field(due, 3))
                    report(due, "before the next edge", code);
            end
            #1;
        end

        $display("%0d of %0d conversions checked, %0d codes differ", checked, CONVERSIONS, differ);
        $display("failures = %0d", differ + CONVERSIONS - checked + surplus);
        $finish;
    end

endmodule
