// Training sequencer: offset calibration, level search with the PI held, CDR acquisition with the level still
// adapting, tracking with the dead zone on and the integral path's small steps, then PRBS sync and locked, each
// state ending on its own pass test or on its time-out (register value x 64 clk250 cycles). A failure retries up to
// three times, walking the PI 16 codes on and seeding the level afresh, and then stops. Once locked the lane is in
// service: only a loss of signal or of lock (or, in PRBS test mode, of the checker's sync) drops locked and trains
// again from the level search, with no retry counted, and a dark lane waits there. The level, acquire and track
// states wait without phase evidence (their time-outs stand still), track passes only on the CDR's streak, and in
// service a holdover longer than its limit counts as a loss. Within the cal state each change of cal is followed
// by a wait of dcoc_wait x 64 cycles with dcoc_fast high, while the DCOC settles, before the search and before the
// level search. The time-out's counter times each wait and is loaded afresh for the search.
module rx_seq (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       prbs_test,
    input  logic [7:0] timeout_cal,
    input  logic [7:0] timeout_level,
    input  logic [7:0] timeout_acquire,
    input  logic [7:0] timeout_track,
    input  logic [7:0] timeout_sync,
    input  logic [3:0] lol_windows,
    input  logic [7:0] holdover_limit,
    input  logic [7:0] dcoc_wait,
    input  logic       trims_held,
    input  logic       cal_done,
    input  logic       cal_pass,
    input  logic       level_done,
    input  logic       level_pass,
    input  logic       level_lost_empty,
    input  logic       level_lost_dark,
    input  logic       level_at_end,
    input  logic       cdr_window_done,
    input  logic       cdr_settled,
    input  logic       cdr_steady,
    input  logic       cdr_runaway,
    input  logic       cdr_evident,
    input  logic       cdr_streak,
    input  logic       evidence,
    input  logic       holdover,
    input  logic       walking,
    input  logic       prbs_sync,
    output logic       cal,
    output logic       dcoc_fast,
    output logic       cal_start,
    output logic       level_adapt,
    output logic       level_load_seed,
    output logic       cdr_run,
    output logic       cdr_run_next,
    output logic       cdr_integral,
    output logic       cdr_seed,
    // cdr_integral (the CDR tracks: dead zone and the integral path's tracking gain) complemented, in a register of
    // its own for the level search: cdr_integral drives the CDR's window and integral path across the block, and the
    // level's step read it through buffers in the last stretch of its cycle. Held complemented so that synthesis does
    // not merge the two registers.
    output logic       level_fast,
    output logic       jump,
    output logic       locked,
    output logic       clear_count,
    output logic       in_service,
    output logic       no_signal,
    output logic [7:0] restarts,
    output logic [7:0] status
);

    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] CAL     = 3'd1;
    localparam logic [2:0] LEVEL   = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] SYNC    = 3'd5;
    localparam logic [2:0] LOCKED  = 3'd6;
    localparam logic [2:0] STOPPED = 3'd7;

    localparam int RETRIES = 3;

    logic [2:0] state, resume, failed_state;
    logic [7:0] in_state;
    logic [1:0] retries;
    logic [5:0] prescale;
    logic [7:0] units;
    logic       entered, loading, expired;
    logic [7:0] limit;
    logic       passed, failed, lost, runaway_lost, resynced, ready;
    logic       searched, level_end;
    logic [3:0] runaways;
    logic       runaway_limit, restarted;
    logic       counting, held_too_long;
    logic [7:0] hold_prescale, hold_units;
    logic       no_wait;
    // which DCOC wait runs, the one before the search (cal high) or the one after it, kept beside dcoc_fast and
    // cal so that the cal state's branches read one register each
    logic       first_wait, second_wait;

    // the events of a state, registered
    logic       pass_event, fail_event, loss_event, resync_event, ready_event, window_event, runaway_event;
    logic       current;

    function automatic logic [7:0] timeout_of(input logic [7:0] one_hot);
        return ({8{one_hot[CAL]}} & timeout_cal) | ({8{one_hot[LEVEL]}} & timeout_level) |
               ({8{one_hot[ACQUIRE]}} & timeout_acquire) | ({8{one_hot[TRACK]}} & timeout_track) |
               ({8{one_hot[SYNC]}} & timeout_sync) |
               ({8{one_hot[START] || one_hot[LOCKED] || one_hot[STOPPED]}} & 8'hff);
    endfunction

    assign runaway_lost  = cdr_window_done && cdr_runaway && runaway_limit;
    assign resynced      = prbs_test && !prbs_sync;
    assign ready         = !walking && !jump;

    // A done that comes with cal_start, or during the wait before it, is the end of the search that a restart
    // cut short. The level's end flag still shows the old level on the cycle of a reseed; the level masks the cycle
    // after it.
    assign searched  = cal_done && !cal_start && !dcoc_fast;
    assign level_end = level_at_end && !level_load_seed;

    // Signal loss: d0 = 1 samples all under a level that has settled, or d0 = 0 samples above it, which no eye
    // allows. The level search itself judges only the second, since it may start above a small signal.
    assign lost = (in_state[LEVEL] && level_done && level_lost_dark) ||
                  ((in_state[ACQUIRE] || in_state[TRACK] || in_state[SYNC]) && level_done &&
                   (level_lost_dark || level_lost_empty)) ||
                  (in_state[LOCKED] && (level_end || (level_done && (level_lost_dark || level_lost_empty))));

    // pass and fail tests of the state. In service and outside PRBS test mode the track test has already
    // passed, so sync waits for nothing.
    assign passed = (in_state[CAL] && searched && cal_pass) ||
                    (in_state[LEVEL] && level_done && level_pass) ||
                    (in_state[ACQUIRE] && cdr_window_done && cdr_settled && cdr_evident) ||
                    (in_state[TRACK] && cdr_window_done && cdr_streak) ||
                    (in_state[SYNC] && (prbs_sync || (in_service && !prbs_test)));
    assign failed = (in_state[CAL] && ((searched && !cal_pass) || (expired && !dcoc_fast))) ||
                    (in_state[LEVEL] && (level_end || (expired && !lost))) ||
                    ((in_state[ACQUIRE] || in_state[TRACK] || in_state[SYNC]) && (level_end || expired));

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            pass_event    <= 1'b0;
            fail_event    <= 1'b0;
            loss_event    <= 1'b0;
            resync_event  <= 1'b0;
            ready_event   <= 1'b0;
            window_event  <= 1'b0;
            runaway_event <= 1'b0;
        end else begin
            pass_event    <= passed;
            fail_event    <= failed;
            loss_event    <= lost || (in_state[LOCKED] && (runaway_lost || held_too_long));
            resync_event  <= resynced;
            ready_event   <= ready;
            window_event  <= cdr_window_done;
            runaway_event <= cdr_runaway;
        end
    end

    // The CDR runs from the level search's pass to the next failure, loss or restart. Its next value is an output
    // too, so that the CDR can register what its window needs from it a cycle ahead.
    always_comb begin
        cdr_run_next = cdr_run;
        if (restart || (!entered && (fail_event || loss_event)))
            cdr_run_next = 1'b0;
        else if (!entered && state == LEVEL && pass_event)
            cdr_run_next = 1'b1;
    end

    // An event acts once, in the state that judged it: every change of state sets entered for a cycle, and the
    // time-out starts afresh two cycles later
    assign current = !entered;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            in_state        <= 8'd1 << START;
            resume          <= CAL;
            failed_state    <= START;
            retries         <= '0;
            prescale        <= '0;
            units           <= '0;
            counting        <= 1'b1;
            hold_prescale   <= '0;
            hold_units      <= '0;
            held_too_long   <= 1'b0;
            cdr_seed        <= 1'b0;
            limit           <= '0;
            entered         <= 1'b0;
            loading         <= 1'b0;
            expired         <= 1'b0;
            runaways        <= '0;
            cal             <= 1'b0;
            dcoc_fast       <= 1'b0;
            first_wait      <= 1'b0;
            second_wait     <= 1'b0;
            no_wait         <= 1'b1;
            cal_start       <= 1'b0;
            level_adapt     <= 1'b0;
            level_load_seed <= 1'b0;
            cdr_run         <= 1'b0;
            cdr_integral    <= 1'b0;
            level_fast      <= 1'b1;
            jump            <= 1'b0;
            locked          <= 1'b0;
            clear_count     <= 1'b0;
            in_service      <= 1'b0;
            no_signal       <= 1'b0;
            restarts        <= '0;
            restarted       <= 1'b0;
            runaway_limit   <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            restarted <= 1'b0;
            cdr_seed  <= 1'b0;
            cdr_run   <= cdr_run_next;
            counting  <= evidence || !(in_state[LEVEL] || in_state[ACQUIRE] || in_state[TRACK]);

            // Both trims held leave nothing to calibrate, so the cal state then ends at once as before
            no_wait <= dcoc_wait == 0 || trims_held;

            // holdover in service, in units of 256 cycles against its limit
            if (!holdover || !in_state[LOCKED]) begin
                hold_prescale <= '0;
                hold_units    <= '0;
            end else begin
                hold_prescale <= hold_prescale + 8'd1;
                if (hold_prescale == 8'hff && hold_units != 8'hff)
                    hold_units <= hold_units + 8'd1;
            end
            held_too_long <= holdover_limit != 0 && hold_units >= holdover_limit;

            // the count of runaway windows against its register, and the restart count, a cycle late
            runaway_limit <= lol_windows != 0 && runaways >= lol_windows - 4'd1;
            if (restarted && restarts != 8'hff)
                restarts <= restarts + 8'd1;
            level_load_seed <= 1'b0;
            jump            <= 1'b0;
            clear_count     <= 1'b0;
            entered         <= 1'b0;

            // time-out: a down count in units of 64 cycles, loaded two cycles after a state is entered from the
            // state's register, which is picked the cycle before. Each start and end of a DCOC wait counts as an
            // entry, and the wait is timed from its own register.
            if (counting)
                prescale <= prescale + 6'd1;
            loading  <= entered;
            limit    <= dcoc_fast ? dcoc_wait : timeout_of(in_state);
            if (loading) begin
                prescale <= '0;
                units    <= limit;
                expired  <= limit == 0;
            end else if (counting && prescale == 6'd63 && units != 0) begin
                units   <= units - 8'd1;
                expired <= units == 8'd1;
            end

            if (level_done)
                no_signal <= lost;

            if (restart) begin
                state        <= START;
                in_state     <= 8'd1 << START;
                resume       <= CAL;
                failed_state <= START;
                retries      <= '0;
                entered      <= 1'b1;
                expired      <= 1'b0;
                cal          <= 1'b0;
                dcoc_fast    <= 1'b0;
                first_wait   <= 1'b0;
                second_wait  <= 1'b0;
                level_adapt  <= 1'b0;
                cdr_integral <= 1'b0;
                level_fast   <= 1'b1;
                locked       <= 1'b0;
                in_service   <= 1'b0;
                no_signal    <= 1'b0;
                restarts     <= '0;
            end else if (current && fail_event) begin
                failed_state <= state;
                entered      <= 1'b1;
                expired      <= 1'b0;
                cal          <= 1'b0;
                dcoc_fast    <= 1'b0;
                first_wait   <= 1'b0;
                second_wait  <= 1'b0;
                level_adapt  <= 1'b0;
                cdr_integral <= 1'b0;
                level_fast   <= 1'b1;
                if (retries == RETRIES) begin
                    state    <= STOPPED;
                    in_state <= 8'd1 << STOPPED;
                end else begin
                    retries         <= retries + 2'd1;
                    jump            <= 1'b1;
                    level_load_seed <= 1'b1;
                    resume          <= (state == CAL) ? CAL : LEVEL;
                    state           <= START;
                    in_state        <= 8'd1 << START;
                end
            end else if (current && loss_event) begin
                // train again from the level search, with the PI where it is
                entered         <= 1'b1;
                expired         <= 1'b0;
                level_load_seed <= 1'b1;
                level_adapt     <= 1'b1;
                cdr_integral    <= 1'b0;
                level_fast      <= 1'b1;
                state           <= LEVEL;
                in_state        <= 8'd1 << LEVEL;
                if (state == LOCKED) begin
                    locked    <= 1'b0;
                    restarted <= 1'b1;
                end
            end else if (current) begin
                case (state)
                    START:
                        if (ready_event) begin
                            entered  <= 1'b1;
                            expired  <= 1'b0;
                            state    <= resume;
                            in_state <= 8'd1 << resume;
                            if (resume == CAL) begin
                                cal       <= 1'b1;
                                cal_start <= no_wait;
                                dcoc_fast <= !no_wait;
                                first_wait <= !no_wait;
                            end else
                                level_adapt <= 1'b1;
                        end
                    CAL:
                        // the search starts after the first wait, and the level search after the second
                        if (first_wait && expired) begin
                            entered    <= 1'b1;
                            expired    <= 1'b0;
                            dcoc_fast  <= 1'b0;
                            first_wait <= 1'b0;
                            cal_start  <= 1'b1;
                        end else if (!dcoc_fast && pass_event && !no_wait) begin
                            entered     <= 1'b1;
                            expired     <= 1'b0;
                            cal         <= 1'b0;
                            dcoc_fast   <= 1'b1;
                            second_wait <= 1'b1;
                        end else if (second_wait ? expired : !dcoc_fast && pass_event) begin
                            entered         <= 1'b1;
                            expired         <= 1'b0;
                            cal             <= 1'b0;
                            dcoc_fast       <= 1'b0;
                            second_wait     <= 1'b0;
                            level_load_seed <= 1'b1;
                            level_adapt     <= 1'b1;
                            state           <= LEVEL;
                            in_state        <= 8'd1 << LEVEL;
                        end
                    LEVEL:
                        if (pass_event) begin
                            entered  <= 1'b1;
                            expired  <= 1'b0;
                            state    <= ACQUIRE;
                            in_state <= 8'd1 << ACQUIRE;
                        end
                    ACQUIRE:
                        if (pass_event) begin
                            entered      <= 1'b1;
                            expired      <= 1'b0;
                            cdr_integral <= 1'b1;
                            level_fast   <= 1'b0;
                            state        <= TRACK;
                            in_state     <= 8'd1 << TRACK;
                        end
                    TRACK:
                        if (pass_event) begin
                            entered  <= 1'b1;
                            expired  <= 1'b0;
                            cdr_seed <= 1'b1;
                            if (in_service && !prbs_test) begin
                                locked   <= 1'b1;
                                retries  <= '0;
                                runaways <= '0;
                                state    <= LOCKED;
                                in_state <= 8'd1 << LOCKED;
                            end else begin
                                state    <= SYNC;
                                in_state <= 8'd1 << SYNC;
                            end
                        end
                    SYNC:
                        if (pass_event) begin
                            entered  <= 1'b1;
                            expired  <= 1'b0;
                            locked   <= 1'b1;
                            retries  <= '0;
                            runaways <= '0;
                            state    <= LOCKED;
                            in_state <= 8'd1 << LOCKED;
                            if (!in_service) begin
                                in_service  <= 1'b1;
                                clear_count <= 1'b1;
                            end
                        end
                    LOCKED: begin
                        if (window_event)
                            runaways <= runaway_event ? runaways + 4'd1 : 4'd0;
                        if (resync_event) begin
                            entered  <= 1'b1;
                            expired  <= 1'b0;
                            locked   <= 1'b0;
                            state    <= SYNC;
                            in_state <= 8'd1 << SYNC;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    assign status = {retries, failed_state, state};

`ifndef SYNTHESIS
    int sim_errors = 0;

    always_ff @(posedge clk250)
        if (rst_n)
            assert (level_fast == !cdr_integral) else begin
                $error("rx_seq: level_fast differs from cdr_integral");
                sim_errors++;
            end

    always_ff @(posedge clk250)
        if (rst_n)
            assert (first_wait == (dcoc_fast && cal) && second_wait == (dcoc_fast && !cal)) else begin
                $error("rx_seq: the wait's registers differ from dcoc_fast and cal");
                sim_errors++;
            end
`endif

endmodule
