// edge_count: counts a clock's edges between window marks of the reference domain and hands each
// window's count back by a toggle handshake, so no multi-bit value is sampled while it changes.
// Both ends of a window pass the same two-flop synchroniser, so a count is exact to +/- 1. A mark
// left unanswered while the counted clock stops is answered, with a partial count, once it runs.
module edge_count #(
    parameter int CW = 12  // count width; the count saturates at 2^CW - 1
) (
    // reference domain
    input  logic          clk_ref,
    input  logic          rst_ref_n,
    input  logic          mark,   // window boundary, ignored while busy
    output logic          busy,   // a boundary not yet answered
    output logic          done,   // one cycle: `count` holds the window the last mark closed
    output logic [CW-1:0] count,
    // counted domain
    input  logic          clk,
    input  logic          rst_n
);
    // reference side
    logic req;
    logic ack_ref;
    logic ack_last;

    // counted side
    logic          req_sync;
    logic          seen;
    logic [CW-1:0] edges;
    logic [CW-1:0] held;

    sync2ff u_req_sync (.clk(clk), .rst_n(rst_n), .d(req), .q(req_sync));

    // the edge that sees a new mark is the first of the next window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen  <= 1'b0;
            edges <= '0;
            held  <= '0;
        end else if (req_sync != seen) begin
            seen  <= req_sync;
            held  <= edges;
            edges <= CW'(1);
        end else if (edges != {CW{1'b1}}) begin
            edges <= edges + CW'(1);
        end
    end

    sync2ff u_ack_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(seen), .q(ack_ref));

    assign busy = (req != ack_ref);

    // `held` is stable from two edges before the returned toggle until the next mark
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            req      <= 1'b0;
            ack_last <= 1'b0;
            done     <= 1'b0;
            count    <= '0;
        end else begin
            if (mark && !busy) req <= ~req;
            ack_last <= ack_ref;
            done     <= (ack_ref != ack_last);
            if (ack_ref != ack_last) count <= held;
        end
    end
endmodule
