// =============================================================================
// rovsig_sinc3_reader.sv               Feeds a bit file, prints each word
// =============================================================================

`timescale 1ns / 1ps

module rovsig_sinc3_reader;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b0;
    logic               bs    = 1'b0;
    logic signed [19:0] word;
    logic               valid;

    string              path;
    integer             file;
    integer             count;
    integer             index;
    logic               value;

    rovsig_sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .word  (word),
        .valid (valid)
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("ERROR give +bits=FILE and +count=N");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end

        // Reset held over a few edges
        repeat (3) @(posedge clk);
        #1 $display("RESET %b %b", valid, word);

        // Bits change on the falling edge and are taken on the rising edge
        @(negedge clk);
        rst_n = 1'b1;
        for (index = 1; index <= count; index = index + 1) begin
            if ($fscanf(file, "%b", value) != 1) begin
                $display("ERROR bit %0d missing", index);
                $finish;
            end
            bs = value;
            @(posedge clk);
            #1;
            if (valid === 1'b1)
                $display("WORD %0d %b", index, word);
            else if (valid !== 1'b0)
                $display("UNKNOWN %0d %b", index, valid);
            @(negedge clk);
        end

        $fclose(file);
        $display("DONE %0d", count);
        $finish;
    end

endmodule
