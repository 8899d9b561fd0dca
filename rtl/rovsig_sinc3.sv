// =============================================================================
// rovsig_sinc3.sv                      Sinc3 decimator, decimation 64
// =============================================================================

module rovsig_sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    output logic signed [19:0] word,
    output logic               valid
);

    // -------------------------------------------------------------------------
    // Integrators
    // -------------------------------------------------------------------------
    // The integrators wrap modulo 2^20. The combs undo the wrap exactly,
    // because the filtered word never leaves +/-2^18.
    logic signed [19:0] sample;
    logic signed [19:0] integral1, integral2, integral3;
    logic signed [19:0] next1, next2, next3;
    logic        [5:0]  phase;

    assign sample = bs ? 20'sd1 : -20'sd1;

    // Each stage adds its input of the same clock, so the word after bit n
    // holds bits up to and including n with no pipeline delay.
    assign next1 = integral1 + sample;
    assign next2 = integral2 + next1;
    assign next3 = integral3 + next2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
            phase     <= '0;
        end else begin
            integral1 <= next1;
            integral2 <= next2;
            integral3 <= next3;
            phase     <= phase + 6'd1;
        end
    end

    // -------------------------------------------------------------------------
    // Combs at the output rate
    // -------------------------------------------------------------------------
    logic signed [19:0] delay1, delay2, delay3;
    logic signed [19:0] comb1, comb2, comb3;
    logic               decimate;

    assign decimate = (phase == 6'd63);
    assign comb1    = next3 - delay1;
    assign comb2    = comb1 - delay2;
    assign comb3    = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= decimate;
            if (decimate) begin
                delay1 <= next3;
                delay2 <= comb1;
                delay3 <= comb2;
                word   <= comb3;
            end
        end
    end

endmodule
