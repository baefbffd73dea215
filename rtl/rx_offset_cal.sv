// Offset calibration of both data slicers at once, with cal = 1 so that they see only their offset and noise.
// A 7-step binary search keeps each trial bit when the majority of 256 decisions (64 beats) is ones. The code
// then passes when the majority is ones at code - 4 and zeros at code + 4 and the code is not 0 or 127: a 1 mV
// trim step can't land the threshold on the offset, so a one-code window would fail good parts. An overridden
// slicer passes at once, and its held code takes the place of its search's result, so that a release keeps it;
// held_* says so until a calibration searches that slicer again.
module rx_offset_cal #(
    parameter int SETTLE_BEATS = 4
) (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] d0,
    input  logic [3:0] d1,
    input  logic       override_d0,
    input  logic       override_d1,
    input  logic [6:0] override_code_d0,
    input  logic [6:0] override_code_d1,
    output logic [6:0] trim_d0,
    output logic [6:0] trim_d1,
    output logic       done,
    output logic       pass_d0,
    output logic       pass_d1,
    output logic       held_d0,
    output logic       held_d1
);

    localparam int MEASURE_BEATS = 64;
    localparam int WINDOW = 4;

    typedef enum logic [1:0] {IDLE, SEARCH, CHECK_LOW, CHECK_HIGH} phase_t;

    phase_t     phase;
    logic [2:0] bit_index;
    logic [6:0] result_d0, result_d1;
    logic [6:0] trial_d0, trial_d1;
    logic [2:0] settle;
    logic [5:0] beat;
    logic       deciding;
    logic [2:0] beat_ones_d0, beat_ones_d1;
    logic [8:0] ones_d0, ones_d1;
    logic       majority_d0, majority_d1;
    logic       low_ones_d0, low_ones_d1;

    function automatic logic [2:0] count_ones(input logic [3:0] bits);
        return {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]};
    endfunction

    function automatic logic [6:0] below(input logic [6:0] code);
        return (code < WINDOW) ? 7'd0 : code - WINDOW;
    endfunction

    function automatic logic [6:0] above(input logic [6:0] code);
        return (code > 127 - WINDOW) ? 7'd127 : code + WINDOW;
    endfunction

    function automatic logic code_inside(input logic [6:0] code);
        return code != 7'd0 && code != 7'd127;
    endfunction

    // more than half of 256
    assign majority_d0 = ones_d0[8] || (ones_d0[7] && ones_d0[6:0] != 0);
    assign majority_d1 = ones_d1[8] || (ones_d1[7] && ones_d1[6:0] != 0);

    always_comb begin
        case (phase)
            SEARCH: begin
                trial_d0 = result_d0 | (7'd1 << bit_index);
                trial_d1 = result_d1 | (7'd1 << bit_index);
            end
            CHECK_LOW: begin
                trial_d0 = below(result_d0);
                trial_d1 = below(result_d1);
            end
            CHECK_HIGH: begin
                trial_d0 = above(result_d0);
                trial_d1 = above(result_d1);
            end
            default: begin
                trial_d0 = result_d0;
                trial_d1 = result_d1;
            end
        endcase
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            beat_ones_d0 <= '0;
            beat_ones_d1 <= '0;
        end else begin
            beat_ones_d0 <= count_ones(d0);
            beat_ones_d1 <= count_ones(d1);
        end
    end

    // The trim registers take a new trial the edge after it is set, and the decisions of the next SETTLE_BEATS
    // beats in the count register were taken at the old code.
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            bit_index   <= '0;
            result_d0   <= 7'd64;
            result_d1   <= 7'd64;
            settle      <= '0;
            beat        <= '0;
            deciding    <= 1'b0;
            ones_d0     <= '0;
            ones_d1     <= '0;
            low_ones_d0 <= 1'b0;
            low_ones_d1 <= 1'b0;
            done        <= 1'b0;
            pass_d0     <= 1'b0;
            pass_d1     <= 1'b0;
            held_d0     <= 1'b0;
            held_d1     <= 1'b0;
        end else begin
            done     <= 1'b0;
            deciding <= 1'b0;

            if (start && override_d0 && override_d1) begin
                phase   <= IDLE;
                done    <= 1'b1;
                pass_d0 <= 1'b1;
                pass_d1 <= 1'b1;
            end else if (start) begin
                phase     <= SEARCH;
                bit_index <= 3'd6;
                result_d0 <= '0;
                result_d1 <= '0;
                settle    <= 3'(SETTLE_BEATS + 1);
                beat      <= '0;
                ones_d0   <= '0;
                ones_d1   <= '0;
                pass_d0   <= 1'b0;
                pass_d1   <= 1'b0;
            end else if (phase != IDLE) begin
                if (deciding) begin
                    settle  <= 3'(SETTLE_BEATS + 1);
                    beat    <= '0;
                    ones_d0 <= '0;
                    ones_d1 <= '0;

                    case (phase)
                        SEARCH: begin
                            // the trial bit set on its own, not through the trial's select and its adds
                            if (majority_d0)
                                result_d0 <= result_d0 | (7'd1 << bit_index);
                            if (majority_d1)
                                result_d1 <= result_d1 | (7'd1 << bit_index);
                            if (bit_index == 0)
                                phase <= CHECK_LOW;
                            else
                                bit_index <= bit_index - 3'd1;
                        end
                        CHECK_LOW: begin
                            low_ones_d0 <= majority_d0;
                            low_ones_d1 <= majority_d1;
                            phase       <= CHECK_HIGH;
                        end
                        default: begin
                            pass_d0 <= override_d0 || (low_ones_d0 && !majority_d0 && code_inside(result_d0));
                            pass_d1 <= override_d1 || (low_ones_d1 && !majority_d1 && code_inside(result_d1));
                            done    <= 1'b1;
                            phase   <= IDLE;
                        end
                    endcase
                end else if (settle != 0)
                    settle <= settle - 3'd1;
                else begin
                    beat     <= beat + 6'd1;
                    ones_d0  <= ones_d0 + {6'd0, beat_ones_d0};
                    ones_d1  <= ones_d1 + {6'd0, beat_ones_d1};
                    deciding <= beat == MEASURE_BEATS - 1;
                end
            end

            // a held code replaces the result, which its search took from decisions at the held code
            if (override_d0)
                result_d0 <= override_code_d0;
            if (override_d1)
                result_d1 <= override_code_d1;
            held_d0 <= override_d0 || (held_d0 && !start);
            held_d1 <= override_d1 || (held_d1 && !start);
        end
    end

    // trim outputs leave registers
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            trim_d0 <= 7'd64;
            trim_d1 <= 7'd64;
        end else begin
            trim_d0 <= override_d0 ? override_code_d0 : trial_d0;
            trim_d1 <= override_d1 ? override_code_d1 : trial_d1;
        end
    end

endmodule
