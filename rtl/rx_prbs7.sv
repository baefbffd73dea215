// PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker, eight bits a beat.
// The checker seeds its reference from the received bits and declares sync after 16 error-free beats.
// In sync the reference runs free, so every wrong bit counts once; four errored beats in a block of 16
// drop sync and the checker seeds again.
module rx_prbs7 (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  received,
    input  logic        loopback,
    input  logic        clear_count,
    output logic        prbs_sync,
    output logic [15:0] err_count
);

    localparam int SYNC_BEATS = 16;
    localparam int LOSS_BEATS = 4;

    // history: bit k is the bit k + 1 places before the beat, so bit 0 is the newest
    function automatic logic [7:0] next_bits(input logic [6:0] history);
        logic [14:0] sequence_bits;
        for (int j = 0; j < 7; j++)
            sequence_bits[j] = history[6 - j];
        for (int j = 7; j < 15; j++)
            sequence_bits[j] = sequence_bits[j - 7] ^ sequence_bits[j - 6];
        return sequence_bits[14:7];
    endfunction

    function automatic logic [6:0] history_after(input logic [7:0] bits);
        logic [6:0] history;
        for (int k = 0; k < 7; k++)
            history[k] = bits[7 - k];
        return history;
    endfunction

    function automatic logic [3:0] count_ones(input logic [7:0] bits);
        logic [3:0] total;
        total = '0;
        for (int j = 0; j < 8; j++)
            total = total + {3'b000, bits[j]};
        return total;
    endfunction

    // generator
    logic [6:0] pattern_history;
    logic [7:0] pattern;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            pattern_history <= 7'h7f;
            pattern         <= '0;
        end else begin
            pattern         <= next_bits(pattern_history);
            pattern_history <= history_after(next_bits(pattern_history));
        end
    end

    // checker
    logic [7:0]  checked;
    logic [6:0]  reference;
    logic [7:0]  expected;
    logic [7:0]  mismatch;
    logic [3:0]  beat_errors;
    logic [4:0]  good_beats;
    logic [3:0]  block_beats;
    logic [2:0]  bad_beats;
    logic [16:0] count_sum;

    assign checked     = loopback ? pattern : received;
    assign expected    = next_bits(reference);
    assign mismatch    = checked ^ expected;
    assign beat_errors = count_ones(mismatch);
    assign count_sum   = {1'b0, err_count} + {13'd0, beat_errors};

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            reference   <= '0;
            prbs_sync   <= 1'b0;
            good_beats  <= '0;
            block_beats <= '0;
            bad_beats   <= '0;
        end else if (!prbs_sync) begin
            reference <= history_after(checked);
            if (mismatch != 8'h00 || reference == 7'h00)
                good_beats <= '0;
            else if (good_beats == SYNC_BEATS - 1) begin
                prbs_sync   <= 1'b1;
                good_beats  <= '0;
                block_beats <= '0;
                bad_beats   <= '0;
            end else
                good_beats <= good_beats + 5'd1;
        end else begin
            reference   <= history_after(expected);
            block_beats <= block_beats + 4'd1;
            if (mismatch != 8'h00 && bad_beats == LOSS_BEATS - 1) begin
                prbs_sync <= 1'b0;
                reference <= history_after(checked);
            end else if (block_beats == 4'd15)
                bad_beats <= (mismatch != 8'h00) ? 3'd1 : 3'd0;
            else if (mismatch != 8'h00)
                bad_beats <= bad_beats + 3'd1;
        end
    end

    // error counter, saturating
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n)
            err_count <= '0;
        else if (clear_count)
            err_count <= '0;
        else if (prbs_sync)
            err_count <= count_sum[16] ? 16'hffff : count_sum[15:0];
    end

endmodule
