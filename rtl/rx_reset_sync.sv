// Reset synchroniser: asserts at once, releases on the second clk250 edge
module rx_reset_sync (
    input  logic clk250,
    input  logic rst_n,
    output logic rst_n_sync
);

    logic stage;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            stage      <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            stage      <= 1'b1;
            rst_n_sync <= stage;
        end
    end

endmodule
