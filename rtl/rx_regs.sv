// Register file: controls, overrides, time-outs and read-back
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

    input  logic [7:0]  status,
    input  logic [5:0]  pi_code,
    input  logic [6:0]  trim_d0,
    input  logic [6:0]  trim_d1,
    input  logic [6:0]  lev_e,
    input  logic [15:0] err_count,
    input  logic        cal_pass_d0,
    input  logic        cal_pass_d1,
    input  logic        prbs_sync,
    input  logic        locked,
    input  logic [5:0]  integral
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
    localparam logic [5:0] STATUS          = 6'h10;
    localparam logic [5:0] PI_CODE         = 6'h11;
    localparam logic [5:0] TRIM_D0         = 6'h12;
    localparam logic [5:0] TRIM_D1         = 6'h13;
    localparam logic [5:0] LEV_E           = 6'h14;
    localparam logic [5:0] ERR_COUNT_LOW   = 6'h15;
    localparam logic [5:0] ERR_COUNT_HIGH  = 6'h16;
    localparam logic [5:0] FLAGS           = 6'h17;
    localparam logic [5:0] INTEGRAL        = 6'h18;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            restart          <= 1'b0;
            clear_count      <= 1'b0;
            loopback         <= 1'b0;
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
            stale_beats      <= 3'd3;
            dead_zone        <= 2'd3;
            timeout_cal      <= 8'd12;
            timeout_level    <= 8'd8;
            timeout_acquire  <= 8'd16;
            timeout_track    <= 8'd8;
            timeout_sync     <= 8'd4;
        end else begin
            restart     <= we && addr == CONTROL && wdata[0];
            clear_count <= we && addr == CONTROL && wdata[1];
            if (we) begin
                case (addr)
                    CONTROL:         loopback <= wdata[2];
                    OVERRIDE:        {override_lev_e, override_trim_d1, override_trim_d0, override_pi} <= wdata[3:0];
                    PI_CODE_SET:     pi_code_set <= wdata[5:0];
                    TRIM_D0_SET:     trim_d0_set <= wdata[6:0];
                    TRIM_D1_SET:     trim_d1_set <= wdata[6:0];
                    LEV_E_SET:       lev_e_set <= wdata[6:0];
                    LEVEL_SEED_REG:  level_seed <= wdata[6:0];
                    VOTE_BIAS_REG:   vote_bias <= wdata;
                    CDR_CONFIG:      {dead_zone, stale_beats, fresh_beats} <= wdata[6:0];
                    TIMEOUT_CAL:     timeout_cal <= wdata;
                    TIMEOUT_LEVEL:   timeout_level <= wdata;
                    TIMEOUT_ACQUIRE: timeout_acquire <= wdata;
                    TIMEOUT_TRACK:   timeout_track <= wdata;
                    TIMEOUT_SYNC:    timeout_sync <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // read-back, one cycle after the address
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else begin
            case (addr)
                CONTROL:         rdata <= {5'd0, loopback, 2'd0};
                OVERRIDE:        rdata <= {4'd0, override_lev_e, override_trim_d1, override_trim_d0, override_pi};
                PI_CODE_SET:     rdata <= {2'd0, pi_code_set};
                TRIM_D0_SET:     rdata <= {1'b0, trim_d0_set};
                TRIM_D1_SET:     rdata <= {1'b0, trim_d1_set};
                LEV_E_SET:       rdata <= {1'b0, lev_e_set};
                LEVEL_SEED_REG:  rdata <= {1'b0, level_seed};
                VOTE_BIAS_REG:   rdata <= vote_bias;
                CDR_CONFIG:      rdata <= {1'b0, dead_zone, stale_beats, fresh_beats};
                TIMEOUT_CAL:     rdata <= timeout_cal;
                TIMEOUT_LEVEL:   rdata <= timeout_level;
                TIMEOUT_ACQUIRE: rdata <= timeout_acquire;
                TIMEOUT_TRACK:   rdata <= timeout_track;
                TIMEOUT_SYNC:    rdata <= timeout_sync;
                STATUS:          rdata <= status;
                PI_CODE:         rdata <= {2'd0, pi_code};
                TRIM_D0:         rdata <= {1'b0, trim_d0};
                TRIM_D1:         rdata <= {1'b0, trim_d1};
                LEV_E:           rdata <= {1'b0, lev_e};
                ERR_COUNT_LOW:   rdata <= err_count[7:0];
                ERR_COUNT_HIGH:  rdata <= err_count[15:8];
                FLAGS:           rdata <= {4'd0, locked, prbs_sync, cal_pass_d1, cal_pass_d0};
                INTEGRAL:        rdata <= {{2{integral[5]}}, integral};
                default:         rdata <= '0;
            endcase
        end
    end

endmodule
