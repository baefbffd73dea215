// The loop filter: the window that sums a few fresh beats of votes into a decision, and the integral path that
// carries the frequency offset as an extra step now and then. After a PI update the beats still in flight are
// skipped, the fresh ones are summed against thresholds that already hold the bias, and the last beat's vote
// picks the decision. The integral path learns with a gear: while the loop lags, every decision moves the count a
// whole step by the side of the vote sum it fell on (and once locked, with the dead zone off, steps the PI that
// way); otherwise only a decision that steps the PI moves the count. In holdover (no phase evidence) the window stands
// still, so the loop takes no step and the count holds.
module rx_cdr_filter (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        run,
    input  logic        run_next,
    input  logic        integral_en,
    input  logic        locked,
    input  logic        holdover_next,
    input  logic [8:0]  vote_is,
    input  logic [8:0]  vote_taken,
    input  logic [8:0]  vote_left,
    input  logic signed [3:0] vote_value,
    input  logic [7:0]  bias,
    input  logic [1:0]  fresh_beats,
    input  logic [2:0]  stale_beats,
    input  logic [1:0]  dead_zone,
    input  logic        override_en,
    input  logic        queuing_next,
    input  logic        updating,
    input  logic        same,
    input  logic        window_done,
    input  logic        window_quiet,
    output logic        stepping,
    output logic        stepping_next,
    output logic        step_up,
    output logic        step_double,
    output logic        step_forward,
    output logic        decided,
    output logic        decide_up,
    output logic        decide_down,
    output logic signed [1:0] extra,
    output logic        window_live,
    output logic signed [8:0] count,
    output logic        lagging,
    output logic [5:0]  integral
);

    localparam int DRIFT_BITS = 10;
    localparam int EXTRA_DRIFT = 1 << (DRIFT_BITS - 1);

    // Window thresholds: the window decides down when its votes exceed the dead zone minus the bias, and up when
    // they fall below minus both. The bias is in quarter votes, and its whole votes with q quarters carried are
    // (bias >> 2) plus one when bias[1:0] + q reaches 4, so each threshold takes one of two values a vote apart.
    // They depend only on registers, so they are registered in steps and may lag a write by a few cycles.
    logic signed [6:0] zone_now, whole, high_plain, low_plain, middle_plain, middle_less;
    logic signed [6:0] zone_sum, zone_difference;

    // The dead zone applies once the loop tracks, so that acquisition walks out of a flat S-curve quickly, and
    // not while a locked loop lags: then every decision steps the PI by the side its votes lean, the side the
    // gear teaches the count. After a frequency step in service beyond what the proportional steps can follow
    // inside the dead zone (a window of two beats rarely passes it), the loop otherwise slips bit after bit and
    // learns too little to catch up. In training the dead zone stays, as the streak that passes track needs the
    // quiet windows it gives (design notes). The lag and locked are registers, and the thresholds take them a few
    // cycles later.
    assign zone_now = (integral_en && !(lagging && locked)) ? $signed({5'd0, dead_zone}) : 7'sd0;

    function automatic logic carried(input logic [1:0] fraction_in, input logic [1:0] quarters_in);
        return ({1'b0, fraction_in} + {1'b0, quarters_in}) >= 3'd4;
    endfunction

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            whole        <= '0;
            middle_plain <= '0;
            middle_less  <= '0;
            zone_sum        <= '0;
            zone_difference <= '0;
            high_plain <= '0;
            low_plain  <= '0;
        end else begin
            whole      <= 7'($signed(bias) >>> 2);
            // -x - 1 is ~x, so the lean's pair of starts is a negation and a complement of one sum
            zone_sum        <= zone_now + 7'($signed(bias) >>> 2);
            zone_difference <= 7'($signed(bias) >>> 2) - zone_now;
            middle_plain <= -whole;
            middle_less  <= ~whole;
            high_plain <= -zone_difference;
            low_plain  <= -zone_sum;
        end
    end

    localparam int REACH = 16;
    localparam int SPAN = 2 * REACH + 1;

    logic [2:0]        skip, first_skip;
    logic [1:0]        fresh, last_fresh;
    logic              skipping, final_beat, first_final, one_fresh;
    logic [1:0]        quarters, quarters_next;
    // The compares at a threshold one vote less are those at the threshold one place up, so each pair is one
    // register and a bit beyond the span's top
    logic [SPAN - 1:0] above_plain, above_less, below_plain, below_less;
    logic              above_beyond, below_beyond;
    logic [SPAN - 1:0] above, below, above_base, below_base, above_base_next, below_base_next;
    // The gear's side of a window is the vote sum against the bias alone (no dead zone), kept as a running sum
    // that starts at minus that threshold: lean_sum plus the last beat's vote above zero leans down, below zero up
    logic signed [6:0] lean_sum, lean_start_plain, lean_start_less, lean_start_base, lean_start_next;
    logic              base_carried, next_carried;
    logic              lean_up, lean_down;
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
            above_plain         <= exceeding(7'sd0);
            above_beyond        <= 1'b1;
            below_plain         <= short_of(7'sd0);
            below_beyond        <= 1'b0;
            lean_start_plain    <= '0;
            lean_start_less     <= '0;
        end else begin
            above_plain         <= exceeding(high_plain);
            above_beyond        <= 7'(REACH + 1) > high_plain;
            below_plain         <= short_of(low_plain);
            below_beyond        <= 7'(REACH + 1) < low_plain;
            // the same threshold without the dead zone, for the gear's side, as the running sum's start
            lean_start_plain    <= -middle_plain;
            lean_start_less     <= -middle_less;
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
    // loop runs, holds no holdover and the walker does not update the PI: it is registered from the next values,
    // so that the window's compares and counts take it from a register of their own and not through the decode of
    // three registers and its fan-out.
    assign stepping_next = window_live && !skipping && final_beat && !decided && !override_en &&
                           chosen_by(vote_is, below, above, moves_up, moves_down, extra_any);

    // the thresholds with the quarters carried now and after the next decision, chosen by a register of one bit
    // so that the choice made at a decision has no fan-out
    assign above_less = {above_beyond, above_plain[SPAN - 1:1]};
    assign below_less = {below_beyond, below_plain[SPAN - 1:1]};
    assign above_base      = base_carried ? above_less : above_plain;
    assign below_base      = base_carried ? below_less : below_plain;
    assign above_base_next = next_carried ? above_less : above_plain;
    assign below_base_next = next_carried ? below_less : below_plain;

    assign lean_start_base = base_carried ? lean_start_less : lean_start_plain;
    assign lean_start_next = next_carried ? lean_start_less : lean_start_plain;

    // the gear's side at the last beat: the running sum plus the beat's vote, read as a compare of the sum with
    // each vote's constant and picked by the vote register's one-hot select
    function automatic logic leans(input logic [8:0] vote_bits, input logic signed [6:0] sum, input logic down);
        leans = 1'b0;
        for (int j = 0; j < 9; j++)
            leans = leans || (vote_bits[j] && (down ? sum > $signed(7'(4 - j)) : sum < $signed(7'(4 - j))));
    endfunction

    // The window's counts are compared with the registers ahead of time: skipping and final_beat say how the beat
    // now in the vote register counts
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            first_skip  <= '0;
            last_fresh  <= '0;
            first_final <= 1'b0;
            one_fresh   <= 1'b0;
        end else begin
            first_skip  <= (stale_beats == 0) ? 3'd0 : stale_beats - 3'd1;
            last_fresh  <= fresh_beats - 2'd1;
            one_fresh   <= fresh_beats == 2'd1;
            first_final <= stale_beats <= 3'd1 && fresh_beats == 2'd1;
        end
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            skip          <= '0;
            fresh         <= '0;
            skipping      <= 1'b0;
            final_beat    <= 1'b0;
            quarters      <= '0;
            quarters_next <= '0;
            base_carried  <= 1'b0;
            next_carried  <= 1'b0;
            above         <= exceeding(7'sd0);
            below         <= short_of(7'sd0);
            lean_sum      <= '0;
            decided       <= 1'b0;
            decide_down   <= 1'b0;
            decide_up     <= 1'b0;
            lean_up       <= 1'b0;
            lean_down     <= 1'b0;
            step_up       <= 1'b0;
            step_double   <= 1'b0;
            stepping      <= 1'b0;
            window_live   <= 1'b0;
            step_forward  <= 1'b0;
            extra         <= '0;
        end else begin
            decided     <= 1'b0;
            decide_down <= 1'b0;
            decide_up   <= 1'b0;
            lean_up     <= 1'b0;
            lean_down   <= 1'b0;
            step_up     <= 1'b0;
            step_double <= 1'b0;
            stepping    <= stepping_next;
            window_live <= run_next && !holdover_next && !queuing_next && !stepping_next;
            extra       <= '0;

            quarters_next <= quarters + bias[1:0];
            base_carried  <= carried(bias[1:0], quarters);
            next_carried  <= carried(bias[1:0], quarters_next);

            // After a PI update the beat in the vote register and the next stale_beats - 1 were sampled before it
            if (!window_live) begin
                skip          <= first_skip;
                skipping      <= first_skip != 0;
                fresh         <= '0;
                final_beat    <= first_final;
                above         <= above_base;
                below         <= below_base;
                lean_sum      <= lean_start_base;
            end else if (skipping) begin
                skip       <= skip - 3'd1;
                skipping   <= skip[2:1] != 0;
                final_beat <= skip == 3'd1 && one_fresh;
            end else if (!final_beat) begin
                fresh         <= fresh + 2'd1;
                final_beat    <= fresh + 2'd1 == last_fresh;
                above         <= moved(above, vote_taken, 1'b1);
                below         <= moved(below, ~vote_left, 1'b0);
                lean_sum      <= lean_sum + 7'(vote_value);
            end else if (!decided) begin
                // The integral path takes a cycle to update after a decision, so one-beat windows decide at most
                // every second beat
                fresh         <= '0;
                final_beat    <= one_fresh;
                decided       <= 1'b1;
                decide_down   <= chosen(1'b0, 1'b1, 1'b0);
                decide_up     <= chosen(1'b1, 1'b0, 1'b0);
                lean_down     <= leans(vote_is, lean_sum, 1'b1);
                lean_up       <= leans(vote_is, lean_sum, 1'b0);
                extra         <= extra_up ? 2'sd1 : extra_down ? -2'sd1 : 2'sd0;
                step_up       <= chosen(moves_up, 1'b0, extra_up);
                step_double   <= chosen(extra_up, extra_down, 1'b0);
                step_forward  <= chosen(same, !same, extra_up == same);
                quarters      <= quarters_next;
                quarters_next <= quarters_next + bias[1:0];
                base_carried  <= next_carried;
                above         <= above_base_next;
                below         <= below_base_next;
                lean_sum      <= lean_start_next;
            end
        end
    end

    // Whether the loop lags: the proportional steps of the last 16 decisions net two codes or more one way, and
    // so did those of the 16 before them. A pull-in after a holdover or a phase step nets as much in one set of 16
    // decisions but not in two, so it does not teach the count a rate.
    localparam int LAG_DECISIONS = 16;
    localparam int LAG_NET = 2;

    logic [2 * LAG_DECISIONS - 1:0] history_up, history_down;
    logic signed [5:0]              history_net, older_net;
    logic signed [2:0]              newest_change, older_change;
    // The nets move at a decision and the lag is judged a cycle later. The decision's own update reads the lag
    // as its precomputes saw it, a cycle behind (lagging_seen).
    logic                           lagging_seen, leaning_gear;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            history_up   <= '0;
            history_down <= '0;
            history_net  <= '0;
            older_net    <= '0;
            newest_change <= '0;
            older_change  <= '0;
            lagging      <= 1'b0;
        end else if (!run) begin
            history_up   <= '0;
            history_down <= '0;
            history_net  <= '0;
            older_net    <= '0;
            newest_change <= '0;
            older_change  <= '0;
            lagging      <= 1'b0;
        end else begin
            // the history shifts at a decision, the nets take its change a cycle later and the lag a cycle after
            lagging       <= (history_net >= LAG_NET && older_net >= LAG_NET) ||
                             (history_net <= -LAG_NET && older_net <= -LAG_NET);
            history_net   <= history_net + 6'(newest_change);
            older_net     <= older_net + 6'(older_change);
            newest_change <= '0;
            older_change  <= '0;
            if (decided && !override_en) begin
                logic signed [2:0] newest, middle, oldest;
                newest = decide_up ? 3'sd1 : decide_down ? -3'sd1 : 3'sd0;
                middle = history_up[LAG_DECISIONS - 1] ? 3'sd1 : history_down[LAG_DECISIONS - 1] ? -3'sd1 : 3'sd0;
                oldest = history_up[2 * LAG_DECISIONS - 1] ? 3'sd1 :
                         history_down[2 * LAG_DECISIONS - 1] ? -3'sd1 : 3'sd0;
                history_up    <= {history_up[2 * LAG_DECISIONS - 2:0], decide_up};
                history_down  <= {history_down[2 * LAG_DECISIONS - 2:0], decide_down};
                newest_change <= newest - middle;
                older_change  <= middle - oldest;
            end
        end
    end

    // Integral path. It adds the count to a drift register at each decision and takes one extra step of the code
    // each time the drift passes 512 either way, so a count of c carries c / 512 code a decision. The count
    // saturates at +-248, nearly half a code a decision (300 ppm takes about a quarter on the typical model).
    //
    // While acquiring, a stepping decision moves the count by 1, or by 8 on the third and later decisions of a run
    // the same way, so that an offset is found within a few windows. In one window an offset can't be told from
    // the pull-in, so the count starts with the first decision against the one before, moves the code only once
    // it is 64 or more from zero (about 140 ppm on the typical model), and a window that ends where it began drops
    // it, as does the first decision once tracking if it is still within 64 of zero.
    //
    // Once tracking, the count learns with a gear. While the loop lags, every decision moves it a whole step by the
    // side of the vote sum it fell on (without the dead zone). Otherwise a stepping decision moves it by 1/2, in
    // fraction bits below the count, and one inside the dead zone leaves it. Learning from every decision at whole
    // steps would make the count about 34 rms at 0 ppm, and any fine step inside the dead zone settles the count
    // where the decisions lean equally both ways, which is not where the steps net zero (design notes).
    //
    // A decision's extra step comes from the drift plus the count before its own direction, so it is known ahead
    // of the decision. The register twice holds the drift plus twice the count, and thrice the drift plus three
    // times the count, so that the update is a small add, made in the cycle after the decision, and the next extra
    // step comes from compares of twice in the decision's own cycle. thrice may wrap, since only twice, which stays
    // within 1008 of zero, is read from it.
    localparam int COUNT_LIMIT = 248;
    localparam int FRACTION_BITS = 1;
    localparam int ACQUIRE_RUN_STEP = 8;
    // the decision's classes for the count: down, neither, up
    localparam int CLASSES = 3;
    localparam int NONE = 1;

    logic [FRACTION_BITS - 1:0] fraction;
    logic signed [DRIFT_BITS:0] twice, thrice;
    // thrice's add reads copies of twice and the count of its own, held complemented so that synthesis does not
    // merge them with the originals, which drive the compares, the decision's adds and the read-back. The count's
    // copy is zero while the count is idle, so that thrice is then twice and the drift stands still; near_zero says
    // that the count is within 64 of zero.
    logic [DRIFT_BITS:0]        twice_copy_n;
    // and the compares of the next extra step read a copy of their own, placed beside them
    logic signed [DRIFT_BITS:0] twice_compared;
    logic signed [DRIFT_BITS:0] twice_updated;
    // a decision's doubled step and extra step, which twice takes a cycle after it
    logic signed [6:0]          step_taken;
    logic signed [1:0]          extra_taken;
    logic                       twice_due;
    logic [8:0]                 count_copy_n;
    logic                       hold_up, hold_down, engaged, last_up, last_down, engaging, big_up, big_down;
    logic                       settling, near_zero, idle, forget, dropping;
    logic                       acquiring, acquiring_compared;

    assign integral = count[8:3];

    // A small step added and an extra step of 512 taken off: the top five bits' three values hold the extra step
    // already, so that it adds no carry after the select
    function automatic logic signed [DRIFT_BITS:0] stepped(input logic signed [DRIFT_BITS:0] value,
                                                           input logic signed [6:0] delta,
                                                           input logic signed [1:0] extra_step);
        logic [3:0] low, middle, middle_carried, top_up, top_down;
        logic [1:0] high, high_up, high_down;
        logic       carry;
        low            = {1'b0, value[2:0]} + {1'b0, delta[2:0]};
        middle         = {1'b0, value[5:3]} + {1'b0, delta[5:3]};
        middle_carried = {1'b0, value[5:3]} + {1'b0, delta[5:3]} + 4'd1;
        top_up         = {1'b0, value[8:6]} + 4'd1;
        top_down       = {1'b0, value[8:6]} - 4'd1;
        high           = value[DRIFT_BITS:9] - 2'(extra_step);
        high_up        = value[DRIFT_BITS:9] - 2'(extra_step) + 2'd1;
        high_down      = value[DRIFT_BITS:9] - 2'(extra_step) - 2'd1;
        if (low[3])
            middle = middle_carried;
        carry = middle[3];
        if (carry && !delta[6])
            return {top_up[3] ? high_up : high, top_up[2:0], middle[2:0], low[2:0]};
        else if (!carry && delta[6])
            return {top_down[3] ? high_down : high, top_down[2:0], middle[2:0], low[2:0]};
        else
            return {high, value[8:6], middle[2:0], low[2:0]};
    endfunction

    // The count added to twice in the same way: each group of three bits makes both sums ahead of its carry
    function automatic logic signed [DRIFT_BITS:0] plus_count(input logic signed [DRIFT_BITS:0] value,
                                                              input logic signed [8:0] delta);
        logic [3:0] low, middle, middle_carried, top, top_carried;
        logic [1:0] high, high_carried;
        low            = {1'b0, value[2:0]} + {1'b0, delta[2:0]};
        middle         = {1'b0, value[5:3]} + {1'b0, delta[5:3]};
        middle_carried = {1'b0, value[5:3]} + {1'b0, delta[5:3]} + 4'd1;
        top            = {1'b0, value[8:6]} + {1'b0, delta[8:6]};
        top_carried    = {1'b0, value[8:6]} + {1'b0, delta[8:6]} + 4'd1;
        high           = value[DRIFT_BITS:9] + {2{delta[8]}};
        high_carried   = value[DRIFT_BITS:9] + {2{delta[8]}} + 2'd1;
        if (low[3])
            middle = middle_carried;
        if (middle[3])
            top = top_carried;
        return {top[3] ? high_carried : high, top[2:0], middle[2:0], low[2:0]};
    endfunction

    // The count's whole step for a decision of class k, and its fraction after it
    function automatic int step_of(input int k, input logic acquire, input logic big_up_, input logic big_down_,
                                   input logic lag, input logic [FRACTION_BITS - 1:0] fraction_now);
        if (acquire)
            case (k)
                2:       return big_up_ ? ACQUIRE_RUN_STEP : 1;
                0:       return big_down_ ? -ACQUIRE_RUN_STEP : -1;
                default: return 0;
            endcase
        else if (lag)
            return k - NONE;
        else if (k > NONE)
            return fraction_now[0] ? 1 : 0;
        else if (k < NONE)
            return fraction_now[0] ? 0 : -1;
        else
            return 0;
    endfunction

    function automatic logic [FRACTION_BITS - 1:0] fraction_of(input int k, input logic acquire, input logic lag,
                                                               input logic [FRACTION_BITS - 1:0] fraction_now);
        return (acquire || lag || k == NONE) ? fraction_now : ~fraction_now;
    endfunction

    // Compares of twice with the constants that the next extra step reads (index: the decision's class, the
    // offset being the count's step for it). twice takes a decision's update a cycle after it, so the compares are
    // made in the decision's cycle, each against one of the few offsets a class can have (offset_value), which
    // offset_is says a cycle ahead. acquiring_compared is the mode they were made in, which the update takes as well.
    localparam int OFFSET_COUNT = 5;

    function automatic int offset_value(input int v);
        case (v)
            0:       return -ACQUIRE_RUN_STEP;
            1:       return -1;
            2:       return 0;
            3:       return 1;
            default: return ACQUIRE_RUN_STEP;
        endcase
    endfunction

    logic [OFFSET_COUNT - 1:0] twice_high, twice_low, twice_above_zero, twice_below_zero;
    logic [OFFSET_COUNT - 1:0] offset_is [CLASSES];

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            acquiring          <= 1'b1;
            acquiring_compared <= 1'b1;
            lagging_seen       <= 1'b0;
            leaning_gear       <= 1'b0;
            for (int k = 0; k < CLASSES; k++)
                offset_is[k] <= 5'b00100;
        end else begin
            acquiring          <= !integral_en;
            acquiring_compared <= acquiring;
            lagging_seen       <= lagging;
            leaning_gear       <= lagging && !acquiring;
            for (int k = 0; k < CLASSES; k++)
                for (int v = 0; v < OFFSET_COUNT; v++)
                    offset_is[k][v] <= step_of(k, acquiring, big_up, big_down, lagging, fraction) == offset_value(v);
        end
    end

    always_comb
        for (int v = 0; v < OFFSET_COUNT; v++) begin
            twice_high[v]       = twice_compared >= EXTRA_DRIFT - offset_value(v);
            twice_low[v]        = twice_compared <= -EXTRA_DRIFT - offset_value(v);
            twice_above_zero[v] = twice_compared >= -offset_value(v);
            twice_below_zero[v] = twice_compared <= -offset_value(v);
        end

    // The count after a decision of each class, whether it is near zero and whether it leaves room for the
    // largest step either way, registered a cycle behind the count and the run flags like the compares of twice,
    // so that the update does not wait for a nine-bit add
    logic signed [8:0] count_after [CLASSES];
    logic signed [6:0] doubled_step [CLASSES];
    logic [FRACTION_BITS - 1:0] fraction_after [CLASSES];
    logic [CLASSES - 1:0] near_zero_after, room_up_after, room_down_after;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < CLASSES; k++) begin
                count_after[k]    <= '0;
                fraction_after[k] <= '0;
                doubled_step[k]   <= '0;
            end
            near_zero_after <= '1;
            room_up_after   <= '1;
            room_down_after <= '1;
        end else
            for (int k = 0; k < CLASSES; k++) begin
                logic signed [8:0] after;
                after              = count + 9'(step_of(k, acquiring, big_up, big_down, lagging, fraction));
                count_after[k]     <= after;
                doubled_step[k]    <= 7'(2 * step_of(k, acquiring, big_up, big_down, lagging, fraction));
                fraction_after[k]  <= fraction_of(k, acquiring, lagging, fraction);
                near_zero_after[k] <= after[8:6] == 3'b000 || after[8:6] == 3'b111;
                room_up_after[k]   <= after <= COUNT_LIMIT - ACQUIRE_RUN_STEP;
                room_down_after[k] <= after >= -COUNT_LIMIT + ACQUIRE_RUN_STEP;
            end
    end

    // The decision's class, one-hot, so that each register below takes an AND-OR of three candidates. While the
    // loop lags (leaning_gear, a register beside the lag that the update reads) it is the side the vote sum leans.
    // The class is registered with the decision, from the values that the gear, the holds and the decision take
    // at that edge, in a plain flip-flop that loads every cycle: it is read only in the decision's cycle.
    logic [CLASSES - 1:0] picked;

    always_ff @(posedge clk250) begin
        logic gear_next, up_next, down_next;
        gear_next = lagging && !acquiring;
        up_next   = !hold_up && (gear_next ? leans(vote_is, lean_sum, 1'b0) : chosen(1'b1, 1'b0, 1'b0));
        down_next = !hold_down && (gear_next ? leans(vote_is, lean_sum, 1'b1) : chosen(1'b0, 1'b1, 1'b0));
        picked <= {up_next, !(up_next || down_next), down_next};
    end

    // What a decision writes into the integral path, for each of its classes, is made from registers alone, in
    // parallel, so that the decision only selects one of three. The next extra step is up when the drift plus
    // the count reaches 512 and down when it reaches -512; after an extra step one of the two is out of reach,
    // since the drift stays within 512 of zero and the count within 248. An idle count leaves the drift as it is
    // and gives no extra step. The compares of twice are the last to settle, so the decision's class first picks
    // its offset (offset_taken, from registers) and the extra step then reads the compares at that offset alone.
    // Everything else that the next extra step's registers take is folded into masks from registers as well: a
    // decision that writes an extra step reads the compares through them (next_up and next_down are zero in any
    // other cycle), and a cycle that runs with no decision keeps the registers, so that the compares meet only an
    // AND-OR in front of the registers.
    logic [OFFSET_COUNT - 1:0] offset_taken, to_far, to_above_zero, to_below_zero;
    logic                      writing, keeping, next_up, next_down;

    assign writing = run && decided && !override_en && !dropping && !idle;
    assign keeping = run && !(decided && !override_en);

    always_comb begin
        for (int v = 0; v < OFFSET_COUNT; v++) begin
            offset_taken[v] = 1'b0;
            for (int k = 0; k < CLASSES; k++)
                offset_taken[v] = offset_taken[v] || (picked[k] && offset_is[k][v]);
        end
        to_far        = offset_taken & {OFFSET_COUNT{writing && extra != 2'sd1 && extra != -2'sd1}};
        to_above_zero = offset_taken & {OFFSET_COUNT{writing && extra == -2'sd1}};
        to_below_zero = offset_taken & {OFFSET_COUNT{writing && extra == 2'sd1}};
        next_up       = |(to_far & twice_high) || |(to_above_zero & twice_above_zero);
        next_down     = |(to_far & twice_low) || |(to_below_zero & twice_below_zero);
    end

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            extra_up   <= 1'b0;
            extra_down <= 1'b0;
            moves_up   <= 1'b1;
            moves_down <= 1'b1;
            extra_any  <= 1'b0;
        end else begin
            extra_up   <= next_up || (keeping && extra_up);
            extra_down <= next_down || (keeping && extra_down);
            moves_up   <= !next_down && (!keeping || moves_up);
            moves_down <= !next_up && (!keeping || moves_down);
            extra_any  <= next_up || next_down || (keeping && extra_any);
        end

    assign idle     = acquiring_compared && near_zero;
    assign dropping = forget || (settling && !acquiring_compared && near_zero);

    function automatic logic [15:0] pick(input logic [CLASSES - 1:0][15:0] candidates);
        pick = '0;
        for (int k = 0; k < CLASSES; k++)
            pick = pick | (picked[k] ? candidates[k] : 16'd0);
    endfunction

    // the candidates, picked by the decision's class
    logic [CLASSES - 1:0][15:0] count_candidates, fraction_candidates, step_candidates;
    logic [15:0]          picked_count, picked_fraction, picked_step;

    always_comb begin
        for (int k = 0; k < CLASSES; k++) begin
            count_candidates[k]    = 16'(count_after[k]);
            fraction_candidates[k] = 16'(fraction_after[k]);
            step_candidates[k]     = 16'(doubled_step[k]);
        end
        picked_count    = pick(count_candidates);
        picked_fraction = pick(fraction_candidates);
        picked_step     = pick(step_candidates);
    end

    // hold_up and hold_down say that the next decision up or down leaves the count as it is: not engaged yet (no
    // decision against the one before since the loop started acquiring), or no room for the largest step
    assign engaging = engaged || !acquiring_compared || (decide_up && last_down) || (decide_down && last_up);

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            count        <= '0;
            fraction     <= '0;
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
            twice_due    <= 1'b0;
        end else if (!run) begin
            count        <= '0;
            fraction     <= '0;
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
            twice_due    <= 1'b0;
        end else if (decided && !override_en && dropping) begin
            // The drop takes the place of a decision's update, so that thrice has cleared before the next one.
            // Acquisition can leave the count 60 from zero with no offset, which steps of 1 would take thousands
            // of decisions to undo.
            count        <= '0;
            fraction     <= '0;
            settling     <= settling && acquiring_compared;
            near_zero    <= 1'b1;
            twice        <= '0;
            twice_due    <= 1'b0;
        end else if (decided && !override_en) begin
            // a held PI holds the integral path too, so that its release finds the count it left
            if (!acquiring_compared)
                settling <= 1'b0;
            count        <= 9'(picked_count);
            fraction     <= FRACTION_BITS'(picked_fraction);
            near_zero    <= |(picked & near_zero_after);
            hold_up      <= !(|(picked & room_up_after)) || !engaging;
            hold_down    <= !(|(picked & room_down_after)) || !engaging;
            engaged      <= engaging;
            if (decide_up || decide_down) begin
                last_up   <= decide_up;
                last_down <= decide_down;
                big_up    <= decide_up && last_up;
                big_down  <= decide_down && last_down;
            end
            twice_due    <= 1'b1;
        end else if (twice_due) begin
            // The decision's update of twice, a cycle after it: thrice still holds the twice and count that the
            // decision saw, and the copies take the new ones together, so that thrice follows a cycle later. The
            // next decision comes a cycle after this at the earliest.
            twice        <= twice_updated;
            twice_due    <= 1'b0;
        end
    end

    // The decision's step and extra step for the drift's update, and thrice's copy of the count, in plain
    // flip-flops that load every cycle: their clock to output at slow is up to 0.3 ns shorter than a flip-flop's
    // with a reset or an enable. twice reads the step only in the cycle after a decision (twice_due), when it holds
    // that decision's. The count changes only at a decision, so its copy takes the new count in the cycle after it,
    // as twice does, and zero while the count is idle; after a drop or a stop the copy is zero a cycle after the
    // count, and thrice a cycle after that, still before the next decision's update reads it.
    always_ff @(posedge clk250) begin
        step_taken   <= 7'(picked_step);
        extra_taken  <= extra;
        count_copy_n <= idle ? '1 : ~count;
    end

    // thrice's copy of twice takes twice's next value; it holds by loading twice itself, so that it too is a
    // plain flip-flop
    assign twice_updated = stepped(thrice, step_taken, extra_taken);

    always_ff @(posedge clk250)
        if (!run || (decided && !override_en && dropping))
            twice_copy_n <= '1;
        else if (!(decided && !override_en) && twice_due)
            twice_copy_n <= ~twice_updated;
        else
            twice_copy_n <= ~twice;

    always_ff @(posedge clk250)
        if (!run || (decided && !override_en && dropping))
            twice_compared <= '0;
        else if (!(decided && !override_en) && twice_due)
            twice_compared <= twice_updated;

    // A window that ends with the code where it began, while acquiring, shows no offset: the next decision drops
    // the count that the pull-in left
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n)
            forget <= 1'b0;
        else if (!run || (decided && !override_en && dropping))
            forget <= 1'b0;
        else if (window_done && window_quiet && acquiring_compared)
            forget <= 1'b1;

    // thrice follows twice and the count a cycle behind them and has no clear of its own: run, once low, stays low
    // for far longer than a cycle (the sequencer raises it only when LEVEL passes), and a drop comes at a decision,
    // so thrice is zero again before the next decision reads it
    always_ff @(posedge clk250)
        thrice <= plus_count(~twice_copy_n, ~count_copy_n);

`ifndef SYNTHESIS
    int sim_errors = 0;

    // the window's registered view of the loop: it stands still while the walker updates the PI and in holdover
    logic holdover_now;

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n)
            holdover_now <= 1'b0;
        else
            holdover_now <= holdover_next;

    // the integral path's registers read a cycle behind twice: no two decisions in a row, and thrice is zero
    // when the loop starts
    logic decided_before, run_before, run_earlier, idle_before;
    logic [8:0] count_before;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            decided_before <= 1'b0;
            idle_before    <= 1'b1;
            count_before   <= '0;
            run_before     <= 1'b0;
            run_earlier    <= 1'b0;
        end else begin
            decided_before <= decided;
            idle_before    <= idle;
            count_before   <= count;
            run_before     <= run;
            run_earlier    <= run_before;
            assert (!(decided && decided_before)) else begin
                $error("rx_cdr_filter: two decisions in a row");
                sim_errors++;
            end
            if (decided)
                assert (picked[2] == (!hold_up && (leaning_gear ? lean_up : decide_up)) &&
                        picked[0] == (!hold_down && (leaning_gear ? lean_down : decide_down)) &&
                        picked[NONE] == !(picked[2] || picked[0])) else begin
                    $error("rx_cdr_filter: the decision's registered class differs from its decision and gear");
                    sim_errors++;
                end
            assert (twice_copy_n == ~twice && twice_compared == twice && near_zero == (count >= -64 && count < 64) &&
                    count_copy_n == (idle_before ? '1 : ~count_before)) else begin
                $error("rx_cdr_filter: the sum's copies differ from twice and the count");
                sim_errors++;
            end
            if (run && !run_before)
                assert (thrice == 0) else begin
                    $error("rx_cdr_filter: thrice not cleared when the loop starts");
                    sim_errors++;
                end
        end
    end

    // The integral path against its plain form, the count held in halves. A decision takes the extra step that the
    // drift plus the count gave, and the drift adds the count (unless idle) less that step. While acquiring, once a
    // decision has gone against the one before, a stepping decision moves the count its way by 1, or by 8 for the
    // third and later decisions of a run the same way. Once tracking, while the loop lags (taken from the RTL's
    // lag, which a check of its own compares with the decisions' steps), a decision that leans one way moves it by
    // 1, and otherwise a stepping decision moves it by 1/2. A count within 240 of zero may move. A quiet window
    // while acquiring, or the first
    // decision once tracking with the count within 64 of zero, drops the count and the drift.
    int   plain_fine, plain_drift, plain_extra, plain_last, plain_run;
    logic plain_engaged, plain_settling;
    int   plain_steps [$];

    // the lag of the last 32 decisions' steps, which the registered lag shows two cycles after the decision
    logic plain_lag, plain_lagged;

    // the nets of the last 16 steps and of the 16 before them, kept beside the queue of steps
    int plain_net, plain_older;

    logic plain_lag_later;

    always_ff @(posedge clk250) begin
        plain_lag_later <= plain_lag;
        plain_lagged    <= plain_lag_later;
    end

    function automatic int whole_of(input int fine);
        return fine >>> FRACTION_BITS;
    endfunction

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            plain_fine  <= 0;
            plain_drift    <= 0;
            plain_extra    <= 0;
            plain_engaged  <= 1'b0;
            plain_last     <= 0;
            plain_run      <= 0;
            plain_settling <= 1'b1;
            plain_steps.delete();
            plain_lag <= 1'b0;
        end else begin
            if (rst_n)
                assert (window_live == (run && !updating && !holdover_now)) else begin
                    $error("rx_cdr_filter: window_live differs from run, update and holdover");
                    sim_errors++;
                end
            if (!run) begin
                plain_fine  <= 0;
                plain_drift    <= 0;
                plain_extra    <= 0;
                plain_engaged  <= 1'b0;
                plain_last     <= 0;
                plain_run      <= 0;
                plain_settling <= 1'b1;
                plain_steps.delete();
                plain_lag <= 1'b0;
            end else if (decided && !override_en && (forget || plain_settling && !acquiring_compared &&
                         whole_of(plain_fine) >= -64 && whole_of(plain_fine) < 64)) begin
                assert (extra == plain_extra) else begin
                    $error("rx_cdr_filter: extra step %0d, the plain integral path gives %0d", extra, plain_extra);
                    sim_errors++;
                end
                plain_fine  <= 0;
                plain_drift    <= 0;
                plain_extra    <= 0;
                plain_settling <= plain_settling && acquiring_compared;
                plain_steps.push_back(decide_up ? 1 : decide_down ? -1 : 0);
                if (plain_steps.size() > 32)
                    void'(plain_steps.pop_front());
                plain_net   = 0;
                plain_older = 0;
                for (int i = 0; i < plain_steps.size(); i++)
                    if (i >= plain_steps.size() - 16)
                        plain_net += plain_steps[i];
                    else
                        plain_older += plain_steps[i];
                plain_lag <= (plain_net >= LAG_NET && plain_older >= LAG_NET) ||
                             (plain_net <= -LAG_NET && plain_older <= -LAG_NET);
            end else if (decided && !override_en) begin
                int   count_now, fine_now, drift_now, direction, leaning, step;
                logic idle_now, lags;
                if (!acquiring_compared)
                    plain_settling <= 1'b0;
                assert (extra == plain_extra) else begin
                    $error("rx_cdr_filter: extra step %0d, the plain integral path gives %0d", extra, plain_extra);
                    sim_errors++;
                end
                lags      = lagging_seen;
                direction = decide_up ? 1 : decide_down ? -1 : 0;
                leaning   = (acquiring_compared || !lags) ? direction : lean_up ? 1 : lean_down ? -1 : 0;
                count_now = whole_of(plain_fine);
                idle_now  = acquiring_compared && count_now >= -64 && count_now < 64;
                drift_now = plain_drift + (idle_now ? 0 : count_now) - plain_extra * EXTRA_DRIFT;
                if (acquiring_compared)
                    step = (1 << FRACTION_BITS) * ((direction == plain_last && plain_run >= 2) ? ACQUIRE_RUN_STEP : 1);
                else if (lags)
                    step = 1 << FRACTION_BITS;
                else
                    step = (direction != 0) ? 1 : 0;
                fine_now = plain_fine;
                if (plain_engaged && leaning * count_now <= COUNT_LIMIT - ACQUIRE_RUN_STEP)
                    fine_now += leaning * step;
                plain_engaged <= plain_engaged || !acquiring_compared || (direction != 0 && direction == -plain_last);
                if (direction != 0) begin
                    plain_run  <= (direction == plain_last) ? plain_run + 1 : 1;
                    plain_last <= direction;
                end
                plain_steps.push_back(direction);
                if (plain_steps.size() > 32)
                    void'(plain_steps.pop_front());
                plain_net   = 0;
                plain_older = 0;
                for (int i = 0; i < plain_steps.size(); i++)
                    if (i >= plain_steps.size() - 16)
                        plain_net += plain_steps[i];
                    else
                        plain_older += plain_steps[i];
                plain_lag <= (plain_net >= LAG_NET && plain_older >= LAG_NET) ||
                             (plain_net <= -LAG_NET && plain_older <= -LAG_NET);
                plain_fine <= fine_now;
                plain_drift   <= drift_now;
                plain_extra   <= idle_now ? 0 : (drift_now + whole_of(fine_now) >= EXTRA_DRIFT) ? 1 :
                                            (drift_now + whole_of(fine_now) <= -EXTRA_DRIFT) ? -1 : 0;
            end
            if (run && run_before && run_earlier)
                assert (lagging == plain_lagged) else begin
                    $error("rx_cdr_filter: the lag differs from the last 32 decisions' steps");
                    sim_errors++;
                end
            assert (count == whole_of(plain_fine) && fraction == FRACTION_BITS'(plain_fine) &&
                    extra_up == (plain_extra > 0) && extra_down == (plain_extra < 0)) else begin
                $error("rx_cdr_filter: the integral path differs from its plain form");
                sim_errors++;
            end
        end
    end
`endif

endmodule
