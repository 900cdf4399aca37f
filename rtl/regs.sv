// regs: the register block on clk_ref (architecture, Logic; second review, case 5; design
// review R-29).
// A cycle with wr high writes wdata to addr; rdata is the register at addr (combinational, from
// clk_ref registers only). N, F and the mode reach the fb domain only through frac_mod's
// toggle handshake, which takes them while the divider is held in reset (every change of them
// recalibrates), never as a multi-bit signal crossing raw.
//   0x0 N       read/write, reset N_RESET. A write of N_MIN..N_MAX is taken and (re)starts the
//               calibration (`n_start`, one cycle), except a write of the value already held
//               while the status reads lock high and cal_fail low: that write does nothing (the
//               loop stays locked, no recalibration; R-29). A rewrite of the held value while
//               not locked, or with cal_fail set, recalibrates like any valid write. Any other
//               value is refused: N stays, the loop runs on at it, and `refused` (read as
//               cal_fail, and holding lock low) stays set until a valid N has been written and
//               calibrated: it falls when the calibration that follows the valid write ends
//               (`cal_end`; a failed one sets cal_fail itself), so lock cannot rise on the old
//               calibration between the write and the restart.
//   0x1 status  {4'b0, ref_lost, cal_fail, lol, lock} (read only) as the reference domain has
//               them: ref_lost through the top's two-flop synchroniser, so the bits follow the
//               pins up to two reference cycles late and hold while the reference is stopped
//   0x2 band, 0x3 code, 0x4 dcount[7:0] (read only; the code reads the sequencer's CODE_RESET
//   before the first trim and the clipped value after a trim out of range; dcount =
//   count(VH) - count(VL) reads 0 when it is not positive and 255 above 255).
//   0x5 F[7:0], 0x6 F[15:8]   read/write, reset 0: the fraction's low and middle bytes. A write
//               only stages the byte (nothing else happens); a read gives the byte of the F in use.
//   0x7 F[23:16] read/write, reset 0: the write of this byte, the last, takes the whole word,
//               F = {this byte, the staged 0x6, the staged 0x5}, and (re)starts the calibration as a
//               write of N does, with the same rules: a rewrite of the F in use while the status
//               reads lock high and cal_fail low does nothing (R-29); a word above N_MAX.0 (F not 0
//               with N = N_MAX) is refused as an N outside N_MIN..N_MAX is (F stays, `refused`).
//               So write 0x5, 0x6, then 0x7; to move between N_MAX.0 and a fraction below it, write
//               N first when going down and F = 0 first when going up.
//   0x8 mode    read/write, reset 0: bit 0 frac_en (the other bits read 0). A write (re)starts the
//               calibration as a write of N does, except a rewrite of the bit in use in lock (R-29).
//               The loop is in fractional mode (`frac`) when frac_en is set or F is not 0; it is in
//               integer mode exactly when F = 0 and frac_en is low (architecture, Fractional-N and
//               spread-spectrum mode).
//   A write of N also refuses N_MAX while F is not 0. Any other address reads 0.
module regs #(
    parameter int N_MIN   = 14,
    parameter int N_MAX   = 19,
    parameter int N_RESET = 19
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [4:0] n,         // the accepted N
    output logic [23:0] f,        // the accepted F
    output logic       frac,      // fractional mode: frac_en or F not 0
    output logic       n_start,   // one cycle: a valid N, F or mode was written (recalibrate)
    output logic       refused,   // a refused N, not yet followed by a valid N calibrated
    input  logic       cal_end,   // one cycle: a calibration ended (loop closed, or cal_fail)
    // read-only fields
    input  logic [3:0] status,    // {ref_lost, cal_fail, lol, lock}, all in this domain
    input  logic [3:0] band,
    input  logic [5:0] code,
    input  logic [7:0] dcount8
);
    localparam logic [3:0] A_N = 4'h0, A_STATUS = 4'h1, A_BAND = 4'h2, A_CODE = 4'h3, A_DCOUNT = 4'h4,
                           A_F0 = 4'h5, A_F1 = 4'h6, A_F2 = 4'h7, A_MODE = 4'h8;
    localparam int ST_LOCK = 0, ST_CAL_FAIL = 2;  // bits of status

    logic        n_write, f_write, m_write, w_word, w_valid, w_same, w_held;
    logic        renewed;  // a valid word written since the last refused one
    logic        frac_en;
    logic [7:0]  f0_st, f1_st;  // the staged low and middle bytes of F
    logic [23:0] f_new;
    logic [4:0]  wd_n;             // wdata's fields (whole-signal reads in the processes below)
    logic [2:0]  wd_top;
    logic        wd_bit0;
    logic [7:0]  f_b0, f_b1, f_b2;  // F's bytes for rdata

    assign wd_n    = wdata[4:0];
    assign wd_top  = wdata[7:5];
    assign wd_bit0 = wdata[0];
    assign f_b0    = f[7:0];
    assign f_b1    = f[15:8];
    assign f_b2    = f[23:16];

    assign n_write = wr && (addr == A_N);
    assign f_write = wr && (addr == A_F2);
    assign m_write = wr && (addr == A_MODE);
    assign w_word  = n_write || f_write || m_write;
    assign f_new   = {wdata, f1_st, f0_st};
    // valid: N inside N_MIN..N_MAX and the word N.F not above N_MAX.0
    always_comb begin
        if (n_write)      w_valid = (wdata >= 8'(N_MIN)) && (wdata <= 8'(N_MAX)) &&
                                    (wdata != 8'(N_MAX) || f == 24'd0);
        else if (f_write) w_valid = (n != 5'(N_MAX)) || (f_new == 24'd0);
        else              w_valid = 1'b1;
        if (n_write)      w_same = (wd_n == n) && (wd_top == 3'b000);
        else if (f_write) w_same = (f_new == f);
        else              w_same = (wd_bit0 == frac_en);
    end
    // the value held, rewritten in lock with no cal_fail: nothing to do (R-29)
    assign w_held = w_word && w_valid && w_same && status[ST_LOCK] && !status[ST_CAL_FAIL];
    assign frac   = frac_en || (f != 24'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n       <= 5'(N_RESET);
            f       <= 24'd0;
            frac_en <= 1'b0;
            f0_st   <= 8'd0;
            f1_st   <= 8'd0;
            n_start <= 1'b0;
            refused <= 1'b0;
            renewed <= 1'b0;
        end else begin
            n_start <= w_word && w_valid && !w_held;
            if (wr && addr == A_F0) f0_st <= wdata;
            if (wr && addr == A_F1) f1_st <= wdata;
            if (w_word && !w_valid) begin
                refused <= 1'b1;
                renewed <= 1'b0;
            end else if (w_word && !w_held) begin
                if (n_write) n <= wdata[4:0];
                if (f_write) f <= f_new;
                if (m_write) frac_en <= wdata[0];
                renewed <= 1'b1;
            end else if (cal_end && renewed) begin
                refused <= 1'b0;
                renewed <= 1'b0;
            end
        end
    end

    always_comb begin
        case (addr)
            A_N:      rdata = {3'b000, n};
            A_STATUS: rdata = {4'b0000, status};
            A_BAND:   rdata = {4'b0000, band};
            A_CODE:   rdata = {2'b00, code};
            A_DCOUNT: rdata = dcount8;
            A_F0:     rdata = f_b0;
            A_F1:     rdata = f_b1;
            A_F2:     rdata = f_b2;
            A_MODE:   rdata = {7'b0000000, frac_en};
            default:  rdata = 8'h00;
        endcase
    end
endmodule
