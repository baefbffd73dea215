// Training sequencer: offset calibration, level search with the PI held, CDR acquisition with the level still
// adapting, tracking with the integral path on, then PRBS sync and locked. Every state ends on its own pass test
// or on its time-out (register value x 64 clk250 cycles). A failure retries up to three times, each time walking
// the PI 16 codes on and seeding the level afresh, then the sequencer stops and status keeps the failed state.
module rx_seq (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [7:0] timeout_cal,
    input  logic [7:0] timeout_level,
    input  logic [7:0] timeout_acquire,
    input  logic [7:0] timeout_track,
    input  logic [7:0] timeout_sync,
    input  logic       cal_done,
    input  logic       cal_pass,
    input  logic       level_window_pass,
    input  logic       level_at_end,
    input  logic       cdr_window_done,
    input  logic [6:0] cdr_window_net,
    input  logic [6:0] cdr_window_spread,
    input  logic       walking,
    input  logic       prbs_sync,
    output logic       cal,
    output logic       cal_start,
    output logic       level_adapt,
    output logic       level_load_seed,
    output logic       cdr_run,
    output logic       cdr_integral,
    output logic       jump,
    output logic       locked,
    output logic       clear_count,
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
    localparam int MAX_NET = 2;
    localparam int MAX_SPREAD = 2;

    logic [2:0]  state, resume, failed_state;
    logic [1:0]  retries;
    logic [13:0] elapsed;
    logic [7:0]  timeout;
    logic        timed_out;
    logic        passed, failed;
    logic [6:0]  net_size;

    always_comb begin
        case (state)
            CAL:     timeout = timeout_cal;
            LEVEL:   timeout = timeout_level;
            ACQUIRE: timeout = timeout_acquire;
            TRACK:   timeout = timeout_track;
            SYNC:    timeout = timeout_sync;
            default: timeout = 8'hff;
        endcase
    end

    assign timed_out = elapsed >= {timeout, 6'd0};
    assign net_size  = cdr_window_net[6] ? -cdr_window_net : cdr_window_net;

    // pass and fail tests of the state
    always_comb begin
        passed = 1'b0;
        failed = 1'b0;
        case (state)
            CAL: begin
                passed = cal_done && cal_pass;
                failed = (cal_done && !cal_pass) || timed_out;
            end
            LEVEL: begin
                passed = level_window_pass;
                failed = level_at_end || timed_out;
            end
            ACQUIRE: begin
                passed = cdr_window_done && net_size <= MAX_NET;
                failed = level_at_end || timed_out;
            end
            TRACK: begin
                passed = cdr_window_done && net_size <= MAX_NET && cdr_window_spread <= MAX_SPREAD;
                failed = level_at_end || timed_out;
            end
            SYNC: begin
                passed = prbs_sync;
                failed = level_at_end || timed_out;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            resume          <= CAL;
            failed_state    <= START;
            retries         <= '0;
            elapsed         <= '0;
            cal             <= 1'b0;
            cal_start       <= 1'b0;
            level_adapt     <= 1'b0;
            level_load_seed <= 1'b0;
            cdr_run         <= 1'b0;
            cdr_integral    <= 1'b0;
            jump            <= 1'b0;
            locked          <= 1'b0;
            clear_count     <= 1'b0;
        end else begin
            cal_start       <= 1'b0;
            level_load_seed <= 1'b0;
            jump            <= 1'b0;
            clear_count     <= 1'b0;
            elapsed         <= (elapsed == 14'h3fff) ? elapsed : elapsed + 14'd1;

            if (restart) begin
                state        <= START;
                resume       <= CAL;
                failed_state <= START;
                retries      <= '0;
                cal          <= 1'b0;
                level_adapt  <= 1'b0;
                cdr_run      <= 1'b0;
                cdr_integral <= 1'b0;
                locked       <= 1'b0;
            end else if (failed) begin
                failed_state <= state;
                elapsed      <= '0;
                cal          <= 1'b0;
                level_adapt  <= 1'b0;
                cdr_run      <= 1'b0;
                cdr_integral <= 1'b0;
                if (retries == RETRIES)
                    state <= STOPPED;
                else begin
                    retries         <= retries + 2'd1;
                    jump            <= 1'b1;
                    level_load_seed <= 1'b1;
                    resume          <= (state == CAL) ? CAL : LEVEL;
                    state           <= START;
                end
            end else begin
                case (state)
                    START:
                        if (!walking && !jump) begin
                            elapsed <= '0;
                            state   <= resume;
                            if (resume == CAL) begin
                                cal       <= 1'b1;
                                cal_start <= 1'b1;
                            end else
                                level_adapt <= 1'b1;
                        end
                    CAL:
                        if (passed) begin
                            elapsed         <= '0;
                            cal             <= 1'b0;
                            level_load_seed <= 1'b1;
                            level_adapt     <= 1'b1;
                            state           <= LEVEL;
                        end
                    LEVEL:
                        if (passed) begin
                            elapsed <= '0;
                            cdr_run <= 1'b1;
                            state   <= ACQUIRE;
                        end
                    ACQUIRE:
                        if (passed) begin
                            elapsed      <= '0;
                            cdr_integral <= 1'b1;
                            state        <= TRACK;
                        end
                    TRACK:
                        if (passed) begin
                            elapsed <= '0;
                            state   <= SYNC;
                        end
                    SYNC:
                        if (passed) begin
                            locked      <= 1'b1;
                            clear_count <= 1'b1;
                            retries     <= '0;
                            state       <= LOCKED;
                        end
                    LOCKED:
                        if (!prbs_sync) begin
                            elapsed <= '0;
                            locked  <= 1'b0;
                            state   <= SYNC;
                        end
                    default: ;
                endcase
            end
        end
    end

    assign status = {retries, failed_state, state};

endmodule
