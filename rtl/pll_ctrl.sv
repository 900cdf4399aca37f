// pll_ctrl: the PLL's control logic. The reference domain calibrates and closes the loop (seq),
// detects lock (lock_det) and holds the registers; the pclk domain counts for the calibration and
// watches the reference, and the fb domain runs the fractional modulator and the lock detector's fb
// count. Every crossing is a two-flop synchroniser or a toggle handshake; ref_lost overrides the
// loop's pins at once, as the reference domain cannot act while its clock is stopped.
module pll_ctrl #(
    parameter int K0                  = 428,  // pump trim: code = round(K0 N.F / dcount); fc 8..10 MHz with R 4.6 k, 2 Iunit a code (model)
    parameter int PRESC               = 4,    // pclk = ring / PRESC during the counts (S = 0)
    parameter int BIAS_WAIT           = 50,   // start-up wait, reference cycles (0.2 us), and bias_ok
    parameter int STEP_WAIT           = 8,    // settling before each band-search count
    parameter int SEARCH_WINDOW       = 16,   // band-search count window (target 4 N.F)
    parameter int FILTER_WAIT         = 16,   // bfast low to the first Kvco preset
    parameter int KVCO_WAIT           = 8,    // settling after each Kvco preset
    parameter int KVCO_WINDOW         = 128,  // Kvco count window (target 32 N.F)
    parameter int REACH_MARGIN        = 2,    // target inside [count(VL) + 2, count(VH) - 2]
    parameter int CODE_MIN            = 20,   // pump DAC codes of the trim
    parameter int CODE_MAX            = 63,
    parameter int LOCK_CYCLES         = 64,   // consecutive cycles with wide low for lock
    parameter int LOL_WIDE            = 4,    // LOL: this many cycles with wide high ...
    parameter int LOL_WINDOW          = 16,   // ... in this many
    parameter int LOL_COUNT_WINDOW    = 64,   // LOL: fb edges over this many reference cycles ...
    parameter int LOL_COUNT_TOLERANCE = 1,    // ... outside LOL_COUNT_WINDOW +/- this
    parameter int WATCH_PERIODS       = 3,    // ref_lost within this many reference periods with no edge
    parameter int N_MIN               = 14,   // N accepted by the register block
    parameter int N_MAX               = 19,
    parameter int N_RESET             = 19
) (
    input  logic       clk_ref,
    input  logic       rst_n,      // asynchronous, active low
    input  logic       pclk,
    input  logic       fb,         // the divider's output (the third clock)
    input  logic       wide,
    input  logic       bias_ok,
    input  logic       wr,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [3:0] band,
    output logic [5:0] code,
    output logic [1:0] pre,
    output logic       en_pump,
    output logic       bfast,
    output logic       rstb_div,
    output logic [2:0] p,
    output logic [1:0] s,
    output logic [2:0] step,       // phsel's steps in the fb cycle (fractional mode; else 0)
    output logic       frac_en,    // fractional mode (phsel, the pfd's fractional window)
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       ref_lost,
    output logic [7:0] rdata
);
    localparam int CW = 12;  // pclk count width: 128 cycles of a 2.5 GHz pclk is 1280
    localparam int FW = 8;   // fb count width: 64 cycles of a 500 MHz fb (6 GHz / 12) is 128
    localparam int FRACTION_BITS = 24;
    localparam logic [1:0] PRE_VM = 2'b10;

    logic          rst_ref_n, rst_p_n, rst_fb_n;
    logic          bias_ok_s, wide_s, lost_s, ack;
    logic          ref_tog;
    logic [4:0]    n;
    logic          n_start, refused, cal_end, rate_tog;
    logic          mark_seq, cnt_busy, cnt_done;
    logic [CW-1:0] cnt;
    logic          mark_lock, fb_busy, fb_done;
    logic [FW-1:0] fb_cnt;
    logic [FRACTION_BITS+4:0] word;
    logic [1:0]    pre_seq;
    logic          en_seq, rstb_seq, cal_fail_seq, run, lock_q, lol_q;
    logic [7:0]    dcount8;
    logic [23:0]   f;
    logic          frac, fm_live;
    logic [2:0]    p_seq, p_fm;
    logic [1:0]    s_seq, s_fm;
    logic [3:0]    status_ref;  // {ref_lost, cal_fail, lol, lock} in the reference domain

    reset_sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .rst_out_n(rst_ref_n));
    reset_sync u_rst_p   (.clk(pclk),    .rst_n(rst_n), .rst_out_n(rst_p_n));
    reset_sync u_rst_fb  (.clk(fb),      .rst_n(rst_n), .rst_out_n(rst_fb_n));

    sync2ff u_bias_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(bias_ok),  .q(bias_ok_s));
    sync2ff u_wide_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(wide),     .q(wide_s));
    sync2ff u_lost_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost), .q(lost_s));

    // a reference edge marker for the watchdog: toggles at every clk_ref edge
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) ref_tog <= 1'b0;
        else            ref_tog <= ~ref_tog;
    end

    regs #(.N_MIN(N_MIN), .N_MAX(N_MAX), .N_RESET(N_RESET)) u_regs (
        .clk    (clk_ref),
        .rst_n  (rst_ref_n),
        .wr     (wr),
        .addr   (addr),
        .wdata  (wdata),
        .rdata  (rdata),
        .n      (n),
        .f      (f),
        .frac   (frac),
        .n_start(n_start),
        .refused(refused),
        .cal_end(cal_end),
        .status (status_ref),
        .band   (band),
        .code   (code),
        .dcount8(dcount8)
    );

    // the word the calibration counts against
    assign word = {n, f};

    seq #(
        .K0(K0), .PRESC(PRESC), .BIAS_WAIT(BIAS_WAIT), .STEP_WAIT(STEP_WAIT),
        .SEARCH_WINDOW(SEARCH_WINDOW), .FILTER_WAIT(FILTER_WAIT), .KVCO_WAIT(KVCO_WAIT),
        .KVCO_WINDOW(KVCO_WINDOW), .REACH_MARGIN(REACH_MARGIN), .CODE_MIN(CODE_MIN),
        .CODE_MAX(CODE_MAX), .CW(CW), .FRACTION_BITS(FRACTION_BITS)
    ) u_seq (
        .clk     (clk_ref),
        .rst_n   (rst_ref_n),
        .bias_ok (bias_ok_s),
        .lost    (lost_s),
        .w       (word),
        .n_start (n_start),
        .mark    (mark_seq),
        .cnt_busy(cnt_busy),
        .cnt_done(cnt_done),
        .cnt     (cnt),
        .band    (band),
        .code    (code),
        .pre     (pre_seq),
        .en      (en_seq),
        .bfast   (bfast),
        .rstb    (rstb_seq),
        .p       (p_seq),
        .s       (s_seq),
        .cal_fail(cal_fail_seq),
        .run     (run),
        .ack     (ack),
        .cal_end (cal_end),
        .rate_tog(rate_tog),
        .dcount8 (dcount8)
    );

    edge_count #(.CW(CW)) u_pclk_count (
        .clk_ref  (clk_ref),
        .rst_ref_n(rst_ref_n),
        .mark     (mark_seq),
        .busy     (cnt_busy),
        .done     (cnt_done),
        .count    (cnt),
        .clk      (pclk),
        .rst_n    (rst_p_n)
    );

    lock_det #(
        .LOCK_CYCLES(LOCK_CYCLES), .LOL_WIDE(LOL_WIDE), .LOL_WINDOW(LOL_WINDOW),
        .LOL_COUNT_WINDOW(LOL_COUNT_WINDOW), .LOL_COUNT_TOLERANCE(LOL_COUNT_TOLERANCE), .FW(FW)
    ) u_lock (
        .clk     (clk_ref),
        .rst_n   (rst_ref_n),
        .run     (run),
        .wide    (wide_s),
        .lost    (lost_s),
        .mark    (mark_lock),
        .cnt_busy(fb_busy),
        .cnt_done(fb_done),
        .cnt     (fb_cnt),
        .lock    (lock_q),
        .lol     (lol_q)
    );

    // fb stops while the divider is held in reset, so its counter is reset by the chip reset only
    edge_count #(.CW(FW)) u_fb_count (
        .clk_ref  (clk_ref),
        .rst_ref_n(rst_ref_n),
        .mark     (mark_lock),
        .busy     (fb_busy),
        .done     (fb_done),
        .count    (fb_cnt),
        .clk      (fb),
        .rst_n    (rst_fb_n)
    );

    // until its first measurement the watchdog assumes 8 pclk cycles a reference period (twice
    // the ring / 4 at 4 GHz), so that a fast ring at start-up cannot trip it
    ref_watch #(.WATCH_PERIODS(WATCH_PERIODS), .PER4_RESET(4 * 8)) u_watch (
        .pclk    (pclk),
        .rst_p_n (rst_p_n),
        .ref_tog (ref_tog),
        .ack     (ack),
        .rate_tog(rate_tog),
        .closed  (en_seq),
        .ref_lost(ref_lost)
    );

    frac_mod #(.N_RESET(N_RESET)) u_frac (
        .clk_ref  (clk_ref),
        .rst_ref_n(rst_ref_n),
        .rstb_seq (rstb_seq),
        .n        (n),
        .f        (f),
        .frac     (frac),
        .frac_en  (frac_en),
        .fb       (fb),
        .rst_n    (rst_n),
        .rstb_div (rstb_div),
        .live     (fm_live),
        .p        (p_fm),
        .s        (s_fm),
        .step     (step)
    );

    // the divider's counts: the modulator's once it has the word, else the sequencer's
    assign p = fm_live ? p_fm : p_seq;
    assign s = fm_live ? s_fm : s_seq;

    // the watchdog's override, asynchronous (R-15); a refused N holds lock low (case 5)
    assign en_pump  = en_seq & ~ref_lost;
    assign pre      = ref_lost ? PRE_VM : pre_seq;
    assign rstb_div = rstb_seq & ~ref_lost;
    assign lock     = lock_q & ~ref_lost & ~refused;
    assign lol      = lol_q | ref_lost;
    assign cal_fail = cal_fail_seq | refused;

    // the status for the register port: the pins' equations with lost_s for ref_lost
    assign status_ref = {lost_s, cal_fail, lol_q | lost_s, lock_q & ~lost_s & ~refused};
endmodule
