// Baud-rate Mueller-Muller CDR. Each d0 = 1 sample votes z = (2e - 1)(d1[i] - d1[i-1]); z > 0 means we sample
// late and the code goes down. After every PI update the votes still in the pipeline (taken at the old code) are
// skipped, a few fresh beats are summed with a signed bias, and the sum's sign gives one proportional step of one
// code (while tracking, only a sum beyond a small dead zone moves). The bias is in quarter votes: its fraction is
// carried from window to window, so the mean bias can sit between whole votes. A small integral path adds an occasional
// extra step. The PI is driven through a walker that moves one
// code a clk250 cycle and flips a polarity only in an update of its own, at that side's zero weight.
module rx_cdr (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        run,
    input  logic        integral_en,
    input  logic [3:0]  d0,
    input  logic [3:0]  d1,
    input  logic [3:0]  e,
    input  logic [7:0]  bias,
    input  logic [1:0]  fresh_beats,
    input  logic [2:0]  stale_beats,
    input  logic [1:0]  dead_zone,
    input  logic        jump,
    input  logic        override_en,
    input  logic [5:0]  override_code,
    output logic [15:0] pi_th,
    output logic        pi_pol_i,
    output logic        pi_pol_q,
    output logic [5:0]  code,
    output logic        walking,
    output logic        window_done,
    output logic [6:0]  window_net,
    output logic [6:0]  window_spread,
    output logic [5:0]  integral
);

    localparam int WINDOW_DECISIONS = 16;
    localparam int DRIFT_BITS = 9;

    // votes of one beat
    logic              d1_last;
    logic signed [3:0] beat_vote;

    always_comb begin
        logic previous;
        beat_vote = '0;
        for (int i = 0; i < 4; i++) begin
            previous = (i == 0) ? d1_last : d1[i - 1];
            if (d0[i] && d1[i] != previous)
                beat_vote = (e[i] == d1[i]) ? beat_vote + 4'sd1 : beat_vote - 4'sd1;
        end
    end

    // vote window
    logic [2:0]        skip;
    logic [1:0]        fresh;
    logic signed [5:0] sum;
    logic signed [9:0] total;
    logic signed [9:0] zone;
    logic              last_fresh;
    logic signed [2:0] step;
    logic              decided;

    // bias: whole votes for this window, the remaining quarters carried to the next
    logic signed [9:0] bias_sum, bias_whole;
    logic [1:0]        bias_quarters;

    assign bias_sum   = 10'($signed(bias)) + 10'($signed({1'b0, bias_quarters}));
    assign bias_whole = bias_sum >>> 2;
    assign last_fresh = run && skip == 0 && fresh == fresh_beats - 2'd1;
    assign total      = 10'(sum) + 10'(beat_vote) + bias_whole;

    // integral path
    logic signed [5:0]            integral_next;
    logic signed [DRIFT_BITS:0]   drift, drift_sum;
    logic signed [1:0]            direction;
    logic signed [1:0]            extra;

    // the dead zone applies once the loop tracks, so that acquisition walks out of a flat S-curve quickly
    assign zone      = integral_en ? $signed({8'd0, dead_zone}) : 10'sd0;
    assign direction = (total > zone) ? -2'sd1 : (total < -zone) ? 2'sd1 : 2'sd0;

    always_comb begin
        integral_next = $signed(integral);
        if (direction > 0 && integral_next != 6'sd31)
            integral_next = integral_next + 6'sd1;
        else if (direction < 0 && integral_next != -6'sd32)
            integral_next = integral_next - 6'sd1;
        drift_sum = drift + (DRIFT_BITS + 1)'(integral_next);
        extra     = '0;
        if (integral_en && drift_sum >= (1 <<< (DRIFT_BITS - 1)))
            extra = 2'sd1;
        else if (integral_en && drift_sum <= -(1 <<< (DRIFT_BITS - 1)))
            extra = -2'sd1;
    end

    // PI walker
    logic [5:0] target, target_now, distance, next_code;
    logic       moving, up;
    logic       next_pol_i, next_pol_q, flip_i, flip_q;

    assign target_now = override_en ? override_code : target + 6'($signed(step)) + (jump ? 6'd16 : 6'd0);
    assign distance   = target_now - code;
    assign moving     = distance != 0;
    assign up         = !distance[5];
    assign next_code  = up ? code + 6'd1 : code - 6'd1;

    // polarities of the next code; a side at zero weight there keeps its own
    assign next_pol_i = next_code[5] ^ next_code[4];
    assign next_pol_q = next_code[5];
    assign flip_i     = pi_pol_i != next_pol_i && !(next_code[3:0] == 0 && next_code[4]);
    assign flip_q     = pi_pol_q != next_pol_q && !(next_code[3:0] == 0 && !next_code[4]);

    function automatic logic [15:0] thermometer(input logic [5:0] phase_code);
        logic [4:0] units;
        units = phase_code[4] ? 5'd16 - {1'b0, phase_code[3:0]} : {1'b0, phase_code[3:0]};
        for (int j = 0; j < 16; j++)
            thermometer[j] = j < units;
    endfunction

    assign walking = moving || step != 0;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            pi_th    <= '0;
            pi_pol_i <= 1'b0;
            pi_pol_q <= 1'b0;
            target   <= '0;
        end else begin
            target <= target_now;
            if (moving) begin
                if (flip_i)
                    pi_pol_i <= ~pi_pol_i;
                else if (flip_q)
                    pi_pol_q <= ~pi_pol_q;
                else begin
                    code  <= next_code;
                    pi_th <= thermometer(next_code);
                end
            end
        end
    end

`ifndef SYNTHESIS
    // one PI wire a cycle (DR-6)
    logic [17:0] wires_before;
    logic        wires_known;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n)
            wires_known <= 1'b0;
        else begin
            wires_known  <= 1'b1;
            wires_before <= {pi_th, pi_pol_i, pi_pol_q};
            if (wires_known)
                assert ($countones(wires_before ^ {pi_th, pi_pol_i, pi_pol_q}) <= 1)
                    else $error("rx_cdr: more than one PI control wire changed in one cycle");
        end
    end
`endif

    // loop
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            d1_last  <= 1'b0;
            skip     <= '0;
            fresh    <= '0;
            sum      <= '0;
            step     <= '0;
            integral <= '0;
            drift    <= '0;
            decided  <= 1'b0;
            bias_quarters <= '0;
        end else begin
            d1_last <= d1[3];
            step    <= '0;
            decided <= 1'b0;

            if (moving || !run) begin
                skip  <= stale_beats;
                fresh <= '0;
                sum   <= '0;
            end else if (skip != 0)
                skip <= skip - 3'd1;
            else if (!last_fresh) begin
                fresh <= fresh + 2'd1;
                sum   <= sum + 6'(beat_vote);
            end else begin
                fresh   <= '0;
                sum     <= '0;
                decided <= 1'b1;
                step    <= 3'(direction) + 3'(extra);
                bias_quarters <= bias_sum[1:0];
                if (integral_en) begin
                    integral <= integral_next;
                    drift    <= drift_sum - ((DRIFT_BITS + 1)'(extra) <<< (DRIFT_BITS - 1));
                end
            end

            if (!integral_en) begin
                integral <= '0;
                drift    <= '0;
            end
        end
    end

    // settling statistics over a window of decisions
    logic signed [6:0] position, lowest, highest;
    logic signed [6:0] moved, lowest_now, highest_now;
    logic [4:0]        decisions;

    assign moved       = position + 7'(step);
    assign lowest_now  = (moved < lowest) ? moved : lowest;
    assign highest_now = (moved > highest) ? moved : highest;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            position      <= '0;
            lowest        <= '0;
            highest       <= '0;
            decisions     <= '0;
            window_done   <= 1'b0;
            window_net    <= '0;
            window_spread <= '0;
        end else begin
            window_done <= 1'b0;
            if (!run) begin
                position  <= '0;
                lowest    <= '0;
                highest   <= '0;
                decisions <= '0;
            end else if (decided) begin
                if (decisions == WINDOW_DECISIONS - 1) begin
                    window_done   <= 1'b1;
                    window_net    <= moved;
                    window_spread <= highest_now - lowest_now;
                    position      <= '0;
                    lowest        <= '0;
                    highest       <= '0;
                    decisions     <= '0;
                end else begin
                    position  <= moved;
                    lowest    <= lowest_now;
                    highest   <= highest_now;
                    decisions <= decisions + 5'd1;
                end
            end
        end
    end

endmodule
