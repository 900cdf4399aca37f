// lock_det: lock and loss-of-lock detection, reference domain, while the sequencer holds the loop
// closed. Lock rises after LOCK_CYCLES consecutive cycles with `wide` low. Lock is lost on LOL_WIDE
// wide cycles among the last LOL_WINDOW, on a count of fb edges over LOL_COUNT_WINDOW reference
// cycles outside LOL_COUNT_WINDOW +/- LOL_COUNT_TOLERANCE (integer and fractional mode alike), or on
// ref_lost; only a window wholly in lock is judged, and lock returns after LOCK_CYCLES clean cycles.
module lock_det #(
    parameter int LOCK_CYCLES         = 64,  // consecutive cycles with wide low for lock
    parameter int LOL_WIDE            = 4,   // cycles with wide high ...
    parameter int LOL_WINDOW          = 16,  // ... among this many
    parameter int LOL_COUNT_WINDOW    = 64,  // fb count window, reference cycles
    parameter int LOL_COUNT_TOLERANCE = 1,   // fb count within LOL_COUNT_WINDOW +/- this
    parameter int FW                  = 8    // fb count width
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          run,        // loop closed by the sequencer
    input  logic          wide,       // synchronised
    input  logic          lost,       // ref_lost, synchronised
    // the fb counter
    output logic          mark,       // window boundary
    input  logic          cnt_busy,
    input  logic          cnt_done,
    input  logic [FW-1:0] cnt,
    output logic          lock,       // low at once when the loop opens (run low)
    output logic          lol
);
    localparam int LW = $clog2(LOCK_CYCLES + 1);
    localparam int NW = $clog2(LOL_WINDOW + 1);
    localparam int PW = $clog2(LOL_COUNT_WINDOW);

    logic [LW-1:0]         quiet;     // consecutive cycles with wide low
    logic [LOL_WINDOW-1:0] hist;      // wide over the last LOL_WINDOW cycles
    logic [NW-1:0]         nwide;     // ones in hist
    logic [NW-1:0]         nwide_next;
    logic                  wide_out;  // the sample leaving the window
    logic [PW-1:0]         phase;     // cycle within the count window
    logic                  steady;    // in lock since the last mark, which the counter took
    logic                  check;     // the window the last mark closed lay wholly in lock
    logic                  wide_loss, count_loss, count_missing;
    logic                  lock_q;

    assign lock     = lock_q && run;
    assign mark     = run && (phase == PW'(LOL_COUNT_WINDOW - 1));
    assign wide_out = hist[LOL_WINDOW-1];

    // A count still unanswered at the next mark means fb has stopped: counted as a loss.
    always_comb begin
        nwide_next    = nwide + NW'(wide) - NW'(wide_out);
        wide_loss     = lock_q && (nwide_next >= NW'(LOL_WIDE));
        count_loss    = lock_q && check && cnt_done &&
                        ((cnt > FW'(LOL_COUNT_WINDOW + LOL_COUNT_TOLERANCE)) ||
                         (cnt < FW'(LOL_COUNT_WINDOW - LOL_COUNT_TOLERANCE)));
        count_missing = lock_q && check && mark && cnt_busy;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet  <= '0;
            hist   <= '0;
            nwide  <= '0;
            phase  <= '0;
            steady <= 1'b0;
            check  <= 1'b0;
            lock_q <= 1'b0;
            lol    <= 1'b0;
        end else begin
            hist  <= {hist[LOL_WINDOW-2:0], wide};
            nwide <= nwide_next;

            if (!run || lost) begin
                phase  <= '0;
                quiet  <= '0;
                steady <= 1'b0;
                check  <= 1'b0;
                lock_q <= 1'b0;
                if (lost) lol <= 1'b1;
            end else begin
                phase <= (phase == PW'(LOL_COUNT_WINDOW - 1)) ? '0 : phase + PW'(1);

                // judge a window only if lock held from the mark that opened it to the one that
                // closed it, and the counter took both
                if (mark) begin
                    steady <= lock_q && !cnt_busy;
                    check  <= lock_q && steady && !cnt_busy;
                end else if (!lock_q) begin
                    steady <= 1'b0;
                end

                if (wide_loss || count_loss || count_missing) begin
                    lock_q <= 1'b0;
                    lol    <= 1'b1;
                    quiet  <= '0;
                    steady <= 1'b0;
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
