// Register file: controls, overrides, time-outs and read-back. The port is registered on entry, a write's target
// is decoded into a register of its own before it is written, and a read selects within a bank of eight
// registers, then among the banks, a cycle each.
module rx_regs #(
    parameter logic [6:0] LEVEL_SEED = 7'd88,
    parameter logic [7:0] VOTE_BIAS  = 8'd0
) (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [5:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    output logic        restart,
    output logic        clear_count,
    output logic        loopback,
    output logic        prbs_test,
    output logic        override_pi,
    output logic        override_trim_d0,
    output logic        override_trim_d1,
    output logic        override_lev_e,
    output logic [5:0]  pi_code_set,
    output logic [6:0]  trim_d0_set,
    output logic [6:0]  trim_d1_set,
    output logic [6:0]  lev_e_set,
    output logic [6:0]  level_seed,
    output logic [7:0]  vote_bias,
    output logic [1:0]  fresh_beats,
    output logic [2:0]  stale_beats,
    output logic [1:0]  dead_zone,
    output logic [7:0]  timeout_cal,
    output logic [7:0]  timeout_level,
    output logic [7:0]  timeout_acquire,
    output logic [7:0]  timeout_track,
    output logic [7:0]  timeout_sync,
    output logic [7:0]  los_ones,
    output logic [7:0]  los_zeros,
    output logic [6:0]  lol_net,
    output logic [3:0]  lol_windows,
    output logic [7:0]  holdover_limit,
    output logic [7:0]  dcoc_wait,

    input  logic [7:0]  status,
    input  logic [5:0]  pi_code,
    input  logic [6:0]  trim_d0,
    input  logic [6:0]  trim_d1,
    input  logic [6:0]  lev_e,
    input  logic [15:0] err_count,
    input  logic        cal_pass_d0,
    input  logic        cal_pass_d1,
    input  logic        trim_held_d0,
    input  logic        trim_held_d1,
    input  logic        prbs_sync,
    input  logic        locked,
    input  logic        no_signal,
    input  logic        in_service,
    input  logic [7:0]  restarts,
    input  logic [5:0]  integral,
    input  logic        evidence,
    input  logic        holdover,
    input  logic        lagging,
    input  logic        rate_valid,
    input  logic [7:0]  rate
);

    // addresses
    localparam logic [5:0] CONTROL         = 6'h00;
    localparam logic [5:0] OVERRIDE        = 6'h01;
    localparam logic [5:0] PI_CODE_SET     = 6'h02;
    localparam logic [5:0] TRIM_D0_SET     = 6'h03;
    localparam logic [5:0] TRIM_D1_SET     = 6'h04;
    localparam logic [5:0] LEV_E_SET       = 6'h05;
    localparam logic [5:0] LEVEL_SEED_REG  = 6'h06;
    localparam logic [5:0] VOTE_BIAS_REG   = 6'h07;
    localparam logic [5:0] CDR_CONFIG      = 6'h08;
    localparam logic [5:0] TIMEOUT_CAL     = 6'h09;
    localparam logic [5:0] TIMEOUT_LEVEL   = 6'h0a;
    localparam logic [5:0] TIMEOUT_ACQUIRE = 6'h0b;
    localparam logic [5:0] TIMEOUT_TRACK   = 6'h0c;
    localparam logic [5:0] TIMEOUT_SYNC    = 6'h0d;
    localparam logic [5:0] LOS_ONES        = 6'h0e;
    localparam logic [5:0] LOS_ZEROS       = 6'h0f;
    localparam logic [5:0] STATUS          = 6'h10;
    localparam logic [5:0] PI_CODE         = 6'h11;
    localparam logic [5:0] TRIM_D0         = 6'h12;
    localparam logic [5:0] TRIM_D1         = 6'h13;
    localparam logic [5:0] LEV_E           = 6'h14;
    localparam logic [5:0] ERR_COUNT_LOW   = 6'h15;
    localparam logic [5:0] ERR_COUNT_HIGH  = 6'h16;
    localparam logic [5:0] FLAGS           = 6'h17;
    localparam logic [5:0] INTEGRAL        = 6'h18;
    localparam logic [5:0] RESTARTS        = 6'h19;
    localparam logic [5:0] LOOP_FLAGS      = 6'h1a;
    localparam logic [5:0] RATE            = 6'h1b;
    localparam logic [5:0] LOL_NET         = 6'h20;
    localparam logic [5:0] LOL_WINDOWS     = 6'h21;
    localparam logic [5:0] HOLDOVER_LIMIT  = 6'h22;
    localparam logic [5:0] DCOC_WAIT       = 6'h23;

    // Each DCOC wait, in units of 64 cycles (256 ns). The DCOC's fast mode settles within 0.5 mV at the slicer in
    // 1.04 us at worst (tt 27 C, cal falling, the largest pair step of the tt samples), and 6 units (1.54 us) leave
    // 0.5 us for the mismatch that the schematic runs do not hold.
    localparam logic [7:0] DCOC_WAIT_DEFAULT = 8'd6;

    // port, registered on entry, with the read's place within a bank as one bit of eight beside the address (it
    // selects in all eight banks, 64 eight-way selects)
    logic [5:0] address;
    logic [7:0] data, slot;
    logic       write;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            address <= '0;
            slot    <= 8'd1;
            data    <= '0;
            write   <= 1'b0;
        end else begin
            address <= addr;
            slot    <= 8'd1 << addr[2:0];
            data    <= wdata;
            write   <= we;
        end
    end

    // the write's target, one bit an address
    logic [63:0] target;
    logic [7:0]  written;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            target  <= '0;
            written <= '0;
        end else begin
            target  <= write ? 64'd1 << address : 64'd0;
            written <= data;
        end
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            restart          <= 1'b0;
            clear_count      <= 1'b0;
            loopback         <= 1'b0;
            prbs_test        <= 1'b0;
            override_pi      <= 1'b0;
            override_trim_d0 <= 1'b0;
            override_trim_d1 <= 1'b0;
            override_lev_e   <= 1'b0;
            pi_code_set      <= '0;
            trim_d0_set      <= 7'd64;
            trim_d1_set      <= 7'd64;
            lev_e_set        <= 7'd64;
            level_seed       <= LEVEL_SEED;
            vote_bias        <= VOTE_BIAS;
            fresh_beats      <= 2'd2;
            stale_beats      <= 3'd5;
            dead_zone        <= 2'd3;
            timeout_cal      <= 8'd12;
            timeout_level    <= 8'd8;
            timeout_acquire  <= 8'd16;
            timeout_track    <= 8'd32;
            timeout_sync     <= 8'd4;
            los_ones         <= 8'd0;
            los_zeros        <= 8'd7;
            lol_net          <= 7'd12;
            lol_windows      <= 4'd4;
            holdover_limit   <= 8'd48;
            dcoc_wait        <= DCOC_WAIT_DEFAULT;
        end else begin
            restart     <= target[CONTROL] && written[0];
            clear_count <= target[CONTROL] && written[1];
            if (target[CONTROL])
                {prbs_test, loopback} <= written[3:2];
            if (target[OVERRIDE])
                {override_lev_e, override_trim_d1, override_trim_d0, override_pi} <= written[3:0];
            if (target[PI_CODE_SET])
                pi_code_set <= written[5:0];
            if (target[TRIM_D0_SET])
                trim_d0_set <= written[6:0];
            if (target[TRIM_D1_SET])
                trim_d1_set <= written[6:0];
            if (target[LEV_E_SET])
                lev_e_set <= written[6:0];
            if (target[LEVEL_SEED_REG])
                level_seed <= written[6:0];
            if (target[VOTE_BIAS_REG])
                vote_bias <= written;
            if (target[CDR_CONFIG])
                {dead_zone, stale_beats, fresh_beats} <= written[6:0];
            if (target[TIMEOUT_CAL])
                timeout_cal <= written;
            if (target[TIMEOUT_LEVEL])
                timeout_level <= written;
            if (target[TIMEOUT_ACQUIRE])
                timeout_acquire <= written;
            if (target[TIMEOUT_TRACK])
                timeout_track <= written;
            if (target[TIMEOUT_SYNC])
                timeout_sync <= written;
            if (target[LOS_ONES])
                los_ones <= written;
            if (target[LOS_ZEROS])
                los_zeros <= written;
            if (target[LOL_NET])
                lol_net <= written[6:0];
            if (target[LOL_WINDOWS])
                lol_windows <= written[3:0];
            if (target[HOLDOVER_LIMIT])
                holdover_limit <= written;
            if (target[DCOC_WAIT])
                dcoc_wait <= written;
        end
    end

    // read-back: each bank of eight registers, then the bank
    logic [7:0] readable [64];
    logic [7:0] bank [8];
    logic [2:0] bank_address;
    logic [7:0] count_low, count_high, integral_byte;

    assign count_low     = err_count[7:0];
    assign count_high    = err_count[15:8];
    assign integral_byte = {{2{integral[5]}}, integral};

    always_comb begin
        for (int a = 0; a < 64; a++)
            readable[a] = '0;
        readable[CONTROL]         = {4'd0, prbs_test, loopback, 2'd0};
        readable[OVERRIDE]        = {4'd0, override_lev_e, override_trim_d1, override_trim_d0, override_pi};
        readable[PI_CODE_SET]     = {2'd0, pi_code_set};
        readable[TRIM_D0_SET]     = {1'b0, trim_d0_set};
        readable[TRIM_D1_SET]     = {1'b0, trim_d1_set};
        readable[LEV_E_SET]       = {1'b0, lev_e_set};
        readable[LEVEL_SEED_REG]  = {1'b0, level_seed};
        readable[VOTE_BIAS_REG]   = vote_bias;
        readable[CDR_CONFIG]      = {1'b0, dead_zone, stale_beats, fresh_beats};
        readable[TIMEOUT_CAL]     = timeout_cal;
        readable[TIMEOUT_LEVEL]   = timeout_level;
        readable[TIMEOUT_ACQUIRE] = timeout_acquire;
        readable[TIMEOUT_TRACK]   = timeout_track;
        readable[TIMEOUT_SYNC]    = timeout_sync;
        readable[LOS_ONES]        = los_ones;
        readable[LOS_ZEROS]       = los_zeros;
        readable[STATUS]          = status;
        readable[PI_CODE]         = {2'd0, pi_code};
        readable[TRIM_D0]         = {1'b0, trim_d0};
        readable[TRIM_D1]         = {1'b0, trim_d1};
        readable[LEV_E]           = {1'b0, lev_e};
        readable[ERR_COUNT_LOW]   = count_low;
        readable[ERR_COUNT_HIGH]  = count_high;
        readable[FLAGS]           = {trim_held_d1, trim_held_d0, in_service, no_signal, locked, prbs_sync,
                                     cal_pass_d1, cal_pass_d0};
        readable[INTEGRAL]        = integral_byte;
        readable[RESTARTS]        = restarts;
        readable[LOL_NET]         = {1'b0, lol_net};
        readable[LOL_WINDOWS]     = {4'd0, lol_windows};
        readable[HOLDOVER_LIMIT]  = holdover_limit;
        readable[DCOC_WAIT]       = dcoc_wait;
        readable[LOOP_FLAGS]      = {4'd0, rate_valid, lagging, holdover, evidence};
        readable[RATE]            = rate;
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            bank_address <= '0;
            rdata        <= '0;
            for (int b = 0; b < 8; b++)
                bank[b] <= '0;
        end else begin
            bank_address <= address[5:3];
            for (int b = 0; b < 8; b++) begin
                logic [7:0] picked;
                picked = '0;
                for (int w = 0; w < 8; w++)
                    picked = picked | (slot[w] ? readable[8 * b + w] : 8'd0);
                bank[b] <= picked;
            end
            rdata <= bank[bank_address];
        end
    end

endmodule
