// Holdover on the learnt rate. While the loop tracks with phase evidence we add up the integral count over blocks
// of 128 beats, which is the code the integral path moved in the block in 1/512 of a code, so a block's sum is a
// rate per beat that needs no division. The copy is seeded at the tracking pass from the last block of the streak,
// and in service a block that leaves the copy by more than RELOAD reloads it. In holdover the loop takes no
// decision and we coast on the copy: it is added up every beat, and each carry out of 16 bits asks the walker for
// one code. A carry through more than four bits does not fit the cycle at the slow corner, so every sum is kept
// as four nibbles, each a cycle behind the one below it with that one's carry.
module rx_cdr_coast (
    input  logic              clk250,
    input  logic              rst_n,
    input  logic              run,
    input  logic              integral_en,
    input  logic              holdover,
    input  logic              evidence,
    input  logic              override_en,
    input  logic              decided,
    input  logic signed [8:0] count,
    input  logic              streak_restart,
    input  logic              seed,
    input  logic              coast_taken,
    output logic              coast_up,
    output logic              coast_down,
    output logic              rate_valid,
    output logic [7:0]        rate
);

    localparam int BLOCK_BEATS = 128;
    localparam int RELOAD = 32;
    localparam int NIBBLES = 4;

    // Blocks of evident beats while tracking, restarted with the streak. A block closes on the input side at a
    // beat, and nibble i takes its part of the block's sum i cycles later, when the inputs up to that beat and
    // their carries have reached it; it then starts the next block from zero.
    logic               measuring, restarting, have_block, block_done;
    logic [6:0]         block_beats;
    logic [15:0]        addend;
    logic [NIBBLES - 1:0] closing, carry;
    logic [3:0]         sum [NIBBLES];
    logic signed [15:0] block_value, copy;

    // nibble i of the addend that entered i cycles ago, and whether nibble i closes its block now
    logic [3:0] pipe [1:NIBBLES - 1][1:NIBBLES - 1];

    function automatic logic [3:0] nibble_in(input int i);
        return pipe[i][i];
    endfunction

    function automatic logic closing_at(input int i);
        return (i == 0) ? block_beats == 7'(BLOCK_BEATS - 1) : closing[i - 1];
    endfunction

    assign measuring  = run && integral_en && evidence && !holdover && !override_en;
    assign restarting = !measuring || streak_restart;
    assign addend     = decided ? 16'($signed(count)) : 16'd0;
    assign rate       = copy[15:8];

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            block_beats <= '0;
            closing     <= '0;
            carry       <= '0;
            block_done  <= 1'b0;
            block_value <= '0;
            have_block  <= 1'b0;
            for (int i = 0; i < NIBBLES; i++)
                sum[i] <= '0;
        end else if (restarting) begin
            block_beats <= '0;
            closing     <= '0;
            carry       <= '0;
            block_done  <= 1'b0;
            have_block  <= have_block && !streak_restart && run;
            for (int i = 0; i < NIBBLES; i++)
                sum[i] <= '0;
        end else begin
            block_beats <= block_beats + 7'd1;
            closing     <= {closing[NIBBLES - 2:0], block_beats == 7'(BLOCK_BEATS - 1)};
            block_done  <= closing[NIBBLES - 1];
            if (closing[NIBBLES - 1])
                have_block <= 1'b1;

            for (int i = 0; i < NIBBLES; i++) begin
                logic [4:0] total;
                total    = {1'b0, sum[i]} + {1'b0, (i == 0) ? addend[3:0] : nibble_in(i)} +
                           5'((i == 0) ? 1'b0 : carry[i - 1]);
                carry[i] <= total[4];
                if (closing_at(i)) begin
                    block_value[4 * i +: 4] <= total[3:0];
                    sum[i]                  <= '0;
                end else
                    sum[i] <= total[3:0];
            end
        end
    end

    // the addend's upper nibbles on their way
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            for (int i = 1; i < NIBBLES; i++)
                for (int d = 1; d < NIBBLES; d++)
                    pipe[i][d] <= '0;
        end else
            for (int i = 1; i < NIBBLES; i++) begin
                pipe[i][1] <= restarting ? 4'd0 : addend[4 * i +: 4];
                for (int d = 2; d < NIBBLES; d++)
                    pipe[i][d] <= restarting ? 4'd0 : pipe[i][d - 1];
            end

    // The copy: seeded at the tracking pass, reloaded from a block that differs from it by more than RELOAD. The
    // difference is taken a nibble a cycle after each block, from copies of the two that shift down a nibble at a
    // time, the borrow registered between them.
    logic [15:0]      difference, minuend, subtrahend;
    logic             borrow, reload;
    logic [NIBBLES:0] subtracting;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            copy        <= '0;
            rate_valid  <= 1'b0;
            difference  <= '0;
            minuend     <= '0;
            subtrahend  <= '0;
            borrow      <= 1'b0;
            subtracting <= '0;
        end else begin
            subtracting <= {subtracting[NIBBLES - 1:0], block_done && rate_valid && !seed};
            if (block_done) begin
                minuend    <= block_value;
                subtrahend <= copy;
                borrow     <= 1'b0;
            end else if (|subtracting[NIBBLES - 1:0]) begin
                logic [4:0] part;
                part       = {1'b0, minuend[3:0]} - {1'b0, subtrahend[3:0]} - 5'(borrow);
                difference <= {part[3:0], difference[15:4]};
                borrow     <= part[4];
                minuend    <= minuend >> 4;
                subtrahend <= subtrahend >> 4;
            end
            if (!run) begin
                copy       <= '0;
                rate_valid <= 1'b0;
            end else if (seed) begin
                copy       <= have_block ? block_value : 16'sd0;
                rate_valid <= have_block;
            end else if (reload)
                copy <= block_value;
        end
    end

    // more than RELOAD either way
    assign reload = subtracting[NIBBLES] && rate_valid &&
                    ($signed(difference) > RELOAD || $signed(difference) < -RELOAD);

    // Coasting: the copy added up every beat of holdover. A carry out of the top nibble is a code up for a positive
    // copy; for a negative one, a missing carry is a code down.
    logic [3:0]           coasted [NIBBLES];
    logic [NIBBLES - 1:0] coast_carry;
    logic signed [2:0]    pending;

    assign coast_up   = pending > 0;
    assign coast_down = pending < 0;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            coast_carry <= '0;
            pending     <= '0;
            for (int i = 0; i < NIBBLES; i++)
                coasted[i] <= '0;
        end else if (!holdover || !rate_valid) begin
            coast_carry <= '0;
            pending     <= '0;
            for (int i = 0; i < NIBBLES; i++)
                coasted[i] <= (i == NIBBLES - 1) ? 4'h8 : 4'h0;
        end else begin
            logic signed [2:0] taken, due;
            for (int i = 0; i < NIBBLES; i++) begin
                logic [4:0] total;
                total          = {1'b0, coasted[i]} + {1'b0, copy[4 * i +: 4]} +
                                 5'((i == 0) ? 1'b0 : coast_carry[i - 1]);
                coasted[i]     <= total[3:0];
                coast_carry[i] <= total[4];
            end
            taken   = !coast_taken ? 3'sd0 : coast_up ? 3'sd1 : -3'sd1;
            due     = (coast_carry[NIBBLES - 1] && !copy[15]) ? 3'sd1 :
                      (!coast_carry[NIBBLES - 1] && copy[15]) ? -3'sd1 : 3'sd0;
            pending <= pending + due - taken;
        end
    end

endmodule
