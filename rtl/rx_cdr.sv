// Baud-rate Mueller-Muller CDR: the beat's votes and phase evidence, the loop filter with its integral path, the
// holdover coast, the PI walker and the window statistics. The loop runs in holdover whenever it has no phase
// evidence: the window stands still and the code coasts on the rate learnt while tracking.
module rx_cdr (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        run,
    input  logic        run_next,
    input  logic        integral_en,
    input  logic        locked,
    input  logic        seed,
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
    output logic        evidence,
    output logic        holdover,
    output logic        lagging,
    output logic        rate_valid,
    output logic [7:0]  rate,
    output logic        window_done,
    output logic        window_settled,
    output logic        window_steady,
    output logic        window_runaway,
    output logic        window_evident,
    output logic        window_streak,
    output logic [5:0]  integral
);

    logic [8:0]        vote_is, vote_taken, vote_left;
    logic signed [3:0] vote_value;
    logic              evidence_next, holdover_next;
    logic              stepping, stepping_next, step_up, step_double, step_forward;
    logic              decided, decide_up, decide_down, window_live;
    logic signed [1:0] extra;
    logic signed [8:0] count;
    logic              same, queuing_next, updating;
    logic              coast_up, coast_down, coast_taken;
    logic              window_quiet, streak_restart;

    assign holdover_next = run_next && !evidence_next;

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n)
            holdover <= 1'b0;
        else
            holdover <= holdover_next;

    rx_cdr_votes u_votes (
        .clk250        (clk250),
        .rst_n         (rst_n),
        .run           (run),
        .des_d0        (des_d0),
        .des_d1        (des_d1),
        .des_e         (des_e),
        .d1            (d1),
        .vote_is       (vote_is),
        .vote_taken    (vote_taken),
        .vote_left     (vote_left),
        .vote_value    (vote_value),
        .evidence      (evidence),
        .evidence_next (evidence_next)
    );

    rx_cdr_filter u_filter (
        .clk250        (clk250),
        .rst_n         (rst_n),
        .run           (run),
        .run_next      (run_next),
        .integral_en   (integral_en),
        .locked        (locked),
        .holdover_next (holdover_next),
        .vote_is       (vote_is),
        .vote_taken    (vote_taken),
        .vote_left     (vote_left),
        .vote_value    (vote_value),
        .bias          (bias),
        .fresh_beats   (fresh_beats),
        .stale_beats   (stale_beats),
        .dead_zone     (dead_zone),
        .override_en   (override_en),
        .queuing_next  (queuing_next),
        .updating      (updating),
        .same          (same),
        .window_done   (window_done),
        .window_quiet  (window_quiet),
        .stepping      (stepping),
        .stepping_next (stepping_next),
        .step_up       (step_up),
        .step_double   (step_double),
        .step_forward  (step_forward),
        .decided       (decided),
        .decide_up     (decide_up),
        .decide_down   (decide_down),
        .extra         (extra),
        .window_live   (window_live),
        .count         (count),
        .lagging       (lagging),
        .integral      (integral)
    );

    rx_cdr_coast u_coast (
        .clk250         (clk250),
        .rst_n          (rst_n),
        .run            (run),
        .integral_en    (integral_en),
        .holdover       (holdover),
        .evidence       (evidence),
        .override_en    (override_en),
        .decided        (decided && !override_en),
        .count          (count),
        .streak_restart (streak_restart),
        .seed           (seed),
        .coast_taken    (coast_taken),
        .coast_up       (coast_up),
        .coast_down     (coast_down),
        .rate_valid     (rate_valid),
        .rate           (rate)
    );

    rx_pi_walker u_walker (
        .clk250        (clk250),
        .rst_n         (rst_n),
        .stepping      (stepping),
        .step_up       (step_up),
        .step_double   (step_double),
        .step_forward  (step_forward),
        .jump          (jump),
        .override_en   (override_en),
        .override_code (override_code),
        .coast_up      (coast_up),
        .coast_down    (coast_down),
        .coast_taken   (coast_taken),
        .pi_th         (pi_th),
        .pi_pol_i      (pi_pol_i),
        .pi_pol_q      (pi_pol_q),
        .code          (code),
        .same          (same),
        .queuing_next  (queuing_next),
        .updating      (updating),
        .walking       (walking)
    );

    rx_cdr_stats u_stats (
        .clk250         (clk250),
        .rst_n          (rst_n),
        .run            (run),
        .integral_en    (integral_en),
        .decided        (decided),
        .decide_up      (decide_up),
        .decide_down    (decide_down),
        .extra          (extra),
        .override_en    (override_en),
        .evidence       (evidence),
        .lol_net        (lol_net),
        .window_done    (window_done),
        .window_settled (window_settled),
        .window_steady  (window_steady),
        .window_runaway (window_runaway),
        .window_quiet   (window_quiet),
        .window_evident (window_evident),
        .window_streak  (window_streak),
        .streak_restart (streak_restart)
    );

`ifndef SYNTHESIS
    int sim_errors;

    assign sim_errors = u_filter.sim_errors + u_walker.sim_errors;
`endif

endmodule
