// =============================================================================
// rovsig_sinc3_reset_tb.sv             Decimator outputs known through reset
// =============================================================================

`timescale 1ns / 1ps

module rovsig_sinc3_reset_tb;

    localparam int AFTER   = 256;
    localparam int DETAILS = 20;

    logic               clk        = 1'b0;
    logic               rst_n      = 1'b1;
    logic               bs         = 1'bx;
    logic               pulse_n    = 1'b1;
    logic               pulse_bs   = 1'bx;
    logic               pulse_done = 1'b0;
    logic signed [19:0] word,  pulse_word;
    logic               valid, pulse_valid;

    integer             unknown    = 0;
    integer             samples    = 0;
    integer             seed       = 5;

    // The second instance sees one short reset pulse between two clock edges
    rovsig_sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .word  (word),
        .valid (valid)
    );

    rovsig_sinc3 pulsed (
        .clk   (clk),
        .rst_n (pulse_n),
        .bs    (pulse_bs),
        .word  (pulse_word),
        .valid (pulse_valid)
    );

    always #5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(input string name, input logic signed [19:0] out_word, input logic out_valid);
        integer bit_index;
        integer found;
        found = 0;
        for (bit_index = 0; bit_index < 20; bit_index = bit_index + 1)
            if ($isunknown(out_word[bit_index]))
                found = found + 1;
        if ($isunknown(out_valid))
            found = found + 1;
        if (found > 0 && unknown < DETAILS)
            $display("XSTATE %s at %0d ns valid %b word %b", name, $time, out_valid, out_word);
        unknown = unknown + found;
        samples = samples + 1;
    endtask

    // Starts on a falling edge. Known bits change on the falling edge, and the
    // outputs are read after each rising edge.
    task automatic run_checked(input integer cycles);
        repeat (cycles) begin
            bs = $random(seed);
            if (pulse_done)
                pulse_bs = $random(seed);
            @(posedge clk);
            #1;
            check("dut", word, valid);
            if (pulse_done)
                check("pulsed", pulse_word, pulse_valid);
            @(negedge clk);
        end
    endtask

    // Asserted 3 ns after a rising edge, held over edges of both kinds
    task automatic held_reset(input integer cycles);
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1 check("dut", word, valid);
        repeat (cycles) begin
            @(negedge clk);
            #1 check("dut", word, valid);
            @(posedge clk);
            #1 check("dut", word, valid);
        end
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        // Power-up with the clock running and the registers unknown
        repeat (3) @(posedge clk);
        held_reset(4);
        run_checked(AFTER);

        // Mid-stream
        held_reset(3);
        run_checked(AFTER);

        // A 2 ns pulse that no clock edge falls in
        @(posedge clk);
        #2 pulse_n = 1'b0;
        #1 check("pulsed", pulse_word, pulse_valid);
        #1 pulse_n = 1'b1;
        pulse_done = 1'b1;
        #0.5 check("pulsed", pulse_word, pulse_valid);
        @(negedge clk);
        run_checked(AFTER);

        $display("UNKNOWN %0d", unknown);
        $display("SAMPLES %0d", samples);
        $finish;
    end

endmodule
