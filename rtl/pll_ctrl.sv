// pll_ctrl: the PLL's control logic, top level (architecture, Logic and Start-up and calibration).
//
// Three clock domains:
//   clk_ref (250 MHz reference): seq (start-up, band search, Kvco counts, reach check, trim),
//           lock_det, regs, and the reference side of the pclk counter's handshake;
//   pclk    (the prescaler's output, which needs no reset and runs whenever the ring does):
//           the pclk counter and the reference watchdog ref_watch;
//   fb      (the divider's output, the reference's rate in lock; stopped while the divider is held
//           in reset): the fractional modulator frac_mod, reset with the divider and restarted
//           from its reset state when the divider is released (frac_mod's header).
// Crossings: single bits through two-flop synchronisers (sync2ff): into pclk the reference
// marker ref_tog, ack, rate_tog and the loop state en_seq (the watchdog's margin, design review
// R-28), into clk_ref ref_lost; the pclk count by the toggle handshake of pclk_count (its req and
// ack through sync2ff as well); rst_n is asserted asynchronously in both domains and released
// through a reset synchroniser in each. The asynchronous inputs bias_ok and wide are
// synchronised into the reference domain.
//
// ref_lost (a pclk-domain flop) forces, combinationally at the pins, en_pump low, pre to VM,
// rstb_div low, lock low and lol high, because the reference domain cannot act while its
// clock is stopped (design review R-15); the sequencer takes over the same levels once it has
// seen ref_lost, before it acknowledges it, so the release of the override changes nothing.
// A refused write of N (regs) reads as cal_fail and holds lock low (second review, case 5).
// The status read on rdata is the reference domain's own: ref_lost there is the synchronised
// lost_s, and lock and lol are the lock detector's gated by it, so no pclk-domain bit reaches
// rdata without a synchroniser (architecture, Logic). The pins keep the asynchronous override.
//
// The word N.F and the mode cross into fb by frac_mod's toggle handshake (taken while the divider
// is in reset). In integer mode (F = 0 and frac_en low) p and s are the sequencer's, step is 0 and
// the modulator is held: the pins are exactly those of the integer logic. In fractional mode
// they are the sequencer's until the modulator has taken the word after the divider's release
// (its `live`, an fb flop, rises at an fb edge at which its P and S equal the sequencer's), and
// the modulator's fb flops from then on: P, S and step change one fb edge after the reload.
// frac_en is the mode of the word in use (it changes only while the divider is in reset).
// Not yet fractional: the band search, the Kvco counts and the trim use the integer N, and the
// LOL count expects 16P +/- 1 of the sequencer's P (design review F-1, F-3).
//
// pre: 00 released, 01 VL (0.30 VDD), 10 VM (0.50 VDD), 11 VH (0.70 VDD). N = 4P + S.
module pll_ctrl #(
    parameter int K0            = 428,  // pump trim: code = round(K0 N / dcount); fc 8..10 MHz with R 4.6 k, 2 Iunit a code (model)
    parameter int PRESC         = 4,    // pclk = ring / PRESC during the counts (S = 0)
    parameter int BIAS_WAIT     = 50,   // start-up wait, reference cycles (0.2 us), and bias_ok
    parameter int STEP_WAIT     = 8,    // settling before each band-search count
    parameter int SEARCH_WINDOW = 16,   // band-search count window (target 4N)
    parameter int FILTER_WAIT   = 16,   // bfast low to the first Kvco preset
    parameter int KVCO_WAIT     = 8,    // settling after each Kvco preset
    parameter int KVCO_WINDOW   = 128,  // Kvco count window (target 32N)
    parameter int REACH_MARGIN  = 2,    // target inside [count(VL) + 2, count(VH) - 2]
    parameter int CODE_MIN      = 20,   // pump DAC codes of the trim
    parameter int CODE_MAX      = 63,
    parameter int LOCK_CYCLES   = 64,   // consecutive cycles with wide low for lock
    parameter int LOL_WIDE      = 4,    // LOL: this many cycles with wide high ...
    parameter int LOL_WINDOW    = 16,   // ... in this many, and the pclk count window (16P)
    parameter int LOL_TOL       = 1,    // LOL: pclk count outside LOL_WINDOW x P +/- LOL_TOL
    parameter int WATCH_PERIODS = 3,    // ref_lost within this many reference periods with no edge
    parameter int N_MIN         = 14,   // N accepted by the register block
    parameter int N_MAX         = 19,
    parameter int N_RESET       = 19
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
    localparam int CW = 12;  // pclk count width
    localparam logic [1:0] PRE_VM = 2'b10;

    logic          rst_ref_n, rst_p_n;
    logic          bias_ok_s, wide_s, lost_s, ack;
    logic          ref_tog;
    logic [4:0]    n;
    logic          n_start, refused, cal_end, rate_tog;
    logic          mark_seq, mark_lock, cnt_busy, cnt_done;
    logic [CW-1:0] cnt;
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

    seq #(
        .K0(K0), .PRESC(PRESC), .BIAS_WAIT(BIAS_WAIT), .STEP_WAIT(STEP_WAIT),
        .SEARCH_WINDOW(SEARCH_WINDOW), .FILTER_WAIT(FILTER_WAIT), .KVCO_WAIT(KVCO_WAIT),
        .KVCO_WINDOW(KVCO_WINDOW), .REACH_MARGIN(REACH_MARGIN), .CODE_MIN(CODE_MIN),
        .CODE_MAX(CODE_MAX), .CW(CW)
    ) u_seq (
        .clk     (clk_ref),
        .rst_n   (rst_ref_n),
        .bias_ok (bias_ok_s),
        .lost    (lost_s),
        .n       (n),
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

    lock_det #(
        .LOCK_CYCLES(LOCK_CYCLES), .LOL_WIDE(LOL_WIDE), .LOL_WINDOW(LOL_WINDOW),
        .LOL_TOL(LOL_TOL), .CW(CW)
    ) u_lock (
        .clk     (clk_ref),
        .rst_n   (rst_ref_n),
        .run     (run),
        .wide    (wide_s),
        .lost    (lost_s),
        .p       (p_seq),
        .mark    (mark_lock),
        .cnt_done(cnt_done),
        .cnt     (cnt),
        .lock    (lock_q),
        .lol     (lol_q)
    );

    pclk_count #(.CW(CW)) u_count (
        .clk_ref  (clk_ref),
        .rst_ref_n(rst_ref_n),
        .mark     (mark_seq | mark_lock),
        .busy     (cnt_busy),
        .done     (cnt_done),
        .count    (cnt),
        .pclk     (pclk),
        .rst_p_n  (rst_p_n)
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
