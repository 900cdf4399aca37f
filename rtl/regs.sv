// regs: the register block on clk_ref (architecture, Logic; second review, case 5; design
// review R-29).
// A cycle with wr high writes wdata to addr; rdata is the register at addr (combinational, from
// clk_ref registers only).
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
//   count(VH) - count(VL) reads 0 when it is not positive and 255 above 255); any other address
//   reads 0.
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
    output logic       n_start,   // one cycle: a valid N was written
    output logic       refused,   // a refused N, not yet followed by a valid N calibrated
    input  logic       cal_end,   // one cycle: a calibration ended (loop closed, or cal_fail)
    // read-only fields
    input  logic [3:0] status,    // {ref_lost, cal_fail, lol, lock}, all in this domain
    input  logic [3:0] band,
    input  logic [5:0] code,
    input  logic [7:0] dcount8
);
    localparam logic [3:0] A_N = 4'h0, A_STATUS = 4'h1, A_BAND = 4'h2, A_CODE = 4'h3, A_DCOUNT = 4'h4;
    localparam int ST_LOCK = 0, ST_CAL_FAIL = 2;  // bits of status

    logic n_write, n_valid, n_held;
    logic renewed;  // a valid N written since the last refused one

    assign n_write = wr && (addr == A_N);
    assign n_valid = (wdata >= 8'(N_MIN)) && (wdata <= 8'(N_MAX));
    // the value held, rewritten in lock with no cal_fail: nothing to do (R-29)
    assign n_held  = n_valid && (wdata[4:0] == n) && status[ST_LOCK] && !status[ST_CAL_FAIL];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n       <= 5'(N_RESET);
            n_start <= 1'b0;
            refused <= 1'b0;
            renewed <= 1'b0;
        end else begin
            n_start <= n_write && n_valid && !n_held;
            if (n_write && !n_valid) begin
                refused <= 1'b1;
                renewed <= 1'b0;
            end else if (n_write && !n_held) begin
                n       <= wdata[4:0];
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
            default:  rdata = 8'h00;
        endcase
    end
endmodule
