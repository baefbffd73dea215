// Window statistics of the loop, 16 decisions a window: the net move and the spread of the code, from which the
// sequencer judges acquisition, tracking and loss of lock, and the tracking streak. A window counts as evident when
// the loop had phase evidence on every beat of it; the streak adds up the beats of balanced evident windows in a
// row, a window without evidence neither extends nor breaks it, and track may pass once it spans STREAK_BEATS
// with the code's proportional steps netting at most STREAK_NET over it, which a rate not yet learnt can't give.
module rx_cdr_stats (
    input  logic              clk250,
    input  logic              rst_n,
    input  logic              run,
    input  logic              integral_en,
    input  logic              decided,
    input  logic              decide_up,
    input  logic              decide_down,
    input  logic signed [1:0] extra,
    input  logic              override_en,
    input  logic              evidence,
    input  logic [6:0]        lol_net,
    output logic              window_done,
    output logic              window_settled,
    output logic              window_steady,
    output logic              window_runaway,
    output logic              window_quiet,
    output logic              window_evident,
    output logic              window_streak,
    output logic              streak_restart
);

    localparam int WINDOW_DECISIONS = 16;
    localparam int SETTLED_NET = 2;
    localparam int STREAK_BEATS = 200;
    localparam int STREAK_NET = 3;

    // One stage a step (decisions come at least two cycles apart, so each sum has a cycle to settle before it is
    // committed): the position after each decision's step with its distances above the window's lowest and below
    // its highest position, then the net move and the distances at the window's end, then the net's size, then
    // the tests of the net and of the spread (at most 2 codes in the track state). A held PI counts every step as
    // zero (DR-25).
    logic [3:0]        decisions;
    logic signed [2:0] counted_step, phase_step, phase_back;
    logic              counted, first_counted, last_counted;
    logic signed [6:0] position, net, net_size, phase_position, phase_net;
    logic signed [6:0] above_lowest, below_highest;
    logic signed [6:0] position_sum, phase_sum, raised, lowered;
    logic signed [6:0] gap_low, gap_high;
    logic              summed, last_summed, committed, last_committed, net_ready, sized, compared;
    logic              high_greater, high_equal, low_greater, settled, steady, quiet;
    logic              evident_so_far, evident;

    assign window_quiet = quiet;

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

    // evidence on every beat from the window's first decision to its last
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            evident_so_far <= 1'b0;
            evident        <= 1'b0;
            window_evident <= 1'b0;
        end else begin
            if (counted && first_counted)
                evident_so_far <= evidence;
            else
                evident_so_far <= evident_so_far && evidence;
            if (committed && last_committed)
                evident <= evident_so_far && evidence;
            window_evident <= evident;
        end
    end

    // The streak of balanced evident windows while tracking: its evident beats are counted as they come, and each
    // evident window's end either keeps the streak, restarts it or, once it spans STREAK_BEATS, ends it, passing
    // when its net is small. The count stands still on beats without evidence.
    logic [8:0]        streak;
    logic signed [6:0] streak_net, net_after;
    logic              tracking_before, balanced, streak_full, net_small;

    assign balanced    = settled;
    assign streak_full = streak >= STREAK_BEATS;
    assign net_small   = net_after >= -STREAK_NET && net_after <= STREAK_NET;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            streak          <= '0;
            streak_net      <= '0;
            net_after       <= '0;
            window_streak   <= 1'b0;
            streak_restart  <= 1'b0;
            tracking_before <= 1'b0;
        end else begin
            tracking_before <= run && integral_en;
            // the streak's net with this window's, summed once the window's net is in (a few cycles before compared)
            net_after       <= streak_net + phase_net;
            streak_restart  <= (run && integral_en && !tracking_before) ||
                               (compared && evident && (!balanced || (streak_full && !net_small)));

            if (!run || !integral_en) begin
                streak        <= '0;
                streak_net    <= '0;
                window_streak <= 1'b0;
            end else if (compared && evident) begin
                window_streak <= balanced && streak_full && net_small;
                if (!balanced || streak_full) begin
                    streak     <= '0;
                    streak_net <= '0;
                end else begin
                    streak     <= streak + 9'(evidence);
                    streak_net <= net_after;
                end
            end else begin
                window_streak <= 1'b0;
                if (evidence && !streak_full)
                    streak <= streak + 9'd1;
            end
        end
    end

endmodule
