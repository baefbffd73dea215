// Baud-rate Mueller-Muller CDR in three clk250 stages. The first registers each beat's vote, where a d0 = 1 sample
// votes z = (2e - 1)(d1[i] - d1[i-1]) and z > 0 means we sample late. The second skips the beats still in flight
// after a PI update, sums a few fresh ones against thresholds that already hold the bias and the earlier beats of
// the window, and registers the decision. The third walks the PI one control wire a cycle, with an occasional
// extra step from an integral path that carries the frequency offset, and keeps the statistics of each window of 16
// decisions.
module rx_cdr (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        run,
    input  logic        run_next,
    input  logic        integral_en,
    input  logic [3:0]  des_d0,
    input  logic [3:0]  des_d1,
    input  logic [3:0]  des_e,
    input  logic [3:0]  d1,
    input  logic [7:0]  bias,
    input  logic [1:0]  fresh_beats,
    input  logic [2:0]  stale_beats,
    input  logic [1:0]  dead_zone,
    input  logic [6:0]  lol_net,
    input  logic        jump,
    input  logic        override_en,
    input  logic [5:0]  override_code,
    output logic [15:0] pi_th,
    output logic        pi_pol_i,
    output logic        pi_pol_q,
    output logic [5:0]  code,
    output logic        walking,
    output logic        window_done,
    output logic        window_settled,
    output logic        window_steady,
    output logic        window_runaway,
    output logic [5:0]  integral
);

    localparam int WINDOW_DECISIONS = 16;
    localparam int DRIFT_BITS = 10;
    localparam int EXTRA_DRIFT = 1 << (DRIFT_BITS - 1);
    localparam int SETTLED_NET = 2;

    // stage 1: the beat's votes. Each sample's vote is registered on entry, beside the input register (d1 holds
    // the beat before, whose last d1 is the first sample's predecessor), and the sum a cycle later.
    logic [3:0]        voting, late;
    logic [8:0]        vote_is, vote_taken, vote_left;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            voting <= '0;
            late   <= '0;
        end else begin
            for (int i = 0; i < 4; i++) begin
                voting[i] <= des_d0[i] && des_d1[i] != ((i == 0) ? d1[3] : des_d1[i - 1]);
                late[i]   <= des_e[i] == des_d1[i];
            end
        end
    end

    // The sum as one bit of nine (vote_is[j] for a vote of j - 4), with two copies for the window's sums, cleared
    // while the loop is off, so that the decision's copy drives less: vote_taken for the compares above, and its
    // complement vote_left for those below (a copy of its own, which synthesis does not merge with the first;
    // each drives 33 compares). vote_left resets to 0 like the rest, a value never read, since the window takes
    // votes only with the loop on and both copies are refreshed each cycle. Each pair of samples gives a vote of -2 ... 2 as one bit of five, and the two
    // pairs combine by the bits whose values add up.
    logic [4:0] pair_is [2];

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

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            vote_is    <= 9'b000010000;
            vote_taken <= '0;
            vote_left  <= '0;
        end else begin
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
    end

    // Window thresholds: the window decides down when its votes exceed the dead zone minus the bias, and up when
    // they fall below minus both. The bias is in quarter votes, and its whole votes with q quarters carried are
    // (bias >> 2) plus one when bias[1:0] + q reaches 4, so each threshold takes one of two values kept in
    // registers. They depend only on registers, so they are registered in steps and may lag a write by a few
    // cycles.
    logic signed [6:0] zone, whole, high_plain, high_less, low_plain, low_less;

    function automatic logic carried(input logic [1:0] fraction, input logic [1:0] quarters_in);
        return ({1'b0, fraction} + {1'b0, quarters_in}) >= 3'd4;
    endfunction

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            zone       <= '0;
            whole      <= '0;
            high_plain <= '0;
            high_less  <= '0;
            low_plain  <= '0;
            low_less   <= '0;
        end else begin
            // the dead zone applies once the loop tracks, so that acquisition walks out of a flat S-curve quickly
            zone       <= integral_en ? $signed({5'd0, dead_zone}) : 7'sd0;
            whole      <= 7'($signed(bias) >>> 2);
            high_plain <= zone - whole;
            high_less  <= zone - whole - 7'sd1;
            low_plain  <= -zone - whole;
            low_less   <= -zone - whole - 7'sd1;
        end
    end

    // stage 2: window and decision
    localparam int REACH = 16;
    localparam int SPAN = 2 * REACH + 1;

    logic [2:0]        skip, first_skip;
    logic [1:0]        fresh, last_fresh;
    logic              skipping, final_beat, first_final, one_fresh;
    logic [1:0]        quarters, quarters_next;
    logic [SPAN - 1:0] above_plain, above_less, below_plain, below_less;
    logic [SPAN - 1:0] above, below, above_base, below_base, above_base_next, below_base_next;
    logic              base_carried, next_carried;
    logic              decided, decide_down, decide_up;
    logic              updating, window_live, stepping_next, queuing_next;
    logic              step_up, step_down, step_double, stepping, step_forward, same;
    logic signed [1:0] extra;
    // The next decision's extra step (from the integral path below), in the forms that its selects read, each a
    // register of its own: up and down, their complements (moves_up: a decision up still moves, as its extra step
    // is not down; moves_down likewise), and either
    logic              extra_up, extra_down, moves_up, moves_down, extra_any;

    // The window's thresholds are kept as compares: above[x + REACH] says whether the votes of the window so far,
    // plus x, exceed the dead zone less the bias, and below[] whether they fall short of minus both. Each fresh
    // beat shifts the compares by its vote, and the last beat reads them at its own vote. A window of at most four
    // beats sums -16 ... 16 votes, so every compare that a last beat can read stays inside the span, and what the
    // shift brings in from beyond it is never read.
    function automatic logic [SPAN - 1:0] exceeding(input logic signed [6:0] threshold);
        for (int x = -REACH; x <= REACH; x++)
            exceeding[x + REACH] = 7'(x) > threshold;
    endfunction

    function automatic logic [SPAN - 1:0] short_of(input logic signed [6:0] threshold);
        for (int x = -REACH; x <= REACH; x++)
            short_of[x + REACH] = 7'(x) < threshold;
    endfunction

    // moved by a vote of v - 4, with beyond brought in from outside the span
    function automatic logic [SPAN - 1:0] moved(input logic [SPAN - 1:0] compares, input logic [8:0] taken,
                                               input logic beyond);
        for (int x = 0; x < SPAN; x++) begin
            moved[x] = 1'b0;
            for (int v = 0; v < 9; v++) begin
                logic bit_there;
                if (x + v - 4 < 0)
                    bit_there = !beyond;
                else if (x + v - 4 >= SPAN)
                    bit_there = beyond;
                else
                    bit_there = compares[x + v - 4];
                moved[x] = moved[x] || (taken[v] && bit_there);
            end
        end
    endfunction

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            above_plain <= exceeding(7'sd0);
            above_less  <= exceeding(7'sd0);
            below_plain <= short_of(7'sd0);
            below_less  <= short_of(7'sd0);
        end else begin
            above_plain <= exceeding(high_plain);
            above_less  <= exceeding(high_less);
            below_plain <= short_of(low_plain);
            below_less  <= short_of(low_less);
        end
    end

    // A decision's outputs are up_value when the window falls short of minus the thresholds, else down_value when
    // it exceeds them, else none_value. The three values come from registers, so each of the nine compares that
    // the last beat's vote may read picks its own value first, and the vote then selects one of the nine: the
    // vote register's one-hot select is the last gate before the decision's registers.
    function automatic logic chosen_by(input logic [8:0] vote_bits, input logic [SPAN - 1:0] shorts,
                                       input logic [SPAN - 1:0] exceeds, input logic up_value,
                                       input logic down_value, input logic none_value);
        chosen_by = 1'b0;
        for (int j = 0; j < 9; j++)
            chosen_by = chosen_by || (vote_bits[j] && (shorts[REACH + j - 4] ? up_value :
                                                       exceeds[REACH + j - 4] ? down_value : none_value));
    endfunction

    function automatic logic chosen(input logic up_value, input logic down_value, input logic none_value);
        return chosen_by(vote_is, below, above, up_value, down_value, none_value);
    endfunction

    // A decision starts a PI step unless its extra step cancels it or the PI is held. window_live says that the
    // loop runs and the walker does not update the PI (stage 3): it is registered from the next values of the
    // sequencer's run and of the update's two causes, so that the window's 66 compares and counts take it from a
    // register of their own and not through the decode of three registers and its fan-out.
    assign stepping_next = window_live && !skipping && final_beat && !decided && !override_en &&
                           chosen_by(vote_is, below, above, moves_up, moves_down, extra_any);

    // the thresholds with the quarters carried now and after the next decision, chosen by a register of one bit
    // so that the choice made at a decision has no fan-out
    assign above_base      = base_carried ? above_less : above_plain;
    assign below_base      = base_carried ? below_less : below_plain;
    assign above_base_next = next_carried ? above_less : above_plain;
    assign below_base_next = next_carried ? below_less : below_plain;

    // The window's counts are compared with the registers ahead of time: skipping and final_beat say how the beat
    // now in the vote register counts
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            first_skip     <= '0;
            last_fresh     <= '0;
            first_final    <= 1'b0;
            one_fresh      <= 1'b0;
        end else begin
            first_skip  <= (stale_beats == 0) ? 3'd0 : stale_beats - 3'd1;
            last_fresh  <= fresh_beats - 2'd1;
            one_fresh   <= fresh_beats == 2'd1;
            first_final <= stale_beats <= 3'd1 && fresh_beats == 2'd1;
        end
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            skip           <= '0;
            fresh          <= '0;
            skipping       <= 1'b0;
            final_beat     <= 1'b0;
            quarters       <= '0;
            quarters_next  <= '0;
            base_carried   <= 1'b0;
            next_carried   <= 1'b0;
            above          <= exceeding(7'sd0);
            below          <= short_of(7'sd0);
            decided        <= 1'b0;
            decide_down    <= 1'b0;
            decide_up      <= 1'b0;
            step_up        <= 1'b0;
            step_down      <= 1'b0;
            step_double    <= 1'b0;
            stepping       <= 1'b0;
            window_live    <= 1'b0;
            step_forward   <= 1'b0;
            extra          <= '0;
        end else begin
            decided     <= 1'b0;
            decide_down <= 1'b0;
            decide_up   <= 1'b0;
            step_up     <= 1'b0;
            step_down   <= 1'b0;
            step_double <= 1'b0;
            stepping    <= stepping_next;
            window_live <= run_next && !queuing_next && !stepping_next;
            extra       <= '0;

            quarters_next  <= quarters + bias[1:0];
            base_carried   <= carried(bias[1:0], quarters);
            next_carried   <= carried(bias[1:0], quarters_next);

            // After a PI update the beat in the vote register and the next stale_beats - 1 were sampled before it
            if (!window_live) begin
                skip           <= first_skip;
                skipping       <= first_skip != 0;
                fresh          <= '0;
                final_beat     <= first_final;
                above          <= above_base;
                below          <= below_base;
            end else if (skipping) begin
                skip       <= skip - 3'd1;
                skipping   <= skip[2:1] != 0;
                final_beat <= skip == 3'd1 && one_fresh;
            end else if (!final_beat) begin
                fresh          <= fresh + 2'd1;
                final_beat     <= fresh + 2'd1 == last_fresh;
                above          <= moved(above, vote_taken, 1'b1);
                below          <= moved(below, ~vote_left, 1'b0);
            end else if (!decided) begin
                // The integral path takes a cycle to update after a decision, so one-beat windows decide at most
                // every second beat
                fresh          <= '0;
                final_beat     <= one_fresh;
                decided        <= 1'b1;
                decide_down    <= chosen(1'b0, 1'b1, 1'b0);
                decide_up      <= chosen(1'b1, 1'b0, 1'b0);
                extra          <= extra_up ? 2'sd1 : extra_down ? -2'sd1 : 2'sd0;
                step_up        <= chosen(moves_up, 1'b0, extra_up);
                step_down      <= chosen(1'b0, moves_down, extra_down);
                step_double    <= chosen(extra_up, extra_down, 1'b0);
                step_forward   <= chosen(same, !same, extra_up == same);
                quarters       <= quarters_next;
                quarters_next  <= quarters_next + bias[1:0];
                base_carried   <= next_carried;
                above          <= above_base_next;
                below          <= below_base_next;
            end
        end
    end

    // Integral path. It counts the decisions' directions, adds the count to a drift register at each decision, and
    // takes one extra step of the code each time the drift passes 512 either way, so a count of c carries c / 512
    // code a decision. The count saturates at +-248, nearly half a code a decision (300 ppm takes about a quarter
    // on the typical model). A direction moves the count by 1, or by a large step on the third and later decisions
    // of a run the same way: 8 while acquiring, so that an offset is found within a few windows, and 4 once
    // tracking, so that a change of the data's frequency is followed.
    //
    // In one window an offset can't be told from the pull-in, so while acquiring we keep the count out of the way.
    // It starts with the first decision against the one before. It moves the code only once it is 64 or more from
    // zero (about 140 ppm on the typical model). A window that ends where it began drops it, and so does the first
    // decision once tracking if it is still within 64 of zero. With no offset the lane thus acquires as it would
    // without an integral path, and the small steps start from zero.
    //
    // A decision's extra step comes from the drift plus the count before its own direction, so it is known ahead
    // of the decision. The register twice holds the drift plus twice the count, and thrice the drift plus three
    // times the count (added up in the cycle after a decision), so that the update at a decision is a small add,
    // and the next extra step comes from compares of twice registered a cycle behind it. thrice may wrap, since
    // only twice, which stays within 1008 of zero, is read from it.
    localparam int COUNT_LIMIT = 248;
    localparam int ACQUIRE_RUN_STEP = 8;
    localparam int TRACK_RUN_STEP = 4;

    logic signed [8:0]          count;
    logic signed [DRIFT_BITS:0] twice, thrice;
    // thrice's add reads copies of twice and the count of its own, held complemented so that synthesis does not
    // merge them with the originals, which drive the compares, the decision's adds and the read-back. The count's
    // copy is zero while the count is idle, so that thrice is then twice and the drift stands still; near_zero says
    // that the count is within 64 of zero.
    logic [DRIFT_BITS:0]        twice_copy_n;
    logic [8:0]                 count_copy_n;
    logic                       hold_up, hold_down, engaged, last_up, last_down, engaging, big_up, big_down;
    logic                       settling, near_zero, idle, quiet, forget, dropping;
    logic                       acquiring, acquiring_compared;

    assign integral = count[8:3];

    // A small signed number added to the drift, without a long carry: the low three bits add, the next three take
    // one of two sums, and the top five one of three values
    function automatic logic signed [DRIFT_BITS:0] plus_small(input logic signed [DRIFT_BITS:0] value,
                                                              input logic signed [6:0] delta);
        logic [3:0]              low, middle, middle_carried;
        logic [DRIFT_BITS - 6:0] top;
        logic                    carry;
        low            = {1'b0, value[2:0]} + {1'b0, delta[2:0]};
        middle         = {1'b0, value[5:3]} + {1'b0, delta[5:3]};
        middle_carried = {1'b0, value[5:3]} + {1'b0, delta[5:3]} + 4'd1;
        if (low[3])
            middle = middle_carried;
        carry = middle[3];
        top   = value[DRIFT_BITS:6];
        if (carry && !delta[6])
            top = top + 1'b1;
        else if (!carry && delta[6])
            top = top - 1'b1;
        return {top, middle[2:0], low[2:0]};
    endfunction

    // The count added to twice in the same way, its top bits to both sums of the top five ahead of the carry
    function automatic logic signed [DRIFT_BITS:0] plus_count(input logic signed [DRIFT_BITS:0] value,
                                                              input logic signed [8:0] delta);
        logic [3:0]              low, middle, middle_carried;
        logic [DRIFT_BITS - 6:0] top, top_carried;
        low            = {1'b0, value[2:0]} + {1'b0, delta[2:0]};
        middle         = {1'b0, value[5:3]} + {1'b0, delta[5:3]};
        middle_carried = {1'b0, value[5:3]} + {1'b0, delta[5:3]} + 4'd1;
        top            = value[DRIFT_BITS:6] + (DRIFT_BITS - 5)'($signed(delta[8:6]));
        top_carried    = value[DRIFT_BITS:6] + (DRIFT_BITS - 5)'($signed(delta[8:6])) + 1'b1;
        if (low[3])
            middle = middle_carried;
        if (middle[3])
            top = top_carried;
        return {top, middle[2:0], low[2:0]};
    endfunction

    // Compares of twice with the constants that the next extra step reads (index: the decision's direction + 1,
    // the offset being the count's step that way), a cycle behind twice. twice and the run flags change only at a
    // decision (or a clear), and the next decision comes two cycles later at the earliest, so every decision reads
    // the compares of the twice it sees. acquiring_compared is the mode they were made in, which the update takes
    // as well.
    logic [2:0] twice_high, twice_low, twice_above_zero, twice_below_zero;

    // the count's step for a decision of index k
    function automatic int step_of(input int k, input logic acquire, input logic big_up_, input logic big_down_);
        int big;
        big = acquire ? ACQUIRE_RUN_STEP : TRACK_RUN_STEP;
        case (k)
            2:       return big_up_ ? big : 1;
            0:       return big_down_ ? -big : -1;
            default: return 0;
        endcase
    endfunction

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            acquiring          <= 1'b1;
            acquiring_compared <= 1'b1;
            for (int k = 0; k < 3; k++) begin
                twice_high[k]       <= 1'b0;
                twice_low[k]        <= 1'b0;
                twice_above_zero[k] <= 0 >= -(k - 1);
                twice_below_zero[k] <= 0 <= -(k - 1);
            end
        end else begin
            acquiring          <= !integral_en;
            acquiring_compared <= acquiring;
            for (int k = 0; k < 3; k++) begin
                int offset;
                offset = step_of(k, acquiring, big_up, big_down);
                twice_high[k]       <= twice >= EXTRA_DRIFT - offset;
                twice_low[k]        <= twice <= -EXTRA_DRIFT - offset;
                twice_above_zero[k] <= twice >= -offset;
                twice_below_zero[k] <= twice <= -offset;
            end
        end
    end

    // The count after a decision of each direction, whether it is near zero and whether it leaves room for the
    // largest step either way, registered a cycle behind the count and the run flags like the compares of twice,
    // so that the update does not wait for a nine-bit add
    logic signed [8:0] count_after [3];
    logic [2:0]        near_zero_after, room_up_after, room_down_after;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 3; k++)
                count_after[k] <= '0;
            near_zero_after <= '1;
            room_up_after   <= '1;
            room_down_after <= '1;
        end else
            for (int k = 0; k < 3; k++) begin
                logic signed [8:0] after;
                int                step;
                step               = step_of(k, acquiring, big_up, big_down);
                after              = count + 9'(step);
                count_after[k]     <= after;
                near_zero_after[k] <= after[8:6] == 3'b000 || after[8:6] == 3'b111;
                room_up_after[k]   <= after <= COUNT_LIMIT - ACQUIRE_RUN_STEP;
                room_down_after[k] <= after >= -COUNT_LIMIT + ACQUIRE_RUN_STEP;
            end
    end

    // What a decision writes into the integral path, for each of its three directions (index: direction + 1).
    // Each is made from registers alone, in parallel, so that the decision only selects one of three. The next
    // extra step is up when the drift plus the count reaches 512 and down when it reaches -512; after an extra
    // step one of the two is out of reach, since the drift stays within 512 of zero and the count within 248. An
    // idle count leaves the drift as it is and gives no extra step.
    logic signed [8:0]          counted_of [3];
    logic                       room_up_of [3], room_down_of [3], near_zero_of [3];
    logic signed [DRIFT_BITS:0] twice_of [3];
    logic [1:0]                 next_of [3];
    logic [1:0]                 changed;

    always_comb
        for (int k = 0; k < 3; k++) begin
            int step;
            step            = step_of(k, acquiring_compared, big_up, big_down);
            counted_of[k]   = count_after[k];
            near_zero_of[k] = near_zero_after[k];
            room_up_of[k]   = room_up_after[k];
            room_down_of[k] = room_down_after[k];
            twice_of[k]     = plus_small(thrice, 7'(2 * step)) - ((DRIFT_BITS + 1)'(extra) <<< (DRIFT_BITS - 1));
            if (idle)
                next_of[k] = 2'b00;
            else
                case (extra)
                    2'sd1:   next_of[k] = {1'b0, twice_below_zero[k]};
                    -2'sd1:  next_of[k] = {twice_above_zero[k], 1'b0};
                    default: next_of[k] = {twice_high[k], twice_low[k]};
                endcase
        end

    assign idle        = acquiring_compared && near_zero;
    assign dropping    = forget || (settling && !acquiring_compared && near_zero);
    assign changed     = (decide_up && !hold_up) ? 2'd2 : (decide_down && !hold_down) ? 2'd0 : 2'd1;

    // hold_up and hold_down say that the next decision up or down leaves the count as it is: not engaged yet (no
    // decision against the one before since the loop started acquiring), or no room for the largest step
    assign engaging = engaged || !acquiring_compared || (decide_up && last_down) || (decide_down && last_up);

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            count        <= '0;
            hold_up      <= 1'b1;
            hold_down    <= 1'b1;
            engaged      <= 1'b0;
            last_up      <= 1'b0;
            last_down    <= 1'b0;
            big_up       <= 1'b0;
            big_down     <= 1'b0;
            settling     <= 1'b1;
            near_zero    <= 1'b1;
            twice        <= '0;
            twice_copy_n <= '1;
            count_copy_n <= '1;
            extra_up     <= 1'b0;
            extra_down   <= 1'b0;
            moves_up     <= 1'b1;
            moves_down   <= 1'b1;
            extra_any    <= 1'b0;
        end else if (!run) begin
            count        <= '0;
            hold_up      <= 1'b1;
            hold_down    <= 1'b1;
            engaged      <= 1'b0;
            last_up      <= 1'b0;
            last_down    <= 1'b0;
            big_up       <= 1'b0;
            big_down     <= 1'b0;
            settling     <= 1'b1;
            near_zero    <= 1'b1;
            twice        <= '0;
            twice_copy_n <= '1;
            count_copy_n <= '1;
            extra_up     <= 1'b0;
            extra_down   <= 1'b0;
            moves_up     <= 1'b1;
            moves_down   <= 1'b1;
            extra_any    <= 1'b0;
        end else if (decided && !override_en && dropping) begin
            // The drop takes the place of a decision's update, so that thrice has cleared before the next one.
            // Acquisition can leave the count 60 from zero with no offset, which steps of 1 would take thousands
            // of decisions to undo.
            count        <= '0;
            settling     <= settling && acquiring_compared;
            near_zero    <= 1'b1;
            twice        <= '0;
            twice_copy_n <= '1;
            count_copy_n <= '1;
            extra_up     <= 1'b0;
            extra_down   <= 1'b0;
            moves_up     <= 1'b1;
            moves_down   <= 1'b1;
            extra_any    <= 1'b0;
        end else if (decided && !override_en) begin
            // a held PI holds the integral path too, so that its release finds the count it left
            if (!acquiring_compared)
                settling <= 1'b0;
            count        <= counted_of[changed];
            near_zero    <= near_zero_of[changed];
            hold_up      <= !room_up_of[changed] || !engaging;
            hold_down    <= !room_down_of[changed] || !engaging;
            engaged      <= engaging;
            if (decide_up || decide_down) begin
                last_up   <= decide_up;
                last_down <= decide_down;
                big_up    <= decide_up && last_up;
                big_down  <= decide_down && last_down;
            end
            twice        <= twice_of[changed];
            twice_copy_n <= ~twice_of[changed];
            count_copy_n <= (acquiring_compared && near_zero_of[changed]) ? '1 : ~counted_of[changed];
            extra_up     <= next_of[changed][1];
            extra_down   <= next_of[changed][0];
            moves_up     <= !next_of[changed][0];
            moves_down   <= !next_of[changed][1];
            extra_any    <= |next_of[changed];
        end
    end

    // A window that ends with the code where it began, while acquiring, shows no offset: the next decision drops
    // the count that the pull-in left
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n)
            forget <= 1'b0;
        else if (!run || (decided && !override_en && dropping))
            forget <= 1'b0;
        else if (window_done && quiet && acquiring_compared)
            forget <= 1'b1;

    // thrice follows twice and the count a cycle behind them and has no clear of its own: run, once low, stays low
    // for far longer than a cycle (the sequencer raises it only when LEVEL passes), and a drop comes at a decision,
    // so thrice is zero again before the next decision reads it
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n)
            thrice <= '0;
        else
            thrice <= plus_count(~twice_copy_n, ~count_copy_n);

    // stage 3: PI walker. A queued walk (the second code of a step, a retry's jump or an override) moves first;
    // otherwise a decision starts one.
    logic [5:0]        queued, override_distance, override_size;
    logic              queued_up, override_up, override_some, jump_pending;
    logic [3:0]        updated;
    logic [3:0]        override_low;
    logic [2:0]        override_high;
    logic              queuing;
    logic [5:0]        queued_next;
    logic              want, full, empty, forward, queued_forward;
    logic              same_next, queued_up_next;
    logic              flip_i, flip_q, add_unit, remove_unit, unit_move;
    logic              override_ready;


    assign full  = pi_th[15];
    assign empty = !pi_th[0];

    always_comb begin
        // forward: the walk's direction is the one that adds a unit in this quadrant
        want    = queuing || stepping;
        forward = queuing ? queued_forward : step_forward;

        // A side at zero weight takes the polarity of the quadrant ahead in an update of its own
        flip_i      = 1'b0;
        flip_q      = 1'b0;
        add_unit    = 1'b0;
        remove_unit = 1'b0;
        if (want) begin
            if (full)
                {flip_i, remove_unit} = forward ? 2'b10 : 2'b01;
            else if (empty)
                {add_unit, flip_q} = forward ? 2'b10 : 2'b01;
            else
                {add_unit, remove_unit} = forward ? 2'b10 : 2'b01;
        end
        unit_move = add_unit || remove_unit;
        updating  = want;

        same_next = same ^ (flip_i || flip_q);
        if (queuing)
            queued_up_next = queued_up;
        else if (stepping)
            queued_up_next = step_up;
        else if (override_ready)
            queued_up_next = override_up;
        else if (jump_pending && !override_en)
            queued_up_next = 1'b1;
        else
            queued_up_next = queued_up;
    end

    // The code that the PI wires select, as in the decoder table of the interfaces; a side at zero weight may have
    // either polarity. pi_th is a thermometer (a step adds a unit at the bottom or takes one off the top), so the
    // count of units on, and of units off, is a few gates of its edge instead of a priority search and a subtract.
    function automatic logic [3:0] count_low(input logic [15:0] units);
        logic [3:0] count;
        count[3] = units[7] && !units[15];
        count[2] = (units[3] && !units[7]) || (units[11] && !units[15]);
        count[1] = 1'b0;
        for (int j = 1; j < 16; j += 4)
            count[1] = count[1] || (units[j] && !units[j + 2]);
        count[0] = 1'b0;
        for (int j = 0; j < 16; j += 2)
            count[0] = count[0] || (units[j] && !units[j + 1]);
        return count;
    endfunction

    // quadrant 0 gives the count on, quadrant 1 32 minus it (16 plus the count off), quadrant 2 32 plus it and
    // quadrant 3 64 minus it (48 plus the count off)
    function automatic logic [5:0] wires_code(input logic [15:0] units, input logic pol_i, input logic pol_q);
        logic [15:0] off;
        logic        full_on, none_on, first, second, third;
        for (int j = 0; j < 16; j++)
            off[j] = !units[15 - j];
        full_on = units[15];
        none_on = !units[0];
        first   = !pol_i && !full_on && (!pol_q || none_on);
        second  = (pol_i || full_on) && !pol_q && !none_on;
        third   = pol_i && !full_on && (pol_q || none_on);
        return {!first && !second, !first && !third, (first || third) ? count_low(units) : count_low(off)};
    endfunction

    // queuing says whether queued is nonzero, kept beside it
    always_comb begin
        queuing_next = queuing;
        if (queuing) begin
            if (unit_move)
                queuing_next = queued[5:1] != 0;
        end else if (stepping)
            queuing_next = step_double || !unit_move;
        else if (override_ready)
            queuing_next = override_some;
        else if (jump_pending && !override_en)
            queuing_next = 1'b1;
    end

    // An override's walk is sized from a code that has not moved for four cycles, since the code is read back
    // from the wires a cycle late
    assign override_ready = override_en && !queuing && updated == 4'b0000;
    assign walking        = queuing || jump_pending || stepping;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            code              <= '0;
            pi_th             <= '0;
            pi_pol_i          <= 1'b0;
            pi_pol_q          <= 1'b0;
            same              <= 1'b1;
            queued_forward    <= 1'b0;
            queued            <= '0;
            queuing           <= 1'b0;
            queued_up         <= 1'b0;
            jump_pending      <= 1'b0;
            updated           <= '0;
            override_low      <= '0;
            override_high     <= '0;
            override_distance <= '0;
            override_size     <= '0;
            override_up       <= 1'b0;
            override_some     <= 1'b0;
        end else begin
            // the override's distance, its low half and borrow first
            updated           <= {updated[2:0], want};
            override_low      <= {1'b0, override_code[2:0]} - {1'b0, code[2:0]};
            override_high     <= override_code[5:3] - code[5:3];
            override_distance <= {override_high - 3'(override_low[3]), override_low[2:0]};
            override_size     <= override_distance[5] ? -override_distance : override_distance;
            override_up       <= !override_distance[5];
            override_some     <= override_distance != 0;

            // same says whether the polarities are equal, kept beside them, and queued_forward whether the queued
            // walk goes forward
            queued_forward <= queued_up_next == same_next;
            if (flip_i)
                pi_pol_i <= ~pi_pol_i;
            if (flip_q)
                pi_pol_q <= ~pi_pol_q;
            if (flip_i || flip_q)
                same <= ~same;
            if (add_unit)
                pi_th <= {pi_th[14:0], 1'b1};
            if (remove_unit)
                pi_th <= {1'b0, pi_th[15:1]};

            // the code, read back from the wires a cycle later
            code <= wires_code(pi_th, pi_pol_i, pi_pol_q);

            if (jump)
                jump_pending <= 1'b1;

            // the queued walk: its size and its direction
            queuing <= queuing_next;
            if (queuing) begin
                if (unit_move)
                    queued <= queued - 6'd1;
            end else if (stepping) begin
                queued    <= {4'd0, step_double && !unit_move, !(step_double ^ unit_move)};
                queued_up <= step_up;
            end else if (override_ready) begin
                queued    <= override_size;
                queued_up <= override_up;
            end else if (jump_pending && !override_en) begin
                queued       <= 6'd16;
                queued_up    <= 1'b1;
                jump_pending <= 1'b0;
            end

            // a held code drops a retry's walk
            if (override_en)
                jump_pending <= 1'b0;
        end
    end

`ifndef SYNTHESIS
    // the window's registered view of the loop
    always_ff @(posedge clk250)
        if (rst_n)
            assert (window_live == (run && !updating)) else $error("rx_cdr: window_live differs from run and update");

    // the integral path's registers read a cycle behind twice: no two decisions in a row, and thrice is zero
    // when the loop starts
    logic decided_before, run_before;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            decided_before <= 1'b0;
            run_before     <= 1'b0;
        end else begin
            decided_before <= decided;
            run_before     <= run;
            assert (!(decided && decided_before)) else $error("rx_cdr: two decisions in a row");
            assert (twice_copy_n == ~twice && near_zero == (count >= -64 && count < 64) &&
                    (count_copy_n == ~count || (near_zero && count_copy_n == '1)) &&
                    (!idle || count_copy_n == '1))
                else $error("rx_cdr: the sum's copies differ from twice and the count");
            if (run && !run_before)
                assert (thrice == 0) else $error("rx_cdr: thrice not cleared when the loop starts");
        end
    end

    // The integral path against its plain form: a decision takes the extra step that the drift plus the count
    // gave, and the drift adds the count (unless idle) less that step. Once a decision has gone against the one
    // before, the count takes the decision's direction while it is within 240 of zero: a step of 1, or the mode's
    // large step for the third and later decisions of a run the same way. A quiet window while acquiring, or the
    // first decision once tracking with the count within 64 of zero, drops the count and the drift.
    int   plain_count, plain_drift, plain_extra, plain_last, plain_run;
    logic plain_engaged, plain_settling;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n || !run) begin
            plain_count   <= 0;
            plain_drift   <= 0;
            plain_extra   <= 0;
            plain_engaged <= 1'b0;
            plain_last    <= 0;
            plain_run     <= 0;
            plain_settling <= 1'b1;
        end else if (decided && !override_en && (forget || plain_settling && !acquiring_compared &&
                     plain_count >= -64 && plain_count < 64)) begin
            assert (extra == plain_extra)
                else $error("rx_cdr: extra step %0d, the plain integral path gives %0d", extra, plain_extra);
            plain_count    <= 0;
            plain_drift    <= 0;
            plain_extra    <= 0;
            plain_settling <= plain_settling && acquiring_compared;
        end else if (decided && !override_en) begin
            int   count_now, drift_now, direction, step;
            logic idle_now;
            if (!acquiring_compared)
                plain_settling <= 1'b0;
            assert (extra == plain_extra)
                else $error("rx_cdr: extra step %0d, the plain integral path gives %0d", extra, plain_extra);
            direction = decide_up ? 1 : decide_down ? -1 : 0;
            step      = (direction == plain_last && plain_run >= 2) ?
                        (acquiring_compared ? ACQUIRE_RUN_STEP : TRACK_RUN_STEP) : 1;
            idle_now  = acquiring_compared && plain_count >= -64 && plain_count < 64;
            drift_now = plain_drift + (idle_now ? 0 : plain_count) - plain_extra * EXTRA_DRIFT;
            count_now = plain_count;
            if (plain_engaged && direction * plain_count <= COUNT_LIMIT - ACQUIRE_RUN_STEP)
                count_now += direction * step;
            plain_engaged <= plain_engaged || !acquiring_compared || (direction != 0 && direction == -plain_last);
            if (direction != 0) begin
                plain_run  <= (direction == plain_last) ? plain_run + 1 : 1;
                plain_last <= direction;
            end
            plain_count   <= count_now;
            plain_drift   <= drift_now;
            plain_extra   <= idle_now ? 0 : (drift_now + count_now >= EXTRA_DRIFT) ? 1 :
                                        (drift_now + count_now <= -EXTRA_DRIFT) ? -1 : 0;
        end
        if (rst_n)
            assert (count == plain_count && extra_up == (plain_extra > 0) && extra_down == (plain_extra < 0))
                else $error("rx_cdr: the integral path differs from its plain form");
    end

    // One PI wire a cycle (DR-6). The toggles are counted bit by bit: Icarus 13 miscounts $countones of an
    // expression such as wires_before ^ {pi_th, ...} (2 for one changed bit, 6 for a concatenation), so the check
    // fired on single steps and could pass a double one.
    logic [17:0] wires_before;
    logic        wires_known;

    function automatic int toggled(input logic [17:0] old_wires, input logic [17:0] new_wires);
        toggled = 0;
        for (int j = 0; j < 18; j++)
            if (old_wires[j] != new_wires[j])
                toggled++;
    endfunction

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n)
            wires_known <= 1'b0;
        else begin
            wires_known  <= 1'b1;
            wires_before <= {pi_th, pi_pol_i, pi_pol_q};
            if (wires_known)
                assert (toggled(wires_before, {pi_th, pi_pol_i, pi_pol_q}) <= 1)
                    else $error("rx_cdr: more than one PI control wire changed in one cycle");
        end
    end
`endif

    // Window statistics, one stage a step (decisions come at least two cycles apart, so each sum has a cycle to
    // settle before it is committed): the position after each decision's step with its distances above the
    // window's lowest and below its highest position, then the net move and the distances at the window's end,
    // then the net's size, then the tests of the net and of the spread (at most 2 codes in the track state). A
    // held PI counts every step as zero (DR-25).
    logic [3:0]        decisions;
    logic signed [2:0] counted_step, phase_step, phase_back;
    logic              counted, first_counted, last_counted;
    logic signed [6:0] position, net, net_size, phase_position, phase_net;
    logic signed [6:0] above_lowest, below_highest;
    logic signed [6:0] position_sum, phase_sum, raised, lowered;
    logic signed [6:0] gap_low, gap_high;
    logic              summed, last_summed, committed, last_committed, net_ready, sized, compared;
    logic              high_greater, high_equal, low_greater, settled, steady;

    // A step of -2 ... 2 (counted_back is the step negated, made beside it) added without a long carry: the low
    // three bits add, and the four above take one of three values of their own, so that the step's register
    // reaches the sum through a three-bit carry and a select
    function automatic logic signed [6:0] plus_step(input logic signed [6:0] value, input logic signed [2:0] step);
        logic [3:0] low, top;
        low = {1'b0, value[2:0]} + {1'b0, step[2:0]};
        top = value[6:3];
        if (low[3] && !step[2])
            top = top + 4'd1;
        else if (!low[3] && step[2])
            top = top - 4'd1;
        return {top, low[2:0]};
    endfunction

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            decisions      <= '0;
            counted        <= 1'b0;
            counted_step   <= '0;
            phase_step     <= '0;
            phase_back     <= '0;
            first_counted  <= 1'b0;
            last_counted   <= 1'b0;
            position_sum   <= '0;
            phase_sum      <= '0;
            raised         <= '0;
            lowered        <= '0;
            summed         <= 1'b0;
            last_summed    <= 1'b0;
            position       <= '0;
            phase_position <= '0;
            above_lowest   <= '0;
            below_highest  <= '0;
            committed      <= 1'b0;
            last_committed <= 1'b0;
            net            <= '0;
            phase_net      <= '0;
            gap_low        <= '0;
            gap_high       <= '0;
            net_ready      <= 1'b0;
            settled        <= 1'b0;
            quiet          <= 1'b0;
            steady         <= 1'b0;
            net_size       <= '0;
            sized          <= 1'b0;
            compared       <= 1'b0;
            high_greater   <= 1'b0;
            high_equal     <= 1'b0;
            low_greater    <= 1'b0;
            window_done    <= 1'b0;
            window_settled <= 1'b0;
            window_steady  <= 1'b0;
            window_runaway <= 1'b0;
        end else begin
            counted      <= decided && run;
            counted_step <= override_en ? 3'sd0 : 3'(extra) + (decide_down ? -3'sd1 : decide_up ? 3'sd1 : 3'sd0);
            phase_step   <= override_en ? 3'sd0 : decide_down ? -3'sd1 : decide_up ? 3'sd1 : 3'sd0;
            phase_back   <= override_en ? 3'sd0 : decide_down ? 3'sd1 : decide_up ? -3'sd1 : 3'sd0;
            if (!run)
                decisions <= '0;
            else if (decided)
                decisions <= decisions + 4'd1;
            first_counted <= decisions == 0;
            last_counted  <= decisions == WINDOW_DECISIONS - 1;

            summed      <= counted && run;
            last_summed <= last_counted;
            if (counted) begin
                position_sum <= plus_step(first_counted ? 7'sd0 : position, counted_step);
                phase_sum    <= plus_step(first_counted ? 7'sd0 : phase_position, phase_step);
                raised       <= plus_step(first_counted ? 7'sd0 : above_lowest, phase_step);
                lowered      <= plus_step(first_counted ? 7'sd0 : below_highest, phase_back);
            end

            committed      <= summed && run;
            last_committed <= last_summed;
            if (summed) begin
                position       <= position_sum;
                phase_position <= phase_sum;
                above_lowest  <= raised[6] ? 7'sd0 : raised;
                below_highest <= lowered[6] ? 7'sd0 : lowered;
            end

            net_ready <= committed && last_committed && run;
            if (committed && last_committed) begin
                net       <= position;
                phase_net <= phase_position;
                gap_low  <= above_lowest;
                gap_high <= below_highest;
            end

            sized    <= net_ready && run;
            net_size <= net[6] ? -net : net;

            // the runaway compare in two halves, a cycle each
            compared     <= sized && run;
            high_greater <= net_size[6:4] > lol_net[6:4];
            high_equal   <= net_size[6:4] == lol_net[6:4];
            low_greater  <= net_size[3:0] > lol_net[3:0];
            // the spread is the sum of the two distances, which are never negative
            settled      <= phase_net >= -SETTLED_NET && phase_net <= SETTLED_NET;
            quiet        <= net_size <= SETTLED_NET;
            steady       <= (gap_low == 0 && gap_high <= 2) || (gap_low == 1 && gap_high <= 1) ||
                            (gap_low == 2 && gap_high == 0);

            window_done    <= compared;
            window_settled <= settled;
            window_steady  <= steady;
            window_runaway <= high_greater || (high_equal && low_greater);
        end
    end

endmodule
