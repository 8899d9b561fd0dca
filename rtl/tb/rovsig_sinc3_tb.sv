// =============================================================================
// rovsig_sinc3_tb.sv                   Decimator against the model's vectors
// =============================================================================

`timescale 1ns / 1ps

module rovsig_sinc3_tb;

    localparam int DECIMATION = 64;
    localparam int DETAILS    = 20;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b0;
    logic               bs    = 1'b0;
    logic signed [19:0] word;
    logic               valid;

    string              path;
    string              line;
    string              keyword;
    string              name;
    integer             file;
    integer             words;
    integer             expected;
    integer             index;
    integer             position;
    integer             streams  = 0;
    integer             failures = 0;
    integer             checked  = 0;
    logic        [63:0] chunk;

    rovsig_sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .word  (word),
        .valid (valid)
    );

    always #5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    task automatic fail(input string text);
        failures = failures + 1;
        if (failures <= DETAILS)
            $display("%s", text);
    endtask

    // The thread waits after $finish, so no summary can follow an error
    task automatic stop(input string text);
        $display("ERROR %s", text);
        $finish;
        forever @(posedge clk);
    endtask

    // Next line that is neither blank nor a comment, without its newline, or ""
    // at the end of the file
    task automatic next_line(output string text);
        integer         length;
        logic           found;
        logic [8*255:1] buffer;
        text  = "";
        found = 1'b0;
        while (!found && !$feof(file)) begin
            buffer = '0;
            length = $fgets(buffer, file);
            text   = string'(buffer);
            if (length > 0 && $sscanf(text, "%s", keyword) == 1 && keyword.substr(0, 0) != "#")
                found = 1'b1;
            else
                text = "";
        end
        if (text.len() > 0 && text.substr(text.len() - 1, text.len() - 1) == "\n")
            text = text.substr(0, text.len() - 2);
    endtask

    // Reset is asserted between clock edges and released on a falling edge
    task automatic reset();
        @(negedge clk);
        #2 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Streams
    // -------------------------------------------------------------------------
    // The bit changes on the falling edge and is taken on the rising edge.
    // Valid must pulse after every 64th bit and stay low on every other cycle.
    task automatic run_stream();
        for (index = 1; index <= words; index = index + 1) begin
            next_line(line);
            if ($sscanf(line, "%h %d", chunk, expected) != 2)
                stop($sformatf("stream %s word %0d is not read: %s", name, index, line));

            for (position = DECIMATION - 1; position >= 0; position = position - 1) begin
                bs = chunk[position];
                @(posedge clk);
                #1;
                if (position != 0) begin
                    if (valid !== 1'b0)
                        fail($sformatf("EXTRA %s bit %0d valid %b", name,
                                       (index - 1) * DECIMATION + DECIMATION - position, valid));
                end else if (valid !== 1'b1) begin
                    fail($sformatf("MISSING %s word %0d valid %b", name, index, valid));
                end else begin
                    checked = checked + 1;
                    if (word !== expected)
                        fail($sformatf("MISMATCH %s word %0d got %0d expected %0d", name, index, word,
                                       expected));
                end
                @(negedge clk);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            stop("give +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            stop($sformatf("cannot open %s", path));

        next_line(line);
        while (keyword != "end") begin
            if (line == "")
                stop("the vectors end without an end line");
            if ($sscanf(line, "stream %s %d", name, words) != 2 || keyword != "stream" || words < 1)
                stop($sformatf("a stream line is expected: %s", line));
            reset();
            run_stream();
            streams = streams + 1;
            next_line(line);
        end
        $fclose(file);

        if (streams == 0)
            stop("the vectors hold no stream");
        $display("FAILURES %0d", failures);
        $display("CHECKED %0d", checked);
        $finish;
    end

endmodule
