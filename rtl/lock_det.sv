// lock_det: lock and loss-of-lock detection, reference domain (architecture, Start-up and
// calibration, "lock detect"; design review DR-3; second review, case 2).
//
// Runs while the sequencer has closed the loop (`run`). `wide` (the PFD's latched flag that the
// phase error exceeds its window, synchronised) low for LOCK_CYCLES consecutive cycles sets
// `lock`. While locked, loss of lock (`lol` set, `lock` cleared) is any of:
//   - LOL_WIDE or more cycles with wide high among the last LOL_WINDOW;
//   - the pclk count over a window of LOL_WINDOW cycles outside LOL_WINDOW x P +/- LOL_TOL: in
//     closed loop the prescaler gives P pclk edges a reference period (S of them /5), and the
//     sampling instant may fall on a pclk edge, so an exact count can read one either way;
//   - ref_lost (`lost`, synchronised; the top also forces lock low and lol high at once).
// After a loss the detector starts again: lock rises after LOCK_CYCLES more clean cycles, and
// lol falls when lock rises again. lol is low from reset until the first loss.
module lock_det #(
    parameter int LOCK_CYCLES = 64,  // consecutive cycles with wide low for lock
    parameter int LOL_WIDE    = 4,   // cycles with wide high ...
    parameter int LOL_WINDOW  = 16,  // ... among this many, or the pclk count window
    parameter int LOL_TOL     = 1,   // pclk count tolerance around LOL_WINDOW x P
    parameter int CW          = 12   // count width (pclk_count)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          run,        // loop closed by the sequencer
    input  logic          wide,       // synchronised
    input  logic          lost,       // ref_lost, synchronised
    input  logic [2:0]    p,          // program count P of the running divider
    // the pclk counter
    output logic          mark,       // window boundary
    input  logic          cnt_done,
    input  logic [CW-1:0] cnt,
    output logic          lock,       // low at once when the loop opens (run low)
    output logic          lol
);
    localparam int LW = $clog2(LOCK_CYCLES + 1);
    localparam int WW = $clog2(LOL_WINDOW);
    localparam int NW = $clog2(LOL_WINDOW + 1);

    logic [LW-1:0]         quiet;     // consecutive cycles with wide low
    logic [LOL_WINDOW-1:0] hist;      // wide over the last LOL_WINDOW cycles
    logic [NW-1:0]         nwide;     // ones in hist
    logic [NW-1:0]         nwide_next;
    logic [WW-1:0]         phase;     // cycle within the count window
    logic                  locked_at_mark;  // lock_q was high at the last boundary
    logic                  check;     // the window now being counted lay wholly in lock
    logic                  wide_loss, count_loss;
    logic [CW-1:0]         target;
    logic                  wide_out;  // the sample leaving the window
    logic                  lock_q;

    assign lock   = lock_q && run;
    assign mark   = run && (phase == WW'(LOL_WINDOW - 1));
    assign target = CW'(LOL_WINDOW) * CW'(p);
    assign wide_out = hist[LOL_WINDOW-1];

    always_comb begin
        nwide_next = nwide + NW'(wide) - NW'(wide_out);
        wide_loss  = lock_q && (nwide_next >= NW'(LOL_WIDE));
        count_loss = lock_q && check && cnt_done &&
                     ((cnt > target + CW'(LOL_TOL)) || (cnt + CW'(LOL_TOL) < target));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet          <= '0;
            hist           <= '0;
            nwide          <= '0;
            phase          <= '0;
            locked_at_mark <= 1'b0;
            check          <= 1'b0;
            lock_q         <= 1'b0;
            lol            <= 1'b0;
        end else begin
            hist  <= {hist[LOL_WINDOW-2:0], wide};
            nwide <= nwide_next;

            if (!run || lost) begin
                phase          <= '0;
                quiet          <= '0;
                locked_at_mark <= 1'b0;
                check          <= 1'b0;
                lock_q         <= 1'b0;
                if (lost) lol <= 1'b1;
            end else begin
                phase <= phase + WW'(1);
                if (mark) begin
                    locked_at_mark <= lock_q;
                    check          <= lock_q && locked_at_mark;
                end
                if (wide_loss || count_loss) begin
                    lock_q <= 1'b0;
                    lol    <= 1'b1;
                    quiet  <= '0;
                    check  <= 1'b0;
                end else if (!lock_q) begin
                    if (wide) quiet <= '0;
                    else if (quiet != LW'(LOCK_CYCLES)) quiet <= quiet + LW'(1);
                    if (quiet == LW'(LOCK_CYCLES)) begin
                        lock_q <= 1'b1;
                        lol    <= 1'b0;
                    end
                end
            end
        end
    end
endmodule
