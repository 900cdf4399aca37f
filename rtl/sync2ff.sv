// sync2ff: two-flop synchroniser of one level signal into the clock domain of clk.
// Every single-bit signal that crosses between the reference and pclk domains (and the
// asynchronous inputs bias_ok and wide) passes through one of these (architecture, Logic).
module sync2ff #(
    parameter logic RESET_VALUE = 1'b0  // value held while rst_n is low
) (
    input  logic clk,
    input  logic rst_n,  // asynchronous, active low
    input  logic d,      // level from the other domain
    output logic q       // d, two clk edges later
);
    logic meta;  // first flop: may go metastable, read only by the second

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
