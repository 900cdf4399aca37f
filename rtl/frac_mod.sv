// frac_mod: the fractional modulator, fb domain (architecture, Fractional-N and spread-spectrum
// mode; design review F-1, F-4). Clocked by the divider's output fb, never by the reference.
//
// Division. The whole word W = N.F (N 5 bits, F 24 bits) gives, each fb cycle, m[k] = f3 + y[k] in
// eighths of a ring period: f3 = F[23:21], and y[k] in {-1, 0, 1, 2} is a MASH 1-1 on F[20:0]
// with a pseudo-random LSB dither (below). c = floor(m / 8) in {-1, 0, 1} and a = m mod 8 in
// 0..7; the counters load N + c as P = (N + c) >> 2 and S = (N + c) & 3 (N = 4P + S, the coding
// of rtl/seq.sv and spice/divider.sp; over 12..19 P is 3..4 and S 0..3, so P >= S), and phsel
// takes a steps in the same fb cycle as the P and S computed with them: a cycle lasts
// 8(N + c) + a eighths.
//
// Timing (every output an fb flop, so each changes one clock-to-output after an fb edge, a fixed
// time after the reload whatever the loop's phase error). At fb edge k the outputs p, s take the
// value of m[k]; the divider loads them at its next reload, the one that makes fb edge k + 1, so
// they set the cycle from edge k + 1 to k + 2. step takes a[k] at edge k + 1 (one fb cycle later
// than p, s), so phsel steps a[k] times in that same cycle.
//
// MASH 1-1 (error feedback, both stages 22 bits): the input is x = {F[20:0], d}, d the dither bit;
//   s1 = acc1 + x, c1 its carry, acc1 <- s1 mod 2^22;
//   s2 = acc2 + (s1 mod 2^22), c2 its carry, acc2 <- s2 mod 2^22;
//   y[k] = c1[k] + c2[k] - c2[k - 1].
// The dither d is bit 0 of a 23-bit maximal LFSR (x^23 + x^18 + 1) of fixed seed LFSR_SEED, one
// step an fb cycle: it breaks the MASH's limit cycles at simple fractions. Its mean (1/2 a half
// LSB of F[20:0]) adds 2^-23 eighths to the mean of m, 1.5e-8 ring periods a cycle: a frequency
// error of 0.001 ppm at N.F = 14.0 (the fractional frequency row is 1 ppm).
// Integer mode (F = 0 and frac_en low, `frac` low in the word): the modulator is held in its reset
// state and `live` stays low, so the top drives today's P and S from the sequencer and step = 0.
//
// Reset and restart. The modulator (accumulators, LFSR, outputs, `live`) is reset asynchronously
// whenever the chip reset is low or the divider is held in reset (rstb_div low: a recalibration,
// a failed calibration or ref_lost, when fb stops: the divider then loads P and S at every pclk
// cycle and fb stays low), and released two fb edges after the divider's release through a reset
// synchroniser. So nothing has to clock it while fb is stopped: it restarts from its reset state
// with the divider, and the sequence after each release is the same.
//
// The word's crossing (toggle and acknowledge, as pclk_count's count crosses; no multi-bit value
// sampled while it changes). Reference side: the word (N, F, frac) is copied into the holding
// register `wq` only while the divider has been held in reset for at least one reference cycle:
// then fb has stopped and the fb side's reset (asserted with rstb_div) stops it taking wq, so wq
// never changes while the fb side may sample it; every write that changes the word recalibrates
// (regs), so the word in use is always taken this way. At the divider's release `req` toggles
// (unless a toggle is still unanswered, in which case that one carries the present wq). fb side:
// `req` through a two-flop synchroniser; at the first fb edge after the modulator's reset is
// released that sees it changed, wq is taken into the fb side's word, the modulator restarts from
// its reset state with it (the outputs P, S of N with c = 0, step 0, which are the sequencer's
// P and S, so the pins do not move at the switch) and the toggle is returned as `ack`, through a
// two-flop synchroniser on clk_ref. The handshake's own flops are reset by the chip reset only,
// so a toggle outstanding when fb stops is answered when it runs again. The first three fb
// cycles after each release run at the integer N (step 0); the modulated cycles follow.
module frac_mod #(
    parameter int          N_RESET   = 19,
    parameter logic [22:0] LFSR_SEED = 23'h5A_3C96  // any non-zero state
) (
    // reference domain
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        rstb_seq,   // the sequencer's divider release (low: divider in reset)
    input  logic [4:0]  n,          // the word from the register block: N ...
    input  logic [23:0] f,          // ... F ...
    input  logic        frac,       // ... and the mode (fractional: F != 0 or frac_en)
    output logic        frac_en,    // the mode of the word in use (wq): changes only in reset
    // fb domain
    input  logic        fb,
    input  logic        rst_n,      // the chip's reset, asynchronous
    input  logic        rstb_div,   // the divider's reset pin (low: held, fb stopped)
    output logic        live,       // the modulator drives p, s, step (the top's mux)
    output logic [2:0]  p,
    output logic [1:0]  s,
    output logic [2:0]  step
);
    localparam int AW = 22;  // accumulator width: F[20:0] and the dither bit

    // ---------------------------------------------------------------- reference domain
    logic        rstb_q;           // rstb_seq one cycle later
    logic        req, ack_r;
    logic        busy;             // a toggle not yet acknowledged
    logic [4:0]  wq_n;
    logic [23:0] wq_f;
    logic        wq_frac;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            rstb_q  <= 1'b0;
            req     <= 1'b0;
            wq_n    <= 5'(N_RESET);
            wq_f    <= '0;
            wq_frac <= 1'b0;
        end else begin
            rstb_q <= rstb_seq;
            if (!rstb_seq && !rstb_q) begin
                wq_n    <= n;
                wq_f    <= f;
                wq_frac <= frac;
            end
            if (rstb_seq && !rstb_q && !busy) req <= ~req;
        end
    end

    assign busy    = (req != ack_r);
    assign frac_en = wq_frac;

    // ---------------------------------------------------------------- fb domain
    logic          rst_w_n;       // the handshake's reset: the chip reset only
    logic          rst_m_n;       // the modulator's: the chip reset or the divider's
    logic          req_fb, seen, up, take;
    logic [4:0]    w_n;
    logic [23:0]   w_f;
    logic [AW-1:0] acc1, acc2;
    logic          c2_d;
    logic [22:0]   lfsr;
    logic [2:0]    a_d;

    reset_sync u_rst_w (.clk(fb), .rst_n(rst_n),            .rst_out_n(rst_w_n));
    reset_sync u_rst_m (.clk(fb), .rst_n(rst_n & rstb_div), .rst_out_n(rst_m_n));
    sync2ff u_req_sync (.clk(fb),      .rst_n(rst_w_n),   .d(req),  .q(req_fb));
    sync2ff u_ack_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(seen), .q(ack_r));

    // `up`: the modulator's reset has been released (a flop, so that no reset net is read as data)
    always_ff @(posedge fb or negedge rst_m_n) begin
        if (!rst_m_n) up <= 1'b0;
        else          up <= 1'b1;
    end
    assign take = up && (req_fb != seen);

    always_ff @(posedge fb or negedge rst_w_n) begin
        if (!rst_w_n) begin
            seen <= 1'b0;
            w_n  <= 5'(N_RESET);
            w_f  <= '0;
        end else if (take) begin
            seen <= req_fb;
            w_n  <= wq_n;
            w_f  <= wq_f;
        end
    end

    // one MASH step from the present state
    logic [AW:0]       s1, s2;
    logic              c1, c2;
    logic signed [2:0] y;
    logic signed [4:0] m;     // -1..9
    logic signed [1:0] c;
    logic [4:0]        nc;    // N + c, 12..19 (regs refuses a word above 19.0)

    assign s1 = {1'b0, acc1} + {1'b0, w_f[20:0], lfsr[0]};
    assign s2 = {1'b0, acc2} + {1'b0, s1[AW-1:0]};
    assign c1 = s1[AW];
    assign c2 = s2[AW];
    assign y  = $signed({2'b00, c1}) + $signed({2'b00, c2}) - $signed({2'b00, c2_d});
    assign m  = $signed({2'b00, w_f[23:21]}) + 5'(y);
    assign c  = (m < 0) ? -2'sd1 : (m >= 5'sd8) ? 2'sd1 : 2'sd0;
    assign nc = w_n + 5'(c);

    always_ff @(posedge fb or negedge rst_m_n) begin
        if (!rst_m_n) begin
            live <= 1'b0;
            acc1 <= '0;
            acc2 <= '0;
            c2_d <= 1'b0;
            lfsr <= LFSR_SEED;
            a_d  <= 3'd0;
            p    <= 3'd0;
            s    <= 2'd0;
            step <= 3'd0;
        end else if (take) begin
            // a new word: the modulator from its reset state, the outputs at N (c = 0, step 0)
            live <= wq_frac;
            acc1 <= '0;
            acc2 <= '0;
            c2_d <= 1'b0;
            lfsr <= LFSR_SEED;
            a_d  <= 3'd0;
            p    <= wq_n[4:2];
            s    <= wq_n[1:0];
            step <= 3'd0;
        end else if (live) begin
            acc1 <= s1[AW-1:0];
            acc2 <= s2[AW-1:0];
            c2_d <= c2;
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            a_d  <= m[2:0];          // m mod 8
            p    <= nc[4:2];
            s    <= nc[1:0];
            step <= a_d;             // a of the previous edge: the cycle its P and S set
        end
    end
endmodule
