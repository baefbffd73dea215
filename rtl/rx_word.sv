// Two beats into one 16-bit word at 125 MHz, oldest bit in word[0]
module rx_word (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  beat,
    output logic [15:0] word,
    output logic        word_clk
);

    logic       second;
    logic [7:0] first_beat;

    // word changes on the edge where word_clk falls, so it is stable for 4 ns either side of the rising edge
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            second     <= 1'b0;
            first_beat <= '0;
            word       <= '0;
            word_clk   <= 1'b0;
        end else begin
            second   <= ~second;
            word_clk <= ~second;
            if (second)
                word <= {beat, first_beat};
            else
                first_beat <= beat;
        end
    end

endmodule
