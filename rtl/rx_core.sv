// Logic of the receive slice on clk250. The deserialiser outputs are registered once, then feed the word
// assembly, the PRBS7 checker, the offset calibration, the level search and the CDR, which the sequencer runs
// in turn. Every analog control leaves a register, and so does every other output.
module rx_core #(
    parameter logic [6:0] LEVEL_SEED = 7'd88,
    parameter logic [7:0] VOTE_BIAS  = 8'd0
) (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [3:0]  des_d0,
    input  logic [3:0]  des_d1,
    input  logic [3:0]  des_e,
    output logic [15:0] pi_th,
    output logic        pi_pol_i,
    output logic        pi_pol_q,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  lev_e,
    output logic        cal,
    output logic        dcoc_fast,
    output logic [15:0] word,
    output logic        word_clk,
    output logic        locked,
    output logic [7:0]  status,
    output logic [15:0] err_count,
    input  logic [5:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata
);

    logic reset_n;

    rx_reset_sync u_reset (
        .clk250     (clk250),
        .rst_n      (rst_n),
        .rst_n_sync (reset_n)
    );

    // input register
    logic [3:0] d0, d1, e;
    logic [7:0] beat;
    logic [7:0] seq_status;

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            d0 <= '0;
            d1 <= '0;
            e  <= '0;
        end else begin
            d0 <= des_d0;
            d1 <= des_d1;
            e  <= des_e;
        end
    end

    // time order: d0[0], d1[0], d0[1] ... d1[3]
    always_comb
        for (int i = 0; i < 4; i++) begin
            beat[2 * i]     = d0[i];
            beat[2 * i + 1] = d1[i];
        end

    // registers
    logic       restart, reg_clear_count, loopback, prbs_test;
    logic       override_pi, override_trim_d0, override_trim_d1, override_lev_e;
    logic [5:0] pi_code_set;
    logic [6:0] trim_d0_set, trim_d1_set, lev_e_set, level_seed;
    logic [7:0] vote_bias;
    logic [1:0] fresh_beats;
    logic [2:0] stale_beats;
    logic [1:0] dead_zone;
    logic [7:0] timeout_cal, timeout_level, timeout_acquire, timeout_track, timeout_sync;
    logic [7:0] los_ones, los_zeros;
    logic [6:0] lol_net;
    logic [3:0] lol_windows;
    logic [7:0] holdover_limit, dcoc_wait;

    // block outputs
    logic       cal_start, cal_done, cal_pass_d0, cal_pass_d1, trim_held_d0, trim_held_d1;
    logic       level_adapt, level_load_seed, level_done, level_pass, level_at_end;
    logic       level_lost_empty, level_lost_dark;
    logic       cdr_run, cdr_run_next, cdr_integral, level_fast, jump, walking;
    logic       cdr_window_done, cdr_settled, cdr_steady, cdr_runaway, cdr_evident, cdr_streak, cdr_seed;
    logic       evidence, holdover, lagging, rate_valid;
    logic [7:0] rate;
    logic [5:0] pi_code, integral;
    logic       prbs_sync, seq_clear_count;
    logic       in_service, no_signal;
    logic [7:0] restarts;

    rx_regs #(
        .LEVEL_SEED (LEVEL_SEED),
        .VOTE_BIAS  (VOTE_BIAS)
    ) u_regs (
        .clk250           (clk250),
        .rst_n            (reset_n),
        .addr             (addr),
        .wdata            (wdata),
        .we               (we),
        .rdata            (rdata),
        .restart          (restart),
        .clear_count      (reg_clear_count),
        .loopback         (loopback),
        .prbs_test        (prbs_test),
        .override_pi      (override_pi),
        .override_trim_d0 (override_trim_d0),
        .override_trim_d1 (override_trim_d1),
        .override_lev_e   (override_lev_e),
        .pi_code_set      (pi_code_set),
        .trim_d0_set      (trim_d0_set),
        .trim_d1_set      (trim_d1_set),
        .lev_e_set        (lev_e_set),
        .level_seed       (level_seed),
        .vote_bias        (vote_bias),
        .fresh_beats      (fresh_beats),
        .stale_beats      (stale_beats),
        .dead_zone        (dead_zone),
        .timeout_cal      (timeout_cal),
        .timeout_level    (timeout_level),
        .timeout_acquire  (timeout_acquire),
        .timeout_track    (timeout_track),
        .timeout_sync     (timeout_sync),
        .los_ones         (los_ones),
        .los_zeros        (los_zeros),
        .lol_net          (lol_net),
        .lol_windows      (lol_windows),
        .holdover_limit   (holdover_limit),
        .dcoc_wait        (dcoc_wait),
        .status           (seq_status),
        .pi_code          (pi_code),
        .trim_d0          (trim_d0),
        .trim_d1          (trim_d1),
        .lev_e            (lev_e),
        .err_count        (err_count),
        .cal_pass_d0      (cal_pass_d0),
        .cal_pass_d1      (cal_pass_d1),
        .trim_held_d0     (trim_held_d0),
        .trim_held_d1     (trim_held_d1),
        .prbs_sync        (prbs_sync),
        .locked           (locked),
        .no_signal        (no_signal),
        .in_service       (in_service),
        .restarts         (restarts),
        .integral         (integral),
        .evidence         (evidence),
        .holdover         (holdover),
        .lagging          (lagging),
        .rate_valid       (rate_valid),
        .rate             (rate)
    );

    rx_seq u_seq (
        .clk250           (clk250),
        .rst_n            (reset_n),
        .restart          (restart),
        .prbs_test        (prbs_test),
        .timeout_cal      (timeout_cal),
        .timeout_level    (timeout_level),
        .timeout_acquire  (timeout_acquire),
        .timeout_track    (timeout_track),
        .timeout_sync     (timeout_sync),
        .lol_windows      (lol_windows),
        .holdover_limit   (holdover_limit),
        .dcoc_wait        (dcoc_wait),
        .trims_held       (override_trim_d0 && override_trim_d1),
        .cal_done         (cal_done),
        .cal_pass         (cal_pass_d0 && cal_pass_d1),
        .level_done       (level_done),
        .level_pass       (level_pass),
        .level_lost_empty (level_lost_empty),
        .level_lost_dark  (level_lost_dark),
        .level_at_end     (level_at_end),
        .cdr_window_done  (cdr_window_done),
        .cdr_settled      (cdr_settled),
        .cdr_steady       (cdr_steady),
        .cdr_runaway      (cdr_runaway),
        .cdr_evident      (cdr_evident),
        .cdr_streak       (cdr_streak),
        .evidence         (evidence),
        .holdover         (holdover),
        .walking          (walking),
        .prbs_sync        (prbs_sync),
        .cal              (cal),
        .dcoc_fast        (dcoc_fast),
        .cal_start        (cal_start),
        .level_adapt      (level_adapt),
        .level_load_seed  (level_load_seed),
        .cdr_run          (cdr_run),
        .cdr_run_next     (cdr_run_next),
        .cdr_integral     (cdr_integral),
        .cdr_seed         (cdr_seed),
        .level_fast       (level_fast),
        .jump             (jump),
        .locked           (locked),
        .clear_count      (seq_clear_count),
        .in_service       (in_service),
        .no_signal        (no_signal),
        .restarts         (restarts),
        .status           (seq_status)
    );

    // The status port follows the sequencer a cycle late, from registers of its own: the sequencer's state
    // registers drive its whole decode, and the port's receiver outside needs them near the edge (the register
    // port reads the sequencer's status itself)
    always_ff @(posedge clk250 or negedge reset_n)
        if (!reset_n)
            status <= '0;
        else
            status <= seq_status;

    rx_offset_cal u_offset_cal (
        .clk250           (clk250),
        .rst_n            (reset_n),
        .start            (cal_start),
        .d0               (d0),
        .d1               (d1),
        .override_d0      (override_trim_d0),
        .override_d1      (override_trim_d1),
        .override_code_d0 (trim_d0_set),
        .override_code_d1 (trim_d1_set),
        .trim_d0          (trim_d0),
        .trim_d1          (trim_d1),
        .done             (cal_done),
        .pass_d0          (cal_pass_d0),
        .pass_d1          (cal_pass_d1),
        .held_d0          (trim_held_d0),
        .held_d1          (trim_held_d1)
    );

    rx_level u_level (
        .clk250        (clk250),
        .rst_n         (reset_n),
        .adapt         (level_adapt),
        .slow          (!level_fast),
        .hold          (!evidence),
        .load_seed     (level_load_seed),
        .seed          (level_seed),
        .override_en   (override_lev_e),
        .override_code (lev_e_set),
        .des_d0        (des_d0),
        .des_e         (des_e),
        .d0            (d0),
        .e             (e),
        .los_ones      (los_ones),
        .los_zeros     (los_zeros),
        .lev_e         (lev_e),
        .window_done   (level_done),
        .window_pass   (level_pass),
        .lost_empty    (level_lost_empty),
        .lost_dark     (level_lost_dark),
        .at_end        (level_at_end)
    );

    rx_cdr u_cdr (
        .clk250        (clk250),
        .rst_n         (reset_n),
        .run           (cdr_run),
        .run_next      (cdr_run_next),
        .integral_en   (cdr_integral),
        .locked        (locked),
        .seed          (cdr_seed),
        .des_d0        (des_d0),
        .des_d1        (des_d1),
        .des_e         (des_e),
        .d1            (d1),
        .bias          (vote_bias),
        .fresh_beats   (fresh_beats),
        .stale_beats   (stale_beats),
        .dead_zone     (dead_zone),
        .lol_net       (lol_net),
        .jump          (jump),
        .override_en   (override_pi),
        .override_code (pi_code_set),
        .pi_th         (pi_th),
        .pi_pol_i      (pi_pol_i),
        .pi_pol_q      (pi_pol_q),
        .code          (pi_code),
        .walking        (walking),
        .evidence       (evidence),
        .holdover       (holdover),
        .lagging        (lagging),
        .rate_valid     (rate_valid),
        .rate           (rate),
        .window_done    (cdr_window_done),
        .window_settled (cdr_settled),
        .window_steady  (cdr_steady),
        .window_runaway (cdr_runaway),
        .window_evident (cdr_evident),
        .window_streak  (cdr_streak),
        .integral       (integral)
    );

    rx_prbs7 u_prbs7 (
        .clk250      (clk250),
        .rst_n       (reset_n),
        .received    (beat),
        .loopback    (loopback),
        .clear_count (seq_clear_count || reg_clear_count),
        .prbs_sync   (prbs_sync),
        .err_count   (err_count)
    );

    rx_word u_word (
        .clk250   (clk250),
        .rst_n    (reset_n),
        .beat     (beat),
        .word     (word),
        .word_clk (word_clk)
    );

`ifndef SYNTHESIS
    int sim_errors;

    assign sim_errors = u_seq.sim_errors + u_cdr.sim_errors;
`endif

endmodule
