// seq: the start-up and calibration sequencer, reference domain. After the bias wait it searches
// the band by pclk counts at the VM preset, counts at VL and VH for Kvco, checks the reach, trims
// the pump code and closes the loop; a failed calibration leaves the loop open with cal_fail, and
// ref_lost holds it open until acknowledged. Every count is judged against the word in use, N.F,
// exactly: the counts are scaled by 2^FRACTION_BITS, so a word with F = 0 decides as the integer N.
module seq #(
    parameter int K0            = 428,  // pump trim constant: code = round(K0 N.F / dcount)
    parameter int PRESC         = 4,    // pclk = ring / PRESC while S = 0
    parameter int BIAS_WAIT     = 50,   // cycles after reset before the search (0.2 us), and bias_ok
    parameter int STEP_WAIT     = 8,    // settling cycles before each search count
    parameter int SEARCH_WINDOW = 16,   // search count window, cycles (target 4 N.F)
    parameter int FILTER_WAIT   = 16,   // cycles from bfast low to the first Kvco preset
    parameter int KVCO_WAIT     = 8,    // settling cycles after each Kvco preset (DR-5)
    parameter int KVCO_WINDOW   = 128,  // Kvco count window, cycles (target 32 N.F)
    parameter int REACH_MARGIN  = 2,    // counts by which the target must lie inside VL..VH
    parameter int CODE_MIN      = 20,   // pump DAC codes that the trim may give
    parameter int CODE_MAX      = 63,
    parameter int CODE_RESET    = 40,   // code before the first trim (the pump is off then)
    parameter int COUNT_TIMEOUT = 16,   // cycles to wait for a count before reading it as 0
    parameter int CW            = 12,   // pclk count width
    parameter int FRACTION_BITS = 24    // fraction bits of the word N.F
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          bias_ok,   // synchronised
    input  logic          lost,      // ref_lost, synchronised
    input  logic [FRACTION_BITS+4:0] w,  // the word in use, {N, F}
    input  logic          n_start,   // a valid write: recalibrate
    // the pclk counter
    output logic          mark,
    input  logic          cnt_busy,
    input  logic          cnt_done,
    input  logic [CW-1:0] cnt,
    // to the analog blocks
    output logic [3:0]    band,
    output logic [5:0]    code,
    output logic [1:0]    pre,
    output logic          en,
    output logic          bfast,
    output logic          rstb,
    output logic [2:0]    p,
    output logic [1:0]    s,
    // status
    output logic          cal_fail,
    output logic          run,       // loop closed (lock_det runs)
    output logic          ack,       // ref_lost acknowledged (to the pclk domain)
    output logic          cal_end,   // one cycle: a calibration ended (closed or failed)
    output logic          rate_tog,  // toggles when band, pre, P, S or rstb change (pclk's rate)
    output logic [7:0]    dcount8    // dcount, saturated to 0..255, for the register block
);
    localparam logic [1:0] PRE_REL = 2'b00, PRE_VL = 2'b01, PRE_VM = 2'b10, PRE_VH = 2'b11;
    localparam int DW   = CW + 1;                               // signed dcount
    localparam int SW   = CW + FRACTION_BITS + 1;               // counts x 2^FRACTION_BITS, targets
    localparam int NUMW = $clog2(K0 + 1) + FRACTION_BITS + 5;   // K0 x N.F
    localparam int QW   = ((NUMW - FRACTION_BITS > CW - 1) ? NUMW - FRACTION_BITS : CW - 1) + 1;

    typedef enum logic [3:0] {
        S_BIAS, S_SETTLE, S_WINDOW, S_RESULT, S_FILTER, S_CHECK, S_TRIM, S_CLOSED, S_FAIL, S_LOST
    } state_t;
    typedef enum logic [2:0] {M_STEP, M_RC_B, M_RC_NB, M_VL, M_VH} meas_t;

    state_t          state, state_n;
    meas_t           meas, meas_n;
    logic [7:0]      timer, timer_n;
    logic [1:0]      bit_idx, bit_idx_n;
    logic [1:0]      s_n;
    logic [3:0]      band_n, found, found_n;
    logic [5:0]      code_n;
    logic [1:0]      pre_n;
    logic            en_n, bfast_n, rstb_n, cal_fail_n, repeated, repeated_n, bias_done, bias_done_n;
    logic            mark_n, ack_n, div_start;
    logic [CW-1:0]   c_b, c_b_n, c_vl, c_vl_n, c_vh, c_vh_n;
    logic [CW-1:0]   result;
    logic [4:0]      n;          // the word's integer part
    logic [SW-1:0]   tgt_search, tgt_kvco, margin;
    logic [SW-1:0]   err_b, err_nb, err_pick, step;
    logic [3:0]      nb;
    logic [DW-1:0]   dcount;
    logic            reach_ok, code_ok, got, range_end;
    logic [7:0]      settle_len, window_len;
    logic [QW-1:0]   quo;
    logic [5:0]      quo6;       // the code's bits of the quotient
    logic [7:0]      dcount_lo;  // dcount's low byte
    logic            div_done;

    // a count in units of 2^-FRACTION_BITS, as the targets are
    function automatic logic [SW-1:0] scaled(input logic [CW-1:0] count);
        return SW'(count) << FRACTION_BITS;
    endfunction

    function automatic logic [SW-1:0] absdiff(input logic [SW-1:0] a, input logic [SW-1:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    // targets on N.F
    assign n          = w[FRACTION_BITS+:5];
    assign tgt_search = SW'(SEARCH_WINDOW / PRESC) * SW'(w);
    assign tgt_kvco   = SW'(KVCO_WINDOW / PRESC) * SW'(w);
    assign margin     = SW'(REACH_MARGIN) << FRACTION_BITS;

    assign dcount     = {1'b0, c_vh} - {1'b0, c_vl};
    assign reach_ok   = ($signed(dcount) > 0) &&
                        (tgt_kvco >= scaled(c_vl) + margin) &&
                        (tgt_kvco + margin <= scaled(c_vh));
    assign code_ok    = (quo >= QW'(CODE_MIN)) && (quo <= QW'(CODE_MAX));
    assign nb         = (found == 4'd15) ? 4'd14 : found + 4'd1;
    assign err_b      = absdiff(scaled(c_b), tgt_search);
    assign err_nb     = absdiff(scaled(result), tgt_search);  // upper neighbour, as it arrives
    assign step       = absdiff(scaled(result), scaled(c_b));
    assign err_pick   = (err_nb < err_b) ? err_nb : err_b;
    assign range_end  = (found == 4'd15 && scaled(c_b) < tgt_search) ||
                        (found == 4'd0 && scaled(c_b) > tgt_search);
    assign settle_len = (meas == M_VL || meas == M_VH) ? 8'(KVCO_WAIT) : 8'(STEP_WAIT);
    assign window_len = (meas == M_VL || meas == M_VH) ? 8'(KVCO_WINDOW) : 8'(SEARCH_WINDOW);
    assign quo6       = quo[5:0];
    assign dcount_lo  = dcount[7:0];
    assign s_n        = (state_n == S_CLOSED) ? n[1:0] : 2'd0;
    assign got        = cnt_done && (timer != 8'd0);
    assign result     = got ? cnt : '0;   // a count that never came reads 0

    always_comb begin
        state_n    = state;
        meas_n     = meas;
        timer_n    = (timer == 8'hff) ? timer : timer + 8'd1;
        bit_idx_n  = bit_idx;
        band_n     = band;
        found_n    = found;
        code_n     = code;
        pre_n      = pre;
        en_n       = en;
        bfast_n    = bfast;
        rstb_n     = rstb;
        cal_fail_n = cal_fail;
        repeated_n = repeated;
        bias_done_n = bias_done;
        c_b_n      = c_b;
        c_vl_n     = c_vl;
        c_vh_n     = c_vh;
        mark_n     = 1'b0;
        ack_n      = 1'b0;
        div_start  = 1'b0;

        if (lost) begin
            // reference lost: loop open, divider reset, acknowledged
            state_n = S_LOST;
            ack_n   = 1'b1;
            en_n    = 1'b0;
            pre_n   = PRE_VM;
            rstb_n  = 1'b0;
            bfast_n = 1'b1;
        end else if ((state == S_LOST || n_start) && state != S_BIAS) begin
            // (re)start: the band search from its first step
            if (bias_done) begin
                state_n    = S_SETTLE;
                meas_n     = M_STEP;
                bit_idx_n  = 2'd3;
                band_n     = 4'b1000;
                repeated_n = 1'b0;
                cal_fail_n = 1'b0;
            end else begin
                state_n = S_BIAS;
            end
            timer_n = 8'd0;
            en_n    = 1'b0;
            pre_n   = PRE_VM;
            rstb_n  = 1'b0;
            bfast_n = 1'b1;
        end else begin
            case (state)
                S_BIAS: begin
                    // bias wait
                    if (timer >= 8'(BIAS_WAIT - 1) && bias_ok) begin
                        bias_done_n = 1'b1;
                        state_n     = S_SETTLE;
                        meas_n      = M_STEP;
                        bit_idx_n   = 2'd3;
                        band_n      = 4'b1000;
                        timer_n     = 8'd0;
                    end
                end
                S_SETTLE: begin
                    // wait, then open the window (a boundary still unanswered delays it, for
                    // at most COUNT_TIMEOUT cycles)
                    if (timer >= settle_len - 8'd1 &&
                        (!cnt_busy || timer >= settle_len + 8'(COUNT_TIMEOUT))) begin
                        mark_n  = 1'b1;
                        state_n = S_WINDOW;
                        timer_n = 8'd0;
                    end
                end
                S_WINDOW: begin
                    if (timer == window_len - 8'd1) begin
                        mark_n  = 1'b1;
                        state_n = S_RESULT;
                        timer_n = 8'd0;
                    end
                end
                S_RESULT: begin
                    if (got || timer == 8'(COUNT_TIMEOUT)) begin
                        state_n = S_SETTLE;
                        timer_n = 8'd0;
                        case (meas)
                            M_STEP: begin
                                // keep the bit if this band is not above the target
                                if (scaled(result) > tgt_search) band_n[bit_idx] = 1'b0;
                                if (bit_idx != 2'd0) begin
                                    bit_idx_n = bit_idx - 2'd1;
                                    band_n[bit_idx - 2'd1] = 1'b1;
                                end else begin
                                    meas_n  = M_RC_B;
                                    found_n = band_n;
                                end
                            end
                            M_RC_B: begin
                                // the found band again, then its upper neighbour
                                c_b_n  = result;
                                band_n = nb;
                                meas_n = M_RC_NB;
                            end
                            M_RC_NB: begin
                                // the nearer of the two
                                band_n = (err_nb < err_b) ? nb : found;
                                if (err_pick > step && !repeated && !range_end) begin
                                    // More than one band off: a step read a ring not yet ready, so
                                    // search again, once. At either end of the range no band is
                                    // nearer and the reach check judges the target.
                                    repeated_n = 1'b1;
                                    meas_n     = M_STEP;
                                    bit_idx_n  = 2'd3;
                                    band_n     = 4'b1000;
                                end else begin
                                    state_n = S_FILTER;
                                    bfast_n = 1'b0;
                                end
                            end
                            M_VL: begin
                                // Kvco counts
                                c_vl_n = result;
                                pre_n  = PRE_VH;
                                meas_n = M_VH;
                            end
                            default: begin  // M_VH
                                c_vh_n  = result;
                                state_n = S_CHECK;
                            end
                        endcase
                    end
                end
                S_FILTER: begin
                    // bfast low before the Kvco counts
                    if (timer == 8'(FILTER_WAIT - 1)) begin
                        pre_n   = PRE_VL;
                        meas_n  = M_VL;
                        state_n = S_SETTLE;
                        timer_n = 8'd0;
                    end
                end
                S_CHECK: begin
                    // reach check
                    if (reach_ok) begin
                        div_start = 1'b1;
                        state_n   = S_TRIM;
                    end else begin
                        cal_fail_n = 1'b1;
                        pre_n      = PRE_VM;
                        state_n    = S_FAIL;
                    end
                end
                S_TRIM: begin
                    // trim; a code out of range reads as the clipped value
                    if (div_done) begin
                        if (code_ok) begin
                            code_n  = quo6;
                            pre_n   = PRE_REL;
                            en_n    = 1'b1;
                            rstb_n  = 1'b1;
                            state_n = S_CLOSED;
                        end else begin
                            code_n     = (quo < QW'(CODE_MIN)) ? 6'(CODE_MIN) : 6'(CODE_MAX);
                            cal_fail_n = 1'b1;
                            pre_n      = PRE_VM;
                            state_n    = S_FAIL;
                        end
                    end
                end
                default: ;  // S_CLOSED, S_FAIL: held until a restart; S_LOST: handled above
            endcase
        end
    end

    // code = round(K0 x N.F / dcount)
    trim_div #(.NUMW(NUMW), .DENW(CW), .FRACTION_BITS(FRACTION_BITS), .QW(QW)) u_div (
        .clk  (clk),
        .rst_n(rst_n),
        .start(div_start),
        .num  (NUMW'(K0) * NUMW'(w)),
        .den  (c_vh - c_vl),
        .done (div_done),
        .quo  (quo)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_BIAS;
            meas      <= M_STEP;
            timer     <= '0;
            bit_idx   <= 2'd3;
            band      <= 4'b1000;
            found     <= 4'b1000;
            code      <= 6'(CODE_RESET);
            pre       <= PRE_VM;
            en        <= 1'b0;
            bfast     <= 1'b1;
            rstb      <= 1'b0;
            p         <= 3'd0;
            s         <= 2'd0;
            cal_fail  <= 1'b0;
            repeated  <= 1'b0;
            bias_done <= 1'b0;
            c_b       <= '0;
            c_vl      <= '0;
            c_vh      <= '0;
            mark      <= 1'b0;
            ack       <= 1'b0;
            run       <= 1'b0;
            cal_end   <= 1'b0;
            rate_tog  <= 1'b0;
        end else begin
            state     <= state_n;
            meas      <= meas_n;
            timer     <= timer_n;
            bit_idx   <= bit_idx_n;
            band      <= band_n;
            found     <= found_n;
            code      <= code_n;
            pre       <= pre_n;
            en        <= en_n;
            bfast     <= bfast_n;
            rstb      <= rstb_n;
            p         <= n[4:2];
            s         <= s_n;
            cal_fail  <= cal_fail_n;
            repeated  <= repeated_n;
            bias_done <= bias_done_n;
            c_b       <= c_b_n;
            c_vl      <= c_vl_n;
            c_vh      <= c_vh_n;
            mark      <= mark_n;
            ack       <= ack_n;
            run       <= (state_n == S_CLOSED);
            cal_end   <= (state_n == S_CLOSED || state_n == S_FAIL) && state_n != state;
            // the watchdog is told of every change that moves pclk's rate (ref_watch)
            if (band_n != band || pre_n != pre || s_n != s || n[4:2] != p || rstb_n != rstb)
                rate_tog <= ~rate_tog;
        end
    end

    // dcount for the register block, saturated to 0..255
    always_comb begin
        if ($signed(dcount) <= 0)      dcount8 = 8'd0;
        else if (dcount > DW'(255))    dcount8 = 8'd255;
        else                           dcount8 = dcount_lo;
    end
endmodule
