// frac_mod: the fractional modulator, clocked by fb, giving the divider P, S and step[2:0] each fb
// cycle so that it lasts 8(N + c) + a eighths of a ring period, m = 8c + a being a MASH 1-1 on the
// 24-bit F with a 6-bit dither (design note "frac_mod: the modulator's dither"). The word crosses
// from the reference domain by a toggle handshake at the divider's release; the modulator is reset
// with the divider and restarts from the same state with each release, so its sequence repeats.
module frac_mod #(
    parameter int          N_RESET     = 19,
    parameter logic [22:0] LFSR_SEED   = 23'h5A_3C96,  // any non-zero state
    parameter int          DITHER_BITS = 6             // the dither's window of the LFSR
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
    localparam int AW = 22;  // accumulator width: eighths in units of 2^-22

    // ---------------------------------------------------------------- reference domain
    // the word is copied only while the divider has been in reset a whole cycle (fb stopped);
    // the toggle goes at the release, unless one is still unanswered
    logic        rstb_q;
    logic        req, ack_r;
    logic        busy;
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

    // One step from the present state. The fraction in eighths, X = 2F + b + v (units of 2^-22),
    // v the LFSR's top DITHER_BITS bits and b its bit 0, none of them when F[20:0] = 0 (the phase
    // selection alone is then exact and the MASH stays idle). X splits into f3 = X / 2^22 (0..8)
    // and the MASH 1-1's input X mod 2^22.
    logic              dith;
    logic [AW+3:0]     xd;     // 26 bits: up to 2^25 - 1 + 2^DITHER_BITS
    logic [AW:0]       s1, s2;
    logic              c1, c2;
    logic signed [2:0] y;      // -1..2
    logic signed [4:0] m;      // -1..10
    logic signed [1:0] c;
    logic [4:0]        nc;     // N + c, 12..19 (regs refuses a word above 19.0)

    assign dith = |w_f[20:0];
    assign xd   = {1'b0, w_f, 1'b0}
                + (dith ? (26'(lfsr[22:23-DITHER_BITS]) + 26'(lfsr[0])) : 26'd0);
    assign s1   = {1'b0, acc1} + {1'b0, xd[AW-1:0]};
    assign s2   = {1'b0, acc2} + {1'b0, s1[AW-1:0]};
    assign c1   = s1[AW];
    assign c2   = s2[AW];
    assign y    = $signed({2'b00, c1}) + $signed({2'b00, c2}) - $signed({2'b00, c2_d});
    assign m    = $signed({1'b0, xd[AW+3:AW]}) + 5'(y);
    assign c    = (m < 0) ? -2'sd1 : (m >= 5'sd8) ? 2'sd1 : 2'sd0;
    assign nc   = w_n + 5'(c);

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
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};  // x^23 + x^18 + 1
            a_d  <= m[2:0];          // m mod 8
            p    <= nc[4:2];
            s    <= nc[1:0];
            step <= a_d;             // a one fb edge after its P and S: the cycle they set
        end
    end
endmodule
