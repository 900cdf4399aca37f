// reset_sync: reset of one clock domain, asserted with rst_n (asynchronously) and released
// two edges of clk after rst_n rises, so that no flop of the domain leaves reset on a
// different edge from the others.
module reset_sync (
    input  logic clk,
    input  logic rst_n,     // asynchronous, active low (the chip's reset pin)
    output logic rst_out_n  // the domain's reset: low with rst_n, high two clk edges after it
);
    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage     <= 1'b0;
            rst_out_n <= 1'b0;
        end else begin
            stage     <= 1'b1;
            rst_out_n <= stage;
        end
    end
endmodule
