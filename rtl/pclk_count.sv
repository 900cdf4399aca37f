// pclk_count: counts pclk edges between window boundaries that the reference domain marks,
// and hands each count to the reference domain by a toggle handshake (architecture, Logic).
//
// Reference side: a boundary (`mark`, one clk_ref cycle) toggles `req`. pclk side: `req`
// arrives through a two-flop synchroniser; at the first pclk edge that sees it changed, the
// edges counted since the previous boundary are stored in `held`, the counter restarts (this
// edge is the first of the new window) and the toggle is returned as `ack`. Reference side:
// `ack` arrives through a two-flop synchroniser; once it equals `req`, `held` has been stable
// for at least two pclk and two clk_ref edges and stays so until the next boundary, and it is
// taken into `count`. No multi-bit value is sampled while it changes.
//
// Both ends of a window pass through the same synchroniser, so a window of W reference cycles
// counts its pclk edges to +/- 1 (the sampling instant may fall on a pclk edge at either end).
// The count saturates at 2^CW - 1.
module pclk_count #(
    parameter int CW = 12  // count width: 128 reference cycles of a 2.5 GHz pclk is 1280
) (
    // reference domain
    input  logic          clk_ref,
    input  logic          rst_ref_n,
    input  logic          mark,   // window boundary (ignored while busy)
    output logic          busy,   // a boundary not yet answered by the pclk domain
    output logic          done,   // one cycle: `count` holds the window that the last mark closed
    output logic [CW-1:0] count,
    // pclk domain
    input  logic          pclk,
    input  logic          rst_p_n
);
    // ---------------------------------------------------------------- reference domain
    logic req;      // toggles at each boundary
    logic ack_r;    // the pclk side's answer, synchronised
    logic ack_d;    // ack_r one cycle later: a change is a new count

    // ---------------------------------------------------------------- pclk domain
    logic          req_p;  // req, synchronised
    logic          seen;   // the last req value answered (returned as ack)
    logic [CW-1:0] cnt;    // pclk edges since the last boundary
    logic [CW-1:0] held;   // the count of the last closed window

    sync2ff u_req_sync (.clk(pclk), .rst_n(rst_p_n), .d(req), .q(req_p));

    always_ff @(posedge pclk or negedge rst_p_n) begin
        if (!rst_p_n) begin
            seen <= 1'b0;
            cnt  <= '0;
            held <= '0;
        end else if (req_p != seen) begin
            seen <= req_p;
            held <= cnt;
            cnt  <= CW'(1);
        end else if (cnt != {CW{1'b1}}) begin
            cnt <= cnt + CW'(1);
        end
    end

    sync2ff u_ack_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(seen), .q(ack_r));

    assign busy = (req != ack_r);

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            req   <= 1'b0;
            ack_d <= 1'b0;
            done  <= 1'b0;
            count <= '0;
        end else begin
            if (mark && !busy) req <= ~req;
            ack_d <= ack_r;
            done  <= (ack_r != ack_d);
            if (ack_r != ack_d) count <= held;
        end
    end
endmodule
