// The PI walker. It moves the interpolator one control wire a clk250 cycle: a queued walk (the second code of a
// step, a retry's jump, an override or a coast step in holdover) moves first, otherwise a decision of the loop
// filter starts one. pi_th is a thermometer of the 16 units, and a side's polarity flips only in an update of its
// own at zero weight, so every update toggles one wire.
module rx_pi_walker (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        stepping,
    input  logic        step_up,
    input  logic        step_double,
    input  logic        step_forward,
    input  logic        jump,
    input  logic        override_en,
    input  logic [5:0]  override_code,
    input  logic        coast_up,
    input  logic        coast_down,
    output logic        coast_taken,
    output logic [15:0] pi_th,
    output logic        pi_pol_i,
    output logic        pi_pol_q,
    output logic [5:0]  code,
    output logic        same,
    output logic        queuing_next,
    output logic        updating,
    output logic        walking
);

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
        else if (coast_taken)
            queued_up_next = coast_up;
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
        else if (coast_taken)
            queuing_next = 1'b1;
    end

    // An override's walk is sized from a code that has not moved for four cycles, since the code is read back
    // from the wires a cycle late
    assign override_ready = override_en && !queuing && updated == 4'b0000;
    assign walking        = queuing || jump_pending || stepping;

    // a coast step waits for every other walk and is dropped while the code is held
    assign coast_taken = (coast_up || coast_down) && !queuing && !stepping && !override_en && !jump_pending;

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
            end else if (coast_taken) begin
                queued    <= 6'd1;
                queued_up <= coast_up;
            end

            // a held code drops a retry's walk
            if (override_en)
                jump_pending <= 1'b0;
        end
    end

`ifndef SYNTHESIS
    int sim_errors = 0;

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
                assert (toggled(wires_before, {pi_th, pi_pol_i, pi_pol_q}) <= 1) else begin
                    $error("rx_pi_walker: more than one PI control wire changed in one cycle");
                    sim_errors++;
                end
        end
    end
`endif

endmodule
