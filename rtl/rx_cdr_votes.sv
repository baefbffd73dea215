// The Mueller-Muller votes of each beat and the loop's phase evidence. A d0 = 1 sample votes
// z = (2e - 1)(d1[i] - d1[i-1]), z > 0 meaning we sample late, and the beat's four votes leave as one bit of nine
// (vote_is[j] for a sum of j - 4). Evidence says that votes of both kinds, a d0 = 1 sample between a rising pair
// of neighbours and one between a falling pair, came within the last 32 beats: fills and period-4 patterns give
// one kind or none at every phase, so they can't tell the loop where the eye is.
module rx_cdr_votes (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic       run,
    input  logic [3:0] des_d0,
    input  logic [3:0] des_d1,
    input  logic [3:0] des_e,
    input  logic [3:0] d1,
    output logic [8:0] vote_is,
    output logic [8:0] vote_taken,
    output logic [8:0] vote_left,
    output logic signed [3:0] vote_value,
    output logic       evidence,
    output logic       evidence_next
);

    localparam int EVIDENCE_BEATS = 32;

    // Each sample's vote is registered on entry, beside the input register (d1 holds the beat before, whose last
    // d1 is the first sample's predecessor), and the sum a cycle later
    logic [3:0] voting, late;
    logic       rising_seen, falling_seen;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            voting       <= '0;
            late         <= '0;
            rising_seen  <= 1'b0;
            falling_seen <= 1'b0;
        end else begin
            logic [3:0] votes_now;
            for (int i = 0; i < 4; i++) begin
                votes_now[i] = des_d0[i] && des_d1[i] != ((i == 0) ? d1[3] : des_d1[i - 1]);
                late[i]      <= des_e[i] == des_d1[i];
            end
            voting       <= votes_now;
            rising_seen  <= (votes_now & des_d1) != 0;
            falling_seen <= (votes_now & ~des_d1) != 0;
        end
    end

    // The sum as one bit of nine, with two copies for the window's sums, cleared while the loop is off, so that
    // the decision's copy drives less: vote_taken for the compares above, and its complement vote_left for those
    // below (a copy of its own, which synthesis does not merge with the first; each drives 33 compares). The sums
    // are plain flip-flops without a reset, for their shorter clock to output: they load every cycle, also while
    // the reset holds the samples at zero, and the window reads them only with the loop on. Each pair of samples
    // gives a vote of -2 ... 2 as one bit of five, and the two pairs combine by the bits whose values add up. The
    // gear's running sum of the window without the dead zone takes the same sum as a signed number (vote_value).
    logic [4:0] pair_is [2];

    // A pair's vote as a number, for vote_value: a sum of two numbers from four bits each, apart from the one-hot
    // sum and its load
    function automatic logic signed [3:0] pair_value(input logic [1:0] voted, input logic [1:0] later);
        pair_value = '0;
        for (int i = 0; i < 2; i++)
            if (voted[i])
                pair_value = pair_value + (later[i] ? 4'sd1 : -4'sd1);
    endfunction

    always_comb
        for (int k = 0; k < 2; k++) begin
            logic early_a, late_a, early_b, late_b, two_up, one_up, one_down, two_down;
            late_a     = voting[2 * k] && late[2 * k];
            early_a    = voting[2 * k] && !late[2 * k];
            late_b     = voting[2 * k + 1] && late[2 * k + 1];
            early_b    = voting[2 * k + 1] && !late[2 * k + 1];
            two_up     = late_a && late_b;
            one_up     = (late_a && !voting[2 * k + 1]) || (late_b && !voting[2 * k]);
            one_down   = (early_a && !voting[2 * k + 1]) || (early_b && !voting[2 * k]);
            two_down   = early_a && early_b;
            pair_is[k] = {two_up, one_up, !(two_up || one_up || one_down || two_down), one_down, two_down};
        end

    always_ff @(posedge clk250) begin
        vote_value <= pair_value(voting[1:0], late[1:0]) + pair_value(voting[3:2], late[3:2]);
        for (int j = 0; j < 9; j++) begin
            logic hit;
            hit = 1'b0;
            for (int a = 0; a < 5; a++)
                if (j - a >= 0 && j - a < 5)
                    hit = hit || (pair_is[0][a] && pair_is[1][j - a]);
            vote_is[j]    <= hit;
            vote_taken[j] <= hit && run;
            vote_left[j]  <= !(hit && run);
        end
    end

    // beats since the last vote of each kind, held at EVIDENCE_BEATS
    logic [5:0] since_rising, since_falling, rising_next, falling_next;

    always_comb begin
        rising_next  = rising_seen ? 6'd0 : (since_rising == EVIDENCE_BEATS) ? since_rising : since_rising + 6'd1;
        falling_next = falling_seen ? 6'd0 : (since_falling == EVIDENCE_BEATS) ? since_falling : since_falling + 6'd1;
        evidence_next = rising_next < EVIDENCE_BEATS && falling_next < EVIDENCE_BEATS;
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            since_rising  <= 6'(EVIDENCE_BEATS);
            since_falling <= 6'(EVIDENCE_BEATS);
            evidence      <= 1'b0;
        end else begin
            since_rising  <= rising_next;
            since_falling <= falling_next;
            evidence      <= evidence_next;
        end
    end

endmodule
