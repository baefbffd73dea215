// Error-level search: a sign-sign loop that moves lev_e one code a beat towards the median of the d0 = 1 samples,
// by the majority of that beat's error decisions. Once the CDR tracks, the level steps at most once in 8 beats,
// on the sign of their summed votes. Every 64 beats a window reports whether the level held within 4 codes away
// from 0 and 127, and how many of its beats held a d0 = 1 or a d0 = 0 sample above the level, from which the
// sequencer judges loss of signal. A window is empty only if its d0 = 1 samples exist and all sit under the
// level, so a fill that gives d0 no ones (0101 ...) is not taken for a dark lane. Without phase evidence (hold) the
// level stands still, and a window that held neither passes nor calls itself empty; the zeros above the level
// and the level at an end still tell a dark lane.
module rx_level (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic       adapt,
    input  logic       slow,
    input  logic       hold,
    input  logic       load_seed,
    input  logic [6:0] seed,
    input  logic       override_en,
    input  logic [6:0] override_code,
    input  logic [3:0] des_d0,
    input  logic [3:0] des_e,
    input  logic [3:0] d0,
    input  logic [3:0] e,
    input  logic [7:0] los_ones,
    input  logic [7:0] los_zeros,
    output logic [6:0] lev_e,
    output logic       window_done,
    output logic       window_pass,
    output logic       lost_empty,
    output logic       lost_dark,
    output logic       at_end
);

    localparam int WINDOW_BEATS = 64;
    localparam int SLOW_BEATS = 8;
    // beats of a window with a d0 = 1 sample under the level that make it count as empty
    localparam int BELOW_BEATS = 8;

    function automatic logic [2:0] count_ones(input logic [3:0] bits);
        return {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]};
    endfunction

    // a beat's votes for the slow mode, and whether it held a d0 = 1 sample above or under the level, or a d0 = 0
    // sample above it
    logic signed [3:0] vote;
    logic [2:0]        votes_up, votes_down;
    logic              one_above, one_below, zero_above;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            vote       <= '0;
            votes_up   <= '0;
            votes_down <= '0;
            one_above  <= 1'b0;
            one_below  <= 1'b0;
            zero_above <= 1'b0;
        end else begin
            // the slow mode's vote a cycle later, which its eight-beat sum does not notice
            votes_up   <= count_ones(d0 & e);
            votes_down <= count_ones(d0 & ~e);
            vote       <= $signed({1'b0, votes_up}) - $signed({1'b0, votes_down});
            one_above  <= (d0 & e) != 0;
            one_below  <= (d0 & ~e) != 0;
            zero_above <= (~d0 & e) != 0;
        end
    end

    // slow mode: votes summed over SLOW_BEATS, their sign taken a cycle later and the step a cycle after that
    logic signed [6:0] slow_sum, slow_total;
    logic [2:0]        slow_beat;
    logic              slow_ready, slow_up, slow_down;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            slow_beat  <= '0;
            slow_sum   <= '0;
            slow_total <= '0;
            slow_ready <= 1'b0;
            slow_up    <= 1'b0;
            slow_down  <= 1'b0;
        end else begin
            slow_ready <= 1'b0;
            slow_up    <= slow_ready && slow_total > 0;
            slow_down  <= slow_ready && slow_total < 0;
            if (!slow || !adapt) begin
                slow_beat <= '0;
                slow_sum  <= '0;
            end else if (slow_beat == SLOW_BEATS - 1) begin
                slow_beat  <= '0;
                slow_sum   <= '0;
                slow_total <= slow_sum + 7'(vote);
                slow_ready <= 1'b1;
            end else begin
                slow_beat <= slow_beat + 3'd1;
                slow_sum  <= slow_sum + 7'(vote);
            end
        end
    end

    // The level steps on the beat of the input register, with no more delay than the old combinational loop: the
    // beat's majority is taken on entry beside the input register, and the level's neighbours and ends are kept in
    // registers beside it, so a step is a choice between registers.
    logic [6:0] level, level_up, level_down;
    logic       at_top, at_bottom;
    logic       fast_up, fast_down, up, down;
    logic [6:0] loaded;

    // The beat's majority is taken on entry, beside the input register: the four samples vote as two pairs of -2 ...
    // 2 (pair_up1: the pair's vote >= 1, pair_up2: = 2, and the like), and the pairs' sum is registered as
    // fast_up (> 0) and fast_down (< 0), which hold 0 in the slow mode. The deserialiser's inputs leave about a
    // nanosecond of the cycle unused ahead of their registers, while the level's step fans out to its three
    // registers and the window's counts. The mode gates the registers a cycle late, so that the step does not wait
    // for its select. On entry to the slow mode one more beat's majority may step the level.
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            fast_up   <= 1'b0;
            fast_down <= 1'b0;
        end else begin
            logic [1:0] pair_up1, pair_up2, pair_down1, pair_down2;
            for (int k = 0; k < 2; k++) begin
                logic up_a, up_b, down_a, down_b;
                up_a          = des_d0[2 * k] && des_e[2 * k];
                up_b          = des_d0[2 * k + 1] && des_e[2 * k + 1];
                down_a        = des_d0[2 * k] && !des_e[2 * k];
                down_b        = des_d0[2 * k + 1] && !des_e[2 * k + 1];
                pair_up1[k]   = (up_a || up_b) && !down_a && !down_b;
                pair_up2[k]   = up_a && up_b;
                pair_down1[k] = (down_a || down_b) && !up_a && !up_b;
                pair_down2[k] = down_a && down_b;
            end
            fast_up   <= !slow && ((pair_up1[0] && !pair_down1[1] && !pair_down2[1]) ||
                                       (pair_up2[0] && !pair_down2[1]) ||
                                       (pair_up1[1] && !pair_down1[0] && !pair_down2[0]) ||
                                       (pair_up2[1] && !pair_down2[0]));
            fast_down <= !slow && ((pair_down1[0] && !pair_up1[1] && !pair_up2[1]) ||
                                   (pair_down2[0] && !pair_up2[1]) ||
                                   (pair_down1[1] && !pair_up1[0] && !pair_up2[0]) ||
                                   (pair_down2[1] && !pair_up2[0]));
        end
    end

    assign up        = adapt && !hold && !at_top && (slow_up || fast_up);
    assign down      = adapt && !hold && !at_bottom && (slow_down || fast_down);
    assign lev_e     = level;

    // the code a load takes, and its neighbours, are ready a cycle ahead, and so the override acts a cycle late
    logic [6:0] loaded_up, loaded_down;
    logic       loaded_top, loaded_bottom, overriding;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            loaded        <= 7'd64;
            loaded_up     <= 7'd65;
            loaded_down   <= 7'd63;
            loaded_top    <= 1'b0;
            loaded_bottom <= 1'b0;
            overriding    <= 1'b0;
        end else begin
            overriding    <= override_en;
            loaded        <= override_en ? override_code : seed;
            loaded_up     <= (override_en ? override_code : seed) + 7'd1;
            loaded_down   <= (override_en ? override_code : seed) - 7'd1;
            loaded_top    <= (override_en ? override_code : seed) == 7'd127;
            loaded_bottom <= (override_en ? override_code : seed) == 7'd0;
        end
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            level      <= 7'd64;
            level_up   <= 7'd65;
            level_down <= 7'd63;
            at_top     <= 1'b0;
            at_bottom  <= 1'b0;
        end else if (overriding || load_seed) begin
            level      <= loaded;
            level_up   <= loaded_up;
            level_down <= loaded_down;
            at_top     <= loaded_top;
            at_bottom  <= loaded_bottom;
        end else if (up) begin
            level      <= level_up;
            level_up   <= level_up + 7'd1;
            level_down <= level;
            at_top     <= level_up == 7'd127;
            at_bottom  <= 1'b0;
        end else if (down) begin
            level      <= level_down;
            level_up   <= level;
            level_down <= level_down - 7'd1;
            at_top     <= 1'b0;
            at_bottom  <= level_down == 7'd0;
        end
    end

    // Window of 64 beats: the level's net move (counted from the registered moves), whether it touched an end,
    // the beats that held a d0 = 1 or a d0 = 0 sample above the level, counted down from their registers, and
    // the beats that held a d0 = 1 sample under it, counted up to BELOW_BEATS
    logic [5:0]        beat;
    logic              moved_up, moved_down;
    logic signed [7:0] offset, final_offset;
    logic              touched_end, touched, ending, judging, held, held_window;
    logic [7:0]        ones_left, zeros_left;
    logic              ones_over, zeros_over;
    logic [$clog2(BELOW_BEATS):0] ones_below;
    logic              at_end_now;

    assign at_end_now = at_top || at_bottom;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            at_end       <= 1'b0;
            ones_below   <= '0;
            beat         <= '0;
            moved_up     <= 1'b0;
            moved_down   <= 1'b0;
            offset       <= '0;
            final_offset <= '0;
            touched_end  <= 1'b0;
            touched      <= 1'b0;
            held         <= 1'b0;
            held_window  <= 1'b0;
            ones_left    <= '0;
            zeros_left   <= '0;
            ones_over    <= 1'b0;
            zeros_over   <= 1'b0;
            ending       <= 1'b0;
            judging      <= 1'b0;
            window_done  <= 1'b0;
            window_pass  <= 1'b0;
            lost_empty   <= 1'b0;
            lost_dark    <= 1'b0;
        end else begin
            // the ends of a level that a reseed replaces
            at_end     <= at_end_now && !load_seed;
            moved_up   <= up && !overriding && !load_seed;
            moved_down <= down && !overriding && !load_seed;
            ending     <= 1'b0;
            judging    <= ending && adapt && !load_seed;

            if (load_seed || !adapt || ending) begin
                offset     <= '0;
                ones_left  <= los_ones;
                zeros_left <= los_zeros;
                ones_over  <= 1'b0;
                zeros_over <= 1'b0;
                ones_below <= '0;
            end else begin
                if (moved_up)
                    offset <= offset + 8'sd1;
                else if (moved_down)
                    offset <= offset - 8'sd1;
                if (one_above && ones_left == 0)
                    ones_over <= 1'b1;
                else if (one_above)
                    ones_left <= ones_left - 8'd1;
                if (zero_above && zeros_left == 0)
                    zeros_over <= 1'b1;
                else if (zero_above)
                    zeros_left <= zeros_left - 8'd1;
                if (one_below && !ones_below[$clog2(BELOW_BEATS)])
                    ones_below <= ones_below + 1'b1;
            end

            if (load_seed || !adapt) begin
                beat        <= '0;
                touched_end <= 1'b0;
                held        <= 1'b0;
            end else if (beat == WINDOW_BEATS - 1) begin
                beat        <= '0;
                touched_end <= 1'b0;
                touched     <= touched_end || at_end_now;
                held        <= 1'b0;
                held_window <= held || hold;
                ending      <= 1'b1;
            end else begin
                beat        <= beat + 6'd1;
                touched_end <= touched_end || at_end_now;
                held        <= held || hold;
            end

            // the window's verdicts, a cycle after its last move is counted
            if (ending) begin
                final_offset <= offset;
                lost_empty   <= !ones_over && ones_below[$clog2(BELOW_BEATS)] && !held_window;
                lost_dark    <= zeros_over;
            end
            window_done <= judging && adapt && !load_seed;
            window_pass <= final_offset >= -8'sd4 && final_offset <= 8'sd4 && !touched && !held_window;
        end
    end

endmodule
