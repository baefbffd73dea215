// Error-level search: a sign-sign loop that moves lev_e one code a beat towards the median of the d0 = 1
// samples, by the majority of that beat's error decisions. A settled loop walks a few codes about the median,
// so a 64-beat window passes when the net change is at most 4 codes and the level never reached 0 or 127.
// Once the CDR tracks, the level steps at most once in 8 beats, on the sign of their summed votes, which keeps
// its walk inside the loop latency.
module rx_level (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic       adapt,
    input  logic       slow,
    input  logic       load_seed,
    input  logic [6:0] seed,
    input  logic       override_en,
    input  logic [6:0] override_code,
    input  logic [3:0] d0,
    input  logic [3:0] e,
    output logic [6:0] lev_e,
    output logic       window_pass,
    output logic       at_end
);

    localparam int WINDOW_BEATS = 64;
    localparam int MAX_DRIFT = 4;
    localparam int SLOW_BEATS = 8;

    function automatic logic [2:0] count_ones(input logic [3:0] bits);
        return {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]};
    endfunction

    logic [2:0] above, below;
    logic [6:0] window_start;
    logic [5:0] beat;
    logic       touched_end;
    logic [6:0] drift;
    logic       up, down;

    // slow mode: votes summed over SLOW_BEATS
    logic signed [6:0] slow_sum, slow_total;
    logic [2:0]        slow_beat;

    assign above      = count_ones(d0 & e);
    assign below      = count_ones(d0 & ~e);
    assign slow_total = slow_sum + 7'(above) - 7'(below);
    assign up         = slow ? slow_beat == SLOW_BEATS - 1 && slow_total > 0 : above > below;
    assign down       = slow ? slow_beat == SLOW_BEATS - 1 && slow_total < 0 : below > above;
    assign at_end     = lev_e == 7'd0 || lev_e == 7'd127;
    assign drift      = (lev_e > window_start) ? lev_e - window_start : window_start - lev_e;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            lev_e        <= 7'd64;
            slow_beat    <= '0;
            slow_sum     <= '0;
            window_start <= 7'd64;
            beat         <= '0;
            touched_end  <= 1'b0;
            window_pass  <= 1'b0;
        end else begin
            window_pass <= 1'b0;

            if (override_en)
                lev_e <= override_code;
            else if (load_seed)
                lev_e <= seed;
            else if (adapt && up && lev_e != 7'd127)
                lev_e <= lev_e + 7'd1;
            else if (adapt && down && lev_e != 7'd0)
                lev_e <= lev_e - 7'd1;

            if (!slow || !adapt || slow_beat == SLOW_BEATS - 1) begin
                slow_beat <= '0;
                slow_sum  <= '0;
            end else begin
                slow_beat <= slow_beat + 3'd1;
                slow_sum  <= slow_total;
            end

            // pass test
            if (load_seed || !adapt) begin
                beat         <= '0;
                window_start <= load_seed ? seed : lev_e;
                touched_end  <= 1'b0;
            end else if (beat == WINDOW_BEATS - 1) begin
                beat         <= '0;
                window_start <= lev_e;
                touched_end  <= at_end;
                window_pass  <= drift <= MAX_DRIFT && !touched_end && !at_end;
            end else begin
                beat        <= beat + 6'd1;
                touched_end <= touched_end || at_end;
            end
        end
    end

endmodule
