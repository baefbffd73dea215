// PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker, eight bits a beat.
// The checker seeds its reference from the received bits and declares sync after 16 error-free beats.
// In sync the reference runs free, so every wrong bit counts once; four errored beats in a block of 16
// drop sync and the checker seeds again. The comparison is registered, so the sync decisions and the
// count run one and three beats behind it.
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

    function automatic logic [2:0] count_ones(input logic [3:0] bits);
        return {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]};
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

    // comparison
    logic [7:0] checked, expected, mismatch;
    logic [6:0] reference;
    logic       compared_in_sync, reference_empty;
    logic       errored;

    assign checked  = loopback ? pattern : received;
    assign expected = next_bits(reference);

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            mismatch         <= '0;
            errored          <= 1'b0;
            compared_in_sync <= 1'b0;
            reference_empty  <= 1'b0;
        end else begin
            mismatch         <= checked ^ expected;
            errored          <= (checked ^ expected) != 8'h00;
            compared_in_sync <= prbs_sync;
            reference_empty  <= reference == 7'h00;
        end
    end

    // sync, on the comparison of the beat before
    logic [4:0] good_beats;
    logic [3:0] block_beats;
    logic [2:0] bad_beats;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            reference   <= '0;
            prbs_sync   <= 1'b0;
            good_beats  <= '0;
            block_beats <= '0;
            bad_beats   <= '0;
        end else if (!prbs_sync) begin
            reference <= history_after(checked);
            if (compared_in_sync || errored || reference_empty)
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
            if (errored && bad_beats == LOSS_BEATS - 1) begin
                prbs_sync <= 1'b0;
                reference <= history_after(checked);
            end else if (block_beats == 4'd15)
                bad_beats <= errored ? 3'd1 : 3'd0;
            else if (errored)
                bad_beats <= bad_beats + 3'd1;
        end
    end

    // Error counter, saturating. A beat adds at most 8 to the low nibble, whose carry steps the twelve bits above;
    // those keep their successor and whether they are full in registers beside them, so that no carry ripples
    // through sixteen bits in one cycle. After a carry the nibble holds at most 7, so the next carry is two beats
    // away at least: the carry is registered, the upper bits take their successor a cycle later, and the successor
    // and the full flag follow a cycle after that. The port has a register of its own, which holds the complement
    // of the count so that synthesis keeps it apart, and pairs the upper bits' next value with the low nibble
    // before it, so that it reads a whole count four beats behind the comparison.
    logic [15:0] count, port_complement;
    logic [11:0] upper_after;
    logic [3:0]  beat_errors;
    logic [2:0]  errors_early, errors_late;
    logic [4:0]  nibble_sum;
    logic [11:0] upper_next, upper_successor;
    logic        upper_full, upper_top, carried;

    assign nibble_sum = {1'b0, count[3:0]} + {1'b0, beat_errors};
    assign err_count  = ~port_complement;

    assign upper_after = clear_count ? 12'd0 : carried ? upper_next : count[15:4];

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            errors_early    <= '0;
            errors_late     <= '0;
            beat_errors     <= '0;
            count           <= '0;
            port_complement <= '1;
            upper_next      <= 12'd1;
            upper_successor <= 12'd2;
            upper_full      <= 1'b0;
            upper_top       <= 1'b0;
            carried         <= 1'b0;
        end else begin
            // each half of the beat counted in a cycle of its own
            errors_early    <= compared_in_sync ? count_ones(mismatch[3:0]) : 3'd0;
            errors_late     <= compared_in_sync ? count_ones(mismatch[7:4]) : 3'd0;
            beat_errors     <= {1'b0, errors_early} + {1'b0, errors_late};
            count[3:0]      <= clear_count ? 4'd0 : (nibble_sum[4] && upper_full) ? 4'hf : nibble_sum[3:0];
            count[15:4]     <= upper_after;
            port_complement <= clear_count ? '1 : ~{upper_after, count[3:0]};
            carried         <= nibble_sum[4] && !upper_full && !clear_count;
            upper_successor <= upper_next + 12'd1;
            upper_top       <= upper_next == 12'hfff;
            if (clear_count) begin
                upper_next <= 12'd1;
                upper_full <= 1'b0;
            end else if (carried) begin
                upper_next <= upper_successor;
                upper_full <= upper_top;
            end
        end
    end

endmodule
